# CI run

`.ci/run` on a clean clone of commit af30a11 with `../shared` beside it,
empty HOME, CI=true, on this machine (8 cores), 2026-12-23. Last line:
SIGNOFF FAIL for the channel, make stopped with exit 2. The drawn blocks'
configurations ended SIGNOFF PASS. The failures were offset_500mv and
ripple, which had no figure at some corners or samples, and the planted
CMFB fault, which no longer reached the channel's simulation (the main OTA
is simulated from its layout). The commits after it put offset_500mv and
ripple on the pending list with these figures and move the planted fault
into the servo OTA; the CI run of the landing commit follows below where it
was run.

| Measure | This run | Plan's budget |
|---|---|---|
| CI wall time | 41.2 min | 90 min (aim 30) |
| Longest single run | the channel's spec check, 2382 s, whose longest runs were the ripple samples at fast and the gain and model runs (about 30 minutes each under load) | 40 min |
| CPU time of the run (user, from `time bash .ci/run`) | 238.3 min | |

Where the time went: the three drawn blocks' configurations took under a
minute together; the channel's spec check took 39.7 minutes, with 18 ripple
samples, three gain runs, three model runs (each a gain run and its block
runs), offset500's two sessions at slow and the short benches running side
by side; the two faults took 40 s.

Figures of the channel (ota, chopper and trimdac extracted, every other
block from its schematic with estimated wire loads):

| Row | typical | slow | fast |
|---|---|---|---|
| function_typical, gain (dB) | 39.8745 (mean -0.258 mV, -69.4 dBc, 16.8 mV at 4 kHz) | 39.8800 (mean -0.258 mV, -67.9 dBc, 19.4 mV) | 39.8736 (mean -1.791 mV, -58.9 dBc, 2.09 mV) |
| offset_500mv (dB) | | not measured: 39.882 at 0 mV, 39.873 at 500 mV, the 500 mV run refused by the 5 mV bound (a drift to -12.1 mV) | |
| model_gain (dB) | 0.0075 (model 39.8820) | 0.0095 (model 39.8895) | 0.0487 (model 39.9223) |
| servo_corner, stretch (Hz) | 0.01128 | 0.0001264 | 1.431, unmet |
| noise (uVrms) | 0.592 | 0.549 | 0.953 |
| pm_main dm / cm (deg) | 90.28 / 61.22 | 90.30 / 62.69 | 90.12 / 59.58 |
| pm_servo dm / cm (deg) | 90.32 / 80.63 | 90.70 / 83.26 | 90.20 / 76.30 |
| feedback_corner at 70 C (Hz) | 20.4 | 3.57 | 125.0 |
| supply_current (uA) | 70.92 | | |
| startup (mV) | 23.1 | 29.2 | 19.3 |
| spike, project's row, 300 / 500 mV (mV) | 139.7 / 233.0 | 147.9 / 214.3 | 125.5 / 217.7 |

Ripple by sample (input-referred, mV; residual offset in uV; "retries" counts
the tolerance retries of 'timestep too small'):

