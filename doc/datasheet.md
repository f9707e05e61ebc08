# glarcwire datasheet

glarcwire is one die-to-die data lane for chiplets on a silicon interposer. It carries 16 Gb/s NRZ on a differential pair (UI 62.5 ps) beside a forwarded 8 GHz half-rate clock over a 3 mm route, on the ASAP7 predictive kit at 0.70 V ±5% from 0 to 100 °C. The design is pre-layout. The lane trains itself: logic on each die calibrates the slicers' offsets, finds the sampling instant and aligns the words, and the transistor lane runs on the codes that this logic found on a real-number model of the blocks. Every figure below names the bench and corner that made it and says whether it comes from the schematic or the model.

The transmitter is a capacitive-resistively driven wire after J. Bae, J.-Y. Kim and H.-J. Yoo, "A 0.6pJ/b 3Gb/s/ch Transceiver in 0.18 um CMOS for 10mm On-chip Interconnects", sections II.A and III. An inverter-chain driver feeds each wire through a series capacitor Cs shunted by a triode resistor Rp. The zero-pole pair turns each transition into a low-swing pulse, and a load resistor with a small transconductor sets the wires' DC level. The receiver is AC coupled and self-biased (the same paper, section II.B), followed by two half-rate StrongARM slicers with SR latches and a 1:2 demux each. The clock is forwarded on its own pair of the route from a clock lane of the transmitter's own cells, and at the receiver it passes a clock receiver with a trimmed duty cycle and a 6-bit switched-load delay that places the slicers' sampling instant.

## Lane

Figures from the lane bench (`benches/lane.py`) at each locked corner, from CI's whole `signoff run` of commit 576eded on 2026-12-22. ss×2 is the slow corner with every local wire load doubled. The transistor figures are schematic. The codes come from the logic trained on the model at the same corner, and the model's eye is the model's over the same bits. The RX clock is the forwarded one, from the TX clock lane through the route.

| Figure | Limit | tt | ss | ff | ss×2 |
|---|---|---|---|---|---|
| bit errors, PRBS7 with both neighbouring pairs switching, on word boundaries (schematic) | 0 | 0 | 0 | 0 | 0 |
| bits compared | at least 254 | 254 | 254 | 254 | 254 |
| best bit lag off the trained word boundary (schematic) | 0 | 0 | 0 | 0 | 0 |
| edges of pair A / pair B in the window | at least 100 | 129 / 129 | 129 / 129 | 128 / 129 | 128 / 128 |
| eye height at the slicer input (mV, schematic) | at least 60 at ss | 299.08 | 202.01 | 405.49 | 199.81 |
| eye width at the slicer input (UI, schematic) | at least 0.5 at ss | 0.906 | 0.866 | 0.921 | 0.855 |
| eye over the first / last PRBS7 period (mV, schematic) |  | 299.08 / 303.30 | 204.35 / 202.16 | 406.85 / 408.38 | 201.61 / 199.81 |
| eye height over the same bits (mV, model) |  | 293.12 | 193.88 | 400.42 | 192.66 |
| model against schematic, eye height (%) | within ±20 | -1.99 | -4.03 | -1.25 | -3.57 |
| trained sampling instant against the eye's centre, slicer A / B (ps) | at most 6 | -0.40 / -0.38 | 0.65 / 0.89 | -0.98 / -0.86 | 2.23 / 3.22 |
| residual offset at the pads with the trained trim, slicer A / B (mV, schematic) | within ±8 | -1.63 / -0.62 | -2.12 / -1.13 | 0.62 / 0.88 | -2.12 / -1.13 |
| forwarded clock's edges from their final phase after the RX divider's release (ps, schematic) | at most 2 | 0.45 | 0.71 | 0.35 | 0.73 |
| energy, TX and RX with their clock buffers and the whole clock lane (pJ/b, schematic) | at most 0.6 at tt | 0.2090 | 0.1580 | 0.2734 | 0.1662 |
| energy with a sixteenth of the clock lane, the bundle's share (pJ/b, schematic) | at most 0.6 at tt | 0.1132 | 0.0872 | 0.1438 | 0.0948 |
| the clock lane alone, TX tx_clock_lane and RX clk_fwd (pJ/b, schematic) |  | 0.1021 | 0.0755 | 0.1383 | 0.0762 |
| trained trims A / B, delay code, duty code, Rp code (model) |  | 35 / 31, 28, 15, 4 | 35 / 30, 29, 15, 4 | 35 / 31, 19, 16, 4 | 35 / 30, 44, 15, 4 |
| CPU time of the run (s) |  | 814 | 766 | 884 | 744 |

![Slicer input eye at tt](plots/eye_tt.png)

A run of 254 bits proves no low error rate: ngspice's devices make no noise in a transient, and the only jitter is what the circuits' own edges carry. The lane takes 1 ps time steps. Over the first 4 ns at tt, the slicer-input waveform of a 1 ps run lies within 13.5 mV (2.9 mV rms) of a 0.5 ps run, which takes twice the CPU time.

The lane bench first runs the model bench's part: the block simulations, the fit, and the RTL of both controllers trained from cold on the model at the bench's own timing. It then builds the corner's whole transistor deck with the trims, delay code, duty code and Rp code that the logic found. Four quarter-rate PRBS7 streams reach the serialiser through buffers of the kit's BUFx2 cell on a bench supply, and the two neighbouring pairs carry PRBS9 and PRBS11 from ideal drivers behind the nominal Cs, Rp and bias network, with edges half a UI after the victim's. Both dies run from their own supply at the corner's voltage. The TX clock lane draws from the TX supply through a zero-volt source and the RX clock rail's regulator from a supply of its own, so that both can be read apart. Both dies leave reset at the same instants as in the model, halfway between their dividers' clock edges. The RX clock comes only from the route's clock pair. Its pads' common mode starts low from ngspice's transient operating point and climbs through crdw_bias with a time constant of about 10 ns, which clk_fwd's AC coupling (about 100 ps) ignores: the forwarded clock's edges lie within 0.73 ps of their final phase from the RX divider's release on. The delay code is 0 through the RX reset, as in the logic, and steps up to the trained code at 1.7 ns, once both dividers run (a step that lengthens the delay only stretches one clock period, so no divider count is lost).

A run starts in electrical idle, leaves it, and compares 254 bits after a warm-up of at least 64. The receiver's bit order within each ck4r cycle comes from the receiver's own timing in the model's parameters, and the words are framed with the slip and the word phases that the logic found on the model, so the compared bits must lie on the trained word boundaries: the errors are counted at the best lag that keeps a word boundary on a word boundary, and the bench also prints how far the best free lag lies from one. The same stimulus replayed on the model gives the model's eye over the same bits and its own bit compare (no error at any corner). The eye is the inner opening at the slicer input, the energy comes from the TX and RX supplies over the same window, clock buffers included, and the trained sampling instant is each slicer's clock crossing plus its measured aperture. The residual offsets come from a separate bisection of each slicer's trip point at the pads with its trained trim, through rx_afe at the lane's draw; `cal` is low there, because its short after the coupling capacitors removes any test step at the pads. The run uses one fixed mismatch draw (seed 1, 7.07 mV on each device of each matched pair).

The eye over the first compared PRBS7 period and the eye over the last agree within 2.2 mV at ss, ff and ss×2, within the 3 mV that the warm-up was sized for. At tt the last lies 4.2 mV above the first. ngspice's transient operating point leaves rx_afe's common mode above its DC point, and the lane's warm-up lets it settle. With rx_afe's earlier resistive loads the two lay 6.5 mV apart at ff, and with diode-connected loads, tried for the trim's reach at the crossed corners, 5.6 mV apart at ss (design notes).

## Forwarded clock

The clock crosses the interposer on its own pair, from the TX die's own cells. A fourth ser_mux2 on ck8, with its inputs held at 1 and 0 by the kit's tie cells, sends 1010 at 16 Gb/s, that is the 8 GHz clock, through its own tx_drv, crdw and crdw_bias (subcircuit `tx_clock_lane` in `circuits/lane_tx.sp`). It shares the data's Rp code, so the clock leaves with the data's own clock-to-output delay and both drift together on the TX supply. The clock's positive wire rises with ck8's rising edge, as a 1 on d0 of the data's last stage does. The clock runs through electrical idle. Only the TX clock comes from the bench (the PLL stand-in), through 50 Ω a side and the pad.

The route's clock pair is a fourth pair of the same per-mm values and pads, on tracks 7 and 8 beside pair B and outside the victim's two neighbours, so the crosstalk figures of the victim keep their meaning. It twists at 1.5 mm like the victim, against pair B's twists at 0.75 and 2.25 mm. At the RX the clock pads feed the forwarded-clock receiver clk_fwd, then clk_dly and div2 as before. The lane has no bench clock at the RX.

Figures of the clock at the RX pads, from `sweeps/clock_pads.py` (TX clock lane from the bench clock through the route, aggressors running, the pads loaded by a clock receiver's input network, 2026-12-22 on commit 38df891, schematic):

| Figure | tt | ss | ff | ss×2 |
|---|---|---|---|---|
| differential swing at the RX pads (mVpp) | 280.3 | 208.3 | 363.2 | 208.1 |
| amplitude a side, p / n (mV) | 70.0 / 70.2 | 52.2 / 52.0 | 90.6 / 91.0 | 52.2 / 51.9 |
| common mode, p / n (mV) | 379.9 / 376.4 | 342.8 / 337.7 | 410.5 / 408.9 | 343.5 / 337.8 |
| duty cycle at the pads' differential crossing (%) | 50.62 | 51.45 | 50.20 | 51.73 |
| TX bench clock to RX pad crossing (ps) | 108.3 | 128.2 | 96.5 | 136.2 |
| clock lane's TX energy a cycle (fJ) | 176.8 | 129.3 | 238.8 | 130.3 |

The duty error at the pads comes from the TX: ck8 sits at 49.5 to 49.65%, the clock mux adds up to 1.2 points at ss (1.4 at ss×2) and tx_drv 0.4 to 0.6. The data's last mux has the same asymmetry, so its slots move with it. The clock pair's differential loss at 8 GHz is 2.99 dB (the victim's 3.00 dB), and pair B's residual crosstalk onto it over 1 to 12 GHz is at worst -50.8 dB far end and -36.4 dB near end, the same as each neighbour's onto the victim (channel bench, route model).

### Receiver and duty-cycle trim

At about 52 mV a side at ss, an input offset moves the clock's crossings by a fraction of a period that a gain stage can't remove, because the offset belongs to the input pair. clk_fwd (`circuits/clk_fwd.sp`) is therefore an AC-coupled, self-biased receiver with an offset trim on its input pair. The 40 fF coupling capacitors feed SLVT 16/20-fin input inverters biased at a 4/5-fin replica's trip point through 2.5 kΩ. Each first-stage output returns to the bias through 3.75 kΩ and carries 3 fF to ground, which puts its pole near 15 GHz at ss. The stage's gain is about 5 at DC and 4.4 at 8 GHz, and its size sets the clock's random jitter (Noise and jitter, below). Each of the two gain stages has 10 kΩ loads and a weak cross-coupled pair. The loads keep the chain linear, so that a trim offset moves the duty evenly along it. The trim steers binary-weighted pmos currents (1 to 16 units) into 500 Ω resistors between the bias resistors and the replica, against fixed sinks. The unit current is set by a 22 kΩ resistor of the same kind, so the trim's offset (current times resistance) does not move with the resistors' spread. The code is 5 bits, offset binary, 16 for no trim, and a higher code lengthens outp's high time. clk_fwd runs on the clock rail (below), so its unit current is (vreg - Vsg) / 22 kΩ and follows the rail rather than vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty-cycle error at code 16 with no offset, 40 mV a side (%) | 0.07 | 0.11 | 0.00 |
| trim reach from code 16, smaller side (mV at the input) | 24.3 | 24.4 | 25.8 |
| largest duty step at 40 mV a side (%) | 1.12 | 1.47 | 1.12 |
| latency, pad crossing to outp (ps) | 35.0 | 43.3 | 28.6 |
| supply current from the rail (µA) | 370 | 303 | 514 |

These are from the block deck `benches/clk_fwd.sp` (bench sine of 40 mV a side behind 50 Ω and the pads, each receiver with its clk_dly load on a clock rail of its own, `python3 benches/corner.py benches/clk_fwd.sp --corner C`, 2026-12-22 on the working tree that became commit 1b50389, schematic). The receiver draws 370 µA from the rail at tt (27.6 fJ a cycle). The steps above 1% are the end steps at 40 mV a side. At the route's own swing the largest step is at most 0.56% (below). On the rail the receiver is 4.6 ps slower at tt and 5.5 ps at ss than on vdd, and its trim reach fell to 19.1 mV at tt with the former 30 kΩ (design notes).

The duty row is judged on the route's own clock (`benches/clock_duty.py`, bench `clock_duty`): the TX bench clock through the TX's clk_rcv, the clock lane and the route into three clk_fwd receivers on the same pads, each loaded by clk_dly. One carries the lane's mismatch draw, the other two 21 mV of input-referred offset of each sign (three sigma of the pair), set on both devices of one input inverter and checked by an operating point. One transient pauses after each segment, measures each receiver's duty over two cycles and picks its next code, until each receiver has found the code nearest 50%.

Each receiver runs on a clock rail of its own, as in lane_rx, and its duty is read at the rail's middle. Figures from the `clock_duty` bench on the rail (`signoff sim` with the bench's cells and clk_ldo, tt and ss, 2026-12-22 on the working tree that became commit 1b50389, schematic). ff and ss×2 have not been run on the rail. Their columns, from CI's whole `signoff run` of commit 576eded (ff) and from commit 330d64a (ss×2), hold the receiver on vdd with the 30 kΩ reference. The crossed corners are under Crossed corners and predate the rail.

| Figure | Limit | tt | ss | ff (on vdd) | ss×2 (on vdd) |
|---|---|---|---|---|---|
| clock swing at the RX pads (mVpp) |  | 272.5 | 204.3 | 351.1 | |
| duty at code 16, lane's draw (%) |  | 50.44 | 50.89 | 50.14 | 51.04 |
| duty after the trim, lane's draw (%) and code | 48 to 52 | 49.88 (14) | 49.84 (14) | 50.01 (15) | 50.03 (14) |
| duty at code 16 with +21 / -21 mV input-referred (%) |  | 46.18 / 54.68 | 43.14 / 58.48 | 47.71 / 52.45 | 43.27 / 58.51 |
| duty after the trim with +21 mV (%) and code | 48 to 52 | 50.15 (29) | 49.97 (28) | 49.94 (28) | 50.13 (28) |
| duty after the trim with -21 mV (%) and code | 48 to 52 | 49.91 (0) | 49.99 (0) | 49.96 (2) | 50.04 (0) |
| largest duty step between codes run (%) | at most 1 | 0.31 | 0.56 | 0.20 | 0.54 |
| trim reach from code 16, smaller side (mV) | at least 21 | 24.4 | 24.4 | 26.7 | 24.8 |
| duty rises with the code, offset with every code | 1 | 1 | 1 | 1 | 1 |
| CPU time (s) |  | 60 | 46 | 70 | 60 |

With -21 mV the trim now ends at code 0 at tt as well as at ss, so the reach has 3.4 mV to spare there. On vdd, every code beside the trained one also left the duty within 48 to 52% (at worst 51.05%, ss with fast passives and -21 mV), so the logic's one-code error still meets the row. The three receivers share the pads, which takes 1.7% off the swing at tt against a lone receiver and moves the duty at a code by at most 0.025%. The neighbouring pairs hold still in the bench; with them switching at ss (`--aggressors`) every receiver found the same code and every duty moved by under 0.06%.

### Clock rail

clk_fwd and the chains of clk_dly run on a regulated rail, so that noise on the RX die's supply no longer moves the sampling clock against the data. The regulator clk_ldo (`circuits/clk_ldo.sp`) in lane_rx draws from the vddc pin and makes the rail vreg at 0.85 of its supply. Its reference is 0.51 of the supply through a divider and a second RC stage, with both corners near 100 kHz, so the rail follows slow supply drift, which re-centring tracks, and rejects the supply from 1 MHz up. A pmos pair compares 0.6 of the rail with the reference. Its nmos mirror drives a common-source stage into a pmos diode on the supply, whose gate the 2,400-fin slvt pass device shares, so the pass device's gate follows the supply and its Vsg holds. A lead capacitor across the sense divider's upper resistor and 200 pF on the rail behind 1 Ω set the loop's phase margin, and the capacitor carries the rejection above the loop's crossover. The capacitors are ideal, as the kit has none: the rail's 200 pF stands for about 10,000 µm² of nmos decap at 20 fF/µm², and the reference's 9.7 pF for about 490 µm².

| Port | Direction | Function |
|---|---|---|
| vreg | out | the clock rail, 0.85 of vdd |
| sense | in | the rail where the load takes it; join it to vreg there |
| vdd | supply | the regulator's input (lane_rx's vddc) |
| vss | supply | ground |

