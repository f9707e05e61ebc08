# PRBS31 payload on the model

The RTL of both dies trains from cold on the model fitted at each corner. The bench then sets the re-centring interval (register 10) to 5,000 word clocks, the interval that the datasheet's timing budget sets, and the TX carries PRBS31 (x^31 + x^28 + 1 from all ones, bit 0 of a word first) as framed payload through its additive scrambler until the RX has delivered 62,500 words. Every word accepted at the TX and every word delivered at the RX is compared one for one. The block runs, the fit and the bench timing are those of the model bench (`benches/lane.py --model`). Every figure below comes from the model, and the error rates are model estimates, not measurements of the transistor lane.

The run passed. At every corner no payload word was dropped, repeated or delivered without being accepted, register 0 counted no loss of framing, and every re-centring burst ended with the RX back in a payload session.

The model's noise and jitter come from ngspice noise analyses of the schematic at the same corner, which this run made with the noise bench before each corner's block runs (`python benches/noise.py --corner ff --folder build/prbs31/ff/noise` and 2 more). Each slicer decision sees the corner's slicer noise as Gaussian noise at the slicer input, and each sampling instant the corner's sampling jitter as Gaussian random jitter, both drawn from seed 1 and present from the start of training.

The slicer noise adds rx_afe's output noise, weighted by the slicer's integration window, to the slicer input pair's own noise over that window. The sampling jitter adds the RX clock path's, the TX ser_mux2 and tx_drv of both the data lane and the clock lane (the same cells), and twice the variance of the TX clk_rcv that both lanes share, because white jitter is uncorrelated over the delay between the two paths. The clock path is clk_fwd as the receiver, driven with 40 mV a side, and clk_dly at code 32. Crosstalk from the neighbouring pairs, jitter of the TX bench clock, the thermal noise of the route and supply noise are not modelled.

| Noise bench figure | tt | ss | ff |
|---|---|---|---|
| rx_afe output noise as the slicer's window sees it (mV rms) | 1.140 | 1.330 | 1.079 |
| slicer input pair over its integration window (mV rms) | 0.823 | 1.001 | 0.758 |
| slicer integration window (ps) | 19.9 | 22.9 | 17.0 |
| slicer noise at its input, both together (mV rms) | 1.406 | 1.664 | 1.318 |
| RX clock path, clk_fwd and clk_dly at code 32 (ps rms) | 1.786 | 2.231 | 1.691 |
| TX clk_rcv, shared by both lanes (ps rms) | 0.116 | 0.155 | 0.102 |
| TX ser_mux2 and tx_drv of one lane (ps rms) | 0.173 | 0.301 | 0.127 |
| sampling jitter against the data (ps rms) | 1.810 | 2.282 | 1.706 |
| CPU time of the noise bench (s) | 48 | 43 | 47 |

