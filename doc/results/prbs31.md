# PRBS31 payload on the model

The RTL of both dies trains from cold on the model fitted at each corner. The bench then sets the re-centring interval (register 10) to 5,000 word clocks, the interval that the datasheet's timing budget sets, and the TX carries PRBS31 (x^31 + x^28 + 1 from all ones, bit 0 of a word first) as framed payload through its additive scrambler until the RX has delivered 62,500 words. Every word accepted at the TX and every word delivered at the RX is compared one for one. The block runs, the fit and the bench timing are those of the model bench (`benches/lane.py --model`). Every figure below comes from the model, and the error rates are model estimates, not measurements of the transistor lane.

The run passed. At every corner no payload word was dropped, repeated or delivered without being accepted, register 0 counted no loss of framing, and every re-centring burst ended with the RX back in a payload session.

The model adds noise and jitter that are assumed, not simulated. Each slicer decision sees 1 mV rms of Gaussian input-referred noise at the slicer input, and each sampling instant 0.5 ps rms of Gaussian random jitter, both drawn from seed 1 and present from the start of training. ngspice's transient carries no device noise and no noise analysis of rx_afe, the slicers or the clock path has been run, so both values stand in for one. The jitter stands for the part of the RX clock path's jitter that the forwarded clock does not share with the data. Crosstalk from the neighbouring pairs, jitter at the transmitter and supply noise are not modelled.

| Figure | tt | ss | ff |
|---|---|---|---|
| payload words accepted by the TX in the run | 62,520 | 62,520 | 62,520 |
| payload words compared (the run's, and later ones delivered before the end) | 62,630 | 62,630 | 62,630 |
| words dropped | 0 | 0 | 0 |
| words repeated | 0 | 0 | 0 |
| words wrong | 0 | 0 | 0 |
| words delivered but never accepted (extra) | 0 | 0 | 0 |
| bits compared | 1,002,080 | 1,002,080 | 1,002,080 |
| bit errors | 0 | 0 | 0 |
| 95% upper bound on the error rate from the bits compared | 2.99e-06 | 2.99e-06 | 2.99e-06 |
| losses of framing (register 0) | 0 | 0 | 0 |
| re-centring bursts made | 12 | 12 | 12 |
| delay code after training / at the end | 34 / 34 | 22 / 22 | 20 / 20 |
| training from cold (word clocks) | 1312 | 1324 | 1334 |
| trims A / B | 35 / 31 | 35 / 30 | 35 / 31 |
| eye height at the sampling instant, A / B (mV) | 205.6 / 206.5 | 137.4 / 140.9 | 282.5 / 281.7 |
| eye width, A / B (UI) | 0.867 / 0.860 | 0.836 / 0.828 | 0.854 / 0.852 |
| margin from the threshold at the instant, A / B (mV) | 99.9 / 101.0 | 65.3 / 68.0 | 138.7 / 137.3 |
| timing margin to the nearer crossing of the threshold, A / B (ps) | 25.2 / 24.9 | 24.8 / 24.3 | 24.6 / 24.2 |
| Q of the voltage margin against the noise, worse slicer | 99.9 | 65.3 | 137.3 |
| Q of the timing margin against the jitter, worse slicer | 49.7 | 48.6 | 48.5 |
| error-rate estimate, worse slicer | 1e-539 | 1e-516 | 1e-512 |
| noise alone for 1e-12 (mV rms) | 14.2 | 9.3 | 19.5 |
| jitter alone for 1e-12 (ps rms) | 3.53 | 3.46 | 3.44 |
| CPU time, block runs / PRBS31 run (s) | 92 / 156 | 94 / 161 | 106 / 156 |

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
| word clocks from the first SOP to the run's last word | 64,531 | 64,483 | 64,717 |
| payload words delivered | 96.88% | 96.96% | 96.61% |
| lost to headers | 0.38% | 0.38% | 0.38% |
| lost to session starts (lead and SOP) | 0.17% | 0.17% | 0.17% |
| lost to re-centring bursts (END and the slots outside a session) | 2.57% | 2.49% | 2.85% |
| END words / sessions in the span | 12 / 13 | 12 / 13 | 12 / 13 |
| word clocks from END to the next payload word, mean / most | 148.0 / 148 | 144.0 / 144 | 163.5 / 176 |

## Eye and error-rate estimate

The eye height and the margin from the threshold are taken at the nominal sampling instant (clock edge plus the slicer's aperture) on the noiseless slicer input, over every decision made in DONE at the calibrated trims (at least 493,779 a slicer). The decisions of a re-centring burst are left out, because its probes move the trims and the delay code onto the eye's edges on purpose. Each decision is labelled by the noiseless side of its slicer's threshold, which is the sent bit while the eye is open. The width and the timing margins come from a scan of ±40 ps in 2.5 ps steps around one decision in 32 of each slicer (at least 15,431), with the crossings placed by linear interpolation between steps.

The estimate takes the worst pattern of the run as present at every bit. The voltage margin against the noise and the timing margin against the jitter each give a Q, and the estimate is the sum of their two Gaussian tails, so it ignores how noise and jitter combine near the eye's corners. At 1e-12 the tail is at Q = 7.03, and the last rows give the noise or the jitter that alone would bring the worse slicer there.

No bit error was found at any corner in up to 62,630 words. From the bits compared alone, the error rate lies below the bound in the table with 95% confidence, which says nothing about rates near 1e-12.

## Run

This file and `doc/results/prbs31.csv` were written by `benches/prbs31.py` at the end of the run below. Run `make prbs31` to repeat it. Each corner's block runs, parameters, log and word files are kept under the run's folder.

| Item | Value |
|---|---|
| date | 2026-12-21 |
| command | `python benches/prbs31.py --folder build/prbs31` |
| commit | f17c4237660f |
| tree | clean |
| block decks at once | 2 |
| CPU time of the whole run (s) | 782 |
| wall time of the whole run (s) | 643 |
