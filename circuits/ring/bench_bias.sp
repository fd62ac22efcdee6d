ring on the bias block's nbias: tuning table, band edges, overlap, gain at the lock points, power and stop state
.include header.spice
.include cells.spice
.option method=trap
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0
.csparam supply = {vdd}

* supplies, the ring on a source of its own for its power
vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* nbias from the bias block itself, in place of the ideal 10 uA diode of bench.sp
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* control through 1 kohm, the filter's own resistance in a dc sweep
vtune tune vss 0.35
rtune tune vctrl 1k

* band code and enable through 1 kohm, enable with a 15 ps edge at 20 ps
vband2 code2 vss 0
vband1 code1 vss 0
vband0 code0 vss 0
rband2 code2 band2 1k
rband1 code1 band1 1k
rband0 code0 band0 1k
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k

xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring

* p0 load: divider input buffer as an inverter of 4 and 2 fins, and the auxiliary delay on p0 and n0
* with the mixer lo port as 1 fF a side
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* the auxiliary line's skew trim near the path servo's working point at typical
vtrim trim_set vss {0.41*vdd}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
clo_p lo_p vss 1f
clo_n lo_n vss 1f
* n3 load: mixer rf port as 0.5 fF
cmixer n3 vss 0.5f

.control
compose vpoints values 0.20 0.30 0.35 0.40 0.50
compose millivolts values 200 300 350 400 500
let table = vector(40)
let failures = 0
let fprevious = 2.2e9
* 3 ps steps are 50 a cycle at the top band; at the fast corner (0.735 V, -40 C) steps of 2 ps
* and more stall at the nbias node, so that corner runs at 1 ps
let step = 3p
if supply > 0.72
  let step = 1p
end
save v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3) i(vring)

* each run stops a little after the 9th edge, timed from the slower point before it
* band 4 at 0.40 V, next to the 4.3125 GHz lock point, runs to the 20th edge for the settled frequency and the power
let band = 0
while band < 8
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vband2 dc = bit2*supply
  alter vband1 dc = bit1*supply
  alter vband0 dc = bit0*supply
  let point = 0
  while point < 5
    let vc = vpoints[point]
    alter vtune dc = vc
    let long = 0
    if band = 4
      if point = 3
        let long = 1
      end
    end
    let tstop = 9.6/fprevious + 0.15n
    if long > 0
      let tstop = 21/fprevious + 0.2n
    end
    tran 0.5p $&tstop 0 $&step
    meas tran tfirst when v(p0)=0.35 rise=4
    meas tran tlast when v(p0)=0.35 rise=9
    let f = 5/(tlast - tfirst)
    set frequency = "$&f"
    if long > 0
      meas tran tenth when v(p0)=0.35 rise=10
      meas tran twentieth when v(p0)=0.35 rise=20
      meas tran iring avg i(vring) from=tenth to=twentieth
      let f_late = 10/(twentieth - tenth)
      let power = -iring*supply*1e3
      echo f_b4_v400_edges10to20 = $&f_late
      echo power_mw = $&power
      * tap spacing: delay of each stage between differential crossings, against an eighth of the period
      let diff0 = v(p0) - v(n0)
      let diff1 = v(p1) - v(n1)
      let diff2 = v(p2) - v(n2)
      let diff3 = v(p3) - v(n3)
      meas tran tc3 when diff3=0 fall=12
      meas tran tc0 when diff0=0 rise=1 td=$&tc3
      meas tran tc1 when diff1=0 rise=1 td=$&tc0
      meas tran tc2 when diff2=0 rise=1 td=$&tc1
      meas tran tc3b when diff3=0 rise=1 td=$&tc2
      let eighth = 1/f_late/8
      let stage0_delay = (tc0 - tc3)*1e12
      let stage1_delay = (tc1 - tc0)*1e12
      let stage2_delay = (tc2 - tc1)*1e12
      let stage3_delay = (tc3b - tc2)*1e12
      let spread = vector(4)
      let spread[0] = stage0_delay
      let spread[1] = stage1_delay
      let spread[2] = stage2_delay
      let spread[3] = stage3_delay
      let tap_error = vecmax(abs(spread/(eighth*1e12) - 1))*45
      echo stage0_delay_ps = $&stage0_delay
      echo stage1_delay_ps = $&stage1_delay
      echo stage2_delay_ps = $&stage2_delay
      echo stage3_delay_ps = $&stage3_delay
      echo tap_spacing_error_deg = $&tap_error
    end
    setplot const
    destroy all
    let table[band*5 + point] = $frequency
    if $frequency < 1e9
      let failures = failures + 1
    end
    let mv = millivolts[point]
    echo f_b$&band{}_v$&mv{} = $frequency
    let fprevious = table[band*5 + point]
    if point = 4
      let fprevious = table[band*5]
    end
    let point = point + 1
  end
  let band = band + 1
end
echo measure_failures = $&failures

