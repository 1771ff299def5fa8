# CI run

`.ci/run` on a clean clone of commit de7c436 with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-23. Last line of signoff:
SIGNOFF OPEN (every failure on `signoff/pending`); exit status 0.

| Measure | This run | Plan's budget |
|---|---|---|
| CI wall time | 2451 s (40.9 min) | 30 min |
| Longest single run | 40 min: offset500 at slow, stopped at its bound (20 minutes times the patience of 2) | 10 min |
| Total CPU time of the run (user, from `time bash .ci/run`) | 199.4 min | 150 CPU-minutes |

All three exceed the plan's budgets, because a 12 ms channel transient with
the clock running takes 20 to 30 minutes on this machine.

Figures that signoff judged in this run:

| Row | typical | slow | fast |
|---|---|---|---|
| function_typical, gain (dB) | 39.8176 (mean 6.105 mV) | 40.1412 (mean -33.294 mV) | 35.2212 (mean -20.462 mV), unmet |
| noise (uVrms) | 0.59187 | 0.54923 | 0.92699 |
| pm_main dm / cm (deg) | 89.90 / 62.63 | 89.95 / 64.11 | 89.65 / 60.95 |
| pm_servo dm / cm (deg) | 80.00 / 79.79 | 79.24 / 82.57 | 81.17 / 75.25 |
| feedback_corner at 70 C (Hz) | 20.674 | 3.636 | 126.475 |
| servo corner at 70 C (Hz, printed) | 0.2401 | 0.0468 | 1.4401 |
| supply_current (uA) | 61.816 | | |
| startup (mV) | 23.345 | 29.533 | 17.691 |

offset500 ran out of time, every ripple sample stopped on "timestep too
small" in its untrimmed transient, and the model bench does not exist; all
three are pending. The planted CMFB fault failed the start-up row as
required.
