# Loop model

The model is an edge-by-edge loop in Python. Reference edges come every 4 ns. The ring is a phase integrator whose frequency is the fitted band curve at the present `vctrl`, and a divider edge falls where the ring has run as many cycles as the modulus. The PFD and pump act once for each pair of edges, and the filter is solved exactly between events. The linear figures come from the same parameters.

## Time-domain loop

| Part | Model |
| --- | --- |
| Ring | one polynomial f(vctrl) for each band, fitted to measured points, with its derivative as the gain. The ring phase over an interval is a Gauss-Legendre integral of the band curve along the exact `vctrl` trajectory, and each divider edge is found by Newton iteration to below 1e-18 s. |
| Divider and MASH | `Mash` reproduces `mash` of the logic bit for bit (16-bit fraction, offsets -3 to +4). The period that starts at a divider edge uses the modulus presented before that edge, then the edge clocks the modulator, as in the MMD. |
| PFD and pump | tri-state. The pump drives the up or down current while the pulse lasts, and where a charge table is given, the table's charge less that pulse is added to `vctrl` when the PFD resets. |
| Filter | C2 on `vctrl` in parallel with R1, C1 and R2 in series, all scaled by `res_scale` and `cap_scale`. `gear` leaves R1 and the switch resistance. |
| Hold | during standby the pump and ring stop and only the leakage current moves `vctrl`. |

Between events the pump current is constant, so the filter has a closed-form solution. The total charge rises as the current, and the difference between the two capacitor voltages relaxes with tau = R C1 C2 / (C1 + C2). This is the exact exponential of the state matrix in its modal form, and no time step is involved.

The phase error is the divider edge less the reference edge, so a late divider is positive and pumps up. A phase step moves every later reference edge earlier by the step. The step response is the difference between two runs with and without the step, which removes the modulator's own pattern.

On wake, the ring is released so that its first divider edge, one mean ratio of ring cycles later, would meet a reference edge at the frequency held before standby. The first period itself lasts the divider's measured first period for the modulus presented at release (the `[divider]` section of the parameter file, from the divider deck), so a divider that comes out of reset early or late shows as a phase step at wake, and the droop as a late first edge. The pump is boosted four times and R2 is shorted for the first 64 reference cycles.

The charge table is scaled by the ratio of the code in use to the code at which it was measured. This keeps its shape, but not an offset that does not follow the pump current.

## Calibration

The functions in `calibration.py` follow the sequencer's arithmetic. Band search is a three-step binary search on the divider count over 1024 reference cycles at `vcal_mid`, and it keeps the highest band whose count is at or under 1024. The gain counts run over 4096 cycles at `vcal_lo` and `vcal_hi` (0.40 and 0.60 vdd). The lock voltage is predicted on the straight line through both counts, and the band is stepped while it lies outside 0.30 to 0.68 vdd.

`cal_fail` is set when the next step would leave band 0 or band 7, or when the step reverses, because the target then lies between two bands and the search would not end. The pump code is round(32 (N / 16) (1.7 GHz/V / K)) within 1 to 63, and halves round up.

## Linear figures

The open loop is L(s) = I Z(s) K / (s N) with K in Hz/V. The bandwidth is the highest frequency at which L / (1 + L) is within 3 dB of its DC value, taken at the mean of the up and down currents. The phase margin is the lower of the two margins at the up and at the down current.

The PFD's sampling is approximated as a delay of half a reference period (2 ns), added to the loop delay of the parameter file. The typical loop of the architecture's budgets (128 uA, 1.7 GHz/V, N = 16, 0.3 ns) then gives 4.9 MHz and 60.9 degrees, as budgeted, and 63.2 degrees without the sampling term. Note that the time-domain loop does not show this lag. Its step response leads the continuous loop without delay by about half a reference cycle, so the approximation errs on the safe side.

## Relock

