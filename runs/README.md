# Recorded runs

Text outputs of the runs that the datasheet and the README quote. Each file is written by the command named here and is committed as it came out.

| File | Command |
| --- | --- |
| `blocks-tt/BLOCK.txt` | `python3 tools/spice.py circuits/BLOCK/bench.sp --corner tt` (standard output) |
| `loop_frac-tt.txt` | the `loop_frac` bench at tt in the CI run of `signoff run signoff/pll.toml` (its command log), with the CPU time it printed |
