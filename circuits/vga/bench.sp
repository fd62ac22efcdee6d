vga bench: transconductance against code at 10 mhz into the delay stage, and power
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vblock vdd_vga 0 {vdd}

* idl_ref from an ideal k*vdd/R sink, as the bias block delivers it
nref idl_ref idl_ref vdd vdd pmos_lvt l=42n nfin=4
iref idl_ref 0 {10u*vdd/0.7/res_scale}

* differential input at the integrator's output common mode behind 5 kohm of source resistance;
* the inputs are ac-coupled, so the transconductance is taken at 10 mhz
vcommon common 0 {0.61*vdd}
vdiff diff 0 dc 0 ac 1
epositive drive_p common diff 0 0.5
enegative drive_n common diff 0 -0.5
rpositive drive_p in_p {5k*res_scale}
rnegative drive_n in_n {5k*res_scale}

vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xdut vdd_vga 0 in_p in_n code3 code2 code1 code0 idl_ref icorr_out vdd vga
vsense icorr_out icorr 0

* load: the delay stage netlist, clock held low
vidle idle 0 0
xload vdd 0 idle icorr idl_ref delay_out vcdl

.control
set width=200
setplot new
set results_plot = $curplot
let gm = vector(16)

op
let supply = v(vdd)
let power = -1e3*i(vblock)*v(vdd)
let zero = 1e6*i(vsense)
set supply_value = "$&supply"
set power_value = "$&power"
set zero_value = "$&zero"
setplot $results_plot
let supply = $supply_value

let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  ac lin 1 10meg 10meg
  let slope = 1e3*mag(i(vsense))
  set slope_value = "$&slope"
  setplot $results_plot
  let gm[code] = $slope_value
  let code = code + 1
end

let steps = vector(15)
let index = 0
while index < 15
  let steps[index] = 100*(gm[index + 1]/gm[index] - 1)
  let index = index + 1
end
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let power = $power_value
let zero = $zero_value
print gm steps
let code = 0
while code < 16
  let value = gm[code]
  echo "gm_ma_per_v_code$&code = $&value"
  let code = code + 1
end
echo "step_pct_min = $&step_min"
echo "step_pct_max = $&step_max"
echo "icorr_zero_ua = $&zero"
echo "power_mw = $&power"
rusage time
.endc
.end
