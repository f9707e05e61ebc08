# Jitter transfer of the forwarded clock on the model

The TX bench clock (the PLL stand-in) carries a sinusoidal phase modulation, and the RX clock is the TX die's ck8 sent through the clock lane and the route, so both paths share the modulated edges. The model's clock lane passes every ck8 edge to the RX clock pad after `clock_lane_ps`, read from the parameter file. No block run measures that latency in situ yet, so this run takes it as the data path's own latency from a TX ck8 edge to the half-peak crossing of its step at the far pads (ser_mux2, tx_drv, crdw and the route, from the same parameter file), because the clock lane is built of the same cells. The RX clock then passes clk_rcv and clk_dly as before.

The RTL trains from cold on the model fitted at each corner with the clock clean. Then each tone of 2 ps amplitude runs for whole periods, at least 300 ns, and each sampling instant of both slicers is taken against the centre of the bit it samples (the bit's ck8 edge plus the data path's latency to the slicer input and half a UI). The gain is the amplitude of that error's sinusoid at the tone over the amplitude of the modulation on the ck8 edges. D is the mean time by which the ck8 edge that clocks a sample precedes the edge that sent its bit. It is a whole number of UI, because every ck8 edge sends a bit and the sampler sits near the bit's centre, so the formula of the datasheet's timing budget (clk_rcv, clk_dly at the code, aperture, less rx_afe and half a UI) gives it only to within half a UI. Every figure below comes from the model. A point is off the curve when its gain differs from 2 sin(π f D) by more than 0.03.

The run passed: every point lies on its corner's curve.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay code trained on the forwarded clock | 27 | 29 | 42 |
| clock lane, TX ck8 to RX clock pad (ps) | 86.89 | 103.25 | 77.27 |
| data path, TX ck8 to the slicer input (ps) | 89.21 | 106.47 | 78.81 |
| clock path, TX ck8 to slicer A's sampling instant (ps) | 307.96 | 385.65 | 294.74 |
| clock-to-data delay D (ps) | 187.5 | 250.0 | 187.5 |
| frequency of the largest gain, 1 / (2 D) (GHz) | 2.67 | 2.00 | 2.67 |
| training from cold (word clocks) | 1804 | 1794 | 1793 |
| CPU time, block runs / whole corner (s) | 113 / 121 | 136 / 145 | 143 / 156 |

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
| 471.5 | 0.5483 | 0.5484 | 0.7238 | 0.7238 | 0.5484 | 0.5483 |
| 763.2 | 0.8692 | 0.8692 | 1.1284 | 1.1284 | 0.8692 | 0.8692 |
| 1235.5 | 1.3304 | 1.3304 | 1.6502 | 1.6502 | 1.3304 | 1.3304 |
| 2000.0 | 1.8480 | 1.8478 | 2.0000 | 2.0000 | 1.8477 | 1.8478 |

![Jitter transfer of the forwarded clock on the model](../plots/jitter_transfer.png)

With an independent RX clock the gain would be 1 at every frequency. Below about 1 / (6 D) the shared clock's jitter is mostly cancelled, and near 1 / (2 D) it reaches the sampler doubled.

## Run

This file and `doc/plots/jitter_transfer.png` were written by `benches/jitter.py` at the end of the run below. Run `make jitter` to repeat it.

| Item | Value |
|---|---|
| date | 2026-12-22 |
| command | `python benches/jitter.py --folder build/jitter` |
| commit | 9d5776aba318 |
| tree | clean |
| CPU time of the whole run (s) | 443 |
| wall time of the whole run (s) | 255 |