clk_dly's output stage stays on vdd and restores the clock's swing for the slicers' precharge devices and the divider. Its input swings only to the rail, so its switching point on that input moves with vdd. The stage is therefore slvt and sized (18/28 fins behind a 12/10-fin buffer) for a fast, balanced edge whose timing moves little with vdd. While its input is high, its pull-up's gate sits only about 0.1 V below vdd, and it leaks 4.4 µA a side at ss. On the lower rail the lvt chains were too slow at ss, so they are slvt and their slots were refitted (Blocks, and design notes).

The regulator's deck `benches/clk_ldo.sp` loads the rail with clk_fwd and clk_dly at code 32, driven by a 43 mV a side sine through 50 Ω and the pads, with clk_dly's output stage and the code bits on vdd. vdd steps by 10 mV at 6 ns, and each rising edge of ck is timed against the same edge of a second such instance without the step. A second regulator, its load a resistor at the clock path's mean current, gives the rejection from vdd by an ac analysis from 100 kHz to 10 GHz and takes a 0.5 mA load step. A third opens its loop by a series source at the sense input for the loop gain, and a fourth, swept at DC, gives the current that the regulator delivers within 10 mV of its level at the mean current. Figures from `python3 benches/corner.py benches/clk_ldo.sp --corner C` (with `--rscale`, `--cscale` or `--wirescale` where named) and, at ss, from `signoff sim` with the bench entry the deck is proposed under, 2026-12-22 on the working tree that became commit 1b50389, schematic. Fast and slow passives are rscale and cscale both at 0.8 and both at 1.2.

| Figure | tt | ss | ff | ss, fast passives | ss, slow passives | ff, fast passives | ff, slow passives | ss×2 | ff×2 |
|---|---|---|---|---|---|---|---|---|---|
| rail (V) | 0.5959 | 0.5671 | 0.6257 | 0.5686 | 0.5668 | 0.6259 | 0.6247 | 0.5669 | 0.6256 |
| dropout, vdd less the rail (mV) | 104.1 | 97.9 | 109.3 | 96.4 | 98.2 | 109.1 | 110.3 | 98.1 | 109.4 |
| clock path's mean current (mA) | 1.04 | 0.86 | 1.32 | 0.90 | 0.98 | 1.18 | 1.27 | 0.91 | 1.37 |
| current within 10 mV of the level (mA) | 6.32 | 3.36 | 8.50 | 3.35 | 3.52 | 8.16 | 8.52 | 3.42 | 8.62 |
| the same over the mean current | 6.09 | 3.89 | 6.44 | 3.74 | 3.58 | 6.94 | 6.69 | 3.77 | 6.29 |
| rail ripple with the clocked load (mVpp) | 0.4 | 0.4 | 0.4 | 0.4 | 0.3 | 0.4 | 0.5 | 0.4 | 0.4 |
| quiescent current (µA) | 46.3 | 38.5 | 59.8 | 47.4 | 41.4 | 56.4 | 49.6 | 39.5 | 61.0 |
| quiescent power (µW) | 32.4 | 25.6 | 44.0 | 31.5 | 27.5 | 41.5 | 36.5 | 26.3 | 44.9 |
| worst gain from vdd to the rail, 1 MHz to 2 GHz (dB) | -35.94 | -31.81 | -36.40 | -30.22 | -31.59 | -35.28 | -34.70 | -31.74 | -36.36 |
| frequency of the worst gain (MHz) | 4.7 | 4.2 | 5.0 | 6.0 | 2.8 | 708 | 1995 | 4.2 | 5.0 |
| gain from vdd at 1 / 10 / 100 MHz (dB) | -40.8 / -36.4 / -39.1 | -34.7 / -32.3 / -35.0 | -42.2 / -36.8 / -39.7 | -35.9 / -30.4 / -33.6 | -32.6 / -32.6 / -35.5 | -42.8 / -36.6 / -39.5 | -39.5 / -38.1 / -40.5 | -34.6 / -32.2 / -34.8 | -42.1 / -36.7 / -39.6 |
| gain from vdd at 1 / 2 GHz (dB) | -37.3 / -37.9 | -37.3 / -38.4 | -37.9 / -37.8 | -38.8 / -41.0 | -37.9 / -38.0 | -35.7 / -37.5 | -35.6 / -34.7 | -37.1 / -38.2 | -37.7 / -37.7 |
| loop gain at 100 kHz (dB) | 38.2 | 33.1 | 39.1 | 32.4 | 32.6 | 39.4 | 39.3 | 32.9 | 38.9 |
| loop crossover (MHz) | 324 | 232 | 370 | 231 | 181 | 461 | 380 | 235 | 374 |
| phase margin (degrees) | 73.3 | 72.2 | 79.8 | 73.6 | 82.4 | 68.1 | 82.3 | 70.3 | 78.1 |
| 0.5 mA load step: dip / DC change / past the DC level (mV) | 1.1 / 1.4 / -0.1 | 1.7 / 2.4 / -0.3 | 0.9 / 1.1 / 0.0 | 1.8 / 2.5 / -0.2 | 1.6 / 2.3 / -0.3 | 1.0 / 1.2 / 0.0 | 0.9 / 1.2 / 0.0 | 1.8 / 2.4 / -0.3 | 0.9 / 1.1 / 0.1 |
| pads to ck at code 32 (ps) | 234.2 | 289.7 | 192.6 | 286.9 | 340.3 | 163.3 | 195.0 | 312.6 | 205.7 |
| ck's move for a 10 mV step on vdd, settled / largest (ps) | -0.087 / -0.118 | -0.178 / -0.215 | -0.060 / -0.100 | -0.209 / -0.220 | -0.001 / -0.167 | -0.100 / -0.117 | -0.056 / -0.114 | -0.206 / -0.222 | -0.074 / -0.103 |
| CPU time (s) | 65 | 68 | 73 | 71 | 69 | 86 | 75 | 69 | 84 |

The worst gain is -30.2 dB, at ss with fast passives, against the -26 dB that the timing budget asks for, and the phase margin is at least 68 degrees. The rail approaches its DC level after a load step without overshoot: it falls to within 0.5 mV of it in about 0.5 ns and creeps the rest of the way with the lead network's pole and zero near 17 and 25 MHz. The settled move of ck is read 7 to 11 ns after the step.

The same deck with clk_fwd and clk_dly on vdd, on the circuits of commit c6b6b2e, moved ck by -3.90 ps at tt and -5.20 ps at ss for the 10 mV step. On the rail the largest move is -0.118 ps at tt and -0.215 ps at ss, 33 and 24 times smaller, or -0.022 ps/mV at ss. Most of what remains is clk_dly's output stage on vdd. The data path's rx_afe moves 0.14 ps for 10 mV at tt (architecture figure) and is not on the rail.

The rail follows vddc through the reference's two RC stages, so it settles long after vddc. A start-up transient of the deck's resistor-loaded regulator (600 Ω, about the clock path's mean current), with vddc ramped from 0 to its level in 1 µs and no initial condition, brings the rail to within 1% of its level 15.2 µs after vddc is up at tt, 14.6 µs at ss and ff, and 22.1 µs at ss with the resistors and capacitors both at 1.2, the slowest filter that their spreads allow (80 µs transient of that instance alone outside the deck's control section, 2026-12-23 on the regulator of commit 5d6fd24, schematic). A slower ramp leaves the rail less far behind at its end. 1% of the rail is about 6 mV, which moves clk_fwd and clk_dly by about 2.4 ps (the drift bench's 27.47 ps for 70 mV of their supply), more than the one step a burst that re-centring follows. The RX's rstb therefore stays low for at least 25 µs after vddc is up (Interface), so that the delay code is trained on a settled rail.

The regulator draws from vddc rather than vdd for two reasons. The RX clock path's whole draw (the regulator, clk_fwd and clk_dly's chains) is then read on a pin of its own, and the regulator's input carries none of the slicers' and the demux's switching current. On the die, vddc may be a supply of its own or joined to vdd: the regulator rejects the noise of either over the band. clk_fwd's duty trim now takes its unit current from the rail. It therefore follows 0.85 of vdd's slow drift, which moves the trim's current by a slightly larger fraction than on vdd, because the rail sits closer to the reference device's Vsg, and vdd's noise from 1 MHz up no longer reaches it (review row R5-7). The duty's drift with the supply after a trim at nominal has not been rerun on the rail.

The lane bench at tt (`python benches/lane.py --corner tt --folder build/lane/tt`, 2026-12-22 on the working tree that became commit b735703, schematic, 651 CPU-s) ran with 0 errors in 254 bits on its own trained codes: trims 35 and 31, delay code 27, duty code 16, Rp code 4, slip 8, after 1,809 word clocks of training on the model. The eye at the slicer input was 298.77 mV and 0.906 UI, the trained instant lay 1.41 ps (slicer A) and 1.12 ps (slicer B) from the transistor eye's centre, the model's eye differed by -1.89%, and the forwarded clock's edges lay within 0.36 ps of their final phase from the divider's release. The lane took 0.2117 pJ/b, 0.1287 pJ/b as the bundle's share (now counting the RX clock rail whole, clk_fwd with it) and 0.1334 pJ/b in the TX clock lane and the RX clock rail. The lane bench prints no clock-to-data delay D. The noise bench at tt (`python3 benches/noise.py --corner tt`, same tree) gave 0.549 ps rms for the RX clock path and 0.623 ps rms of sampling jitter. Its method reads each node's own noise and does not see the regulator's. The lane at the other corners and at ss×2, and the model, idle, jitter, drift and crossed benches have not been rerun on the rail, and their figures elsewhere in this datasheet predate it, except where named.

### Delay line

clk_dly delays ck and ckb by switched loads on the clock rail. A divide-by-two of two transmission-gate latches at its input turns clk_fwd's 8 GHz outputs into two 4 GHz clocks, I toggling at each rising edge of ckr and Q at each rising edge of ckrb, each exactly half high whatever ckr's duty. Four 28-stage slvt inverter chains delay I, Ib, Q and Qb, each stage with a slot switched by c5 and a slot of one lower bit, each a capacitor of 1.15 to 1.33 fF to a 3-fin lvt switch to ground, so that a stage carries at most 2.6 fF at code 63. Cross-coupled 2-fin pairs every four stages hold I against Ib and Q against Qb. Two transmission-gate multiplexers on each output node, one selected by I and one by Q, form the XNOR of the delayed I and Q for ck and their XOR for ckb, so ck rises with ckr's delayed rising edges and falls with ckrb's, and an output stage on vdd restores the swing. Every code bit reaches its switches through 20 kΩ and 5 fF, which closes a slot over about 100 to 300 ps: a slot closed at once while its stage was high pulled the stage down by about a fifth of its swing. The netlist is written by `circuits/gen_clk_dly.py` from its slot table.

The chains carry half periods of 125 ps at exactly 50%, so a duty error at clk_fwd's output reaches ck at unit gain and never grows along them. The chains of the earlier releases carried the 8 GHz clock itself, and at slow transistors with the capacitors at their high end, which no locked corner pairs (ss models, 0.665 V, 100 °C, capacitors at 1.2), their stages fell short of their swing within a half period at the upper codes and grew a small duty error at their input until ck stopped: the 16-stage chain from code 41 on the lane's draw, the 28-stage chain from code 58 with no mismatch, where the forwarded clock arrives 51.7% high, and from code 42 with 14 mV of offset at clk_fwd's input, which the search meets untrimmed at duty code 16 (design notes, Clock delay).

