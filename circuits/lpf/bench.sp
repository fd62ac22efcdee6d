lpf bench: impedance at vctrl with gear low and high
.include header.spice
.include cells.spice
.option method=trap

vsupply vdd 0 dc {vdd}
vbias bias 0 dc 0.35
rbias bias vctrl 1g
iprobe 0 vctrl dc 0 ac 1

* gear from a kit inverter, as the logic drives it
vgear gear_in 0 dc {vdd}
xgear 0 vdd gear_in gear INVx1_ASAP7_75t_L

xlpf vctrl gear 0 lpf

.control
let twopi = 2*3.14159265
foreach level 0 1
  if $level = 1
    alter vgear dc = 0
  end
  ac dec 50 100k 100meg
  let y = 1/v(vctrl)
  let last = length(frequency) - 1
  let w_low = twopi*real(frequency[0])
  let w_high = twopi*real(frequency[last])
  * r from re(y) and c2 from im(y) at 100 mhz, then c1 from im(y) at 100 khz
  let r = 1/real(y[last])
  let c2 = imag(y[last])/w_high
  let c1_low = imag(y[0])/w_low - c2
  let c1 = c1_low*(1 + (w_low*r*c1_low)^2)
  let zero = 1/(twopi*r*c1)
  let pole = (c1 + c2)/(twopi*r*c1*c2)
  let phase = 180/3.14159265*cph(v(vctrl))
  let magnitude = mag(v(vctrl))
  wrdata impedance_gear$level magnitude phase
  meas ac phase_peak_gear$level max phase
  meas ac phase_peak_at_gear$level max_at phase
  let c1_pf = c1*1e12
  let c2_pf = c2*1e12
  let zero_mhz = zero/1e6
  let pole_mhz = pole/1e6
  if $level = 0
    echo "r_ohm = $&r"
    echo "c1_pf = $&c1_pf"
    echo "c2_pf = $&c2_pf"
    echo "zero_mhz = $&zero_mhz"
    echo "pole_mhz = $&pole_mhz"
  else
    echo "r_gear_ohm = $&r"
    echo "zero_gear_mhz = $&zero_mhz"
    echo "pole_gear_mhz = $&pole_mhz"
  end
end
rusage time
.endc
.end
