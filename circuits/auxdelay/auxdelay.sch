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
C {nfet.sym} 0 -1400 0 0 {name=N1 model=nmos_lvt l=42n nfin=180}
C {lab_pin.sym} -20 -1400 0 0 {name=lt1 lab=nbias}
C {lab_pin.sym} 20 -1430 0 1 {name=lt2 lab=x}
C {lab_pin.sym} 20 -1370 0 1 {name=lt3 lab=vss}
C {lab_pin.sym} 20 -1400 0 1 {name=lt4 lab=vss}
T {4x the ring's base cells} 40 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 250 -1400 0 0 {name=N2 model=nmos_lvt l=42n nfin=36}
C {lab_pin.sym} 230 -1400 0 0 {name=lt5 lab=vslow}
C {lab_pin.sym} 270 -1430 0 1 {name=lt6 lab=x}
C {lab_pin.sym} 270 -1370 0 1 {name=lt7 lab=t0n}
C {lab_pin.sym} 270 -1400 0 1 {name=lt8 lab=vss}
T {4x the ring's tuning, one fin a ring cell} 290 -1340 0 0 0.2 0.2 {}
C {res.sym} 270 -1200 0 0 {name=R2 value=\{3.75k*res_scale\} m=1}
C {lab_pin.sym} 270 -1230 0 0 {name=lt9 lab=t0n}
C {lab_pin.sym} 270 -1170 0 0 {name=lt10 lab=vss}
T {a quarter of the ring resistor, so the gain tracks} 290 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 500 -1400 0 0 {name=N4 model=pmos_lvt l=42n nfin=36}
C {lab_pin.sym} 480 -1400 0 0 {name=lt11 lab=vslow}
C {lab_pin.sym} 520 -1430 0 1 {name=lt12 lab=t0p}
C {lab_pin.sym} 520 -1370 0 1 {name=lt13 lab=x}
C {lab_pin.sym} 520 -1400 0 1 {name=lt14 lab=vdd}
T {4x the ring's pmos half} 540 -1340 0 0 0.2 0.2 {}
C {res.sym} 520 -1600 0 0 {name=R3 value=\{3.75k*res_scale\} m=1}
C {lab_pin.sym} 520 -1630 0 0 {name=lt15 lab=vdd}
C {lab_pin.sym} 520 -1570 0 0 {name=lt16 lab=t0p}
T {a quarter of the ring's R2} 540 -1560 0 0 0.2 0.2 {}
T {band0 cell, 4x} 730 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 750 -1400 0 0 {name=N6 model=nmos_lvt l=42n nfin=20}
C {lab_pin.sym} 730 -1400 0 0 {name=lt17 lab=nbias}
C {lab_pin.sym} 770 -1430 0 1 {name=lt18 lab=x1}
C {lab_pin.sym} 770 -1370 0 1 {name=lt19 lab=vss}
C {lab_pin.sym} 770 -1400 0 1 {name=lt20 lab=vss}
T {4x the ring's cell} 790 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 750 -1600 0 0 {name=N7 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 730 -1600 0 0 {name=lt21 lab=band0}
C {lab_pin.sym} 770 -1630 0 1 {name=lt22 lab=x}
C {lab_pin.sym} 770 -1570 0 1 {name=lt23 lab=x1}
C {lab_pin.sym} 770 -1600 0 1 {name=lt24 lab=vss}
T {switch drop under 10 mV} 790 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -1400 0 0 {name=N8 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 980 -1400 0 0 {name=lt25 lab=vslow}
C {lab_pin.sym} 1020 -1430 0 1 {name=lt26 lab=x1}
C {lab_pin.sym} 1020 -1370 0 1 {name=lt27 lab=t1n}
C {lab_pin.sym} 1020 -1400 0 1 {name=lt28 lab=vss}
T {4x the ring} 1040 -1340 0 0 0.2 0.2 {}
C {res.sym} 1020 -1200 0 0 {name=R4 value=\{33.75k*res_scale\} m=1}
C {lab_pin.sym} 1020 -1230 0 0 {name=lt29 lab=t1n}
C {lab_pin.sym} 1020 -1170 0 0 {name=lt30 lab=vss}
T {a quarter of the ring resistor} 1040 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 1250 -1400 0 0 {name=N10 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1230 -1400 0 0 {name=lt31 lab=vslow}
C {lab_pin.sym} 1270 -1430 0 1 {name=lt32 lab=t1p}
C {lab_pin.sym} 1270 -1370 0 1 {name=lt33 lab=x1}
C {lab_pin.sym} 1270 -1400 0 1 {name=lt34 lab=vdd}
T {4x the ring, pmos side} 1290 -1360 0 0 0.2 0.2 {}
C {res.sym} 1270 -1600 0 0 {name=R5 value=\{33.75k*res_scale\} m=1}
C {lab_pin.sym} 1270 -1630 0 0 {name=lt35 lab=vdd}
C {lab_pin.sym} 1270 -1570 0 0 {name=lt36 lab=t1p}
T {as the nmos side} 1290 -1560 0 0 0.2 0.2 {}
T {band1 cells, 4x} 1480 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -1400 0 0 {name=N12 model=nmos_lvt l=42n nfin=40}
C {lab_pin.sym} 1480 -1400 0 0 {name=lt37 lab=nbias}
C {lab_pin.sym} 1520 -1430 0 1 {name=lt38 lab=x2}
C {lab_pin.sym} 1520 -1370 0 1 {name=lt39 lab=vss}
C {lab_pin.sym} 1520 -1400 0 1 {name=lt40 lab=vss}
T {4x the ring's cells} 1540 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -1600 0 0 {name=N13 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1480 -1600 0 0 {name=lt41 lab=band1}
C {lab_pin.sym} 1520 -1630 0 1 {name=lt42 lab=x}
C {lab_pin.sym} 1520 -1570 0 1 {name=lt43 lab=x2}
C {lab_pin.sym} 1520 -1600 0 1 {name=lt44 lab=vss}
T {four fins a cell} 1540 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 1750 -1400 0 0 {name=N14 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1730 -1400 0 0 {name=lt45 lab=vslow}
C {lab_pin.sym} 1770 -1430 0 1 {name=lt46 lab=x2}
C {lab_pin.sym} 1770 -1370 0 1 {name=lt47 lab=t2n}
C {lab_pin.sym} 1770 -1400 0 1 {name=lt48 lab=vss}
T {4x the ring} 1790 -1340 0 0 0.2 0.2 {}
C {res.sym} 1770 -1200 0 0 {name=R6 value=\{16.875k*res_scale\} m=1}
C {lab_pin.sym} 1770 -1230 0 0 {name=lt49 lab=t2n}
C {lab_pin.sym} 1770 -1170 0 0 {name=lt50 lab=vss}
T {a quarter of the ring resistor} 1790 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -1400 0 0 {name=N16 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1980 -1400 0 0 {name=lt51 lab=vslow}
C {lab_pin.sym} 2020 -1430 0 1 {name=lt52 lab=t2p}
C {lab_pin.sym} 2020 -1370 0 1 {name=lt53 lab=x2}
C {lab_pin.sym} 2020 -1400 0 1 {name=lt54 lab=vdd}
T {4x the ring, pmos side} 2040 -1360 0 0 0.2 0.2 {}
C {res.sym} 2020 -1600 0 0 {name=R7 value=\{16.875k*res_scale\} m=1}
C {lab_pin.sym} 2020 -1630 0 0 {name=lt55 lab=vdd}
C {lab_pin.sym} 2020 -1570 0 0 {name=lt56 lab=t2p}
T {as the nmos side} 2040 -1560 0 0 0.2 0.2 {}
T {band2 cells, 4x} 2230 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -1400 0 0 {name=N18 model=nmos_lvt l=42n nfin=80}
C {lab_pin.sym} 2230 -1400 0 0 {name=lt57 lab=nbias}
C {lab_pin.sym} 2270 -1430 0 1 {name=lt58 lab=x4}
C {lab_pin.sym} 2270 -1370 0 1 {name=lt59 lab=vss}
C {lab_pin.sym} 2270 -1400 0 1 {name=lt60 lab=vss}
T {4x the ring's cells} 2290 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -1600 0 0 {name=N19 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 2230 -1600 0 0 {name=lt61 lab=band2}
C {lab_pin.sym} 2270 -1630 0 1 {name=lt62 lab=x}
C {lab_pin.sym} 2270 -1570 0 1 {name=lt63 lab=x4}
C {lab_pin.sym} 2270 -1600 0 1 {name=lt64 lab=vss}
T {four fins a cell} 2290 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 2500 -1400 0 0 {name=N20 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 2480 -1400 0 0 {name=lt65 lab=vslow}
C {lab_pin.sym} 2520 -1430 0 1 {name=lt66 lab=x4}
C {lab_pin.sym} 2520 -1370 0 1 {name=lt67 lab=t4n}
C {lab_pin.sym} 2520 -1400 0 1 {name=lt68 lab=vss}
T {4x the ring} 2540 -1340 0 0 0.2 0.2 {}
C {res.sym} 2520 -1200 0 0 {name=R8 value=\{8.45k*res_scale\} m=1}
C {lab_pin.sym} 2520 -1230 0 0 {name=lt69 lab=t4n}
C {lab_pin.sym} 2520 -1170 0 0 {name=lt70 lab=vss}
T {a quarter of the ring resistor} 2540 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 2750 -1400 0 0 {name=N22 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 2730 -1400 0 0 {name=lt71 lab=vslow}
C {lab_pin.sym} 2770 -1430 0 1 {name=lt72 lab=t4p}
C {lab_pin.sym} 2770 -1370 0 1 {name=lt73 lab=x4}
C {lab_pin.sym} 2770 -1400 0 1 {name=lt74 lab=vdd}
T {4x the ring, pmos side} 2790 -1360 0 0 0.2 0.2 {}
C {res.sym} 2770 -1600 0 0 {name=R9 value=\{8.45k*res_scale\} m=1}
C {lab_pin.sym} 2770 -1630 0 0 {name=lt75 lab=vdd}
C {lab_pin.sym} 2770 -1570 0 0 {name=lt76 lab=t4p}
T {as the nmos side} 2790 -1560 0 0 0.2 0.2 {}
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
