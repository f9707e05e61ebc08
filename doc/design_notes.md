# Design notes

Each entry records a failure met while the lane was designed: what failed, its cause and the fix. Figures are schematic, from the block decks in benches/ or the lane bench at the corner named.

## Route

### Skin branches went negative

Series R||L blocks fitted to the resistance alone gave a negative middle branch, because each block turns on as f squared. The skin model is now three parallel R-L branches fitted to the complex impedance rdc*sqrt(1+j*f/4GHz) with corners at 3, 15 and 100 GHz. Every branch is positive and the worst error is 8% up to 40 GHz.

### No pi in parameters

ngspice stopped with "Undefined parameter [pi]" on the branch inductances. The expressions use 6.2832 instead.

### Include not found

With a relative `--folder`, `benches/corner.py` gave ngspice a relative start-up folder while ngspice ran inside the run folder, so the start-up file that loads the OSDI model and sets the source path was never read, and `.include channel/interposer.sp` failed. The script now resolves the folder to an absolute path.

### Fit deck off by 0.013 dB

The first fit deck tied the aggressor ends to ground, which gave 2.675 dB where the bench gave 2.687 dB with the same resistance. The fit deck now terminates every end in 50 ohm as the bench does.

### Dielectric branches too narrow

R-C branches at 2 and 20 GHz held the loss tangent only within 38% from 1 to 60 GHz. They now sit at 1.5 and 25 GHz and are fitted from 1 to 40 GHz, within 12%.

## Clock receiver, divider and serialiser

### Receiver duty cycle with resistor-feedback bias

The first receiver biased each input inverter with 80 kohm from its own output. Its duty cycle read 55 % after 2 ns, because in large signal the bias follows the output average, not the trip point, and 80 kohm with 40 fF took several nanoseconds to settle. A replica inverter shared by both sides through 10 kohm now sets the bias, and the duty-cycle error is under 0.5 %.

### Reset retiming at ss

The retiming flops first used 1-fin RVT devices. At ss their 2-high NOR pull-ups resolved so slowly that the divider started two edges late and the serialiser bench read 45 errors in 80 bits, and at ff the operating point did not converge. The retiming devices are now LVT with 2-fin NOR pull-ups.

### Divider duty cycle

With a 3-fin NOR pull-up stack in the slave, q rose later than it fell and its duty cycle was 48.3 % at tt and 47.4 % at ss. A 5-fin stack overshot to 53 %. The stack is now 4 fins and the duty cycle is 50.6 % to 50.7 % at all corners.

### Stimulus buffer in the testbench

The kit's extracted BUFx2_ASAP7_75t_R needed about 13 Newton iterations a step because of its 10 micro-ohm straps, and the schematic view without junction geometry aborted within 0.5 ns. The testbench now copies the schematic view from the kit's CDL netlist, adds junction geometry and drives it through 50 ohm.

### Transient aborts after 3.7 ns

Runs with 0.5 ps steps aborted between 3.9 and 4.1 ns with a time step of 6.25e-25 s. Beyond 2^-28 s (3.73 ns) that step is finer than the spacing of double-precision time values, so time cannot advance. Runs longer than 3.7 ns use 1 ps steps, and the 3.2 ns receiver runs keep 0.5 ps.

### Clock stopped at its mean

Without hysteresis, a -10 mV offset on one input device made the receiver output fall about 1 ns into the stop, as the charge left on the coupling capacitors decayed against the offset. The restart then gave div2 one extra edge and its phase moved by one 8 GHz cycle. Two 120 kohm resistors from each output back to its own input node add about 27 mV of hysteresis a side, and with them the output holds its last state through the stop and the phase is kept at tt, ss and ff for either sign of offset (clk_rcv deck, held by rows of the project's configuration). Noise was not simulated.

## Driver and capacitive-resistive wire

### Far end overshoots with a strong driver

With a 60 ohm source the far-end differential overshot to 650 mVpp against a settled level of 280 mVpp and rang for about a UI. The route is unterminated at both ends, and a fast step through Cs launches a wave that doubles at the open far end. About 150 to 200 ohm of source resistance damps it. The final inverters were made strong (70 to 100 ohm) to keep the skew low, and a 100 ohm resistor was added in series in `crdw`.

### Operating point fails at the fast corner

The first Rp used two transmission gates in series for every code weight. With a segment switched off, its middle node connects only through off devices, and at ff (0 C) the operating point did not converge. Rp is now one fixed gate in series with the coded gates, which share a node that the fixed gate always drives. A node carrying only its wire-load capacitor (a leftover stack node) made the matrix singular in the same way and was removed.

### p/n skew of 3 to 6 ps at the slow corner

The true and complement paths were first split directly after the 3-fin input inverter. At ss that inverter could not drive the split, the cross-coupled keepers fought it, and the split nodes took about 100 ps to switch. A fanout-3 buffer was inserted before the split, the keepers were cut to a third of the split inverter and the pass gate was reduced to 4 fins. The skew is now below 0.8 ps at every corner.

### Common mode drops in idle

With both driver outputs low, Rp pulls both wires towards ground. The push-pull transconductor alone let the common mode fall 60 to 120 mV below its data level at tt, depending on its sizing, which the AC-coupled receiver would see as a step on leaving idle. A series pull-up gated by both driver outputs was added. It conducts only in idle and holds the idle level within 10 mV of the data level at tt and ss (10 mV low at ff).

### Time step too small at 1 ps

The bench stopped with "timestep too small" at the Rp code inputs when those inputs were driven directly by ideal sources and the step was 1 ps or 0.8 ps. Driving the code inputs through 1 kohm, as a logic output would, removes the failure.

### Driver deck stopped at ss

Rerun for the link budget's figures, the tx_driver deck stopped at ss with "timestep too small" at 8.869 ns, while the same deck as it stood before its bench buffer moved into the shared stand-in file ran through. Gear integration stopped at the same point. The deck now runs under KLU, which gives the same figures as the earlier deck to 1e-9 (far-end swing 298.5 and 230.1 mVpp, eye 262.3 and 196.5 mV at tt and ss).

## Receiver input and slicer

### Trim capacitors behind switches lost their binary weighting

The first trim put binary-weighted capacitors on the X nodes through PMOS switches. Every switched node is a local net and carries its 0.15 fF wire load, which is several times the 20 aF unit capacitor, so the low bits all weighed about the same. The trim now uses MOS varactors whose gate is the X node and whose source and drain are the bit line, so no new net appears. One fin switches about 45 aF at tt.

### Offset of 22 mV at code 32 and a reversed MSB step

With the xn varactors on the trim inputs and the xp varactors on internal inverters, code 32 tripped at -22 mV and code 31 sat above code 32. The varactor displacement current bounces the line that holds it, and the two sides had drivers of different strength. Both polarities now come from inverters of the same size, with pull-downs holding four varactor fins per fin. Code 32 now trips within 0.35 mV of zero at every corner. A sweep of all 64 codes on the slicer alone (DC inputs at 0.44 V, a development deck that is not committed) is monotonic, in steps of 1.55 to 2.40 mV at tt, 1.45 to 2.18 mV at ss and 1.68 to 2.79 mV at ff.

### Slicer too slow for 10 mV

With a 4-fin input pair at 0.40 V common mode, 10 mV took 41 ps at tt from the clock edge to mid-supply. All the output discharge current passes through the input pair and the tail, and the varactors load the X nodes. The pair went to 12 fins, the tail to 18 and the latch to 6 and 3. The rx_afe pull-downs moved to nmos_sram, which raises its output common mode to 0.44 V. At ss, 10 mV now reaches mid-supply in 24 ps and a tenth of the supply in 37 ps.

### Incomplete precharge

With 1-fin precharge devices the X nodes had recovered only to 0.44 V when the next rising edge came at ss, because of their varactor load. This leaves a memory of the previous decision. The X-node precharge is now 6 fins and the output precharge 3 fins, and the X nodes are back within 3 mV of the supply.

### Inverted rx_afe output

The first netlist drove outp from the inverter on the inp side, so outp fell when inp rose. Each inverter now drives the opposite output.

### Operating point failure in the slicer bench at ff

The partner slicer started with its clock high, so the operating point had to solve a latch in evaluation. At ff this failed with "timestep too small". Both clocks now start low and the partner's first edge comes before the sampling edge.

### Bisection results lost between transients

In the ngspice control section, vectors made by `let` belong to the plot of the latest analysis, and results from earlier codes were no longer found. The bench keeps the bisection state and results in `set` variables.

## SR latch and demux

### Kit flip-flop rejected by the device model

The DFFHQNx1 netlist names its devices M and gives W, both of which the OSDI model rejects, and it carries layout annotations after `$`. The testbench writes a copy into its run folder with the devices renamed to N and W and the annotations removed. ngspice reads includes before any control command runs, so the copy is made in the control section and the deck is then loaded again with the flip-flop lines enabled.

### Kit flip-flop does not converge

The extracted flip-flop failed its operating point at 25 C and 0 C, and with that fixed the transient stopped at 0.4 fs with "timestep too small" on the flip-flop supply. The likely cause is the extracted network, which joins capacitances well below one attofarad through resistances below one ohm. The testbench sets gmin to 1e-10, abstol to 1e-10 and itl1 to 500. The currents that matter here are microamperes.

### Shell commands mangled by the control section

A `shell` line in the control section loses its quotes and backslashes, and ngspice takes `>` as its own redirection and drops commas and anything after `//`. The sed commands that copy the flip-flop came out empty. They now sit in comment lines starting with `*prep`, and the control section pipes those lines to sh.

### Output margins of -10 ns

The first margin check added the transition flags of the four outputs. Where two outputs switched in the same time step the flag was 2, and the time of the last transition came out doubled. The flags are now combined with `gt 0`.

### Stand-in StrongARM three times too slow

The first stand-in sampled its input in a flip-flop and fired NANDs from a delayed clock, so its outputs fell 61 ps after ck at tt and 81 ps at ss. The lane's StrongARM falls after 12 to 20 ps at tt. With the slow stand-in, d changed after the demux sampled, which is the other bit order from the lane's. The stand-in is now a NAND pair fired by its clock directly, with A slowed to the lane's StrongARM at 5 mV and B at the speed it has at 100 mV.

### Sampling too close to slicer A's data

With one inverter in the demux clock path, the demux sampled between 10 and 1 ps before the ckp edge (aperture deck, tt, clean pins; the aperture and probe decks were development decks and are not committed). The lane's StrongARM at 5 mV plus sr_latch changes d 7 ps before the ck4r edge at tt and 3 ps before it at ff (StrongARM probe deck with the lane's slicer and div2), which at tt falls inside that interval. Three inverters move the sampling about 17 ps later at tt, to 7 to 16 ps after the edge.

