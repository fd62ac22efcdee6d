# Forwarded-clock synthesiser

A fractional-N charge-pump PLL for a chiplet PHY's forwarded clock, at transistor level on the ASAP7 predictive FinFET kit. It multiplies the 250 MHz package reference to 3.6 to 4.4 GHz in steps of 250 MHz / 65536 (3.8 kHz) from a 0.7 V supply. A four-stage pseudo-differential ring is divided by a multi-modulus divider that a MASH 1-1-1 modulator dithers. Outside the loop, a delay discriminator on the ring's own taps measures its frequency error, a TIA integrates that into phase, and a current-steered delay stage subtracts it from the clock before the output buffer. The cancellation follows *A 90-nm CMOS 5-GHz Ring-Oscillator PLL With Delay-Discriminator-Based Active Phase-Noise Cancellation* (IEEE JSSC, May 2013), Sections II and III.

```
 ref ─► PFD ─► pump ─► hold ─► filter ─vctrl─► ring ─P0─► delay stage ─► buffer ─► clk_out
         ▲       ▲code                           │            ▲ correction current
         │       │                       P0      ├─► aux line ─► mixer ─► TIA ─► VGA
         └── MMD ◄───────────────────────────────┘
              ▲ modulus ◄── MASH 1-1-1 (SystemVerilog, clocked by the divider)
```

## Results

The figures below come from single-thread runs of each bench at tt, ss and ff on the design with the rebuilt cancellation path, recorded under `runs/` with the commit they ran on. The model, duty and mismatch rows ran on the degenerated nbias copies, and the loop rows ran before them. The sign-off run in CI repeats every one of them; `runs/signoff-ci.txt` holds the last sign-off run that was recorded, made on an earlier design.

| Figure | Limit | Worst corner (others) | Run, source |
| --- | --- | --- | --- |
| Fractional channel N = 17.25 locks (`lock_typical`, `lock_every_corner`) | locked | locked at tt, ss and ff; settling mean -8.1 ps at tt (ss +1.4, ff -5.4); step run 10 of 10 paired, 9 of 9 counts, right sign at each | `loop_frac`, two-run loop; `runs/loop_frac-*.txt` |
| Band range over the control window (`range_low`, `range_high`) | 3.6 to 4.4 GHz covered | 3.272 to 4.562 GHz at ss, 328 and 162 MHz of margin (tt 2.890 to 4.886, ff 2.399 to 4.758) | `model`, ring on transistors on the bias block's nbias; `runs/model-*.txt` |
| Least overlap of adjacent bands (`band_overlap`) | at least 20% | 34.4% at ss (tt 52.4, ff 65.1) | `model` |
| Bandwidth after the pump trim, worst of 3.6, 4.0 and 4.4 GHz (`bandwidth`) | 3.5 to 6.5 MHz | 4.05 MHz at ss, 0.55 MHz of margin (tt 4.19, ff 5.37 to 5.60) | `model`, linear loop on the measured ring, pump and filter |
| Phase margin after the pump trim (`phase_margin`) | at least 50 degrees | 56.0 degrees at ff (tt 59.7, ss 62.5) | `model` |
| The same four rows with doubled wire loads (`*_wire2`) | as above | within 4 MHz of band edge, 0.2 point of overlap, 0.21 MHz and 0.5 degrees of the rows above (tt's bandwidth 3.99 MHz, code 26 against 27 at 3.6 GHz) | `model` at `wire_scale = 2` |
| Relock after 100 us of standby (`relock`) | at most 100 cycles | 0 cycles at every corner on the measured leakage; 38 at ss with the plan's whole droop of 9 MHz | `model`, wake in the model |
| Cancellation gain error (`cancel_gain`) | within 15% | not met: -64.9% at ss and -22.6% at ff; +9.6% at tt | `model`, ring and path on transistors, 50 MHz tone on vctrl; pending |
| The same with doubled wire loads (`cancel_gain_wire2`) | within 15% | not met: -65.0% at ss, -17.4% at ff; no figure at tt, where the path run lost the pairing of source and output edges | `model` at `wire_scale = 2`; pending |
| Jitter, 1 to 100 MHz, path on (`jitter`) | at most 5 ps | not met at ff: 5.37 ps, where the auxiliary line's noise term is 3.69 ps (tt 2.61, ss 2.87); 5.93 ps at ff with the path off | `model`, estimate from `.noise` and impulse sensitivity through the path at its measured gain; pending |
| The same with doubled wire loads (`jitter_wire2`) | at most 5 ps | no figure at tt (see the row above); 3.83 ps at ff, 2.91 at ss | `model` at `wire_scale = 2`; pending |
| Path's own noise, 1 to 100 MHz | 1.0 ps (plan) | 4.15 ps at ff (tt 1.96, ss 0.74), most of it the auxiliary line | `model`, `.noise` and the line's impulse sensitivity; pending |
| Noise lowered at 10 MHz (stretch, `cancel_improvement`) | at least 6 dB | 0.5 dB at ss (tt 8.6, ff 1.8) | `model` |
| Integer channel N = 16 (`lock_integer`, `model_agreement`, `reference_spur`, `power`) | locked, model within 20%, spur at most -35 dBc, power at most 32 mW | locked at tt, ss and ff; model error 4.6% at ss (tt 0.8, ff 0.9); spur -80.0 dBc at tt (ss -98.3, ff -85.8); power 17.6 mW at tt | `loop`, whole transistor deck; `runs/loop-*.txt` (ff from the CI run) |
| Duty cycle at 4.4 GHz over 30 retuned seeds (`duty_low`, `duty_high`) | 47 to 53% | every seed retuned; `duty_high` not met: 51.02 to 56.27% at ff (tt 50.09 to 54.97, ss 50.48 to 53.25) | `duty`, ring, delay stage and buffer on transistors; `runs/duty-*.txt`; pending |
| Delay stage range at +-35% correction (`delay_stage_advance`, `delay_stage_retard`) | -20 and +20 ps | -21.3 / +45.4 ps at ff, 1.3 ps of margin (tt -28.0 / +63.0, ss -35.5 / +67.4) | `vcdl_range`, block bench |
| Pump copies over 30 seeds at code 32, one sigma (`pump_copy_sigma`) | 2% (plan) | 17.6% down, 14.9% up at ff (tt 11.6 and 9.7, ss 7.6 and 6.1) | `mismatch`; `runs/mismatch-*.txt`; pending |
| Pump up against down over 30 seeds (`pump_updown_sigma`) | 2% (plan) | 11.0% at ff (tt 9.2, ss 7.5) | `mismatch`; pending |
| Hold droop over 30 seeds (`hold_droop_mismatch`) | 2.2 mV (plan) | 0.257 mV at ff (tt 0.151, ss 0.126) | `mismatch` |
| Auxiliary line's skew against the quarter period, trim held, 30 seeds | none (servo's reach) | -8.1 ps worst at ff (sigma 0.94), -3.0 at tt, +0.8 at ss | `mismatch` |
| Planted circuit faults | each fault's row fails | pump arrays at twice their unit: bandwidth 11.35 MHz at ff on the pump deck with its 1 Tohm shunt; integrator capacitors doubled: cancellation gain -83% at ss; delay stage ramp capacitors at a tenth: caught in the last sign-off run | `runs/model-fault-pump-ff.txt`, `runs/faults.txt` |
| CPU of the sign-off | 300 CPU-minutes, no bench over 45 | about 400 CPU-minutes estimated from the runs above, largest bench the loop at ff with 50.4 in CI | `runs/*.txt`; pending (`signoff_cpu`) |

