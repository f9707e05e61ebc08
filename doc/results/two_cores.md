# Sign-off on two cores

Written by benches/two_cores.py (`make two-cores`) from the run that it timed.

| item | value |
|---|---|
| command | `taskset -c 0,1 signoff run signoff/lane.toml` |
| tree | f17c423 |
| started (UTC) | 2026-12-21 22:14 |
| wall time | 60.4 min (within the 100 min that CI on two cores allows for it) |
| CPU of signoff and its runs | 118.0 CPU-min |
| verdict | SIGNOFF PASS (exit status 0) |
