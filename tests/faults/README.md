# Planted faults

Each patch here is a slip that a designer could make in a schematic, kept to show that the sign-off catches it. `signoff run signoff/pll.toml` applies each patch to a copy of the project, remakes the netlists with `tools/netlist.py` and reruns the row named in its `[[fault]]` entry at tt, ss and ff. The fault is caught when that row, which passes on the design, fails on the copy. No patch is ever applied to the design itself.

| Patch | Slip | Row that catches it |
| --- | --- | --- |
| `pump_mirror_doubled.patch` | The pump's sink and source arrays (code bits and boost) are drawn on a unit of 8 fins, twice the 4-fin icp_ref device and replica unit they mirror, so every code gives twice its current. | `loop_bandwidth` (the model script's loop part alone) |
| `vcdl_ramp_cap_small.patch` | The ramp capacitors of the delay stage's six cells are typed 1.8f in place of 18f. | `delay_stage_advance` |

The pump fault doubles up and down together (they stay within 2.7% of each other on the cp bench at tt), so only the pump's scale is wrong. It is caught by the model bench, which trims the pump code from the ring's measured gain and then measures the pump at that code on the bias block's own icp_ref, so the doubled current goes straight into the loop's bandwidth. The delay stage fault still passes the clock at both frequencies with its duty cycle near 50%, but the ramps are then set by the devices' own load and the correction current moves the delay much less (0.62 ps per percent against about 1.3 at tt on the delay stage's bench).

## Figures with the fault

| Row | tt | ss | ff | Design, worst corner |
| --- | --- | --- | --- | --- |
| `bandwidth` (MHz) | 10.38 | 9.52 | 11.09 | 4.44 (ss) to 5.57 (ff) |
| `delay_stage_advance` (ps) | -18.2 |  |  | -21.3 (ff) |

The pump's current at code 32 and 0.35 V is 259 uA with the fault against 130 uA on the design (cp bench at tt). The sign-off run of both faults, and its CPU, is recorded in `runs/faults.txt`; it was made on the pump with a one-unit replica pair and on the fourteen-cell delay stage, whose fault typed 0.4f for 4f (-9.10, -8.81 and -7.71 ps). On the present six-cell stage the fault's advance at tt is -18.2 ps (`python3 tools/spice.py circuits/vcdl/bench.sp --corner tt` on a patched copy), and the sign-off's own figures at every corner are in `runs/signoff-ci.txt`.
