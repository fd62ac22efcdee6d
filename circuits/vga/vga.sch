v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -500 0 0 {name=p3 lab=in_p}
C {ipin.sym} -600 -450 0 0 {name=p4 lab=in_n}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=code3}
C {ipin.sym} -600 -350 0 0 {name=p6 lab=code2}
C {ipin.sym} -600 -300 0 0 {name=p7 lab=code1}
C {ipin.sym} -600 -250 0 0 {name=p8 lab=code0}
C {ipin.sym} -600 -200 0 0 {name=p9 lab=idl_ref}
C {opin.sym} -600 -150 0 0 {name=p10 lab=icorr}
T {tail bias at low density for headroom} 0 -520 0 0 0.3 0.3 {}
C {pfet.sym} 0 -400 0 0 {name=N1 model=pmos_lvt l=42n nfin=4}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=idl_ref}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=tail_bias}
T {copy of the idl_ref device: 10 uA} 40 -420 0 0 0.2 0.2 {}
C {nfet.sym} 0 -200 0 0 {name=N2 model=nmos_lvt l=42n nfin=32}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=tail_bias}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=tail_bias}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=vss}
T {32 fins: 0.31 uA a fin, weak inversion} 40 -220 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=42n nfin=160}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=tail_bias}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=source_pa}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=vss}
T {50 uA, saturated near 0.1 V} 840 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=42n nfin=160}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=tail_bias}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=source_na}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
T {50 uA, saturated near 0.1 V} 1240 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt l=42n nfin=110}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=tail_b}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=source_pb}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 30 0 1 {name=l20 lab=vss}
T {0.6875 of slice a} 1640 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=N6 model=nmos_lvt l=42n nfin=110}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=tail_b}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=source_nb}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=l24 lab=vss}
T {0.6875 of slice a} 2040 -20 0 0 0.2 0.2 {}
C {nfet.sym} 800 -200 0 0 {name=N7 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 780 -200 0 0 {name=l25 lab=in_p}
C {lab_pin.sym} 820 -230 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} 820 -200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 -170 0 1 {name=l28 lab=source_pa}
T {21n and 512 fins: low vgs leaves the tail its headroom} 840 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1200 -200 0 0 {name=N8 model=nmos_lvt l=21n nfin=512}
C {lab_pin.sym} 1180 -200 0 0 {name=l29 lab=in_n}
C {lab_pin.sym} 1220 -230 0 1 {name=l30 lab=icorr}
C {lab_pin.sym} 1220 -200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 -170 0 1 {name=l32 lab=source_na}
T {21n and 512 fins: low vgs leaves the tail its headroom} 1240 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1600 -200 0 0 {name=N9 model=nmos_lvt l=21n nfin=352}
C {lab_pin.sym} 1580 -200 0 0 {name=l33 lab=in_p}
C {lab_pin.sym} 1620 -230 0 1 {name=l34 lab=mirror}
C {lab_pin.sym} 1620 -200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1620 -170 0 1 {name=l36 lab=source_pb}
T {0.6875 of slice a} 1640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 2000 -200 0 0 {name=N10 model=nmos_lvt l=21n nfin=352}
C {lab_pin.sym} 1980 -200 0 0 {name=l37 lab=in_n}
C {lab_pin.sym} 2020 -230 0 1 {name=l38 lab=icorr}
C {lab_pin.sym} 2020 -200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 -170 0 1 {name=l40 lab=source_nb}
T {0.6875 of slice a} 2040 -220 0 0 0.2 0.2 {}
C {pfet.sym} 800 -400 0 0 {name=N11 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 780 -400 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 820 -430 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l44 lab=mirror}
T {vsg near the output drop into the delay stage} 840 -420 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -400 0 0 {name=N12 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1180 -400 0 0 {name=l45 lab=mirror}
C {lab_pin.sym} 1220 -430 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l48 lab=icorr}
T {1:1, cancels the common-mode current} 1240 -420 0 0 0.2 0.2 {}
T {slice a degeneration} 2400 -520 0 0 0.3 0.3 {}
C {res.sym} 2400 -400 0 0 {name=R1 value=\{14.2k*res_scale\} m=1}
C {lab_pin.sym} 2400 -430 0 0 {name=l49 lab=source_pa}
C {lab_pin.sym} 2400 -370 0 0 {name=l50 lab=degen_a1}
C {res.sym} 2400 -200 0 0 {name=R2 value=\{7.4k*res_scale\} m=1}
C {lab_pin.sym} 2400 -230 0 0 {name=l51 lab=degen_a1}
C {lab_pin.sym} 2400 -170 0 0 {name=l52 lab=degen_a2}
C {res.sym} 2400 0 0 0 {name=R3 value=\{3.7k*res_scale\} m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l53 lab=degen_a2}
C {lab_pin.sym} 2400 30 0 0 {name=l54 lab=degen_a3}
C {res.sym} 2400 200 0 0 {name=R4 value=\{1.9k*res_scale\} m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l55 lab=degen_a3}
C {lab_pin.sym} 2400 230 0 0 {name=l56 lab=source_na}
C {nfet.sym} 2600 -200 0 0 {name=N18 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2580 -200 0 0 {name=l57 lab=code2}
C {lab_pin.sym} 2620 -230 0 1 {name=l58 lab=degen_a1}
C {lab_pin.sym} 2620 -200 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2620 -170 0 1 {name=l60 lab=degen_a2}
T {on resistance small against the segment} 2640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 2600 0 0 0 {name=N19 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2580 0 0 0 {name=l61 lab=code1}
C {lab_pin.sym} 2620 -30 0 1 {name=l62 lab=degen_a2}
C {lab_pin.sym} 2620 0 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2620 30 0 1 {name=l64 lab=degen_a3}
T {on resistance small against the segment} 2640 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2600 200 0 0 {name=N20 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 2580 200 0 0 {name=l65 lab=code0}
C {lab_pin.sym} 2620 170 0 1 {name=l66 lab=degen_a3}
C {lab_pin.sym} 2620 200 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2620 230 0 1 {name=l68 lab=source_na}
T {on resistance small against the segment} 2640 180 0 0 0.2 0.2 {}
T {slice b: 1.45 times the resistance, enabled by code3} 3000 -520 0 0 0.3 0.3 {}
C {res.sym} 3000 -400 0 0 {name=R5 value=\{20.65k*res_scale\} m=1}
C {lab_pin.sym} 3000 -430 0 0 {name=l69 lab=source_pb}
C {lab_pin.sym} 3000 -370 0 0 {name=l70 lab=degen_b1}
C {res.sym} 3000 -200 0 0 {name=R6 value=\{10.76k*res_scale\} m=1}
C {lab_pin.sym} 3000 -230 0 0 {name=l71 lab=degen_b1}
C {lab_pin.sym} 3000 -170 0 0 {name=l72 lab=degen_b2}
C {res.sym} 3000 0 0 0 {name=R7 value=\{5.38k*res_scale\} m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l73 lab=degen_b2}
C {lab_pin.sym} 3000 30 0 0 {name=l74 lab=degen_b3}
C {res.sym} 3000 200 0 0 {name=R8 value=\{2.76k*res_scale\} m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l75 lab=degen_b3}
C {lab_pin.sym} 3000 230 0 0 {name=l76 lab=source_nb}
C {nfet.sym} 3200 -200 0 0 {name=N21 model=nmos_lvt l=21n nfin=22}
C {lab_pin.sym} 3180 -200 0 0 {name=l77 lab=code2}
C {lab_pin.sym} 3220 -230 0 1 {name=l78 lab=degen_b1}
C {lab_pin.sym} 3220 -200 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3220 -170 0 1 {name=l80 lab=degen_b2}
T {slice a switch scaled by 0.6875} 3240 -220 0 0 0.2 0.2 {}
C {nfet.sym} 3200 0 0 0 {name=N22 model=nmos_lvt l=21n nfin=22}
C {lab_pin.sym} 3180 0 0 0 {name=l81 lab=code1}
C {lab_pin.sym} 3220 -30 0 1 {name=l82 lab=degen_b2}
C {lab_pin.sym} 3220 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3220 30 0 1 {name=l84 lab=degen_b3}
T {slice a switch scaled by 0.6875} 3240 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3200 200 0 0 {name=N23 model=nmos_lvt l=21n nfin=22}
C {lab_pin.sym} 3180 200 0 0 {name=l85 lab=code0}
C {lab_pin.sym} 3220 170 0 1 {name=l86 lab=degen_b3}
C {lab_pin.sym} 3220 200 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3220 230 0 1 {name=l88 lab=source_nb}
T {slice a switch scaled by 0.6875} 3240 180 0 0 0.2 0.2 {}
T {slice b tail gate select} 3600 -520 0 0 0.3 0.3 {}
C {nfet.sym} 3600 -400 0 0 {name=N13 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3580 -400 0 0 {name=l89 lab=code3}
C {lab_pin.sym} 3620 -430 0 1 {name=l90 lab=tail_bias}
C {lab_pin.sym} 3620 -400 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3620 -370 0 1 {name=l92 lab=tail_b}
T {gate load only: minimum pass device} 3640 -420 0 0 0.2 0.2 {}
C {pfet.sym} 3600 -200 0 0 {name=N14 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3580 -200 0 0 {name=l93 lab=code3_b}
C {lab_pin.sym} 3620 -230 0 1 {name=l94 lab=tail_bias}
C {lab_pin.sym} 3620 -200 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3620 -170 0 1 {name=l96 lab=tail_b}
T {gate load only: minimum pass device} 3640 -220 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=N15 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3580 0 0 0 {name=l97 lab=code3_b}
C {lab_pin.sym} 3620 -30 0 1 {name=l98 lab=tail_b}
C {lab_pin.sym} 3620 0 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3620 30 0 1 {name=l100 lab=vss}
T {pulls the slice b tails off} 3640 -20 0 0 0.2 0.2 {}
C {pfet.sym} 4000 -400 0 0 {name=N16 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3980 -400 0 0 {name=l101 lab=code3}
C {lab_pin.sym} 4020 -430 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 4020 -400 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4020 -370 0 1 {name=l104 lab=code3_b}
T {static logic: minimum size} 4040 -420 0 0 0.2 0.2 {}
C {nfet.sym} 4000 -250 0 0 {name=N17 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 3980 -250 0 0 {name=l105 lab=code3}
C {lab_pin.sym} 4020 -280 0 1 {name=l106 lab=code3_b}
C {lab_pin.sym} 4020 -250 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 4020 -220 0 1 {name=l108 lab=vss}
T {static logic: minimum size} 4040 -270 0 0 0.2 0.2 {}
