# Hold switch (hold)

The block isolates the filter node during standby and forces it to a calibration voltage on request. Every path to `vctrl` is a T-switch: an outer transmission gate next to `vctrl`, an inner one next to the source, and a small guard gate from the middle node to the node `guard`. While a path is closed, its guard gate is open. While a path is open, the guard gate connects its middle node to `guard`, which a unity-gain buffer holds at `vctrl`. The outer gate of an open path then sees almost no drain to source voltage while its devices are turned off hard, so its channel leakage is negligible. What is left on `vctrl` is mostly drain leakage of the outer n-channel devices, which rises with `vctrl`.

The pump path connects `vcp` to `vctrl` and opens while `hold` is high. Its outer gates use 42 nm devices to cut leakage and its inner gates 21 nm devices for lower resistance, since their leakage is carried by the buffer and never reaches `vctrl`. The three force paths have the same structure at half the size of the pump path and are decoded from `force1 force0`. The pump path is controlled by `hold` alone, so a forced voltage has to be held against whatever current the pump delivers.

The buffer is a two-stage amplifier in follower form. The first stage is an n-channel pair of 16 fins with a p-channel mirror, both 42 nm and wide enough that the buffer follows `vctrl` within about 1 mV from 0.2 V to 0.5 V at every corner. The second stage is a p-channel common-source device with an n-channel current sink, compensated by 2 pF in series with 5 kohm. The block has no bias port, so a 100 kohm resistor from `vdd` into a 42 nm diode sets a local bias of about 4 uA. The tail carries twice that, and the output sink four times. The buffer and bias draw 26 uA at tt and are always on.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| `vdd` | inout | supply |
| `vss` | inout | ground |
| `vcp` | inout | pump output |
| `vctrl` | inout | filter node and ring control |
| `hold` | in | high opens the pump path |
| `force1`, `force0` | in | calibration force code |
| `vcal_lo`, `vcal_mid`, `vcal_hi` | in | calibration taps of the bias block |

| `force1 force0` | `vctrl` is forced to |
| --- | --- |
| 00 | nothing |
| 01 | `vcal_lo` |
| 10 | `vcal_mid` |
| 11 | `vcal_hi` |

`hold` and the force code are static logic levels.

## Results

The testbench loads every `vctrl` with the lpf subcircuit. The on-resistance is measured with 100 uA into `vcp` while a source holds `vctrl`. For the droop, `vctrl` starts at 0.35 V with `hold` low, `hold` rises, and `vcp` is then pulled to 0 V or to the supply through 1 kohm. The droop is the fall of `vctrl` over the next 100 us, and the pedestal is the step of `vctrl` across the `hold` edge. The force test applies codes 01, 10 and 11 for 8 us each from ideal taps, then adds 128 uA of pump current into `vcp` with `hold` low. The settling time is the longest time to come within 1 mV of the final value. The same sequence is repeated on the taps of the bias block (`ladder_*`).

Figures come from `python3 tools/spice.py circuits/hold/bench.sp --corner CORNER` on the schematic netlist. The leakage crossing is the same testbench with the ff models at 125 C, 0.665 V and a capacitor scale of 0.8.

| Figure | tt | ss | ff | ff, 125 C, 0.665 V |
| --- | --- | --- | --- | --- |
| `ron_ohm_v200` | 43.9 | 62.1 | 30.2 | 40.1 |
| `ron_ohm_v350` | 48.0 | 71.1 | 31.3 | 42.2 |
| `ron_ohm_v500` | 45.8 | 69.0 | 30.3 | 40.5 |
| `droop_mv_vcp0` | 0.38 | 0.28 | 0.64 | 0.77 |
| `droop_mv_vcpvdd` | 0.38 | 0.27 | 0.64 | 0.75 |
| `pedestal_mv` | 0.13 | 0.11 | 0.14 | 0.20 |
| `force_settle_ns` | 237 | 399 | 132 | 170 |
| `force_pump_shift_mv` | 12.7 | 19.0 | 8.1 | 11.0 |
| `ladder_settle_ns` | 5668 | 6897 | 3883 | 3848 |
| `ladder_pump_shift_mv` | 506 | 488 | 546 | 433 |
| `supply_ua` | 26.5 | 21.4 | 34.9 | 33.5 |

The forced value matches each ideal tap within 0.02 mV. The droop budget is 5 mV in 100 us at the leakage crossing (4 nA).

## Leakage across the control window

At the leakage crossing, the DC current drawn from `vctrl` in hold is 0.18 nA at 0.2 V, 0.65 nA at 0.35 V and 3.2 nA at 0.5 V with `vcp` at 0 V, and less with `vcp` at the supply. The budget of 4 nA therefore holds over the whole window, with the least margin at its top.

## Forcing through the bias ladder

The taps of the bias block have about 12 kohm of source resistance, so charging 105 pF through them takes 4 to 7 us to settle within 1 mV, and they cannot hold `vctrl` against pump current (about 0.5 V of shift for 128 uA). The force paths are not the limit here. The pump must stay idle while a force code is applied, and the logic should allow about 8 us of settling before it counts.
