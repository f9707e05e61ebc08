Design review
=============

The lane plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and with quick arithmetic, and reported only faults that
they could show. A second review of the plan followed with five more cases. The table below
keeps the result. Each finding names the test or run that covers it and says whether that test
exists in the project now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - serious
     - The model had no block latency. The driver alone takes about 85 ps at ss and 44 ps at
       ff, so a delay code trained on the model samples 20 ps or more away from the transistor
       eye's centre, outside the ±15.6 ps of a 0.5 UI eye, while the height agreement still
       passes.
     - Every model block carries its latency measured at the corner, referred to the bench's
       clock sources.
     - Lane bench figure ``phase_error_ps`` (at most 6 ps at every corner) and a fault that
       adds 20 ps to tx_drv. Not built yet: the model does not exist.
   * - DR-2
     - serious
     - Calibration with the input shorted nulled only the slicer's offset. With 10 mV on each
       pair the whole path reaches about 15.8 mV sigma, and a +18 mV rx_afe draw with a
       +24 mV slicer draw rails the ±40 mV trim.
     - ``cal`` shorts the pair after rx_afe's coupling capacitors, the bias is common to both
       sides, and the path's sigma is budgeted at 13 mV.
     - rx_afe's ``cal`` gate exists. The slicer bench through rx_afe over 20 seeds a corner,
       the lane's residual with trained codes and the logic case with +35 mV are not built yet.
   * - DR-3
     - serious
     - After 200 ns with the data parked at one level the AC coupling forgets it, and at ss
       46 mV of baseline error remains at word 3.
     - Electrical idle: tx_drv's ``idle`` drives both wires to one level, so the differential
       sits at its mean. rx_afe's time constant stays at 66 UI or more.
     - tx_drv's ``idle`` exists, and the lane bench starts every run in electrical idle. The
       idle bench is not built yet.
   * - DR-4
     - serious
     - Training never aligned words. The PRBS7 checker is clean at any bit offset, so a word
       can arrive shifted, and the offset moves with the divider's start phase.
     - An ALIGN state sets a 0 to 15 bit slip in the RX gearbox, and the divider's reset is
       retimed to its clock.
     - div2 retimes its reset through two flops (block deck ``benches/serialiser.sp``). The
       logic bench over 16 latencies and both divider phases is not built yet.
   * - DR-5
     - serious
     - The CI budget left out the doubled-load run, the faults and the per-run block
       characterisation, about 280 CPU-min in all, or 140 minutes on two cores.
     - A run table with measured CPU time, offsets by bisection, faults aimed at short benches.
     - The lane bench prints ``cpu_seconds``, and the measured run table is in the datasheet.
       The make target that times ``signoff run`` on two cores is not built yet.
   * - DR-6
     - moderate
     - The lane started from its operating point with data held, so the early compared bits
       sat up to 33 mV low and the eye over the window read low.
     - The lane starts in electrical idle, leaves it, and warms up for at least 64 bits
       outside every window.
     - Lane bench figures ``eye_first_period_mv`` and ``eye_last_period_mv``, and the eye
       measurement's test with a known decaying offset. Both exist.
   * - DR-7
     - moderate
     - A 5-bit clk_dly cannot give 75 ps at ff with 3 ps steps at ss, and with 1 UI of range
       the eye can straddle both ends.
     - A 6-bit clk_dly with designed load capacitors, a range that always holds a whole eye,
       and a coarse-then-fine search that ignores runs touching either end.
     - The clk_dly deck prints the range at ff and the largest step at ss, held by rows of the
       project's configuration. The logic case with the eye across both ends is not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R2-1
     - serious
     - Stopping the forwarded clock in idle lets clk_rcv's AC-coupled input decay, and an
       offset then sets its output. One false edge steps div2 and moves the word boundary by
       two bits, and a bench that searches the lag after idle cannot see it.
     - The forwarded clock keeps running through idle and only the data stops. clk_rcv also
       holds its last state through a stopped clock (27 mV of hysteresis a side).
     - A clk_rcv and div2 run with the clock stopped for 5 ns kept the divider's phase at tt,
       ss and ff. The idle bench that sends data before idle and compares afterwards with the
       same lag is not built yet.
   * - R2-2
     - serious
     - The delay code is trained once. A supply falling from 0.735 to 0.665 V after training
       moves the RX clock path's switched-load delay with no matching delay on the data
       path, and nothing re-centres the code.
     - A drift term in the timing budget and a re-centring of the delay code after DONE.
     - clk_dly at the tt process moves 25.3 ps at code 32 from 0.735 to 0.665 V and 16.1 ps
       from 0 to 100 °C (clk_dly deck with the supply or temperature moved), so the case
       holds. The re-centring logic and the lane run with codes trained at the opposite supply
       and temperature are not built yet.
   * - R2-3
     - serious
     - A range of 1.75 UI holds a clean run that touches neither end only for eyes up to
       0.75 UI, so training can fail on a good wide eye at ff.
     - clk_dly's range is at least 2 UI plus two coarse search steps at ff (134 ps), with the
       3.5 ps step limit at ss kept.
     - The clk_dly deck, with rows for the range at ff and the step at ss. The model bench's
       sweep of the clock-to-data skew over 1 UI is not built yet.
   * - R2-4
     - serious
     - One sequencer drives both dies. With separate resets the TX sends the alignment word
       while the RX is still searching, and the RX times out in ALIGN.
     - Separate TX and RX controllers with a synchronised request and acknowledge sideband
       that selects idle, PRBS7, the alignment word or payload.
     - Not built yet: the logic bench with separate resets and clock phases.
   * - R2-5
     - moderate
     - Payload words are not scrambled, so a long run of equal words lets the AC-coupled
       input decay below the slicer's residual offset.
     - Scramble payload words in the TX logic and descramble them after alignment, and size
       the coupling time constant for scrambled data.
     - rx_afe at ss after a 160-UI run of zeros keeps 10.7 mV at the pads (time constant
       81 UI), so the case holds for runs beyond about 186 UI. The scrambler and its logic
       test are not built yet.
