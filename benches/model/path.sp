cancellation path on transistors: ring, auxiliary line, mixer, integrator, vga, delay stage and buffer on the bias block
.include header.spice
.include cells.spice
.include path_params.spice

.option method=trap
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0
* at ff the stopped ring's operating point on the bias block fails unless every node has a shunt;
* 10 Gohm passes 30 pA at 0.3 V
.option rshunt=1e10
.include start.spice

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* control through 1 kohm with its modulation, band and vga code as static levels
.include stimulus.spice
rtune tune vctrl 1k
vband2 band2 vss {band2*vdd}
vband1 band1 vss {band1*vdd}
vband0 band0 vss {band0*vdd}
vcode3 vga3 vss {vga3*vdd}
vcode2 vga2 vss {vga2*vdd}
vcode1 vga1 vss {vga1*vdd}
vcode0 vga0 vss {vga0*vdd}
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k

xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring
* divider input buffer
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2

xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
xmixer vdd vss lo_p lo_n p0 n0 mix_p mix_n mixer
xtia vdd vss mix_p mix_n phase_p phase_n nbias trim vss tia
xvga vdd vss phase_p phase_n vga3 vga2 vga1 vga0 idl_ref icorr vdd vga
xvcdl vdd vss p0 icorr idl_ref clk_late vcdl
xout vdd vss clk_late clk_out outbuf
clane clk_out vss 50f

.control
save v(p0) v(n0) v(p2) v(n2) v(phase_p) v(phase_n) v(xtia.sum_p) v(xtia.sum_n) v(xvga.gate_p) v(xvga.gate_n)
+ v(xvga.vref) v(trim)
if measuring > 0
  save v(clk_out) v(icorr) v(tune)
end
tran 0.5p $&tstop 0 $&tmax
write path.raw
rusage time
.endc
.end
