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

| Figure | Limit | Worst run so far | Run, source |
| --- | --- | --- | --- |
| Fractional channel N = 17.25 locks (`lock_typical`, `lock_every_corner`, `lock_wire2`) | locked | locked at tt, ss, ff and at tt with doubled wire loads | `loop_frac`, two-run loop; `runs/loop_frac-*.txt` |
| Settling run, worst 16-cycle mean error of the last 32 cycles | under 20 ps | -9.1 ps (tt), -6.0 ps (ff), -2.4 ps (ss) | `loop_frac`, settling run (PFD, pump, hold, filter and bias on transistors, ring and divider fitted) |
| Step run on transistors: edges paired, divider periods equal to the modulus sent, filter charge against the mean error | every cycle, right sign | 10 of 10, 9 of 9 and the right sign at every corner | `loop_frac`, step run (whole synthesiser) |
| Band range over the control window (`range_low`, `range_high`) | 3.6 to 4.4 GHz covered | 3.434 to 4.715 GHz at ss; 3.030 to 5.043 at tt, 2.569 to 4.960 at ff | model bench, ring on the bias block's nbias; `runs/model-*.txt` |
| Least overlap of adjacent bands (`band_overlap`) | at least 20% | 33.3% at ss | model bench |
| Bandwidth after the pump trim, 3.6, 4.0 and 4.4 GHz (`bandwidth`) | 3.5 to 6.5 MHz | 4.44 MHz (ss) to 5.57 MHz (ff) | model bench, linear loop on the measured ring and pump |
| Phase margin after the pump trim (`phase_margin`) | at least 50 degrees | 55.8 degrees at ff | model bench |
| The same four rows with doubled wire loads (`*_wire2`) | as above | within 5 MHz, 0.1 point, 0.03 MHz and 0.05 degrees of the rows above | model bench at `wire_scale = 2` |
| Relock after 100 us of standby (`relock`) | at most 100 cycles | 0 cycles at tt, ss and ff (droop under 0.5 mV at the measured leakage); 38 at ss with the plan's whole droop of 9 MHz | model bench, wake on the measured leakage; `runs/model-jitter-*.txt` |
| Jitter, 1 to 100 MHz (`jitter`) | at most 5 ps | no figure; the loop's part alone is 6.54 ps at ff and 3.62 ps at tt, with the bias block through nbias at 6.18 and 3.26 ps | model bench with the measured noise sources; the path's gain and own noise are not run; `runs/model-jitter-*.txt` |
| Cancellation gain error (`cancel_gain`) | within 15% | no figure; about -98% expected from the path's present gain | not run on transistors in a bench |
| Duty cycle at 4.4 GHz over 30 mismatch seeds (`duty_low`, `duty_high`) | 47 to 53% | 44.40 to 58.19% at ss; 45.88 to 56.74% at tt, 46.63 to 56.77% at ff | `duty`; `runs/duty-*.txt` |
| Delay stage range at +-35% correction, worst of 3.6 and 4.4 GHz | +-20 ps | -27.2 / +56.6 ps at ff | `vcdl_range`, block bench |
| Ring gain at the lock points and the trimmed pump code | at most 4 GHz/V, code at least 16 (plan) | 0.94 to 3.22 GHz/V and codes 18 to 63; at ss the 4.4 GHz channel sits at code 63 | model bench |
| Pump up to down mismatch, codes 1, 8, 32, 63 and boost, 0.2 to 0.5 V | 2% (plan) | 8.7% at ss (code 1 at 125 C; code 63 5.0%, boost 4.7%); 1.07% at tt, 0.84% at ff | cp bench, block bench; `runs/blocks-*/cp.txt` |
| Hold droop in 100 us at the leakage crossing, guard offset at three sigma | 2.2 mV (plan) | 1.93 mV at 0.45 V, the top of the lock window (6.2 mV at 0.50 V, above it) | `circuits/hold/mismatch.sp`; `runs/hold-mismatch-crossing.txt` |
| Planted circuit faults (`faults`) | each fault's row fails | pump mirrors at twice their ratio: bandwidth 9.52 to 11.09 MHz; delay stage's ramp capacitors at 0.4f: advance -7.71 to -9.10 ps | `signoff run signoff/pll.toml --only spec,faults`; `runs/faults.txt` |
| CPU of `loop_frac` a corner (fit, settling, step) | 240 min for the whole sign-off | 37.5 min at ff (2.6, 10.5, 24.3), 29.6 to 32.8 elsewhere | `runs/loop_frac-*.txt` |
| Sum of block powers | 32 mW | about 13.7 mW | block benches at tt, an estimate |

The fractional channel locks on transistors at every corner and with doubled wire loads at tt, in the two-run form. The model bench measures the ring, pump, filter, hold and noise sources at each corner and meets the band, overlap, bandwidth and phase-margin rows there, with and without doubled wire loads. The jitter row has no figure yet, because the cancellation path is not run in that bench and its own noise is not measured, and the loop's part alone is dominated by the bias block's noise through nbias. The duty-cycle rows miss under mismatch in the delay stage. The spur, power, integer-channel lock and model-agreement rows wait for the integer-channel loop bench, and every logic and flow row for the logic. Each open row and part stands in `signoff/pending` with its reason and figures, and CI prints that list. The datasheet (`doc/datasheet.rst`) gives every figure with its run.

Only rows printed by `signoff run signoff/pll.toml` count as signed off, and only its last line `SIGNOFF PASS` means the whole design is. The current verdict is SIGNOFF OPEN.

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
