mmd block bench
.include header.spice
.include cells.spice

* 10 Gohm on every node (70 pA at 0.7 V) keeps the nodes that only leakage holds in reach of the operating point
* at -40 C; over a 250 ps ring period it moves a 0.15 fF node by under 0.2 mV
.option method=trap klu rshunt=1e10
.csparam vdd_value = {vdd}
.func bitof(m, k) {floor(m/pow(2, k)) - 2*floor(m/pow(2, k + 1))}

* schedule, overwritten from the control block before every run
.param tclk = 231.884p
.param trel = 400p
.param s0 = 17 s1 = 17 s2 = 17 s3 = 17 s4 = 17 s5 = 17 s6 = 17 s7 = 17
.param c1 = 100n c2 = 101n c3 = 102n c4 = 103n c5 = 104n c6 = 105n c7 = 106n

* supplies, the block alone on vdd
Vdd vdd 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* ring tap p0 as a kit inverter with 20 ps input edges
Vclock clk_source 0 pulse(0 {vdd} 0 20p 20p {tclk/2 - 20p} {tclk})
Xclock 0 vdd_driver clk_source clk INVx2_ASAP7_75t_L

* reset and modulus through 1 kohm, about a small kit cell's output
Vreset rst_source 0 pwl(0 {vdd} {trel} {vdd} {trel + 20p} 0)
Rreset rst_source rst 1k
Vbit4 modulus4_source 0 pwl(0 {vdd*bitof(s0, 4)} {c1} {vdd*bitof(s0, 4)} {c1 + 20p} {vdd*bitof(s1, 4)} {c2} {vdd*bitof(s1, 4)} {c2 + 20p} {vdd*bitof(s2, 4)}
+ {c3} {vdd*bitof(s2, 4)} {c3 + 20p} {vdd*bitof(s3, 4)} {c4} {vdd*bitof(s3, 4)} {c4 + 20p} {vdd*bitof(s4, 4)} {c5} {vdd*bitof(s4, 4)} {c5 + 20p} {vdd*bitof(s5, 4)}
+ {c6} {vdd*bitof(s5, 4)} {c6 + 20p} {vdd*bitof(s6, 4)} {c7} {vdd*bitof(s6, 4)} {c7 + 20p} {vdd*bitof(s7, 4)})
Vbit3 modulus3_source 0 pwl(0 {vdd*bitof(s0, 3)} {c1} {vdd*bitof(s0, 3)} {c1 + 20p} {vdd*bitof(s1, 3)} {c2} {vdd*bitof(s1, 3)} {c2 + 20p} {vdd*bitof(s2, 3)}
+ {c3} {vdd*bitof(s2, 3)} {c3 + 20p} {vdd*bitof(s3, 3)} {c4} {vdd*bitof(s3, 3)} {c4 + 20p} {vdd*bitof(s4, 3)} {c5} {vdd*bitof(s4, 3)} {c5 + 20p} {vdd*bitof(s5, 3)}
+ {c6} {vdd*bitof(s5, 3)} {c6 + 20p} {vdd*bitof(s6, 3)} {c7} {vdd*bitof(s6, 3)} {c7 + 20p} {vdd*bitof(s7, 3)})
Vbit2 modulus2_source 0 pwl(0 {vdd*bitof(s0, 2)} {c1} {vdd*bitof(s0, 2)} {c1 + 20p} {vdd*bitof(s1, 2)} {c2} {vdd*bitof(s1, 2)} {c2 + 20p} {vdd*bitof(s2, 2)}
+ {c3} {vdd*bitof(s2, 2)} {c3 + 20p} {vdd*bitof(s3, 2)} {c4} {vdd*bitof(s3, 2)} {c4 + 20p} {vdd*bitof(s4, 2)} {c5} {vdd*bitof(s4, 2)} {c5 + 20p} {vdd*bitof(s5, 2)}
+ {c6} {vdd*bitof(s5, 2)} {c6 + 20p} {vdd*bitof(s6, 2)} {c7} {vdd*bitof(s6, 2)} {c7 + 20p} {vdd*bitof(s7, 2)})
Vbit1 modulus1_source 0 pwl(0 {vdd*bitof(s0, 1)} {c1} {vdd*bitof(s0, 1)} {c1 + 20p} {vdd*bitof(s1, 1)} {c2} {vdd*bitof(s1, 1)} {c2 + 20p} {vdd*bitof(s2, 1)}
+ {c3} {vdd*bitof(s2, 1)} {c3 + 20p} {vdd*bitof(s3, 1)} {c4} {vdd*bitof(s3, 1)} {c4 + 20p} {vdd*bitof(s4, 1)} {c5} {vdd*bitof(s4, 1)} {c5 + 20p} {vdd*bitof(s5, 1)}
+ {c6} {vdd*bitof(s5, 1)} {c6 + 20p} {vdd*bitof(s6, 1)} {c7} {vdd*bitof(s6, 1)} {c7 + 20p} {vdd*bitof(s7, 1)})
Vbit0 modulus0_source 0 pwl(0 {vdd*bitof(s0, 0)} {c1} {vdd*bitof(s0, 0)} {c1 + 20p} {vdd*bitof(s1, 0)} {c2} {vdd*bitof(s1, 0)} {c2 + 20p} {vdd*bitof(s2, 0)}
+ {c3} {vdd*bitof(s2, 0)} {c3 + 20p} {vdd*bitof(s3, 0)} {c4} {vdd*bitof(s3, 0)} {c4 + 20p} {vdd*bitof(s4, 0)} {c5} {vdd*bitof(s4, 0)} {c5 + 20p} {vdd*bitof(s5, 0)}
+ {c6} {vdd*bitof(s5, 0)} {c6 + 20p} {vdd*bitof(s6, 0)} {c7} {vdd*bitof(s6, 0)} {c7 + 20p} {vdd*bitof(s7, 0)})
Rbit4 modulus4_source modulus4 1k
Rbit3 modulus3_source modulus3 1k
Rbit2 modulus2_source modulus2 1k
Rbit1 modulus1_source modulus1 1k
Rbit0 modulus0_source modulus0 1k

