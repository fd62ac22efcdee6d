Design review
=============

The plan was read by reviewers who had no part in it and who had only the
specification and the plan. They worked concrete cases by hand and reported
faults that they could show. Each row below gives the failing case, its
severity, what the design does about it, and the test or run that covers it.
A row whose cover is a pending entry is not yet covered by any run.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 40 uA for code 32 the loop crossed over at 1.1 MHz with 42 degrees,
       and even code 63 stayed under 3 MHz, so the bandwidth row failed at
       every corner.
     - fatal
     - Pump of 4 uA a step (128 uA at code 32) with a ring gain of about
       1.7 GHz/V. Bandwidth is taken as the closed-loop -3 dB bandwidth.
     - Pump bench ``circuits/cp/bench.sp`` (current against code and control
       voltage). Rows ``bandwidth`` and ``phase_margin`` from the model bench
       at every corner (``runs/model-*.txt``, ``runs/signoff-ci.txt``).
   * - 2
     - Bands of 11% stepped by 9% across 2.9 to 5.9 GHz overlap by only 18%
       at typical, before any corner moves them.
     - serious
     - Bands of about 13% stepped for about 30% overlap.
     - Ring bench ``circuits/ring/bench.sp`` prints every band's edges and the
       least overlap at typical. Rows ``range_low``, ``range_high`` and
       ``band_overlap`` from the model bench at every corner
       (``runs/model-*.txt``).
   * - 3
     - A three-step binary search keeps a band whose centre lies below the
       target, up to a whole step away, leaving vctrl outside the pump's
       window on a third or more of the channels.
     - serious
     - The sequencer predicts the lock voltage from the gain counts and steps
       the band while it lies outside 0.30 to 0.68 vdd. An end band that
       still misses sets ``cal_fail``.
     - Logic bench (``benches/logic.py``): cases ``inside_lowest_band`` and
       ``inside_highest_band`` lock in band 0 and band 7 with the lock
       voltage predicted at 0.32 and 0.66 vdd, and ``unreachable_above`` and
       ``unreachable_below`` set ``cal_fail`` and never assert ``locked``
       (row ``logic_unreachable``).
   * - 4
     - A band-search target of N times 1024 makes every channel read slow,
       and the gain from counts carries N squared into the pump code.
     - minor
     - Target 1024, gain K = (count_hi - count_lo) N fref / (4096 dV).
     - Logic bench cases ``channel_3600`` and ``channel_4400`` (N = 14.4
       and 17.6) check the band and the pump code against the model's
       calibration arithmetic (``model/calibration.py``); ``channel_4000``
       does the same on the integer channel.
   * - 5
     - A gate-driven replica delay stage carries gm over current, which moves
       the cancellation gain by about 20% at the slow corner, and gives only
       +-3 ps of range.
     - serious
     - Current-steered delay stage on a V/R current with a load capacitor of
       the integrator's kind, so R, C, mobility and gm over current divide
       out.
     - Delay stage bench ``circuits/vcdl/bench.sp`` (range at 3.6 and
       4.4 GHz, with R and C at both ends of their spread). Rows
       ``cancel_gain`` and ``cancel_gain_wire2`` are pending.
   * - 6
     - With its control tied to vctrl, the auxiliary delay follows the ring,
       so the discriminator sees no control-borne noise.
     - minor
     - An RC low-pass of 50 kHz or lower inside ``auxdelay``.
     - Auxiliary delay bench ``circuits/auxdelay/bench.sp``. Row
       ``cancel_gain`` is pending.
   * - 7
     - A delay line of ring-sized stages adds more random-walk noise than it
       removes, for noise that each ring stage makes on its own.
     - serious
     - Auxiliary stage scaled four times, RF taken from tap N3, ring sized for
       its own noise, and the jitter budget counts the ring's own noise as
       not cancelled.
     - Row ``jitter`` with its estimate by source (model), met at every
       corner in the sign-off run on 71cee1e.
   * - 8
     - A 20 mV droop settled in 93 cycles at typical and 138 at the slow
       corner, and an unaligned restart added up to a ring period.
     - serious
     - Droop budget of 5 mV, guarded switches, ring and divider released on
       one reference edge, and a 64-cycle gear shift.
     - Hold bench ``circuits/hold/bench.sp`` (droop). Row ``relock`` from the
       model bench's wake at every corner on the measured leakage, 0 cycles,
       and 21 to 39 cycles with the whole droop budget
       (``runs/model-jitter-*.txt``). The sequencer's wake is checked by the
       logic bench's ``standby_and_wake`` case (release on one edge, ``hold``
       on the next, 64 cycles of gear shift, relock within 100 cycles).
   * - 9
     - The lock detector tripped on every standby because the divider clock
       stops while the reference counts on.
     - serious
     - The detector is frozen and cleared while ``hold`` is raised and
       restarts at the first divider edge after wake.
     - Logic bench case ``standby_and_wake``: after 100 us of standby the
       loop wakes with no loss of lock, no recalibration (``force_sel`` never
       moves) and the same codes.
   * - 10
     - UP stays latched in the PFD through standby, so the pump sources for a
       whole reference period on wake.
     - minor
     - ``div_rst`` also clears the PFD, and ``hold`` opens on the reference
       edge after the restart.
     - PFD bench ``circuits/pfd/bench.sp`` (reset clears both outputs).
       The model's wake (``model/relock.py``) opens ``hold`` after the
       restart, and the logic bench's ``standby_and_wake`` case checks that
       ``ring_en`` and ``div_rst`` are released on one reference edge and
       ``hold`` opens on the next.
   * - 11
     - A whole-loop transistor run of 1.5 us was estimated at 36 to 72
       minutes, over the 30 minutes a corner allows.
     - serious
     - ``loop`` starts in lock on N = 16 and runs sixteen reference cycles
       (four for the spur and the power, twelve after a 100 ps step), and
       ``loop_frac`` always takes the two-run form, because the
       whole synthesiser (786 devices) costs 19 s of CPU a nanosecond and the
       462 ns fractional run would need about 145 minutes. The two-run form
       takes 32 to 34 CPU-minutes a corner (fit 2.4, settling 16, step 15).
     - ``runs/loop_frac-*.txt`` and ``runs/loop-*.txt`` (CPU of each run,
       20 to 27 CPU-minutes for ``loop``). Rows ``lock_typical``,
       ``lock_every_corner`` and ``lock_wire2`` are met; ``lock_integer``
       and ``model_agreement`` are not (``signoff/pending``).

