loop: integer channel N = 16 on the whole transistor deck, started in lock, then a phase step
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* operating point seeded from the same deck with a shunt on every node
.include start.spice
.include logic.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* the bench's own buffers run from a supply of their own, so vsupply carries the synthesiser alone
vbench bench_vdd 0 {vdd}

* reference edges written by the bench, 50 ohm source and pad, and the receiver buffer
.include reference.spice
rref ref_source ref_pad 50
cpad ref_pad 0 20f
xrefbuf vss bench_vdd ref_pad ref BUFx2_ASAP7_75t_L

* ring and divider leave standby on one edge
ven enable_source 0 pwl(0 0 {release} 0 {release + 20p} {vdd})
xenable vss bench_vdd enable_source ring_en BUFx2_ASAP7_75t_L
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
xreset vss bench_vdd reset_source div_rst BUFx2_ASAP7_75t_L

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
vvga3 vga3 0 {vdd*vga_bit3}
vvga2 vga2 0 {vdd*vga_bit2}
vvga1 vga1 0 {vdd*vga_bit1}
vvga0 vga0 0 {vdd*vga_bit0}

* started in lock: hold open, no force, no gear shift, the cancellation path released and enabled
xdut vdd vss ref vdd ring_en div_rst vss vss vss vss vss vss vss vdd band2 band1 band0
+ code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vga3 vga2 vga1 vga0 vctrl div clk_out pll_top

* lane load
clane clk_out 0 50f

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
xword4 vss bench_vdd raw4 modulus4 BUFx2_ASAP7_75t_L
xword3 vss bench_vdd raw3 modulus3 BUFx2_ASAP7_75t_L
xword2 vss bench_vdd raw2 modulus2 BUFx2_ASAP7_75t_L
xword1 vss bench_vdd raw1 modulus1 BUFx2_ASAP7_75t_L
xword0 vss bench_vdd raw0 modulus0 BUFx2_ASAP7_75t_L

* filter settled at the lock voltage
.ic v(vctrl)={start_vctrl} v(xdut.xcore.vcp)={start_vctrl}
.ic v(xdut.xcore.xlpf.zero_top)={start_vctrl} v(xdut.xcore.xlpf.zero_bottom)=0

* auxiliary control, integrator, servo and vga inputs at the path's working point with the ring running
.include slow.spice

.option method=trap reltol=1e-3 klu
.save v(ref) v(div) v(vctrl) v(xdut.p0) i(vsupply)
.save v(modulus4) v(modulus3) v(modulus2) v(modulus1) v(modulus0)
.save v(xdut.phase_p) v(xdut.phase_n) v(xdut.trim) v(xdut.xvga.gate_p) v(xdut.xvga.gate_n)
.save v(xdut.icorr) v(xdut.nbias) v(xdut.xaux.vslow)
.tran 1p {stop} 0 {tmax}

.control
* the logic's A devices cut trtol to 1; the fit deck has none and runs at the default of 7, and the ring's
* frequency follows the truncation tolerance, so the loop runs at the fit's
set xtrtol=7
run
write loop.raw v(ref) v(div) v(vctrl) v(xdut.p0) i(vsupply) v(modulus4) v(modulus3) v(modulus2) v(modulus1) v(modulus0)
+ v(xdut.phase_p) v(xdut.phase_n) v(xdut.trim) v(xdut.xvga.gate_p) v(xdut.xvga.gate_n) v(xdut.icorr)
+ v(xdut.nbias) v(xdut.xaux.vslow)
rusage time
.endc
.end
