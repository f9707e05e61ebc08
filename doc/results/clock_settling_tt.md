# Forwarded clock over a longer lane run at tt

The lane bench starts from ngspice's transient operating point, which leaves the clock pads' common mode low. It then climbs through crdw_bias with a time constant of about 10 ns, and over the 254 compared bits of a normal run it moves from 254 to 360 mV. clk_fwd is AC coupled with a time constant of about 100 ps, so its input should not see that climb. This run compares four times as many bits (1,016) and reports every stretch of 254, so you can read the sampling instant and the duty at the slicers while the pads' common mode settles.

Run: `python3 benches/lane.py --corner tt --compared-bits 1016` on the working tree of commit 98e0d21 carrying the `--compared-bits` option that commit b6fae8f holds, 2026-12-22, schematic, the lane's own mismatch draw and trained codes (trims 35 and 31, delay code 27, duty code 15, Rp code 4). It took 1,571 CPU-s (1,575 s wall) for 70 ns of simulated time.

| Bits | Eye height (mV) | Eye centre (ps, modulo a UI) | Slicer A / B against the centre (ps) | Duty at the slicers, ck to ckb (%) | Clock pads' common mode (mV) |
|---|---|---|---|---|---|
| 0 to 253 | 298.96 | 57.27 | -1.79 / -1.82 | 49.977 | 320.0 |
| 254 to 507 | 300.45 | 57.26 | -1.79 / -1.82 | 49.977 | 376.2 |
| 508 to 761 | 302.71 | 57.28 | -1.81 / -1.84 | 49.975 | 390.6 |
| 762 to 1015 | 299.29 | 57.31 | -1.81 / -1.84 | 49.974 | 394.4 |

The common mode rises by 74.4 mV over the four stretches and has nearly settled by the last two. Over the same stretches each slicer's sampling instant moves by at most 0.03 ps, the eye's centre by 0.04 ps and the duty by 0.003%. The bias of the clock receiver therefore does not move the sampling instant or the duty, and the 254-bit window of the lane bench, which sits in the first stretch, reads the settled clock.

The whole window gave 0 errors in 1,016 bits, an eye of 298.06 mV and 0.903 UI, a phase error of 1.88 ps (slicer B), the forwarded clock within 0.39 ps of its phase from the RX divider's release on, and 0.2174 pJ/b. The sampling instant against the data (each sample against the crossing that starts its bit) spans 7.18 ps peak to peak over the 1,016 bits, against 7.11 ps over the first 254 in the plain lane of the supply-noise run on the same tree.
