# Noise row, attempts

The row judges `noise.noise_uvrms`, the root sum of squares of the held-chopper
white floor near 4 kHz and the baseband noise of a lone servo with its loop
open, referred through Cdsl/Cin (the bench's method, as planned).

## Attempt 1

Runs: `signoff sim signoff/channel.toml noise --corner typical`, `--corner slow`
and `--corner fast`, on commit ea3a2b0 (the first whose .noise converges at
every corner).

| corner | white_floor_uvrms | servo_baseband_uvrms | noise_uvrms | row (at most 1) |
|---|---|---|---|---|
| typical | 0.39215 | 0.4701 | 0.61219 | met |
| slow | 0.36613 | 0.43018 | 0.5649 | met |
| fast | 0.44302 | 1.0334 | 1.1244 | missed |

At fast and 70 C, Rint falls to 27.9 GOhm (`signoff sim ... pres --corner fast`
prints rint_gohm = 27.858 and servo_corner_hz = 1.9806). With the lone
servo's loop open, Rint's current noise integrates on Cint without limit
down to 0.5 Hz: 4kT/R over (2 pi f Cint)^2 from 0.5 Hz gives about 4 uVrms
at the servo output, 1 uVrms at the input. In the channel the servo loop
suppresses its own output noise below its corner, so the open-loop term
overstates it there; the plan accepts that overstatement as the safe side.

## Attempt 2

Cint from 80 to 110 pF a side (`spice/servo.spice`, MIM 270.8 um square),
which lowers Rint's noise on it by 80/110; nothing else changed. Runs:
`signoff sim signoff/channel.toml noise --corner typical`, `--corner slow`
and `--corner fast` on commit f73e006, which makes this change.

| corner | white_floor_uvrms | servo_baseband_uvrms | noise_uvrms | row (at most 1) |
|---|---|---|---|---|
| typical | 0.38823 | 0.44676 | 0.59187 | met |
| slow | 0.36303 | 0.41215 | 0.54923 | met |
| fast | 0.43779 | 0.8171 | 0.92699 | met |

The same commit's pm_servo runs give 80.0, 79.24 and 81.17 degrees (dm) and
79.79, 82.57 and 75.25 degrees (cm) at typical, slow and fast.
