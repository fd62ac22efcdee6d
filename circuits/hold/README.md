# Hold switch (hold)

The block isolates the filter node during standby and forces it to a calibration voltage on request. Every path to `vctrl` is a T-switch: an outer transmission gate next to `vctrl`, an inner one next to the source, and a small guard gate from the middle node to the node `guard`. While a path is closed, its guard gate is open. While a path is open, the guard gate connects its middle node to `guard`, which a unity-gain buffer holds at `vctrl`. The outer gate of an open path then sees only the buffer's offset from drain to source while its devices are turned off, so its channel leakage stays small. What is left on `vctrl` is mostly drain leakage of the outer n-channel devices, which rises with `vctrl`.

The pump path connects `vcp` to `vctrl` and opens while `hold` is high. Its outer gates use 42 nm devices (270 n-channel and 405 p-channel fins) and its inner gates 21 nm devices of 720 and 1080 fins, 2.7 times as wide. The inner gates' leakage is carried by the buffer and never reaches `vctrl`, so the on-resistance is bought there, and the outer gates are kept small because their off conductance turns any error of the guard into current on `vctrl`. The three force paths have the same structure at a sixth of the size of the pump path and are decoded from `force1 force0`. The bias block's taps behind them have about 12 kohm of source resistance, so larger force switches would add leakage and no speed. The pump path is controlled by `hold` alone, so a forced voltage has to be held against whatever current the pump delivers.

The buffer is a two-stage amplifier in follower form. The first stage is an n-channel pair of 256 fins with a p-channel mirror of 256 fins, both 42 nm. Their size is set by the guard's offset, which is 3.5 mV sigma over 30 seeds at the leakage crossing. The second stage is a p-channel common-source device of 1280 fins, at the mirror's current density to keep the systematic offset under 1 mV, with an n-channel current sink of 48 fins. It is compensated by 2 pF in series with 5 kohm. The block has no bias port, so a 100 kohm resistor from `vdd` into an 8-fin 42 nm diode sets a local bias of about 4 uA. The tail carries twice that and the output sink six times. The sink must exceed the inner gates' leakage with `vcp` at the supply (about 9 uA at the leakage crossing) in every seed, and a weak-inversion copy of a small diode spreads by tens of percent. The buffer and bias draw 40 uA at tt and 52 uA at ff and are always on.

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

Figures come from `python3 tools/spice.py circuits/hold/bench.sp --corner CORNER` on the schematic netlist. The leakage crossing is the same testbench with the ff models at 125 C, 0.665 V and a capacitor scale of 0.8 (`--corner ff --set vdd=0.665 --set cap_scale=0.8 --temp 125`).

| Figure | tt | ss | ff | ff, 125 C, 0.665 V |
| --- | --- | --- | --- | --- |
| `ron_ohm_v200` | 43.1 | 61.8 | 29.2 | 39.6 |
| `ron_ohm_v350` | 48.2 | 71.7 | 31.1 | 42.3 |
| `ron_ohm_v500` | 45.3 | 68.9 | 29.6 | 40.1 |
| `droop_mv_vcp0` | 0.15 | 0.11 | 0.26 | 0.30 |
| `droop_mv_vcpvdd` | 0.15 | 0.09 | 0.26 | 0.27 |
| `pedestal_mv` | 0.18 | 0.15 | 0.21 | 0.27 |
| `force_settle_ns` | 634 | 1007 | 365 | 431 |
| `force_pump_shift_mv` | 74.8 | 111.7 | 47.9 | 65.9 |
| `ladder_settle_ns` | 5802 | 6985 | 3989 | 3992 |
| `ladder_pump_shift_mv` | 558 | 523 | 587 | 480 |
| `supply_ua` | 40.2 | 33.5 | 51.9 | 52.1 |

The forced value matches each ideal tap within 0.07 mV. The force paths settle in under 1.1 us from ideal taps and shift by up to 112 mV under 128 uA of pump current, against 4 to 7 us and about 0.5 V through the bias block's taps.

## Droop budget and the guard's offset

A droop in 100 us must be worth under 9 MHz of ring frequency at the highest tuning gain allowed at a lock point (4 GHz/V), which is 2.2 mV. The budget holds at the leakage crossing with the guard's offset at three sigma of mismatch. On the 84 pF of the filter at that corner it allows 1.85 nA.

An offset of the guard places the open path's middle node off `vctrl`, so the outer gates conduct in proportion to their off conductance. That conductance depends strongly on `vctrl`. At 0.35 V both outer devices are turned off hard, and the offset hardly matters. Toward 0.2 V the n-channel device and toward 0.5 V the p-channel device is barely off, and the same offset draws ten times as much current. The droop is therefore checked over the lock window, which at 0.665 V spans 0.20 V to 0.45 V (0.30 to 0.68 of the supply).

`circuits/hold/mismatch.sp` applies `delvtrand` to every device of the block (sigma 25 mV over the square root of `nfin`) over 30 fixed seeds. For each seed it measures the guard's offset and the DC current drawn from `vctrl` in hold at 0.2, 0.35, 0.45 and 0.5 V with `vcp` at 0 V and at the supply, and then the droop of the testbench above over 100 us from 0.35 V. A final pair of cases puts three sigma of the seeded offset on the buffer's guard-side input, in either direction. Currents are turned into droop on 105 pF times the capacitor scale. Figures come from `python3 tools/spice.py circuits/hold/mismatch.sp --corner ff --set vdd=0.665 --set cap_scale=0.8 --temp 125`, the worst of both `vcp` levels. A positive droop is a fall of `vctrl`.

| Figure at the leakage crossing | Value |
| --- | --- |
| offset sigma, mean (mV) | 3.52, 0.20 |
| offset, worst seed (mV) | -7.0 |
| droop at 0.35 V, nominal (mV) | 0.30 |
| droop at 0.35 V, worst seed (mV) | 0.34 |
| droop at 0.35 V, offset at three sigma (mV) | 0.36 |
| droop from leakage at 0.20 V, nominal / worst seed / three sigma (mV) | -0.22 / -0.61 / 0.79 |
| droop from leakage at 0.35 V, nominal / worst seed / three sigma (mV) | 0.30 / 0.34 / 0.36 |
| droop from leakage at 0.45 V, nominal / worst seed / three sigma (mV) | 1.00 / 1.65 / 1.93 |
| droop from leakage at 0.50 V, nominal / worst seed / three sigma (mV) | 2.10 / 4.87 / -6.23 |

The budget holds over the lock window with the least margin at its top. At 0.5 V, which lies above the window at this supply, the nominal droop is already 2.1 mV, mostly from the drain leakage of the outer n-channel devices, and the offset takes it past the budget through the outer p-channel devices.

## Forcing through the bias ladder

The taps of the bias block have about 12 kohm of source resistance, so charging 105 pF through them takes 4 to 7 us to settle within 1 mV, and they cannot hold `vctrl` against pump current (about 0.5 V of shift for 128 uA). The force paths are not the limit here. The pump must stay idle while a force code is applied, and the logic should allow about 8 us of settling before it counts.
