# glarcwire

glarcwire is die-to-die link IP: one 16 Gb/s differential data lane with a forwarded 8 GHz half-rate clock over a 3 mm silicon-interposer route, on the ASAP7 predictive kit at 0.70 V ±5% from 0 to 100 °C. The design is pre-layout. The transmitter is a capacitive-resistively driven wire: an inverter-chain driver feeds each wire through a series capacitor shunted by a triode resistor, which turns each transition into a low-swing pulse. The receiver is AC coupled and self-biased, with half-rate StrongARM slicers. The clock is forwarded on its own pair of the route from a clock lane of the transmitter's own cells, and at the receiver it passes a clock receiver whose duty cycle training trims and a 6-bit switched-load delay that sets the sampling instant. Logic on each die trains the lane: it calibrates the slicers' offsets, finds the sampling instant and aligns the words, on a real-number model of the blocks whose parameters come from block simulations at the same corner, and the transistor lane runs on the codes it found. Payload crosses the lane in framed blocks, so no payload word is lost, repeated or corrupted by the framing itself.

```
 TX die                                                                   RX die
 4 x 4 Gb/s (16:4 gearbox, logic)                             4 x 4 Gb/s (4:16 gearbox, logic)
   | buffers                                                                     ^
   v                                                                             | demux2 x2 (ck4r)
 ser_mux2 x2 (ck4) -> ser_mux2 (ck8) -> tx_drv -> crdw ==== 3 mm route ==== rx_afe -> slicer x2 -> sr_latch x2
                                                  crdw_bias  (pads, twists,  (AC, self-bias)  (ck, ckb, 6-bit trim)
                                                             pairs A and B)
 8 GHz bench clock -> clk_rcv -> ck8 -> div2 -> ck4
                                   |
                                   +-> ser_mux2 (1, 0) -> tx_drv -> crdw ==== clock pair ==== clk_fwd -> clk_dly -> ck, ckb
                                       (clock lane)              crdw_bias                (5-bit duty trim)  (6-bit)  -> div2 -> ck4r
```

## Results

Figures from CI's whole `signoff run` of commit 576eded on 2026-12-22 on the locked corners (ss×2: the slow corner with every local wire load doubled), and from the block decks. The transistor lane runs on the codes that the logic found on the model at the same corner. The crossed corners, the 100-seed slicer run, PRBS31 on the model, the burst sweep and the two-core run are make targets outside CI, recorded in `doc/results/`.

| Row of the specification | Limit | Figure | Run | Status |
|---|---|---|---|---|
| PRBS7 errors, both neighbouring pairs switching, typical | 0 | 0 in 254 bits | lane bench, tt, schematic | met |
| the same at every corner | 0 | 0 in 254 bits at tt, ss, ff and ss×2 | lane bench, schematic | met |
| eye height at the slicer input, slow corner | at least 60 mV | 202.01 mV (199.81 at ss×2) | lane bench, ss, schematic | met |
| eye width at the slicer input, slow corner | at least 0.5 UI | 0.866 UI (0.855 at ss×2) | lane bench, ss, schematic | met |
| energy, TX and RX with their clock buffers, typical | at most 0.6 pJ/b | 0.2090 pJ/b with the whole clock lane (0.1132 with a sixteenth of it) | lane bench, tt, schematic | met |
| energy, stretch | at most 0.35 pJ/b | 0.2090 pJ/b | lane bench, tt, schematic | met |
| training from cold | within 2,000 word clocks | 1810, 1803 and 1827 at tt, ss and ff | model bench, model | met |
| model agreement on eye height | within 20% | -4.03 to -1.25% over tt, ss, ff and ss×2 | lane bench, model against schematic | met |
| slicer offset after trim, 20 seeds through rx_afe | at most 8 mV | at most 4.0 mV at tt, ss and ff (3.0 at ss×2) | slicer bench, schematic | met |
| seeds in the slicer bench, none at a rail | at least 20 | 20 of 20 at every corner | slicer bench, schematic | met |
| trim span up / down from mid-code, smallest over the seeds | at least 40 mV | 47 / 52 at tt, 48 / 53 at ss, 51 / 57 at ff | slicer bench, schematic | met |
| error-free from the third word after 200 ns idle | word 3 | from word 2 at tt, ss and ff, 8 words compared | idle bench, schematic | met |
| logic bench, failures | 0 | 0 of 54 cases | logic bench, model | met |
| logic bench, calibration that can't succeed caught | 1 | 1 | logic bench, model | met |
| outputs unknown after reset | 0 | 0 | reset test, Icarus | met |
| logic: word clock period | at most 1.0 ns | 1.0 ns | flow, both dies, routed | met |
| logic: derate in the timing | at least 5% | 5%, early and late | flow, both dies, routed | met |
| logic: detailed-route violations | 0 | 0 | flow, both dies, routed | met |
| logic: setup / hold slack at the slow Liberty | at least 0 | 0.4 / 19.2 ps (worse die of each) | flow, routed | met |
| logic: setup / hold slack at the fast Liberty | at least 0 | 118.4 / 14.8 ps (worse die of each) | flow, routed | met |
| route loss at 8 GHz | 2.9 to 3.1 dB | 3.00 dB | channel bench, route model | met |
| route pulse against FFT of S21 | at most 5% | 0.47% | channel bench, route model | met |

