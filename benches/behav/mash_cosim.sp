mash through d_cosim: modulus sequence and mean at N = 17.25
.include header.spice
.include cells.spice
.option method=trap

* built by make logic, linked into the run folder by tools/spice.py
.model mash d_cosim simulation="logic/mash_n17p25.so" delay=5p

* divider clock at 4 ns and a reset pulse
* rst_n must fall after time zero, because the Verilated model sees no edge in
* a low level that is already present at time zero
vclk clk 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrst rst 0 pwl(0 0 50p 0 70p {vdd} 300p {vdd} 320p 0)
aclk [clk rst] [clk_d rst_d] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ainv rst_d rst_n_d reset_inverter
.model reset_inverter d_inverter rise_delay=1p fall_delay=1p

amash [clk_d rst_n_d] [m4 m3 m2 m1 m0] mash

* modulus as an analog word
abits [m4 m3 m2 m1 m0] [a4 a3 a2 a1 a0] word_bridge
.model word_bridge dac_bridge out_low=0 out_high=1 t_rise=5p t_fall=5p
bmodulus modulus 0 v = 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)

.control
tran 10p 268n 0 10p
* read each modulus mid-cycle, after the third clock edge so the reset has cleared
linearize v(modulus)
let cycles = 64
let total = 0
let index = 0
set sequence = ""
repeat $&cycles
  let value = v(modulus)[1100 + 400*index]
  set sequence = "$sequence $&value"
  let total = total + value
  let index = index + 1
end
echo "sequence:$sequence"
let mean = total/cycles
echo "modulus_mean = $&mean"
rusage time
.endc
.end
