# glarcwire datasheet

glarcwire is one die-to-die data lane for chiplets on a silicon interposer. It carries 16 Gb/s NRZ on a differential pair (UI 62.5 ps) beside a forwarded 8 GHz half-rate clock over a 3 mm route, on the ASAP7 predictive kit at 0.70 V ±5% from 0 to 100 °C. The design is pre-layout. Every figure below is from a schematic simulation unless it says otherwise, and names the bench and corner that made it.

The transmitter is a capacitive-resistively driven wire after J. Bae, J.-Y. Kim and H.-J. Yoo, "A 0.6pJ/b 3Gb/s/ch Transceiver in 0.18 um CMOS for 10mm On-chip Interconnects", sections II.A and III. An inverter-chain driver feeds each wire through a series capacitor Cs shunted by a triode resistor Rp. The zero-pole pair turns each transition into a low-swing pulse, and a load resistor with a small transconductor sets the wires' DC level. The receiver is AC coupled and self-biased (the same paper, section II.B), followed by two half-rate StrongARM slicers with SR latches and a 1:2 demux each. The forwarded clock passes a clock receiver and a 6-bit switched-load delay that places the slicers' sampling instant.

## Lane

Figures from the lane bench (`benches/lane.py`, schematic) at each locked corner, run on 2026-12-20 with the blocks as committed here. ss×2 is the slow corner with every local wire load doubled.

| Figure | Limit | tt | ss | ff | ss×2 |
|---|---|---|---|---|---|
| bit errors, PRBS7 with both neighbouring pairs switching | 0 | 0 | 0 | 0 | 0 |
| bits compared | at least 254 | 254 | 254 | 254 | 254 |
| edges of pair A / pair B in the window | at least 100 | 128 / 129 | 129 / 129 | 129 / 129 | 128 / 129 |
| eye height at the slicer input (mV) | at least 60 at ss | 369 | 230 | 516 | 228 |
| eye width at the slicer input (UI) | at least 0.5 at ss | 0.906 | 0.865 | 0.921 | 0.856 |
| eye over the first / last PRBS7 period (mV) | within 3 mV at ss | 372 / 369 | 232.8 / 229.9 | 524 / 517 | 230.5 / 228.3 |
| energy, TX and RX with clock buffers (pJ/b) | at most 0.6 at tt | 0.114 | 0.084 | 0.143 | 0.092 |
| delay code from the bench's sweep | | 37 | 23 | 23 | 41 |
| CPU time of the run (s) | | 1000 | 1020 | 1172 | 1022 |

![Slicer input eye at tt](plots/eye_tt.png)

A run of 254 bits proves no low error rate: ngspice's devices make no noise in a transient, and the only jitter is what the circuits' own edges carry. The lane takes 1 ps time steps. Over the first 4 ns at tt, the slicer-input waveform of a 1 ps run lies within 13.5 mV (2.9 mV rms) of a 0.5 ps run, which takes twice the CPU time.

The lane bench (`benches/lane.py`) builds the whole transistor deck of a corner. Four quarter-rate PRBS7 streams reach the serialiser through buffers of the kit's BUFx2 cell on a bench supply, and the two neighbouring pairs carry PRBS9 and PRBS11 from ideal drivers behind the nominal Cs, Rp and bias network, with edges half a UI after the victim's. Both dies run from their own supply at the corner's voltage. A run starts in electrical idle, leaves it, and compares 254 bits after a warm-up of at least 64, with a search over the lag. The eye is the inner opening at the slicer input over the same bits, and the energy comes from the TX and RX supplies over the same window, clock buffers included. The run uses one fixed mismatch draw (seed 1, 7.07 mV on each device of each matched pair).

Until the training logic exists, the slicer trims sit at mid-scale (32) and the Rp code at 4. The delay code comes from a sweep inside the bench: the bench measures the data's phase at the slicer input and the clock delay of five codes, and takes the code that puts the sampling edge nearest the eye's centre. The sweep loads the delay line a little more than the slicers do, so the chosen code samples about 4 ps ahead of the centre (3.7 ps at tt, code 32). The lane will use the codes that the logic finds on the model once both exist.

## Interface

