v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -1700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -1650 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -1600 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -500 -1550 0 0 {name=p4 lab=band2}
C {ipin.sym} -500 -1500 0 0 {name=p5 lab=band1}
C {ipin.sym} -500 -1450 0 0 {name=p6 lab=band0}
C {ipin.sym} -500 -1400 0 0 {name=p7 lab=nbias}
C {ipin.sym} -500 -1350 0 0 {name=p8 lab=in_p}
C {ipin.sym} -500 -1300 0 0 {name=p9 lab=in_n}
C {opin.sym} -500 -1250 0 0 {name=p10 lab=out_p}
C {opin.sym} -500 -1200 0 0 {name=p11 lab=out_n}
T {control low-pass: 25 kHz at typical, 39 kHz at ff} -520 -1080 0 0 0.2 0.2 {}
C {res.sym} -400 -900 0 0 {name=R1 value=\{320k*res_scale\} m=1}
C {lab_pin.sym} -400 -930 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -400 -870 0 0 {name=l2 lab=vslow}
T {gate leakage under 1 nA drops under 0.3 mV} -380 -910 0 0 0.2 0.2 {}
C {capa.sym} -300 -800 0 0 {name=C1 value=\{20p*cap_scale\} m=1}
C {lab_pin.sym} -300 -830 0 0 {name=l3 lab=vslow}
C {lab_pin.sym} -300 -770 0 0 {name=l4 lab=vss}
T {6.4 us with the resistor} -280 -810 0 0 0.2 0.2 {}
T {bias: the ring's band cells and tuning, four times over} -20 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 0 -1400 0 0 {name=N1 model=nmos_lvt l=42n nfin=176}
C {lab_pin.sym} -20 -1400 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 20 -1430 0 1 {name=l6 lab=x}
C {lab_pin.sym} 20 -1370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -1400 0 1 {name=l8 lab=vss}
T {4x the ring's base cells} 40 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 250 -1400 0 0 {name=N2 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 230 -1400 0 0 {name=l9 lab=vslow}
C {lab_pin.sym} 270 -1430 0 1 {name=l10 lab=x}
C {lab_pin.sym} 270 -1370 0 1 {name=l11 lab=t0n}
C {lab_pin.sym} 270 -1400 0 1 {name=l12 lab=vss}
T {4x the ring's tuning pair} 290 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 250 -1200 0 0 {name=N3 model=nmos_lvt l=42n nfin=16}
T {second of the stack, same fins} 290 -1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 230 -1200 0 0 {name=l13 lab=vslow}
C {lab_pin.sym} 270 -1230 0 1 {name=l14 lab=t0n}
C {lab_pin.sym} 270 -1170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 -1200 0 1 {name=l16 lab=vss}
C {pfet.sym} 500 -1400 0 0 {name=N4 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 480 -1400 0 0 {name=l17 lab=vslow}
C {lab_pin.sym} 520 -1430 0 1 {name=l18 lab=t0p}
C {lab_pin.sym} 520 -1370 0 1 {name=l19 lab=x}
C {lab_pin.sym} 520 -1400 0 1 {name=l20 lab=vdd}
T {4x the ring's tuning pair} 540 -1340 0 0 0.2 0.2 {}
C {pfet.sym} 500 -1600 0 0 {name=N5 model=pmos_lvt l=42n nfin=16}
T {second of the stack, same fins} 540 -1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -1600 0 0 {name=l21 lab=vslow}
C {lab_pin.sym} 520 -1630 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 520 -1570 0 1 {name=l23 lab=t0p}
C {lab_pin.sym} 520 -1600 0 1 {name=l24 lab=vdd}
C {nfet.sym} 750 -1400 0 0 {name=N6 model=nmos_lvt l=42n nfin=44}
C {lab_pin.sym} 730 -1400 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 770 -1430 0 1 {name=l26 lab=x1}
C {lab_pin.sym} 770 -1370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 770 -1400 0 1 {name=l28 lab=vss}
T {band0 cell, 4x} 790 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 750 -1600 0 0 {name=N7 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 730 -1600 0 0 {name=l29 lab=band0}
C {lab_pin.sym} 770 -1630 0 1 {name=l30 lab=x}
C {lab_pin.sym} 770 -1570 0 1 {name=l31 lab=x1}
C {lab_pin.sym} 770 -1600 0 1 {name=l32 lab=vss}
T {switch drop under 10 mV} 790 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -1400 0 0 {name=N8 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 980 -1400 0 0 {name=l33 lab=vslow}
C {lab_pin.sym} 1020 -1430 0 1 {name=l34 lab=x1}
C {lab_pin.sym} 1020 -1370 0 1 {name=l35 lab=t1n}
C {lab_pin.sym} 1020 -1400 0 1 {name=l36 lab=vss}
T {tuning scales with the cell count} 1040 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -1200 0 0 {name=N9 model=nmos_lvt l=42n nfin=4}
T {second of the stack} 1040 -1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -1200 0 0 {name=l37 lab=vslow}
C {lab_pin.sym} 1020 -1230 0 1 {name=l38 lab=t1n}
C {lab_pin.sym} 1020 -1170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -1200 0 1 {name=l40 lab=vss}
C {pfet.sym} 1250 -1400 0 0 {name=N10 model=pmos_lvt l=42n nfin=4}
T {4x the ring, pmos side} 1290 -1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 -1400 0 0 {name=l41 lab=vslow}
C {lab_pin.sym} 1270 -1430 0 1 {name=l42 lab=t1p}
C {lab_pin.sym} 1270 -1370 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 1270 -1400 0 1 {name=l44 lab=vdd}
C {pfet.sym} 1250 -1600 0 0 {name=N11 model=pmos_lvt l=42n nfin=4}
T {second of the stack} 1290 -1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 -1600 0 0 {name=l45 lab=vslow}
C {lab_pin.sym} 1270 -1630 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1270 -1570 0 1 {name=l47 lab=t1p}
C {lab_pin.sym} 1270 -1600 0 1 {name=l48 lab=vdd}
C {nfet.sym} 1500 -1400 0 0 {name=N12 model=nmos_lvt l=42n nfin=88}
C {lab_pin.sym} 1480 -1400 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 1520 -1430 0 1 {name=l50 lab=x2}
C {lab_pin.sym} 1520 -1370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -1400 0 1 {name=l52 lab=vss}
T {band1 cells, 4x} 1540 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -1600 0 0 {name=N13 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1480 -1600 0 0 {name=l53 lab=band1}
C {lab_pin.sym} 1520 -1630 0 1 {name=l54 lab=x}
C {lab_pin.sym} 1520 -1570 0 1 {name=l55 lab=x2}
C {lab_pin.sym} 1520 -1600 0 1 {name=l56 lab=vss}
T {four fins a cell} 1540 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 1750 -1400 0 0 {name=N14 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1730 -1400 0 0 {name=l57 lab=vslow}
C {lab_pin.sym} 1770 -1430 0 1 {name=l58 lab=x2}
C {lab_pin.sym} 1770 -1370 0 1 {name=l59 lab=t2n}
C {lab_pin.sym} 1770 -1400 0 1 {name=l60 lab=vss}
T {one fin a cell} 1790 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 1750 -1200 0 0 {name=N15 model=nmos_lvt l=42n nfin=8}
T {second of the stack} 1790 -1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 -1200 0 0 {name=l61 lab=vslow}
C {lab_pin.sym} 1770 -1230 0 1 {name=l62 lab=t2n}
C {lab_pin.sym} 1770 -1170 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1770 -1200 0 1 {name=l64 lab=vss}
C {pfet.sym} 2000 -1400 0 0 {name=N16 model=pmos_lvt l=42n nfin=8}
T {4x the ring, pmos side} 2040 -1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -1400 0 0 {name=l65 lab=vslow}
C {lab_pin.sym} 2020 -1430 0 1 {name=l66 lab=t2p}
C {lab_pin.sym} 2020 -1370 0 1 {name=l67 lab=x2}
C {lab_pin.sym} 2020 -1400 0 1 {name=l68 lab=vdd}
C {pfet.sym} 2000 -1600 0 0 {name=N17 model=pmos_lvt l=42n nfin=8}
T {second of the stack} 2040 -1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -1600 0 0 {name=l69 lab=vslow}
C {lab_pin.sym} 2020 -1630 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2020 -1570 0 1 {name=l71 lab=t2p}
C {lab_pin.sym} 2020 -1600 0 1 {name=l72 lab=vdd}
C {nfet.sym} 2250 -1400 0 0 {name=N18 model=nmos_lvt l=42n nfin=176}
C {lab_pin.sym} 2230 -1400 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 2270 -1430 0 1 {name=l74 lab=x4}
C {lab_pin.sym} 2270 -1370 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2270 -1400 0 1 {name=l76 lab=vss}
T {band2 cells, 4x} 2290 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -1600 0 0 {name=N19 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 2230 -1600 0 0 {name=l77 lab=band2}
C {lab_pin.sym} 2270 -1630 0 1 {name=l78 lab=x}
C {lab_pin.sym} 2270 -1570 0 1 {name=l79 lab=x4}
C {lab_pin.sym} 2270 -1600 0 1 {name=l80 lab=vss}
T {four fins a cell} 2290 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 2500 -1400 0 0 {name=N20 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 2480 -1400 0 0 {name=l81 lab=vslow}
C {lab_pin.sym} 2520 -1430 0 1 {name=l82 lab=x4}
C {lab_pin.sym} 2520 -1370 0 1 {name=l83 lab=t4n}
C {lab_pin.sym} 2520 -1400 0 1 {name=l84 lab=vss}
T {one fin a cell} 2540 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 2500 -1200 0 0 {name=N21 model=nmos_lvt l=42n nfin=16}
T {second of the stack} 2540 -1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 -1200 0 0 {name=l85 lab=vslow}
C {lab_pin.sym} 2520 -1230 0 1 {name=l86 lab=t4n}
C {lab_pin.sym} 2520 -1170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2520 -1200 0 1 {name=l88 lab=vss}
C {pfet.sym} 2750 -1400 0 0 {name=N22 model=pmos_lvt l=42n nfin=16}
T {4x the ring, pmos side} 2790 -1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2730 -1400 0 0 {name=l89 lab=vslow}
C {lab_pin.sym} 2770 -1430 0 1 {name=l90 lab=t4p}
C {lab_pin.sym} 2770 -1370 0 1 {name=l91 lab=x4}
C {lab_pin.sym} 2770 -1400 0 1 {name=l92 lab=vdd}
C {pfet.sym} 2750 -1600 0 0 {name=N23 model=pmos_lvt l=42n nfin=16}
T {second of the stack} 2790 -1560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2730 -1600 0 0 {name=l93 lab=vslow}
C {lab_pin.sym} 2770 -1630 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2770 -1570 0 1 {name=l95 lab=t4p}
C {lab_pin.sym} 2770 -1600 0 1 {name=l96 lab=vdd}
C {pfet.sym} 0 -900 0 0 {name=N24 model=pmos_lvt l=42n nfin=352}
C {lab_pin.sym} -20 -900 0 0 {name=l97 lab=x}
C {lab_pin.sym} 20 -930 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 -870 0 1 {name=l99 lab=x}
C {lab_pin.sym} 20 -900 0 1 {name=l100 lab=vdd}
T {4x the ring's diode} 40 -840 0 0 0.2 0.2 {}
C {pfet.sym} 250 -900 0 0 {name=N25 model=pmos_lvt l=42n nfin=352}
C {lab_pin.sym} 230 -900 0 0 {name=l101 lab=x}
C {lab_pin.sym} 270 -930 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 270 -870 0 1 {name=l103 lab=ng}
C {lab_pin.sym} 270 -900 0 1 {name=l104 lab=vdd}
T {copies the band current to the nmos side} 290 -960 0 0 0.2 0.2 {}
C {nfet.sym} 500 -900 0 0 {name=N26 model=nmos_lvt l=42n nfin=188}
C {lab_pin.sym} 480 -900 0 0 {name=l105 lab=ng}
C {lab_pin.sym} 520 -930 0 1 {name=l106 lab=ng}
C {lab_pin.sym} 520 -870 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 520 -900 0 1 {name=l108 lab=vss}
T {4x the ring's nmos diode} 540 -840 0 0 0.2 0.2 {}
C {pfet.sym} 750 -900 0 0 {name=N27 model=pmos_lvt l=42n nfin=7320}
C {lab_pin.sym} 730 -900 0 0 {name=l109 lab=x}
C {lab_pin.sym} 770 -930 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 770 -870 0 1 {name=l111 lab=vt}
C {lab_pin.sym} 770 -900 0 1 {name=l112 lab=vdd}
T {4x a ring stage source, 20.8x the diode as in the ring} 790 -960 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -900 0 0 {name=N28 model=nmos_lvt l=42n nfin=3900}
C {lab_pin.sym} 980 -900 0 0 {name=l113 lab=ng}
C {lab_pin.sym} 1020 -930 0 1 {name=l114 lab=vb}
C {lab_pin.sym} 1020 -870 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1020 -900 0 1 {name=l116 lab=vss}
T {4x a ring stage sink} 1040 -840 0 0 0.2 0.2 {}
T {stage: in_n to out_p, in_p to out_n, as ring stage 1} -20 -600 0 0 0.2 0.2 {}
C {pfet.sym} 0 -500 0 0 {name=N29 model=pmos_lvt l=21n nfin=1536}
C {lab_pin.sym} -20 -500 0 0 {name=l117 lab=in_n}
C {lab_pin.sym} 20 -530 0 1 {name=l118 lab=vt}
C {lab_pin.sym} 20 -470 0 1 {name=l119 lab=out_p}
C {lab_pin.sym} 20 -500 0 1 {name=l120 lab=vdd}
T {4x a ring stage inverter} 40 -440 0 0 0.2 0.2 {}
C {nfet.sym} 250 -500 0 0 {name=N30 model=nmos_lvt l=21n nfin=1024}
C {lab_pin.sym} 230 -500 0 0 {name=l121 lab=in_n}
C {lab_pin.sym} 270 -530 0 1 {name=l122 lab=out_p}
C {lab_pin.sym} 270 -470 0 1 {name=l123 lab=vb}
C {lab_pin.sym} 270 -500 0 1 {name=l124 lab=vss}
T {4x a ring stage inverter} 290 -440 0 0 0.2 0.2 {}
C {pfet.sym} 500 -500 0 0 {name=N31 model=pmos_lvt l=21n nfin=1536}
T {4x a ring stage inverter} 540 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -500 0 0 {name=l125 lab=in_p}
C {lab_pin.sym} 520 -530 0 1 {name=l126 lab=vt}
C {lab_pin.sym} 520 -470 0 1 {name=l127 lab=out_n}
C {lab_pin.sym} 520 -500 0 1 {name=l128 lab=vdd}
C {nfet.sym} 750 -500 0 0 {name=N32 model=nmos_lvt l=21n nfin=1024}
T {4x a ring stage inverter} 790 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 -500 0 0 {name=l129 lab=in_p}
C {lab_pin.sym} 770 -530 0 1 {name=l130 lab=out_n}
C {lab_pin.sym} 770 -470 0 1 {name=l131 lab=vb}
C {lab_pin.sym} 770 -500 0 1 {name=l132 lab=vss}
C {pfet.sym} 1000 -500 0 0 {name=N33 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} 980 -500 0 0 {name=l133 lab=out_n}
C {lab_pin.sym} 1020 -530 0 1 {name=l134 lab=vt}
C {lab_pin.sym} 1020 -470 0 1 {name=l135 lab=out_p}
C {lab_pin.sym} 1020 -500 0 1 {name=l136 lab=vdd}
T {latch at half the inverter, as in the ring} 1040 -440 0 0 0.2 0.2 {}
C {nfet.sym} 1250 -500 0 0 {name=N34 model=nmos_lvt l=21n nfin=512}
T {latch nmos, half the inverter} 1290 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 -500 0 0 {name=l137 lab=out_n}
C {lab_pin.sym} 1270 -530 0 1 {name=l138 lab=out_p}
C {lab_pin.sym} 1270 -470 0 1 {name=l139 lab=vb}
C {lab_pin.sym} 1270 -500 0 1 {name=l140 lab=vss}
C {pfet.sym} 1500 -500 0 0 {name=N35 model=pmos_lvt l=21n nfin=768}
T {latch, half the inverter} 1540 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -500 0 0 {name=l141 lab=out_p}
C {lab_pin.sym} 1520 -530 0 1 {name=l142 lab=vt}
C {lab_pin.sym} 1520 -470 0 1 {name=l143 lab=out_n}
C {lab_pin.sym} 1520 -500 0 1 {name=l144 lab=vdd}
C {nfet.sym} 1750 -500 0 0 {name=N36 model=nmos_lvt l=21n nfin=512}
T {latch nmos, half the inverter} 1790 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 -500 0 0 {name=l145 lab=out_p}
C {lab_pin.sym} 1770 -530 0 1 {name=l146 lab=out_n}
C {lab_pin.sym} 1770 -470 0 1 {name=l147 lab=vb}
C {lab_pin.sym} 1770 -500 0 1 {name=l148 lab=vss}
C {pfet.sym} 2000 -500 0 0 {name=N37 model=pmos_lvt l=21n nfin=8160}
C {lab_pin.sym} 1980 -500 0 0 {name=l149 lab=out_p}
C {lab_pin.sym} 2020 -530 0 1 {name=l150 lab=vload}
C {lab_pin.sym} 2020 -470 0 1 {name=l151 lab=dp}
C {lab_pin.sym} 2020 -500 0 1 {name=l152 lab=vdd}
T {dummy: 4x a ring tap's load (next stage, tap dummy), so the delay matches} 2040 -440 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -500 0 0 {name=N38 model=nmos_lvt l=21n nfin=5440}
T {dummy nmos, trimmed with the pmos to match the stage delay} 2290 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2230 -500 0 0 {name=l153 lab=out_p}
C {lab_pin.sym} 2270 -530 0 1 {name=l154 lab=dp}
C {lab_pin.sym} 2270 -470 0 1 {name=l155 lab=vbload}
C {lab_pin.sym} 2270 -500 0 1 {name=l156 lab=vss}
C {pfet.sym} 2500 -500 0 0 {name=N39 model=pmos_lvt l=21n nfin=8160}
C {lab_pin.sym} 2480 -500 0 0 {name=l157 lab=out_n}
C {lab_pin.sym} 2520 -530 0 1 {name=l158 lab=vload}
C {lab_pin.sym} 2520 -470 0 1 {name=l159 lab=dn}
C {lab_pin.sym} 2520 -500 0 1 {name=l160 lab=vdd}
T {dummy: the mixer gate is small beside it} 2540 -440 0 0 0.2 0.2 {}
C {nfet.sym} 2750 -500 0 0 {name=N40 model=nmos_lvt l=21n nfin=5440}
T {dummy nmos, as on out_p} 2790 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2730 -500 0 0 {name=l161 lab=out_n}
C {lab_pin.sym} 2770 -530 0 1 {name=l162 lab=dn}
C {lab_pin.sym} 2770 -470 0 1 {name=l163 lab=vbload}
C {lab_pin.sym} 2770 -500 0 1 {name=l164 lab=vss}
C {pfet.sym} 1250 -900 0 0 {name=N41 model=pmos_lvt l=42n nfin=7320}
C {lab_pin.sym} 1230 -900 0 0 {name=l165 lab=x}
C {lab_pin.sym} 1270 -930 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1270 -870 0 1 {name=l167 lab=vload}
C {lab_pin.sym} 1270 -900 0 1 {name=l168 lab=vdd}
T {rails of their own for the dummies, as the next ring stage is for a tap} 1290 -960 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -900 0 0 {name=N42 model=nmos_lvt l=42n nfin=3900}
C {lab_pin.sym} 1480 -900 0 0 {name=l169 lab=ng}
C {lab_pin.sym} 1520 -930 0 1 {name=l170 lab=vbload}
C {lab_pin.sym} 1520 -870 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1520 -900 0 1 {name=l172 lab=vss}
T {same as the stage sink} 1540 -840 0 0 0.2 0.2 {}
