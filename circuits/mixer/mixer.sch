v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=lo_n}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=rf_p}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=rf_n}
C {opin.sym} -300 -220 0 0 {name=p7 lab=out_p}
C {opin.sym} -300 -180 0 0 {name=p8 lab=out_n}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=lo_p}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=rf_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16 fins: about 0.5k on, 5% of the tia input resistor} 40 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 150 0 0 {name=N2 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=lo_n}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=rf_p}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=out_p}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {16 fins: passes the high level that N1 cannot} 40 130 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=lo_p}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=rf_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {matches N1} 440 -20 0 0 0.2 0.2 {}
C {pfet.sym} 400 150 0 0 {name=N4 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 380 150 0 0 {name=l13 lab=lo_n}
C {lab_pin.sym} 420 120 0 1 {name=l14 lab=rf_n}
C {lab_pin.sym} 420 180 0 1 {name=l15 lab=out_n}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=vdd}
T {matches N2} 440 130 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N5 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=lo_n}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=rf_p}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=out_n}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {matches N1} 840 -20 0 0 0.2 0.2 {}
C {pfet.sym} 800 150 0 0 {name=N6 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 780 150 0 0 {name=l21 lab=lo_p}
C {lab_pin.sym} 820 120 0 1 {name=l22 lab=rf_p}
C {lab_pin.sym} 820 180 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 820 150 0 1 {name=l24 lab=vdd}
T {matches N2} 840 130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N7 model=nmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=lo_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=rf_n}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {matches N1} 1240 -20 0 0 0.2 0.2 {}
C {pfet.sym} 1200 150 0 0 {name=N8 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 1180 150 0 0 {name=l29 lab=lo_p}
C {lab_pin.sym} 1220 120 0 1 {name=l30 lab=rf_n}
C {lab_pin.sym} 1220 180 0 1 {name=l31 lab=out_p}
C {lab_pin.sym} 1220 150 0 1 {name=l32 lab=vdd}
T {matches N2} 1240 130 0 0 0.2 0.2 {}