Cases from the second review
----------------------------

These cases were found by reading the plan. Each was checked by the shortest
run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - 1
     - Calibration may accept a lock voltage close to the end of the control
       window, so a later temperature or supply drift pushes vctrl out of it
       and the loop loses lock.
     - serious
     - Still open. At a fixed control voltage the ring moves by +1.2% and
       -0.3% from -40 to 125 C with an ideal bias current, but by +14.6% at
       125 C with the bias block's own nbias, more than the +-11% that the
       accepted lock range leaves at typical. The bias block's temperature
       behaviour and the accepted range must change together.
     - ``circuits/ring/drift.sp`` and ``drift_ideal.sp``, recorded in
       ``runs/ring-drift-tt/`` (the -40 C case of the first fails in the
       bias block). Pending entries ``review_drift_reserve`` and
       ``bias_temperature``.
   * - 2
     - After wake, the auxiliary delay's slow control still holds the droop,
       the discriminator reads it as a frequency error, and the integrator
       drives the delay stage to its limit for microseconds.
     - serious
     - The logic holds ``aux_bypass`` and ``int_reset`` high and
       ``cancel_en`` low through standby and the wake's gear shift, then
       releases the bypass, 4096 reference cycles later the reset, once
       the line's rail low-pass has settled, and 1024 cycles after that
       the correction, once the integrator has settled.
       The auxiliary line, the integrator and the VGA take these inputs.
     - Logic bench case ``standby_and_wake`` (the order of the three
       outputs and the two waits), wake bench rows ``wake_lane_gap`` and
       ``wake_lane_runt``.
       Pending entry ``review_wake_cancellation``.
   * - 3
     - One delay stage cannot give +-20 ps at 4.4 GHz over the RC spread,
       because a ramp longer than a quarter period no longer moves the
       crossing.
     - serious
     - Fixed. The delay stage is fourteen short cells of about 25 ps in series
       that share the correction current, so no ramp nears a quarter period.
       At 4.4 GHz it gives -26.5 and +56.1 ps with R and C 20% low, and -51.2
       and +102.2 ps with them 20% high (block bench, typical transistors).
     - Rows ``delay_stage_advance`` and ``delay_stage_retard`` of the
       project's configuration, at every corner (ss and ff carry R and C at
       both ends of their spread).
   * - 4
     - The lock detector accepts a sustained 1% frequency error, because the
       window counts differ by at most one edge.
     - serious
     - Fixed. The detector keeps the difference of divider and reference
       edges from the start of its windows, and a window ends out of step
       when that difference passes one edge.
     - Logic bench case ``frequency_error_drops_lock`` (1% error with the
       filter node stuck, lock dropped within four windows), and the planted
       fault ``lock_detector_window_base``, which takes a new base every
       window and is caught by row ``logic_failures``.

