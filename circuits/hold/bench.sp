hold bench: on-resistance, forced calibration voltages, droop in hold
.include header.spice
.include cells.spice
.option method=trap

vsupply vdd 0 dc {vdd}
vlow vcal_lo 0 dc {0.4*vdd}
vmiddle vcal_mid 0 dc {0.5*vdd}
vhigh vcal_hi 0 dc {0.6*vdd}

* static controls through 1 kohm, as from a logic output
vlevel low_source 0 dc 0
rlevel low_source logic_low 1k

* closed path at three control voltages, vctrl held by a source and a test current into vcp
vclosed200 vctrl_closed200 0 dc 0.2
vclosed350 vctrl_closed350 0 dc 0.35
vclosed500 vctrl_closed500 0 dc 0.5
iclosed200 0 vcp_closed200 dc 100u
iclosed350 0 vcp_closed350 dc 100u
iclosed500 0 vcp_closed500 dc 100u
vsense_closed vdd vdd_closed dc 0
xclosed200 vdd 0 vcp_closed200 vctrl_closed200 logic_low logic_low logic_low vcal_lo vcal_mid vcal_hi hold
xclosed350 vdd_closed 0 vcp_closed350 vctrl_closed350 logic_low logic_low logic_low vcal_lo vcal_mid vcal_hi hold
xclosed500 vdd 0 vcp_closed500 vctrl_closed500 logic_low logic_low logic_low vcal_lo vcal_mid vcal_hi hold

* every vctrl is loaded by the lpf subcircuit, and the ring's gate load is left out beside 105 pF

* force codes 01, 10, 11 for 8 us each from 0.1 us with hold low, then 128 uA of pump current into vcp
* 1 Mohm of pump output resistance to 0.35 V gives vctrl its operating point
vforce1_source force1_source 0 pwl(0 0 8.1u 0 8.100015u {vdd})
vforce0_source force0_source 0 pwl(0 0 0.1u 0 0.100015u {vdd} 8.1u {vdd} 8.100015u 0 16.1u 0 16.100015u {vdd})
rforce1 force1_source force1 1k
rforce0 force0_source force0 1k
vpump_rest pump_rest 0 dc 0.35
ipump 0 vcp_force pwl(0 0 24.1u 0 24.11u 128u)
rpump_rest pump_rest vcp_force 1meg
xforce vdd 0 vcp_force vctrl_force logic_low force1 force0 vcal_lo vcal_mid vcal_hi hold
xfilter_force vctrl_force logic_low 0 lpf

* the same sequence on the taps of the bias block, whose ladder is about 12 kohm at each tap
vlevel_high high_source 0 dc {vdd}
rlevel_high high_source logic_high 1k
xbias vdd 0 logic_high nbias nring icp_ref idl_ref ladder_lo ladder_mid ladder_hi bias
ipump_ladder 0 vcp_ladder pwl(0 0 24.1u 0 24.11u 128u)
rpump_ladder pump_rest vcp_ladder 1meg
xladder vdd 0 vcp_ladder vctrl_ladder logic_low force1 force0 ladder_lo ladder_mid ladder_hi hold
xfilter_ladder vctrl_ladder logic_low 0 lpf

* hold rises at 33 us, the pump node is pulled low or high at 33.5 us, droop from 34 us to 134 us
vhold_source hold_source 0 pwl(0 0 33u 0 33.000015u {vdd})
rhold hold_source hold 1k
vpump_low pump_low 0 pwl(0 0.35 33.5u 0.35 33.51u 0)
vpump_high pump_high 0 pwl(0 0.35 33.5u 0.35 33.51u {vdd})
rpump_low pump_low vcp_low 1k
rpump_high pump_high vcp_high 1k
xdroop_low vdd 0 vcp_low vctrl_low hold logic_low logic_low vcal_lo vcal_mid vcal_hi hold
xdroop_high vdd 0 vcp_high vctrl_high hold logic_low logic_low vcal_lo vcal_mid vcal_hi hold
xfilter_low vctrl_low logic_low 0 lpf
xfilter_high vctrl_high logic_low 0 lpf

.control
* closed on-resistance
op
let ron_ohm_v200 = (v(vcp_closed200) - v(vctrl_closed200))/100e-6
let ron_ohm_v350 = (v(vcp_closed350) - v(vctrl_closed350))/100e-6
let ron_ohm_v500 = (v(vcp_closed500) - v(vctrl_closed500))/100e-6
let supply_ua = 1e6*i(vsense_closed)
echo "ron_ohm_v200 = $&ron_ohm_v200"
echo "ron_ohm_v350 = $&ron_ohm_v350"
echo "ron_ohm_v500 = $&ron_ohm_v500"
echo "supply_ua = $&supply_ua"

