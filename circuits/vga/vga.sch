v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=in_p}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=in_n}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=code3}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=code2}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=code1}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=code0}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=idl_ref}
C {opin.sym} -500 -40 0 0 {name=p10 lab=icorr}
C {ipin.sym} -600 0 0 0 {name=p11 lab=enable}
C {capa.sym} 0 0 0 0 {name=C3 value=\{10p*cap_scale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p}
T {ac coupling: the integrator's offset never reaches the correction current} 40 -20 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C4 value=\{10p*cap_scale\} m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=gate_n}
T {matches C3} 440 -20 0 0 0.2 0.2 {}
C {res.sym} 800 0 0 0 {name=R11 value=\{1meg*res_scale\} m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vref}
T {bias, corner near 16 khz with C3} 840 -20 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=R12 value=\{1meg*res_scale\} m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=gate_n}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=vref}
T {matches R11} 1240 -20 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=R13 value=\{39.3k*res_scale\} m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=vref}
T {input common mode at 0.61 vdd} 1640 -20 0 0 0.2 0.2 {}
C {res.sym} 2000 0 0 0 {name=R14 value=\{60.7k*res_scale\} m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=vss}
T {with R13} 2040 -20 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=C5 value=\{10p*cap_scale\} m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=vss}
T {reference bypass} 2440 -20 0 0 0.2 0.2 {}
C {pfet.sym} 2800 0 0 0 {name=N1 model=pmos_lvt l=42n nfin=28}
C {lab_pin.sym} 2780 0 0 0 {name=l15 lab=idl_ref}
C {lab_pin.sym} 2820 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l17 lab=tail_bias}
C {lab_pin.sym} 2820 0 0 1 {name=l18 lab=vdd}
T {seven reference fins, 70 ua} 2840 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3200 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=32}
C {lab_pin.sym} 3180 0 0 0 {name=l19 lab=tail_bias}
C {lab_pin.sym} 3220 -30 0 1 {name=l20 lab=tail_bias}
C {lab_pin.sym} 3220 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l22 lab=vss}
T {tail mirror diode} 3240 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=N3 model=nmos_lvt l=42n nfin=160}
C {lab_pin.sym} 3580 0 0 0 {name=l23 lab=tail_bias}
C {lab_pin.sym} 3620 -30 0 1 {name=l24 lab=source_pa}
C {lab_pin.sym} 3620 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l26 lab=vss}
T {slice a tails, five times the diode} 3640 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=N4 model=nmos_lvt l=42n nfin=160}
C {lab_pin.sym} -20 150 0 0 {name=l27 lab=tail_bias}
C {lab_pin.sym} 20 120 0 1 {name=l28 lab=source_na}
C {lab_pin.sym} 20 180 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l30 lab=vss}
T {matches N3} 40 130 0 0 0.2 0.2 {}
C {nfet.sym} 400 150 0 0 {name=N5 model=nmos_lvt l=42n nfin=110}
C {lab_pin.sym} 380 150 0 0 {name=l31 lab=tail_b}
C {lab_pin.sym} 420 120 0 1 {name=l32 lab=source_pb}
C {lab_pin.sym} 420 180 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l34 lab=vss}
T {slice b tails, on with code3} 440 130 0 0 0.2 0.2 {}
C {nfet.sym} 800 150 0 0 {name=N6 model=nmos_lvt l=42n nfin=110}
C {lab_pin.sym} 780 150 0 0 {name=l35 lab=tail_b}
C {lab_pin.sym} 820 120 0 1 {name=l36 lab=source_nb}
C {lab_pin.sym} 820 180 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l38 lab=vss}
T {matches N5} 840 130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 150 0 0 {name=N7 model=nmos_lvt l=42n nfin=3584}
C {lab_pin.sym} 1180 150 0 0 {name=l39 lab=gate_p}
C {lab_pin.sym} 1220 120 0 1 {name=l40 lab=mirror}
C {lab_pin.sym} 1220 180 0 1 {name=l41 lab=source_pa}
C {lab_pin.sym} 1220 150 0 1 {name=l42 lab=vss}
T {gm near 12 ms, well above the degeneration} 1240 130 0 0 0.2 0.2 {}
C {nfet.sym} 1600 150 0 0 {name=N8 model=nmos_lvt l=42n nfin=3584}
C {lab_pin.sym} 1580 150 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 1620 120 0 1 {name=l44 lab=icorr}
C {lab_pin.sym} 1620 180 0 1 {name=l45 lab=source_na}
C {lab_pin.sym} 1620 150 0 1 {name=l46 lab=vss}
T {matches N7} 1640 130 0 0 0.2 0.2 {}
C {nfet.sym} 2000 150 0 0 {name=N9 model=nmos_lvt l=42n nfin=2464}
C {lab_pin.sym} 1980 150 0 0 {name=l47 lab=gate_p}
C {lab_pin.sym} 2020 120 0 1 {name=l48 lab=mirror}
C {lab_pin.sym} 2020 180 0 1 {name=l49 lab=source_pb}
C {lab_pin.sym} 2020 150 0 1 {name=l50 lab=vss}
T {slice b, in the tail ratio} 2040 130 0 0 0.2 0.2 {}
C {nfet.sym} 2400 150 0 0 {name=N10 model=nmos_lvt l=42n nfin=2464}
C {lab_pin.sym} 2380 150 0 0 {name=l51 lab=gate_n}
C {lab_pin.sym} 2420 120 0 1 {name=l52 lab=icorr}
C {lab_pin.sym} 2420 180 0 1 {name=l53 lab=source_nb}
C {lab_pin.sym} 2420 150 0 1 {name=l54 lab=vss}
T {matches N9} 2440 130 0 0 0.2 0.2 {}
C {pfet.sym} 2800 150 0 0 {name=N11 model=pmos_lvt l=42n nfin=448}
C {lab_pin.sym} 2780 150 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 2820 120 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2820 180 0 1 {name=l57 lab=mtop}
C {lab_pin.sym} 2820 150 0 1 {name=l58 lab=vdd}
T {output mirror} 2840 130 0 0 0.2 0.2 {}
C {pfet.sym} 3200 150 0 0 {name=N24 model=pmos_lvt l=42n nfin=448}
C {lab_pin.sym} 3180 150 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} 3220 120 0 1 {name=l60 lab=mtop}
C {lab_pin.sym} 3220 180 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 3220 150 0 1 {name=l62 lab=vdd}
T {cascode, so the delay stage's diode takes the whole current} 3240 130 0 0 0.2 0.2 {}
C {pfet.sym} 3600 150 0 0 {name=N12 model=pmos_lvt l=42n nfin=448}
C {lab_pin.sym} 3580 150 0 0 {name=l63 lab=mirror}
C {lab_pin.sym} 3620 120 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 3620 180 0 1 {name=l65 lab=otop}
C {lab_pin.sym} 3620 150 0 1 {name=l66 lab=vdd}
T {matches N11} 3640 130 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N25 model=pmos_lvt l=42n nfin=448}
C {lab_pin.sym} -20 300 0 0 {name=l67 lab=vbp}
C {lab_pin.sym} 20 270 0 1 {name=l68 lab=otop}
C {lab_pin.sym} 20 330 0 1 {name=l69 lab=icorr}
C {lab_pin.sym} 20 300 0 1 {name=l70 lab=vdd}
T {matches N24} 40 280 0 0 0.2 0.2 {}
C {res.sym} 400 300 0 0 {name=R9 value=\{50k*res_scale\} m=1}
C {lab_pin.sym} 400 270 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l72 lab=vbp}
T {cascode gate at 0.31 vdd} 440 280 0 0 0.2 0.2 {}
C {res.sym} 800 300 0 0 {name=R10 value=\{23k*res_scale\} m=1}
C {lab_pin.sym} 800 270 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 800 330 0 0 {name=l74 lab=vss}
T {with R9} 840 280 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=C2 value=\{1p*cap_scale\} m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 1200 330 0 0 {name=l76 lab=vss}
T {bypass} 1240 280 0 0 0.2 0.2 {}
C {res.sym} 1600 300 0 0 {name=R1 value=\{1420*res_scale\} m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l77 lab=source_pa}
C {lab_pin.sym} 1600 330 0 0 {name=l78 lab=degen_a1}
T {degeneration ladder, binary steps} 1640 280 0 0 0.2 0.2 {}
C {res.sym} 2000 300 0 0 {name=R2 value=\{740*res_scale\} m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l79 lab=degen_a1}
C {lab_pin.sym} 2000 330 0 0 {name=l80 lab=degen_a2}
T {ladder} 2040 280 0 0 0.2 0.2 {}
C {res.sym} 2400 300 0 0 {name=R3 value=\{370*res_scale\} m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l81 lab=degen_a2}
C {lab_pin.sym} 2400 330 0 0 {name=l82 lab=degen_a3}
T {ladder} 2440 280 0 0 0.2 0.2 {}
C {res.sym} 2800 300 0 0 {name=R4 value=\{190*res_scale\} m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l83 lab=degen_a3}
C {lab_pin.sym} 2800 330 0 0 {name=l84 lab=source_na}
T {ladder} 2840 280 0 0 0.2 0.2 {}
C {nfet.sym} 3200 300 0 0 {name=N18 model=nmos_lvt l=21n nfin=224}
C {lab_pin.sym} 3180 300 0 0 {name=l85 lab=code2}
C {lab_pin.sym} 3220 270 0 1 {name=l86 lab=degen_a1}
C {lab_pin.sym} 3220 330 0 1 {name=l87 lab=degen_a2}
C {lab_pin.sym} 3220 300 0 1 {name=l88 lab=vss}
T {shorts R2, well under its value} 3240 280 0 0 0.2 0.2 {}
C {nfet.sym} 3600 300 0 0 {name=N19 model=nmos_lvt l=21n nfin=224}
C {lab_pin.sym} 3580 300 0 0 {name=l89 lab=code1}
C {lab_pin.sym} 3620 270 0 1 {name=l90 lab=degen_a2}
C {lab_pin.sym} 3620 330 0 1 {name=l91 lab=degen_a3}
C {lab_pin.sym} 3620 300 0 1 {name=l92 lab=vss}
T {shorts R3} 3640 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 450 0 0 {name=N20 model=nmos_lvt l=21n nfin=224}
C {lab_pin.sym} -20 450 0 0 {name=l93 lab=code0}
C {lab_pin.sym} 20 420 0 1 {name=l94 lab=degen_a3}
C {lab_pin.sym} 20 480 0 1 {name=l95 lab=source_na}
C {lab_pin.sym} 20 450 0 1 {name=l96 lab=vss}
T {shorts R4} 40 430 0 0 0.2 0.2 {}
C {res.sym} 400 450 0 0 {name=R5 value=\{2065*res_scale\} m=1}
C {lab_pin.sym} 400 420 0 0 {name=l97 lab=source_pb}
C {lab_pin.sym} 400 480 0 0 {name=l98 lab=degen_b1}
T {slice b ladder} 440 430 0 0 0.2 0.2 {}
C {res.sym} 800 450 0 0 {name=R6 value=\{1076*res_scale\} m=1}
C {lab_pin.sym} 800 420 0 0 {name=l99 lab=degen_b1}
C {lab_pin.sym} 800 480 0 0 {name=l100 lab=degen_b2}
T {ladder} 840 430 0 0 0.2 0.2 {}
C {res.sym} 1200 450 0 0 {name=R7 value=\{538*res_scale\} m=1}
C {lab_pin.sym} 1200 420 0 0 {name=l101 lab=degen_b2}
C {lab_pin.sym} 1200 480 0 0 {name=l102 lab=degen_b3}
T {ladder} 1240 430 0 0 0.2 0.2 {}
C {res.sym} 1600 450 0 0 {name=R8 value=\{276*res_scale\} m=1}
C {lab_pin.sym} 1600 420 0 0 {name=l103 lab=degen_b3}
C {lab_pin.sym} 1600 480 0 0 {name=l104 lab=source_nb}
T {ladder} 1640 430 0 0 0.2 0.2 {}
C {nfet.sym} 2000 450 0 0 {name=N21 model=nmos_lvt l=21n nfin=154}
C {lab_pin.sym} 1980 450 0 0 {name=l105 lab=code2}
C {lab_pin.sym} 2020 420 0 1 {name=l106 lab=degen_b1}
C {lab_pin.sym} 2020 480 0 1 {name=l107 lab=degen_b2}
C {lab_pin.sym} 2020 450 0 1 {name=l108 lab=vss}
T {shorts R6} 2040 430 0 0 0.2 0.2 {}
C {nfet.sym} 2400 450 0 0 {name=N22 model=nmos_lvt l=21n nfin=154}
C {lab_pin.sym} 2380 450 0 0 {name=l109 lab=code1}
C {lab_pin.sym} 2420 420 0 1 {name=l110 lab=degen_b2}
C {lab_pin.sym} 2420 480 0 1 {name=l111 lab=degen_b3}
C {lab_pin.sym} 2420 450 0 1 {name=l112 lab=vss}
T {shorts R7} 2440 430 0 0 0.2 0.2 {}
C {nfet.sym} 2800 450 0 0 {name=N23 model=nmos_lvt l=21n nfin=154}
C {lab_pin.sym} 2780 450 0 0 {name=l113 lab=code0}
C {lab_pin.sym} 2820 420 0 1 {name=l114 lab=degen_b3}
C {lab_pin.sym} 2820 480 0 1 {name=l115 lab=source_nb}
C {lab_pin.sym} 2820 450 0 1 {name=l116 lab=vss}
T {shorts R8} 2840 430 0 0 0.2 0.2 {}
C {nfet.sym} 3200 450 0 0 {name=N13 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3180 450 0 0 {name=l117 lab=code3}
C {lab_pin.sym} 3220 420 0 1 {name=l118 lab=tail_bias}
C {lab_pin.sym} 3220 480 0 1 {name=l119 lab=tail_b}
C {lab_pin.sym} 3220 450 0 1 {name=l120 lab=vss}
T {gate load only: minimum pass device} 3240 430 0 0 0.2 0.2 {}
C {pfet.sym} 3600 450 0 0 {name=N14 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3580 450 0 0 {name=l121 lab=code3_b}
C {lab_pin.sym} 3620 420 0 1 {name=l122 lab=tail_bias}
C {lab_pin.sym} 3620 480 0 1 {name=l123 lab=tail_b}
C {lab_pin.sym} 3620 450 0 1 {name=l124 lab=vdd}
T {gate load only} 3640 430 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N15 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 600 0 0 {name=l125 lab=code3_b}
C {lab_pin.sym} 20 570 0 1 {name=l126 lab=tail_b}
C {lab_pin.sym} 20 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l128 lab=vss}
T {pulls the slice b tails off} 40 580 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=N16 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 380 600 0 0 {name=l129 lab=code3}
C {lab_pin.sym} 420 570 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l131 lab=code3_b}
C {lab_pin.sym} 420 600 0 1 {name=l132 lab=vdd}
T {static logic: minimum size} 440 580 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=N17 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 780 600 0 0 {name=l133 lab=code3}
C {lab_pin.sym} 820 570 0 1 {name=l134 lab=code3_b}
C {lab_pin.sym} 820 630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l136 lab=vss}
T {static logic: minimum size} 840 580 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N26 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -20 800 0 0 {name=le1a lab=enable_b}
C {lab_pin.sym} 20 770 0 1 {name=le1b lab=gate_p}
C {lab_pin.sym} 20 830 0 1 {name=le1c lab=vref}
C {lab_pin.sym} 20 800 0 1 {name=le1d lab=vss}
T {disabled: gates held at vref, so the coupling caps track the integrator and the correction starts from its centre; with C3, about 30 ns} 40 780 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=N27 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 380 800 0 0 {name=le2a lab=enable}
C {lab_pin.sym} 420 770 0 1 {name=le2b lab=vref}
C {lab_pin.sym} 420 830 0 1 {name=le2c lab=gate_p}
C {lab_pin.sym} 420 800 0 1 {name=le2d lab=vdd}
T {matches N26} 440 780 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=N28 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 780 800 0 0 {name=le3a lab=enable_b}
C {lab_pin.sym} 820 770 0 1 {name=le3b lab=gate_n}
C {lab_pin.sym} 820 830 0 1 {name=le3c lab=vref}
C {lab_pin.sym} 820 800 0 1 {name=le3d lab=vss}
T {matches N26} 840 780 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=N29 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1180 800 0 0 {name=le4a lab=enable}
C {lab_pin.sym} 1220 770 0 1 {name=le4b lab=vref}
C {lab_pin.sym} 1220 830 0 1 {name=le4c lab=gate_n}
C {lab_pin.sym} 1220 800 0 1 {name=le4d lab=vdd}
T {matches N26} 1240 780 0 0 0.2 0.2 {}
C {pfet.sym} 1600 800 0 0 {name=N30 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 800 0 0 {name=le5a lab=enable}
C {lab_pin.sym} 1620 770 0 1 {name=le5b lab=vdd}
C {lab_pin.sym} 1620 830 0 1 {name=le5c lab=enable_b}
C {lab_pin.sym} 1620 800 0 1 {name=le5d lab=vdd}
T {static logic: minimum size} 1640 780 0 0 0.2 0.2 {}
C {nfet.sym} 2000 800 0 0 {name=N31 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1980 800 0 0 {name=le6a lab=enable}
C {lab_pin.sym} 2020 770 0 1 {name=le6b lab=enable_b}
C {lab_pin.sym} 2020 830 0 1 {name=le6c lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=le6d lab=vss}
T {static logic: minimum size} 2040 780 0 0 0.2 0.2 {}
C {nfet.sym} 2400 800 0 0 {name=N32 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2380 800 0 0 {name=le7a lab=enable_b}
C {lab_pin.sym} 2420 770 0 1 {name=le7b lab=tail_bias}
C {lab_pin.sym} 2420 830 0 1 {name=le7c lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=le7d lab=vss}
T {disabled: tails off, so no correction current reaches the delay stage whatever the inputs do} 2440 780 0 0 0.2 0.2 {}