Xmmd vdd 0 clk modulus4 modulus3 modulus2 modulus1 modulus0 rst div mmd

* div loads: the pfd itself with ref held low and its reset shared, and the bridge's kit buffer
Xpfd vdd_driver 0 0 div rst up upb dn dnb pfd
Xbridge 0 vdd_driver div div_logic BUFx2_ASAP7_75t_L

.control
let half = vdd_value/2
set level = "$&half"

* ratios at 4.3125 GHz, two periods each: the value presented after div edge k sets the period from edge k+1.
* the 17 to 18 change comes in the middle of the cycle, all others 350 ps after the edge.
let period = 1/4.3125e9
let release = (floor(400p/period) + 1)*period + 0.1*period
* the release falls 0.4 periods before a clk rise, so the first div edge follows the 17th clk rise after it
let first = release + 16.4*period
alterparam tclk = $&period
alterparam trel = $&release
alterparam s0 = 17
alterparam s1 = 18
alterparam s2 = 8
alterparam s3 = 11
alterparam s4 = 16
alterparam s5 = 21
alterparam s6 = 31
alterparam s7 = 31
let change = first + 25*period
alterparam c1 = $&change
let change = first + 34*period + 350p
alterparam c2 = $&change
let change = first + 60*period + 350p
alterparam c3 = $&change
let change = first + 79*period + 350p
alterparam c4 = $&change
let change = first + 106*period + 350p
alterparam c5 = $&change
let change = first + 143*period + 350p
alterparam c6 = $&change
let stop = first + 226*period + 200p
let change = stop + 1n
alterparam c7 = $&change

