loop_frac step: ten reference cycles on transistors from the settled filter
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* operating point seeded from the same deck with a shunt on every node
.include start.spice
.include logic.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference with a real edge, 50 ohm source and pad, and the receiver buffer
vref ref_source 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_period/2 - 20p} {ref_period})
rref ref_source ref_pad 50
cpad ref_pad 0 20f
xrefbuf vss vdd ref_pad ref BUFx2_ASAP7_75t_L

* ring and divider leave standby on one edge
ven enable_source 0 pwl(0 0 {release} 0 {release + 20p} {vdd})
xenable vss vdd enable_source ring_en BUFx2_ASAP7_75t_L
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
xreset vss vdd reset_source div_rst BUFx2_ASAP7_75t_L

* register outputs
vband2 band2 0 {vdd*band_bit2}
vband1 band1 0 {vdd*band_bit1}
vband0 band0 0 {vdd*band_bit0}
vcode5 code5 0 {vdd*code_bit5}
vcode4 code4 0 {vdd*code_bit4}
vcode3 code3 0 {vdd*code_bit3}
vcode2 code2 0 {vdd*code_bit2}
vcode1 code1 0 {vdd*code_bit1}
vcode0 code0 0 {vdd*code_bit0}

* the loop with the path, delay stage and buffer stood by the stages on the ring's taps
xdut vdd vss ref vdd ring_en div_rst vss vss vss vss vss band2 band1 band0
+ code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vctrl div trim sum_p sum_n pll_step
vtrim trim 0 {trim}
vsum_p sum_p 0 {sum_p}
vsum_n sum_n 0 {sum_n}

* control logic, clocked by its start-up burst and then the reference; the modulator runs on the divider
* edge and its word goes back through kit buffers
.include burst.spice
adiv [div ref] [div_logic ref_logic] bridge_in
.model bridge_in adc_bridge(in_low={vdd*0.3} in_high={vdd*0.7} rise_delay=1p fall_delay=1p)
aclock [burst_clk ref_logic] clk_ref clock_or
.model clock_or d_or(rise_delay=1p fall_delay=1p)
* the band, pump and vga sources hold the codes that the burst writes into the logic's override registers
acontrol [clk_ref div_logic rst_n standby reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [logic_word4 logic_word3 logic_word2 logic_word1 logic_word0 logic_band2 logic_band1 logic_band0
+ logic_pump5 logic_pump4 logic_pump3 logic_pump2 logic_pump1 logic_pump0 logic_vga3 logic_vga2 logic_vga1 logic_vga0
+ logic_force1 logic_force0 logic_hold logic_ring_en logic_div_rst logic_boost logic_gear
+ logic_aux_bypass logic_int_reset logic_cancel_en logic_locked logic_cal_fail] control
* the word stays at the channel's integer part until the logic presents it after the burst, because the
* logic's registers read 0 at the operating point
aword_hold4 logic_word4 word_pass null null word4 null word_hold4
aword_hold3 logic_word3 word_pass null null word3 null word_hold3
aword_hold2 logic_word2 word_pass null null word2 null word_hold2
aword_hold1 logic_word1 word_pass null null word1 null word_hold1
aword_hold0 logic_word0 word_pass null null word0 null word_hold0
aword [word4 word3 word2 word1 word0] [raw4 raw3 raw2 raw1 raw0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
xword4 vss vdd raw4 modulus4 BUFx2_ASAP7_75t_L
xword3 vss vdd raw3 modulus3 BUFx2_ASAP7_75t_L
xword2 vss vdd raw2 modulus2 BUFx2_ASAP7_75t_L
xword1 vss vdd raw1 modulus1 BUFx2_ASAP7_75t_L
xword0 vss vdd raw0 modulus0 BUFx2_ASAP7_75t_L

* settled filter; every other node from the operating point with the ring stopped
.ic v(vctrl)={start_vctrl} v(xdut.xcore.vcp)={start_vcp}
.ic v(xdut.xcore.xlpf.zero_top)={start_top} v(xdut.xcore.xlpf.zero_bottom)={start_bottom}

.option method=trap reltol=1e-3 klu
.save v(ref) v(div) v(vctrl) v(xdut.xcore.vcp) v(xdut.xcore.xlpf.zero_top) v(xdut.xcore.xlpf.zero_bottom)
.save v(xdut.p0) v(modulus4) v(modulus3) v(modulus2) v(modulus1) v(modulus0)
.tran 1p {stop} 0 {tmax}

.control
run
write step.raw v(ref) v(div) v(vctrl) v(xdut.xcore.vcp) v(xdut.xcore.xlpf.zero_top) v(xdut.xcore.xlpf.zero_bottom) v(xdut.p0) v(modulus4) v(modulus3) v(modulus2) v(modulus1) v(modulus0)
rusage time
.endc
.end
