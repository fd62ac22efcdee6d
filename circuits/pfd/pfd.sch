v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=fb}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=rst}
C {opin.sym} -600 -200 0 0 {name=p6 lab=up}
C {opin.sym} -600 -160 0 0 {name=p7 lab=upb}
C {opin.sym} -600 -120 0 0 {name=p8 lab=dn}
C {opin.sym} -600 -80 0 0 {name=p9 lab=dnb}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=uarm1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=reset}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {stacked precharge must beat the arm keeper} 40 -60 0 0 0.2 0.2 {}
C {pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=uarm}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=uarm1}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {clock gate of the precharge stack} 300 -60 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=uarm}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=reset}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {clears the arm node on reset} 560 -60 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=uarmb}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=uarm}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {keeper inverter, minimum} 820 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=uarmb}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=uarm}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {keeper inverter, minimum} 1080 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=uarm}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=uarmb}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {weak keeper holds the arm node through a clock high} 1340 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=N7 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=uarm}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=uarmb}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
T {weak keeper, long channel} 1600 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1820 0 0 0 {name=N8 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=ustate}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=umid}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=uarm}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {series pull-down sets the state on the edge} 1860 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=umid}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=ref}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {edge device, sized with its partner for speed} 40 140 0 0 0.2 0.2 {}
C {pfet.sym} 260 200 0 0 {name=N10 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 230 0 1 {name=l37 lab=ustate}
C {lab_pin.sym} 280 170 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=uarm}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=vdd}
T {clears the state once the arm node falls} 300 140 0 0 0.2 0.2 {}
C {nfet.sym} 520 200 0 0 {name=N11 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 170 0 1 {name=l41 lab=uq}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=ustate}
C {lab_pin.sym} 540 200 0 1 {name=l44 lab=vss}
T {state inverter drives the reset gate and outputs} 560 140 0 0 0.2 0.2 {}
C {pfet.sym} 780 200 0 0 {name=N12 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 230 0 1 {name=l45 lab=uq}
C {lab_pin.sym} 800 170 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=ustate}
C {lab_pin.sym} 800 200 0 1 {name=l48 lab=vdd}
T {state inverter, equal fins for equal edges} 820 140 0 0 0.2 0.2 {}
C {nfet.sym} 1040 200 0 0 {name=N13 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1060 170 0 1 {name=l49 lab=ustate}
C {lab_pin.sym} 1060 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=uq}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=vss}
T {weak keeper, loses to the set stack} 1080 140 0 0 0.2 0.2 {}
C {pfet.sym} 1300 200 0 0 {name=N14 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1320 230 0 1 {name=l53 lab=ustate}
C {lab_pin.sym} 1320 170 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l55 lab=uq}
C {lab_pin.sym} 1320 200 0 1 {name=l56 lab=vdd}
T {weak keeper, loses to the set stack} 1340 140 0 0 0.2 0.2 {}
C {nfet.sym} 1560 200 0 0 {name=N15 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 170 0 1 {name=l57 lab=uqb}
C {lab_pin.sym} 1580 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1540 200 0 0 {name=l59 lab=uq}
C {lab_pin.sym} 1580 200 0 1 {name=l60 lab=vss}
T {first true-path stage} 1600 140 0 0 0.2 0.2 {}
C {pfet.sym} 1820 200 0 0 {name=N16 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 230 0 1 {name=l61 lab=uqb}
C {lab_pin.sym} 1840 170 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1800 200 0 0 {name=l63 lab=uq}
C {lab_pin.sym} 1840 200 0 1 {name=l64 lab=vdd}
T {first true-path stage} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=up}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=uqb}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {drives the pump switch gates} 40 340 0 0 0.2 0.2 {}
C {pfet.sym} 260 400 0 0 {name=N18 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 280 430 0 1 {name=l69 lab=up}
C {lab_pin.sym} 280 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 240 400 0 0 {name=l71 lab=uqb}
C {lab_pin.sym} 280 400 0 1 {name=l72 lab=vdd}
T {drives the pump switch gates} 300 340 0 0 0.2 0.2 {}
C {nfet.sym} 520 400 0 0 {name=N19 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 540 370 0 1 {name=l73 lab=upass}
C {lab_pin.sym} 540 430 0 1 {name=l74 lab=uq}
C {lab_pin.sym} 500 400 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l76 lab=vss}
T {always-on pass gate matches one inverter delay} 560 340 0 0 0.2 0.2 {}
C {pfet.sym} 780 400 0 0 {name=N20 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 800 430 0 1 {name=l77 lab=upass}
C {lab_pin.sym} 800 370 0 1 {name=l78 lab=uq}
C {lab_pin.sym} 760 400 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l80 lab=vdd}
T {always-on pass gate, pmos half} 820 340 0 0 0.2 0.2 {}
C {nfet.sym} 1040 400 0 0 {name=N21 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1060 370 0 1 {name=l81 lab=upb}
C {lab_pin.sym} 1060 430 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l83 lab=upass}
C {lab_pin.sym} 1060 400 0 1 {name=l84 lab=vss}
T {drives the pump switch gates} 1080 340 0 0 0.2 0.2 {}
C {pfet.sym} 1300 400 0 0 {name=N22 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1320 430 0 1 {name=l85 lab=upb}
C {lab_pin.sym} 1320 370 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l87 lab=upass}
C {lab_pin.sym} 1320 400 0 1 {name=l88 lab=vdd}
T {drives the pump switch gates} 1340 340 0 0 0.2 0.2 {}
C {pfet.sym} 1560 400 0 0 {name=N23 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1580 430 0 1 {name=l89 lab=darm1}
C {lab_pin.sym} 1580 370 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l91 lab=reset}
C {lab_pin.sym} 1580 400 0 1 {name=l92 lab=vdd}
T {stacked precharge must beat the arm keeper} 1600 340 0 0 0.2 0.2 {}
C {pfet.sym} 1820 400 0 0 {name=N24 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 430 0 1 {name=l93 lab=darm}
C {lab_pin.sym} 1840 370 0 1 {name=l94 lab=darm1}
C {lab_pin.sym} 1800 400 0 0 {name=l95 lab=fb}
C {lab_pin.sym} 1840 400 0 1 {name=l96 lab=vdd}
T {clock gate of the precharge stack} 1860 340 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=darm}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=reset}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
T {clears the arm node on reset} 40 540 0 0 0.2 0.2 {}
C {nfet.sym} 260 600 0 0 {name=N26 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 280 570 0 1 {name=l101 lab=darmb}
C {lab_pin.sym} 280 630 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 240 600 0 0 {name=l103 lab=darm}
C {lab_pin.sym} 280 600 0 1 {name=l104 lab=vss}
T {keeper inverter, minimum} 300 540 0 0 0.2 0.2 {}
C {pfet.sym} 520 600 0 0 {name=N27 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 540 630 0 1 {name=l105 lab=darmb}
C {lab_pin.sym} 540 570 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l107 lab=darm}
C {lab_pin.sym} 540 600 0 1 {name=l108 lab=vdd}
T {keeper inverter, minimum} 560 540 0 0 0.2 0.2 {}
C {nfet.sym} 780 600 0 0 {name=N28 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 800 570 0 1 {name=l109 lab=darm}
C {lab_pin.sym} 800 630 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 760 600 0 0 {name=l111 lab=darmb}
C {lab_pin.sym} 800 600 0 1 {name=l112 lab=vss}
T {weak keeper holds the arm node through a clock high} 820 540 0 0 0.2 0.2 {}
C {pfet.sym} 1040 600 0 0 {name=N29 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1060 630 0 1 {name=l113 lab=darm}
C {lab_pin.sym} 1060 570 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l115 lab=darmb}
C {lab_pin.sym} 1060 600 0 1 {name=l116 lab=vdd}
T {weak keeper, long channel} 1080 540 0 0 0.2 0.2 {}
C {nfet.sym} 1300 600 0 0 {name=N30 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1320 570 0 1 {name=l117 lab=dstate}
C {lab_pin.sym} 1320 630 0 1 {name=l118 lab=dmid}
C {lab_pin.sym} 1280 600 0 0 {name=l119 lab=darm}
C {lab_pin.sym} 1320 600 0 1 {name=l120 lab=vss}
T {series pull-down sets the state on the edge} 1340 540 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=N31 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1580 570 0 1 {name=l121 lab=dmid}
C {lab_pin.sym} 1580 630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1540 600 0 0 {name=l123 lab=fb}
C {lab_pin.sym} 1580 600 0 1 {name=l124 lab=vss}
T {edge device, sized with its partner for speed} 1600 540 0 0 0.2 0.2 {}
C {pfet.sym} 1820 600 0 0 {name=N32 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1840 630 0 1 {name=l125 lab=dstate}
C {lab_pin.sym} 1840 570 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1800 600 0 0 {name=l127 lab=darm}
C {lab_pin.sym} 1840 600 0 1 {name=l128 lab=vdd}
T {clears the state once the arm node falls} 1860 540 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N33 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=dq}
C {lab_pin.sym} 20 830 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=dstate}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
T {state inverter drives the reset gate and outputs} 40 740 0 0 0.2 0.2 {}
C {pfet.sym} 260 800 0 0 {name=N34 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 830 0 1 {name=l133 lab=dq}
C {lab_pin.sym} 280 770 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 240 800 0 0 {name=l135 lab=dstate}
C {lab_pin.sym} 280 800 0 1 {name=l136 lab=vdd}
T {state inverter, equal fins for equal edges} 300 740 0 0 0.2 0.2 {}
C {nfet.sym} 520 800 0 0 {name=N35 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 540 770 0 1 {name=l137 lab=dstate}
C {lab_pin.sym} 540 830 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l139 lab=dq}
C {lab_pin.sym} 540 800 0 1 {name=l140 lab=vss}
T {weak keeper, loses to the set stack} 560 740 0 0 0.2 0.2 {}
C {pfet.sym} 780 800 0 0 {name=N36 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 800 830 0 1 {name=l141 lab=dstate}
C {lab_pin.sym} 800 770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 760 800 0 0 {name=l143 lab=dq}
C {lab_pin.sym} 800 800 0 1 {name=l144 lab=vdd}
T {weak keeper, loses to the set stack} 820 740 0 0 0.2 0.2 {}
C {nfet.sym} 1040 800 0 0 {name=N37 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 770 0 1 {name=l145 lab=dqb}
C {lab_pin.sym} 1060 830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l147 lab=dq}
C {lab_pin.sym} 1060 800 0 1 {name=l148 lab=vss}
T {first true-path stage} 1080 740 0 0 0.2 0.2 {}
C {pfet.sym} 1300 800 0 0 {name=N38 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 830 0 1 {name=l149 lab=dqb}
C {lab_pin.sym} 1320 770 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l151 lab=dq}
C {lab_pin.sym} 1320 800 0 1 {name=l152 lab=vdd}
T {first true-path stage} 1340 740 0 0 0.2 0.2 {}
C {nfet.sym} 1560 800 0 0 {name=N39 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1580 770 0 1 {name=l153 lab=dn}
C {lab_pin.sym} 1580 830 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1540 800 0 0 {name=l155 lab=dqb}
C {lab_pin.sym} 1580 800 0 1 {name=l156 lab=vss}
T {drives the pump switch gates} 1600 740 0 0 0.2 0.2 {}
C {pfet.sym} 1820 800 0 0 {name=N40 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1840 830 0 1 {name=l157 lab=dn}
C {lab_pin.sym} 1840 770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1800 800 0 0 {name=l159 lab=dqb}
C {lab_pin.sym} 1840 800 0 1 {name=l160 lab=vdd}
T {drives the pump switch gates} 1860 740 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N41 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=dpass}
C {lab_pin.sym} 20 1030 0 1 {name=l162 lab=dq}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
T {always-on pass gate matches one inverter delay} 40 940 0 0 0.2 0.2 {}
C {pfet.sym} 260 1000 0 0 {name=N42 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 280 1030 0 1 {name=l165 lab=dpass}
C {lab_pin.sym} 280 970 0 1 {name=l166 lab=dq}
C {lab_pin.sym} 240 1000 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 280 1000 0 1 {name=l168 lab=vdd}
T {always-on pass gate, pmos half} 300 940 0 0 0.2 0.2 {}
C {nfet.sym} 520 1000 0 0 {name=N43 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 540 970 0 1 {name=l169 lab=dnb}
C {lab_pin.sym} 540 1030 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l171 lab=dpass}
C {lab_pin.sym} 540 1000 0 1 {name=l172 lab=vss}
T {drives the pump switch gates} 560 940 0 0 0.2 0.2 {}
C {pfet.sym} 780 1000 0 0 {name=N44 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 800 1030 0 1 {name=l173 lab=dnb}
C {lab_pin.sym} 800 970 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 760 1000 0 0 {name=l175 lab=dpass}
C {lab_pin.sym} 800 1000 0 1 {name=l176 lab=vdd}
T {drives the pump switch gates} 820 940 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1000 0 0 {name=N45 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1060 1030 0 1 {name=l177 lab=both}
C {lab_pin.sym} 1060 970 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l179 lab=uq}
C {lab_pin.sym} 1060 1000 0 1 {name=l180 lab=vdd}
T {and of both states, nand pull-up} 1080 940 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1000 0 0 {name=N46 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1320 1030 0 1 {name=l181 lab=both}
C {lab_pin.sym} 1320 970 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l183 lab=dq}
C {lab_pin.sym} 1320 1000 0 1 {name=l184 lab=vdd}
T {nand pull-up} 1340 940 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1000 0 0 {name=N47 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1580 970 0 1 {name=l185 lab=both}
C {lab_pin.sym} 1580 1030 0 1 {name=l186 lab=bothmid}
C {lab_pin.sym} 1540 1000 0 0 {name=l187 lab=uq}
C {lab_pin.sym} 1580 1000 0 1 {name=l188 lab=vss}
T {series pull-down, double fins} 1600 940 0 0 0.2 0.2 {}
C {nfet.sym} 1820 1000 0 0 {name=N48 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1840 970 0 1 {name=l189 lab=bothmid}
C {lab_pin.sym} 1840 1030 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1800 1000 0 0 {name=l191 lab=dq}
C {lab_pin.sym} 1840 1000 0 1 {name=l192 lab=vss}
T {series pull-down, double fins} 1860 940 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=N49 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=delay1}
C {lab_pin.sym} 20 1230 0 1 {name=l194 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l195 lab=both}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vss}
T {long channel stretches the reset so the pump turns fully on} 40 1140 0 0 0.2 0.2 {}
C {pfet.sym} 260 1200 0 0 {name=N50 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 280 1230 0 1 {name=l197 lab=delay1}
C {lab_pin.sym} 280 1170 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 240 1200 0 0 {name=l199 lab=both}
C {lab_pin.sym} 280 1200 0 1 {name=l200 lab=vdd}
T {long channel stretches the reset so the pump turns fully on} 300 1140 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=N51 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 540 1170 0 1 {name=l201 lab=delay2}
C {lab_pin.sym} 540 1230 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l203 lab=delay1}
C {lab_pin.sym} 540 1200 0 1 {name=l204 lab=vss}
T {second delay stage} 560 1140 0 0 0.2 0.2 {}
C {pfet.sym} 780 1200 0 0 {name=N52 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 800 1230 0 1 {name=l205 lab=delay2}
C {lab_pin.sym} 800 1170 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 760 1200 0 0 {name=l207 lab=delay1}
C {lab_pin.sym} 800 1200 0 1 {name=l208 lab=vdd}
T {second delay stage} 820 1140 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1200 0 0 {name=N53 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 1170 0 1 {name=l209 lab=rstb}
C {lab_pin.sym} 1060 1230 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l211 lab=rst}
C {lab_pin.sym} 1060 1200 0 1 {name=l212 lab=vss}
T {minimum, rst is static} 1080 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1200 0 0 {name=N54 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1320 1230 0 1 {name=l213 lab=rstb}
C {lab_pin.sym} 1320 1170 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=l215 lab=rst}
C {lab_pin.sym} 1320 1200 0 1 {name=l216 lab=vdd}
T {minimum, rst is static} 1340 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1560 1200 0 0 {name=N55 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1580 1230 0 1 {name=l217 lab=reset}
C {lab_pin.sym} 1580 1170 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1540 1200 0 0 {name=l219 lab=delay2}
C {lab_pin.sym} 1580 1200 0 1 {name=l220 lab=vdd}
T {reset nand drives both arm nodes} 1600 1140 0 0 0.2 0.2 {}
C {pfet.sym} 1820 1200 0 0 {name=N56 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1840 1230 0 1 {name=l221 lab=reset}
C {lab_pin.sym} 1840 1170 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1800 1200 0 0 {name=l223 lab=rstb}
C {lab_pin.sym} 1840 1200 0 1 {name=l224 lab=vdd}
T {reset nand drives both arm nodes} 1860 1140 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=N57 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=reset}
C {lab_pin.sym} 20 1430 0 1 {name=l226 lab=resetmid}
C {lab_pin.sym} -20 1400 0 0 {name=l227 lab=delay2}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vss}
T {series pull-down} 40 1340 0 0 0.2 0.2 {}
C {nfet.sym} 260 1400 0 0 {name=N58 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 280 1370 0 1 {name=l229 lab=resetmid}
C {lab_pin.sym} 280 1430 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 240 1400 0 0 {name=l231 lab=rstb}
C {lab_pin.sym} 280 1400 0 1 {name=l232 lab=vss}
T {series pull-down} 300 1340 0 0 0.2 0.2 {}
