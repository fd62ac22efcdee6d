v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -200 0 0 {name=p3 lab=in}
C {ipin.sym} -1200 -150 0 0 {name=p4 lab=icorr}
C {ipin.sym} -1200 -100 0 0 {name=p5 lab=idl_ref}
C {opin.sym} -1200 -50 0 0 {name=p6 lab=out}
T {current references: every cell copies icorr, the sum of idl_ref's copy and the correction} -800 -420 0 0 0 0.3 0.3 {}
C {pfet.sym} -800 -300 0 0 {name=N1 model=pmos_lvt l=42n nfin=24}
C {lab_pin.sym} -820 -300 0 0 {name=l1 lab=idl_ref}
C {lab_pin.sym} -780 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -780 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -780 -270 0 1 {name=l4 lab=icorr}
T {6x the idl_ref device: 60 uA base current} -760 -320 0 0 0 0.2 0.2 {}
C {nfet.sym} -800 -150 0 0 {name=N2 model=nmos_lvt l=42n nfin=24}
C {lab_pin.sym} -820 -150 0 0 {name=l5 lab=icorr}
C {lab_pin.sym} -780 -180 0 1 {name=l6 lab=icorr}
C {lab_pin.sym} -780 -150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -780 -120 0 1 {name=l8 lab=nref}
T {2.5 uA a fin, as the cells} -760 -170 0 0 0 0.2 0.2 {}
C {res.sym} -780 -40 0 0 {name=R1 value=\{1170*res_scale\} m=1}
C {lab_pin.sym} -780 -70 0 0 {name=l9 lab=nref}
C {lab_pin.sym} -780 -10 0 0 {name=l10 lab=nswitch}
T {70 mV of degeneration, as the cells} -760 -50 0 0 0 0.2 0.2 {}
C {nfet.sym} -800 70 0 0 {name=N3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -820 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -780 40 0 1 {name=l12 lab=nswitch}
C {lab_pin.sym} -780 70 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -780 100 0 1 {name=l14 lab=vss}
T {always on: copies the cells' switch drop} -760 50 0 0 0 0.2 0.2 {}
C {capa.sym} -600 -150 0 0 {name=C1 value=\{250f*cap_scale\} m=1}
C {lab_pin.sym} -600 -180 0 0 {name=l15 lab=icorr}
C {lab_pin.sym} -600 -120 0 0 {name=l16 lab=vss}
T {holds the mirror gate against switch kickback} -580 -160 0 0 0 0.2 0.2 {}
C {nfet.sym} -400 -300 0 0 {name=N4 model=nmos_lvt l=42n nfin=24}
C {lab_pin.sym} -420 -300 0 0 {name=l17 lab=icorr}
C {lab_pin.sym} -380 -330 0 1 {name=l18 lab=pgate}
C {lab_pin.sym} -380 -300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -380 -270 0 1 {name=l20 lab=feed}
T {copy of the diode for the pmos side} -360 -320 0 0 0 0.2 0.2 {}
C {res.sym} -380 -190 0 0 {name=R2 value=\{1170*res_scale\} m=1}
C {lab_pin.sym} -380 -220 0 0 {name=l21 lab=feed}
C {lab_pin.sym} -380 -160 0 0 {name=l22 lab=fswitch}
C {nfet.sym} -400 -80 0 0 {name=N5 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -420 -80 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -380 -110 0 1 {name=l24 lab=fswitch}
C {lab_pin.sym} -380 -80 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -380 -50 0 1 {name=l26 lab=vss}
C {pfet.sym} -100 -300 0 0 {name=N6 model=pmos_lvt l=42n nfin=36}
C {lab_pin.sym} -120 -300 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} -80 -330 0 1 {name=l28 lab=pref}
C {lab_pin.sym} -80 -300 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -80 -270 0 1 {name=l30 lab=pgate}
T {1.7 uA a fin: low vsg leaves the feed its headroom at ss} -60 -320 0 0 0 0.2 0.2 {}
C {res.sym} -80 -190 0 0 {name=R3 value=\{1100*res_scale\} m=1}
C {lab_pin.sym} -80 -220 0 0 {name=l31 lab=pswitch}
C {lab_pin.sym} -80 -160 0 0 {name=l32 lab=pref}
T {66 mV of degeneration, as the cells} -60 -200 0 0 0 0.2 0.2 {}
C {pfet.sym} -100 -80 0 0 {name=N7 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} -120 -80 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -80 -110 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -80 -80 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -80 -50 0 1 {name=l36 lab=pswitch}
T {always on: copies the cells' switch drop} -60 -100 0 0 0 0.2 0.2 {}
C {capa.sym} 100 -300 0 0 {name=C2 value=\{250f*cap_scale\} m=1}
C {lab_pin.sym} 100 -330 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 100 -270 0 0 {name=l38 lab=pgate}
T {to vdd like the cells' sources} 120 -310 0 0 0 0.2 0.2 {}
T {input buffer} 300 -420 0 0 0 0.3 0.3 {}
C {pfet.sym} 300 -300 0 0 {name=N8 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 280 -300 0 0 {name=l39 lab=in}
C {lab_pin.sym} 320 -330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l42 lab=buffer1}
T {24 and 20 fins: about 3.8 mV sigma of threshold on the ring's 32 ps edges} 340 -320 0 0 0 0.2 0.2 {}
C {nfet.sym} 300 -180 0 0 {name=N9 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 280 -180 0 0 {name=l43 lab=in}
C {lab_pin.sym} 320 -210 0 1 {name=l44 lab=buffer1}
C {lab_pin.sym} 320 -180 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l46 lab=vss}
C {pfet.sym} 500 -300 0 0 {name=N10 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 480 -300 0 0 {name=l47 lab=buffer1}
C {lab_pin.sym} 520 -330 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l50 lab=stage0}
T {drives 384 fins of switch gates} 540 -320 0 0 0 0.2 0.2 {}
C {nfet.sym} 500 -180 0 0 {name=N11 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 480 -180 0 0 {name=l51 lab=buffer1}
C {lab_pin.sym} 520 -210 0 1 {name=l52 lab=stage0}
C {lab_pin.sym} 520 -180 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l54 lab=vss}
T {ramp cells: each cell ramps both edges, falling ones on its nmos source and rising ones on its pmos source; the cells invert, so every clock edge meets three ramps of each kind and the two kinds' spread cancels} 800 -520 0 0 0 0.3 0.3 {}
C {pfet.sym} 800 -400 0 0 {name=N12 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 780 -400 0 0 {name=l55 lab=stage0}
C {lab_pin.sym} 820 -430 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l58 lab=ptop1}
T {switch at the rail, 3.8 uA a fin: under 15 mV} 840 -420 0 0 0 0.2 0.2 {}
C {res.sym} 820 -290 0 0 {name=R4 value=\{91.7*res_scale\} m=1}
C {lab_pin.sym} 820 -320 0 0 {name=l59 lab=ptop1}
C {lab_pin.sym} 820 -260 0 0 {name=l60 lab=pdeg1}
T {a twelfth of the reference's resistor} 840 -300 0 0 0 0.2 0.2 {}
C {pfet.sym} 800 -180 0 0 {name=N13 model=pmos_lvt l=42n nfin=432}
C {lab_pin.sym} 780 -180 0 0 {name=l61 lab=pgate}
C {lab_pin.sym} 820 -210 0 1 {name=l62 lab=pdeg1}
C {lab_pin.sym} 820 -180 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 820 -150 0 1 {name=l64 lab=ramp1}
T {12x the pmos reference: 720 uA, 1.2 mV sigma} 840 -200 0 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N14 model=nmos_lvt l=42n nfin=288}
C {lab_pin.sym} 780 0 0 0 {name=l65 lab=icorr}
C {lab_pin.sym} 820 -30 0 1 {name=l66 lab=ramp1}
C {lab_pin.sym} 820 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l68 lab=ndeg1}
T {12x the nmos reference: 720 uA, 1.5 mV sigma} 840 -20 0 0 0 0.2 0.2 {}
C {res.sym} 820 110 0 0 {name=R5 value=\{97.5*res_scale\} m=1}
C {lab_pin.sym} 820 80 0 0 {name=l69 lab=ndeg1}
C {lab_pin.sym} 820 140 0 0 {name=l70 lab=nbot1}
T {a twelfth of the reference's resistor} 840 100 0 0 0 0.2 0.2 {}
C {nfet.sym} 800 220 0 0 {name=N15 model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 780 220 0 0 {name=l71 lab=stage0}
C {lab_pin.sym} 820 190 0 1 {name=l72 lab=nbot1}
C {lab_pin.sym} 820 220 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l74 lab=vss}
T {switch at the rail} 840 200 0 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=C3 value=\{18f*cap_scale\} m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l75 lab=ramp1}
C {lab_pin.sym} 1000 30 0 0 {name=l76 lab=vss}
T {18f: about 25 ps of ramp a cell at tt with the device load} 1020 -10 0 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -180 0 0 {name=N16 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 1180 -180 0 0 {name=l77 lab=ramp1}
C {lab_pin.sym} 1220 -210 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 -180 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l80 lab=sense1}
T {72 and 60 fins: about 2.2 mV sigma of threshold} 1240 -200 0 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N17 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 1180 0 0 0 {name=l81 lab=ramp1}
C {lab_pin.sym} 1220 -30 0 1 {name=l82 lab=sense1}
C {lab_pin.sym} 1220 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l84 lab=vss}
C {pfet.sym} 1400 -180 0 0 {name=N18 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 1380 -180 0 0 {name=l85 lab=sense1}
C {lab_pin.sym} 1420 -210 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1420 -180 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l88 lab=stage1}
T {drives the next cell's switches} 1440 -200 0 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=N19 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 1380 0 0 0 {name=l89 lab=sense1}
C {lab_pin.sym} 1420 -30 0 1 {name=l90 lab=stage1}
C {lab_pin.sym} 1420 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l92 lab=vss}
C {pfet.sym} 1700 -400 0 0 {name=N20 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 1680 -400 0 0 {name=l93 lab=stage1}
C {lab_pin.sym} 1720 -430 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1720 -400 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1720 -370 0 1 {name=l96 lab=ptop2}
C {res.sym} 1720 -290 0 0 {name=R6 value=\{91.7*res_scale\} m=1}
C {lab_pin.sym} 1720 -320 0 0 {name=l97 lab=ptop2}
C {lab_pin.sym} 1720 -260 0 0 {name=l98 lab=pdeg2}
C {pfet.sym} 1700 -180 0 0 {name=N21 model=pmos_lvt l=42n nfin=432}
C {lab_pin.sym} 1680 -180 0 0 {name=l99 lab=pgate}
C {lab_pin.sym} 1720 -210 0 1 {name=l100 lab=pdeg2}
C {lab_pin.sym} 1720 -180 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1720 -150 0 1 {name=l102 lab=ramp2}
C {nfet.sym} 1700 0 0 0 {name=N22 model=nmos_lvt l=42n nfin=288}
C {lab_pin.sym} 1680 0 0 0 {name=l103 lab=icorr}
C {lab_pin.sym} 1720 -30 0 1 {name=l104 lab=ramp2}
C {lab_pin.sym} 1720 0 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1720 30 0 1 {name=l106 lab=ndeg2}
C {res.sym} 1720 110 0 0 {name=R7 value=\{97.5*res_scale\} m=1}
C {lab_pin.sym} 1720 80 0 0 {name=l107 lab=ndeg2}
C {lab_pin.sym} 1720 140 0 0 {name=l108 lab=nbot2}
C {nfet.sym} 1700 220 0 0 {name=N23 model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 1680 220 0 0 {name=l109 lab=stage1}
C {lab_pin.sym} 1720 190 0 1 {name=l110 lab=nbot2}
C {lab_pin.sym} 1720 220 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l112 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C4 value=\{18f*cap_scale\} m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l113 lab=ramp2}
C {lab_pin.sym} 1900 30 0 0 {name=l114 lab=vss}
C {pfet.sym} 2100 -180 0 0 {name=N24 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 2080 -180 0 0 {name=l115 lab=ramp2}
C {lab_pin.sym} 2120 -210 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2120 -180 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 -150 0 1 {name=l118 lab=sense2}
C {nfet.sym} 2100 0 0 0 {name=N25 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 2080 0 0 0 {name=l119 lab=ramp2}
C {lab_pin.sym} 2120 -30 0 1 {name=l120 lab=sense2}
C {lab_pin.sym} 2120 0 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2120 30 0 1 {name=l122 lab=vss}
C {pfet.sym} 2300 -180 0 0 {name=N26 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 2280 -180 0 0 {name=l123 lab=sense2}
C {lab_pin.sym} 2320 -210 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2320 -180 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2320 -150 0 1 {name=l126 lab=stage2}
C {nfet.sym} 2300 0 0 0 {name=N27 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 2280 0 0 0 {name=l127 lab=sense2}
C {lab_pin.sym} 2320 -30 0 1 {name=l128 lab=stage2}
C {lab_pin.sym} 2320 0 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2320 30 0 1 {name=l130 lab=vss}
C {pfet.sym} 2600 -400 0 0 {name=N28 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 2580 -400 0 0 {name=l131 lab=stage2}
C {lab_pin.sym} 2620 -430 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 2620 -400 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2620 -370 0 1 {name=l134 lab=ptop3}
C {res.sym} 2620 -290 0 0 {name=R8 value=\{91.7*res_scale\} m=1}
C {lab_pin.sym} 2620 -320 0 0 {name=l135 lab=ptop3}
C {lab_pin.sym} 2620 -260 0 0 {name=l136 lab=pdeg3}
C {pfet.sym} 2600 -180 0 0 {name=N29 model=pmos_lvt l=42n nfin=432}
C {lab_pin.sym} 2580 -180 0 0 {name=l137 lab=pgate}
C {lab_pin.sym} 2620 -210 0 1 {name=l138 lab=pdeg3}
C {lab_pin.sym} 2620 -180 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2620 -150 0 1 {name=l140 lab=ramp3}
C {nfet.sym} 2600 0 0 0 {name=N30 model=nmos_lvt l=42n nfin=288}
C {lab_pin.sym} 2580 0 0 0 {name=l141 lab=icorr}
C {lab_pin.sym} 2620 -30 0 1 {name=l142 lab=ramp3}
C {lab_pin.sym} 2620 0 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 30 0 1 {name=l144 lab=ndeg3}
C {res.sym} 2620 110 0 0 {name=R9 value=\{97.5*res_scale\} m=1}
C {lab_pin.sym} 2620 80 0 0 {name=l145 lab=ndeg3}
C {lab_pin.sym} 2620 140 0 0 {name=l146 lab=nbot3}
C {nfet.sym} 2600 220 0 0 {name=N31 model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 2580 220 0 0 {name=l147 lab=stage2}
C {lab_pin.sym} 2620 190 0 1 {name=l148 lab=nbot3}
C {lab_pin.sym} 2620 220 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2620 250 0 1 {name=l150 lab=vss}
C {capa.sym} 2800 0 0 0 {name=C5 value=\{18f*cap_scale\} m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l151 lab=ramp3}
C {lab_pin.sym} 2800 30 0 0 {name=l152 lab=vss}
C {pfet.sym} 3000 -180 0 0 {name=N32 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 2980 -180 0 0 {name=l153 lab=ramp3}
C {lab_pin.sym} 3020 -210 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 3020 -180 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3020 -150 0 1 {name=l156 lab=sense3}
C {nfet.sym} 3000 0 0 0 {name=N33 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 2980 0 0 0 {name=l157 lab=ramp3}
C {lab_pin.sym} 3020 -30 0 1 {name=l158 lab=sense3}
C {lab_pin.sym} 3020 0 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3020 30 0 1 {name=l160 lab=vss}
C {pfet.sym} 3200 -180 0 0 {name=N34 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 3180 -180 0 0 {name=l161 lab=sense3}
C {lab_pin.sym} 3220 -210 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 3220 -180 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3220 -150 0 1 {name=l164 lab=stage3}
C {nfet.sym} 3200 0 0 0 {name=N35 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 3180 0 0 0 {name=l165 lab=sense3}
C {lab_pin.sym} 3220 -30 0 1 {name=l166 lab=stage3}
C {lab_pin.sym} 3220 0 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3220 30 0 1 {name=l168 lab=vss}
C {pfet.sym} 3500 -400 0 0 {name=N36 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 3480 -400 0 0 {name=l169 lab=stage3}
C {lab_pin.sym} 3520 -430 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 3520 -400 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3520 -370 0 1 {name=l172 lab=ptop4}
C {res.sym} 3520 -290 0 0 {name=R10 value=\{91.7*res_scale\} m=1}
C {lab_pin.sym} 3520 -320 0 0 {name=l173 lab=ptop4}
C {lab_pin.sym} 3520 -260 0 0 {name=l174 lab=pdeg4}
C {pfet.sym} 3500 -180 0 0 {name=N37 model=pmos_lvt l=42n nfin=432}
C {lab_pin.sym} 3480 -180 0 0 {name=l175 lab=pgate}
C {lab_pin.sym} 3520 -210 0 1 {name=l176 lab=pdeg4}
C {lab_pin.sym} 3520 -180 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3520 -150 0 1 {name=l178 lab=ramp4}
C {nfet.sym} 3500 0 0 0 {name=N38 model=nmos_lvt l=42n nfin=288}
C {lab_pin.sym} 3480 0 0 0 {name=l179 lab=icorr}
C {lab_pin.sym} 3520 -30 0 1 {name=l180 lab=ramp4}
C {lab_pin.sym} 3520 0 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3520 30 0 1 {name=l182 lab=ndeg4}
C {res.sym} 3520 110 0 0 {name=R11 value=\{97.5*res_scale\} m=1}
C {lab_pin.sym} 3520 80 0 0 {name=l183 lab=ndeg4}
C {lab_pin.sym} 3520 140 0 0 {name=l184 lab=nbot4}
C {nfet.sym} 3500 220 0 0 {name=N39 model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 3480 220 0 0 {name=l185 lab=stage3}
C {lab_pin.sym} 3520 190 0 1 {name=l186 lab=nbot4}
C {lab_pin.sym} 3520 220 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3520 250 0 1 {name=l188 lab=vss}
C {capa.sym} 3700 0 0 0 {name=C6 value=\{18f*cap_scale\} m=1}
C {lab_pin.sym} 3700 -30 0 0 {name=l189 lab=ramp4}
C {lab_pin.sym} 3700 30 0 0 {name=l190 lab=vss}
C {pfet.sym} 3900 -180 0 0 {name=N40 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 3880 -180 0 0 {name=l191 lab=ramp4}
C {lab_pin.sym} 3920 -210 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 3920 -180 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 3920 -150 0 1 {name=l194 lab=sense4}
C {nfet.sym} 3900 0 0 0 {name=N41 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 3880 0 0 0 {name=l195 lab=ramp4}
C {lab_pin.sym} 3920 -30 0 1 {name=l196 lab=sense4}
C {lab_pin.sym} 3920 0 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 3920 30 0 1 {name=l198 lab=vss}
C {pfet.sym} 4100 -180 0 0 {name=N42 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 4080 -180 0 0 {name=l199 lab=sense4}
C {lab_pin.sym} 4120 -210 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 4120 -180 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4120 -150 0 1 {name=l202 lab=stage4}
C {nfet.sym} 4100 0 0 0 {name=N43 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 4080 0 0 0 {name=l203 lab=sense4}
C {lab_pin.sym} 4120 -30 0 1 {name=l204 lab=stage4}
C {lab_pin.sym} 4120 0 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 4120 30 0 1 {name=l206 lab=vss}
C {pfet.sym} 4400 -400 0 0 {name=N44 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 4380 -400 0 0 {name=l207 lab=stage4}
C {lab_pin.sym} 4420 -430 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 4420 -400 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 4420 -370 0 1 {name=l210 lab=ptop5}
C {res.sym} 4420 -290 0 0 {name=R12 value=\{91.7*res_scale\} m=1}
C {lab_pin.sym} 4420 -320 0 0 {name=l211 lab=ptop5}
C {lab_pin.sym} 4420 -260 0 0 {name=l212 lab=pdeg5}
C {pfet.sym} 4400 -180 0 0 {name=N45 model=pmos_lvt l=42n nfin=432}
C {lab_pin.sym} 4380 -180 0 0 {name=l213 lab=pgate}
C {lab_pin.sym} 4420 -210 0 1 {name=l214 lab=pdeg5}
C {lab_pin.sym} 4420 -180 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 4420 -150 0 1 {name=l216 lab=ramp5}
C {nfet.sym} 4400 0 0 0 {name=N46 model=nmos_lvt l=42n nfin=288}
C {lab_pin.sym} 4380 0 0 0 {name=l217 lab=icorr}
C {lab_pin.sym} 4420 -30 0 1 {name=l218 lab=ramp5}
C {lab_pin.sym} 4420 0 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 4420 30 0 1 {name=l220 lab=ndeg5}
C {res.sym} 4420 110 0 0 {name=R13 value=\{97.5*res_scale\} m=1}
C {lab_pin.sym} 4420 80 0 0 {name=l221 lab=ndeg5}
C {lab_pin.sym} 4420 140 0 0 {name=l222 lab=nbot5}
C {nfet.sym} 4400 220 0 0 {name=N47 model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 4380 220 0 0 {name=l223 lab=stage4}
C {lab_pin.sym} 4420 190 0 1 {name=l224 lab=nbot5}
C {lab_pin.sym} 4420 220 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 4420 250 0 1 {name=l226 lab=vss}
C {capa.sym} 4600 0 0 0 {name=C7 value=\{18f*cap_scale\} m=1}
C {lab_pin.sym} 4600 -30 0 0 {name=l227 lab=ramp5}
C {lab_pin.sym} 4600 30 0 0 {name=l228 lab=vss}
C {pfet.sym} 4800 -180 0 0 {name=N48 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 4780 -180 0 0 {name=l229 lab=ramp5}
C {lab_pin.sym} 4820 -210 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 4820 -180 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 4820 -150 0 1 {name=l232 lab=sense5}
C {nfet.sym} 4800 0 0 0 {name=N49 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 4780 0 0 0 {name=l233 lab=ramp5}
C {lab_pin.sym} 4820 -30 0 1 {name=l234 lab=sense5}
C {lab_pin.sym} 4820 0 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 4820 30 0 1 {name=l236 lab=vss}
C {pfet.sym} 5000 -180 0 0 {name=N50 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 4980 -180 0 0 {name=l237 lab=sense5}
C {lab_pin.sym} 5020 -210 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 5020 -180 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 5020 -150 0 1 {name=l240 lab=stage5}
C {nfet.sym} 5000 0 0 0 {name=N51 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 4980 0 0 0 {name=l241 lab=sense5}
C {lab_pin.sym} 5020 -30 0 1 {name=l242 lab=stage5}
C {lab_pin.sym} 5020 0 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 5020 30 0 1 {name=l244 lab=vss}
C {pfet.sym} 5300 -400 0 0 {name=N52 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 5280 -400 0 0 {name=l245 lab=stage5}
C {lab_pin.sym} 5320 -430 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 5320 -400 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 5320 -370 0 1 {name=l248 lab=ptop6}
C {res.sym} 5320 -290 0 0 {name=R14 value=\{91.7*res_scale\} m=1}
C {lab_pin.sym} 5320 -320 0 0 {name=l249 lab=ptop6}
C {lab_pin.sym} 5320 -260 0 0 {name=l250 lab=pdeg6}
C {pfet.sym} 5300 -180 0 0 {name=N53 model=pmos_lvt l=42n nfin=432}
C {lab_pin.sym} 5280 -180 0 0 {name=l251 lab=pgate}
C {lab_pin.sym} 5320 -210 0 1 {name=l252 lab=pdeg6}
C {lab_pin.sym} 5320 -180 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 5320 -150 0 1 {name=l254 lab=ramp6}
C {nfet.sym} 5300 0 0 0 {name=N54 model=nmos_lvt l=42n nfin=288}
C {lab_pin.sym} 5280 0 0 0 {name=l255 lab=icorr}
C {lab_pin.sym} 5320 -30 0 1 {name=l256 lab=ramp6}
C {lab_pin.sym} 5320 0 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 5320 30 0 1 {name=l258 lab=ndeg6}
C {res.sym} 5320 110 0 0 {name=R15 value=\{97.5*res_scale\} m=1}
C {lab_pin.sym} 5320 80 0 0 {name=l259 lab=ndeg6}
C {lab_pin.sym} 5320 140 0 0 {name=l260 lab=nbot6}
C {nfet.sym} 5300 220 0 0 {name=N55 model=nmos_lvt l=21n nfin=192}
C {lab_pin.sym} 5280 220 0 0 {name=l261 lab=stage5}
C {lab_pin.sym} 5320 190 0 1 {name=l262 lab=nbot6}
C {lab_pin.sym} 5320 220 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 5320 250 0 1 {name=l264 lab=vss}
C {capa.sym} 5500 0 0 0 {name=C8 value=\{18f*cap_scale\} m=1}
C {lab_pin.sym} 5500 -30 0 0 {name=l265 lab=ramp6}
C {lab_pin.sym} 5500 30 0 0 {name=l266 lab=vss}
C {pfet.sym} 5700 -180 0 0 {name=N56 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 5680 -180 0 0 {name=l267 lab=ramp6}
C {lab_pin.sym} 5720 -210 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 5720 -180 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 5720 -150 0 1 {name=l270 lab=sense6}
C {nfet.sym} 5700 0 0 0 {name=N57 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 5680 0 0 0 {name=l271 lab=ramp6}
C {lab_pin.sym} 5720 -30 0 1 {name=l272 lab=sense6}
C {lab_pin.sym} 5720 0 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 5720 30 0 1 {name=l274 lab=vss}
C {pfet.sym} 5900 -180 0 0 {name=N58 model=pmos_lvt l=21n nfin=72}
C {lab_pin.sym} 5880 -180 0 0 {name=l275 lab=sense6}
C {lab_pin.sym} 5920 -210 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 5920 -180 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 5920 -150 0 1 {name=l278 lab=out}
C {nfet.sym} 5900 0 0 0 {name=N59 model=nmos_lvt l=21n nfin=60}
C {lab_pin.sym} 5880 0 0 0 {name=l279 lab=sense6}
C {lab_pin.sym} 5920 -30 0 1 {name=l280 lab=out}
C {lab_pin.sym} 5920 0 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 5920 30 0 1 {name=l282 lab=vss}
