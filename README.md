# Forwarded-clock synthesiser

A fractional-N charge-pump PLL for a chiplet PHY's forwarded clock, at transistor level on the ASAP7 predictive FinFET kit. It multiplies the 250 MHz package reference to 3.6 to 4.4 GHz in steps of 250 MHz / 65536 (3.8 kHz) from a 0.7 V supply. A four-stage pseudo-differential ring is divided by a multi-modulus divider that a MASH 1-1-1 modulator dithers. Outside the loop, a delay discriminator on the ring's own taps measures its frequency error, a TIA integrates that into phase, and a current-steered delay stage subtracts it from the clock before the output buffer. The cancellation follows *A 90-nm CMOS 5-GHz Ring-Oscillator PLL With Delay-Discriminator-Based Active Phase-Noise Cancellation* (IEEE JSSC, May 2013), Sections II and III.

```
 ref ─► PFD ─► pump ─► hold ─► filter ─vctrl─► ring ─P0─► delay stage ─► buffer ─► clk_out
         ▲       ▲code                           │            ▲ correction current
         │       │                       P0, N3  ├─► aux delay ─► mixer ─► TIA ─► VGA
         └── MMD ◄───────────────────────────────┘
              ▲ modulus ◄── MASH 1-1-1 (SystemVerilog, clocked by the divider)
```

## Results

