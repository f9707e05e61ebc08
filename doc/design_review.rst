Design review
=============

The tables below hold the faults found in the lane's plans before each was built. Each row gives
a failing case, worked through the plan by hand or with short arithmetic, the fix made in the
plan, and the test or run that covers the fix, and says whether that test exists in the project
now.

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
     - Lane bench figure ``phase_error_ps``, a project row of at most 6 ps at every corner,
       which exists. The planted fault that adds 20 ps to tx_drv was not built: the model
       measures the data path's latency in situ at the same corner, so it is expected to follow
       such a slip (not run), and a fault on a lane row would rerun the lane at every corner,
       beyond the CI budget. The planted circuit slip that must move a row of the model is in
       clk_dly instead (``tests/faults/clk_dly_msb_slots_small.patch``): the model's delay
       table follows it, and the model bench's project row ``model_delay_range_fast`` (ff)
       fails on it.
   * - DR-2
     - serious
     - Calibration with the input shorted nulled only the slicer's offset. With 10 mV on each
       pair the whole path reaches about 15.8 mV sigma, and a +18 mV rx_afe draw with a
       +24 mV slicer draw rails the ±40 mV trim.
     - ``cal`` shorts the pair after rx_afe's coupling capacitors, the bias is common to both
       sides, and the path's sigma is budgeted at 13 mV.
     - rx_afe's ``cal`` gate exists, the model's offsets are measured with ``cal`` asserted, and
       the lane bench prints each slicer's residual at its trained trim (project rows). The
       logic bench's calibration cases exist, with the offsets that R3-2 replaced +35 mV with.
       The slicer bench (``benches/slicer.py``) drives both slicers through rx_afe over 20 named
       seeds at every corner and at ss with doubled wire loads, runs the logic's calibration
       search on them (a short test checks it against the RTL's on shared tables of decisions),
       counts a code at a rail as a failed sample, and bisects each residual and the trim's span
       at the pads. Both exist.
   * - DR-3
     - serious
     - After 200 ns with the data parked at one level the AC coupling forgets it, and at ss
       46 mV of baseline error remains at word 3.
     - Electrical idle: tx_drv's ``idle`` drives both wires to one level, so the differential
       sits at its mean. rx_afe's time constant stays at 66 UI or more.
     - tx_drv's ``idle`` exists, and the lane bench starts every run in electrical idle. The
       idle bench (``benches/idle.py``) parks the data path in 200 ns of electrical idle with the
       slicer clocks running at tt, ss and ff, and compares 8 words after it, with a 7-bit run in
       word 3. It exists. The plan's stopped clock became a running one (R2-1).
   * - DR-4
     - serious
     - Training never aligned words. The PRBS7 checker is clean at any bit offset, so a word
       can arrive shifted, and the offset moves with the divider's start phase.
     - An ALIGN state sets a 0 to 15 bit slip in the RX gearbox, and the divider's reset is
       retimed to its clock.
     - div2 retimes its reset through two flops (block deck ``benches/serialiser.sp``). The
       logic bench case ``latency`` runs all 16 latencies with both divider phases, and the
       lane bench counts errors on the word boundaries that the logic found (project row
       ``word_alignment``). Both exist.
   * - DR-5
     - serious
     - The CI budget left out the doubled-load run, the faults and the per-run block
       characterisation, about 280 CPU-min in all, or 140 minutes on two cores.
     - A run table with measured CPU time, offsets by bisection, faults aimed at short benches.
     - Every command bench prints ``cpu_seconds``, and the measured run table is in the
       datasheet. The make target that times ``signoff run`` on two cores exists
       (``make two-cores``) but was not run; the whole run takes more than 200 CPU-min (listed
       in signoff/pending).
   * - DR-6
     - moderate
     - The lane started from its operating point with data held, so the early compared bits
       sat up to 33 mV low and the eye over the window read low.
     - The lane starts in electrical idle, leaves it, and warms up for at least 64 bits
       outside every window.
     - Lane bench figures ``eye_first_period_mv`` and ``eye_last_period_mv``, and the eye
       measurement's test with a known decaying offset. Both exist. The two periods now lie
       0.58 mV apart at ss and 0.86 mV at ss×2 (6.6 mV at ss before rx_afe's loads went to
       1.0 kΩ).
   * - DR-7
     - moderate
     - A 5-bit clk_dly cannot give 75 ps at ff with 3 ps steps at ss, and with 1 UI of range
       the eye can straddle both ends.
     - A 6-bit clk_dly with designed load capacitors, a range that always holds a whole eye,
       and a coarse-then-fine search that ignores runs touching either end.
     - The clk_dly deck prints the range at ff and the largest step at ss, held by rows of the
       project's configuration. The logic bench cases ``ends_low`` and ``ends_high`` put the eye
       across each end of the table. Both exist.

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
       ss and ff. The idle bench compares the words after idle at the bit lag that it found
       before idle, with the slicer clocks running throughout. Both exist.
   * - R2-2
     - serious
     - The delay code is trained once. A supply falling from 0.735 to 0.665 V after training
       moves the RX clock path's switched-load delay with no matching delay on the data
       path, and nothing re-centres the code.
     - A drift term in the timing budget and a re-centring of the delay code after DONE.
     - clk_dly at the tt process moves 25.3 ps at code 32 from 0.735 to 0.665 V and 16.1 ps
       from 0 to 100 °C (clk_dly deck with the supply or temperature moved), so the case
       holds. Re-centring exists, and the logic bench case ``drift`` follows 25 ps of drift
       without a payload error.
   * - R2-3
     - serious
     - A range of 1.75 UI holds a clean run that touches neither end only for eyes up to
       0.75 UI, so training can fail on a good wide eye at ff.
     - clk_dly's range is at least 2 UI plus two coarse search steps at ff (134 ps), with the
       3.5 ps step limit at ss kept.
     - The clk_dly deck, with rows for the range at ff and the step at ss, and the model
       bench's sweep of the clock-to-data skew over 1 UI at every corner (project rows
       ``skew_trained`` and ``skew_centre``). Both exist.
   * - R2-4
     - serious
     - One sequencer drives both dies. With separate resets the TX sends the alignment word
       while the RX is still searching, and the RX times out in ALIGN.
     - Separate TX and RX controllers with a synchronised request and acknowledge sideband
       that selects idle, PRBS7, the alignment word or payload.
     - Logic bench case ``resets``: the dies leaving reset far apart in either order and each
       die reset alone, with unrelated word-clock phases. It exists.
   * - R2-5
     - moderate
     - Payload words are not scrambled, so a long run of equal words lets the AC-coupled
       input decay below the slicer's residual offset.
     - Scramble payload words in the TX logic and descramble them after alignment, and size
       the coupling time constant for scrambled data.
     - rx_afe at ss after a 160-UI run of zeros keeps 10.7 mV at the pads (time constant
       81 UI), so the case holds for runs beyond about 186 UI. The scrambler exists, and the
       logic bench case ``zeros`` bounds the longest run of scrambled zeros.

