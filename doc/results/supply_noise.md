# Lane with supply noise

Each run is the whole transistor lane (`benches/lane.py --supply-noise DIE`) with 10 mV peak to peak of band-limited noise on every supply source of one die, the other die's supplies quiet. The noise is flat with random phases from 1 MHz to 2 GHz, made by an inverse FFT over a 1 µs record at 25 ps steps from seed 1 and each source's own name, and scaled to its peak to peak over the run. The TX run adds a tone at 1/(2 D), where D is the model's clock-to-data delay at the trained codes in whole UI, on all TX supplies in one phase. The tone takes four fifths of the peak to peak before the sum is scaled, because 2 sin(π f D) is largest there and the TX's data and clock edges leave D apart. Block runs, fit and training see clean supplies, so the codes are the plain lane's.

The sampling instant's excursion is the peak to peak, over the compared bits, of each slicer's clock crossing plus its aperture less the slicer-input crossing that starts the bit it samples and half a UI; the worse slicer is given. The run also simulates the same deck without the noise, whose excursion is the plain lane's, and pairs every sample with the plain deck's, which gives the noise's own share with the pattern's timing cancelled. Every figure is schematic.

Every lane ran without errors.

| Corner | Die | Errors / bits | Eye height (mV) | Eye width (UI) | Phase error (ps) | Excursion, noise / plain / noise's own (ps) | Noise at TX / RX (mVpp) | Tone (MHz, mVpp) | D (ps, UI) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | RX | 0 / 254 | 300.71 | 0.906 | 1.79 | 8.10 / 7.11 / 2.98 | 0.00 / 10.00 | none | 184.3, 3 | 1124 |
| tt | TX | 0 / 254 | 300.33 | 0.900 | 1.69 | 8.07 / 7.11 / 1.63 | 10.00 / 0.00 | 2666.7, 8.25 | 184.3, 3 | 1160 |

At tt D is under 4 UI, so the tone lies above the noise's 2 GHz band, where 2 sin(π f D) is largest. `--noise-tone-mhz 2000` puts it at the band's edge.

## Run

This file was written by `sweeps/supply_noise.py` at the end of the run below. Run `make supply-noise` to repeat it. The run's script gave 3 lanes at once and no note on the tone's band, which commit 137406b added; both were written into this file by hand from the run's own arguments and figures.

| Item | Value |
|---|---|
| date | 2026-12-22 |
| command | `python sweeps/supply_noise.py --corners tt --jobs 2 --folder build/supply_noise` |
| commit | 8b433a71d786 |
| tree | clean |
| lanes at once | 2 |
| CPU time of the whole run (s) | 2285 |
| wall time of the whole run (s) | 1157 |