`relock.py` counts the reference cycles from wake until the phase error stays within 20 ps of its settled pattern, after 100 us of standby at the measured leakage. Wake releases the divider and a fresh modulator on a reference edge, as the logic does, and the modulator starts on a pattern of zero mean phase. The modulator's quantization phase, the running sum of each period's modulus less the ratio over the ring frequency, is taken off each error from the moduli of the same run, and the residual is compared with its own mean over the last 64 cycles of a 464-cycle run, so the droop, the restart and any offset of the fresh pattern all count. A loop that slips, or whose last 64 cycles themselves leave the 20 ps band, reports 400.

## Noise

`noise.py` carries each source's spectrum to the output as timing, and `jitter.py` integrates each from 1 to 100 MHz with the cancellation on and off.

| Source | Input | Path to the output | Cancelled |
| --- | --- | --- | --- |
| ring stages | L(f) at 1 MHz and flicker corner | error function 1 / (1 + L) | yes |
| ring's shared mirror | frequency noise, Hz^2/Hz and flicker corner | 1/s, then 1 / (1 + L) | yes |
| bias block through nbias | frequency noise at 1, 10 and 100 MHz | 1/s, then 1 / (1 + L) | yes |
| pump | current noise, A^2/Hz and flicker corner | filter impedance, K/s, 1 / (1 + L) | yes |
| filter | 4kTR of the zero resistor | divided by C1 and C2, K/s, 1 / (1 + L) | yes |
| modulator | third-order MASH on the divider | closed loop L / (1 + L) | yes |
| path's own noise | timing spectrum | added at the output | on only |

The discriminator compares tap P0 with P0 through the auxiliary line, so it reads every timing change of the ring over the line's delay, including the stages' own noise. The line's rail gates are low-passed near 80 kHz, so the line does not follow nbias and the path reads the bias block's share of the ring's noise as well. Cancellation leaves |1 - G(f)|^2 of a source, where G is the path's measured gain times its band (a 500 kHz high-pass and a 200 MHz low-pass) and a latency, the measured phase at the tone beyond the band's own. Control-borne, mirror and bias noise take the gain on the control voltage's tone; the stages' own noise takes the gain on the two kicks (one less their mean residual), which differs from it. The improvement at 10 MHz is the ratio of the total spectrum with the path off to that with it on.

The path's own noise has two parts. The integrator and the VGA are taken from `.noise` at their bias point, input-referred at the integrator's input, and read as ring excursion through the discriminator, whose output grows as f over the tone's frequency times its measured reading at the tone. The auxiliary line is taken as the ring stages' timing noise, scaled by twice the ratio of the line's impulse sensitivity power to the ring's (two edges a cycle through four nodes, against eight nodes) and by its noise current, twice a ring stage's. Both pass the path's own transfer.

## Use

```
python3 -m model tests/cases/model_tt.toml
```

The command runs the calibration on counts taken from the band curves, then prints the linear figures at the lock point and the phase-step response of the time-domain loop beside that of the continuous loop without delay. It returns 1 when `cal_fail` is set and 2 when the parameter file is missing or garbled.

| Output | Meaning |
| --- | --- |
| `band`, `cal_gain_ghz_per_v`, `cal_lock_vctrl_v`, `cal_fail`, `pump_code` | results of the calibration arithmetic |
| `lock_vctrl_v`, `gain_ghz_per_v` | lock point on the fitted band curve and the local gain there |
| `bandwidth_mhz`, `phase_margin_deg` | linear figures after the trim |
| `step_difference_pct` | largest difference between the two step responses, in percent of the step |
| `cycle model_ps linear_ps` | phase error at each reference edge after the step |

## Corner bench

The sign-off bench `model` (`benches/model.py`) fits the model at the corner in hand from block benches that it runs itself, and no result is carried from another bench or run. Locally it runs as `python3 benches/model.py --corner tt` (or `ss`, `ff`, with `--set wire_scale=2` for doubled wire loads), and under `signoff` from the corner's header and netlists.

