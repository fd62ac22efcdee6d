Datasheet
=========

The synthesiser locks a four-stage ring oscillator to the 250 MHz reference
through a tri-state PFD, a current-steering pump and a second-order passive
filter, with a multi-modulus divider that a MASH 1-1-1 modulator dithers. A
delay discriminator outside the loop (auxiliary delay stage, passive mixer,
integrating TIA and coded VGA) steers a delay stage in the clock path to
cancel the ring's phase error from 500 kHz to 200 MHz. All figures below are
pre-layout, on the ASAP7 low-threshold FinFET models with ideal resistors and
capacitors and 0.15 fF of estimated wire load on every local net.

Each figure names the run that made it and its source:

* block bench: one leaf block on its schematic netlist, with its real load,
  run by ``make bench-BLOCK`` (``tools/spice.py circuits/BLOCK/bench.sp``).
  The typical-corner outputs are recorded in ``runs/blocks-tt/``.
* two-run loop: ``benches/loop_frac.py`` (``make loop``, and bench
  ``loop_frac`` of ``signoff run signoff/pll.toml``). Its fit run is the
  whole synthesiser on transistors. Its settling run has the PFD, pump, hold,
  filter and bias on transistors and the ring and divider as a phase
  integrator fitted at the corner. Its step run is the synthesiser on
  transistors with the blocks behind the ring's taps stood in by their input
  stages (``circuits/top_step.spice``), at a 2 ps step with KLU. The settling
  and step runs, and the loop bench's run, take the modulus from the control
  logic in d_cosim, with the codes and the channel written into its registers
  at the start.
* behavioural loop: the same loop with behavioural PFD, pump, oscillator and
  divider, ``benches/behav/loop_frac_behav.sp``.

* model bench: ``benches/model.py`` (bench ``model``). At the corner it
  measures the ring's eight bands at five control voltages on the bias
  block's own nbias, the pump on the bias block's own icp_ref at each trimmed
  code, the filter, the hold's leakage and the noise sources, fits the model
  (``model/``) and runs the calibration arithmetic, the linear loop, the
  wake after standby and the noise budget.
* loop part of the model bench: ``benches/model.py --part loop`` (bench
  ``model_loop``). It prints the model bench's rows up to relock (tuning,
  pump, filter, hold, calibration, bandwidth, phase margin and relock), and
  its row ``loop_bandwidth`` is the one that the planted pump fault (pump
  arrays at twice their unit) must fail.
* path part of the model bench: ``benches/model.py --part path`` (bench
  ``path_gain``). It finds the 4.3125 GHz lock point and runs the ring and
  the cancellation path for the path's gain alone. Its row ``path_gain`` is
  the one that the planted integrator fault (integrator capacitors doubled)
  must fail.
* wake part of the model bench: ``benches/model.py --part wake`` (bench
  ``wake``). At the same lock point it runs ring, cancellation path, delay
  stage and buffer on transistors. A settle run moves the servo to where the
  integrator, released from its centre once the ring runs, holds still. From the
  stopped ring's operating point, with the path held and the servo where
  100 us of standby leave it, it raises ``ring_en`` and counts the lane's
  edges against the ring's over 6 reference cycles. With the integrator's
  reset released once the ring runs, it enables the correction and counts 6 more
  (section Standby and wake).
* loop bench: ``benches/loop.py`` (bench ``loop``). The integer channel
  N = 16 on the whole transistor deck, started in lock from a fit on the same
  deck, with the filter and the pump at the trimmed code measured for the
  model (section Integer channel).
* mismatch bench: ``benches/mismatch.py`` (bench ``mismatch``), 30 fixed
  seeds of threshold offset over the bias block, pump, hold, auxiliary stage
  and mixer (``benches/mismatch/README.md``).
* duty bench: ``benches/duty.py`` (bench ``duty``), ring, delay stage and
  buffer on the bias block's currents over 30 fixed seeds, each retuned to
  4.4 GHz within 0.1%.
* logic bench: ``benches/logic.py`` (bench ``logic``), the control logic in
  Icarus under cocotb with the model's ring, divider, pump, hold and filter
  at the typical corner's fitted parameters closing its loops
  (section Control logic). The reset test ``benches/reset.py`` (bench
  ``reset``) runs the same logic in Icarus alone.

No noise figure is given from a transient; ngspice's devices are silent
there. Noise comes from ``.noise`` at the ring's bias points across its cycle
and from its impulse sensitivity, measured with charge kicks in one transient
(``benches/noise_bench.py``).

Control logic
-------------

The logic is one SystemVerilog top, ``pll_ctrl`` (``logic/``), synthesised on
the ASAP7 standard cells. ``clk_ref`` clocks the registers, the sequencer and
the lock detector. ``clk_div`` clocks the modulator and a 16-bit counter of
divider edges, which crosses into the reference domain in Gray code through
two flops. ``rst_n`` is asynchronous and is released through two flops of
each clock. The force port is named ``force_sel`` because ``force`` is a
keyword of the language. The register port listens from the third
``clk_ref`` edge after ``rst_n`` rises, so writes must wait two reference
cycles after reset.

.. list-table:: Ports
   :header-rows: 1
   :widths: 22 6 6 66

   * - Port
     - Dir
     - Width
     - Use
   * - ``clk_ref``, ``clk_div``, ``rst_n``
     - in
     - 1
     - reference and divider clocks, reset
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - in
     - 4, 16, 1
     - register write port, sampled on ``clk_ref``
   * - ``reg_rdata``
     - out
     - 16
     - register addressed on the previous ``clk_ref`` edge
   * - ``standby``
     - in
     - 1
     - high requests standby, falling wakes; synchronised by two flops
   * - ``modulus``
     - out
     - 5
     - divider ratio for the next divider cycle
   * - ``band``, ``pump_code``, ``vga_code``
     - out
     - 3, 6, 4
     - ring band, pump current in 4 uA steps (0 is idle), VGA code
   * - ``force_sel``
     - out
     - 2
     - vctrl forced to none, ``vcal_lo``, ``vcal_mid`` or ``vcal_hi``
   * - ``hold``, ``ring_en``, ``div_rst``
     - out
     - 1 each
     - pump path open, ring running, divider and PFD held in reset
   * - ``boost``, ``gear``
     - out
     - 1 each
     - pump four times and half the filter resistor, for 64 cycles after a
       restart
   * - ``aux_bypass``, ``int_reset``, ``cancel_en``
     - out
     - 1 each
     - auxiliary low-pass bypassed, integrator held in reset, correction
       current enabled
   * - ``locked``, ``cal_fail``
     - out
     - 1 each
     - status, also in register 6