* tight reltol for a droop of a few mV on 0.35 V, which then needs more op iterations at ff
option reltol=2e-4 itl1=1000 itl2=1000
tran 1n 134u 0 20n

* forced taps, each settled to 1 mV of its value at the end of the window
let supply = v(vdd)[0]
meas tran force_lo_v find v(vctrl_force) at=8.1u
meas tran force_mid_v find v(vctrl_force) at=16.1u
meas tran force_hi_v find v(vctrl_force) at=24.1u
meas tran force_pumped_v find v(vctrl_force) at=32.1u
let force_error_lo = abs(v(vctrl_force) - force_lo_v)
let force_error_mid = abs(v(vctrl_force) - force_mid_v)
let force_error_hi = abs(v(vctrl_force) - force_hi_v)
meas tran force_settled_lo when force_error_lo=1m cross=last from=0.1u to=8.1u
meas tran force_settled_mid when force_error_mid=1m cross=last from=8.1u to=16.1u
meas tran force_settled_hi when force_error_hi=1m cross=last from=16.1u to=24.1u
let force_settle_ns = 1e9*(force_settled_lo - 0.1e-6)
if 1e9*(force_settled_mid - 8.1e-6) > force_settle_ns
  let force_settle_ns = 1e9*(force_settled_mid - 8.1e-6)
end
if 1e9*(force_settled_hi - 16.1e-6) > force_settle_ns
  let force_settle_ns = 1e9*(force_settled_hi - 16.1e-6)
end
let force_pump_shift_mv = 1000*(force_pumped_v - force_hi_v)
echo "force_settle_ns = $&force_settle_ns"
echo "force_pump_shift_mv = $&force_pump_shift_mv"

* the same on the bias block's ladder
meas tran ladder_lo_v find v(vctrl_ladder) at=8.1u
meas tran ladder_mid_v find v(vctrl_ladder) at=16.1u
meas tran ladder_hi_v find v(vctrl_ladder) at=24.1u
meas tran ladder_pumped_v find v(vctrl_ladder) at=32.1u
let ladder_error_lo = abs(v(vctrl_ladder) - ladder_lo_v)
let ladder_error_mid = abs(v(vctrl_ladder) - ladder_mid_v)
let ladder_error_hi = abs(v(vctrl_ladder) - ladder_hi_v)
meas tran ladder_settled_lo when ladder_error_lo=1m cross=last from=0.1u to=8.1u
meas tran ladder_settled_mid when ladder_error_mid=1m cross=last from=8.1u to=16.1u
meas tran ladder_settled_hi when ladder_error_hi=1m cross=last from=16.1u to=24.1u
let ladder_settle_ns = 1e9*(ladder_settled_lo - 0.1e-6)
if 1e9*(ladder_settled_mid - 8.1e-6) > ladder_settle_ns
  let ladder_settle_ns = 1e9*(ladder_settled_mid - 8.1e-6)
end
if 1e9*(ladder_settled_hi - 16.1e-6) > ladder_settle_ns
  let ladder_settle_ns = 1e9*(ladder_settled_hi - 16.1e-6)
end
let ladder_pump_shift_mv = 1000*(ladder_pumped_v - ladder_hi_v)
echo "ladder_settle_ns = $&ladder_settle_ns"
echo "ladder_pump_shift_mv = $&ladder_pump_shift_mv"

let force_lo_error_mv = 1000*(force_lo_v - 0.4*supply)
let force_mid_error_mv = 1000*(force_mid_v - 0.5*supply)
let force_hi_error_mv = 1000*(force_hi_v - 0.6*supply)
echo "force_lo_error_mv = $&force_lo_error_mv"
echo "force_mid_error_mv = $&force_mid_error_mv"
echo "force_hi_error_mv = $&force_hi_error_mv"

* droop over 100 us in hold
meas tran hold_before find v(vctrl_low) at=32.99u
meas tran low_start find v(vctrl_low) at=34u
meas tran low_end find v(vctrl_low) at=134u
meas tran high_start find v(vctrl_high) at=34u
meas tran high_end find v(vctrl_high) at=134u
let pedestal_mv = 1000*(low_start - hold_before)
let droop_mv_vcp0 = 1000*(low_start - low_end)
let droop_mv_vcpvdd = 1000*(high_start - high_end)
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv_vcp0 = $&droop_mv_vcp0"
echo "droop_mv_vcpvdd = $&droop_mv_vcpvdd"
rusage time
.endc
.end