Review of the logic and model plan
----------------------------------

The logic and the model were planned again after the first lane: two controllers joined by a
sideband, a scrambler, re-centring, and the forwarded clock running through idle. The table holds
the cases worked through that plan by hand against the specification and the first lane's
datasheet, with one slicer bisection timed. The plan was fixed as below, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R3-1
     - serious
     - The idle bench was priced with the clock stopped. With the clock running, the whole lane
       deck costs about 35 CPU-s a simulated nanosecond, so 215 ns of idle is 130 to 150
       CPU-min a corner, and CI would take four to five hours on two cores.
     - The idle bench keeps only the receiver input and slicers behind the transmitter front end
       and the route, with the slicer clocks from the bench. The model measures clk_dly at a few
       codes and interpolates. Every bench has a CPU share within a total of 200 CPU-min.
     - Every command bench prints ``cpu_seconds``, and the run table in the datasheet holds the
       measured figures. The clk_dly interpolation was checked against the 64-code deck (see the
       datasheet). The idle bench exists with the reduced deck. The slicer and idle benches
       take more than their shares (datasheet, run times), and so do the flow and its planted
       fault, which signoff/pending lists. The two-core timing target exists but was not run.
   * - R3-2
     - serious
     - The calibration-failure case injected +35 mV, but the built trim spans about ±45 mV at
       the pads, so calibration settled near code 57 and training finished: the case could not
       fail.
     - Inject an offset 15 mV beyond the model's own trim span in each polarity, and add a case
       5 mV inside the span that must calibrate.
     - Logic bench cases ``cal_high``, ``cal_low`` (counted in ``cal_fail_caught``) and
       ``cal_inside``.
   * - R3-3
     - serious
     - The scrambler was seeded at the start of payload, which the receiver only learns from an
       acknowledge that crosses a synchroniser 2 or 3 clocks late, while the data's own latency
       moves with the slip and the divider phase. At some latencies the keystream starts a word
       off and every payload bit is wrong.
     - The alignment word runs until payload starts. The transmitter seeds on the first payload
       word and the receiver on the first word after the alignment words. Payload framing
       (R4-1 to R4-3, R4-7) later replaced this with a start word (SOP) after the lead, at which
       both dies restart the scrambler.
     - Logic bench case ``latency``: scrambled all-zero and counting payload compared word by word
       after the descrambler at all 16 latencies and both divider phases, and after a
       re-centring burst.
   * - R3-4
     - moderate
     - The timing terms and 4 ps of drift came to 18.25 ps against the ±15.6 ps of a bare
       0.5 UI eye, the drift term left out the transmitter's data path on its own supply, and
       the re-centring interval came from the slowest drift.
     - Hold the timing budget against the designed eye, include the transmitter's drift with the
       two supplies moving apart, and set the interval from the fastest drift at a stated slew.
     - The timing budget in the datasheet, the budget script's timing and drift lines
       (``budget/link_budget.py``, run in CI), and the logic bench case ``drift``.
   * - R3-5
     - moderate
     - At ff the eye is 0.921 UI wide, so the gap between two eyes is about 5 ps, less than a
       two-code search step. When no coarse code lands in the gap, two eyes read as one clean
       run centred on the crossing, and CHECK fails on a healthy lane.
     - Offset both trims by about 15 mV during the search so that the gap spans several coarse
       steps, and never step coarser than two codes.
     - Model bench skew sweep: eight clock-to-data skews over one UI at every corner, each
       trained and compared with the model eye's centre (project rows ``skew_trained`` and
       ``skew_centre``).
   * - R3-6
     - moderate
     - A jump of the delay code from 62 to about 20 at ss removes about 116 ps at once, so one
       period of ck4r shrinks to about 134 ps and div2 can miss a count, moving the word boundary
       by two bits where a PRBS7 burst cannot see it.
     - The delay code walks one step a word clock in every state, overrides included.
     - An assertion in every logic bench case, and the RTL's development testbench.
   * - R3-7
     - moderate
     - The receiver changed the sideband code and flipped the toggle in one clock, so the
       transmitter could read a half-changed code, and after one die was reset a stale
       acknowledge could pass as idle on the wire.
     - Hold the code one word clock before the toggle, read it when the synchronised toggle
       changes, and copy the synchronised acknowledge into the toggle at reset.
     - Logic bench case ``resets``: each sideband change held back by 0 or 1 receiving clock at
       random from a fixed seed, the dies leaving reset far apart, and each die reset alone.
   * - R3-8
     - moderate
     - An order-23 scrambler gives runs of up to 23 bits, which droop 25% at ss with the 81 UI
       time constant, the whole ISI budget, and a 7-UI run bound would fail scrambled zeros
       within about 16 words.
     - Budget the payload eye with the 23-UI droop, and bound payload runs by what rx_afe
       holds (about 186 UI at ss).
     - Logic bench case ``zeros``: the longest run on the line during scrambled all-zero payload
       against the bound that the model's coupling time constant gives, and the budget script's
       swing lines, which budget the payload eye with the 23-UI droop on top of the ISI.

