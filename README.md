# glarcwire

glarcwire is die-to-die link IP: one 16 Gb/s differential data lane with a forwarded 8 GHz half-rate clock over a 3 mm silicon-interposer route, on the ASAP7 predictive kit at 0.70 V ±5% from 0 to 100 °C. The design is pre-layout. The transmitter is a capacitive-resistively driven wire: an inverter-chain driver feeds each wire through a series capacitor shunted by a triode resistor, which turns each transition into a low-swing pulse. The receiver is AC coupled and self-biased, with half-rate StrongARM slicers, and the forwarded clock passes a 6-bit switched-load delay that sets the sampling instant. Logic on each die trains the lane: it calibrates the slicers' offsets, finds the sampling instant and aligns the words, on a real-number model of the blocks whose parameters come from block simulations at the same corner, and the transistor lane runs on the codes it found.

```
 TX die                                                                   RX die
 4 x 4 Gb/s (16:4 gearbox, logic)                             4 x 4 Gb/s (4:16 gearbox, logic)
   | buffers                                                                     ^
   v                                                                             | demux2 x2 (ck4r)
 ser_mux2 x2 (ck4) -> ser_mux2 (ck8) -> tx_drv -> crdw ==== 3 mm route ==== rx_afe -> slicer x2 -> sr_latch x2
                                                  crdw_bias  (pads, twists,  (AC, self-bias)  (ck, ckb, 6-bit trim)
                                                             pairs A and B)
 8 GHz clock -> clk_rcv -> ck8 -> div2 -> ck4            forwarded 8 GHz -> clk_rcv -> clk_dly (6-bit) -> ck, ckb
                                                                                                 -> div2 -> ck4r
```

## Results

Figures from the lane, model and logic benches, run on 2026-12-21, and the block decks, run on 2026-12-20, on the locked corners (ss×2: the slow corner with every local wire load doubled). The transistor lane runs on the codes that the logic found on the model. The datasheet (`doc/datasheet.md`) names the run behind each figure.

