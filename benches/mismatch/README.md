# Mismatch bench (mismatch)

The bench spreads threshold mismatch over the pump, the hold and the cancellation path, and prints how far the pump current and the droop in standby move over 30 fixed seeds at one corner, and how much static skew the path's servo leaves and for how many seeds it cannot reach its working point. The rows on the pump and the hold are the project's own, held to the plan's budgets. The skew figures gate nothing yet.

In the pump and hold decks every device of `bias`, `cp` and `hold` takes a threshold offset `delvtrand` drawn by ngspice (`setseed` with seeds 1 to 30, then `sgauss`) with a sigma of 25 mV over the square root of `nfin`. Each of these decks draws the bias block first in netlist order and then its own blocks, so a seed gives the bias block the same offsets in both and at every corner. The skew runs use the path's own deck and its seeds (`benches/path_mismatch.py`), which draw every device of that deck from the same seed numbers with numpy, the ring and the bias block included, so a seed's bias block there is not the one of the pump and hold decks. Case 0 of each deck is the nominal circuit.

## Decks

| Deck | Circuit | Measures |
| --- | --- | --- |
| `pump.sp` | bias block, and at codes 16, 32 and 63 one pump steered up and one steered down on its `icp_ref`, all six with the same offsets, `vcp` held by a source | up and down current at `vcp` 0.20, 0.35 and 0.50 V |
| `hold.sp` | two hold blocks in standby (`hold` high, force code 00) on the bias block's calibration taps, `vcp` pulled to 0 V or to the supply through 1 kohm | current drawn from `vctrl` held at 0.35 V |
| `benches/model/path.sp` | the path's start run: ring, auxiliary line, mixer, integrator with its servo, VGA, delay stage and buffer on the bias block, the servo node held | integrator slope after 2.5 ns, ring period, and the delay from each zero crossing of `p0 - n0` to the next of `lo_p - lo_n` over six rising and six falling crossings |

The pump and hold decks first solve the nominal operating point by source stepping and then start every seed from all of its node voltages as nodesets. A seed's operating point then takes about 20 iterations instead of about 900.

Each skew case is a series of the path's 5 ns start runs, at 2 ps steps with a rerun at 1 ps where a run stops. The servo's 100 pF node cannot settle in such a run, so it is held at a chosen voltage and the integrator's slope is read instead. The nominal deck first moves the control voltage, from band 5 at 0.35 V, until the ring is within 0.4% of 4.3125 GHz, and its last run is the first of the servo search. Secant steps then move the servo until the slope is under 0.2 mV/ns, the path's own criterion. One more run moves only the line's filtered control (`xaux.vslow`, 6.4 us) by 80 mV, so the ring's taps keep their shape, and the change of slope over the change of the line's delay less a quarter period is the integrator's slope per ps of skew. Every seed then starts at the nominal working point with the nominal servo slope and takes secant steps within the servo amplifier's swing (0.15 to 0.9 of the supply), six runs at most. Once two runs lie on either side of the working point, a step that would leave them is replaced by the line through them, because the injector's slope flattens where its low side turns off. A seed is out of reach when a step would leave the swing and the slope at its end still has the sign that asks for more. A seed whose six runs end with the working point between two of them counts as within reach, with the skew of its run nearest the working point, and one whose runs neither settle nor bracket it fails the bench.

The skew before the servo is a seed's slope at the nominal working point over the slope per ps, and the skew after the servo is the slope of its last run over the same figure. For a seed the servo reaches this is the search's residue, 0.023 ps at most at tt. For a seed out of reach it is the skew left with the servo at the end of its swing. The line's delay less a quarter period is measured at the differential zero crossings and is not the skew the mixer sees, because the mixer's LO and RF drivers differ by about 2.8 ps at typical, which the line's dummies were trimmed against (see the design failures, Cancellation path).

The current error is against 4 uA times the code, and the up/down error is up less down over their mean. Droop is the leakage times 100 us over 105 pF times `cap_scale`, positive for a fall of `vctrl`. A worst is the value of greatest magnitude with its sign, and a sigma is taken over the 30 seeds without the sample correction.

## Results

Figures come from `python3 benches/mismatch.py --corner CORNER` (`runs/mismatch-*.txt`). The run at ss was stopped after its fourth seed and holds the pump, the hold, the nominal search and those seeds only.

