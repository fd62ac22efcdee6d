mixer testbench: mean output current against the rf to lo delay at 4.3125 GHz
.include header.spice
.include cells.spice

.option method=trap
.param period=231.884p
.param edge=20p
.param start=100p

vsupply vdd 0 {vdd}

* constant-gm stand-in for the bias block's nbias (no bias netlist yet), 10 uA at tt
Nbias_p1 bias_p bias_p vdd vdd pmos_lvt l=42n nfin=8
Nbias_p2 ibias bias_p vdd vdd pmos_lvt l=42n nfin=8
Nbias_a ibias ibias 0 0 nmos_lvt l=42n nfin=4
Nbias_b bias_p ibias bias_s 0 nmos_lvt l=42n nfin=32
rbias bias_s 0 {8.7k*res_scale}
.nodeset v(ibias)=0.32 v(bias_p)=0.35

* rf drive (ring taps N3 and P3)
vrf_a rf_a 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vrf_b rf_b 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})

.subckt cell vdd ibias rf_a rf_b delay=58p
xrf_p 0 vdd rf_a rf_p INVx2_ASAP7_75t_L
xrf_n 0 vdd rf_b rf_n INVx2_ASAP7_75t_L
vlo_a lo_a 0 pulse(0 {vdd} {start+delay} {edge} {edge} {period/2-edge} {period})
vlo_b lo_b 0 pulse({vdd} 0 {start+delay} {edge} {edge} {period/2-edge} {period})
xlo_p 0 vdd lo_a lo_p INVx1_ASAP7_75t_L
xlo_n 0 vdd lo_b lo_n INVx1_ASAP7_75t_L
xmixer vdd 0 lo_p lo_n rf_p rf_n out_p out_n mixer
vsense_p out_p in_p 0
vsense_n out_n in_n 0
xtia vdd 0 in_p in_n tia_p tia_n ibias tia_servo 0 tia
.ends

* the tia outputs and virtual grounds are held at mid-rail for the operating point,
* otherwise the static rf level drives the integrator into the rail before the clocks start
x45 vdd ibias rf_a rf_b cell delay=45p
x58 vdd ibias rf_a rf_b cell delay=58p
x70 vdd ibias rf_a rf_b cell delay=70p
.ic v(x45.tia_p)={vdd/2} v(x45.tia_n)={vdd/2} v(x45.xtia.vg_p)={vdd/2} v(x45.xtia.vg_n)={vdd/2}
.ic v(x58.tia_p)={vdd/2} v(x58.tia_n)={vdd/2} v(x58.xtia.vg_p)={vdd/2} v(x58.xtia.vg_n)={vdd/2}
.ic v(x70.tia_p)={vdd/2} v(x70.tia_n)={vdd/2} v(x70.xtia.vg_p)={vdd/2} v(x70.xtia.vg_n)={vdd/2}

.control
tran 1p 3.2n 0 1p
meas tran i45_p avg i(v.x45.vsense_p) from=1.2n to=3.055072n
meas tran i45_n avg i(v.x45.vsense_n) from=1.2n to=3.055072n
meas tran i58_p avg i(v.x58.vsense_p) from=1.2n to=3.055072n
meas tran i58_n avg i(v.x58.vsense_n) from=1.2n to=3.055072n
meas tran i70_p avg i(v.x70.vsense_p) from=1.2n to=3.055072n
meas tran i70_n avg i(v.x70.vsense_n) from=1.2n to=3.055072n

let iout_ua_d45 = (i45_p - i45_n) / 2 * 1e6
let iout_ua_d58 = (i58_p - i58_n) / 2 * 1e6
let iout_ua_d70 = (i70_p - i70_n) / 2 * 1e6
let gain_ua_per_ps = (iout_ua_d70 - iout_ua_d45) / 25
let zero_ps = 45 - iout_ua_d45 / gain_ua_per_ps
echo "iout_ua_d45 = $&iout_ua_d45"
echo "iout_ua_d58 = $&iout_ua_d58"
echo "iout_ua_d70 = $&iout_ua_d70"
echo "gain_ua_per_ps = $&gain_ua_per_ps"
echo "zero_ps = $&zero_ps"
rusage time
.endc
.end
