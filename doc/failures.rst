Design failures
===============

Each entry is a failure met while building the design, with its cause and the
fix that was made. Open problems that were found but not yet fixed are listed
at the end.

Loop and benches
----------------

Ring off its fit in the integer-channel run (open)
   At the new lock points the loop bench's ring runs 0.026% slow of its fit
   at tt (-0.0047% at ss before), so the locked phase error is 5.5 ps at tt
   and 6.6 ps at ff against 1.4 to 2.4 ps, and the model's step response
   differs by 7.1% at tt and 6.3% at ff against 0.8% and 0.6% (sign-off
   run on 692ce6e, runs/loop-*.txt). The row's limit is 20%. The fit holds
   vctrl with the path's slow nodes at their working point, and the loop run
   moves the integrator and the VGA inputs from there by about 1 mV at tt
   and 28 mV at ff. The cause is not yet isolated.

Loop operating point
   The closed loop's operating point failed with NaN on every node, although
   each block's own operating point converged. The cause is the PFD's and the
   divider's dynamic latches, which have no unique DC solution once the loop
   is closed. The loop now starts from power-up (``uic``) with the filter
   charge and the PFD's cleared state given as initial conditions.

False divider edge at power-up
   Starting from zero, the divider's output buffer rose within 15 ps, which the
   PFD could take for a divider edge and so start one cycle out of step. The
   divider output now starts high, and the reference is aligned to the first
   divider edge after 0.5 ns.

Kit cells from the extracted view
   The bridge buffers taken from the kit's extracted SPICE view slowed the
   whole loop by more than ten times (a 1 ns run did not finish in ten
   minutes), because each cell carries dozens of femto-farad fragments. The
   buffers now come from the kit's CDL schematics with the project's own wire
   estimate, as every other block does.

Loop run time
   The whole transistor loop runs at about 10 s of CPU for each nanosecond
   (786 devices, about 550 time points a nanosecond at a 2 ps step). A 4 ps
   step stopped with "timestep too small" at the bias block's enable inverter
   within 5 ns, so the step stays at 2 ps, and only the three vectors that the
   lock measurement reads are kept. A run without the cancellation path would
   be a fifth faster, but the ring then ran 17% fast (5.05 GHz at the
   preset), because the auxiliary delay, the mixer and the delay stage load
   its taps. The loop deck therefore keeps the whole synthesiser. At this rate
   the 462 ns fractional run needs about 145 minutes, more than CI's two
   hours allow beside the build, and two attempts were stopped unfinished
   after 56 and 44 minutes of CPU. ``loop_frac`` now takes the two-run form
   (about 34 CPU-minutes at tt).

Preset control voltage
   At the ring bench's lock point (0.355 V) the ring in the loop ran 1.8%
   slow, because the bench feeds nbias from an ideal 10 uA source and the loop
   from the bias block. The preset was raised to 0.370 V, where the loop's
   power-up run measured 4.296 GHz.

Steep edges into kit cells
   The settling run stopped with "timestep too small" within the first few
   nanoseconds whenever a kit buffer was driven by a near-ideal edge: the
   reference through 50 ohm into the bare buffer gate, or the behavioural
   divider's edge straight from its source. At that point even a 1e-23 s step
   failed and ngspice reported a singular matrix at the buffer's inner node,
   whatever the tolerances, gmin, solver or integration method. The reference
   pad now carries 20 fF, the behavioural divider edge passes 1 kohm and
   5 fF before its buffer, and the settling run keeps a 3 ps maximum step. At
   4 and 5 ps it still failed after 73 and 5 ns, and forcing small steps only
   around each reference edge with a dense breakpoint source was slower and
   failed between the windows.

Ring start-up in the fit run
   The ring's first periods after ``ring_en`` rises are 206, 219, 225 and
   228 ps before they settle at 230 ps. The fit run therefore measures the
   frequency from 1.6 ns after the release, and the divider's first edge,
   which the step run needs, is measured from the release itself.

Wrong subcircuit node names
   A port of ``pll_core`` is a node of ``pll_top`` (``xdut.p0``), not of the
   core instance (``xdut.xcore.p0``). The first fit run saved nothing under the
   wrong name and cost two and a half minutes.

Bench scripting slips
   Three slips in the new benches cost runs. In an ngspice ``.control`` loop,
   ``destroy all`` removed the loop counter that had moved into the transient
   plot, so the first pump offset bench never ended; it now returns to the
   ``const`` plot first, as the ring bench does. ``compose ... values`` read
   ``-300e-12 -200e-12`` as one subtraction, so the error list is built with
   ``vector()``. A relative ``--out`` folder sent ngspice looking for the deck
   from inside that folder, so the loop bench and the run tool
   ``tools/spice.py`` now resolve it.

Noise bench scripting slips
   The first source run of the ring's noise bench put the ring at -51 dBc/Hz
   at 1 MHz, some 30 dB too high, from two slips in its ``.control`` loop. In
   ``alter vhold_$name dc = hold_$name[point]`` ngspice took ``$name[...]`` as
   an index into the variable's word list, so ``alter`` got the whole vector,
   and ``compose ... values`` again read a list with negative entries as
   subtractions (see Bench scripting slips). Each vector is now copied to a
   plain name before it is indexed, and every value is bracketed. ``.noise``
   also keeps each device's contribution only when it is given a count of
   points per summary, and without one the plot held the total alone.

Kick tails in the impulse sensitivity
   A charge kick on a tap or a rail reaches the mirror gates and leaves a tail
   of some five cycles, about 35% of the step at ff. With kicks one and two
   cycles apart in turn, the tails were shared unevenly and the sensitivity
   alternated by about 10% of its peak from one kick to the next. The kicks
   were also placed on the unkicked run's edges, and by the last group at ff
   the kicked ring had drifted 5% of a cycle from them, so the doubled kick
   read 0.5 to 0.7 of twice the single one. Kicks now come evenly, one cycle
   and 1/32 apart after four lead-in kicks. Each is measured one cycle on, so
   it takes its predecessors' tails in place of its own, and its phase is read
   on the kicked run's own edges. Per unit charge the doubled kick now reads
   0.90, 0.97 and 0.91 of the single one (tt, ss, ff), while two kicks eight
   cycles apart at ff, run outside the bench, read 1.09. A tap's sensitivity
   is therefore known to about 10%.

TIA bench's upper corner
   The TIA bench measured an upper -3 dB corner of the integrator's transfer
   against the ideal one, but above 100 MHz that ratio settles near 0.55 out
   to 50 GHz and never falls by 3 dB, so the measure failed and voided the
   run at every corner. The bench now prints the ratio at 200 MHz, the top
   of the cancellation band, in its place.

Loop run at ff voided by its own retry
   At ff the loop bench's fit and loop runs stopped at a 2 ps step and were
   run again at 1 ps, and the bench quoted ngspice's "timestep too small"
   message in its note of the retry. The sign-off treats any ngspice error in
   a run's output as voiding it, so the rows of the integer channel had no
   figure at ff although the rerun had locked. The ring decks of the loop
   and path runs now start at 1 ps at ff, where no retry is needed, which
   also takes the bench from 50.4 to 34.4 CPU-minutes.

Auxiliary line's sensitivity on unequal time grids
   The line's quiet run had no kick sources, so it stepped through other
   breakpoints than the kicked run, and the edge differences held time-step
   noise as well as the kicks. With doubled wire loads at ff the line read
   139 s/C against 43 s/C without them, and the estimate's jitter rose to
   5.62 ps. Each kick's sum also held what earlier kicks had left on the
   ring that drives the line. The quiet run now carries the kick sources at
   zero, and each kick is measured against the period before it. Rerun on
   the sign-off run's own decks, the line reads 31.4 s/C at ff and 32.6 s/C
   with doubled wire loads.

Lane edges paired across the window's edge
   The path run pairs each lane edge with the last P0 edge at least 0.3 ns
   before it, a window one ring period wide. On the degenerated nbias copies
   with doubled wire loads at tt the lane followed P0 by 509 to 532 ps, across
   the window's end at 532 ps, so the pairing jumped between two source edges
   and the run stopped. The window is now centred on the run's own mean lag.

Step run without its reference delay
   At ss the step run's mean error came out at -3.9 ps, too small to show the
   correction's sign, although the first eight errors were placed to average
   50 ps. The first reference edge was placed at the source, and the pad and
   receiver buffer put the reference pin 21.6 ps (tt) and 23.7 ps (ss) later.
   The fit run now ends with one reference edge, the bench measures that
   delay, and the step run places its source that much earlier. The first
   error now lands within 9 ps of the planned 166 ps, and the mean errors are
   +32.6 ps at tt and +15.6 ps at ss, the rest being the loop's own
   correction during the ten cycles.

