bias operating point by source stepping alone, as the decks with a stopped ring solve it
.include header.spice
.include cells.spice
.option noopiter gminsteps=0
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
.control
op
let nbias_v = v(nbias)
let nring_v = v(nring)
let kick_mv = 1e3*v(xbias.start)
let stack_ua = 1e6*abs(@n.xbias.n9[ids])
let timer_v = v(xbias.timer)
let bypass_v = v(xbias.bypass)
echo nbias_v = $&nbias_v
echo nring_v = $&nring_v
echo kick_mv = $&kick_mv
echo stack_ua = $&stack_ua
echo timer_v = $&timer_v
echo bypass_v = $&bypass_v
rusage time
.endc
.end
