# Sign-off on two cores

Written by benches/two_cores.py (now `sweeps/two_cores.py`, `make two-cores`) from the run that it timed.

| item | value |
|---|---|
| command | `taskset -c 0,1 signoff run signoff/lane.toml` |
| tree | 6815a43 |
| started (UTC) | 2026-12-22 05:31 |
| wall time | 83.9 min (within the 100 min that CI on two cores allows for it) |
| CPU of signoff and its runs | 165.0 CPU-min |
| verdict | SIGNOFF OPEN (exit status 0) |