.. list-table:: Registers
   :header-rows: 1
   :widths: 6 16 40 14 24

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0
     - CHANNEL_INT
     - [4:0] integer part of the ratio
     - 16
     - read, write
   * - 1
     - CHANNEL_FRAC
     - [15:0] fraction in units of 1/65536
     - 0
     - read, write
   * - 2
     - CONTROL
     - [0] ``cal_en``, [1] ``restart_en``, [2] recalibrate (reads 0)
     - 0x0003
     - read, write
   * - 3
     - BAND
     - [2:0] band, [15] override
     - 0
     - read, write
   * - 4
     - PUMP
     - [5:0] pump code, [15] override
     - 32
     - read, write
   * - 5
     - VGA
     - [3:0] VGA code, driven to ``vga_code`` at once
     - 9
     - read, write
   * - 6
     - STATUS
     - [0] ``locked``, [1] ``cal_fail``, [2] lock lost (write 1 to clear),
       [3] busy
     - 0x0008
     - read, bit 2 cleared by writing 1
   * - 7
     - TRIM
     - [2:0] band, [9:4] pump code, [15:12] VGA code in use
     - 0x9000
     - read
   * - 8
     - GAIN_COUNT
     - [15:0] count at ``vcal_hi`` less the count at ``vcal_lo``
     - 0
     - read
   * - 9
     - LOW_COUNT
     - [15:0] count at ``vcal_lo``
     - 0
     - read

The VGA's reset value comes from ``logic/vga_default.svh``, which
``tools/vga_trim.py`` writes from the path's gain at tt. The modulator reads a
copy of the channel registers that is loaded only while ``div_rst`` is high,
so the copy never changes under a running divider clock. A channel write
therefore takes effect at the next calibration, loop close or standby. Every
calibration starts with one reference cycle of ``div_rst``, so a recalibration
always searches the channel written last. A recalibration request is kept
until the sequencer can act on it, which it does in the gear shift, while
running, after ``cal_fail`` and at a wake from standby, where it calibrates
instead of waking. With ``cal_en`` low the sequencer skips calibration and
closes the loop on the BAND and PUMP values. With ``cal_en`` high an override
bit replaces the band search or the pump trim by its register's value, and an
overridden band is never stepped.

Start-up
~~~~~~~~

The sequence starts when ``rst_n`` is released. Cycle counts are reference
cycles of 4 ns.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Step
     - Cycles
     - Outputs and action
   * - Bias wait
     - 256
     - Ring stopped, divider reset, ``hold`` high, vctrl forced to
       ``vcal_mid``, pump code 0. The bias block starts within 0.30 to
       0.71 us with its filters bypassed (``runs/bias-startup.txt``).
   * - Channel load
     - 1
     - Ring running and divider held in reset for one cycle, in which the
       modulator's copy of the channel is loaded. Every calibration starts
       here.
   * - Settle at ``vcal_mid``
     - 2048
     - Ring and divider run. The force path settles through the ladder taps
       in 4 to 7 us (hold bench), and 2048 cycles are 8.2 us.
   * - Band search
     - 3 x (16 + 1024)
     - Binary search from band 4. A bit is kept while the divider count over
       1024 cycles is at most 1024, so the search ends on the highest band
       whose lock voltage lies at or above 0.5 vdd.
   * - Gain counts
     - 2 x (2048 + 4096) for the first band, 16 + 4096 + 2048 + 4096 for
       each further band
     - Counts at ``vcal_lo`` and ``vcal_hi``, from one band above the search's
       result. The lock voltage is predicted on the line through them as a
       position in steps of 0.2 vdd / 256 above 0.30 vdd, found by repeated
       subtraction. The counts step one band at a time towards 0.42 vdd until
       two bands lie on either side of it, and the nearer is kept (on a tie
       the one that locks higher). The band that locks lower gives way to the
       other whenever it lies under 0.36 vdd, and a first band from 0.36 to
       0.42 vdd is kept at once. A band predicted outside 0.30 to 0.68 vdd is
       never kept. A further band is first counted at the tap where the last
       one ended. ``cal_fail`` is set when the counts show no gain, when an
       end band is reached outside the range or when both bands of a pair lie
       outside it, and the loop stays open with vctrl at ``vcal_mid``.
   * - Pump code
     - up to 64
     - round(124781 / (16 d)) within 1 to 63, where d is the count at
       ``vcal_hi`` less the count at ``vcal_lo``. At 0.7 V this equals
       round(32 (N / 16) (1.7 GHz/V / K)). The pump current is a fraction of
       vdd over a resistor, so the code needs no supply term.
   * - Loop close
     - 2
     - ``div_rst`` raised for one edge and released with ``ring_en`` high,
       which clears the modulator with the divider. ``hold`` opens on the next
       edge with the trimmed code.
   * - Gear shift
     - 64
     - ``boost`` and ``gear`` high.
   * - Lock
     - 256 or more
     - Four windows of 64 cycles in step, then ``locked``, within 1024
       cycles of the loop close (section Lock detection).
   * - Path enable
     - 16 + 4096 + 1024
     - ``aux_bypass`` low; 4096 cycles later, once the auxiliary line's
       rail low-pass has settled on the running ring, ``int_reset`` low;
       1024 cycles after that, once the integrator has settled from its
       centre (about five of its time constants at ss), ``cancel_en``
       high.

