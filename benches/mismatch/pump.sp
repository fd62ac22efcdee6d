mismatch pump: up and down current on the bias block's icp_ref over fixed seeds of threshold offset
.include header.spice
.include cells.spice
.include offsets.spice
.include start.spice

* at ff some seeds' operating points fail unless every node has a shunt, and with the pump's full-size replica
* the seeding run's source stepping fails at 10 Gohm; 1 Gohm moves the nominal code-32 currents by under 0.05%
.option rshunt=1e9
vsupply vdd 0 {vdd}
vground vss 0 0

xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* at each code one pump steered up and one steered down, all six with the same offsets; vcp held by a
* source, at 0.20 V for the seeding run, which is the sweep's first point
vvcp vcp 0 0.2
vup16 vcp up16 0
vdn16 vcp dn16 0
xup16 vdd vss vdd vss vss vdd vss vdd vss vss vss vss vss icp_ref up16 cp
xdn16 vdd vss vss vdd vdd vss vss vdd vss vss vss vss vss icp_ref dn16 cp
vup32 vcp up32 0
vdn32 vcp dn32 0
xup32 vdd vss vdd vss vss vdd vdd vss vss vss vss vss vss icp_ref up32 cp
xdn32 vdd vss vss vdd vdd vss vdd vss vss vss vss vss vss icp_ref dn32 cp
vup63 vcp up63 0
vdn63 vcp dn63 0
xup63 vdd vss vdd vss vss vdd vdd vdd vdd vdd vdd vdd vss icp_ref up63 cp
xdn63 vdd vss vss vdd vdd vss vdd vdd vdd vdd vdd vdd vss icp_ref dn63 cp

.control
* the seeding run solves the nominal circuit by source stepping; every node of it is then a nodeset, from
* which each seed's operating point takes about 20 iterations instead of about 900
if seeding = 1
  option noopiter gminsteps=0
  op
  write seed.raw
  rusage time
  quit
end

* case 0 is the nominal circuit, the others the fixed seeds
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
  foreach device $cp_devices
    let shift = scale*sgauss(0)/sqrt(@n.xup16.{$device}[nfin])
    foreach pump xup16 xdn16 xup32 xdn32 xup63 xdn63
      alter @n.{$pump}.{$device}[delvtrand] = $&shift
    end
  end

  dc vvcp 0.2 0.5 0.15
  foreach code 16 32 63
    let point = 0
    while point < 3
      let millivolts = 200 + 150*point
      let up = -1e6*i(vup{$code})[point]
      let down = 1e6*i(vdn{$code})[point]
      echo up_s{$&case}_c{$code}_v{$&millivolts}_ua = $&up >> figures.txt
      echo down_s{$&case}_c{$code}_v{$&millivolts}_ua = $&down >> figures.txt
      let point = point + 1
    end
  end
  setplot const
  destroy all
  let case = case + 1
end
rusage time
.endc
.end
