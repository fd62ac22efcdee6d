v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=en}
C {opin.sym} -600 -280 0 0 {name=p4 lab=nbias}
C {opin.sym} -600 -240 0 0 {name=p5 lab=pbias}
C {opin.sym} -600 -200 0 0 {name=p6 lab=icp_ref}
C {opin.sym} -600 -160 0 0 {name=p7 lab=idl_ref}
C {opin.sym} -600 -120 0 0 {name=p8 lab=vcal_lo}
C {opin.sym} -600 -80 0 0 {name=p9 lab=vcal_mid}
C {opin.sym} -600 -40 0 0 {name=p10 lab=vcal_hi}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {static enable, minimum} 40 -60 0 0 0.2 0.2 {}
C {pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {static enable, minimum} 300 -60 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=coren}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=coren}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {unit side, 10 uA in 4 fins as at nbias} 560 -60 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=corep}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=coredeg}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=coren}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {four times the unit, ln 4 across the resistor} 820 -60 0 0 0.2 0.2 {}
C {res.sym} 1040 0 0 0 {name=R1 value=\{6.3k*res_scale\} m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 lab=coredeg}
C {lab_pin.sym} 1040 30 0 1 {name=l18 lab=vss}
T {sets 10 uA at tt in moderate inversion} 1080 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=N5 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=coren}
C {lab_pin.sym} 1320 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=corep}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
T {mirror, same size as the pbias device} 1340 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=N6 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1580 30 0 1 {name=l23 lab=corep}
C {lab_pin.sym} 1580 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=corep}
C {lab_pin.sym} 1580 0 0 1 {name=l26 lab=vdd}
T {diode of the core mirror} 1600 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1820 0 0 0 {name=N7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 30 0 1 {name=l27 lab=corep}
C {lab_pin.sym} 1840 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=en}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=vdd}
T {shuts the core off while en is low} 1860 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=coren}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vss}
T {shuts the core off while en is low} 40 140 0 0 0.2 0.2 {}
C {pfet.sym} 260 200 0 0 {name=N9 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 280 230 0 1 {name=l35 lab=start1}
C {lab_pin.sym} 280 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 280 200 0 1 {name=l38 lab=vdd}
T {weak pull-up stack, off while en is low} 300 140 0 0 0.2 0.2 {}
C {pfet.sym} 520 200 0 0 {name=N10 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 540 230 0 1 {name=l39 lab=start2}
C {lab_pin.sym} 540 170 0 1 {name=l40 lab=start1}
C {lab_pin.sym} 500 200 0 0 {name=l41 lab=coren}
C {lab_pin.sym} 540 200 0 1 {name=l42 lab=vdd}
T {weak pull-up stack} 560 140 0 0 0.2 0.2 {}
C {pfet.sym} 780 200 0 0 {name=N11 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 800 230 0 1 {name=l43 lab=start}
C {lab_pin.sym} 800 170 0 1 {name=l44 lab=start2}
C {lab_pin.sym} 760 200 0 0 {name=l45 lab=coren}
C {lab_pin.sym} 800 200 0 1 {name=l46 lab=vdd}
T {weak pull-up stack} 820 140 0 0 0.2 0.2 {}
C {nfet.sym} 1040 200 0 0 {name=N12 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1060 170 0 1 {name=l47 lab=start}
C {lab_pin.sym} 1060 230 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l49 lab=coren}
C {lab_pin.sym} 1060 200 0 1 {name=l50 lab=vss}
T {turns the kick off once the core conducts} 1080 140 0 0 0.2 0.2 {}
C {nfet.sym} 1300 200 0 0 {name=N13 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 170 0 1 {name=l51 lab=start}
C {lab_pin.sym} 1320 230 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1320 200 0 1 {name=l54 lab=vss}
T {holds the kick off while en is low} 1340 140 0 0 0.2 0.2 {}
C {nfet.sym} 1560 200 0 0 {name=N14 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1580 170 0 1 {name=l55 lab=corep}
C {lab_pin.sym} 1580 230 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l57 lab=start}
C {lab_pin.sym} 1580 200 0 1 {name=l58 lab=vss}
T {kick into the core mirror diode} 1600 140 0 0 0.2 0.2 {}
C {pfet.sym} 1820 200 0 0 {name=N15 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1840 230 0 1 {name=l59 lab=nbias}
C {lab_pin.sym} 1840 170 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1800 200 0 0 {name=l61 lab=corep}
C {lab_pin.sym} 1840 200 0 1 {name=l62 lab=vdd}
T {copies 10 uA to the nbias diode} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=N16 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l63 lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=vss}
T {the shared nbias device, 10 uA} 40 340 0 0 0.2 0.2 {}
C {nfet.sym} 260 400 0 0 {name=N17 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 280 370 0 1 {name=l67 lab=pbias}
C {lab_pin.sym} 280 430 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 240 400 0 0 {name=l69 lab=coren}
C {lab_pin.sym} 280 400 0 1 {name=l70 lab=vss}
T {copies 10 uA to the pbias diode} 300 340 0 0 0.2 0.2 {}
C {pfet.sym} 520 400 0 0 {name=N18 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 540 430 0 1 {name=l71 lab=pbias}
C {lab_pin.sym} 540 370 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l73 lab=pbias}
C {lab_pin.sym} 540 400 0 1 {name=l74 lab=vdd}
T {the shared pbias device, 10 uA} 560 340 0 0 0.2 0.2 {}
C {res.sym} 780 400 0 0 {name=R2 value=\{20k*res_scale\} m=1}
C {lab_pin.sym} 780 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 780 430 0 1 {name=l76 lab=vcal_hi}
T {0.4 of the 50 kohm ladder} 820 340 0 0 0.2 0.2 {}
C {res.sym} 1040 400 0 0 {name=R3 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l77 lab=vcal_hi}
C {lab_pin.sym} 1040 430 0 1 {name=l78 lab=vcal_mid}
T {0.1 of the ladder} 1080 340 0 0 0.2 0.2 {}
C {res.sym} 1300 400 0 0 {name=R4 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1300 370 0 1 {name=l79 lab=vcal_mid}
C {lab_pin.sym} 1300 430 0 1 {name=l80 lab=vcal_lo}
T {0.1 of the ladder} 1340 340 0 0 0.2 0.2 {}
C {res.sym} 1560 400 0 0 {name=R5 value=\{20k*res_scale\} m=1}
C {lab_pin.sym} 1560 370 0 1 {name=l81 lab=vcal_lo}
C {lab_pin.sym} 1560 430 0 1 {name=l82 lab=vss}
T {0.4 of the ladder} 1600 340 0 0 0.2 0.2 {}
C {pfet.sym} 1820 400 0 0 {name=N19 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1840 430 0 1 {name=l83 lab=cptail}
C {lab_pin.sym} 1840 370 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1800 400 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 1840 400 0 1 {name=l86 lab=vdd}
T {10 uA tail from pbias} 1860 340 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N20 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 630 0 1 {name=l87 lab=cpout}
C {lab_pin.sym} 20 570 0 1 {name=l88 lab=cptail}
C {lab_pin.sym} -20 600 0 0 {name=l89 lab=vcal_lo}
C {lab_pin.sym} 20 600 0 1 {name=l90 lab=vdd}
T {pmos pair, input near 0.28 V} 40 540 0 0 0.2 0.2 {}
C {pfet.sym} 260 600 0 0 {name=N21 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 280 630 0 1 {name=l91 lab=cpmirror}
C {lab_pin.sym} 280 570 0 1 {name=l92 lab=cptail}
C {lab_pin.sym} 240 600 0 0 {name=l93 lab=cpforce}
C {lab_pin.sym} 280 600 0 1 {name=l94 lab=vdd}
T {pmos pair, input near 0.28 V} 300 540 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=N22 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 540 570 0 1 {name=l95 lab=cpmirror}
C {lab_pin.sym} 540 630 0 1 {name=l96 lab=cpfoot}
C {lab_pin.sym} 500 600 0 0 {name=l97 lab=cpmirror}
C {lab_pin.sym} 540 600 0 1 {name=l98 lab=vss}
T {mirror load} 560 540 0 0 0.2 0.2 {}
C {nfet.sym} 780 600 0 0 {name=N23 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 800 570 0 1 {name=l99 lab=cpout}
C {lab_pin.sym} 800 630 0 1 {name=l100 lab=cpfoot}
C {lab_pin.sym} 760 600 0 0 {name=l101 lab=cpmirror}
C {lab_pin.sym} 800 600 0 1 {name=l102 lab=vss}
T {mirror load} 820 540 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=N24 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 570 0 1 {name=l103 lab=cpfoot}
C {lab_pin.sym} 1060 630 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l105 lab=en}
C {lab_pin.sym} 1060 600 0 1 {name=l106 lab=vss}
T {opens the mirror while en is low, else the pull-up leaks through the pair} 1080 540 0 0 0.2 0.2 {}
C {pfet.sym} 1300 600 0 0 {name=N25 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 630 0 1 {name=l107 lab=cpout}
C {lab_pin.sym} 1320 570 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1280 600 0 0 {name=l109 lab=en}
C {lab_pin.sym} 1320 600 0 1 {name=l110 lab=vdd}
T {shuts the current off while en is low} 1340 540 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=N26 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1580 630 0 1 {name=l111 lab=cpforce}
C {lab_pin.sym} 1580 570 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l113 lab=cpout}
C {lab_pin.sym} 1580 600 0 1 {name=l114 lab=vdd}
T {pass device, same size as its copy} 1600 540 0 0 0.2 0.2 {}
C {res.sym} 1820 600 0 0 {name=R6 value=\{70k*res_scale\} m=1}
C {lab_pin.sym} 1820 570 0 1 {name=l115 lab=cpforce}
C {lab_pin.sym} 1820 630 0 1 {name=l116 lab=vss}
T {0.4 vdd over 70 kohm gives 4 uA} 1860 540 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N27 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 20 830 0 1 {name=l117 lab=dltail}
C {lab_pin.sym} 20 770 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l119 lab=pbias}
C {lab_pin.sym} 20 800 0 1 {name=l120 lab=vdd}
T {10 uA tail from pbias} 40 740 0 0 0.2 0.2 {}
C {pfet.sym} 260 800 0 0 {name=N28 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 280 830 0 1 {name=l121 lab=idl_ref}
C {lab_pin.sym} 280 770 0 1 {name=l122 lab=dltail}
C {lab_pin.sym} 240 800 0 0 {name=l123 lab=vcal_lo}
C {lab_pin.sym} 280 800 0 1 {name=l124 lab=vdd}
T {pmos pair, input near 0.28 V} 300 740 0 0 0.2 0.2 {}
C {pfet.sym} 520 800 0 0 {name=N29 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 540 830 0 1 {name=l125 lab=dlmirror}
C {lab_pin.sym} 540 770 0 1 {name=l126 lab=dltail}
C {lab_pin.sym} 500 800 0 0 {name=l127 lab=dlforce}
C {lab_pin.sym} 540 800 0 1 {name=l128 lab=vdd}
T {pmos pair, input near 0.28 V} 560 740 0 0 0.2 0.2 {}
C {nfet.sym} 780 800 0 0 {name=N30 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 800 770 0 1 {name=l129 lab=dlmirror}
C {lab_pin.sym} 800 830 0 1 {name=l130 lab=dlfoot}
C {lab_pin.sym} 760 800 0 0 {name=l131 lab=dlmirror}
C {lab_pin.sym} 800 800 0 1 {name=l132 lab=vss}
T {mirror load} 820 740 0 0 0.2 0.2 {}
C {nfet.sym} 1040 800 0 0 {name=N31 model=nmos_lvt l=42n nfin=2}
C {lab_pin.sym} 1060 770 0 1 {name=l133 lab=idl_ref}
C {lab_pin.sym} 1060 830 0 1 {name=l134 lab=dlfoot}
C {lab_pin.sym} 1020 800 0 0 {name=l135 lab=dlmirror}
C {lab_pin.sym} 1060 800 0 1 {name=l136 lab=vss}
T {mirror load} 1080 740 0 0 0.2 0.2 {}
C {nfet.sym} 1300 800 0 0 {name=N32 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 770 0 1 {name=l137 lab=dlfoot}
C {lab_pin.sym} 1320 830 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l139 lab=en}
C {lab_pin.sym} 1320 800 0 1 {name=l140 lab=vss}
T {opens the mirror while en is low, else the pull-up leaks through the pair} 1340 740 0 0 0.2 0.2 {}
C {pfet.sym} 1560 800 0 0 {name=N33 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 830 0 1 {name=l141 lab=idl_ref}
C {lab_pin.sym} 1580 770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l143 lab=en}
C {lab_pin.sym} 1580 800 0 1 {name=l144 lab=vdd}
T {shuts the current off while en is low} 1600 740 0 0 0.2 0.2 {}
C {pfet.sym} 1820 800 0 0 {name=N34 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1840 830 0 1 {name=l145 lab=dlforce}
C {lab_pin.sym} 1840 770 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1800 800 0 0 {name=l147 lab=idl_ref}
C {lab_pin.sym} 1840 800 0 1 {name=l148 lab=vdd}
T {pass device, same size as its copy} 1860 740 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=R7 value=\{28k*res_scale\} m=1}
C {lab_pin.sym} 0 970 0 1 {name=l149 lab=dlforce}
C {lab_pin.sym} 0 1030 0 1 {name=l150 lab=vss}
T {0.4 vdd over 28 kohm gives 10 uA} 40 940 0 0 0.2 0.2 {}
C {pfet.sym} 260 1000 0 0 {name=N35 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 280 1030 0 1 {name=l151 lab=icp_ref}
C {lab_pin.sym} 280 970 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 240 1000 0 0 {name=l153 lab=cpout}
C {lab_pin.sym} 280 1000 0 1 {name=l154 lab=vdd}
T {copy of the 4 uA pass device} 300 940 0 0 0.2 0.2 {}
C {nfet.sym} 520 1000 0 0 {name=N36 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 540 970 0 1 {name=l155 lab=icp_ref}
C {lab_pin.sym} 540 1030 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l157 lab=icp_ref}
C {lab_pin.sym} 540 1000 0 1 {name=l158 lab=vss}
T {the pump unit device, 4 uA} 560 940 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=C1 value=\{1p*cap_scale\} m=1}
C {lab_pin.sym} 780 970 0 1 {name=l159 lab=cpout}
C {lab_pin.sym} 780 1030 0 1 {name=l160 lab=vdd}
T {dominant pole of the icp_ref loop} 820 940 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=C2 value=\{1p*cap_scale\} m=1}
C {lab_pin.sym} 1040 970 0 1 {name=l161 lab=idl_ref}
C {lab_pin.sym} 1040 1030 0 1 {name=l162 lab=vdd}
T {dominant pole of the idl_ref loop} 1080 940 0 0 0.2 0.2 {}