| corner | sample | untrimmed | trimmed | code | residual_uv | retries | refused because |
|---|---|---|---|---|---|---|---|
| typical | 1 | 0.16234 | 0.13333 | -15 | 1.2891 | 0 |  |
| typical | 2 | 0.16988 | 0.19191 | -15 | 0.3204 | 1 |  |
| typical | 3 |  |  |  |  | 0 | a clock period's mean of outp - outn is 3299.96 mV, over 5 mV: the servo or electrode preset is off |
| typical | 4 | 0.16745 | 0.14695 | -15 | refused | 2 |  |
| typical | 5 | 0.16823 | 0.09439 | -15 | 1.5852 | 1 |  |
| typical | 6 | 0.17634 | 0.18346 | -15 | 0.2639 | 1 |  |
| slow | 1 |  |  |  |  | 0 | channel: 'tran 0.5u 0.00075' failed (operating point failed) |
| slow | 2 |  |  |  |  | 0 | the output mean moves -1.19e-06 V per V of servo preset, not near cdsl/cfb: the preset search cannot be trusted |
| slow | 3 |  |  |  |  | 0 | channel: 'tran 0.5u 0.00075' failed (operating point failed) |
| slow | 4 |  |  |  |  | 1 | channel: 'tran 0.5u 0.0005' failed (operating point failed) |
| slow | 5 |  |  |  |  | 0 | the output mean moves 2.06e-06 V per V of servo preset, not near cdsl/cfb: the preset search cannot be trusted |
| slow | 6 |  |  |  |  | 0 | channel: 'tran 0.5u 0.00075' failed (operating point failed) |
| fast | 1 | 0.13884 | 0.09166 | -15 | 0.2236 | 4 |  |
| fast | 2 |  |  |  |  | 3 | channel: 'tran 0.5u 0.00075' failed (timestep too small) |
| fast | 3 | 0.15579 | 0.14006 | -15 | 2.5391 | 1 |  |
| fast | 4 | 0.14472 | 0.09265 | -15 | 2.0367 | 2 |  |
| fast | 5 |  |  |  |  | 1 | code_-15: the three clock periods' ripples (0.1177, 0.0601, 0.0134 mV at the input) differ by more than 0.10 mV |
| fast | 6 | 0.15294 | 0.13159 | -15 | 0.7978 | 0 |  |

## CI run of commit f1fb619

`.ci/run` on a clean clone of commit f1fb619 (the pending rows and the
servo OTA's planted fault added to af30a11), same conditions. Last line of
the channel: SIGNOFF OPEN (every failure on `signoff/pending`); the three
drawn blocks SIGNOFF PASS; exit status 0; 76 tests passed.

| Measure | This run |
|---|---|
| CI wall time | 2892 s (48.2 min) |
| Longest single run | the channel's spec check, 2804 s, inside which the ripple samples at fast and the gain and model runs take about 30 minutes each under load |
| CPU time (user) | 294.8 min |

Every figure equals that of the run of af30a11 above, offset_500mv and
ripple included (the same refusals); the faults check passed 2 of 2: the
servo OTA's CMFB slip fails the start-up row, the thin-oxide pseudo-resistor
moves the model's feedback corner past 400 Hz.

## CI run of commit 0045bb5

`.ci/run` on a clean clone of commit 0045bb5 with `../shared` beside it,
empty HOME, CI=true, on this machine (8 cores), 2026-12-23 from 21:59 UTC.
The tree adds to f1fb619 the model's settling and long records, its noise
terms, the results generator, the datasheet and the fix of the model
fault's command (`runs/release.md`). Last line of the channel: SIGNOFF
OPEN (every failure on `signoff/pending`); the three drawn blocks SIGNOFF
PASS; exit status 0; 103 tests passed.

| Measure | This run |
|---|---|
| CI wall time | 2812 s (46.9 min) |
| Longest single run | the channel's spec check, 2701 s, inside which the ripple samples at fast and the gain and model runs take about 30 minutes each under load |
| CPU time (user) | 287.0 min |

Where the time went: the drawn blocks' configurations under a minute
together, the channel's spec check 45.0 minutes, the two faults 59 s
(pres_thin_oxide, now on the pres bench alone, passes again). The benches
model_long, ota_noise_split and ota_servo_ac are not run, as no row uses
them. Every figure equals that of the run of af30a11 above, and of the
release run of commit 2522c89, to the last printed digit; `runs/ci/` holds
this run's values, from which the README's and the datasheet's results
tables are generated.

## CI run of commit a4d154c

`.ci/run` on a clean clone of commit a4d154c with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-23 from 22:53 UTC. The tree
adds to 0045bb5 a refactor of the model (one gain equation for the tone and
the response, one electrode divider, one power-up curve), the ota_ac circuit
moved into `benches/blocks/ota_ac.inc` for the ota_ac and ota_noise_split
benches, and records. Last line of the channel: SIGNOFF OPEN; the three
drawn blocks SIGNOFF PASS; exit status 0; 110 tests passed.

| Measure | This run |
|---|---|
| CI wall time | 3029 s (50.5 min) |
| Longest single run | the channel's spec check, 2927 s, inside which the ripple samples at fast and the gain and model runs take about 30 minutes each under load |
| CPU time (user) | 322.3 min |

Every value in `runs/ci/` equals that of the run of 0045bb5; the README's
and the datasheet's results tables are generated from this run. The wall
and CPU time are higher than 0045bb5's (46.9 min, 287.0 CPU-min) with the
same benches; nothing else ran on the machine for most of it, and the
difference was not traced.

## CI run of commit 07bb0a2

`.ci/run` on a clean clone of commit 07bb0a2 with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-24 from 01:57 UTC. The tree
adds to a4d154c the main OTA's loads at 16 times the area (netlist and
layout), the servo OTA's larger loads and CMFB sinks, opstart regenerated,
the layout pictures from the plot generator, and records. Last line of the
channel: SIGNOFF OPEN; the three drawn blocks SIGNOFF PASS; exit status 0;
111 tests passed.

