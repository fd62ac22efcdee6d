auxiliary line impulse sensitivity: charge kicks into its stage a output across the ring's cycle
.include header.spice
.include cells.spice
.include path_params.spice
.option method=trap
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0
* at ff the stopped ring's operating point on the bias block fails unless every node has a shunt
.option rshunt=1e10

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
vtune vctrl vss {lock_vctrl}
vband2 band2 vss {band2*vdd}
vband1 band1 vss {band1*vdd}
vband0 band0 vss {band0*vdd}
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k
xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring

* p0 and n0 loads as in the path: divider buffer, auxiliary line and mixer
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* the line's trim at the servo's working point from the path run
vtrim trim_set vss {lock_trim}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
rmix_p mix_p mid 150
rmix_n mix_n mid 150
vmid mid vss {vdd/2}
xmixer vdd vss lo_p lo_n p0 n0 mix_p mix_n mixer

* kicks, charge scaled by kick_scale: 0 for the reference run, 1 for the kicked run
.include kicks.spice

.control
save v(p0) v(n0) v(lo_p) v(lo_n)
tran 0.5p $&tstop 0 $&tmax
write aux_isf.raw
rusage time
.endc
.end
