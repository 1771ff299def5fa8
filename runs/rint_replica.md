# Replica-biased Rint

Attempt 1 at the servo corner over corners (the stretch row servo_corner,
at most 0.5 Hz, and the plan's window of 0.05 to 0.5 Hz). It was built and
measured on a copy of the tree of commit 0c3bffb, applied to the tree of
commit e82bb40 for the channel runs below, and taken out again.

## Circuit

- Unit: the pres pair (two sg13_hv_pmos, w=0.6u ng=2, well on the middle
  node) with its gates on a replica node and l=4u. With l=0.45u the
  replica, whose drain is its gate, kept only 3 mV across it at ff and 70 C,
  left saturation, and Rint fell to the 26 GOhm that the pair leaks with no
  gate drive.
- Replica: one sg13_hv_pmos of 2048 fingers (w=614.4u l=4u), the same as
  1024 units, source on vcm, fed 1 nA. Each side's Rint is then about
  8 x 1024 kT/q over the replica current.
- Current: a 1 nA sink from the bias block, two mirrors of about 1/32 each
  (37 nA into an nmos diode, then a 0.5u/12u output device), 1.0 to 1.16 nA
  over the six process and temperature points.

## Figures

The pres bench on the channel's own servo (Rint from probes ahead of the
chains), `signoff sim signoff/channel.toml pres`:

| corner | rint_gohm at 70 C | servo_corner_hz at 70 C | at 0 C |
|---|---|---|---|
| typical | 244.98 | 0.1475 | 208.24 GOhm, 0.1736 Hz |
| slow | 245.65 | 0.1338 | 208.89 GOhm, 0.1574 Hz |
| fast | 239.69 | 0.1674 | 209.11 GOhm, 0.1919 Hz |

Noise at typical 0.617 uVrms (servo baseband 0.480), at slow 0.571, at fast
0.697 uVrms; idd 70.96 uA at typical. Gain at typical 39.883 dB (mean
-0.377 mV, second harmonic -70.2 dBc), at fast 39.868 dB (mean -0.598 mV).

## Why it is not in the product

With the replica, on the tree of commit e82bb40:

- every 300 mV transient at the slow corner (the gain bench's first preset
  run, the idd bench) stopped at the first clock edge, 125.003 us, with
  'timestep too small' at nodes of Rfb's middle node, Cin's plate or the
  bias input. The retries at abstol 1e-12 and reltol 1e-3, and ten other
  solver settings run by hand (trtol, maxord, chgtol, gmin, itl4, trap,
  tighter abstol and reltol, vntol), stopped at the same point. The same
  benches at slow run to the end without the replica;
- the pm_servo operating point (500 mV settled output) failed at typical
  and fast;
- the servo OTA's block bench lost its operating point at typical;
- offset500 at slow refused the 500 mV run, a clock period's mean of
  -12.1 mV against the 5 mV bound.

Best figures of the product without it: servo corner 0.0114 Hz at typical
and 27 C, 0.00013 Hz at slow and 0 C, 1.43 Hz at fast and 70 C. The patch
of this attempt was not committed; its design is recorded above.

## Attempt 2

Built on a copy of the tree of commit 1a3c2dc (main OTA loads and servo
OTA resized) and not committed.

### Circuit

- Unit: a new cell, `pres_biased` (ports a, b and the gate), the pres pair
  with l=4u and its gates on the bias node; well and sources on the middle
  node as in pres.
- Replicas: one a side, so an edge on one chain does not reach the other
  through the gates. Each is one sg13_hv_pmos of 1024 fingers (w=307.2u
  l=4u), gate and drain on the side's gate node, source and well on vcm.
- Current: 0.5 nA a side, 1/2000 of the servo OTA's 1 uA bias in two steps:
  an nmos of 1.25/100 um on the servo's bias diode gives 100 nA into a pmos
  diode (4/2 um), two pmos of 1/100 um give 1/200 of it, and nmos diodes of
  2/40 um mirror it into each replica.

### Figures

Rint of one chain of four units with its replica and mirrors (the servo's
own lines with an ideal 1 uA into a copy of the bias diode), 10 mV across,
`signoff sim signoff/channel.toml rint_rep --corner typical,slow,fast --at
temp=0,27,70` with a bench of the copy. The servo corner is
(Cdsl/Cfb)/(2 pi Rint Cint) with the nominal 5 pF, 200 fF and 110 pF:

| corner | 0 C | 27 C | 70 C |
|---|---|---|---|
| typical | 216.7 GOhm, 0.167 Hz | 237.5 GOhm, 0.152 Hz | 268.8 GOhm, 0.135 Hz |
| slow | 211.7 GOhm, 0.171 Hz | 232.5 GOhm, 0.156 Hz | 265.7 GOhm, 0.136 Hz |
| fast | 222.7 GOhm, 0.162 Hz | 243.1 GOhm, 0.149 Hz | 257.3 GOhm, 0.141 Hz |

The replica holds Rint within 212 to 269 GOhm and the corner within 0.135
to 0.171 Hz at all nine points, against 0.00013 to 1.43 Hz for the
self-biased chain. The replica's source-gate voltage runs from 0.074 V (fast,
70 C) to 0.353 V (slow, 0 C).

On the channel, with `make opstart` run again on the copy:

- `signoff sim signoff/channel.toml gain --corner slow`: 39.886 dB (mean
  -0.197 mV, second harmonic -69.3 dBc); the product on the same tree gives
  39.878 dB. The slow transients, which stopped at the first clock edge in
  attempt 1, run to the end.
- `pm_servo --corner slow` (500 mV): 90.68 and 77.94 degrees, the same as the
  product. A copy of pm_servo at 300 mV, typical: 90.31 and 73.49 degrees.
- `pm_servo --corner typical,fast` (500 mV): no figure. The operating point
  fails: gmin and source stepping fail, and the transient operating point
  stops with "timestep too small".

The failing operating point was isolated on the typical deck, with the
servo's own nodesets: it converges directly with self-biased units in the
chains (the replicas still in place), and with biased units whose gates are
held 0.1 V below vcm by ideal sources (Rint in the tens of teraohms). It
fails with the gates 0.19, 0.213 or 0.236 V below vcm (about 0.12, 0.25 and
0.5 nA a replica), with l=4u and with l=0.45u, and without the replica
nodes' nodesets. So the 500 mV held operating point has no converging path
once each chain conducts in the sub-teraohm range at typical and fast,
whatever feeds the gates. Not traced further.

Not in the product: the pm_servo rows at typical and fast would lose their
figures. Attempt 3 has not been made.