Operating point at ff
   The fit and step decks start from an operating point with the ring stopped
   and the divider in reset. At ff (-40 C, 0.735 V) that operating point gave
   NaN on every node. Decks that ran ``op`` seemed to fail at 0 and -20 C too,
   but ``op`` source stepping leaves a PWL source at its value while vdd
   ramps, so those runs were no evidence; run as the bench runs them, with
   ``tran``, the whole deck converges at 0 and -20 C. At -40 C the point
   exists and appears unique: a nodeset of every node from a solve with a
   1 Gohm shunt on every node converges at once, to within 0.33 mV of the
   shunted point. Gmin stepping, source stepping and the transient fallback
   lose the nodes that only leakage holds at -40 C (pump and divider stacks,
   the stopped ring's rails), and nodesets on part of the deck do not help.
   Each whole-deck run is now solved first with the shunt and a 2 ps stop,
   and the run proper, without the shunt, starts from that solution as a
   nodeset on every node except the four filter nodes that the step run sets
   by ``.ic``. With KLU the step deck's seeded point failed at ff again,
   while the default solver converges from it in 4 s, so that deck keeps the
   default solver. A first seeded fit at ff gave 7.38 GHz/V, but that netlist
   predates the degenerated ring's tuning; on the present ring the fit run
   gives 3.22 GHz/V at 0.333 V and pump code 18 (``loop_frac-ff.txt``).

Settling run at ff
   With the seeded start, the settling run at ff stopped at 1.218 ns, on the
   first divider edge, with "timestep too small" and no node named. The kit
   buffer behind the behavioural divider switches in about 3 ps at ff, inside
   one 3 ps step, and Newton failed on that step. ngspice then retried at ever
   smaller steps down to 4e-24 s and each retry failed as well, because the
   BSIM-CMG devices, loaded through OSDI, start a retried step from the failed
   step's last iterate and not from a prediction off the accepted points. A
   deck holding only a sine source, the 1 kohm and 5 fF edge and the buffer
   fails the same way at ff with a 20 ps step. Taking out the XSPICE bridges,
   changing their thresholds or delays, or changing the integration method
   only moved the failure. The step control never saw the edge coming: with
   the default charge tolerance (1e-14 C) a femtofarad node never limits the
   step, and every step of the run was at the maximum. The settling deck now
   sets ``chgtol=1e-16``, which cuts the step at every edge, and a 10 ps
   maximum step, well inside the behavioural divider's edge of about 70 ps,
   so the step has shrunk before the buffer switches. Against the 3 ps runs
   each divider edge moves by at most 1.0 ps at tt and 0.8 ps at ss, and each
   16-cycle mean by less than 0.3 ps. With 64 cycles in place of 100 the
   settling run now takes 8.5 to 10.5 CPU-minutes against 22 to 23.5, and
   the loop locks at ff (``loop_frac-ff.txt``).

Mismatch seed without an operating point
   One seed of the duty bench lost its operating point (source stepping
   failed at the bias block) with the KLU solver. The same seed converges
   with ngspice's default sparse solver at the same speed, so the duty deck
   uses that one. A device at the top level of a deck is named without the
   ``n.`` prefix of a subcircuit device, and the first duty run's ``alter``
   lines for the divider's input buffer failed; the run tool stopped on the
   error line.

Duty bench under signoff
   The duty bench read the file that signoff names in ``SIGNOFF_NETLIST`` as
   if it held the subcircuits, but it holds only ``.include`` lines, so in
   the first CI run every corner stopped with "no subcircuit bias for xbias"
   before any simulation. The bench now follows the include lines, and a
   test hands it such a file.

Relock shifted by one modulus
   The first relock count took the modulator for the wake from a newly built
   loop, whose constructor had already clocked it once, so the woken divider
   ran one modulus ahead of the loop it was compared with and the fractional
   channels never relocked in 400 cycles. The wake now restarts a fresh
   modulator, and the comparison is the same standby and wake without
   leakage.

Missing end-of-run line
   ngspice prints its ``Total analysis time`` line from a ``.control`` section
   only on ``rusage time``, so the run tool took finished runs for aborted
   ones. Every deck ends with ``rusage time``.

Ring drift in the integer-channel loop run
   The loop bench's run on N = 16 started within 1 ps of lock at tt, but the
   error grew by 1 to 4 ps a cycle before the phase step, and after it the
   loop pulled the step back at about half the model's rate (79 ps of 100
   left after twelve cycles against the model's 35, ``model_error_pct``
   44.5). Averaged over each divider period, the ring ran 0.18% below the fit
   run's line at the same vctrl in the first cycle and 0.29% below it after
   20 ns, while the model bench's tuning table, taken from each point's own
   operating point, matched the settled ring within 0.01%. The fit run
   measures the ring 2 to 7 ns after release. A run of the whole deck with
   the mixer's and integrator's nodes saved shows why: the first-cut
   integrator sits saturated (outputs at 35 and 701 mV), and the mixer's
   output nodes settle over about 20 ns after the ring starts (from 324 and
   365 mV toward 337 and 352 mV), so the mixer's switches on taps N3 and P3
   load the ring differently as they go. A 1 Mohm, 44 pF nbias low-pass in
   place of 200 kohm and 8 pF made it worse (100 ps left after twelve
   cycles), and so did the design's own quiet low-pass of 500 kohm and 85 pF
   (98.6 ps left): with it the ring keeps slowing through the whole run
   instead of settling after 20 ns, so the larger low-pass adds a slower
   part to the same drift. On the rebuilt path, whose mixer sees the taps
   through inverter pairs, the drift is gone: with the path's slow nodes at
   their working point the ring stays within 0.002% of the fit run's line in
   the first, the locked and the last divider periods at tt, nbias does not
   move, and 32.9 ps of the step is left after twelve cycles against the
   model's 33.1 (``runs/loop-tt.txt``).

Whole-deck operating point on the rebuilt path
   As merged with the rebuilt path, the loop bench's fit run at tt lost its
   operating point with vctrl held at 0.34 V: with the 1 Gohm shunt, gmin
   stepping, true gmin stepping and source stepping all failed and every
   node came out NaN, trouble named at the bias block's core
   (``runs/loop-tt-as-merged.txt``). The same deck converged by source
   stepping at 0.295 V, in band 5 at 0.34 V and with a 100 Mohm shunt, but
   not with 10 Mohm, so the Newton path is fragile rather than the point
   missing. Without KLU the shunted solve converges at 0.34 and 0.376 V.
   The loop bench now has a fit deck of its own without KLU, and a seeded
   run that loses its point, in the seed or in the run proper from it, is
   seeded again at 100 Mohm and then at 10 Gohm.

Integer-channel fit at ff
   In the sign-off run on the quiet nbias, the pump's larger replica and the
   six-cell delay stage, the loop bench's fit run at ff lost its operating
   point with vctrl held at 0.376 V: gmin stepping, true gmin stepping and
   source stepping all failed even with the 1 Gohm shunt, and every node came
   out NaN. On the rebuilt path the shunted solve converges there, with and
   without KLU, but the fit's transient then stops within 1.3 ns of release
   at the 2 ps step, with "timestep too small" named at the reference pad,
   as the settling run did at ff. A charge tolerance of
   1e-16 C only moved the stop to 3.97 ns. At 1 ps the fit runs through, so
   a seeded run whose transient stops after its operating point is now run
   once more at 1 ps from the same seed. The loop run at ff stops the same
   way at 3.9 ns and is rerun at 1 ps too, so the bench takes 41.8
   CPU-minutes there against 25.8 at tt, and it locks (``runs/loop-ff.txt``).

Servo out of reach in the loop bench
   The loop bench holds the path's slow nodes at the working point that the
   model bench's path deck finds with the ring running: the servo voltage at
   which the integrator holds still, the integrator's common modes, and the
   vga's coupled inputs preset against the integrator's start-up step. The
   whole deck's start-up step differs from the path deck's (the vga inputs
   ended 17.5 and -16.6 mV from their reference at tt, about 34 mV apart),
   so the fit run, which releases the ring the same way, now measures it and
   the loop run's preset takes it out (1.8 mV apart over the locked cycles).
   At ff the servo's working point lies beyond the top of its swing (2.2
   mV/ns left at 0.66 V, 0.9 vdd), as in the path's own run (Servo out of
   reach at ss). The bench then holds the servo at the end of its swing,
   prints ``path_working_point = 0`` and goes on, because the ring's taps see
   the path through inverters only and the loop's figures do not depend on
   the integrator's level. In the loop run at ff the integrator then drifts
   by 2.4 mV/ns (98 mV over the run) and the correction node by 171 mV,
   while the ring stays within 0.007% of the fit run's line. At ss the
   servo reaches its working point at 0.271 V on this channel.

Model comparison from the run's own start
   The model's step response was the difference of a stepped and an
   unstepped model loop, both from lock, while the transistor run's was its
   errors less the mean of its four locked cycles. A run that starts a few
   picoseconds off lock settles during the step, which the transistor
   response carries and the model's did not (8 ps at the start moves the
   model's response by up to 5 ps). The model now starts from the run's own
   first phase error at the lock voltage, runs the same four cycles, takes
   the step on the same edge and is read the same way.

Duty seed out of reach at tt
   In the same sign-off run the duty bench stopped at tt on seed 4, whose ring
   did not reach 4.4 GHz in band 7 with vctrl at the bench's limit of
   0.85 vdd. The quiet nbias added devices to the bias block, which moved the
   seeds' draws, and seed 4 now carries a ring current low enough that band 7
   cannot make up for it. The cause is the bias block's copy mismatch (8.8%
   sigma on the ring's base current), which the calibration's bands must
   also cover on a real part. With the degenerated nbias copies (see
   Degenerated nbias copies) every seed retunes at tt, ss and ff, seed 4 at
   ff in band 7 at 0.614 V against the limit of 0.625 V.

Ring tuning stepped in one transient
   Stepping the control voltage and the band code within one transient, to
   save an operating point for each point, left each frequency still rising
   by 0.1 to 0.3% after 1 ns. The tuning current reaches the stages through
   the mirror node that drives four 1830-fin sources, a pole of some 0.3 ns
   that a 10 ohm source in place of 1 kohm does not move. The model bench
   starts every point from its own operating point, skips the first six
   rising edges and fits the frequency over the next four periods, which lie
   within 0.02% of the settled frequency at tt and within 0.08% at ff.

Duty bench retuning each seed
   The duty bench retuned the ring once, on the nominal deck, so its seeds
   ran at 3.8 to 4.9 GHz at tt. Stepping the control voltage of each seed in
   a paused transient did not settle (see Ring tuning stepped in one
   transient), so each step is a run of its own whose operating point solves
   the bias nodes at the new voltage, with only the nodes that swing by half
   the supply taken from the nominal running state. The ring still settles
   from that state by about 0.45 of its frequency error a cycle (a seed at tt
   read 4.4420 GHz after 0.18 ns and ran at 4.3941 GHz after 1.5 ns), so the
   window opens 0.7 ns into each run, and the cycles measured after it are
   checked against 0.1%. Near the bottom of the control window that check
   still missed by 0.13%, so its difference from the window's reading now
   corrects the readings that follow. At ff the ring of seed 4 ran at
   3.55 GHz at the nominal point and reached only 4.15 GHz at the top of the
   control window in the top band, and the secant then divided by a step of
   zero. Past the top or bottom band the retuning may now leave the pump's
   window, within 0.15 to 0.85 of the supply, the bench prints how many
   seeds did, and a seed held at a limit ends its retuning and fails the
   bench. A vector of the bench's control script named ``start`` first read
   the deck's node of that name, the ring's enable source.

