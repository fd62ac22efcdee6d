mismatch skew: auxiliary delay stage against a ring stage, on the running ring, over fixed seeds of threshold offset
.include header.spice
.include cells.spice
.include offsets.spice
.include state.spice
.option method=trap
* at ff the operating point of the bias block and the stopped ring fails unless every node has a shunt;
* 10 Gohm passes 30 pA at 0.3 V
.option rshunt=1e10
* the stopped ring defeats gmin stepping, so the operating point goes straight to source stepping
.option noopiter gminsteps=0

vsupply vdd 0 {vdd}
vground vss 0 0

xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* band 3 at 0.35 V, the middle of the window, at every corner; control, band code and enable through 1 kohm
vtune tune vss 0.35
rtune tune vctrl 1k
vband2 code2 vss 0
vband1 code1 vss {vdd}
vband0 code0 vss {vdd}
rband2 code2 band2 1k
rband1 code1 band1 1k
rband0 code0 band0 1k
venable start vss pwl(0 {enabled*vdd} 20p {enabled*vdd} 35p {vdd})
renable start en 1k

xring vdd vss en vctrl band2 band1 band0 nbias p3 p2 p1 p0 n3 n2 n1 n0 ring

* p0 also drives the divider's input buffer (4 and 2 fins) and the delay stage's first inverter (2 and 2 fins)
Ndividerp divider p0 vdd vdd pmos_lvt l=21n nfin=4
Ndividern divider p0 vss vss nmos_lvt l=21n nfin=2
Ndelayp delay p0 vdd vdd pmos_lvt l=21n nfin=2
Ndelayn delay p0 vss vss nmos_lvt l=21n nfin=2

* discriminator as in the synthesiser: lo from p0 and n0 through the auxiliary stage, rf from n3 and p3
* the auxiliary line's skew trim near the path servo's working point at typical
vtrim trim_set vss {0.41*vdd}
rtrim trim_set trim 1k
xaux vdd vss vctrl band2 band1 band0 nbias p0 n0 lo_p lo_n trim vss auxdelay
xmixer vdd vss lo_p lo_n n3 p3 mix_p mix_n mixer

* the integrator's 10 kohm input resistors, to its input common mode
vmiddle middle vss 0.35
rmix_p mix_p middle {10k*res_scale}
rmix_n mix_n middle {10k*res_scale}

.control
set filetype=binary

* the start-up run: nominal circuit, the ring started from rest, every node kept for the seeds' runs
if enabled = 0
  tran 0.5p $&start_stop 0 $&step
  write start.raw
  rusage time
  quit
end
save v(p0) v(n0) v(p2) v(n2) v(lo_p) v(lo_n)

* case 0 is the nominal circuit, the others the fixed seeds; each starts from the running state
let case = 0
while case <= last_seed
  let scale = sigma
  if case = 0
    let scale = 0
  else
    setseed $&case
  end
  foreach device $bias_devices
    let shift = scale*sgauss(0)/sqrt(@n.xbias.{$device}[nfin])
    alter @n.xbias.{$device}[delvtrand] = $&shift
  end
  foreach device $auxdelay_devices
    let shift = scale*sgauss(0)/sqrt(@n.xaux.{$device}[nfin])
    alter @n.xaux.{$device}[delvtrand] = $&shift
  end
  foreach device $mixer_devices
    let shift = scale*sgauss(0)/sqrt(@n.xmixer.{$device}[nfin])
    alter @n.xmixer.{$device}[delvtrand] = $&shift
  end
  tran 0.5p $&stop 0 $&step
  write case{$&case}.raw
  setplot const
  destroy all
  let case = case + 1
end
rusage time
.endc
.end
