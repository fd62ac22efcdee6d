duty cycle at the lane: ring, delay stage and output buffer at 4.4 GHz on the bias block's currents
.include header.spice
.include cells.spice
.include params.spice
.option method=trap
* at ff the operating point of the bias block and the stopped ring fails unless every node has a shunt;
* 10 Gohm passes 30 pA at 0.3 V
.option rshunt=1e10
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0

vsupply vdd 0 {vdd}
vground vss 0 0

xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* control, band code and enable through 1 kohm; the search starts the ring with a 15 ps edge at 20 ps,
* the mismatch runs hold it enabled and start from the nominal deck's running state
vtune tune vss {vctrl}
rtune tune vctrl 1k
vband2 code2 vss {band2*vdd}
vband1 code1 vss {band1*vdd}
vband0 code0 vss {band0*vdd}
rband2 code2 band2 1k
rband1 code1 band1 1k
rband0 code0 band0 1k
venable start vss pwl(0 {enabled*vdd} 20p {enabled*vdd} 35p {vdd})
renable start en 1k

xring vdd vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring

* tap loads: divider input buffer, auxiliary stage with the mixer lo port, mixer rf port
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* the auxiliary line's skew trim near the path servo's working point at typical
vtrim trim_set vss {0.41*vdd}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
clo_p lo_p vss 1f
clo_n lo_n vss 1f
crf_p n3 vss 0.5f
crf_n p3 vss 0.5f

* output path, the correction current idle: the VGA's balanced output adds nothing at icorr
xvcdl vdd vss p0 icorr idl_ref late vcdl
xbuffer vdd vss late out outbuf
clane out vss 50f

