# Forwarded-clock synthesiser

A fractional-N charge-pump PLL for a chiplet PHY's forwarded clock, at transistor level on the ASAP7 predictive FinFET kit. It multiplies the 250 MHz package reference to 3.6 to 4.4 GHz in steps of 250 MHz / 65536 (3.8 kHz) from a 0.7 V supply. A four-stage pseudo-differential ring is divided by a multi-modulus divider that a MASH 1-1-1 modulator dithers. Outside the loop, a delay discriminator on the ring's own taps measures its frequency error, a TIA integrates that into phase, and a current-steered delay stage subtracts it from the clock before the output buffer. A SystemVerilog controller picks the band, trims the pump to the ring's measured gain, detects lock and handles standby. The cancellation follows *A 90-nm CMOS 5-GHz Ring-Oscillator PLL With Delay-Discriminator-Based Active Phase-Noise Cancellation* (IEEE JSSC, May 2013), Sections II and III.

```
 ref ─► PFD ─► pump ─► hold ─► filter ─vctrl─► ring ─P0─► delay stage ─► buffer ─► clk_out
         ▲       ▲code                           │            ▲ correction current
         │       │                       P0      ├─► aux line ─► mixer ─► TIA ─► VGA
         └── MMD ◄───────────────────────────────┘
              ▲ modulus ◄── pll_ctrl: MASH 1-1-1, sequencer, band search, gain count, lock, registers
```

## Results

The figures below come from the sign-off run in CI on 9a680ab (`runs/signoff-ci.txt`), with every bench on one ngspice thread, unless a row names another run. That run ended with `SIGNOFF OPEN`: every check that failed is on the pending list. The run on a clean clone of c85e87a (`runs/signoff-ci-c85e87a.txt`) passed the same rows and the two wake rows, 32 of 49, with the wake rows' figures from it. The run on a clean clone of 7c56f1f (`runs/signoff-ci-7c56f1f.txt`, exit 0, `SIGNOFF OPEN`) passed those rows and `divider_first_edge`, 33 of 50, and the runs on clean clones of dde0516 and d8be153 (`runs/signoff-ci-dde0516.txt`, `runs/signoff-ci-d8be153.txt`, exit 0, `SIGNOFF OPEN`) passed the same 33; the CPU row's figures are from those three runs, and their other figures are not copied into this table.