The delay_walk bench (`benches/delay_walk.py`) holds that crossing as rows: the TX bench clock through the clock lane and the route's clock pair into clk_fwd at duty code 16, on the rail from clk_ldo, with clk_dly loading both slicers and div2 and div2 both demux units. The code walks from 0 to 63, one code every 0.25 ns in the lower half, whose codes load every stage less than code 63, and one code a word clock in the upper half, as the logic walks it, and code 63 is held for 1.5 ns. A code is clocked when ck and ckb rise a period apart and ck4r two periods apart through its last two periods. The rows run at ss with the capacitors at 1.2: on the lane's draw with the resistors at 0.8, with every mismatch parameter at 0 with the resistors at 0.8 and at 1.2, and with 14 mV of each sign on both devices of clk_fwd's p-side input inverter (`--draw zero --fwd-offset ±0.014`, NMOS and PMOS shifted in opposite directions, which moves its trip point by 13 to 13.5 mV). Figures from `python3 benches/delay_walk.py --corner ss --cscale C --rscale R` with the options named, 2026-12-23, schematic, development runs of this circuit, those unmarked with the slot sizes before their last refit (c0 1.092 fF against 1.218, the others within 1.3%); signoff's own runs are CI's:

| Case: capacitors / resistors, draw, clk_fwd's offset, duty code | codes clocked, of 64 | ck high, least and most over the codes (%) | CPU-s |
|---|---|---|---|
| 1.2 / 0.8, lane's draw, none, 16 | 64 | 47.18 to 52.85 | 640 |
| 1.2 / 0.8, no mismatch, none, 16 | 64 | 47.86 to 53.60 | 652 |
| 1.2 / 1.2, no mismatch, none, 16 | 64 | 47.58 to 52.66 | 633 |
| 1.2 / 0.8, no mismatch, +14 mV, 16 | 64 | 51.88 to 57.99 | 645 |
| 1.2 / 0.8, no mismatch, -14 mV, 16 | 64 | 43.58 to 48.97 | 688 |
| 1.2 / 0.8, no mismatch, +21 mV, 16 | 64 | 53.92 to 60.20 | 679 |
| 1.2 / 0.8, no mismatch, -21 mV, 16 | 64 | 41.23 to 46.50 | 677 |
| 0.8 / 1.2 (locked ss), no mismatch, +21 mV, 16 | 64 | 55.65 to 59.08 | 685 |
| 1.2 / 1.2, lane's draw, none, 16 † | 64 | 46.91 to 51.86 | 693 |
| 1.2 / 0.8, no mismatch, none, 0 † | 64 | 40.85 to 46.13 | 686 |
| 1.2 / 0.8, no mismatch, none, 31 † | 64 | 54.32 to 60.44 | 691 |

Rows marked † ran on the final slot sizes. Duty codes 0 and 31 are the ends of clk_fwd's trim, between which the trained duty code lies.

The high time follows clk_fwd's output, which the duty step then trims. It moves over the codes by up to 6%, read over each code's last two periods, which in the lower half are the code's whole dwell of 0.25 ns, so the code lines are still settling there. On the 28-stage chain that carried the 8 GHz clock (commit 55725b9) the same bench clocked all 64 codes only on the lane's draw, whose TX clock receiver's offset happened to cancel the TX's duty error: without mismatch it clocked 58 (codes 56, 58 and 60 to 63 lost), and with +14 mV 42 (every code from 42 lost), in runs of 508 and 504 CPU-s on 2026-12-23.

| Figure | tt | ss | ff | ss×2 | ff×2 | ss, capacitors 1.2, resistors 0.8 |
|---|---|---|---|---|---|---|
| delay at code 0, deck input to ck (ps) | 213.1 | 281.7 | 169.4 | 326.9 | 195.0 | 286.8 |
| range, code 63 less code 0 (ps) | 169.9 | 185.0 | 150.6 | 163.8 | 137.7 | 298.2 |
| largest step (ps) | 3.06 | 3.22 | 2.84 | 2.87 | 2.48 | 5.67 |
| duty error, worst code (%) | 0.81 | 1.32 | 0.61 | 1.35 | 0.58 | 1.32 |
| power at code 32, rail and vdd (µW) | 627.9 | 522.5 | 780.9 | 560.4 | 834.0 | 607.3 |

Figures from the clk_dly deck (`python3 benches/corner.py benches/clk_dly.sp --corner C`, with `--wirescale 2` for the doubled wire loads and `--cscale 1.2 --rscale 0.8` for the last column), 2026-12-23 on the working tree of this circuit, schematic; every code is monotonic. The duty error is the worse of ck's high time and the ck-to-ckb spacing against half a period, with the deck's 50% input: the divider's two latches and the multiplexers leave ck up to 1.35% from it at ss, a fixed offset that the duty step trims with clk_fwd's. At the crossing the steps reach 5.67 ps, where no row bounds them. The divider and the multiplexers make code 0 about 23 ps slower at tt and 31 ps at ss than the 28-stage chain that carried the 8 GHz clock (190.0 and 251.1 ps), and the chains draw 6% more at tt. On the half-rate chains the least bit weighed 0.90 of its binary share at ss and ff, so its slots grew from 1.092 to 1.218 fF and the others moved by up to 1.3% (design notes).

### Duty-cycle correction in training

Slicer A samples on ck's rising edge and slicer B on ck's falling edge, so a duty error moves B's sampling instant against A's. The search counts each slicer's errors apart (each slicer's bits are PRBS7 again, checked against its own bits 12 and 14 before), and keeps for each slicer the clean run that holds the kept run of both. The difference of the two centres, scaled by a gain register (trim codes per half-code of delay, 21/16 by default from the corners' mean delay step over the trim's step), gives a first estimate of the duty code. An estimate outside 0 to 31 ends training in ERROR with cause 13 (DUTY). Then, at each edge of the run, the delay code is held one code outside where the two slicers' edges meet, and a 5-step successive approximation over the duty code finds where each slicer's edge crosses it. Because the trim moves A's and B's edges by half its change each in opposite directions, the aligned code is the mean of the two crossings, and the trained code is the mean over both edges. The same probes give the corrected run's ends, and the delay code is centred on that run. The step costs 18 probes of 16 words, 455 to 468 word clocks of training from cold on the model (training on the model, below), and it starts at the edge nearer the search's last probe. A duty error of ±8% injected into the model, on a duty table of 1.0 ps a code, is corrected to within one trim step at tt and at ss (logic bench cases `duty_plus` and `duty_minus`). The duty register (16) holds the driven and trained codes and an override, which skips the step.

## Offset calibration

Figures from the slicer bench (`benches/slicer.py`) at each locked corner, schematic, in CI's whole `signoff run` of commit 576eded on 2026-12-22 (the same figures as the release's run of ecf1215). The bench draws 20 named mismatch seeds (101 to 120) over rx_afe and both slicers, 7.07 mV on each device of each matched pair as the lane's draw does, and builds one receiver a seed: the pads, rx_afe and both slicers with their SR latches. With `cal` asserted, both slicers of a receiver run the logic's calibration, a successive approximation with one decision a step on the noiseless transistors, clocked as in the lane: each slicer precharges for half a clock period and samples as the other starts to precharge. A code at 0 or 63 counts as a failed sample. With `cal` low, each slicer's trip point at the pads is then bisected at its code to 0.5 mV, and at codes 0, 32 and 63 to 2 mV, with the other slicer's clock held low so that its kickback stays out of the trip point. The residual is reported at its bracket's worse end, and each span at its brackets' centres less one resolution. Each trial is a transient of its own receiver, started from the operating point of its draw, `cal` setting and slicer order with the trim bits set to the trial's code, and stopped once its last slicer has latched. Each search starts from the trip that the seed's earlier results predict, on the same grid.

| Figure | Limit | tt | ss | ff | ss×2 |
|---|---|---|---|---|---|
| worst residual offset at the pads after the logic's search, bracket end (mV) | at most 8 | 3.50 | 3.50 | 4.00 | 3.00 |
| seeds trimmed without a code at a rail | at least 20 | 20 of 20 | 20 of 20 | 20 of 20 | 20 of 20 |
| smallest trim span up / down over the seeds (mV) | at least 40 | 47.0 / 52.0 | 48.0 / 53.0 | 51.0 / 57.0 | 47.0 / 52.0 |
| nominal receiver's trim span up / down (mV) |  | 57.0 / 58.0 | 56.0 / 59.0 | 59.0 / 67.0 | 55.0 / 58.0 |
| untrimmed offset at code 32, sigma / worst (mV) |  | 11.98 / 26.90 | 13.20 / 28.29 | 12.24 / 27.94 | 13.64 / 29.61 |
| transients / operating points |  | 573 / 61 | 543 / 61 | 668 / 61 | 543 / 61 |
| CPU time of the run (s) |  | 159 | 151 | 174 | 146 |

The bench's search and the RTL's calibration are the same algorithm: a short test (`tests/test_sar_search.py`) runs both against shared tables of decisions, with uneven steps, codes out of order and both rails, and asserts the same codes and, at a rail, the calibration's error state. The majority vote of the RTL decides nothing on noiseless transistors, because every decision of a step is the same.

The residuals' centres lie between -3.75 and +2.25 mV, and their mean is -0.7 to -1.1 mV at every corner (two thirds to four fifths of the slicers read below zero), because the code is found with `cal` shorting the pair after the coupling capacitors and both slicers clocked, while the residual is taken from a step at the pads with the other slicer idle. Every other code step is about 3 mV at the pads (the varactors go 1, 3, 6, 12, 24 and 48 fins).

The make target `margins` runs the same bench over 100 seeds (101 to 200) at ss (2026-12-21 on commit ecf1215, schematic, 714 CPU-s; `doc/results/slicer_margin_ss.md` holds the histogram). None of its 200 slicers trimmed to a rail: the codes lie between 16 and 51. The worst residual is 4.5 mV at its bracket's end, and the residuals' mean and sigma are -1.02 and 1.01 mV. The untrimmed offset at code 32 has a sigma of 13.1 mV at the pads, a little above the 13 mV that the plan budgeted for the whole path, and a worst of 39.3 mV, still inside the trim's reach at ss. The smallest spans are 48 and 51 mV.

## Electrical idle

Figures from the idle bench (`benches/idle.py`) at each locked corner, schematic, in CI's whole `signoff run` of commit 576eded on 2026-12-22. The bench makes its own block runs, fit and training on the model, as the lane bench does, and takes the trims and Rp code that the logic found there. Its in-situ clock run reads clk_dly only at codes 0, 15 and 63 and the duty table only at code 16, which is all that its deck needs: the trims and Rp code are those of the full run at every corner, and its trained instant lies within 3.2 ps of the full run's (design notes). Its deck holds the data path only: serial data from a kit BUFx2 cell into tx_drv, crdw and crdw_bias, the route with both neighbouring pairs held static behind their nominal network, and rx_afe, both slicers and their SR latches at the lane's draw. The slicer clocks come from the bench, rail to rail through 200 Ω, and run throughout. They are placed at the sampling instant that the logic trained on the model, taken against this deck's own eye centre, which a short run of the data path alone gives. PRBS7 runs for a warm-up of 64 bits and 127 compared bits, then tx_drv's `idle` holds the wires for 200 ns, then PRBS7 resumes with a run of seven ones in word 3, and eight words are compared at the bit lag found before idle. The serialiser, the TX clock path, the clock lane, clk_fwd, clk_dly and the aggressors' switching stay out of the deck, which takes about 1.5 CPU-s a simulated nanosecond at a 4 ps time step.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| first word from which every later word is error-free | at most 3 | 2 | 2 | 2 |
| electrical idle (ns) | at least 200 | 200.0 | 200.0 | 200.0 |
| words compared after idle | at least 8 | 8 | 8 | 8 |
| errors before idle, in bits |  | 0 in 127 | 0 in 127 | 0 in 127 |
| errors after idle, all in word 1 |  | 5 | 5 | 5 |
| CPU time of the run (s) |  | 587 | 566 | 584 |

Word 1 after idle carries errors at every corner. tx_drv holds both outputs low in idle, so the driver's common mode steps from 0 to mid-supply when data resumes, crdw's series capacitors carry the step onto the wires, and rx_afe, whose common-mode rejection is poor, pulls the slicer inputs' common mode far below its operating point for about nine bits. Both slicer outputs then stay high, and the SR latches keep their last state, although the differential input is already there. Every later word is clean. A driver that holds its common mode at mid-supply in idle, or an input stage with common-mode feedback, would remove the word-1 errors. Neither is built, so send no payload in the first word after electrical idle.

## Training logic

Each die has its own controller, and the two meet only through the lane and a slow sideband. The RX controller (`rtl/rx_ctrl.sv`) runs the training and holds the register block; the TX controller (`rtl/tx_ctrl.sv`) puts on the wire the pattern that the RX asks for. Both run at the 1 GHz word clock, which each die's gearbox makes from its 4 GHz quarter-rate clock (`rtl/ser16to4.sv`, `rtl/des4to16.sv`). Bit 0 of a word is sent first.

### Sideband

The RX requests a pattern on `req_pattern` (0 electrical idle, 1 PRBS7, 2 alignment word, 3 payload) together with the Rp code on `req_rp`, holds both for one word clock, and then flips `req_toggle`. The TX passes every request wire through a two-flop synchroniser (`rtl/sideband.sv`), reads the code only when its synchronised toggle changes, switches its pattern at the next word boundary and echoes the toggle on `ack_toggle`, which the RX synchronises in turn. The acknowledge can arrive before the new pattern has crossed the gearboxes and the route, so the RX waits a settle count of 2 word clocks after each acknowledge, and each use of the new pattern waits its own latency beyond it (a probe's settle, below). At reset the RX copies the synchronised acknowledge into its toggle, and the TX serves the standing request, so either die can be reset alone and the dies can leave reset at any time apart.

### Sequence

| State | What happens | Wait and time-out | Cause on time-out or failure |
|---|---|---|---|
| RESET | let the acknowledge's synchroniser fill, then adopt it | 4 word clocks | |
| WAKE | request electrical idle, then let the input stage settle | acknowledge within the wake time-out (1,024), then 32 | 1 WAKE_ACK |
| CAL | TX in electrical idle, `cal` asserted; 6-step successive approximation per slicer, both at once, each step a majority vote over 32 decisions; the delay code walks to 32 meanwhile | 4 + 4 a step | 2 CAL (a code at 0 or 63) |
| SEARCH | request PRBS7, both trims raised by the search margin (10 codes); scan the even codes outward from the table's middle, each slicer's errors counted apart, and stop at the first clean run that touches neither end (below); set the duty code from the two slicers' runs and centre the delay code on the corrected run (duty-cycle correction, under Forwarded clock) | acknowledge time-out (64); 4 to settle and 16 words counted a code | 3 SEARCH_ACK, 4 SEARCH (no run, or fewer than 4 codes), 13 DUTY (a duty code out of range, or a slicer's run at an end of the table) |
| ALIGN | request the alignment word 0xED14; take the slip at which it is seen 4 word clocks in a row | align time-out (64) | 5 ALIGN_ACK, 6 ALIGN |
| CHECK | request PRBS7, count errors | 64 words, no error | 7 CHECK_ACK, 8 CHECK |
| DONE | request payload; deliver it in blocks from SOP on (payload framing, below) | acknowledge time-out plus 256; align time-out for the lead and SOP | 9 PAYLOAD_ACK, 10 LEAD |
| RECENTRE | at the re-centring interval: a PRBS7 burst, probe both ends of the clean run, move the delay code one step toward its centre, request payload again | acknowledge time-out plus 256; 4 steps at most at each end | 11 RECENTRE_ACK, 12 RECENTRE |
| ERROR | hold until reset or the restart bit | | |

