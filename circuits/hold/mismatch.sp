hold mismatch: guard offset, leakage and droop over 30 fixed seeds of threshold offset
.include header.spice
.include cells.spice
.option method=trap
.csparam capacitance = {105p*cap_scale}

vsupply vdd 0 dc {vdd}
vlow vcal_lo 0 dc {0.4*vdd}
vmiddle vcal_mid 0 dc {0.5*vdd}
vhigh vcal_hi 0 dc {0.6*vdd}
vlevel low_source 0 dc 0
rlevel low_source logic_low 1k

* the dc values set the operating points in hold, the pwl the transient
* hold rises at 0.5 us, the pump node is pulled low or high at 1 us, droop from 1.5 us to 101.5 us
vhold_source hold_source 0 dc {vdd} pwl(0 0 0.5u 0 0.500015u {vdd})
rhold hold_source hold 1k
vpump_low pump_low 0 dc 0 pwl(0 0.35 1u 0.35 1.01u 0)
vpump_high pump_high 0 dc {vdd} pwl(0 0.35 1u 0.35 1.01u {vdd})
rpump_low pump_low vcp_low 1k
rpump_high pump_high vcp_high 1k
xlow vdd 0 vcp_low vctrl_low hold logic_low logic_low vcal_lo vcal_mid vcal_hi hold
xhigh vdd 0 vcp_high vctrl_high hold logic_low logic_low vcal_lo vcal_mid vcal_hi hold
xfilter_low vctrl_low logic_low 0 lpf
xfilter_high vctrl_high logic_low 0 lpf

* a source holds vctrl through 1 ohm for the leakage, and is cut off by 1 Tohm for the droop
vset set 0 dc 0.35
rset_low set vctrl_low 1
vset_high set set_high dc 0
rset_high set_high vctrl_high 1

.control
set devices = ( n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 )
set devices = ( $devices n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 )
set devices = ( $devices n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 )
option reltol=2e-4 itl1=1000 itl2=1000
let amps_per_mv = 1e-3*capacitance/100e-6

* case 0 nominal, 1 to 30 the seeds, 31 and 32 the guard's offset at three sigma either way
compose levels values 0.2 0.35 0.45 0.5
let offset = vector(33)
let leak_low = vector(132)
let leak_high = vector(132)
let droop_low = vector(33)
let droop_high = vector(33)
let sigma = 0
let case = 0
while case < 33
  if case > 0 & case < 31
    setseed $&case
  end
  foreach device $devices
    let fins = @n.xlow.{$device}[nfin]
    let shift = 0
    if case > 0 & case < 31
      let shift = sgauss(0)*0.025/sqrt(fins)
    end
    alter @n.xlow.{$device}[delvtrand] = $&shift
    alter @n.xhigh.{$device}[delvtrand] = $&shift
  end

  * a shift on the guard side's input moves the follower's offset one for one, the other way
  if case > 30
    let shift = (2*case - 63)*3*sigma
    alter @n.xlow.n28[delvtrand] = $&shift
    alter @n.xhigh.n28[delvtrand] = $&shift
  end

  * leakage out of vctrl at four control voltages
  alter rset_low = 1
  alter rset_high = 1
  let level = 0
  while level < 4
    let volts = levels[level]
    alter vset dc = $&volts
    op
    set low_now = "$&i(vset)"
    set high_now = "$&i(vset_high)"
    set offset_now = "$&v(xlow.guard)"
    setplot const
    destroy all
    let leak_high[4*case + level] = 1e9*$high_now
    let leak_low[4*case + level] = -1e9*($low_now + $high_now)
    if level = 1
      let offset[case] = 1000*($offset_now - 0.35)
    end
    let level = level + 1
  end

  * droop in hold on the filter alone
  alter rset_low = 1e12
  alter rset_high = 1e12
  tran 1n 101.5u 0 20n
  meas tran low_start find v(vctrl_low) at=1.5u
  meas tran low_end find v(vctrl_low) at=101.5u
  meas tran high_start find v(vctrl_high) at=1.5u
  meas tran high_end find v(vctrl_high) at=101.5u
  set low_start_now = "$&low_start"
  set low_end_now = "$&low_end"
  set high_start_now = "$&high_start"
  set high_end_now = "$&high_end"
  setplot const
  destroy all
  let droop_low[case] = 1000*($low_start_now - $low_end_now)
  let droop_high[case] = 1000*($high_start_now - $high_end_now)
  let offset_now = offset[case]
  let droop_low_now = droop_low[case]
  let droop_high_now = droop_high[case]
  echo case $&case offset_mv $&offset_now droop_mv $&droop_low_now $&droop_high_now

  * sigma of the seeded offset, for the two cases that follow
  if case = 30
    let offset_mean = mean(offset[1,30])
    let sigma = sqrt(mean((offset[1,30] - offset_mean)^2))/1000
  end
  let case = case + 1
