divider: first period after reset release against the modulus presented, as at a wake
.include header.spice
.include cells.spice

* 10 Gohm on every node (70 pA at 0.7 V) keeps the nodes that only leakage holds in reach of the operating point
* at -40 C, where the solve fails without it with any of the three models; over a 250 ps ring period it moves a
* 0.15 fF node by under 0.2 mV
.option method=trap klu rshunt=1e10
.csparam vdd_value = {vdd}
.func bitof(m, k) {floor(m/pow(2, k)) - 2*floor(m/pow(2, k + 1))}

* schedule, overwritten from the control block before every run: the modulus, its ring period and the release
.param m = 16
.param tclk = 250p
.param trel = 500p

* supplies, the block alone on vdd
Vdd vdd 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* ring tap p0 as a kit inverter with 20 ps input edges. As the stopped ring holds p0, the tap sits high
* through the reset and starts at the release: it falls half a period after it and rises a period after it.
Vclock clk_source 0 pulse(0 {vdd} {trel + tclk/2} 20p 20p {tclk/2 - 20p} {tclk})
Xclock 0 vdd_driver clk_source clk INVx2_ASAP7_75t_L

* reset and modulus through 1 kohm, about a small kit cell's output; the modulus is the channel's
* integer part, presented through the reset and held after it
Vreset rst_source 0 pwl(0 {vdd} {trel} {vdd} {trel + 20p} 0)
Rreset rst_source rst 1k
Vbit4 modulus4_source 0 dc {vdd*bitof(m, 4)}
Vbit3 modulus3_source 0 dc {vdd*bitof(m, 3)}
Vbit2 modulus2_source 0 dc {vdd*bitof(m, 2)}
Vbit1 modulus1_source 0 dc {vdd*bitof(m, 1)}
Vbit0 modulus0_source 0 dc {vdd*bitof(m, 0)}
Rbit4 modulus4_source modulus4 1k
Rbit3 modulus3_source modulus3 1k
Rbit2 modulus2_source modulus2 1k
Rbit1 modulus1_source modulus1 1k
Rbit0 modulus0_source modulus0 1k

Xmmd vdd 0 clk modulus4 modulus3 modulus2 modulus1 modulus0 rst div mmd

* div loads: the pfd with ref held low and its reset shared, and the bridge's kit buffer
Xpfd vdd_driver 0 0 div rst up upb dn dnb pfd
Xbridge 0 vdd_driver div div_logic BUFx2_ASAP7_75t_L

.control
let half = vdd_value/2
set level = "$&half"

* Each modulus at its own channel, m times 250 MHz. A tap edge k periods after the release is ring cycle k.
* A divider edge follows the tap edge that ends its period by a fixed delay, read once, on the second edge at
* modulus 14, as its time after the last tap edge before it; the other moduli run to their first edge only.
* The first edge is held against the modulus-th tap edge after the release plus that delay: its error is how
* far the wake's first divider edge lies from the divider's settled pattern, and the tap edge before it counts
* the first period in ring cycles.
let delay = 0
foreach modulus 14 15 16 17 18
  let period = 1/($modulus*250e6)
  alterparam m = $modulus
  alterparam tclk = $&period
  if $modulus = 14
    let stop = 500p + (2*$modulus + 2)*period
  else
    let stop = 500p + ($modulus + 1.5)*period
  end
  reset
  * 1 ps steps: at ff (-40 C) runs at 2 ps stop with "timestep too small" at the tap's kit inverter
  tran 1p $&stop

  let period = 1/($modulus*250e6)
  meas tran release when v(rst)=$level fall=1
  meas tran tap_first when v(clk)=$level rise=1 td=$&release
  meas tran div_first when v(div)=$level rise=1 td=$&release
  if $modulus = 14
    meas tran div_second when v(div)=$level rise=2 td=$&release
    let trigger = floor((div_second - tap_first)/period) + 1
    meas tran tap_trigger when v(clk)=$level rise=$&trigger td=$&release
    let delay = div_second - tap_trigger
    let second = (div_second - div_first)/period
    let delay_ps = delay*1e12
    echo "divider_delay_ps = $&delay_ps"
    echo "divider_second_cycles_m14 = $&second"
  end
  if div_first > 0 and delay > 0
    meas tran tap_modulus when v(clk)=$level rise=$modulus td=$&release
    let first = floor((div_first - delay - tap_first)/period + 0.5) + 1
    let error = (div_first - tap_modulus - delay)*1e12
    echo "divider_first_cycles_m$modulus = $&first"
    echo "divider_first_error_ps_m$modulus = $&error"
  else
    echo "divider_first_cycles_m$modulus = failed"
  end
end
rusage time
.endc

.end