The pump is idle (code 0) and its path open (``hold`` high) whenever vctrl is
forced, so the force never fights the pump. In the logic bench (the logic in
Icarus against the model, sign-off run on 9a680ab, ``runs/logic.txt``) lock
is declared 28,281 to 28,529 cycles after reset where a second band is
counted, and after 18,152 and 18,466 cycles in the two cases whose first
band is kept. From a recalibration request it takes 28,257 and 28,311
cycles.

Lock detection
~~~~~~~~~~~~~~

The detector starts its windows at the first divider edge after the loop is
closed or woken. It keeps the difference between the divider edges and the
reference edges counted from that base. A window of 64 reference cycles is in
step when the difference is within one edge, and four windows in a row assert
``locked``. A window out of step drops ``locked``, sets the lock-lost bit and,
with ``restart_en`` set, starts calibration again. A new base is then taken. A
loop that has not declared lock 1024 reference cycles after it closes or wakes
is treated in the same way. Because the difference is never reset while the
loop stays in step, a small sustained frequency error adds up across windows
and is caught. A 1% error drops lock after two windows in the logic bench.

Standby and wake
~~~~~~~~~~~~~~~~

Standby lowers ``ring_en`` and raises ``div_rst`` and ``hold``. The band,
pump, VGA and channel are kept, the bias block stays on, and the cancellation
path's three controls return to bypass, reset and disabled. The lock
detector is frozen with its windows cleared, and ``locked`` keeps its value.
The divider's reset holds each 2/3 cell in the state of a divider edge, so
``div`` is high through the reset and ``clk_div`` rises once as ``div_rst``
rises, here and at every channel load and loop close; the modulator is then
already held in reset.

Wake releases ``ring_en`` and ``div_rst`` on one reference edge, which also
clears the modulator. The stopped ring holds tap P0 high, and the divider's
input gate opens only while P0 is low, so the release gives it no edge of its
own and the divider counts from the tap's first whole rise. The first divider
edge therefore comes one modulus of ring cycles after the release, with the
modulus presented then: on the divider deck, which releases the divider from
a high tap at moduli 14 to 18, the first edge lies within 0.05 ps of the
modulus-th ring edge plus the divider's own delay at tt, ss and ff, and
within 0.06 ps at ss at -40 C and at ff at 125 C (schematic,
``runs/model_loop-divider-after-*.txt``, ``runs/divider-first-extremes.txt``). The modulator restarts on a pattern of zero mean phase. Its
first accumulator is preloaded with 4 frac for the four periods it spends in
its reset synchroniser and latency, so the divider starts on its settled
pattern (Modulator and control logic, section MASH 1-1-1). ``hold`` opens on
the next edge, with ``boost`` and ``gear`` high for 64 cycles. The detector
restarts its windows at the first divider edge. After the gear shift, and
while ``locked`` is high, the path is enabled in its three steps: the
auxiliary line's bypass off, the integrator's reset off 4096 cycles later,
once the line's rail low-pass (at most about 2.9 us at ss) has settled on
the running ring, and the correction on 1024 cycles after that, when the
integrator has moved from its centre to where the servo's held trim sets
it. A standby
requested during calibration, or a recalibration request still pending at
wake, leads to a new calibration instead of the wake.

Through standby the path waits at its centre. ``int_reset`` shorts the
integrator's capacitors and cuts the servo amplifier off the servo's
capacitor, so the trim is kept, ``cancel_en`` low turns the VGA's tails off
and holds its inputs at their reference, so no correction current reaches the
delay stage, and ``aux_bypass`` shorts the auxiliary line's control low-pass.
The path stays held through the wake, its relock and gear shift, until the
loop is locked.

The wake bench follows the two events at which the lane can lose the ring.
The wake run starts from the stopped ring's operating point with the path
held and raises ``ring_en``. The enable run holds the integrator's reset
through the ring's start-up, as the logic holds it through the wake,
releases it at 6 ns with the auxiliary line's bypass off, and enables the
correction at 16 ns. Both runs hold the servo where 100 us of standby
leave it. Before them, a settle run moves the servo from the path's
start-run estimate to where the integrator, released from its centre with
the ring running, holds still, as the servo's own loop leaves it before a
standby. The enable comes 10 ns after the release, not the logic's 1024
cycles, because the settle run has put the integrator's settled point at
its centre; the step from the centre to a settled point elsewhere, which
the logic's wait lets pass, is not run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - longest time without a lane edge (limit 1.5 ring periods)
     - 1.003
     - 1.012
     - 1.001
   * - shortest time between lane edges (limit 0.5 ring periods)
     - 0.971
     - 0.973
     - 0.975
   * - lane edges against ring edges, wake run
     - 100 of 100
     - 100 of 100
     - 99 of 100
   * - lane edges against ring edges, enable run
     - 100 of 101
     - 100 of 100
     - 101 of 101
   * - integrator's slope before the enable
     - -0.0015 mV/ns
     - -0.0049 mV/ns
     - -0.0205 mV/ns
   * - servo moved by the settle run
     - -0.09 mV
     - -0.16 mV
     - -0.06 mV
   * - servo droop in 100 us of standby
     - -0.017 mV
     - -0.076 mV
     - -0.033 mV

The figures come from the wake bench on the schematic (``runs/wake-*.txt``,
on 07f9a6d, each run on one ngspice thread beside up to seven other runs),
6 reference cycles counted from the wake and 6 from the enable. Where the
lane has one edge fewer, the delay stage's latency holds it past the
window's end. The running difference of the two counts moved by one edge
beyond that latency in the enable run at ff (``enable_lane_slip_edges`` 1),
and by none elsewhere.

Runs of the same bench over 100 reference cycles, apart from the sign-off
(``runs/wake-100-*.txt``, on 07f9a6d), show the lane following every ring
edge from the wake at tt, ss and ff, and from the enable at tt and ss
(longest gap 1.001 and 1.000 ring periods). At ff the lane stops 183 ns
after the enable (not met): the servo holds, but the integrator follows
the auxiliary line's rail gates, which the bench's ring start steps by
about a millivolt and which then drift through the line's rail low-pass.
The logic releases the integrator only 4096 cycles after the loop's lock,
so that the gates settle on the running ring first; a bench that starts
the ring cannot start them settled, and the enable on settled gates at ff
is not run.