end

* nominal figures
let offset_mv_nominal = offset[0]
let droop_mv_vcp0_nominal = droop_low[0]
let droop_mv_vcpvdd_nominal = droop_high[0]
echo "offset_mv_nominal = $&offset_mv_nominal"
echo "droop_mv_vcp0_nominal = $&droop_mv_vcp0_nominal"
echo "droop_mv_vcpvdd_nominal = $&droop_mv_vcpvdd_nominal"

* seeded spread, worst by magnitude with its sign
let offset_mv_sigma = 1000*sigma
let offset_mv_mean = offset_mean
echo "offset_mv_mean = $&offset_mv_mean"
echo "offset_mv_sigma = $&offset_mv_sigma"
let worst_offset = 0
let worst_low = 0
let worst_high = 0
let case = 1
while case < 31
  if abs(offset[case]) > abs(worst_offset)
    let worst_offset = offset[case]
  end
  if abs(droop_low[case]) > abs(worst_low)
    let worst_low = droop_low[case]
  end
  if abs(droop_high[case]) > abs(worst_high)
    let worst_high = droop_high[case]
  end
  let case = case + 1
end
let offset_mv_worst = worst_offset
let droop_mv_vcp0_worst = worst_low
let droop_mv_vcpvdd_worst = worst_high
echo "offset_mv_worst = $&offset_mv_worst"
echo "droop_mv_vcp0_worst = $&droop_mv_vcp0_worst"
echo "droop_mv_vcpvdd_worst = $&droop_mv_vcpvdd_worst"

* three sigma of the guard's offset, guard above vctrl (case 31) and below it (case 32)
let offset_mv_3sigma_above = offset[31]
let offset_mv_3sigma_below = offset[32]
let droop_mv_vcp0_3sigma_above = droop_low[31]
let droop_mv_vcp0_3sigma_below = droop_low[32]
let droop_mv_vcpvdd_3sigma_above = droop_high[31]
let droop_mv_vcpvdd_3sigma_below = droop_high[32]
echo "offset_mv_3sigma_above = $&offset_mv_3sigma_above"
echo "offset_mv_3sigma_below = $&offset_mv_3sigma_below"
echo "droop_mv_vcp0_3sigma_above = $&droop_mv_vcp0_3sigma_above"
echo "droop_mv_vcp0_3sigma_below = $&droop_mv_vcp0_3sigma_below"
echo "droop_mv_vcpvdd_3sigma_above = $&droop_mv_vcpvdd_3sigma_above"
echo "droop_mv_vcpvdd_3sigma_below = $&droop_mv_vcpvdd_3sigma_below"

* leakage over the window as droop in 100 us: nominal, worst seed and worst of the two three-sigma cases
let level = 0
while level < 4
  let millivolts = 1000*levels[level]
  let worst_seed = 0
  let worst_sigma = 0
  let case = 1
  while case < 33
    foreach side low high
      let value = leak_{$side}[4*case + level]
      if case < 31 & abs(value) > abs(worst_seed)
        let worst_seed = value
      end
      if case > 30 & abs(value) > abs(worst_sigma)
        let worst_sigma = value
      end
    end
    let case = case + 1
  end
  let nominal = leak_low[level]
  if abs(leak_high[level]) > abs(nominal)
    let nominal = leak_high[level]
  end
  let leak_na_nominal = nominal
  let leak_na_worst = worst_seed
  let leak_na_3sigma = worst_sigma
  let droop_mv_leak_nominal = 1e-9*nominal/amps_per_mv
  let droop_mv_leak_worst = 1e-9*worst_seed/amps_per_mv
  let droop_mv_leak_3sigma = 1e-9*worst_sigma/amps_per_mv
  echo "leak_na_nominal_v$&millivolts = $&leak_na_nominal"
  echo "leak_na_worst_v$&millivolts = $&leak_na_worst"
  echo "leak_na_3sigma_v$&millivolts = $&leak_na_3sigma"
  echo "droop_mv_leak_nominal_v$&millivolts = $&droop_mv_leak_nominal"
  echo "droop_mv_leak_worst_v$&millivolts = $&droop_mv_leak_worst"
  echo "droop_mv_leak_3sigma_v$&millivolts = $&droop_mv_leak_3sigma"
  let level = level + 1
end
rusage time
.endc
.end
