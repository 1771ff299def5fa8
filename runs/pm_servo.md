# Servo integrator loop margin

The pm_servo bench breaks the servo integrator's loops at the servo OTA's
outputs, in the whole channel with the drawn core extracted, the choppers
held in phase 1 and the servo held at its settled output by the DC fixture.
The differential loop is read by voltage and current injection and
Middlebrook's combination, the common-mode loop from the CMFB reference's
response. The current ratio is ia/(1 - ia), with ia the probe current into
the OTA output; before commit 3787381 the decks took -ia/(1 - ia).

Runs: `signoff sim signoff/channel.toml pm_servo --corner C --at voff=V`
(and `--at vdd=3.0` for fast at 3.0 V). The passives' crossings were run by
hand on the deck that signoff sim wrote for the slow or fast corner, with
the cornerRES and cornerCAP sections swapped (ngspice, then
`python3 -m kinetic_lead.loop dm --follower cm`). Figures in degrees,
differential / common mode.

## The product

Commit 43da01f: the servo OTA's Miller capacitors are 11.7 pF a gate
(cap_cmim, 88.3 um square), with the 80 pF reservoir and no nulling
resistors.

| Corner | 300 mV | 500 mV |
|---|---|---|
| typical | 62.96 / 82.93 | 62.93 / 82.93 |
| slow (ss, 3.0 V, 0 C) | 61.25 / 84.97 | 61.18 / 84.98 |
| fast (ff, 3.6 V, 70 C) | 65.05 / 79.57 | 65.06 / 79.58 |
| fast at 3.0 V | 64.57 / 79.58 | 64.53 / 79.59 |
| slow at 3.6 V | 61.86 / 84.92 | 61.85 / 84.92 |
| ss, 3.0 V, 0 C, bcs passives | 60.71 / 81.27 | 60.66 / 81.28 |
| ff, 3.6 V, 70 C, wcs passives | 65.56 / 83.74 | 65.55 / 83.74 |

The differential crossing is 58.6 to 60.0 kHz at the corners, 70.0 kHz at
slow with bcs passives and 49.6 kHz at fast with wcs.

