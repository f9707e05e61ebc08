# Re-centring bursts at every slot of a block

Run of `python benches/logic.py --sweep all --folder build/logic_sweep_all` on 2026-12-21, on commit bc81fd7 with a clean tree, model at tt's fitted parameters (`tests/cases/model_tt.params`). It is outside CI.

The sweep runs 128 cases: every word latency from 0 to 15 UI at both divider phases, each in four cases of 64 bursts, one case for each quarter of a block. After training, each case asks for one re-centring burst at each slot of its quarter in turn, so that the TX takes the request in a payload session at that slot. Every case compares the payload words taken at the TX with the words delivered at the RX one for one.

| Figure | Result |
|---|---|
| cases passed | 128 of 128 |
| slots of a block at which the TX took a request | 256 of 256 |
| latencies and divider phases with a burst | 32 of 32 |
| bursts | 8,192 |
| payload words taken at the TX | 2,271,136 |
| payload words delivered and compared one for one | 2,268,640 |
| words dropped, repeated, wrong or extra | 0 |
| losses of framing | 0 |
| reset test, output bits unknown after reset | 0 |
| CPU time (s), 4 processes | 4,291 (1,085 s wall) |

The 2,496 words taken but not delivered are the words still in flight when each case ended, 19 or 20 a case. `make logic-sweep` runs only the four cases at latency 0 and divider phase 0.
