ring impulse sensitivity: small charge kicks at the ring's nodes across its cycle, against an unkicked run
.include header.spice
.include cells.spice
.include params.spice
.option method=trap
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0
.include start.spice

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* nbias at the bias block's own operating point; its 100 kHz low-pass holds it over the run
vnbias nbias vss {nbias}
vtune vctrl vss {vctrl}
vband2 band2 vss {band2*vdd}
vband1 band1 vss {band1*vdd}
vband0 band0 vss {band0*vdd}
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k
xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring

* tap loads as in the ring's testbench on the bias block
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* the auxiliary line's skew trim near the path servo's working point at typical
vtrim trim_set vss {0.41*vdd}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
clo_p lo_p vss 1f
clo_n lo_n vss 1f
cmixer n3 vss 0.5f

* kicks, charge scaled by kick_scale: 0 for the reference run, 1 for the kicked run
.include kicks.spice

.control
if seed_only > 0
  op
  print all
  rusage time
  quit
end
save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(xring.vt0) v(xring.vt1) v(xring.vt2) v(xring.vt3)
+ v(xring.vb0) v(xring.vb1) v(xring.vb2) v(xring.vb3) v(xring.m0) v(xring.k0) v(xring.x) v(xring.ng)
+ v(xring.dn0) v(xring.dp1) v(xring.dq1) v(xring.dp2) v(xring.dq2) v(xring.dp3) v(xring.dq3) v(xring.enb)
tran $&step_max $&stop 0 $&step_max
write isf.raw
rusage time
.endc
.end