* 2 ps steps keep this long run short, the frequency search below uses 1 ps
reset
tran 2p $&stop
let period = 1/4.3125e9
let release = (floor(400p/period) + 1)*period + 0.1*period

* count div rises first, so that no measure runs past the last one
let above = v(div) gt $level
let points = length(above)
let rises = above[1,points-1] gt above[0,points-2]
let count = mean(rises)*length(rises)
let edge = vector(15)*0 - 1
let k = 1
while k <= count and k <= 14
  meas tran div_edge when v(div)=$level rise=$&k
  let edge[k] = div_edge
  let k = k + 1
end
meas tran clock_first when v(clk)=$level rise=1 td=$&release

if edge[1] > 0
  let latency = floor((edge[1] - clock_first)/period) + 1
  let latency_error = latency - 17
  echo "rst_latency_cycles = $&latency"
  echo "rst_latency_error_cycles = $&latency_error"
else
  echo "rst_latency_cycles = failed"
end

compose moduli values 17 8 11 16 21 31
compose starts values 1 4 6 8 10 12
let n = 0
while n < 6
  let m = moduli[n]
  let a = starts[n]
  let b = a + 2
  if edge[a] > 0 and edge[b] > 0
    let ratio = (edge[b] - edge[a])/(2*period)
    echo "ratio_m$&m = $&ratio"
  else
    echo "ratio_m$&m = failed"
  end
  let n = n + 1
end

if edge[4] > 0
  let before = (edge[3] - edge[2])/period
  let after = (edge[4] - edge[3])/period
  echo "ratio_before_change = $&before"
  echo "ratio_after_change = $&after"
else
  echo "ratio_after_change = failed"
end

if edge[3] > 0
  let from = edge[1]
  let to = edge[3]
  meas tran supply_current avg i(Vdd) from=$&from to=$&to
  let power = -supply_current*vdd_value*1e3
  echo "power_mw = $&power"
else
  echo "power_mw = failed"
end

* highest input frequency, searched downwards, where 31 and then 11 both count.
* every tran starts a new plot, so the loop keeps its state in shell variables.
set fmax = failed
foreach frequency 10 8 7 6.5 6 5.7 5 4.4
  let period = 1e-9/$frequency
  let release = (floor(400p/period) + 1)*period + 0.1*period
  let first = release + 30.4*period
  let stop = first + 42*period + 300p
  alterparam tclk = $&period
  alterparam trel = $&release
  alterparam s0 = 31
  alterparam s1 = 11
  alterparam s2 = 11
  alterparam s3 = 11
  alterparam s4 = 11
  alterparam s5 = 11
  alterparam s6 = 11
  alterparam s7 = 11
  let change = first + 350p
  alterparam c1 = $&change
  let change = stop + 1n
  alterparam c2 = $&change
  let change = stop + 2n
  alterparam c3 = $&change
  let change = stop + 3n
  alterparam c4 = $&change
  let change = stop + 4n
  alterparam c5 = $&change
  let change = stop + 5n
  alterparam c6 = $&change
  let change = stop + 6n
  alterparam c7 = $&change
  reset
  tran 1p $&stop

  let period = 1e-9/$frequency
  let above = v(div) gt $level
  let points = length(above)
  let rises = above[1,points-1] gt above[0,points-2]
  let count = mean(rises)*length(rises)
  if count >= 3
    meas tran first_edge when v(div)=$level rise=1
    meas tran second_edge when v(div)=$level rise=2
    meas tran third_edge when v(div)=$level rise=3
    let ratio_long = (second_edge - first_edge)/period
    let ratio_short = (third_edge - second_edge)/period
    echo "at $frequency GHz the ratios read $&ratio_long and $&ratio_short"
    if abs(ratio_long - 31) < 0.05 and abs(ratio_short - 11) < 0.05
      set fmax = $frequency
      break
    end
  else
    echo "at $frequency GHz div rose only $&count times"
  end
end
echo "fmax_ghz = $fmax"
rusage time
.endc

.end
