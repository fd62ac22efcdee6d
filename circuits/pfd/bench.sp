pfd testbench: pulse widths against phase error, and rst
.include header.spice
.include cells.spice

.param tperiod=4n tedge=20p tstart=0.3n
.option method=trap
vsupply vdd 0 {vdd}
vground vss 0 0

* clocks with 20 ps edges behind 200 ohm, first edge settles the state, second is measured
vref refsrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
vfb0 fbsrc0 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
vfb50 fbsrc50 0 pulse(0 {vdd} {tstart+50p} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
vfb200 fbsrc200 0 pulse(0 {vdd} {tstart+200p} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
vfblead100 fbsrclead100 0 pulse(0 {vdd} {tstart-100p} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
rref refsrc ref 200
rfb0 fbsrc0 fb0 200
rfb50 fbsrc50 fb50 200
rfb200 fbsrc200 fb200 200
rfblead100 fbsrclead100 fblead100 200

* clear test: fb never toggles, so up is latched until rst rises, and rst then holds through a ref edge
vrst0 rst0 0 0
vrst rstsrc 0 pulse(0 {vdd} 2.5n {tedge} {tedge} 10n 20n)
rrst rstsrc rst 200

xpfd0 vdd vss ref fb0 rst0 up0 upb0 dn0 dnb0 pfd
xpfd50 vdd vss ref fb50 rst0 up50 upb50 dn50 dnb50 pfd
xpfd200 vdd vss ref fb200 rst0 up200 upb200 dn200 dnb200 pfd
xpfdlead100 vdd vss ref fblead100 rst0 uplead100 upblead100 dnlead100 dnblead100 pfd
xpfdrst vdd vss ref vss rst uprst upbrst dnrst dnbrst pfd

* load: one code-32 pump on each pfd, output held at mid-window
vhigh high 0 {vdd}
vvcp vcp 0 0.35
iref vdd icp_ref 4u
Nref icp_ref icp_ref refdeg vss nmos_lvt l=42n nfin=4
rref_deg refdeg vss {100k/4*res_scale}
xcp0 vdd vss up0 upb0 dn0 dnb0 high vss vss vss vss vss vss icp_ref vcp cp
xcp50 vdd vss up50 upb50 dn50 dnb50 high vss vss vss vss vss vss icp_ref vcp cp
xcp200 vdd vss up200 upb200 dn200 dnb200 high vss vss vss vss vss vss icp_ref vcp cp
xcplead100 vdd vss uplead100 upblead100 dnlead100 dnblead100 high vss vss vss vss vss vss icp_ref vcp cp
xcprst vdd vss uprst upbrst dnrst dnbrst high vss vss vss vss vss vss icp_ref vcp cp

* the latches have no unique dc solution, so start from zero
.tran 1p 4.75n 0 2p uic
.control
run
let half = 0.5*v(vdd)
let from = 4.1e-9
foreach tag 0 50 200 lead100
  meas tran ur when v(up$tag)=half rise=1 from=$&from
  meas tran uf when v(up$tag)=half fall=1 from=$&from
  meas tran dr when v(dn$tag)=half rise=1 from=$&from
  meas tran df when v(dn$tag)=half fall=1 from=$&from
  meas tran ubf when v(upb$tag)=half fall=1 from=$&from
  meas tran dbf when v(dnb$tag)=half fall=1 from=$&from
  let uw = (uf - ur)*1e12
  let dw = (df - dr)*1e12
  let upskew = (ubf - ur)*1e12
  let dnskew = (dbf - dr)*1e12
  echo up_width_ps_$tag = $&uw
  echo dn_width_ps_$tag = $&dw
  echo up_skew_ps_$tag = $&upskew
  echo dn_skew_ps_$tag = $&dnskew
  let uw_$tag = uw
  let dw_$tag = dw
end
let minwidth = uw_0
if dw_0 lt uw_0
  let minwidth = dw_0
end
echo min_width_ps = $&minwidth

meas tran latched max v(uprst) from=2.0n to=2.5n
meas tran cleared max v(uprst) from=2.7n to=4.75n
meas tran dnheld max v(dnrst) from=2.7n to=4.75n
let ok = (latched gt 0.9*v(vdd)[0]) and (cleared lt 0.1*v(vdd)[0]) and (dnheld lt 0.1*v(vdd)[0])
echo rst_clears = $&ok
rusage time
.endc
.end
