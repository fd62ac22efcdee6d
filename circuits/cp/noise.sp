cp noise: output noise current with up and down on at the trimmed code, and the pfd's reset pulse at zero phase error
.include header.spice
.include cells.spice
.include params.spice
.csparam supply = {vdd}
.option method=trap

vsupply vdd 0 {vdd}
vground vss 0 0
vcode5 code5 0 {vdd*bit5}
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}
xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* reset pulse: reference and divider edges together through identical pads and kit buffers
vref ref_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
rref ref_source ref_pad 50
cref ref_pad 0 20f
xrefbuf vss vdd ref_pad ref BUFx2_ASAP7_75t_L
vfb fb_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
rfb fb_source fb_pad 50
cfb fb_pad 0 20f
xfbbuf vss vdd fb_pad fb BUFx2_ASAP7_75t_L
vreset reset_source 0 pwl(0 {vdd} 300p {vdd} 320p 0)
xreset vss vdd reset_source div_rst BUFx2_ASAP7_75t_L
xpfd vdd vss ref fb div_rst up upb dn dnb pfd
xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 vss icp_ref vcp cp
vhold vcp 0 {vcp}

* noise: a second pump on the same icp_ref with up and down held on, its output held at vcp
xon vdd vss vdd vss vdd vss code5 code4 code3 code2 code1 code0 vss icp_ref vcp_on cp
vhold_on vcp_on 0 {vcp} ac 1
hsense out 0 vhold_on 1

.control
noise v(out) vhold_on dec 1 1e5 1e9 1
setplot noise1
write pump_noise.raw
setplot const
destroy all

op
let on_error = 1e6*i(vhold_on)
echo pump_on_net_ua = $&on_error
destroy all

tran 1p 1.4n 0 2p
let half = supply/2
meas tran up_rise when v(up)=half rise=1 td=0.5n
meas tran up_fall when v(up)=half fall=1 td=0.5n
meas tran dn_rise when v(dn)=half rise=1 td=0.5n
meas tran dn_fall when v(dn)=half fall=1 td=0.5n
echo up_rise_s = $&up_rise
echo up_fall_s = $&up_fall
echo dn_rise_s = $&dn_rise
echo dn_fall_s = $&dn_fall
rusage time
.endc
.end
