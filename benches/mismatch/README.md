# Mismatch bench (mismatch)

The bench spreads threshold mismatch over the pump, the hold and the cancellation path's auxiliary stage, and prints how far the pump current, the droop in standby and the static skew of the auxiliary stage move over 30 fixed seeds at one corner. No locked limit covers these figures, so they are the project's own and gate nothing. The design has no skew servo yet, so the skew is the one before any servo.

Every device of `bias`, `cp`, `hold`, `auxdelay` and `mixer` takes a threshold offset `delvtrand` drawn by ngspice (`setseed` with seeds 1 to 30, then `sgauss`) with a sigma of 25 mV over the square root of `nfin`. Each deck draws the bias block first in netlist order and then its own blocks, so a seed gives the bias block the same offsets in every deck and at every corner. Case 0 of each deck is the nominal circuit. The ring takes no offsets. It drives the auxiliary stage and sets the delay that the stage must match, so it is listed among the bench's cells.

## Decks

| Deck | Circuit | Measures |
| --- | --- | --- |
| `pump.sp` | bias block, and at codes 16, 32 and 63 one pump steered up and one steered down on its `icp_ref`, all six with the same offsets, `vcp` held by a source | up and down current at `vcp` 0.20, 0.35 and 0.50 V |
| `hold.sp` | two hold blocks in standby (`hold` high, force code 00) on the bias block's calibration taps, `vcp` pulled to 0 V or to the supply through 1 kohm | current drawn from `vctrl` held at 0.35 V |
| `skew.sp` | ring on the bias block's `nring` at band 3 and 0.35 V, the auxiliary stage on `p0` and `n0` driving the mixer's LO port, the mixer's RF port on `n3` and `p3` and its outputs on the integrator's 10 kohm input resistors, the divider's and the delay stage's input inverters on `p0` | delay from each zero crossing of `p0 - n0` to the next of `p1 - n1` (ring stage 1) and of `lo_p - lo_n`, over two rising and two falling crossings after 0.8 ns |

The pump and hold decks first solve the nominal operating point by source stepping and then start every seed from all of its node voltages as nodesets. A seed's operating point then takes about 20 iterations instead of about 900, and the pump deck costs 0.8 to 1.4 CPU-minutes. The skew deck first starts the nominal ring from rest for 1.6 ns. Each seed then starts from that running state on the ring's stage nodes and taps, while the ring's bias network, the auxiliary stage and the mixer take the seed's own operating point, and it settles for 0.8 ns before it is measured. The largest time step is 4 ps, and 2 ps at ff, which moves the skew by under 0.03 ps from a 1 ps step.

The current error is against 4 uA times the code, and the up/down error is up less down over their mean. Droop is the leakage times 100 us over 105 pF times `cap_scale`, positive for a fall of `vctrl`. The skew is the auxiliary stage's delay less ring stage 1's, each the mean of its rising and falling crossings. A worst is the value of greatest magnitude with its sign, and a sigma is taken over the 30 seeds without the sample correction.

## Results

Figures come from `python3 benches/mismatch.py --corner CORNER` (`runs/mismatch-*.txt`). The ss run under `signoff sim` (`runs/mismatch-signoff-ss.txt`) printed the same figures as the bench on the pump with a replica pair of one unit. The table is the run on the degenerated pump and the ring's `nring` port. The skew deck stops at tt in its start-up run and at ss on seed 3, so those columns have no skew figures; the runs before the degeneration are in `runs/mismatch-undegenerated-*.txt`.

| Figure | Meaning | tt | ss | ff |
| --- | --- | --- | --- | --- |
| `pump_current_error_worst_pct` | up or down current, every seed, code and `vcp` | 22.9 | -33.1 | 68.1 |
| `pump_updown_error_worst_pct` | up/down error, every seed, code and `vcp` | 20.5 | 17.9 | 24.1 |
| `pump_current_sigma_pct` | the larger of `pump_up_sigma_pct` and `pump_down_sigma_pct` | 5.7 | 3.7 | 8.8 |
| `pump_up_sigma_pct` | up current's error at code 32 and 0.35 V | 5.7 | 3.7 | 8.8 |
| `pump_down_sigma_pct` | down current's error at code 32 and 0.35 V | 2.2 | 1.7 | 2.9 |
| `pump_updown_sigma_pct` | up/down error at code 32 and 0.35 V | 5.7 | 4.7 | 6.8 |
| `pump_current_error_nominal_pct` | nominal circuit, every code and `vcp` | -5.1 | -27.2 | 32.3 |
| `hold_droop_worst_mv` | droop in 100 us at 0.35 V, either `vcp` level | 0.151 | 0.125 | 0.257 |
| `hold_droop_sigma_mv` | the larger of the two levels' sigmas | 0.0004 | 0.0111 | 0.0005 |
| `hold_droop_nominal_mv` | nominal circuit | 0.150 | 0.107 | 0.256 |
| `path_skew_worst_ps` | auxiliary stage less ring stage 1, before any servo | | | 26.5 |
| `path_skew_sigma_ps` | | | | 1.66 |
| `path_skew_nominal_ps` | nominal circuit | | | 23.9 |
| `ring_stage_delay_nominal_ps` | | | | 37.29 |
| `ring_frequency_nominal_ghz` | band 3 at 0.35 V on the bias block's `nring` | | | 3.48 |
| `ring_frequency_seeds_lowest_ghz`, `_highest_ghz` | the bias block's offsets move `nring` | | | 3.22, 3.69 |
| `cpu_minutes` | CPU of the bench's ngspice runs on one thread | 0.9 | 3.2 | 3.1 |

The pump copies `icp_ref` to its up path through its replica pair, a sink and a source of 32 units (128 fins each, like bit 5), and its source units follow that pair at 4 fins per unit of code. The down path copies `icp_ref` through the sink units alone. Every sink unit, the replica sink and the bias block's `icp_ref` device carry 100 mV of source degeneration, so their offsets move the current at about 7 per volt of gm/I. The replica's source and the units' sources are not degenerated, and their offset is most of the up current's spread and of up against down. Before the degeneration, with the bias block's offsets held at zero, the pump's own share at tt was 6.5% up and 5.1% down (`runs/mismatch-pump-share-tt.txt`), where the replica pair of one unit gave 33.3% up. The calibration trims the code from the ring's gain alone, so a seed's current error goes straight into the loop's gain, and its up/down error into the static phase offset. The nominal error at ss and ff is the bias block's `icp_ref` at those corners.

At 0.35 V both outer devices of the hold's open path are off hard, so the droop hardly depends on the seed. The leakage that ngspice reports steps by about 0.5 pA (0.0005 mV of droop) from seed to seed, so the sigma at tt and ff lies at that resolution.

Before mismatch the auxiliary stage is within 0.3 ps of ring stage 1 at tt, 0.7 ps slower at ss and 1.5 ps faster at ff, and the seeds add 0.2 to 0.7 ps of sigma. The worst seed at ff is 10.6% of the stage's delay.