### Outputs late with doubled wire loads

The output latches first opened on the three-stage clock. At ss with every wire load doubled, q0 then changed only 30.0 ps before ckp rose, against the 30 ps the flip-flops need. The output latches now open on a one-stage clock of their own and close before the hold and capture latches reopen. The same run gives 62.1 ps, and 73.4 ps with normal loads.

### Operating point lost with div2 and demux together

At ff, div2 with one demux on its outputs ended gmin and source stepping with NaN on every node, although each block converges alone. The testbench starts the transient from zero node voltages (`uic`). A lane deck with the same blocks can meet the same failure at ff.

### Sampling point moved by the sweep's own load

An aperture sweep with 25 demux instances on one div2 put the sampling point about 20 ps later than a sweep with 13 instances, because the load slowed div2. The aperture is now measured against the demux pins, with clean ckp and ckn pulses that do not depend on the number of instances.

## Clock delay

### Overloaded stages at ss

A first chain of 12 stages with up to 5 fF per stage lost the first short clock pulse at ss for codes above 47 and amplified any pulse-width error along the chain. The stage time constant at ss was close to the 62.5 ps half period, so a stage never reached the rail before its next edge. The range was spread over 16 stages with at most 3.8 fF each.

### Series resistor per stage

A 1.5 to 3 kohm resistor after each inverter brought the ss-to-ff range ratio from about 1.25 down to 1.07 to 1.15, because R times C does not move with the corners. The exponential edges then failed to settle within a half period at ss, and the chain swallowed pulses at code 63. The resistor was dropped, and the remaining ratio of 1.22 is absorbed in the step margin.

### Floating differential slots

One switch between a capacitor on the p stage and one on the n stage halves the switch count. The p and n stages do not switch at the same instant, however, so the slot loaded one edge more than the other and the duty error reached 13 % at ff. Each chain now has its own grounded slots.

### Rise against fall at ss

With 4-fin pull-ups the outp high time at ss, code 63, was 4.3 ps longer than the input's (3.4 % duty error), because the pull-up is the weaker device at ss and the loaded chain amplifies the difference. The pull-ups went to 5 fins, which cut the difference to 0.3 ps on the same test bench.

### Duty error gain at ss

With 0.95 fF units and only a 1-fin cross-coupled pair at the output, the duty error still reached 17 % at ss, code 63. The heavily loaded chain amplified the input driver's small duty error several times over. Cross-coupled 2-fin pairs at stages 4, 8, 11 and 15 and at the output buffer reset the duty cycle along the chain, and the duty error is now below 0.9 % at every corner.

### Bit weights

Stages that feed a cross-coupled pair move the delay about 9 % more per fF. With those stages mostly in c4, the steps at codes 15 to 16 and 47 to 48 reached 4.8 ps at ss. A first trim taken from single-bit weights overshot, and code 31 to 32 went to -1.5 ps, because bits loaded together add more delay than the sum of each alone. The final trim was fitted on the carry steps themselves.

### Counting edges from time zero

A delay longer than a period was first measured by pairing the n-th input rise with the n-th output rise. A start-up pulse lost in the chain shifted that pairing by one period and gave delays 125 ps too long. The bench now follows each edge stage group by stage group, so no hop is longer than a period.

### Solver time

With 64 instances, the default Sparse 1.3 solver took ten times longer than device evaluation. The deck selects KLU with `.option klu`.

### Chains too slow on the clock rail

Moved onto the regulated rail (0.567 V at ss against 0.665 V), the lvt chains with their slots unchanged stalled at ss: at code 52 stage 12 stopped switching within the first clock periods and the chain stayed static, and the deck reported 47 failed measurements. Slots cut to 0.78 of their size brought back every code, but four stages took up to 93 ps at ss, the largest step was 3.69 ps, and with doubled wire loads a four-stage hop passed the deck's 100 ps. The stages' own delay on the lower rail had taken the room that the slots need within a half period. The chains are now slvt, which cut the code-0 delay at ss from 198 to 159 ps and the longest four-stage hop to 82 ps (85 ps with doubled loads).

### Bit weights on the rail

With the chains on the rail and a larger stage driving the output buffer, c1 weighed 4.65 ps at ff against 5.95 ps for twice the least bit, and the steps where c1 turns on and c0 off fell to 1.2 to 1.5 ps while the carries into c2 reached 4.6 ps. After the change to slvt c1 weighed 6.11 ps at ss against 5.45. The slots were scaled by 1.035 for the range at ff with doubled loads (132.8 ps before), c1 was set from the mean of the two corners' ratios, and a first c2 trim of -3 % was undone when it moved the largest step to the carries into c3. That left 3.36 ps at ss but 3.54 ps at tt, where c2 turning on under c5 and c4 weighs more. c2 at -2 % with c3 at -1.4 % gives 3.15 ps at ss (3.08 ps with doubled loads), 3.33 ps at tt and a range of 147.2 ps at ff (138.5 ps).

### Level restorer on vdd

The output stage on vdd sees an input that swings only to the rail, so its pull-up turns on at a point of pb's edge that moves with vdd. With the 10/8-fin lvt stage and the 5/4-fin pb stage a 10 mV step on vdd moved ck by -0.39 ps at ss on its own, against -0.03 ps through the regulator. pb's stage went to 12/10 fins (-0.39 to -0.36 ps in all) and the output stage to slvt at 24/16 fins (-0.27 ps), which left ck high for 53 to 54 % of the period, because the pull-down's gate reaches only the rail. 18/28 fins bring the high time to 49.8 to 50.2 % at ss and ff with the same sensitivity.

### Delay deck's operating point with the regulator

The deck first fed the 64 instances from an ideal copy of a regulator's output. The operating point failed at ff, and at ss the transient operating point settled with the rail at 11 mV, so every code failed. The regulator's level is now found by an operating point with the delay stages unpowered, and a plain source at that level feeds them.

### Clock stopped at the upper codes with slow devices and high capacitors

With ss models, 0.665 V, 100 °C, every capacitor at 1.2 and the resistors at 0.8, the 16-stage chain stopped ck at the upper codes while the code walked up one step a word clock from the route's clock through clk_fwd at duty code 16 and the lane's draw. ck's high time grew from about 52% at code 33 to 68% at code 40, ck lost edges from code 41 and stopped from code 49 (a development walk of the whole RX on the route's clock, 1 ns a code). Nominal capacitors stopped it from about code 51. At code 63 each stage took about 25 ps and carried up to 4.4 fF, so its gain at 8 GHz fell below one: the swing shrank from stage to stage while the stages' DC gain multiplied any duty error, until a stage stuck at a rail. The locked ss corner takes the capacitors at 0.8, which hid it. The chain now has 28 stages with at most 2.6 fF each (at code 63), refitted as below. The delay_walk bench holds the walk as a row at that crossing.

Tried first, on a development deck of clk_fwd driven by the route's swing as a sine, clk_dly and its loads at that crossing, none of which is kept:

- Cross-coupled pairs at every stage or every other stage, or 4-fin pairs every four stages: ck still stopped at codes 55 and 63. The pairs hold the chains complementary but do not restore the swing.
- AC coupling into two to five stages, biased from a replica inverter or by a resistor from the stage's own output: with 14 mV of offset at clk_fwd's input the high time at code 47 fell from 89% to 49 to 56%, but at code 63 with no offset the chain lost most edges, because the coupling took swing from stages that had none to spare.
- Unloaded inverters after every second or fourth loaded stage, and 10 or 20 kΩ from every node to a replica's trip point: ck stopped from code 47 with 1% of duty error at the input.
- 24 stages: every code ran on the development deck, but the whole-RX walk dropped edges at codes 56, 58 and 62 with ck high up to 79%, and 1% of duty error at the input stopped codes 62 and 63. 28 stages left 38% at those codes, and 32 stages 35% at about 30 ps more delay at code 0 at ss.

### Dropped edges at the walk's carries

With 28 stages the delay_walk bench at ss with capacitors 1.2 lost a ck edge and a count of div2 at codes 54, 58, 60 and 62, each a step that closes several slots. An open slot's plate follows its stage up to the rail, so a switch closed while its stage is high pulls the stage down by about a fifth of its swing, and the disturbance grew along the chain. Each code bit now reaches its switches through 20 kΩ and 5 fF, whose edge of about 100 ps (c0) to 300 ps (c5) lets the plate discharge over a few cycles, and every code runs there (ck high at most 64.7%). A slower edge (50 kΩ and 8 fF) lost code 62 again (75% high): a half-closed switch makes its slot a lossy load, which takes gain from stages that have little. With the resistors at 1.2 as well, the steps into codes 60 and 62 still lost an edge; the half-rate chains below clock every code there.

