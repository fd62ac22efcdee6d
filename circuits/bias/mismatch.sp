bias mismatch: copied currents over 30 fixed seeds of threshold offset
.include header.spice
.include cells.spice

* at ff some seeds' operating points fail unless every node has a shunt; 10 Gohm passes 30 pA at 0.3 V
.option rshunt=1e10
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd nbias pbias icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias

* each port's copy as its own block draws it: the ring's base cells, the auxiliary line's base cells,
* the pump at code 14, the delay stage's base current and the VGA's tail, drains held at mid-supply
vmid mid 0 0.35
vring mid ringload 0
vline mid lineload 0
vpump mid pumpload 0
vdelay delayload mid 0
vvga vgaload mid 0
Nring ringload nbias ringdeg vss nmos_lvt l=42n nfin=176
* the ring's nbias copies carry 160 kohm over their fins
rring ringdeg vss {160k/176*res_scale}
Nline lineload nbias linedeg vss nmos_lvt l=42n nfin=720
rline linedeg vss {160k/720*res_scale}
Npump pumpload icp_ref vss vss nmos_lvt l=42n nfin=56
Ndelay delayload idl_ref vdd vdd pmos_lvt l=42n nfin=24
Nvga vgaload idl_ref vdd vdd pmos_lvt l=42n nfin=4

.control
* every device of the block, then the four copies
set block = ( n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n27 n28 n29 n30 n31 n33 n34 )
set copies = ( nring npump ndelay nvga nline )
* the start-up bypass and its timer, drawn last so the draws above keep their seeds
set bypass_devices = ( n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 )

op
set ring_nominal = "$&i(vring)"
set line_nominal = "$&i(vline)"
set pump_nominal = "$&i(vpump)"
set delay_nominal = "$&i(vdelay)"
set vga_nominal = "$&i(vvga)"
setplot const
destroy all
let ring_copy_ua = 1e6*$ring_nominal
let line_copy_ua = 1e6*$line_nominal
let pump_copy_ua = 1e6*$pump_nominal
let delay_copy_ua = 1e6*$delay_nominal
let vga_copy_ua = 1e6*$vga_nominal
echo ring_copy_ua = $&ring_copy_ua
echo line_copy_ua = $&line_copy_ua
echo pump_copy_ua = $&pump_copy_ua
echo delay_copy_ua = $&delay_copy_ua
echo vga_copy_ua = $&vga_copy_ua

* pass 0 seeds the block alone, pass 1 the block and the copies
let errors = vector(300)
let pass = 0
while pass < 2
  let seed = 1
  while seed <= 30
    setseed $&seed
    foreach device $block
      let fins = @n.xbias.{$device}[nfin]
      let shift = sgauss(0)*0.025/sqrt(fins)
      alter @n.xbias.{$device}[delvtrand] = $&shift
    end
    foreach device $copies
      let fins = @{$device}[nfin]
      let shift = pass*sgauss(0)*0.025/sqrt(fins)
      alter @{$device}[delvtrand] = $&shift
    end
    foreach device $bypass_devices
      let fins = @n.xbias.{$device}[nfin]
      let shift = sgauss(0)*0.025/sqrt(fins)
      alter @n.xbias.{$device}[delvtrand] = $&shift
    end
    op
    set ring_now = "$&i(vring)"
    set line_now = "$&i(vline)"
    set pump_now = "$&i(vpump)"
    set delay_now = "$&i(vdelay)"
    set vga_now = "$&i(vvga)"
    setplot const
    destroy all
    let row = pass*150 + (seed - 1)*5
    let errors[row] = 100*($ring_now/$ring_nominal - 1)
    let errors[row + 1] = 100*($pump_now/$pump_nominal - 1)
    let errors[row + 2] = 100*($delay_now/$delay_nominal - 1)
    let errors[row + 3] = 100*($vga_now/$vga_nominal - 1)
    let errors[row + 4] = 100*($line_now/$line_nominal - 1)
    let seed = seed + 1
  end
  let pass = pass + 1
end

* worst and sigma of each copy, block alone and with the copies
let pass = 0
while pass < 2
  let column = 0
  foreach name ring pump delay vga line
    let sum = 0
    let squares = 0
    let worst = 0
    let seed = 0
    while seed < 30
      let value = errors[pass*150 + seed*5 + column]
      let sum = sum + value
      let squares = squares + value*value
      if abs(value) > abs(worst)
        let worst = value
      end
      let seed = seed + 1
    end
    let sigma = sqrt(squares/30 - (sum/30)^2)
    if pass = 0
      echo {$name}_block_worst_pct = $&worst
      echo {$name}_block_sigma_pct = $&sigma
    else
      echo {$name}_worst_pct = $&worst
      echo {$name}_sigma_pct = $&sigma
    end
    let column = column + 1
  end
  let pass = pass + 1
end
rusage time
.endc
.end