| Figure | Limit | Worst corner in the last sign-off run (others) | Run, source |
| --- | --- | --- | --- |
| Fractional channel N = 17.25 locks (`lock_typical`, `lock_every_corner`, `lock_wire2`) | locked | locked at tt, ss, ff and at tt with doubled wire loads | `loop_frac`, two-run loop (settling run with fitted ring and divider, step run on the whole transistor deck) |
| Settling run, worst 16-cycle mean error of the last 32 cycles | under 20 ps | -9.1 ps at tt, 10.9 ps of margin (ff -6.2, ss -1.9) | `loop_frac`, settling run |
| Step run: edges paired, divider periods equal to the modulus sent, filter charge against the mean error | every cycle, right sign | 10 of 10, 9 of 9, right sign at every corner | `loop_frac`, step run on transistors |
| Band range over the control window (`range_low`, `range_high`) | 3.6 to 4.4 GHz covered | 3.433 to 4.715 GHz at ss, 167 and 315 MHz of margin (tt 3.030 to 5.043, ff 2.569 to 4.963) | `model`, ring on transistors on the bias block's nbias |
| Least overlap of adjacent bands (`band_overlap`) | at least 20% | 33.3% at ss (tt 52.0, ff 64.5) | `model` |
| Bandwidth after the pump trim, worst of 3.6, 4.0 and 4.4 GHz (`bandwidth`) | 3.5 to 6.5 MHz | 4.45 MHz at ss and 5.56 MHz at ff, 0.94 MHz of margin (tt 4.86) | `model`, linear loop on the measured ring, pump and filter |
| Phase margin after the pump trim (`phase_margin`) | at least 50 degrees | 55.8 degrees at ff (tt 60.8, ss 62.7) | `model` |
| The same four rows with doubled wire loads (`*_wire2`) | as above | within 4 MHz of band edge, 0.1 point of overlap, 0.04 MHz and 0.05 degrees of the rows above | `model` at `wire_scale = 2` |
| Relock after 100 us of standby (`relock`) | at most 100 cycles | 0 cycles at every corner on the measured leakage; 38 at ss with the plan's whole droop of 9 MHz | `model`, wake in the model |
| Jitter, 1 to 100 MHz (`jitter`) | at most 5 ps | no figure: the path is not run on transistors; the loop's part with the path taken at gain one is 2.17 ps at ff (tt 1.57, ss 1.29), the bias block's share 0.37 ps | `model`, estimate from `.noise` and impulse sensitivity; pending |
| Cancellation gain error (`cancel_gain`) | within 15% | no figure; about -98% expected from the first-cut path; a rebuilt path gave -2.1% at tt and -37% at ff and is not in the design | pending |
| Reference spur on N = 16 (`reference_spur`) | at most -35 dBc | -63.2 dBc at tt, 28 dB of margin (ss -68.5); no figure at ff, where the fit run loses its operating point | `loop`, transistor loop, ring edge times; pending at ff |
| Power at tt (`power`) | at most 32 mW | 12.5 mW, the synthesiser without its logic, 19.5 mW of margin | `loop`, whole transistor deck |
| Integer channel N = 16 locks (`lock_integer`) | locked | not met: paired every cycle, but 98.6 ps of the 100 ps step left after twelve cycles at tt | `loop`; pending |
| Model against transistors on the 100 ps step (`model_agreement`) | at most 20% | not met: 63.7% at tt, 59.1% at ss | `loop` against the model on the fitted parameters; pending |
| Duty cycle at 4.4 GHz over 30 retuned seeds (`duty_low`, `duty_high`) | 47 to 53% | 50.41 to 52.22% at ss; no figure at tt and ff, where seed 4 cannot be retuned to 4.4 GHz; on the ring's degenerated nring port every seed retunes, 49.63 to 54.13% at tt and 50.05 to 56.90% at ff (`runs/duty-nring-*.txt`) | `duty`, ring, delay stage and buffer on transistors; pending |
| Delay stage range at +-35% correction, worst of 3.6 and 4.4 GHz (`delay_stage_advance`, `delay_stage_retard`) | -20 and +20 ps | -21.3 / +45.4 ps at ff, 1.3 ps of margin (tt -28.0 / +63.0, ss -35.5 / +67.4) | `vcdl_range`, block bench |
| Planted circuit faults | each fault's row fails | delay stage ramp capacitors at a tenth: advance -14.7 to -18.2 ps, caught; pump arrays at twice their unit: bandwidth 9.51 and 10.36 MHz at tt and ss, but no figure at ff, so not caught (pending) | `signoff run`, faults |
| Pump copies over 30 seeds at code 32, one sigma | 2% (plan) | 8.8% up, 2.9% down at ff (tt 5.7 and 2.2, ss 3.7 and 1.7) on the degenerated sinks; the up path's PMOS sources are not degenerated | `mismatch` bench, `runs/mismatch-*.txt`; pending |
| Pump up to down mismatch, codes 1, 8, 32, 63 and boost, 0.2 to 0.5 V | 2% (plan) | 9.2% at ss (code 1 at 0.2 V); 1.49% at tt, 0.70% at ff | cp bench, block bench; `runs/cp-bench-*.txt` |
| Hold droop in 100 us at the leakage crossing, guard offset at three sigma | 2.2 mV (plan) | 1.93 mV at 0.45 V, the top of the lock window | `circuits/hold/mismatch.sp`; `runs/hold-mismatch-crossing.txt` |
| Bias block's noise through the ring's bias port | 0.5 ps (plan) | 0.050 ps at tt and 0.022 at ss through the degenerated nring; no figure at ff, where the model bench stops at the path's servo search (0.37 ps through nbias before) | `model`, `.noise` of the bias block, `runs/model-nring-*.txt` |
| CPU of the sign-off | 300 CPU-minutes, no bench over 45 | 209.8 CPU-minutes (rows 189.4, faults 20.4), largest bench loop_frac at ff with 22.7; the loop bench at ff and the duty bench at tt and ff stopped early | `runs/signoff-ci.txt` |

The fractional channel locks on transistors at every corner and with doubled wire loads at tt, in the two-run form, and the model bench meets the band, overlap, bandwidth, phase-margin and relock rows at every corner, with and without doubled wire loads. The integer-channel bench meets the spur and power rows at tt and ss, but its transistor loop pulls a phase step back at half the model's rate or less, because the ring drifts for tens of nanoseconds after it starts in the whole deck. The jitter and cancellation-gain rows wait for a cancellation path that holds at every corner, and the duty rows for a ring whose tuning covers the bias block's mismatch. Every logic and flow row waits for the logic. Each open row and part stands in `signoff/pending` with its reason and figures, and CI prints that list. The datasheet (`doc/datasheet.rst`) gives every figure with its run.

Only rows printed by `signoff run signoff/pll.toml` count as signed off, and only its last line `SIGNOFF PASS` means the whole design is. The last sign-off run ended SIGNOFF FAIL on the pump fault, which is now listed as pending, so the verdict expected of the present tree is SIGNOFF OPEN.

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
