# channel design notes

## Route model

The interposer route is six wires side by side, 3 mm long: aggressor pair A, the victim pair and aggressor pair B. Each wire is a ladder of 16 coupled RLGC sections, four for every quarter of the route. A section has a series external inductance, three parallel R-L branches for the skin effect, a ground capacitance with two R-C branches for the dielectric loss, and mutual capacitance and inductance to the neighbouring tracks. The victim swaps its tracks at 1.5 mm and both aggressor pairs at 0.75 mm and 2.25 mm, so the coupling of each quarter is cancelled by the next to first order. A 150 fF pad and ESD capacitance sits at each end of every wire, and you remove it with `cpad=0`. The route does not move with the corners.

| Quantity, per mm of wire | Value |
| --- | --- |
| DC resistance | 7.028 ohm (9.5 ohm at 8 GHz) |
| External inductance | 0.32 nH (0.43 nH with the internal part at 8 GHz) |
| Total capacitance | 0.2 pF |
| Capacitance to the other wire of the pair | 0.03 pF (15%) |
| Capacitance to the adjacent wire of the next pair | 0.02 pF (10%) |
| Inductive coupling within a pair, to the next pair, two tracks apart | 0.18, 0.12, 0.05 |
| Loss tangent | 0.01 |

The DC resistance is the one fitted value. `channel/fit.py` derives the skin and dielectric branches and then moves `rdc` until the victim's SDD21 is 3.00 dB at 8 GHz. The route has 1388 elements and contains no LTRA, TXL or CPL element.

## Figures

Every figure below is from the route model (schematic) at tt. The route has no devices, and the ss run of the same bench gives the same values.

| Figure | Value | Run |
| --- | --- | --- |
| SDD21 loss at 8 GHz, pads removed, 100 ohm reference | 3.000 dB | benches/channel.sp, tt |
| SDD21 loss at 8 GHz with the 150 fF pads | 3.67 dB | benches/channel.sp with the pads kept, tt |
| Pulse against the FFT of SDD21 | 0.47% of the peak | benches/channel.sp, tt |
| Flight time, 50% of the step response from SDD21 | 28.0 ps | benches/channel.sp, tt |
| Group delay, 1 to 8 GHz | 28.8 ps | benches/channel.sp, tt |
| Far-end crosstalk of one pair at 8 GHz, twisted and straight | -57.7 dB, -32.8 dB | benches/channel.sp and a straight copy of the route, tt |
| Near-end crosstalk of one pair at 8 GHz, twisted and straight | -44.0 dB, -33.7 dB | the same runs |
| Far-end crosstalk of one pair for a 1-UI pulse, twisted and straight | 0.29%, 3.2% of the victim's pulse peak | the same runs, by FFT of their crosstalk |
| Near-end crosstalk of one pair for a 1-UI pulse, twisted and straight | 1.4%, 1.6% of the victim's pulse peak | the same runs, by FFT of their crosstalk |

The impedances estimated from the per-mm values at 8 GHz are 46 ohm for one victim wire alone, 39.7 ohm odd mode (79 ohm differential) and 53 ohm even mode. The twists do little for the near-end crosstalk because the first quarter's share reaches the near end before the second quarter's. Near-end noise falls on the victim's own transmitter, while the receiver sees the far-end share.

A 25 ns transient of the route with its pads, 0.5 ps steps, takes 22 to 30 CPU seconds with `.option klu` and 34 to 37 s with the default solver on the shared machine. It takes no rejected time steps.

## Running the bench

You run the bench and its measurement from the project root.

```
python3 benches/corner.py benches/channel.sp --corner tt --folder $PWD/build/dev/channel/tt
python3 benches/channel_post.py build/dev/channel/tt
.venv/bin/python channel/plot_loss.py build/dev/channel/tt
```

The post script prints `loss_8ghz_db` and `pulse_fft_error_pct`, and exits non-zero if a data file is missing, truncated or garbled. The plot is `doc/plots/route_loss.png`.

## Design notes

**Skin branches went negative.** Series R||L blocks fitted to the resistance alone gave a negative middle branch, because each block turns on as f squared. The skin model is now three parallel R-L branches fitted to the complex impedance rdc*sqrt(1+j*f/4GHz) with corners at 3, 15 and 100 GHz. Every branch is positive and the worst error is 8% up to 40 GHz.

**No pi in parameters.** ngspice stopped with "Undefined parameter [pi]" on the branch inductances. The expressions use 6.2832 instead.

**Include not found.** With a relative `--folder`, `benches/corner.py` gives ngspice a relative start-up folder while ngspice runs inside the run folder. The start-up file with the source path and the OSDI model is then not read, so `.include channel/interposer.sp` fails. Pass an absolute folder.

**Fit deck off by 0.013 dB.** The first fit deck tied the aggressor ends to ground, which gave 2.675 dB where the bench gave 2.687 dB with the same resistance. The fit deck now terminates every end in 50 ohm as the bench does.

**Dielectric branches too narrow.** R-C branches at 2 and 20 GHz held the loss tangent only within 38% from 1 to 60 GHz. They now sit at 1.5 and 25 GHz and are fitted from 1 to 40 GHz, within 12%.