The fractional channel locks on transistors at every corner in the two-run form, and the model bench meets the band, overlap, bandwidth, phase-margin and relock rows at every corner, with and without doubled wire loads. The cancellation path now reads the ring's timing from tap P0 through a quarter-period auxiliary line whose delay a slow servo trims, and its transistor run gives a gain of 1.10 at tt. The gain falls to 0.35 at ss and 0.77 at ff, because the delay stage's delay per unit of correction does not follow R times C, and the path's own noise is above its 1.0 ps. With the path buffered from the ring's taps the integer-channel loop no longer drifts and agrees with the model within 5% at every corner. The nbias diode and every copy on it, in the ring, the auxiliary line and the TIA's local reference, carry 100 mV of source degeneration, so the ring and the line share one bias whose copies spread 2.8% at tt. Every duty seed now retunes at every corner, and the lane's duty cycle meets the lower limit but exceeds the upper one by up to 3.3 points at ff, mostly the delay stage's and buffer's systematic share. On this design the jitter estimate misses at ff (5.37 ps), where the auxiliary line's measured impulse sensitivity is about three times that at tt and ss, while the same bench with doubled wire loads reads the usual value there (3.83 ps), so the measurement at ff is suspect. Every logic and flow row waits for the logic. Each open row and part stands in `signoff/pending` with its reason and figures, and CI prints that list. The datasheet (`doc/datasheet.rst`) gives every figure with its run.

Only rows printed by `signoff run signoff/pll.toml` count as signed off, and only its last line `SIGNOFF PASS` means the whole design is.

## Use

On a bare machine of the project's kind (ngspice, xschem, Verilator, Icarus and the ASAP7 kit under `$PDK_ROOT`):

```
make         # netlists, modulator library, typical two-run loop (about 33 min of CPU), plots in doc/plots
make check   # Python tests, then signoff run signoff/pll.toml, whole
```

Both make their own Python environment in `build/venv` from the pinned `requirements.txt` on first use. `make bench-BLOCK CORNER=ss` runs one block's bench at one corner. `.ci/run` installs the system packages it needs and calls `make check`.

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges every row of the specification from the project's own benches; the project writes no runner or judge of its own for what it checks.

## Layout

| Path | Contents |
| --- | --- |
| `circuits/BLOCK/` | one xschem schematic per leaf block and its bench (`bench.sp`) |
| `circuits/core.spice`, `circuits/top.spice` | the loop and the whole synthesiser, hand-written SPICE |
| `logic/` | the MASH modulator and its d_cosim wrapper |
| `benches/` | the model bench (`model.py`), the integer-channel loop bench (`loop.py`), the two-run loop bench (`loop_frac.py`) with the fit they share (`closed_loop.py`), the duty bench (`duty.py`), the mismatch bench (`mismatch.py`), each with its decks, and the behavioural loop (`behav/`) |
| `measure/` | lock, phase-step, spur and power, tuning, duty, mismatch and noise measurements, log and raw-file readers |
| `model/` | the loop model: edge-by-edge loop, calibration arithmetic, linear figures, relock and noise budget (`python3 -m model FILE`) |
| `tools/` | netlisting, kit cells, the bench runner, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and the model, and the planted circuit faults of the sign-off (`tests/faults/`) |
| `doc/` | datasheet, design review, design failures, plots |
| `runs/` | recorded results of the runs named in the docs |
