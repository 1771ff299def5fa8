# Ripple bench

The six samples a corner of the CI run of commit f9660a9 are in
`runs/ci.md`; the runs below came before it.

## Fifty samples at typical (make ripple50), stopped at 45

`make ripple50` (`signoff sim signoff/channel.toml ripple --corner typical
--samples 50 -j 8`) on the tree of commit 1268c29, started at 19:27 UTC
beside the end of that commit's CI run, and stopped at 20:46 for the end of the session:
45 samples had given their figures at 20:46, samples 45 and 47 to 50 were
still running and are not in this record. None refused. The figures were
read from each sample's `command.log` by a short script, run once and not committed. Samples
1 to 6 are the CI run's typical samples (the same seeds), with the same
figures.

After trim every one of the 45 meets the 1 mV row: 0.0089 to 0.1805 mV,
against 0.0162 to 1.8843 mV before trim; the codes run from -6 to +4.
Input-referred mV, restart at 27 C and 3.3 V (the typical corner's own):

| sample | restart before / after | settled before / after | ripple_mv | code |
|---|---|---|---|---|
| 1 | 0.41689 / 0.10404 | 0.05360 / 0.05091 | 0.10404 | 1 |
| 2 | 0.52904 / 0.11906 | 0.00851 / 0.01286 | 0.11906 | 2 |
| 3 | 0.11655 / 0.11655 | 0.00603 / 0.00603 | 0.11655 | 0 |
| 4 | 0.03315 / 0.03315 | 0.04413 / 0.04413 | 0.04413 | 0 |
| 5 | 0.51111 / 0.10178 | 0.01771 / 0.01290 | 0.10178 | 2 |
| 6 | 1.06897 / 0.04874 | 0.01460 / 0.02290 | 0.04874 | -5 |
| 7 | 0.60452 / 0.05564 | 0.02357 / 0.01839 | 0.05564 | 2 |
| 8 | 0.22074 / 0.11257 | 0.01841 / 0.02055 | 0.11257 | -1 |
| 9 | 1.05698 / 0.13175 | 0.01276 / 0.02025 | 0.13175 | -4 |
| 10 | 0.02052 / 0.02052 | 0.04390 / 0.04390 | 0.04390 | 0 |
| 11 | 1.21188 / 0.11249 | 0.00732 / 0.00945 | 0.11249 | 4 |
| 12 | 0.10293 / 0.10293 | 0.03544 / 0.03544 | 0.10293 | 0 |
| 13 | 0.16529 / 0.15851 | 0.00416 / 0.00671 | 0.15851 | 1 |
| 14 | 0.76579 / 0.07040 | 0.01355 / 0.01847 | 0.07040 | -2 |
| 15 | 0.03940 / 0.03940 | 0.00292 / 0.00292 | 0.03940 | 0 |
| 16 | 0.41535 / 0.11493 | 0.02194 / 0.01965 | 0.11493 | 1 |
| 17 | 1.88433 / 0.06443 | 0.02159 / 0.03564 | 0.06443 | -6 |
| 18 | 0.03693 / 0.03693 | 0.00236 / 0.00236 | 0.03693 | 0 |
| 19 | 0.00981 / 0.00981 | 0.01623 / 0.01623 | 0.01623 | 0 |
| 20 | 0.11676 / 0.11676 | 0.01364 / 0.01364 | 0.11676 | 0 |
| 21 | 0.41981 / 0.13330 | 0.05291 / 0.05077 | 0.13330 | 1 |
| 22 | 0.07844 / 0.07844 | 0.04658 / 0.04658 | 0.07844 | 0 |
| 23 | 0.13060 / 0.13060 | 0.02095 / 0.02095 | 0.13060 | 0 |
| 24 | 0.85761 / 0.02270 | 0.01217 / 0.00683 | 0.02270 | 2 |
| 25 | 0.18573 / 0.15269 | 0.00838 / 0.00613 | 0.15269 | 1 |
| 26 | 0.51872 / 0.15255 | 0.00143 / 0.00498 | 0.15255 | -1 |
| 27 | 0.24592 / 0.00893 | 0.00558 / 0.00738 | 0.00893 | 1 |
| 28 | 0.85554 / 0.07343 | 0.03998 / 0.03267 | 0.07343 | 3 |
| 29 | 0.18053 / 0.18053 | 0.03041 / 0.03041 | 0.18053 | 0 |
| 30 | 0.43433 / 0.09215 | 0.01445 / 0.01861 | 0.09215 | 2 |
| 31 | 0.10758 / 0.10758 | 0.03592 / 0.03592 | 0.10758 | 0 |
| 32 | 0.02610 / 0.02610 | 0.03127 / 0.03127 | 0.03127 | 0 |
| 33 | 0.10321 / 0.10321 | 0.00772 / 0.00772 | 0.10321 | 0 |
| 34 | 0.95816 / 0.06198 | 0.02407 / 0.01752 | 0.06198 | 3 |
| 35 | 0.69236 / 0.04667 | 0.04232 / 0.03670 | 0.04667 | 2 |
| 36 | 0.43388 / 0.07325 | 0.01252 / 0.01537 | 0.07325 | -1 |
| 37 | 1.08391 / 0.06913 | 0.00264 / 0.00570 | 0.06913 | -3 |
| 38 | 0.29205 / 0.06039 | 0.02721 / 0.02481 | 0.06039 | 1 |
| 39 | 0.29472 / 0.02231 | 0.00906 / 0.01169 | 0.02231 | -1 |
| 40 | 0.28147 / 0.06921 | 0.04240 / 0.04049 | 0.06921 | 1 |
| 41 | 0.83328 / 0.05895 | 0.01189 / 0.00598 | 0.05895 | -3 |
| 42 | 0.98604 / 0.09293 | 0.03044 / 0.02498 | 0.09293 | 3 |
| 43 | 0.41449 / 0.05049 | 0.03715 / 0.03553 | 0.05049 | 1 |
| 44 | 0.14871 / 0.14871 | 0.02698 / 0.02698 | 0.14871 | 0 |
| 46 | 0.15297 / 0.15297 | 0.03181 / 0.03181 | 0.15297 | 0 |

## The restart state and the search in it

Runs of `python3 -m kinetic_lead.trim` by hand, each on the corner header
and cells that the CI run of commit 0e8deac gave sample 6 (its
`header.spice` and `cells.spice`, core extracted), with the sign-off
environment set to them; sample 6 was the one that missed the row there.

**The trim gate in the restart deck.** In that CI run the restart ripple
did not move with the code (typical sample 6: 1.07074 mV at code 0, 1.07091
mV at +10). The gate filter's 29.4 pF go to vdd, and the deck preset the
gate to its operating point while vdd started at 0 V: the ramp lifted it to
about 5.9 V, and the units were off through the record. Run by hand on
commit c2e9663's restart deck with the gate's preset less vdd, the gate
lands at 2.5766 V at code 0 and 2.5842 V at code +10, against 2.6247 V at
its operating point, and relaxes towards it with the filter's 1 ms; the
code now moves the restart ripple. A 15 us probe through the ramp at each
code, and a preset moved by the miss over the landing's slope (0.975),
put the gate within 0.2 mV of its operating point.

**The settled search's code in the restart state (attempt 1 of the row's
record).** With the gate mended, typical sample 6 reads, at the input,
fitted on one clock period from 0.3125 ms:

