v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=lo_n}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=rf_p}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=rf_n}
C {opin.sym} -500 -160 0 0 {name=p7 lab=out_p}
C {opin.sym} -500 -120 0 0 {name=p8 lab=out_n}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=21n nfin=48}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=rf_p}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rfa_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {rf pre-driver, a light load on the ring's tap} 40 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=rf_p}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=rfa_p}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {with N1} 440 -20 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=21n nfin=48}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=rf_n}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=rfa_n}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {matches N1} 840 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=rf_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=rfa_n}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {matches N2} 1240 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=N5 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=rfa_p}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=rfb_p}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {rf driver: about 25 ohm, small against the integrator's input resistor} 1640 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=rfa_p}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=rfb_p}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {with N5} 2040 -20 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=N7 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=rfa_n}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=rfb_n}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
T {matches N5} 2440 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=N8 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=rfa_n}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 lab=rfb_n}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vss}
T {matches N6} 2840 -20 0 0 0.2 0.2 {}
C {pfet.sym} 3200 0 0 0 {name=N9 model=pmos_lvt l=21n nfin=48}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=lo_p}
C {lab_pin.sym} 3220 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=l35 lab=loa_p}
C {lab_pin.sym} 3220 0 0 1 {name=l36 lab=vdd}
T {lo pre-driver, matches the rf side} 3240 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=N10 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=lo_p}
C {lab_pin.sym} 3620 -30 0 1 {name=l38 lab=loa_p}
C {lab_pin.sym} 3620 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l40 lab=vss}
T {with N9} 3640 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 150 0 0 {name=N11 model=pmos_lvt l=21n nfin=48}
C {lab_pin.sym} -20 150 0 0 {name=l41 lab=lo_n}
C {lab_pin.sym} 20 120 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l43 lab=loa_n}
C {lab_pin.sym} 20 150 0 1 {name=l44 lab=vdd}
T {matches N9} 40 130 0 0 0.2 0.2 {}
C {nfet.sym} 400 150 0 0 {name=N12 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 380 150 0 0 {name=l45 lab=lo_n}
C {lab_pin.sym} 420 120 0 1 {name=l46 lab=loa_n}
C {lab_pin.sym} 420 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l48 lab=vss}
T {matches N10} 440 130 0 0 0.2 0.2 {}
C {pfet.sym} 800 150 0 0 {name=N13 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 780 150 0 0 {name=l49 lab=loa_p}
C {lab_pin.sym} 820 120 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 820 180 0 1 {name=l51 lab=lob_p}
C {lab_pin.sym} 820 150 0 1 {name=l52 lab=vdd}
T {lo driver, matches the rf driver} 840 130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 150 0 0 {name=N14 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} 1180 150 0 0 {name=l53 lab=loa_p}
C {lab_pin.sym} 1220 120 0 1 {name=l54 lab=lob_p}
C {lab_pin.sym} 1220 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l56 lab=vss}
T {with N13} 1240 130 0 0 0.2 0.2 {}
C {pfet.sym} 1600 150 0 0 {name=N15 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 1580 150 0 0 {name=l57 lab=loa_n}
C {lab_pin.sym} 1620 120 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1620 180 0 1 {name=l59 lab=lob_n}
C {lab_pin.sym} 1620 150 0 1 {name=l60 lab=vdd}
T {matches N13} 1640 130 0 0 0.2 0.2 {}
C {nfet.sym} 2000 150 0 0 {name=N16 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} 1980 150 0 0 {name=l61 lab=loa_n}
C {lab_pin.sym} 2020 120 0 1 {name=l62 lab=lob_n}
C {lab_pin.sym} 2020 180 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l64 lab=vss}
T {matches N14} 2040 130 0 0 0.2 0.2 {}
C {nfet.sym} 2400 150 0 0 {name=N17 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} 2380 150 0 0 {name=l65 lab=lob_p}
C {lab_pin.sym} 2420 120 0 1 {name=l66 lab=rfb_p}
C {lab_pin.sym} 2420 180 0 1 {name=l67 lab=out_p}
C {lab_pin.sym} 2420 150 0 1 {name=l68 lab=vss}
T {switch: about 25 ohm with N18} 2440 130 0 0 0.2 0.2 {}
C {pfet.sym} 2800 150 0 0 {name=N18 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 2780 150 0 0 {name=l69 lab=lob_n}
C {lab_pin.sym} 2820 120 0 1 {name=l70 lab=rfb_p}
C {lab_pin.sym} 2820 180 0 1 {name=l71 lab=out_p}
C {lab_pin.sym} 2820 150 0 1 {name=l72 lab=vdd}
T {passes the high level that N17 cannot} 2840 130 0 0 0.2 0.2 {}
C {nfet.sym} 3200 150 0 0 {name=N19 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} 3180 150 0 0 {name=l73 lab=lob_p}
C {lab_pin.sym} 3220 120 0 1 {name=l74 lab=rfb_n}
C {lab_pin.sym} 3220 180 0 1 {name=l75 lab=out_n}
C {lab_pin.sym} 3220 150 0 1 {name=l76 lab=vss}
T {matches N17} 3240 130 0 0 0.2 0.2 {}
C {pfet.sym} 3600 150 0 0 {name=N20 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 3580 150 0 0 {name=l77 lab=lob_n}
C {lab_pin.sym} 3620 120 0 1 {name=l78 lab=rfb_n}
C {lab_pin.sym} 3620 180 0 1 {name=l79 lab=out_n}
C {lab_pin.sym} 3620 150 0 1 {name=l80 lab=vdd}
T {matches N18} 3640 130 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N21 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} -20 300 0 0 {name=l81 lab=lob_n}
C {lab_pin.sym} 20 270 0 1 {name=l82 lab=rfb_p}
C {lab_pin.sym} 20 330 0 1 {name=l83 lab=out_n}
C {lab_pin.sym} 20 300 0 1 {name=l84 lab=vss}
T {matches N17} 40 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N22 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 380 300 0 0 {name=l85 lab=lob_p}
C {lab_pin.sym} 420 270 0 1 {name=l86 lab=rfb_p}
C {lab_pin.sym} 420 330 0 1 {name=l87 lab=out_n}
C {lab_pin.sym} 420 300 0 1 {name=l88 lab=vdd}
T {matches N18} 440 280 0 0 0.2 0.2 {}
C {nfet.sym} 800 300 0 0 {name=N23 model=nmos_lvt l=21n nfin=320}
C {lab_pin.sym} 780 300 0 0 {name=l89 lab=lob_n}
C {lab_pin.sym} 820 270 0 1 {name=l90 lab=rfb_n}
C {lab_pin.sym} 820 330 0 1 {name=l91 lab=out_p}
C {lab_pin.sym} 820 300 0 1 {name=l92 lab=vss}
T {matches N17} 840 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N24 model=pmos_lvt l=21n nfin=480}
C {lab_pin.sym} 1180 300 0 0 {name=l93 lab=lob_p}
C {lab_pin.sym} 1220 270 0 1 {name=l94 lab=rfb_n}
C {lab_pin.sym} 1220 330 0 1 {name=l95 lab=out_p}
C {lab_pin.sym} 1220 300 0 1 {name=l96 lab=vdd}
T {matches N18} 1240 280 0 0 0.2 0.2 {}
C {nfet.sym} 1600 300 0 0 {name=N25 model=nmos_lvt l=21n nfin=640}
C {lab_pin.sym} 1580 300 0 0 {name=l97 lab=rfb_p}
C {lab_pin.sym} 1620 270 0 1 {name=l98 lab=rdp}
C {lab_pin.sym} 1620 330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l100 lab=vss}
T {dummy inverter: gate load equal to the switch gates on each lo driver, so both drivers see the same capacitance} 1640 280 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=N26 model=pmos_lvt l=21n nfin=960}
C {lab_pin.sym} 1980 300 0 0 {name=l101 lab=rfb_p}
C {lab_pin.sym} 2020 270 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2020 330 0 1 {name=l103 lab=rdp}
C {lab_pin.sym} 2020 300 0 1 {name=l104 lab=vdd}
T {with N25} 2040 280 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=N27 model=nmos_lvt l=21n nfin=640}
C {lab_pin.sym} 2380 300 0 0 {name=l105 lab=rfb_n}
C {lab_pin.sym} 2420 270 0 1 {name=l106 lab=rdn}
C {lab_pin.sym} 2420 330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l108 lab=vss}
T {matches N25} 2440 280 0 0 0.2 0.2 {}
C {pfet.sym} 2800 300 0 0 {name=N28 model=pmos_lvt l=21n nfin=960}
C {lab_pin.sym} 2780 300 0 0 {name=l109 lab=rfb_n}
C {lab_pin.sym} 2820 270 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2820 330 0 1 {name=l111 lab=rdn}
C {lab_pin.sym} 2820 300 0 1 {name=l112 lab=vdd}
T {matches N26} 2840 280 0 0 0.2 0.2 {}
