# Release run

`signoff run signoff/channel.toml --release` on commit 2522c89 (the model's
long records and noise terms added to the tree of the CI run of f1fb619), on
this machine (8 cores), 2026-12-23, from 20:22 to 21:05 UTC: 42.8 min wall,
263.5 CPU-min (user). The drawn blocks were not part of this command; their
own `signoff run signoff/ota.toml`, `chopper.toml` and `trimdac.toml` on the
same tree ended SIGNOFF PASS.

Last line: **SIGNOFF FAIL channel (not signed off)**; failed: spec, faults.
A release admits no open item, and no row of the channel is marked out of
reach in the limits file, so every pending row below stops it.

What it listed:

| Check | Item | Result |
|---|---|---|
| lock | both items | pass |
| spec | function_typical, gain, noise, pm_main_dm, pm_main_cm, pm_servo_dm, pm_servo_cm, supply_current, feedback_corner, startup, model_gain, spike | pass, with the figures of the CI run of f1fb619 (`runs/ci.md`) to the last printed digit |
| spec | offset_500mv | error: the 500 mV run at slow refused, its clock-period means drift to -12.10 mV, over the 5 mV bound (pending) |
| spec | ripple | error: 9 of 18 samples gave no figure (pending); the table by sample is `runs/ci/ripple_samples.csv` |
| spec | residual_offset (stretch) | not measured: 2 of 6 typical samples and every slow sample gave no figure |
| spec | servo_corner (stretch) | missed at fast: 1.431 Hz against 0.5 Hz (pending servo_corner_fast) |
| spec | model_long | not run, as no row uses it |
| faults | servo_cmfb_swapped | pass: caught by startup, 1500 to 1800 mV against 50 mV |
| faults | pres_thin_oxide | **fail**: the command exited with 2 and did not print its line |

The pres_thin_oxide failure was new. The fault's own command,
`python3 -m kinetic_lead.model --feedback-check fast`, ran the model's full
block runs, which now include the rint_iv bench; with the thin-oxide unit
that bench's DC sweep does not converge, so the command stopped with an
error before it reached the feedback corner. The command now runs the pres
bench alone, which is all that the feedback corner needs (failure note
"The model fault's command stopped in a block run it did not need"). Run
on a copy of the fixed tree: 100.7 Hz and exit 0 as built; with
`tests/faults/pres_thin_oxide.patch` applied, 2016 Hz, "model feedback
corner over 400 Hz" and exit 1. The next full run of the channel judges it
again (`runs/ci.md`).

At slow, every ripple sample's search at 27 C and 3.3 V ended at code -15
with 0.128 to 0.214 mV at the input (samples 1 to 6: 0.166, 0.214, 0.210,
0.175, 0.128, 0.206 mV). The corner's own run at slow, 3.0 V and 0 C then
stopped in its first operating point ("timestep too small", trouble at node
ibias, every node -nan) on samples 1, 3, 4 and 6, and on samples 2 and 5 the
corner's servo preset search found an output that does not move with the
preset (-1.19e-6 and 2.06e-6 V per V).