| Deck | Measures |
| --- | --- |
| `benches/model/tuning.sp` | the ring with its auxiliary delay and divider buffer as load, on the bias block's own `nbias`: every band at 0.20, 0.30, 0.35, 0.40 and 0.50 V, each point from its own operating point, with the frequency fitted over rising edges 6 to 10 of `p0` |
| `circuits/lpf/bench.sp` | R, C1, C2 and the geared R of the filter, with the corner's spread |
| `benches/model/hold.sp` | current drawn from `vctrl` in standby at the middle channel's lock voltage, `vcp` at either rail |
| `benches/model/pump.sp` | up and down currents on the bias block's own `icp_ref` at each channel's trimmed code, `vcp` at its lock voltage |
| `benches/model/path.sp` | ring, auxiliary line, mixer, integrator, VGA, delay stage and buffer on the bias block at the 4.3125 GHz lock point: two to five 5 ns start runs for the servo voltage, then a 41 ns run with a 20 fC kick into stage 0 and one into stage 2 and one period of a 50 MHz tone on `vctrl` |
| `benches/model/path_noise.sp` | the integrator and VGA at their bias point, driven through the mixer's 25 ohm a side: `.noise` input-referred, alone and with the VGA, 1 to 100 MHz |
| `benches/model/aux_isf.sp` | the ring and its loads with 16 charge kicks of 2 fC into the auxiliary line's stage a output across the cycle, against an unkicked run |

Each band is fitted with a cubic in `vctrl`, which lies within 0.02% of every measured point (a quadratic leaves 0.2% at tt and 0.4% at ff). A point rerun at the finer step reads about 0.08% higher, which shows in the residual. The calibration arithmetic then runs on counts from the fitted curves at 3.6, 4.0 and 4.4 GHz (N = 14.4, 16 and 17.6), the pump is measured at the codes it chose, and the linear loop gives bandwidth and phase margin at each channel with the loop delay of the parameter file (0.3 ns). Before the tuning and pump decks run, their first point is solved with a 1 Gohm shunt on every node, and its node voltages become nodesets of the run itself, because the stopped ring's rails and the idle pump legs are held only by leakage at -40 C. The tuning transient runs at a 4 ps maximum step, 3 ps below 0 C. A point whose transient stops with a time step too small is run again at 2 ps, and the sweep goes on from there; `tuning_retried_points` counts them, and a point that stops twice fails the bench.

