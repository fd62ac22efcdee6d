ring tuning on the bias block's nbias: every band at each control voltage, each from its own operating point
.include header.spice
.include cells.spice
.include sweep.spice

.option method=trap
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0
.include start.spice
.csparam supply = {vdd}

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* control and band code as static levels, enable with a 15 ps edge at 20 ps
vtune tune vss 0.35
rtune tune vctrl 1k
vband2 code2 vss 0
vband1 code1 vss 0
vband0 code0 vss 0
rband2 code2 band2 1k
rband1 code1 band1 1k
rband0 code0 band0 1k
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k

xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring

* p0 and n0 loads: divider input buffer, auxiliary line, and the mixer's rf pre-drivers; the line's
* output drives the mixer's lo pre-drivers
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* the auxiliary line's skew trim near the path servo's working point at typical
vtrim trim_set vss {0.41*vdd}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
Nrfp_p rfa_p p0 vdd vdd pmos_lvt l=21n nfin=48
Nrfp_n rfa_p p0 vss vss nmos_lvt l=21n nfin=32
Nrfn_p rfa_n n0 vdd vdd pmos_lvt l=21n nfin=48
Nrfn_n rfa_n n0 vss vss nmos_lvt l=21n nfin=32
Nlop_p loa_p lo_p vdd vdd pmos_lvt l=21n nfin=48
Nlop_n loa_p lo_p vss vss nmos_lvt l=21n nfin=32
Nlon_p loa_n lo_n vdd vdd pmos_lvt l=21n nfin=48
Nlon_n loa_n lo_n vss vss nmos_lvt l=21n nfin=32

.control
compose vpoints values 0.20 0.30 0.35 0.40 0.50
compose millivolts values 200 300 350 400 500
let count = length(vpoints)
let half = supply/2
* each run stops after the eleventh edge, timed from the slower point before it
let period = first_period
let band_period = first_band_period
let step = first_step
let last = last_index
save v(p0)
* the seeding run solves the first point alone, for its initial solution
if seed > 0
  alter vtune dc = vpoints[0]
  tran 0.5p 2p 0 1p
  let last = -1
end
let index = first_index
while index <= last
  let band = floor(index/count)
  let point = index - band*count
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vband2 dc = bit2*supply
  alter vband1 dc = bit1*supply
  alter vband0 dc = bit0*supply
  alter vtune dc = vpoints[point]
  if point = 0
    let period = band_period
  end
  let tstop = 11.5*period + 0.1n
  tran 0.5p $&tstop 0 $&step
  * a transient that stops early ends the run, so its log ends with that point
  if time[length(time) - 1] < 0.999*tstop
    quit
  end
  meas tran rise_two when v(p0)=$&half rise=2
  meas tran rise_seven when v(p0)=$&half rise=7
  let mv = millivolts[point]
  write tuning_b$&band{}_v$&mv{}.raw v(p0)
  let measured = (rise_seven - rise_two)/5
  set measured = "$&measured"
  setplot const
  destroy all
  let period = $measured
  if point = 0
    let band_period = $measured
  end
  let step = tmax
  let index = index + 1
end
rusage time
.endc
.end