Review of the framing, clock-lane and bundle plan
-------------------------------------------------

After the first release the plan gained payload framing in blocks, a forwarded clock on its own
wire, the 16-lane bundle and a shorter CI run. The table holds the cases worked through that plan
by hand against the specification and the release's datasheet, circuits and logic. The plan was
fixed as below, and no limit was eased. The finding on the bundle (R4-8) belongs to work that is
not built yet and is not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R4-1
     - serious
     - The transmitter dropped its ready output at a burst request but still had to fill the
       block before its END header. A request at slot 40 of 256 then sends 215 words that the
       user never gave, about 1.3% of the payload at a 10 µs burst interval.
     - The ready output stays high until the transmitter has taken the block's last payload
       word, and is low only from END to the next SOP.
     - Logic bench: each of the 32 latency and divider-phase cases asks for a burst at its own
       slot (both ends of a block and every ninth slot from 5), and every case compares the
       words taken at the transmitter with those delivered one for one. ``make logic-sweep``
       asks for a burst at every slot at latency 0 and divider phase 0, and
       ``benches/logic.py --sweep all`` at every slot, latency and divider phase (8,192
       bursts, recorded in ``doc/results/logic_sweep.md``; outside CI).
   * - R4-2
     - serious
     - A transmitter die reset alone in mid-block sends idle and then a fresh lead while the
       receiver keeps counting its block. Idle words tie the headers' majority, the new lead
       and wrongly descrambled payload are delivered, and an END that the receiver never
       asked for leaves it in DONE with no payload.
     - A header is taken only within 3 bits of CONTINUE or END. Any other word at a header
       slot, or an END that was not asked for, is a counted loss of framing that stops
       delivery and asks for payload again. Because a header slot may lie up to 255 words
       away, the receiver also holds 12 words back and drops them when the acknowledge
       changes in a session without an END after it, which is what a transmitter reset does.
     - Logic bench case ``resets_tx_late``: the transmitter die reset alone once at random and
       at slots 1, 128 and 255 of a block, each a counted loss, no wrong word delivered, and
       payload resumed.
   * - R4-3
     - serious
     - The acknowledge of a request made during payload waits for the block's end, 9 to 264
       word clocks, against a 64-word-clock time-out, so most re-centring bursts end in ERROR.
     - A request made in DONE or RECENTRE times out after the acknowledge time-out plus 256
       word clocks (320 at the reset values).
     - Logic bench case ``cold``: after training, a burst asked for at slot 1 with every
       register but the re-centring interval at its reset value; the acknowledge came after
       261 word clocks with no ERROR and no word lost.
   * - R4-4
     - serious
     - The forwarded clock reaches the receiver with 40 to 57 mV a side at ss. An input offset
       dV moves the high time by dV / (2 pi f A), so the receiver's own untrimmed offset gives
       2 to 2.8% of duty error at 1 sigma and 6 to 8% at 3 sigma, against the 2% row and the
       2.5 ps duty term. A gain stage can't remove it, because the offset belongs to the pair.
     - The forwarded-clock receiver (clk_fwd) has a 5-bit offset trim on its input pair. Training
       counts each slicer's errors apart in the delay search and sets the trim from the
       difference of the two slicers' run centres, then by a successive approximation at each
       edge of the run, before the delay code is centred.
     - The duty bench ``clock_duty`` driven by the route's own clock at every corner, at the
       lane's draw and with 21 mV of input-referred offset of each sign, corrected to within 2%
       (rows ``forwarded_duty_trimmed``, ``_pos`` and ``_neg``, and the trim's reach, step and
       monotonicity), and at the four crossed corners outside CI;
       logic bench cases ``duty_plus``, ``duty_minus`` (8% each way at tt and ss, corrected to
       within one trim step), ``duty_range`` (ERROR with its own cause) and ``duty_override``.
   * - R4-5
     - serious
     - With the repairs CI still came to about 171 CPU-min before the clock lane, and the
       layout fault reran both dies' flow, the RX die's detailed route for about 20 minutes
       on one thread. CI took 71 minutes on 8 cores.
     - The layout fault reruns a flow of the TX die alone (bench ``flow_tx``); the flow runs
       with the cores it may use; the RX die's route was mended at its cause (design notes,
       Logic flow); the slicer bench and the block runs repeat less work.
     - ``make two-cores`` (the whole signoff run with its faults under two cores) and the run
       table of CI's own run, both in the datasheet's Run times.
   * - R4-6
     - moderate
     - The clock and data paths differ by a delay D of one to two hundred ps, not the 60 ps
       first assumed, so the sampler sees 2 sin(pi f D) of the TX clock's jitter: 0.65 to 0.88
       at 500 MHz. The timing budget had no jitter term.
     - D from the measured latencies at each corner, a jitter term in the timing budget with a
       stated PLL stand-in, and a sweep of the modulation frequency on the model.
     - The budget script's jitter and D lines and the noise bench's row ``sampling_jitter`` (met
       at tt, ss and ff after clk_fwd's first stage was resized, missed at one crossed corner and
       listed in signoff/pending); ``make jitter``: the model's transfer from 10 MHz to 2 GHz at
       tt, ss and ff against 2 sin(pi f D), and transistor lanes at tt with a 5 ps tone at
       100 MHz and a 1 ps tone at 1 GHz against the same lane without one
       (``doc/results/jitter.md``).
   * - R4-7
     - moderate
     - One bit in error in SOP leaves the receiver waiting for a lead until its time-out, then
       ERROR and a full training of about 1,300 word clocks.
     - The first word after a locked alignment run is taken as SOP within 2 bits of it. A
       word further off is a counted loss of framing that asks for payload again, never an
       ERROR.
     - Logic bench case ``errors``: SOP with one and two bits in error taken, SOP with three
       a counted loss; CONTINUE with one and two taken, with four a counted loss; END with
       two (case ``zeros``) taken; payload resumed with no wrong word.

Review of the delay line at crossed corners
-------------------------------------------

This fault was found in the built delay line, not in a plan: slow transistors with the capacitors
at their high end, which no locked corner pairs, with the code walked as the logic walks it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R6-1
     - serious
     - ss with capacitors at 1.2: clk_dly's loaded stages lost swing, ck stopped from code 41,
       and training hung.
     - 28 stages of at most 2.6 fF; code bits through RC.
     - Rows ``delay_walk_clocked`` and ``training_slow_high_caps``.
   * - R6-2
     - serious
     - The same crossing without mismatch: a 1.7% duty error at the input stopped ck from
       code 58, from 42 with 14 mV at clk_fwd.
     - Half-rate chains behind a divider, XNOR recombination.
     - Rows ``delay_walk_zero_mismatch`` and ``delay_walk_fwd_offset_*``.

Review of the user documents
----------------------------

Statements that a user needs and that only the design notes held.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R7-1
     - moderate
     - Tie cells simulated with the kit's SPICE view, or the RX released soon after power-up,
       fail the lane; the datasheet named neither.
     - Datasheet names the CDL view; rstb low 25 µs after vddc.
     - Start-up transient of the regulator.