| code | restart ripple, signed (mV) |
|---|---|
| 0 | -1.0635 |
| +10 (the settled search's code) | -4.60 (decaying to -3.85 over four periods, as the gate, preset then without the probe, drifted) |
| -4 | -0.1635 |

The settled search nulls the chopped offset plus the edges' current, which
shows through Rfb; a restart shows that offset about a hundred times (Cin/Cfb)
until Rfb.Cfb has passed, so the code found settled moves the restart
ripple the wrong way (doc/failures.rst).

**The search in the restart state (attempt 2).** Same sample, each corner,
search at 27 C and 3.3 V with the restart's bits on one period each (the
tree of commit 45dd5ea less its last two changes to the search: the code
taken was the one before the crossing, and each code had up to three gate
probes; every run was at the header's reltol 1e-4, as the sessions' 1e-3 was
lost at each reset until commit c0b3cb4):

| corner | search codes and signed ripple (mV) | code | settled before / after | restart before / after | ripple_mv | CPU |
|---|---|---|---|---|---|---|
| typical | 0: -1.0599, +15: -4.4056, -15: +2.2836, -8: +0.7188, -4: -0.1637, -6: +0.2813, -5: +0.0690 | -4 | 0.01492 / 0.02104 | 1.07063 / 0.18145 | 0.18145 | 25.6 min |
| slow (restart at 0 C, 3.0 V) | 0: -1.0610, +15: -4.8665, -15: +2.7414, -8: +0.9621, -4: -0.0419, -6: +0.4643, -5: +0.2223 | -4 | 0.02130 / 0.02777 | 1.08385 / 0.08490 | 0.08490 | 31.8 min |
| fast (restart at 70 C, 3.6 V) | 0: -1.0586, +15: -3.9320, -15: +1.8148, -8: +0.4724, -4: -0.2855, -6: +0.0969, -5: -0.0852 | -5 | 0.00806 / 0.01538 | 0.99169 / 0.13405 | 0.13405 | 29.0 min |

