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
of this attempt was not committed; its design is recorded above. Attempts 2
and 3 have not been made.
