outbuf bench: 4.4 ghz clock into 50 ff
.include header.spice
.include cells.spice
.option method=trap

.param period=227.27p

vsupply vdd 0 dc {vdd}
vbuffer vdd_buffer 0 dc {vdd}

* 50% clock with 20 ps edges, shaped by a kit inverter in place of the delay stage
vclock clock 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
xdriver 0 vdd clock in INVx2_ASAP7_75t_L

xbuffer vdd_buffer 0 in out outbuf
cload out 0 50f

.tran 0.5p 2.8n 0 1p

.control
run
let supply = v(vdd)[0]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let period = 227.27e-12

* measure over the last four cycles
let start = 1.8e-9
meas tran in_rise when v(in)=half rise=1 from=$&start
meas tran in_fall when v(in)=half fall=1 from=$&in_rise
meas tran in_next when v(in)=half rise=1 from=$&in_fall
meas tran out_rise when v(out)=half rise=1 from=$&in_rise
meas tran out_fall when v(out)=half fall=1 from=$&in_fall
meas tran out_next when v(out)=half rise=1 from=$&out_fall
meas tran rise_start when v(out)=low rise=1 from=$&start
meas tran rise_end when v(out)=high rise=1 from=$&rise_start
meas tran fall_start when v(out)=high fall=1 from=$&start
meas tran fall_end when v(out)=low fall=1 from=$&fall_start
let stop = start + 4*period
meas tran supply_current avg i(vbuffer) from=$&start to=$&stop

let tpd_ps = 0.5*((out_rise - in_rise) + (out_fall - in_fall))*1e12
let tpd_rise_ps = (out_rise - in_rise)*1e12
let tpd_fall_ps = (out_fall - in_fall)*1e12
let rise_ps = (rise_end - rise_start)*1e12
let fall_ps = (fall_end - fall_start)*1e12
let duty_in_pct = 100*(in_fall - in_rise)/(in_next - in_rise)
let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
let power_mw = -supply_current*supply*1e3
echo "tpd_ps = $&tpd_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
rusage time
.endc
.end