Review of the first loop
------------------------

Findings 13 to 16 and 24 are not acted on yet in the design and stand in
``signoff/pending`` under their blocks' entries.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - 12
     - The bias reference's noise reached the ring unfiltered, about 10 ps
       rms above the loop bandwidth (hand arithmetic).
     - fatal
     - Built. ``nbias`` passes a 500 kohm, 85 pF low-pass (3.7 kHz at tt)
       and ``idl_ref`` a 200 kohm, 8 pF one, both bypassed for the first 0.7
       to 3.1 us after ``en``. Measured by ``.noise`` and the ring's
       sensitivity, the bias block reaches the ring's frequency at 0.19 ps
       rms at tt, 0.09 at ss and 0.37 at ff through the loop, and
       ``idl_ref`` reaches the lane through the delay stage at 0.012 ps or
       less.
     - Bias bench ``circuits/bias/bench.sp`` (``.ac`` of each port), noise
       bench ``benches/noise_bench.py`` (``runs/noise-*.txt``), model bench
       (``runs/model-jitter-*.txt``), ``circuits/bias/idl_noise.sp`` and
       ``startup.sp``. Row ``jitter`` (pending for the path).
   * - 17
     - The ring's gain spread from 1.5 to 7.2 GHz/V, so the trimmed pump
       code fell to about 8 at ff.
     - serious
     - Built, with one margin left open. Each band cell carries its own
       tuning pair with a source resistor, so the gain follows 1/R. On the
       bias block's own nbias the gain at the lock points of 3.6, 4.0 and
       4.4 GHz is 1.85 to 2.11 GHz/V at tt, 0.94 to 1.06 at ss and 2.58 to
       3.22 at ff, and the trimmed codes are 18 to 63. At ss the 4.4 GHz
       channel trims to code 63 and the fractional channel's fit on the
       whole deck asks for 68, so the pump has no reach left there.
     - Model bench at tt, ss, ff (``runs/model-*.txt``), ``loop_frac`` fit
       runs. Entries ``ring_gain_spread``, ``bias_temperature``.
   * - 18
     - At ss the pump's up and down differed by 31.5% at code 1, 4.1% at
       code 63 near 0.5 V and 13.5% in boost; the bench covered code 32
       alone.
     - serious
     - In part. The bench prints its worst over codes 1, 8, 32, 63 and boost.
       Switches split by code bit and a boost pair of their own give 8.7% at
       code 1 (125 C), 5.0% at code 63 and 4.7% in boost at ss, and within
       1.1% at tt and ff.
     - Pump bench ``circuits/cp/bench.sp`` (``mismatch_worst_pct``). Entry
       ``pump_slow_corner``.
   * - 19
     - Current references were copied by 4-fin mirrors, some 29% sigma of
       current error a device (hand arithmetic).
     - serious
     - In part. The nbias diode and every copy on it, in the ring, the
       auxiliary line and the TIA's local reference, carry 100 mV of source
       degeneration, and the core's N4 is 16384 fins. Over 30 seeds the
       ring's base current spreads 2.8% sigma at tt, 1.8% at ss and 3.7% at
       ff, and the line's 2.7, 1.7 and 3.5%. The pump's, the delay stage's
       and the VGA's copies are not degenerated yet and spread 11.2, 8.8
       and 18.8% at tt.
     - ``circuits/bias/mismatch.sp`` (30 fixed seeds) and bench
       ``mismatch`` (``runs/mismatch-*.txt``): the pump's replica pair of 32
       units brings its up current's own share at tt from 33.3 to 6.5%
       sigma, and the whole pump at code 32 spreads 11.6% up and 10.1% down.
       Entry ``bias_copy_mismatch``.
   * - 20
     - The hold guard's offset, about 12 mV sigma, would droop vctrl by some
       12 mV in 100 us, and the 5 mV budget did not follow the ring's gain.
     - serious
     - Built. The budget is 2.2 mV in 100 us (9 MHz at 4 GHz/V). The guard's
       pair and mirror are 256 fins and the outer pump gates smaller, so at
       the leakage crossing the guard's offset is 3.5 mV sigma and the
       droop with it at three sigma is 0.36 mV at 0.35 V, 0.79 mV at 0.20 V
       and 1.93 mV at 0.45 V, the top of the lock window at 0.665 V. The
       offset's cost is near 0.01 nA a millivolt in mid window and rises
       toward its ends.
     - ``circuits/hold/mismatch.sp`` at the leakage crossing over 30 seeds
       (``runs/hold-mismatch-crossing.txt``). Entry ``hold_window_top``.
   * - 21
     - The delay stage ramps rising and falling edges through separate
       cells, so mismatch splits their delays.
     - serious
     - Built, upper limit open. The delay stage is six inverting cells that
       ramp both edges in every cell through degenerated sources, so every
       clock edge passes three ramps of each kind. Over 30 seeds on the
       degenerated nbias copies, each retuned to 4.4 GHz within 0.1%, the
       lane's duty cycle spans 50.1 to 55.0% at tt, 50.5 to 53.3% at ss and
       51.0 to 56.3% at ff. With the delay stage and buffer held at zero
       offset the lane still reaches 53.6% at tt, so most of the excess is
       their systematic share.
     - Bench ``duty`` (``runs/duty-*.txt``, ``runs/duty-held-tt.txt``). Row
       ``duty_low`` met; row ``duty_high`` pending.
   * - 22
     - The loop deck started from power-up with the auxiliary stage's control
       node and the integrator's nodes at zero, so it ran another circuit.
     - serious
     - In part. The fit and step decks start from an operating point with
       the ring stopped and the divider in reset, with the filter nodes held
       at their settled values, so the auxiliary control sits at vctrl. The
       integrator and VGA nodes come from the same operating point with
       static taps. At ff both decks start from a nodeset solved first with
       a 1 Gohm shunt on every node (Design failures, Operating point
       at ff).
     - ``benches/loop_frac/fit.sp`` and ``step.sp``, ``benches/loop/loop.sp``.
       The integer-channel run shows what the path's slow nodes cost: the
       first-cut mixer's outputs settle for some 20 ns after the ring starts,
       and the ring slows 0.11% with them (Design failures, Ring drift
       in the integer-channel loop run). Pending entries ``slow_nodes_path``,
       ``pll:spec:lock_integer``.
   * - 23
     - The whole transistor loop needs about 145 minutes at typical, so lock
       on transistors was not shown.
     - serious
     - Built. ``loop_frac`` fits the ring and the divider's wake latency on
       the whole deck with vctrl held, settles on transistor PFD, pump, hold,
       filter and bias with the fitted ring and divider, and then runs ten
       reference cycles on the whole deck with the divider released by
       ``div_rst``. Both runs pass at tt, ss and ff and at tt with doubled
       wire loads, after the pump's static offset was removed
       (Design failures, Pump static offset). The settling run takes
       64 cycles, about 10 CPU-minutes, and a corner about 30 to 37.
     - Rows ``lock_typical``, ``lock_wire2`` and ``lock_every_corner`` (met
       at tt, ss and ff in ``runs/loop_frac-*.txt``).
   * - 25
     - The behavioural deck named one machine's build path, and ``make`` ran
       for two and a half hours.
     - minor
     - In part. The two-run decks take every path from the project root
       through files that the bench writes, ``make`` builds its own Python
       environment from pinned requirements and runs the two-run form (about
       20 to 33 CPU-minutes). The older behavioural deck under
       ``benches/behav`` still names its path. The transistor decks run the
       control logic through d_cosim with the channel written into its
       registers at the start of each run, so no channel is compiled in.
     - ``make loop``; ``tests/test_control_cosim.py``.

