# Modulator and control logic

## Control logic

`pll_ctrl` (`pll_ctrl.sv`) is the top. Its registers, ports and sequences are given in the datasheet, section Control logic. It holds the modules below, one a file.

| Module | Clock | Function |
| --- | --- | --- |
| `ctrl_regs` | `clk_ref` | register file, write port and registered read port |
| `ctrl_sequencer` | `clk_ref` | bias wait, band search, gain counts, pump code, loop close, standby and wake, the cancellation path's enables |
| `lock_detect` | `clk_ref` | windows of 64 reference cycles on the running difference of divider and reference edges |
| `gray_counter` | `clk_div` | free-running 16-bit count of divider edges, registered in Gray code |
| `gray_sync` | `clk_ref` | two-flop synchroniser of the Gray count and its conversion to binary |
| `reset_sync`, `bit_sync` | either | reset release and the `standby` pin through two flops |
| `mash` | `clk_div` | the modulator, below |

Only the Gray count crosses from `clk_div` to `clk_ref`. The modulator's copy of the channel and the sequencer's `div_rst` cross the other way, and both change only while the divider is held in reset, so neither is sampled by a running `clk_div`. `force` is a keyword of the language, so the force port is `force_sel`. The pump code comes from the gain count d as round(124781 / (16 d)) by repeated subtraction, which is round(32 (N / 16) (1.7 GHz/V / K)) with the taps read at 0.7 V.

### Calibration and lock

Every calibration starts with one reference cycle of `div_rst`, in which the modulator's copy of the channel is loaded, so a recalibration always searches the channel that was written last. Band search keeps the highest band whose count at `vcal_mid` is at or below target, so its lock voltage lies at or above 0.5 vdd, and the gain counts start one band up. For each band counted, the lock position p = floor((256 e + 128 d) / d) is found by repeated subtraction, where e is 4096 less the count at `vcal_lo` and d the difference of the counts at `vcal_hi` and `vcal_lo`. It is the predicted lock voltage above 0.30 vdd in steps of 0.2 vdd / 256. The counts step one band at a time towards 0.42 vdd (p = 153.6) until two bands lie on either side of it, and the nearer is kept (the upper one when p1 + p2 is at most 307). The lower band gives way to the upper whenever it lies under 0.36 vdd (p below 77), because the ring's gain falls away from the taps there and the gain from the taps would be more than 8% high. A first band that lies from 0.36 to 0.42 vdd ends the search at once, since the band under it locks at or above 0.5 vdd. A new band is first counted at the tap where the last one ended, which saves one settling wait. At most two bands are counted at every channel of the model's plant from 3.55 to 4.45 GHz (`benches/logic/lock_point.py`, recorded in `runs/logic-lock-point.txt`).