Each fixed wait covers the latency that it stands for, measured on the model at tt, ss and ff with the delay code stepped by about one UI between clean codes from 2 to 54. A trim acts at the slicer, and the ones count of a vote holds only decisions at the new trim from the third word clock after the trim changes, so a trial settles 4 word clocks. A change of the delay or duty code reaches the PRBS7 error count in the third word clock after it, and the fifth is the first that holds no bit sampled before the change, because the checker takes each word against the one before and the controller registers each word twice on its way from the gearbox (logic implementation, below). A probe therefore counts from the fifth word clock after the walk's last step. The wake lets the input stage's bias settle after the TX goes idle, about five of the coupling's time constants at ss (5.8 ns). The calibration short acts within the input stage's own bandwidth, so the first trial's wait covers it.

The delay code walks one step a word clock toward its target in every state, overrides included, because a large step that shortens the delay can cut a period of the RX quarter-rate clock and move the word boundary. The PRBS7 checker is self-synchronising (x^7 + x^6 + 1) and works on the unaligned bits, so the search needs no alignment.

The search probes every other code, 16 words a code, outward from the table's middle: codes 32, 30, 34, 28 and on, alternating sides until both slicers are clean at one code. It then bounds each slicer's run around that code, first on the side of the middle, from the codes already probed or by probing on past them, and then outward, until each slicer has met errors on both sides. That run is kept and the scan stops. A run that reaches code 0 or code 62 is dropped and the scan goes on beyond it. The kept run is the clean run nearest the table's middle (its nearer end lies nearest, the upper side first on a tie), so that the trained code has room for drift both ways. The scan alternates only until the first clean code, because each walk between the two sides grows by two codes a probe, which over N probes would cost about N² word clocks of walking. On the model the scan probes 11 to 15 codes at tt, ss and ff over the skew sweep below. Re-centring is off after reset; set its interval from the timing budget below.

### Payload framing

Payload travels in sessions. When the RX asks for payload, the TX sends a lead of 8 alignment words (0xED14), one start word (SOP), and then blocks of 256 words. The first word of a block is a header, sent unscrambled: CONTINUE (0x66E4) while payload goes on, END (0x991B) when the session ends. The other 255 words of a block carry payload through an additive x^23 + x^18 + 1 scrambler, which both dies restart from all ones at SOP and step on payload words only. The TX takes a user word on every word clock in which `tx_ready` is high, which is exactly the payload slots of a block.

| Word | Value | Ones | Distance from the alignment word (as sent; over its 16 rotations) | Distance from SOP (as sent; over its rotations) |
|---|---|---|---|---|
| SOP | 0x92E3 | 8 | 14; 6 to 14 | |
| CONTINUE | 0x66E4 | 8 | 8; 6 to 10 | 8; 6 to 10 |
| END | 0x991B | 8 | 8; 6 to 10 | 8; 6 to 10 |

CONTINUE and END are complements, 16 bits apart, and each lies 8 bits from 0x0000, 0xFFFF, 0x5555 and 0xAAAA. `tests/test_framing_words.py` checks every distance in the table.

The RX looks for the alignment word and SOP only while it expects a lead. Once 4 alignment words at one slip have locked the lead, every word within 3 bits of the alignment word is still taken as lead, so that one bit in error in the lead's last words is not read as SOP. The first other word is taken as SOP if it lies within 2 bits of SOP. From SOP on, the RX knows every word's slot, so a word is a header or payload by its position alone and no payload word is ever compared with a framing word. A header is taken within 3 bits of CONTINUE or END. Any other word in SOP's place or at a header slot, and an END that the RX did not ask for, is a loss of framing: delivery stops, the loss is counted (register 0), and the RX asks for payload again. A loss of framing never leads to ERROR.

A pattern change during payload, such as a re-centring burst, waits for the block's end. The TX keeps `tx_ready` high until it has taken the block's last payload word, sends END at the next header slot, and only then switches, so every word that it took is delivered and none that it did not take. `tx_ready` stays low from END to the next SOP. The acknowledge of such a request comes up to a block later than usual, so requests made in DONE and RECENTRE time out after the acknowledge time-out plus 256 word clocks, and never before 320 (64 plus 256) whatever the register holds.

A TX die reset alone in mid-block would otherwise go unseen until the next header slot, up to 254 words later. The RX therefore holds every payload word back for 12 word clocks before `payload_valid`, and asks for payload only with its request toggle high (sending a PRBS7 request first where the toggle would otherwise end low). A TX die reset clears the TX's acknowledge, so it shows as an acknowledge change in a session. If END does not follow within 8 word clocks, the RX drops the words that it holds and counts a loss. A change that no request of the RX waits for is kept from the lead on, and the wait for END then starts with the blocks, because a TX die reset just after SOP reaches the RX while it still reads the lead. The words held back at a bad header came before it and are delivered, unless the acknowledge has changed, because a TX die reset just before the header slot shows there first. Payload leaves the RX 14 word clocks later than it did before framing. END has been seen at most 5 word clocks after the acknowledge change, and a hold of 6 words was enough in the logic bench.

Framing costs one word in 256 (0.39%) in headers and 9 word clocks a session for the lead and SOP, 0.57% in all with a session every 5,000 word clocks. Each re-centring burst adds the time from END to the next payload word, 144 to 176 word clocks (`make prbs31`, model). Over 62,520 words of PRBS31 payload a corner with a burst every 5,000 word clocks, no word was dropped, repeated, wrong or extra at tt, ss or ff, and 96.6 to 97.0% of the word clocks from the first SOP on delivered payload (`doc/results/prbs31.md`, model).

### Registers

The register port of `rx_ctrl` runs on the RX word clock, with a 5-bit address. A write takes effect at the next word clock. Addresses 18 to 31 read 0.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | control and losses | write [0] restart, [1] clear the loss count; read [7:0] losses of framing | W self-clearing, R | 0x0000 | restart training from RESET; the loss count saturates at 255 |
| 1 | status | [3:0] state, [7:4] cause, [8] done, [9] error | R | 0x0000 | sequencer state |
| 2 | error count | [15:0] | R | 0 | PRBS7 errors of the last count, saturating |
| 3 | trim A | [5:0] value, [15] override enable | R driven value, W override | 0x0020 | slicer A trim (offset binary, 32 = none) |
| 4 | trim B | [5:0] value, [15] override enable | R driven value, W override | 0x0020 | slicer B trim |
| 5 | delay | [5:0] driven code, [13:8] target, [15] override enable | R, W override | 0x0000 | clk_dly code; the driven code walks to an override one step a word clock |
| 6 | rp | [2:0] | RW | 4 | Rp code, sent to the TX with every request |
| 7 | wake time-out | [15:0] | RW | 1024 | word clocks |
| 8 | acknowledge time-out | [15:0] | RW | 64 | word clocks, every later request; 256 more for a request made in DONE or RECENTRE, which takes a value under 64 as 64 |
| 9 | align time-out | [15:0] | RW | 64 | word clocks, ALIGN, and the lead and SOP of a session |
| 10 | re-centring interval | [15:0] | RW | 0 (off) | word clocks of payload between bursts |
| 11 | word counts | [7:0] search, [15:8] probe | RW | 0x0810 | words counted at each search code and each re-centring probe |
| 12 | check words | [15:0] | RW | 64 | words counted in CHECK |
| 13 | margin and settle | [5:0] search trim margin, [15:8] settle | RW | 0x020A | margin in trim codes, settle after each acknowledge in word clocks |
| 14 | slip | [3:0] slip, [13:8] search result | R | 0x0000 | |
| 15 | trained trims | [5:0] A, [13:8] B | R | 0x2020 | calibrated codes |
| 16 | duty | write [15] override enable, [4:0] override code; read [15] enable, [12:8] trained code, [4:0] driven code | RW | 0x1010 | clk_fwd duty code (offset binary, 16 = none); the override skips the duty step |
| 17 | duty gain | [7:0] | RW | 21 | trim codes per half-code of delay, in sixteenths, for the duty step's first estimate |

### Training on the model

Figures from the model bench (`python3 benches/lane.py --model --corner C`) at each locked corner, on the working tree of the half-rate delay line on 2026-12-23 (one run a corner beside other simulations), model. The RTL of both controllers trains from cold on the model fitted at the same corner, with both dies leaving reset together. The skew sweep delays the data against the forwarded clock in eight steps over one UI, trains from cold at each, and compares the trained sampling instant with the centre of the model's eye.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| training from cold (word clocks) | at most 1,200 | 968 | 976 | 1024 |
| wake, with the reset's wait | | 52 | 52 | 52 |
| calibration | | 50 | 50 | 50 |
| search | | 306 | 314 | 356 |
| duty step, and the delay code's walk to the corrected run's centre | | 459 | 459 | 465 |
| alignment | | 16 | 16 | 16 |
| check | | 85 | 85 | 85 |
| done with no time-out or failure | 1 | 1 | 1 | 1 |
| trims A / B, delay code, duty code, slip | | 35 / 31, 39, 15, 6 | 35 / 30, 31, 15, 7 | 35 / 31, 39, 16, 7 |
| eye at the slicer input over 320 bits of scrambled payload (mV) | | 265.95 | 177.45 | 360.44 |
| skews trained, of 8 | 8 | 8 | 8 | 8 |
| worst trained instant against the eye's centre over the sweep (ps) | at most 6 | 1.82 | 3.63 | 2.34 |
| clk_dly's range in the model's delay table, code 63 less code 0 (ps) | at least 134 at ff | 170.95 | 185.81 | 151.27 |
| clock-to-data delay D, whole UI between the compared edges | | 5 | 6 | 4 |
| CPU time of the run (s) | | 333 | 309 | 367 |

The phases are read from the training's trace by the sequencer's state, the duty step from its start to the end of SEARCH, and they add up to the whole training. Each sideband round trip counts with the phase that asks for it. Before the search from the middle and the shorter waits, the tree of commit 7fbc62b trained in 1,809, 1,803 and 1,798 word clocks. On that tree, at ff the table's middle fell in the gap between two eyes, so the kept run lay below it (delay code 18), where the full scan of the release kept the run above it (code 44), whose centre lay one code nearer the middle. At the four crossed corners (`python benches/crossed.py model` on commit 7fbc62b's tree, two runs at once, before the half-rate delay line) training from cold took 942 (slow_cold), 978 (fast_hot_low), 949 (ss_fast_passives) and 1017 word clocks (ff_slow_passives), 936 to 1041 over their skew sweeps, with 8 of 8 skews trained within 2.24 ps of the eye's centre at each.

![Training from cold on the model at tt](plots/training_tt.png)

The trace is from the model bench at tt on commit 7fbc62b's tree, before the half-rate delay line, and shows the sequence: the wake, the calibration with `cal` asserted while the delay code walks to 32, and the search with both trims raised by the margin. Code 32 is clean, so the scan bounds the run below it first (down to code 16) and then above it (code 38). The duty step then probes the run's upper edge near code 37 and its lower edge near code 17, and the delay code walks to the corrected run's centre (27) before alignment, check and payload. Errors are drawn only where the transmitter sends PRBS7.

The logic bench (`benches/logic.py`, model) runs 60 cases of both controllers around the model, each with its assertions, and the reset test. Every case that trains must reach DONE within 1,200 word clocks of the RX die's release. The cases run at tt's fitted parameters (`tests/cases/model_tt.params`) unless named, and every case that carries payload compares the words taken at the TX with the words delivered at the RX one for one, so a dropped, repeated, wrong or extra word fails it. The cases are:

- training from cold, then a burst asked for at slot 1 of a block with every register but the re-centring interval at its reset value (the acknowledge came after 261 word clocks against a time-out of 320);
- an offset 15 mV beyond the model's trim span in each polarity (both end in ERROR with the calibration cause), and one 5 mV inside it (calibrates);
- the eye cut by each end of the delay table, and one eye cut by each end of a delay table shortened to 28 ps with nothing clean beyond it (`search_start`, `search_end`: both end in ERROR with the search cause, no run kept);
- all 16 word latencies with both divider phases, each with all-zero payload up to a burst asked for at its own slot of a block (both ends of a block and every ninth slot from 5), then counting payload;
- payload whose line words equal the alignment word, SOP, CONTINUE and END at every payload slot of a block (1,020 words), then payload inputs equal to those words;
- SOP and CONTINUE with one and two bits in error (taken), CONTINUE with four and SOP with three (each a counted loss of framing, after which payload resumes with no wrong word), and END with two (taken, in the zeros case);
- one bit in error in each of the 8 lead words in turn, one session each, with no loss of framing (`lead_errors`);
- CONTINUE with four bits in error after a block of good words, all 255 of which are delivered, then the acknowledge time-out register written 0 and a burst asked for at slot 1 of a block, whose acknowledge came after 261 word clocks with no time-out (`header_release`);
- the dies leaving reset far apart in either order, each die reset alone after DONE, the TX die reset alone at slots 1, 128 and 255 of a block, and at each of slots 0 to 8 of a session's first block held 3 and 40 word clocks (`resets_first_block_hold3`, `resets_first_block_hold40`), each a counted loss with no wrong word, with each sideband change held back by 0 or 1 receiving clock at random from a fixed seed;
- a transmitter that never acknowledges;
- scrambled zeros before and after a re-centring burst (longest run 19 UI against the 197 UI that the coupling holds at tt);
- a drift of 48.7 ps in each direction, more than the timing budget's whole drift of 45.5 ps (supplies apart and temperature), at the parameters of tt and of ss (`tests/cases/model_ss.params`), followed by re-centring;
- a duty error of +8% and of -8% at the parameters of tt and of ss, each corrected to within one trim step with the delay code at the eye's centre (`duty_plus`, `duty_minus`), an error of 20%, beyond the trim's reach, which ends in ERROR with the duty cause (`duty_range`), and the duty register's override (`duty_override`). These cases replace the model's duty table with one of 1.0 ps a code around the injected error. The circuit's own table at the route's swing moves 0.33 ps a code at tt and 0.68 ps at ss, and reaches ±4% of duty at tt and ±8.5% at ss, which covers the receiver's three-sigma offset (±3.7% at tt, ±7% at ss, duty bench) but not an 8% error at tt.

