cp offset: pfd and pump charge per reference cycle against phase error
.include header.spice
.include cells.spice
.param error=0 bit5=0 bit4=0 bit3=1 bit2=1 bit1=1 bit0=0
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* reference and divider edges through identical pads and kit buffers
vref ref_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
rref ref_source ref_pad 50
cref ref_pad 0 20f
xrefbuf vss vdd ref_pad ref BUFx2_ASAP7_75t_L
vfb fb_source 0 pulse(0 {vdd} {1n + error} 20p 20p 1.98n 4n)
rfb fb_source fb_pad 50
cfb fb_pad 0 20f
xfbbuf vss vdd fb_pad fb BUFx2_ASAP7_75t_L
vreset reset_source 0 pwl(0 {vdd} 300p {vdd} 320p 0)
xreset vss vdd reset_source div_rst BUFx2_ASAP7_75t_L

vcode5 code5 0 {vdd*bit5}
vcode4 code4 0 {vdd*bit4}
vcode3 code3 0 {vdd*bit3}
vcode2 code2 0 {vdd*bit2}
vcode1 code1 0 {vdd*bit1}
vcode0 code0 0 {vdd*bit0}

xbias vdd vss vdd nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
xpfd vdd vss ref fb div_rst up upb dn dnb pfd
xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 vss icp_ref vcp cp

* the filter node held at the lock point of the fractional channel
vhold vcp 0 0.36

.option method=trap reltol=1e-3
.tran 1p 13n 0 3p

.control
* charge into vcp over two cycles after the first, divider late is positive
let errors = vector(13)*50e-12 - 300e-12
foreach code 14 32
  if $code = 14
    alterparam bit5 = 0
    alterparam bit3 = 1
    alterparam bit2 = 1
    alterparam bit1 = 1
  else
    alterparam bit5 = 1
    alterparam bit3 = 0
    alterparam bit2 = 0
    alterparam bit1 = 0
  end
  let index = 0
  while index < 13
    let value = errors[index]
    alterparam error = $&value
    reset
    run
    meas tran charge integ i(vhold) from=4.6n to=12.6n
    let femto = charge/2*1e15
    let picos = abs(value)*1e12
    if value < 0
      echo charge_code{$code}_early{$&picos}ps_fc = $&femto
    else
      echo charge_code{$code}_late{$&picos}ps_fc = $&femto
    end
    setplot const
    destroy all
    let index = index + 1
  end
end
rusage time
.endc
.end
