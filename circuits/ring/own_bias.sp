ring on the bias block's nbias against an ideal nbias, at the loop's band and control voltage
.include header.spice
.include cells.spice
.option method=trap
* at ff the operating point of the stopped ring on the bias block fails unless every node has a shunt;
* 10 Gohm passes 30 pA at 0.3 V
.option rshunt=1e10
.csparam supply = {vdd}

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0
vtune tune vss 0.3614
rtune tune vctrl 1k
vband2 band2 vss 0
vband1 band1 vss {vdd}
vband0 band0 vss 0
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k

* ring and its taps' loads on the bias block's own nbias
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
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

* the same on an ideal 10 uA diode with the copies' degeneration, as in the ring testbench
ibias vdd ideal_nbias 10u
Nbias ideal_nbias ideal_nbias biasdeg vss nmos_lvt l=42n nfin=16
rbias_deg biasdeg vss {160k/16*res_scale}
xring_ideal vddring vss en vctrl band2 band1 band0 ideal_nbias q3 q2 q1 q0 m3 m2 m1 m0 ring
Nbufp_ideal bufout_ideal q0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn_ideal bufout_ideal q0 vss vss nmos_lvt l=21n nfin=2
xaux_ideal vdd vss vctrl band2 band1 band0 ideal_nbias q0 m0 lo_p_ideal lo_n_ideal trim vss auxdelay
clo_p_ideal lo_p_ideal vss 1f
clo_n_ideal lo_n_ideal vss 1f
cmixer_ideal m3 vss 0.5f

.control
save v(p0) v(q0) v(nbias) v(ideal_nbias)
* 1 ps steps at the fast corner, where longer ones stall at the nbias node
let step = 3p
if supply > 0.72
  let step = 1p
end
tran 0.5p 3n 0 $&step
meas tran own_first when v(p0)=0.35 rise=4
meas tran own_last when v(p0)=0.35 rise=9
meas tran ideal_first when v(q0)=0.35 rise=4
meas tran ideal_last when v(q0)=0.35 rise=9
let f_own = 5/(own_last - own_first)/1e9
let f_ideal = 5/(ideal_last - ideal_first)/1e9
let shift = 100*(f_own/f_ideal - 1)
let own_nbias = v(nbias)[length(v(nbias)) - 1]
let ideal_nbias = v(ideal_nbias)[length(v(ideal_nbias)) - 1]
echo f_own_nbias_ghz = $&f_own
echo f_ideal_nbias_ghz = $&f_ideal
echo own_against_ideal_pct = $&shift
echo own_nbias_v = $&own_nbias
echo ideal_nbias_v = $&ideal_nbias
rusage time
.endc
.end
