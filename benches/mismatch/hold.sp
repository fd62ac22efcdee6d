mismatch hold: current drawn from vctrl in standby over fixed seeds of threshold offset
.include header.spice
.include cells.spice
.include offsets.spice
.include start.spice
.csparam cap_scale_now = {cap_scale}

vsupply vdd 0 {vdd}
vground vss 0 0

* calibration taps from the bias block, the force paths open as in standby
xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* static controls through 1 kohm, as from a logic output
vhold_source hold_source 0 {vdd}
rhold hold_source hold 1k
vforce_source force_source 0 0
rforce force_source force 1k

* vctrl held at 0.35 V, the pump node pulled to either rail through 1 kohm; positive leakage lowers vctrl
vlow_rail low_rail 0 0
vhigh_rail high_rail 0 {vdd}
rpump_low low_rail vcp_low 1k
rpump_high high_rail vcp_high 1k
vctrl_low vctrl_low 0 0.35
vctrl_high vctrl_high 0 0.35
xlow vdd vss vcp_low vctrl_low hold force force vcal_lo vcal_mid vcal_hi hold
xhigh vdd vss vcp_high vctrl_high hold force force vcal_lo vcal_mid vcal_hi hold

.control
* the seeding run solves the nominal circuit once; its nodes then start each seed's operating point,
* which at -40 C otherwise needs gmin stepping every time
if seeding = 1
  op
  write seed.raw
  rusage time
  quit
end

echo cap_scale = $&cap_scale_now > figures.txt

* case 0 is the nominal circuit, the others the fixed seeds; both hold instances take the same offsets
let case = 0
while case <= last_seed
  let scale = sigma
  if case = 0
    let scale = 0
  else
    setseed $&case
  end
  foreach device $bias_devices
    let shift = scale*sgauss(0)/sqrt(@n.xbias.{$device}[nfin])
    alter @n.xbias.{$device}[delvtrand] = $&shift
  end
  foreach device $hold_devices
    let shift = scale*sgauss(0)/sqrt(@n.xlow.{$device}[nfin])
    alter @n.xlow.{$device}[delvtrand] = $&shift
    alter @n.xhigh.{$device}[delvtrand] = $&shift
  end
  op
  let low = -1e9*i(vctrl_low)
  let high = -1e9*i(vctrl_high)
  echo leak_vcp_low_s{$&case}_na = $&low >> figures.txt
  echo leak_vcp_high_s{$&case}_na = $&high >> figures.txt
  setplot const
  destroy all
  let case = case + 1
end
rusage time
.endc
.end