Without the three controls the lane stopped 8.4, 11.0 and 6.1 ns after the
wake at tt, ss and ff (``runs/wake-before-*.txt``).

Logic bench
~~~~~~~~~~~

The bench runs ``pll_ctrl`` in Icarus under cocotb. A Python plant
(``model/plant.py``) closes every loop around it at the typical corner's
fitted parameters (``benches/logic/plant_tt.toml``, the model bench's
parameter file from the sign-off run on 71cee1e). The plant has the ring's
fitted band curves, the divider, a tri-state PFD, the pump at the logic's
code and boost, the hold with its measured leakage, the force path with a
1.5 us time constant and the filter with its gear switch. Each case checks
itself and is listed when it fails.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Case
     - Checks
     - Result (model, sign-off run on 9a680ab, ``runs/logic.txt``)
   * - ``channel_3600``, ``channel_4000_then_4400``
     - band and pump code against the model's calibration arithmetic (code
       within one), lock, 256 cycles held with every reference edge paired.
       The second case writes 4.4 GHz after lock at 4.0 GHz and requests
       recalibration, which must search the new channel.
     - bands 2, 4 and 6, codes 25, 27 and 29, as the model
   * - ``inside_lowest_band``, ``inside_highest_band``
     - targets whose predicted lock voltage is 0.32 and 0.66 vdd in bands 0
       and 7
     - lock in bands 0 and 7, codes 22 and 31 (model 23 and 31)
   * - ``unreachable_above``, ``unreachable_below``
     - 3% beyond band 7 at 0.75 vdd and band 0 at 0.25 vdd: ``cal_fail``,
       ``locked`` never asserted, loop left open
     - flagged after 17,712 and 27,970 cycles
   * - ``recalibration_after_cal_fail``
     - the channel of ``unreachable_above``, then 4.0 GHz written with a
       recalibration request: ``cal_fail`` cleared, the new channel searched,
       lock
     - flagged after 17,712 cycles, then band 4 and code 27, as the model
   * - ``lock_timeout``
     - loop closed on the registers with the ring 5% fast and its filter node
       stuck, calibration enabled before the timeout: ``locked`` never
       asserted, lock-lost bit set, calibration restarted 1024 cycles after
       the loop closed
     - restarted after 1024 cycles
   * - ``standby_and_wake``
     - at N = 17.25, 100 us of standby, then the wake order, the 64-cycle
       gear shift, the path's three steps, no loss of lock, no
       recalibration, the first edge after wake within 20 ps of the settled
       pattern, relock within 100 cycles to 20 ps of it
     - relock in 82 cycles, first edge 0.45 ps from the settled pattern;
       vctrl reads 4.37 mV lower at the wake than at the standby request,
       of which the hold's 0.11 nA accounts for 0.11 mV
   * - ``frequency_error_drops_lock``
     - filter node stuck and the ring 1% fast: lock dropped, lock-lost bit
       set, calibration restarted
     - dropped after 128 cycles
   * - ``calibration_disabled``
     - ``cal_en`` written low with the band and code of the calibration: no
       force, lock on the written values
     - lock 513 cycles after reset
   * - ``register_read_back``
     - reset values, write and read-back of every writable register, TRIM
       read-only, VGA code driven at once
     - passed
   * - ``reset_during_calibration``
     - reset 6000 cycles into calibration: reset values on every control,
       then a fresh calibration and lock
     - passed

The run prints ``failures = 0``, ``cases = 13`` and
``unreachable_flagged = 2`` in 2.6 CPU-minutes. In ``standby_and_wake`` the
modulator's quantization phase, from the moduli of the same run, is taken
off each error, and the settled pattern is the mean of what remains over the
last 64 cycles. The same cases pass with the
fitted parameters of ss and ff (``runs/logic-ss.txt``, ``runs/logic-ff.txt``,
runs outside the sign-off). The reset test drives known
inputs, resets the logic with both clocks stopped, and reads every output
bit in reset and again 60 ns after release with both clocks running. It
prints ``unknown_outputs = 0`` and ``outputs_checked = 46`` in the sign-off
run on 9a680ab (``runs/reset.txt``), a logic simulation in Icarus.

Loop figures at each corner
---------------------------

The calibration's arithmetic picks the band, measures the gain from counts
and sets the pump code at 3.6, 4.0 and 4.4 GHz. Bandwidth and phase margin
then come from the linear loop at each channel, with the PFD's sampling and
0.3 ns of loop delay. Relock counts the reference cycles from wake until the
phase error stays within 20 ps of its settled pattern, after 100 us of
standby with the hold's leakage measured at the corner, at those three
channels and on a sweep from 3.6 to 4.4 GHz every 50 MHz and at 4.3125 GHz,
where each channel takes its own calibration on the fitted curves and the
pump measured at the nearest of the three, scaled to its code. Wake releases
the divider and a fresh modulator on a reference edge, and the divider's
first period is the one that the divider deck measures at the corner for the
modulus presented at release. The modulator's
quantization phase, from the moduli of the same run, is taken off each
error, and the rest is compared with its own mean over the last 64 cycles,
so the droop, the restart and any offset of the fresh pattern all count.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - band range over 0.20 to 0.50 V
     - 2.890 to 4.886 GHz
     - 3.272 to 4.562 GHz
     - 2.399 to 4.758 GHz
   * - least overlap of adjacent bands
     - 52.4%
     - 34.4%
     - 65.1%
   * - bands at 3.6, 4.0, 4.4 GHz
     - 2, 4, 6
     - 1, 4, 7
     - 4, 6, 7
   * - gain at the lock points
     - 1.97 to 2.12 GHz/V
     - 0.92 to 1.08 GHz/V
     - 3.03 to 3.33 GHz/V
   * - trimmed pump codes
     - 25, 27, 29
     - 48, 57, 63
     - 16, 16, 17
   * - bandwidth, least and greatest of the channels
     - 4.91, 5.03 MHz
     - 4.32, 4.76 MHz
     - 5.16, 5.34 MHz
   * - phase margin, least of the channels
     - 60.9 degrees
     - 62.7 degrees
     - 55.5 degrees
   * - relock after 100 us of standby, worst channel of the sweep
     - 62 cycles (3.7, 3.8 and 4.05 GHz)
     - 17 cycles (eight channels)
     - 67 cycles (3.65 GHz)
   * - relock with the plan's whole droop (9 MHz of ring frequency)
     - 34 cycles
     - 74 cycles
     - 62 cycles
   * - hold leakage at the lock point
     - 0.11 nA
     - 0.015 nA
     - 0.14 nA
   * - CPU of the bench
     - 9.6 min
     - 9.2 min
     - 13.7 min

