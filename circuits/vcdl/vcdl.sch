v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -250 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -200 0 0 {name=p3 lab=in}
C {ipin.sym} -800 -150 0 0 {name=p4 lab=icorr}
C {ipin.sym} -800 -100 0 0 {name=p5 lab=idl_ref}
C {opin.sym} -800 -50 0 0 {name=p6 lab=out}
C {pfet.sym} -400 -200 0 0 {name=N1 model=pmos_lvt l=42n nfin=24}
C {lab_pin.sym} -420 -200 0 0 {name=l1 lab=idl_ref}
C {lab_pin.sym} -380 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -380 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -170 0 1 {name=l4 lab=icorr}
T {6x the idl_ref device: 60 uA base current} -360 -220 0 0 0.2 0.2 {}
C {nfet.sym} -400 -80 0 0 {name=N2 model=nmos_lvt l=42n nfin=12}
C {lab_pin.sym} -420 -80 0 0 {name=l5 lab=icorr}
C {lab_pin.sym} -380 -110 0 1 {name=l6 lab=icorr}
C {lab_pin.sym} -380 -80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 -50 0 1 {name=l8 lab=diode_source}
T {same density and length as the ramp sources} -360 -100 0 0 0.2 0.2 {}
C {nfet.sym} -400 40 0 0 {name=N3 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} -420 40 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -380 10 0 1 {name=l10 lab=diode_source}
C {lab_pin.sym} -380 40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -380 70 0 1 {name=l12 lab=vss}
T {always on: copies the ramp switch drop} -360 20 0 0 0.2 0.2 {}
C {capa.sym} -280 160 0 0 {name=C1 value=\{250f*cap_scale\} m=1}
C {lab_pin.sym} -280 130 0 0 {name=l13 lab=icorr}
C {lab_pin.sym} -280 190 0 0 {name=l14 lab=vss}
T {250f holds the mirror gate against switch kickback} -260 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 0 0 {name=N4 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=buffer1}
T {2 fins: light load on the ring tap} 40 -220 0 0 0.2 0.2 {}
C {nfet.sym} 0 -80 0 0 {name=N5 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 -80 0 0 {name=l19 lab=in}
C {lab_pin.sym} 20 -110 0 1 {name=l20 lab=buffer1}
C {lab_pin.sym} 20 -80 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l22 lab=vss}
T {2 fins: light load on the ring tap} 40 -100 0 0 0.2 0.2 {}
C {pfet.sym} 160 -200 0 0 {name=N6 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 140 -200 0 0 {name=l23 lab=buffer1}
C {lab_pin.sym} 180 -230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 -200 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 -170 0 1 {name=l26 lab=buffer2}
T {4 fins drive 26 fins of ramp gates} 200 -220 0 0 0.2 0.2 {}
C {nfet.sym} 160 -80 0 0 {name=N7 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 140 -80 0 0 {name=l27 lab=buffer1}
C {lab_pin.sym} 180 -110 0 1 {name=l28 lab=buffer2}
C {lab_pin.sym} 180 -80 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 180 -50 0 1 {name=l30 lab=vss}
T {4 fins drive 26 fins of ramp gates} 200 -100 0 0 0.2 0.2 {}
T {ramp cells: odd cells ramp rising input edges, even cells falling ones} 400 -320 0 0 0.3 0.3 {}
C {pfet.sym} 400 -200 0 0 {name=N8 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 380 -200 0 0 {name=l101 lab=buffer2}
C {lab_pin.sym} 420 -230 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l104 lab=ramp1}
T {8 fins reset the ramp in a few ps} 440 -220 0 0 0.2 0.2 {}
C {nfet.sym} 400 -80 0 0 {name=N9 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 380 -80 0 0 {name=l105 lab=icorr}
C {lab_pin.sym} 420 -110 0 1 {name=l106 lab=ramp1}
C {lab_pin.sym} 420 -80 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l108 lab=mid1}
T {1.5x the base: 90 uA ramp current} 440 -100 0 0 0.2 0.2 {}
C {nfet.sym} 400 40 0 0 {name=N10 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 380 40 0 0 {name=l109 lab=buffer2}
C {lab_pin.sym} 420 10 0 1 {name=l110 lab=mid1}
C {lab_pin.sym} 420 40 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 420 70 0 1 {name=l112 lab=vss}
T {18 fins: same density as the diode switch} 440 20 0 0 0.2 0.2 {}
C {capa.sym} 520 160 0 0 {name=C2 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 520 130 0 0 {name=l113 lab=ramp1}
C {lab_pin.sym} 520 190 0 0 {name=l114 lab=vss}
T {4f: about 25 ps of ramp a cell} 540 150 0 0 0.2 0.2 {}
C {pfet.sym} 640 -200 0 0 {name=N11 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 620 -200 0 0 {name=l115 lab=ramp1}
C {lab_pin.sym} 660 -230 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 660 -200 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 660 -170 0 1 {name=l118 lab=sense1}
T {2 fins: threshold near vdd/2, small load} 680 -220 0 0 0.2 0.2 {}
C {nfet.sym} 640 -80 0 0 {name=N12 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 620 -80 0 0 {name=l119 lab=ramp1}
C {lab_pin.sym} 660 -110 0 1 {name=l120 lab=sense1}
C {lab_pin.sym} 660 -80 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 660 -50 0 1 {name=l122 lab=vss}
T {2 fins: threshold near vdd/2, small load} 680 -100 0 0 0.2 0.2 {}
C {pfet.sym} 800 -200 0 0 {name=N13 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 780 -200 0 0 {name=l123 lab=sense1}
C {lab_pin.sym} 820 -230 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l126 lab=stage1}
T {4 fins drive the next ramp gates} 840 -220 0 0 0.2 0.2 {}
C {nfet.sym} 800 -80 0 0 {name=N14 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 780 -80 0 0 {name=l127 lab=sense1}
C {lab_pin.sym} 820 -110 0 1 {name=l128 lab=stage1}
C {lab_pin.sym} 820 -80 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 820 -50 0 1 {name=l130 lab=vss}
T {4 fins drive the next ramp gates} 840 -100 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -200 0 0 {name=N15 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 980 -200 0 0 {name=l201 lab=stage1}
C {lab_pin.sym} 1020 -230 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l204 lab=ramp2}
T {8 fins reset the ramp in a few ps} 1040 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1000 -80 0 0 {name=N16 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 980 -80 0 0 {name=l205 lab=icorr}
C {lab_pin.sym} 1020 -110 0 1 {name=l206 lab=ramp2}
C {lab_pin.sym} 1020 -80 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1020 -50 0 1 {name=l208 lab=mid2}
T {1.5x the base: 90 uA ramp current} 1040 -100 0 0 0.2 0.2 {}
C {nfet.sym} 1000 40 0 0 {name=N17 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 980 40 0 0 {name=l209 lab=stage1}
C {lab_pin.sym} 1020 10 0 1 {name=l210 lab=mid2}
C {lab_pin.sym} 1020 40 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1020 70 0 1 {name=l212 lab=vss}
T {18 fins: same density as the diode switch} 1040 20 0 0 0.2 0.2 {}
C {capa.sym} 1120 160 0 0 {name=C3 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 1120 130 0 0 {name=l213 lab=ramp2}
C {lab_pin.sym} 1120 190 0 0 {name=l214 lab=vss}
T {4f: about 25 ps of ramp a cell} 1140 150 0 0 0.2 0.2 {}
C {pfet.sym} 1240 -200 0 0 {name=N18 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 -200 0 0 {name=l215 lab=ramp2}
C {lab_pin.sym} 1260 -230 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 1260 -200 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1260 -170 0 1 {name=l218 lab=sense2}
T {2 fins: threshold near vdd/2, small load} 1280 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1240 -80 0 0 {name=N19 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1220 -80 0 0 {name=l219 lab=ramp2}
C {lab_pin.sym} 1260 -110 0 1 {name=l220 lab=sense2}
C {lab_pin.sym} 1260 -80 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1260 -50 0 1 {name=l222 lab=vss}
T {2 fins: threshold near vdd/2, small load} 1280 -100 0 0 0.2 0.2 {}
C {pfet.sym} 1400 -200 0 0 {name=N20 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1380 -200 0 0 {name=l223 lab=sense2}
C {lab_pin.sym} 1420 -230 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l226 lab=stage2}
T {4 fins drive the next ramp gates} 1440 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1400 -80 0 0 {name=N21 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1380 -80 0 0 {name=l227 lab=sense2}
C {lab_pin.sym} 1420 -110 0 1 {name=l228 lab=stage2}
C {lab_pin.sym} 1420 -80 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1420 -50 0 1 {name=l230 lab=vss}
T {4 fins drive the next ramp gates} 1440 -100 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -200 0 0 {name=N22 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1580 -200 0 0 {name=l301 lab=stage2}
C {lab_pin.sym} 1620 -230 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 1620 -200 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l304 lab=ramp3}
T {8 fins reset the ramp in a few ps} 1640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1600 -80 0 0 {name=N23 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 1580 -80 0 0 {name=l305 lab=icorr}
C {lab_pin.sym} 1620 -110 0 1 {name=l306 lab=ramp3}
C {lab_pin.sym} 1620 -80 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l308 lab=mid3}
T {1.5x the base: 90 uA ramp current} 1640 -100 0 0 0.2 0.2 {}
C {nfet.sym} 1600 40 0 0 {name=N24 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 1580 40 0 0 {name=l309 lab=stage2}
C {lab_pin.sym} 1620 10 0 1 {name=l310 lab=mid3}
C {lab_pin.sym} 1620 40 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1620 70 0 1 {name=l312 lab=vss}
T {18 fins: same density as the diode switch} 1640 20 0 0 0.2 0.2 {}
C {capa.sym} 1720 160 0 0 {name=C4 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 1720 130 0 0 {name=l313 lab=ramp3}
C {lab_pin.sym} 1720 190 0 0 {name=l314 lab=vss}
T {4f: about 25 ps of ramp a cell} 1740 150 0 0 0.2 0.2 {}
C {pfet.sym} 1840 -200 0 0 {name=N25 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1820 -200 0 0 {name=l315 lab=ramp3}
C {lab_pin.sym} 1860 -230 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 1860 -200 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1860 -170 0 1 {name=l318 lab=sense3}
T {2 fins: threshold near vdd/2, small load} 1880 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1840 -80 0 0 {name=N26 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1820 -80 0 0 {name=l319 lab=ramp3}
C {lab_pin.sym} 1860 -110 0 1 {name=l320 lab=sense3}
C {lab_pin.sym} 1860 -80 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1860 -50 0 1 {name=l322 lab=vss}
T {2 fins: threshold near vdd/2, small load} 1880 -100 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -200 0 0 {name=N27 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1980 -200 0 0 {name=l323 lab=sense3}
C {lab_pin.sym} 2020 -230 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 2020 -200 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 2020 -170 0 1 {name=l326 lab=stage3}
T {4 fins drive the next ramp gates} 2040 -220 0 0 0.2 0.2 {}
C {nfet.sym} 2000 -80 0 0 {name=N28 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1980 -80 0 0 {name=l327 lab=sense3}
C {lab_pin.sym} 2020 -110 0 1 {name=l328 lab=stage3}
C {lab_pin.sym} 2020 -80 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 2020 -50 0 1 {name=l330 lab=vss}
T {4 fins drive the next ramp gates} 2040 -100 0 0 0.2 0.2 {}
C {pfet.sym} 2200 -200 0 0 {name=N29 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2180 -200 0 0 {name=l401 lab=stage3}
C {lab_pin.sym} 2220 -230 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 2220 -200 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 2220 -170 0 1 {name=l404 lab=ramp4}
T {8 fins reset the ramp in a few ps} 2240 -220 0 0 0.2 0.2 {}
C {nfet.sym} 2200 -80 0 0 {name=N30 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 2180 -80 0 0 {name=l405 lab=icorr}
C {lab_pin.sym} 2220 -110 0 1 {name=l406 lab=ramp4}
C {lab_pin.sym} 2220 -80 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 2220 -50 0 1 {name=l408 lab=mid4}
T {1.5x the base: 90 uA ramp current} 2240 -100 0 0 0.2 0.2 {}
C {nfet.sym} 2200 40 0 0 {name=N31 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 2180 40 0 0 {name=l409 lab=stage3}
C {lab_pin.sym} 2220 10 0 1 {name=l410 lab=mid4}
C {lab_pin.sym} 2220 40 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 2220 70 0 1 {name=l412 lab=vss}
T {18 fins: same density as the diode switch} 2240 20 0 0 0.2 0.2 {}
C {capa.sym} 2320 160 0 0 {name=C5 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 2320 130 0 0 {name=l413 lab=ramp4}
C {lab_pin.sym} 2320 190 0 0 {name=l414 lab=vss}
T {4f: about 25 ps of ramp a cell} 2340 150 0 0 0.2 0.2 {}
C {pfet.sym} 2440 -200 0 0 {name=N32 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2420 -200 0 0 {name=l415 lab=ramp4}
C {lab_pin.sym} 2460 -230 0 1 {name=l416 lab=vdd}
C {lab_pin.sym} 2460 -200 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 2460 -170 0 1 {name=l418 lab=sense4}
T {2 fins: threshold near vdd/2, small load} 2480 -220 0 0 0.2 0.2 {}
C {nfet.sym} 2440 -80 0 0 {name=N33 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2420 -80 0 0 {name=l419 lab=ramp4}
C {lab_pin.sym} 2460 -110 0 1 {name=l420 lab=sense4}
C {lab_pin.sym} 2460 -80 0 1 {name=l421 lab=vss}
C {lab_pin.sym} 2460 -50 0 1 {name=l422 lab=vss}
T {2 fins: threshold near vdd/2, small load} 2480 -100 0 0 0.2 0.2 {}
C {pfet.sym} 2600 -200 0 0 {name=N34 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2580 -200 0 0 {name=l423 lab=sense4}
C {lab_pin.sym} 2620 -230 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 2620 -200 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 2620 -170 0 1 {name=l426 lab=stage4}
T {4 fins drive the next ramp gates} 2640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 2600 -80 0 0 {name=N35 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 2580 -80 0 0 {name=l427 lab=sense4}
C {lab_pin.sym} 2620 -110 0 1 {name=l428 lab=stage4}
C {lab_pin.sym} 2620 -80 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 2620 -50 0 1 {name=l430 lab=vss}
T {4 fins drive the next ramp gates} 2640 -100 0 0 0.2 0.2 {}
C {pfet.sym} 2800 -200 0 0 {name=N36 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 2780 -200 0 0 {name=l501 lab=stage4}
C {lab_pin.sym} 2820 -230 0 1 {name=l502 lab=vdd}
C {lab_pin.sym} 2820 -200 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 2820 -170 0 1 {name=l504 lab=ramp5}
T {8 fins reset the ramp in a few ps} 2840 -220 0 0 0.2 0.2 {}
C {nfet.sym} 2800 -80 0 0 {name=N37 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 2780 -80 0 0 {name=l505 lab=icorr}
C {lab_pin.sym} 2820 -110 0 1 {name=l506 lab=ramp5}
C {lab_pin.sym} 2820 -80 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 2820 -50 0 1 {name=l508 lab=mid5}
T {1.5x the base: 90 uA ramp current} 2840 -100 0 0 0.2 0.2 {}
C {nfet.sym} 2800 40 0 0 {name=N38 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 2780 40 0 0 {name=l509 lab=stage4}
C {lab_pin.sym} 2820 10 0 1 {name=l510 lab=mid5}
C {lab_pin.sym} 2820 40 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 2820 70 0 1 {name=l512 lab=vss}
T {18 fins: same density as the diode switch} 2840 20 0 0 0.2 0.2 {}
C {capa.sym} 2920 160 0 0 {name=C6 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 2920 130 0 0 {name=l513 lab=ramp5}
C {lab_pin.sym} 2920 190 0 0 {name=l514 lab=vss}
T {4f: about 25 ps of ramp a cell} 2940 150 0 0 0.2 0.2 {}
C {pfet.sym} 3040 -200 0 0 {name=N39 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3020 -200 0 0 {name=l515 lab=ramp5}
C {lab_pin.sym} 3060 -230 0 1 {name=l516 lab=vdd}
C {lab_pin.sym} 3060 -200 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 3060 -170 0 1 {name=l518 lab=sense5}
T {2 fins: threshold near vdd/2, small load} 3080 -220 0 0 0.2 0.2 {}
C {nfet.sym} 3040 -80 0 0 {name=N40 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3020 -80 0 0 {name=l519 lab=ramp5}
C {lab_pin.sym} 3060 -110 0 1 {name=l520 lab=sense5}
C {lab_pin.sym} 3060 -80 0 1 {name=l521 lab=vss}
C {lab_pin.sym} 3060 -50 0 1 {name=l522 lab=vss}
T {2 fins: threshold near vdd/2, small load} 3080 -100 0 0 0.2 0.2 {}
C {pfet.sym} 3200 -200 0 0 {name=N41 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3180 -200 0 0 {name=l523 lab=sense5}
C {lab_pin.sym} 3220 -230 0 1 {name=l524 lab=vdd}
C {lab_pin.sym} 3220 -200 0 1 {name=l525 lab=vdd}
C {lab_pin.sym} 3220 -170 0 1 {name=l526 lab=stage5}
T {4 fins drive the next ramp gates} 3240 -220 0 0 0.2 0.2 {}
C {nfet.sym} 3200 -80 0 0 {name=N42 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3180 -80 0 0 {name=l527 lab=sense5}
C {lab_pin.sym} 3220 -110 0 1 {name=l528 lab=stage5}
C {lab_pin.sym} 3220 -80 0 1 {name=l529 lab=vss}
C {lab_pin.sym} 3220 -50 0 1 {name=l530 lab=vss}
T {4 fins drive the next ramp gates} 3240 -100 0 0 0.2 0.2 {}
C {pfet.sym} 3400 -200 0 0 {name=N43 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 3380 -200 0 0 {name=l601 lab=stage5}
C {lab_pin.sym} 3420 -230 0 1 {name=l602 lab=vdd}
C {lab_pin.sym} 3420 -200 0 1 {name=l603 lab=vdd}
C {lab_pin.sym} 3420 -170 0 1 {name=l604 lab=ramp6}
T {8 fins reset the ramp in a few ps} 3440 -220 0 0 0.2 0.2 {}
C {nfet.sym} 3400 -80 0 0 {name=N44 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 3380 -80 0 0 {name=l605 lab=icorr}
C {lab_pin.sym} 3420 -110 0 1 {name=l606 lab=ramp6}
C {lab_pin.sym} 3420 -80 0 1 {name=l607 lab=vss}
C {lab_pin.sym} 3420 -50 0 1 {name=l608 lab=mid6}
T {1.5x the base: 90 uA ramp current} 3440 -100 0 0 0.2 0.2 {}
C {nfet.sym} 3400 40 0 0 {name=N45 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 3380 40 0 0 {name=l609 lab=stage5}
C {lab_pin.sym} 3420 10 0 1 {name=l610 lab=mid6}
C {lab_pin.sym} 3420 40 0 1 {name=l611 lab=vss}
C {lab_pin.sym} 3420 70 0 1 {name=l612 lab=vss}
T {18 fins: same density as the diode switch} 3440 20 0 0 0.2 0.2 {}
C {capa.sym} 3520 160 0 0 {name=C7 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 3520 130 0 0 {name=l613 lab=ramp6}
C {lab_pin.sym} 3520 190 0 0 {name=l614 lab=vss}
T {4f: about 25 ps of ramp a cell} 3540 150 0 0 0.2 0.2 {}
C {pfet.sym} 3640 -200 0 0 {name=N46 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3620 -200 0 0 {name=l615 lab=ramp6}
C {lab_pin.sym} 3660 -230 0 1 {name=l616 lab=vdd}
C {lab_pin.sym} 3660 -200 0 1 {name=l617 lab=vdd}
C {lab_pin.sym} 3660 -170 0 1 {name=l618 lab=sense6}
T {2 fins: threshold near vdd/2, small load} 3680 -220 0 0 0.2 0.2 {}
C {nfet.sym} 3640 -80 0 0 {name=N47 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3620 -80 0 0 {name=l619 lab=ramp6}
C {lab_pin.sym} 3660 -110 0 1 {name=l620 lab=sense6}
C {lab_pin.sym} 3660 -80 0 1 {name=l621 lab=vss}
C {lab_pin.sym} 3660 -50 0 1 {name=l622 lab=vss}
T {2 fins: threshold near vdd/2, small load} 3680 -100 0 0 0.2 0.2 {}
C {pfet.sym} 3800 -200 0 0 {name=N48 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3780 -200 0 0 {name=l623 lab=sense6}
C {lab_pin.sym} 3820 -230 0 1 {name=l624 lab=vdd}
C {lab_pin.sym} 3820 -200 0 1 {name=l625 lab=vdd}
C {lab_pin.sym} 3820 -170 0 1 {name=l626 lab=stage6}
T {4 fins drive the next ramp gates} 3840 -220 0 0 0.2 0.2 {}
C {nfet.sym} 3800 -80 0 0 {name=N49 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 3780 -80 0 0 {name=l627 lab=sense6}
C {lab_pin.sym} 3820 -110 0 1 {name=l628 lab=stage6}
C {lab_pin.sym} 3820 -80 0 1 {name=l629 lab=vss}
C {lab_pin.sym} 3820 -50 0 1 {name=l630 lab=vss}
T {4 fins drive the next ramp gates} 3840 -100 0 0 0.2 0.2 {}
C {pfet.sym} 4000 -200 0 0 {name=N50 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 3980 -200 0 0 {name=l701 lab=stage6}
C {lab_pin.sym} 4020 -230 0 1 {name=l702 lab=vdd}
C {lab_pin.sym} 4020 -200 0 1 {name=l703 lab=vdd}
C {lab_pin.sym} 4020 -170 0 1 {name=l704 lab=ramp7}
T {8 fins reset the ramp in a few ps} 4040 -220 0 0 0.2 0.2 {}
C {nfet.sym} 4000 -80 0 0 {name=N51 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 3980 -80 0 0 {name=l705 lab=icorr}
C {lab_pin.sym} 4020 -110 0 1 {name=l706 lab=ramp7}
C {lab_pin.sym} 4020 -80 0 1 {name=l707 lab=vss}
C {lab_pin.sym} 4020 -50 0 1 {name=l708 lab=mid7}
T {1.5x the base: 90 uA ramp current} 4040 -100 0 0 0.2 0.2 {}
C {nfet.sym} 4000 40 0 0 {name=N52 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 3980 40 0 0 {name=l709 lab=stage6}
C {lab_pin.sym} 4020 10 0 1 {name=l710 lab=mid7}
C {lab_pin.sym} 4020 40 0 1 {name=l711 lab=vss}
C {lab_pin.sym} 4020 70 0 1 {name=l712 lab=vss}
T {18 fins: same density as the diode switch} 4040 20 0 0 0.2 0.2 {}
C {capa.sym} 4120 160 0 0 {name=C8 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 4120 130 0 0 {name=l713 lab=ramp7}
C {lab_pin.sym} 4120 190 0 0 {name=l714 lab=vss}
T {4f: about 25 ps of ramp a cell} 4140 150 0 0 0.2 0.2 {}
C {pfet.sym} 4240 -200 0 0 {name=N53 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 4220 -200 0 0 {name=l715 lab=ramp7}
C {lab_pin.sym} 4260 -230 0 1 {name=l716 lab=vdd}
C {lab_pin.sym} 4260 -200 0 1 {name=l717 lab=vdd}
C {lab_pin.sym} 4260 -170 0 1 {name=l718 lab=sense7}
T {2 fins: threshold near vdd/2, small load} 4280 -220 0 0 0.2 0.2 {}
C {nfet.sym} 4240 -80 0 0 {name=N54 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 4220 -80 0 0 {name=l719 lab=ramp7}
C {lab_pin.sym} 4260 -110 0 1 {name=l720 lab=sense7}
C {lab_pin.sym} 4260 -80 0 1 {name=l721 lab=vss}
C {lab_pin.sym} 4260 -50 0 1 {name=l722 lab=vss}
T {2 fins: threshold near vdd/2, small load} 4280 -100 0 0 0.2 0.2 {}
C {pfet.sym} 4400 -200 0 0 {name=N55 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4380 -200 0 0 {name=l723 lab=sense7}
C {lab_pin.sym} 4420 -230 0 1 {name=l724 lab=vdd}
C {lab_pin.sym} 4420 -200 0 1 {name=l725 lab=vdd}
C {lab_pin.sym} 4420 -170 0 1 {name=l726 lab=stage7}
T {4 fins drive the next ramp gates} 4440 -220 0 0 0.2 0.2 {}
C {nfet.sym} 4400 -80 0 0 {name=N56 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4380 -80 0 0 {name=l727 lab=sense7}
C {lab_pin.sym} 4420 -110 0 1 {name=l728 lab=stage7}
C {lab_pin.sym} 4420 -80 0 1 {name=l729 lab=vss}
C {lab_pin.sym} 4420 -50 0 1 {name=l730 lab=vss}
T {4 fins drive the next ramp gates} 4440 -100 0 0 0.2 0.2 {}
C {pfet.sym} 4600 -200 0 0 {name=N57 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 4580 -200 0 0 {name=l801 lab=stage7}
C {lab_pin.sym} 4620 -230 0 1 {name=l802 lab=vdd}
C {lab_pin.sym} 4620 -200 0 1 {name=l803 lab=vdd}
C {lab_pin.sym} 4620 -170 0 1 {name=l804 lab=ramp8}
T {8 fins reset the ramp in a few ps} 4640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 4600 -80 0 0 {name=N58 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 4580 -80 0 0 {name=l805 lab=icorr}
C {lab_pin.sym} 4620 -110 0 1 {name=l806 lab=ramp8}
C {lab_pin.sym} 4620 -80 0 1 {name=l807 lab=vss}
C {lab_pin.sym} 4620 -50 0 1 {name=l808 lab=mid8}
T {1.5x the base: 90 uA ramp current} 4640 -100 0 0 0.2 0.2 {}
C {nfet.sym} 4600 40 0 0 {name=N59 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 4580 40 0 0 {name=l809 lab=stage7}
C {lab_pin.sym} 4620 10 0 1 {name=l810 lab=mid8}
C {lab_pin.sym} 4620 40 0 1 {name=l811 lab=vss}
C {lab_pin.sym} 4620 70 0 1 {name=l812 lab=vss}
T {18 fins: same density as the diode switch} 4640 20 0 0 0.2 0.2 {}
C {capa.sym} 4720 160 0 0 {name=C9 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 4720 130 0 0 {name=l813 lab=ramp8}
C {lab_pin.sym} 4720 190 0 0 {name=l814 lab=vss}
T {4f: about 25 ps of ramp a cell} 4740 150 0 0 0.2 0.2 {}
C {pfet.sym} 4840 -200 0 0 {name=N60 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 4820 -200 0 0 {name=l815 lab=ramp8}
C {lab_pin.sym} 4860 -230 0 1 {name=l816 lab=vdd}
C {lab_pin.sym} 4860 -200 0 1 {name=l817 lab=vdd}
C {lab_pin.sym} 4860 -170 0 1 {name=l818 lab=sense8}
T {2 fins: threshold near vdd/2, small load} 4880 -220 0 0 0.2 0.2 {}
C {nfet.sym} 4840 -80 0 0 {name=N61 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 4820 -80 0 0 {name=l819 lab=ramp8}
C {lab_pin.sym} 4860 -110 0 1 {name=l820 lab=sense8}
C {lab_pin.sym} 4860 -80 0 1 {name=l821 lab=vss}
C {lab_pin.sym} 4860 -50 0 1 {name=l822 lab=vss}
T {2 fins: threshold near vdd/2, small load} 4880 -100 0 0 0.2 0.2 {}
C {pfet.sym} 5000 -200 0 0 {name=N62 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4980 -200 0 0 {name=l823 lab=sense8}
C {lab_pin.sym} 5020 -230 0 1 {name=l824 lab=vdd}
C {lab_pin.sym} 5020 -200 0 1 {name=l825 lab=vdd}
C {lab_pin.sym} 5020 -170 0 1 {name=l826 lab=stage8}
T {4 fins drive the next ramp gates} 5040 -220 0 0 0.2 0.2 {}
C {nfet.sym} 5000 -80 0 0 {name=N63 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 4980 -80 0 0 {name=l827 lab=sense8}
C {lab_pin.sym} 5020 -110 0 1 {name=l828 lab=stage8}
C {lab_pin.sym} 5020 -80 0 1 {name=l829 lab=vss}
C {lab_pin.sym} 5020 -50 0 1 {name=l830 lab=vss}
T {4 fins drive the next ramp gates} 5040 -100 0 0 0.2 0.2 {}
C {pfet.sym} 5200 -200 0 0 {name=N64 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 5180 -200 0 0 {name=l901 lab=stage8}
C {lab_pin.sym} 5220 -230 0 1 {name=l902 lab=vdd}
C {lab_pin.sym} 5220 -200 0 1 {name=l903 lab=vdd}
C {lab_pin.sym} 5220 -170 0 1 {name=l904 lab=ramp9}
T {8 fins reset the ramp in a few ps} 5240 -220 0 0 0.2 0.2 {}
C {nfet.sym} 5200 -80 0 0 {name=N65 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 5180 -80 0 0 {name=l905 lab=icorr}
C {lab_pin.sym} 5220 -110 0 1 {name=l906 lab=ramp9}
C {lab_pin.sym} 5220 -80 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 5220 -50 0 1 {name=l908 lab=mid9}
T {1.5x the base: 90 uA ramp current} 5240 -100 0 0 0.2 0.2 {}
C {nfet.sym} 5200 40 0 0 {name=N66 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 5180 40 0 0 {name=l909 lab=stage8}
C {lab_pin.sym} 5220 10 0 1 {name=l910 lab=mid9}
C {lab_pin.sym} 5220 40 0 1 {name=l911 lab=vss}
C {lab_pin.sym} 5220 70 0 1 {name=l912 lab=vss}
T {18 fins: same density as the diode switch} 5240 20 0 0 0.2 0.2 {}
C {capa.sym} 5320 160 0 0 {name=C10 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 5320 130 0 0 {name=l913 lab=ramp9}
C {lab_pin.sym} 5320 190 0 0 {name=l914 lab=vss}
T {4f: about 25 ps of ramp a cell} 5340 150 0 0 0.2 0.2 {}
C {pfet.sym} 5440 -200 0 0 {name=N67 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 5420 -200 0 0 {name=l915 lab=ramp9}
C {lab_pin.sym} 5460 -230 0 1 {name=l916 lab=vdd}
C {lab_pin.sym} 5460 -200 0 1 {name=l917 lab=vdd}
C {lab_pin.sym} 5460 -170 0 1 {name=l918 lab=sense9}
T {2 fins: threshold near vdd/2, small load} 5480 -220 0 0 0.2 0.2 {}
C {nfet.sym} 5440 -80 0 0 {name=N68 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 5420 -80 0 0 {name=l919 lab=ramp9}
C {lab_pin.sym} 5460 -110 0 1 {name=l920 lab=sense9}
C {lab_pin.sym} 5460 -80 0 1 {name=l921 lab=vss}
C {lab_pin.sym} 5460 -50 0 1 {name=l922 lab=vss}
T {2 fins: threshold near vdd/2, small load} 5480 -100 0 0 0.2 0.2 {}
C {pfet.sym} 5600 -200 0 0 {name=N69 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 5580 -200 0 0 {name=l923 lab=sense9}
C {lab_pin.sym} 5620 -230 0 1 {name=l924 lab=vdd}
C {lab_pin.sym} 5620 -200 0 1 {name=l925 lab=vdd}
C {lab_pin.sym} 5620 -170 0 1 {name=l926 lab=stage9}
T {4 fins drive the next ramp gates} 5640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 5600 -80 0 0 {name=N70 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 5580 -80 0 0 {name=l927 lab=sense9}
C {lab_pin.sym} 5620 -110 0 1 {name=l928 lab=stage9}
C {lab_pin.sym} 5620 -80 0 1 {name=l929 lab=vss}
C {lab_pin.sym} 5620 -50 0 1 {name=l930 lab=vss}
T {4 fins drive the next ramp gates} 5640 -100 0 0 0.2 0.2 {}
C {pfet.sym} 5800 -200 0 0 {name=N71 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 5780 -200 0 0 {name=l1001 lab=stage9}
C {lab_pin.sym} 5820 -230 0 1 {name=l1002 lab=vdd}
C {lab_pin.sym} 5820 -200 0 1 {name=l1003 lab=vdd}
C {lab_pin.sym} 5820 -170 0 1 {name=l1004 lab=ramp10}
T {8 fins reset the ramp in a few ps} 5840 -220 0 0 0.2 0.2 {}
C {nfet.sym} 5800 -80 0 0 {name=N72 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 5780 -80 0 0 {name=l1005 lab=icorr}
C {lab_pin.sym} 5820 -110 0 1 {name=l1006 lab=ramp10}
C {lab_pin.sym} 5820 -80 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 5820 -50 0 1 {name=l1008 lab=mid10}
T {1.5x the base: 90 uA ramp current} 5840 -100 0 0 0.2 0.2 {}
C {nfet.sym} 5800 40 0 0 {name=N73 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 5780 40 0 0 {name=l1009 lab=stage9}
C {lab_pin.sym} 5820 10 0 1 {name=l1010 lab=mid10}
C {lab_pin.sym} 5820 40 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 5820 70 0 1 {name=l1012 lab=vss}
T {18 fins: same density as the diode switch} 5840 20 0 0 0.2 0.2 {}
C {capa.sym} 5920 160 0 0 {name=C11 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 5920 130 0 0 {name=l1013 lab=ramp10}
C {lab_pin.sym} 5920 190 0 0 {name=l1014 lab=vss}
T {4f: about 25 ps of ramp a cell} 5940 150 0 0 0.2 0.2 {}
C {pfet.sym} 6040 -200 0 0 {name=N74 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 6020 -200 0 0 {name=l1015 lab=ramp10}
C {lab_pin.sym} 6060 -230 0 1 {name=l1016 lab=vdd}
C {lab_pin.sym} 6060 -200 0 1 {name=l1017 lab=vdd}
C {lab_pin.sym} 6060 -170 0 1 {name=l1018 lab=sense10}
T {2 fins: threshold near vdd/2, small load} 6080 -220 0 0 0.2 0.2 {}
C {nfet.sym} 6040 -80 0 0 {name=N75 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 6020 -80 0 0 {name=l1019 lab=ramp10}
C {lab_pin.sym} 6060 -110 0 1 {name=l1020 lab=sense10}
C {lab_pin.sym} 6060 -80 0 1 {name=l1021 lab=vss}
C {lab_pin.sym} 6060 -50 0 1 {name=l1022 lab=vss}
T {2 fins: threshold near vdd/2, small load} 6080 -100 0 0 0.2 0.2 {}
C {pfet.sym} 6200 -200 0 0 {name=N76 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 6180 -200 0 0 {name=l1023 lab=sense10}
C {lab_pin.sym} 6220 -230 0 1 {name=l1024 lab=vdd}
C {lab_pin.sym} 6220 -200 0 1 {name=l1025 lab=vdd}
C {lab_pin.sym} 6220 -170 0 1 {name=l1026 lab=stage10}
T {4 fins drive the next ramp gates} 6240 -220 0 0 0.2 0.2 {}
C {nfet.sym} 6200 -80 0 0 {name=N77 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 6180 -80 0 0 {name=l1027 lab=sense10}
C {lab_pin.sym} 6220 -110 0 1 {name=l1028 lab=stage10}
C {lab_pin.sym} 6220 -80 0 1 {name=l1029 lab=vss}
C {lab_pin.sym} 6220 -50 0 1 {name=l1030 lab=vss}
T {4 fins drive the next ramp gates} 6240 -100 0 0 0.2 0.2 {}
C {pfet.sym} 6400 -200 0 0 {name=N78 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 6380 -200 0 0 {name=l1101 lab=stage10}
C {lab_pin.sym} 6420 -230 0 1 {name=l1102 lab=vdd}
C {lab_pin.sym} 6420 -200 0 1 {name=l1103 lab=vdd}
C {lab_pin.sym} 6420 -170 0 1 {name=l1104 lab=ramp11}
T {8 fins reset the ramp in a few ps} 6440 -220 0 0 0.2 0.2 {}
C {nfet.sym} 6400 -80 0 0 {name=N79 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 6380 -80 0 0 {name=l1105 lab=icorr}
C {lab_pin.sym} 6420 -110 0 1 {name=l1106 lab=ramp11}
C {lab_pin.sym} 6420 -80 0 1 {name=l1107 lab=vss}
C {lab_pin.sym} 6420 -50 0 1 {name=l1108 lab=mid11}
T {1.5x the base: 90 uA ramp current} 6440 -100 0 0 0.2 0.2 {}
C {nfet.sym} 6400 40 0 0 {name=N80 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 6380 40 0 0 {name=l1109 lab=stage10}
C {lab_pin.sym} 6420 10 0 1 {name=l1110 lab=mid11}
C {lab_pin.sym} 6420 40 0 1 {name=l1111 lab=vss}
C {lab_pin.sym} 6420 70 0 1 {name=l1112 lab=vss}
T {18 fins: same density as the diode switch} 6440 20 0 0 0.2 0.2 {}
C {capa.sym} 6520 160 0 0 {name=C12 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 6520 130 0 0 {name=l1113 lab=ramp11}
C {lab_pin.sym} 6520 190 0 0 {name=l1114 lab=vss}
T {4f: about 25 ps of ramp a cell} 6540 150 0 0 0.2 0.2 {}
C {pfet.sym} 6640 -200 0 0 {name=N81 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 6620 -200 0 0 {name=l1115 lab=ramp11}
C {lab_pin.sym} 6660 -230 0 1 {name=l1116 lab=vdd}
C {lab_pin.sym} 6660 -200 0 1 {name=l1117 lab=vdd}
C {lab_pin.sym} 6660 -170 0 1 {name=l1118 lab=sense11}
T {2 fins: threshold near vdd/2, small load} 6680 -220 0 0 0.2 0.2 {}
C {nfet.sym} 6640 -80 0 0 {name=N82 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 6620 -80 0 0 {name=l1119 lab=ramp11}
C {lab_pin.sym} 6660 -110 0 1 {name=l1120 lab=sense11}
C {lab_pin.sym} 6660 -80 0 1 {name=l1121 lab=vss}
C {lab_pin.sym} 6660 -50 0 1 {name=l1122 lab=vss}
T {2 fins: threshold near vdd/2, small load} 6680 -100 0 0 0.2 0.2 {}
C {pfet.sym} 6800 -200 0 0 {name=N83 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 6780 -200 0 0 {name=l1123 lab=sense11}
C {lab_pin.sym} 6820 -230 0 1 {name=l1124 lab=vdd}
C {lab_pin.sym} 6820 -200 0 1 {name=l1125 lab=vdd}
C {lab_pin.sym} 6820 -170 0 1 {name=l1126 lab=stage11}
T {4 fins drive the next ramp gates} 6840 -220 0 0 0.2 0.2 {}
C {nfet.sym} 6800 -80 0 0 {name=N84 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 6780 -80 0 0 {name=l1127 lab=sense11}
C {lab_pin.sym} 6820 -110 0 1 {name=l1128 lab=stage11}
C {lab_pin.sym} 6820 -80 0 1 {name=l1129 lab=vss}
C {lab_pin.sym} 6820 -50 0 1 {name=l1130 lab=vss}
T {4 fins drive the next ramp gates} 6840 -100 0 0 0.2 0.2 {}
C {pfet.sym} 7000 -200 0 0 {name=N85 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 6980 -200 0 0 {name=l1201 lab=stage11}
C {lab_pin.sym} 7020 -230 0 1 {name=l1202 lab=vdd}
C {lab_pin.sym} 7020 -200 0 1 {name=l1203 lab=vdd}
C {lab_pin.sym} 7020 -170 0 1 {name=l1204 lab=ramp12}
T {8 fins reset the ramp in a few ps} 7040 -220 0 0 0.2 0.2 {}
C {nfet.sym} 7000 -80 0 0 {name=N86 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 6980 -80 0 0 {name=l1205 lab=icorr}
C {lab_pin.sym} 7020 -110 0 1 {name=l1206 lab=ramp12}
C {lab_pin.sym} 7020 -80 0 1 {name=l1207 lab=vss}
C {lab_pin.sym} 7020 -50 0 1 {name=l1208 lab=mid12}
T {1.5x the base: 90 uA ramp current} 7040 -100 0 0 0.2 0.2 {}
C {nfet.sym} 7000 40 0 0 {name=N87 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 6980 40 0 0 {name=l1209 lab=stage11}
C {lab_pin.sym} 7020 10 0 1 {name=l1210 lab=mid12}
C {lab_pin.sym} 7020 40 0 1 {name=l1211 lab=vss}
C {lab_pin.sym} 7020 70 0 1 {name=l1212 lab=vss}
T {18 fins: same density as the diode switch} 7040 20 0 0 0.2 0.2 {}
C {capa.sym} 7120 160 0 0 {name=C13 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 7120 130 0 0 {name=l1213 lab=ramp12}
C {lab_pin.sym} 7120 190 0 0 {name=l1214 lab=vss}
T {4f: about 25 ps of ramp a cell} 7140 150 0 0 0.2 0.2 {}
C {pfet.sym} 7240 -200 0 0 {name=N88 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 7220 -200 0 0 {name=l1215 lab=ramp12}
C {lab_pin.sym} 7260 -230 0 1 {name=l1216 lab=vdd}
C {lab_pin.sym} 7260 -200 0 1 {name=l1217 lab=vdd}
C {lab_pin.sym} 7260 -170 0 1 {name=l1218 lab=sense12}
T {2 fins: threshold near vdd/2, small load} 7280 -220 0 0 0.2 0.2 {}
C {nfet.sym} 7240 -80 0 0 {name=N89 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 7220 -80 0 0 {name=l1219 lab=ramp12}
C {lab_pin.sym} 7260 -110 0 1 {name=l1220 lab=sense12}
C {lab_pin.sym} 7260 -80 0 1 {name=l1221 lab=vss}
C {lab_pin.sym} 7260 -50 0 1 {name=l1222 lab=vss}
T {2 fins: threshold near vdd/2, small load} 7280 -100 0 0 0.2 0.2 {}
C {pfet.sym} 7400 -200 0 0 {name=N90 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 7380 -200 0 0 {name=l1223 lab=sense12}
C {lab_pin.sym} 7420 -230 0 1 {name=l1224 lab=vdd}
C {lab_pin.sym} 7420 -200 0 1 {name=l1225 lab=vdd}
C {lab_pin.sym} 7420 -170 0 1 {name=l1226 lab=stage12}
T {4 fins drive the next ramp gates} 7440 -220 0 0 0.2 0.2 {}
C {nfet.sym} 7400 -80 0 0 {name=N91 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 7380 -80 0 0 {name=l1227 lab=sense12}
C {lab_pin.sym} 7420 -110 0 1 {name=l1228 lab=stage12}
C {lab_pin.sym} 7420 -80 0 1 {name=l1229 lab=vss}
C {lab_pin.sym} 7420 -50 0 1 {name=l1230 lab=vss}
T {4 fins drive the next ramp gates} 7440 -100 0 0 0.2 0.2 {}
C {pfet.sym} 7600 -200 0 0 {name=N92 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 7580 -200 0 0 {name=l1301 lab=stage12}
C {lab_pin.sym} 7620 -230 0 1 {name=l1302 lab=vdd}
C {lab_pin.sym} 7620 -200 0 1 {name=l1303 lab=vdd}
C {lab_pin.sym} 7620 -170 0 1 {name=l1304 lab=ramp13}
T {8 fins reset the ramp in a few ps} 7640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 7600 -80 0 0 {name=N93 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 7580 -80 0 0 {name=l1305 lab=icorr}
C {lab_pin.sym} 7620 -110 0 1 {name=l1306 lab=ramp13}
C {lab_pin.sym} 7620 -80 0 1 {name=l1307 lab=vss}
C {lab_pin.sym} 7620 -50 0 1 {name=l1308 lab=mid13}
T {1.5x the base: 90 uA ramp current} 7640 -100 0 0 0.2 0.2 {}
C {nfet.sym} 7600 40 0 0 {name=N94 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 7580 40 0 0 {name=l1309 lab=stage12}
C {lab_pin.sym} 7620 10 0 1 {name=l1310 lab=mid13}
C {lab_pin.sym} 7620 40 0 1 {name=l1311 lab=vss}
C {lab_pin.sym} 7620 70 0 1 {name=l1312 lab=vss}
T {18 fins: same density as the diode switch} 7640 20 0 0 0.2 0.2 {}
C {capa.sym} 7720 160 0 0 {name=C14 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 7720 130 0 0 {name=l1313 lab=ramp13}
C {lab_pin.sym} 7720 190 0 0 {name=l1314 lab=vss}
T {4f: about 25 ps of ramp a cell} 7740 150 0 0 0.2 0.2 {}
C {pfet.sym} 7840 -200 0 0 {name=N95 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 7820 -200 0 0 {name=l1315 lab=ramp13}
C {lab_pin.sym} 7860 -230 0 1 {name=l1316 lab=vdd}
C {lab_pin.sym} 7860 -200 0 1 {name=l1317 lab=vdd}
C {lab_pin.sym} 7860 -170 0 1 {name=l1318 lab=sense13}
T {2 fins: threshold near vdd/2, small load} 7880 -220 0 0 0.2 0.2 {}
C {nfet.sym} 7840 -80 0 0 {name=N96 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 7820 -80 0 0 {name=l1319 lab=ramp13}
C {lab_pin.sym} 7860 -110 0 1 {name=l1320 lab=sense13}
C {lab_pin.sym} 7860 -80 0 1 {name=l1321 lab=vss}
C {lab_pin.sym} 7860 -50 0 1 {name=l1322 lab=vss}
T {2 fins: threshold near vdd/2, small load} 7880 -100 0 0 0.2 0.2 {}
C {pfet.sym} 8000 -200 0 0 {name=N97 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 7980 -200 0 0 {name=l1323 lab=sense13}
C {lab_pin.sym} 8020 -230 0 1 {name=l1324 lab=vdd}
C {lab_pin.sym} 8020 -200 0 1 {name=l1325 lab=vdd}
C {lab_pin.sym} 8020 -170 0 1 {name=l1326 lab=stage13}
T {4 fins drive the next ramp gates} 8040 -220 0 0 0.2 0.2 {}
C {nfet.sym} 8000 -80 0 0 {name=N98 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 7980 -80 0 0 {name=l1327 lab=sense13}
C {lab_pin.sym} 8020 -110 0 1 {name=l1328 lab=stage13}
C {lab_pin.sym} 8020 -80 0 1 {name=l1329 lab=vss}
C {lab_pin.sym} 8020 -50 0 1 {name=l1330 lab=vss}
T {4 fins drive the next ramp gates} 8040 -100 0 0 0.2 0.2 {}
C {pfet.sym} 8200 -200 0 0 {name=N99 model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 8180 -200 0 0 {name=l1401 lab=stage13}
C {lab_pin.sym} 8220 -230 0 1 {name=l1402 lab=vdd}
C {lab_pin.sym} 8220 -200 0 1 {name=l1403 lab=vdd}
C {lab_pin.sym} 8220 -170 0 1 {name=l1404 lab=ramp14}
T {8 fins reset the ramp in a few ps} 8240 -220 0 0 0.2 0.2 {}
C {nfet.sym} 8200 -80 0 0 {name=N100 model=nmos_lvt l=42n nfin=18}
C {lab_pin.sym} 8180 -80 0 0 {name=l1405 lab=icorr}
C {lab_pin.sym} 8220 -110 0 1 {name=l1406 lab=ramp14}
C {lab_pin.sym} 8220 -80 0 1 {name=l1407 lab=vss}
C {lab_pin.sym} 8220 -50 0 1 {name=l1408 lab=mid14}
T {1.5x the base: 90 uA ramp current} 8240 -100 0 0 0.2 0.2 {}
C {nfet.sym} 8200 40 0 0 {name=N101 model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 8180 40 0 0 {name=l1409 lab=stage13}
C {lab_pin.sym} 8220 10 0 1 {name=l1410 lab=mid14}
C {lab_pin.sym} 8220 40 0 1 {name=l1411 lab=vss}
C {lab_pin.sym} 8220 70 0 1 {name=l1412 lab=vss}
T {18 fins: same density as the diode switch} 8240 20 0 0 0.2 0.2 {}
C {capa.sym} 8320 160 0 0 {name=C15 value=\{4f*cap_scale\} m=1}
C {lab_pin.sym} 8320 130 0 0 {name=l1413 lab=ramp14}
C {lab_pin.sym} 8320 190 0 0 {name=l1414 lab=vss}
T {4f: about 25 ps of ramp a cell} 8340 150 0 0 0.2 0.2 {}
C {pfet.sym} 8440 -200 0 0 {name=N102 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 8420 -200 0 0 {name=l1415 lab=ramp14}
C {lab_pin.sym} 8460 -230 0 1 {name=l1416 lab=vdd}
C {lab_pin.sym} 8460 -200 0 1 {name=l1417 lab=vdd}
C {lab_pin.sym} 8460 -170 0 1 {name=l1418 lab=sense14}
T {2 fins: threshold near vdd/2, small load} 8480 -220 0 0 0.2 0.2 {}
C {nfet.sym} 8440 -80 0 0 {name=N103 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 8420 -80 0 0 {name=l1419 lab=ramp14}
C {lab_pin.sym} 8460 -110 0 1 {name=l1420 lab=sense14}
C {lab_pin.sym} 8460 -80 0 1 {name=l1421 lab=vss}
C {lab_pin.sym} 8460 -50 0 1 {name=l1422 lab=vss}
T {2 fins: threshold near vdd/2, small load} 8480 -100 0 0 0.2 0.2 {}
C {pfet.sym} 8600 -200 0 0 {name=N104 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 8580 -200 0 0 {name=l1423 lab=sense14}
C {lab_pin.sym} 8620 -230 0 1 {name=l1424 lab=vdd}
C {lab_pin.sym} 8620 -200 0 1 {name=l1425 lab=vdd}
C {lab_pin.sym} 8620 -170 0 1 {name=l1426 lab=out}
T {4 fins drive the output buffer input} 8640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 8600 -80 0 0 {name=N105 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 8580 -80 0 0 {name=l1427 lab=sense14}
C {lab_pin.sym} 8620 -110 0 1 {name=l1428 lab=out}
C {lab_pin.sym} 8620 -80 0 1 {name=l1429 lab=vss}
C {lab_pin.sym} 8620 -50 0 1 {name=l1430 lab=vss}
T {4 fins drive the output buffer input} 8640 -100 0 0 0.2 0.2 {}