| Figure | Limit | Worst corner (others) | Run, source |
| --- | --- | --- | --- |
| Fractional channel N = 17.25 locks (`lock_typical`, `lock_every_corner`, `lock_wire2`) | locked | locked at tt, ss and ff and at tt with doubled wire loads | `loop_frac`, transistor loop (two-run form) with the control logic in d_cosim |
| Band range over the control window (`range_low`, `range_high`) | 3.6 to 4.4 GHz covered | 3.272 to 4.562 GHz at ss, 328 and 162 MHz of margin (tt 2.890 to 4.886, ff 2.399 to 4.758), at each corner's own supply, temperature and R and C; not met over supply and temperature at a fixed corner: the highest band misses 4.4 GHz at -40 C with slow transistors and with fast transistors and R and C 20% high (no figure on this revision: the range bench is not built), and the lowest band starts above 3.6 GHz with fast transistors at 125 C, 0.665 V and R and C 20% low (band 0 from 4.28 GHz in a model bench run, schematic, Design review of the architecture, Review of the model and corners, finding 32) (pending `range_low_pvt`, `range_high_pvt`) | `model` bench, schematic (ring on the bias block's nbias) |
| Least overlap of adjacent bands (`band_overlap`) | at least 20% | 34.4% at ss (tt 52.4, ff 65.1) | `model` bench, schematic |
| Bandwidth after the pump trim, worst of 3.6, 4.0 and 4.4 GHz (`bandwidth`) | 3.5 to 6.5 MHz | 4.32 MHz at ss, 0.82 MHz of margin (tt 4.91, ff 5.34) | `model` bench, model (linear loop on the schematic's ring, pump and filter) |
| Phase margin after the pump trim (`phase_margin`) | at least 50 degrees | 55.5 degrees at ff (tt 60.9, ss 62.7) | `model` bench, model |
| The same four rows with doubled wire loads (`*_wire2`) | as above | 3.269 to 4.558 GHz and 34.3% at ss, 4.34 MHz at ss, 55.5 degrees at ff | `model` bench at `wire_scale = 2`, schematic and model |
| Relock after 100 us of standby (`relock`) | at most 100 cycles | 67 cycles at ff (tt 62, ss 17), worst of 3.6 to 4.4 GHz every 50 MHz and 4.3125 GHz, on the measured leakage and the divider's measured first period, counted against the settled pattern of the same run; 74 at ss with the plan's whole droop of 9 MHz | `model_loop` runs on 5418bd1, model (wake sequence) (`runs/model_loop-divider-after-*.txt`) |
| Divider's first edge after a release from the stopped ring (`divider_first_edge`) | within 20 ps of one modulus of ring cycles | -0.02, +0.05 and -0.02 ps at tt, ss and ff, worst of moduli 14 to 18 | `model_loop` runs on 5418bd1, schematic (divider deck) |
| Lane clock through a wake from the stopped ring (`wake_lane_gap`, `wake_lane_runt`) | no gap over 1.5 and none under 0.5 ring periods | met: longest gap 1.003, 1.012 and 1.001 ring periods, shortest 0.971, 0.973 and 0.975 at tt, ss and ff in the run on c85e87a, over 6 reference cycles from the wake with the path held and 6 from the correction's enable, with the integrator's reset held through the ring's start-up and the servo amplifier on a pmos pair; over 100 cycles (runs apart from the sign-off on 07f9a6d, `runs/wake-100-*.txt`) the lane follows from the wake at every corner and from the enable at tt and ss, but at ff it stops 183 ns after the enable, the integrator following the auxiliary line's rail gates that the bench's ring start moves (not met, pending `wake_enable_ff`); without the path's controls the lane stopped within 11 ns at every corner | `wake` bench, schematic (ring, path, delay stage and buffer, runs apart from the sign-off, `runs/wake-*.txt`); pending (`wake_window`, `wake_enable_ff`) |
| Cancellation gain error (`cancel_gain`) | within 15% | not met: -66.2% at ss, -36.9% at tt and -21.0% at ff | `model` bench, schematic (ring and path, 50 MHz tone on vctrl); pending |
| The same with doubled wire loads (`cancel_gain_wire2`) | within 15% | not met: -65.0% at ss, -36.7% at tt, -18.6% at ff | `model` bench at `wire_scale = 2`, schematic; pending |
| Jitter, 1 to 100 MHz, path on (`jitter`) | at most 5 ps | 3.74 ps at ff, 1.26 ps of margin (tt 2.73, ss 2.96); 6.03 ps at ff with the path off | `model` bench, model estimate from the schematics' `.noise` and impulse sensitivity, through the path at its measured gain |
| The same with doubled wire loads (`jitter_wire2`) | at most 5 ps | 3.63 ps at ff, 1.37 ps of margin (tt 2.98, ss 2.88) | `model` bench at `wire_scale = 2`, model estimate |
| Path's own noise, 1 to 100 MHz | 1.0 ps (plan) | 1.28 ps at ff (tt 1.22, ss 0.67; doubled wires 1.17, 0.70, 1.35) | `model` bench, estimate from the schematics' `.noise` and the auxiliary line's impulse sensitivity; pending |
| Noise lowered at 10 MHz (stretch, `cancel_improvement`) | at least 6 dB | 0.6 dB at ss (tt 6.2, ff 4.1) | `model` bench, model estimate |
| Integer channel N = 16 (`lock_integer`, `model_agreement`, `reference_spur`, `power`) | locked, model within 20%, spur at most -35 dBc, power at most 32 mW | locked at tt, ss and ff; model error 6.37% at ff (tt 5.78, ss 1.60); spur -70.7 dBc at ff (tt -77.8, ss -89.8); power 17.7 mW at tt | `loop`, transistor loop (whole deck) with the control logic in d_cosim |
| Duty cycle at 4.4 GHz over 30 retuned seeds (`duty_low`, `duty_high`) | 47 to 53% | `duty_low` met, 50.10% at tt (ss 50.48, ff 51.01); `duty_high` not met, 56.28% at ff (tt 54.97, ss 53.25) | `duty`, schematic (ring, delay stage and buffer); pending |
| Delay stage range at +-35% correction (`delay_stage_advance`, `delay_stage_retard`) | -20 and +20 ps | -21.3 / +45.4 ps at ff, 1.3 ps of margin (tt -28.0 / +63.0, ss -35.5 / +67.4) | `vcdl_range`, schematic block bench |
| Pump copies over 30 seeds at code 32, one sigma (`pump_copy_sigma`) | 2% (plan) | 17.6% at ff (tt 11.6, ss 7.6) | `mismatch`, schematic; pending |
| Pump up against down over 30 seeds (`pump_updown_sigma`) | 2% (plan) | 11.0% at ff (tt 9.2, ss 7.5) | `mismatch`, schematic; pending |
| Hold droop over 30 seeds (`hold_droop_mismatch`) | 2.2 mV (plan) | 0.257 mV at ff (tt 0.151, ss 0.126) | `mismatch`, schematic |
| Logic bench around the model (`logic_failures`, `logic_cases`, `logic_unreachable`) | no failure, at least 8 cases, at least 1 unreachable target flagged | 0 failures in 13 cases, 2 unreachable targets flagged by `cal_fail` | `logic`, the logic in Icarus under cocotb against the model (fitted at tt) |
| Reset test (`reset_unknown`, `reset_checked`) | no unknown bit, at least 16 checked | 0 of 46 output bits unknown | `reset`, the logic in Icarus |
| Planted faults | each fault's row fails | pump arrays at twice their unit (by `loop_bandwidth`), the delay stage's ramp capacitors at a tenth and a lock detector that takes a new base every window are caught; the integrator's capacitors doubled cannot count while `path_gain` fails without them (pending) | sign-off run, faults (schematic, `model_loop` and `path_gain` parts of the model script, `vcdl_range` and `logic`) |
| CPU and time of the sign-off | 180 CPU-minutes, no bench over 12 a corner, no fault over 5, CI within 45 minutes | not met: the `.ci/run` on a clean clone of d8be153 took 57 minutes and 374 CPU-minutes (333 for the rows, 41 for the faults), over 12 a corner the loop bench (16.9, 15.8 and 31.0 at tt, ss and ff), loop_frac (21.3, 19.3, 25.1, and 21.4 with doubled wires), the model bench (12.2 at tt, 16.8 at ff, and 12.9, 12.0 and 18.3 with doubled wires), the duty bench at ff (12.8) and the wake bench at ff (12.9), and the integrator fault's path_gain run at ff 7.3; the one on dde0516 took 53 minutes and 331 CPU-minutes (290 for the rows, 40 for the faults), over 12 a corner the loop bench (14.9, 13.9 and 25.8 at tt, ss and ff), loop_frac (17.1, 15.7, 21.4, and 18.3 with doubled wires), the model bench at ff (15.3, and 15.0 with doubled wires) and the wake bench at ff (12.2), and the integrator fault's path_gain run at ff 8.7; the one on 7c56f1f took 60 minutes and 388 CPU-minutes (350 for the rows, 38 for the faults); over 12 CPU-minutes a corner are the loop bench (14.7, 14.1 and 30.3 at tt, ss and ff), loop_frac (21.3, 20.6, 28.6, and 25.9 with doubled wires), the model bench at ff (14.2) and with doubled wires (13.8, 13.6 and 19.6) and the wake bench at ff (16.3); the run on c85e87a took 57 minutes and 356, the run on abd5e65 took 80 minutes and 459 CPU-minutes, the one on 9a680ab 46 minutes and 275 | `runs/signoff-ci-d8be153.txt`, `runs/signoff-ci-dde0516.txt`, `runs/signoff-ci-7c56f1f.txt`, `runs/signoff-ci-c85e87a.txt`, `runs/signoff-ci-abd5e65.txt`, `runs/signoff-ci.txt`; pending (`signoff_cpu`) |

The fractional channel locks on transistors at every corner in the two-run form, and the integer channel locks on the whole transistor deck at every corner and follows the model's phase-step response within 6.4%, both with the control logic setting the divider's modulus through d_cosim. The transistor runs are shorter than the lock detector's four windows, so the logic's own lock flag is shown around the model only (pending `loop_logic_lock`). The model bench meets the band, overlap, bandwidth, phase-margin, relock and jitter rows at every corner, with and without doubled wire loads. The nbias diode and every copy on it, in the ring, the auxiliary line and the TIA's local reference, carry 100 mV of source degeneration, so the ring and the line share one bias whose copies spread 2.8% at tt, and every duty seed retunes to 4.4 GHz at every corner. The lane's duty cycle meets the lower limit but exceeds the upper one by up to 3.3 points at ff, mostly the delay stage's and buffer's systematic share. The cancellation path's gain is 0.63 of one at tt, 0.34 at ss and 0.79 at ff at the lock points of the present calibration, because the delay stage's delay per unit of correction does not follow R times C and the path's front half moves with the ring's lock point, and the path's own noise is above its 1.0 ps. The control logic calibrates from the channel written last, keeps the band that locks nearest 0.42 vdd, restarts a loop that does not lock within 1024 cycles, detects a slow frequency error and wakes from standby onto its settled pattern around the model in all thirteen cases of its bench, at the fitted parameters of tt, ss and ff. The flow rows wait for the logic's OpenROAD flow. Each open row and part stands in `signoff/pending` with its reason and figures, and CI prints that list. The datasheet (`doc/datasheet.rst`) gives every figure with its run.

Only rows printed by `signoff run signoff/pll.toml` count as signed off, and only its last line `SIGNOFF PASS` means the whole design is.

## Control logic

`pll_ctrl` calibrates the synthesiser, closes its loop, detects lock and handles standby. Its registers are written on `clk_ref` through `reg_addr`, `reg_wdata` and `reg_we`, and `reg_rdata` returns the register addressed one edge earlier.

| Address | Register | Bits | Reset |
| --- | --- | --- | --- |
| 0 | CHANNEL_INT | [4:0] integer part of the ratio | 16 |
| 1 | CHANNEL_FRAC | [15:0] fraction in units of 1/65536 | 0 |
| 2 | CONTROL | [0] calibrate at start-up, [1] recalibrate on loss of lock, [2] recalibrate now (reads 0) | 0x0003 |
| 3 | BAND | [2:0] band, [15] override the band search | 0 |
| 4 | PUMP | [5:0] pump code, [15] override the trim | 32 |
| 5 | VGA | [3:0] VGA code | 9, from `tools/vga_trim.py` |
| 6 | STATUS, read | [0] locked, [1] cal_fail, [2] lock lost (write 1 to clear), [3] busy | 0x0008 |
| 7 | TRIM, read | [2:0] band, [9:4] pump code, [15:12] VGA code in use | 0x9000 |
| 8, 9 | GAIN_COUNT, LOW_COUNT, read | counts of the last gain measurement | 0 |

After reset the sequencer waits 256 reference cycles for the bias block, starts the ring with vctrl forced to `vcal_mid` and lets it settle for 2048 cycles. Every calibration holds the divider in reset for one reference cycle first, so it searches the channel written last. A three-step band search counts the divider over 1024 cycles a band. The gain is then counted over 4096 cycles at `vcal_lo` and at `vcal_hi`, and of the bands whose predicted lock voltage lies inside 0.30 to 0.68 vdd the one nearest 0.42 vdd is kept, a band under 0.36 vdd giving way to the one above it. A target that an end band still misses sets `cal_fail` and leaves the loop open. The pump is idle while vctrl is forced. The pump code follows from the gain count, and the loop closes with the divider restarted on a reference edge, `hold` opened on the next, and a 64-cycle gear shift. Lock is declared after four windows of 64 cycles in step, about 114 us after reset in the logic bench against the model. A loop that has not locked 1024 cycles after closing sets `lock_lost` and, with `restart_en` set, calibrates again. A recalibration request is kept until the sequencer can act on it.

Standby keeps every code, stops the ring, resets the divider and the modulator and raises `hold`. Wake releases the ring and the divider on one reference edge, and the modulator restarts on a pattern of zero mean phase, so the divider's edges resume within 1 ps of the settled pattern (logic bench, standby case at N = 17.25). Wake then opens `hold` on the next edge and shifts gear for 64 cycles. Through standby the integrator's capacitors are shorted and its servo held, the VGA's tails are off and the auxiliary line's low-pass is bypassed, so no correction reaches the lane. Once the loop is locked after its gear shift, the cancellation path is enabled in three steps: the bypass of the auxiliary low-pass off, 4096 reference cycles later, once the line's rail low-pass has settled on the running ring, the integrator's reset off, and 1024 cycles after that, once the integrator has settled, the correction on. The lock detector is frozen through standby and restarts at the first divider edge, so a wake neither drops lock nor recalibrates. The datasheet gives the full sequences.

## Use

On a bare machine of the project's kind (ngspice, xschem, Verilator, Icarus and the ASAP7 kit under `$PDK_ROOT`):

```
make         # netlists, the logic's d_cosim library, typical two-run loop (about 24 min of CPU), plots in doc/plots
make check   # Python tests, then signoff run signoff/pll.toml, whole
```

Both make their own Python environment in `build/venv` from the pinned `requirements.txt` on first use. `make bench-BLOCK CORNER=ss` runs one block's bench at one corner. `.ci/run` installs the system packages it needs and calls `make check`.

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges every row of the specification from the project's own benches; the project writes no runner or judge of its own for what it checks.

## Layout

| Path | Contents |
| --- | --- |
| `circuits/BLOCK/` | one xschem schematic per leaf block and its bench (`bench.sp`) |
| `circuits/core.spice`, `circuits/top.spice` | the loop and the whole synthesiser, hand-written SPICE |
| `logic/` | the control logic `pll_ctrl` (one module a file) and its d_cosim wrapper |
| `benches/` | the model bench (`model.py`), the integer-channel loop bench (`loop.py`), the two-run loop bench (`loop_frac.py`) with the fit they share (`closed_loop.py`), the duty bench (`duty.py`), the mismatch bench (`mismatch.py`), each with its decks, the logic bench (`logic.py`, cocotb cases in `logic/`), the reset test (`reset.py`) and the behavioural loop (`behav/`) |
| `measure/` | lock, phase-step, spur and power, tuning, duty, mismatch and noise measurements, log and raw-file readers |
| `model/` | the loop model: edge-by-edge loop, the plant that closes the logic's loops, calibration arithmetic, linear figures, relock and noise budget (`python3 -m model FILE`) |
| `tools/` | netlisting, kit cells, the bench runner, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and the model, and the planted faults of the sign-off (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
| `runs/` | recorded results of the runs named in the docs |