The figures come from the model bench in the sign-off run on 9a680ab,
recorded in ``runs/model-tt.txt``, ``model-ss.txt`` and ``model-ff.txt``
with the doubled wire loads after each corner, except the two relock rows,
which come from the loop part on 5418bd1 with the channel sweep and the
divider deck (``runs/model_loop-divider-after-*.txt``). On the divider before
its reset held the cells at a divider edge, the same runs put the first edge
up to 2133 ps early and relock at 82, 171 and 67 cycles
(``runs/model_loop-divider-before-*.txt``). Band range, overlap, gains
and leakage are schematic runs on transistors, and the pump codes,
bandwidth, phase margin and relock are the model's on those figures. The
pump codes read the gain at the nominal supply, as the logic does (section
Control logic), so at ss (0.665 V) they are 5% above and at ff (0.735 V) 5%
below the codes of the gain in volts. The three channels lock at 0.325 to
0.339 V at tt, 0.250 to 0.330 V at ss and 0.317 to 0.376 V at ff. With the
wire loads doubled the band range at ss is 3.269 to 4.558 GHz and its least
overlap 34.3%, the least bandwidth is 4.62 MHz at tt (where 4.4 GHz moves to
band 7 at 0.253 V) and 4.34 MHz at ss, and the least phase margin is 55.5
degrees at ff. At ss the 4.4 GHz channel trims to code 63 (70.3 before
clamping), so the pump has no reach left there. The cause is the bias
block's temperature drift. The loop part of the model bench (bench
``model_loop``, ``runs/model_loop-*.txt``) prints the same figures up to
relock at every corner, in 2.2, 1.7 and 2.7 CPU-minutes at tt, ss and ff.

Cancellation path
-----------------

The path reads the ring's timing error between tap P0 and P0 delayed by an
auxiliary line of two double-size stages, a quarter period at lock. A slow
servo on the integrator's common-mode output trims the line's own delay, so
the mixer's mean output stays at zero. The model bench runs ring and path on
transistors at 4.3125 GHz with the VGA at its register default (code 9, from
``tools/vga_trim.py``): a 50 MHz tone of about 2.5 ps on the control voltage
gives the gain, and two charge kicks into ring stages 0 and 2 give the
residual of a stage's own noise.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
     - tt, wires doubled
   * - path gain on the tone
     - 0.631
     - 0.338
     - 0.790
     - 0.633
   * - cancellation gain error (limit 15%)
     - -36.9%
     - -66.2%
     - -21.0%
     - -36.7%
   * - servo's working point
     - 0.283 V
     - 0.292 V
     - 0.280 V
     - 0.283 V
   * - path's own noise, 1 to 100 MHz
     - 1.22 ps
     - 0.67 ps
     - 1.28 ps
     - 1.17 ps

The figures come from the model bench in the sign-off run on 9a680ab
(``runs/model-*.txt``). With doubled wire loads the gain error is -65.0% at
ss and -18.6% at ff. The path part of the model bench (bench ``path_gain``,
``runs/path_gain-*.txt``) runs the same lock point and reads a gain of
0.636, 0.338 and 0.791 (gain error -36.4%, -66.2% and -20.9%) in 3.4, 3.6
and 6.2 CPU-minutes at tt, ss and ff.

The gain misses at every corner. At ss and ff the delay stage's delay per unit
of correction current does not follow R times C (``signoff/pending``). At tt
the calibration now locks 4.3125 GHz in band 6 at 0.292 V, where the
integrator reads 0.198 mV/ps. In the sign-off run on 7a3ebd7 it locked in band
5 at 0.380 V, where the integrator read 0.336 mV/ps and the gain was 1.10
(Design failures, Path gain at the new lock point). The path's own noise
exceeds the plan's 1.0 ps at tt (0.84 ps from the electronics and 0.71 ps from
the auxiliary line) and at ff (0.58 and 1.00 ps).

Jitter by source
----------------

The model bench estimates jitter from 1 to 100 MHz at the worst channel from
the noise sources measured at 4.3125 GHz, through the loop and through the
path at its measured gain and latency. The ring's shared mirror, the bias
block, the pump, the filter and the modulator reach the ring as vctrl does,
and the ring stages' own noise sees the path's gain on a kick. The path's
own noise (its electronics from ``.noise``, the auxiliary line from its
impulse sensitivity) is added. The worst channel is 3.6 GHz at every corner.

.. list-table::
   :header-rows: 1

   * - Source, ps rms
     - tt
     - ss
     - ff
   * - ring stages
     - 1.15
     - 1.93
     - 2.93
   * - ring's shared mirror
     - 1.66
     - 1.71
     - 1.26
   * - bias block through nbias
     - 0.04
     - 0.03
     - 0.05
   * - pump
     - 0.13
     - 0.28
     - 0.10
   * - filter
     - 0.12
     - 0.14
     - 0.10
   * - modulator
     - 1.36
     - 1.25
     - 1.47
   * - path's own noise
     - 1.22
     - 0.67
     - 1.28
   * - jitter, path on (limit 5 ps)
     - 2.73
     - 2.96
     - 3.74
   * - jitter, path off
     - 4.75
     - 3.20
     - 6.03
   * - noise lowered at 10 MHz (dB)
     - 6.20
     - 0.59
     - 4.14

