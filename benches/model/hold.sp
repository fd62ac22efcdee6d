hold leakage: current drawn from vctrl in standby with the pump node pulled to either rail
.include header.spice
.include cells.spice
.include level.spice
.option method=trap

vsupply vdd 0 dc {vdd}
vlow vcal_lo 0 dc {0.4*vdd}
vmiddle vcal_mid 0 dc {0.5*vdd}
vhigh vcal_hi 0 dc {0.6*vdd}

* static controls through 1 kohm, as from a logic output
vhold_source hold_source 0 dc {vdd}
rhold hold_source hold 1k
vforce_source force_source 0 dc 0
rforce force_source force 1k

* vctrl held at the lock voltage, the pump node pulled through 1 kohm; positive leakage lowers vctrl
vlow_rail low_rail 0 dc 0
vhigh_rail high_rail 0 dc {vdd}
rpump_low low_rail vcp_low 1k
rpump_high high_rail vcp_high 1k
vctrl_low vctrl_low 0 dc {level}
vctrl_high vctrl_high 0 dc {level}
xlow vdd 0 vcp_low vctrl_low hold force force vcal_lo vcal_mid vcal_hi hold
xhigh vdd 0 vcp_high vctrl_high hold force force vcal_lo vcal_mid vcal_hi hold

.control
op
let leak_low = -1e9*i(vctrl_low)
let leak_high = -1e9*i(vctrl_high)
echo leakage_vcp_low_na = $&leak_low
echo leakage_vcp_high_na = $&leak_high
rusage time
.endc
.end
