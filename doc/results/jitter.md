# Jitter transfer of the forwarded clock

The TX bench clock (the PLL stand-in) carries a sinusoidal phase modulation, and the RX clock is the TX die's ck8 sent through the clock lane and the route, so both paths share the modulated edges. The model's clock lane passes every ck8 edge to the RX clock pad after `clock_lane_ps`, which the rx_clock block run measures in situ: the TX bench clock through clk_rcv, the clock lane and the route's clock pair to the RX pads, less the TX clock receiver's latency of the transmit run. The RX clock then passes clk_fwd and clk_dly.

The RTL trains from cold on the model fitted at each corner with the clock clean. Then each tone of 2 ps amplitude runs for whole periods, at least 300 ns, and each sampling instant of both slicers is taken against the centre of the bit it samples (the bit's ck8 edge plus the data path's latency to the slicer input and half a UI). The gain is the amplitude of that error's sinusoid at the tone over the amplitude of the modulation on the ck8 edges. D is the mean time by which the ck8 edge that clocks a sample precedes the edge that sent its bit. It is a whole number of UI, because every ck8 edge sends a bit and the sampler sits near the bit's centre, so the formula of the datasheet's timing budget (clk_rcv, clk_dly at the code, aperture, less rx_afe and half a UI) gives it only to within half a UI. Every figure of this part and of the Transfer section comes from the model. A point is off the curve when its gain differs from 2 sin(π f D) by more than 0.03.

The run passed: every point lies on its corner's curve, and every transistor lane ran without errors on the same codes.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay code trained on the forwarded clock | 27 | 29 | 44 |
| clock lane, TX ck8 to RX clock pad (ps) | 82.97 | 98.10 | 74.04 |
| data path, TX ck8 to the half-peak crossing at the far pads (ps) | 87.19 | 103.76 | 77.52 |
| data path, TX ck8 to the slicer input (ps) | 89.51 | 107.13 | 79.06 |
| clock path, TX ck8 to slicer A's sampling instant (ps) | 305.05 | 385.79 | 294.62 |
| clock-to-data delay D (ps) | 187.5 | 250.0 | 187.5 |
| frequency of the largest gain, 1 / (2 D) (GHz) | 2.67 | 2.00 | 2.67 |
| training from cold (word clocks) | 1809 | 1803 | 1798 |
| CPU time, block runs / whole corner (s) | 184 / 192 | 167 / 173 | 180 / 187 |

## Transfer

| Frequency (MHz) | tt model | tt 2 sin(π f D) | ss model | ss 2 sin(π f D) | ff model | ff 2 sin(π f D) |
|---|---|---|---|---|---|---|
| 10.0 | 0.0118 | 0.0118 | 0.0157 | 0.0157 | 0.0118 | 0.0118 |
| 16.2 | 0.0191 | 0.0191 | 0.0254 | 0.0254 | 0.0191 | 0.0191 |
| 26.2 | 0.0309 | 0.0309 | 0.0412 | 0.0412 | 0.0309 | 0.0309 |
| 42.4 | 0.0500 | 0.0500 | 0.0666 | 0.0666 | 0.0500 | 0.0500 |
| 68.7 | 0.0809 | 0.0809 | 0.1078 | 0.1078 | 0.0809 | 0.0809 |
| 111.2 | 0.1309 | 0.1309 | 0.1744 | 0.1744 | 0.1309 | 0.1309 |
| 179.9 | 0.2116 | 0.2116 | 0.2817 | 0.2817 | 0.2116 | 0.2116 |
| 291.3 | 0.3415 | 0.3415 | 0.4535 | 0.4535 | 0.3415 | 0.3415 |
| 471.5 | 0.5484 | 0.5483 | 0.7238 | 0.7238 | 0.5484 | 0.5483 |
| 763.2 | 0.8692 | 0.8692 | 1.1284 | 1.1284 | 0.8692 | 0.8692 |
| 1235.5 | 1.3304 | 1.3304 | 1.6502 | 1.6502 | 1.3304 | 1.3304 |
| 2000.0 | 1.8480 | 1.8478 | 2.0000 | 2.0000 | 1.8477 | 1.8478 |

![Jitter transfer of the forwarded clock on the model](../plots/jitter_transfer.png)