Rows of the project's own configuration:

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| trained sampling instant against the transistor eye's centre | at most 6 ps | at most 3.22 ps at tt, ss, ff and ss×2 | lane bench, schematic | met |
| bit lag of the transistor lane off the trained word boundary | 0 bits | 0 at every corner | lane bench, schematic | met |
| residual offset of each slicer at its trained trim | within ±8 mV | -2.12 to +0.88 mV | lane bench, schematic | met |
| skew sweep: skews trained, and the worst miss of the model eye's centre | 8 of 8, at most 6 ps | 8 of 8 at tt, ss and ff, at most 2.62 ps | model bench, model | met |
| clk_dly's range in the model's delay table at ff | at least 134 ps | 147.54 ps | model bench, model | met |
| clk_dly range at ff | at least 134 ps | 150.6 ps (137.7 at ff×2) | clk_dly deck, development runs of the half-rate chains | met |
| clk_dly largest step at ss | at most 3.5 ps | 3.22 ps (2.87 at ss×2) | clk_dly deck, development runs of the half-rate chains | met |
| RX clock running at every delay code, walked as the logic walks it, at ss with the capacitors at 1.2 | 64 codes | 64 on the lane's draw and without mismatch (resistors 0.8 and 1.2), and with ±14 mV at clk_fwd's input | delay_walk benches, development runs, schematic | met |
| training from cold at ss with the capacitors at 1.2 and the resistors at 0.8 | done | done in 837 word clocks | model bench, development run, model | met |
| serialiser errors, 8 GHz clock | 0 | 0 in 80 bits at tt, ss, ff and ss×2 | serialiser deck | met |
| divider phase kept through a 5 ns clock stop, ±10 mV offset | kept | kept at tt, ss and ff | clk_rcv deck | met |
| clk_rcv duty-cycle error (TX, bench clock) | at most 2% | under 0.2% at tt, ss and ff | clk_rcv deck | met |
| forwarded clock's duty after the trim, at the lane's draw and with ±21 mV input-referred | 48 to 52% | 49.91 to 50.07% at tt, ss and ff | clock_duty, route's own clock, schematic | met |
| clk_fwd trim: largest step, reach, monotonic | at most 1%, at least 21 mV, 1 | 0.49%, 24.8 mV, 1 (worst corner) | clock_duty, schematic | met |
| forwarded clock settled after the RX divider's release | at most 2 ps | at most 0.71 ps | lane bench, schematic | met |
| energy with a sixteenth of the clock lane, typical | at most 0.6 pJ/b | 0.1132 pJ/b | lane bench, tt, schematic | met |
| random jitter of the sampling instant (noise analyses) | at most 1.07 ps | 0.67, 0.98 and 0.56 ps at tt, ss and ff | noise bench, schematic, development runs of the half-rate delay line | met |
| TX die's derate, the TX die flowed alone | at least 5% | 5%, early and late | flow_tx, routed | met |
| the lane, slicer, clk_dly and serialiser rows again with doubled wire loads | as above | all met (datasheet, doubled wire loads) | lane, slicer, clk_dly and serialiser, schematic | met |

The lane bench compares 254 bits after a warm-up of 64, which proves no low error rate. `make prbs31` carries 10^6 bits of PRBS31 payload a corner through the model at tt, ss and ff in framed blocks, with a re-centring burst every 5,000 word clocks and the noise and random jitter that the noise bench's analyses give at each corner: no bit error, and no payload word dropped, repeated, wrong or extra (`doc/results/prbs31.md`, model). The first word after electrical idle carries 5 errors at every corner, because the driver's common mode steps when data resumes (datasheet, electrical idle).

