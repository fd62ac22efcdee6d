pump on the bias block's icp_ref: up and down currents at each channel's code and lock voltage
.include header.spice
.include cells.spice
.include codes.spice
.include start.spice

.option method=trap
vsupply vdd 0 {vdd}
vground vss 0 0

xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* channel 0: one pump steered up, one steered down, vcp held at the lock voltage
vvcp0 vcp0 0 {vcp0}
vcode0_5 code0_5 0 {code0_5*vdd}
vcode0_4 code0_4 0 {code0_4*vdd}
vcode0_3 code0_3 0 {code0_3*vdd}
vcode0_2 code0_2 0 {code0_2*vdd}
vcode0_1 code0_1 0 {code0_1*vdd}
vcode0_0 code0_0 0 {code0_0*vdd}
vup0 vcp0 up0 0
vdn0 vcp0 dn0 0
xup0 vdd vss vdd vss vss vdd code0_5 code0_4 code0_3 code0_2 code0_1 code0_0 vss icp_ref up0 cp
xdn0 vdd vss vss vdd vdd vss code0_5 code0_4 code0_3 code0_2 code0_1 code0_0 vss icp_ref dn0 cp

* channel 1: one pump steered up, one steered down, vcp held at the lock voltage
vvcp1 vcp1 0 {vcp1}
vcode1_5 code1_5 0 {code1_5*vdd}
vcode1_4 code1_4 0 {code1_4*vdd}
vcode1_3 code1_3 0 {code1_3*vdd}
vcode1_2 code1_2 0 {code1_2*vdd}
vcode1_1 code1_1 0 {code1_1*vdd}
vcode1_0 code1_0 0 {code1_0*vdd}
vup1 vcp1 up1 0
vdn1 vcp1 dn1 0
xup1 vdd vss vdd vss vss vdd code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 vss icp_ref up1 cp
xdn1 vdd vss vss vdd vdd vss code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 vss icp_ref dn1 cp

* channel 2: one pump steered up, one steered down, vcp held at the lock voltage
vvcp2 vcp2 0 {vcp2}
vcode2_5 code2_5 0 {code2_5*vdd}
vcode2_4 code2_4 0 {code2_4*vdd}
vcode2_3 code2_3 0 {code2_3*vdd}
vcode2_2 code2_2 0 {code2_2*vdd}
vcode2_1 code2_1 0 {code2_1*vdd}
vcode2_0 code2_0 0 {code2_0*vdd}
vup2 vcp2 up2 0
vdn2 vcp2 dn2 0
xup2 vdd vss vdd vss vss vdd code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 vss icp_ref up2 cp
xdn2 vdd vss vss vdd vdd vss code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 vss icp_ref dn2 cp

* without these the operating point fails at ff, as in the pump's own bench
.nodeset v(xup0.pgate)=0.38 v(xup0.replica)=0.35 v(xup0.dump)=0.35 v(xup0.tailbias)=0.38
.nodeset v(xdn0.pgate)=0.38 v(xdn0.replica)=0.35 v(xdn0.dump)=0.35 v(xdn0.tailbias)=0.38
.nodeset v(xup1.pgate)=0.38 v(xup1.replica)=0.35 v(xup1.dump)=0.35 v(xup1.tailbias)=0.38
.nodeset v(xdn1.pgate)=0.38 v(xdn1.replica)=0.35 v(xdn1.dump)=0.35 v(xdn1.tailbias)=0.38
.nodeset v(xup2.pgate)=0.38 v(xup2.replica)=0.35 v(xup2.dump)=0.35 v(xup2.tailbias)=0.38
.nodeset v(xdn2.pgate)=0.38 v(xdn2.replica)=0.35 v(xdn2.dump)=0.35 v(xdn2.tailbias)=0.38

.control
* the seeding run solves the operating point alone, for its initial solution
if seed > 0
  tran 1p 2p 0 1p
  rusage time
  quit
end
op
let iup = -1e6*i(vup0)
let idn = 1e6*i(vdn0)
echo iup_0_ua = $&iup
echo idn_0_ua = $&idn
let iup = -1e6*i(vup1)
let idn = 1e6*i(vdn1)
echo iup_1_ua = $&iup
echo idn_1_ua = $&idn
let iup = -1e6*i(vup2)
let idn = 1e6*i(vdn2)
echo iup_2_ua = $&iup
echo idn_2_ua = $&idn
rusage time
.endc
.end
