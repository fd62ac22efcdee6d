# Modulator logic

## MASH 1-1-1

The modulator `mash` (`mash.sv`) is three cascaded 16-bit accumulators with the usual error-cancellation network. Each accumulator adds the new residue of the stage before it in the same cycle, and the carries are combined as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3. The offset therefore lies between -3 and +4, and the mean modulus is `n_int + frac/65536`. No dither is added, so the sequence is periodic for simple fractions (period 8 at `frac` = 16384).

The modulator is clocked by the rising edge of the divider output. On each edge it registers the new offset, and `modulus` is `n_int` plus that register. Because `n_int` is static, `modulus` settles one 5-bit addition after clock-to-q and stays stable for the rest of the divider period, which is at least 2.5 ns. The divider reads it for its next cycle.

| Port | Dir | Width | Use |
| --- | --- | --- | --- |
| `clk_div` | in | 1 | divider output, rising edge |
| `rst_n` | in | 1 | asynchronous reset, released through two flops on `clk_div` |
| `n_int` | in | 5 | integer part of the ratio, static |
| `frac` | in | 16 | fraction in units of 1/65536, static |
| `modulus` | out | 5 | divider ratio for the next cycle |

While reset is asserted, `modulus` equals `n_int`. After release it stays at `n_int` for three more divider cycles (two in the synchroniser and one for the first update) before the pattern starts.

| `n_int` | `frac` | Ratio | Modulus sequence after reset |
| --- | --- | --- | --- |
| 17 | 16384 | 17.25 | 17 18 16 19 15 20 15 18, repeated |
| 16 | 0 | 16 | 16 |

## Co-simulation wrapper

`mash_cosim` (`mash_cosim.sv`) wraps the modulator for ngspice `d_cosim`. vlnggen reorders ports, so the wrapper has one input vector and one output vector, and the channel is fixed by the parameters `N_INT` and `FRAC` when the library is built. In the `d_cosim` instance line the first node of each vector is its most significant bit.

| Vector | Bit | Signal |
| --- | --- | --- |
| `in` | 1 | `clk_div` |
| `in` | 0 | `rst_n` |
| `out` | 4 to 0 | `modulus4` to `modulus0` |

`make -f logic/logic.mk logic`, run from the project root, builds the libraries below into `build/logic/`. The top Makefile can include `logic/logic.mk` and use the same target.

| Library | Top | Channel |
| --- | --- | --- |
| `mash_n17p25.so` | `mash_cosim` | N = 17.25 (`N_INT` = 17, `FRAC` = 16384) |
| `mash_n16.so` | `mash_cosim` | N = 16 (`N_INT` = 16, `FRAC` = 0) |
| `loop_behav_n17p25.so` | `loop_behav` | N = 17.25, modulator and behavioural divider together |

A deck run by `tools/spice.py` finds the libraries under `logic/` in its run folder, a link to `build/logic`. It instantiates the modulator as follows, with the divider output `div` and a reset `rst_n` as analog nodes:

```
.model mash d_cosim simulation="logic/mash_n17p25.so" delay=5p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
ain [div rst_n] [div_d rst_n_d] logic_in
amash [div_d rst_n_d] [m4 m3 m2 m1 m0] mash
aout [m4 m3 m2 m1 m0] [modulus4 modulus3 modulus2 modulus1 modulus0] logic_out
```

Note that `rst_n` must fall after time zero and rise again before the first divider edge. The Verilated model sees no edge in a level that is already low at time zero. The `adc_bridge` places an edge at the first time point past its threshold, so the maximum time step must be small (1 ps) wherever it carries a clock. Every XSPICE delay is set explicitly because the default is 1 ns.

## Behavioural loop

`benches/behav/loop_frac_behav.sp` closes the loop at N = 17.25 on behavioural blocks: a 250 MHz reference with 20 ps edges, a PFD of `d_dff` flip-flops with a 40 ps AND reset, a pump of 128 uA into the loop filter (1.5 kohm, 100 pF, 5 pF, scaled), a ring modelled as a phase integrator (4.3125 GHz at 0.35 V, 1.7 GHz/V) and the divider and modulator of `loop_behav_n17p25.so`. The divider (`mmd_behav.sv`) counts ring edges, and its output rises on the edge that reloads the count. Both PFD inputs pass through the same `adc_bridge`, so the recorded `v(ref)` and `v(fb)` are the signals the PFD compares.

The filter starts at the lock voltage and the reference starts 200 ps late of its lock position. The deck writes `v(ref)`, `v(fb)` and `v(vctrl)` to `loop_frac_behav.raw`, prints the error at every edge from edge 10 with the mean of each 8-cycle pattern, and prints the mean over the last 32 reference cycles. A run that misses an edge prints no mean.

| Corner | `phase_error_mean_ps` | Analysis time (s) |
| --- | --- | --- |
| tt | 0.03 | 13.8 |
| ss | -0.28 | 16.8 |
| ff | -0.22 | 16.6 |

The pattern means fall below 20 ps within about 330 ns and below 1 ps within about 520 ns. `benches/behav/mash_cosim.sp` runs the modulator library alone from a 4 ns clock and prints 64 moduli and their mean (17.25).

## Tests

`tests/test_mash.py` runs `mash` and `mash_cosim` under Icarus (`tests/cases/mash_tb.sv`) for 4096 cycles at eight channels. It checks the reset value, the mean against `n_int + frac/65536` within 1e-3, the range, the sequence against a bit-true Python model, and the wrapper against the module, and it lints both files with Verilator. A missing tool fails the test.