These are model estimates from the sign-off run on 9a680ab. The auxiliary
line's impulse sensitivity is 33.7, 36.7 and 32.3 s/C at tt, ss and ff. With
the wire loads doubled the jitter is 2.98, 2.88 and 3.63 ps. The phase noise
by source at tt and ff is in ``doc/plots/phase_noise_*.png``, drawn by
``tools/plots.py`` from the tables the model bench writes
(``runs/model-phase-noise-*.txt``), here those of the sign-off run on
9a680ab.

The bias block's nbias passes a 500 kohm, 85 pF low-pass with a switch that
bypasses both port filters for 0.7 to 3.1 us after ``en`` rises, timed by a
copy of the core current into 3 pF, so nbias settles within 1% 0.63 us after
``en`` at tt (0.88 us at ss, 0.41 us at ff, 0.95 us at ss with -40 C,
0.735 V and R and C 20% high, 0.38 us at ff with 125 C, 0.665 V and R and C
20% low, ``circuits/bias/startup.sp``, ``runs/bias-startup.txt``). The
sequencer's start-up wait follows the latest bypass release, 3.1 us.

Closed loop
-----------

``loop_frac`` runs the fractional channel N = 17.25 (4.3125 GHz) in three
steps at one corner. The fit run holds vctrl at the preset and 30 mV above it
in the whole transistor deck, releases the ring and the divider from standby
together, and measures the ring's frequency at both points and the time to
the divider's first edge. The fit and step runs start from an operating
point of their own deck solved with a 1 Gohm shunt on every node and kept as
a nodeset, because at -40 C gmin and source stepping lose the nodes that only
leakage holds. The pump code then follows the calibration's rule from the
fitted gain. The settling run starts 200 ps from lock at the fitted lock
voltage and runs 128 reference cycles, of which the last 32 are judged,
because from 200 ps the mean error overshoots to about -50 ps and decays
with the filter's zero. The step run starts the transistor deck, with the
blocks behind the ring's taps stood in by their input stages and the servo
output and the TIA's summing nodes held at the fit run's operating point, from
the settling run's last filter state. It places the first reference edge so
that the first eight errors would average 50 ps with the ring at the channel
frequency, and runs ten reference cycles at a 2 ps step with KLU. It keeps a
10 Gohm shunt on every node, without which its first time point fails at ff.
The reference pin's delay behind its source (pad and receiver buffer) is
measured at the end of the fit run and allowed for. Lock needs both runs to
pass.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
     - tt, wire loads doubled
   * - ring at the fitted lock voltage (fit run)
     - 4.281 GHz, 0.294 V
     - 4.290 GHz, 0.327 V
     - 4.277 GHz, 0.347 V
     - 4.276 GHz, 0.296 V
   * - ring gain (fit run)
     - 2.18 GHz/V
     - 0.97 GHz/V
     - 3.41 GHz/V
     - 2.16 GHz/V
   * - trimmed pump code
     - 27
     - 63
     - 16
     - 27
   * - reference pin behind its source (fit run)
     - 21.6 ps
     - 23.7 ps
     - 19.9 ps
     - 21.6 ps
   * - settling run, worst 16-cycle mean error of the last 32 cycles
     - -8.0 ps
     - -11.6 ps
     - +5.0 ps
     - -8.1 ps
   * - step run, edges paired / divider periods equal to the modulus sent
     - 10 of 10 / 9 of 9
     - 10 of 10 / 9 of 9
     - 10 of 10 / 9 of 9
     - 10 of 10 / 9 of 9
   * - step run, mean error and change of the filter's held voltage
     - +54.0 ps, +0.546 mV
     - +50.4 ps, +0.719 mV
     - +53.0 ps, +0.512 mV
     - +54.0 ps, +0.547 mV
   * - locked (both runs pass)
     - yes
     - yes
     - yes
     - yes
   * - CPU (fit, settling, step)
     - 1.5, 9.0, 8.7 min
     - 1.3, 8.5, 6.8 min
     - 2.4, 9.6, 9.1 min
     - 1.4, 8.2, 7.3 min

All figures come from the two-run loop in the sign-off run on 9a680ab,
recorded in ``runs/loop_frac-tt.txt``, ``loop_frac-ss.txt``,
``loop_frac-ff.txt`` and ``loop_frac-tt-wire2.txt``. The step run starts
from the settling run's last filter state, whose worst 16-cycle mean error
is still -11.6 to +5.0 ps, and its mean error lands at 50.4 to 54.0 ps
against the planned 50 ps. The runs were made beside the sign-off's other
benches and up to three other single-thread runs, which slows each one. The
settling and step runs take the modulus from the control logic through
d_cosim, started by a burst of register writes in the first 80 ps (Modulator
and control logic, section Co-simulation wrapper). The logic's lock flag
needs four windows of 64 cycles after the loop pulls in and is not reached
in these runs. The VGA runs at its register default (code
9), as in the loop bench; the runs before 7a3ebd7 held code 8.

With the modulator's pattern the phase error at the PFD swings by about
+-350 ps from cycle to cycle, so the pump works across a wide range of
error. Its charge is straight in the error from -300 to +300 ps, at 56 uA for
code 14 and 127 uA for code 32, and at zero error it delivers +0.001 and
-0.23 fC a cycle (PFD and pump charge bench ``circuits/cp/offset.sp``,
``runs/cp-offset-tt.txt``). At ss and ff the same charge is -0.02 and
-0.32 fC, and +0.09 and -0.29 fC (``runs/cp-offset-ss.txt``,
``cp-offset-ff.txt``), worth less than 3 ps of static phase offset. The ss
and ff charge runs were made on the bias block before it was resized and are
not repeated yet. The phase error and vctrl of the
typical runs are plotted in ``doc/plots/lock_transient_tt.png`` and the
ring's tuning curves in ``doc/plots/ring_tuning_tt.png``, both written by
``tools/plots.py``. The lock transient is that of the sign-off run on
9a680ab (128 settling cycles), and the ring's tuning curves come from an
earlier ring bench run at tt, not redrawn here.

