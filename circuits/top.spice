* pll_top: the loop and the cancellation path to the lane clock

.subckt pll_top vdd vss ref en ring_en div_rst hold force1 force0 gear boost
+ aux_bypass int_reset cancel_en band2 band1 band0 code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vga3 vga2 vga1 vga0 vctrl div clk_out

xcore vdd vss ref en ring_en div_rst hold force1 force0 gear boost
+ band2 band1 band0 code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vctrl nbias idl_ref p3 p2 p1 p0 n3 n2 n1 n0 div pll_core

* discriminator: rf is p0 itself, lo is p0 through the auxiliary line
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim aux_bypass auxdelay
xmixer vdd vss lo_p lo_n p0 n0 mix_p mix_n mixer
xtia vdd vss mix_p mix_n phase_p phase_n nbias trim int_reset tia
xvga vdd vss phase_p phase_n vga3 vga2 vga1 vga0 idl_ref icorr cancel_en vga

* output path
xvcdl vdd vss p0 icorr idl_ref clk_late vcdl
xout vdd vss clk_late clk_out outbuf

.ends