Ring tuning at ff
   At ff (-40 C) the tuning deck's transient stopped with "timestep too
   small" at the bias block's enable inverter (``xbias.enb``) on 5 of the 10
   points of bands 4 and 5 at a 4 ps maximum step. With ``rshunt``, Gear
   integration, ``itl4=100`` or a looser ``vntol`` it still stopped on 4 or 5
   of them, and ``trtol=1`` passed at twice the CPU. A 3 ps step passed all 40
   points at ff once, but then stopped on one point at ff with doubled wire
   loads, and 4 ps stopped on one point at tt with doubled wire loads. The
   same points stop again at the same step, and pass at a finer one. The
   bench runs at 4 ps, or 3 ps below 0 C, reruns a point that stops at 2 ps
   and goes on from there at its own step.

Pump operating point at ff
   Three pump pairs on the bias block's ``icp_ref`` took 30 s of gmin
   stepping at tt, and at ff source stepping failed and the transient
   fallback ran for over ten minutes. The pump deck is now seeded as the
   tuning deck is: source stepping with a 1 Gohm shunt converges in 15 s, and
   from its nodeset the run without the shunt converges by gmin stepping.
   With the pump's arrays at twice their unit (the planted fault), the run
   from the nodeset lost its point at ff again: gmin, true gmin and source
   stepping failed with trouble at the bias block's enable inverter, and
   every node came out NaN. The run proper now keeps a 1 Tohm shunt on every
   node, which moves the currents by under 1 nA in 100 uA and lets gmin
   stepping finish on the design and on the faulted copy at every corner
   (``runs/pump-fault-ff.txt``). The model bench on the faulted copy at ff
   then gives a bandwidth of 11.35 MHz (``runs/model-fault-pump-ff.txt``).

Skew deck stopped at tt
   Once the bias block had its quiet nbias, the mismatch bench's skew deck
   stopped with "timestep too small" in its start-up run at tt, with the
   bias block's enable inverter (``xbias.enb``) named, so the bench gave no
   figures there. On the present netlists it stops at 0.356 ns. The bias
   block is not the cause. Its nodes moved by under 60 uV up to the failure
   and ``enb`` by 0.1 uV, and ``enb`` is only the first node after the
   supplies whose voltage the devices set, so ngspice names it whenever
   Newton fails anywhere in the circuit. Every step of the run sat at the
   4 ps maximum, as in Settling run at ff, and the step that failed held a
   ring and mixer edge (the mixer's output moved by 0.46 V in that step).
   The retries then failed down to 5e-24 s. Without the auxiliary stage and
   the mixer the run stopped at 0.373 ns, and with Gear integration at
   0.81 ns, so the place follows where the edges fall on the 4 ps grid,
   which the quiet nbias had moved. A 2 ps step, or ``chgtol=1e-16`` at
   4 ps, runs at the same cost (5 s for the 1.6 ns start-up), and the deck
   now runs at 2 ps at every corner, as the path's own deck does.

Resistor values in schematics
   xschem dropped the closing brace of ``value={750*res_scale}``. The braces
   in resistor and capacitor values are escaped as ``\{...\}``.

KLU and the loop run's nodeset
   With KLU the loop deck's run proper stopped before its first time point
   with "KLU mode cannot create a new element" and "out of memory". The seed's
   nodeset named the start-up burst's source nodes, which only a voltage
   source and a bridge input touch, so the matrix has no diagonal element
   there. The bench leaves them out of the nodeset. KLU saves only about a
   tenth of the loop run (20.5 against 23.1 CPU-minutes at ff), because the
   devices' evaluation takes about 91% of it.

Loop run at the logic's truncation tolerance
   ngspice sets ``trtol`` to 1 in a deck that holds XSPICE ``A`` devices and
   overrides an ``.option trtol``. The loop deck holds the control logic and
   its bridges, so at tt its run took 627 time points a nanosecond at the
   2 ps step, and 18% of the points of an 8 ns run were rejected. The fit
   deck has no ``A`` devices and runs at the default of 7, and the ring in the
   loop run sat -0.026% off the fit's line against -0.022% at 7. The loop
   deck now sets ``xtrtol=7`` before its run (513 points a nanosecond, none
   rejected). With KLU the bench takes 14.2, 13.1 and 25.2 CPU-minutes at tt,
   ss and ff against 20.8, 15.7 and 28.1 (``runs/loop-cut2-*.txt``). Power
   holds within 0.012 mW. The model error moved from 7.08 to 5.78% at tt,
   from 1.96 to 1.60% at ss and from 6.33 to 6.37% at ff. The spur moved from
   -96.8 to -89.8 dBc at ss (a ripple of 2.6 fs against 1.2 fs) and from
   -71.5 to -70.7 dBc at ff, while tt holds at -77.8 dBc. With ``xtrtol=3``
   the figures at ss are those at 7, tt reads -77.20 dBc and 6.30% at 13.85
   CPU-minutes, and ff -71.27 dBc and 6.08% at 25.25, on a lighter-loaded
   machine. At ff the 1 ps step sets the time points whatever the tolerance.

Loop bench over its CPU limit (open)
   The loop bench stays over its 12 CPU-minutes at every corner. At ff the
   loop run keeps its 1 ps step: with KLU and ``xtrtol=7`` it stopped with
   "timestep too small" at 1.9 ns at a 2 ps step, at 6.9 ns with a 10 Gohm
   shunt on every node, at 2.9 ns with Gear integration, at 1.6 ns with
   ``xmu=0.4`` and at 3.6 ns at a 1.5 ps step. In the first of these the
   delay stage's ramp and degeneration nodes swung by about 0.2 V a step just
   before the stop, and most of the other stops named delay stage nodes. At
   ``trtol=1`` and 2 ps the run reached 26.5 ns, at more CPU a nanosecond than
   at 1 ps. Every time point takes 3.3 to 3.5 Newton iterations whatever
   ``abstol``, ``vntol`` or ``reltol=2e-3``. A 2.5 ps step for the fit and
   loop runs at tt brought the bench to 12.45 CPU-minutes but moved the spur
   from -77.8 to -73.5 dBc. The time grid restarts at every reference edge,
   so the interpolation error of the ring's edges can repeat at the reference
   rate. Counting the spur over two or three locked cycles instead of four
   moves it by 2 to 12 dB.

Two-run decks at the fit's truncation tolerance
   loop_frac's settling and step decks hold the control logic too, so they
   run at ``trtol`` 1 like the loop deck did. With ``xtrtol=7`` (and with 3)
   the settling run stopped with "timestep too small" at 1.2 ns at tt and ff,
   the first phase comparison, and with ``xtrtol=7`` in the step deck alone
   the step run at tt stopped at 21.6 ns on the trim source's branch. Both
   decks keep the tolerance that the logic sets. A 20 ps step in the settling
   run (against 10) stopped likewise, at once at ff and part way at tt.

Ring
----

Low swing
   One shared, decoupled current-fed rail swung only 0.36 to 0.49 V. Each
   stage now has its own starved rails with no decoupling, so the taps swing
   rail to rail.

Compressed top bands
   A fixed tuning current added to linear band currents left the top bands
   only 4 to 5% wide. Each band cell now carries its own tuning pair.

Static latch-up
   A latch of a quarter of the inverter size let the ring settle in a static
   latched state in band 7. The latch is now half the inverter size.

Tap spacing
   Stage 1 ran fast (9.5 degrees of tap error) because tap dummies on their
   own stage's rails were partly cancelled by rail bounce. The dummies moved to
   the next stage's rails and the error fell to 2.3 degrees.

Overlap at the slow corner
   With 37.5 uA band cells the tuning share was too small at ss and adjacent
   bands overlapped by 2%. Cells of 27.5 uA give 27%.

Gain spread over corners
   The tuning pairs were bare stacked transistors driven by vctrl near their
   threshold, so the gain at the 4.3125 GHz lock point was 1.48 GHz/V at ss,
   4.10 at tt and about 7.2 at ff, and the trimmed pump code fell to about 8
   at ff. Each tuning device now has a resistor in its source, which sets its
   transconductance close to 1/R, and the band cells set most of the current.
   The gain at the lock points of N = 14.4 to 17.6 is now 1.02 to 1.17 GHz/V
   at ss, 1.87 to 2.13 at tt and 2.89 to 3.25 at ff, for pump codes of 17 to
   58.

Ring slope at the slow corner
   The same 1/R in every band would still have missed. Sweeps of the ring
   against its diode current gave a slope of about 20 MHz/uA at 3.6 GHz at
   ff but only about 9 MHz/uA at 4.4 GHz at ss, where the stage current is
   limited by the inverters rather than the starving sources. With the
   resistor spread on top, the gain at these two lock points would differ by
   about 3.5 times, against the 4.1 that codes 16 to 63 allow. The tuning
   pair is therefore split with the band cells, one fin and 135 kohm for each
   12.5 uA cell, so the tuning current is a fixed fraction of the band
   current and the upper bands, where ss locks, tune harder. The ratio fell
   to 2.8.

PMOS pin order in xschem
   The first drawing of the new tuning pairs had each PMOS drain and source
   exchanged. In the ``pfet.sym`` symbol the source is the upper pin, the
   reverse of ``nfet.sym``. The netlist was checked before the first run.

Mirror noise (open)
   The replica mirror that sets every stage's rail currents (the diode, the
   nbias copy and the band cells on ``x``, the NMOS mirror on ``ng``) makes
   93% of the ring's white frequency noise at tt. A charge on ``x`` moves the
   phase by about 0.10 rad/fC against 0.002 rad/fC rms on a tap,
   because the mirror copies it some 80 times into the four stages' rails and
   holds it for about 0.4 ns. The mirror moves every stage alike, as vctrl
   does, so the path sees it and can cancel it as it cancels the pump's noise,
   whereas the jitter budget's ring term is the noise that each stage makes on
   its own. The ring's L(f) at 1 MHz is -80.6 dBc/Hz in all and -92.4 dBc/Hz
   for the stages alone at tt, -84.5 and -93.3 at ss, and -78.6 and -88.2 at
   ff (noise runs). Counted as not cancelled, the whole ring gives 3.9, 2.5
   and 4.9 ps rms from 1 to 100 MHz (tt, ss, ff) through the model's budget
   on a typical loop (128 uA, 1.7 GHz/V, N = 17.25 and the filter block's
   values), and the stages alone 1.0, 0.9 and 1.6 ps against the budget's
   1.8 ps.

Divider
-------

Wrong ratio at 6 GHz
   The clock PMOS of the first TSPC stage sat at the supply end of the stack,
   so charge sharing onto the floating node gave ratio 9 for 11. The clock
   device moved next to that node and each inter-cell clock is buffered.

