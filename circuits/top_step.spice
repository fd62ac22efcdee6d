* pll_step: pll_top for the transistor step runs, each block downstream of the ring's taps stood by the
* stage that the taps drive

.subckt pll_step vdd vss ref en ring_en div_rst hold force1 force0 gear boost
+ band2 band1 band0 code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vctrl div trim sum_p sum_n

xcore vdd vss ref en ring_en div_rst hold force1 force0 gear boost
+ band2 band1 band0 code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vctrl nbias idl_ref p3 p2 p1 p0 n3 n2 n1 n0 div pll_core

* auxiliary line and mixer whole, the line's bypass open as in lock; the tia is left out, so the bench
* holds its servo output, trim, and its summing nodes, which 14 pF keep still over a ring cycle, at their
* working point
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
xmixer vdd vss lo_p lo_n p0 n0 mix_p mix_n mixer
rsum_p mix_p sum_p {150*res_scale}
rsum_n mix_n sum_n {150*res_scale}

xvcdl vdd vss p0 vcdl_input

.ends

* delay stage input: its buffer and the first inverter it drives
.subckt vcdl_input vdd vss in
N8 buffer1 in vdd vdd pmos_lvt l=21n nfin=24
N9 buffer1 in vss vss nmos_lvt l=21n nfin=20
N10 stage0 buffer1 vdd vdd pmos_lvt l=21n nfin=72
N11 stage0 buffer1 vss vss nmos_lvt l=21n nfin=60
Cwire_in in vss {0.15f*wire_scale}
Cwire_buffer1 buffer1 vss {0.15f*wire_scale}
Cwire_stage0 stage0 vss {0.15f*wire_scale}
.ends
