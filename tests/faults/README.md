# Planted faults

Each patch here is a slip that a designer could make in a schematic, kept to show that the sign-off catches it. `signoff run signoff/pll.toml` applies each patch to a copy of the project, remakes the netlists with `make netlists` and reruns the row named in its `[[fault]]` entry at tt, ss and ff. The fault is caught when that row, which passes on the design, fails on the copy. No patch is ever applied to the design itself.

| Patch | Slip | Row that catches it |
| --- | --- | --- |
| `pump_mirror_doubled.patch` | The pump's sink and source arrays (code bits and boost) are drawn on a unit of 8 fins, twice the 4-fin icp_ref device and replica unit they mirror, so every code gives twice its current. | `bandwidth` |
| `vcdl_ramp_cap_small.patch` | The ramp capacitors of the delay stage's fourteen cells are typed 0.4f in place of 4f. | `delay_stage_advance` |

The pump fault doubles up and down together (they stay within 2.7% of each other on the cp bench at tt), so only the pump's scale is wrong. It is caught by the model bench, which trims the pump code from the ring's measured gain and then measures the pump at that code on the bias block's own icp_ref, so the doubled current goes straight into the loop's bandwidth. The delay stage fault still passes the clock at both frequencies with its duty cycle near 50%, but the correction current moves the delay about a quarter as far (0.36 ps per percent against 1.50 at tt).

## Figures with the fault

| Row | tt | ss | ff | Design, worst corner |
| --- | --- | --- | --- | --- |
| `bandwidth` (MHz) | 10.38 | 9.52 | 11.09 | 4.44 (ss) to 5.57 (ff) |
| `delay_stage_advance` (ps) | -9.10 | -8.81 | -7.71 | -27.2 (ff) |

The pump's current at code 32 and 0.35 V is 259 uA with the fault against 130 uA on the design (cp bench at tt). The run and its CPU are recorded in `runs/faults.txt`.