| Corner (model's plant) | Lock voltage (vdd) | Gain error at the lock point |
| --- | --- | --- |
| tt | 0.359 to 0.518 | -2.7 to +6.9% |
| ss | 0.361 to 0.609 | -3.0 to +5.7% |
| ff | 0.372 to 0.532 | -3.5 to +4.5% |

A loop that has not declared lock 1024 reference cycles after it closes or wakes sets `lock_lost` and, with `restart_en` set, restarts. The lock detector needs four windows of 64 cycles after the loop has pulled in, and the loop pulls in within about 300 cycles from the calibration's forced voltage (logic bench), so the count leaves room for a window lost to a slip. A recalibration request (`CONTROL` bit 2) is kept until the sequencer is in the gear shift, in RUN or in FAIL, or wakes from standby, where it restarts calibration instead of waking.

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

While reset is asserted, `modulus` equals `n_int`. The divider takes each modulus one period after it is presented, so after release the first four divider periods would run at `n_int` (two for the synchroniser, one for the first update and one of latency) and the pattern would start 4 frac/65536 ring cycles late of its own mean. The loop would then take up that phase after every wake, up to 4 ring cycles (about 0.9 ns at 4.4 GHz). The two synchroniser edges therefore load the first accumulator with the fraction of 4 frac and present the whole part, `frac[15:14]`, as offsets in the third and fourth periods, so the accumulated phase of the pattern has zero mean from release and a divider released on a reference edge starts on its settled pattern.

| `n_int` | `frac` | Ratio | Modulus presented at release and after each edge |
| --- | --- | --- | --- |
| 17 | 16384 | 17.25 | 17 18 17, then 17 18 16 19 15 20 15 18, repeated |
| 17 | 39322 | 17.6 | 17 18 18, then the pattern from 0.4 in the first accumulator |
| 16 | 0 | 16 | 16 |

## Co-simulation wrapper

The transistor loop decks run the control logic `pll_ctrl` (`pll_ctrl.sv`) through ngspice `d_cosim`, and the modulator runs inside it. The wrapper `pll_ctrl_cosim` (`pll_ctrl_cosim.sv`) has one input vector and one output vector because vlnggen reorders ports. In the `d_cosim` instance line the first node of each vector is its most significant bit. The register read port stays inside the wrapper.

| Vector | Bits | Signals |
| --- | --- | --- |
| `in` | 24 | `clk_ref` |
| `in` | 23 | `clk_div` |
| `in` | 22 | `rst_n` |
| `in` | 21 | `standby` |
| `in` | 20 | `reg_we` |
| `in` | 19 to 16 | `reg_addr[3:0]` |
| `in` | 15 to 0 | `reg_wdata[15:0]` |
| `out` | 29 to 25 | `modulus[4:0]` |
| `out` | 24 to 22 | `band[2:0]` |
| `out` | 21 to 16 | `pump_code[5:0]` |
| `out` | 15 to 12 | `vga_code[3:0]` |
| `out` | 11, 10 | `force_sel[1:0]` |
| `out` | 9 to 0 | `hold`, `ring_en`, `div_rst`, `boost`, `gear`, `aux_bypass`, `int_reset`, `cancel_en`, `locked`, `cal_fail` |

The channel comes from the registers. A register is written on a rising edge of `clk_ref` with `reg_we` high. The decks use the registers below.

| Address | Register | Bits | Reset |
| --- | --- | --- | --- |
| 0 | `CHANNEL_INT` | [4:0] integer part of the ratio | 16 |
| 1 | `CHANNEL_FRAC` | [15:0] fraction in units of 1/65536 | 0 |
| 2 | `CONTROL` | [0] `cal_en`, [1] `restart_en` | 1, 1 |
| 3 | `BAND` | [2:0] band, [15] override | 0, 0 |
| 4 | `PUMP` | [5:0] pump code, [15] override | 32, 0 |
| 5 | `VGA` | [3:0] VGA code | `VGA_CODE_DEFAULT` (`vga_default.svh`) |

With `cal_en` = 0 the sequencer skips calibration at the end of its bias wait and closes the loop on the `BAND` and `PUMP` values. It raises `div_rst` for one reference edge and releases it on the next. The modulator is cleared while `div_rst` is high, and it copies the channel registers only then, so a channel write takes effect at the next divider reset (a calibration, a loop close or a wake).

`make -f logic/logic.mk logic`, run from the project root, builds the libraries below into `build/logic/`. The top Makefile includes `logic/logic.mk` and builds them with `make build`.

| Library | Top | Use |
| --- | --- | --- |
| `pll_ctrl_loop.so` | `pll_ctrl_cosim`, `BIAS_CYCLES` = 16 | transistor loop decks, every channel |
| `loop_behav_n17p25.so` | `loop_behav` | behavioural loop, N = 17.25, modulator and behavioural divider together |

The deck library waits 16 reference cycles for the bias block instead of 256. The decks start the bias block at its operating point, so the wait covers nothing there, and the shorter wait lets the whole start-up fit before the decks release the loop at 0.1 ns.

### Start-up burst

Before the release, the logic is clocked by a burst of 30 edges, 2.5 ps apart from 4 ps, so the last edge falls at 76.5 ps. `benches/control.py` writes it into the run folder as `burst.spice`, with the codes and the channel of the run. It holds a PWL source and an `adc_bridge` for the burst clock and for every input pin other than the two clocks. The deck ORs the burst clock with the bridged reference (`d_or`) into `clk_ref`. The register inputs change 1.2 ps ahead of each edge.

| Burst edge | Write |
| --- | --- |
| 1, 2 | none, for the reset synchroniser |
| 3 | `CONTROL` = 0 |
| 4 | `BAND` = band with override |
| 5 | `PUMP` = pump code with override |
| 6 | `VGA` = VGA code |
| 7, 8 | `CHANNEL_INT` and `CHANNEL_FRAC`, written only for a channel other than N = 16 |
| 9 to 30 | none, through the bias wait and the divider reset |

The band, pump and VGA sources of the decks stay at the codes of the run, and the burst writes the same codes into the override registers, so the logic and the analog blocks agree. Every write must land before the bias wait ends, because the channel is copied only during the divider reset that follows it. After the burst, the modulus starts as the bare modulator does. Read before each divider edge from the first, at N = 17.25:

```
17 18 17 17 18 16 19 15 20 15 18 17 18 16 19 15 ...
```

The logic's registers read 0 at the operating point, before `rst_n` falls, so its modulus is 0 there. With that word the loop deck found no operating point at ff from any of its seed shunts. The step and loop decks therefore pass the word through latches (`d_dlatch`) that start at the channel's integer part and open at 80 ps, when the logic presents the same value. The burst file holds their enable `word_pass` and their models `word_hold4` to `word_hold0`. The settling deck needs no hold because its divider reads the word through registers that start at 17.

`rst_n` is pulsed low from 1 to 2 ps, because the Verilated model sees no edge in a level that is already low at time zero. An XSPICE `d_source` with a vector file cannot stand in for the PWL sources, because its outputs never change in these decks. The `adc_bridge` places an edge at the first time point past its threshold, so a clock that it carries needs a small time step. The burst's PWL corners are breakpoints of the transient, so its own edges are exact at any step. Every XSPICE delay is set explicitly because the default is 1 ns.

A deck instantiates the logic as follows, with the bridged divider output `div_logic`, the word hold and the unused outputs on nodes of their own. `logic.spice` holds the library's model line, `.model control d_cosim(simulation="PATH/pll_ctrl_loop.so" delay=5p)`.

```
.include logic.spice
.include burst.spice
adiv [div ref] [div_logic ref_logic] bridge_in
.model bridge_in adc_bridge(in_low={vdd*0.3} in_high={vdd*0.7} rise_delay=1p fall_delay=1p)
aclock [burst_clk ref_logic] clk_ref clock_or
.model clock_or d_or(rise_delay=1p fall_delay=1p)
acontrol [clk_ref div_logic rst_n standby reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [logic_word4 logic_word3 logic_word2 logic_word1 logic_word0 logic_band2 logic_band1 logic_band0
+ logic_pump5 logic_pump4 logic_pump3 logic_pump2 logic_pump1 logic_pump0 logic_vga3 logic_vga2 logic_vga1 logic_vga0
+ logic_force1 logic_force0 logic_hold logic_ring_en logic_div_rst logic_boost logic_gear
+ logic_aux_bypass logic_int_reset logic_cancel_en logic_locked logic_cal_fail] control
aword_hold4 logic_word4 word_pass null null word4 null word_hold4
...
aword_hold0 logic_word0 word_pass null null word0 null word_hold0
```

## Behavioural loop

`benches/behav/loop_frac_behav.sp` closes the loop at N = 17.25 on behavioural blocks: a 250 MHz reference with 20 ps edges, a PFD of `d_dff` flip-flops with a 40 ps AND reset, a pump of 128 uA into the loop filter (1.5 kohm, 100 pF, 5 pF, scaled), a ring modelled as a phase integrator (4.3125 GHz at 0.35 V, 1.7 GHz/V) and the divider and modulator of `loop_behav_n17p25.so`. The divider (`mmd_behav.sv`) counts ring edges, and its output rises on the edge that reloads the count. Both PFD inputs pass through the same `adc_bridge`, so the recorded `v(ref)` and `v(fb)` are the signals the PFD compares.

The filter starts at the lock voltage and the reference starts 200 ps late of its lock position. The deck writes `v(ref)`, `v(fb)` and `v(vctrl)` to `loop_frac_behav.raw`, prints the error at every edge from edge 10 with the mean of each 8-cycle pattern, and prints the mean over the last 32 reference cycles. A run that misses an edge prints no mean.

| Corner | `phase_error_mean_ps` | Analysis time (s) |
| --- | --- | --- |
| tt | 0.03 | 13.8 |
| ss | -0.28 | 16.8 |
| ff | -0.22 | 16.6 |

The pattern means fall below 20 ps within about 330 ns and below 1 ps within about 520 ns.

## Tests

`tests/test_mash.py` runs `mash` under Icarus (`tests/cases/mash_tb.sv`) for 4096 cycles at eight channels. It checks the reset value, the mean against `n_int + frac/65536` within 1e-3, the range and the sequence against a bit-true Python model, and it lints the module with Verilator.

`tests/test_logic_lint.py` lints every module with Verilator (`-Wall`) and synthesises `pll_ctrl` with Yosys, failing on any latch or structural fault. The logic bench (`benches/logic.py`) and the reset test (`benches/reset.py`) run the whole top in Icarus. They are sign-off benches and are described in the datasheet. Among the logic bench's cases, `channel_4000_then_4400` writes a new channel after lock and requests recalibration, `recalibration_after_cal_fail` does the same after a channel that no band reaches, and `lock_timeout` holds the plant's ring 5% fast with its control node stuck, so the loop never locks and calibration must restart 1024 cycles after the loop closes. Each checks band and pump code against `model/calibration.py` on the plant's counts. `standby_and_wake` runs at N = 17.25 and counts relock as the model does (`model/relock.py`): the modulator's quantization phase, the running sum of each period's modulus less the ratio over the ring frequency, is taken off each error, and the residual must stay within 20 ps of its mean over the last 64 cycles. The first edge after wake must lie within 20 ps of that settled pattern.

`tests/test_control_cosim.py` runs `pll_ctrl_loop.so` in a small ngspice deck with the start-up burst, a 4 ns reference and a 4 ns divider clock. It checks the held word from time zero, the modulus before 14 divider edges at N = 17.25 and at N = 16, and the band, pump and VGA outputs and `div_rst` after the burst. A missing tool or library fails the tests.