The servo OTA's block bench (`signoff sim signoff/channel.toml
ota_servo_ac`, on a copy of this tree before the commit, same netlist),
with the reservoir:

| Corner | dm margin | cm margin | gain | current |
|---|---|---|---|---|
| typical | 64.15 | 82.97 | 156.3 dB | 17.98 uA |
| slow | 62.32 | 85.05 | 152.21 dB | 17.05 uA |
| fast | 66.35 | 79.58 | 133.47 dB | 19.19 uA |

On the same copy at typical: the drift bench's common-mode walk was
0.0023 uV a clock period and its ripple drift 0.00458 mV (11.0 min); the
spike bench at 500 mV gave 189.94 mV; the gain bench at fast gave
39.863 dB (13.3 min).

## Before the repair, with the right sign

Commit 3787381, Miller capacitors of 4.9 pF a gate (57 um square).

| Corner | 300 mV | 500 mV |
|---|---|---|
| typical | 41.57 / 73.44 | 41.54 / 73.45 |
| slow (ss, 3.0 V, 0 C) | 40.08 / 77.89 | 40.01 / 77.90 |
| fast (ff, 3.6 V, 70 C) | 43.61 / 66.59 | 43.61 / 66.60 |

With the old sign the same typical run read 93.68 deg.

## Ways tried at typical, 500 mV

Each on the tree of commit 3787381 with one change, differential margin and
crossing. Ideal resistors where a resistor is named, for the search only.

| Change | dm margin | crossing |
|---|---|---|
| none | 41.54 | 120 kHz |
| Miller capacitors 10 pF | 59.14 | 69.5 kHz |
| Miller capacitors 15 pF | 67.88 | 48.0 kHz |
| output stage twice as wide | 54.30 | 142 kHz |
| output stage three times as wide (about 18 uA more) | 60.94 | 150 kHz |
| 5 / 10 / 20 kOhm in series with the reservoir, each side | 57.07 / 65.74 / 71.92 | 109 / 111 / 122 kHz |
| 100 / 180 / 300 kOhm in series with each Miller capacitor | 60.22 / 72.33 / 81.90 | 125 / 140 / 192 kHz |

More Miller capacitance slows the loop that takes back every edge's droop,
a wider output stage costs current, and a resistor in series with the
reservoir keeps it from the fast edge charge that it is there to supply.
The nulling resistor keeps the crossing and the reservoir and costs no
current, so it was tried first: rhigh, w = 0.5 um, l = 66 um, 214 kOhm typical
(160 kOhm at bcs, 267 kOhm at wcs, from a one-resistor operating point).
Placed between the gate and the capacitor, it left the slow corner's
held transient of `make opstart` at 300 mV stopped at its first time point,
so attempt 1 put it between the output and the capacitor.

## Attempt 1: nulling resistors (not in the product)

Commit f527139, opstart regenerated; taken out again after the CI run of
commit d1e438b (below).

| Corner | 300 mV | 500 mV |
|---|---|---|
| typical | 76.36 / 77.15 (see below) | 76.32 / 77.15 |
| slow (ss, 3.0 V, 0 C) | 81.47 / 82.05 | 81.43 / 82.05 |
| fast (ff, 3.6 V, 70 C) | 67.13 / 69.58 | 67.13 / 69.59 |
| fast at 3.0 V | 66.48 / 69.59 | 66.42 / 69.60 |
| ss, 3.0 V, 0 C, bcs passives | 68.96 / 73.36 | 68.89 / 73.38 |
| ff, 3.6 V, 70 C, wcs passives | 80.71 / 78.96 | 80.70 / 78.97 |

At typical and 300 mV the operating point did not converge from the
regenerated nodesets: ngspice fell back to a transient operating point,
which the run was stopped in. The same deck with the two Rfb units' middle
nodes started at the values of the previous generation (2.151 and 1.905 V
instead of 1.842 and 1.695 V) converged, to 1.636 V on both, and gave the
figure in the table. Those nodes float on pseudo-resistors and have not
settled after the generator's 1 ms. The CI row runs at 500 mV only.

Above the crossing the differential loop gain falls to about -15 dB near
1 MHz and stays below it. Without the reservoir, the zero lifts the loop
gain of the servo OTA's block bench above 0 dB again between 1 and 30 MHz,
so that bench carries the reservoir as its load.

The servo OTA's block bench (`signoff sim signoff/channel.toml
ota_servo_ac`, commit 3bf2d64), with the reservoir:

| Corner | dm margin | cm margin | gain | current |
|---|---|---|---|---|
| typical | 78.00 | 77.17 | 161.4 dB | 17.98 uA |
| slow | 82.34 | 82.13 | 153.65 dB | 17.05 uA |
| fast | 69.01 | 69.55 | 133.49 dB | 19.19 uA |

The product's OTA reads 42.75 / 41.08 / 44.99 deg dm and 73.42 / 77.94 /
66.51 cm at typical / slow / fast on this bench with the reservoir, and
75.26 deg dm at typical without it.

## Edge recovery

The spike bench at typical and 500 mV, on a copy of each tree with one
`wrdata` line added for the servo output and the voltage across Rfb
(commit 3787381 before, f527139 after). Differential servo output after
the edge at 0.4375 ms, against its value 50 to 60 us later:

| Tree | extremes (time after the edge) | spike_mv |
|---|---|---|
| 3787381 | +101.6 mV (0.12 us), -45.3 (2.79), +11.3 (6.49), -3.0 (9.99), +0.8 (13.57) | 176.73 |
| f527139 | +113.9 mV (0.13 us), -28.5 (1.44), then no further swing over 0.5 mV | 138.60 |

The first kick is 12 mV larger, because the nulling resistors loosen the
output stage's Miller feedback within the first microsecond; the ringing
is gone.

## The CI run of attempt 1

`.ci/run` on a clean clone of commit d1e438b: SIGNOFF FAIL, 107.0 min
(663 CPU-min), 14 of 17 channel items passed; the drawn blocks passed.

- pm_servo_dm 76.32 / 81.43 / 67.13 deg, spike, startup, gain, offset500,
  noise and the model rows met.
- trim_cm_drift 260.5 uV a clock period at typical (limit 3) and
  trim_ripple_drift 2.13 mV (limit 0.1). The virtual grounds' common mode
  fell by 258 to 261 uV a clock period at every code run (0, +-1, +-15), so
  the cause is not the trim current. The reservoir loads the differential
  mode only. On the spike bench at typical and 500 mV (the copies of both
  trees above, with the common modes written out as well) the servo
  outputs' common mode jumps by +95.8 / -30.8 mV at each edge with the
  resistors, against +47.3 / -10.7 mV without, while the virtual grounds'
  common mode did not walk over that run's 0.75 ms (1636.4749 to
  1636.4751 mV). Whether the larger common-mode kick drives the drift
  bench's walk was not checked.
- ripple: five of 18 samples gave no figure. Typical sample 1 lost its
  operating point (ngspice's transient fallback), typical sample 3 and fast
  sample 1 stopped in a transient, and on typical and fast sample 2 the
  three clock periods of the settled run at code +2 drifted apart
  (-0.031, -0.090, -0.136 mV at the input at typical), which fits the
  common-mode walk above. The other 13 met the row (0.048 to 0.167 mV).
  The residual's lone-servo operating point was unresolved on slow
  samples, as in earlier runs (residual_offset_slow).
- The typical gain run took 55 min against its 60-minute limit and the
  model's repeat of it about as long, where the slow and fast runs took
  17 to 25 min. A 0.75 ms run of the same deck at typical took 137.5 s
  against 71.0 s without the resistors, at the same count of iterations
  (13838 and 13547): the sparse solver's fill-in grew from 15293 to 23491
  non-zeros and its factor time from 25 to 72 s.

The nulling resistors and their opstart were taken out of the product
again; the block bench keeps the reservoir.

## Attempt 2: more Miller capacitance (in the product)

The ways above at typical left two that add no node: more Miller
capacitance, or a wider output stage at about 18 uA more. The Miller
capacitors were swept on copies of the tree of commit 39b96a3, at 500 mV,
dm margin and crossing:

| Miller, a gate | typical | slow | fast |
|---|---|---|---|
| 7.8 pF (72.1 um square) | 53.59 (84.2 kHz) | 51.82 (81.8 kHz) | 55.85 (83.5 kHz) |
| 9.8 pF (80.6 um) | 58.92 (70.1 kHz) | 57.11 (68.4 kHz) | 61.13 (69.3 kHz) |
| 11.7 pF (88.3 um) | 62.93 (60.0 kHz) | 61.18 (58.6 kHz) | 65.06 (59.1 kHz) |

11.7 pF was taken, because 9.8 pF left 2 degrees over the limit at slow,
and at 11.7 pF the bcs passives took 0.52 degrees more there. The DC
operating point does not change, so `benches/opstart.inc` stays as it is.