An assertion on every word clock of every case checks that the delay code never moves more than one step, and another that every run the search keeps touches neither end of the table and lies inside each slicer's own run. The reset test counts 0 output bits of either controller or gearbox unknown after the reset's assertion, and a short test sees a register left without its reset counted (3 bits). Over the default cases the bursts are taken by the TX at 110 of the 256 slots of a block. `make logic-sweep` (`sweeps/logic_sweep.py`) asks for a burst at every slot at latency 0 and divider phase 0, and `python sweeps/logic_sweep.py --all` at every slot, every latency and both divider phases (`doc/results/logic_sweep.md`).

The drift cases move the sampling instant by 0.006 ps a word clock, so that the drift between two bursts (2.4 to 2.6 ps) stays under one delay step, as the re-centring interval below keeps it at the budget's slew. After every burst the trained instant must lie within 6 ps of the model eye's centre.

| Drift case (model, logic bench of 2026-12-21 on commit d22cd02) | tt, +48.7 ps | tt, -48.7 ps | ss, +48.7 ps | ss, -48.7 ps |
|---|---|---|---|---|
| trained delay code | 34 | 34 | 22 | 22 |
| delay code and clean run at the end | 16, 6 to 26 | 52, 43 to 62 | 7, 0 to 14 | 39, 31 to 47 |
| instant against the eye's centre, trained / at the end / worst after a burst (ps) | 3.90 / 3.88 / 4.14 | 3.90 / 3.43 / 5.33 | 3.66 / -2.49 / 4.75 | 3.66 / 2.78 / 5.32 |

Note that re-centring follows the eye only within the delay table. At ss the whole budgeted drift toward shorter delays carries the clean run to code 0, so any further drift that way needs a new search, which the restart bit starts. The table (167 ps at tt and 181 ps at ss in the model) can't hold the budget's whole drift both ways from every trained code, because the eye nearest the table's middle can lie up to half a UI from it.

## Logic implementation

Each die's logic goes through the kit's stock OpenROAD flow (ORFS, asap7 platform) by one script, `flow/run.py` (`make flow`, and the flow bench in CI). `flow/config.mk` takes DIE = tx or rx. The die tops (`flow/tx_logic.sv`, `flow/rx_logic.sv`) hold the gearbox and the controller and drive the word clock through a kit buffer, so that the SDC defines it as a divided clock on a gate after its register. The flow synthesises at the slow corner and repairs at both (CORNERS = slow fast, the kit's SS Liberty at 0.63 V and 100 °C and its FF Liberty at 0.77 V and 0 °C). The script then times each die's routed result with the extracted parasitics once for each corner, in a session with that corner's Liberty alone (`flow/corners.tcl`), because with both loaded OpenSTA takes the divided clock's source latency from the other corner. The derate is read back from the SDC that the flow wrote, and the route violations from the router's metrics and its report.

The SDCs (`flow/tx.sdc`, `flow/rx.sdc`) are in ps and fF. ck4 and ck4r run at 250 ps and the word clocks at 1,000 ps, with 5% derate early and late on cells and nets. The gearbox hand-overs are multicycle paths: a TX word reaches the gearbox two ck4 cycles after the word clock rises, and the RX word clock takes raw two ck4r cycles after it was loaded, neither changing again until two cycles after that. The nibbles to the serialiser are launched at a rising edge of ck4 and taken at the next, 25 ps before it and not before 10 ps after the launching edge. The sideband inputs and the resets enter through two-flop synchronisers and are bounded by one word clock.

The floorplan leaves the cells 40% of the core, and the placer's density follows each die's own lower bound (PLACE_DENSITY_LB_ADDON 0.10) so that the cells spread over the whole core. The wide AND-OR and OR-AND gates whose pins the router reaches badly (AO221, AO222, AO32, AO33, OA33, OA211, OA222 and AND5) are not used, and the global router leaves half of M2 and 40% of M3 for pin access (`flow/fastroute.tcl`). The script gives each die up to four OpenROAD threads from the cores that it may run on, because the dies overlap only in their single-threaded stages: the TX die's detailed route ends before the RX die's starts. `flow/run.py --dies tx` (the `flow_tx` bench, `make flow-tx`) runs the TX die alone, for the planted layout fault.

Figures from the flow bench in CI's whole `signoff run` of commit 576eded on 2026-12-22, with up to four threads a die (routed logic, OpenROAD with the kit's Liberty):

| Figure | Limit | TX die | RX die |
|---|---|---|---|
| word clock period (ns) | at most 1.0 | 1.0 | 1.0 |
| derate, early and late (%) | at least 5 | 5.0 | 5.0 |
| detailed-route violations | 0 | 0 | 0 |
| setup / hold slack, slow Liberty (ps) | at least 0 | 0.4 / 60.8 | 6.1 / 19.2 |
| setup / hold slack, fast Liberty (ps) | at least 0 | 118.4 / 27.4 | 134.3 / 14.8 |
| standard cells | | 848 | 8286 |
| standard-cell area (µm²) | | 98.9 | 1039.9 |
| detailed route: passes, violations after the first | | 3, 141 | 5, 1344 |
| detailed route (CPU-s) | | 111 | 1159 |
| flow and timing, both dies side by side (CPU-s) | | 1981 in all, 1006 s wall | |
| TX die alone, bench `flow_tx` (CPU-s) | | 249, 228 s wall | |

The TX die's setup slack at the slow corner is only 0.4 ps, on its nibble outputs to the serialiser, whose 225 ps from the launching edge hold the ck4 tree, the flop and the port buffer. The RX die's worst slow path lies in its gearbox. The RX die takes most of the flow's time. On one thread (the two-core run of commit f17c423 under Run times) its detailed route took 810 s, 9.1 minutes of it in the first two passes, which touch almost every tile, and the whole flow bench 1,286 s of its 40-minute limit (design notes). Payload framing grew the RX die from 5398 to 6634 cells and the TX die from 721 to 848, and the duty-cycle step with each slicer's own error check grew the RX die to 8286. The duty step's gain multiply and its probe codes first missed setup at the slow corner by 744 and 300 ps, and are now spread over word clocks and registered (design notes). The flow ran beside other runs at a load of about 12 on eight cores, which lengthens its CPU time.

![Routed logic of both dies](plots/logic_layout.png)

The picture shows the TX die and the RX die, each named, with a 10 µm scale bar, from the flow's GDS with the cell rows and metals 1 to 6 (`make layout-plot`). XOR2 and XNOR2 cells are not used, because the kit's fast SIMPLE Liberty is a later release whose XOR arcs differ from the slow one's, and timing-driven global placement is off, because it stopped on an OpenSTA assertion with both corners loaded (design notes).

## Real-number model

The logic trains on a real-number SystemVerilog model of every block and of the route (`model/`), and the transistor lane then runs on the codes it found. Each block's model reads like its equation, carries its own latency, and takes its parameters from block simulations that the bench running the model makes at the same corner through the corner's header and netlist (`benches/blocks.py`, fitted by `model/fit.py`). Nothing is cached between benches. Time is referred to the bench's clock sources, so the data path's latency from the TX clock to the slicer input and the clock path's latency from the forwarded clock to the slicer's sampling instant are both measured, not assumed.

| Block | Model | Parameters, and the block run that gives them |
|---|---|---|
| clk_rcv, clock lane and clk_fwd | out(t) = in(t − L); the RX clock is the TX ck8 after the clock lane's and clk_fwd's latencies | L of each, source crossing to ck8 (transmit), ck8 to the RX clock pads and pads to ckr (rx_clock) |
| div2 | q starts on the N-th rising edge after the reset crossing, then toggles on each rising edge, L later | N (3 at every corner) and L, tx_clock and rx_clock |
| ser_mux2 | q = d0 while ckp is high and d1 while low, both taken at the rising edge, L later | L = serialiser latency − one 8 GHz period + div2's L, transmit |
| tx_drv | level −1, +1 with data, 0 in electrical idle; v(t) = A Σ Δk (1 − e^(−(t − tk)/τ)) | latency, A and τ, transmit |
| crdw | W(s) = G (1 + s τz) / (1 + s τp) | G, τz, τp fitted to the near-end pads, transmit |
| route and pads | far(t) = Σk hk near(t − 4k ps), linear between taps, 128 taps | hk fitted from the crdw model's output to the far-end pads, transmit |
| rx_afe | y = g LP(x) − LPh(g LP(x)): gain, first-order pole, first-order coupling high pass; y = 0 while `cal` is asserted | g, pole, high-pass time constant fitted to the slicer input, transmit |
| clk_dly | delay(code) linear between measured codes (0, 15, 47, 63), plus any applied drift; ck's rise and ckb's rise move by half the duty table's offset at the duty code each, in opposite directions | rx_clock |
| slicer and sr_latch | q = [v(tck + a) − O − trim(code) > 0], held from tck + td | whole-path offset O of each slicer, measured with `cal` asserted at the lane's mismatch draw; trim table at 5 codes; aperture a; decision time td; slicer |
| demux2 | q0, q2 take the latches a capture delay after ck4r rises, q1, q3 after it falls; all four change after the fall | capture delay, rx_clock |

The data path from the driver to the slicer input is linear, so the model builds its step response once on a 1 ps grid by passing the driver's step through the crdw, route and rx_afe models, and sums the steps of the driver's level changes at each sampling instant. The slow parts of the response (the wire's pole and the coupling's high pass) are carried by two decaying memories, so that a sample costs only the last few level changes.

The offset O puts the model's calibration on the code that a successive approximation on transistors found with `cal` asserted (one decision a step, at the lane's mismatch draw), halfway between the trim table's shifts of that code and the next. The model therefore resolves the offset to one trim step (about 2 mV at the slicer input).

The model has no crosstalk, and no noise or jitter unless a run asks for them: its eye is the deterministic eye of the data path. `make prbs31` runs the noise bench at each corner and adds its input-referred noise (1.41, 1.66 and 1.32 mV rms at tt, ss and ff) to each slicer decision and its random sampling jitter (1.81, 2.28 and 1.71 ps rms) to each sampling instant, and carries 10^6 bits of PRBS31 payload in framed blocks, with a re-centring burst every 5,000 word clocks, at each corner (`doc/results/prbs31.md`, commit 1a24269, whose code is that of 576eded). No bit error and no payload word dropped, repeated, wrong or extra was seen at any corner. Its error rate (about 1e-23 at ss, from a timing margin of 22.7 ps against the jitter) is a model estimate, not a measurement of the transistor lane, and it leaves out crosstalk, the TX bench clock's jitter and supply noise. The timing budget, which holds the margin against its allowances rather than the model's eye, does not close with that jitter (timing budget, above). The slicers' clocks in the transmit block run are held low, so their kickback is not in the fitted data path.

### Fitted parameters

From the model bench (`benches/lane.py --model`) in CI's whole `signoff run` of commit 576eded on 2026-12-22, model.

| Parameter | tt | ss | ff |
|---|---|---|---|
| TX clk_rcv latency (ps) | 25.6 | 30.3 | 22.5 |
| TX div2 latency (ps) | 40.6 | 55.1 | 31.8 |
| ser_mux2 latency (ps) | 13.3 | 18.2 | 10.5 |
| tx_drv latency (ps) | 39.1 | 51.3 | 32.6 |
| tx_drv amplitude (V) | 0.666 | 0.639 | 0.697 |
| tx_drv edge time constant (ps) | 13.5 | 18.5 | 11.5 |
| crdw gain | 0.206 | 0.168 | 0.234 |
| crdw zero / pole (ps) | 64 / 109 | 70 / 109 | 70 / 109 |
| rx_afe gain | 1.18 | 1.00 | 1.35 |
| rx_afe pole (ps) | 2.5 | 3.5 | 1.5 |
| rx_afe coupling time constant (ns) | 5.34 | 5.82 | 5.04 |
| clock lane, TX ck8 to the RX clock pads (ps) | 82.9 | 98.1 | 74.0 |
| clk_fwd latency (ps) | 22.6 | 32.7 | 17.2 |
| ckb offset at duty codes 0 / 16 / 31 (ps) | -5.00 / 0.37 / 5.22 | -10.26 / 0.84 / 11.02 | -3.51 / 0.16 / 3.44 |
| RX div2 latency (ps) | 42.0 | 56.8 | 33.1 |
| slicer aperture (ps) | 7.9 | 9.4 | 6.5 |
| slicer and latch decision time at 50 mV (ps) | 32.1 | 40.5 | 26.3 |
| whole-path offset, slicer A / B (mV at the slicer input) | -8.9 / 1.3 | -8.1 / 3.4 | -10.4 / 1.5 |
| demux capture after ck4r rises (ps) | 14.6 | 18.8 | 10.6 |
| clk_dly delay at codes 0 / 15 / 47 / 63 (ps) | 121.4 / 157.4 / 243.9 / 288.6 | 163.2 / 204.5 / 297.3 / 340.7 | 95.6 / 125.9 / 202.4 / 243.2 |
| trim shift at codes 0 / 16 / 48 / 63 (mV at the slicer input) | -83.6 / -41.0 / +40.8 / +80.2 | -74.6 / -36.6 / +37.0 / +72.0 | -97.8 / -47.6 / +47.4 / +93.8 |
| fit of the chain to the transmit run, rms (mV) | 11.7 | 20.7 | 9.8 |

The clock lane's latency is measured in situ: the block run rx_clock sends the TX bench clock through the TX's clk_rcv, the clock lane and the route's clock pair into clk_fwd and clk_dly at the lane's draw, and reads the delay table at duty code 16 and ckb's offset at duty codes 0, 16 and 31 at delay code 15, in one transient. The model's RX clock is the TX die's ck8 delayed by the clock lane and clk_fwd, so both paths share the TX clock's edges as on transistors. The duty table is linear between its three codes (the five-code table at tt lay within 0.3 ps of it). At the route's swing one duty code moves ckb by 0.33 ps at tt and 0.68 ps at ss.

