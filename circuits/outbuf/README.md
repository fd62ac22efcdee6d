# Output buffer (outbuf)

The buffer is a chain of four inverters with a taper of about 3.4, non-inverting from `in` to `out`. The first stage has 5 fins, so the delay stage sees a small load, and the last stage has 168 fins to drive the 50 fF lane load with edges of about 9 ps at tt. The p to n ratio of the second and fourth stages is set so that the rising and falling delays match within 0.5 ps, which keeps the duty cycle of the clock.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| `vdd` | inout | supply |
| `vss` | inout | ground |
| `in` | in | clock from the delay stage |
| `out` | out | clock to the lane, 50 fF |

## Results

The testbench drives a 4.4 GHz square wave with 20 ps edges through a kit inverter (INVx2) into `in` and loads `out` with 50 fF. Delays are taken at half the supply, edges from 20% to 80%, and power from the average current of the buffer's own supply over four cycles. Figures come from `python3 tools/spice.py circuits/outbuf/bench.sp --corner CORNER` on the schematic netlist.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| `tpd_ps` | 27.7 | 36.8 | 21.7 |
| `rise_ps` | 9.1 | 13.7 | 6.3 |
| `fall_ps` | 9.5 | 13.3 | 6.9 |
| `duty_in_pct` | 49.58 | 49.64 | 49.53 |
| `duty_pct` | 49.77 | 49.88 | 49.69 |
| `power_mw` | 0.155 | 0.137 | 0.179 |

The duty cycle at `out` moves by less than 0.25 points from that at `in`. Power is well under the 1.5 mW budget, most of it in the lane load.