Extension cell re-entry
   Clearing the bypassed extension cell to zero gave a wrong first period on a
   change from the 8 to 15 range to the 24 to 31 range. The cell is now held in
   its end-of-cycle state.

Modulus register after start-up
   The register captured only on the rising edge of ``rst``, so it was
   undefined after power-up. Both latches are now open during reset.

First period after reset
   Reset pulled every cell's mod node low, a state that no divider edge
   leaves, so the first period after a release swallowed nothing: 16 ring
   cycles for moduli 16 to 31 and 8 for 8 to 15. The stopped ring holds P0
   high, so the release also gave the input gate an edge of its own. Every
   wake's first edge came 1 to 7 ring cycles early (up to 2133 ps on the
   divider deck) and relock at ss took 141 to 171 cycles from 3.6 to
   3.95 GHz. The model's divider counted the modulus from release, and the
   transistor loop benches place the reference on the divider's measured
   first edge, so neither saw it. Reset now holds out low and mod high in
   every cell, the state at a divider edge, and the input gate is armed only
   while the tap is low. The first edge lies within 0.05 ps of one modulus
   at tt, ss and ff; relock is 62, 17 and 67 cycles.

Parameter file call left behind
   The parameter file took the divider's first periods as a new argument,
   and only the loop part's call passed them, so every run of the whole
   model bench in the clean-clone CI on 864f3a3 stopped at its last line,
   after printing its figures. pytest had passed, since no test runs the
   whole bench. Both calls now pass them.

Divider decks at -40 C
   With the arm gate the divider deck's operating point failed at -40 C with
   all three models (the earlier divider failed with the ss models there
   too), and at ff its runs at 2 ps stopped with "timestep too small" at the
   tap's kit inverter. Both divider decks take 10 Gohm on every node, and the
   divider deck 1 ps steps.

PFD and pump
------------

Pump mismatch at the slow corner
   The replica amplifier's input pair entered triode at vcp = 0.2 V, and the
   off PMOS units' leakage at 125 C was not copied by the replica. One-fin
   input devices and 28-fin off devices on the replica legs brought the
   mismatch from 3.3% to 1.4%.

Up current at the slow corner near 0.5 V (open)
   The steering switches dropped too much voltage at large currents. Switches
   of 96 fins in place of 64 reduced the code-63 shortfall from 7% to 4.1% and
   the boost shortfall from 22% to 13.5%. The boost sources' own switch pair
   (see Pump static offset) brought boost to 4.7% short; with 64 fins
   switching at code 32 and 88 at code 63 in place of 96, code 63 is 5.0%
   short and code 32 2.1% at 0.5 V, and code 1 differs by 8.7% at 125 C against 31.5% before
   (cp bench at ss). The rest is still open.

Pump static offset
   At tt the settling run of the two-run form ended with a 16-cycle mean error
   of -41.6 ps after 100 cycles, against 20 ps. The PFD and pump delivered
   +0.64 fC each cycle at zero phase error, and near zero error their gain
   was only about 25 uA of the nominal 58 uA. Two causes, found on the
   waveforms of the charge bench (``circuits/cp/offset.sp``). While only one of
   up and dn was on, the dump node lost the whole pump current and its
   follower, a few microamps, let it fall by up to 0.2 V; the source or sink
   node then came to vcp at the dump's voltage and gave back a charge that
   grew with the phase error, which halved the gain. With the dump held, the
   charge at zero error rose to +1.26 fC, about the same at code 32 as at
   code 14, and it shrank with the steering switches: 1.26, 0.84, 0.33 and
   0.13 fC for switches of 96, 48, 24 and 16 fins. A longer PFD reset,
   half-size dummy switches, stronger PFD drivers and more capacitance on the
   reference mirror did not remove it. Fix: 5 pF on the dump node, so the
   follower only tracks vcp; the steering switches split by current, 16 fins
   always switching for bits 0 to 3, 24 fins for bit 4 and 48 fins for bit 5,
   each pair gated by its code bit so an unused pair adds no switching
   charge; the boost sources on their own 128-fin pair, gated by ``boost``.
   The charge at zero error is now -0.005 fC at code 14 and -0.23 fC at
   code 32 at tt, the gain 58 and 131 uA, straight from -300 to +300 ps
   (with the resized bias block +0.001 and -0.23 fC, 56 and 127 uA;
   ``runs/cp-offset-tt.txt``).

Pump copies under mismatch (open)
   The replica loop that sets every source unit's gate copied ``icp_ref``
   through a replica pair of one unit, a 4-fin sink and a 4-fin source of
   12.5 mV sigma each at about 20 per volt of gm/I. Over 30 seeds the up
   current at code 32 spread 36.5% one sigma at tt, 22.8% at ss and 57.5% at
   ff, against 10.1, 6.6 and 15.4% for the down current, which the sink units
   copy directly. With the bias block's offsets held at zero the pump's own
   share at tt was 33.3% up and 5.1% down. Fix: the replica pair is now 32
   units like bit 5, 128 fins a side at 128 uA, with its switches at 96 fins
   and its off devices at 896 fins, so its leakage keeps the ratio of the
   unused units at code 32. The pump's own share is 6.5% up and 5.1% down
   (``runs/mismatch-pump-share-tt.txt``), and with the bias block seeded too
   the up current spreads 11.6, 7.6 and 17.8% (tt, ss, ff), the down current
   10.1, 6.6 and 15.4%, and up against down 6.8, 5.6 and 8.0%
   (``runs/mismatch-*.txt``). The nominal currents and the pump bench's
   up/down error (1.07, 8.74 and 0.84%) are unchanged, and the replica draws
   124 uA more from the supply. Its seeding run at ff then failed source
   stepping with the 10 Gohm node shunt of the pump deck, and passes with
   1 Gohm.

   Two further sizes were run at tt and not kept. A replica of 64 units
   brought the up share to 5.2% for twice the replica current and 3584 fins
   of off devices, and source units at 84 nm length gave 5.8% but moved the
   nominal up/down error from 1.07 to -1.15% and take headroom at 0.5 V,
   where ss is already short. The down share is the code-32 sink unit
   itself, 128 fins against ``icp_ref`` at 1 uA a fin, and a copy at that
   density needs about 1000 fins for 2%. The 2% target needs source
   degeneration of the bias block's port device and of the pump's sink units
   and replica sink together (see Mirror mismatch).

Bias
----

Bias leakage when disabled
   The output pull-up drove current backwards through the V/R amplifiers'
   input pairs. An NMOS foot switch on each mirror brought the disabled current
   down to the ladder's own.

Reference noise at the ring and the delay stage
   ``nbias`` and ``idl_ref`` went from their diode and their V/R amplifier
   straight to every copy, so the relative noise of both currents reached the
   ring's frequency and the delay stage's delay unattenuated. Each port now
   passes a 200 kohm, 8 pF low-pass (both scaled) placed outside the V/R loop,
   so the loop's stability is unchanged. The corner is 99 kHz at tt, 69 kHz at
   ss and 155 kHz at ff, and start-up from the supply ramp to within 1% of the
   settled copies takes 10 us at tt, 14 us at ss and 7 us at ff.

Noise of the nbias low-pass
   The 200 kohm of the nbias low-pass makes 57 nV/rtHz, which its own 8 pF
   divides to 5.8 nV/rtHz at 1 MHz, and the ring moves by about 48 GHz/V of
   nbias at its lock point, because its copies run near 17 per volt of gm/I.
   This gave -74.5, -82.6 and -67.9 dBc/Hz at 1 MHz (tt, ss, ff), falling 40
   dB a decade, and 3.3, 1.4 and 6.2 ps rms in the model bench's jitter
   estimate against 0.5 ps for both bias references. The resistor made 96% of
   it. Well above the corner its noise power falls as 1/(R C squared), so the
   product must rise about 150 times. A first cut of 1 Mohm with 60 pF (280
   times) passed the gate leakage of the ring and the auxiliary delay, with
   the ring testbench's 10 Gohm shunts about 0.1 nA, at a drop of 0.11 mV,
   which slowed the ring on the block's own nbias by 0.11% at tt. The low-pass
   is now 500 kohm with 85 pF, the same product at half the drop (3.7 kHz at
   tt). Through the resistor the 85 pF would take some 300 us to settle, so a
   switch across each port's resistor closes while the block starts. A
   sixteenth of the core current, from a copy with the core mirror's 150 mV of
   degeneration, charges 3 pF and opens the switches once it passes half the
   supply, about 1.6 us after the core conducts. The bias term is now 0.19,
   0.09 and 0.37 ps (tt, ss, ff). The idl_ref low-pass adds 0.012 ps or less
   through the delay stage, so it keeps its 200 kohm and 8 pF.

Mirror mismatch
   Each reference was copied by 4-fin mirrors near 20 per volt of gm/I. Over
   30 seeds at tt the first cut's own share of the copied currents was 43%
   sigma for nbias, 54% for icp_ref and 19% for idl_ref. The constant-gm unit is now 64 and
   1024 fins with ln 16 across R1, the core's PMOS mirrors carry 150 mV of
   source degeneration, the nbias diode is 64 fins at 160 uA, the pump
   reference is one 64-fin NMOS inside its V/R loop in place of a PMOS pass
   device, a PMOS copy and a diode, the delay stage's pass device is 64 fins at
   156 uA, and the amplifier pairs are 128 fins with degenerated loads. Over 30
   seeds at tt the block's own share is 6.4% (nbias), 8.4% (icp_ref) and 4.4%
   (idl_ref), mostly the offset of the port device itself. The 2% target is
   still open for icp_ref and idl_ref (see below). For nbias see Degenerated
   nbias copies.

