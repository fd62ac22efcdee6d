wake: ring, cancellation path, delay stage and buffer from the stopped ring's operating point
.include header.spice
.include cells.spice
.include wake_params.spice

.option method=trap
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0
* at ff the stopped ring's operating point on the bias block fails unless every node has a shunt
.option rshunt=1e10
.include start.spice

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* control at the channel's lock point, band and vga code as static levels
vtune tune vss {lock_vctrl}
rtune tune vctrl 1k
vband2 band2 vss {band2*vdd}
vband1 band1 vss {band1*vdd}
vband0 band0 vss {band0*vdd}
vcode3 vga3 vss {vga3*vdd}
vcode2 vga2 vss {vga2*vdd}
vcode1 vga1 vss {vga1*vdd}
vcode0 vga0 vss {vga0*vdd}

* ring enable from standby through the logic's output impedance
venable start vss pwl(0 0 {wake} 0 {wake + 15p} {vdd})
renable start en 1k

xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring
* divider input buffer
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2

xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim aux_bypass auxdelay
xmixer vdd vss lo_p lo_n p0 n0 mix_p mix_n mixer
xtia vdd vss mix_p mix_n phase_p phase_n nbias trim int_reset tia
xvga vdd vss phase_p phase_n vga3 vga2 vga1 vga0 idl_ref icorr cancel_en vga
xvcdl vdd vss p0 icorr idl_ref clk_late vcdl
xout vdd vss clk_late clk_out outbuf
clane clk_out vss 50f

* the path's controls: the auxiliary line's bypass held or released through the run, the integrator's
* reset released at reset_off and the correction enabled at cancel_on
vbypass bypass_source vss {bypass_held*vdd}
rbypass bypass_source aux_bypass 1k
vreset reset_source vss pwl(0 {vdd} {reset_off} {vdd} {reset_off + 15p} 0)
rreset reset_source int_reset 1k
vcancel cancel_source vss pwl(0 0 {cancel_on} 0 {cancel_on + 15p} {vdd})
rcancel cancel_source cancel_en 1k

.control
save v(p0) v(n0) v(clk_out) v(icorr) v(phase_p) v(phase_n) v(xvga.gate_p) v(xvga.gate_n) v(trim) v(xaux.vslow)
+ v(vctrl) v(xaux.xgate) v(xaux.nggate)
tran 1p $&tstop 0 $&tmax
write wake.raw
rusage time
.endc
.end