The settled figures at slow and fast are read at 27 C and 3.3 V, the
search's runs. At typical the code past the crossing (-5, +0.0690 mV)
lies nearer zero than the code before it (-4, -0.1637 mV), so the search
now keeps the nearer of the two, both measured on the way.

**The search as it stands (commit e3fa230).** Typical sample 6 again, the
same netlists, reltol 1e-3 in effect: search codes 0: -1.0583, +15:
-4.4035, -15: +2.2838, -8: +0.7206, -4: -0.1616, -6: +0.2825, -5: +0.0699
mV; the code past the crossing is nearer zero, so code -5. Settled 0.01460
/ 0.02290 mV, restart 1.06897 / 0.04874 mV, ripple_mv 0.04874; 11.5
CPU-minutes with three other runs on the machine (against 25.6 for the run
above at 1e-4 with up to three gate probes a code).

**Typical sample 5 at code +2.** In the CI run of commit e3fa230 this
sample's settled run at code +2 stopped at the first clock edge under
every retry. On its netlists by hand, 0.1 ms from the same presets
(correction 0.1332 mV, electrode 0.1402 nA): stopped at the edge with the
session's tolerances, with method=trap, trtol=7, maxord=1 and
chgtol=1e-15; passed with the step capped at 0.1 us. The whole settled run
through the new retries (every tolerance retry stopped, then the 0.1 us
step) reads 0.01290 mV at the input, in 210 s.