Review of the model and corners
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - 26
     - With RF from tap N3, ring stage 0 lies inside the discriminator, so a
       control-borne error is read through T/8 alone and each stage's own
       kick is over-read, stage 0's with the wrong sign.
     - fatal
     - Built. RF is P0 itself, LO is P0 through two double-size stages whose
       delay a slow servo trims, and the mixer sees the taps through
       inverters. Gain error -0.7% at tt, but -66% at ss and -24% at ff
       (delay stage not following R times C), and the kick residuals are
       110 to 301% of a kick into stage 0.
     - Model bench (``runs/model-*.txt``); entries ``pll:spec:cancel_gain``,
       ``path_gain_tracking`` and ``path_kicks``.
   * - 27
     - The integrator's 10 kohm input resistors put about 10 ps of the
       path's own noise on the output against 1.0 ps.
     - fatal
     - Built in part. A 150 ohm virtual-ground integrator measures 2.9 to
       3.5 nV per root hertz at tt, and the electronics add 0.86 ps, but the
       auxiliary line adds 1.25 ps, so the path's own noise is 1.68 ps at tt
       (0.69 at ss, 1.25 at ff) in the sign-off run on 71cee1e.
     - Model bench (``runs/model-*.txt``); entry ``path_noise``.
   * - 28
     - The 200 kohm, 8 pF nbias low-pass left 1.4 to 6.2 ps of jitter
       against 0.5 ps.
     - fatal
     - Built. 500 kohm with 85 pF and a start-up bypass: 0.19, 0.09 and
       0.37 ps at tt, ss and ff.
     - Model bench (``runs/model-jitter-*.txt``), ``circuits/bias/startup.sp``
       (``runs/bias-startup.txt``).
   * - 29
     - The delay stage split rising and falling edges, about 3% sigma of
       duty, and the duty bench retuned the ring once.
     - serious
     - Built, upper limit open. Six cells ramp both edges, each seed is
       retuned to 4.4 GHz within 0.1%, and since the nbias copies were
       degenerated every seed reaches 4.4 GHz at every corner. The lane
       reaches 55.0% at tt and 56.3% at ff (see finding 21).
     - Bench ``duty``; rows ``duty_low``, ``duty_high`` (pending).
   * - 30
     - The noise sources are simulated at 4.3125 GHz only and reused at 3.6
       and 4.4 GHz.
     - serious
     - Not acted on yet.
     - Row ``jitter`` (pending).
   * - 31
     - The sign-off heads past its CPU budget.
     - serious
     - In part. Wall-clock time-outs are gone from the benches, and each
       bench's and fault's CPU in the last sign-off run is recorded. The
       budget is now 180 CPU-minutes, 12 a bench and corner, 5 a fault run
       and 45 minutes of CI. The sign-off run on 9a680ab took 275
       CPU-minutes (247 for the rows, 28 for the faults, against 57 before
       the model script was split) and 46 minutes of CI. The loop bench,
       loop_frac and the model bench at ff are still over 12, and the range
       bench and the flow are still to come (entry ``signoff_cpu``).
     - ``runs/signoff-ci.txt``.
   * - 32
     - The corners hide the ring's spread over temperature and resistor
       spread, so 3.6 and 4.0 GHz set ``cal_fail`` at fast, 125 C, 0.665 V,
       R and C 20% low.
     - fatal
     - Not acted on yet. The range bench and the three ``*_pvt`` rows are
       pending.
     - Rows ``range_low_pvt``, ``range_high_pvt``, ``band_overlap_pvt``
       (pending).
   * - 33
     - The model bench stops on an ngspice error where calibration fails,
       and its tuning sweep loses a point at slow, -40 C, 0.735 V, R and C
       20% high.
     - serious
     - Open after three attempts on the bias block's start-up stack; the
       block itself starts at that point in a transient.
     - Entry ``bias_cold_operating_point``.

