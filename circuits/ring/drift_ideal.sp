ring drift with an ideal bias at a fixed band and control voltage: temperature and supply
.include header.spice
.include cells.spice
.option method=trap
.csparam supply = {vdd}

vring vddring 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* nbias from an ideal 10 uA diode with the nbias copies' degeneration, for comparison with the bias block
ibias vdd nbias 10u
Nbias nbias nbias biasdeg vss nmos_lvt l=42n nfin=16
rbias_deg biasdeg vss {160k/16*res_scale}

vtune tune vss 0.35
rtune tune vctrl 1k
vband2 band2 vss 0
vband1 band1 vss 0
vband0 band0 vss 0
venable start vss pwl(0 0 20p 0 35p {vdd})
renable start en 1k

xring vddring vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring
Nbufp bufout p0 vdd vdd pmos_lvt l=21n nfin=4
Nbufn bufout p0 vss vss nmos_lvt l=21n nfin=2
* the auxiliary line's skew trim near the path servo's working point at typical
vtrim trim_set vss {0.41*vdd}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
clo_p lo_p vss 1f
clo_n lo_n vss 1f
cmixer n3 vss 0.5f

.control
save v(p0) i(vtune) i(vring)
* 4.3125 GHz lock point from the tuning table at typical: band 5, 0.303 V
compose temps values -40 25 125 25 25
compose supplies values 0.70 0.70 0.70 0.665 0.735
let case = 0
while case < 5
  reset
  let t = temps[case]
  let v = supplies[case]
  option temp=$&t
  alter vring dc = v
  alter vload dc = v
  alter vband2 dc = v
  alter vband0 dc = v
  alter vtune dc = 0.303
  tran 0.5p 3n 0 1p
  meas tran tfirst when v(p0)=0.35 rise=4
  meas tran tlast when v(p0)=0.35 rise=9
  meas tran ivctrl avg i(vtune) from=1n to=3n
  let f = 5/(tlast - tfirst)
  echo case $&case temp $&t vdd $&v f = $&f ivctrl = $&ivctrl
  let case = case + 1
end
rusage time
.endc
.end
