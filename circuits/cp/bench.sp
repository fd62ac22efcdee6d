cp testbench: up and down currents against code and vcp, and offset charge with the pfd
.include header.spice
.include cells.spice

.option method=trap
* at ff the code sweeps lose their operating point on the degenerated sinks unless every node has a shunt;
* 1 Gohm passes 0.35 nA at 0.35 V
.option rshunt=1e9
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}

* icp_ref from an ideal 4 uA into the unit device with its unit's degeneration, so the codes read against exactly 4 uA
iref vdd icp_ref 4u
Nref icp_ref icp_ref refdeg vss nmos_lvt l=42n nfin=4
rref_deg refdeg vss {100k/4*res_scale}

* currents: vcp held by a source, one pump steered up and one steered down
vvcp vcp 0 0.35
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vboost boost 0 0
vup vcp upnode 0
vdn vcp dnnode 0
xup vdd vss vdd vss vss vdd code5 code4 code3 code2 code1 code0 boost icp_ref upnode cp
xdn vdd vss vss vdd vdd vss code5 code4 code3 code2 code1 code0 boost icp_ref dnnode cp

* offset: the pfd at zero phase error drives a code-32 pump into the loop filter
.param tperiod=4n tedge=20p tstart=0.3n
vref refsrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tperiod/2-tedge} {tperiod})
rref refsrc ref 200
rfb refsrc fb 200
xpfd vdd vss ref fb vss up upb dn dnb pfd
xpump vdd vss up upb dn dnb high vss vss vss vss vss vss icp_ref pumpout cp
vsense pumpout filter 0
rzero filter zero {1500*res_scale}
czero zero vss {100p*cap_scale}
cpole filter vss {5p*cap_scale}

* the pfd latches have no unique dc solution, so its reset state is given
.ic v(filter)=0.35 v(zero)=0.35 v(xpfd.uarm)={vdd} v(xpfd.darm)={vdd} v(xpfd.ustate)={vdd} v(xpfd.dstate)={vdd}
+ v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.reset)=0

* without these the operating point fails at ff
.nodeset v(xpump.pgate)=0.38 v(xpump.replica)=0.35 v(xpump.dump)=0.35 v(icp_ref)=0.38 v(xpump.tailbias)=0.38

.control
tran 1p 4.3n 0 2p
meas tran charge integ i(vsense) from=0.1n to=4.1n
let femto = 1e15*charge
echo charge_fc_per_cycle = $&femto
let supply = v(vdd)[0]
set supplyvalue = "$&supply"
destroy all

let high = $supplyvalue
let worst = 0
let worstall = 0
let case = 0
while case < 5
  alter vcode5 dc = 0
  alter vcode4 dc = 0
  alter vcode3 dc = 0
  alter vcode2 dc = 0
  alter vcode1 dc = 0
  alter vcode0 dc = 0
  alter vboost dc = 0
  if case eq 0
    set tag = 1
    alter vcode0 dc = $&high
  end
  if case eq 1
    set tag = 8
    alter vcode3 dc = $&high
  end
  if case eq 2
    set tag = 32
    alter vcode5 dc = $&high
  end
  if case eq 3
    set tag = 63
    alter vcode5 dc = $&high
    alter vcode4 dc = $&high
    alter vcode3 dc = $&high
    alter vcode2 dc = $&high
    alter vcode1 dc = $&high
    alter vcode0 dc = $&high
  end
  if case eq 4
    set tag = "32boost"
    alter vcode5 dc = $&high
    alter vboost dc = $&high
  end
  dc vvcp 0.2 0.5 0.15
  let index = 0
  while index < 3
    let millivolts = 200 + 150*index
    let iup = -1e6*i(vup)[index]
    let idn = 1e6*i(vdn)[index]
    echo iup_c{$tag}_v{$&millivolts}_ua = $&iup
    echo idn_c{$tag}_v{$&millivolts}_ua = $&idn
    let error = 100*abs(iup - idn)/idn
    if case eq 2
      if error gt worst
        let worst = error
      end
    end
    if error gt worstall
      let worstall = error
    end
    let index = index + 1
  end
  let case = case + 1
end
echo mismatch_pct = $&worst
* worst over codes 1, 8, 32, 63 and code 32 in boost, vcp from 0.2 to 0.5 V
echo mismatch_worst_pct = $&worstall
rusage time
.endc
.end
