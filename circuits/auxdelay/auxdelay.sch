v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=band2}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=band1}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=band0}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=nbias}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=in_p}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=in_n}
C {opin.sym} -500 -40 0 0 {name=p10 lab=out_p}
C {opin.sym} -500 0 0 0 {name=p11 lab=out_n}
C {ipin.sym} -600 40 0 0 {name=p12 lab=trim}
C {ipin.sym} -600 80 0 0 {name=p13 lab=bypass}
C {res.sym} 0 0 0 0 {name=R1 value=\{320k*res_scale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vslow}
T {control low-pass near 25 khz with C1, so the line follows band and pvt but not the path's noise} 40 -20 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C1 value=\{20p*cap_scale\} m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vslow}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
T {with R1} 440 -20 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N1 model=nmos_lvt l=42n nfin=720}
C {lab_pin.sym} 780 0 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 820 -30 0 1 {name=l6 lab=x}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=basedeg}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {replica of the ring's at four times: two stages of twice a ring stage} 840 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=36}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=vslow}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=t0n}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {four times the ring's control leg} 1240 -20 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=R2 value=\{3.75k*res_scale\} m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=t0n}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=vss}
T {a quarter of the ring's} 1640 -20 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=N4 model=pmos_lvt l=42n nfin=36}
C {lab_pin.sym} 1980 0 0 0 {name=l15 lab=vslow}
C {lab_pin.sym} 2020 -30 0 1 {name=l16 lab=t0p}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=vdd}
T {four times the ring's} 2040 -20 0 0 0.2 0.2 {}
C {res.sym} 2400 0 0 0 {name=R3 value=\{3.75k*res_scale\} m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l20 lab=t0p}
T {a quarter of the ring's} 2440 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=N6 model=nmos_lvt l=42n nfin=80}
C {lab_pin.sym} 2780 0 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 2820 -30 0 1 {name=l22 lab=x1}
C {lab_pin.sym} 2820 30 0 1 {name=l23 lab=banddeg0}
C {lab_pin.sym} 2820 0 0 1 {name=l24 lab=vss}
T {band 0 leg, four times the ring's} 2840 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3200 0 0 0 {name=N7 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 3180 0 0 0 {name=l25 lab=band0}
C {lab_pin.sym} 3220 -30 0 1 {name=l26 lab=x}
C {lab_pin.sym} 3220 30 0 1 {name=l27 lab=x1}
C {lab_pin.sym} 3220 0 0 1 {name=l28 lab=vss}
T {band switch} 3240 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=N8 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 3580 0 0 0 {name=l29 lab=vslow}
C {lab_pin.sym} 3620 -30 0 1 {name=l30 lab=x1}
C {lab_pin.sym} 3620 30 0 1 {name=l31 lab=t1n}
C {lab_pin.sym} 3620 0 0 1 {name=l32 lab=vss}
T {band 0 control leg} 3640 -20 0 0 0.2 0.2 {}
C {res.sym} 0 150 0 0 {name=R4 value=\{33.75k*res_scale\} m=1}
C {lab_pin.sym} 0 120 0 0 {name=l33 lab=t1n}
C {lab_pin.sym} 0 180 0 0 {name=l34 lab=vss}
T {a quarter of the ring's} 40 130 0 0 0.2 0.2 {}
C {pfet.sym} 400 150 0 0 {name=N10 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 380 150 0 0 {name=l35 lab=vslow}
C {lab_pin.sym} 420 120 0 1 {name=l36 lab=t1p}
C {lab_pin.sym} 420 180 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 420 150 0 1 {name=l38 lab=vdd}
T {band 0 control leg} 440 130 0 0 0.2 0.2 {}
C {res.sym} 800 150 0 0 {name=R5 value=\{33.75k*res_scale\} m=1}
C {lab_pin.sym} 800 120 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 180 0 0 {name=l40 lab=t1p}
T {a quarter of the ring's} 840 130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 150 0 0 {name=N12 model=nmos_lvt l=42n nfin=160}
C {lab_pin.sym} 1180 150 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 1220 120 0 1 {name=l42 lab=x2}
C {lab_pin.sym} 1220 180 0 1 {name=l43 lab=banddeg1}
C {lab_pin.sym} 1220 150 0 1 {name=l44 lab=vss}
T {band 1 leg} 1240 130 0 0 0.2 0.2 {}
C {nfet.sym} 1600 150 0 0 {name=N13 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1580 150 0 0 {name=l45 lab=band1}
C {lab_pin.sym} 1620 120 0 1 {name=l46 lab=x}
C {lab_pin.sym} 1620 180 0 1 {name=l47 lab=x2}
C {lab_pin.sym} 1620 150 0 1 {name=l48 lab=vss}
T {band switch} 1640 130 0 0 0.2 0.2 {}
C {nfet.sym} 2000 150 0 0 {name=N14 model=nmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1980 150 0 0 {name=l49 lab=vslow}
C {lab_pin.sym} 2020 120 0 1 {name=l50 lab=x2}
C {lab_pin.sym} 2020 180 0 1 {name=l51 lab=t2n}
C {lab_pin.sym} 2020 150 0 1 {name=l52 lab=vss}
T {band 1 control leg} 2040 130 0 0 0.2 0.2 {}
C {res.sym} 2400 150 0 0 {name=R6 value=\{16.875k*res_scale\} m=1}
C {lab_pin.sym} 2400 120 0 0 {name=l53 lab=t2n}
C {lab_pin.sym} 2400 180 0 0 {name=l54 lab=vss}
T {a quarter of the ring's} 2440 130 0 0 0.2 0.2 {}
C {pfet.sym} 2800 150 0 0 {name=N16 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 2780 150 0 0 {name=l55 lab=vslow}
C {lab_pin.sym} 2820 120 0 1 {name=l56 lab=t2p}
C {lab_pin.sym} 2820 180 0 1 {name=l57 lab=x2}
C {lab_pin.sym} 2820 150 0 1 {name=l58 lab=vdd}
T {band 1 control leg} 2840 130 0 0 0.2 0.2 {}
C {res.sym} 3200 150 0 0 {name=R7 value=\{16.875k*res_scale\} m=1}
C {lab_pin.sym} 3200 120 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3200 180 0 0 {name=l60 lab=t2p}
T {a quarter of the ring's} 3240 130 0 0 0.2 0.2 {}
C {nfet.sym} 3600 150 0 0 {name=N18 model=nmos_lvt l=42n nfin=320}
C {lab_pin.sym} 3580 150 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 3620 120 0 1 {name=l62 lab=x4}
C {lab_pin.sym} 3620 180 0 1 {name=l63 lab=banddeg2}
C {lab_pin.sym} 3620 150 0 1 {name=l64 lab=vss}
T {band 2 leg} 3640 130 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N19 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} -20 300 0 0 {name=l65 lab=band2}
C {lab_pin.sym} 20 270 0 1 {name=l66 lab=x}
C {lab_pin.sym} 20 330 0 1 {name=l67 lab=x4}
C {lab_pin.sym} 20 300 0 1 {name=l68 lab=vss}
T {band switch} 40 280 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=N20 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 380 300 0 0 {name=l69 lab=vslow}
C {lab_pin.sym} 420 270 0 1 {name=l70 lab=x4}
C {lab_pin.sym} 420 330 0 1 {name=l71 lab=t4n}
C {lab_pin.sym} 420 300 0 1 {name=l72 lab=vss}
T {band 2 control leg} 440 280 0 0 0.2 0.2 {}
C {res.sym} 800 300 0 0 {name=R8 value=\{8.45k*res_scale\} m=1}
C {lab_pin.sym} 800 270 0 0 {name=l73 lab=t4n}
C {lab_pin.sym} 800 330 0 0 {name=l74 lab=vss}
T {a quarter of the ring's} 840 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N22 model=pmos_lvt l=42n nfin=16}
C {lab_pin.sym} 1180 300 0 0 {name=l75 lab=vslow}
C {lab_pin.sym} 1220 270 0 1 {name=l76 lab=t4p}
C {lab_pin.sym} 1220 330 0 1 {name=l77 lab=x4}
C {lab_pin.sym} 1220 300 0 1 {name=l78 lab=vdd}
T {band 2 control leg} 1240 280 0 0 0.2 0.2 {}
C {res.sym} 1600 300 0 0 {name=R9 value=\{8.45k*res_scale\} m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1600 330 0 0 {name=l80 lab=t4p}
T {a quarter of the ring's} 1640 280 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=N24 model=pmos_lvt l=42n nfin=352}
C {lab_pin.sym} 1980 300 0 0 {name=l81 lab=x}
C {lab_pin.sym} 2020 270 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2020 330 0 1 {name=l83 lab=x}
C {lab_pin.sym} 2020 300 0 1 {name=l84 lab=vdd}
T {replica diode, four times the ring's} 2040 280 0 0 0.2 0.2 {}
C {pfet.sym} 2400 300 0 0 {name=N25 model=pmos_lvt l=42n nfin=352}
C {lab_pin.sym} 2380 300 0 0 {name=l85 lab=x}
C {lab_pin.sym} 2420 270 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2420 330 0 1 {name=l87 lab=ng}
C {lab_pin.sym} 2420 300 0 1 {name=l88 lab=vdd}
T {four times the ring's} 2440 280 0 0 0.2 0.2 {}
C {nfet.sym} 2800 300 0 0 {name=N26 model=nmos_lvt l=42n nfin=188}
C {lab_pin.sym} 2780 300 0 0 {name=l89 lab=ng}
C {lab_pin.sym} 2820 270 0 1 {name=l90 lab=ng}
C {lab_pin.sym} 2820 330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l92 lab=vss}
T {four times the ring's} 2840 280 0 0 0.2 0.2 {}
C {res.sym} 3200 300 0 0 {name=R10 value=\{100k*res_scale\} m=1}
C {lab_pin.sym} 3200 270 0 0 {name=l93 lab=x}
C {lab_pin.sym} 3200 330 0 0 {name=l94 lab=xgate}
T {rail gates low-passed near 80 khz: the replica's and nbias's noise stays off the line, so the path reads the ring's share of it} 3240 280 0 0 0.2 0.2 {}
C {capa.sym} 3600 300 0 0 {name=C2 value=\{20p*cap_scale\} m=1}
C {lab_pin.sym} 3600 270 0 0 {name=l95 lab=xgate}
C {lab_pin.sym} 3600 330 0 0 {name=l96 lab=vdd}
T {with R10} 3640 280 0 0 0.2 0.2 {}
C {res.sym} 0 450 0 0 {name=R11 value=\{100k*res_scale\} m=1}
C {lab_pin.sym} 0 420 0 0 {name=l97 lab=ng}
C {lab_pin.sym} 0 480 0 0 {name=l98 lab=nggate}
T {as R10} 40 430 0 0 0.2 0.2 {}
C {capa.sym} 400 450 0 0 {name=C3 value=\{20p*cap_scale\} m=1}
C {lab_pin.sym} 400 420 0 0 {name=l99 lab=nggate}
C {lab_pin.sym} 400 480 0 0 {name=l100 lab=vss}
T {with R11} 440 430 0 0 0.2 0.2 {}
C {pfet.sym} 800 450 0 0 {name=N27 model=pmos_lvt l=42n nfin=3660}
C {lab_pin.sym} 780 450 0 0 {name=l101 lab=xgate}
C {lab_pin.sym} 820 420 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 820 480 0 1 {name=l103 lab=vta}
C {lab_pin.sym} 820 450 0 1 {name=l104 lab=vdd}
T {stage a top rail, twice a ring stage's} 840 430 0 0 0.2 0.2 {}
C {nfet.sym} 1200 450 0 0 {name=N28 model=nmos_lvt l=42n nfin=1950}
C {lab_pin.sym} 1180 450 0 0 {name=l105 lab=nggate}
C {lab_pin.sym} 1220 420 0 1 {name=l106 lab=vba}
C {lab_pin.sym} 1220 480 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=l108 lab=vss}
T {stage a bottom rail, twice a ring stage's} 1240 430 0 0 0.2 0.2 {}
C {pfet.sym} 1600 450 0 0 {name=N29 model=pmos_lvt l=42n nfin=3660}
C {lab_pin.sym} 1580 450 0 0 {name=l109 lab=xgate}
C {lab_pin.sym} 1620 420 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 480 0 1 {name=l111 lab=vtb}
C {lab_pin.sym} 1620 450 0 1 {name=l112 lab=vdd}
T {stage b top rail} 1640 430 0 0 0.2 0.2 {}
C {nfet.sym} 2000 450 0 0 {name=N30 model=nmos_lvt l=42n nfin=1950}
C {lab_pin.sym} 1980 450 0 0 {name=l113 lab=nggate}
C {lab_pin.sym} 2020 420 0 1 {name=l114 lab=vbb}
C {lab_pin.sym} 2020 480 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=l116 lab=vss}
T {stage b bottom rail} 2040 430 0 0 0.2 0.2 {}
C {pfet.sym} 2400 450 0 0 {name=N31 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} 2380 450 0 0 {name=l117 lab=in_n}
C {lab_pin.sym} 2420 420 0 1 {name=l118 lab=vta}
C {lab_pin.sym} 2420 480 0 1 {name=l119 lab=mid_p}
C {lab_pin.sym} 2420 450 0 1 {name=l120 lab=vdd}
T {stage a, twice a ring stage} 2440 430 0 0 0.2 0.2 {}
C {nfet.sym} 2800 450 0 0 {name=N32 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 2780 450 0 0 {name=l121 lab=in_n}
C {lab_pin.sym} 2820 420 0 1 {name=l122 lab=mid_p}
C {lab_pin.sym} 2820 480 0 1 {name=l123 lab=vba}
C {lab_pin.sym} 2820 450 0 1 {name=l124 lab=vss}
T {twice a ring stage} 2840 430 0 0 0.2 0.2 {}
C {pfet.sym} 3200 450 0 0 {name=N33 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} 3180 450 0 0 {name=l125 lab=in_p}
C {lab_pin.sym} 3220 420 0 1 {name=l126 lab=vta}
C {lab_pin.sym} 3220 480 0 1 {name=l127 lab=mid_n}
C {lab_pin.sym} 3220 450 0 1 {name=l128 lab=vdd}
T {matches N31} 3240 430 0 0 0.2 0.2 {}
C {nfet.sym} 3600 450 0 0 {name=N34 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 3580 450 0 0 {name=l129 lab=in_p}
C {lab_pin.sym} 3620 420 0 1 {name=l130 lab=mid_n}
C {lab_pin.sym} 3620 480 0 1 {name=l131 lab=vba}
C {lab_pin.sym} 3620 450 0 1 {name=l132 lab=vss}
T {matches N32} 3640 430 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N35 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} -20 600 0 0 {name=l133 lab=mid_n}
C {lab_pin.sym} 20 570 0 1 {name=l134 lab=vta}
C {lab_pin.sym} 20 630 0 1 {name=l135 lab=mid_p}
C {lab_pin.sym} 20 600 0 1 {name=l136 lab=vdd}
T {latch, twice the ring's} 40 580 0 0 0.2 0.2 {}
C {nfet.sym} 400 600 0 0 {name=N36 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 380 600 0 0 {name=l137 lab=mid_n}
C {lab_pin.sym} 420 570 0 1 {name=l138 lab=mid_p}
C {lab_pin.sym} 420 630 0 1 {name=l139 lab=vba}
C {lab_pin.sym} 420 600 0 1 {name=l140 lab=vss}
T {latch} 440 580 0 0 0.2 0.2 {}
C {pfet.sym} 800 600 0 0 {name=N37 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 780 600 0 0 {name=l141 lab=mid_p}
C {lab_pin.sym} 820 570 0 1 {name=l142 lab=vta}
C {lab_pin.sym} 820 630 0 1 {name=l143 lab=mid_n}
C {lab_pin.sym} 820 600 0 1 {name=l144 lab=vdd}
T {latch} 840 580 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=N38 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 1180 600 0 0 {name=l145 lab=mid_p}
C {lab_pin.sym} 1220 570 0 1 {name=l146 lab=mid_n}
C {lab_pin.sym} 1220 630 0 1 {name=l147 lab=vba}
C {lab_pin.sym} 1220 600 0 1 {name=l148 lab=vss}
T {latch} 1240 580 0 0 0.2 0.2 {}
C {pfet.sym} 1600 600 0 0 {name=N39 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} 1580 600 0 0 {name=l149 lab=mid_n}
C {lab_pin.sym} 1620 570 0 1 {name=l150 lab=vtb}
C {lab_pin.sym} 1620 630 0 1 {name=l151 lab=out_p}
C {lab_pin.sym} 1620 600 0 1 {name=l152 lab=vdd}
T {stage b, matches stage a} 1640 580 0 0 0.2 0.2 {}
C {nfet.sym} 2000 600 0 0 {name=N40 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 1980 600 0 0 {name=l153 lab=mid_n}
C {lab_pin.sym} 2020 570 0 1 {name=l154 lab=out_p}
C {lab_pin.sym} 2020 630 0 1 {name=l155 lab=vbb}
C {lab_pin.sym} 2020 600 0 1 {name=l156 lab=vss}
T {matches N32} 2040 580 0 0 0.2 0.2 {}
C {pfet.sym} 2400 600 0 0 {name=N41 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} 2380 600 0 0 {name=l157 lab=mid_p}
C {lab_pin.sym} 2420 570 0 1 {name=l158 lab=vtb}
C {lab_pin.sym} 2420 630 0 1 {name=l159 lab=out_n}
C {lab_pin.sym} 2420 600 0 1 {name=l160 lab=vdd}
T {matches N31} 2440 580 0 0 0.2 0.2 {}
C {nfet.sym} 2800 600 0 0 {name=N42 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 2780 600 0 0 {name=l161 lab=mid_p}
C {lab_pin.sym} 2820 570 0 1 {name=l162 lab=out_n}
C {lab_pin.sym} 2820 630 0 1 {name=l163 lab=vbb}
C {lab_pin.sym} 2820 600 0 1 {name=l164 lab=vss}
T {matches N32} 2840 580 0 0 0.2 0.2 {}
C {pfet.sym} 3200 600 0 0 {name=N43 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} 3180 600 0 0 {name=l165 lab=out_n}
C {lab_pin.sym} 3220 570 0 1 {name=l166 lab=vtb}
C {lab_pin.sym} 3220 630 0 1 {name=l167 lab=out_p}
C {lab_pin.sym} 3220 600 0 1 {name=l168 lab=vdd}
T {latch} 3240 580 0 0 0.2 0.2 {}
C {nfet.sym} 3600 600 0 0 {name=N44 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 3580 600 0 0 {name=l169 lab=out_n}
C {lab_pin.sym} 3620 570 0 1 {name=l170 lab=out_p}
C {lab_pin.sym} 3620 630 0 1 {name=l171 lab=vbb}
C {lab_pin.sym} 3620 600 0 1 {name=l172 lab=vss}
T {latch} 3640 580 0 0 0.2 0.2 {}
C {pfet.sym} 0 750 0 0 {name=N45 model=pmos_lvt l=21n nfin=384}
C {lab_pin.sym} -20 750 0 0 {name=l173 lab=out_p}
C {lab_pin.sym} 20 720 0 1 {name=l174 lab=vtb}
C {lab_pin.sym} 20 780 0 1 {name=l175 lab=out_n}
C {lab_pin.sym} 20 750 0 1 {name=l176 lab=vdd}
T {latch} 40 730 0 0 0.2 0.2 {}
C {nfet.sym} 400 750 0 0 {name=N46 model=nmos_lvt l=21n nfin=256}
C {lab_pin.sym} 380 750 0 0 {name=l177 lab=out_p}
C {lab_pin.sym} 420 720 0 1 {name=l178 lab=out_n}
C {lab_pin.sym} 420 780 0 1 {name=l179 lab=vbb}
C {lab_pin.sym} 420 750 0 1 {name=l180 lab=vss}
T {latch} 440 730 0 0 0.2 0.2 {}
C {pfet.sym} 800 750 0 0 {name=N47 model=pmos_lvt l=21n nfin=3722}
C {lab_pin.sym} 780 750 0 0 {name=l181 lab=mid_p}
C {lab_pin.sym} 820 720 0 1 {name=l182 lab=vtb}
C {lab_pin.sym} 820 780 0 1 {name=l183 lab=dmp}
C {lab_pin.sym} 820 750 0 1 {name=l184 lab=vdd}
T {dummy load on the next rail as in the ring, a tenth below its size for quadrature at typical: the line runs fast and the trim slows it, because at ss the line has little speed left to give} 840 730 0 0 0.2 0.2 {}
C {nfet.sym} 1200 750 0 0 {name=N48 model=nmos_lvt l=21n nfin=2486}
C {lab_pin.sym} 1180 750 0 0 {name=l185 lab=mid_p}
C {lab_pin.sym} 1220 720 0 1 {name=l186 lab=dmp}
C {lab_pin.sym} 1220 780 0 1 {name=l187 lab=vbb}
C {lab_pin.sym} 1220 750 0 1 {name=l188 lab=vss}
T {with N47} 1240 730 0 0 0.2 0.2 {}
C {pfet.sym} 1600 750 0 0 {name=N49 model=pmos_lvt l=21n nfin=3722}
C {lab_pin.sym} 1580 750 0 0 {name=l189 lab=mid_n}
C {lab_pin.sym} 1620 720 0 1 {name=l190 lab=vtb}
C {lab_pin.sym} 1620 780 0 1 {name=l191 lab=dmn}
C {lab_pin.sym} 1620 750 0 1 {name=l192 lab=vdd}
T {matches N47} 1640 730 0 0 0.2 0.2 {}
C {nfet.sym} 2000 750 0 0 {name=N50 model=nmos_lvt l=21n nfin=2486}
C {lab_pin.sym} 1980 750 0 0 {name=l193 lab=mid_n}
C {lab_pin.sym} 2020 720 0 1 {name=l194 lab=dmn}
C {lab_pin.sym} 2020 780 0 1 {name=l195 lab=vbb}
C {lab_pin.sym} 2020 750 0 1 {name=l196 lab=vss}
T {matches N48} 2040 730 0 0 0.2 0.2 {}
C {pfet.sym} 2400 750 0 0 {name=N51 model=pmos_lvt l=21n nfin=3681}
C {lab_pin.sym} 2380 750 0 0 {name=l197 lab=out_p}
C {lab_pin.sym} 2420 720 0 1 {name=l198 lab=vta}
C {lab_pin.sym} 2420 780 0 1 {name=l199 lab=dop}
C {lab_pin.sym} 2420 750 0 1 {name=l200 lab=vdd}
T {out dummy, less the mixer's lo pre-driver} 2440 730 0 0 0.2 0.2 {}
C {nfet.sym} 2800 750 0 0 {name=N52 model=nmos_lvt l=21n nfin=2446}
C {lab_pin.sym} 2780 750 0 0 {name=l201 lab=out_p}
C {lab_pin.sym} 2820 720 0 1 {name=l202 lab=dop}
C {lab_pin.sym} 2820 780 0 1 {name=l203 lab=vba}
C {lab_pin.sym} 2820 750 0 1 {name=l204 lab=vss}
T {with N51} 2840 730 0 0 0.2 0.2 {}
C {pfet.sym} 3200 750 0 0 {name=N53 model=pmos_lvt l=21n nfin=3681}
C {lab_pin.sym} 3180 750 0 0 {name=l205 lab=out_n}
C {lab_pin.sym} 3220 720 0 1 {name=l206 lab=vta}
C {lab_pin.sym} 3220 780 0 1 {name=l207 lab=don}
C {lab_pin.sym} 3220 750 0 1 {name=l208 lab=vdd}
T {matches N51} 3240 730 0 0 0.2 0.2 {}
C {nfet.sym} 3600 750 0 0 {name=N54 model=nmos_lvt l=21n nfin=2446}
C {lab_pin.sym} 3580 750 0 0 {name=l209 lab=out_n}
C {lab_pin.sym} 3620 720 0 1 {name=l210 lab=don}
C {lab_pin.sym} 3620 780 0 1 {name=l211 lab=vba}
C {lab_pin.sym} 3620 750 0 1 {name=l212 lab=vss}
T {matches N52} 3640 730 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=N55 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} -20 900 0 0 {name=l213 lab=in_p}
C {lab_pin.sym} 20 870 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l215 lab=pad_p}
C {lab_pin.sym} 20 900 0 1 {name=l216 lab=vdd}
T {input pad: dummy inverter that keeps the ring's tap loads equal} 40 880 0 0 0.2 0.2 {}
C {nfet.sym} 400 900 0 0 {name=N56 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 380 900 0 0 {name=l217 lab=in_p}
C {lab_pin.sym} 420 870 0 1 {name=l218 lab=pad_p}
C {lab_pin.sym} 420 930 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l220 lab=vss}
T {with N55} 440 880 0 0 0.2 0.2 {}
C {pfet.sym} 800 900 0 0 {name=N57 model=pmos_lvt l=21n nfin=768}
C {lab_pin.sym} 780 900 0 0 {name=l221 lab=in_n}
C {lab_pin.sym} 820 870 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=l223 lab=pad_n}
C {lab_pin.sym} 820 900 0 1 {name=l224 lab=vdd}
T {matches N55} 840 880 0 0 0.2 0.2 {}
C {nfet.sym} 1200 900 0 0 {name=N58 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 1180 900 0 0 {name=l225 lab=in_n}
C {lab_pin.sym} 1220 870 0 1 {name=l226 lab=pad_n}
C {lab_pin.sym} 1220 930 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l228 lab=vss}
T {matches N56} 1240 880 0 0 0.2 0.2 {}
C {nfet.sym} 1600 900 0 0 {name=N59 model=nmos_lvt l=42n nfin=216}
C {lab_pin.sym} 1580 900 0 0 {name=l229 lab=trim}
C {lab_pin.sym} 1620 870 0 1 {name=l230 lab=x}
C {lab_pin.sym} 1620 930 0 1 {name=l231 lab=t5n}
C {lab_pin.sym} 1620 900 0 1 {name=l232 lab=vss}
T {skew trim leg: six times the ring's control leg, for about -9 to +10 ps about the working point at tt; a stronger leg stops the line at ff with the trim low} 1640 880 0 0 0.2 0.2 {}
C {res.sym} 2000 900 0 0 {name=R12 value=\{627*res_scale\} m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l233 lab=t5n}
C {lab_pin.sym} 2000 930 0 0 {name=l234 lab=vss}
T {a sixth of R2, with N59} 2040 880 0 0 0.2 0.2 {}
C {pfet.sym} 2400 900 0 0 {name=N60 model=pmos_lvt l=42n nfin=216}
C {lab_pin.sym} 2380 900 0 0 {name=l235 lab=trim}
C {lab_pin.sym} 2420 870 0 1 {name=l236 lab=t5p}
C {lab_pin.sym} 2420 930 0 1 {name=l237 lab=x}
C {lab_pin.sym} 2420 900 0 1 {name=l238 lab=vdd}
T {skew trim leg, matches N59} 2440 880 0 0 0.2 0.2 {}
C {res.sym} 2800 900 0 0 {name=R13 value=\{627*res_scale\} m=1}
C {lab_pin.sym} 2800 870 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2800 930 0 0 {name=l240 lab=t5p}
T {matches R12} 2840 880 0 0 0.2 0.2 {}
T {nbias copies degenerated as the ring's, at the same 0.625 uA a fin and 160 kohm over their fins, so the line keeps the ring's stage delay} 0 1080 0 0 0.3 0.3 {}
C {res.sym} 0 1200 0 0 {name=R14 value=\{160k/720*res_scale\} m=1}
C {lab_pin.sym} 0 1170 0 1 {name=ld9000 lab=basedeg}
C {lab_pin.sym} 0 1230 0 1 {name=ld9001 lab=vss}
C {res.sym} 260 1200 0 0 {name=R15 value=\{160k/80*res_scale\} m=1}
C {lab_pin.sym} 260 1170 0 1 {name=ld9002 lab=banddeg0}
C {lab_pin.sym} 260 1230 0 1 {name=ld9003 lab=vss}
C {res.sym} 520 1200 0 0 {name=R16 value=\{160k/160*res_scale\} m=1}
C {lab_pin.sym} 520 1170 0 1 {name=ld9004 lab=banddeg1}
C {lab_pin.sym} 520 1230 0 1 {name=ld9005 lab=vss}
C {res.sym} 780 1200 0 0 {name=R17 value=\{160k/320*res_scale\} m=1}
C {lab_pin.sym} 780 1170 0 1 {name=ld9006 lab=banddeg2}
C {lab_pin.sym} 780 1230 0 1 {name=ld9007 lab=vss}
C {nfet.sym} 0 1400 0 0 {name=N61 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} -20 1400 0 0 {name=lb1a lab=bypass}
C {lab_pin.sym} 20 1370 0 1 {name=lb1b lab=vctrl}
C {lab_pin.sym} 20 1430 0 1 {name=lb1c lab=vslow}
C {lab_pin.sym} 20 1400 0 1 {name=lb1d lab=vss}
T {bypass of R1 after standby, so the line takes the control voltage in about 20 ns instead of 6 us} 40 1380 0 0 0.2 0.2 {}
C {pfet.sym} 400 1400 0 0 {name=N62 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 380 1400 0 0 {name=lb2a lab=bypass_b}
C {lab_pin.sym} 420 1370 0 1 {name=lb2b lab=vslow}
C {lab_pin.sym} 420 1430 0 1 {name=lb2c lab=vctrl}
C {lab_pin.sym} 420 1400 0 1 {name=lb2d lab=vdd}
T {matches N61, for control voltages up to the top of the window} 440 1380 0 0 0.2 0.2 {}
C {pfet.sym} 800 1400 0 0 {name=N63 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 780 1400 0 0 {name=lb3a lab=bypass}
C {lab_pin.sym} 820 1370 0 1 {name=lb3b lab=vdd}
C {lab_pin.sym} 820 1430 0 1 {name=lb3c lab=bypass_b}
C {lab_pin.sym} 820 1400 0 1 {name=lb3d lab=vdd}
T {static logic: minimum size} 840 1380 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1400 0 0 {name=N64 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1180 1400 0 0 {name=lb4a lab=bypass}
C {lab_pin.sym} 1220 1370 0 1 {name=lb4b lab=bypass_b}
C {lab_pin.sym} 1220 1430 0 1 {name=lb4c lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=lb4d lab=vss}
T {static logic: minimum size} 1240 1380 0 0 0.2 0.2 {}
