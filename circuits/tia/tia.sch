v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=in_p}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=in_n}
C {opin.sym} -500 -320 0 0 {name=p5 lab=out_p}
C {opin.sym} -500 -280 0 0 {name=p6 lab=out_n}
C {ipin.sym} -600 -240 0 0 {name=p7 lab=ibias}
C {nfet.sym} 0 100 0 0 {name=N1 model=nmos_lvt l=42n nfin=1200}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=vg_p}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=out_n}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {1200 fins: 0.5 ua a fin keeps vgs near 0.25 v, 0.1 v left for the tail} 40 80 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=N2 model=nmos_lvt l=42n nfin=1200}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=vg_n}
C {lab_pin.sym} 420 70 0 1 {name=l6 lab=out_p}
C {lab_pin.sym} 420 130 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=vss}
T {matches N1} 440 80 0 0 0.2 0.2 {}
C {nfet.sym} 200 250 0 0 {name=N3 model=nmos_lvt l=42n nfin=480}
C {lab_pin.sym} 180 250 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 220 220 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 220 280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l12 lab=vss}
T {480 fins: 120x the reference, 1.2 ma sets the pair gm for the 200 mhz pole} 240 230 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=N4 model=pmos_lvt l=42n nfin=270}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=cmfb}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=out_n}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vdd}
T {270 fins: vsg near vdd/2 at 600 ua puts the outputs mid-rail} 40 -120 0 0 0.2 0.2 {}
C {pfet.sym} 400 -100 0 0 {name=N5 model=pmos_lvt l=42n nfin=270}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=cmfb}
C {lab_pin.sym} 420 -130 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=out_p}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
T {matches N4} 440 -120 0 0 0.2 0.2 {}
C {res.sym} 800 -200 0 0 {name=R5 value=\{200k*res_scale\} m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 800 -170 0 0 {name=l22 lab=cmfb}
T {common-mode sense, far above the output resistance} 820 -210 0 0 0.2 0.2 {}
C {res.sym} 1000 -200 0 0 {name=R6 value=\{200k*res_scale\} m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 1000 -170 0 0 {name=l24 lab=cmfb}
T {matches R5} 1020 -210 0 0 0.2 0.2 {}
C {capa.sym} 800 -50 0 0 {name=C3 value=\{200f*cap_scale\} m=1}
C {lab_pin.sym} 800 -80 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 800 -20 0 0 {name=l26 lab=cmfb}
T {bypass for a fast common-mode path} 820 -60 0 0 0.2 0.2 {}
C {capa.sym} 1000 -50 0 0 {name=C4 value=\{200f*cap_scale\} m=1}
C {lab_pin.sym} 1000 -80 0 0 {name=l27 lab=out_n}
C {lab_pin.sym} 1000 -20 0 0 {name=l28 lab=cmfb}
T {matches C3} 1020 -60 0 0 0.2 0.2 {}
C {capa.sym} 800 100 0 0 {name=C5 value=\{6.5p*cap_scale\} m=1}
C {lab_pin.sym} 800 70 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 800 130 0 0 {name=l30 lab=out_n}
T {sets the 200 mhz pole with the pair gm and buries the C1 feedthrough} 820 90 0 0 0.2 0.2 {}
C {res.sym} -400 300 0 0 {name=R1 value=\{10k*res_scale\} m=1}
C {lab_pin.sym} -400 270 0 0 {name=l31 lab=in_p}
C {lab_pin.sym} -400 330 0 0 {name=l32 lab=vg_p}
T {input resistor, 20x the switch resistance of the mixer} -380 290 0 0 0.2 0.2 {}
C {res.sym} -400 500 0 0 {name=R2 value=\{10k*res_scale\} m=1}
C {lab_pin.sym} -400 470 0 0 {name=l33 lab=in_n}
C {lab_pin.sym} -400 530 0 0 {name=l34 lab=vg_n}
T {matches R1} -380 490 0 0 0.2 0.2 {}
C {capa.sym} -200 300 0 0 {name=C1 value=\{1.6p*cap_scale\} m=1}
C {lab_pin.sym} -200 270 0 0 {name=l35 lab=vg_p}
C {lab_pin.sym} -200 330 0 0 {name=l36 lab=out_n}
T {integrating capacitor, unity gain at 10 mhz with R1} -180 290 0 0 0.2 0.2 {}
C {capa.sym} -200 500 0 0 {name=C2 value=\{1.6p*cap_scale\} m=1}
C {lab_pin.sym} -200 470 0 0 {name=l37 lab=vg_n}
C {lab_pin.sym} -200 530 0 0 {name=l38 lab=out_p}
T {matches C1} -180 490 0 0 0.2 0.2 {}
C {res.sym} 0 300 0 0 {name=R3 value=\{200k*res_scale\} m=1}
C {lab_pin.sym} 0 270 0 0 {name=l39 lab=vg_p}
C {lab_pin.sym} 0 330 0 0 {name=l40 lab=out_n}
T {dc feedback, 500 khz corner with C1} 20 290 0 0 0.2 0.2 {}
C {res.sym} 0 500 0 0 {name=R4 value=\{200k*res_scale\} m=1}
C {lab_pin.sym} 0 470 0 0 {name=l41 lab=vg_n}
C {lab_pin.sym} 0 530 0 0 {name=l42 lab=out_p}
T {matches R3} 20 490 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=N6 model=pmos_lvt l=42n nfin=10}
C {lab_pin.sym} -20 -300 0 0 {name=l43 lab=out_p}
C {lab_pin.sym} 20 -330 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 20 -300 0 1 {name=l46 lab=vdd}
T {6 fins: cross-coupled, cancels about half the output conductance} 40 -320 0 0 0.2 0.2 {}
C {pfet.sym} 400 -300 0 0 {name=N7 model=pmos_lvt l=42n nfin=10}
C {lab_pin.sym} 380 -300 0 0 {name=l47 lab=out_n}
C {lab_pin.sym} 420 -330 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l49 lab=out_p}
C {lab_pin.sym} 420 -300 0 1 {name=l50 lab=vdd}
T {matches N6} 440 -320 0 0 0.2 0.2 {}
