# Gain at the fast corner

The gain row misses at fast: 35.6925 dB (mean of outp - outn -19.129 mV) in
the CI run of commit eedf400 and again in the partial CI run of 0d4dde7.
Typical gives 39.83 dB and slow 40.14 dB.

## Probes, 0.8 ms transients at fast

The gain deck's sources and settled start, run by hand with ngspice for
0.8 ms with the fast corner's model sections (ff, 3.6 V, 70 C, bcs), on the
netlists of commit ec2e71f. Each probe is run twice, with the 1 mV tone and
without it; the difference is the tone's share of outp - outn, read every
20 us from 0.51 to 0.75 ms (phase 1 until 0.625 ms, phase 2 after), against
100 sin(2 pi 100 t) mV.

| probe | phase 1: tone share minus ideal | phase 2: tone share minus ideal | peak of outp - outn after 0.5 ms, no tone |
|---|---|---|---|
| as built, 300 mV offset | +2 to +4 mV | -17 to -20 mV | 913 mV |
| Rfb replaced by 1e15 ohm, 300 mV offset | +9 mV | -10 mV | |
| Rfb as two units in series a side, 300 mV offset | +5 to +7 mV | -20 mV | |
| as built, no electrode offset | +5 to +7 mV | -6 to -9 mV | under 2 mV |
| 20 pF from each servo output to ground, 300 mV offset | +5 to +7 mV | -8 to -11 mV | 764 mV |

With 300 mV of electrode offset, every clock edge puts a spike of 0.25 to
0.9 V on outp - outn that decays in about 5 us, with the same sign at both
edges; without the offset there is none. With the pseudo-resistor Rfb,
whose resistance at fast and 70 C is about 7 GOhm and falls steeply with the
voltage across it, the tone's share in phase 2 falls about 20 mV below the
ideal while phase 1 stays near it, which lowers the fitted 100 Hz gain. With
a linear 1e15 ohm Rfb the two phases sit about equally above and below the
ideal. The spikes therefore look like the cause, through Rfb, but this is
not proven: a two-unit Rfb did not help.

## Attempt 2: a charge reservoir at the servo outputs

From the probes, a 20 pF MIM (115.4 um square) from each servo output to
ground, beside CHdsl, so that the charge Cdsl swaps at each edge comes from
it and not from the servo OTA. Run by hand: the gain deck for 12 ms at fast
with this channel copy (netlists of commit f73e006 otherwise), fitted with
`python3 -m kinetic_lead.fit gain`, 21.2 minutes:

    mean_mv = 11.172
    gain_db = 39.3923

The gain rises from 35.69 to 39.39 dB, still 0.11 dB under the row's 39.5.
At typical the same copy stops at its first time point ("timestep too
small", node fltn) with 20 or 40 pF, while the channel as built starts;
the cause was not traced, so the reservoir is not in the product. Best
figure of the product at fast: 35.69 dB.

## Attempt 3: a differential reservoir across the servo outputs

A MIM across the two servo outputs, beside CHdsl, which starts at typical
where the reservoirs to ground did not. Runs: the gain deck for 12 ms at
fast, by hand as above (netlists of commit 91421ce otherwise):

| reservoir | gain at fast | mean of outp - outn |
|---|---|---|
| 40 pF (163.3 um square) | 39.667 dB | 10.758 mV |

With the 40 pF reservoir in `spice/channel.spice`, `signoff sim
signoff/channel.toml gain` gave 40.0576 dB at typical (mean -26.7 mV), but
at slow the fit refused the run: the mean of outp - outn was -64.7 mV, over
the 50 mV settled bound, where the channel as built gives 40.14 dB. The
held-chopper transient that generates the fast corner's 500 mV nodesets
also stopped on "timestep too small" at the reservoir or the servo probe for
most time steps tried. The reservoir is therefore not in the product. Best
figure of the product at fast: 35.69 dB; best figure at fast with a
reservoir: 39.667 dB.

## Note on attempt 3's two blockers

Two faults of the benches, found and repaired after attempt 3, may have
caused both of its blockers: the servo fixture froze a branch-current
error of the pinned operating point into its inductor (the "timestep too
small" at the servo probe; `doc/failures.rst`, mismatch samples), and the
settled-state preset used a nominal 20 pF for Cin, 10 % off at the slow
corner, whose 2.4 ms electrode relaxation moved the output's mean by tens
of millivolts within a run (the -64.7 mV at slow). The reservoir was not run
again: the row has had its three attempts and stays pending until the rest
of the specification is built.

## Against the settled start, with the servo drive repaired

The three attempts above ran on the old start (pinned nodes and held OTA
inputs, a formula preset). Run again on the settled start of commit
e82bb40: the held-chopper operating point, the electrode current and the
servo preset found on the running channel, one 10 ms fit, and the drawn
ota, chopper and trimdac extracted. Command: `signoff sim
signoff/channel.toml gain --corner fast` (and `--corner typical`).

| channel | gain at fast | mean | second harmonic | 4 kHz component |
|---|---|---|---|---|
| product: servo output stage 4x, 40 pF across the servo outputs, Rfb well on its middle node | 39.8736 dB | -1.791 mV | -58.86 dBc | 2.093 mV |
| the same at typical | 39.8745 dB | -0.258 mV | -69.39 dBc | 16.809 mV |

The row is met at fast. Attempts 1 and 2 (the probes and the reservoirs to
ground) are not repeated: attempt 3's differential reservoir is now in the
product, with the output stage four times as wide, where attempt 3 had the
first cut's stage and gave 39.667 dB at fast.