### Slot weights of the 28-stage chain

The first 28-stage fit gave the bits' weights from the code 0 to 63 delays at ss, tt and ff by least squares: against the least bit, c1 weighed 5 to 9% more than twice, and c2 to c5 5 to 9% less than their binary share, so the steps into c1 reached 3.3 ps at ss and the carries into c2 fell to 1.5 ps. Each slot was scaled by the mean of the three corners' ratios and all of them by 1.08 for the range at ff with doubled wire loads, which loses 9% of the range there against 6% with 16 stages. On the delay deck that gives 151.2 ps of range at ff (138.2 ps with doubled loads) and a largest step of 3.30 ps at ss (2.84 ps with doubled loads). 2-fin switches in place of 3 lost 9% of the range at ff.

### Half-rate chains behind a divider

The 28-stage chain still stopped ck at ss with the capacitors at 1.2 once the lane carried no mismatch: the forwarded clock reached clk_dly 51.45% high, and the chain grew that into a stopped ck from code 58 (from code 42 or 44 with 14 mV at clk_fwd's input, untrimmed at duty code 16). The lane's own draw had hidden it: its TX clock receiver's offset cancelled the TX's duty error, and the walk ran every code. On a development deck (one clk_dly at code 63 at that crossing, its inputs from a 4/3-fin inverter on a pulse of set duty), an input 47% or 53% high stopped ck. These attempts, none of them kept, did no better:

- 32 stages with equal slots, 63 slot units at most two a stage: stopped at 47% and 53%.
- 40 stages: 47% and 53% became 33.7% and 64.8%, 44% and 56% stopped.
- 8/6-fin stages with the slots 1.55 times larger: stopped at 47% and 53%.
- A 3/3 or 6/5-fin inverter after every loaded stage, so that each is driven by a sharp edge: 47% became 32.4%, 53% became 67.5%, 56% stopped, and code 0 slowed by 140 ps at that crossing.
- The same chain without its cross-coupled pairs: stopped at 50%, because the pairs are what cancel the chains' own rise against fall.

A chain whose stages settle within a half period at code 63 there needs stages far faster than a switched load of the range allows, so the chains no longer carry the 8 GHz clock. A divide-by-two of two latches on inp and inn gives I and Q at 4 GHz, each exactly half high, four chains carry I, Ib, Q and Qb with the same slots, and an XNOR of I and Q gives back ck with inp's rising and inn's rising edges. The input's duty then reaches ck at unit gain: 44% and 57% at the input gave 43.3% and 56.1% at code 63 on the same deck. A first latch with one keeper pull-down of 2 fins, to break the latches' balance at start, put 2.4 ps between alternate periods, so both halves are alike. A first XNOR of stacked pull-downs, built in both stack orders, left the delay deck's transient operating point at NaN under KLU at ff, while the old chain's deck ran; each output is now two transmission-gate multiplexers, one selected by I and one by Q, on a node that is never left floating. The divider and the multiplexers add about 30 ps to code 0 at ss. The delay_walk bench now also runs without mismatch and with ±14 mV at clk_fwd's input; on the 28-stage chain those walks clocked 58 and 42 codes, on the half-rate chains all 64, and so did ±21 mV and duty codes 0 and 31 in development runs.

The model bench's block runs then needed longer holds: at that crossing the in-situ run found no edge launched after the duty code 0 hold's settling that arrived before its end, because code 15 now takes 347 ps there, so each hold gained half a period or a period. The idle bench's two holds at duty code 16 then gave fewer than four settled edges at ss in CI's run of commit 9c3d3cc, after half a period more each; they now hold a period more than that, 7.5 and 9.5 periods. The transmit block run at that crossing had stopped on a check of its own: a lone bit of the TX driver reaches under half its swing at mid-bit there, which it read as the driver going back to idle. It now takes a bit as idle only when the output stays under a quarter of the swing through the whole bit, and the model bench trains there. The noise bench read two periods, in which a node of the half-rate chains may cross its mid level only once, and stopped at tt; it reads three.

On the half-rate chains the least bit weighed 0.90 of its binary share at ss and ff against 1.01 for c4, so the carry into c4 was the largest step at ss (3.66 ps). Each slot was scaled by the mean of the two corners' ratios (c0 from 1.092 to 1.218 fF).

### Delay deck stalled at its first time step

With 28 stages, and with 16 stages and a longer transient, the clk_dly deck stopped on its first time step ("timestep too small", on the chains' input) after its operating point with the rail source altered to the regulator's level. Gear integration and dropping KLU did not help. The deck now feeds the chains from a source at 0.852 of vdd, the regulator's level with the lane's load, and starts from a transient operating point.

## Lane testbench

### Behavioural latches crept toward mid-supply

The first twins of div2, ser_mux2 and demux2 copied an analog level from stage to stage through gated current sources. Each transfer lost a few millivolts, and after a dozen cycles the quarter-rate clock swung only 0.24 to 0.46 V. Every stage of a twin now restores its target to a rail through a smooth threshold before the next stage copies it.

### Gated twin nodes had no operating point

A twin latch node is held only by its capacitor while the gate is closed, so the operating point was singular and gmin stepping failed. A 1 Gohm leak on each held node defines the operating point and is far too weak to disturb a held bit.

### Kit buffer cells stalled the operating point

With the extracted SPICE view of BUFx2_ASAP7_75t_R between the bench's data sources and the serialiser, the operating point ended in NaN on the buffers' parasitic nodes, and where it converged a 0.4 ns transient took 90 CPU seconds. The bench now writes the schematic (CDL) view of the kit cells into its run folder, which runs in a fraction of a second. The bench data streams and the flip-flop loads are outside the IP, so the missing cell parasitics only touch the stand-ins.

### Pulse clocks stopped the time step

With a trapezoidal PULSE source for each side of the bench clocks, ngspice stopped with "timestep too small" at a corner of the pulse, every run at the same clock edge. The bench clocks are now a square wave built from the first, third and fifth harmonics with Lanczos factors, which has 15 ps edges from 10% to 90% and no breakpoints.

### Ideal code sources on gates

Register bits driven straight from ideal sources onto transmission-gate gates stopped the time step at 1 ps steps. Every static control in the lane bench now reaches its pin through 1 kohm, as a register output would.

### Data sources straight on the buffer gates

A lane run stopped with "timestep too small" 0.4 ps before a corner of a data source's PWL, with the source's own branch current named as the trouble. The source drove the kit buffer's gate directly, so its branch current was the gate's displacement current, which did not converge as the step shrank toward the corner. Each data source now reaches its buffer through 50 ohm, as a bench generator would.

### Supply noise stalled the time step under KLU

The first noise decks put a PWL source in series with each die's supply source. The TX run went through, but the RX run crawled at 1.3625 ns, and with another seed it stopped at 1.3695 ns with "Timestep too small" on the node xrx.ck, just after ck's first rises once the RX divider ran. The same instant passed without noise. A B source in place of the PWL (no breakpoints) stalled at the same place, shunt resistors on every node (`rshunt`) moved the stop to a TX driver node at 1.357 ns, and the sparse solver passed it. The stall came from the extra branch under KLU, not from the waveform. Each noisy supply is now a single PWL source whose values are the supply's level plus the noise, so the matrix keeps its plain form, and the RX deck passed 1.4 ns in 39 CPU-s under KLU.

## Measurements

### Energy checks hidden by the default tolerance of pytest.approx

An end-of-window interpolation fault that moved an integral by 0.7% still passed the energy tests. pytest.approx allows an absolute error of 1e-12 by default, which is as large as the energies themselves when they are given in joules (7 pJ is 7e-12). The energy tests now compare through a helper that sets abs=0, so only the relative tolerance applies. Keep abs=0, or work in pJ, in any new test on energies or times given in SI units.
### Receiver order taken from the twins

The twins were swapped for transistors in steps at tt: clk_rcv, then div2, ser_mux2, the driver blocks, rx_afe and the slicer, each step with the blocks before it. From the step with the transistor div2 on, every run read 64 errors in 254 bits with an eye of 230 to 360 mV. The bench interleaved the four demux outputs in the order that the twins' timing gave, and the transistor div2 is about 40 ps slower than its twin, so one stream sat a word off. The bench now takes the order that the transistor blocks give (q2, q0, q3, q1), and the whole transistor lane reads no error at any corner. The twins are kept for bring-up only and keep their own timing.

### Operating point of the whole lane

With every block on transistors, the operating point failed in gmin and source stepping with singular-matrix warnings on internal nodes of the slicers, the demux and the delay line, although each block converges alone. The many latches have no unique DC solution. The bench now takes its operating point from ngspice's transient operating point (`optran`, 1 ns at 5 ps steps with the sources held), which settles the latches as a power-up would.

### Lane too slow for CI

The first all-transistor runs cost about 80 CPU seconds a nanosecond with 0.5 ps steps, so a corner took over 30 minutes. KLU, 1 ps steps and a shorter set-up (reset at 0.5 ns, idle released at 1 ns, five delay codes in the sweep) bring a corner to 17 to 20 CPU minutes. The 1 ps step moves the slicer-input waveform by at most 13.5 mV (2.9 mV rms) against 0.5 ps over the first 4 ns at tt. Steps of 2 ps moved it by up to 49 mV and were rejected.

## Model, block runs and training

### Testbench clocks half a period early

The first training and replay testbenches started their bench clocks half a period before the source crossing, so every rising edge of the model's clocks came 62.5 ps earlier than the transistor bench's. Training still finished, because both clocks moved together, but the dividers started on other edges than on transistors. At ss the transistor lane then read no errors at a bit lag two bits away from the word boundary that the logic had found (`word_offset_bits` 14), while at tt both dividers moved by one edge alike and the words still lined up. The clocks now rise on the source crossings, and the model's first ck4 and ck4r edges lie within 1 ps of the transistor lane's at ss (934.1 against 935.0 ps, 999.2 against 999.3 ps).

### Reset released next to a clock edge

The lane's reset at 0.5 ns crossed mid-supply 6.9 ps after a ck8 edge at tt and 2 ps after one at ss, and the RX reset was 11 ps from a ck edge at tt. The transistor lane and the model could then start their dividers on different edges. The TX reset is now released at 0.556 ns and the RX reset at a time set for each corner, because the delay line's code-0 delay moves 74 ps between ff and ss and no single time leaves 40 ps. The block runs measure the margin at every run (47 to 62 ps at tt, ss and ff).

### The end of the transmit record

The driver went on sending bits after the last bit that the transmit block run records, so the driver fit saw 0.38 V rms of error over the last 0.5 ns and its error doubled to 125 mV rms. The fit now stops one UI after the last recorded bit.

### Route taps slow to apply

With the route as 512 taps on the 1 ps grid, the model spent 0.46 s of every 1.9 s logic-bench run convolving the route in Icarus, and the logic bench took 101 to 141 CPU-s against its 2-minute share. The taps now lie 4 ps apart, linear in between, as the fit already found them, and the convolution takes a quarter of the time. The logic bench takes 79 to 92 CPU-s.

### Step response that never settled

The slow part of the input stage's step response was first taken from the analytic poles alone. It missed the numerically stepped response by about 0.5 mV at the end of the 1 ns grid, because of the route's long taps, so the fast part never fell below the threshold and the model stopped. The coupling term now meets the numerical step at the end of the grid.

### Icarus limits met in the model

Icarus 13 rejects a `return` in a function that is called from inside a fork, unpacked array arguments of functions, and a `case` on a `string`. The model's functions assign to their own names, the tables are read through two functions of their own (`delay_at`, `trim_at`), and the parameter reader compares fixed-width vectors. Listing rtl/link_pkg.sv twice gives only "syntax error", and `$isunknown` of a concatenation and `$countones` of an expression give wrong answers, which the reset test avoids.

### Input stage not at its DC point after optran

ngspice's transient operating point leaves rx_afe's outputs near 0.69 V, against 0.44 V at a true DC point, and the common mode then drifts down during the first 1.5 ns of data in the transmit block run. The slicer block runs therefore start from a DC operating point. The lane bench starts from optran as before. Over its trained window at ss the eye over the first PRBS7 period (231.9 mV) still lies 6.6 mV above the eye over the last (225.4 mV), more than the 3 mV that the warm-up was sized for, so the lane's warm-up is listed in signoff/pending.

### Demux capture taken at its clock node

The model first took demux2's capture at the mid-supply fall of its capture clock ckb_l, 26 ps after ck4r rises at tt. At ss with doubled wire loads that put slicer B's new decision 7 ps ahead of the capture, so the model's receiver read its four bits in another order than the RX gearbox assumes, and training stopped in SEARCH with errors at every delay code. A deck of sixteen demux2 units with their data 3 ps apart shows that the latch takes its input 11 ps (tt) to 22 ps (ss with doubled loads) before that node crosses mid-supply, because the pass gates stop conducting while the clock is still falling. The model now adds this to the node timing of the rx_clock run, training finishes at ss with doubled loads, and the transistor lane there reads no error on the trained word boundaries. With the first slicer sizing the capture lay only about 13 ps ahead of slicer B's next decision at that corner; the present slicer decides about 4 ps later at ss (datasheet, doubled wire loads).

### Transmit stimulus taken from the mismatch draw

The transmit block run took its random bits from the mismatch draw's own seed, so a lane run at another draw changed its stimulus too. At draws 10 and 15 the bits gave only 12 and 11 data edges at the slicer input against the 16 that the fit needs, and the block runs stopped (tx_clock and transmit at tt, commit 0b191b6); the lane's own draw had exactly 16. The transmit run now sends a fixed designed sequence (an 8-bit lead, 24 ones, a 12-bit middle, 24 zeros and a 12-bit tail, 20 edges at the slicer input), no seed reaches a stimulus, and `--draw` picks the draw alone. The lane's model part then ran at draws 1, 2, 4, 10 and 15 at tt with 1308 word clocks of training at each. At the lane's own draw the fitted crdw zero moved from 70.0 to 64.1 ps and the driver's edge from 14.5 to 13.5 ps, training at tt moved one delay code (35 to 34), and the transistor lane's trained instant moved from 0.16 to -2.77 ps off the eye's centre, within the 6 ps row.

### Nodesets on nodes that only a source holds

The slicer and demux block runs start each transient from `.nodeset` lines taken from one operating point. The first such deck stopped under KLU ("The needed element doesn't exist in the matrix"), because nodesets were written for supply nodes that only a grounded voltage source touches, where the matrix has no diagonal element. Nodes held by a grounded source are now left out.

### A lone demux unit on the shared source

The demux capture deck ran sixteen demux2 units on one 100 ohm clock source. Run one unit a deck, a lone unit on 100 ohm saw a faster clock edge and its capture moved by about 0.5 ps. Each unit's clock now comes through 16 x 100 ohm, and the capture lies 0.26 to 0.30 ps from the sixteen-unit deck's, against the 3 ps spacing of the units.

### Trips off by a time step in a shared deck

With nine slicer pairs in one deck at 1 ps, two trim-table trips at ff lay 0.2 to 0.4 mV from the values that the same deck gives at 0.25 ps (code 0 at -98.2 against -97.8 mV). Each slicer pair now runs in a deck of its own, which gives the same trips at 1, 0.5 and 0.25 ps and with a reltol of 1e-5.

### Training at 1,202 word clocks after the search from the middle

The first search from the table's middle cut the scan from 32 probes to 12 at tt, but training from cold still took 1,202 word clocks (logic bench parameters at tt, working tree of commit c6b6b2e), because the duty step's 18 probes took 538 word clocks and every fixed wait was as before. Each wait was then measured on the model: a trim reaches the vote's ones count in the third word clock after it, and a change of the delay code has left the error count from the fifth, with the code stepped by about one UI between clean codes from 2 to 54 at tt, ss and ff (the delay's own length moved neither). The waits now cover those latencies and no more, a probe decides on its last word as that word is added, and the duty step puts up each next trial with the decision. Training then took 984 word clocks at tt. Alternating sides on every probe was not tried in RTL: the delay code walks one step a word clock, so the walks between sides grow by two codes a probe, about 400 word clocks over the 20 probes that an eye at the edge of the middle needs.

### Scan walked across the table for one slicer's inner end

With the data delayed 46.9 ps at tt, code 32 was clean for slicer A alone, so the run was seeded at code 30 and followed down to code 10 first. Slicer A's run still had no end above the middle, and the scan walked 24 codes back up to probe code 34, then 23 down again to the duty step's first edge: 1,053 word clocks against 968 to 996 at the other skews. The scan now bounds each slicer's run on the side of the middle before it follows the run outward, and the duty step starts at the edge nearer the scan's last probe, which gave 996.

### Standing request missed at the TX's start

With the RX's reset wait cut from 16 to 4 word clocks, the development testbench's latency cases that release the TX 5 word clocks after the RX ended in ERROR with the wake's cause. The RX's first request toggle reached the TX on the last cycle of its synchroniser's fill, which set the served toggle from the old value, so the new toggle read as already served and was never acknowledged. The same happens with the longer wait whenever the TX leaves reset about 15 word clocks after the RX. The TX now serves the standing request once its synchroniser has filled, whatever the toggle reads, and each change after it.

## Slicer bench

### Trim span short of 40 mV with mismatch

The first slicer bench runs at tt found the trim's span at the pads down to 38.5 mV from mid-code for some mismatch draws, against 40 mV, while the nominal receiver spanned 43 and 45 mV. The draws that lose span lose it on both slicers of a receiver alike, so it is rx_afe's gain that moves the span referred to the pads. The varactors now go 1, 3, 6, 12, 24 and 48 fins instead of 1 to 32, with two fins in each centring device. That lengthened the span by about 16% rather than 50%, because the extra fins also load the X nodes that they trim, made every other code step twice as large, and made slicer B decide 4.3 ps later at ss (block run slicer, 40.5 against 36.2 ps).

### Trip points moved by the partner slicer

The span then depended on what the other slicer did. With the partner evaluating and starting to precharge as the measured slicer sampled, the nominal receiver's trips at codes 0 and 63 lay at -50.2 and +48.1 mV at tt, and with the partner's clock held low at -45.1 and +43.0 mV. A partner that has just decided kicks the shared rx_afe output back as it precharges, by an amount that follows its own decision, and at codes 0 and 63 that decision follows the test level, so the kickback entered the span. In the lane this kickback is intersymbol interference that the eye already contains. The bench now holds the partner's clock low for every trip point at the pads, and clocks both slicers as the logic's calibration does only for the calibration search. The trim's own reach, 43 mV at tt and 42.4 mV at ff, was then too close to 40 mV, so rx_afe's load resistors went from 1.2 to 1.0 kΩ: its gain one UI after a step is now 1.24, 1.02 and 1.50 at tt, ss and ff (rx_afe.sp), and the nominal trips at codes 0 and 63 lie at -53.0 and +50.7 mV at tt and -54.1 and +51.8 mV at ff.

### Operating point lost at ff with the clocks high

The slicer bench first held both clocks high at the operating point, which converged in a third of the Newton iterations. At ff one calibration round of twenty receivers then failed its operating point (gmin stepping, source stepping and the transient operating point all gave up at rx_afe's input node). Both clocks are now low at the operating point, as in the block runs, and each slicer makes one short decision of its own before its 62.5 ps of precharge.

### Slicer still regenerating when read

At ss a slicer whose input lies within a fraction of a millivolt of its trip point has not resolved 55 ps after it samples, and its SR latch can still be following a late decision when the clock falls. The bench read this as a failed run. It now takes the way the slicer's outputs have split as the decision, and keeps the SR latch only as the slicer's load. At ss with fast passives one slicer's outputs had still not split by a millivolt when read, and the bench stopped again; any split, even none, is now taken as the decision, because either answer keeps the trip point inside the bisection's last step, and only outputs that never left the supply fail the run.

### Bench time

With a 1 ps step everywhere, four seeds took 143 CPU-s at tt, about 12 CPU-min for 20. On that clocking, at tt with two seeds, a 0.5 ps run gave the same codes and trips as 1 ps, while 2 ps moved trips by up to 0.5 mV and one calibration code by one step. The residuals, which the limit judges, keep the 1 ps step, and the calibration search and the span trips take 2 ps. Each slicer has a receiver of its own for the pad steps, because a second pad level within one run leaves about 2% of the first on the coupling capacitors.

## Idle bench

### Slicers silent for the first word after idle

In electrical idle tx_drv holds both outputs low. When data resumes the driver's common mode steps from 0 to mid-supply, and crdw's series capacitors carry the step onto the wires: in an idle bench run at tt, made before rx_afe's load resistors went to 1.0 kΩ, the far-end common mode moved from 375 mV late in idle to 447 mV over word 1, against 417 mV with data. rx_afe's coupling passes the step to its inverters, whose common-mode gain pulled the slicer inputs' common mode from 451 mV down to between 29 and 350 mV over word 1. Both slicer outputs then stayed at the supply for up to nine bits, so the SR latches kept their last state, although the differential input was already 95 to 150 mV. Word 1 carried 3 to 5 errors at tt, ss and ff, and every later word was clean (`first_clean_word` 2 against the limit of 3). A driver that holds its common mode at mid-supply in idle, or more common-mode rejection in rx_afe, would remove the word-1 errors. Neither is built, and the datasheet lists the word-1 errors as a limitation.

### Time step in idle

A 20 ns prototype of the idle deck took 4.2 CPU-s a simulated ns at a 1 ps step and 1.6 at 4 ps. Steps of 6 ps and more ended in a singular matrix with the slicer clocks running, whatever the solver and the options, and 5 ps took more Newton iterations than 4 ps. The bench holds 4 ps throughout. At tt its decisions before and after 10 ns of idle were the same, bit for bit, as at 1 ps.

## Corners and wire loads

### Delay range short with doubled wire loads at ff

The new row that holds clk_dly's range at ff with every wire load doubled read 133.4 ps against 134 ps: the doubled wires dilute the switched slots (142.2 ps with normal loads). Every slot is now 4% larger, which gives 139.1 ps at ff×2, and the largest step at ss grows from 3.15 to 3.27 ps against 3.5 ps.

### Delay deck too short for the slowest code

With the larger slots, the clk_dly deck at ss×2 lost the falling edge of codes 61 to 63, whose delay then ran past the deck's 700 ps window, and the deck stopped with three failed measurements. The window is now 760 ps.

### RX reset release keyed by the corner's name

At the slow and cold crossing the block runs stopped because the RX reset crossed mid-supply 32.7 ps from a delay-line edge, closer than 40 ps. The release time came from a table keyed by the corner's name, while the delay line's speed follows the crossing's temperature and supply. The block runs now find the gap between two code-0 edges with a short run of the clock path and centre the release in it; the margin is 62.4 to 62.5 ps everywhere, and the locked corners' figures did not move.

### Clock receiver deck at ss with fast passives

The clk_rcv deck stops at its first time step at ss with rscale and cscale 0.8 (every node nan, "Transient op failed, timestep too small"), while the serialiser deck and the lane, which hold the same clk_rcv, run clean there. Four changes to the deck's solver were tried at that crossing with `benches/corner.py` on 2026-12-21. KLU ran the whole deck (duty error 0.20%, the divider's phase kept at both offsets) and kept the locked ss figures, but then the crossing of ff with rscale and cscale 1.2, which passes with Sparse 1.3, lost its stopped-clock transient. Gear integration, a 1e12 ohm shunt on every node (rshunt) and a gmin of 1e-11 all failed as before. The deck keeps Sparse 1.3 and the finding stays open.

### Crossed corners run on a moving tree

The first crossed-corner runs started while the slicer, rx_afe and the residual-offset bisection were still changing, and their lanes at ss failed in the bisection that was being rewritten. All crossings were run again on the circuits as they now stand, and `doc/results/crossed.md` holds only those runs.

## Payload framing

### TX framer that never started

The TX framer first never left its idle phase in Icarus, and training ended in ERROR with the lead's cause. A port of the framer was connected to an expression of package constants, which Icarus evaluated as unknown. The ports are now driven from named assigns.

### Wrong words after a TX die reset at a block's end

With the TX die reset alone at slot 255 of a block, two wrong words were delivered. The next header slot came before the acknowledge's change had been acted on, the bad header ended the session, and the words already held back were not dropped there. A bad header now drops the held words as an acknowledge change without END does.

### END allowed into the next session

Reading the RX framer showed that after a PRBS7 request that only turns the request toggle, made while the TX was outside a session, END stayed allowed into the next session, where an unrequested END must be a loss of framing. No run had failed on it. The allowance now ends when a session starts with no request waiting.

### Re-centring behind the drift

The first drift cases moved the sampling instant by 3.8 to 4.1 ps between bursts. A burst moves the delay code one step (about 2.6 ps at tt), so the code fell behind and the instant ended 8.8 to 16.2 ps from the eye's centre. The cases now drift 2.4 to 2.6 ps between bursts, and the datasheet's re-centring interval was cut from 10,000 to 5,000 word clocks, so that the budget's fastest drift stays under a step a cycle (the link budget's tracking line).

