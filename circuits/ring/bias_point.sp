bias block operating point: nring for the ring's noise decks
.include header.spice
.include cells.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
.control
op
* the ring's own port, under the name that the noise decks read
let nbias_v = v(nring)
echo nbias_v = $&nbias_v
rusage time
.endc
.end
