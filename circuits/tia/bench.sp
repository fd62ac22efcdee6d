tia testbench: integrator transfer, band corners, input-referred noise and power
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vtia vdd_tia 0 {vdd}

* corner parameters, read back in the control block
vres_scale res_scale_node 0 {res_scale}
vcap_scale cap_scale_node 0 {cap_scale}

* bias as the bias block hands it out: nbias diode carrying 10 uA at its copies' 0.625 uA a fin with 100 mV of degeneration
ibias vdd nbias 10u
Nbias nbias nbias biasdeg 0 nmos_lvt l=42n nfin=16
rbias_deg biasdeg 0 {160k/16*res_scale}

* the mixer as its source: the drivers' and switches' 25 ohm a side at the mixer's mean level
vcommon common 0 {vdd/2}
vmix source_p common dc 0 ac 0.5
emix source_n common source_p common -1
rmix_p source_p mix_p 25
rmix_n source_n mix_n 25
xdut vdd_tia 0 mix_p mix_n out_p out_n nbias servo 0 tia

* vga input stand-in: its coupling capacitors' 10 pF on each output
cload_p out_p 0 10p
cload_n out_n 0 10p

.control
op
let vcm = (v(out_p) + v(out_n)) / 2
let power = -i(vtia) * v(vdd_tia) * 1000
let rscale = v(res_scale_node)
let cscale = v(cap_scale_node)
set rscale = $&rscale
set cscale = $&cscale
echo "vcm_out = $&vcm"
echo "power_mw = $&power"

* transfer against the ideal integrator of the input resistor, the mixer's 25 ohm and C1
ac dec 50 10k 2g
let zd = mag(v(out_p) - v(out_n))
let ideal = 1 / (2 * pi * frequency * (150 * $rscale + 25) * 10p * $cscale)
let ratio = zd / ideal
meas ac r1 find ratio at=1meg
meas ac r10 find ratio at=10meg
meas ac r50 find ratio at=50meg
meas ac r100 find ratio at=100meg
meas ac r200 find ratio at=200meg
let flat = ratio / r10
* no upper corner: above 100 mhz the ratio settles near 0.55 out to 50 ghz instead of falling
meas ac hp when flat=0.7071 rise=1
let hp_khz = hp / 1000
echo "ratio_1mhz = $&r1"
echo "ratio_10mhz = $&r10"
echo "ratio_50mhz = $&r50"
echo "ratio_100mhz = $&r100"
echo "ratio_200mhz = $&r200"
echo "hp_khz = $&hp_khz"

* input-referred noise, differential, flicker included
noise v(out_p, out_n) vmix dec 10 1meg 100meg
setplot noise1
let noise_diff = inoise_spectrum * 2
let noise_1 = noise_diff[0] * 1e9
let noise_10 = noise_diff[10] * 1e9
let noise_100 = noise_diff[20] * 1e9
let noise_worst = vecmax(noise_diff) * 1e9
echo "input_noise_nv_1mhz = $&noise_1"
echo "input_noise_nv_10mhz = $&noise_10"
echo "input_noise_nv_100mhz = $&noise_100"
echo "input_noise_nv_worst = $&noise_worst"
rusage time
.endc
.end
