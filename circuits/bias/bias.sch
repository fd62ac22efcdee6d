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
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {static enable, minimum} 300 -60 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=42n nfin=64}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=coren}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=coren}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {unit side, 10 uA in 64 fins: with N4, 25 x sqrt(1/64 + 1/16384) = 3.1 mV over the 145 mV on R1, 2.1% of core current} 560 -60 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=42n nfin=16384}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=corep}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=coredeg}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=coren}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {256 times the unit, so ln 256 across R1 gives about 145 mV to measure the unit's offset against} 820 -60 0 0 0.2 0.2 {}
C {res.sym} 1040 0 0 0 {name=R1 value=\{14.5k*res_scale\} m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 lab=coredeg}
C {lab_pin.sym} 1040 30 0 1 {name=l18 lab=vss}
T {sets 10 uA at tt in weak inversion} 1080 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=N5 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1320 -30 0 1 {name=l19 lab=coresource5}
C {lab_pin.sym} 1320 30 0 1 {name=l20 lab=coren}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=corep}
C {lab_pin.sym} 1320 0 0 1 {name=l22 lab=vdd}
T {same as the core mirror diode} 1340 -60 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=R8 value=\{15k*res_scale\} m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1560 30 0 1 {name=l24 lab=coresource5}
T {same drop as R9} 1600 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1820 0 0 0 {name=N6 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1840 -30 0 1 {name=l25 lab=coresource6}
C {lab_pin.sym} 1840 30 0 1 {name=l26 lab=corep}
C {lab_pin.sym} 1800 0 0 0 {name=l27 lab=corep}
C {lab_pin.sym} 1840 0 0 1 {name=l28 lab=vdd}
T {core mirror diode: 25/8 = 3.1 mV, with N15 3.2 mV / (36 + 150 mV) = 1.7% on the nbias copy. 256 fins here and 4096 at N15 halved that, but the ff tuning sweep at -40 C then lost its operating point} 1860 -60 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=R9 value=\{15k*res_scale\} m=1}
C {lab_pin.sym} 0 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l30 lab=coresource6}
T {150 mV of degeneration cuts gm/I from 28 to 5.4 per volt} 40 140 0 0 0.2 0.2 {}
C {pfet.sym} 260 200 0 0 {name=N7 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 230 0 1 {name=l32 lab=corep}
C {lab_pin.sym} 240 200 0 0 {name=l33 lab=en}
C {lab_pin.sym} 280 200 0 1 {name=l34 lab=vdd}
T {shuts the core off while en is low} 300 140 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=N8 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 170 0 1 {name=l35 lab=coren}
C {lab_pin.sym} 540 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 540 200 0 1 {name=l38 lab=vss}
T {shuts the core off while en is low} 560 140 0 0 0.2 0.2 {}
C {pfet.sym} 780 200 0 0 {name=N9 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 800 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 230 0 1 {name=l40 lab=start1}
C {lab_pin.sym} 760 200 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 800 200 0 1 {name=l42 lab=vdd}
T {weak pull-up stack, off while en is low} 820 140 0 0 0.2 0.2 {}
C {pfet.sym} 1040 200 0 0 {name=N10 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1060 170 0 1 {name=l43 lab=start1}
C {lab_pin.sym} 1060 230 0 1 {name=l44 lab=start2}
C {lab_pin.sym} 1020 200 0 0 {name=l45 lab=coren}
C {lab_pin.sym} 1060 200 0 1 {name=l46 lab=vdd}
T {weak pull-up stack} 1080 140 0 0 0.2 0.2 {}
C {pfet.sym} 1300 200 0 0 {name=N11 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1320 170 0 1 {name=l47 lab=start2}
C {lab_pin.sym} 1320 230 0 1 {name=l48 lab=start}
C {lab_pin.sym} 1280 200 0 0 {name=l49 lab=coren}
C {lab_pin.sym} 1320 200 0 1 {name=l50 lab=vdd}
T {weak pull-up stack} 1340 140 0 0 0.2 0.2 {}
C {nfet.sym} 1560 200 0 0 {name=N12 model=nmos_lvt l=21n nfin=64}
C {lab_pin.sym} 1580 170 0 1 {name=l51 lab=start}
C {lab_pin.sym} 1580 230 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l53 lab=coren}
C {lab_pin.sym} 1580 200 0 1 {name=l54 lab=vss}
T {turns the kick off once the core conducts, strong enough at the low coren of the 64-fin unit} 1600 140 0 0 0.2 0.2 {}
C {nfet.sym} 1820 200 0 0 {name=N13 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1840 170 0 1 {name=l55 lab=start}
C {lab_pin.sym} 1840 230 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 1840 200 0 1 {name=l58 lab=vss}
T {holds the kick off while en is low} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=N14 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l59 lab=corep}
C {lab_pin.sym} 20 430 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=start}
C {lab_pin.sym} 20 400 0 1 {name=l62 lab=vss}
T {kick into the core mirror diode} 40 340 0 0 0.2 0.2 {}
C {pfet.sym} 260 400 0 0 {name=N15 model=pmos_lvt l=42n nfin=1024}
C {lab_pin.sym} 280 370 0 1 {name=l63 lab=coresource15}
C {lab_pin.sym} 280 430 0 1 {name=l64 lab=nbiasdiode}
C {lab_pin.sym} 240 400 0 0 {name=l65 lab=corep}
C {lab_pin.sym} 280 400 0 1 {name=l66 lab=vdd}
T {16 times the core diode, 160 uA} 300 340 0 0 0.2 0.2 {}
C {res.sym} 520 400 0 0 {name=R10 value=\{937.5*res_scale\} m=1}
C {lab_pin.sym} 520 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 520 430 0 1 {name=l68 lab=coresource15}
T {R9 over 16} 560 340 0 0 0.2 0.2 {}
C {nfet.sym} 780 400 0 0 {name=N16 model=nmos_lvt l=42n nfin=256}
C {lab_pin.sym} 800 370 0 1 {name=l69 lab=nbiasdiode}
C {lab_pin.sym} 800 430 0 1 {name=l70 lab=nbiasdeg}
C {lab_pin.sym} 760 400 0 0 {name=l71 lab=nbiasdiode}
C {lab_pin.sym} 800 400 0 1 {name=l72 lab=vss}
T {nbias diode at the copies' 0.625 uA a fin with 100 mV on R18, as every nbias copy carries: 25/16 = 1.6 mV x 7/V = 1.1%} 820 340 0 0 0.2 0.2 {}
C {res.sym} 1040 400 0 0 {name=R11 value=\{500k*res_scale\} m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l73 lab=nbiasdiode}
C {lab_pin.sym} 1040 430 0 1 {name=l74 lab=nbias}
T {nbias low-pass, 3.7 kHz at tt. R C squared is 280 times the first cut's 200 kohm and 8 pF, whose resistor noise left 1.2 to 6.3 ps. 500 kohm rather than 1 Mohm halves the drop of the ring's gate leakage, about 0.1 nA} 1080 340 0 0 0.2 0.2 {}
C {capa.sym} 1300 400 0 0 {name=C3 value=\{85p*cap_scale\} m=1}
C {lab_pin.sym} 1300 370 0 1 {name=l75 lab=nbias}
C {lab_pin.sym} 1300 430 0 1 {name=l76 lab=vss}
T {nbias low-pass} 1340 340 0 0 0.2 0.2 {}
C {nfet.sym} 1560 400 0 0 {name=N17 model=nmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1580 370 0 1 {name=l77 lab=pbias}
C {lab_pin.sym} 1580 430 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1540 400 0 0 {name=l79 lab=coren}
C {lab_pin.sym} 1580 400 0 1 {name=l80 lab=vss}
T {copies 10 uA to the pbias diode, same density as N3} 1600 340 0 0 0.2 0.2 {}
C {pfet.sym} 1820 400 0 0 {name=N18 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1840 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1840 430 0 1 {name=l82 lab=pbias}
C {lab_pin.sym} 1800 400 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 1840 400 0 1 {name=l84 lab=vdd}
T {the shared pbias device, 10 uA} 1860 340 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=R2 value=\{20k*res_scale\} m=1}
C {lab_pin.sym} 0 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l86 lab=vcal_hi}
T {0.4 of the 50 kohm ladder} 40 540 0 0 0.2 0.2 {}
C {res.sym} 260 600 0 0 {name=R3 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 260 570 0 1 {name=l87 lab=vcal_hi}
C {lab_pin.sym} 260 630 0 1 {name=l88 lab=vcal_mid}
T {0.1 of the ladder} 300 540 0 0 0.2 0.2 {}
C {res.sym} 520 600 0 0 {name=R4 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 520 570 0 1 {name=l89 lab=vcal_mid}
C {lab_pin.sym} 520 630 0 1 {name=l90 lab=vcal_lo}
T {0.1 of the ladder} 560 540 0 0 0.2 0.2 {}
C {res.sym} 780 600 0 0 {name=R5 value=\{20k*res_scale\} m=1}
C {lab_pin.sym} 780 570 0 1 {name=l91 lab=vcal_lo}
C {lab_pin.sym} 780 630 0 1 {name=l92 lab=vss}
T {0.4 of the ladder} 820 540 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=N19 model=nmos_lvt l=42n nfin=256}
C {lab_pin.sym} 1060 570 0 1 {name=l93 lab=cptail}
C {lab_pin.sym} 1060 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l95 lab=coren}
C {lab_pin.sym} 1060 600 0 1 {name=l96 lab=vss}
T {40 uA tail from the core, so the pair sits low enough to leave its output room at ss} 1080 540 0 0 0.2 0.2 {}
C {nfet.sym} 1300 600 0 0 {name=N20 model=nmos_lvt l=84n nfin=128}
C {lab_pin.sym} 1320 570 0 1 {name=l97 lab=cpmirror}
C {lab_pin.sym} 1320 630 0 1 {name=l98 lab=cptail}
C {lab_pin.sym} 1280 600 0 0 {name=l99 lab=cpforce}
C {lab_pin.sym} 1320 600 0 1 {name=l100 lab=vss}
T {nmos pair at 0.5 vdd, low enough to leave the output room at ss: 25 x sqrt(2/128) = 3.1 mV over 0.35 V, 0.9%} 1340 540 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=N21 model=nmos_lvt l=84n nfin=128}
C {lab_pin.sym} 1580 570 0 1 {name=l101 lab=icp_ref}
C {lab_pin.sym} 1580 630 0 1 {name=l102 lab=cptail}
C {lab_pin.sym} 1540 600 0 0 {name=l103 lab=vcal_mid}
C {lab_pin.sym} 1580 600 0 1 {name=l104 lab=vss}
T {nmos pair at 0.5 vdd} 1600 540 0 0 0.2 0.2 {}
C {pfet.sym} 1820 600 0 0 {name=N22 model=pmos_lvt l=84n nfin=32}
C {lab_pin.sym} 1840 570 0 1 {name=l105 lab=cpload22}
C {lab_pin.sym} 1840 630 0 1 {name=l106 lab=cpmirror}
C {lab_pin.sym} 1800 600 0 0 {name=l107 lab=cpmirror}
C {lab_pin.sym} 1840 600 0 1 {name=l108 lab=vdd}
T {mirror load: 25 x sqrt(2/32) = 6.3 mV x 9/V over 28/V of the pair, 2.0 mV} 1860 540 0 0 0.2 0.2 {}
C {res.sym} 0 800 0 0 {name=R12 value=\{3.5k*res_scale\} m=1}
C {lab_pin.sym} 0 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l110 lab=cpload22}
T {70 mV of degeneration on the load} 40 740 0 0 0.2 0.2 {}
C {pfet.sym} 260 800 0 0 {name=N23 model=pmos_lvt l=84n nfin=32}
C {lab_pin.sym} 280 770 0 1 {name=l111 lab=cpload23}
C {lab_pin.sym} 280 830 0 1 {name=l112 lab=icp_ref}
C {lab_pin.sym} 240 800 0 0 {name=l113 lab=cpmirror}
C {lab_pin.sym} 280 800 0 1 {name=l114 lab=vdd}
T {mirror load} 300 740 0 0 0.2 0.2 {}
C {res.sym} 520 800 0 0 {name=R13 value=\{3.5k*res_scale\} m=1}
C {lab_pin.sym} 520 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 520 830 0 1 {name=l116 lab=cpload23}
T {70 mV of degeneration on the load} 560 740 0 0 0.2 0.2 {}
C {nfet.sym} 780 800 0 0 {name=N24 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 770 0 1 {name=l117 lab=icp_ref}
C {lab_pin.sym} 800 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 760 800 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 800 800 0 1 {name=l120 lab=vss}
T {holds the pump off while en is low} 820 740 0 0 0.2 0.2 {}
C {nfet.sym} 1040 800 0 0 {name=N25 model=nmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1060 770 0 1 {name=l121 lab=cpforce}
C {lab_pin.sym} 1060 830 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l123 lab=icp_ref}
C {lab_pin.sym} 1060 800 0 1 {name=l124 lab=vss}
T {the pump unit device itself, closed in the V/R loop, 64 uA at the units' 1 uA a fin: 25/8 = 3.1 mV x 25/V = 7.8%} 1080 740 0 0 0.2 0.2 {}
C {res.sym} 1300 800 0 0 {name=R6 value=\{5.47k*res_scale\} m=1}
C {lab_pin.sym} 1300 770 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1300 830 0 1 {name=l126 lab=cpforce}
T {0.5 vdd over 5.47 kohm gives 64 uA} 1340 740 0 0 0.2 0.2 {}
C {capa.sym} 1560 800 0 0 {name=C1 value=\{4p*cap_scale\} m=1}
C {lab_pin.sym} 1560 770 0 1 {name=l127 lab=icp_ref}
C {lab_pin.sym} 1560 830 0 1 {name=l128 lab=vss}
T {dominant pole of the icp_ref loop} 1600 740 0 0 0.2 0.2 {}
C {nfet.sym} 1820 800 0 0 {name=N27 model=nmos_lvt l=42n nfin=256}
C {lab_pin.sym} 1840 770 0 1 {name=l129 lab=dltail}
C {lab_pin.sym} 1840 830 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1800 800 0 0 {name=l131 lab=coren}
C {lab_pin.sym} 1840 800 0 1 {name=l132 lab=vss}
T {40 uA tail from the core} 1860 740 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N28 model=nmos_lvt l=84n nfin=128}
C {lab_pin.sym} 20 970 0 1 {name=l133 lab=dlgate}
C {lab_pin.sym} 20 1030 0 1 {name=l134 lab=dltail}
C {lab_pin.sym} -20 1000 0 0 {name=l135 lab=vcal_hi}
C {lab_pin.sym} 20 1000 0 1 {name=l136 lab=vss}
T {nmos pair at 0.6 vdd, where the pass device still has 0.28 V: 25 x sqrt(2/128) = 3.1 mV over 0.42 V, 0.7%} 40 940 0 0 0.2 0.2 {}
C {nfet.sym} 260 1000 0 0 {name=N29 model=nmos_lvt l=84n nfin=128}
C {lab_pin.sym} 280 970 0 1 {name=l137 lab=dlmirror}
C {lab_pin.sym} 280 1030 0 1 {name=l138 lab=dltail}
C {lab_pin.sym} 240 1000 0 0 {name=l139 lab=dlforce}
C {lab_pin.sym} 280 1000 0 1 {name=l140 lab=vss}
T {nmos pair at 0.6 vdd} 300 940 0 0 0.2 0.2 {}
C {pfet.sym} 520 1000 0 0 {name=N30 model=pmos_lvt l=84n nfin=32}
C {lab_pin.sym} 540 970 0 1 {name=l141 lab=dlload30}
C {lab_pin.sym} 540 1030 0 1 {name=l142 lab=dlmirror}
C {lab_pin.sym} 500 1000 0 0 {name=l143 lab=dlmirror}
C {lab_pin.sym} 540 1000 0 1 {name=l144 lab=vdd}
T {mirror load: 25 x sqrt(2/32) = 6.3 mV x 9/V over 28/V of the pair, 2.0 mV} 560 940 0 0 0.2 0.2 {}
C {res.sym} 780 1000 0 0 {name=R14 value=\{3.5k*res_scale\} m=1}
C {lab_pin.sym} 780 970 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 780 1030 0 1 {name=l146 lab=dlload30}
T {70 mV of degeneration on the load} 820 940 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1000 0 0 {name=N31 model=pmos_lvt l=84n nfin=32}
C {lab_pin.sym} 1060 970 0 1 {name=l147 lab=dlload31}
C {lab_pin.sym} 1060 1030 0 1 {name=l148 lab=dlgate}
C {lab_pin.sym} 1020 1000 0 0 {name=l149 lab=dlmirror}
C {lab_pin.sym} 1060 1000 0 1 {name=l150 lab=vdd}
T {mirror load} 1080 940 0 0 0.2 0.2 {}
C {res.sym} 1300 1000 0 0 {name=R15 value=\{3.5k*res_scale\} m=1}
C {lab_pin.sym} 1300 970 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1300 1030 0 1 {name=l152 lab=dlload31}
T {70 mV of degeneration on the load} 1340 940 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1000 0 0 {name=N33 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 970 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1580 1030 0 1 {name=l154 lab=dlgate}
C {lab_pin.sym} 1540 1000 0 0 {name=l155 lab=en}
C {lab_pin.sym} 1580 1000 0 1 {name=l156 lab=vdd}
T {shuts the current off while en is low} 1600 940 0 0 0.2 0.2 {}
C {pfet.sym} 1820 1000 0 0 {name=N34 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1840 970 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1840 1030 0 1 {name=l158 lab=dlforce}
C {lab_pin.sym} 1800 1000 0 0 {name=l159 lab=dlgate}
C {lab_pin.sym} 1840 1000 0 1 {name=l160 lab=vdd}
T {pass device at the copies' 2.5 uA a fin, 156 uA: 25/8 = 3.1 mV x 18/V = 5.6%} 1860 940 0 0 0.2 0.2 {}
C {res.sym} 0 1200 0 0 {name=R7 value=\{2.7k*res_scale\} m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l161 lab=dlforce}
C {lab_pin.sym} 0 1230 0 1 {name=l162 lab=vss}
T {0.6 vdd over 2.7 kohm, 156 uA, so a 4-fin copy at 0.35 V of drain draws 10 uA} 40 1140 0 0 0.2 0.2 {}
C {capa.sym} 260 1200 0 0 {name=C2 value=\{4p*cap_scale\} m=1}
C {lab_pin.sym} 260 1170 0 1 {name=l163 lab=dlgate}
C {lab_pin.sym} 260 1230 0 1 {name=l164 lab=vdd}
T {dominant pole of the idl_ref loop} 300 1140 0 0 0.2 0.2 {}
C {res.sym} 520 1200 0 0 {name=R16 value=\{200k*res_scale\} m=1}
C {lab_pin.sym} 520 1170 0 1 {name=l165 lab=dlgate}
C {lab_pin.sym} 520 1230 0 1 {name=l166 lab=idl_ref}
T {idl_ref low-pass, 100 kHz at tt} 560 1140 0 0 0.2 0.2 {}
C {capa.sym} 780 1200 0 0 {name=C4 value=\{8p*cap_scale\} m=1}
C {lab_pin.sym} 780 1170 0 1 {name=l167 lab=idl_ref}
C {lab_pin.sym} 780 1230 0 1 {name=l168 lab=vdd}
T {idl_ref low-pass, to vdd like the copies' sources} 820 1140 0 0 0.2 0.2 {}
C {res.sym} 1040 1200 0 0 {name=R17 value=\{240k*res_scale\} m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=lr17t lab=vdd}
C {lab_pin.sym} 1040 1230 0 1 {name=lr17b lab=timersource}
T {R9 times 16, so the copy has the core mirror's 150 mV and density} 1080 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1200 0 0 {name=N35 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1320 1170 0 1 {name=ln35t lab=timersource}
C {lab_pin.sym} 1320 1230 0 1 {name=ln35b lab=timer}
C {lab_pin.sym} 1280 1200 0 0 {name=ln35g lab=corep}
C {lab_pin.sym} 1320 1200 0 1 {name=ln35k lab=vdd}
T {bypass timer: the core's 10 uA over 16 charges C5 once the core conducts} 1340 1140 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1200 0 0 {name=N36 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1580 1170 0 1 {name=ln36t lab=timer}
C {lab_pin.sym} 1580 1230 0 1 {name=ln36b lab=vss}
C {lab_pin.sym} 1540 1200 0 0 {name=ln36g lab=enb}
C {lab_pin.sym} 1580 1200 0 1 {name=ln36k lab=vss}
T {empties the timer while en is low, so every start is bypassed} 1600 1140 0 0 0.2 0.2 {}
C {capa.sym} 1820 1200 0 0 {name=C5 value=\{3p*cap_scale\} m=1}
C {lab_pin.sym} 1820 1170 0 1 {name=lc5t lab=timer}
C {lab_pin.sym} 1820 1230 0 1 {name=lc5b lab=vss}
T {about 1.6 us from the core's start to the end of the bypass at tt, 2.5 times the filters' settling or more at every corner and extreme} 1860 1140 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=N37 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=ln37t lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=ln37b lab=bypass}
C {lab_pin.sym} -20 1400 0 0 {name=ln37g lab=timer}
C {lab_pin.sym} 20 1400 0 1 {name=ln37k lab=vdd}
T {bypass high until the timer passes half the supply} 40 1340 0 0 0.2 0.2 {}
C {nfet.sym} 260 1400 0 0 {name=N38 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 1370 0 1 {name=ln38t lab=bypass}
C {lab_pin.sym} 280 1430 0 1 {name=ln38b lab=vss}
C {lab_pin.sym} 240 1400 0 0 {name=ln38g lab=timer}
C {lab_pin.sym} 280 1400 0 1 {name=ln38k lab=vss}
T {bypass inverter} 300 1340 0 0 0.2 0.2 {}
C {pfet.sym} 520 1400 0 0 {name=N39 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 1370 0 1 {name=ln39t lab=vdd}
C {lab_pin.sym} 540 1430 0 1 {name=ln39b lab=bypassb}
C {lab_pin.sym} 500 1400 0 0 {name=ln39g lab=bypass}
C {lab_pin.sym} 540 1400 0 1 {name=ln39k lab=vdd}
T {bypassb for the pmos switches} 560 1340 0 0 0.2 0.2 {}
C {nfet.sym} 780 1400 0 0 {name=N40 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 1370 0 1 {name=ln40t lab=bypassb}
C {lab_pin.sym} 800 1430 0 1 {name=ln40b lab=vss}
C {lab_pin.sym} 760 1400 0 0 {name=ln40g lab=bypass}
C {lab_pin.sym} 800 1400 0 1 {name=ln40k lab=vss}
T {bypassb inverter} 820 1340 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1400 0 0 {name=N41 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1060 1370 0 1 {name=ln41t lab=nbiasdiode}
C {lab_pin.sym} 1060 1430 0 1 {name=ln41b lab=nbias}
C {lab_pin.sym} 1020 1400 0 0 {name=ln41g lab=bypass}
C {lab_pin.sym} 1060 1400 0 1 {name=ln41k lab=vss}
T {shorts R11 during start-up, so C3 settles from the diode in about 0.5 us} 1080 1340 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1400 0 0 {name=N42 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1320 1370 0 1 {name=ln42t lab=nbiasdiode}
C {lab_pin.sym} 1320 1430 0 1 {name=ln42b lab=nbias}
C {lab_pin.sym} 1280 1400 0 0 {name=ln42g lab=bypassb}
C {lab_pin.sym} 1320 1400 0 1 {name=ln42k lab=vdd}
T {pmos half of the R11 bypass} 1340 1340 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1400 0 0 {name=N43 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1580 1370 0 1 {name=ln43t lab=dlgate}
C {lab_pin.sym} 1580 1430 0 1 {name=ln43b lab=idl_ref}
C {lab_pin.sym} 1540 1400 0 0 {name=ln43g lab=bypassb}
C {lab_pin.sym} 1580 1400 0 1 {name=ln43k lab=vdd}
T {shorts R16 during start-up} 1600 1340 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1400 0 0 {name=N44 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1840 1370 0 1 {name=ln44t lab=dlgate}
C {lab_pin.sym} 1840 1430 0 1 {name=ln44b lab=idl_ref}
C {lab_pin.sym} 1800 1400 0 0 {name=ln44g lab=bypass}
C {lab_pin.sym} 1840 1400 0 1 {name=ln44k lab=vss}
T {nmos half of the R16 bypass} 1860 1340 0 0 0.2 0.2 {}
C {res.sym} 0 1800 0 0 {name=R18 value=\{625*res_scale\} m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l169 lab=nbiasdeg}
C {lab_pin.sym} 0 1830 0 1 {name=l170 lab=vss}
T {nbias degeneration, 100 mV at 160 uA. Every nbias copy in the ring, the auxiliary line and the TIA runs at 0.625 uA a fin on 160 kohm over its fins, so a copy's offset moves its current at about 7 per volt rather than 18} 40 1740 0 0 0.2 0.2 {}