| Port | Die | Direction | Function |
|---|---|---|---|
| d0 to d3 | TX | in | quarter-rate data, 4 Gb/s each, change halfway between rising edges of ck4 |
| ck4 | TX | out | quarter-rate clock from div2, for the 16:4 gearbox |
| ckinp, ckinn | both | in | 8 GHz clock, each pin through 50 Ω and a 150 fF pad, 0.2 V peak-to-peak a side to full swing |
| rstb | both | in | active-low reset, retimed inside div2 |
| idle | TX | in | electrical idle: both driver outputs low, zero differential on the wires |
| rp0 to rp2 | TX | in | Rp code, rp2 the MSB, 4 by default |
| wp, wn | TX | out | the wires, to the route's pads |
| inp, inn | RX | in | the wires from the route's far-end pads |
| cal | RX | in | shorts the receiver pair after its coupling capacitors for offset calibration |
| ta0 to ta5, tb0 to tb5 | RX | in | trim of slicer A and slicer B, offset binary, 32 = no trim |
| c0 to c5 | RX | in | clock delay code, c5 the MSB |
| q0 to q3 | RX | out | four 4 Gb/s streams, stable around the rising edge of ck4r |
| ck4r | RX | out | RX quarter-rate clock, for the 4:16 gearbox |

The serialiser sends d0, d1, d2 and d3 of one word in that order. The receiver's 16 Gb/s order at each rising edge of ck4r is q2, q0, q3, q1, oldest first.

The forwarded clock keeps running through electrical idle, and only the data stops. The dividers then never see a false edge and the word boundary holds. clk_rcv also holds its last state if its clock stops at its mean (about 27 mV of hysteresis a side).

## Blocks

| Block | Ports | Design |
|---|---|---|
| clk_rcv | inp inn outp outn vdd vss | 40 fF AC coupling onto a replica-inverter bias, gain stage, weak cross-coupled pair, 6/8-fin LVT drivers, 120 kΩ hysteresis feedback |
| div2 | ckp ckn rstb q qb vdd vss | static master-slave toggle, reset released through two flops clocked by ckp |
| ser_mux2 | d0 d1 ckp ckn q vdd vss | both inputs sampled on the rising edge of ckp, d0 out while ckp is high, d1 while low |
| tx_drv | d idle outp outn vdd vss | complement generator and tapered chains, both outputs low in idle |
| crdw | dp dn wp wn rp0 rp1 rp2 vdd vss | 100 Ω series, Cs 250 fF, Rp a fixed transmission gate in series with coded gates of 1, 2 and 4 fins |
| crdw_bias | dp dn wp wn vdd vss | 2 kΩ from each wire to a centre tap held by a push-pull transconductor, pull-up active in idle |
| rx_afe | inp inn outp outn cal vdd vss | 100 fF coupling, 50 kΩ bias to the load midpoint, one 16-fin inverter a side into 1.2 kΩ loads, cal gate between the inputs |
| slicer | inp inn ck t0..t5 outp outn vdd vss | StrongARM with a 12-fin SLVT pair, trim by binary varactors on the X nodes |
| sr_latch | s r q qb vdd vss | NAND latch, active-low inputs from the slicer |
| demux2 | d ckp ckn q0 q1 vdd vss | static latches, q0 takes d at the rising edge of ckp and q1 at the falling edge |
| clk_dly | inp inn outp outn c0..c5 vdd vss | two 16-stage inverter chains with switched capacitors on every stage, cross-coupled every four stages |

Every designed resistor and capacitor carries the corner's ±20% spread, every local net carries 0.15 fF of wire load, and every device carries its junction geometry. Each matched pair (clk_rcv inputs, rx_afe, slicer input and latch pairs) carries its own threshold offset parameter.

### Block figures

Each figure is from the block's own deck in `benches/` at the named corner.

| Figure | tt | ss | ff | Deck |
|---|---|---|---|---|
| clk_rcv duty-cycle error, worst of four source cases (%) | 0.29 | 0.42 | 0.33 | clk_rcv.sp |
| clk_rcv delay (ps) | 24.3 | 28.8 | 21.4 | clk_rcv.sp |
| divider phase kept through a 5 ns stop, +10 / -10 mV offset | kept / kept | kept / kept | kept / kept | clk_rcv.sp |
| serialiser errors in 80 bits, 8 GHz clock | 0 | 0 | 0 | serialiser.sp |
| serialiser 8 GHz stage setup / hold slack (ps) | 69.5 / 53.3 | 46.9 / 74.6 | 81.5 / 41.7 | serialiser.sp |
| far-end swing, Rp code 4 (mVpp) | 299 | 230 | 378 | tx_driver.sp |
| far-end eye, PRBS7 (mV) | 262 | 197 | 320 | tx_driver.sp |
| driver p/n skew (ps) | 0.63 | 0.68 | 0.52 | tx_driver.sp |
| far-end differential in idle (mV) | 1.1 | 1.2 | 1.2 | tx_driver.sp |
| rx_afe coupling time constant (UI) | 84.6 | 80.8 | 81.5 | rx_afe.sp |
| rx_afe droop over a 7-UI run (%) | 6.8 | 7.4 | 7.1 | rx_afe.sp |
| rx_afe gain one UI after a step | 1.47 | 1.21 | 1.77 | rx_afe.sp |
| slicer trim span up / down, at the pads (mV) | 44.1 / 45.3 | 46.5 / 48.2 | 44.6 / 45.7 | slicer_dev.sp |
| slicer 10 mV to a tenth of the supply (ps) | 29.3 | 37.1 | 24.2 | slicer_dev.sp |
| demux errors in 148 bits | 0 | 0 | 0 | rx_demux.sp |
| demux outputs stable before / after ckp rising (ps) | 89.1 / 152.9 | 74.2 / 163.3 | 97.9 / 146.1 | rx_demux.sp |
| clk_dly range, code 63 less code 0 (ps) | 161.1 | 174.2 | 142.2 | clk_dly.sp |
| clk_dly largest step (ps) | 3.10 | 3.15 | 2.90 | clk_dly.sp |
| clk_dly duty-cycle error, worst code (%) | 0.82 | 0.82 | 0.74 | clk_dly.sp |

