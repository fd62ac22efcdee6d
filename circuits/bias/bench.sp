bias testbench: mirrored currents, ladder taps, power, low-pass corners and start-up
.include header.spice
.include cells.spice

.option method=trap
vsupply vdd 0 dc {vdd} ac 1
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
Nnbias nload nbias nloaddeg vss nmos_lvt l=42n nfin=16
rnbias nloaddeg vss {160k/16*res_scale}
Npbias pload pbias vddload vddload pmos_lvt l=42n nfin=4
Nicp cpload icp_ref vss vss nmos_lvt l=42n nfin=4
Nidl dlload idl_ref vddload vddload pmos_lvt l=42n nfin=4

* start-up: a second copy whose supply starts at zero and ramps over 100 ns, en tied to its supply
vramp ramp 0 pwl(0 0 100n {vdd})
xstart ramp vss ramp startn startp startcp startdl startlo startmid starthi bias
vsn mid2 startnload 0
vscp mid2 startcpload 0
vsdl startdlload mid2 0
Nstart startnload startn startndeg vss nmos_lvt l=42n nfin=16
rstartn startndeg vss {160k/16*res_scale}
Nstartcp startcpload startcp vss vss nmos_lvt l=42n nfin=4
Nstartdl startdlload startdl vddload vddload pmos_lvt l=42n nfin=4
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
let filter_drop_nbias = 1e6*(v(xbias.nbiasdiode) - v(nbias))
let filter_drop_idl = 1e6*(v(xbias.dlgate) - v(idl_ref))
echo nbias_filter_drop_uv = $&filter_drop_nbias
echo idl_filter_drop_uv = $&filter_drop_idl
set nbias_ref = "$&i(vn)"
set cp_ref = "$&i(vcp)"
set dl_ref = "$&i(vdl)"

* low-pass corners: each port against the node before its filter, driven from the supply
* idl_ref and its filter capacitor sit on vdd, so both are taken from vdd
ac dec 20 1k 100meg
let gain = mag(v(nbias)/v(xbias.nbiasdiode))
let idl_gain = mag((v(idl_ref) - v(vdd))/(v(xbias.dlgate) - v(vdd)))
let hertz = frequency
let ratio = gain
let result = 0
let index = 1
while index < length(ratio)
  if result = 0
    if ratio[index] < 0.7071
      let fraction = (ln(ratio[index - 1]) - ln(0.7071))/(ln(ratio[index - 1]) - ln(ratio[index]))
      let result = exp(ln(hertz[index - 1]) + fraction*(ln(hertz[index]) - ln(hertz[index - 1])))/1e3
    end
  end
  let index = index + 1
end
let nbias_corner_khz = result
let nbias_gain_1mhz = ratio[60]
echo nbias_corner_khz = $&nbias_corner_khz
echo nbias_gain_1mhz = $&nbias_gain_1mhz

let ratio = idl_gain
let result = 0
let index = 1
while index < length(ratio)
  if result = 0
    if ratio[index] < 0.7071
      let fraction = (ln(ratio[index - 1]) - ln(0.7071))/(ln(ratio[index - 1]) - ln(ratio[index]))
      let result = exp(ln(hertz[index - 1]) + fraction*(ln(hertz[index]) - ln(hertz[index - 1])))/1e3
    end
  end
  let index = index + 1
end
let idl_corner_khz = result
let idl_gain_1mhz = ratio[60]
echo idl_corner_khz = $&idl_corner_khz
echo idl_gain_1mhz = $&idl_gain_1mhz

* start-up: last time each copy is more than 1% from its operating point, from the start of the supply ramp
tran 1n 30u 0 1n
let error_n = abs(i(vsn)/$nbias_ref - 1)
let error_cp = abs(i(vscp)/$cp_ref - 1)
let error_dl = abs(i(vsdl)/$dl_ref - 1)
let settle = vector(3)
let column = 0
foreach name error_n error_cp error_dl
  let error = $name
  let index = length(time) - 1
  while index > 0
    if error[index] > 0.01
      let settle[column] = time[index]
      let index = 0
    end
    let index = index - 1
  end
  let column = column + 1
end
let startup_nbias_us = settle[0]*1e6
let startup_cp_us = settle[1]*1e6
let startup_dl_us = settle[2]*1e6
let final_n = i(vsn)[length(time) - 1]/$nbias_ref
let final_cp = i(vscp)[length(time) - 1]/$cp_ref
let final_dl = i(vsdl)[length(time) - 1]/$dl_ref
echo startup_nbias_us = $&startup_nbias_us
echo startup_cp_us = $&startup_cp_us
echo startup_dl_us = $&startup_dl_us
let started = (abs(final_n - 1) lt 0.01) and (abs(final_cp - 1) lt 0.01) and (abs(final_dl - 1) lt 0.01)
echo startup_ok = $&started
rusage time
.endc
.end