| Measure | This run |
|---|---|
| CI wall time | 2379 s (39.7 min) |
| Longest single run | the channel's spec check, 2286 s, inside which the ripple samples and the gain and model runs take about 30 minutes each under load |
| CPU time (user, from `time`) | 253.7 min |

Where the time went: the drawn blocks' configurations took about half a
minute together, the channel's spec check 38.1 minutes and the two faults
52 s (both caught). Changes of figure against a4d154c: gain 39.874 / 39.878 /
39.873 dB at typical / slow / fast; noise 0.520 / 0.483 / 0.882 uVrms (was
0.592 / 0.549 / 0.953), from the servo OTA's lower baseband noise; pm_servo
common mode 73.5 / 77.9 / 66.7 deg; main OTA common-mode margin 58.2 deg at
fast; supply current 70.99 uA. The ripple row had a figure on eight of
eighteen samples (nine before): typical 0.110 to 0.156 mV on four, fast 0.095
to 0.166 mV on four, none at slow (`runs/ci/ripple_samples.csv`). offset500 at
slow was refused again, with a drift to -11.08 mV.

## CI run of commit 0343da5

`.ci/run` on a clean clone of commit 0343da5 with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-24 from 03:29 UTC. The tree
adds to 07bb0a2 the servo's 80 pF reservoir (with opstart regenerated) and
records. Last line of the channel: SIGNOFF OPEN, with spec 13 of 14 items
passed (ripple open); the three drawn blocks SIGNOFF PASS; exit status 0;
111 tests passed; both faults caught.

| Measure | This run |
|---|---|
| CI wall time | 2474 s (41.2 min) |
| Longest single run | the channel's spec check, 2381 s, inside which the ripple samples and the gain and model runs take about 30 minutes each under load |
| CPU time (user, from `time`) | 255.4 min |

Changes of figure against 07bb0a2: offset_500mv is measured at slow for the
first time, 0.0341 dB (39.880 dB at 0 mV, 39.914 dB at 500 mV), met; gain
39.871 / 39.876 / 39.871 dB; pm_servo differential 93.73 / 93.88 / 93.56
deg; spike at most 182.5 mV (was 231.8); model_gain 0.011 / 0.014 / 0.051
dB. The ripple row had a figure on eight of eighteen samples (typical 0.113
to 0.228 mV on five, fast 0.097 to 0.167 mV on three, none at slow). The
pending row of offset_500mv, kept in this run's tree until a full run
recorded the figure, was removed after it.

## CI run of commit aa46c7a