| Figure | Meaning | tt | ss | ff |
| --- | --- | --- | --- | --- |
| `pump_current_error_worst_pct` | up or down current, every seed, code and `vcp` | 33.6 | -39.6 | 82.0 |
| `pump_updown_error_worst_pct` | up/down error, every seed, code and `vcp` | -26.4 | -22.3 | -30.7 |
| `pump_current_sigma_pct` | the larger of `pump_up_sigma_pct` and `pump_down_sigma_pct` | 11.6 | 7.6 | 17.6 |
| `pump_up_sigma_pct` | up current's error at code 32 and 0.35 V | 9.7 | 6.1 | 14.9 |
| `pump_down_sigma_pct` | down current's error at code 32 and 0.35 V | 11.6 | 7.6 | 17.6 |
| `pump_updown_sigma_pct` | up/down error at code 32 and 0.35 V | 9.2 | 7.5 | 11.0 |
| `pump_current_error_nominal_pct` | nominal circuit, every code and `vcp` | -6.0 | -26.5 | 35.5 |
| `hold_droop_worst_mv` | droop in 100 us at 0.35 V, either `vcp` level | 0.151 | 0.126 | 0.257 |
| `hold_droop_sigma_mv` | the larger of the two levels' sigmas | 0.0003 | 0.0109 | 0.0004 |
| `path_band`, `path_vctrl_v` | band and control voltage at 4.3125 GHz | 5, 0.376 | | 6, 0.406 |
| `path_servo_nominal_v` | servo's working point, nominal circuit | 0.455 | 0.140 | 0.632 |
| `path_slope_per_skew_mv_per_ns_per_ps` | integrator slope per ps of skew | -8.76 | | -14.49 |
| `path_skew_before_servo_worst_ps`, `_sigma_ps` | skew a seed asks of the servo, from the nominal working point | -3.35, 1.51 | | -4.24, 1.90 |
| `path_skew_after_servo_worst_ps` | skew left after the servo, every seed | -1.28 | | -3.98 |
| `path_skew_after_servo_reached_worst_ps` | the same over the seeds the servo reaches | 0.023 | | 0.010 |
| `path_servo_least_v`, `_greatest_v` | working points of the seeds the servo reaches | 0.274, 0.572 | | 0.381, 0.648 |
| `path_servo_out_of_reach_seeds` | seeds beyond the servo's swing | 6 | 2 of the first 4 | 16 |
| `path_line_skew_worst_ps`, `_sigma_ps` | line's delay less a quarter period at the zero crossings | -8.57, 1.96 | | -17.05, 3.18 |
| `ring_frequency_seeds_lowest_ghz`, `_highest_ghz` | the seeds' offsets on the ring and the bias block, control held | 3.48, 4.72 | | 3.11, 4.86 |
| `cpu_minutes` | CPU of the bench's ngspice runs on one thread | 25.6 | | 63.2 |

The pump copies `icp_ref` to its up path through its replica pair, a sink and a source of 32 units (128 fins each, like bit 5), and its source units follow that pair at 4 fins per unit of code. The down path copies `icp_ref` through the sink units alone. Both therefore carry the bias block's own share (`runs/bias-mismatch-*.txt`), which is most of the down current's spread. The calibration trims the code from the ring's gain alone, so a seed's current error goes straight into the loop's gain, and its up/down error into the static phase offset. The nominal error at ss and ff is the bias block's `icp_ref` at those corners.

At 0.35 V both outer devices of the hold's open path are off hard, so the droop hardly depends on the seed. The leakage that ngspice reports steps by about 0.5 pA (0.0005 mV of droop) from seed to seed, so the sigma at tt and ff lies at that resolution.

Nearly all of the bench's CPU is the path's start runs, 74 of them at tt (about 20 s each) and 83 at ff (about 45 s each), about 2.5 a seed. At ff every start run stops at the 2 ps step and runs again at 1 ps, so the bench is above the 45 CPU-minutes allowed a bench there (see the design failures, Path start runs at ff in the mismatch bench). The servo reaches 24 of the 30 seeds at tt and settles each within 0.03 ps. At ss the nominal working point already lies where the injector's low side turns off, and at ff near the top of the servo's swing, so at both corners the seeds whose skew has the nominal's sign are out of reach (see the design failures, Servo reach over mismatch seeds).