Degenerated nbias copies
   With every nbias copy at 2.5 uA a fin and no degeneration, the ring's base
   current spread 8.8% sigma over 30 seeds at tt and the auxiliary line's
   7.5% (``runs/bias-mismatch-undegenerated-tt.txt``), and seed 4 of the
   duty bench could not be retuned to 4.4 GHz. A first trial gave the ring a
   degenerated port of its own and left the line and the TIA on the
   undegenerated nbias. Every seed then retuned, but the ring no longer
   shared the line's bias and the path's gain at tt fell from 0.91 to 0.53
   (merge f1d97c7, not in the design).

   The nbias diode itself is now degenerated, and so is every copy on the
   same net. The diode is 256 fins at 160 uA on 625 ohm (100 mV), and the
   ring's and the line's copies run at the diode's 0.625 uA a fin on four
   times their former fins with 160 kohm over their fins, so the line keeps
   the ring's stage delay (delay ratio 1.751 against 1.753 in the auxiliary
   line's bench at tt). The low-pass and its start-up bypass stay on the
   degenerated port. With the constant-gm unit at 64 and 4096 fins on
   11 kohm the ring's base current spread 3.1, 2.0 and 4.1% (tt, ss, ff,
   ``runs/bias-mismatch-first-core.txt``), but seed 4 at ff still stopped
   at band 7 with vctrl at the bench's limit of 0.85 vdd (4.369 GHz).
   Seeded alone, the bias block's devices slowed that seed's ring by 7.5%,
   the ring's own devices by another 7.5% and the line's by 0.25%
   (``runs/duty-seed4-ff.txt``). The core's N4 is now 16384 fins on
   14.5 kohm (ln 256 across R1), which halves the unit pair's share. A core
   mirror of 256 fins, with N15 at 4096 fins, halved its share as well, but
   the model bench's tuning sweep at ff (-40 C) then lost its operating
   point at band 4 and 0.5 V, also when rerun at 2 ps, so the mirror stays
   at 64 fins. The ring's base current spreads 2.8, 1.8 and
   3.7% and the line's 2.7, 1.7 and 3.5% (``runs/bias-mismatch-*.txt``).
   The block starts at tt, ss, ff and at both unpaired extremes, nbias
   within 1% 0.38 to 0.95 us after ``en`` (``runs/bias-startup.txt``).

   The path's gain at tt stays within its row (+9.6%). The jitter estimate
   at ff first read 5.37 ps on this design, because the auxiliary line's
   impulse sensitivity came out at 123 s/C there (96 s/C on the former
   core, ``runs/model-ff-*.txt``), and with doubled wire loads the path run
   at tt stopped on a skipped or repeated source edge. Both were faults of
   the measurements (see Auxiliary line's sensitivity on unequal time grids
   and Lane edges paired across the window's edge). In the sign-off run on
   71cee1e the line reads 34.0, 37.3 and 32.3 s/C at tt, ss and ff, the
   jitter is 2.40, 2.86 and 3.62 ps, and the doubled wire loads give a
   figure at tt.

TIA tail on the degenerated nbias
   The TIA's tail was first degenerated like the other copies, 3200 fins on
   50 ohm. Its drain sits near 85 mV under the input pair, so 68 mV went to
   the resistor, the device was left 17 mV and carried 1.36 mA instead of
   1.7 mA at tt (TIA power 0.96 against 1.09 mW). The TIA now turns a
   degenerated 10 uA copy of nbias round through a PMOS mirror into a local
   4-fin diode, which its tail and servo bias copy as they copied nbias
   before. Its bench at tt gives the transfer within 0.4% of the former
   (0.668 against 0.665 at 10 MHz).

V/R amplifiers out of headroom at ss
   After the first resize the pump loop's NMOS pair, comparing at 0.6 vdd, kept
   only 70 mV across its output device at ss, and the 128-fin PMOS pair of the
   delay-stage loop only 50 mV. The forced nodes sat 24 mV and 9 mV off their
   taps (7% and 3% of current) and the testbench's operating point failed at
   ss. The pump loop now compares at 0.5 vdd, both pairs run at 40 uA with a
   length of 84 nm, and the delay-stage loop forces its pass device's drain to
   0.6 vdd through an NMOS pair. Both forced nodes are within 3.4 mV of their
   taps at ss (0.9% of current).

Start-up kick left on
   With the 64-fin unit, ``coren`` settled at 0.22 V, where the 4-fin device
   that ends the kick lost to the weak pull-up stack, and the nbias copy drew
   19 uA instead of 10 uA. That device is now 64 fins, and the kick node rests
   below 10 mV at every corner.

Operating points at ff
   The stopped ring on the bias block's nbias had no operating point at ff,
   neither with gmin stepping nor with source stepping, a nodeset or a unity
   buffer between the two. The mismatch testbench also lost one seed in 30 at
   ff. A shunt of 10 Gohm on every node (``rshunt``, 30 pA at 0.3 V) lets both
   converge. The loop decks have not been tried with it.

Start-up testbench stalled
   Started with ``uic`` and the supply stepped, the transient stopped with
   "timestep too small" at the delay-stage loop's forced node. The start-up
   copy now starts from the operating point with its own supply at zero.

Operating point at slow and -40 C (open)
   At ss, -40 C and 0.735 V with R and C 20% high the model bench's tuning
   sweep loses its operating point, every node NaN and ``xbias.enb`` named.
   The named node is only the first node of the matrix, which ngspice names
   whenever the whole solution is NaN. The tuning deck solves by source
   stepping alone, and so does ``circuits/bias/op_stepping.sp``. At -40 C the
   block alone now fails it at all four supply and resistor extremes with the
   ss models and passes at the four with the tt models. The block before the
   bypass passed at the point above and failed at the other three ss extremes,
   and a netlist between the two failed two tt extremes
   (``runs/bias-op-stepping.txt``). With gmin stepping, as in the block's
   testbench, it converged at the point above. An enable inverter of 4 or 8
   fins changed nothing, so it stays at 1 fin. Taking out any device of the
   start-up pull-up stack let it converge. A stack of 4 fins at 42 nm
   converged at -40 C and ran the whole sweep at that point, but left the kick
   node at 245 mV at ff, where the kick device pulled current from the core
   mirror and nbias rose by 1.3 mV (the ring 2.3% fast). At 84 nm the kick
   node rested at 13 to 44 mV and the block alone converged at every -40 C
   extreme, but the model bench then lost its operating point at ff and at the
   cold point. The stack is back at 1 fin. The block itself starts at that
   point in the start-up deck. The sweep needs an operating point that does
   not rest on source stepping alone.

Start-up deck stopped at the en edge
   Driven through 1 kohm straight into ``en``, the transient from en rising
   stopped with "timestep too small" within 1.5 ns at ss, -40 C, 0.735 V, and
   at tt with a 1 ns edge, while ``en`` and the enable inverter's output rang
   from point to point. From a kit buffer the edge still mattered: at ff,
   edges of 5, 10, 20 and 100 ps into the buffer stopped at the buffer's
   input, and 40 ps ran. With a 2 ns maximum step the run took a 0.44 ns step
   across the core's regenerative start and then failed at every smaller
   step. The deck now drives ``en`` from a kit buffer with a 40 ps edge and
   keeps a 50 ps maximum step, which runs at every point.

Hold switch
-----------

Guard amplifier too weak
   A five-transistor guard amplifier left the guard 10 to 35 mV off at the
   leakage crossing, so vctrl leaked up to 30 nA at 0.5 V. A two-stage
   amplifier holds the guard within about 1 mV and the leakage under 4 nA.

Guard offset at the ends of the window
   The buffer's 16-fin pair and mirror gave 13.2 mV sigma of offset over 30
   seeds at the leakage crossing. At 0.35 V the outer gates of an open path
   are turned off hard, so three sigma moved the droop only from 0.77 to
   1.24 mV. Toward the ends of the lock window one outer device is barely
   off, and three sigma drew 9.6 nA from vctrl at 0.2 V and drove 15 nA into
   it at 0.45 V (11 and 18 mV in 100 us), while the nominal droop at 0.45 V
   was already 2.2 mV. The force paths, at half the pump path, held 60% of
   the outer fins and half the leakage. The force paths are now a sixth of
   the pump path, the pump path's inner gates are twice as wide so its outer
   gates can be three quarters of their size at the same on-resistance, and
   the pair and mirror have 256 fins each (3.5 mV sigma). Three sigma now
   gives 1.9 mV at 0.45 V and 0.8 mV at 0.2 V.

Buffer sink under mismatch
   With the inner gates first made three times as wide, one seed in 30 lost
   the guard with vcp at the supply, and vctrl rose 51 mV in 100 us. The
   inner leakage (about 13 uA at the crossing) came close to the 16 uA output
   sink, a weak-inversion copy of a 2-fin diode that spreads by tens of
   percent. The inner gates were brought back to twice the width, the sink
   is six times an 8-fin diode, and the output device is at the mirror's
   current density, which keeps the systematic offset under 1 mV.

Cancellation path
-----------------

Lane clock stopped after a wake
   With the ring stopped in standby the mixer's output is static, and the
   integrator settled at its rails. When the ring started, the integrator's
   recovery passed through the VGA's coupling capacitors into the correction
   current, which drew the delay stage's current source down until it passed
   no edge: from the stopped ring's operating point the lane stopped 8.4,
   11.0 and 6.1 ns after the wake at tt, ss and ff and stayed stopped
   (``runs/wake-before-*.txt``). Every deck that held the path had preset its
   slow nodes to their working point with the ring running. The integrator
   now takes ``int_reset``, which shorts its capacitors and cuts the servo
   amplifier off the servo's capacitor, the VGA takes ``cancel_en``, which
   turns its tails off and holds its inputs at their reference, and the
   auxiliary line takes ``aux_bypass`` across its control low-pass.

Servo held at the start runs' estimate
   The first wake bench held the servo through standby at the voltage that
   the path's start runs find, and released the controls 16, 32 and 48
   reference cycles after the wake in one run of 100 cycles. At ff the lane
   stopped 126 ns after the enable (``runs/wake-first-bench-ff.txt``): the released
   integrator ramped at -0.29 mV/ns and the VGA passed the ramp, so the
   correction current fell from 0.42 to 0.25 V. The start runs read the
   integrator's slope over the ring's first 5 ns, which the ring's start-up
   step still bends; with the path released and the correction disabled the
   same servo left the integrator ramping at -0.19 to -0.22 mV/ns 8 to 16 ns
   after the ring's start at every corner. The servo holds through standby
   the voltage at which its loop settled, so the bench now reads that slope
   in a settle run and moves the servo by it along the start runs' slope per
   volt; the enable run's integrator then ramps at -0.03 to -0.06 mV/ns.
   Over 100 reference cycles from the enable the lane still stops at ff,
   207 ns after the enable, with the correction current falling from 0.404
   to 0.231 V, while at tt and ss it rises and the lane follows
   (``runs/wake-100-enable-start-kick-*.txt``; the two notes that follow
   give the causes).

Servo estimate read with the integrator kicked by the ring's start-up
   The settle run released the integrator together with the ring's start,
   whose first cycles took it 42 to 61 mV off its centre at the enable
   (``runs/wake-start-kick-*.txt``, read at one instant), so the servo
   it found held the integrator still there rather than at its centre. Once
   released, the servo pulls the integrator towards its centre, and at ff
   the enabled correction followed that pull. The settle and enable runs
   now hold the integrator's reset through the ring's start-up, as the
   logic holds it through the wake, and release it at 6 ns, so the servo is
   found where the integrator released from its centre holds still. The
   logic now enables the correction 1024 reference cycles after the
   integrator's release rather than 16, about five times the integrator's
   time constant at ss, so that a step from the centre to where the servo
   left it has passed before the correction starts.

Servo amplifier out of its swing at the trim's voltage
   The servo amplifier was an nmos pair with a pmos mirror. At the trim's
   working voltage near 0.28 V its output device kept about 90 mV across
   it, in triode, while the mirror's copy sourced 285 nA against a tail of
   95 nA at tt (edited wake deck at tt, 12 ns). The trim therefore ramped
   at 1.3, 2.6 and 6 uV/ns at ff, tt and ss whatever the integrator read,
   which the path's short runs showed only as a servo drift of 0.05 to 0.44
   mV (-0.001 mV with the pmos pair in the sign-off run on c85e87a). With the sequence of the note above, the lane still stopped 187 ns
   after the enable at ff over 100 reference cycles, as the integrator
   followed the ramp through the line's rail low-pass
   (``runs/wake-100-enable-nmos-servo-ff.txt``, ``runs/wake-servo-ramp.txt``).
   The amplifier is now a pmos pair on a one-fin 168 nm nmos mirror, whose
   diode sits at 0.19 to 0.24 V with half the tail, near the trim's
   voltage; after the release the trim moves by -0.013 to -0.028 uV/ns at
   the three corners.

Rail gates moved by the ring's start
   With the servo holding, the lane still stopped 183 ns after the enable at
   ff over 100 reference cycles (``runs/wake-100-enable-ff.txt``), the
   integrator's slope growing at a steady rate. The auxiliary line's rail
   gates come through its rail low-pass of 100 kohm and 20 pF; the ring's
   start steps them by about -1.1 and +0.6 mV at ff and the running ring
   then moves them on at up to 0.75 uV/ns, which the integrator reads as
   skew (``runs/wake-rail-gates.txt``). The logic now holds the integrator at
   its centre for 4096 reference cycles after the wake's lock, so that the
   gates settle on the running ring first. The bench starts the ring and
   cannot start the gates settled: presetting them where the stopped
   ring's operating point puts them, less the start's step, left them
   drifting the other way at tt and ff (open, ``signoff/pending``).

Wake bench over its CPU limit
   The first wake bench counted 100 reference cycles in one run and took
   39.7, 38.7 and 75.8 CPU-minutes at tt, ss and ff, and the sign-off's CI
   did not finish within its 120 minutes. The logic releases the path only
   once the loop is locked after its gear shift, hundreds of cycles after
   the wake, so the bench now follows the two events at which the lane can
   lose the ring, the wake with the path held and the enable with the path
   released and settled, each over 6 reference cycles. The 100-cycle counts
   are runs apart from the sign-off (``runs/wake-100-*.txt``).

Wake run ending at its last point
   At tt a wake run of 25.15 ns at 2 ps stopped with "timestep too small" at
   25.15 ns itself, and ran to its end at 25.1503 ns, so every wake run's
   stop sits 0.3 ps off the step grid.

Integrator reset across its outputs
   The first reset shorted the integrator's two outputs. With the ring
   stopped the mixer's static output steers the whole input pair, and the
   short still held about 140 mV between the outputs, so the reset left
   the integrator far from its centre. The reset now shorts each
   integrating capacitor, so the amplifier follows with its summing nodes
   held, and the VGA's enable turns its tails off, because its inputs'
   hold to their reference alone let the integrator's moves through to the
   correction current within tens of nanoseconds.

Wake deck with KLU, and at ff
   With KLU the wake deck's operating point came out NaN at tt, before and
   after the path took its controls,
   so it runs on the default solver. At ff every run at a 2 ps step stops
   with "timestep too small" about 0.13 ns after the ring's enable, also
   with Gear integration, trtol 3, a 60 ps enable edge, the enable 50 ps
   earlier or 100 ps later, or
   a 1 ps breakpoint grid over the first 1.5 ns, so ff runs at 1 ps
   (75.8 CPU-minutes, ``runs/wake-first-bench-ff.txt``). Runs
   of 20 ns at ff at 2 to 8 ps also stopped with chgtol 1e-16, reltol 3e-3
   or 1e-2, gmin 1e-14, abstol 1e-10, vntol 1e-5 or itl4 50, with KLU and a
   nodeset from the default solver's operating point, and from every node
   handed over at 5 ns of a 1 ps run, at times from 0.25 to 15 ns; with the
   bias block stood in by its outputs' voltages the node named became
   vctrl, so the name is that of the first node, not of a cause. Only
   chgtol 1e-16 at 4 ps ran 20 ns at tt.

TIA without low-pass roll-off
   The input current fed straight through the integrating capacitor into a
   smaller output capacitance, so the response stayed 1/f past 200 MHz. A 1.2
   mA tail and an output capacitance of about eight times C set the pole.

Mixer switch resistance
   Eight-fin transmission gates gave about 1.1 kohm, 22% of the TIA's input
   resistor. The switches were doubled and the input resistor raised to
   10 kohm.

Delay stage swallowing pulses
   With 8 to 10 cells each ramp came close to half a period at RC scale 1.44
   and -35% correction at 4.4 GHz, and pulses were lost. Fourteen shorter
   cells of about 25 ps each fixed it.

Duty cycle of the delay stage
   Switching kickback put 27 mV of ripple on the correction node and skewed
   rising against falling edges, for 47.2% duty cycle. A higher base current
   and 250 fF of decoupling restored 49.7%.

Duty cycle split by the delay stage's ramps
   The first delay stage ramped rising edges in its odd cells and falling
   edges in its even cells, each through its own 18-fin current source and
   2-fin sense inverter, so threshold mismatch gave the two edges different
   delays. Over 30 seeds the lane's duty cycle spread from 45.9 to 56.7% at
   tt and from 44.4 to 58.2% at ss, while the ring's own tap stayed within
   49.2 to 51.2% at tt.

   A second stage was tried, which turns every clock edge into a pulse,
   sends every pulse through the same 20 ramp cells and rebuilds the clock
   with a toggle, with a replica ramp cell setting the pulse width. It kept
   the range rows (-45.8 and +91.4 ps at tt) within 0.8 mW, and narrowed the
   spread at tt to 46.1 to 50.6% (sigma 1.1%), which still misses 47%. At ss
   two of 30 seeds lost every second pulse, and the other 28 spread from
   50.5 to 57.3%. Two causes are known. The ring's tap has edges of about
   33 ps (20 to 80%) against the 20 ps of the block bench's kit inverter,
   and on those edges the pulse of a falling edge starts 3.0 ps (tt) to
   3.5 ps (ff) after that of a rising edge. The chain also has little room
   for the pulse width at ss, so mismatch pushes some seeds out of it. That
   stage doubled the delay stage's devices and switched at twice the clock
   rate, and it is not in the design.

   Every cell of the present stage ramps both edges, the falling ones on a
   degenerated NMOS source and the rising ones on a degenerated PMOS source,
   and the cells invert, so each clock edge meets three ramps of each kind.
   A fixed difference between the two kinds cancels, and only each cell's
   own random part is left. With a first cut of twelve cells, 96- and
   144-fin sources and 24/20-fin sense inverters the lane still spread from
   46.3 to 53.2% at ss (1.8% sigma), and over seeds of the stage alone the
   sources made about two thirds of its share. The static range there was
   three times the row's, so the cells were cut to six and every device of
   a cell made three times wider at the same current density, for 0.6 to
   0.7% sigma over 20 seeds of the stage alone at ss. Over the duty bench's
   30 seeds, each retuned to 4.4 GHz, the lane now spreads from 48.8 to
   52.5% at tt and from 50.1 to 52.0% at ss. The lane's duty cycle less the
   ring tap's, the share of the delay stage and the buffer, has 0.75, 0.57
   and 0.83% sigma at tt, ss and ff (see Open problems for ff).

Lane duty cycle on retuned seeds (open)
   With every seed retuned the lane spreads 50.09 to 54.97% at tt, 50.48 to
   53.25% at ss and 51.02 to 56.27% at ff (``runs/duty-*.txt``), so the
   lower limit holds and the upper one does not. At tt the lane sits 1.2%
   above the ring's tap on average. Holding every device of the delay stage
   and the buffer at zero offset still leaves 50.76 to 53.56% (mean 51.89%),
   and holding only the idl_ref loop and the stage's idl_ref copy leaves the
   greatest at 55.00% and the sigma at 1.06 against 1.09%
   (``runs/duty-held-tt.txt``). A copy's offset scales both ramps of every
   cell alike, so degenerating idl_ref was not done. The stage's and the
   buffer's systematic share at 4.4 GHz and the ring tap's own spread are
   what is left.

Correction range lost to the references' headroom
   The first cells with both sources kept each switch between its source and
   the ramp, where at 15 uA a fin it ran as a cascode and left the source no
   room, so +35% of correction moved the delay by -5 ps at tt. With the
   switches at the rails, the summing diode with 0.1 V of degeneration sat
   at 0.51 V and took the idl_ref copy out of saturation. With the summing
   diode lowered, the NMOS copy that feeds the PMOS reference was left about
   30 mV at +35%, so the PMOS sources took +18% of the step at tt and the
   advance at ss was -9.5 ps. The
   summing diode and its copy now run at 2.5 uA a fin with 70 mV of
   degeneration, and the PMOS reference at 1.7 uA a fin with 66 mV, which
   leaves the feed about 0.1 V at ss.

Slow correction input
   The degenerated references show the correction input about 2.3 kohm, so
   with the 250 fF that holds each gate line against the cells' kickback the
   icorr node settles with about 1 ns and the PMOS gate line with about 2 ns
   at ss. The range bench measured 1.4 ns after each step and read a third of
   the static range (-21 against -69 ps at ss). Its windows are now 6 ns
   long. With 40 fF on each line the two settle with about 0.3 and 0.5 ns,
   but the kickback ripple then moved the stage's duty cycle at ss by -2.5%
   in its bench, and its spread over 20 seeds went from 0.7 to 1.2% sigma,
   so the 250 fF stay (see Open problems).

Delay stage gain against R times C (open)
   The stage's delay per percent of its own current (plus and minus 5% at
   4.3125 GHz, ``circuits/vcdl/gain.sp``, ``runs/vcdl-gain-split.txt``) is
   1.31 ps at tt, 1.44 ps at ss and 0.84 ps at ff, so 1.10 and 0.64 times
   typical where R times C asks 1.44 and 0.64. Taken one at a time from tt,
   R and C 20% low give 0.63 times typical, but 20% high give only 1.16,
   while 0.665 V gives 1.03, 125 C 0.95, -40 C 1.03 and the ss models at
   25 C and 0.7 V 0.98. The shortfall is mostly in the rising ramps. Of each
   ramp's time from its switch's edge to the sense threshold, the share that
   moves with the current is 81% for the NMOS ramps at tt and 84% with R and
   C high, but 58% and 46% for the PMOS ramps, whose own figure per percent
   falls from 0.157 to 0.146 ps as R and C rise. The PMOS switch is not the
   cause: at three times its width the stage reads 1.11 with R and C high.
   With 1 pF in place of 250 fF on the PMOS gate line the PMOS ramps follow R
   and C by 1.13, which points at the cells' kickback on that line, but the
   stage as a whole reads 1.18 (both on netlists edited for diagnosis, in the
   same file). The ramp node is mostly device capacitance, of which only the
   18 fF capacitor follows the capacitor spread, and that is the likely
   cause. The fix is the one of the design review's finding 34 (the ramp
   capacitor at least 85% of its node, or an integrating capacitor that is a
   scaled copy of a whole ramp node), which belongs to the rebuild of the
   cancellation path.

