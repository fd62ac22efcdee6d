# Recorded runs

Text outputs of the runs that the datasheet and the README quote. Each file is written from the output of the command named here.

The files `model-CORNER.txt`, `model_loop-CORNER.txt`, `path_gain-CORNER.txt`, `loop-CORNER.txt`, `loop_frac-CORNER.txt`, `loop_frac-tt-wire2.txt`, `duty-CORNER.txt`, `mismatch-CORNER.txt`, `blocks-CORNER/vcdl.txt`, `logic.txt` and `reset.txt` now hold the `command.log` of each bench in the sign-off run of `.ci/run` on a clean clone of 9a680ab, as their header lines say; the rows below name the command each bench runs. `signoff-ci.txt` holds that run's CPU figures and sign-off report. `model-phase-noise-tt.txt` and `-ff.txt` still hold the `phase_noise.txt` of the sign-off run on 7a3ebd7, because the run on 9a680ab wrote its tables into its run folders, which were not copied here.

| File | Command |
| --- | --- |
| `blocks-tt/BLOCK.txt` | `python3 tools/spice.py circuits/BLOCK/bench.sp --corner tt` (standard output) |
| `blocks-ss/cp.txt`, `blocks-ff/cp.txt` | the same for the pump at ss and ff |
| `blocks-ss/bias.txt`, `blocks-ff/bias.txt` | the same for the bias block at ss and ff |
| `bias-mismatch-CORNER.txt` | `python3 tools/spice.py circuits/bias/mismatch.sp --corner CORNER` (tt, ss, ff), standard output |
| `bias-mismatch-first-cut-tt.txt` | the figure lines of `circuits/bias/mismatch.sp` at tt run on the first cut of the bias block (schematic of commit ef845c9, device list `n1` to `n36`) |
| `bias-startup.txt` | `python3 tools/spice.py circuits/bias/startup.sp` at tt, ss, ff and at the two extremes the corners leave out (`--corner ss --temp -40 --set vdd=0.735 --set res_scale=1.2 --set cap_scale=1.2`, `--corner ff --temp 125 --set vdd=0.665 --set res_scale=0.8 --set cap_scale=0.8`), the figure lines of each |
| `bias-idl-noise.txt` | `python3 tools/spice.py circuits/bias/idl_noise.sp --corner CORNER` (tt, ss, ff), the figure lines of each |
| `bias-op-stepping.txt` | `python3 tools/spice.py circuits/bias/op_stepping.sp` at -40 C with the ss and tt models at both supply ends and both resistor extremes, the figure lines or the failure of each, on this revision and on the block of commit 12db6f8 (without its bypass lines) |
| `bias-tuning-cold.txt` | the model bench's tuning sweep (`tuning_table` of `benches/model.py`) alone, in a run folder made by `tools.spice.prepare` at ss, -40 C, 0.735 V with R and C 20% high, on the bias block of commit 12db6f8, of commit 866d0c2 (start-up stack of 4 fins at 42 nm) and of this revision |
| `ring-own-bias-CORNER.txt` | `python3 tools/spice.py circuits/ring/own_bias.sp --corner CORNER` (tt, ss, ff), standard output |
| `ring-own-bias-before.txt` | `circuits/ring/own_bias.sp` at tt, ss and ff with the bias block of commit 12db6f8 in place of this revision's, the ring unchanged, the figure lines of each |
| `blocks-ss/BLOCK.txt`, `blocks-ff/BLOCK.txt` for the ring, the auxiliary delay and the divider | the same at ss and ff |
| `blocks-CORNER/ring_bias.txt` | `python3 tools/spice.py circuits/ring/bench_bias.sp --corner CORNER` (standard output at tt and ss, the failing lines of the log at ff) |
| `ring-drift-tt/NAME.txt` | the case lines of `python3 tools/spice.py circuits/ring/NAME.sp --corner tt` |
| `loop_frac-tt.txt`, `loop_frac-ss.txt`, `loop_frac-ff.txt` | `python3 benches/loop_frac.py --corner tt` (and `ss`, `ff`), standard output |
| `signoff-ci-d8be153.txt` | the same for the `.ci/run` on a clean clone of d8be153: its verdict lines and the CPU of each bench and fault run |
| `signoff-ci-dde0516.txt` | the same for the `.ci/run` on a clean clone of dde0516: its verdict lines and the CPU of each bench and fault run |
| `signoff-ci-7c56f1f.txt` | the same for the `.ci/run` on a clean clone of 7c56f1f: its verdict lines and the CPU of each bench and fault run |
| `signoff-ci.txt` | the CPU of each bench and fault run (`tools/signoff_cpu.py`), the wall time and the sign-off report of one `.ci/run` on a clean clone |
| `loop_frac-tt-wire2.txt` | `python3 benches/loop_frac.py --corner tt --set wire_scale=2`, standard output |
| `cp-offset-CORNER.txt` | the figure lines of `python3 tools/spice.py circuits/cp/offset.sp --corner CORNER` (tt, ss, ff) |
| `bench-cpu.txt` | the analysis time of each block bench changed in this revision (cp, bias, ring, auxiliary delay) at tt, ss and ff |
| `noise-CORNER.txt` | `python3 benches/noise_bench.py --corner CORNER` (tt, ss, ff; made when the script stood in `measure/`), standard output: the ring's, the bias block's and the pump's noise figures and the CPU of each deck on one thread |
| `model-CORNER.txt` | `python3 -u benches/model.py --corner CORNER` (tt, ss, ff), then with `--set wire_scale=2`, on the degenerated nbias copies: each run's standard output with the CPU of its ngspice runs (the header line names the commit) |
| `model_loop-CORNER.txt` | `python3 benches/model.py --part loop` at CORNER (tt, ss, ff), the model bench's loop part alone up to relock: its `command.log` under the sign-off |
| `model_loop-divider-after-CORNER.txt` | the same on 5418bd1, with the divider's reset at the state of a divider edge, standard output |
| `divider-first-extremes.txt` | `python3 tools/spice.py benches/model/divider.sp` at ss, -40 C, 0.735 V and at ff, 125 C, 0.665 V, the figure lines of each |
| `model_loop-divider-before-CORNER.txt` | `python3 -u benches/model.py --corner CORNER --part loop` (tt, ss, ff) with the divider deck and the relock sweep, on the divider before its reset was changed, standard output |
| `path_gain-CORNER.txt` | `python3 benches/model.py --part path` at CORNER (tt, ss, ff), the lock point at 4.3125 GHz and the path's gain alone: its `command.log` under the sign-off |
| `model-phase-noise-CORNER.txt` | `phase_noise.txt` that the same tt and ff runs wrote in their run folders: the timing spectrum of each source with the path on and off at the worst channel, which `tools/plots.py` draws |
| `loop_frac-CORNER.txt` | `python3 -u benches/loop_frac.py --corner CORNER` (tt, ss, ff) on the rebuilt path with the line's trim servo, its figure and note lines |
| `blocks-CORNER/hold.txt`, `hold-crossing.txt` | `python3 tools/spice.py circuits/hold/bench.sp --corner CORNER` (tt, ss, ff), and at the leakage crossing with `--corner ff --set vdd=0.665 --set cap_scale=0.8 --temp 125`: the figure lines, ngspice's analysis time and the process CPU |
| `hold-mismatch-crossing.txt` | `python3 tools/spice.py circuits/hold/mismatch.sp --corner ff --set vdd=0.665 --set cap_scale=0.8 --temp 125`: the figure lines, one line a case (nominal, 30 seeds, three sigma of offset either way), ngspice's analysis time and the process CPU |
| `hold-mismatch-crossing-first-cut.txt` | the same on the first cut of the hold block (schematic of commit ffdd2f5) |
| `duty-CORNER.txt` | `python3 benches/duty.py --corner CORNER` (tt, ss, ff), standard output with the CPU of the bench's ngspice runs, every seed retuned to 4.4 GHz |
| `duty-signoff-tt.txt` | `signoff sim signoff/pll.toml duty --corner tt`, its output |
| `blocks-ss/vcdl.txt`, `blocks-ff/vcdl.txt` | the delay stage's bench at ss and ff, with ngspice's analysis time |
| `vcdl-crossings.txt` | the delay stage's bench at the crossings the corners do not pair: `--corner ss --temp -40 --set vdd=0.735` and `--corner ff --temp 125 --set vdd=0.665` |
| `duty-first-cut-tt.txt` | the seeds that `python3 benches/duty.py --corner tt` wrote on the delay stage before a seed's operating point stopped it under KLU, measured by `measure/duty.py` (the header line says how) |
| `model-jitter-CORNER.txt` | `python3 benches/model.py --corner CORNER` (tt, ss, ff), standard output with the relock count and the jitter estimate by source, and the CPU of each deck |
| `loop-tt.txt` | `python3 benches/loop.py --corner tt`, standard output with the CPU of each deck on one thread |
| `loop-ss.txt`, `loop-ff.txt`, `loop-tt-nbias200k.txt` | the same at ss, ff and tt on the design before the bias block's quiet nbias, the pump's larger replica pair and the six-cell delay stage (the header line says so) |
| `loop-tt-nbias44.txt` | the same at tt on a netlist whose nbias low-pass was edited to 1 Mohm and 44 pF, a diagnostic outside the design (Design failures, Ring drift in the integer-channel loop run) |
| `mismatch-CORNER.txt` | `python3 benches/mismatch.py --corner CORNER` (tt, ss, ff), standard output with the CPU of the bench's ngspice runs |
| `mismatch-signoff-ss.txt` | `signoff sim signoff/pll.toml mismatch --corner ss`, the bench's `command.log` under signoff, run before the pump's replica pair grew from one unit to 32 |
| `mismatch-pump-share-tt.txt` | the pump part of `python3 benches/mismatch.py --corner tt` with the bias block's offsets multiplied by zero in a copy of `benches/mismatch/pump.sp` (10 Gohm node shunt), on the pump before and after its replica pair grew to 32 units and on two netlists edited for diagnosis (Design failures, Pump copies under mismatch) |
| `faults.txt` | `signoff run signoff/pll.toml --only spec,faults -j 3`: the verdict of each planted fault, its row at tt, ss and ff with and without it, and the CPU of the faulted runs |
| `model-path-CORNER.txt` | `python3 benches/model.py --corner CORNER` (tt, ss, ff, and tt with `--set wire_scale=2`), run on the path with the injector servo, before the line's trim: standard output with the cancellation path's run on transistors, the jitter estimate at the path's measured gain and the CPU of each deck |
| `path-servo-CORNER.txt` | `python3 benches/model.py --corner CORNER --path-only` (tt, ss, ff, and tt with `--set wire_scale=2`), standard output with the servo's working point on the line's trim, the path's gain and kick residuals, the CPU of each deck and the process's CPU |
| `path-before-servo-tt.txt` | the same command at tt on commit 70e3d5e (the injector servo) with this revision's bias block, run from an exported copy of that commit |
| `model-servo-tt.txt` | `python3 benches/model.py --corner tt`, the whole model bench with the line's trim: standard output, with the path's own noise, and the process's CPU |
| `*-former-dummies-*.txt` | the model bench (whole at tt, path only at ss, ff and tt with doubled wire loads) and the mismatch bench at ss with the line's dummy loads at their former size, each file naming its command and the edits |
| `auxdelay-trim.txt` | `python3 tools/spice.py circuits/auxdelay/bench.sp --corner CORNER` (tt, ss, ff), the figure lines with the trim at the middle and the ends of the servo's swing, and ngspice's analysis time |
| `vga-trim.txt` | `python3 tools/vga_trim.py`, standard output |
| `path-mismatch-CORNER.txt` | `python3 benches/path_mismatch.py --corner CORNER` (tt, ss) with the lock point and slopes of `path-servo-CORNER.txt`, standard output: the static skew over 30 seeds, the servo's working point and the residue after its steps for each, and the process's CPU |
| `blocks-ss/tia.txt`, `blocks-ff/tia.txt` | the figure lines of `python3 tools/spice.py circuits/tia/bench.sp --corner CORNER` at ss and ff |
| `bias-mismatch-undegenerated-tt.txt` | `circuits/bias/mismatch.sp` at tt with its ring and line copies undegenerated (44 and 180 fins), on the netlists of e767445 before the degenerated nbias copies |
| `bias-mismatch-first-core.txt` | `circuits/bias/mismatch.sp` at tt, ss and ff on e75b2ca, the degenerated nbias copies with the core's N4 at 4096 fins on 11 kohm |
| `duty-seed4-ff.txt` | the duty bench at ff on e75b2ca, which stopped at seed 4, and seed 4 alone with only the bias block's, the ring's or the line's devices offset (a wrapper that holds the other devices at zero offset) |
| `duty-held-tt.txt` | the duty bench at tt on b892ecf with the idl_ref loop and copy, or every device of the delay stage and buffer, held at zero offset (the header line says how) |
| `model-ff-undegenerated.txt`, `model-ff-first-core.txt` | `python3 -u benches/model.py --corner ff` in exported trees of e767445 (before the degenerated nbias copies) and e75b2ca (with them, on the former core), for the auxiliary line's impulse sensitivity at ff |
| `loop_frac-CORNER-pll-ctrl.txt`, `loop-CORNER-pll-ctrl.txt` | `python3 -u benches/loop_frac.py --corner CORNER` and `python3 -u benches/loop.py --corner CORNER` (tt, ss, ff) on the decks that run the control logic `pll_ctrl` through d_cosim, standard output with the CPU of each deck |
| `logic.txt` | `python3 benches/logic.py`, the control logic's bench around the model at tt |
| `logic-ss.txt`, `logic-ff.txt` | `python3 benches/logic.py --plant CORNER`, the same cases on the model bench's fitted parameters of ss and ff, outside the sign-off |
| `reset.txt` | `python3 benches/reset.py`, the Icarus reset test of the control logic |
| `rows-before.csv` | `python3 tools/row_table.py logs runs` on 9f9632b: every row's figure at each corner from the bench logs of the sign-off run on 7a3ebd7 (the delay stage's rows from `blocks-CORNER/vcdl.txt`) |
| `rows-before-after.txt` | `python3 tools/row_table.py compare runs/rows-before.csv build/signoff/pll/spec/values.csv` after the sign-off run named in its first line |
| `vcdl-gain-split.txt` | `python3 tools/spice.py circuits/vcdl/gain.sp` at the cases its lines name, on this revision, and the diagnosis on edited netlists recorded on 02ea3c8 |
| `duty-cut-CORNER.txt`, `loop_frac-cut-CORNER.txt`, `model-cut-CORNER.txt` | the duty, loop_frac and model benches run directly at one corner after their cuts, before they were taken into the design, each file naming its command and commit |
| `loop-cut2-CORNER.txt` | `python3 benches/loop.py --corner CORNER` run directly with KLU and `xtrtol=7` in the loop deck, each file naming its command and commit |
| `wake-CORNER.txt` | `python3 -u benches/model.py --corner CORNER --part wake` (tt, ss, ff) on 07f9a6d, standard output: the wake bench as the sign-off runs it, its settle, wake and enable runs each counted over 6 reference cycles |
| `wake-start-kick-CORNER.txt` | the wake bench on 3cace92 as the sign-off ran it then, with the integrator released through the ring's start-up and the servo amplifier's former nmos pair |
| `wake-100-CORNER.txt`, `wake-100-enable-CORNER.txt` | the same with `--wake-cycles 100 --enable-cycles 1`, and with `--wake-cycles 1 --enable-cycles 100`, run apart from the sign-off on 07f9a6d |
| `wake-rail-gates.txt` | `python3 tools/wake_trace.py --nodes xaux.xgate xaux.nggate` on edited copies of the enable deck of 07f9a6d that save the auxiliary line's rail gates, at tt and ff, with the gates started by the deck's operating point and, in a second pair, preset where that point less the start's step puts them; its header names each run |
| `wake-first-bench-CORNER.txt`, `wake-before-CORNER.txt` | the first wake bench, one run of 100 reference cycles with the path's controls released 16, 32 and 48 cycles after the wake, on the design with the controls and (before) without them, each file naming its command and commit |
| `wake-servo-ramp.txt` | `python3 tools/wake_trace.py` on kept waveforms of the wake deck run apart from the sign-off, window by window: the enable run with the servo amplifier's former nmos pair at ff, with and without the enable, and the enable deck with the pmos pair at tt, ss and ff; its header names each run's commit and edits |
| `wake-100-enable-start-kick-CORNER.txt` | `--wake-cycles 1 --enable-cycles 100` on 6e1b98a, with the integrator released through the ring's start-up and the servo amplifier's former nmos pair |
| `wake-100-enable-nmos-servo-CORNER.txt` | `--wake-cycles 1 --enable-cycles 100` on c40dd13, with the integrator's reset held through the ring's start-up and the servo amplifier's former nmos pair |
| `path-controls-blocks.txt` | the block benches of the TIA, the VGA and the auxiliary delay at tt, ss and ff after they took the path's controls |
| `signoff-ci-c85e87a.txt` | the same for one `.ci/run` on a clean clone of c85e87a |
| `signoff-ci-abd5e65.txt` | the CPU of each bench and fault run (`tools/signoff_cpu.py`), the wall time and the sign-off report's summary lines of one `.ci/run` on a clean clone of abd5e65 |