`.ci/run` on a clean clone of commit aa46c7a (the records of 0343da5, with
offset_500mv's pending row removed), 2026-12-24 from 04:12 UTC: the channel
SIGNOFF OPEN (spec 13 of 14 items, ripple open), the drawn blocks SIGNOFF
PASS, exit status 0, 111 tests passed; 45.3 min wall, 283.1 CPU-min (user),
the channel's spec check 2618 s. Its values equal those of 0343da5 in
`runs/ci/`.

## CI run of commit 0e8deac

`.ci/run` on a clean clone of commit 0e8deac with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-24 from 11:00 UTC; two short
opstart generations shared the machine for about four minutes. The channel
SIGNOFF OPEN (spec 16 of 17 items, ripple open), the drawn blocks SIGNOFF
PASS, exit status 0, 124 tests passed, both faults caught.

| Measure | This run |
|---|---|
| CI wall time | 6176 s (102.9 min), over the plan's 90 |
| CPU time (user, from `time`) | 712.8 min |
| The channel's spec check | 5961 s |

Where the time went: the ripple bench's eighteen samples, each a settled
search, the corner's settled runs away from typical and two restart runs
(about 8 ms of channel transient a sample at typical and 11 ms at slow and
fast), beside the gain, model and offset500 runs and the new drift bench
(15 ms at typical). Every ripple sample gave a figure (0.036 to 1.084 mV,
`runs/ci/ripple_samples.csv`); sample 6 misses the row in the restart
state at typical and slow. The residual refused on every sample (the deck
fault mended in commit 2f62744).

## CI run of commit e3fa230

`.ci/run` on a clean clone of commit e3fa230 with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-24 from 17:37 UTC; a gain
run by hand shared the machine for its first five minutes. The tree adds to
c2e9663 the search in the restart state, the restart's gate preset as its
charge, and reltol 1e-3 for the gain, model, offset500 and ripple runs. The
channel ended SIGNOFF FAIL: typical sample 5 stopped at its first clock
edge at code +2 under every retry and gave no ripple figure
(`doc/failures.rst`); the other seventeen samples met the row, 0.020 to
0.193 mV. The drawn blocks SIGNOFF PASS, both faults caught. Commit 1268c29
adds the retries that pass that edge.

| Measure | This run |
|---|---|
| CI wall time | 3602 s (60.0 min), against 102.9 min for 0e8deac |
| CPU time (user, from `time`) | 416.6 min, against 712.8 |
| The channel's spec check | 3363 s |

Where the time went, each run's span from its first to its last file
(minutes, under the run's load):

| Runs | Count | Span each | Sum |
|---|---|---|---|
| ripple samples | 18 | 10.4 to 14.7 | 229.9 |
| gain | 3 | 15.6 to 20.5 | 54.9 |
| model (its block runs and a gain run) | 3 | 13.3 to 18.1 | 47.6 |
| offset500 (two processes side by side) | 1 | 24.6 | 24.6 |
| spike | 6 | 2.5 to 4.5 | 20.5 |
| drift (reltol 1e-4) | 1 | 11.5 | 11.5 |
| startup, idd, noise, pm_main, pm_servo, pres | 18 | 0.1 to 2.3 | 7.0 |

The plan prices a channel transient at 2.5 CPU-minutes a millisecond at
the header's reltol 1e-4. At reltol 1e-3 the same runs cost about 1.3 (a
gain run, 12.5 ms, took 16.4 CPU-minutes beside three other runs), so the
table becomes:

| Runs | Count | ms each | CPU-min a ms | CPU-min |
|---|---|---|---|---|
| gain and the model bench's own, reltol 1e-3 | 6 | 12.5 | 1.3 | 98 |
| offset500, two preset searches and tone runs at slow, 1e-3 | 1 | 25 | 1.3 | 33 |
| ripple, a sample: presets and two settled runs (3.6 ms), the search's restarts (untrimmed and final 1.06 ms, bracket and four bits 0.56 ms each) and at slow and fast two more restarts, a 15 us gate probe before each, 1e-3 | 18 | 8.6 to 10.7 | 1.3 | 220 |
| drift, 1e-4 | 1 | 14.5 | 2.5 | 36 |
| spike, idd, startup, noise, pm, pres, faults, drawn blocks | | | | 35 |
| total | | | | 422 (53 minutes on 8 cores, packed) |

## CI run of commit 1268c29

`.ci/run` on a clean clone of commit 1268c29 with `../shared` beside it,
empty HOME, on this machine (8 cores), 2026-12-24 from 18:40 UTC. From
19:27 `make ripple50` (eight runs at once) shared the machine, while the
model and drift runs, the CI run's last, were running. The channel ended
SIGNOFF PASS (spec 17 of 17 items), the drawn blocks SIGNOFF PASS, both
faults caught, exit status 0, 132 tests passed.

| Measure | This run |
|---|---|
| CI wall time | 4669 s (77.8 min), the last 36 minutes beside `make ripple50` |
| CPU time (user, from `time`) | 457.9 min |
| The channel's spec check | 4405 s |

Every ripple sample met the row, 0.020 to 0.193 mV after trim against
0.044 to 1.083 mV before (`runs/ci/ripple_samples.csv`); typical sample 5
passed its first edge at code +2 on the last retry, at the 0.1 us step.
The codes run from -5 to +2; four samples kept code 0, whose ripple lay
within half a step of zero.

Where the time went (minutes from each run's first to its last file):

| Runs | Count | Span each | Sum |
|---|---|---|---|
| ripple samples | 18 | 10.3 to 17.3 | 243.3 |
| model (the runs overlapped `make ripple50`) | 3 | 24.7 to 33.3 | 88.9 |
| gain | 3 | 14.9 to 21.4 | 54.3 |
| drift (from 19:27, beside `make ripple50`) | 1 | 26.5 | 26.5 |
| offset500 (two processes side by side) | 1 | 26.0 | 26.0 |
| spike | 6 | 2.7 to 5.7 | 24.0 |
| startup, idd, noise, pm_main, pm_servo, pres | 22 | 0.1 to 2.4 | 7.1 |

Without the shared tail the run compares with that of e3fa230 (60.0
minutes, 416.6 CPU-minutes), whose benches were the same but for the one
sample's retries.

## CI run of commit d1e438b

`.ci/run` on a clean clone of commit d1e438b, HOME unset, on this machine,
2026-12-25: 139 tests passed, the drawn blocks SIGNOFF PASS, the channel
SIGNOFF FAIL (14 of 17 items, faults 2 of 2), exit 2, 107.0 min wall and
663 CPU-min. The commit carried the servo OTA's nulling resistors, which
failed trim_cm_drift and trim_ripple_drift and left five ripple samples
without a figure; they were taken out again (`runs/pm_servo.md`). The
results tables stay from the CI run of commit 1268c29, whose circuits the
product has again.

## CI run of commit 8ce917e

`.ci/run` on a clean clone of commit 8ce917e, HOME set to an empty
folder, on this machine, 2026-12-25 from 13:57 to 15:04 UTC: 139 tests
passed, the drawn blocks SIGNOFF PASS, the channel SIGNOFF PASS (spec 17
of 17 items in 3773 s, faults 2 of 2), exit 0, ci wall time 3997 s
(66.6 min). The clone had no `../shared/lock` beside it, so signoff's lock
check was not applicable there and compared nothing. The servo OTA had its
11.7 pF Miller capacitors: pm_servo_dm 62.93 / 61.18 / 65.06 deg,
pm_servo_cm 82.93 / 84.98 / 79.58, spike 117.0 / 189.9 mV at typical,
trim_cm_drift 0.0023 uV. Every ripple sample gave a figure, 0.0185 to
0.1945 mV after trim; the stretch row residual_offset had none at slow and
none on typical samples 1 and 3, and servo_corner read 1.431 Hz at fast.
The results tables and `runs/ci/` are from this run.