Path gain at the new lock point (open)
   With the band that locks nearest 0.42 vdd, 4.3125 GHz locks in band 6 at
   0.292 V at tt instead of band 5 at 0.380 V. There the integrator reads
   0.198 mV/ps against 0.336, and the path's gain falls from 1.10 to 0.63 of
   one (cancel_gain -36.9% against +9.6%, sign-off run on 692ce6e). The
   front half of the path depends on the ring's edges at the lock point, so
   its gain does not divide out (design review, finding 34). No fix is built
   yet. It belongs to the path's rebuild.

Path gain not settled in a short run (open)
   At tt a 50 MHz tone starting 5, 12 and 19 ns into the path's run gives a
   gain of 0.60, 0.93 and 1.10, and the two kick residuals at 5 and 12 ns
   disagree (144% and -34%). At ff a move of 0.07 mV on the servo and under
   0.1 mV on the VGA's presets moves the gain error by 11 points. No run
   shorter than the present 41 ns can stand for the gain, and the figure
   itself is fragile. This needs a bench or design fix in the path.

Ring frequency moved by the blocks behind its taps (open)
   Standing the path, the delay stage and the buffer by their input stages
   moved the ring by 0.015% at tt and about 0.03% at ff, so a step run on
   that level drifts off the lock that a whole-deck fit found. Fit and step
   run must share the level and the time step (the ring also slows 0.02%
   from 1 to 2 ps at tt), and even then the loop bench's model error at tt
   went from 0.79 to 2.40% and its spur at ff from -79.9 to -74.8 dBc.

