v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vcp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -300 160 0 0 {name=p5 lab=hold}
C {ipin.sym} -300 200 0 0 {name=p6 lab=force1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=force0}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vcal_lo}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vcal_mid}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vcal_hi}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=hold_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=hold}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: static control, gate load only} 40 25 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=hold_n}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {2 fins: static control, gate load only} 440 25 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=force1_n}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=force1}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {2 fins: static control, gate load only} 840 25 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=force1_n}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=force1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {2 fins: static control, gate load only} 1240 25 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=N5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=force0_n}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=force0}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {2 fins: static control, gate load only} 1640 25 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=force0_n}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=force0}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {2 fins: static control, gate load only} 2040 25 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=low_off}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=force0}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {2 fins: static force decode} 40 225 0 0 0.2 0.2 {}
C {pfet.sym} 400 200 0 0 {name=N8 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=low_off}
C {lab_pin.sym} 420 170 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l31 lab=force1_n}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vdd}
T {2 fins: static force decode} 440 225 0 0 0.2 0.2 {}
C {nfet.sym} 800 200 0 0 {name=N9 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=low_off}
C {lab_pin.sym} 820 230 0 1 {name=l34 lab=low_stack}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=force0}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
T {2 fins: static force decode} 840 225 0 0 0.2 0.2 {}
C {nfet.sym} 1200 200 0 0 {name=N10 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=low_stack}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l39 lab=force1_n}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {2 fins: static force decode} 1240 225 0 0 0.2 0.2 {}
C {pfet.sym} 1600 200 0 0 {name=N11 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=low_on}
C {lab_pin.sym} 1620 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=low_off}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vdd}
T {2 fins: static control, gate load only} 1640 225 0 0 0.2 0.2 {}
C {nfet.sym} 2000 200 0 0 {name=N12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=low_on}
C {lab_pin.sym} 2020 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l47 lab=low_off}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vss}
T {2 fins: static control, gate load only} 2040 225 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=middle_off}
C {lab_pin.sym} 20 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=force1}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {2 fins: static force decode} 40 425 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=N14 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=middle_off}
C {lab_pin.sym} 420 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l55 lab=force0_n}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vdd}
T {2 fins: static force decode} 440 425 0 0 0.2 0.2 {}
C {nfet.sym} 800 400 0 0 {name=N15 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=middle_off}
C {lab_pin.sym} 820 430 0 1 {name=l58 lab=middle_stack}
C {lab_pin.sym} 780 400 0 0 {name=l59 lab=force1}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vss}
T {2 fins: static force decode} 840 425 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=N16 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=middle_stack}
C {lab_pin.sym} 1220 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l63 lab=force0_n}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vss}
T {2 fins: static force decode} 1240 425 0 0 0.2 0.2 {}
C {pfet.sym} 1600 400 0 0 {name=N17 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 430 0 1 {name=l65 lab=middle_on}
C {lab_pin.sym} 1620 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l67 lab=middle_off}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vdd}
T {2 fins: static control, gate load only} 1640 425 0 0 0.2 0.2 {}
C {nfet.sym} 2000 400 0 0 {name=N18 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=middle_on}
C {lab_pin.sym} 2020 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l71 lab=middle_off}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=vss}
T {2 fins: static control, gate load only} 2040 425 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N19 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=high_off}
C {lab_pin.sym} 20 570 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=force1}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {2 fins: static force decode} 40 625 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=N20 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 420 630 0 1 {name=l77 lab=high_off}
C {lab_pin.sym} 420 570 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l79 lab=force0}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vdd}
T {2 fins: static force decode} 440 625 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=N21 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=high_off}
C {lab_pin.sym} 820 630 0 1 {name=l82 lab=high_stack}
C {lab_pin.sym} 780 600 0 0 {name=l83 lab=force1}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=vss}
T {2 fins: static force decode} 840 625 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=N22 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=high_stack}
C {lab_pin.sym} 1220 630 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l87 lab=force0}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vss}
T {2 fins: static force decode} 1240 625 0 0 0.2 0.2 {}
C {pfet.sym} 1600 600 0 0 {name=N23 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1620 630 0 1 {name=l89 lab=high_on}
C {lab_pin.sym} 1620 570 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l91 lab=high_off}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=vdd}
T {2 fins: static control, gate load only} 1640 625 0 0 0.2 0.2 {}
C {nfet.sym} 2000 600 0 0 {name=N24 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=high_on}
C {lab_pin.sym} 2020 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l95 lab=high_off}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=vss}
T {2 fins: static control, gate load only} 2040 625 0 0 0.2 0.2 {}
C {res.sym} 0 800 0 0 {name=R1 value=\{100k*res_scale\} m=1}
C {lab_pin.sym} 0 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l98 lab=bias}
T {about 4 ua, vdd less one vgs over 100 kohm} 40 825 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=N25 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 420 770 0 1 {name=l99 lab=bias}
C {lab_pin.sym} 420 830 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l101 lab=bias}
C {lab_pin.sym} 420 800 0 1 {name=l102 lab=vss}
T {8 fins, 42n diode: local bias, spread of the sink copies kept low} 440 825 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=N26 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 820 770 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 820 830 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l105 lab=bias}
C {lab_pin.sym} 820 800 0 1 {name=l106 lab=vss}
T {16 fins: 8 ua tail, twice the bias} 840 825 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=N27 model=nmos_lvt l=42n nfin=256}
C {lab_pin.sym} 1220 770 0 1 {name=l107 lab=drive}
C {lab_pin.sym} 1220 830 0 1 {name=l108 lab=tail}
C {lab_pin.sym} 1180 800 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 1220 800 0 1 {name=l110 lab=vss}
T {256 fins: the guard offset sets the droop at the ends of the window} 1240 825 0 0 0.2 0.2 {}
C {nfet.sym} 1600 800 0 0 {name=N28 model=nmos_lvt l=42n nfin=256}
C {lab_pin.sym} 1620 770 0 1 {name=l111 lab=mirror}
C {lab_pin.sym} 1620 830 0 1 {name=l112 lab=tail}
C {lab_pin.sym} 1580 800 0 0 {name=l113 lab=guard}
C {lab_pin.sym} 1620 800 0 1 {name=l114 lab=vss}
T {256 fins: matches the other input} 1640 825 0 0 0.2 0.2 {}
C {pfet.sym} 2000 800 0 0 {name=N29 model=pmos_lvt l=42n nfin=256}
C {lab_pin.sym} 2020 830 0 1 {name=l115 lab=mirror}
C {lab_pin.sym} 2020 770 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l117 lab=mirror}
C {lab_pin.sym} 2020 800 0 1 {name=l118 lab=vdd}
T {256 fins: low vsg keeps the pair saturated at vctrl 0.5 v, mirror offset as low as the pair} 2040 825 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=N30 model=pmos_lvt l=42n nfin=256}
C {lab_pin.sym} 20 1030 0 1 {name=l119 lab=drive}
C {lab_pin.sym} 20 970 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l121 lab=mirror}
C {lab_pin.sym} 20 1000 0 1 {name=l122 lab=vdd}
T {256 fins: matches the diode side} 40 1025 0 0 0.2 0.2 {}
C {pfet.sym} 400 1000 0 0 {name=N31 model=pmos_lvt l=42n nfin=1280}
C {lab_pin.sym} 420 1030 0 1 {name=l123 lab=guard}
C {lab_pin.sym} 420 970 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l125 lab=drive}
C {lab_pin.sym} 420 1000 0 1 {name=l126 lab=vdd}
T {1280 fins: current density of the load, low systematic offset} 440 1025 0 0 0.2 0.2 {}
C {nfet.sym} 800 1000 0 0 {name=N32 model=nmos_lvt l=42n nfin=48}
C {lab_pin.sym} 820 970 0 1 {name=l127 lab=guard}
C {lab_pin.sym} 820 1030 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l129 lab=bias}
C {lab_pin.sym} 820 1000 0 1 {name=l130 lab=vss}
T {48 fins: 24 ua, sinks the inner leak with vcp high, with margin for mismatch} 840 1025 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=C1 value=\{2p*cap_scale\} m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l131 lab=drive}
C {lab_pin.sym} 1200 1030 0 1 {name=l132 lab=miller}
T {2 pf: no overshoot into the mid node load at any corner} 1240 1025 0 0 0.2 0.2 {}
C {res.sym} 1600 1000 0 0 {name=R2 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1600 970 0 1 {name=l133 lab=miller}
C {lab_pin.sym} 1600 1030 0 1 {name=l134 lab=guard}
T {5 kohm: moves the miller zero out of the band} 1640 1025 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1000 0 0 {name=N33 model=nmos_lvt l=42n nfin=270}
C {lab_pin.sym} 2020 970 0 1 {name=l135 lab=vctrl}
C {lab_pin.sym} 2020 1030 0 1 {name=l136 lab=pump_mid}
C {lab_pin.sym} 1980 1000 0 0 {name=l137 lab=hold_n}
C {lab_pin.sym} 2020 1000 0 1 {name=l138 lab=vss}
T {270 fins, 42n: carries vctrl near 0.2 v, fewer fins for less drain leakage} 2040 1025 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=N34 model=pmos_lvt l=42n nfin=405}
C {lab_pin.sym} 20 1230 0 1 {name=l139 lab=vctrl}
C {lab_pin.sym} 20 1170 0 1 {name=l140 lab=pump_mid}
C {lab_pin.sym} -20 1200 0 0 {name=l141 lab=hold}
C {lab_pin.sym} 20 1200 0 1 {name=l142 lab=vdd}
T {405 fins, 42n: carries vctrl near 0.5 v, its off conductance turns guard offset into leakage} 40 1225 0 0 0.2 0.2 {}
C {nfet.sym} 400 1200 0 0 {name=N35 model=nmos_lvt l=21n nfin=720}
C {lab_pin.sym} 420 1170 0 1 {name=l143 lab=vcp}
C {lab_pin.sym} 420 1230 0 1 {name=l144 lab=pump_mid}
C {lab_pin.sym} 380 1200 0 0 {name=l145 lab=hold_n}
C {lab_pin.sym} 420 1200 0 1 {name=l146 lab=vss}
T {720 fins, 21n: wide so the outer gate can be small, its leak goes to the buffer} 440 1225 0 0 0.2 0.2 {}
C {pfet.sym} 800 1200 0 0 {name=N36 model=pmos_lvt l=21n nfin=1080}
C {lab_pin.sym} 820 1230 0 1 {name=l147 lab=vcp}
C {lab_pin.sym} 820 1170 0 1 {name=l148 lab=pump_mid}
C {lab_pin.sym} 780 1200 0 0 {name=l149 lab=hold}
C {lab_pin.sym} 820 1200 0 1 {name=l150 lab=vdd}
T {1080 fins, 21n: path under 50 ohm at tt} 840 1225 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=N37 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1220 1170 0 1 {name=l151 lab=guard}
C {lab_pin.sym} 1220 1230 0 1 {name=l152 lab=pump_mid}
C {lab_pin.sym} 1180 1200 0 0 {name=l153 lab=hold}
C {lab_pin.sym} 1220 1200 0 1 {name=l154 lab=vss}
T {16 fins: carries the inner leak with under 2 mv drop} 1240 1225 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1200 0 0 {name=N38 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1620 1230 0 1 {name=l155 lab=guard}
C {lab_pin.sym} 1620 1170 0 1 {name=l156 lab=pump_mid}
C {lab_pin.sym} 1580 1200 0 0 {name=l157 lab=hold_n}
C {lab_pin.sym} 1620 1200 0 1 {name=l158 lab=vdd}
T {16 fins: carries the inner leak with under 2 mv drop} 1640 1225 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1200 0 0 {name=N39 model=nmos_lvt l=42n nfin=30}
C {lab_pin.sym} 2020 1170 0 1 {name=l159 lab=vctrl}
C {lab_pin.sym} 2020 1230 0 1 {name=l160 lab=low_mid}
C {lab_pin.sym} 1980 1200 0 0 {name=l161 lab=low_on}
C {lab_pin.sym} 2020 1200 0 1 {name=l162 lab=vss}
T {a sixth of the pump path, 42n: the ladder behind it is 12 kohm} 2040 1225 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=N40 model=pmos_lvt l=42n nfin=45}
C {lab_pin.sym} 20 1430 0 1 {name=l163 lab=vctrl}
C {lab_pin.sym} 20 1370 0 1 {name=l164 lab=low_mid}
C {lab_pin.sym} -20 1400 0 0 {name=l165 lab=low_off}
C {lab_pin.sym} 20 1400 0 1 {name=l166 lab=vdd}
T {a sixth of the pump path, 42n: the ladder behind it is 12 kohm} 40 1425 0 0 0.2 0.2 {}
C {nfet.sym} 400 1400 0 0 {name=N41 model=nmos_lvt l=21n nfin=30}
C {lab_pin.sym} 420 1370 0 1 {name=l167 lab=vcal_lo}
C {lab_pin.sym} 420 1430 0 1 {name=l168 lab=low_mid}
C {lab_pin.sym} 380 1400 0 0 {name=l169 lab=low_on}
C {lab_pin.sym} 420 1400 0 1 {name=l170 lab=vss}
T {a sixth of the pump path: about 0.6 kohm at tt} 440 1425 0 0 0.2 0.2 {}
C {pfet.sym} 800 1400 0 0 {name=N42 model=pmos_lvt l=21n nfin=45}
C {lab_pin.sym} 820 1430 0 1 {name=l171 lab=vcal_lo}
C {lab_pin.sym} 820 1370 0 1 {name=l172 lab=low_mid}
C {lab_pin.sym} 780 1400 0 0 {name=l173 lab=low_off}
C {lab_pin.sym} 820 1400 0 1 {name=l174 lab=vdd}
T {a sixth of the pump path: about 0.6 kohm at tt} 840 1425 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1400 0 0 {name=N43 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 1370 0 1 {name=l175 lab=guard}
C {lab_pin.sym} 1220 1430 0 1 {name=l176 lab=low_mid}
C {lab_pin.sym} 1180 1400 0 0 {name=l177 lab=low_off}
C {lab_pin.sym} 1220 1400 0 1 {name=l178 lab=vss}
T {4 fins: the tap is near vctrl, little inner leak} 1240 1425 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1400 0 0 {name=N44 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1620 1430 0 1 {name=l179 lab=guard}
C {lab_pin.sym} 1620 1370 0 1 {name=l180 lab=low_mid}
C {lab_pin.sym} 1580 1400 0 0 {name=l181 lab=low_on}
C {lab_pin.sym} 1620 1400 0 1 {name=l182 lab=vdd}
T {4 fins: the tap is near vctrl, little inner leak} 1640 1425 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1400 0 0 {name=N45 model=nmos_lvt l=42n nfin=30}
C {lab_pin.sym} 2020 1370 0 1 {name=l183 lab=vctrl}
C {lab_pin.sym} 2020 1430 0 1 {name=l184 lab=middle_mid}
C {lab_pin.sym} 1980 1400 0 0 {name=l185 lab=middle_on}
C {lab_pin.sym} 2020 1400 0 1 {name=l186 lab=vss}
T {a sixth of the pump path, 42n: the ladder behind it is 12 kohm} 2040 1425 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N46 model=pmos_lvt l=42n nfin=45}
C {lab_pin.sym} 20 1630 0 1 {name=l187 lab=vctrl}
C {lab_pin.sym} 20 1570 0 1 {name=l188 lab=middle_mid}
C {lab_pin.sym} -20 1600 0 0 {name=l189 lab=middle_off}
C {lab_pin.sym} 20 1600 0 1 {name=l190 lab=vdd}
T {a sixth of the pump path, 42n: the ladder behind it is 12 kohm} 40 1625 0 0 0.2 0.2 {}
C {nfet.sym} 400 1600 0 0 {name=N47 model=nmos_lvt l=21n nfin=30}
C {lab_pin.sym} 420 1570 0 1 {name=l191 lab=vcal_mid}
C {lab_pin.sym} 420 1630 0 1 {name=l192 lab=middle_mid}
C {lab_pin.sym} 380 1600 0 0 {name=l193 lab=middle_on}
C {lab_pin.sym} 420 1600 0 1 {name=l194 lab=vss}
T {a sixth of the pump path: about 0.6 kohm at tt} 440 1625 0 0 0.2 0.2 {}
C {pfet.sym} 800 1600 0 0 {name=N48 model=pmos_lvt l=21n nfin=45}
C {lab_pin.sym} 820 1630 0 1 {name=l195 lab=vcal_mid}
C {lab_pin.sym} 820 1570 0 1 {name=l196 lab=middle_mid}
C {lab_pin.sym} 780 1600 0 0 {name=l197 lab=middle_off}
C {lab_pin.sym} 820 1600 0 1 {name=l198 lab=vdd}
T {a sixth of the pump path: about 0.6 kohm at tt} 840 1625 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1600 0 0 {name=N49 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 1570 0 1 {name=l199 lab=guard}
C {lab_pin.sym} 1220 1630 0 1 {name=l200 lab=middle_mid}
C {lab_pin.sym} 1180 1600 0 0 {name=l201 lab=middle_off}
C {lab_pin.sym} 1220 1600 0 1 {name=l202 lab=vss}
T {4 fins: the tap is near vctrl, little inner leak} 1240 1625 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1600 0 0 {name=N50 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1620 1630 0 1 {name=l203 lab=guard}
C {lab_pin.sym} 1620 1570 0 1 {name=l204 lab=middle_mid}
C {lab_pin.sym} 1580 1600 0 0 {name=l205 lab=middle_on}
C {lab_pin.sym} 1620 1600 0 1 {name=l206 lab=vdd}
T {4 fins: the tap is near vctrl, little inner leak} 1640 1625 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1600 0 0 {name=N51 model=nmos_lvt l=42n nfin=30}
C {lab_pin.sym} 2020 1570 0 1 {name=l207 lab=vctrl}
C {lab_pin.sym} 2020 1630 0 1 {name=l208 lab=high_mid}
C {lab_pin.sym} 1980 1600 0 0 {name=l209 lab=high_on}
C {lab_pin.sym} 2020 1600 0 1 {name=l210 lab=vss}
T {a sixth of the pump path, 42n: the ladder behind it is 12 kohm} 2040 1625 0 0 0.2 0.2 {}
C {pfet.sym} 0 1800 0 0 {name=N52 model=pmos_lvt l=42n nfin=45}
C {lab_pin.sym} 20 1830 0 1 {name=l211 lab=vctrl}
C {lab_pin.sym} 20 1770 0 1 {name=l212 lab=high_mid}
C {lab_pin.sym} -20 1800 0 0 {name=l213 lab=high_off}
C {lab_pin.sym} 20 1800 0 1 {name=l214 lab=vdd}
T {a sixth of the pump path, 42n: the ladder behind it is 12 kohm} 40 1825 0 0 0.2 0.2 {}
C {nfet.sym} 400 1800 0 0 {name=N53 model=nmos_lvt l=21n nfin=30}
C {lab_pin.sym} 420 1770 0 1 {name=l215 lab=vcal_hi}
C {lab_pin.sym} 420 1830 0 1 {name=l216 lab=high_mid}
C {lab_pin.sym} 380 1800 0 0 {name=l217 lab=high_on}
C {lab_pin.sym} 420 1800 0 1 {name=l218 lab=vss}
T {a sixth of the pump path: about 0.6 kohm at tt} 440 1825 0 0 0.2 0.2 {}
C {pfet.sym} 800 1800 0 0 {name=N54 model=pmos_lvt l=21n nfin=45}
C {lab_pin.sym} 820 1830 0 1 {name=l219 lab=vcal_hi}
C {lab_pin.sym} 820 1770 0 1 {name=l220 lab=high_mid}
C {lab_pin.sym} 780 1800 0 0 {name=l221 lab=high_off}
C {lab_pin.sym} 820 1800 0 1 {name=l222 lab=vdd}
T {a sixth of the pump path: about 0.6 kohm at tt} 840 1825 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1800 0 0 {name=N55 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1220 1770 0 1 {name=l223 lab=guard}
C {lab_pin.sym} 1220 1830 0 1 {name=l224 lab=high_mid}
C {lab_pin.sym} 1180 1800 0 0 {name=l225 lab=high_off}
C {lab_pin.sym} 1220 1800 0 1 {name=l226 lab=vss}
T {4 fins: the tap is near vctrl, little inner leak} 1240 1825 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1800 0 0 {name=N56 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1620 1830 0 1 {name=l227 lab=guard}
C {lab_pin.sym} 1620 1770 0 1 {name=l228 lab=high_mid}
C {lab_pin.sym} 1580 1800 0 0 {name=l229 lab=high_on}
C {lab_pin.sym} 1620 1800 0 1 {name=l230 lab=vdd}
T {4 fins: the tap is near vctrl, little inner leak} 1640 1825 0 0 0.2 0.2 {}
T {the buffer holds guard, and every open mid node, at vctrl, so the outer gates of an open path see almost no voltage} 0 -150 0 0 0.2 0.2 {}
