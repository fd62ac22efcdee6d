vga bench: transconductance against code, step between codes and offset, loaded by the delay stage
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vblock vdd_vga 0 {vdd}

* idl_ref from an ideal k*vdd/R sink, as the bias block delivers it
nref idl_ref idl_ref vdd vdd pmos_lvt l=42n nfin=4
iref idl_ref 0 {10u*vdd/0.7/res_scale}

* differential input around vdd/2 behind 5 kohm of source resistance
vcommon common 0 {vdd/2}
vdiff diff 0 0
epositive drive_p common diff 0 0.5
enegative drive_n common diff 0 -0.5
rpositive drive_p in_p {5k*res_scale}
rnegative drive_n in_n {5k*res_scale}

vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xdut vdd_vga 0 in_p in_n code3 code2 code1 code0 idl_ref icorr_out vga
vsense icorr_out icorr 0

* load: the delay stage netlist, clock held low
vidle idle 0 0
xload vdd 0 idle icorr idl_ref delay_out vcdl

.control
set width=200
setplot new
set results_plot = $curplot
let gm = vector(16)
let zero = vector(16)

op
let supply = v(vdd)
set supply_value = "$&supply"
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
  dc vdiff -0.01 0.01 0.01
  let current = i(vsense)
  let slope = 1e3*(current[2] - current[0])/0.02
  let middle = 1e6*current[1]
  set slope_value = "$&slope"
  set middle_value = "$&middle"
  setplot $results_plot
  let gm[code] = $slope_value
  let zero[code] = $middle_value
  let code = code + 1
end

* full-scale output and supply at code 15
dc vdiff -0.1 0.1 0.1
let current = i(vsense)
let full_pos = 1e6*current[2]
let full_neg = 1e6*current[0]
let power = -1e3*i(vblock)[1]*v(vdd)[1]
set full_pos_value = "$&full_pos"
set full_neg_value = "$&full_neg"
set power_value = "$&power"

* base current of the delay stage, six idl_ref units
let base = 6e6*@iref[dc]
set base_value = "$&base"
setplot $results_plot

let steps = vector(15)
let index = 0
while index < 15
  let steps[index] = 100*(gm[index + 1]/gm[index] - 1)
  let index = index + 1
end
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let zero_worst = vecmax(abs(zero))
let gm_code0 = gm[0]
let gm_code8 = gm[8]
let gm_code15 = gm[15]
let zero_code8 = zero[8]
let full_pos = $full_pos_value
let full_neg = $full_neg_value
let base_ua = $base_value
let full_pct = 100*full_pos/base_ua
let power = $power_value

print gm steps zero
echo "gm_ua_per_mv_code0 = $&gm_code0"
echo "gm_ua_per_mv_code8 = $&gm_code8"
echo "gm_ua_per_mv_code15 = $&gm_code15"
echo "step_pct_min = $&step_min"
echo "step_pct_max = $&step_max"
echo "icorr_zero_ua = $&zero_code8"
echo "icorr_zero_worst_ua = $&zero_worst"
echo "icorr_full_pos_ua = $&full_pos"
echo "icorr_full_neg_ua = $&full_neg"
echo "icorr_full_pct_of_base = $&full_pct"
echo "power_mw = $&power"
rusage time
.endc
.end