The fitted zero and pole of crdw lie near 64 to 70 and 109 ps. The single pair that fits the near-end pads best is the wire charging through the source resistance, because Rp's own pair nearly cancels (Cs over the route's load and the load resistor over Rp plus that resistor are both about 0.2). The route's taps, fitted from the crdw model's output to the far-end pads, take up what the pair leaves out, so the chain from the driver to the slicer input fits the transmit run as the last row shows. The coupling's time constant is fitted from the transmit run's record with its two 24-bit runs and lies within 14% of the rx_afe deck's (5.32, 5.12 and 5.05 ns at tt, ss and ff, deck runs on commit ecf1215).

The delay table interpolated between codes 0, 15, 47 and 63 was checked once against the 64-code clk_dly deck: it lies within 0.91 ps at tt and 0.79 ps at ss (block run rx_clock against clk_dly.sp, schematic, 2026-12-21), and the table itself, less the lane's heavier load (2.5 ps at tt, 4.1 ps at ss), within 0.79 and 0.93 ps.

## Timing budget

The sampling instant is budgeted against the designed eye at ss, 0.867 UI on the trained codes (lane bench, ss, schematic), which leaves ±27.1 ps around its centre.

| Term | ps | Source |
|---|---|---|
| duty error of the slicer clocks | 2.5 | budget; training trims the forwarded clock's duty, and the duty deck leaves it within 0.69% of 50% at every corner and crossing, with ±21 mV of input-referred offset (forwarded clock, above) |
| delay quantisation | 1.75 | half the 3.5 ps step limit; the largest step is 3.22 ps at ss and 3.06 ps at tt (clk_dly deck, half-rate chains, Delay line) |
| trained instant against the transistor eye's centre | 6 | project row `phase_error`; at most 3.22 ps over the corners above |
| slicer aperture | 4 | budget; the aperture's offset itself (6.5 to 9.4 ps) is part of the model's sampling instant |
| drift between re-centrings | 4 | set by the re-centring interval below |
| total | 18.25 | ±27.1 ps available, so 8.8 ps spare |

The spare is what jitter may take. The TX clock's jitter reaches the sampler through 2 sin(π f D) (noise and jitter, below), with D = 250 ps at ss. The budget assumes a PLL stand-in with 0.3 ps rms of random jitter and a 5 ps tone at 100 MHz, which reaches the sampler as 0.78 ps, and adds the lane's own random jitter from the noise bench at Q = 7.03 (an error rate of 1e-12). With the noise bench's 2.28 ps rms at ss that comes to 17.1 ps against the 8.9 ps spare, so the budget's jitter lines are not met and signoff/pending lists them. Random jitter of 1.07 ps rms at the sampler would fit. The budget script's D lines still take the release's block-run latencies and trained codes (206, 227 and 132 ps at tt, ss and ff, each edge pair a whole number of UI apart); the model's D with the forwarded clock's measured latencies is in the jitter transfer below.

The drift term holds if re-centring runs often enough. Each die's supply is taken to move across its whole ±5% range (70 mV) in no less than 100 µs, and the temperature across 0 to 100 °C in no less than 10 ms. The drift bench (`sweeps/drift.py`, `make drift`, run on 2026-12-22 at tt on the working tree of commit b0845ec, schematic) runs the transmit and in-situ clock block runs with the supply at 0.665 and 0.735 V and at 0 and 100 °C. The TX supply moves the eye at the slicer input by 6.29 ps and the forwarded clock's TX side (clk_rcv and the clock lane) by 5.74 ps, so the eye moves only 0.55 ps against the clock. The RX supply moves clk_fwd and clk_dly at code 32 by 27.47 ps. With the two supplies moving apart, the sampling instant moves 28.02 ps against the eye for 70 mV, or 0.280 ps a microsecond at the stated slew. From 0 to 100 °C the eye moves 6.36 ps and the forwarded clock 23.85 ps (clk_dly 15.43 ps of it), 17.49 ps apart, 0.0017 ps a microsecond, which is negligible. The eye's own RX part (rx_afe) is counted with the TX supply's move, as both come from one block run.

A burst moves the delay code by one step at most, so re-centring keeps up only while the drift between two bursts stays under one step. The smallest mean step is at ff (147.5 ps over 63 steps, 2.34 ps). A re-centring cycle is the interval plus the burst: up to 256 word clocks for the block to end, then 144 to 176 word clocks from END to the next payload word (`make prbs31`, model). Set the re-centring interval to 5,000 word clocks. A cycle then takes at most 5.43 µs and carries 1.53 ps of drift, under both the 4 ps term and a step. The link budget (`budget/link_budget.py`) checks both. Re-centring then takes 2.5 to 2.9% of the word clocks, beside 0.57% for the framing (`doc/results/prbs31.md`, model).

### Supply sensitivity

Every block's delay moves with its own supply, and the RX clock path moves far more than the data path, so supply noise moves the sampling instant against the data. The supply bench (`benches/supply.py`, `make supply CORNER=ss`) raises one block's own supply pin by 10 mV within a transient, over a 200 ps ramp that keeps the step inside the 2 GHz band of the specified noise, and compares every edge with the same edge of a run of the same deck without the step. The sensitivity is the settled change of the delay over the 10 mV, in ps/mV, and it is positive when the delay grows as the supply rises. The excursion is the largest change of any single edge from the step on, in ps for the whole 10 mV. A delay runs from the block's input crossing to its output crossing, through zero for a differential signal and through half the supply for a single-ended one, over both edges.

The decks are short and give each block its real input and its real next stage, with every block but the stepped one on a clean supply of its own. clk_fwd takes an 8 GHz sine at the route's clock swing behind 50 Ω and the 150 fF pads (277, 207 and 358 mVpp at the pads at tt, ss and ff) and drives clk_dly. clk_dly is driven by clk_fwd and drives both slicers' clocks and div2, and div2 drives both demux units. rx_afe takes the same sine, which is the data lane's 1010 pattern, and drives both slicers. The slicers run on bench clocks through 200 Ω and sample rx_afe's output near its peak (156 mV at tt, 105 at ss). On the TX, clk_rcv takes the bench clock and drives div2 and both serialiser stages, and each lane's ser_mux2 drives its tx_drv, crdw, crdw_bias and the route. ss×2 is the slow corner with every local wire load doubled.

Figures from `python3 benches/supply.py --corner C` (and `--wirescale 2` for ss×2) on commit a0d01bd, 2026-12-22, schematic. The bench took 103, 97, 105 and 94 CPU-s at tt, ss, ff and ss×2.

| Block, what is timed | tt | ss | ff | ss×2 | excursion at ss (ps) | delay at ss (ps) |
|---|---|---|---|---|---|---|
| clk_fwd, RX pads to its outputs (ps/mV) | -0.0279 | -0.0379 | -0.0185 | -0.0416 | -0.39 | 35.5 |
| clk_dly at code 0, input to outputs (ps/mV) | -0.177 | -0.270 | -0.116 | -0.322 | -2.71 | 164.7 |
| clk_dly at code 32 (ps/mV) | -0.356 | -0.469 | -0.257 | -0.499 | -4.70 | 256.0 |
| clk_dly at code 63 (ps/mV) | -0.490 | -0.576 | -0.376 | -0.582 | -6.01 | 344.7 |
| div2 (RX), ck to ck4r (ps/mV) | -0.0585 | -0.0871 | -0.0403 | -0.1020 | -0.89 | 54.2 |
| slicer, clock to decision (ps/mV) | +0.0159 | +0.0234 | +0.0146 | +0.0257 | +0.25 | 19.9 |
| rx_afe, RX pads to its outputs (ps/mV) | -0.0078 | -0.0077 | -0.0043 | -0.0070 | -0.19 | 3.9 |
| clk_rcv (TX), bench clock to ck8 (ps/mV) | -0.0175 | -0.0241 | -0.0119 | -0.0265 | -0.26 | 23.7 |
| ser_mux2 of the data, ck8 to its output (ps/mV) | -0.0136 | -0.0181 | -0.0092 | -0.0208 | -0.22 | 18.1 |
| tx_drv of the data, its input to its outputs (ps/mV) | -0.0347 | -0.0512 | -0.0215 | -0.0550 | -0.74 | 50.4 |
| ser_mux2 of the clock lane (ps/mV) | -0.0145 | -0.0194 | -0.0097 | -0.0224 | -0.25 | 18.1 |
| tx_drv of the clock lane (ps/mV) | -0.0347 | -0.0512 | -0.0215 | -0.0549 | -0.74 | 50.4 |
| RX clock path, clk_fwd and clk_dly at code 32 (ps/mV) | -0.384 | -0.507 | -0.276 | -0.541 | | |
| RX data path, rx_afe (ps/mV) | -0.0078 | -0.0077 | -0.0043 | -0.0070 | | |
| TX data path, clk_rcv, ser_mux2 and tx_drv (ps/mV) | -0.0658 | -0.0934 | -0.0426 | -0.1023 | | |
| TX clock path, clk_rcv and the clock lane's ser_mux2 and tx_drv (ps/mV) | -0.0667 | -0.0947 | -0.0431 | -0.1039 | | |

On the RX supply the sampling instant moves against the data by the clock path less the data path. At the trained delay codes of the lane table (28, 29, 19 and 44), with clk_dly interpolated between the codes run, that is 0.35, 0.48, 0.21 and 0.57 ps/mV at tt, ss, ff and ss×2, so the ±5 mV of the specified 10 mV peak to peak moves the sampling instant by up to 1.8, 2.4, 1.1 and 2.8 ps. clk_dly carries about 94% of it at ss. The settled figures agree with the drift bench, whose 27.47 ps for 70 mV on clk_fwd and clk_dly at code 32 at tt is 0.392 ps/mV against 0.384 here. On the TX the data path and the clock path move alike within 2%, so noise common to both reaches the sampler only through 2 sin(π f D). The clock lane runs from vddc and the data from vdd, and noise between those two supplies moves the sampling instant by the whole TX path's figure.

rx_afe's self-bias follows its supply through the 5 ns time constant of its input coupling. A step first moves its delay by up to -0.23 ps at tt (+0.15 ps at ff) and then settles over several nanoseconds, so its settled figure comes from a third run with the rail 10 mV high from the operating point on. Its rising and falling edges settle at different rates, and the figure is good to about ±0.003 ps/mV. The slicer's decision takes longer at a higher supply, because its outputs fall from a higher precharge to the next stage's fixed threshold. The sums leave the slicer and div2 out: the slicer's sampling instant is its aperture and not its decision, and div2 times only the demux. tx_drv's falling edges alternate between two responses from one clock cycle to the next, as ck8 sees div2's two states, so its excursion is 1.4 to 1.5 times its settled change. The excursions of tx_drv and rx_afe moved by up to 18% between a 2 ps and a 1 ps largest time step at tt, and the settled figures by under 2%.

No regulated rail has been built yet. Once `circuits/clk_ldo.sp` exists (ports vreg vdd vss), `python3 benches/supply.py --regulator clk_ldo` feeds clk_fwd and clk_dly from its output, steps the die's supply behind it by 10 mV and adds the RX clock path's settled change and excursion from the RX pads to ck (`rx_clock_path_regulated_ps_per_mv`, `rx_clock_path_regulated_excursion_ps`), 2 ns after the step.

## Noise and jitter

ngspice's transient carries no device noise, so the lane's noise and random jitter come from noise analyses (`benches/noise.py`, bench `noise`, sparse solver, because KLU refuses a noise analysis). The slicer's input-referred noise is rx_afe's output noise with both slicers precharging, weighted by the StrongARM's integration window (sinc² of the window from the clock's crossing until the outputs' common mode has fallen by a fifth of the supply), plus the slicer pair's own noise at the start of evaluation over the window's noise bandwidth. The sampling clock's random jitter is each node's own noise at its crossing over its slew: a transient gives every node's crossing, an operating point holds every other net of the chain at its transient value there, and the node's noise, integrated on its capacitance from the last tenth of its swing to its crossing, is divided by its charging current. The nodes add in rms, the RX chain is clk_fwd and clk_dly at code 32 with 40 mV a side at the input, and the TX's own cells add the part that the clock and data do not share (each lane's ser_mux2 and tx_drv, and the shared clk_rcv).

Figures from the noise bench (`python3 benches/noise.py --corner C`) on 2026-12-23 on the working tree of the half-rate delay line, schematic; it reads three clock periods, so that each node of clk_dly's half-rate chains crosses its mid level rising and falling.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| rx_afe output noise, whole band / weighted by the slicer's window (mV rms) |  | 2.52 / 1.14 | 2.80 / 1.33 | 2.48 / 1.08 |
| slicer integration window (ps) |  | 19.9 | 22.9 | 17.0 |
| slicer pair's own noise (mV rms) |  | 0.82 | 1.00 | 0.76 |
| input-referred noise at the slicer (mV rms) |  | 1.41 | 1.66 | 1.32 |
| RX clock path jitter, clk_fwd and clk_dly (ps rms) |  | 0.60 | 0.85 | 0.51 |
| TX jitter, shared clk_rcv / each lane's ser_mux2 and tx_drv (ps rms) |  | 0.12 / 0.17 | 0.15 / 0.30 | 0.10 / 0.13 |
| random jitter of the sampling instant against the data (ps rms) | at most 1.07 | 0.67 | 0.98 | 0.56 |
| CPU time (s) |  | 120 | 95 | 97 |

The timing budget holds random jitter of 1.07 ps rms at the sampler at 1e-12, which the row `sampling_jitter` bounds: it holds at the three locked corners above, and signoff/pending lists the crossing with fast passives at ss, where it was 1.149 ps before the half-rate delay line (Crossed corners). The divider's latch a, the I chain and the XNOR carry ck's rising edge in place of the 8 GHz chain; the bench reads each of their nodes' own noise. `make prbs31` takes its noise and jitter from this bench at each corner.

### Jitter transfer

Both paths share the TX clock's edges, so the sampler sees only the change of the TX clock's phase between the edge that sent a bit and the edge that samples it, a gain of 2 sin(π f D) for a tone at f. D is a whole number of UI, because every ck8 edge sends a bit and the sampler sits near the bit's centre: 187.5 ps at tt and ff and 250 ps at ss on the model with the trained delay codes 27, 29 and 44 (the datasheet's timing formula, clock receiver plus clk_dly at the code plus aperture less rx_afe and half a UI, gives it only to within half a UI). D moves by a UI with the eye that the search keeps, and the gain at low frequencies grows in proportion to D. Below about 1/(6D) the shared jitter is mostly cancelled, and near 1/(2D), 2 to 2.7 GHz, it reaches the sampler doubled. With an independent RX clock the gain would be 1 at every frequency.

![Jitter transfer of the forwarded clock on the model](plots/jitter_transfer.png)

