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

| Figure | Limit | Typical | Run, source |
| --- | --- | --- | --- |
| Fractional channel N = 17.25 locks on transistors (`lock_typical`) | locked | not measured | the whole run needs about 145 min of CPU, see below |
| CPU time of the whole transistor loop, 462 ns | 30 min a corner | about 145 min (19 s a ns) | `runs/loop_frac-tt.txt`, transistor loop cut short |
| First 12 reference cycles on transistors: edges paired | every cycle | 12 of 12, error -454 to +179 ps | `loop_frac --cycles 12` at tt, transistor loop |
| Same run: correction against the mean error (-100 ps) | vctrl falls | -1.3 mV | `loop_frac --cycles 12` at tt, transistor loop |
| Band range, band 0 at 0.2 V to band 7 at 0.5 V | 3.6 to 4.4 GHz covered | 2.83 to 6.37 GHz | ring bench at tt, block bench |
| Least overlap of adjacent bands | at least 20% | 51.4% | ring bench at tt, block bench |
| Delay stage range at +-35% correction, worst of 3.6 and 4.4 GHz | +-20 ps | -39.5 / +77.7 ps (ss -45.5 / +91.3, ff -27.2 / +56.6) | `vcdl_range` in `signoff run`, block bench |
| Pump up to down mismatch, code 32, 0.2 to 0.5 V | 2% (plan) | 0.71% | cp bench at tt, block bench |
| Output buffer duty cycle at 4.4 GHz, no mismatch | 47 to 53% | 49.8% | outbuf bench at tt, block bench |
| Sum of block powers | 32 mW | about 13.7 mW | block benches at tt, an estimate |
| Same channel, behavioural loop, worst 16-cycle mean | under 20 ps | -0.06 ps | behavioural loop at tt |

The corner rows, the model rows (bandwidth, phase margin, jitter, relock, cancellation gain), the spur, the power row, the duty-cycle row under mismatch and every logic and flow row have no figure yet: their benches are not built, and each stands in `signoff/pending`. The whole transistor loop takes about 145 minutes of CPU at typical, more than CI allows, so `loop_frac` states that and does not run under signoff: `lock_typical` is not met yet and stands in `signoff/pending` until the two-run form that the specification allows (a settling run with behavioural ring and divider fitted at the corner, then ten reference cycles on transistors) is built. `make loop` runs the whole loop by hand. The datasheet (`doc/datasheet.rst`) gives every block figure with its run. The ring's tuning curves (`doc/plots/ring_tuning_tt.png`) and the first cycles of the transistor loop (`doc/plots/lock_transient_tt.png`) are written by `tools/plots.py`.

Only rows printed by `signoff run signoff/pll.toml` count as signed off, and only its last line `SIGNOFF PASS` means the whole design is. The current verdict is SIGNOFF OPEN: every row and part that is not yet met or built stands in `signoff/pending` with its reason, and CI prints that list.

## Use

On a bare machine of the project's kind (ngspice, xschem, Verilator, Icarus and the ASAP7 kit under `$PDK_ROOT`):

```
make         # netlists, modulator library, typical closed loop (about 2.5 h of CPU), plots in doc/plots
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
| `benches/` | the closed-loop benches (`loop_frac.py`) and the behavioural loop (`behav/`) |
| `measure/` | lock measurement and raw-file reader |
| `tools/` | netlisting, kit cells, the bench runner, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, plots |
| `runs/` | recorded results of the runs named in the docs |