Review of the control logic
---------------------------

The design was read again after the control logic, the rebuilt cancellation
path and the degenerated bias copies had landed. Findings 34, 35 and 37 change
the cancellation path and the delay stage's input, and are built with that
work, so they stay open here. The fixes of findings 36, 38 and 39 are built
in the logic and the model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The path's gain does not divide out. Split at the integrator's output,
       the front half is 0.514 of tt at ss and 1.193 at ff where vdd over R C
       asks 0.660 and 1.641, and the back half 0.624 and 0.592 where R C over
       vdd asks 1.516 and 0.610. The delay stage's ramp node is mostly device
       capacitance, so its delay per unit of correction moves 1.16 times with
       R and C 20% high where 1.44 is needed.
     - fatal
     - Not built yet. It belongs to the rebuild of the cancellation path
       (ratios of like parts stage by stage, the integrating capacitor a
       scaled copy of a whole ramp node, the halves printed against their
       needed ratios).
     - Rows ``cancel_gain``, ``cancel_gain_wire2`` (pending); the delay
       stage's own share in ``runs/vcdl-gain-split.txt``.
   * - 35
     - No trim of the present VGA reaches ss (code 15 gives 1.46 times code
       9 where ss needs 2.85), and the residue moves with temperature.
     - serious
     - Not built yet. Row 4 must be met by construction (finding 34), with
       the one trim at typical. The background gain calibration is a later
       mode.
     - Row ``cancel_gain`` (pending).
   * - 36
     - Band search kept the highest band not above target, so every lock
       landed at 0.50 to 0.68 vdd, where a few degrees of cooling run the
       loop out of control, and the gain read between 0.40 and 0.60 vdd was
       up to 18% off the gain at the lock point.
     - serious
     - Of the bands that lock inside 0.30 to 0.68 vdd, the one whose
       predicted lock voltage lies nearest 0.42 vdd is kept, and a band
       under 0.36 vdd gives way to the one above it, because the gain read
       from the taps is more than 8% high there. Through the model's plant
       every channel from 3.55 to 4.45 GHz then locks at 0.36 to 0.61 vdd
       with a gain error of -3.5 to +6.9%. The model's calibration follows
       the logic, and the loop decks take its band and code.
     - Logic bench (lock voltage at 3.6, 4.0 and 4.4 GHz on the tt, ss and
       ff fitted parameters, ``runs/logic*.txt``); the calibration sweep
       through the model's plant (``runs/logic-lock-point.txt``); benches
       ``loop`` and ``loop_frac``. Drift tracking while locked is not built.
   * - 37
     - The lane's duty cycle fails on its mean as well as its spread,
       because the delay stage takes ``p0`` alone and the tap's common-mode
       share reaches the lane.
     - serious
     - Not built yet. It belongs to the duty-cycle work (a differential
       receiver on ``p0`` and ``n0`` at the delay stage's input).
     - Rows ``duty_low``, ``duty_high`` (``duty_high`` pending).
   * - 38
     - The modulator copied the channel only while ``div_rst`` was high, and
       a recalibration started with ``div_rst`` low, so it searched the old
       channel and closed the loop on the new one. A loop that never locked
       left the sequencer in RUN with every status bit low, and a
       recalibration request outside RUN and FAIL was dropped.
     - serious
     - Calibration starts with the divider held in reset for a
       reference cycle, a loop that has not locked within a bounded count
       after closing sets ``lock_lost`` and restarts where the register
       allows it, and a recalibration request waits until the sequencer can
       act on it.
     - Logic bench cases for a channel change with recalibration, a
       recalibration after ``cal_fail`` and a loop that never locks.
   * - 39
     - The relock figure took off a twin run without leakage, which also
       removed the wake's own phase step. Against the settled pattern of the
       same run, relock took 58 to 99 cycles at fractional channels.
     - serious
     - Relock is counted against the settled phase pattern of the same run,
       with the modulator's quantization taken from its own modulus
       sequence. The modulator now restarts on a pattern of zero mean phase,
       its first accumulator preloaded with three times the fraction for
       the periods it spends in its reset synchroniser, and the divider is
       released on a reference edge, so the wake starts within 1 ps of the
       settled pattern.
     - Row ``relock`` at every corner on 3.6 to 4.4 GHz every 50 MHz (62, 17
       and 67 cycles at tt, ss and ff, model bench's loop part); the logic
       bench's standby case at N = 17.25.
   * - 40
     - After a wake the integrator recovered from its rails through the
       VGA's coupling, and the correction current stopped the lane clock.
     - serious
     - Integrator reset, VGA enable and line bypass from the logic; the
       integrator released once the line's rail low-pass has settled and
       the correction once the integrator has; the servo amplifier on a
       pmos pair, so it holds the trim.
     - Wake bench rows at tt, ss and ff, and its 100-cycle runs
       (``runs/wake-100-*.txt``); from the enable at ff not met (pending
       ``wake_enable_ff``).
   * - 41
     - The divider left reset without its swallows: wakes started up to seven
       ring cycles early, relock at ss took 171 cycles.
     - serious
     - Reset holds each cell at a divider edge; counting starts at the tap's
       first rise.
     - Rows ``divider_first_edge``, ``relock``.