Over the five mismatch seeds of slicer_dev.sp, the untrimmed offset of the whole receiver path (rx_afe and slicer), referred to the pads, has a sigma of 7.9 mV at tt, 9.1 mV at ss and 7.4 mV at ff, and at worst 11.9 mV. A 20-seed variant of that deck, which is not committed, gave 10.9 mV at tt against the budget of 13 mV. The specification's slicer bench, with its residual after the logic's trim search, is not built yet.

## Route

The route model (`channel/interposer.sp`) holds six wires, 3 mm long, as coupled RLGC ladders of 16 sections with skin-effect and dielectric branches. The victim pair twists at 1.5 mm and both neighbouring pairs at 0.75 and 2.25 mm, and a 150 fF pad sits at each end of every wire. Its differential insertion loss at 8 GHz is 3.00 dB with a 100 Ω reference and the pads removed, and its simulated pulse response lies within 0.47% of an FFT of its S21 (channel bench, route model). The flight time is 28 ps.

![Route loss and crosstalk](plots/route_loss.png)

## Doubled wire loads

ASAP7 draws no analog layout, so every local wire load doubled (wirescale 2) stands in for a layout view. At ss the lane's eye height moves from 230 to 228 mV and its width from 0.865 to 0.856 UI (lane bench, ss and ss×2). The slicer's trim span at ss with doubled loads is +44.8 / -45.7 mV against +46.5 / -48.2 mV with normal loads, and 10 mV reaches a tenth of the supply in 39.3 ps against 37.1 ps (slicer_dev.sp at ss, wirescale 2 and 1). The offset after trim with doubled loads needs the slicer bench, which is not built yet.

## Energy

The lane draws 0.114 pJ/b at tt from both dies' supplies, clock buffers included, against a limit of 0.6 pJ/b and a stretch goal of 0.35 pJ/b (lane bench, tt). The block decks split it roughly as below at tt.

| Part | fJ/b | Deck |
|---|---|---|
| tx_drv, crdw and crdw_bias | 51.9 | tx_driver.sp |
| clk_rcv and div2, TX clock path | 7.0 | serialiser.sp |
| serialiser, three ser_mux2 | 1.4 | serialiser.sp |
| clk_dly at code 32 | 33.2 | clk_dly.sp (531 µW) |
| rx_afe | 3.6 | rx_afe.sp |
| slicer, one decision a bit | 5.1 | slicer_dev.sp |
| sr_latch and demux2 | 2.7 | rx_demux.sp (1.9 and 0.8) |

The RX clock receiver and divider are not in a deck of their own and are left out of the split.

## Run times

Measured CPU time of each run that `signoff run` makes, one ngspice thread a run. The lane figures are from the runs in the table above, and the first estimates made before design are beside them.

| Run | Corners | CPU time each (min) | Total (min) | Planned total (min) |
|---|---|---|---|---|
| lane, 254 bits after 64 of warm-up | tt, ss, ff, ss×2 | 17 to 20 | 70 | 28 |
| clk_dly, 64 codes | ss, ff | 5.7 | 11 | |
| serialiser, 80 bits | tt, ss, ff | 0.6 | 2 | |
| channel | tt | 0.1 | 0.1 | 15 with logic and flow |
| model, slicer, idle, logic, flow, faults | | not built yet | | 73 |
| total | | | 83 | 116 |

The lane run is the long pole: about 20 minutes of wall time on 8 cores, and about 45 minutes on 2. Its pre-runs (clock phase, serialiser order and data phase, delay sweep) take about 4 of its 17 minutes at tt.