| Figure | tt | ss | ff |
|---|---|---|---|
| slicer noise at its input in the model (mV rms) | 1.406 | 1.664 | 1.318 |
| sampling jitter in the model (ps rms) | 1.810 | 2.282 | 1.706 |
| payload words accepted by the TX in the run | 62,520 | 62,520 | 62,518 |
| payload words compared (the run's, and later ones delivered before the end) | 62,630 | 62,630 | 62,629 |
| words dropped | 0 | 0 | 0 |
| words repeated | 0 | 0 | 0 |
| words wrong | 0 | 0 | 0 |
| words delivered but never accepted (extra) | 0 | 0 | 0 |
| bits compared | 1,002,080 | 1,002,080 | 1,002,064 |
| bit errors | 0 | 0 | 0 |
| 95% upper bound on the error rate from the bits compared | 2.99e-06 | 2.99e-06 | 2.99e-06 |
| losses of framing (register 0) | 0 | 0 | 0 |
| re-centring bursts made | 12 | 12 | 12 |
| delay code after training / at the end | 28 / 28 | 29 / 29 | 19 / 18 |
| training from cold (word clocks) | 1804 | 1799 | 1823 |
| trims A / B | 35 / 31 | 35 / 30 | 35 / 31 |
| eye height at the sampling instant, A / B (mV) | 207.7 / 206.1 | 134.6 / 138.6 | 282.4 / 281.6 |
| eye width, A / B (UI) | 0.806 / 0.794 | 0.772 / 0.769 | 0.856 / 0.854 |
| margin from the threshold at the instant, A / B (mV) | 101.6 / 100.4 | 64.3 / 67.5 | 137.7 / 138.9 |
| timing margin to the nearer crossing of the threshold, A / B (ps) | 24.8 / 24.7 | 23.8 / 22.7 | 25.3 / 24.2 |
| Q of the voltage margin against the noise, worse slicer | 71.4 | 38.6 | 104.4 |
| Q of the timing margin against the jitter, worse slicer | 13.6 | 10.0 | 14.2 |
| error-rate estimate, worse slicer | 1e-42 | 1e-23 | 1e-45 |
| noise alone for 1e-12 (mV rms) | 14.3 | 9.1 | 19.6 |
| jitter alone for 1e-12 (ps rms) | 3.51 | 3.23 | 3.45 |
| CPU time, block runs / PRBS31 run (s) | 239 / 195 | 240 / 139 | 260 / 193 |

## Payload words

A word is accepted when `tx_ready` is high at the TX's word clock, and delivered when `payload_valid` is high at the RX's. Two consecutive PRBS31 words hold 32 bits, and every 31 bits of PRBS31 occur once in its period of 2^31 - 1 bits, so a delivered word that matches two consecutive accepted words together with the word before or after it has exactly one place in the accepted stream. A delivered word without such a place (a wrong word or its neighbour) is paired with the accepted words between the places of the words around it, by the fewest words left unpaired or paired wrong, and then the fewest bits in error. The two streams are never assumed to stay aligned after a fault.

| Count | Delivered or accepted word |
|---|---|
| dropped | accepted in the run and never delivered |
| repeated | delivered with a place before the word expected next (delivered twice, or late and out of order), or without a place and equal to one of the 64 accepted words before the word expected next |
| wrong | paired with an accepted word that it differs from, with its bits in error counted |
| extra | delivered, and neither paired nor repeated |

The reach of 64 words covers the RX pipeline several times over. A wrong word can fall on one of those words by chance, about once in a thousand wrong words, and is then counted as repeated.

The run's words are those accepted by the time the RX has delivered 62,500. The run then goes on for at least 128 word clocks, several times the pipeline's depth, and until the RX is back in a payload session, so a word of the run that has not arrived by then counts as dropped. Words accepted after the run's last are compared when they arrive before the end. The bench fails when a word is dropped, repeated or extra, on a loss of framing, with fewer than one burst in two intervals, when the bursts, END words and sessions do not agree, and when the RX does not end in a payload session. A wrong word shows as bit errors, which enter the bound in the table.

## Framing overhead

Each block of 256 words starts with a header, so by design payload takes 255 of every 256 word clocks of a session (0.39% overhead). Each session starts with the lead of 8 alignment words and SOP, 9 word clocks, which is 0.18% with a session every 5,000 word clocks, so the framing takes 0.57% by design. Re-centring bursts come on top, and the design does not fix their length.

The measured overhead counts the TX's slots from the first SOP to the word clock of the run's last accepted word. A burst's share holds its END and every word clock outside a payload session, and the lead, SOP and header that follow it count as a session start and a header. The span from END to the next payload word holds all of these.

| Figure | tt | ss | ff |
|---|---|---|---|
| word clocks from the first SOP to the run's last word | 64,661 | 64,539 | 64,747 |
| payload words delivered | 96.69% | 96.87% | 96.56% |
| lost to headers | 0.38% | 0.38% | 0.38% |
| lost to session starts (lead and SOP) | 0.17% | 0.17% | 0.17% |
| lost to re-centring bursts (END and the slots outside a session) | 2.76% | 2.58% | 2.89% |
| END words / sessions in the span | 12 / 13 | 12 / 13 | 12 / 13 |
| word clocks from END to the next payload word, mean / most | 158.8 / 182 | 148.7 / 178 | 166.2 / 192 |

## Eye and error-rate estimate

The eye height and the margin from the threshold are taken at the nominal sampling instant (clock edge plus the slicer's aperture) on the noiseless slicer input, over every decision made in DONE at the calibrated trims (at least 493,675 a slicer). The decisions of a re-centring burst are left out, because its probes move the trims and the delay code onto the eye's edges on purpose. Each decision is labelled by the noiseless side of its slicer's threshold, which is the sent bit while the eye is open. The width and the timing margins come from a scan of ±40 ps in 2.5 ps steps around one decision in 32 of each slicer (at least 15,428), with the crossings placed by linear interpolation between steps.

The estimate takes the worst pattern of the run as present at every bit. The voltage margin against the noise and the timing margin against the jitter each give a Q, and the estimate is the sum of their two Gaussian tails, so it ignores how noise and jitter combine near the eye's corners. At 1e-12 the tail is at Q = 7.03, and the last rows give the noise or the jitter that alone would bring the worse slicer there.

No bit error was found at any corner in up to 62,630 words. From the bits compared alone, the error rate lies below the bound in the table with 95% confidence, which says nothing about rates near 1e-12.

## Run

This file and `doc/results/prbs31.csv` were written by `benches/prbs31.py` (now `sweeps/prbs31.py`) at the end of the run below. Run `make prbs31` to repeat it. Each corner's block runs, parameters, log and word files are kept under the run's folder.

| Item | Value |
|---|---|
| date | 2026-12-22 |
| command | `python benches/prbs31.py --folder build/prbs31` |
| commit | 1a24269c2279 |
| tree | clean |
| block decks at once | 2 |
| CPU time of the whole run (s) | 1421 |
| wall time of the whole run (s) | 1628 |