| Block | Verified to | Missing |
|---|---|---|
| transmitter (clk_rcv, div2, ser_mux2, tx_drv, crdw, crdw_bias) | PRBS7 through the route at every corner and with doubled wire loads; serialiser at 8 GHz; clk_rcv's deck at every corner and crossing | a driver common mode held through idle |
| clock lane (tx_clock_lane, clock pair, clk_fwd) | the lane on its forwarded clock at every corner; the clock at the RX pads at every corner; duty after the trim within 0.7% of 50% at every corner and crossing with ±21 mV of offset | clk_fwd's random jitter (1.7 to 2.3 ps rms) is twice what the timing budget holds |
| receiver (rx_afe, slicer, sr_latch, demux2) | PRBS7 at every corner on trained trims; offset after the logic's trim over 20 seeds at every corner, with doubled loads and at the crossed corners; 200 ns of idle at every corner; 100 seeds at ss | the whole path's untrimmed offset sigma lies above the plan's 13 mV at ss (13.2 mV) |
| clk_dly | range, step and monotonic on rows, with doubled loads at the binding corners; every code clocked at ss with the capacitors at 1.2 without mismatch and with up to ±21 mV at clk_fwd's input, at duty codes 0, 16 and 31 | the lane, idle, noise and drift benches have not run on the half-rate chains outside CI |
| logic (rtl/) | 54 cases around the model, payload framing and the duty step among them, reset test, training from cold at every corner; both dies through the kit's OpenROAD flow, routed with no violation and timed at the slow and fast Liberty with a 5% derate | the TX die's slow-corner setup slack is only 0.4 ps |
| model (model/) | eye within 4.1% of the transistor lane at every corner, on the forwarded clock measured in situ; 10^6 bits of framed PRBS31 at tt, ss and ff with no error and no word lost, with noise and jitter from analysis; jitter transfer from 10 MHz to 2 GHz against 2 sin(π f D) | crosstalk; `make crossed` (but for the duty bench) and `make two-cores` were run before the forwarded clock and have not been rerun |

Four planted faults (patches under `tests/faults/`: a clk_dly slot capacitor ten times too small, a ser_mux2 latch on the wrong input, a delay search that keeps a run touching the table's start, and a derate written ten times too small in the TX SDC) must each fail their row in signoff's faults check (datasheet, planted faults). The derate slip is caught by a flow of the TX die alone, so the faults check never reruns the RX die's route.

CI's whole `signoff run` took about 180 CPU-min against 200 in a run beside other work before the half-rate delay line, whose deck, delay walks and heavier duty bench bring the sum to about 322 CPU-min (datasheet, run times). signoff ends OPEN, not PASS, because `signoff/pending` lists the CPU shares that the delay line's deck and walks, the flow, the model and idle benches, the duty bench and the clock lane take beyond their plan, the timing budget's spare with supply noise at tt and ss, the sampling jitter at one crossed corner, and two stale inputs (the logic bench's parameters and `make supply`). The link budget (`budget/link_budget.py`) runs after the measurement tests and prints each budget against its limit; a miss that is not in `signoff/pending` fails it.

The datasheet (`doc/datasheet.md`) gives the blocks, the logic, the payload framing, the model and their figures. The design notes (`doc/design_notes.md`) record each failure met on the way, and the review table (`doc/design_review.rst`) lists the faults found in the plan with the test that covers each.

## Using the project

You need ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 or newer (iverilog and vvp), patch, Python 3 with venv, make, OpenROAD and Yosys with the OpenROAD flow scripts and their asap7 platform under `$FLOW_HOME`, and `signoff`, the sign-off command installed on the machine. Set `PDK_ROOT` and `FLOW_HOME` in the environment. A bench or the flow stops at once, with a line that names the variable, when it is unset or does not hold the kit or the flow. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. The Python packages that the benches import (numpy, matplotlib, pytest, pinned in `requirements.txt`) go into a virtual environment inside the clone, which both commands below set up.