The figures below are from `make jitter` on commit b0845ec, 2026-12-22 (`doc/results/jitter.md`, 2,459 CPU-s, 27 minutes). Its model part trains at each corner with a clean clock, then runs a 2 ps tone at twelve frequencies from 10 MHz to 2 GHz and takes each sampling instant against the centre of the bit it samples. Every point lies within 0.03 of 2 sin(π f D) (model). The clock lane's latency in the model is the in-situ one of the block run rx_clock.

Its transistor part runs the whole lane at tt three times on the same trained codes, plain and with a tone on the TX bench clock (`python benches/lane.py --tone-ps A --tone-mhz F`): each harmonic of the bench clock's source is phase-modulated, and the aggressors' edges move with it. Each edge of a toned run is compared with the same edge of the plain run, so only the tone's effect remains.

| Figure (tt, schematic) | plain | 5 ps at 100 MHz | 1 ps at 1 GHz |
|---|---|---|---|
| errors / bits | 0 / 254 | 0 / 254 | 0 / 254 |
| eye height (mV) / width (UI) | 298.96 / 0.906 | 294.02 / 0.763 | 298.32 / 0.886 |
| phase error of slicers A and B (ps) | -1.79 / -1.82 | -1.23 / -1.24 | -1.84 / -1.87 |
| sampling instant against the data (ps) | | 0.565 | 1.080 |
| gain, measured | | 0.113 | 1.078 |
| D from the measured latencies (ps) | | 179.9 | 179.1 |
| 2 sin(π f D) at that D | | 0.113 | 1.067 |

The sampler followed the data to within 0.57 ps of the 5 ps tone at 100 MHz, as 2 sin(π f D) says. With the bench's own RX clock, before the clock was forwarded (`make jitter` on commit cfb5303), the whole tone reached the sampler (gains 1.000 and 0.989). The eye's width falls with a slow tone, because the lane bench folds the eye on a fixed UI grid while the data wander with the tone. The 5 ps tone took 4.8 ps from the data streams' setup margin at the serialiser's input latches (97.0 ps left) and 4.3 ps from their hold margin (141.7 ps left).

## Interface

| Port | Die | Direction | Function |
|---|---|---|---|
| d0 to d3 | TX | in | quarter-rate data, 4 Gb/s each, taken at the rising edge of ck4; the gearbox launches each nibble at the rising edge before, and its SDC holds the change between 10 ps after that edge and 25 ps before the next (the lane bench drives them halfway between rising edges) |
| ck4 | TX | out | quarter-rate clock from div2, for the 16:4 gearbox |
| ckinp, ckinn | TX | in | 8 GHz clock from the PLL stand-in, each pin through 50 Ω and a 150 fF pad, 0.2 V peak-to-peak a side to full swing |
| ckinp, ckinn | RX | in | the forwarded clock from the route's clock pair, about 52 mV a side at ss |
| rstb | both | in | active-low reset, retimed inside div2; on the RX, hold it low for at least 25 µs after vddc reaches its level, so that training starts on a settled clock rail (Clock rail) |
| idle | TX | in | electrical idle: both driver outputs low, zero differential on the wires |
| rp0 to rp2 | TX | in | Rp code, rp2 the MSB, 4 by default |
| wp, wn | TX | out | the wires, to the route's pads |
| cp, cn | TX | out | the forwarded clock's wires, to the route's clock pair |
| vddc | TX | supply | tx_clock_lane's supply pin, joined to vdd on the die; benches read the clock lane's current through a zero-volt source from vdd |
| vddc | RX | supply | the clock rail regulator's input, which feeds clk_fwd and clk_dly's chains |
| inp, inn | RX | in | the wires from the route's far-end pads |
| cal | RX | in | shorts the receiver pair after its coupling capacitors for offset calibration |
| ta0 to ta5, tb0 to tb5 | RX | in | trim of slicer A and slicer B, offset binary, 32 = no trim |
| c0 to c5 | RX | in | clock delay code, c5 the MSB |
| dc0 to dc4 | RX | in | duty code of clk_fwd, offset binary, 16 = no trim, dc4 the MSB |
| q0 to q3 | RX | out | four 4 Gb/s streams, stable around the rising edge of ck4r |
| ck4r | RX | out | RX quarter-rate clock, for the 4:16 gearbox |

The serialiser sends d0, d1, d2 and d3 of one word in that order. The receiver's 16 Gb/s order at each rising edge of ck4r is q2, q0, q3, q1, oldest first, at every corner and with doubled wire loads; the lane bench reads it from the receiver's timing in the model's parameters, and the RX gearbox assumes it.

The forwarded clock keeps running through electrical idle, and only the data stops. The dividers then never see a false edge and the word boundary holds. The TX's clk_rcv also holds its last state if the bench clock stops at its mean (about 27 mV of hysteresis a side).

## Blocks

| Block | Ports | Design |
|---|---|---|
| clk_rcv | inp inn outp outn vdd vss | TX only: 40 fF AC coupling onto a replica-inverter bias, gain stage, weak cross-coupled pair, 6/8-fin LVT drivers, 120 kΩ hysteresis feedback |
| clk_fwd | inp inn d0..d4 outp outn vdd vss | RX, on the clock rail: 40 fF AC coupling onto a replica-inverter bias through 2.5 kΩ, a 16/20-fin slvt first stage with 3.75 kΩ loads, two gain stages with 10 kΩ loads and weak cross-coupled pairs, 6/8-fin LVT drivers; 5-bit offset trim by binary-weighted currents into 500 Ω, unit set by 22 kΩ |
| div2 | ckp ckn rstb q qb vdd vss | static master-slave toggle, reset released through two flops clocked by ckp |
| ser_mux2 | d0 d1 ckp ckn q vdd vss | both inputs sampled on the rising edge of ckp, d0 out while ckp is high, d1 while low |
| tx_drv | d idle outp outn vdd vss | complement generator and tapered chains, both outputs low in idle |
| crdw | dp dn wp wn rp0 rp1 rp2 vdd vss | 100 Ω series, Cs 250 fF, Rp a fixed transmission gate in series with coded gates of 1, 2 and 4 fins |
| crdw_bias | dp dn wp wn vdd vss | 2 kΩ from each wire to a centre tap held by a push-pull transconductor, pull-up active in idle |
| rx_afe | inp inn outp outn cal vdd vss | 100 fF coupling, 50 kΩ bias to the load midpoint, one 16-fin inverter a side, a 2+2-fin transmission gate across the outputs beside 2.2 kΩ loads, cal gate between the inputs |
| slicer | inp inn ck t0..t5 outp outn vdd vss | StrongARM with a 12-fin SLVT pair, trim by varactors of 1, 3, 6, 12, 24 and 48 fins on the X nodes |
| sr_latch | s r q qb vdd vss | NAND latch, active-low inputs from the slicer |
| demux2 | d ckp ckn q0 q1 vdd vss | static latches, q0 takes d at the rising edge of ckp and q1 at the falling edge |
| clk_dly | inp inn outp outn c0..c5 vreg vdd vss | a divide-by-two of two transmission-gate latches into four 28-stage slvt inverter chains (I, Ib, Q, Qb) on the clock rail vreg, each stage with two switched capacitors of 1.15 to 1.33 fF, cross-coupled every four stages; transmission-gate XNOR and XOR of I and Q back to 8 GHz; each code bit through 20 kΩ and 5 fF to its switches; the output stage on vdd restores the swing; netlist written by `circuits/gen_clk_dly.py` |
| clk_ldo | vreg sense vdd vss | clock rail regulator: 0.85 of vdd from a filtered divider, pmos pair and nmos mirror, gate driver on a pmos diode, 2,400-fin slvt pass device, 200 pF on the rail |

Every designed resistor and capacitor carries the corner's ±20% spread, every local net carries 0.15 fF of wire load, and every device carries its junction geometry. Each matched pair (clk_rcv and clk_fwd inputs, rx_afe, slicer input and latch pairs) carries its own threshold offset parameter. The lane's TX clock lane (`tx_clock_lane` in `circuits/lane_tx.sp`) is a ser_mux2, tx_drv, crdw and crdw_bias with kit tie cells on the mux's inputs. The netlists instance the kit's cells in the port order of its CDL netlist (TIEHIx1 and TIELOx1 as H or L, VDD, VSS), so simulate them with that view. The kit's SPICE netlist orders the tie cells' ports differently (VSS, VDD, H or L): with that view the clock mux's inputs sit at about 0 V, the RX clock pads see under 10 mV peak to peak and no bit arrives.

### Block figures

Each figure is from the block's own deck in `benches/` at the named corner.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| clk_rcv duty-cycle error, worst of four source cases (%) | 0.29 | 0.42 | 0.33 | clk_rcv.sp |
| clk_rcv delay (ps) | 24.3 | 28.8 | 21.4 | clk_rcv.sp |
| divider phase kept through a 5 ns stop, +10 / -10 mV offset | kept / kept | kept / kept | kept / kept | clk_rcv.sp |
| serialiser errors in 80 bits, 8 GHz clock | 0 | 0 | 0 | serialiser.sp |
| serialiser 8 GHz stage setup / hold slack (ps) | 69.5 / 53.3 | 46.9 / 74.6 | 81.5 / 41.7 | serialiser.sp |
| far-end swing, Rp code 4 (mVpp) | 298.5 | 230.1 | 378 | tx_driver.sp |
| far-end eye, PRBS7 (mV) | 262.3 | 196.5 | 320 | tx_driver.sp |
| driver p/n skew (ps) | 0.63 | 0.68 | 0.52 | tx_driver.sp |
| far-end differential in idle (mV) | 1.1 | 1.2 | 1.2 | tx_driver.sp |
| rx_afe coupling time constant (UI) | 85.1 | 82.0 | 80.8 | rx_afe.sp |
| rx_afe droop over a 7-UI run (%) | 5.6 | 6.4 | 6.0 | rx_afe.sp |
| rx_afe gain one UI after a step | 1.15 | 1.06 | 1.29 | rx_afe.sp |
| slicer trim span up / down of the nominal receiver, at the pads (mV) | 57.0 / 58.0 | 56.0 / 59.0 | 59.0 / 67.0 | slicer.py |
| slicer 10 mV to a tenth of the supply (ps) | 34.4 | 42.8 | 28.7 | slicer_dev.sp |
| demux errors in 148 bits | 0 | 0 | 0 | rx_demux.sp |
| demux outputs stable before / after ckp rising (ps) | 89.1 / 152.9 | 74.2 / 163.3 | 97.9 / 146.1 | rx_demux.sp |
| clk_dly range, code 63 less code 0 (ps) | 169.9 | 185.0 | 150.6 | clk_dly.sp |
| clk_dly largest step (ps) | 3.06 | 3.22 | 2.84 | clk_dly.sp |
| clk_dly duty-cycle error, worst code (%) | 0.81 | 1.32 | 0.61 | clk_dly.sp |

The rx_afe figures are from runs of its deck on 2026-12-21 on commit ecf1215, the tx_driver deck's swing and eye at tt and ss from runs on commit d19d422, the slicer bench's nominal spans from CI's whole signoff run of commit ecf1215, and the clk_dly figures from the runs named under Delay line (2 ps step). The deck feeds the chains from a source at 0.852 of vdd, the regulator's level with the lane's load, and its duty error is the worse of ck's high time and ck-to-ckb spacing; the rest are from the first lane's runs, whose decks hold none of the blocks changed since. The slicer bench gives the offsets over mismatch seeds (offset calibration, above).

## Route

The route model (`channel/interposer.sp`) holds eight wires, 3 mm long, as coupled RLGC ladders of 16 sections with skin-effect and dielectric branches: pair A, the victim, pair B and the clock pair. The victim and the clock pair twist at 1.5 mm and pairs A and B at 0.75 and 2.25 mm, and a 150 fF pad sits at each end of every wire. Its differential insertion loss at 8 GHz is 3.00 dB with a 100 Ω reference and the pads removed, and its simulated pulse response lies within 0.47% of an FFT of its S21 (channel bench, route model). The flight time is 28 ps. The clock pair's loss at 8 GHz is 2.99 dB, and pair B's residual crosstalk onto it over 1 to 12 GHz is at worst -50.8 dB at the far end and -36.4 dB at the near end, as each neighbour's onto the victim.

![Route loss and crosstalk](plots/route_loss.png)

## Crossed corners

The locked corners pair slow transistors with the low supply, the high temperature and the slow passives, and fast with fast. Every bench with corners also ran once, outside CI, at four crossings that the specification's ranges allow (`make crossed`, schematic and model as each bench is): slow and cold (ss models, 0.665 V, 0 °C), fast and hot at the low supply (ff models, 0.665 V, 100 °C), and the passives against the transistors (ss with rscale and cscale 0.8, ff with both at 1.2). The lane, model, idle, duty and noise benches ran on 2026-12-22 on commit 749845c, with the forwarded clock and the receiver as it stands. The slicer, clk_dly, serialiser and clk_rcv decks ran on 2026-12-21 on commits 8b72232 and d41d977, whose circuits for those decks are the same. The whole table, with every row and the CPU time of each run, is in `doc/results/crossed.md`. Every row holds at every crossing but one: the sampling jitter at ss with fast passives is 1.149 ps rms against 1.07, which signoff/pending lists. There the fast passives shrink clk_fwd's first-stage capacitors and loads (0.70 ps from its outputs against 0.56 at ss) and raise the TX driver output's term from 0.15 to 0.42 ps, which counts once for the clock lane's driver and once for the data's.

