bias testbench: mirrored currents, ladder taps, power and start-up
.include header.spice
.include cells.spice

.option method=trap
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* loads: one device each for the ring nbias leg, a pbias leg, one pump unit and the delay stage reference leg,
* drains held at mid-supply, and the pmos loads on a supply of their own so power_mw is the block alone
vmid mid 0 0.35
vload vddload 0 {vdd}
vn mid nload 0
vp pload mid 0
vcp mid cpload 0
vdl dlload mid 0
Nnbias nload nbias vss vss nmos_lvt l=42n nfin=4
Npbias pload pbias vddload vddload pmos_lvt l=42n nfin=4
Nicp cpload icp_ref vss vss nmos_lvt l=42n nfin=4
Nidl dlload idl_ref vddload vddload pmos_lvt l=42n nfin=4

* start-up: a second copy from all nodes at zero with the supply ramped over 100 ns, en tied to vdd
vramp ramp 0 pwl(0 0 100n {vdd})
xstart ramp vss ramp startn startp startcp startdl startlo startmid starthi bias
vsn mid2 startnload 0
Nstart startnload startn vss vss nmos_lvt l=42n nfin=4
vmid2 mid2 0 0.35

* shutdown: a third copy with en low on a supply of its own
voff vddoff 0 {vdd}
xoff vddoff vss vss offn offp offcp offdl offlo offmid offhi bias

.control
op
let supply = v(vdd)
let i_nbias = 1e6*i(vn)
let i_pbias = 1e6*i(vp)
let i_cp = 1e6*i(vcp)
let i_dl = 1e6*i(vdl)
let lo = v(vcal_lo)/supply
let mid = v(vcal_mid)/supply
let hi = v(vcal_hi)/supply
let power = -1e3*supply*i(vsupply)
echo i_nbias_ua = $&i_nbias
echo i_pbias_ua = $&i_pbias
echo i_cp_ref_ua = $&i_cp
echo i_dl_ref_ua = $&i_dl
echo vcal_lo_frac = $&lo
echo vcal_mid_frac = $&mid
echo vcal_hi_frac = $&hi
echo power_mw = $&power
let offpower = -1e6*supply*i(voff)
echo power_off_uw = $&offpower
set nbias_op = "$&i_nbias"
destroy all

tran 0.1n 300n 0 0.2n uic
meas tran startup find i(vsn) at=300n
let started = (startup gt 0.9e-6*$nbias_op) and (startup lt 1.1e-6*$nbias_op)
echo startup_ok = $&started
rusage time
.endc
.end
