chain bench: integrator, vga and delay stage on a 50 mhz tone, the delay modulation per unit of mixer drive
.include header.spice
.include cells.spice

.param fclk=4.3125e9
.param ftone=50e6
* the register default of the vga code
.param code=13
* mixer drive as a fraction of vdd, so that a chain built from ratios reads the same figure at every corner
.param drive=2e-3
.option method=trap

vsupply vdd 0 {vdd}

* settings, read back in the control block
vclock_hz clock_hz 0 {fclk}
vtone_hz tone_hz 0 {ftone}
vdrive_fraction drive_fraction 0 {drive}

* idl_ref from an ideal k*vdd/R sink, as the bias block delivers it; nbias as in the integrator's bench
nref idl_ref idl_ref vdd vdd pmos_lvt l=42n nfin=4
iref idl_ref 0 {10u*vdd/0.7/res_scale}
ibias vdd nbias 10u
nbias nbias nbias 0 0 nmos_lvt l=42n nfin=4

* the mixer as its source: 25 ohm a side at its mean level
vcommon common 0 {vdd/2}
vmix source_p common dc 0 sin(0 {drive*vdd/2} {ftone})
emix source_n common source_p common -1
rmix_p source_p mix_p 25
rmix_n source_n mix_n 25
xtia vdd 0 mix_p mix_n phase_p phase_n nbias tia

vcode3 code3 0 {floor(code/8)*vdd}
vcode2 code2 0 {(floor(code/4) - 2*floor(code/8))*vdd}
vcode1 code1 0 {(floor(code/2) - 2*floor(code/4))*vdd}
vcode0 code0 0 {(code - 2*floor(code/2))*vdd}
xvga vdd 0 phase_p phase_n code3 code2 code1 code0 idl_ref icorr_out vga
vsense icorr_out icorr 0

* the delay stage on a clock at the fractional channel, loaded by the output buffer and its lane
vclock clock 0 pulse(0 {vdd} 50p 20p 20p {0.5/fclk-20p} {1/fclk})
xdriver 0 vdd clock in INVx2_ASAP7_75t_L
xvcdl vdd 0 in icorr idl_ref out vcdl
xbuffer vdd 0 out lane outbuf
clane lane 0 50f

.control
set width=200
op
let clock_level = v(clock_hz)
let tone_level = v(tone_hz)
let drive_level = v(drive_fraction)
set clock_hz = "$&clock_level"
set tone_hz = "$&tone_level"
set drive_fraction = "$&drive_level"
let icorr_op = v(icorr)
let zero = 1e6*i(vsense)
echo "icorr_v = $&icorr_op"
echo "icorr_zero_ua = $&zero"

* two whole tone periods after 2 ns of start, the stop time set for the 50 mhz tone
tran 0.5p 42n 0 1p
let supply = v(vdd)[0]
let half = supply/2
let phase = v(phase_p) - v(phase_n)
let icorr_current = i(vsense)
let period = 1/$clock_hz
let omega = 2*pi*$tone_hz
let first = floor((2e-9 - 50e-12 - period/2)/period) + 2
let count = floor(2/($tone_hz*period)) - 1
let edge_time = vector(count)
let delay = vector(count)
let integrator = vector(count)
let correction = vector(count)
let edge = 0
while edge < count
  let number = first + edge
  meas tran in_rise when v(in)=$&half rise=$&number > /dev/null
  meas tran out_rise when v(out)=$&half rise=$&number > /dev/null
  let cycle_end = in_rise + period
  meas tran differential avg phase from=$&in_rise to=$&cycle_end > /dev/null
  meas tran current avg icorr_current from=$&in_rise to=$&cycle_end > /dev/null
  let edge_time[edge] = in_rise
  let delay[edge] = out_rise - in_rise
  let integrator[edge] = differential
  let correction[edge] = current
  let edge = edge + 1
end

* least squares on a constant, a drift and the tone's two phases; the drift and constant are
* projected out first and the tone solved as a 2 by 2 system
let centred = edge_time - mean(edge_time)
let spread = mean(centred*centred)
let sine = sin(omega*edge_time)
let cosine = cos(omega*edge_time)
let sine = sine - mean(sine) - centred*mean(centred*sine)/spread
let cosine = cosine - mean(cosine) - centred*mean(centred*cosine)/spread
let ss = mean(sine*sine)
let cc = mean(cosine*cosine)
let sc = mean(sine*cosine)
let determinant = ss*cc - sc*sc

let signal = delay
let signal = signal - mean(signal) - centred*mean(centred*signal)/spread
let a = (cc*mean(sine*signal) - sc*mean(cosine*signal))/determinant
let b = (ss*mean(cosine*signal) - sc*mean(sine*signal))/determinant
let delay_ps = 1e12*sqrt(a*a + b*b)

let signal = integrator
let signal = signal - mean(signal) - centred*mean(centred*signal)/spread
let a = (cc*mean(sine*signal) - sc*mean(cosine*signal))/determinant
let b = (ss*mean(cosine*signal) - sc*mean(sine*signal))/determinant
let integrator_mv = 1e3*sqrt(a*a + b*b)

let signal = correction
let signal = signal - mean(signal) - centred*mean(centred*signal)/spread
let a = (cc*mean(sine*signal) - sc*mean(cosine*signal))/determinant
let b = (ss*mean(cosine*signal) - sc*mean(sine*signal))/determinant
let correction_ua = 1e6*sqrt(a*a + b*b)

let drive_mv = 1e3*$drive_fraction*supply
let delay_mean_ps = 1e12*mean(delay)
let vga_ua_per_mv = correction_ua/integrator_mv
let delay_ps_per_ua = delay_ps/correction_ua
let integrator_per_drive = integrator_mv/drive_mv
let chain_ps_per_permille = delay_ps/(1e3*$drive_fraction)
echo "edges = $&count"
echo "delay_mean_ps = $&delay_mean_ps"
echo "drive_mv = $&drive_mv"
echo "integrator_mv = $&integrator_mv"
echo "correction_ua = $&correction_ua"
echo "delay_ps = $&delay_ps"
echo "integrator_per_drive = $&integrator_per_drive"
echo "vga_ua_per_mv = $&vga_ua_per_mv"
echo "delay_ps_per_ua = $&delay_ps_per_ua"
echo "chain_ps_per_permille = $&chain_ps_per_permille"
rusage time
.endc
.end