### Training eye window on the lead

The model bench's eye is taken over scrambled payload in a fixed window after DONE. With the lead and SOP in front of payload, the window fell on the alignment words and read 298.61 mV at tt against 283.87 mV. The window now starts at the 18th payload word.

### Repeated words that read as wrong

The first one-for-one compare of `make prbs31` counted a word delivered in place of the next as a wrong word, so a repeated word would not have failed the run. A delivered word that matches none of its neighbours but equals one of the 64 words before the one expected now counts as repeated, and a planted drop, repeat, extra and wrong word in a copy of the testbench were each counted as such.

### Wrong words after a TX die reset in a session's first block

The review found that a TX die reset at slots 1 to 4 of a session's first block delivered the reset TX's words as payload. The acknowledge's change reached the RX while its framer still read the lead, where the wait for END was never armed. On the RTL before the repair the new logic bench cases delivered 44 wrong words with the reset held 40 word clocks and 7 with it held 3. A change of the acknowledge that no request of the RX waits for is now kept from the lead on and arms the wait for END with the first block, and the cases deliver no wrong word, each reset a counted loss.

### Session lost to one bit error in the lead

A bit in error in lead words 5 to 8 broke the locked run of alignment words, and the framer took that word as SOP, 14 bits from it, so the session was lost (4 of the 8 sessions of `lead_errors` on the RTL before the repair). In a locked lead a word within 3 bits of the alignment word now keeps the wait for SOP, and all 8 sessions start.

