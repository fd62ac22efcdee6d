path noise: integrator and vga at their bias point, input-referred at the integrator's input
.include header.spice
.include cells.spice
.include path_params.spice
* at ff the bias block's operating point fails unless every node has a shunt; 10 Gohm passes 30 pA
* at 0.3 V and adds no noise that counts
.option rshunt=1e10

vload vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* the mixer as its source: the drivers' and switches' 25 ohm a side at the mixer's mean level
vcommon common vss {vdd/2}
vin drive_p common dc 0 ac 0.5
ein drive_n common drive_p common -1
rmixer_p drive_p mix_p 25
rmixer_n drive_n mix_n 25

vcode3 vga3 vss {vga3*vdd}
vcode2 vga2 vss {vga2*vdd}
vcode1 vga1 vss {vga1*vdd}
vcode0 vga0 vss {vga0*vdd}
xtia vdd vss mix_p mix_n phase_p phase_n nbias servo vss tia
xvga vdd vss phase_p phase_n vga3 vga2 vga1 vga0 idl_ref icorr vdd vga
* the delay stage as the vga's load, its clock held low
vidle idle vss 0
xvcdl vdd vss idle icorr idl_ref late vcdl

.control
op
ac lin 1 $&tone $&tone
let transfer = v(phase_p) - v(phase_n)
let magnitude = mag(transfer)
echo "tia_transfer_at_tone = $&magnitude"
noise v(phase_p, phase_n) vin dec 10 1meg 100meg
setplot noise1
write tia_noise.raw inoise_spectrum
setplot noise2
let total = v(inoise_total)
setplot const
noise v(icorr) vin dec 10 1meg 100meg
setplot noise3
write path_noise.raw inoise_spectrum
rusage time
.endc
.end
