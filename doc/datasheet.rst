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
* transistor loop: the closed loop with every block on transistors and the
  modulator in d_cosim, run by ``make loop`` (``benches/loop_frac.py``) and by
  ``signoff run signoff/pll.toml``.
* behavioural loop: the same loop with behavioural PFD, pump, oscillator and
  divider, ``benches/behav/loop_frac_behav.sp``.

No noise figure is given from a transient; ngspice's devices are silent
there. The Python loop model that the specification asks for is not built
yet, so bandwidth, phase margin, jitter, relock and the cancellation gain have
no figure yet.

Closed loop
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Source
   * - Fractional channel N = 17.25 (4.3125 GHz), locked on transistors
     - not measured
     - the whole run needs about 145 min of CPU
   * - CPU time of the whole transistor loop, 462 ns
     - about 145 min (19 s a ns)
     - transistor loop cut short, ``runs/loop_frac-tt.txt``
   * - First 12 reference cycles on transistors, edges paired
     - 12 of 12, error -454 to +179 ps
     - transistor loop, ``loop_frac.py --cycles 12``, ``runs/loop_frac-tt.txt``
   * - Same run, vctrl against the mean error of -100 ps (divider ahead)
     - falls by 1.3 mV
     - transistor loop, ``loop_frac.py --cycles 12``
   * - Same channel, behavioural blocks, worst 16-cycle mean error
     - -0.06 ps
     - behavioural loop, typical
   * - Loop settings for the run
     - band 2, pump code 15, vctrl preset 0.370 V
     - ``benches/presets.py``

The transistor run starts from power-up with the filter charged to the preset
control voltage and the reference's first edge 200 ps ahead of the divider's
first edge. The whole run to 462 ns has not been completed, so lock on
transistors is not claimed. Over the first 12 cycles the error follows the
modulator's pattern (the first three divider cycles count 17 before the
pattern starts), and the pump's net charge has the sign of the mean error. The ring's tuning curves are in
``doc/plots/ring_tuning_tt.png`` and the start of the transistor loop in
``doc/plots/lock_transient_tt.png``, both written by ``tools/plots.py``.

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
     - 2.83 to 6.37 GHz
   * - ring
     - least overlap of adjacent bands
     - 51.4%
   * - ring
     - lock point for 4.3125 GHz (bench load), gain there
     - band 2, 0.355 V, 4.04 GHz/V
   * - ring
     - lock point for 4.0 GHz, gain there
     - band 1, 0.397 V, 3.86 GHz/V
   * - ring
     - supply power, band 2 at 0.35 V
     - 5.08 mW
   * - auxdelay
     - delay against a ring stage at 4.3125 GHz
     - 27.56 ps against 27.53 ps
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
     - first output edge after reset release
     - 16 input cycles
   * - pfd
     - up and down width at zero phase error
     - 55.1 and 55.4 ps
   * - cp
     - up and down at code 32, vcp 0.35 V
     - 130.3 and 130.2 uA
   * - cp
     - worst up to down mismatch, code 32, 0.20 to 0.50 V
     - 0.71%
   * - cp
     - net charge a cycle at zero phase error (offset)
     - 0.67 fC
   * - bias
     - nbias, pbias, icp_ref, idl_ref currents
     - 10.0, 10.0, 4.14, 9.82 uA
   * - bias
     - supply power
     - 0.063 mW
   * - hold
     - on-resistance, vcp to vctrl, 0.20 / 0.35 / 0.50 V
     - 44 / 48 / 46 ohm
   * - hold
     - droop of vctrl in 100 us on hold
     - 0.38 mV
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
     - delay range at -35% and +35% correction current, 4.4 GHz
     - -39.5 and +77.7 ps
   * - vcdl
     - output duty cycle at 4.4 GHz
     - 49.7%
   * - outbuf
     - delay, rise and fall into 50 fF at 4.4 GHz
     - 27.4, 9.1, 9.5 ps
   * - outbuf
     - output duty cycle at 4.4 GHz
     - 49.8%

The sum of the block benches' supply powers is about 13.7 mW at typical
(ring 5.1, auxiliary delay 7.2, TIA 0.7, delay stage 0.3, output buffer 0.2,
the rest under 0.2). This is an estimate from separate benches, not the
specification's power row, which waits for the integer-channel loop bench.

Corners and margins
-------------------

The block benches were run at ss and ff while each block was designed; their
figures there are recorded in ``doc/failures.rst`` where they missed. The
closed loop has not been run at ss or ff, nor with doubled wire loads, so no
margin of the specification's rows has been measured there yet, and the
datasheet states none.
