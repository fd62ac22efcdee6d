v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=in}
C {opin.sym} 1000 0 0 0 {name=p4 lab=out}
C {pfet.sym} 0 -40 0 0 {name=N1 model=pmos_lvt l=21n nfin=3}
C {nfet.sym} 0 40 0 0 {name=N2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -10 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} 20 10 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {5 fins: light load on the delay stage} -40 90 0 0 0.2 0.2 {}
C {pfet.sym} 250 -40 0 0 {name=N3 model=pmos_lvt l=21n nfin=10}
C {nfet.sym} 250 40 0 0 {name=N4 model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 230 -40 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 230 40 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 270 -70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 270 -40 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 270 -10 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 270 10 0 1 {name=l14 lab=stage2}
C {lab_pin.sym} 270 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 40 0 1 {name=l16 lab=vss}
T {17 fins: taper of about 3.4} 210 90 0 0 0.2 0.2 {}
C {pfet.sym} 500 -40 0 0 {name=N5 model=pmos_lvt l=21n nfin=32}
C {nfet.sym} 500 40 0 0 {name=N6 model=nmos_lvt l=21n nfin=26}
C {lab_pin.sym} 480 -40 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 480 40 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 520 -70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 -40 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 520 -10 0 1 {name=l21 lab=stage3}
C {lab_pin.sym} 520 10 0 1 {name=l22 lab=stage3}
C {lab_pin.sym} 520 70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 40 0 1 {name=l24 lab=vss}
T {58 fins: taper of about 3.4} 460 90 0 0 0.2 0.2 {}
C {pfet.sym} 750 -40 0 0 {name=N7 model=pmos_lvt l=21n nfin=96}
C {nfet.sym} 750 40 0 0 {name=N8 model=nmos_lvt l=21n nfin=72}
C {lab_pin.sym} 730 -40 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 730 40 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 770 -70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 770 -40 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 770 -10 0 1 {name=l29 lab=out}
C {lab_pin.sym} 770 10 0 1 {name=l30 lab=out}
C {lab_pin.sym} 770 70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 770 40 0 1 {name=l32 lab=vss}
T {168 fins: 9 ps edges into 50 ff, p sized for equal delays} 710 90 0 0 0.2 0.2 {}
