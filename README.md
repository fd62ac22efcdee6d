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
| Fractional channel N = 17.25 locks (`lock_typical`, `lock_every_corner`, `lock_wire2`) | locked | not locked at tt, ss or tt with doubled wires; no figure at ff | `loop_frac`, two-run loop |
| Settling run, worst 16-cycle mean error of the last 32 cycles | under 20 ps | -41.6 ps (tt), -48.0 ps (ss), -41.5 ps (tt, doubled wires) after 100 cycles; -29.3 ps at tt after 250 cycles | `loop_frac`, settling run (PFD, pump, hold, filter and bias on transistors); `runs/loop_frac-tt-250.txt` |
| Step run on transistors, edges paired and divider periods equal to the modulus sent | every cycle | 10 of 10 and 9 of 9 at tt, ss and tt with doubled wires | `loop_frac`, step run (whole synthesiser) |
| Step run, filter charge against the mean phase error | right sign | right at tt (+0.119 mV for +16.8 ps); undecided at ss (-3.9 ps) | `loop_frac`, step run |
| PFD and pump charge a cycle at zero phase error, code 14 | (the offset that keeps the loop from 20 ps) | +0.64 fC, about -25 ps of loop offset (arithmetic on the charge curve) | `circuits/cp/offset.sp` at tt, block bench on the schematic |
| CPU of `loop_frac` a corner (fit, settling, step) | 240 min for the whole sign-off | 34 min at tt (2.4, 16.3, 15.1), about 102 min for its four runs in one `signoff run` | `runs/loop_frac-tt.txt`, `runs/signoff-ci.txt` |
| Band range, band 0 at 0.2 V to band 7 at 0.5 V | 3.6 to 4.4 GHz covered | 2.83 to 6.37 GHz | ring bench at tt, block bench |
| Least overlap of adjacent bands | at least 20% | 51.4% | ring bench at tt, block bench |
| Delay stage range at +-35% correction, worst of 3.6 and 4.4 GHz | +-20 ps | -27.2 / +56.6 ps at ff (tt -39.5 / +77.7, ss -45.5 / +91.3) | `vcdl_range` in `signoff run`, block bench |
| Pump up to down mismatch, code 32, 0.2 to 0.5 V | 2% (plan) | 0.71% | cp bench at tt, block bench |
| Output buffer duty cycle at 4.4 GHz, no mismatch | 47 to 53% | 49.8% | outbuf bench at tt, block bench |
| Sum of block powers | 32 mW | about 13.7 mW | block benches at tt, an estimate |

The lock rows are not met. In the two-run form the transistor part works (every reference edge pairs with one divider edge and every divider period holds the modulus sent), but the settling run stays outside 20 ps, because the PFD and pump deliver +0.64 fC a cycle at zero error and the ring's gain of 4.1 GHz/V trims the pump to code 14, where that charge is worth about -25 ps. At ff the fit run's operating point fails. The model rows (bandwidth, phase margin, jitter, relock, cancellation gain), the spur, the power row, the duty-cycle row under mismatch and every logic and flow row have no figure yet: their benches are not built. Each open row and part stands in `signoff/pending` with its reason and figures, and CI prints that list. The datasheet (`doc/datasheet.rst`) gives every figure with its run, the typical lock transient of both runs is `doc/plots/lock_transient_tt.png` and the ring's tuning curves are `doc/plots/ring_tuning_tt.png`, both written by `tools/plots.py`.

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
