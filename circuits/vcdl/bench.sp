vcdl bench: delay range against the correction current, duty cycle and power at 3.6 and 4.4 GHz
.include header.spice
.include cells.spice

.param fclk=4.4e9
.param base={60u*vdd/0.7/res_scale}
.option method=trap

vsupply vdd 0 {vdd}
vblock vdd_vcdl 0 {vdd}

* idl_ref from an ideal k*vdd/R sink, as the bias block delivers it
nref idl_ref idl_ref vdd vdd pmos_lvt l=42n nfin=4
iref idl_ref 0 {10u*vdd/0.7/res_scale}

* icorr steps 0, -35%, +35%, -10% and +10% of the 60 uA base current, 6 ns each, so that the pmos
* reference, the slower of the stage's two gate nodes (about 2 ns at ss), settles before each window
icorr 0 icorr pwl(0 0 6n 0 6.1n {-0.35*base} 12n {-0.35*base} 12.1n {0.35*base}
+ 18n {0.35*base} 18.1n {-0.1*base} 24n {-0.1*base} 24.1n {0.1*base})

vclock clock 0 pulse(0 {vdd} 50p 20p 20p {0.5/fclk-20p} {1/fclk})
xdriver 0 vdd clock in INVx2_ASAP7_75t_L

xdut vdd_vcdl 0 in icorr idl_ref out vcdl

* load: the output buffer netlist and its lane load
xbuffer vdd 0 out lane outbuf
clane lane 0 50f

.control
set width=200
set duty_least_value = 100
set duty_most_value = 0
foreach frequency 3.6e9 4.4e9
  alterparam fclk = $frequency
  reset
  tran 0.5p 31.5n 0 1p
  if $frequency < 4e9
    set suffix = "3g6"
  else
    set suffix = "4g4"
  end
  let half = v(vdd)[0]/2
  let period = 1/$frequency

  * three rising and three falling edges in each icorr window, 4.8 ns after its step
  let delay_rise = vector(5)
  let delay_fall = vector(5)
  let duty = vector(5)
  let input_duty = vector(5)
  let window = 0
  while window < 5
    let start = 6e-9*window + 4.8e-9
    * edges are counted from time zero because a measure with from= restarts the count
    let first = floor((start - 50e-12 - period/2)/period) + 2
    let edge = 0
    let sum_rise = 0
    let sum_fall = 0
    let sum_duty = 0
    let sum_input = 0
    while edge < 3
      let count = first + edge
      meas tran in_rise when v(in)=$&half rise=$&count > /dev/null
      meas tran in_fall when v(in)=$&half fall=$&count > /dev/null
      meas tran out_rise when v(out)=$&half rise=$&count > /dev/null
      meas tran out_fall when v(out)=$&half fall=$&count > /dev/null
      meas tran out_low when v(out)=$&half fall=1 from=$&out_rise > /dev/null
      meas tran in_low when v(in)=$&half fall=1 from=$&in_rise > /dev/null
      let sum_rise = sum_rise + out_rise - in_rise
      let sum_fall = sum_fall + out_fall - in_fall
      let sum_duty = sum_duty + (out_low - out_rise)/period
      let sum_input = sum_input + (in_low - in_rise)/period
      let edge = edge + 1
    end
    let delay_rise[window] = sum_rise/3
    let delay_fall[window] = sum_fall/3
    let duty[window] = 100*sum_duty/3
    let input_duty[window] = 100*sum_input/3
    let window = window + 1
  end

  let power_start = 4.8e-9
  let power_stop = 4.8e-9 + 4*period
  meas tran supply_current avg i(vblock) from=$&power_start to=$&power_stop > /dev/null
  let power = -1e3*supply_current*v(vdd)[0]

  * range_neg is the delay change at icorr +35%, range_pos at -35%, worse edge of the two
  let neg_rise = 1e12*(delay_rise[2] - delay_rise[0])
  let neg_fall = 1e12*(delay_fall[2] - delay_fall[0])
  let pos_rise = 1e12*(delay_rise[1] - delay_rise[0])
  let pos_fall = 1e12*(delay_fall[1] - delay_fall[0])
  let range_neg = (neg_rise + neg_fall + abs(neg_rise - neg_fall))/2
  let range_pos = (pos_rise + pos_fall - abs(pos_rise - pos_fall))/2
  let delay_zero = 0.5e12*(delay_rise[0] + delay_fall[0])
  let gain = 0.5e12*(delay_rise[3] + delay_fall[3] - delay_rise[4] - delay_fall[4])/20
  let duty_zero = duty[0]
  let duty_slow = duty[1]
  let duty_fast = duty[2]
  let duty_input = input_duty[0]
  echo "delay_ps_$suffix = $&delay_zero"
  echo "range_neg_ps_$suffix = $&range_neg"
  echo "range_pos_ps_$suffix = $&range_pos"
  echo "gain_ps_per_pct_$suffix = $&gain"
  echo "duty_input_pct_$suffix = $&duty_input"
  echo "duty_pct_$suffix = $&duty_zero"
  echo "duty_slow_pct_$suffix = $&duty_slow"
  echo "duty_fast_pct_$suffix = $&duty_fast"
  echo "power_mw_$suffix = $&power"

  let least = vecmin(duty)
  let most = vecmax(duty)
  if least < $duty_least_value
    set duty_least_value = "$&least"
  end
  if most > $duty_most_value
    set duty_most_value = "$&most"
  end
  if $frequency < 4e9
    set neg_low = "$&range_neg"
    set pos_low = "$&range_pos"
  else
    set neg_high = "$&range_neg"
    set pos_high = "$&range_pos"
    set duty_high = "$&duty_zero"
    set gain_high = "$&gain"
    set power_high = "$&power"
  end
end

* worst of the two frequencies, duty and power at 4.4 GHz
let neg_low = $neg_low
let neg_high = $neg_high
let pos_low = $pos_low
let pos_high = $pos_high
let range_neg_ps = (neg_low + neg_high + abs(neg_low - neg_high))/2
let range_pos_ps = (pos_low + pos_high - abs(pos_low - pos_high))/2
echo "range_neg_ps = $&range_neg_ps"
echo "range_pos_ps = $&range_pos_ps"
echo "duty_pct = $duty_high"
echo "duty_min_pct = $duty_least_value"
echo "duty_max_pct = $duty_most_value"
echo "gain_ps_per_pct = $gain_high"
echo "power_mw = $power_high"
rusage time
.endc
.end
