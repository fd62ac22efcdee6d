vcdl gain bench: delay per percent of the stage's current at 4.3125 GHz, whole and in the first two cells
.include header.spice
.include cells.spice

.param fraction=0
.option method=trap

vsupply vdd 0 {vdd}

* idl_ref from an ideal k*vdd/R sink, as the bias block delivers it
nref idl_ref idl_ref vdd vdd pmos_lvt l=42n nfin=4
iref idl_ref 0 {10u*vdd/0.7/res_scale}

* correction as a fraction of the 60 uA base current
icorr 0 icorr dc {fraction*60u*vdd/0.7/res_scale}

vclock clock 0 pulse(0 {vdd} 50p 20p 20p {0.5/4.3125e9-20p} {1/4.3125e9})
xdriver 0 vdd clock in INVx2_ASAP7_75t_L
xdut vdd 0 in icorr idl_ref out vcdl
xbuffer vdd 0 out lane outbuf
clane lane 0 50f

.control
set width=200
* edge 20 lies past 4.5 ns, after the pmos gate line has settled at ss
foreach fraction -0.05 0.05
  alterparam fraction = $fraction
  reset
  tran 0.5p 6n 0 1p
  let half = v(vdd)[0]/2
  meas tran stage0_rise when v(xdut.stage0)=$&half rise=20 > /dev/null
  meas tran ramp1_fall when v(xdut.ramp1)=$&half fall=20 > /dev/null
  meas tran stage1_fall when v(xdut.stage1)=$&half fall=20 > /dev/null
  meas tran ramp2_rise when v(xdut.ramp2)=$&half rise=20 > /dev/null
  meas tran in_rise when v(in)=$&half rise=20 > /dev/null
  meas tran out_rise when v(out)=$&half rise=20 > /dev/null
  meas tran in_fall when v(in)=$&half fall=20 > /dev/null
  meas tran out_fall when v(out)=$&half fall=20 > /dev/null
  let nmos_ramp = ramp1_fall - stage0_rise
  let pmos_ramp = ramp2_rise - stage1_fall
  let delay = (out_rise - in_rise + out_fall - in_fall)/2
  if $fraction < 0
    set slow_nmos = "$&nmos_ramp"
    set slow_pmos = "$&pmos_ramp"
    set slow_delay = "$&delay"
  end
end

* each figure is the change for 1% of current, from -5% to +5%
let delay_ps = 1e12*delay
let gain_ps_per_pct = 1e12*($slow_delay - delay)/10
let nmos_ramp_ps = 1e12*nmos_ramp
let nmos_ramp_ps_per_pct = 1e12*($slow_nmos - nmos_ramp)/10
let pmos_ramp_ps = 1e12*pmos_ramp
let pmos_ramp_ps_per_pct = 1e12*($slow_pmos - pmos_ramp)/10
echo "delay_ps = $&delay_ps"
echo "gain_ps_per_pct = $&gain_ps_per_pct"
echo "nmos_ramp_ps = $&nmos_ramp_ps"
echo "nmos_ramp_ps_per_pct = $&nmos_ramp_ps_per_pct"
echo "pmos_ramp_ps = $&pmos_ramp_ps"
echo "pmos_ramp_ps_per_pct = $&pmos_ramp_ps_per_pct"
rusage time
.endc
.end
