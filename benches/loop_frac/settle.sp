loop_frac settle: pfd, pump, hold and filter on transistors, ring and divider fitted
.include header.spice
.include cells.spice
.include params.spice
.include logic.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference with a real edge, 50 ohm source and pad, and the receiver buffer
vref ref_source 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_period/2 - 20p} {ref_period})
rref ref_source ref_pad 50
cpad ref_pad 0 20f
xrefbuf vss vdd ref_pad ref BUFx2_ASAP7_75t_L

* pfd cleared until the divider runs
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
xreset vss vdd reset_source div_rst BUFx2_ASAP7_75t_L

vcode5 code5 0 {vdd*code_bit5}
vcode4 code4 0 {vdd*code_bit4}
vcode3 code3 0 {vdd*code_bit3}
vcode2 code2 0 {vdd*code_bit2}
vcode1 code1 0 {vdd*code_bit1}
vcode0 code0 0 {vdd*code_bit0}

xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
xpfd vdd vss ref fb div_rst up upb dn dnb pfd
xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 vss icp_ref vcp cp
xhold vdd vss vcp vctrl vss vss vss vcal_lo vcal_mid vcal_hi hold
xlpf vctrl vss vss lpf

* ring and divider as the divider's phase in cycles on 1 pF, at the fitted ring frequency
* the floor on the modulus only serves the operating point, before the bridges drive it
bphase 0 phase i = 1p*({fit_frequency} + {fit_gain}*(v(vctrl) - {fit_vctrl}))/max(v(modulus), 8)
cphase phase 0 1p
bwave wave 0 v = {vdd}/2*(1 + tanh(20*sin(2*pi*v(phase))))

* the kit buffer needs a finite edge at its input to converge
rwave wave divider_input 1k
cwave divider_input 0 5f
xdivider vss vdd divider_input fb BUFx2_ASAP7_75t_L

* control logic, clocked by its start-up burst and then the reference; the modulator runs on the divider edge
* and the divider takes the value presented before its edge
.include burst.spice
afb [fb ref] [fb_logic ref_logic] bridge_in
.model bridge_in adc_bridge(in_low={vdd*0.3} in_high={vdd*0.7} rise_delay=1p fall_delay=1p)
aclock [burst_clk ref_logic] clk_ref clock_or
.model clock_or d_or(rise_delay=1p fall_delay=1p)
* the pump code sources hold the code that the burst writes into the logic's override register
acontrol [clk_ref fb_logic rst_n standby reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [next4 next3 next2 next1 next0 logic_band2 logic_band1 logic_band0
+ logic_pump5 logic_pump4 logic_pump3 logic_pump2 logic_pump1 logic_pump0 logic_vga3 logic_vga2 logic_vga1 logic_vga0
+ logic_force1 logic_force0 logic_hold logic_ring_en logic_div_rst logic_boost logic_gear
+ logic_aux_bypass logic_int_reset logic_cancel_en logic_locked logic_cal_fail] control
* the register starts at 17, the value the modulator holds through its reset
aregister4 next4 fb_logic null null held4 null flop_high
aregister3 next3 fb_logic null null held3 null flop_low
aregister2 next2 fb_logic null null held2 null flop_low
aregister1 next1 fb_logic null null held1 null flop_low
aregister0 next0 fb_logic null null held0 null flop_high
.model flop_low d_dff(ic=0 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model flop_high d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aword [held4 held3 held2 held1 held0] [bit4 bit3 bit2 bit1 bit0] bridge_word
.model bridge_word dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
bmodulus modulus 0 v = 16*v(bit4) + 8*v(bit3) + 4*v(bit2) + 2*v(bit1) + v(bit0)

.ic v(vctrl)={start_vctrl} v(vcp)={start_vctrl} v(xlpf.zero_top)={start_vctrl} v(xlpf.zero_bottom)=0
.ic v(phase)={start_phase}

* chgtol lowered so that the step control sees the kit cells' femtofarad nodes and cuts the step at
* every edge; a step that fails to converge here is never recovered at any smaller step
.option method=trap reltol=1e-3 chgtol=1e-16 klu
.save v(ref) v(fb) v(vctrl) v(vcp) v(xlpf.zero_top) v(xlpf.zero_bottom) v(modulus)
.tran 1p {stop} 0 {step}

.control
run
write settle.raw v(ref) v(fb) v(vctrl) v(vcp) v(xlpf.zero_top) v(xlpf.zero_bottom) v(modulus)
rusage time
.endc
.end
