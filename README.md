# glarcwire

glarcwire is die-to-die link IP: one 16 Gb/s differential data lane with a forwarded 8 GHz half-rate clock over a 3 mm silicon-interposer route, on the ASAP7 predictive kit at 0.70 V ±5% from 0 to 100 °C. The design is pre-layout. The transmitter is a capacitive-resistively driven wire: an inverter-chain driver feeds each wire through a series capacitor shunted by a triode resistor, which turns each transition into a low-swing pulse. The receiver is AC coupled and self-biased, with half-rate StrongARM slicers, and the forwarded clock passes a 6-bit switched-load delay that sets the sampling instant.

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

Figures from the lane bench and the block decks, schematic on the locked corners, run on 2026-12-20 at this revision (ss×2: the slow corner with every local wire load doubled). The datasheet (`doc/datasheet.md`) names the deck behind each figure.

| Row of the specification | Limit | Figure | Run | Status |
|---|---|---|---|---|
| PRBS7 errors, both neighbouring pairs switching, typical | 0 | 0 in 254 bits | lane bench, tt | met |
| the same at every corner | 0 | 0 in 254 bits at tt, ss, ff and ss×2 | lane bench | met |
| eye height at the slicer input, slow corner | at least 60 mV | 230 mV (228 at ss×2) | lane bench, ss | met |
| eye width at the slicer input, slow corner | at least 0.5 UI | 0.865 UI (0.856 at ss×2) | lane bench, ss | met |
| energy, TX and RX with their clock buffers, typical | at most 0.6 pJ/b | 0.114 pJ/b | lane bench, tt | met |
| energy, stretch | at most 0.35 pJ/b | 0.114 pJ/b | lane bench, tt | met |
| slicer offset after trim | at most 8 mV | not measured | slicer bench, not built | unmet |
| error-free from the third word after 200 ns idle | word 3 | not measured | idle bench, not built | unmet |
| training from cold | within 2,000 word clocks | not measured | model, not built | unmet |
| model agreement on eye height | within 20% | not measured | model, not built | unmet |
| route loss at 8 GHz | 2.9 to 3.1 dB | 3.00 dB | channel bench, route model | met |
| route pulse against FFT of S21 | at most 5% | 0.47% | channel bench, route model | met |
| clk_dly range at ff (project row) | at least 134 ps | 142.2 ps | clk_dly deck, ff | met |
| clk_dly largest step at ss (project row) | at most 3.5 ps | 3.15 ps | clk_dly deck, ss | met |
| serialiser errors, 8 GHz clock (project row) | 0 | 0 in 80 bits at tt, ss and ff | serialiser deck | met |
| divider phase kept through a 5 ns clock stop, ±10 mV offset (project rows) | kept | kept at tt, ss and ff | clk_rcv deck | met |
| clk_rcv duty-cycle error (project row) | at most 2% | under 0.5% at tt, ss and ff | clk_rcv deck | met |

The lane bench compares 254 bits after a warm-up of 64, which proves no low error rate. The logic's bench, reset test and OpenROAD flow rows are not built yet and stand unmet.

Rows marked unmet stand in `signoff/pending` with their reason, and so does every part of the specification that is not built yet: the real-number model, the training logic and its bench, the slicer and idle benches, the logic's OpenROAD flow and the planted faults. The lane's trim codes sit at mid-scale and its delay code comes from a sweep inside the lane bench, until the logic's codes trained on the model replace them.

The datasheet (`doc/datasheet.md`) gives the blocks, their ports and their own figures. The design notes (`doc/design_notes.md`) record each failure met on the way, and the review table (`doc/design_review.rst`) lists the faults found in the plan with the test that covers each.

## Using the project

You need ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Python 3 with venv, make, and `signoff`, the sign-off command installed on the machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. The Python packages that the benches import (numpy, matplotlib, pytest, pinned in `requirements.txt`) go into a virtual environment inside the clone, which both commands below set up.

| Command | What it does |
|---|---|
| `make lane` | the lane bench at tt: prints its figures and writes `doc/plots/eye_tt.png` |
| `make test` | the measurement tests, then `signoff run signoff/lane.toml` whole, then prints `signoff/pending` |

`.ci/run` is the check that CI runs on every landing. It installs what it needs, then runs `make test`, and fails when signoff ends in FAIL or ERROR. A block deck runs at one corner outside signoff with `python3 benches/corner.py benches/DECK.sp --corner ss`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, `lane_tx.sp` and `lane_rx.sp` above them; `behavioural/` holds twins used only for bring-up |
| `channel/` | the interposer route and its fit |
| `benches/` | the lane bench, the block decks, and the measurement code in `measure/` |
| `signoff/` | `lane.toml`, the locked `lane.limits.toml`, and `pending` |
| `tests/` | tests of the measurement code |
| `doc/` | datasheet, design notes, review table, plots |
