# CI run

`.ci/run` on a clean clone of commit f9660a9 with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-23. Last line of signoff:
SIGNOFF OPEN (every failure on `signoff/pending`); exit status 0. The
commits after it change only the records, the README, the datasheet and the
failure notes.

| Measure | This run | Plan's budget |
|---|---|---|
| CI wall time | 4618 s (77.0 min) | 30 min |
| Longest single run | 41 min: offset500 at slow, two 12 ms transients side by side (the gain runs took 34 to 40 min) | 10 min |
| Total CPU time of the run (user, from `time bash .ci/run`) | 487.5 min | 150 CPU-minutes |

All three exceed the plan's budgets: a 12 ms channel transient with the
clock running takes 25 to 40 minutes on this machine when it is shared, six
of them run (gain and model at each corner) besides offset500's two, and the
ripple bench runs 18 mismatch samples of three or four 1.5 ms transients.

Figures that signoff judged in this run:

| Row | typical | slow | fast |
|---|---|---|---|
| function_typical, gain (dB) | 39.6749 (mean 32.700 mV) | 39.8919 (mean 33.539 mV) | 34.2153 (mean -25.431 mV), unmet |
| offset_500mv (dB) | | 0.0713 (39.9118 at 0 mV, 39.8405 at 500 mV; means -0.080 and 48.627 mV) | |
| model_gain (dB) | 0.2698 (model 39.9446), unmet | 0.0546 (model 39.9466) | 5.7321 (model 39.9474), unmet |
| servo_corner, stretch (Hz) | 0.01136 | 0.000129 | 1.44, unmet |
| noise (uVrms) | 0.59219 | 0.54949 | 0.92773 |
| pm_main dm / cm (deg) | 89.90 / 62.63 | 89.95 / 64.11 | 89.65 / 60.95 |
| pm_servo dm / cm (deg) | 80.00 / 79.79 | 79.24 / 82.57 | 81.17 / 75.25 |
| feedback_corner at 70 C (Hz) | 20.674 | 3.636 | 126.470 |
| servo corner at 70 C (Hz, printed by pres) | 0.2401 | 0.0468 | 1.4401 |
| supply_current (uA) | 61.816 | | |
| startup (mV) | 23.345 | 29.533 | 17.691 |

Ripple, input-referred, after trim (mV; limit 1 mV), by mismatch sample;
"refused" is a sample whose untrimmed run's mean of outp - outn was over
the settled bound of 50 mV, so that no ripple was fitted:

| sample | typical | slow | fast |
|---|---|---|---|
| 1 | refused (63.4 mV) | refused (65.7 mV) | 6.735 (code +5) |
| 2 | refused (134.2 mV) | refused (191.6 mV) | 6.924 (code -15) |
| 3 | 5.028 (code +15) | 2.610 (code -15) | 6.004 (code -5) |
| 4 | 3.974 (code +15) | 7.940 (code -15) | 4.129 (code +5) |
| 5 | 1.447 (code -9) | 1.548 (code -9) | 5.739 (code -5) |
| 6 | 0.477 (code +15; untrimmed 0.179) | refused (50.5 mV) | 0.156 (code 0) |

The residual_offset stretch row has no figure (the ripple bench does not
print residual_uv). The planted CMFB fault failed the start-up row as
required.

## Again on commit 71dfc36

`.ci/run` on a clean clone of commit 71dfc36 (the review's mend: the gain
run's tone, window and clock stated once, with a test), same machine, same
day: SIGNOFF OPEN, exit status 0, 3668 s wall (61.2 min), 387.6 CPU-minutes
(user), 54 tests passed. Every judged figure, the ripple by sample and the
model's terms equal those of the run above; the README's figures name the
run above.
