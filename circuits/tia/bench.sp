tia testbench: transimpedance, corners, output common mode and power
.include header.spice
.include cells.spice

.option method=trap

vsupply vdd 0 {vdd}
vtia vdd_tia 0 {vdd}

* corner parameters, read back in the control block
vres_scale res_scale_node 0 {res_scale}
vcap_scale cap_scale_node 0 {cap_scale}

* constant-gm stand-in for the bias block's nbias (no bias netlist yet), 10 uA at tt
Nbias_p1 bias_p bias_p vdd vdd pmos_lvt l=42n nfin=8
Nbias_p2 ibias bias_p vdd vdd pmos_lvt l=42n nfin=8
Nbias_a ibias ibias 0 0 nmos_lvt l=42n nfin=4
Nbias_b bias_p ibias bias_s 0 nmos_lvt l=42n nfin=32
rbias bias_s 0 {8.7k*res_scale}
.nodeset v(ibias)=0.32 v(bias_p)=0.35

* current drive, 1 A differential
xcurrent vdd_tia 0 in_p in_n out_p out_n ibias tia
idrive in_n in_p dc 0 ac 1

* mixer drive: mid-rail behind the on resistance of one mixer switch
xmixer vdd_tia 0 mix_p mix_n mout_p mout_n ibias tia
vcommon common 0 {vdd/2}
vmix source_p common dc 0 ac 0.5
emix source_n common source_p common -1
rmix_p source_p mix_p 550
rmix_n source_n mix_n 550

* vga input pair stand-in (no vga netlist yet): 16 fins of l=42n gate on each output
Nload_p vdd out_p 0 0 nmos_lvt l=42n nfin=16
Nload_n vdd out_n 0 0 nmos_lvt l=42n nfin=16
Nload_mp vdd mout_p 0 0 nmos_lvt l=42n nfin=16
Nload_mn vdd mout_n 0 0 nmos_lvt l=42n nfin=16

.control
op
let vcm = (v(out_p) + v(out_n)) / 2
let vcm_mix = (v(mout_p) + v(mout_n)) / 2
let supply = -i(vtia) / 2
let rscale = v(res_scale_node)
let cscale = v(cap_scale_node)
set rscale = $&rscale
set cscale = $&cscale
echo "vcm_out = $&vcm"
echo "vcm_out_mixer_drive = $&vcm_mix"
let power = supply * vdd * 1000
echo "power_mw = $&power"
let tailv = v(xcurrent.tail)
echo "tail_v = $&tailv"

ac dec 100 10k 10g
let zd = mag(v(out_p) - v(out_n))
let zm = mag(v(mout_p) - v(mout_n)) * 2 * (10k * $rscale + 550)
meas ac z10 find zd at=10meg
meas ac z5 find zd at=5meg
meas ac z50 find zd at=50meg
let flat = zd * frequency / (z10 * 10meg)
meas ac hp when flat=0.7071 rise=1
meas ac lp when flat=0.7071 fall=last
meas ac zm10 find zm at=10meg
let flatm = zm * frequency / (zm10 * 10meg)
meas ac hpm when flatm=0.7071 rise=1
meas ac lpm when flatm=0.7071 fall=last

let zt_kohm = z10 / 1000
let slope = z5 / z50
let hp_khz = hp / 1000
let lp_mhz = lp / 1meg
let ideal = 2 / (2 * pi * 10meg * 1.6p * $cscale)
let error_pct = (z10 / ideal - 1) * 100
let zm_kohm = zm10 / 1000
let errorm_pct = (zm10 / ideal - 1) * 100
let hpm_khz = hpm / 1000
let lpm_mhz = lpm / 1meg
echo "zt_10mhz_kohm = $&zt_kohm"
echo "zt_error_pct = $&error_pct"
echo "hp_khz = $&hp_khz"
echo "lp_mhz = $&lp_mhz"
echo "slope_5_50 = $&slope"
echo "zt_mixer_10mhz_kohm = $&zm_kohm"
echo "zt_mixer_error_pct = $&errorm_pct"
echo "hp_mixer_khz = $&hpm_khz"
echo "lp_mixer_mhz = $&lpm_mhz"

* the discriminator turns a relative frequency error into 0.61 V of mean
* differential input, and a static skew into 4 * 0.61 V / period (mixer testbench, tt)
set swing = 0.61

* static skew that compresses the dc gain by 10%
dc vmix -0.04 0.04 0.0005
let input = 2 * v(source_p, common)
let output = v(mout_p) - v(mout_n)
let gain = deriv(output) / deriv(input)
let dc_gain = gain[80]
let ratio = output / (input * dc_gain + 1e-9)
meas dc limit when ratio=0.9 cross=last
let skew_ps = limit * 2 * 231.884 / (4 * $swing)
echo "dc_gain = $&dc_gain"
echo "skew_limit_ps = $&skew_ps"

* path noise as timing jitter, 1 to 100 MHz
noise v(mout_p, mout_n) vmix dec 50 1meg 100meg
setplot noise1
let noise_diff = inoise_spectrum * 2
let jitter_density = noise_diff / ($swing * 2 * pi * frequency)
let jitter_power = jitter_density * jitter_density
let points = length(frequency)
let sum = 0
let k = 1
while k < points
  let sum = sum + (jitter_power[k] + jitter_power[k - 1]) / 2 * (frequency[k] - frequency[k - 1])
  let k = k + 1
end
let jitter_ps = sqrt(sum) * 1e12
let noise_nv = noise_diff[50] * 1e9
echo "input_noise_nv_10mhz = $&noise_nv"
echo "path_jitter_ps = $&jitter_ps"
rusage time
.endc
.end