Integer channel
---------------

``loop`` runs the integer channel N = 16 (4.0 GHz) on the whole transistor
deck at one corner. Its fit run is that of ``loop_frac``, held 15 mV either
side of the preset and fitted again around the lock voltage if that falls
outside the window. The filter's elements and the pump's currents at the
trimmed code come from their own decks for the model. The loop run starts
with the filter settled at the fitted lock voltage and releases the ring and
the divider together, and the reference's first edge reaches the PFD when the
divider's first edge is due. The first four reference cycles give the
reference spur, from the ring's edge times fitted by a straight line and a
sinusoid at 250 MHz together, and the supply power of the synthesiser (the
bench's own buffers run from a supply of their own, the lane load is 50 fF).
From the fifth edge on the reference comes 100 ps early, and twelve cycles
follow. The model runs the same step on the fitted ring line, the measured
pump currents and the filter's elements, and ``model_error_pct`` is the
largest difference of the two responses in percent of the step.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - fit: ring at the preset, gain, lock voltage, pump code
     - 3.942 GHz, 2.12 GHz/V, 0.324 V, 26
     - 3.971 GHz, 0.97 GHz/V, 0.252 V, 59
     - 3.916 GHz, 3.28 GHz/V, 0.315 V, 16
   * - reference spur (row ``reference_spur``, at most -35 dBc)
     - -77.8 dBc
     - -89.8 dBc
     - -70.7 dBc
   * - supply power, the synthesiser without its logic (row ``power``)
     - 17.7 mW
     - 15.7 mW
     - 21.9 mW
   * - mean error of the four cycles before the step
     - 5.1 ps
     - 2.3 ps
     - 6.6 ps
   * - ``model_error_pct`` (row ``model_agreement``, at most 20%)
     - 5.78%
     - 1.60%
     - 6.37%
   * - locked (row ``lock_integer``)
     - yes
     - yes
     - yes
   * - CPU of the bench
     - 15.1 min
     - 13.1 min
     - 26.3 min

All columns come from the sign-off run on 9a680ab (``runs/loop-*.txt``), on
the degenerated nbias copies, with the modulus from the control logic in
d_cosim, and the loop deck runs with KLU and ``xtrtol=7``. ngspice otherwise
sets the truncation tolerance to 1 in a deck with XSPICE devices, where the
fit deck runs at 7 (Design failures, Loop run at the logic's truncation
tolerance). The spur's timing ripple is 10.2 fs at tt, 2.6 fs at ss and
23.1 fs at ff, against 5.6, 3.2 and 8.0 fs in the sign-off run on 7a3ebd7 at
the former lock points. The cause of the change was not run down. The path's slow
nodes start at the working point that the path deck's start runs find at the
preset. Through the loop run the ring runs 0.022% slow of the fit run's line
at tt, 0.007% at ss and 0.022% at ff (``ring_offset_locked_pct``). At tt and
ff this goes with the error before the step and with ``model_error_pct``,
which were 1.6 and 2.1 ps and 0.79% and 0.62% in the sign-off run on 7a3ebd7.
The cause is not yet isolated (Design failures, Ring off its fit in the
integer-channel run). At ff every deck starts at a 1 ps step, where the 2 ps
runs stop at the bias block's enable inverter. Power is the whole deck's, with
the cancellation path on; the logic's budget of 1 mW is not in it.

Blocks at the typical corner
----------------------------

All from block benches on the schematic, typical corner (0.70 V, 25 C).

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
   * - ring
     - band range, band 0 at 0.20 V to band 7 at 0.50 V
     - 3.04 to 5.06 GHz
   * - ring
     - least overlap of adjacent bands
     - 52.0%
   * - ring
     - lock point for 4.3125 GHz (bench load), gain there
     - band 5, 0.303 V, 2.13 GHz/V
   * - ring
     - lock point for 4.0 GHz, gain there
     - band 3, 0.350 V, 2.04 GHz/V
   * - ring
     - supply power, band 4 at 0.40 V (4.30 GHz)
     - 5.10 mW
   * - auxdelay
     - delay against a ring stage at 4.3125 GHz
     - 27.55 ps against 27.52 ps
   * - auxdelay
     - supply power
     - 7.19 mW
   * - mmd
     - ratios 8, 11, 16, 17, 21, 31 at 4.3125 GHz
     - exact
   * - mmd
     - highest input frequency tried that counts 31 and 11
     - 10 GHz
   * - mmd
     - first output edge after reset release at modulus 17, the release 0.4
       periods before a clk rise
     - 17 input cycles, the modulus
   * - pfd
     - up and down width at zero phase error
     - 55.1 and 55.4 ps
   * - cp
     - up and down at code 32, vcp 0.35 V
     - 130.1 and 130.0 uA
   * - cp
     - worst up to down mismatch, code 32, 0.20 to 0.50 V
     - 0.86%
   * - cp
     - worst up to down mismatch, codes 1, 8, 32, 63 and boost, 0.20 to 0.50 V
     - 1.07% (ss 8.7%, ff 0.84%)
   * - cp
     - net charge a cycle at zero phase error, codes 14 and 32
     - +0.001 and -0.23 fC (``circuits/cp/offset.sp``, on the bias block's
       icp_ref)
   * - cp
     - charge a cycle against phase error, -300 to +300 ps, codes 14 and 32
     - 56 and 127 uA, straight (``circuits/cp/offset.sp``)
   * - bias
     - nbias, pbias, icp_ref, idl_ref currents
     - 10.0, 10.5, 4.01, 9.99 uA
   * - bias
     - supply power
     - 0.353 mW
   * - bias
     - low-pass corner of nbias and of idl_ref
     - 3.7 kHz and 99 kHz
   * - bias
     - start-up, supply ramp to nbias within 1%
     - 0.71 us
   * - bias
     - copied current, sigma over 30 seeds: ring base, auxiliary line's
       base, pump at code 14, delay stage, VGA (``circuits/bias/mismatch.sp``)
     - 2.8, 2.7, 11.2, 8.8, 18.8%
   * - hold
     - on-resistance, vcp to vctrl, 0.20 / 0.35 / 0.50 V
     - 43 / 48 / 45 ohm
   * - hold
     - droop of vctrl in 100 us on hold
     - 0.15 mV
   * - hold
     - droop at the leakage crossing with the guard's offset at three
       sigma, 0.20 / 0.35 / 0.45 V (``circuits/hold/mismatch.sp``)
     - 0.79 / 0.36 / 1.93 mV
   * - lpf
     - zero and pole, gear low
     - 1.06 MHz and 22.2 MHz
   * - mixer
     - output slope around a quarter period
     - -0.51 uA/ps
   * - tia
     - transimpedance at 10 MHz, high-pass and low-pass corners
     - 19.6 kohm, 491 kHz, 188 MHz
   * - tia
     - supply power
     - 0.72 mW
   * - vga
     - transconductance at codes 0, 8, 15
     - 0.095, 0.156, 0.239 uA/mV
   * - vcdl
     - delay range at +35% and -35% correction current, worst of 3.6 and
       4.4 GHz (ss -35.5 and +67.4, ff -21.3 and +45.4 ps)
     - -28.0 and +63.0 ps
   * - vcdl
     - output duty cycle at 4.4 GHz, supply power
     - 48.8%, 1.29 mW
   * - outbuf
     - delay, rise and fall into 50 fF at 4.4 GHz
     - 27.4, 9.1, 9.5 ps
   * - outbuf
     - output duty cycle at 4.4 GHz
     - 49.8%

The sum of the block benches' supply powers was about 13.7 mW at typical
(ring 5.1, auxiliary delay 7.2, TIA 0.7, delay stage 0.3, output buffer 0.2,
the rest under 0.2). The specification's power row comes from the loop bench
(section Integer channel).

Ring over corners
-----------------

The ring bench feeds nbias from an ideal 10 uA diode with the 100 mV of
degeneration that the bias block's own diode carries. Each band is given by
its frequency at 0.20 and 0.50 V, and power is taken in band 4 at 0.40 V.
The auxiliary line's bench drives it from a ring on the same diode at the
4.3125 GHz lock point of tt, with its trim at half of vdd.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss
     - ff
   * - band 0
     - 2.905 to 3.401 GHz
     - 3.146 to 3.468 GHz
     - 2.437 to 3.090 GHz
   * - band 1
     - 3.142 to 3.663 GHz
     - 3.342 to 3.667 GHz
     - 2.668 to 3.371 GHz
   * - band 2
     - 3.367 to 3.909 GHz
     - 3.521 to 3.844 GHz
     - 2.894 to 3.640 GHz
   * - band 3
     - 3.580 to 4.139 GHz
     - 3.684 to 4.003 GHz
     - 3.113 to 3.899 GHz
   * - band 4
     - 3.784 to 4.355 GHz
     - 3.833 to 4.145 GHz
     - 3.325 to 4.147 GHz
   * - band 5
     - 3.977 to 4.558 GHz
     - 3.969 to 4.273 GHz
     - 3.532 to 4.386 GHz
   * - band 6
     - 4.160 to 4.747 GHz
     - 4.093 to 4.387 GHz
     - 3.732 to 4.615 GHz
   * - band 7
     - 4.335 to 4.923 GHz
     - 4.206 to 4.490 GHz
     - 3.926 to 4.834 GHz
   * - least overlap of adjacent bands
     - 52.4%
     - 39.2%
     - 64.6%
   * - ring supply power
     - 4.97 mW
     - 4.17 mW
     - 5.87 mW
   * - auxiliary line's delay over a ring stage's
     - 1.751
     - 1.880
     - 1.561
   * - auxiliary line's supply power (limit 8 mW)
     - 6.65 mW
     - 5.88 mW
     - 7.56 mW

These are schematic runs on transistors, recorded in ``runs/blocks-tt/``,
``blocks-ss/`` and ``blocks-ff/`` (``ring.txt``, ``auxdelay.txt``) on the
degenerated nbias copies. With its trim at the top of the servo's swing
(0.9 vdd) the line takes 8.77 mW at ff, above the 8 mW, and 4.18 mW at the
bottom (0.15 vdd); the servo's working point in the model bench lies at 0.283, 0.292 and
0.280 V at tt, ss and ff (0.40, 0.44 and 0.38 of each corner's vdd), between
the two and below half of vdd. On the bias block's own nbias (``circuits/ring/bench_bias.sp``,
``ring_bias.txt``) the bench now holds its operating point at ff as well;
the model bench's table (section Loop figures at each corner) gives the
bands, gains and pump codes on that nbias.

Rows at each corner
-------------------

Every row of the specification that a bench serves is printed by
``signoff run signoff/pll.toml`` at tt, ss and ff, and the README's table of
results gives each row's worst corner with its margin from the last such
run (``runs/signoff-ci.txt``). Rows that miss, and parts not yet built,
stand in ``signoff/pending`` with their figures and attempts.

The sign-off run on 9a680ab ended ``SIGNOFF OPEN`` with 30 of 47 rows and 3
of 4 planted faults passed. The pump fault is caught by ``loop_bandwidth``,
the delay stage's ramp capacitors at a tenth by ``delay_stage_advance`` and
the lock detector that takes a new base every window by
``logic_failures``. The integrator fault cannot count while ``path_gain``
fails without it. The run took 275 CPU-minutes (247 for the rows, 28 for the
faults) and 46 minutes of CI on 8 cores with nothing beside it, against 180
CPU-minutes and 45 minutes. The largest bench was the loop bench at ff with
26.3 CPU-minutes, and the largest fault run the integrator fault's
``path_gain`` run at ff with 6.5.
