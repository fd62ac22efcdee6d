v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -200 0 0 0 {name=p2 lab=gear}
C {iopin.sym} -200 100 0 0 {name=p3 lab=vss}
C {capa.sym} 0 0 0 0 {name=C2 value=\{5p*cap_scale\} m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {sets the pole near 22 mhz} -20 50 0 0 0.2 0.2 {}
C {res.sym} 200 -100 0 0 {name=R1 value=\{750*res_scale\} m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} 200 -70 0 1 {name=l4 lab=zero_top}
T {upper half of r, always in} 220 -110 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C1 value=\{100p*cap_scale\} m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=zero_top}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=zero_bottom}
T {zero near 1.1 mhz with 1.5 kohm} 220 -10 0 0 0.2 0.2 {}
C {res.sym} 200 100 0 0 {name=R2 value=\{750*res_scale\} m=1}
C {lab_pin.sym} 200 70 0 1 {name=l7 lab=zero_bottom}
C {lab_pin.sym} 200 130 0 1 {name=l8 lab=vss}
T {lower half, shorted by gear} 220 90 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=N1 model=nmos_lvt l=21n nfin=288}
C {lab_pin.sym} 380 100 0 0 {name=l9 lab=gear}
C {lab_pin.sym} 420 70 0 1 {name=l10 lab=zero_bottom}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=vss}
T {288 fins: under 25 ohm, 3% of 750, at ss} 440 90 0 0 0.2 0.2 {}
T {r2 sits below c1 so the gear switch has its source on vss and a full 0.7 v of gate drive at any vctrl} -20 180 0 0 0.2 0.2 {}
