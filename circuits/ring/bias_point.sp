bias block operating point: nbias for the ring's noise decks
.include header.spice
.include cells.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
.control
op
let nbias_v = v(nbias)
echo nbias_v = $&nbias_v
rusage time
.endc
.end
