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
C {pfet.sym} 300 -300 0 0 {name=N8 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 280 -300 0 0 {name=l39 lab=in}
C {lab_pin.sym} 320 -330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l42 lab=buffer1}
T {16 and 12 fins: threshold spread under 5 mV on the ring's 33 ps edges} 340 -320 0 0 0 0.2 0.2 {}
C {nfet.sym} 300 -180 0 0 {name=N9 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 280 -180 0 0 {name=l43 lab=in}
C {lab_pin.sym} 320 -210 0 1 {name=l44 lab=buffer1}
C {lab_pin.sym} 320 -180 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l46 lab=vss}
C {pfet.sym} 500 -300 0 0 {name=N10 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 480 -300 0 0 {name=l47 lab=buffer1}
C {lab_pin.sym} 520 -330 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l50 lab=stage0}
T {drives 128 fins of switch gates} 540 -320 0 0 0 0.2 0.2 {}
C {nfet.sym} 500 -180 0 0 {name=N11 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 480 -180 0 0 {name=l51 lab=buffer1}
C {lab_pin.sym} 520 -210 0 1 {name=l52 lab=stage0}
C {lab_pin.sym} 520 -180 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l54 lab=vss}
T {ramp cells: each cell ramps both edges, falling ones on its nmos source and rising ones on its pmos source; the cells invert, so every clock edge meets six ramps of each kind and the two kinds' spread cancels} 800 -520 0 0 0 0.3 0.3 {}
C {pfet.sym} 800 -400 0 0 {name=N12 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 780 -400 0 0 {name=l55 lab=stage0}
C {lab_pin.sym} 820 -430 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l58 lab=ptop1}
T {switch at the rail, 3.8 uA a fin: under 15 mV} 840 -420 0 0 0 0.2 0.2 {}
C {res.sym} 820 -290 0 0 {name=R4 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 820 -320 0 0 {name=l59 lab=ptop1}
C {lab_pin.sym} 820 -260 0 0 {name=l60 lab=pdeg1}
T {a quarter of the reference's resistor} 840 -300 0 0 0 0.2 0.2 {}
C {pfet.sym} 800 -180 0 0 {name=N13 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 780 -180 0 0 {name=l61 lab=pgate}
C {lab_pin.sym} 820 -210 0 1 {name=l62 lab=pdeg1}
C {lab_pin.sym} 820 -180 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 820 -150 0 1 {name=l64 lab=ramp1}
T {4x the pmos reference: 240 uA, 2.1 mV sigma} 840 -200 0 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N14 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 780 0 0 0 {name=l65 lab=icorr}
C {lab_pin.sym} 820 -30 0 1 {name=l66 lab=ramp1}
C {lab_pin.sym} 820 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l68 lab=ndeg1}
T {4x the nmos reference: 240 uA, 2.6 mV sigma} 840 -20 0 0 0 0.2 0.2 {}
C {res.sym} 820 110 0 0 {name=R5 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 820 80 0 0 {name=l69 lab=ndeg1}
C {lab_pin.sym} 820 140 0 0 {name=l70 lab=nbot1}
T {a quarter of the reference's resistor} 840 100 0 0 0 0.2 0.2 {}
C {nfet.sym} 800 220 0 0 {name=N15 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 780 220 0 0 {name=l71 lab=stage0}
C {lab_pin.sym} 820 190 0 1 {name=l72 lab=nbot1}
C {lab_pin.sym} 820 220 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l74 lab=vss}
T {switch at the rail} 840 200 0 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=C3 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l75 lab=ramp1}
C {lab_pin.sym} 1000 30 0 0 {name=l76 lab=vss}
T {4f: about 12 ps of ramp a cell with the device load} 1020 -10 0 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -180 0 0 {name=N16 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1180 -180 0 0 {name=l77 lab=ramp1}
C {lab_pin.sym} 1220 -210 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 -180 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l80 lab=sense1}
T {24 and 20 fins: about 3.5 mV sigma of threshold} 1240 -200 0 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N17 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 1180 0 0 0 {name=l81 lab=ramp1}
C {lab_pin.sym} 1220 -30 0 1 {name=l82 lab=sense1}
C {lab_pin.sym} 1220 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l84 lab=vss}
C {pfet.sym} 1400 -180 0 0 {name=N18 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1380 -180 0 0 {name=l85 lab=sense1}
C {lab_pin.sym} 1420 -210 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1420 -180 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l88 lab=stage1}
T {drives the next cell's switches} 1440 -200 0 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=N19 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 1380 0 0 0 {name=l89 lab=sense1}
C {lab_pin.sym} 1420 -30 0 1 {name=l90 lab=stage1}
C {lab_pin.sym} 1420 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l92 lab=vss}
C {pfet.sym} 1700 -400 0 0 {name=N20 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1680 -400 0 0 {name=l93 lab=stage1}
C {lab_pin.sym} 1720 -430 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1720 -400 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1720 -370 0 1 {name=l96 lab=ptop2}
C {res.sym} 1720 -290 0 0 {name=R6 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 1720 -320 0 0 {name=l97 lab=ptop2}
C {lab_pin.sym} 1720 -260 0 0 {name=l98 lab=pdeg2}
C {pfet.sym} 1700 -180 0 0 {name=N21 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 1680 -180 0 0 {name=l99 lab=pgate}
C {lab_pin.sym} 1720 -210 0 1 {name=l100 lab=pdeg2}
C {lab_pin.sym} 1720 -180 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1720 -150 0 1 {name=l102 lab=ramp2}
C {nfet.sym} 1700 0 0 0 {name=N22 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 1680 0 0 0 {name=l103 lab=icorr}
C {lab_pin.sym} 1720 -30 0 1 {name=l104 lab=ramp2}
C {lab_pin.sym} 1720 0 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1720 30 0 1 {name=l106 lab=ndeg2}
C {res.sym} 1720 110 0 0 {name=R7 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 1720 80 0 0 {name=l107 lab=ndeg2}
C {lab_pin.sym} 1720 140 0 0 {name=l108 lab=nbot2}
C {nfet.sym} 1700 220 0 0 {name=N23 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1680 220 0 0 {name=l109 lab=stage1}
C {lab_pin.sym} 1720 190 0 1 {name=l110 lab=nbot2}
C {lab_pin.sym} 1720 220 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l112 lab=vss}
C {capa.sym} 1900 0 0 0 {name=C4 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l113 lab=ramp2}
C {lab_pin.sym} 1900 30 0 0 {name=l114 lab=vss}
C {pfet.sym} 2100 -180 0 0 {name=N24 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 2080 -180 0 0 {name=l115 lab=ramp2}
C {lab_pin.sym} 2120 -210 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2120 -180 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 -150 0 1 {name=l118 lab=sense2}
C {nfet.sym} 2100 0 0 0 {name=N25 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 2080 0 0 0 {name=l119 lab=ramp2}
C {lab_pin.sym} 2120 -30 0 1 {name=l120 lab=sense2}
C {lab_pin.sym} 2120 0 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2120 30 0 1 {name=l122 lab=vss}
C {pfet.sym} 2300 -180 0 0 {name=N26 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 2280 -180 0 0 {name=l123 lab=sense2}
C {lab_pin.sym} 2320 -210 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2320 -180 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2320 -150 0 1 {name=l126 lab=stage2}
C {nfet.sym} 2300 0 0 0 {name=N27 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 2280 0 0 0 {name=l127 lab=sense2}
C {lab_pin.sym} 2320 -30 0 1 {name=l128 lab=stage2}
C {lab_pin.sym} 2320 0 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2320 30 0 1 {name=l130 lab=vss}
C {pfet.sym} 2600 -400 0 0 {name=N28 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 2580 -400 0 0 {name=l131 lab=stage2}
C {lab_pin.sym} 2620 -430 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 2620 -400 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2620 -370 0 1 {name=l134 lab=ptop3}
C {res.sym} 2620 -290 0 0 {name=R8 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 2620 -320 0 0 {name=l135 lab=ptop3}
C {lab_pin.sym} 2620 -260 0 0 {name=l136 lab=pdeg3}
C {pfet.sym} 2600 -180 0 0 {name=N29 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 2580 -180 0 0 {name=l137 lab=pgate}
C {lab_pin.sym} 2620 -210 0 1 {name=l138 lab=pdeg3}
C {lab_pin.sym} 2620 -180 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2620 -150 0 1 {name=l140 lab=ramp3}
C {nfet.sym} 2600 0 0 0 {name=N30 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 2580 0 0 0 {name=l141 lab=icorr}
C {lab_pin.sym} 2620 -30 0 1 {name=l142 lab=ramp3}
C {lab_pin.sym} 2620 0 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 30 0 1 {name=l144 lab=ndeg3}
C {res.sym} 2620 110 0 0 {name=R9 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 2620 80 0 0 {name=l145 lab=ndeg3}
C {lab_pin.sym} 2620 140 0 0 {name=l146 lab=nbot3}
C {nfet.sym} 2600 220 0 0 {name=N31 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 2580 220 0 0 {name=l147 lab=stage2}
C {lab_pin.sym} 2620 190 0 1 {name=l148 lab=nbot3}
C {lab_pin.sym} 2620 220 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2620 250 0 1 {name=l150 lab=vss}
C {capa.sym} 2800 0 0 0 {name=C5 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l151 lab=ramp3}
C {lab_pin.sym} 2800 30 0 0 {name=l152 lab=vss}
C {pfet.sym} 3000 -180 0 0 {name=N32 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 2980 -180 0 0 {name=l153 lab=ramp3}
C {lab_pin.sym} 3020 -210 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 3020 -180 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3020 -150 0 1 {name=l156 lab=sense3}
C {nfet.sym} 3000 0 0 0 {name=N33 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 2980 0 0 0 {name=l157 lab=ramp3}
C {lab_pin.sym} 3020 -30 0 1 {name=l158 lab=sense3}
C {lab_pin.sym} 3020 0 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3020 30 0 1 {name=l160 lab=vss}
C {pfet.sym} 3200 -180 0 0 {name=N34 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 3180 -180 0 0 {name=l161 lab=sense3}
C {lab_pin.sym} 3220 -210 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 3220 -180 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3220 -150 0 1 {name=l164 lab=stage3}
C {nfet.sym} 3200 0 0 0 {name=N35 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 3180 0 0 0 {name=l165 lab=sense3}
C {lab_pin.sym} 3220 -30 0 1 {name=l166 lab=stage3}
C {lab_pin.sym} 3220 0 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3220 30 0 1 {name=l168 lab=vss}
C {pfet.sym} 3500 -400 0 0 {name=N36 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 3480 -400 0 0 {name=l169 lab=stage3}
C {lab_pin.sym} 3520 -430 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 3520 -400 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3520 -370 0 1 {name=l172 lab=ptop4}
C {res.sym} 3520 -290 0 0 {name=R10 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 3520 -320 0 0 {name=l173 lab=ptop4}
C {lab_pin.sym} 3520 -260 0 0 {name=l174 lab=pdeg4}
C {pfet.sym} 3500 -180 0 0 {name=N37 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 3480 -180 0 0 {name=l175 lab=pgate}
C {lab_pin.sym} 3520 -210 0 1 {name=l176 lab=pdeg4}
C {lab_pin.sym} 3520 -180 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3520 -150 0 1 {name=l178 lab=ramp4}
C {nfet.sym} 3500 0 0 0 {name=N38 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 3480 0 0 0 {name=l179 lab=icorr}
C {lab_pin.sym} 3520 -30 0 1 {name=l180 lab=ramp4}
C {lab_pin.sym} 3520 0 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3520 30 0 1 {name=l182 lab=ndeg4}
C {res.sym} 3520 110 0 0 {name=R11 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 3520 80 0 0 {name=l183 lab=ndeg4}
C {lab_pin.sym} 3520 140 0 0 {name=l184 lab=nbot4}
C {nfet.sym} 3500 220 0 0 {name=N39 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 3480 220 0 0 {name=l185 lab=stage3}
C {lab_pin.sym} 3520 190 0 1 {name=l186 lab=nbot4}
C {lab_pin.sym} 3520 220 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3520 250 0 1 {name=l188 lab=vss}
C {capa.sym} 3700 0 0 0 {name=C6 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 3700 -30 0 0 {name=l189 lab=ramp4}
C {lab_pin.sym} 3700 30 0 0 {name=l190 lab=vss}
C {pfet.sym} 3900 -180 0 0 {name=N40 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 3880 -180 0 0 {name=l191 lab=ramp4}
C {lab_pin.sym} 3920 -210 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 3920 -180 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 3920 -150 0 1 {name=l194 lab=sense4}
C {nfet.sym} 3900 0 0 0 {name=N41 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 3880 0 0 0 {name=l195 lab=ramp4}
C {lab_pin.sym} 3920 -30 0 1 {name=l196 lab=sense4}
C {lab_pin.sym} 3920 0 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 3920 30 0 1 {name=l198 lab=vss}
C {pfet.sym} 4100 -180 0 0 {name=N42 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 4080 -180 0 0 {name=l199 lab=sense4}
C {lab_pin.sym} 4120 -210 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 4120 -180 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4120 -150 0 1 {name=l202 lab=stage4}
C {nfet.sym} 4100 0 0 0 {name=N43 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 4080 0 0 0 {name=l203 lab=sense4}
C {lab_pin.sym} 4120 -30 0 1 {name=l204 lab=stage4}
C {lab_pin.sym} 4120 0 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 4120 30 0 1 {name=l206 lab=vss}
C {pfet.sym} 4400 -400 0 0 {name=N44 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 4380 -400 0 0 {name=l207 lab=stage4}
C {lab_pin.sym} 4420 -430 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 4420 -400 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 4420 -370 0 1 {name=l210 lab=ptop5}
C {res.sym} 4420 -290 0 0 {name=R12 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 4420 -320 0 0 {name=l211 lab=ptop5}
C {lab_pin.sym} 4420 -260 0 0 {name=l212 lab=pdeg5}
C {pfet.sym} 4400 -180 0 0 {name=N45 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 4380 -180 0 0 {name=l213 lab=pgate}
C {lab_pin.sym} 4420 -210 0 1 {name=l214 lab=pdeg5}
C {lab_pin.sym} 4420 -180 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 4420 -150 0 1 {name=l216 lab=ramp5}
C {nfet.sym} 4400 0 0 0 {name=N46 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 4380 0 0 0 {name=l217 lab=icorr}
C {lab_pin.sym} 4420 -30 0 1 {name=l218 lab=ramp5}
C {lab_pin.sym} 4420 0 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 4420 30 0 1 {name=l220 lab=ndeg5}
C {res.sym} 4420 110 0 0 {name=R13 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 4420 80 0 0 {name=l221 lab=ndeg5}
C {lab_pin.sym} 4420 140 0 0 {name=l222 lab=nbot5}
C {nfet.sym} 4400 220 0 0 {name=N47 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 4380 220 0 0 {name=l223 lab=stage4}
C {lab_pin.sym} 4420 190 0 1 {name=l224 lab=nbot5}
C {lab_pin.sym} 4420 220 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 4420 250 0 1 {name=l226 lab=vss}
C {capa.sym} 4600 0 0 0 {name=C7 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 4600 -30 0 0 {name=l227 lab=ramp5}
C {lab_pin.sym} 4600 30 0 0 {name=l228 lab=vss}
C {pfet.sym} 4800 -180 0 0 {name=N48 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 4780 -180 0 0 {name=l229 lab=ramp5}
C {lab_pin.sym} 4820 -210 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 4820 -180 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 4820 -150 0 1 {name=l232 lab=sense5}
C {nfet.sym} 4800 0 0 0 {name=N49 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 4780 0 0 0 {name=l233 lab=ramp5}
C {lab_pin.sym} 4820 -30 0 1 {name=l234 lab=sense5}
C {lab_pin.sym} 4820 0 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 4820 30 0 1 {name=l236 lab=vss}
C {pfet.sym} 5000 -180 0 0 {name=N50 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 4980 -180 0 0 {name=l237 lab=sense5}
C {lab_pin.sym} 5020 -210 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 5020 -180 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 5020 -150 0 1 {name=l240 lab=stage5}
C {nfet.sym} 5000 0 0 0 {name=N51 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 4980 0 0 0 {name=l241 lab=sense5}
C {lab_pin.sym} 5020 -30 0 1 {name=l242 lab=stage5}
C {lab_pin.sym} 5020 0 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 5020 30 0 1 {name=l244 lab=vss}
C {pfet.sym} 5300 -400 0 0 {name=N52 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 5280 -400 0 0 {name=l245 lab=stage5}
C {lab_pin.sym} 5320 -430 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 5320 -400 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 5320 -370 0 1 {name=l248 lab=ptop6}
C {res.sym} 5320 -290 0 0 {name=R14 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 5320 -320 0 0 {name=l249 lab=ptop6}
C {lab_pin.sym} 5320 -260 0 0 {name=l250 lab=pdeg6}
C {pfet.sym} 5300 -180 0 0 {name=N53 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 5280 -180 0 0 {name=l251 lab=pgate}
C {lab_pin.sym} 5320 -210 0 1 {name=l252 lab=pdeg6}
C {lab_pin.sym} 5320 -180 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 5320 -150 0 1 {name=l254 lab=ramp6}
C {nfet.sym} 5300 0 0 0 {name=N54 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 5280 0 0 0 {name=l255 lab=icorr}
C {lab_pin.sym} 5320 -30 0 1 {name=l256 lab=ramp6}
C {lab_pin.sym} 5320 0 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 5320 30 0 1 {name=l258 lab=ndeg6}
C {res.sym} 5320 110 0 0 {name=R15 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 5320 80 0 0 {name=l259 lab=ndeg6}
C {lab_pin.sym} 5320 140 0 0 {name=l260 lab=nbot6}
C {nfet.sym} 5300 220 0 0 {name=N55 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 5280 220 0 0 {name=l261 lab=stage5}
C {lab_pin.sym} 5320 190 0 1 {name=l262 lab=nbot6}
C {lab_pin.sym} 5320 220 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 5320 250 0 1 {name=l264 lab=vss}
C {capa.sym} 5500 0 0 0 {name=C8 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 5500 -30 0 0 {name=l265 lab=ramp6}
C {lab_pin.sym} 5500 30 0 0 {name=l266 lab=vss}
C {pfet.sym} 5700 -180 0 0 {name=N56 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 5680 -180 0 0 {name=l267 lab=ramp6}
C {lab_pin.sym} 5720 -210 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 5720 -180 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 5720 -150 0 1 {name=l270 lab=sense6}
C {nfet.sym} 5700 0 0 0 {name=N57 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 5680 0 0 0 {name=l271 lab=ramp6}
C {lab_pin.sym} 5720 -30 0 1 {name=l272 lab=sense6}
C {lab_pin.sym} 5720 0 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 5720 30 0 1 {name=l274 lab=vss}
C {pfet.sym} 5900 -180 0 0 {name=N58 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 5880 -180 0 0 {name=l275 lab=sense6}
C {lab_pin.sym} 5920 -210 0 1 {name=l276 lab=vdd}
C {lab_pin.sym} 5920 -180 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 5920 -150 0 1 {name=l278 lab=stage6}
C {nfet.sym} 5900 0 0 0 {name=N59 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 5880 0 0 0 {name=l279 lab=sense6}
C {lab_pin.sym} 5920 -30 0 1 {name=l280 lab=stage6}
C {lab_pin.sym} 5920 0 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 5920 30 0 1 {name=l282 lab=vss}
C {pfet.sym} 6200 -400 0 0 {name=N60 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 6180 -400 0 0 {name=l283 lab=stage6}
C {lab_pin.sym} 6220 -430 0 1 {name=l284 lab=vdd}
C {lab_pin.sym} 6220 -400 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 6220 -370 0 1 {name=l286 lab=ptop7}
C {res.sym} 6220 -290 0 0 {name=R16 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 6220 -320 0 0 {name=l287 lab=ptop7}
C {lab_pin.sym} 6220 -260 0 0 {name=l288 lab=pdeg7}
C {pfet.sym} 6200 -180 0 0 {name=N61 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 6180 -180 0 0 {name=l289 lab=pgate}
C {lab_pin.sym} 6220 -210 0 1 {name=l290 lab=pdeg7}
C {lab_pin.sym} 6220 -180 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 6220 -150 0 1 {name=l292 lab=ramp7}
C {nfet.sym} 6200 0 0 0 {name=N62 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 6180 0 0 0 {name=l293 lab=icorr}
C {lab_pin.sym} 6220 -30 0 1 {name=l294 lab=ramp7}
C {lab_pin.sym} 6220 0 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 6220 30 0 1 {name=l296 lab=ndeg7}
C {res.sym} 6220 110 0 0 {name=R17 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 6220 80 0 0 {name=l297 lab=ndeg7}
C {lab_pin.sym} 6220 140 0 0 {name=l298 lab=nbot7}
C {nfet.sym} 6200 220 0 0 {name=N63 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 6180 220 0 0 {name=l299 lab=stage6}
C {lab_pin.sym} 6220 190 0 1 {name=l300 lab=nbot7}
C {lab_pin.sym} 6220 220 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 6220 250 0 1 {name=l302 lab=vss}
C {capa.sym} 6400 0 0 0 {name=C9 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 6400 -30 0 0 {name=l303 lab=ramp7}
C {lab_pin.sym} 6400 30 0 0 {name=l304 lab=vss}
C {pfet.sym} 6600 -180 0 0 {name=N64 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 6580 -180 0 0 {name=l305 lab=ramp7}
C {lab_pin.sym} 6620 -210 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 6620 -180 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 6620 -150 0 1 {name=l308 lab=sense7}
C {nfet.sym} 6600 0 0 0 {name=N65 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 6580 0 0 0 {name=l309 lab=ramp7}
C {lab_pin.sym} 6620 -30 0 1 {name=l310 lab=sense7}
C {lab_pin.sym} 6620 0 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 6620 30 0 1 {name=l312 lab=vss}
C {pfet.sym} 6800 -180 0 0 {name=N66 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 6780 -180 0 0 {name=l313 lab=sense7}
C {lab_pin.sym} 6820 -210 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 6820 -180 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 6820 -150 0 1 {name=l316 lab=stage7}
C {nfet.sym} 6800 0 0 0 {name=N67 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 6780 0 0 0 {name=l317 lab=sense7}
C {lab_pin.sym} 6820 -30 0 1 {name=l318 lab=stage7}
C {lab_pin.sym} 6820 0 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 6820 30 0 1 {name=l320 lab=vss}
C {pfet.sym} 7100 -400 0 0 {name=N68 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 7080 -400 0 0 {name=l321 lab=stage7}
C {lab_pin.sym} 7120 -430 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 7120 -400 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 7120 -370 0 1 {name=l324 lab=ptop8}
C {res.sym} 7120 -290 0 0 {name=R18 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 7120 -320 0 0 {name=l325 lab=ptop8}
C {lab_pin.sym} 7120 -260 0 0 {name=l326 lab=pdeg8}
C {pfet.sym} 7100 -180 0 0 {name=N69 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 7080 -180 0 0 {name=l327 lab=pgate}
C {lab_pin.sym} 7120 -210 0 1 {name=l328 lab=pdeg8}
C {lab_pin.sym} 7120 -180 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 7120 -150 0 1 {name=l330 lab=ramp8}
C {nfet.sym} 7100 0 0 0 {name=N70 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 7080 0 0 0 {name=l331 lab=icorr}
C {lab_pin.sym} 7120 -30 0 1 {name=l332 lab=ramp8}
C {lab_pin.sym} 7120 0 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 7120 30 0 1 {name=l334 lab=ndeg8}
C {res.sym} 7120 110 0 0 {name=R19 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 7120 80 0 0 {name=l335 lab=ndeg8}
C {lab_pin.sym} 7120 140 0 0 {name=l336 lab=nbot8}
C {nfet.sym} 7100 220 0 0 {name=N71 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 7080 220 0 0 {name=l337 lab=stage7}
C {lab_pin.sym} 7120 190 0 1 {name=l338 lab=nbot8}
C {lab_pin.sym} 7120 220 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 7120 250 0 1 {name=l340 lab=vss}
C {capa.sym} 7300 0 0 0 {name=C10 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 7300 -30 0 0 {name=l341 lab=ramp8}
C {lab_pin.sym} 7300 30 0 0 {name=l342 lab=vss}
C {pfet.sym} 7500 -180 0 0 {name=N72 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 7480 -180 0 0 {name=l343 lab=ramp8}
C {lab_pin.sym} 7520 -210 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 7520 -180 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 7520 -150 0 1 {name=l346 lab=sense8}
C {nfet.sym} 7500 0 0 0 {name=N73 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 7480 0 0 0 {name=l347 lab=ramp8}
C {lab_pin.sym} 7520 -30 0 1 {name=l348 lab=sense8}
C {lab_pin.sym} 7520 0 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 7520 30 0 1 {name=l350 lab=vss}
C {pfet.sym} 7700 -180 0 0 {name=N74 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 7680 -180 0 0 {name=l351 lab=sense8}
C {lab_pin.sym} 7720 -210 0 1 {name=l352 lab=vdd}
C {lab_pin.sym} 7720 -180 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 7720 -150 0 1 {name=l354 lab=stage8}
C {nfet.sym} 7700 0 0 0 {name=N75 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 7680 0 0 0 {name=l355 lab=sense8}
C {lab_pin.sym} 7720 -30 0 1 {name=l356 lab=stage8}
C {lab_pin.sym} 7720 0 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 7720 30 0 1 {name=l358 lab=vss}
C {pfet.sym} 8000 -400 0 0 {name=N76 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 7980 -400 0 0 {name=l359 lab=stage8}
C {lab_pin.sym} 8020 -430 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 8020 -400 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 8020 -370 0 1 {name=l362 lab=ptop9}
C {res.sym} 8020 -290 0 0 {name=R20 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 8020 -320 0 0 {name=l363 lab=ptop9}
C {lab_pin.sym} 8020 -260 0 0 {name=l364 lab=pdeg9}
C {pfet.sym} 8000 -180 0 0 {name=N77 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 7980 -180 0 0 {name=l365 lab=pgate}
C {lab_pin.sym} 8020 -210 0 1 {name=l366 lab=pdeg9}
C {lab_pin.sym} 8020 -180 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 8020 -150 0 1 {name=l368 lab=ramp9}
C {nfet.sym} 8000 0 0 0 {name=N78 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 7980 0 0 0 {name=l369 lab=icorr}
C {lab_pin.sym} 8020 -30 0 1 {name=l370 lab=ramp9}
C {lab_pin.sym} 8020 0 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 8020 30 0 1 {name=l372 lab=ndeg9}
C {res.sym} 8020 110 0 0 {name=R21 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 8020 80 0 0 {name=l373 lab=ndeg9}
C {lab_pin.sym} 8020 140 0 0 {name=l374 lab=nbot9}
C {nfet.sym} 8000 220 0 0 {name=N79 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 7980 220 0 0 {name=l375 lab=stage8}
C {lab_pin.sym} 8020 190 0 1 {name=l376 lab=nbot9}
C {lab_pin.sym} 8020 220 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 8020 250 0 1 {name=l378 lab=vss}
C {capa.sym} 8200 0 0 0 {name=C11 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 8200 -30 0 0 {name=l379 lab=ramp9}
C {lab_pin.sym} 8200 30 0 0 {name=l380 lab=vss}
C {pfet.sym} 8400 -180 0 0 {name=N80 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 8380 -180 0 0 {name=l381 lab=ramp9}
C {lab_pin.sym} 8420 -210 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} 8420 -180 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 8420 -150 0 1 {name=l384 lab=sense9}
C {nfet.sym} 8400 0 0 0 {name=N81 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 8380 0 0 0 {name=l385 lab=ramp9}
C {lab_pin.sym} 8420 -30 0 1 {name=l386 lab=sense9}
C {lab_pin.sym} 8420 0 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 8420 30 0 1 {name=l388 lab=vss}
C {pfet.sym} 8600 -180 0 0 {name=N82 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 8580 -180 0 0 {name=l389 lab=sense9}
C {lab_pin.sym} 8620 -210 0 1 {name=l390 lab=vdd}
C {lab_pin.sym} 8620 -180 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 8620 -150 0 1 {name=l392 lab=stage9}
C {nfet.sym} 8600 0 0 0 {name=N83 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 8580 0 0 0 {name=l393 lab=sense9}
C {lab_pin.sym} 8620 -30 0 1 {name=l394 lab=stage9}
C {lab_pin.sym} 8620 0 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 8620 30 0 1 {name=l396 lab=vss}
C {pfet.sym} 8900 -400 0 0 {name=N84 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 8880 -400 0 0 {name=l397 lab=stage9}
C {lab_pin.sym} 8920 -430 0 1 {name=l398 lab=vdd}
C {lab_pin.sym} 8920 -400 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 8920 -370 0 1 {name=l400 lab=ptop10}
C {res.sym} 8920 -290 0 0 {name=R22 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 8920 -320 0 0 {name=l401 lab=ptop10}
C {lab_pin.sym} 8920 -260 0 0 {name=l402 lab=pdeg10}
C {pfet.sym} 8900 -180 0 0 {name=N85 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 8880 -180 0 0 {name=l403 lab=pgate}
C {lab_pin.sym} 8920 -210 0 1 {name=l404 lab=pdeg10}
C {lab_pin.sym} 8920 -180 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 8920 -150 0 1 {name=l406 lab=ramp10}
C {nfet.sym} 8900 0 0 0 {name=N86 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 8880 0 0 0 {name=l407 lab=icorr}
C {lab_pin.sym} 8920 -30 0 1 {name=l408 lab=ramp10}
C {lab_pin.sym} 8920 0 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 8920 30 0 1 {name=l410 lab=ndeg10}
C {res.sym} 8920 110 0 0 {name=R23 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 8920 80 0 0 {name=l411 lab=ndeg10}
C {lab_pin.sym} 8920 140 0 0 {name=l412 lab=nbot10}
C {nfet.sym} 8900 220 0 0 {name=N87 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 8880 220 0 0 {name=l413 lab=stage9}
C {lab_pin.sym} 8920 190 0 1 {name=l414 lab=nbot10}
C {lab_pin.sym} 8920 220 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 8920 250 0 1 {name=l416 lab=vss}
C {capa.sym} 9100 0 0 0 {name=C12 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 9100 -30 0 0 {name=l417 lab=ramp10}
C {lab_pin.sym} 9100 30 0 0 {name=l418 lab=vss}
C {pfet.sym} 9300 -180 0 0 {name=N88 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 9280 -180 0 0 {name=l419 lab=ramp10}
C {lab_pin.sym} 9320 -210 0 1 {name=l420 lab=vdd}
C {lab_pin.sym} 9320 -180 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 9320 -150 0 1 {name=l422 lab=sense10}
C {nfet.sym} 9300 0 0 0 {name=N89 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 9280 0 0 0 {name=l423 lab=ramp10}
C {lab_pin.sym} 9320 -30 0 1 {name=l424 lab=sense10}
C {lab_pin.sym} 9320 0 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 9320 30 0 1 {name=l426 lab=vss}
C {pfet.sym} 9500 -180 0 0 {name=N90 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 9480 -180 0 0 {name=l427 lab=sense10}
C {lab_pin.sym} 9520 -210 0 1 {name=l428 lab=vdd}
C {lab_pin.sym} 9520 -180 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 9520 -150 0 1 {name=l430 lab=stage10}
C {nfet.sym} 9500 0 0 0 {name=N91 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 9480 0 0 0 {name=l431 lab=sense10}
C {lab_pin.sym} 9520 -30 0 1 {name=l432 lab=stage10}
C {lab_pin.sym} 9520 0 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 9520 30 0 1 {name=l434 lab=vss}
C {pfet.sym} 9800 -400 0 0 {name=N92 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 9780 -400 0 0 {name=l435 lab=stage10}
C {lab_pin.sym} 9820 -430 0 1 {name=l436 lab=vdd}
C {lab_pin.sym} 9820 -400 0 1 {name=l437 lab=vdd}
C {lab_pin.sym} 9820 -370 0 1 {name=l438 lab=ptop11}
C {res.sym} 9820 -290 0 0 {name=R24 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 9820 -320 0 0 {name=l439 lab=ptop11}
C {lab_pin.sym} 9820 -260 0 0 {name=l440 lab=pdeg11}
C {pfet.sym} 9800 -180 0 0 {name=N93 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 9780 -180 0 0 {name=l441 lab=pgate}
C {lab_pin.sym} 9820 -210 0 1 {name=l442 lab=pdeg11}
C {lab_pin.sym} 9820 -180 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 9820 -150 0 1 {name=l444 lab=ramp11}
C {nfet.sym} 9800 0 0 0 {name=N94 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 9780 0 0 0 {name=l445 lab=icorr}
C {lab_pin.sym} 9820 -30 0 1 {name=l446 lab=ramp11}
C {lab_pin.sym} 9820 0 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 9820 30 0 1 {name=l448 lab=ndeg11}
C {res.sym} 9820 110 0 0 {name=R25 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 9820 80 0 0 {name=l449 lab=ndeg11}
C {lab_pin.sym} 9820 140 0 0 {name=l450 lab=nbot11}
C {nfet.sym} 9800 220 0 0 {name=N95 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 9780 220 0 0 {name=l451 lab=stage10}
C {lab_pin.sym} 9820 190 0 1 {name=l452 lab=nbot11}
C {lab_pin.sym} 9820 220 0 1 {name=l453 lab=vss}
C {lab_pin.sym} 9820 250 0 1 {name=l454 lab=vss}
C {capa.sym} 10000 0 0 0 {name=C13 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 10000 -30 0 0 {name=l455 lab=ramp11}
C {lab_pin.sym} 10000 30 0 0 {name=l456 lab=vss}
C {pfet.sym} 10200 -180 0 0 {name=N96 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 10180 -180 0 0 {name=l457 lab=ramp11}
C {lab_pin.sym} 10220 -210 0 1 {name=l458 lab=vdd}
C {lab_pin.sym} 10220 -180 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 10220 -150 0 1 {name=l460 lab=sense11}
C {nfet.sym} 10200 0 0 0 {name=N97 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 10180 0 0 0 {name=l461 lab=ramp11}
C {lab_pin.sym} 10220 -30 0 1 {name=l462 lab=sense11}
C {lab_pin.sym} 10220 0 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 10220 30 0 1 {name=l464 lab=vss}
C {pfet.sym} 10400 -180 0 0 {name=N98 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 10380 -180 0 0 {name=l465 lab=sense11}
C {lab_pin.sym} 10420 -210 0 1 {name=l466 lab=vdd}
C {lab_pin.sym} 10420 -180 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 10420 -150 0 1 {name=l468 lab=stage11}
C {nfet.sym} 10400 0 0 0 {name=N99 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 10380 0 0 0 {name=l469 lab=sense11}
C {lab_pin.sym} 10420 -30 0 1 {name=l470 lab=stage11}
C {lab_pin.sym} 10420 0 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 10420 30 0 1 {name=l472 lab=vss}
C {pfet.sym} 10700 -400 0 0 {name=N100 model=pmos_lvt l=21n nfin=64}
C {lab_pin.sym} 10680 -400 0 0 {name=l473 lab=stage11}
C {lab_pin.sym} 10720 -430 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 10720 -400 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 10720 -370 0 1 {name=l476 lab=ptop12}
C {res.sym} 10720 -290 0 0 {name=R26 value=\{275*res_scale\} m=1}
C {lab_pin.sym} 10720 -320 0 0 {name=l477 lab=ptop12}
C {lab_pin.sym} 10720 -260 0 0 {name=l478 lab=pdeg12}
C {pfet.sym} 10700 -180 0 0 {name=N101 model=pmos_lvt l=42n nfin=144}
C {lab_pin.sym} 10680 -180 0 0 {name=l479 lab=pgate}
C {lab_pin.sym} 10720 -210 0 1 {name=l480 lab=pdeg12}
C {lab_pin.sym} 10720 -180 0 1 {name=l481 lab=vdd}
C {lab_pin.sym} 10720 -150 0 1 {name=l482 lab=ramp12}
C {nfet.sym} 10700 0 0 0 {name=N102 model=nmos_lvt l=42n nfin=96}
C {lab_pin.sym} 10680 0 0 0 {name=l483 lab=icorr}
C {lab_pin.sym} 10720 -30 0 1 {name=l484 lab=ramp12}
C {lab_pin.sym} 10720 0 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 10720 30 0 1 {name=l486 lab=ndeg12}
C {res.sym} 10720 110 0 0 {name=R27 value=\{292.5*res_scale\} m=1}
C {lab_pin.sym} 10720 80 0 0 {name=l487 lab=ndeg12}
C {lab_pin.sym} 10720 140 0 0 {name=l488 lab=nbot12}
C {nfet.sym} 10700 220 0 0 {name=N103 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 10680 220 0 0 {name=l489 lab=stage11}
C {lab_pin.sym} 10720 190 0 1 {name=l490 lab=nbot12}
C {lab_pin.sym} 10720 220 0 1 {name=l491 lab=vss}
C {lab_pin.sym} 10720 250 0 1 {name=l492 lab=vss}
C {capa.sym} 10900 0 0 0 {name=C14 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 10900 -30 0 0 {name=l493 lab=ramp12}
C {lab_pin.sym} 10900 30 0 0 {name=l494 lab=vss}
C {pfet.sym} 11100 -180 0 0 {name=N104 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 11080 -180 0 0 {name=l495 lab=ramp12}
C {lab_pin.sym} 11120 -210 0 1 {name=l496 lab=vdd}
C {lab_pin.sym} 11120 -180 0 1 {name=l497 lab=vdd}
C {lab_pin.sym} 11120 -150 0 1 {name=l498 lab=sense12}
C {nfet.sym} 11100 0 0 0 {name=N105 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 11080 0 0 0 {name=l499 lab=ramp12}
C {lab_pin.sym} 11120 -30 0 1 {name=l500 lab=sense12}
C {lab_pin.sym} 11120 0 0 1 {name=l501 lab=vss}
C {lab_pin.sym} 11120 30 0 1 {name=l502 lab=vss}
C {pfet.sym} 11300 -180 0 0 {name=N106 model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 11280 -180 0 0 {name=l503 lab=sense12}
C {lab_pin.sym} 11320 -210 0 1 {name=l504 lab=vdd}
C {lab_pin.sym} 11320 -180 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 11320 -150 0 1 {name=l506 lab=out}
C {nfet.sym} 11300 0 0 0 {name=N107 model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 11280 0 0 0 {name=l507 lab=sense12}
C {lab_pin.sym} 11320 -30 0 1 {name=l508 lab=out}
C {lab_pin.sym} 11320 0 0 1 {name=l509 lab=vss}
C {lab_pin.sym} 11320 30 0 1 {name=l510 lab=vss}
