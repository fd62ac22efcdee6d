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
| Fractional channel N = 17.25 locks at tt (`lock_typical`) and with doubled wire loads at tt (`lock_wire2`) | locked | locked | `loop_frac`, two-run loop; `runs/loop_frac-tt.txt`, `loop_frac-tt-wire2.txt` |
| Fractional channel N = 17.25 locks at every corner (`lock_every_corner`) | locked | locked at tt and ss; no figure at ff, where the fit run's operating point fails | `loop_frac`; `runs/loop_frac-ss.txt`, `loop_frac-ff.txt` |
| Settling run, worst 16-cycle mean error of the last 32 cycles | under 20 ps | +4.8 ps (ss); -2.6 ps (tt), -1.9 ps (tt, doubled wires) | `loop_frac`, settling run (PFD, pump, hold, filter and bias on transistors, ring and divider fitted) |
| Step run on transistors, edges paired and divider periods equal to the modulus sent | every cycle | 10 of 10 and 9 of 9 at tt, ss and tt with doubled wires | `loop_frac`, step run (whole synthesiser) |
| Step run, filter charge against the mean phase error | right sign | right at ss (+0.668 mV for +50.1 ps), tt (+0.506 mV for +48.7 ps) and tt with doubled wires (+0.514 mV for +49.5 ps) | `loop_frac`, step run |
| PFD and pump charge a cycle at zero phase error, codes 14 and 32 | (a static offset of the loop) | +0.001 and -0.23 fC at tt; +0.09 and -0.29 fC at ff, -0.02 and -0.32 fC at ss (run before the bias block was resized) | `circuits/cp/offset.sp`, block bench on the schematic; `runs/cp-offset-*.txt` |
| CPU of `loop_frac` a corner (fit, settling, step) | 240 min for the whole sign-off | 44.4 min at tt (2.6, 23.5, 18.4), 41.8 at ss, 44.3 at tt with doubled wires, with other runs sharing the machine | `runs/loop_frac-*.txt` |
| Loop bandwidth and phase margin, typical parameters | 3.5 to 6.5 MHz, at least 50 degrees | 4.90 MHz, 60.8 degrees at code 15 (not yet fitted by a bench at each corner) | model, `python3 -m model tests/cases/model_tt.toml` (values read from the typical block-bench records of the ring before its tuning was degenerated) |
| Band range, band 0 at 0.2 V to band 7 at 0.5 V | 3.6 to 4.4 GHz covered | 3.04 to 5.06 GHz at tt, 3.25 to 4.59 at ss, 2.62 to 5.02 at ff | ring bench (ideal nbias), block bench; `runs/blocks-*/ring.txt` |
| Least overlap of adjacent bands | at least 20% | 39.1% at ss (33.3% on the bias block's nbias) | ring bench, block bench; `runs/blocks-ss/ring.txt`, `ring_bias.txt` |
| Ring gain at the lock points of 3.6 to 4.4 GHz, and the trimmed pump code | at most 4 GHz/V, code at least 16 (plan) | 1.02 to 3.25 GHz/V and codes 17 to 58 on an ideal nbias; 0.86 GHz/V and code 68 (clamped to 63) at ss in the loop | ring bench, block bench; `loop_frac` fit run |
| Delay stage range at +-35% correction, worst of 3.6 and 4.4 GHz | +-20 ps | -27.2 / +56.6 ps at ff (tt -39.5 / +77.7, ss -45.5 / +91.3) | `vcdl_range` in `signoff run`, block bench |
| Pump up to down mismatch, codes 1, 8, 32, 63 and boost, 0.2 to 0.5 V | 2% (plan) | 8.7% at ss (code 1 at 125 C; code 63 5.0%, boost 4.7%); 1.07% at tt, 0.84% at ff | cp bench, block bench; `runs/blocks-*/cp.txt` |
| Output buffer duty cycle at 4.4 GHz, no mismatch | 47 to 53% | 49.8% | outbuf bench at tt, block bench |
| Sum of block powers | 32 mW | about 13.7 mW | block benches at tt, an estimate |

The fractional channel locks on transistors at tt and ss and with doubled wire loads at tt, in the two-run form: the settling run ends within 5 ps, and in the step run every reference edge pairs with one divider edge, every divider period holds the modulus sent and the filter's charge moves against the mean error. At ff the fit run's operating point fails, so `lock_every_corner` stays open. The model (`model/`) runs the loop edge by edge from a parameter file, but no bench fits it to the block benches at each corner yet, so the model rows (bandwidth, phase margin, jitter, relock, cancellation gain) have no signed figure. The spur, the power row, the duty-cycle row under mismatch and every logic and flow row have no figure yet either: their benches are not built. Each open row and part stands in `signoff/pending` with its reason and figures, and CI prints that list. The datasheet (`doc/datasheet.rst`) gives every figure with its run, the typical lock transient of both runs is `doc/plots/lock_transient_tt.png` and the ring's tuning curves are `doc/plots/ring_tuning_tt.png`, both written by `tools/plots.py`.

Only rows printed by `signoff run signoff/pll.toml` count as signed off, and only its last line `SIGNOFF PASS` means the whole design is. The current verdict is SIGNOFF OPEN.

## Use

On a bare machine of the project's kind (ngspice, xschem, Verilator, Icarus and the ASAP7 kit under `$PDK_ROOT`):

```
make         # netlists, modulator library, typical two-run loop (about 35 min of CPU), plots in doc/plots
make check   # Python tests, then signoff run signoff/pll.toml, whole
```

`make bench-BLOCK CORNER=ss` runs one block's bench at one corner. `.ci/run` installs the Python packages into `build/venv` and calls `make check`.

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It judges every row of the specification from the project's own benches; the project writes no runner or judge of its own for what it checks.

## Layout

| Path | Contents |
| --- | --- |
| `circuits/BLOCK/` | one xschem schematic per leaf block and its bench (`bench.sp`) |
| `circuits/core.spice`, `circuits/top.spice` | the loop and the whole synthesiser, hand-written SPICE |
| `logic/` | the MASH modulator and its d_cosim wrapper |
| `benches/` | the two-run loop bench (`loop_frac.py` with its decks in `loop_frac/`) and the behavioural loop (`behav/`) |
| `measure/` | lock measurement and raw-file reader |
| `model/` | the loop model: edge-by-edge loop, calibration arithmetic and linear figures (`python3 -m model FILE`) |
| `tools/` | netlisting, kit cells, the bench runner, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
| `runs/` | recorded results of the runs named in the docs |
