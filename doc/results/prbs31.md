# PRBS31 payload on the model

The RTL of both dies trains from cold on the model fitted at each corner, and the TX controller then carries PRBS31 (x^31 + x^28 + 1 from all ones, bit 0 of a word first) as payload through its additive scrambler. Every word that the RX descrambles is compared with the word sent at the same keystream position. The block runs, the fit and the bench timing are those of the model bench (`benches/lane.py --model`). Every figure below comes from the model, and the error rates are model estimates, not measurements of the transistor lane.

The model adds noise and jitter that are assumed, not simulated. Each slicer decision sees 1 mV rms of Gaussian input-referred noise at the slicer input, and each sampling instant 0.5 ps rms of Gaussian random jitter, both drawn from seed 1 and present from the start of training. ngspice's transient carries no device noise and no noise analysis of rx_afe, the slicers or the clock path has been run, so both values stand in for one. The jitter stands for the part of the RX clock path's jitter that the forwarded clock does not share with the data. Crosstalk from the neighbouring pairs, jitter at the transmitter and supply noise are not modelled.

| Figure | tt | ss | ff |
|---|---|---|---|
| bits compared | 1,000,048 | 1,000,048 | 1,000,048 |
| bit errors | 0 | 0 | 0 |
| payload words dropped by the RX as the alignment word | 1 | 1 | 1 |
| 95% upper bound on the error rate from the bits compared | 3.00e-06 | 3.00e-06 | 3.00e-06 |
| training from cold (word clocks) | 1308 | 1298 | 1330 |
| trims A / B, delay code | 35 / 31, 34 | 35 / 30, 44 | 35 / 32, 20 |
| eye height at the sampling instant, A / B (mV) | 224.0 / 226.0 | 133.9 / 132.2 | 325.3 / 320.6 |
| eye width, A / B (UI) | 0.870 / 0.871 | 0.843 / 0.838 | 0.888 / 0.892 |
| margin from the threshold at the instant, A / B (mV) | 107.3 / 109.9 | 63.8 / 62.7 | 158.1 / 154.2 |
| timing margin to the nearer crossing of the threshold, A / B (ps) | 24.5 / 25.2 | 25.5 / 24.4 | 26.2 / 26.3 |
| Q of the voltage margin against the noise, worse slicer | 107.3 | 62.7 | 154.2 |
| Q of the timing margin against the jitter, worse slicer | 48.9 | 48.8 | 52.4 |
| error-rate estimate, worse slicer | 1e-522 | 1e-520 | 1e-599 |
| noise alone for 1e-12 (mV rms) | 15.3 | 8.9 | 21.9 |
| jitter alone for 1e-12 (ps rms) | 3.48 | 3.47 | 3.73 |
| CPU time, block runs / PRBS31 run (s) | 282 / 206 | 275 / 267 | 236 / 208 |

The eye height and the margin from the threshold are taken at the nominal sampling instant (clock edge plus the slicer's aperture) on the noiseless slicer input, over every decision of the run (at least 500,035 a slicer). Each decision is labelled by the noiseless side of its slicer's threshold, which is the sent bit while the eye is open. The width and the timing margins come from a scan of ±40 ps in 2.5 ps steps around one decision in 32 of each slicer (at least 15,627), with the crossings placed by linear interpolation between steps.

The estimate takes the worst pattern of the run as present at every bit. The voltage margin against the noise and the timing margin against the jitter each give a Q, and the estimate is the sum of their two Gaussian tails, so it ignores how noise and jitter combine near the eye's corners. At 1e-12 the tail is at Q = 7.03, and the last rows give the noise or the jitter that alone would bring the worse slicer there.

No bit error was found at any corner. From the bits compared alone, the error rate lies below the bound in the table with 95% confidence, which says nothing about rates near 1e-12.

Over the corners, 3 payload words scrambled to the alignment word (0xED14) at the trained slip, and the RX drops such a word without passing it on. They are counted apart and not compared.

## Run

This file and `doc/results/prbs31.csv` were written by `benches/prbs31.py` at the end of the run below. Run `make prbs31` to repeat it. Each corner's block runs, parameters, log and word files are kept under the run's folder.

| Item | Value |
|---|---|
| date | 2026-12-21 |
| command | `python benches/prbs31.py --folder build/prbs31` |
| commit | 4690da7b4c93 |
| tree | clean |
| block decks at once | 2 |
| CPU time of the whole run (s) | 1504 |
