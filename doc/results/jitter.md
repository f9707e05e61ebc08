# Jitter transfer of the forwarded clock

The TX bench clock (the PLL stand-in) carries a sinusoidal phase modulation, and the RX clock is the TX die's ck8 sent through the clock lane and the route, so both paths share the modulated edges. The model's clock lane passes every ck8 edge to the RX clock pad after `clock_lane_ps`, which the rx_clock block run measures in situ: the TX bench clock through clk_rcv, the clock lane and the route's clock pair to the RX pads, less the TX clock receiver's latency of the transmit run. The RX clock then passes clk_fwd and clk_dly.

The RTL trains from cold on the model fitted at each corner with the clock clean. Then each tone of 2 ps amplitude runs for whole periods, at least 300 ns, and each sampling instant of both slicers is taken against the centre of the bit it samples (the bit's ck8 edge plus the data path's latency to the slicer input and half a UI). The gain is the amplitude of that error's sinusoid at the tone over the amplitude of the modulation on the ck8 edges. D is the mean time by which the ck8 edge that clocks a sample precedes the edge that sent its bit. It is a whole number of UI, because every ck8 edge sends a bit and the sampler sits near the bit's centre, so the formula of the datasheet's timing budget (clk_rcv, clk_dly at the code, aperture, less rx_afe and half a UI) gives it only to within half a UI. Every figure of this part and of the Transfer section comes from the model. A point is off the curve when its gain differs from 2 sin(π f D) by more than 0.03.

The run passed: every point lies on its corner's curve.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay code trained on the forwarded clock | 28 | 29 | 19 |
| clock lane, TX ck8 to RX clock pad (ps) | 82.94 | 98.06 | 74.01 |
| data path, TX ck8 to the half-peak crossing at the far pads (ps) | 87.19 | 103.76 | 77.52 |
| data path, TX ck8 to the slicer input (ps) | 89.51 | 107.13 | 79.06 |
| clock path, TX ck8 to slicer A's sampling instant (ps) | 306.21 | 385.62 | 233.17 |
| clock-to-data delay D (ps) | 187.5 | 250.0 | 125.0 |
| frequency of the largest gain, 1 / (2 D) (GHz) | 2.67 | 2.00 | 4.00 |
| training from cold (word clocks) | 1810 | 1803 | 1827 |
| CPU time, block runs / whole corner (s) | 199 / 208 | 165 / 171 | 188 / 196 |

## Transfer

| Frequency (MHz) | tt model | tt 2 sin(π f D) | ss model | ss 2 sin(π f D) | ff model | ff 2 sin(π f D) |
|---|---|---|---|---|---|---|
| 10.0 | 0.0118 | 0.0118 | 0.0157 | 0.0157 | 0.0079 | 0.0079 |
| 16.2 | 0.0191 | 0.0191 | 0.0254 | 0.0254 | 0.0127 | 0.0127 |
| 26.2 | 0.0309 | 0.0309 | 0.0411 | 0.0412 | 0.0206 | 0.0206 |
| 42.4 | 0.0500 | 0.0500 | 0.0666 | 0.0666 | 0.0333 | 0.0333 |
| 68.7 | 0.0809 | 0.0809 | 0.1078 | 0.1078 | 0.0539 | 0.0539 |
| 111.2 | 0.1309 | 0.1309 | 0.1744 | 0.1744 | 0.0873 | 0.0873 |
| 179.9 | 0.2116 | 0.2116 | 0.2817 | 0.2817 | 0.1412 | 0.1412 |
| 291.3 | 0.3415 | 0.3415 | 0.4536 | 0.4535 | 0.2283 | 0.2283 |
| 471.5 | 0.5484 | 0.5483 | 0.7238 | 0.7238 | 0.3682 | 0.3682 |
| 763.2 | 0.8692 | 0.8692 | 1.1284 | 1.1284 | 0.5905 | 0.5905 |
| 1235.5 | 1.3304 | 1.3304 | 1.6502 | 1.6502 | 0.9327 | 0.9327 |
| 2000.0 | 1.8480 | 1.8478 | 2.0000 | 2.0000 | 1.4141 | 1.4142 |

![Jitter transfer of the forwarded clock on the model](../plots/jitter_transfer.png)

With an independent RX clock the gain would be 1 at every frequency. Below about 1 / (6 D) the shared clock's jitter is mostly cancelled, and near 1 / (2 D) it reaches the sampler doubled.

## Run

This file and `doc/plots/jitter_transfer.png` were written by `benches/jitter.py` at the end of the run below. Run `make jitter` to repeat it.

| Item | Value |
|---|---|
| date | 2026-12-22 |
| command | `python benches/jitter.py --folder build/jitter_model --no-lane` |
| commit | cf4ff87a8131 |
| tree | clean |
| CPU time of the whole run (s) | 592 |
| wall time of the whole run (s) | 364 |
