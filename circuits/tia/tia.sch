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
C {opin.sym} -500 -240 0 0 {name=p5 lab=out_p}
C {opin.sym} -500 -200 0 0 {name=p6 lab=out_n}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=ibias}
C {opin.sym} -500 -120 0 0 {name=p8 lab=servo}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=reset}
C {res.sym} 0 0 0 0 {name=R1 value=\{150*res_scale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sum_p}
T {input resistor: with the mixer's 50 ohm, 2.6 nv differential, and sets the gain with C1} 40 -20 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=R2 value=\{150*res_scale\} m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=sum_n}
T {matches R1} 440 -20 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 value=\{10p*cap_scale\} m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=sum_p}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=out_n}
T {integrating capacitor: the path's gain is one with the vga in mid range} 840 -20 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C2 value=\{10p*cap_scale\} m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=sum_n}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=out_p}
T {matches C1} 1240 -20 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=R10 value=\{60k*res_scale\} m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=sum_p}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=out_n}
T {dc feedback: with the amplifier's own gain, the high-pass corner near 500 khz} 1640 -20 0 0 0.2 0.2 {}
C {res.sym} 2000 0 0 0 {name=R11 value=\{60k*res_scale\} m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=sum_n}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=out_p}
T {matches R10} 2040 -20 0 0 0.2 0.2 {}
C {capa.sym} 2400 0 0 0 {name=C11 value=\{4p*cap_scale\} m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=sum_p}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=vss}
T {takes the mixer's ripple at twice the carrier off the summing node} 2440 -20 0 0 0.2 0.2 {}
C {capa.sym} 2800 0 0 0 {name=C12 value=\{4p*cap_scale\} m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l15 lab=sum_n}
C {lab_pin.sym} 2800 30 0 0 {name=l16 lab=vss}
T {matches C11} 2840 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3200 0 0 0 {name=N1 model=nmos_lvt l=42n nfin=2400}
C {lab_pin.sym} 3180 0 0 0 {name=l17 lab=sum_p}
C {lab_pin.sym} 3220 -30 0 1 {name=l18 lab=d1}
C {lab_pin.sym} 3220 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 3220 0 0 1 {name=l20 lab=vss}
T {input pair near 25 ms, 1.5 nv of the noise budget} 3240 -20 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=N2 model=nmos_lvt l=42n nfin=2400}
C {lab_pin.sym} 3580 0 0 0 {name=l21 lab=sum_n}
C {lab_pin.sym} 3620 -30 0 1 {name=l22 lab=d2}
C {lab_pin.sym} 3620 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 3620 0 0 1 {name=l24 lab=vss}
T {matches N1} 3640 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=N3 model=nmos_lvt l=42n nfin=800}
C {lab_pin.sym} -20 150 0 0 {name=l25 lab=tref}
C {lab_pin.sym} 20 120 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 20 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l28 lab=vss}
T {200 times the local reference fin, about 1.7 ma} 40 130 0 0 0.2 0.2 {}
C {nfet.sym} 400 150 0 0 {name=N4 model=nmos_lvt l=42n nfin=1200}
C {lab_pin.sym} 380 150 0 0 {name=l29 lab=vcas}
C {lab_pin.sym} 420 120 0 1 {name=l30 lab=out_n}
C {lab_pin.sym} 420 180 0 1 {name=l31 lab=d1}
C {lab_pin.sym} 420 150 0 1 {name=l32 lab=vss}
T {cascode, for the dc gain the integrator needs} 440 130 0 0 0.2 0.2 {}
C {nfet.sym} 800 150 0 0 {name=N5 model=nmos_lvt l=42n nfin=1200}
C {lab_pin.sym} 780 150 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 820 120 0 1 {name=l34 lab=out_p}
C {lab_pin.sym} 820 180 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 820 150 0 1 {name=l36 lab=vss}
T {matches N4} 840 130 0 0 0.2 0.2 {}
C {res.sym} 1200 150 0 0 {name=R3 value=\{28k*res_scale\} m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1200 180 0 0 {name=l38 lab=vcas}
T {bias ladder: cascode gates at 0.72, servo reference at 0.57 and load cascodes at 0.39 of vdd} 1240 130 0 0 0.2 0.2 {}
C {res.sym} 1600 150 0 0 {name=R4 value=\{14.9k*res_scale\} m=1}
C {lab_pin.sym} 1600 120 0 0 {name=l39 lab=vcas}
C {lab_pin.sym} 1600 180 0 0 {name=l40 lab=servo_ref}
T {ladder} 1640 130 0 0 0.2 0.2 {}
C {res.sym} 2000 150 0 0 {name=R7 value=\{18.5k*res_scale\} m=1}
C {lab_pin.sym} 2000 120 0 0 {name=l41 lab=servo_ref}
C {lab_pin.sym} 2000 180 0 0 {name=l42 lab=vcasp}
T {ladder} 2040 130 0 0 0.2 0.2 {}
C {res.sym} 2400 150 0 0 {name=R8 value=\{38.6k*res_scale\} m=1}
C {lab_pin.sym} 2400 120 0 0 {name=l43 lab=vcasp}
C {lab_pin.sym} 2400 180 0 0 {name=l44 lab=vss}
T {ladder} 2440 130 0 0 0.2 0.2 {}
C {capa.sym} 2800 150 0 0 {name=C8 value=\{50p*cap_scale\} m=1}
C {lab_pin.sym} 2800 120 0 0 {name=l45 lab=servo_ref}
C {lab_pin.sym} 2800 180 0 0 {name=l46 lab=vss}
T {holds the ladder's noise off the injector's reference side} 2840 130 0 0 0.2 0.2 {}
C {capa.sym} 3200 150 0 0 {name=C9 value=\{5p*cap_scale\} m=1}
C {lab_pin.sym} 3200 120 0 0 {name=l47 lab=vcas}
C {lab_pin.sym} 3200 180 0 0 {name=l48 lab=vss}
T {ladder bypass} 3240 130 0 0 0.2 0.2 {}
C {capa.sym} 3600 150 0 0 {name=C10 value=\{5p*cap_scale\} m=1}
C {lab_pin.sym} 3600 120 0 0 {name=l49 lab=vcasp}
C {lab_pin.sym} 3600 180 0 0 {name=l50 lab=vss}
T {ladder bypass} 3640 130 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=N6 model=pmos_lvt l=42n nfin=1400}
C {lab_pin.sym} -20 300 0 0 {name=l51 lab=cmfb}
C {lab_pin.sym} 20 270 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l53 lab=u_n}
C {lab_pin.sym} 20 300 0 1 {name=l54 lab=vdd}
T {load, its gate on the output common mode} 40 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 300 0 0 {name=N7 model=pmos_lvt l=42n nfin=1400}
C {lab_pin.sym} 380 300 0 0 {name=l55 lab=cmfb}
C {lab_pin.sym} 420 270 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l57 lab=u_p}
C {lab_pin.sym} 420 300 0 1 {name=l58 lab=vdd}
T {matches N6} 440 280 0 0 0.2 0.2 {}
C {pfet.sym} 800 300 0 0 {name=N8 model=pmos_lvt l=42n nfin=1400}
C {lab_pin.sym} 780 300 0 0 {name=l59 lab=vcasp}
C {lab_pin.sym} 820 270 0 1 {name=l60 lab=u_n}
C {lab_pin.sym} 820 330 0 1 {name=l61 lab=out_n}
C {lab_pin.sym} 820 300 0 1 {name=l62 lab=vdd}
T {load cascode} 840 280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=N9 model=pmos_lvt l=42n nfin=1400}
C {lab_pin.sym} 1180 300 0 0 {name=l63 lab=vcasp}
C {lab_pin.sym} 1220 270 0 1 {name=l64 lab=u_p}
C {lab_pin.sym} 1220 330 0 1 {name=l65 lab=out_p}
C {lab_pin.sym} 1220 300 0 1 {name=l66 lab=vdd}
T {matches N8} 1240 280 0 0 0.2 0.2 {}
C {res.sym} 1600 300 0 0 {name=R5 value=\{95k*res_scale\} m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l67 lab=out_p}
C {lab_pin.sym} 1600 330 0 0 {name=l68 lab=tap_p}
T {common-mode sense, far above the output resistance, 100 kohm with R14} 1640 280 0 0 0.2 0.2 {}
C {res.sym} 2000 300 0 0 {name=R6 value=\{95k*res_scale\} m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l69 lab=out_n}
C {lab_pin.sym} 2000 330 0 0 {name=l70 lab=tap_n}
T {matches R5} 2040 280 0 0 0.2 0.2 {}
C {capa.sym} 2400 300 0 0 {name=C3 value=\{200f*cap_scale\} m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l71 lab=out_p}
C {lab_pin.sym} 2400 330 0 0 {name=l72 lab=cmfb}
T {fast common-mode path} 2440 280 0 0 0.2 0.2 {}
C {capa.sym} 2800 300 0 0 {name=C4 value=\{200f*cap_scale\} m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l73 lab=out_n}
C {lab_pin.sym} 2800 330 0 0 {name=l74 lab=cmfb}
T {matches C3} 2840 280 0 0 0.2 0.2 {}
C {nfet.sym} 3200 300 0 0 {name=N10 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 3180 300 0 0 {name=l75 lab=tref}
C {lab_pin.sym} 3220 270 0 1 {name=l76 lab=sdiode}
C {lab_pin.sym} 3220 330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l78 lab=vss}
T {servo bias: one reference fin} 3240 280 0 0 0.2 0.2 {}
C {pfet.sym} 3600 300 0 0 {name=N11 model=pmos_lvt l=42n nfin=32}
C {lab_pin.sym} 3580 300 0 0 {name=l79 lab=sdiode}
C {lab_pin.sym} 3620 270 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 3620 330 0 1 {name=l81 lab=sdiode}
C {lab_pin.sym} 3620 300 0 1 {name=l82 lab=vdd}
T {divides it by 32 for the servo's slow amplifier} 3640 280 0 0 0.2 0.2 {}
C {pfet.sym} 0 450 0 0 {name=N12 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} -20 450 0 0 {name=l83 lab=sdiode}
C {lab_pin.sym} 20 420 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l85 lab=ptail}
C {lab_pin.sym} 20 450 0 1 {name=l86 lab=vdd}
T {servo tail with N11, about 95 na: the pair's sources sit 0.15 to 0.3 v under vdd at every corner} 40 430 0 0 0.2 0.2 {}
C {pfet.sym} 1200 450 0 0 {name=N14 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1180 450 0 0 {name=l95 lab=tap_n}
C {lab_pin.sym} 1220 420 0 1 {name=l96 lab=ptail}
C {lab_pin.sym} 1220 480 0 1 {name=l97 lab=smirror}
C {lab_pin.sym} 1220 450 0 1 {name=l98 lab=vdd}
T {servo amplifier senses the output's mean at a twentieth: the loop's crossover must stay well below the line's 80 khz rail low-pass, which the trim goes through; 64 fins for its offset, which reaches the output twenty times over; a pmos pair, so that the output keeps its swing at the trim's working voltage near 0.28 v, where an nmos pair's output device sits in triode and the mirror's copy alone ramps the trim} 1240 430 0 0 0.2 0.2 {}
C {pfet.sym} 1600 450 0 0 {name=N15 model=pmos_lvt l=42n nfin=64}
C {lab_pin.sym} 1580 450 0 0 {name=l99 lab=tap_p}
C {lab_pin.sym} 1620 420 0 1 {name=l100 lab=ptail}
C {lab_pin.sym} 1620 480 0 1 {name=l101 lab=servo_amp}
C {lab_pin.sym} 1620 450 0 1 {name=l102 lab=vdd}
T {matches N14} 1640 430 0 0 0.2 0.2 {}
C {nfet.sym} 2000 450 0 0 {name=N16 model=nmos_lvt l=168n nfin=1}
C {lab_pin.sym} 1980 450 0 0 {name=l103 lab=smirror}
C {lab_pin.sym} 2020 420 0 1 {name=l104 lab=smirror}
C {lab_pin.sym} 2020 480 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=l106 lab=vss}
T {mirror load: one fin at 168 nm sits at 0.19 to 0.24 v with half the tail, near the trim's working voltage, so both sides see like drain voltages} 2040 430 0 0 0.2 0.2 {}
C {nfet.sym} 2400 450 0 0 {name=N17 model=nmos_lvt l=168n nfin=1}
C {lab_pin.sym} 2380 450 0 0 {name=l107 lab=smirror}
C {lab_pin.sym} 2420 420 0 1 {name=l108 lab=servo_amp}
C {lab_pin.sym} 2420 480 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2420 450 0 1 {name=l110 lab=vss}
T {matches N16} 2440 430 0 0 0.2 0.2 {}
C {capa.sym} 2800 450 0 0 {name=C7 value=\{200p*cap_scale\} m=1}
C {lab_pin.sym} 2800 420 0 0 {name=l111 lab=servo}
C {lab_pin.sym} 2800 480 0 0 {name=l112 lab=vss}
T {servo integrator, its output the auxiliary line's skew trim: with the tap and the tail, crossover under the line's 80 khz low-pass, worked out for a pair of this tail in weak inversion as near 14 khz at tt, 40 khz at ff, where the trim is steepest, and 4 khz at ss; slews about 0.5 v/ms} 2840 430 0 0 0.2 0.2 {}
C {nfet.sym} 3200 450 0 0 {name=N18 model=nmos_lvt l=42n nfin=64}
C {lab_pin.sym} 3180 450 0 0 {name=l113 lab=servo_ref}
C {lab_pin.sym} 3220 420 0 1 {name=l114 lab=sum_p}
C {lab_pin.sym} 3220 480 0 1 {name=l115 lab=inject_p}
C {lab_pin.sym} 3220 450 0 1 {name=l116 lab=vss}
T {common-mode sink, both sides on the reference: the line's trim nulls the skew, so the injector keeps no reach} 3240 430 0 0 0.2 0.2 {}
C {nfet.sym} 3600 450 0 0 {name=N19 model=nmos_lvt l=42n nfin=64}
C {lab_pin.sym} 3580 450 0 0 {name=l117 lab=servo_ref}
C {lab_pin.sym} 3620 420 0 1 {name=l118 lab=sum_n}
C {lab_pin.sym} 3620 480 0 1 {name=l119 lab=inject_n}
C {lab_pin.sym} 3620 450 0 1 {name=l120 lab=vss}
T {matches N18} 3640 430 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=R9 value=\{2.5k*res_scale\} m=1}
C {lab_pin.sym} 0 570 0 0 {name=l121 lab=inject_p}
C {lab_pin.sym} 0 630 0 0 {name=l122 lab=inject_n}
T {sets the injector's 0.8 ms} 40 580 0 0 0.2 0.2 {}
C {res.sym} 400 600 0 0 {name=R12 value=\{500*res_scale\} m=1}
C {lab_pin.sym} 400 570 0 0 {name=l123 lab=inject_p}
C {lab_pin.sym} 400 630 0 0 {name=l124 lab=vss}
T {resistor tails, quieter than a mirror at the summing node: about 250 ua a side} 440 580 0 0 0.2 0.2 {}
C {res.sym} 800 600 0 0 {name=R13 value=\{500*res_scale\} m=1}
C {lab_pin.sym} 800 570 0 0 {name=l125 lab=inject_n}
C {lab_pin.sym} 800 630 0 0 {name=l126 lab=vss}
T {matches R12} 840 580 0 0 0.2 0.2 {}
C {res.sym} 1200 600 0 0 {name=R14 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l127 lab=tap_p}
C {lab_pin.sym} 1200 630 0 0 {name=l128 lab=cmfb}
T {servo tap, a twentieth of the output} 1240 580 0 0 0.2 0.2 {}
C {res.sym} 1600 600 0 0 {name=R15 value=\{5k*res_scale\} m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l129 lab=tap_n}
C {lab_pin.sym} 1600 630 0 0 {name=l130 lab=cmfb}
T {matches R14} 1640 580 0 0 0.2 0.2 {}
T {local reference: the tail sits near 85 mV, too low for the 100 mV of degeneration that every nbias copy carries, so a degenerated 10 uA copy is turned round by a pmos mirror into an undegenerated 4-fin diode for the tail and the servo bias} 0 880 0 0 0.3 0.3 {}
C {nfet.sym} 0 1000 0 0 {name=N23 model=nmos_lvt l=42n nfin=16}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=ibias}
C {lab_pin.sym} 20 970 0 1 {name=l132 lab=tref_p}
C {lab_pin.sym} 20 1030 0 1 {name=l133 lab=trefdeg}
C {lab_pin.sym} 20 1000 0 1 {name=l134 lab=vss}
T {nbias copy, 10 uA at 0.625 uA a fin} 40 940 0 0 0.2 0.2 {}
C {res.sym} 400 1000 0 0 {name=R16 value=\{10k*res_scale\} m=1}
C {lab_pin.sym} 400 970 0 0 {name=l135 lab=trefdeg}
C {lab_pin.sym} 400 1030 0 0 {name=l136 lab=vss}
T {160 kohm over its fins} 440 980 0 0 0.2 0.2 {}
C {pfet.sym} 800 1000 0 0 {name=N24 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 780 1000 0 0 {name=l137 lab=tref_p}
C {lab_pin.sym} 820 970 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l139 lab=tref_p}
C {lab_pin.sym} 820 1000 0 1 {name=l140 lab=vdd}
T {turn-round diode} 840 980 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1000 0 0 {name=N25 model=pmos_lvt l=42n nfin=8}
C {lab_pin.sym} 1180 1000 0 0 {name=l141 lab=tref_p}
C {lab_pin.sym} 1220 970 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l143 lab=tref}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 lab=vdd}
T {matches N24} 1240 980 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1000 0 0 {name=N26 model=nmos_lvt l=42n nfin=4}
C {lab_pin.sym} 1580 1000 0 0 {name=l145 lab=tref}
C {lab_pin.sym} 1620 970 0 1 {name=l146 lab=tref}
C {lab_pin.sym} 1620 1030 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l148 lab=vss}
T {local reference diode, 10 uA in 4 fins as the former nbias diode} 1640 980 0 0 0.2 0.2 {}
C {pfet.sym} 800 1200 0 0 {name=N29 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 780 1200 0 0 {name=lr3a lab=reset}
C {lab_pin.sym} 820 1170 0 1 {name=lr3b lab=vdd}
C {lab_pin.sym} 820 1230 0 1 {name=lr3c lab=reset_b}
C {lab_pin.sym} 820 1200 0 1 {name=lr3d lab=vdd}
T {static logic: minimum size} 840 1180 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1200 0 0 {name=N30 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1180 1200 0 0 {name=lr4a lab=reset}
C {lab_pin.sym} 1220 1170 0 1 {name=lr4b lab=reset_b}
C {lab_pin.sym} 1220 1230 0 1 {name=lr4c lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=lr4d lab=vss}
T {static logic: minimum size} 1240 1180 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1200 0 0 {name=N31 model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1580 1200 0 0 {name=lr5a lab=reset_b}
C {lab_pin.sym} 1620 1170 0 1 {name=lr5b lab=servo_amp}
C {lab_pin.sym} 1620 1230 0 1 {name=lr5c lab=servo}
C {lab_pin.sym} 1620 1200 0 1 {name=lr5d lab=vss}
T {servo hold: C7 keeps the trim while the integrator is reset; one fin at twice the length, about 2 nA off at 125 C} 1640 1180 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1200 0 0 {name=N32 model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1980 1200 0 0 {name=lr6a lab=reset}
C {lab_pin.sym} 2020 1170 0 1 {name=lr6b lab=servo}
C {lab_pin.sym} 2020 1230 0 1 {name=lr6c lab=servo_amp}
C {lab_pin.sym} 2020 1200 0 1 {name=lr6d lab=vdd}
T {matches N31} 2040 1180 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=N27 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} -20 1300 0 0 {name=lr1a lab=reset}
C {lab_pin.sym} 20 1270 0 1 {name=lr1b lab=sum_p}
C {lab_pin.sym} 20 1330 0 1 {name=lr1c lab=out_n}
C {lab_pin.sym} 20 1300 0 1 {name=lr1d lab=vss}
T {reset: shorts C1, so the amplifier follows with its summing nodes held and the integrator waits at its centre while the ring is stopped or starting} 40 1280 0 0 0.2 0.2 {}
C {pfet.sym} 400 1300 0 0 {name=N28 model=pmos_lvt l=21n nfin=32}
C {lab_pin.sym} 380 1300 0 0 {name=lr2a lab=reset_b}
C {lab_pin.sym} 420 1270 0 1 {name=lr2b lab=out_n}
C {lab_pin.sym} 420 1330 0 1 {name=lr2c lab=sum_p}
C {lab_pin.sym} 420 1300 0 1 {name=lr2d lab=vdd}
T {matches N27, for the common modes near mid-supply} 440 1280 0 0 0.2 0.2 {}
C {nfet.sym} 800 1300 0 0 {name=N33 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 780 1300 0 0 {name=lr7a lab=reset}
C {lab_pin.sym} 820 1270 0 1 {name=lr7b lab=sum_n}
C {lab_pin.sym} 820 1330 0 1 {name=lr7c lab=out_p}
C {lab_pin.sym} 820 1300 0 1 {name=lr7d lab=vss}
T {shorts C2, matches N27} 840 1280 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1300 0 0 {name=N34 model=pmos_lvt l=21n nfin=32}
C {lab_pin.sym} 1180 1300 0 0 {name=lr8a lab=reset_b}
C {lab_pin.sym} 1220 1270 0 1 {name=lr8b lab=out_p}
C {lab_pin.sym} 1220 1330 0 1 {name=lr8c lab=sum_n}
C {lab_pin.sym} 1220 1300 0 1 {name=lr8d lab=vdd}
T {matches N28} 1240 1280 0 0 0.2 0.2 {}
