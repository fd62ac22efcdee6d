# Mismatch bench (mismatch)

The bench spreads threshold mismatch over the pump, the hold and the cancellation path's auxiliary stage, and prints how far the pump current, the droop in standby and the static skew of the auxiliary stage move over 30 fixed seeds at one corner. No locked limit covers these figures, so they are the project's own and gate nothing. The design has no skew servo yet, so the skew is the one before any servo.

Every device of `bias`, `cp`, `hold`, `auxdelay` and `mixer` takes a threshold offset `delvtrand` drawn by ngspice (`setseed` with seeds 1 to 30, then `sgauss`) with a sigma of 25 mV over the square root of `nfin`. Each deck draws the bias block first in netlist order and then its own blocks, so a seed gives the bias block the same offsets in every deck and at every corner. Case 0 of each deck is the nominal circuit. The ring takes no offsets. It drives the auxiliary stage and sets the delay that the stage must match, so it is listed among the bench's cells.

## Decks

| Deck | Circuit | Measures |
| --- | --- | --- |
| `pump.sp` | bias block, and at codes 16, 32 and 63 one pump steered up and one steered down on its `icp_ref`, all six with the same offsets, `vcp` held by a source | up and down current at `vcp` 0.20, 0.35 and 0.50 V |
| `hold.sp` | two hold blocks in standby (`hold` high, force code 00) on the bias block's calibration taps, `vcp` pulled to 0 V or to the supply through 1 kohm | current drawn from `vctrl` held at 0.35 V |
| `skew.sp` | ring on the bias block's `nbias` at band 3 and 0.35 V, the auxiliary stage on `p0` and `n0` driving the mixer's LO port, the mixer's RF port on `n3` and `p3` and its outputs on the integrator's 10 kohm input resistors, the divider's and the delay stage's input inverters on `p0` | delay from each zero crossing of `p0 - n0` to the next of `p1 - n1` (ring stage 1) and of `lo_p - lo_n`, over two rising and two falling crossings after 0.8 ns |

The pump and hold decks first solve the nominal operating point by source stepping and then start every seed from all of its node voltages as nodesets. A seed's operating point then takes about 20 iterations instead of about 900, and the pump deck costs 0.8 to 1.4 CPU-minutes. The skew deck first starts the nominal ring from rest for 1.6 ns. Each seed then starts from that running state on the ring's stage nodes and taps, while the ring's bias network, the auxiliary stage and the mixer take the seed's own operating point, and it settles for 0.8 ns before it is measured. The largest time step is 4 ps, and 2 ps at ff, which moves the skew by under 0.03 ps from a 1 ps step.

The current error is against 4 uA times the code, and the up/down error is up less down over their mean. Droop is the leakage times 100 us over 105 pF times `cap_scale`, positive for a fall of `vctrl`. The skew is the auxiliary stage's delay less ring stage 1's, each the mean of its rising and falling crossings. A worst is the value of greatest magnitude with its sign, and a sigma is taken over the 30 seeds without the sample correction.

## Results

Figures come from `python3 benches/mismatch.py --corner CORNER` (`runs/mismatch-*.txt`). The ss run under `signoff sim` (`runs/mismatch-signoff-ss.txt`) printed the same figures as the bench on the pump with a replica pair of one unit.

| Figure | Meaning | tt | ss | ff |
| --- | --- | --- | --- | --- |
| `pump_current_error_worst_pct` | up or down current, every seed, code and `vcp` | 33.2 | -40.2 | 81.4 |
| `pump_updown_error_worst_pct` | up/down error, every seed, code and `vcp` | 29.3 | 25.3 | 34.7 |
| `pump_current_sigma_pct` | the larger of `pump_up_sigma_pct` and `pump_down_sigma_pct` | 11.6 | 7.6 | 17.8 |
| `pump_up_sigma_pct` | up current's error at code 32 and 0.35 V | 11.6 | 7.6 | 17.8 |
| `pump_down_sigma_pct` | down current's error at code 32 and 0.35 V | 10.1 | 6.6 | 15.4 |
| `pump_updown_sigma_pct` | up/down error at code 32 and 0.35 V | 6.8 | 5.6 | 8.0 |
| `pump_current_error_nominal_pct` | nominal circuit, every code and `vcp` | -6.0 | -26.5 | 35.5 |
| `hold_droop_worst_mv` | droop in 100 us at 0.35 V, either `vcp` level | 0.151 | 0.118 | 0.256 |
| `hold_droop_sigma_mv` | the larger of the two levels' sigmas | 0.0003 | 0.0088 | 0.0003 |
| `hold_droop_nominal_mv` | nominal circuit | 0.150 | 0.107 | 0.256 |
| `path_skew_worst_ps` | auxiliary stage less ring stage 1, before any servo | -1.05 | 0.99 | -3.50 |
| `path_skew_sigma_ps` | | 0.37 | 0.17 | 0.73 |
| `path_skew_nominal_ps` | nominal circuit | -0.22 | 0.66 | -1.51 |
| `ring_stage_delay_nominal_ps` | | 29.98 | 29.30 | 33.10 |
| `ring_frequency_nominal_ghz` | band 3 at 0.35 V on the bias block's `nbias` | 3.98 | 4.11 | 3.64 |
| `ring_frequency_seeds_lowest_ghz`, `_highest_ghz` | the bias block's offsets move `nbias` | 3.64, 4.31 | 3.94, 4.27 | 3.16, 4.11 |
| `cpu_minutes` | CPU of the bench's ngspice runs on one thread | 2.0 | 1.9 | 3.4 |

The pump copies `icp_ref` to its up path through its replica pair, a sink and a source of 32 units (128 fins each, like bit 5), and its source units follow that pair at 4 fins per unit of code. The down path copies `icp_ref` through the sink units alone. Both therefore carry the bias block's own share (`runs/bias-mismatch-*.txt`), which is most of the down current's spread. With the bias block's offsets held at zero the pump's own share at tt is 6.5% up and 5.1% down (`runs/mismatch-pump-share-tt.txt`), where the replica pair of one unit gave 33.3% up. The calibration trims the code from the ring's gain alone, so a seed's current error goes straight into the loop's gain, and its up/down error into the static phase offset. The nominal error at ss and ff is the bias block's `icp_ref` at those corners.

At 0.35 V both outer devices of the hold's open path are off hard, so the droop hardly depends on the seed. The leakage that ngspice reports steps by about 0.5 pA (0.0005 mV of droop) from seed to seed, so the sigma at tt and ff lies at that resolution.

Before mismatch the auxiliary stage is within 0.3 ps of ring stage 1 at tt, 0.7 ps slower at ss and 1.5 ps faster at ff, and the seeds add 0.2 to 0.7 ps of sigma. The worst seed at ff is 10.6% of the stage's delay.