| Command | What it does |
|---|---|
| `make lane` | the lane bench at tt: block runs, fit, training on the model, then the transistor lane on the trained codes; writes `doc/plots/eye_tt.png` |
| `make model` | the model bench at tt, with the skew sweep; writes `doc/plots/training_tt.png` |
| `make logic` | the logic bench (both controllers around the model) and the reset test |
| `make logic-sweep` | re-centring bursts asked for at every slot of a payload block, at latency 0 and divider phase 0 (outside CI); `python sweeps/logic_sweep.py --all` does so at every latency and divider phase and was recorded in `doc/results/logic_sweep.md` |
| `make params` | regenerates the logic bench's model parameters (`tests/cases/model_tt.params`, or another corner's with `CORNER=ss`) from fresh block runs |
| `make drift` | the sampling point's drift with the two dies' supplies and with temperature, for the timing budget (outside CI) |
| `make margins` | 100 mismatch seeds through the slicer bench at ss; writes `doc/results/slicer_margin_ss.md` (outside CI) |
| `make crossed` | every bench with corners at the four crossed corners; writes `doc/results/crossed.md` and `crossed.csv` (outside CI) |
| `make margin-plot` | the lane at tt, ss, ff and ss×2, plotted with the crossed corners in `doc/plots/margins.png` (outside CI); `python3 sweeps/margin_plot.py --from-signoff build/signoff/lane/spec` takes the four lane points from a whole signoff run instead |
| `make flow` | both dies' logic through the kit's OpenROAD flow (`flow/run.py`), as the flow bench runs it, with up to four threads a die from the cores that it may use |
| `make flow-tx` | the TX die's logic alone through the flow, as the `flow_tx` bench runs it |
| `make layout-plot` | draws the routed logic of both dies from `make flow`'s GDS into `doc/plots/logic_layout.png` (KLayout's Python, `$PYTHON_EXE`) |
| `make budget` | the link budget (`budget/link_budget.py`) against the limits; CI runs it after the measurement tests |
| `make prbs31` | 10^6 bits of PRBS31 payload in framed blocks on the model at tt, ss and ff, with re-centring bursts every 5,000 word clocks and the noise bench's noise and jitter; counts words dropped, repeated, wrong and extra, and the framing's overhead; writes `doc/results/prbs31.md` (outside CI) |
| `make two-cores` | the whole `signoff run` with its flow and faults pinned to two cores, timed; writes `doc/results/two_cores.md` (outside CI) |
| `make jitter` | the jitter transfer of the forwarded clock on the model at tt, ss and ff, plotted in `doc/plots/jitter_transfer.png`, then transistor lanes at tt with a tone on the TX bench clock against the same lane without one; writes `doc/results/jitter.md` (outside CI) |
| `make noise` | the noise bench at one corner (`CORNER=ss`) |
| `make supply` | the supply bench at one corner (`CORNER=ss`): each clock- and data-path block's delay against a 10 mV step of its own supply |
| `make supply-noise` | the transistor lane at tt, ss and ff with 10 mV peak to peak of seeded 1 MHz to 2 GHz noise on the RX supplies, then on the TX supplies with a tone at 1/(2 D), each beside the same deck without noise, three lanes at once; writes `doc/results/supply_noise.md` (outside CI). One such lane is `python3 benches/lane.py --supply-noise rx` (or `tx`) |
| `make unit` | the RTL's own development testbench (outside CI) |
| `make test` | the measurement tests, then `signoff run signoff/lane.toml` whole, then prints `signoff/pending` |

`.ci/run` is the check that CI runs on every landing. It installs what it needs, then runs `make test`, fails when signoff ends in FAIL or ERROR, and prints its own wall time at the end. A block deck runs at one corner outside signoff with `python3 benches/corner.py benches/DECK.sp --corner ss`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, `lane_tx.sp` and `lane_rx.sp` above them; `behavioural/` holds twins used only for bring-up |
| `channel/` | the interposer route and its fit |
| `benches/` | what signoff runs: the lane and model bench, the slicer, idle, logic, noise and clock duty benches, the block decks, the block runs behind the model and the other helpers that the benches share, and the measurement code in `measure/` |
| `sweeps/` | the runs outside CI behind the make targets (crossed corners, drift, jitter transfer, PRBS31, slicer margins, the two-core timing, the clock at the pads, supply noise) and the eye, training and margin plots |
| `rtl/` | the logic of both dies: gearboxes, TX and RX controllers, the payload framers of each die, scrambler, sideband |
| `flow/` | the OpenROAD flow's configuration and global-route layer settings, the SDC of each die (ps), the die tops, the flow bench's script and the layout plot |
| `budget/` | the link budget |
| `model/` | the real-number model of every block and the route, its fit to the block runs, and the training runner |
| `tb/` | the testbenches around the model: training, replay of the lane, the logic bench's cases, the reset test, the RTL's development testbench |
| `signoff/` | `lane.toml`, the locked `lane.limits.toml`, and `pending` |
| `tests/` | tests of the measurement code, the flow bench's report reading, the link budget, the reset test, the framing words' distances, the block runs' stimulus and searches, and the slicer bench's calibration search against the RTL's; `cases/` holds the logic bench's model parameters at tt and ss, `faults/` the deliberate-bug patches |
| `doc/` | datasheet, design notes, review table, plots; `results/` holds the tables that the make targets outside CI write |
