# Recorded runs

Text outputs of the runs that the datasheet and the README quote. Each file is written from the output of the command named here.

| File | Command |
| --- | --- |
| `blocks-tt/BLOCK.txt` | `python3 tools/spice.py circuits/BLOCK/bench.sp --corner tt` (standard output) |
| `ring-drift-tt/NAME.txt` | the case lines of `python3 tools/spice.py circuits/ring/NAME.sp --corner tt` |
| `loop_frac-tt.txt` | timings of the `loop_frac` deck cut short, and the figures of `python3 benches/loop_frac.py --corner tt --cycles 12` |
