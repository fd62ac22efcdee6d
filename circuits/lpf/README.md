# Loop filter (lpf)

The filter is a series branch of R and C1 from `vctrl` to `vss`, with C2 across it. R is 1.5 kohm in two 750 ohm halves, C1 is 100 pF and C2 is 5 pF, all multiplied by `res_scale` and `cap_scale`. The zero lies near 1.1 MHz and the pole near 22 MHz.

The lower half of R is placed between C1 and `vss`, so the branch order is R1, C1, R2. The impedance is the same as with both halves above C1, but the node below C1 sits at 0 V in DC. The `gear` switch (N1, 288 fins) shorts R2 with its source on `vss`, so it sees the full supply as gate drive at any `vctrl` and its on-resistance does not depend on the control voltage. Raising `gear` halves R, which doubles both the zero and the pole frequency.

The filter has no `vdd` port, so the body of N1 goes to `vss`.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| `vctrl` | inout | filter node, driven by the pump through the hold block |
| `gear` | in | high during the wake gear shift, shorts one half of R |
| `vss` | inout | ground |

## Results

The testbench drives 1 A of AC current into `vctrl`, which a 1 Gohm resistor biases at 0.35 V. R and C2 are read from the admittance at 100 MHz, C1 from the admittance at 100 kHz, and the zero and pole follow from them. Figures come from `python3 tools/spice.py circuits/lpf/bench.sp --corner CORNER` on the schematic netlist.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| `r_ohm` | 1500 | 1791 | 1200 |
| `zero_mhz` | 1.06 | 0.74 | 1.66 |
| `pole_mhz` | 22.2 | 15.5 | 34.6 |
| `r_gear_ohm` | 768 | 925 | 614 |
| `zero_gear_mhz` | 2.07 | 1.43 | 3.24 |
| `pole_gear_mhz` | 43.1 | 30.0 | 66.7 |

The switch adds 18 ohm at tt and 25 ohm at ss to the 750 ohm half that stays in circuit. The phase of the impedance peaks at -24.6 degrees at every corner and in both gears.