Modulator start lagging its pattern
   The divider takes each modulus one period late, so after a release the
   modulator ran four periods at the integer part and its pattern started
   4 frac/65536 ring cycles late, up to 0.9 ns. The old start offset also
   cancelled most of the loop_frac settling run's 200 ps start error. A
   preload of 4 frac at the synchroniser edges gives a zero-mean start. The
   settling run then really starts 200 ps from lock, its mean error
   overshoots to about -50 ps near cycle 40 and decays with the filter's
   zero (-50, -31 and -8 ps over the 16 cycles up to 64, 96 and 128 at tt,
   runs/logic-loop_frac-tt*.txt and the runs of 033a830), so it now takes
   128 cycles.

Path gain about 1/140 with RF from N3
   The first cut took RF from tap N3, so ring stage 0 sat inside the
   discriminator and the line's delay (one auxiliary stage) gave T/8 of
   sensitivity; with 10 kohm integrator resistors and the first VGA the gain
   was about 1/140 of one. RF is now P0 itself, the line is two stages of
   twice a ring stage (T/4), and the gain chain was rebuilt for one at
   typical.

Ring taps loaded by a low-resistance mixer
   The noise budget of the integrator's input (3.7 nV differential) asks for
   some 400 ohm in all at the mixer's output, but a passive mixer driven by
   the ring's taps at that resistance draws about 1 mA from a stage that
   carries some 2 mA. The mixer now buffers both RF and LO with an inverter
   pair each, so the taps see gates only and the drivers carry the
   resistive current.

RF and LO drivers at different delays
   The LO driver charges the switches' gates while the RF driver sees a
   resistive load, and the LO path ran 2.8 ps slower, a static skew the
   integrator read as 30 mV/ns. The RF drivers now carry dummy gates equal
   to the switch gates, and the line's dummies were trimmed until the
   mixer's mean output was zero at typical.

Correction current split by the VGA's output conductance
   The VGA's 448-fin output mirror and its l=21n input devices offered about
   0.5 mS beside the delay stage's diode (0.7 mS), so only some 60% of the
   correction current reached the delay stage. The input devices moved to
   l=42n and the output mirror got cascodes.

Delay stage gain at its operating point
   The delay stage's delay falls as the square of its current, and a 22 mV
   offset at the VGA's input (the integrator's start-up step) moved the
   correction node by 40 mV and halved the delay per microampere (1.3
   against 2.9 ps/uA). The VGA's inputs are now ac-coupled, and the path's
   run presets them against the start-up step.

Integrator start-up step
   With the ring stopped at the operating point the mixer drives its static
   level into the integrator, and the first 100 ps of the ring's start leave
   a step of about 30 mV at its output. A run started from a whole-circuit
   snapshot instead restarted the ring's edges and left a step of its own.
   The path's run now repeats the start runs' start-up with the servo at its
   working point and the VGA's inputs preset against the step.

Servo out of range after the line's gate filter
   Low-passing the auxiliary line's rail gates moved its delay by about 3 ps
   (the rails' ripple now sets the gate's mean), and the integrator's slope
   at the servo's reference reached -14 mV/ns, beyond the injector's reach.
   The line's dummies were trimmed by 6.5% to bring the mixer back to
   quadrature at typical.

Servo out of reach at ss
   At ss the integrator's slope with the servo at its reference was
   -12.4 mV/ns, the mean current of about 2 ps of skew, and the injector's
   1 kohm tails reached only about 130 uA, so the start runs found no working
   point. The tails are now 500 ohm and the injector's degeneration 2.5 kohm,
   for about 250 uA of reach at 0.8 mS.

Path run's operating point at ff
   The path's deck stopped at its initial time point at ff with NaN on every
   node, as the ring decks on the bias block do there. It now carries the
   same 10 Gohm shunt on every node.

