auxdelay: delay against two ring stages at the two lock points, its skew trim's range, and power
.include header.spice
.include cells.spice
.option method=trap
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0
.csparam supply = {vdd}

* supplies, the auxiliary delay on a source of its own for its power
vaux vddaux 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* bias as the bias block hands it out: nbias diode carrying 10 uA at its copies' 0.625 uA a fin with 100 mV of degeneration
ibias vdd nbias 10u
Nbias nbias nbias biasdeg vss nmos_lvt l=42n nfin=16
rbias_deg biasdeg vss {160k/16*res_scale}

* control through 1 kohm, set per lock point below
vtune tune vss 0.303
rtune tune vctrl 1k

* band code and ring enable through 1 kohm, enable with a 15 ps edge at 20 ps
vband2 code2 vss 0
vband1 code1 vss 0
vband0 code0 vss 0
rband2 code2 band2 1k
rband1 code1 band1 1k
rband0 code0 band0 1k
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k

* the ring drives the auxiliary delay from p0 and n0, and the divider buffer (4 and 2 fins) from p0
xring vdd vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* skew trim through 1 kohm, set per point below
vtrim trim_set vss {0.5*vdd}
rtrim trim_set trim 1k
xaux vddaux vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay

* lo and rf into the mixer, its outputs at mid-rail through the integrator's 150 ohm input resistors
xmixer vdd vss lo_p lo_n p0 n0 mix_p mix_n mixer
vmid mid vss {vdd/2}
rmix_p mix_p mid 150
rmix_n mix_n mid 150

.control
save v(p0) v(p1) v(n0) v(n1) v(lo_p) v(lo_n) i(vaux)
* steps of 2 ps and more stall at the nbias node at the fast corner (0.735 V, -40 C)
let step = 2p
if supply > 0.72
  let step = 1p
end
* lock points from the ring tuning table at typical, kept at every corner, with the trim at its middle;
* then the 4.3125 GHz point with the trim at the servo's swing limits, 0.15 and 0.9 of vdd
compose bands values 5 3 5 5
compose controls values 0.303 0.350 0.303 0.303
compose trims values 0.5 0.5 0.15 0.9
let point = 0
while point < 4
  let band = bands[point]
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  alter vband2 dc = bit2*supply
  alter vband1 dc = bit1*supply
  alter vband0 dc = bit0*supply
  let vc = controls[point]
  alter vtune dc = vc
  let trimv = trims[point]*supply
  alter vtrim dc = trimv
  tran 0.5p 4.2n 0 $&step

  * differential crossings 8 to 13 of p0 and n0, each followed to the next crossing of stage 1 and of the auxiliary output
  let ring_in = v(p0) - v(n0)
  let ring_out = v(p1) - v(n1)
  let aux_out = v(lo_p) - v(lo_n)
  let auxsum = 0
  let stagesum = 0
  let count = 0
  let edge = 8
  while edge < 14
    meas tran tin when ring_in=0 rise=$&edge
    meas tran tring when ring_out=0 rise=1 td=$&tin
    meas tran taux when aux_out=0 rise=1 td=$&tin
    meas tran fin when ring_in=0 fall=$&edge
    meas tran fring when ring_out=0 fall=1 td=$&fin
    meas tran faux when aux_out=0 fall=1 td=$&fin
    let auxsum = auxsum + (taux - tin) + (faux - fin)
    let stagesum = stagesum + (tring - tin) + (fring - fin)
    let count = count + 2
    let edge = edge + 1
  end
  meas tran tstart when v(p0)=0.35 rise=8
  meas tran tend when v(p0)=0.35 rise=14
  meas tran iaux avg i(vaux) from=tstart to=tend
  let f = 6/(tend - tstart)
  let aux_delay = auxsum/count*1e12
  let stage_delay = stagesum/count*1e12
  let ratio = aux_delay/stage_delay
  let power = -iaux*supply*1e3
  set ftext = "$&f"
  set auxtext = "$&aux_delay"
  set stagetext = "$&stage_delay"
  set ratiotext = "$&ratio"
  set powertext = "$&power"
  setplot const
  destroy all
  if point = 0
    echo f_lock_4p3125 = $ftext
    echo aux_delay_ps_4p3125 = $auxtext
    echo ring_stage_delay_ps_4p3125 = $stagetext
    echo delay_ratio_4p3125 = $ratiotext
    echo power_mw = $powertext
  end
  if point = 1
    echo f_lock_4p0 = $ftext
    echo aux_delay_ps_4p0 = $auxtext
    echo ring_stage_delay_ps_4p0 = $stagetext
    echo delay_ratio_4p0 = $ratiotext
    echo power_mw_4p0 = $powertext
  end
  if point = 2
    echo aux_delay_ps_trim_low = $auxtext
    echo power_mw_trim_low = $powertext
  end
  if point = 3
    echo aux_delay_ps_trim_high = $auxtext
    echo power_mw_trim_high = $powertext
  end
  let point = point + 1
end
rusage time
.endc
.end