* band edges and the least overlap of adjacent bands over 0.20 to 0.50 V
let band_low_ghz = table[0]/1e9
let band_high_ghz = table[39]/1e9
let overlap = 1e3
let band = 0
while band < 7
  let low0 = table[band*5]
  let high0 = table[band*5 + 4]
  let low1 = table[band*5 + 5]
  let high1 = table[band*5 + 9]
  let span = high0 - low0
  if high1 - low1 < span
    let span = high1 - low1
  end
  let share = (high0 - low1)/span*100
  if share < overlap
    let overlap = share
  end
  let band = band + 1
end
let band_overlap_pct = overlap
echo band_low_ghz = $&band_low_ghz
echo band_high_ghz = $&band_high_ghz
echo band_overlap_pct = $&band_overlap_pct

* lock points: the band whose lock voltage lies nearest 0.35 V, with the local gain there
* the pump code is left unclamped, so a gain too low to trim reads above 63
compose targets values 3.6e9 4.0e9 4.3125e9 4.4e9
compose ratios values 14.4 16 17.25 17.6
let least_code = 1e3
let greatest_code = 0
let target = 0
while target < 4
  let ftarget = targets[target]
  let lockband = -1
  let lockv = 0
  let lockgain = 0
  let band = 0
  while band < 8
    let point = 0
    while point < 4
      let fa = table[band*5 + point]
      let fb = table[band*5 + point + 1]
      if fa <= ftarget
        if ftarget < fb
          let va = vpoints[point]
          let vb = vpoints[point + 1]
          let vlock = va + (ftarget - fa)/(fb - fa)*(vb - va)
          let better = 0
          if lockband < 0
            let better = 1
          end
          if abs(vlock - 0.35) < abs(lockv - 0.35)
            let better = 1
          end
          if better > 0
            let lockband = band
            let lockv = vlock
            let lockgain = (fb - fa)/(vb - va)
          end
        end
      end
      let point = point + 1
    end
    let band = band + 1
  end
  let code = 0
  if lockgain > 0
    let code = floor(32*(ratios[target]/16)*(1.7e9/lockgain) + 0.5)
    if code < least_code
      let least_code = code
    end
    if code > greatest_code
      let greatest_code = code
    end
  end
  if target = 0
    echo lock_band_3p6 = $&lockband
    echo lock_vctrl_3p6 = $&lockv
    echo kvco_3p6 = $&lockgain
    echo pump_code_3p6 = $&code
  end
  if target = 1
    echo lock_band_4p0 = $&lockband
    echo lock_vctrl_4p0 = $&lockv
    echo kvco_4p0 = $&lockgain
    echo pump_code_4p0 = $&code
  end
  if target = 2
    echo lock_band_4p3125 = $&lockband
    echo lock_vctrl_4p3125 = $&lockv
    echo kvco_4p3125 = $&lockgain
    echo pump_code_4p3125 = $&code
  end
  if target = 3
    echo lock_band_4p4 = $&lockband
    echo lock_vctrl_4p4 = $&lockv
    echo kvco_4p4 = $&lockgain
    echo pump_code_4p4 = $&code
  end
  let target = target + 1
end
echo pump_code_least = $&least_code
echo pump_code_greatest = $&greatest_code

* channels from 3.6 to 4.4 GHz in 25 MHz steps that no band reaches between 0.30 and 0.68 vdd
let vlow = 0.30*supply
let vhigh = 0.68*supply
let missed = 0
let ftarget = 3.6e9
while ftarget < 4.4001e9
  let found = 0
  let band = 0
  while band < 8
    let point = 0
    while point < 4
      let fa = table[band*5 + point]
      let fb = table[band*5 + point + 1]
      if fa <= ftarget
        if ftarget <= fb
          let vlock = vpoints[point] + (ftarget - fa)/(fb - fa)*(vpoints[point + 1] - vpoints[point])
          if vlock >= vlow
            if vlock <= vhigh
              let found = 1
            end
          end
        end
      end
      let point = point + 1
    end
    let band = band + 1
  end
  if found = 0
    let missed = missed + 1
  end
  let ftarget = ftarget + 25e6
end
echo unreachable_channels = $&missed

* stop state: enable held low, every tap must rest at a rail with no edge
alter @venable[pwl] = [ 0 0 1n 0 ]
tran 0.5p 1.2n 0 $&step
let stopped = 1
let highs = 0
let lows = 0
foreach tap p0 p1 p2 p3 n0 n1 n2 n3
  meas tran swing pp v($tap) from=0.4n to=1.2n
  let level = v($tap)[length(v($tap)) - 1]
  if swing > 0.01
    let stopped = 0
  end
  if level > supply - 0.05
    let highs = highs + 1
  else
    if level < 0.05
      let lows = lows + 1
    else
      let stopped = 0
    end
  end
  echo stop_$tap = $&level
end
echo stop_taps_high = $&highs
echo stop_taps_low = $&lows
echo en_low_stopped = $&stopped
rusage time
.endc
.end