**Tolerance.** The untrimmed restart of typical sample 6, 1.31 ms, reads
1.0725 mV at reltol 1e-3 and 1.0742 mV at 1e-4 (the header's), in 90 s
against 159 s of CPU on an idle machine; a cap of 2 us on the step took
longer than 0.5 us. The gain bench at typical (`signoff sim` on a copy of
the configuration with reltol 1e-3) gives 39.8544 dB, as the CI run of
0e8deac at 1e-4, with hd2 -59.91 against -59.92 dBc and fch 1.9882 against
1.9768 mV. The drift bench at 1e-3 reads 0.0526 uV and 0.00522 mV a period
against 0.0196 uV and 0.00472 mV at 1e-4, so it keeps the header's.

## Mismatch samples at typical, three-point trim

Run: `signoff sim signoff/channel.toml ripple --corner typical --samples 2
-j 2` on the tree of commit 6354102 (servo fixture split, three-point line
trim). The two samples' corner runs at code +15 and -15 read
`benches/preset.inc` after its change of commit 93fcb3c (the settled state
from the drawn capacitors), while their search runs read the earlier preset;
sample 1's corner run came out equal to its search run at the same code,
sample 2's did not (see below). Signed ripple at the input, in the bench's
two windows (0.5 to 1.0 and 1.0 to 1.5 ms), mV:

| sample | code 0 | code -15 | code +15 | code | corner run | ripple_mv |
|---|---|---|---|---|---|---|
| 1 | 10.632, 10.496 | 6.641, 7.043 | 3.598, 3.792 | +15 (line's zero at 67.0) | 3.598, 3.792 | 3.792 |
| 2 | 9.571, 5.666 | -0.353, -2.873 | -0.351, -0.449 | -15 (line's zero at -46.2) | 3.012, -5.737 | 5.737 |

Both samples miss the row's 1 mV by four to six times. With mismatch,
outp - outn carries spikes of -1.3 to +1.5 V at every clock edge (300 mV of
electrode offset), and the fitted 4 kHz amplitude is dominated by them: it
is not a line in the trim code (sample 1's untrimmed point lies outside the
range of the full codes), it changes by several millivolts from one 0.5 ms
window to the next, and in sample 2 a 0.5 mV change of the servo preset
(the change of commit 93fcb3c) moved the ripple at code -15 from -0.35 and
-2.87 mV to 3.01 and -5.74 mV.

## Untrimmed channel at typical, no mismatch

Run: the trim search's own deck (`kinetic_lead.trim.deck`, trim code 0,
300 mV of electrode offset, clock running) stretched to 4 ms, with the
typical corner's model sections as `signoff sim` writes them, run by hand
with ngspice on the netlists of commit ec2e71f (Cint 80 pF a side). It took
8.3 minutes alone on the machine. Fits with `kinetic_lead.fit.fit_ripple` on
consecutive 0.5 ms windows of outp - outn; the mean is weighted by the time
each point stands for, as `kinetic_lead.fit.settled_mean` weights it:

| window (ms) | signed ripple at the output (mV) | input-referred (mV) | time-weighted mean of outp - outn (mV) |
|---|---|---|---|
| 0.5 to 1.0 | 9.320 | 0.0932 | 17.2 |
| 1.0 to 1.5 | 9.839 | 0.0984 | 15.1 |
| 1.5 to 2.0 | 10.374 | 0.1037 | 13.3 |
| 2.0 to 2.5 | 10.908 | 0.1091 | 11.9 |
| 2.5 to 3.0 | 11.447 | 0.1145 | 10.6 |
| 3.0 to 3.5 | 11.993 | 0.1199 | 9.5 |
| 3.5 to 4.0 | 12.547 | 0.1255 | 8.6 |

Without mismatch the untrimmed ripple is about a tenth of the row's limit.

## The slow corner's operating point at a trim code

In the CI runs of commits af30a11 and a4d154c and in the release run, four
of the six slow samples stopped in the operating point of their corner run
(0 C, 3.0 V, code -15), and on the other two the corner's preset search
found an output that did not move with the servo preset. The same happened
on the tree of commit 1a3c2dc (`signoff sim signoff/channel.toml ripple
--corner slow --samples 2 -j 2`: sample 1 stopped, sample 2's output moved
5.16e-06 V per V of preset). Operating points of the corner's own deck, run
by hand with ngspice, one at a time, on that tree:

| deck | code | result |
|---|---|---|
| sample 1 | -15 | gmin and source stepping fail, the transient operating point stops ("timestep too small") |
| sample 1 | 0 | converges at once, outp - outn 2.8 mV |
| sample 1, servo preset +2 mV, electrode correction | 0 | converges at once (1.8 s), 0.20 mV |
| no mismatch | -15, -1, +15 | fails as sample 1 at -15 |
| no mismatch | 0 | converges at once, -0.18 mV |

Other settings tried on the failing decks, each still failing: itl1=500;
gminsteps=50 and srcsteps=50; pivtol=1e-20, with and without pivrel=1e-5;
2 pF and 20 pF from the bias input to ground; nodesets taken from the
converged operating point at code 0, from a held transient at code -15, or
from the sample's own held transient (its mismatch draw checked equal, all
348 delvto values); and the trim DAC's nodesets left out. With the
transient operating point alone (noopiter, gminsteps=0, srcsteps=0) sample
1 "converged" to outp - outn = 3.0 V, a railed state of the kind that typical
sample 3 ran from in the CI runs (a 3.3 V mean), and that leaves an output
that does not follow the servo preset.

Sample 1 at code -15 also fails at 27 C on 3.0 V, and at 0 C and 27 C with
the typical corner's nodesets, while the search at 27 C on 3.3 V (with the
typical corner's nodesets) converges at every code. So on the slow process
at 3.0 V ngspice finds the held operating point only with the trim DAC at
code 0. Not traced further.

A start at code 0 with the trim pins stepping to the code 1 ns into the
run was tried on the same tree (`signoff sim signoff/channel.toml ripple
--corner slow --samples 2 -j 2`, with benches/channel.inc changed on a
copy). The operating points then converged, but the search's code -15 gave
5.18 and 4.99 mV at the input, against 0.171 and 0.141 mV from the
operating point at code -15. The step moves the output by about 125 times
the DAC's offset while the clock is still in phase 1, that charge stays on
Cfb in the chopped domain and shows as 4 kHz ripple (the stored charge of
case 16 of the design review). It was not kept. The slow corner's ripple
figures stay open.
