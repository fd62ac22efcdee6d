ring noise sources: device noise at the ring's nodes held at points of its cycle, weighted by each node's impulse sensitivity
.include header.spice
.include cells.spice
.include params.spice
.option noopiter gminsteps=0
.include start.spice

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* the bias block drives nbias, so its own noise reaches the ring through the low-pass
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
vtune vctrl vss {vctrl} ac 1
vband2 band2 vss {band2*vdd}
vband1 band1 vss {band1*vdd}
vband0 band0 vss {band0*vdd}
venable en vss {vdd}
xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* the auxiliary line's skew trim near the path servo's working point at typical
vtrim trim_set vss {0.41*vdd}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
clo_p lo_p vss 1f
clo_n lo_n vss 1f
cmixer n3 vss 0.5f

* every switching node and the two mirror gates held at one point of the cycle; hold_NODE and
* weight_NODE are set per point, and out is the sum of each hold current times its node's
* sensitivity (rad/C), the ring's frequency noise in rad/s
.include holds.spice

.control
let point = 0
while point < points
  * $name[...] would index the variable's word list, so each vector is copied before it is indexed
  foreach name $held
    let chosen = hold_$name
    alter vhold_$name dc = chosen[point]
    let chosen = weight_$name
    alter vweight_$name dc = chosen[point]
  end
  noise v(out) vtune dec 1 $&low $&high 1
  setplot noise1
  write noise$&point{}.raw
  setplot const
  destroy all
  let point = point + 1
end
rusage time
.endc
.end
