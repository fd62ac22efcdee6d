loop fit: the whole deck with vctrl held, ring and divider released from standby
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* operating point seeded from the same deck with a shunt on every node
.include start.spice

* integrator, servo and vga inputs at the path's working point, as the stopped ring would drive the
* integrator to a rail
.include slow.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* control held at two points, stepped after the first divider edge
vtune vctrl 0 pwl(0 {fit_low} {fit_switch} {fit_low} {fit_switch + 10p} {fit_high})

* reference low until one edge after the ring is measured, to time its pad and buffer
vref ref_source 0 pwl(0 0 {fit_reference} 0 {fit_reference + 20p} {vdd})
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
vvga3 vga3 0 {vdd*vga_bit3}
vvga2 vga2 0 {vdd*vga_bit2}
vvga1 vga1 0 {vdd*vga_bit1}
vvga0 vga0 0 {vdd*vga_bit0}

* modulus the modulator holds through its reset
vmod4 modulus4 0 {vdd*modulus_bit4}
vmod3 modulus3 0 {vdd*modulus_bit3}
vmod2 modulus2 0 {vdd*modulus_bit2}
vmod1 modulus1 0 {vdd*modulus_bit1}
vmod0 modulus0 0 {vdd*modulus_bit0}

* started in lock: hold open, no force, no gear shift, the cancellation path released and enabled
xdut vdd vss ref vdd ring_en div_rst vss vss vss vss vss vss vss vdd band2 band1 band0
+ code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vga3 vga2 vga1 vga0 vctrl div clk_out pll_top

* KLU is left out: with it the seeded operating point fails at tt on some control voltages
.option method=trap reltol=1e-3
.save v(ref) v(div) v(xdut.p0) v(xdut.xvga.gate_p) v(xdut.xvga.gate_n) v(xdut.xvga.vref)
.tran 1p {fit_stop} 0 {fit_step}

.control
run
write fit.raw v(ref) v(div) v(xdut.p0) v(xdut.xvga.gate_p) v(xdut.xvga.gate_n) v(xdut.xvga.vref)
rusage time
.endc
.end