| Figure | Limit | slow and cold | fast and hot, low supply | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|---|
| lane errors in 254 bits (schematic) | 0 | 0 | 0 | 0 | 0 |
| lane eye height / width at the slicer input (mV / UI, schematic) | at least 60 / 0.5 at ss | 181.7 / 0.885 | 300.0 / 0.902 | 156.0 / 0.873 | 427.7 / 0.907 |
| trained instant against the eye's centre (ps) | at most 6 | 0.57 | 0.34 | 2.03 | 0.52 |
| forwarded clock settled after the RX divider's release (ps) | at most 2 | 0.55 | 0.41 | 0.38 | 0.56 |
| model against schematic, eye height (%) | within ±20 | -7.03 | -2.24 | -1.56 | -8.94 |
| training from cold, model bench (word clocks) | at most 2,000 | 1796 | 1807 | 1802 | 1796 |
| slicer bench, worst residual (mV) | at most 8 | 3.5 | 4.0 | 3.0 | 3.5 |
| slicer bench, smallest trim span up / down (mV) | at least 40 | 49 / 55 | 59 / 63 | 60 / 66 | 45 / 49 |
| first clean word after 200 ns idle | at most 3 | 2 | 2 | 2 | 3 |
| clk_dly range / largest step (ps) | | 173.7 / 3.23 | 177.7 / 3.42 | 180.7 / 3.30 | 147.5 / 3.09 |
| serialiser errors in 80 bits | 0 | 0 | 0 | 0 | 0 |
| clk_rcv duty-cycle error (%) and divider phase kept | at most 2, kept | 0.05, kept | 0.05, kept | 0.20, kept | 0.14, kept |
| forwarded clock's duty after the trim at the lane's draw / +21 mV / -21 mV (%) | 48 to 52 | 49.84 / 50.10 / 50.28 | 49.96 / 50.06 / 50.10 | 50.17 / 49.92 / 50.55 | 50.06 / 50.01 / 50.13 |
| largest duty step / trim reach of clk_fwd, smaller side (% / mV) | at most 1 / at least 21 | 0.36 / 22.1 | 0.27 / 25.3 | 0.40 / 22.7 | 0.29 / 28.3 |
| random jitter of the sampling instant (ps rms) | at most 1.07 | 0.66 | 0.74 | 1.15 | 0.49 |

Two findings of the first crossed-corner runs were mended at their cause (design notes):

- With ff transistors and both passives 1.2 the slicer trim's reach at the pads fell to 28 and 31 mV from mid-code, because rx_afe's gain rose with its load resistors to about 1.8 there and the trim sits behind rx_afe. A transmission gate across rx_afe's outputs now carries about 60% of its output conductance, and its conductance follows the transistors, not the passives. rx_afe's gain one UI after a step at that crossing fell from 2.18 to 1.49 (rx_afe deck), and the smallest span is 45 and 49 mV.
- With ss transistors and both passives 0.8 the clk_rcv deck failed on its first time step. Its operating point has three solutions (the AC coupling hides the sources' DC level, and the hysteresis holds either output state), and Newton found the unstable one at mid-supply there. The deck now holds ck8 low and ck8b high while the operating point is found, the state that a low clock leaves, and runs at every corner and crossing with the locked corners' figures unchanged.

At ff with passives 1.2 the first clean word after idle is word 3, the limit, where the locked corners give word 2.

signoff refuses a parameter that a deck's own text never names, although a block that the deck instantiates uses it, so the serialiser, clk_rcv and clk_dly decks ran at those crossings through `benches/corner.py` with the same header. The table above predates the 28-stage delay line (commit 55725b9) and its half-rate chains, and has not been rerun on either.

A fifth crossing, ss with the capacitors at 1.2 and the resistors at 0.8 (`ss_slow_caps` in `benches/corner.py`), loads the delay line's slots the most. It is judged in CI by rows of the project's configuration: the delay_walk benches (Delay line), and the model bench's training row. The model bench there (`signoff sim signoff/lane.toml model --corner ss --at cscale=1.2 --at rscale=0.8`, 2026-12-23 on the working tree of the half-rate delay line, model, 551 CPU-s) trained from cold in 837 word clocks to delay code 32 and duty code 15, with a delay table of 299.27 ps and a clock-to-data delay of 7 UI. Its transmit block run had stopped there before: a lone bit of the TX driver reaches under half its swing at mid-bit with the capacitors at 1.2, which the run read as the driver going back to idle, so it now takes a bit as idle only when the output stays under a quarter of the swing through the whole bit. The lane and the other benches have not run at that crossing.

![Lane eye at every corner, crossed corner and wire scale](plots/margins.png)

The plot (`make margin-plot`) shows the lane's eye height and width on the trained codes at the locked corners, at ss with doubled wire loads and at the four crossings, against the specification's 60 mV and 0.5 UI.

## Doubled wire loads

ASAP7 draws no analog layout, so every local wire load doubled (wirescale 2) stands in for a layout view. Each bench that judges a margin runs again with doubled loads at its binding corner, as rows of the project's configuration: the lane and the slicer bench at ss, clk_dly's range at ff and its step at ss, and the serialiser at ss. The codes are those that the logic trained at the same loads. The figures are from CI's whole `signoff run` of commit 576eded on 2026-12-22, schematic.

| Figure | Limit | normal loads | doubled loads | Bench, corner |
|---|---|---|---|---|
| PRBS7 errors in 254 bits on the trained codes | 0 | 0 | 0 | lane, ss |
| eye height at the slicer input (mV) | at least 60 | 202.01 | 199.81 | lane, ss |
| eye width at the slicer input (UI) | at least 0.5 | 0.866 | 0.855 | lane, ss |
| trained instant against the eye's centre, worse slicer (ps) | at most 6 | 0.89 | 3.22 | lane, ss |
| model against schematic, eye height (%) | within ±20 | -4.03 | -3.57 | lane, ss |
| worst residual offset after the logic's search (mV) | at most 8 | 3.50 | 3.00 | slicer, ss |
| smallest trim span up / down over 20 seeds (mV) | at least 40 | 48.0 / 53.0 | 47.0 / 52.0 | slicer, ss |
| clk_dly range, code 63 less code 0 (ps) | at least 134 | 150.6 | 137.7 | clk_dly, ff (half-rate chains, development runs, Delay line) |
| clk_dly largest step (ps) | at most 3.5 | 3.22 | 2.87 | clk_dly, ss (half-rate chains, development runs, Delay line) |
| serialiser errors in 80 bits | 0 | 0 | 0 | serialiser, ss |
| energy, TX and RX with clock buffers and the clock lane (pJ/b) | | 0.1580 | 0.1662 | lane, ss |
| forwarded clock's duty after the trim, lane's draw / ±21 mV (%) | 48 to 52 | 49.96 / 50.06, 49.96 | 50.03 / 50.13, 50.04 | clock_duty, ss (doubled loads: commit 330d64a) |

The doubled loads eat into the demux's timing. demux2 takes its input 11.1 ps before its capture clock's mid-supply fall at tt and 22.5 ps before it at ss×2 (block run demux, whole signoff run of commit 4690da7). With the first slicer sizing, slicer B's next decision reached its SR latch output only 13 ps after that capture at ss×2; the present slicer decides about 4 ps later at ss, which widens the gap by as much. The order of the receiver's four bits holds at every corner, but a capture centred between the two slicers' decisions would leave about 31 ps on each side.

## Energy

The lane draws 0.2090 pJ/b at tt from both dies' supplies on its trained codes, clock buffers and the whole clock lane included, the figure of a one-lane link, against a limit of 0.6 pJ/b and a stretch goal of 0.35 pJ/b (lane bench, tt, schematic, CI's run of 576eded). The clock lane alone (the TX tx_clock_lane and the RX clk_fwd, each on its own supply) takes 0.1021 pJ/b of it, 88 fJ/b of that in the TX clock lane, which switches every UI. In the bundle one clock lane serves 16 data lanes, and a data lane with a sixteenth of the clock lane draws 0.1132 pJ/b (`energy_bundle_pj_per_bit`, with its own row at 0.6 pJ/b). At ss the figures are 0.1580 and 0.0872 pJ/b, at ff 0.2734 and 0.1438. The delay line draws more at a higher delay code, so the figures move with the trained code. The block decks split the data lane roughly as below at tt.

| Part | fJ/b | Deck |
|---|---|---|
| tx_drv, crdw and crdw_bias | 51.9 | tx_driver.sp |
| clk_rcv and div2, TX clock path | 7.2 | serialiser.sp |
| serialiser, three ser_mux2 | 1.4 | serialiser.sp |
| clk_dly at code 32, divider and chains on the rail and output stage on vdd | 39.2 | clk_dly.sp (627.9 µW, half-rate chains, Delay line) |
| rx_afe | 3.6 | rx_afe.sp |
| slicer, one decision a bit | 6.2 | slicer_dev.sp |
| sr_latch and demux2 | 2.7 | rx_demux.sp (0.8 and 1.9) |
| TX clock lane | 88.4 | sweeps/clock_pads.py (176.8 fJ a cycle) |
| clk_fwd, on the rail | 13.8 | clk_fwd.sp (27.6 fJ a cycle) |
| clock rail regulator, quiescent | 2.0 | clk_ldo.sp (32.4 µW) |

The RX divider is not in a deck of its own and is left out of the split. The clk_dly, clk_fwd and regulator rows are from their decks on the clock rail (Clock rail, above); the others predate it.

On the clock rail the bench reads the RX clock path (the regulator, clk_fwd and clk_dly's chains) on vddc and counts it whole in the bundle's share, because the rail carries each lane's own delay line, so clk_fwd, which the bundle shares, is counted 16 times over there. The TX clock lane is read through a zero-volt source from the TX supply and taken out of that supply's energy.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project, whose first lines say that it is a deliberate test bug. Each is a slip that a designer could make, and each is aimed at a short bench, so that rerunning its row stays inside the CI budget.

| Patch | Slip | Row that must fail | Seen on the slip (faults check of CI's whole signoff run of 2026-12-21 on commit ecf1215; CI's run of 576eded caught all four again in 221 s) |
|---|---|---|---|
| `clk_dly_msb_slots_small.patch` | every c5 slot capacitor of clk_dly written 0.1263 fF instead of 1.263 fF | `model_delay_range_fast` (model bench at ff) | on the 16-stage chain the model's delay table spanned 71.54 ps at ff instead of 147.64 ps (row failed; a bench run of the slip also saw training stop in SEARCH); not yet seen on the half-rate chains, whose CI run is the first |
| `ser_mux2_d1_latch_on_d0.patch` | ser_mux2's d1 master latch wired to d0, as a copy of the d0 latch left unrenamed | `serialiser_errors` (serialiser deck) | 28 errors in 80 bits at tt, ss and ff |
| `search_keeps_run_at_table_start.patch` | the delay search keeps a clean run that starts at code 0 | `logic_bench` (logic bench) | 46 failures, on the assertion that a kept run touches neither end of the table |
| `sdc_derate_tenfold_small.patch` | the TX die's derate written 0.005 instead of 0.05 | `flow_tx_derate` (the TX die flowed alone, bench `flow_tx`) | the flow's SDC reads back 0.5%, and the RX die's route is never rerun (235 CPU-s) |

The clk_dly slip is the one in a circuit that must move a row of the model: the model takes its delay table from its own block run at the corner, so the slip reaches the model's rows. The table holds no slip of the data path's latency (20 ps added to tx_drv against the lane's phase error), because the model measures that latency in situ and follows such a slip, and a fault on a lane row would rerun the lane at every corner. The `register_without_reset.patch` of the reset test is applied by a test of its own (`tests/test_reset_test.py`).

## Run times

Measured CPU time of each run that `signoff run` makes, one ngspice thread a run. The command benches' figures are their own `cpu_seconds` in CI's whole `signoff run` of commit 576eded on 2026-12-22 (a clean clone's `.ci/run` with an empty HOME on eight cores, which ran beside `make prbs31` and `make jitter` at a load of about 12, so every figure is longer than on a quiet machine). The deck benches print no CPU time to signoff, so their figures come from `make crossed` of the same circuits (commit 8b72232), which runs each deck once at each crossing. The faults' figure is the sum of the runs of the rows that they rerun. The lane, the model bench and the idle bench each start with the same block runs, fit and training. The plan's share of each run is beside it.

| Run | Corners | CPU time each (s) | Total (min) | Planned share (min) |
|---|---|---|---|---|
| lane, model part, clock lane and 254 bits after 64 of warm-up | tt, ss, ff, ss×2 | 814, 766, 884, 744 | 53.5 | 76, of which the clock lane 10 |
| model bench, block runs, fit, training and skew sweep | tt, ss, ff | 261, 235, 270 | 12.8 | 12 |
| slicer, 20 seeds | tt, ss, ff, ss×2 | 159, 151, 174, 146 | 10.5 | 16 |
| idle, model part and 200 ns of idle | tt, ss, ff | 587, 566, 584 | 29.0 | 24 |
| logic bench, 54 cases, and reset test | once | 168 | 2.8 | 3 |
| clk_dly, 64 codes at a 2 ps step, half-rate chains | ss, ff, ss×2, ff×2 | about 1,400 (development runs beside seven other simulations) | 93.3 | 27 with the next three |
| serialiser, 80 bits | tt, ss, ff, ss×2 | about 21 | 1.4 | |
| clk_rcv, duty and clock stops | tt, ss, ff | about 69 | 3.5 | |
| channel | tt | 6 | 0.1 | |
| forwarded clock's duty (`clock_duty`) | tt, ss, ff | 169 at tt (development run, half-rate delay line) | 8.5 | 3 |
| noise analyses (`noise`) | tt, ss, ff | 47, 48, 51 | 2.4 | 3 |
| flow, both dies, up to four threads a die | once | 1981 | 33.0 | 12 |
| flow, TX die alone (`flow_tx`) | once | 249 | 4.2 | 6 |
| faults: model at ff, serialiser at tt, ss and ff, logic bench, TX die's flow | | 270, about 63, 168, 249 | 12.5 | 30 |
| delay_walk, lane's draw, no mismatch at resistors 0.8 and 1.2, ±14 mV at clk_fwd | ss, capacitors 1.2 | 640, 652, 633, 645, 688 (development runs) | 54.3 | none |
| total | | | 321.7 | 200 |

With the half-rate delay line the sum comes to about 322 CPU-min against 200: its deck, the delay walks and the duty bench are from development runs of 2026-12-23, the rest from CI's run of 576eded, and signoff/pending lists the excess. Without the delay line's share the run took about 180 CPU-min. That CI run's spec check took 1,739 s, its faults check 221 s, and the whole `.ci/run` 33 min 3 s under that load. The flow, the model bench, the idle bench, the duty bench and what the clock lane adds to the lane runs take more than their shares there, and signoff/pending lists each. The clock lane adds 19.7 CPU-min to the four lane runs against the 10 planned. Run side by side at tt, the lane took 753 CPU-s against 654 for the same lane before the forwarded clock, and almost all of the difference is in the in-situ clock block run (190 against 112 CPU-s for all the block runs), so much of the rest is that run's load. The model and idle benches each repeat that block run.

`make two-cores` ran the whole `signoff run` with its faults pinned to two cores on commit 6815a43, with the forwarded clock and the receiver before its first stage was resized for jitter (`doc/results/two_cores.md`): 83.9 minutes of wall time and 165.0 CPU-min, against the 100 minutes that CI on two cores allows for it. Its verdict was SIGNOFF OPEN, on the sampling-jitter row that the resized receiver now meets. The run shared the machine with other work on the other six cores.
