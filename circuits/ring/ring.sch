v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -1700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -1650 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -1600 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -1550 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -500 -1500 0 0 {name=p5 lab=band2}
C {ipin.sym} -500 -1450 0 0 {name=p6 lab=band1}
C {ipin.sym} -500 -1400 0 0 {name=p7 lab=band0}
C {ipin.sym} -500 -1350 0 0 {name=p8 lab=nbias}
C {opin.sym} -500 -1300 0 0 {name=p9 lab=p3}
C {opin.sym} -500 -1250 0 0 {name=p10 lab=p2}
C {opin.sym} -500 -1200 0 0 {name=p11 lab=p1}
C {opin.sym} -500 -1150 0 0 {name=p12 lab=p0}
C {opin.sym} -500 -1100 0 0 {name=p13 lab=n3}
C {opin.sym} -500 -1050 0 0 {name=p14 lab=n2}
C {opin.sym} -500 -1000 0 0 {name=p15 lab=n1}
C {opin.sym} -500 -950 0 0 {name=p16 lab=n0}
T {base: nine cells of 12.5 uA, always on} -20 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 0 -1400 0 0 {name=N1 model=nmos_lvt l=42n nfin=180}
C {lab_pin.sym} -20 -1400 0 0 {name=lt1 lab=nbias}
C {lab_pin.sym} 20 -1430 0 1 {name=lt2 lab=x}
C {lab_pin.sym} 20 -1370 0 1 {name=lt3 lab=basedeg}
C {lab_pin.sym} 20 -1400 0 1 {name=lt4 lab=vss}
T {twenty fins a cell: band 0 centres near 3.3 GHz} 40 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 250 -1400 0 0 {name=N2 model=nmos_lvt l=42n nfin=9}
C {lab_pin.sym} 230 -1400 0 0 {name=lt5 lab=vctrl}
C {lab_pin.sym} 270 -1430 0 1 {name=lt6 lab=x}
C {lab_pin.sym} 270 -1370 0 1 {name=lt7 lab=t0n}
C {lab_pin.sym} 270 -1400 0 1 {name=lt8 lab=vss}
T {one fin a cell, so tuning follows the cell current} 290 -1340 0 0 0.2 0.2 {}
C {res.sym} 270 -1200 0 0 {name=R1 value=\{15k*res_scale\} m=1}
C {lab_pin.sym} 270 -1230 0 0 {name=lt9 lab=t0n}
C {lab_pin.sym} 270 -1170 0 0 {name=lt10 lab=vss}
T {135k over nine: gain follows 1/R, not the fins} 290 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 500 -1400 0 0 {name=N4 model=pmos_lvt l=42n nfin=9}
C {lab_pin.sym} 480 -1400 0 0 {name=lt11 lab=vctrl}
C {lab_pin.sym} 520 -1430 0 1 {name=lt12 lab=t0p}
C {lab_pin.sym} 520 -1370 0 1 {name=lt13 lab=x}
C {lab_pin.sym} 520 -1400 0 1 {name=lt14 lab=vdd}
T {pmos half carries the tuning below mid-window} 540 -1340 0 0 0.2 0.2 {}
C {res.sym} 520 -1600 0 0 {name=R2 value=\{15k*res_scale\} m=1}
C {lab_pin.sym} 520 -1630 0 0 {name=lt15 lab=vdd}
C {lab_pin.sym} 520 -1570 0 0 {name=lt16 lab=t0p}
T {as R1, from vdd} 540 -1560 0 0 0.2 0.2 {}
T {band0: one cell} 730 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 750 -1400 0 0 {name=N6 model=nmos_lvt l=42n nfin=20}
C {lab_pin.sym} 730 -1400 0 0 {name=lt17 lab=nbias}
C {lab_pin.sym} 770 -1430 0 1 {name=lt18 lab=x1}
C {lab_pin.sym} 770 -1370 0 1 {name=lt19 lab=banddeg0}
C {lab_pin.sym} 770 -1400 0 1 {name=lt20 lab=vss}
T {one cell: 12.5 uA steps leave 39% overlap at ss} 790 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 750 -1600 0 0 {name=N7 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 730 -1600 0 0 {name=lt21 lab=band0}
C {lab_pin.sym} 770 -1630 0 1 {name=lt22 lab=x}
C {lab_pin.sym} 770 -1570 0 1 {name=lt23 lab=x1}
C {lab_pin.sym} 770 -1600 0 1 {name=lt24 lab=vss}
T {switch drop under 10 mV} 790 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -1400 0 0 {name=N8 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 980 -1400 0 0 {name=lt25 lab=vctrl}
C {lab_pin.sym} 1020 -1430 0 1 {name=lt26 lab=x1}
C {lab_pin.sym} 1020 -1370 0 1 {name=lt27 lab=t1n}
C {lab_pin.sym} 1020 -1400 0 1 {name=lt28 lab=vss}
T {one fin, as a base cell} 1040 -1340 0 0 0.2 0.2 {}
C {res.sym} 1020 -1200 0 0 {name=R3 value=\{135k*res_scale\} m=1}
C {lab_pin.sym} 1020 -1230 0 0 {name=lt29 lab=t1n}
C {lab_pin.sym} 1020 -1170 0 0 {name=lt30 lab=vss}
T {a whole 135k for one cell} 1040 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 1250 -1400 0 0 {name=N10 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1230 -1400 0 0 {name=lt31 lab=vctrl}
C {lab_pin.sym} 1270 -1430 0 1 {name=lt32 lab=t1p}
C {lab_pin.sym} 1270 -1370 0 1 {name=lt33 lab=x1}
C {lab_pin.sym} 1270 -1400 0 1 {name=lt34 lab=vdd}
T {pmos half, one fin} 1290 -1360 0 0 0.2 0.2 {}
C {res.sym} 1270 -1600 0 0 {name=R4 value=\{135k*res_scale\} m=1}
C {lab_pin.sym} 1270 -1630 0 0 {name=lt35 lab=vdd}
C {lab_pin.sym} 1270 -1570 0 0 {name=lt36 lab=t1p}
T {as the nmos side} 1290 -1560 0 0 0.2 0.2 {}
T {band1: two cells} 1480 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -1400 0 0 {name=N12 model=nmos_lvt l=42n nfin=40}
C {lab_pin.sym} 1480 -1400 0 0 {name=lt37 lab=nbias}
C {lab_pin.sym} 1520 -1430 0 1 {name=lt38 lab=x2}
C {lab_pin.sym} 1520 -1370 0 1 {name=lt39 lab=banddeg1}
C {lab_pin.sym} 1520 -1400 0 1 {name=lt40 lab=vss}
T {two cells} 1540 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -1600 0 0 {name=N13 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1480 -1600 0 0 {name=lt41 lab=band1}
C {lab_pin.sym} 1520 -1630 0 1 {name=lt42 lab=x}
C {lab_pin.sym} 1520 -1570 0 1 {name=lt43 lab=x2}
C {lab_pin.sym} 1520 -1600 0 1 {name=lt44 lab=vss}
T {four fins a cell} 1540 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 1750 -1400 0 0 {name=N14 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1730 -1400 0 0 {name=lt45 lab=vctrl}
C {lab_pin.sym} 1770 -1430 0 1 {name=lt46 lab=x2}
C {lab_pin.sym} 1770 -1370 0 1 {name=lt47 lab=t2n}
C {lab_pin.sym} 1770 -1400 0 1 {name=lt48 lab=vss}
T {one fin a cell} 1790 -1340 0 0 0.2 0.2 {}
C {res.sym} 1770 -1200 0 0 {name=R5 value=\{67.5k*res_scale\} m=1}
C {lab_pin.sym} 1770 -1230 0 0 {name=lt49 lab=t2n}
C {lab_pin.sym} 1770 -1170 0 0 {name=lt50 lab=vss}
T {half of 135k for two cells} 1790 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -1400 0 0 {name=N16 model=pmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1980 -1400 0 0 {name=lt51 lab=vctrl}
C {lab_pin.sym} 2020 -1430 0 1 {name=lt52 lab=t2p}
C {lab_pin.sym} 2020 -1370 0 1 {name=lt53 lab=x2}
C {lab_pin.sym} 2020 -1400 0 1 {name=lt54 lab=vdd}
T {pmos half, one fin a cell} 2040 -1360 0 0 0.2 0.2 {}
C {res.sym} 2020 -1600 0 0 {name=R6 value=\{67.5k*res_scale\} m=1}
C {lab_pin.sym} 2020 -1630 0 0 {name=lt55 lab=vdd}
C {lab_pin.sym} 2020 -1570 0 0 {name=lt56 lab=t2p}
T {as the nmos side} 2040 -1560 0 0 0.2 0.2 {}
T {band2: four cells} 2230 -1780 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -1400 0 0 {name=N18 model=nmos_lvt l=42n nfin=80}
C {lab_pin.sym} 2230 -1400 0 0 {name=lt57 lab=nbias}
C {lab_pin.sym} 2270 -1430 0 1 {name=lt58 lab=x4}
C {lab_pin.sym} 2270 -1370 0 1 {name=lt59 lab=banddeg2}
C {lab_pin.sym} 2270 -1400 0 1 {name=lt60 lab=vss}
T {four cells} 2290 -1340 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -1600 0 0 {name=N19 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 2230 -1600 0 0 {name=lt61 lab=band2}
C {lab_pin.sym} 2270 -1630 0 1 {name=lt62 lab=x}
C {lab_pin.sym} 2270 -1570 0 1 {name=lt63 lab=x4}
C {lab_pin.sym} 2270 -1600 0 1 {name=lt64 lab=vss}
T {four fins a cell} 2290 -1680 0 0 0.2 0.2 {}
C {nfet.sym} 2500 -1400 0 0 {name=N20 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 2480 -1400 0 0 {name=lt65 lab=vctrl}
C {lab_pin.sym} 2520 -1430 0 1 {name=lt66 lab=x4}
C {lab_pin.sym} 2520 -1370 0 1 {name=lt67 lab=t4n}
C {lab_pin.sym} 2520 -1400 0 1 {name=lt68 lab=vss}
T {one fin a cell} 2540 -1340 0 0 0.2 0.2 {}
C {res.sym} 2520 -1200 0 0 {name=R7 value=\{33.8k*res_scale\} m=1}
C {lab_pin.sym} 2520 -1230 0 0 {name=lt69 lab=t4n}
C {lab_pin.sym} 2520 -1170 0 0 {name=lt70 lab=vss}
T {a quarter of 135k for four cells} 2540 -1160 0 0 0.2 0.2 {}
C {pfet.sym} 2750 -1400 0 0 {name=N22 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 2730 -1400 0 0 {name=lt71 lab=vctrl}
C {lab_pin.sym} 2770 -1430 0 1 {name=lt72 lab=t4p}
C {lab_pin.sym} 2770 -1370 0 1 {name=lt73 lab=x4}
C {lab_pin.sym} 2770 -1400 0 1 {name=lt74 lab=vdd}
T {pmos half, one fin a cell} 2790 -1360 0 0 0.2 0.2 {}
C {res.sym} 2770 -1600 0 0 {name=R8 value=\{33.8k*res_scale\} m=1}
C {lab_pin.sym} 2770 -1630 0 0 {name=lt75 lab=vdd}
C {lab_pin.sym} 2770 -1570 0 0 {name=lt76 lab=t4p}
T {as the nmos side} 2790 -1560 0 0 0.2 0.2 {}
C {pfet.sym} 0 -900 0 0 {name=N24 model=pmos_lvt l=42n nfin=88}
C {lab_pin.sym} -20 -900 0 0 {name=l93 lab=x}
C {lab_pin.sym} 20 -930 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 20 -870 0 1 {name=l95 lab=x}
C {lab_pin.sym} 20 -900 0 1 {name=l96 lab=vdd}
T {diode runs at 0.3 to 0.4 v of gate drive over the bands} 40 -840 0 0 0.2 0.2 {}
C {pfet.sym} 250 -900 0 0 {name=N25 model=pmos_lvt l=42n nfin=88}
C {lab_pin.sym} 230 -900 0 0 {name=l97 lab=x}
C {lab_pin.sym} 270 -930 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 270 -870 0 1 {name=l99 lab=ng}
C {lab_pin.sym} 270 -900 0 1 {name=l100 lab=vdd}
T {copies the band current to the nmos side} 290 -960 0 0 0.2 0.2 {}
C {nfet.sym} 500 -900 0 0 {name=N26 model=nmos_lvt l=42n nfin=47}
C {lab_pin.sym} 480 -900 0 0 {name=l101 lab=ng}
C {lab_pin.sym} 520 -930 0 1 {name=l102 lab=ng}
C {lab_pin.sym} 520 -870 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 520 -900 0 1 {name=l104 lab=vss}
T {same density as the pmos diode} 540 -840 0 0 0.2 0.2 {}
C {pfet.sym} 750 -900 0 0 {name=N27 model=pmos_lvt l=42n nfin=1830}
C {lab_pin.sym} 730 -900 0 0 {name=l105 lab=x}
C {lab_pin.sym} 770 -930 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 770 -870 0 1 {name=l107 lab=vt0}
C {lab_pin.sym} 770 -900 0 1 {name=l108 lab=vdd}
T {20.8x the diode: lightly starved, so swing stays rail to rail} 790 -960 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -900 0 0 {name=N28 model=pmos_lvt l=42n nfin=1830}
T {as stage 0 source} 1040 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -900 0 0 {name=l109 lab=x}
C {lab_pin.sym} 1020 -930 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1020 -870 0 1 {name=l111 lab=vt1}
C {lab_pin.sym} 1020 -900 0 1 {name=l112 lab=vdd}
C {pfet.sym} 1250 -900 0 0 {name=N29 model=pmos_lvt l=42n nfin=1830}
T {as stage 0 source} 1290 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 -900 0 0 {name=l113 lab=x}
C {lab_pin.sym} 1270 -930 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1270 -870 0 1 {name=l115 lab=vt2}
C {lab_pin.sym} 1270 -900 0 1 {name=l116 lab=vdd}
C {pfet.sym} 1500 -900 0 0 {name=N30 model=pmos_lvt l=42n nfin=1830}
T {as stage 0 source} 1540 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -900 0 0 {name=l117 lab=x}
C {lab_pin.sym} 1520 -930 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1520 -870 0 1 {name=l119 lab=vt3}
C {lab_pin.sym} 1520 -900 0 1 {name=l120 lab=vdd}
C {nfet.sym} 1750 -900 0 0 {name=N31 model=nmos_lvt l=42n nfin=975}
C {lab_pin.sym} 1730 -900 0 0 {name=l121 lab=ng}
C {lab_pin.sym} 1770 -930 0 1 {name=l122 lab=vb0}
C {lab_pin.sym} 1770 -870 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1770 -900 0 1 {name=l124 lab=vss}
T {20.7x the nmos diode, matches the top source} 1790 -960 0 0 0.2 0.2 {}
C {nfet.sym} 2000 -900 0 0 {name=N32 model=nmos_lvt l=42n nfin=975}
T {as stage 0 sink} 2040 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -900 0 0 {name=l125 lab=ng}
C {lab_pin.sym} 2020 -930 0 1 {name=l126 lab=vb1}
C {lab_pin.sym} 2020 -870 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 -900 0 1 {name=l128 lab=vss}
C {nfet.sym} 2250 -900 0 0 {name=N33 model=nmos_lvt l=42n nfin=975}
T {as stage 0 sink} 2290 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2230 -900 0 0 {name=l129 lab=ng}
C {lab_pin.sym} 2270 -930 0 1 {name=l130 lab=vb2}
C {lab_pin.sym} 2270 -870 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2270 -900 0 1 {name=l132 lab=vss}
C {nfet.sym} 2500 -900 0 0 {name=N34 model=nmos_lvt l=42n nfin=975}
T {as stage 0 sink} 2540 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 -900 0 0 {name=l133 lab=ng}
C {lab_pin.sym} 2520 -930 0 1 {name=l134 lab=vb3}
C {lab_pin.sym} 2520 -870 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2520 -900 0 1 {name=l136 lab=vss}
T {stage 0: n3 in, with the enable gating} -20 -600 0 0 0.2 0.2 {}
C {pfet.sym} 0 -500 0 0 {name=N35 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} -20 -500 0 0 {name=l137 lab=p3}
C {lab_pin.sym} 20 -530 0 1 {name=l138 lab=vt0}
C {lab_pin.sym} 20 -470 0 1 {name=l139 lab=p0}
C {lab_pin.sym} 20 -500 0 1 {name=l140 lab=vdd}
T {1.5x the nmos for equal edges} 40 -440 0 0 0.2 0.2 {}
C {pfet.sym} 250 -500 0 0 {name=N36 model=pmos_lvt l=21n nfin=96}
C {lab_pin.sym} 230 -500 0 0 {name=l141 lab=en}
C {lab_pin.sym} 270 -530 0 1 {name=l142 lab=vt0}
C {lab_pin.sym} 270 -470 0 1 {name=l143 lab=p0}
C {lab_pin.sym} 270 -500 0 1 {name=l144 lab=vdd}
T {holds p0 high when stopped, unopposed} 290 -440 0 0 0.2 0.2 {}
C {nfet.sym} 500 -500 0 0 {name=N37 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 480 -500 0 0 {name=l145 lab=p3}
C {lab_pin.sym} 520 -530 0 1 {name=l146 lab=p0}
C {lab_pin.sym} 520 -470 0 1 {name=l147 lab=m0}
C {lab_pin.sym} 520 -500 0 1 {name=l148 lab=vss}
T {same as the other stages} 540 -440 0 0 0.2 0.2 {}
C {nfet.sym} 750 -500 0 0 {name=N38 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 730 -500 0 0 {name=l149 lab=en}
C {lab_pin.sym} 770 -530 0 1 {name=l150 lab=m0}
C {lab_pin.sym} 770 -470 0 1 {name=l151 lab=vb0}
C {lab_pin.sym} 770 -500 0 1 {name=l152 lab=vss}
T {2x, so the series gate adds little delay} 790 -560 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -500 0 0 {name=N39 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} 980 -500 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 1020 -530 0 1 {name=l154 lab=vt0}
C {lab_pin.sym} 1020 -470 0 1 {name=l155 lab=k0}
C {lab_pin.sym} 1020 -500 0 1 {name=l156 lab=vdd}
T {2x, so the series gate adds little delay} 1040 -440 0 0 0.2 0.2 {}
C {pfet.sym} 1250 -500 0 0 {name=N40 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 1230 -500 0 0 {name=l157 lab=n3}
C {lab_pin.sym} 1270 -530 0 1 {name=l158 lab=k0}
C {lab_pin.sym} 1270 -470 0 1 {name=l159 lab=n0}
C {lab_pin.sym} 1270 -500 0 1 {name=l160 lab=vdd}
T {same as the other stages} 1290 -560 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -500 0 0 {name=N41 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 1480 -500 0 0 {name=l161 lab=n3}
C {lab_pin.sym} 1520 -530 0 1 {name=l162 lab=n0}
C {lab_pin.sym} 1520 -470 0 1 {name=l163 lab=vb0}
C {lab_pin.sym} 1520 -500 0 1 {name=l164 lab=vss}
T {same as the other stages} 1540 -440 0 0 0.2 0.2 {}
C {nfet.sym} 1750 -500 0 0 {name=N42 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1730 -500 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 1770 -530 0 1 {name=l166 lab=n0}
C {lab_pin.sym} 1770 -470 0 1 {name=l167 lab=vb0}
C {lab_pin.sym} 1770 -500 0 1 {name=l168 lab=vss}
T {holds n0 low when stopped, unopposed} 1790 -560 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -500 0 0 {name=N43 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 1980 -500 0 0 {name=l169 lab=n0}
C {lab_pin.sym} 2020 -530 0 1 {name=l170 lab=vt0}
C {lab_pin.sym} 2020 -470 0 1 {name=l171 lab=p0}
C {lab_pin.sym} 2020 -500 0 1 {name=l172 lab=vdd}
T {latch at half the inverter: weaker lets the ring latch up} 2040 -440 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -500 0 0 {name=N44 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 2290 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2230 -500 0 0 {name=l173 lab=n0}
C {lab_pin.sym} 2270 -530 0 1 {name=l174 lab=p0}
C {lab_pin.sym} 2270 -470 0 1 {name=l175 lab=vb0}
C {lab_pin.sym} 2270 -500 0 1 {name=l176 lab=vss}
C {pfet.sym} 2500 -500 0 0 {name=N45 model=pmos_lvt l=21n nfin=192}
T {latch, half the inverter} 2540 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 -500 0 0 {name=l177 lab=p0}
C {lab_pin.sym} 2520 -530 0 1 {name=l178 lab=vt0}
C {lab_pin.sym} 2520 -470 0 1 {name=l179 lab=n0}
C {lab_pin.sym} 2520 -500 0 1 {name=l180 lab=vdd}
C {nfet.sym} 2750 -500 0 0 {name=N46 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 2790 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2730 -500 0 0 {name=l181 lab=p0}
C {lab_pin.sym} 2770 -530 0 1 {name=l182 lab=n0}
C {lab_pin.sym} 2770 -470 0 1 {name=l183 lab=vb0}
C {lab_pin.sym} 2770 -500 0 1 {name=l184 lab=vss}
C {pfet.sym} 3000 -500 0 0 {name=N47 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2980 -500 0 0 {name=l185 lab=en}
C {lab_pin.sym} 3020 -530 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 3020 -470 0 1 {name=l187 lab=enb}
C {lab_pin.sym} 3020 -500 0 1 {name=l188 lab=vdd}
T {small: enable only moves at standby and wake} 3040 -560 0 0 0.2 0.2 {}
C {nfet.sym} 3250 -500 0 0 {name=N48 model=nmos_lvt l=21n nfin=4}
T {half the pmos of the enable inverter} 3290 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 3230 -500 0 0 {name=l189 lab=en}
C {lab_pin.sym} 3270 -530 0 1 {name=l190 lab=enb}
C {lab_pin.sym} 3270 -470 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3270 -500 0 1 {name=l192 lab=vss}
C {pfet.sym} 3500 -500 0 0 {name=N49 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3480 -500 0 0 {name=l193 lab=n0}
C {lab_pin.sym} 3520 -530 0 1 {name=l194 lab=vt0}
C {lab_pin.sym} 3520 -470 0 1 {name=l195 lab=dn0}
C {lab_pin.sym} 3520 -500 0 1 {name=l196 lab=vdd}
T {copy of the divider buffer on p0} 3540 -560 0 0 0.2 0.2 {}
C {nfet.sym} 3750 -500 0 0 {name=N50 model=nmos_lvt l=21n nfin=2}
T {copy of the divider buffer nmos} 3790 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 3730 -500 0 0 {name=l197 lab=n0}
C {lab_pin.sym} 3770 -530 0 1 {name=l198 lab=dn0}
C {lab_pin.sym} 3770 -470 0 1 {name=l199 lab=vb0}
C {lab_pin.sym} 3770 -500 0 1 {name=l200 lab=vss}
T {stage 1: n0 and p0 in} -20 -200 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=N51 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} -20 -100 0 0 {name=l201 lab=n0}
C {lab_pin.sym} 20 -130 0 1 {name=l202 lab=vt1}
C {lab_pin.sym} 20 -70 0 1 {name=l203 lab=p1}
C {lab_pin.sym} 20 -100 0 1 {name=l204 lab=vdd}
T {1.5x the nmos for equal edges} 40 -40 0 0 0.2 0.2 {}
C {nfet.sym} 250 -100 0 0 {name=N52 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 230 -100 0 0 {name=l205 lab=n0}
C {lab_pin.sym} 270 -130 0 1 {name=l206 lab=p1}
C {lab_pin.sym} 270 -70 0 1 {name=l207 lab=vb1}
C {lab_pin.sym} 270 -100 0 1 {name=l208 lab=vss}
T {wide for its own noise, about 5 mW at typical} 290 -40 0 0 0.2 0.2 {}
C {pfet.sym} 500 -100 0 0 {name=N53 model=pmos_lvt l=21n nfin=384}
T {as the p1 inverter} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -100 0 0 {name=l209 lab=p0}
C {lab_pin.sym} 520 -130 0 1 {name=l210 lab=vt1}
C {lab_pin.sym} 520 -70 0 1 {name=l211 lab=n1}
C {lab_pin.sym} 520 -100 0 1 {name=l212 lab=vdd}
C {nfet.sym} 750 -100 0 0 {name=N54 model=nmos_lvt l=21n nfin=256}
T {as the p1 inverter} 790 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 -100 0 0 {name=l213 lab=p0}
C {lab_pin.sym} 770 -130 0 1 {name=l214 lab=n1}
C {lab_pin.sym} 770 -70 0 1 {name=l215 lab=vb1}
C {lab_pin.sym} 770 -100 0 1 {name=l216 lab=vss}
C {pfet.sym} 1000 -100 0 0 {name=N55 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 980 -100 0 0 {name=l217 lab=n1}
C {lab_pin.sym} 1020 -130 0 1 {name=l218 lab=vt1}
C {lab_pin.sym} 1020 -70 0 1 {name=l219 lab=p1}
C {lab_pin.sym} 1020 -100 0 1 {name=l220 lab=vdd}
T {latch at half the inverter} 1040 -40 0 0 0.2 0.2 {}
C {nfet.sym} 1250 -100 0 0 {name=N56 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 1290 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 -100 0 0 {name=l221 lab=n1}
C {lab_pin.sym} 1270 -130 0 1 {name=l222 lab=p1}
C {lab_pin.sym} 1270 -70 0 1 {name=l223 lab=vb1}
C {lab_pin.sym} 1270 -100 0 1 {name=l224 lab=vss}
C {pfet.sym} 1500 -100 0 0 {name=N57 model=pmos_lvt l=21n nfin=192}
T {latch, half the inverter} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -100 0 0 {name=l225 lab=p1}
C {lab_pin.sym} 1520 -130 0 1 {name=l226 lab=vt1}
C {lab_pin.sym} 1520 -70 0 1 {name=l227 lab=n1}
C {lab_pin.sym} 1520 -100 0 1 {name=l228 lab=vdd}
C {nfet.sym} 1750 -100 0 0 {name=N58 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 1790 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 -100 0 0 {name=l229 lab=p1}
C {lab_pin.sym} 1770 -130 0 1 {name=l230 lab=n1}
C {lab_pin.sym} 1770 -70 0 1 {name=l231 lab=vb1}
C {lab_pin.sym} 1770 -100 0 1 {name=l232 lab=vss}
C {pfet.sym} 2000 -100 0 0 {name=N59 model=pmos_lvt l=21n nfin=1540}
C {lab_pin.sym} 1980 -100 0 0 {name=l233 lab=p1}
C {lab_pin.sym} 2020 -130 0 1 {name=l234 lab=vt2}
C {lab_pin.sym} 2020 -70 0 1 {name=l235 lab=dp1}
C {lab_pin.sym} 2020 -100 0 1 {name=l236 lab=vdd}
T {dummy: auxiliary delay input plus divider buffer, on the next stage rails as a real load} 2040 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2250 -100 0 0 {name=N60 model=nmos_lvt l=21n nfin=1026}
T {dummy nmos, 4x a stage input plus 2 fins} 2290 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2230 -100 0 0 {name=l237 lab=p1}
C {lab_pin.sym} 2270 -130 0 1 {name=l238 lab=dp1}
C {lab_pin.sym} 2270 -70 0 1 {name=l239 lab=vb2}
C {lab_pin.sym} 2270 -100 0 1 {name=l240 lab=vss}
C {pfet.sym} 2500 -100 0 0 {name=N61 model=pmos_lvt l=21n nfin=1540}
C {lab_pin.sym} 2480 -100 0 0 {name=l241 lab=n1}
C {lab_pin.sym} 2520 -130 0 1 {name=l242 lab=vt2}
C {lab_pin.sym} 2520 -70 0 1 {name=l243 lab=dq1}
C {lab_pin.sym} 2520 -100 0 1 {name=l244 lab=vdd}
T {dummy: the same load on every tap} 2540 -40 0 0 0.2 0.2 {}
C {nfet.sym} 2750 -100 0 0 {name=N62 model=nmos_lvt l=21n nfin=1026}
T {dummy nmos, 4x a stage input plus 2 fins} 2790 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2730 -100 0 0 {name=l245 lab=n1}
C {lab_pin.sym} 2770 -130 0 1 {name=l246 lab=dq1}
C {lab_pin.sym} 2770 -70 0 1 {name=l247 lab=vb2}
C {lab_pin.sym} 2770 -100 0 1 {name=l248 lab=vss}
T {stage 2: n1 and p1 in} -20 200 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N63 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} -20 300 0 0 {name=l249 lab=n1}
C {lab_pin.sym} 20 270 0 1 {name=l250 lab=vt2}
C {lab_pin.sym} 20 330 0 1 {name=l251 lab=p2}
C {lab_pin.sym} 20 300 0 1 {name=l252 lab=vdd}
T {as stage 1} 40 360 0 0 0.2 0.2 {}
C {nfet.sym} 250 300 0 0 {name=N64 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 230 300 0 0 {name=l253 lab=n1}
C {lab_pin.sym} 270 270 0 1 {name=l254 lab=p2}
C {lab_pin.sym} 270 330 0 1 {name=l255 lab=vb2}
C {lab_pin.sym} 270 300 0 1 {name=l256 lab=vss}
T {as stage 1} 290 360 0 0 0.2 0.2 {}
C {pfet.sym} 500 300 0 0 {name=N65 model=pmos_lvt l=21n nfin=384}
T {as stage 1} 540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 300 0 0 {name=l257 lab=p1}
C {lab_pin.sym} 520 270 0 1 {name=l258 lab=vt2}
C {lab_pin.sym} 520 330 0 1 {name=l259 lab=n2}
C {lab_pin.sym} 520 300 0 1 {name=l260 lab=vdd}
C {nfet.sym} 750 300 0 0 {name=N66 model=nmos_lvt l=21n nfin=256}
T {as stage 1} 790 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 300 0 0 {name=l261 lab=p1}
C {lab_pin.sym} 770 270 0 1 {name=l262 lab=n2}
C {lab_pin.sym} 770 330 0 1 {name=l263 lab=vb2}
C {lab_pin.sym} 770 300 0 1 {name=l264 lab=vss}
C {pfet.sym} 1000 300 0 0 {name=N67 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 980 300 0 0 {name=l265 lab=n2}
C {lab_pin.sym} 1020 270 0 1 {name=l266 lab=vt2}
C {lab_pin.sym} 1020 330 0 1 {name=l267 lab=p2}
C {lab_pin.sym} 1020 300 0 1 {name=l268 lab=vdd}
T {latch at half the inverter} 1040 360 0 0 0.2 0.2 {}
C {nfet.sym} 1250 300 0 0 {name=N68 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 1290 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 300 0 0 {name=l269 lab=n2}
C {lab_pin.sym} 1270 270 0 1 {name=l270 lab=p2}
C {lab_pin.sym} 1270 330 0 1 {name=l271 lab=vb2}
C {lab_pin.sym} 1270 300 0 1 {name=l272 lab=vss}
C {pfet.sym} 1500 300 0 0 {name=N69 model=pmos_lvt l=21n nfin=192}
T {latch, half the inverter} 1540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 300 0 0 {name=l273 lab=p2}
C {lab_pin.sym} 1520 270 0 1 {name=l274 lab=vt2}
C {lab_pin.sym} 1520 330 0 1 {name=l275 lab=n2}
C {lab_pin.sym} 1520 300 0 1 {name=l276 lab=vdd}
C {nfet.sym} 1750 300 0 0 {name=N70 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 1790 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 300 0 0 {name=l277 lab=p2}
C {lab_pin.sym} 1770 270 0 1 {name=l278 lab=n2}
C {lab_pin.sym} 1770 330 0 1 {name=l279 lab=vb2}
C {lab_pin.sym} 1770 300 0 1 {name=l280 lab=vss}
C {pfet.sym} 2000 300 0 0 {name=N71 model=pmos_lvt l=21n nfin=1540}
C {lab_pin.sym} 1980 300 0 0 {name=l281 lab=p2}
C {lab_pin.sym} 2020 270 0 1 {name=l282 lab=vt3}
C {lab_pin.sym} 2020 330 0 1 {name=l283 lab=dp2}
C {lab_pin.sym} 2020 300 0 1 {name=l284 lab=vdd}
T {dummy tap load} 2040 360 0 0 0.2 0.2 {}
C {nfet.sym} 2250 300 0 0 {name=N72 model=nmos_lvt l=21n nfin=1026}
T {dummy nmos} 2290 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2230 300 0 0 {name=l285 lab=p2}
C {lab_pin.sym} 2270 270 0 1 {name=l286 lab=dp2}
C {lab_pin.sym} 2270 330 0 1 {name=l287 lab=vb3}
C {lab_pin.sym} 2270 300 0 1 {name=l288 lab=vss}
C {pfet.sym} 2500 300 0 0 {name=N73 model=pmos_lvt l=21n nfin=1540}
C {lab_pin.sym} 2480 300 0 0 {name=l289 lab=n2}
C {lab_pin.sym} 2520 270 0 1 {name=l290 lab=vt3}
C {lab_pin.sym} 2520 330 0 1 {name=l291 lab=dq2}
C {lab_pin.sym} 2520 300 0 1 {name=l292 lab=vdd}
T {dummy tap load} 2540 360 0 0 0.2 0.2 {}
C {nfet.sym} 2750 300 0 0 {name=N74 model=nmos_lvt l=21n nfin=1026}
T {dummy nmos} 2790 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2730 300 0 0 {name=l293 lab=n2}
C {lab_pin.sym} 2770 270 0 1 {name=l294 lab=dq2}
C {lab_pin.sym} 2770 330 0 1 {name=l295 lab=vb3}
C {lab_pin.sym} 2770 300 0 1 {name=l296 lab=vss}
T {stage 3: n2 and p2 in} -20 600 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=N75 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} -20 700 0 0 {name=l297 lab=n2}
C {lab_pin.sym} 20 670 0 1 {name=l298 lab=vt3}
C {lab_pin.sym} 20 730 0 1 {name=l299 lab=p3}
C {lab_pin.sym} 20 700 0 1 {name=l300 lab=vdd}
T {as stage 1} 40 760 0 0 0.2 0.2 {}
C {nfet.sym} 250 700 0 0 {name=N76 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 230 700 0 0 {name=l301 lab=n2}
C {lab_pin.sym} 270 670 0 1 {name=l302 lab=p3}
C {lab_pin.sym} 270 730 0 1 {name=l303 lab=vb3}
C {lab_pin.sym} 270 700 0 1 {name=l304 lab=vss}
T {as stage 1} 290 760 0 0 0.2 0.2 {}
C {pfet.sym} 500 700 0 0 {name=N77 model=pmos_lvt l=21n nfin=384}
T {as stage 1} 540 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 700 0 0 {name=l305 lab=p2}
C {lab_pin.sym} 520 670 0 1 {name=l306 lab=vt3}
C {lab_pin.sym} 520 730 0 1 {name=l307 lab=n3}
C {lab_pin.sym} 520 700 0 1 {name=l308 lab=vdd}
C {nfet.sym} 750 700 0 0 {name=N78 model=nmos_lvt l=21n nfin=256}
T {as stage 1} 790 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 730 700 0 0 {name=l309 lab=p2}
C {lab_pin.sym} 770 670 0 1 {name=l310 lab=n3}
C {lab_pin.sym} 770 730 0 1 {name=l311 lab=vb3}
C {lab_pin.sym} 770 700 0 1 {name=l312 lab=vss}
C {pfet.sym} 1000 700 0 0 {name=N79 model=pmos_lvt l=21n nfin=192}
C {lab_pin.sym} 980 700 0 0 {name=l313 lab=n3}
C {lab_pin.sym} 1020 670 0 1 {name=l314 lab=vt3}
C {lab_pin.sym} 1020 730 0 1 {name=l315 lab=p3}
C {lab_pin.sym} 1020 700 0 1 {name=l316 lab=vdd}
T {latch at half the inverter} 1040 760 0 0 0.2 0.2 {}
C {nfet.sym} 1250 700 0 0 {name=N80 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 1290 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1230 700 0 0 {name=l317 lab=n3}
C {lab_pin.sym} 1270 670 0 1 {name=l318 lab=p3}
C {lab_pin.sym} 1270 730 0 1 {name=l319 lab=vb3}
C {lab_pin.sym} 1270 700 0 1 {name=l320 lab=vss}
C {pfet.sym} 1500 700 0 0 {name=N81 model=pmos_lvt l=21n nfin=192}
T {latch, half the inverter} 1540 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 700 0 0 {name=l321 lab=p3}
C {lab_pin.sym} 1520 670 0 1 {name=l322 lab=vt3}
C {lab_pin.sym} 1520 730 0 1 {name=l323 lab=n3}
C {lab_pin.sym} 1520 700 0 1 {name=l324 lab=vdd}
C {nfet.sym} 1750 700 0 0 {name=N82 model=nmos_lvt l=21n nfin=128}
T {latch nmos, half the inverter} 1790 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1730 700 0 0 {name=l325 lab=p3}
C {lab_pin.sym} 1770 670 0 1 {name=l326 lab=n3}
C {lab_pin.sym} 1770 730 0 1 {name=l327 lab=vb3}
C {lab_pin.sym} 1770 700 0 1 {name=l328 lab=vss}
C {pfet.sym} 2000 700 0 0 {name=N83 model=pmos_lvt l=21n nfin=1540}
C {lab_pin.sym} 1980 700 0 0 {name=l329 lab=p3}
C {lab_pin.sym} 2020 670 0 1 {name=l330 lab=vt0}
C {lab_pin.sym} 2020 730 0 1 {name=l331 lab=dp3}
C {lab_pin.sym} 2020 700 0 1 {name=l332 lab=vdd}
T {dummy tap load} 2040 760 0 0 0.2 0.2 {}
C {nfet.sym} 2250 700 0 0 {name=N84 model=nmos_lvt l=21n nfin=1026}
T {dummy nmos} 2290 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2230 700 0 0 {name=l333 lab=p3}
C {lab_pin.sym} 2270 670 0 1 {name=l334 lab=dp3}
C {lab_pin.sym} 2270 730 0 1 {name=l335 lab=vb0}
C {lab_pin.sym} 2270 700 0 1 {name=l336 lab=vss}
C {pfet.sym} 2500 700 0 0 {name=N85 model=pmos_lvt l=21n nfin=1540}
C {lab_pin.sym} 2480 700 0 0 {name=l337 lab=n3}
C {lab_pin.sym} 2520 670 0 1 {name=l338 lab=vt0}
C {lab_pin.sym} 2520 730 0 1 {name=l339 lab=dq3}
C {lab_pin.sym} 2520 700 0 1 {name=l340 lab=vdd}
T {dummy tap load, the mixer adds its own} 2540 760 0 0 0.2 0.2 {}
C {nfet.sym} 2750 700 0 0 {name=N86 model=nmos_lvt l=21n nfin=1026}
T {dummy nmos} 2790 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2730 700 0 0 {name=l341 lab=n3}
C {lab_pin.sym} 2770 670 0 1 {name=l342 lab=dq3}
C {lab_pin.sym} 2770 730 0 1 {name=l343 lab=vb0}
C {lab_pin.sym} 2770 700 0 1 {name=l344 lab=vss}
T {every nbias copy runs at 0.625 uA a fin with 100 mV of source degeneration (160 kohm over its fins), as the bias block's nbias diode does, on four times the fins} 0 2480 0 0 0.3 0.3 {}
C {res.sym} 0 2600 0 0 {name=R9 value=\{160k/180*res_scale\} m=1}
C {lab_pin.sym} 0 2570 0 1 {name=ld9000 lab=basedeg}
C {lab_pin.sym} 0 2630 0 1 {name=ld9001 lab=vss}
C {res.sym} 260 2600 0 0 {name=R10 value=\{160k/20*res_scale\} m=1}
C {lab_pin.sym} 260 2570 0 1 {name=ld9002 lab=banddeg0}
C {lab_pin.sym} 260 2630 0 1 {name=ld9003 lab=vss}
C {res.sym} 520 2600 0 0 {name=R11 value=\{160k/40*res_scale\} m=1}
C {lab_pin.sym} 520 2570 0 1 {name=ld9004 lab=banddeg1}
C {lab_pin.sym} 520 2630 0 1 {name=ld9005 lab=vss}
C {res.sym} 780 2600 0 0 {name=R12 value=\{160k/80*res_scale\} m=1}
C {lab_pin.sym} 780 2570 0 1 {name=ld9006 lab=banddeg2}
C {lab_pin.sym} 780 2630 0 1 {name=ld9007 lab=vss}