### Good words dropped at a bad header

A bad header dropped every word held back before it, because a TX die reset just before the header slot shows there first. Without a reset those words were good: with CONTINUE sent with four bits in error, 244 of the 255 words before it were delivered. The held words are now dropped at a bad header only when the acknowledge has changed, which a TX die reset makes it do before the reset's first word reaches the header's check (the sideband takes 2 or 3 word clocks, the line and the framer's pipeline more), and all 255 are delivered. The note on wrong words at a block's end above describes the drop that this narrows.

### Acknowledge time-out under a block's floor

The acknowledge time-out register takes any value, and a request made in a session waits it plus 256 word clocks. Written as 0, a burst asked for at slot 1 of a block timed out after 256 word clocks (ERROR with cause 11) before its acknowledge came at 261. The logic takes a value under 64 as 64 for those requests.

## Forwarded clock

### Tie cells in the wrong port order

The kit's SPICE view lists the tie cells' ports as `VSS VDD H`, but the benches copy the schematic (CDL) view, whose order is `H VDD VSS`. The clock lane instantiates TIEHIx1 and TIELOx1 in the CDL order, and benches/kitcells.py checks every copied cell's ports against the order it expects. Only these notes said so: a user who simulated lane_tx with the SPICE view saw the clock mux's inputs held near 0 V and no bit arrive at any corner. The datasheet's Blocks section now names the view.

### Clock pads' common mode starts low

From ngspice's transient operating point the clock pads' common mode starts at 140 mV at tt and settles through crdw_bias with a time constant of about 10 ns, so at 6 ns it had reached only 256 mV. The pad deck starts from the DC operating point, which lies 9 mV below the level at 6 ns.

### Clock pads' common mode still rising over the compared bits

In the lane the clock pads' common mode climbs from 254 to 360 mV over the 254 compared bits at tt, so clk_fwd could have sampled while its bias still settled. A settled start was not tried, because the lane's latches need ngspice's transient operating point. Instead one lane at tt compared 1,016 bits (`--compared-bits 1016`) and reported each stretch of 254. The common mode rose from 320 to 394 mV over the stretches, while each slicer's sampling instant moved by at most 0.03 ps, the eye's centre by 0.04 ps and the duty at the slicers by 0.003% (49.977 to 49.974%). clk_fwd's 100 ps coupling removes the climb, so the 254-bit window needs no longer warm-up. The stretches are in `doc/results/clock_settling_tt.md` (working tree of commit 98e0d21 with that option, 2026-12-22, schematic).

### Transmit block run slower with the clock lane

With the clock lane and its routed pair in, the transmit block run took 61.1 CPU-s against 41.3 before. The clock lane there drives only its 150 fF pads and the route's clock tracks are grounded at the TX end, which brings it to 53.3 CPU-s. The slicer-input and far-end waveforms move by less than 0.4 mV at tt.

### Receiver output duty of 47% from rectification

The first clk_fwd stage rectified the 40 mV clock, so its output mean sat 47 mV above the next stage's trip point and outp's duty fell to 47.0% at tt. Each first-stage output now returns to vb through 5 kohm, and a weak cross-coupled pair sits on the gain stage, which gives 49.4 to 49.6%.

### Duty creeping after the first cycles

With 20 kohm bias resistors behind the 40 fF coupling capacitors the input settled with 0.8 ns, and the duty still moved 0.1% a cycle after five cycles. With 2.5 kohm (a 1.6 GHz corner) it settles within 0.05% by 0.65 ns.

### Trim steps larger at the ends of the code range

The receiver chain's DC gain was higher than its gain at 8 GHz, so a trim offset grew faster along the chain than the clock. At ss the end steps reached 1.53% against 0.9% at mid-code, and the range reached 15%. Loads of 10 kohm from each gain-stage output to vb make the response linear, with end steps of 0.86%.

### Trim reference and the trim's reach

A trim reference set by a voltage over a resistor gave a step of 1.18 to 1.25 mV at every corner, and 1.06% of duty at ss with doubled wire loads, where the receiver is most sensitive to offset. A one-fin copy of the replica's nmos then made the step follow the receiver (0.87 times the tt step at ss), but the reference current now followed both the process and the resistors' spread, and the route-driven duty deck found the trim's reach at 11.6 mV at ss with fast passives, 14.7 mV slow and cold and 17.3 mV at ss, against the 21 mV (three sigma of the input pair) that it must correct. The unit current is now set by a 30 kohm resistor of the trim resistors' kind, so the trim's offset, current times resistance, no longer follows the resistors, and the reach holds 22.1 to 28.3 mV over the corners and crossings. The end steps at 40 mV a side from a bench sine rose to 1.0 to 1.7%, but at the route's own swing the largest step is 0.54% and the duty after correction lies within 0.7% of 50% everywhere.

### Upper trim bits short

The one-fin steering switches had about 0.35 V of gate drive, which pushed the 8- and 16-unit sources into triode, so the upper bits were 7.5% short. The switches are now 1, 1, 2, 4 and 8 fins.

### Training near its limit with the duty step

The first duty step measured each slicer's run edges with four odd-code probes and then ran a 20-probe successive approximation, so training from cold took 1,984 word clocks against the specification's 2,000. The probes now start within one code of where the coarse edges meet, the corrected run's ends come from the same probes, and the two slicers share their first trial. Training takes 1,796 word clocks at tt.

### Duty gain multiply missed setup

The duty step multiplied the centre difference by its gain register in the same word clock as the sums that form the difference. The routed RX logic missed setup at the slow corner by 744 ps on that path. The multiply now takes one bit of the gain a word clock, which costs up to eight word clocks once per training. The next run missed by 300 ps on a path from the same sums through the probe's delay code into the delay walk's compare. The probe codes are now registered when the duty step starts, and the routed RX logic meets setup at the slow corner (flow bench, commit 9c59094's RTL, 8,286 RX cells).

### Duty deck's operating point and start

With clk_fwd on the clock pads the operating point failed, and the deck now sets `.ic` and `.nodeset` on the cross-coupled outputs. The TX side started slowly: clk_rcv's hysteresis holds its inputs 46 mV apart at DC, which takes about 2 ns to decay, and the stationary driver left the clock wires up to 130 mV apart, which moved the first duty readings by up to 0.5%. The bench clock now starts on a zero crossing with `.ic` on the TX coupling nodes, the wires and crdw's series-capacitor nodes. A 2 ps step scattered single cycles' duty by 0.1% after each change of code, so the deck runs at 1 ps. A DC sweep of the trim code lost its operating point at code 14 at ss with fast passives, so the trim's offset is read from a code staircase in a transient.

### Duty table read along the delay table

The first in-situ clock block run stepped the duty code along with the delay code. clk_dly's delay at code 63 moved 1.7 ps between duty codes 24 and 31, and ckb's offset at code 63 is about twice that at code 0, so the table was wrong. The delay table is now read at duty code 16 and the duty table at delay code 15, in one transient with the TX clock path alone in front of the clock lane. Three versions of the run were timed at tt: the whole lane_tx with the duty code stepped along the delay code, 127 CPU-s for 5.3 ns (the wrong table above); five duty codes in turn at delay code 15, 147 CPU-s for 7.3 ns; and the TX clock path alone with three duty codes, 115 CPU-s, which is kept. The five-code table lay within 0.3 ps of the line through three codes, and the reduced TX moved ck by 0.02 ps. The release's rx_clock run took 39 CPU-s, so each model part now costs about 75 CPU-s more.

### Receiver reset next to a clock edge with doubled loads

At ss with doubled wire loads the RX reset landed 40 ps from the middle between ck edges at ss's release time, which forced a second 140 CPU-s clock run. The release table is keyed by corner and wire scale (ss×2 at 1.018 ns).

### Noise bench after the clock lane

After the clock lane and clk_fwd were merged the noise decks lacked the new ports, the kit's tie cells and the clock lane's nets among those held at their transient values. The bench now writes and includes the kit cells, ties the duty code to 16 and holds the nested subcircuits' nets.

### Icarus stopped on the duty step's arrays

Icarus 13 stopped with "cannot evaluate VEC4 expression" on the reset of an unpacked array in the duty step's `always_ff`. The step's per-edge results are packed arrays.

### Development testbench waited too short for re-centring

With the duty step training takes about 1,800 word clocks, and the RTL's development testbench gave up waiting for RECENTRE after 2,000. Its wait for that state alone is now 2,500 word clocks; the 2,000-word-clock limit on training itself is unchanged.

### Noise analyses slow and ambiguous per device

Per-device noise summaries cost about 0.5 s a job and repeat the OSDI component names, so a node's noise is now read as its own current with every other net tied at AC. The held operating point failed its Newton iterations before gmin stepping found it, so the decks set `noopiter` (about 0.15 s a job); with gmin and source stepping off it hung. The whole-lane transient that gives the crossings stopped with "timestep too small" from a DC start and now starts from optran, and the TX divider is released in it, because the multiplexers kept their start-up state while it was held in reset.

### Jitter transfer read low at 1 GHz

The transistor jitter measurement first interpolated the data's crossing shifts across bits with no transition, which flattened a 1 GHz tone and read the gain 7% low in a unit test (1.028 against 1.111). The data's shift is now taken from the sinusoid fitted to its crossings. Where a path carries under a tenth of the tone, no latency is given, because the phase of a flat sinusoid divided by zero.

### Noise analysis refused under KLU

The lane decks select KLU, and ngspice then stops a `.noise` analysis with "Noise simulation is not (yet) supported with 'option KLU'". The noise decks select the sparse solver by name.

### Clock jitter through frozen loops

The jitter of each node is read from a noise analysis at the node's operating point at its crossing, with every other net of the chain held at its transient value. Without the hold, the receiver's input noise passed through its hysteresis and cross-coupled pairs frozen at their highest gain. Each node's own noise current is now read with every other net tied at AC.

### Clock-to-data delay in whole UI

The plan gave the clock-to-data delay D as the receiver, clk_dly, aperture less rx_afe and half a UI, 130 to 290 ps. On the model the TX clock edge that clocks a sample and the edge that sent its bit lie a whole number of UI apart, because every ck8 edge sends a bit and the sampler sits near the bit's centre. D is therefore 187.5 ps at tt and ff and 250 ps at ss, and the budget's jitter term uses the nearest whole UI.

### Receiver jitter from a resistive first stage

The noise bench gave 1.81, 2.28 and 1.71 ps rms of sampling jitter at tt, ss and ff against the budget's 1.07, 2.16 ps of it at ss from the first stage's outputs. With 5 kohm loads and 4/5-fin inverters those nodes were mostly resistive at 8 GHz, so only about 4.7 µA charged their capacitance at the crossing while the stage's noise gathered over an 18 ps edge. The input inverters are now 16/20 fins with 3.75 kohm loads and 3 fF from each output to ground. The output pole sits near 15 GHz at ss, and the stage's gain is 5.3 at DC and 4.4 at 8 GHz, so about 32 µA charges the node. The first stage's term fell to 0.56 ps at ss and the sampling jitter to 0.62, 0.88 and 0.54 ps. The receiver draws 561 µA at tt against 335.

### Trim step above 1% with a low first-stage pole

A first stage of 12/15 fins with 1.67 kohm and 15 fF put the output pole near 9 GHz. The stage's DC gain then rose against its gain at 8 GHz, so the duty trim's step reached 1.003% at ss on the route's clock, and the block deck at 40 mV a side lost its crossings at codes 0 and 31. The kept stage has its pole near 15 GHz.

### Clock block run lost its edge at ss

A first stage of 16/20 fins with 1.25 kohm and 13 fF met the jitter and duty rows but added 10.3 ps to the receiver's latency, and the trim at code 0 moved ckr's rise another 4 ps. The model's in-situ clock run at ss then found no clean edge under delay code 15 and duty code 0, whose hold fits one edge with 6.5 ps of margin at ss. The kept stage has 3.75 kohm and 3 fF, which returns the latency to 30.4 ps at tt and the margin to 6.4 ps at ss (9.3 ps at ss with doubled wire loads). Note that a receiver whose rising edge moves more than about 6 ps later needs a longer hold there.

### Noise over a resistive node's edge

The noise bench gathers a node's noise current on its capacitance over the edge and divides by the current that charges the capacitance. On a node whose time constant (about 3.5 ps at the old first stage) is short against the edge (18 ps), this overstates the jitter. At the old first stage's output the bench gave 2.08 and 2.23 ps on the two edges, while the node's stationary noise from a noise analysis at the same operating point, over its slew, gave 0.97 and 1.00 ps. At the kept stage the two give 0.53 and 0.60 ps against 0.32 and 0.36 ps. The bench keeps the larger figure, and the old stage missed the budget by either measure.

### Trim reach short on the clock rail

On the rail the trim's unit current, (supply - Vsg) / Rref, fell with the supply, and the reach from code 16 dropped from 25.1 to 19.1 mV at tt against the 21 mV row. Rref went from 30 to 22 kohm, which gives 24.3 mV at tt and ss and 25.8 mV at ff (clk_fwd deck), and 24.4 mV at tt and ss in the duty bench.

### Receiver deck's operating point with six regulators

With a regulator for each receiver the clk_fwd deck's operating point failed at tt once Rref had changed, and the trim offset of every code failed. Nodesets on the six rails at 0.85 of vdd restore it.

### Rail dead after the transient operating point

The noise bench stopped at tt with clk_fwd's first stage not switching: the lane's transient operating point (1 ns with the sources held) had left the regulator's reference filter at 0 V and the rail at 8 mV. Initial conditions from the cell's ratios (`rail_start` in `benches/deck.py`) now start the reference and the rail at their levels in every deck that holds lane_rx. With only those nodes set, the sense divider's capacitors (6 ns) started at 162 mV, the loop drove the rail to 690 mV, and the lane at tt read a trained sampling instant 5.69 ps from the eye's centre, against 0.40 ps before, with the clock's edges moving 1.77 ps after the divider's release. The sense node is now set too, and a clocked test of the rail then moved ck by 0.45 ps from 3 to 23 ns.

## Clock rail

### Rejection of -24 dB near the loop's crossover

The first regulator compared half the rail with the reference, with an slvt nmos mirror that held the amplifier's output at 0.15 V and a 100 pF rail capacitor. Its loop gain was 29 dB with 60 degrees of phase margin at ss, and its rejection was -30.4 dB at 1 MHz but -24.2 dB at 282 MHz, near the crossover. The amplifier's output pole lay near 300 MHz, where the loop's rejection and the capacitor's hand over, and the sense divider's capacitors in equal parts made a lag. An lvt mirror lifted the output to 0.25 V and the gain with it, the divider compares 0.6 of the rail, the second stage's input shrank from 50 to 20 fins, the capacitor grew to 200 pF, and 60 fF across the divider's upper resistor against 5 fF below gives a lead. The worst rejection at ss is now -31.8 dB. Stacked pairs in the amplifier added 2 to 4 dB of loop gain but cost 15 to 30 degrees of phase margin and gave no better worst figure.

### Supply step read on a drifting clock path

The deck first timed ck's edges after the 10 mV step against a grid of whole periods. At ss with slow capacitors the clock path's delay drifted by several picoseconds over the run, from clk_dly's floating slots and the rail's start, and the step read -2.3 ps. Each edge is now timed against the same edge of a second clocked instance without the step.

### Operating point of the clocked load at tt and ff

The ac analysis and the DC sweep of the current limit need an operating point, which failed at tt and ff with clk_fwd and clk_dly at the balance of their cross-coupled pairs. The control section switches the clocked instances' supplies off before those analyses.

### Current limit read from a ramp

A load ramped by 0.29 mA/ns gave a current limit of 1.42 mA at tt, where a DC sweep gives 6.3 mA: the rail's 200 pF and the lead network's slow tail lag the ramp by more than the 10 mV criterion. The limit comes from a DC sweep again.

### Load step never settled within the run

A settling time to within a fifth of the dip read the run's whole 12 ns at every corner. The rail falls to within 0.5 mV of its DC level in about 0.5 ns and creeps the rest of the way with the lead network's pole and zero, near 17 and 25 MHz, without overshoot. The deck now gives the dip, the DC change for the same step, and the overshoot past the DC level.

### Receiver released on a rising rail

The interface table gave the RX's rstb only as an active-low reset. The rail follows vddc through the reference's two RC stages near 100 kHz, so an RX released soon after power-up, as is usual, would train its delay code on a rail still rising, and the settled rail would then move the sampling instant by far more than re-centring follows. A start-up transient of the regulator deck's resistor-loaded instance, vddc ramped in 1 µs with no initial condition, put the rail within 1% of its level 14.6 to 15.2 µs after vddc at the locked corners and 22.1 µs with the passives at 1.2. The datasheet now asks rstb low for 25 µs after vddc is up.

## Supply sensitivity bench

### Start-up drift read as a supply effect

The first version of the bench took the delay before and after the step from one run. clk_rcv's delay was still settling from the start by 0.1 ps over those windows (its coupling and hysteresis settle over nanoseconds), and tx_drv's and the slicer's by 0.03 to 0.1 ps, as much as a 10 mV step moves these blocks. Each step run is now compared edge for edge with a run of the same deck without the step. Every rail's source has its corners at the step's start and end in both runs, so the two take the same time points and agree to the femtosecond before the step, which the bench checks.

### rx_afe still settling after the step

rx_afe's delay moved by -0.24 ps within 0.2 ns of a 10 mV step at tt and then crept back towards -0.08 ps over several nanoseconds, because its self-bias follows the supply through its 50 kohm and 100 fF input coupling. Waiting five time constants would cost about 25 ns of the deck in both runs. A third, equally short run starts from the DC operating point with rx_afe's rail 10 mV high, and its difference from the reference gives the settled change, while the step run gives the excursion.

### Driver delay drifting from the transient operating point

From ngspice's transient operating point the TX deck's wires start off their DC level and crdw_bias pulls them back over about 10 ns, which moved tx_drv's delay by 0.9 ps over the first 1.5 ns. The TX decks start from the DC operating point.

### First edge through code 63 at ss

With the step at 0.4 ns, the first edge through clk_dly at code 63 at ss had started in the run's start-up transient and departed by 8.1 ps against 6.0 ps for every later edge. The code 63 deck steps at 0.6 ns, and the other decks keep 0.4 ns, where their figures lay within 1.3% of those with a step at 0.6 ns (1.8% for the slicer).

### Bench over its CPU time

The first version with a reference run took 149 CPU-s at tt against 120 a corner. Every block had settled within 0.35 ns of the step's start (clk_dly at code 63 at ss to within 0.7%), so the settled windows now open then, and the step comes at 0.4 ns. The bench takes 94 to 105 CPU-s a corner.

## Logic flow

### Timing-driven placement stopped on an assertion

With both corners loaded (CORNERS = slow fast), global placement of the TX die stopped twice on an OpenSTA assertion (`RequiredCmp::requiredsSave`, a required-time vector indexed past its end) inside the resizer's timing-driven pass; the RX die went through. The same assertion stopped a TX run in the repairs after global routing once the clock was made impossible to meet (below). Timing-driven global placement is off (GPL_TIMING_DRIVEN = 0); the repairs after placement and after the clock tree still time both corners, and no run since has stopped.

### Fast XOR arcs unlike the slow ones

The kit's fast SIMPLE Liberty is a newer release than the slow one, and its HAxp5, XOR2 and XNOR2 cells carry other timing arcs (STA-1111 on every read). Their fast-corner timing can't be trusted against the slow one, so XOR2x* and XNOR2x* join the platform's cells not to use (the xp5 sizes were excluded already).

### Planted period in ns stopped the flow

A clock period written in ns (0.25 where the SDC is in ps) was the first layout slip tried. The flow's repairs then met the assertion above in global routing, and a crash catches nothing, so the planted layout slip is a derate written ten times too small, which the flow's own SDC shows to the flow bench.

### RTL too slow for the slow Liberty

The first pass through the flow missed by 1.2 ns on the RX die at the kit's slow corner (0.63 V, 100 °C) with the 5% derate: every decision of rx_ctrl ran combinationally from des4to16's raw word, and the PRBS7 error count alone (mismatch, 16-bit popcount, saturating accumulate) took about 1.5 ns. The RX gearbox's 32:16 slip multiplexer missed its 250 ps cycle by about 250 ps. The RX now registers raw and word on the word clock first, registers the error bits, ones and flags in a second stage and the error count in a third (an adder tree), adds the count in a 5-bit carry chain with registered carries above it, keeps registered group carries in its 16-bit timers, and registers the search's run centre and length (one more wait step in SEARCH and RECENTRE). Every decision on line data comes two word clocks later than before and the error count three; the settle and probe waits grew to match (TRIAL_WORDS 4 to 6, PROBE_SETTLE 4 to 7), and training from cold at tt takes 1309 word clocks instead of 1191 on the model. des4to16's word is now a combinational function of raw, raw_prev and slip, which the word clock takes two cycles after raw was loaded. Both gearboxes count in a two-bit twisted ring with registered enables, and each word clock comes from a register of its own.

### Nibbles launched on the falling edge

ser16to4 launched its nibbles on the falling edge of ck4, half a cycle before the serialiser takes them. At the slow corner the flop alone takes 87 ps and the port buffer 38 ps, and the ck4 tree another 107 ps, so the nibbles changed after the next rising edge and the d ports missed setup by 127 ps. The gearbox now launches each nibble at the rising edge and the serialiser takes it at the next one. The model's serialiser reads d at the rising edge before the gearbox's update, as it read the falling-edge register before, so the nibble at each edge is the same: training on the model at tt finds the same trims, delay code and slip (35 / 31, 35, 7) as before.

### Crossing hold checked at the wrong edge

The RX SDC first gave the ck4r to word-clock crossing a hold multicycle of 1, which checks hold as if raw could change at the word clock's own edge. The word clock reaches its registers 127 to 270 ps after ck4r, so every crossing path needed that much padding, and the flow added about 440 buffers and still left -19 ps. raw and raw_prev change only two and three cycles before the word clock rises, so the hold multicycle is 2.

### Two corners in one timing session

With both corners loaded, OpenSTA times the word clock's source path (the divider flop) at the other corner: a slow-corner check used the fast 41.9 ps clock-to-output of the count flop, where a session with the slow Liberty alone gives 91.8 ps. The flow's own final report then disagrees with each corner, and its hold repair gives up on checks that don't exist. The flow bench therefore times each die's routed result once for each corner, in a session with that corner's Liberty alone (`flow/corners.tcl`), with the extracted parasitics.

### RX detailed route of twenty minutes

The RX die's detailed route took 19.4 minutes on one thread in six passes (1,218 violations after the first, then 68, 49, 1, 1 and 0), most of it in passes that chase the last violation. Of the 748 real violations of the first pass (470 more were the router's recheck markers), 384 were end-of-line keep-outs on M2, 85 shorts on M2 and 64 spacings on M3. The pins were not the cause (54 violations lay within 4 um of the die's edge, which holds 20% of the core), nor was congestion (the global route had no overflow, M2 26% and M3 22% used). Two causes were found. A fixed PLACE_DENSITY of 0.60 against a lower bound of 0.47 packed the cells at 50 to 65% in the middle of the die and left its corners empty, and bins at 40 to 80% drew 2.5 to 3 violations each against about 1 below 40%. And the router reaches the pins of wide AND-OR gates badly: AO33, OA33 and AO221 drew 2 to 2.5 violations a cell on the first pass, AO32, AO222, OA211, AND5 and OA222 0.5 to 0.8, and inverters, NAND2 and buffers 0.03 or fewer. The density is now relative to the die's own lower bound (PLACE_DENSITY_LB_ADDON = 0.10), those eight gate families are not used, and the global router leaves half of M2 and 40% of M3 for pin access (`flow/fastroute.tcl`). On the RTL of the first release the route then took four passes (825, 53, 28, 0) and 634 CPU-s on one thread, and the RX die grew 2.7% in area. Eleven configurations were tried (utilisation 30%, the top layer at M5, one site of cell padding, the clock from M2, sparser rail vias); none did better. A full pass costs about 55 to 60 ms a cell on this kit, and the first two passes touch almost every tile, so a few minutes on one thread is out of reach by configuration alone. The flow also gives each die up to four threads from the cores that it may run on.

### RX setup through the acknowledge time-out

With payload framing the RX die first missed setup at the slow Liberty by 42.3 ps, on a path from the sequencer's state through the 256 added to the acknowledge time-out into the request timer's compare. The time-out of each request is now registered when the request starts.

## Planted faults

### Serialiser deck lost its run on a planted slip

With the d1 latch of ser_mux2 wired to d0, the serialiser deck voided its run instead of counting errors: the output's edge search (`tq`) and stage C's (`ta`) found no later edge near the end of the record, and a failed measure that other lines use voids a run. Each search now starts at -1, a bit with no later edge is skipped, and the bench lists `tq`, `ta` and `tb` as measures that may fail. The slip then reads 28 errors in 80 bits at tt, and the deck's figures on the clean circuit did not move.

### Search slip not seen by the logic bench

A search that keeps a clean run starting at code 0 passed all 43 cases, because a run clipped by an end of the table is always shorter than the whole eye that the delay range holds, so the longest run never was the clipped one. The slip breaks the stated rule all the same, and a narrower eye or a shorter range would train on it. The logic bench now asserts, whenever the search keeps a run, that it touches neither end of the table; with the slip 39 of 43 cases failed on the RTL before its pipeline registers, the faults check of the whole signoff run of commit 4690da7 counted 40 failures, and that of CI's run of commit ecf1215, on the framed RTL with the search that keeps the run nearest the table's middle, 46.

The search from the table's middle stops at the run nearest the middle and never reaches an end of the table in those cases, so the slip could no longer be planted in the choice of the best run. It is now planted in the scan's end test, which then follows a run past code 0 and keeps it, and two cases cut the delay table to 28 ps with one eye at each end and nothing clean beyond it. With the slip `search_start` keeps the run of codes 0 to 56 and fails on 5 assertions, and the bench reads failures = 5 (logic bench on a patched copy of the working tree of commit 7fbc62b, 2026-12-22). No other case meets a run that reaches code 0.

## Run time

### Delay deck step

The clk_dly deck ran at a 1 ps step limit. At ss, normal and doubled wire loads together, a 2 ps limit took 478 CPU-s against 649 (`signoff sim` of each on 2026-12-21, schematic), and moved the largest step from 3.267 to 3.296 ps, its value with doubled loads from 3.050 to 3.038 ps, and the range by 0.2 ps. The deck now runs at 2 ps.

### Slicer bench receivers sharing one deck

The slicer bench put many receivers into one deck a round. The whole matrix then steps at the smallest step that any receiver needs and Newton iterates until all converge (568 iterations a point with 120 receivers against 371 for one), so a receiver cost 0.77 CPU-s in a deck of 120 against 0.41 alone at ss. The operating point, solved again for every transient, took 88 to 155 Newton iterations, about a quarter of a trial. Each receiver now runs in a deck of its own, from nodesets of an operating point solved once for its draw, `cal` setting and slicer order with the trim bits set to the trial's code (4 iterations), and each run stops once its last slicer has latched. Each search starts from the trip that the seed's own results predict, on the same grid as before. The bench went from 624 to 198 CPU-s at ss with every code, residual and span unchanged. At ss a 1 ps step agreed with 0.5 ps within 0.02 mV, while 2 ps moved residual-level trips by up to 0.04 mV and a code-0 trip by 0.16 mV, so the residuals keep 1 ps.

### Idle bench's step

Measured with other runs beside it, the idle bench took 548 to 782 CPU-s a corner against its 480: about 190 to 250 for the block runs, fit and training, 30 to 40 for the prerun, and 320 to 490 for the 200 ns deck at a 4 ps step, where 87% of the time is device evaluation at 3.8 Newton iterations a point and the step always sits at its limit. Three attempts at a longer step failed, each on the deck alone with ss's trained codes and 10 ns of idle. Tanh clocks at 8 ps ran at ss (1.56 against 1.96 CPU-s a ns, with the same decisions) but stopped with "timestep too small" at tt after 0.81 ns, on a singular matrix at a varactor's internal node, also with a 1e12 ohm shunt (0.44 ns) and the sparse solver (14.8 ns), and at ff after 11.7 ns. PULSE clocks with straight 15 ps edges stopped at 8 ps (ss at 14.2 ns, tt with trtol 1 at 21.8 ns) and 16 ps, and at 6 ps took 2.00 CPU-s a ns at tt. Tanh clocks at 12 and 16 ps stopped within 15 ns, and at 6 ps took 1.90 CPU-s a ns. The block runs were then cut by about a fifth (below). In CI's run of commit ecf1215, with no other work on its cores, the bench took 362 to 370 CPU-s a corner, within its share; the figures above were measured with other runs beside them, which raises the CPU time of each.

### Block runs repeated ten times

Every model, lane and idle bench starts with the same block runs. Run one slicer pair or demux unit a deck from nodesets, stopped once decided, with the trim table's middle codes bisected from the end codes' interpolation, the block runs went from 114 to 92 CPU-s at ss and from 114 to 88 at tt, with the same trims, delay codes, slips and training word clocks at tt, ss and ff. The transmit and rx_clock runs now take about 80% of what remains. Both are whole-die decks held at a 1 ps step, and a longer step moved the RX reset release by 1.6 to 5.2 ps at ss.

### Clock block run

The in-situ clock block run takes about 107 CPU-s at tt and ss, 88% of it in device evaluation at its 1 ps step, and it runs in every model, lane and idle bench. Three cuts were tried against its figures at tt and ss (within 0.1 ps of the run before, same trained codes). A 2 ps step took 65 and 59 CPU-s but moved the delay at code 0 by 1.7 ps and the clock lane by 1.4 ps. Shorter holds at codes 15, 47 and 63 cut 4.8% of the time points but left four settled clock edges at ss, the check's least. Shorter holds at codes 47 and 63 only (6 and 6.5 periods against 7) cut 2.9% with every figure within 0.05 ps, and are kept. The reset release, which the lane deck shares, fixes the first 1.53 ns. A 0.5 ps step moved the delay table by up to 0.58 ps and the clock lane by 0.48 ps, so the 1 ps figures carry about half a picosecond of step error, which the model and the lane deck share.

### Idle bench's training sweep

The idle deck holds the data path only, and the bench takes from its model part the trims and the Rp code, with the sampling instant against its own eye centre. Its clock block run now reads delay codes 0, 15 and 63 at duty code 16 and ckb's offset at code 15 only, which cut the model part from 201, 182 and 221 CPU-s to 161, 141 and 155 at tt, ss and ff. The trims and Rp code are those of the full run at every corner, and the trained instant lies 3.2, 2.3 and 0.2 ps from it. A first version read ckb's offset at code 63, where the duty is still moving after start-up, and moved the instant 4.7 ps at ss.
