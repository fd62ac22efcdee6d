bias start-up: en rising with the supply up, to each copied current within 1% of its operating point
.include header.spice
.include cells.spice

.option method=trap
vsupply vdd 0 {vdd}
vground vss 0 0
* en from a kit buffer, as the sequencer drives it. Through a resistor alone, en rang under trap
* integration and the transient stopped at ss and -40 C. Edges of 5 to 20 ps or 100 ps into the
* buffer stopped it at ff.
venable drive vss dc {vdd} pwl(0 0 100n 0 100.04n {vdd})
renable drive drive_rc 1k
cenable drive_rc vss 5f
xenable vss vdd drive_rc en BUFx2_ASAP7_75t_L
xbias vdd vss en nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* copies as their blocks draw them: the ring's base cells, the pump at code 14, the delay stage's
* base current and the VGA's tail, drains held at mid-supply
vmid mid 0 0.35
vring mid ringload 0
vpump mid pumpload 0
vdelay delayload mid 0
vvga vgaload mid 0
Nring ringload nbias ringdeg vss nmos_lvt l=42n nfin=176
* the ring's nbias copies carry 160 kohm over their fins
rring ringdeg vss {160k/176*res_scale}
Npump pumpload icp_ref vss vss nmos_lvt l=42n nfin=56
Ndelay delayload idl_ref vdd vdd pmos_lvt l=42n nfin=24
Nvga vgaload idl_ref vdd vdd pmos_lvt l=42n nfin=4

.control
* operating point with en high, from the source's dc value
op
set ring_final = "$&i(vring)"
set pump_final = "$&i(vpump)"
set delay_final = "$&i(vdelay)"
let ring_final_ua = 1e6*i(vring)
echo ring_final_ua = $&ring_final_ua
setplot const
destroy all

* 4 us covers the bypass at every point and some time after it. Steps over 50 ps jump the core's
* regenerative start and then fail.
tran 1n 4u 0 50p
let half = v(vdd)[0]/2
meas tran enable_time when v(en)=$&half rise=1

* last time each copy is more than 1% from its operating point
let error_ring = abs(i(vring)/$ring_final - 1)
let error_pump = abs(i(vpump)/$pump_final - 1)
let error_delay = abs(i(vdelay)/$delay_final - 1)
let settle = vector(3)
let column = 0
foreach name error_ring error_pump error_delay
  let error = $name
  let index = length(time) - 1
  while index > 0
    if error[index] > 0.01
      let settle[column] = time[index]
      let index = 0
    end
    let index = index - 1
  end
  let column = column + 1
end

* bypass release, the largest error after it and the error at the end
meas tran release when v(xbias.bypass)=$&half fall=1
let startup_nbias_us = (settle[0] - enable_time)*1e6
let startup_icp_us = (settle[1] - enable_time)*1e6
let startup_idl_us = (settle[2] - enable_time)*1e6
let bypass_release_us = (release - enable_time)*1e6
meas tran after_release_ring max error_ring from=$&release to=4u
let after_release_ring_pct = 100*after_release_ring
let last = length(time) - 1
let end_ring_pct = 100*(i(vring)[last]/$ring_final - 1)
let end_pump_pct = 100*(i(vpump)[last]/$pump_final - 1)
let end_delay_pct = 100*(i(vdelay)[last]/$delay_final - 1)
echo startup_nbias_us = $&startup_nbias_us
echo startup_icp_us = $&startup_icp_us
echo startup_idl_us = $&startup_idl_us
echo bypass_release_us = $&bypass_release_us
echo after_release_ring_pct = $&after_release_ring_pct
echo end_ring_pct = $&end_ring_pct
echo end_pump_pct = $&end_pump_pct
echo end_delay_pct = $&end_delay_pct

* started: settled, still within 1% after the release and within 0.1% at the end
let started = (settle[0] gt enable_time) and (after_release_ring lt 0.01) and (abs(end_ring_pct) lt 0.1) and (abs(end_pump_pct) lt 0.1) and (abs(end_delay_pct) lt 0.1)
echo startup_ok = $&started
rusage time
.endc
.end