With an independent RX clock the gain would be 1 at every frequency. Below about 1 / (6 D) the shared clock's jitter is mostly cancelled, and near 1 / (2 D) it reaches the sampler doubled.

## Transistor lane at tt

The whole lane runs on transistors at tt on the same tree, once plain and once with each tone below on the TX bench clock. A tone moves every edge of the bench clock by A sin(2π f t + φ), with φ drawn from seed 1, and the aggressors' edges move with it. Block runs, fit and training see the clean clock, so every run trains to the same codes. The model's replay of the same bits (model errors) has no tone.

Each edge of a toned run is compared with the same edge of the plain run, so the deterministic jitter (ISI, crosstalk, duty cycle) cancels and only the tone's effect remains. The applied modulation is read at ck8 on the TX die, the data at the zero crossings of the slicer input, and each slicer's sampling instant at its clock's crossing plus the aperture. A sample's error is its shift less the shift of its bit's leading crossing half a UI earlier, as on the model, and the gain is the error's sinusoid over the applied one. D is the clock path's latency from ck8 to the sampling instant less the data path's latency from ck8 to the slicer input and half a UI, both from the phases of the fitted sinusoids.

The data streams come from the bench and are taken by the serialiser's input latches at the ck4 rises, which move with the tone. The margins below give how close their edges come to those rises. Note that the lane bench folds its eye on a fixed UI grid, so the data's own wander with a slow tone narrows the eye height and width below even where the sampler follows the data.

| Figure | plain | tone_100mhz | tone_1000mhz |
|---|---|---|---|
| tone on the TX bench clock | none | 5 ps at 100 MHz | 1 ps at 1000 MHz |
| errors / bits | 0 / 254 | 0 / 254 | 0 / 254 |
| model errors | 0 | 0 | 0 |
| eye height (mV) | 298.96 | 294.02 | 298.32 |
| eye width (UI) | 0.906 | 0.763 | 0.886 |
| phase error of slicer A (ps) | -1.79 | -1.23 | -1.84 |
| phase error of slicer B (ps) | -1.82 | -1.24 | -1.87 |
| data streams' edges before every ck4 rise, least (ps) | 101.8 | 97.0 | 101.1 |
| data streams' edges after every ck4 rise, least (ps) | 146.0 | 141.7 | 145.9 |
| trims A and B, delay, duty and Rp codes, slip | 35, 31, 27, 15, 4, 8 | 35, 31, 27, 15, 4, 8 | 35, 31, 27, 15, 4, 8 |
| CPU time (s) | 628 | 642 | 627 |
| wall time (s) | 629 | 642 | 627 |

| Transfer | tone_100mhz | tone_1000mhz |
|---|---|---|
| applied modulation at ck8 (ps) | 5.002 | 1.002 |
| residual of its fit (ps rms) | 0.016 | 0.006 |
| sampling instants' shift (ps) | 5.004 | 1.026 |
| data's shift at the slicer input (ps) | 4.999 | 0.998 |
| residual of its fit (ps rms) | 0.019 | 0.025 |
| sampling instant against the data (ps) | 0.565 | 1.080 |
| the same, peak to peak over the compared bits (ps) | 1.170 | 2.154 |
| residual of its fit (ps rms) | 0.020 | 0.009 |
| gain, measured | 0.1130 | 1.0776 |
| clock path, ck8 to the sampling instant (ps) | 299.2 | 298.9 |
| data path, ck8 to the slicer input (ps) | 88.1 | 88.5 |
| D from these latencies (ps) | 179.9 | 179.1 |
| 2 sin(π f D) at that D | 0.1130 | 1.0671 |
| 2 sin(π f D) at the model's D at tt, 187.5 ps | 0.1177 | 1.1111 |
| sampling instants compared | 254 | 254 |

## Run

This file and `doc/plots/jitter_transfer.png` were written by `benches/jitter.py` (now `sweeps/jitter.py`) at the end of the run below. Run `make jitter` to repeat it.

| Item | Value |
|---|---|
| date | 2026-12-22 |
| command | `python benches/jitter.py --folder build/jitter` |
| commit | b0845ec05470 |
| tree | clean |
| CPU time of the whole run (s) | 2459 |
| wall time of the whole run (s) | 1606 |