Path gain on a kick above its gain on the control's tone (open)
   At tt the path's gain on a 50 MHz tone of the control voltage is trimmed
   to 0.98, and its correction of a charge kick into ring stage 0 or 2
   reaches 1.2 to 1.3 of the kick's step, so the lane keeps 21 to 31% of the
   kick with the opposite sign. The integrator's own step after a kick
   matches its design value (0.34 mV for each ps of the ring's step), while
   its reading on the tone is 20% lower, and the electronics' transfer is
   flat from 1 to 100 MHz in the TIA bench. The likely cause is that the
   control voltage moves the taps' common mode, which the mixer's
   single-ended RF pre-drivers read as timing and the line's pseudo-
   differential input stage reads differently, so part of the tone's
   discriminator output is cancelled at the mixer. Pre-drivers that cross at
   the taps' differential zero, matched to the line's input stage, would
   show it; they are not built.

Servo out of reach at ss and ff
   With 500 ohm tails and the line's skew biased toward the servo's strong
   side, the integrator's slope at ss still reads -8.5 mV/ns with the servo
   at its reference and -1.5 mV/ns with it near 0.23 V, where the injector's
   low side has turned off, so the measuring run drifts by 0.8 mV/ns and its
   lane edges leave their pairing after 34 ns. The injector's reach is one
   tail's current in that direction; a lower reference-side tail resistor,
   or a trim of the line's own delay, would extend it. At ff the skew has
   the other sign and is larger: +39 mV/ns at the reference, so the servo
   sits near 0.63 V, where the injector bends and three secant steps left
   the measuring run drifting by 1.2 mV/ns. Over 30 mismatch seeds at tt
   the skew spreads by several picoseconds either way
   (``runs/path-mismatch-tt.txt``). The line does not hold a quarter period
   across corners and mismatch to within the servo's reach, so the servo
   must act on the line's own delay with a range of some +-8 ps. The
   servo now trims the line itself (see Trim range at ss).

Path gain at ff (open)
   With the servo settled after five start runs, the path's gain on the
   tone at ff is 0.63 (-37%), against 0.98 at tt. The integrator reads
   0.32 mV for each ps of the ring's excursion against 0.26 at tt, so the
   loss is after it: the delay stage's delay for each microampere of
   correction falls at ff, and the correction node also drifted by 16 mV
   over the run. The delay stage's gain does not follow the integrator's R
   times C, which the plan's ratios need. With the servo on the line's trim
   the gain at ff is 0.76 (-24%), and the integrator reads 0.41 mV/ps
   against 0.32 at tt.

Path gain at ss (open)
   With the servo on the line's trim at its working point (0.29 V), the
   path's gain on the tone at ss is 0.34 (-66%). The integrator reads only
   0.17 mV/ps, and the correction barely follows the integrator's step after
   a kick, so the loss lies both in the discriminator and after the
   integrator. With the trim at 0.43 V and the former dummies the figures
   were the same, so the trim's working point is not the cause.

Kick residuals after the start-up (open)
   In the measuring run the correction drifts by about 0.4 ps/ns for some
   15 ns after the ring's start, while the integrator's output holds within
   2 mV and the servo node within 0.13 mV at tt. The kick into stage 0 at
   5 ns lands in that drift, so its residual reads 200% at tt, and the
   stage 2 residual reads -25% at tt and +3% with doubled wire loads. The
   design before the trim gives the same on this revision's bias block
   (172% and -15%, ``runs/path-before-servo-tt.txt``), so the drift lies
   in the VGA's coupled inputs or the delay stage's start-up, not in the
   servo. At ff the ring itself barely moves after the kicks (0.59 and
   0.01 ps), so the residuals there have no meaning.

Trim range at ss
   The servo's output now drives a trim leg pair in the line's replica, in
   parallel with the control legs, so it moves both stages' rail currents
   and the line's own delay, and the injector keeps both gates on the
   reference. The first pair (216 fins each, 627 ohm) at the former dummy
   loads put the working points at 0.33 V at tt, 0.31 V at ff and 0.43 V
   at ss, where the trim reads only 78 mV/ns per volt and the line is within
   about 2.5 ps of its fastest. Stronger legs do not help there, because the
   line saturates near 56 ps at ss however much current the trim adds, and a
   PMOS leg of 324 fins stops the line at ff with the trim low. The dummy
   loads are now a tenth smaller, which moves the working points to 0.28 V
   at tt and ff and 0.29 V at ss and leaves the trim some 5 ps either way at
   ss in the block bench.

Servo loop crossover above the line's rail low-pass
   The trim reaches the rails through the line's 80 kHz gate low-pass, so it
   sits inside the servo loop. With the servo amplifier on the whole output
   and its 0.3 uA tail, the crossover came to about 90 kHz at tt from the
   measured 420 mV/ns per volt, with little phase margin. The amplifier now
   reads a twentieth of the output from a tap on the common-mode sense, its
   tail is 80 nA and its capacitor 200 pF, for a crossover of about 14 kHz
   at tt and 40 kHz at ff (1.1 V/ns per volt there), by hand from the start
   runs' slopes. The loop itself is not simulated, because its time scale
   is beyond a transistor run.

Fixed trim in the decks that load the ring with the line
   Tied to vctrl in the tuning deck, the trim moved the line's input
   capacitance along the sweep and cut the ring's fitted gain by 7% at tt.
   Every deck that takes the line as a tap load now holds the trim at 0.41
   of vdd through 1 kohm, near its working point at tt.

First servo step at ff
   The start runs' first step used 170 mV/ns per volt from the block bench,
   against 420 measured at tt and near 1000 at ff, so the ff start runs
   overshot and did not settle within five. The step now assumes 420, and
   the start runs stop after six.

VGA headroom
   A PMOS input pair had 0.1 V across its tail at a 0.35 V common mode and left
   saturation at 125 C. The VGA now uses an NMOS pair with a PMOS mirror.

Kick into stage 2 at ff
   The path run times its two charge kicks from the ring's edges in the
   last start run, but the measuring run starts from other presets, and at
   ff the kick into stage 2 landed where that stage has no sensitivity: the
   ring moved by 0.012 ps against 1.8 to 2.1 ps at tt. Its residual then
   read 9113%, the stage gain that the jitter estimate gives the ring
   stages' own noise came out at -45, and the estimate at ff read 95 ps
   (6.3 ps with the path off). The bench now takes the stage gain from the
   kicks that moved the ring by at least 0.1 ps and a quarter of the larger
   step, and says which it left out; at ff that gives 3.51 ps. The kicks
   are still timed from the start run, and should be timed on the
   measuring run's own edges.

Loop's fit and step at ff with the rebuilt path
   loop_frac's fit run at ff stopped 0.16 ns after the ring's release with
   "timestep too small" at a 2 ps step, with and without KLU, on the design
   with the rebuilt path. Both the fit and the step decks of loop_frac now
   run at a 1 ps step, which costs 30 CPU-minutes at ff.

Control logic
-------------

Writes lost to the reset synchroniser
   The logic bench's first channel writes were lost, so every channel
   calibrated as N = 16 plus the written fraction and locked in band 4. The
   register file's reset is released through two ``clk_ref`` flops, and the
   bench wrote on the first reference edge after ``rst_n`` rose. The bench and
   the loop decks' start-up burst now wait two edges, and the datasheet gives
   the rule.

Pump code against the supply
   With the fitted parameters of ss and ff the logic's pump code differed
   from the model's calibration by the ratio of 0.7 V to the corner's supply
   (56 against 53 at ss). The model took the calibration taps at the true
   supply, which the logic cannot know. The model and the loop benches now
   read the gain as the logic does, at the nominal supply. Because the
   pump's current is a fraction of vdd over a resistor, this also keeps the
   loop gain flat with the supply.

Modulus word at the loop decks' operating point
   With ``pll_ctrl`` in d_cosim the loop deck at ff found no operating point
   from any of its seed shunts. Before ``rst_n`` falls the Verilated
   registers read 0, so the divider saw a modulus of 0 at the operating
   point, where the modulator alone had presented the channel's integer
   part. The step and loop decks now pass the word through latches that
   start at the integer part and open at 80 ps, after the start-up burst.

Restart with calibration disabled
   With ``cal_en`` low, a standby requested during the bias wait, and every
   recalibration or loss of lock, closed the loop on the band and code left
   in the sequencer instead of the BAND and PUMP registers, because only the
   path out of the bias wait loaded them. Every restart now goes through one
   task that loads the registers when calibration is disabled. The fault
   was found by reading the sequencer. The logic bench's case with
   calibration disabled runs the path out of the bias wait; the other
   restarts with calibration disabled are not simulated.

Digital vector source in the decks
   An XSPICE ``d_source`` with a vector file left its outputs at their first
   row in ngspice 45, so the logic never left reset. The decks drive the
   logic's reset and register port from PWL sources through an
   ``adc_bridge``.

Open problems
-------------

* On the bias block's own nbias the model bench trims codes 26 to 29 at tt,
  47 to 63 at ss and 18 to 19 at ff, and the gain stays within 0.94 to
  3.22 GHz/V. At ss the 4.4 GHz channel sits at code 63 (62.79 before
  rounding) and the loop's fit on the whole deck asks for 68, so the pump has
  no reach left there.
* The cancellation path's own noise is 1.65 ps rms (1 to 100 MHz) at tt
  against a budget of 1.0 ps: 0.98 ps from the integrator and VGA and
  1.12 ps from the auxiliary line, whose two stages make about the ring
  stages' own timing noise. The integrator's input-referred noise is 2.8 to
  3.3 nV at tt and reaches 4.3 nV at 100 MHz at ss.
* With the servo on the line's trim, the path's gain on the control's tone
  is 0.99 at tt, 0.84 with doubled wire loads, 0.76 at ff and 0.34 at ss
  (see Path gain at ff and Path gain at ss), and the kick residuals are
  set by the correction's drift after the start-up (see Kick residuals
  after the start-up).
* Forcing vctrl through the bias block's calibration ladder takes 4 to 7 us
  and cannot hold against the pump; the sequencer must idle the pump while a
  force code is applied.
* On the bias block's nbias the ring at its lock point moves +15.1% at
  125 C and -15.4% at -40 C, against +1.2% and -0.4% on an ideal nbias, far
  more than the control window's reserve. The constant-gm current itself
  drifts with temperature.
* The line's own noise in the model bench was 1.42 ps at tt against 1.08 ps
  for the line before the trim on the same bias block (both on unequal time
  grids, see Auxiliary line's sensitivity on unequal time grids; 1.25 ps on
  equal grids in the sign-off run on 71cee1e). Its impulse
  sensitivity rose from 35.7 to 42.8 s/C, because the smaller dummies make
  the line run fast and the trim then slows it by taking rail current away.
  With the former dummies (trim near 0.33 V at tt) it is 38.7 s/C and the
  line's noise 1.19 ps, and the servo still holds all 30 seeds at ss, but at
  up to 0.55 V against the swing's 0.60 V, where the trim is weak. Its
  gain is 0.92 at tt and 0.75 at ff, and with doubled wire loads its
  measuring run lost the pairing of the lane's edges. A trim that adds load
  instead of removing current would keep both reach and noise.
* The delay stage's correction input settles with about 1 ns (icorr) and
  2 ns (its PMOS gate line) at ss, against a cancellation band that reaches
  100 MHz (see Slow correction input). Smaller decoupling needs the cells'
  kickback taken off the gate lines first, for example by a buffer that
  drives each line from its reference.
* At ff the lane's duty cycle spreads from 51.0 to 56.3% over 30 retuned
  seeds, so ``duty_high`` misses (see Lane duty cycle on retuned seeds). The
  ring's own tap spreads from 49.7 to 53.0% there (0.81% sigma, against
  0.38% at tt and 0.15% at ss).
* At the ff crossing (125 C, 0.665 V) the delay stage advances by only
  -19.4 ps at +35% correction and 4.4 GHz (``runs/vcdl-crossings.txt``),
  and at ff itself by -21.3 ps.
* The servo loop's stability rests on a hand estimate (crossover 14 kHz at
  tt and about 40 kHz at ff, against the line's 80 kHz rail low-pass) and
  has no simulation.
* The delay stage splits rising and falling edges under mismatch, so the
  lane's duty cycle spreads from 44.4 to 58.2% over 30 seeds at ss.
* Copies of icp_ref and idl_ref are not within 2% one sigma. Over 30 seeds
  at tt, with the copies seeded too, the pump at code 14 spreads 11.2%, the
  delay stage 8.8% and the VGA 18.8%. At the copies' current density (gm/I
  of 18 to 25 per volt) 2% needs about 1000 fins on each side of a mirror,
  or source degeneration as the nbias copies now have (2.8% at tt).
* The ring's replica mirror makes 93% of its white frequency noise at tt
  (see Mirror noise). The jitter estimate counts it as vctrl-borne noise that
  the path cancels, so it needs a path whose gain is near one.
* The model bench's tuning sweep at ss, -40 C and 0.735 V with R and C 20%
  high loses its operating point under source stepping, with the bias block's
  enable inverter named (see Operating point at slow and -40 C).
* The loop bench takes 14.2, 13.1 and 25.2 CPU-minutes at tt, ss and ff,
  over its limit of 12 (see Loop bench over its CPU limit).