| Output | Meaning |
| --- | --- |
| `f_bB_vV_ghz` | measured frequency of band B at V millivolts |
| `tuning_retried_points` | points rerun at the finer step |
| `ring_fit_residual_pct`, `ring_fit_rms_pct` | largest and rms difference of the fitted curves from the measured points |
| `band_low_ghz`, `band_high_ghz` | band 0 at 0.20 V and band 7 at 0.50 V (the least and greatest of all bands at the window's ends) |
| `band_overlap_pct`, `band_overlap_pair` | least overlap of adjacent bands, the shared range over the narrower span, and the lower band of that pair |
| `band_C`, `cal_fail_C`, `cal_gain_C_ghz_per_v`, `cal_lock_vctrl_C_v`, `pump_code_C` | calibration at channel C (`3p6`, `4p0`, `4p4`) |
| `pump_code_C_unclamped` | the trim rule before rounding and its clamp to 1 to 63 |
| `lock_vctrl_C_v`, `gain_C_ghz_per_v` | lock point on the fitted curve and the gain there |
| `pump_up_C_ua`, `pump_down_C_ua` | measured pump currents at the trimmed code |
| `bandwidth_C_mhz`, `phase_margin_C_deg` | linear figures at each channel |
| `bandwidth_mhz`, `bandwidth_channel` | the channel's bandwidth nearest a limit of 3.5 to 6.5 MHz, or farthest outside it |
| `bandwidth_least_mhz`, `bandwidth_greatest_mhz`, `phase_margin_deg` | spread over the channels and the least phase margin |
| `cpu_DECK_minutes`, `cpu_minutes` | CPU of each deck and of the whole bench |

The path's run starts every slow node at its working point. The ring starts from its enable in each run, and the mixer's static output during the first 100 ps leaves the integrator a start-up step, so start runs find the servo voltage at which the integrator's output holds still, by secant steps on the output's slope over whole ring cycles from 2.5 to 5 ns until it is under 0.2 mV/ns (five runs at most). The measuring run repeats the same start with the servo at that voltage and with the VGA's coupled inputs preset against the start-up step, so the integrator, the servo, the VGA's inputs and the correction current sit at their working point once the ring runs. The auxiliary line's control low-pass and the bias block start at their operating point. The ring's excursion is read at P0 against a straight line through its edges from 2.2 to 4.9 ns, and the correction as the delay from each P0 edge to the lane edge it launched. The gain is -c/x on the tone, fitted over its one period with a quadratic drift removed, and a kick's residual is the lane's step over the ring's, each the mean over 3 ns from 1.5 ns after the kick against the mean over the 3 ns before it. The VGA code is the register default in `logic/vga_default.svh`, which `tools/vga_trim.py` writes from this run at tt and the VGA's own bench, and which every corner holds.

| Output | Meaning |
| --- | --- |
| `path_vga_code`, `path_servo_v` | VGA code held and the servo's working point |
| `cancel_gain_error_pct` | the path's gain on the 50 MHz tone less one, in percent, negative where the correction has the wrong sign |
| `path_gain`, `path_gain_phase_deg` | magnitude and phase of -c/x on the tone |
| `kick_stage0_residual_pct`, `kick_stage2_residual_pct` | timing left at the lane after each kick, in percent of the ring's own step |
| `path_noise_ps`, `path_noise_electronics_ps`, `path_noise_auxiliary_ps` | the path's own noise, 1 to 100 MHz, through its transfer |
| `tia_noise_nv_*mhz`, `path_noise_nv_*mhz` | input-referred noise of the integrator alone and with the VGA, differential |
| `jitter_ps`, `jitter_channel`, `cancel_improvement_db` | the jitter estimate's worst channel and the phase noise lowered by the path at 10 MHz offset there |

A channel with `cal_fail` gets no pump code or loop figures, and then `bandwidth_mhz` and `phase_margin_deg` are not printed, so their rows fail. Any failed simulation, a point with too few edges, or a missing or garbled figure in a deck's log stops the bench with a non-zero exit. The bench also writes `model_n16.toml`, the parameter file of the integer channel, into its run folder.

## Parameter file

Every key is required unless marked optional. A missing or garbled value raises `ParameterError`.

| Section | Key | Unit | Use |
| --- | --- | --- | --- |
| `channel` | `reference_mhz`, `n_int`, `frac`, `vdd` | MHz, -, 1/65536, V | channel and supply |
| `ring` | `vctrl_v`, `band_ghz`, `degree` | V, GHz | measured points of every band and the polynomial degree |
| `pump` | `code`, `up_ua`, `down_ua` | uA | currents measured at one code, scaled with the code |
| `pump.charge` (optional) | `code`, `error_ps`, `charge_fc` | ps, fC | measured charge per cycle against phase error |
| `filter` | `r1_ohm`, `r2_ohm`, `c1_pf`, `c2_pf`, `res_scale`, `cap_scale`, `switch_ohm` (optional) | ohm, pF | filter elements and the gear switch |
| `hold` | `leakage_na` | nA | current drawn from `vctrl` in standby |
| `loop` | `delay_ns`, `step_ps`, `step_cycles` | ns, ps | loop delay of the linear figures and the phase step |

`tests/cases/model_tt.toml` is the typical corner on N = 17.25, with each value read from the recorded block bench named in its comments.
