bias idl_ref noise through the delay stage: rms timing of the delay stage from the bias block, 1 to 100 MHz
.include header.spice
.include cells.spice

.param fclk=4.4e9
.param base={60u*vdd/0.7/res_scale}
.csparam fclk={fclk}
.option method=trap
vsupply vdd 0 {vdd} ac 1
vground vss 0 0
xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* the delay stage on idl_ref at 4.4 GHz with its output buffer and lane, as in its own testbench,
* and icorr stepped from -10% to +10% of the base current at 3 ns for the delay's gain
vclock clock 0 pulse(0 {vdd} 50p 20p 20p {0.5/fclk-20p} {1/fclk})
xdriver 0 vdd clock in INVx2_ASAP7_75t_L
icorr 0 icorr pwl(0 {-0.1*base} 3n {-0.1*base} 3.1n {0.1*base})
xdut vdd vss in icorr idl_ref out vcdl
xbuffer vdd 0 out lane outbuf
clane lane 0 50f

.control
* relative change of the delay stage's base current for a change of idl_ref, from the port device
op
let id_base = abs(@n.xdut.n1[ids])
let delay_base_ua = 1e6*id_base
let gm_base = abs(@n.xdut.n1[gm])
let gm_over_id = gm_base/id_base
echo delay_base_ua = $&delay_base_ua
echo delay_gm_over_id_per_v = $&gm_over_id
set gm_over_id = "$&gm_over_id"
setplot const
destroy all

* noise of idl_ref, which only the bias block drives
noise v(idl_ref) vsupply dec 20 1meg 100meg
setplot noise1
let frequency = real(frequency)
let spectrum = onoise_spectrum^2
let relative = $gm_over_id^2*spectrum
let logf = ln(frequency)
let count = length(frequency)
let sum = 0
let index = 1
while index < count
  let sum = sum + 0.5*(relative[index]*frequency[index] + relative[index - 1]*frequency[index - 1])*(logf[index] - logf[index - 1])
  let index = index + 1
end
let relative_rms = sqrt(sum)
let idl_nv_1mhz = 1e9*sqrt(spectrum[0])
echo idl_nv_per_rthz_1mhz = $&idl_nv_1mhz
let idl_relative_rms_ppm = 1e6*relative_rms
echo idl_relative_rms_ppm = $&idl_relative_rms_ppm
set relative_rms = "$&relative_rms"
setplot const
destroy all

* delay gain: three rising and three falling edges in each window, 1.4 ns after its start
tran 0.5p 6n 0 1p
let half = v(vdd)[0]/2
let period = 1/fclk
let delays = vector(2)
let window = 0
while window < 2
  let start = 3e-9*window + 1.4e-9
  let first = floor((start - 50e-12 - period/2)/period) + 2
  let total = 0
  let edge = 0
  while edge < 3
    let count = first + edge
    meas tran in_rise when v(in)=$&half rise=$&count > /dev/null
    meas tran in_fall when v(in)=$&half fall=$&count > /dev/null
    meas tran out_rise when v(out)=$&half rise=$&count > /dev/null
    meas tran out_fall when v(out)=$&half fall=$&count > /dev/null
    let total = total + out_rise - in_rise + out_fall - in_fall
    let edge = edge + 1
  end
  let delays[window] = total/6
  let window = window + 1
end
* seconds of delay for a unit relative change of the base current
let gain = (delays[0] - delays[1])/0.2
let gain_ps_per_pct = 1e12*gain/100
let jitter = gain*$relative_rms
let idl_delay_jitter_ps = 1e12*jitter
echo delay_gain_ps_per_pct = $&gain_ps_per_pct
echo idl_delay_jitter_ps = $&idl_delay_jitter_ps
rusage time
.endc
.end