| Row of the specification | Limit | Figure | Run | Status |
|---|---|---|---|---|
| PRBS7 errors, both neighbouring pairs switching, typical | 0 | 0 in 254 bits | lane bench, tt, schematic | met |
| the same at every corner | 0 | 0 in 254 bits at tt, ss, ff and ss×2 | lane bench, schematic | met |
| eye height at the slicer input, slow corner | at least 60 mV | 225.37 mV (227.26 at ss×2) | lane bench, ss, schematic | met |
| eye width at the slicer input, slow corner | at least 0.5 UI | 0.866 UI (0.856 at ss×2) | lane bench, ss, schematic | met |
| energy, TX and RX with their clock buffers, typical | at most 0.6 pJ/b | 0.1037 pJ/b | lane bench, tt, schematic | met |
| energy, stretch | at most 0.35 pJ/b | 0.1037 pJ/b | lane bench, tt, schematic | met |
| training from cold | within 2,000 word clocks | 1216, 1179 and 1209 at tt, ss and ff | model bench, model | met |
| model agreement on eye height | within 20% | -3.3 to +2.2% over tt, ss, ff and ss×2 | lane bench, model against schematic | met |
| logic bench, failures | 0 | 0 of 43 cases | logic bench, model | met |
| logic bench, calibration that can't succeed caught | 1 | 1 | logic bench, model | met |
| outputs unknown after reset | 0 | 0 | reset test, Icarus | met |
| slicer offset after trim | at most 8 mV | not measured over seeds (the lane's one draw: -1.46 to +0.29 mV) | slicer bench, not built | unmet |
| error-free from the third word after 200 ns idle | word 3 | not measured | idle bench, not built | unmet |
| logic routed with no violation and no negative slack | | not run | flow, not built | unmet |
| route loss at 8 GHz | 2.9 to 3.1 dB | 3.00 dB | channel bench, route model | met |
| route pulse against FFT of S21 | at most 5% | 0.47% | channel bench, route model | met |

Rows of the project's own configuration:

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| trained sampling instant against the transistor eye's centre | at most 6 ps | at most 2.43 ps at tt, ss, ff and ss×2 | lane bench, schematic | met |
| bit lag of the transistor lane off the trained word boundary | 0 bits | 0 at every corner | lane bench, schematic | met |
| residual offset of each slicer at its trained trim | within ±8 mV | -1.46 to +0.29 mV | lane bench, schematic | met |
| skew sweep: skews trained, and the worst miss of the model eye's centre | 8 of 8, at most 6 ps | 8 of 8 at tt, ss and ff, at most 3.20 ps | model bench, model | met |
| clk_dly range at ff | at least 134 ps | 142.2 ps | clk_dly deck, ff | met |
| clk_dly largest step at ss | at most 3.5 ps | 3.15 ps | clk_dly deck, ss | met |
| serialiser errors, 8 GHz clock | 0 | 0 in 80 bits at tt, ss and ff | serialiser deck | met |
| divider phase kept through a 5 ns clock stop, ±10 mV offset | kept | kept at tt, ss and ff | clk_rcv deck | met |
| clk_rcv duty-cycle error | at most 2% | under 0.5% at tt, ss and ff | clk_rcv deck | met |

The lane bench compares 254 bits after a warm-up of 64, which proves no low error rate, and the model makes no noise or jitter.

| Block | Verified to | Missing |
|---|---|---|
| transmitter (clk_rcv, div2, ser_mux2, tx_drv, crdw, crdw_bias) | PRBS7 through the route at every corner and with doubled wire loads; serialiser at 8 GHz at tt, ss and ff | crossed corners |
| receiver (rx_afe, slicer, sr_latch, demux2) | PRBS7 at every corner on trained trims, residual offset at the lane's draw | the slicer bench over 20 seeds; the idle bench; crossed corners |
| clk_dly | range, step and monotonic on rows; trained within 2.5 ps of the eye's centre at every corner | crossed corners |
| logic (rtl/) | 43 cases around the model, reset test, training from cold at every corner | the OpenROAD flow and its slack |
| model (model/) | eye within 3.3% of the transistor lane, training instant within 2.5 ps of the transistor eye's centre | runs of 10^6 bits |

Every unmet row and every part not built yet stands in `signoff/pending` with its reason: the slicer and idle benches, the logic's OpenROAD flow, the planted faults, the link budget script, the crossed corners, the long model runs, the two-core timing target, and the lane's warm-up, whose first and last PRBS7 periods differ by more than the 3 mV planned at ss.

The datasheet (`doc/datasheet.md`) gives the blocks, the logic, the model and their figures. The design notes (`doc/design_notes.md`) record each failure met on the way, and the review table (`doc/design_review.rst`) lists the faults found in the plan with the test that covers each.

## Using the project

You need ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 or newer (iverilog and vvp), patch, Python 3 with venv, make, and `signoff`, the sign-off command installed on the machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. The Python packages that the benches import (numpy, matplotlib, pytest, pinned in `requirements.txt`) go into a virtual environment inside the clone, which both commands below set up.

| Command | What it does |
|---|---|
| `make lane` | the lane bench at tt: block runs, fit, training on the model, then the transistor lane on the trained codes; writes `doc/plots/eye_tt.png` |
| `make model` | the model bench at tt, with the skew sweep; writes `doc/plots/training_tt.png` |
| `make logic` | the logic bench (both controllers around the model) and the reset test |
| `make params` | regenerates the logic bench's model parameters (`tests/cases/model_tt.params`) from fresh block runs at tt |
| `make drift` | the sampling point's drift with the two dies' supplies, for the timing budget (outside CI) |
| `make unit` | the RTL's own development testbench (outside CI) |
| `make test` | the measurement tests, then `signoff run signoff/lane.toml` whole, then prints `signoff/pending` |

`.ci/run` is the check that CI runs on every landing. It installs what it needs, then runs `make test`, and fails when signoff ends in FAIL or ERROR. A block deck runs at one corner outside signoff with `python3 benches/corner.py benches/DECK.sp --corner ss`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, `lane_tx.sp` and `lane_rx.sp` above them; `behavioural/` holds twins used only for bring-up |
| `channel/` | the interposer route and its fit |
| `benches/` | the lane and model bench, the block runs behind the model, the logic bench, the block decks, and the measurement code in `measure/` |
| `rtl/` | the logic of both dies: gearboxes, TX and RX controllers, sideband |
| `model/` | the real-number model of every block and the route, its fit to the block runs, and the training runner |
| `tb/` | the testbenches around the model: training, replay of the lane, the logic bench's cases, the reset test, the RTL's development testbench |
| `signoff/` | `lane.toml`, the locked `lane.limits.toml`, and `pending` |
| `tests/` | tests of the measurement code and of the reset test; `cases/` holds the logic bench's model parameters, `faults/` a deliberate-bug patch |
| `doc/` | datasheet, design notes, review table, plots |
