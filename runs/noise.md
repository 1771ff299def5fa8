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

## Baseband budget terms (outside CI)

Runs on commit ea412e6, one bench at a time, schematics:

- `signoff sim signoff/channel.toml ota_noise_split --schematic --corner typical`,
  then `--corner slow,fast`: the main OTA's input-referred noise from 0.5 to
  100 Hz with the choppers held, split by device name by
  `kinetic_lead/noise_split.py`.
- `signoff sim signoff/channel.toml ota_servo_ac --corner typical,slow,fast`:
  the servo OTA's input noise from 0.5 to 100 Hz (vn_uvrms).

| figure (uVrms) | typical | slow | fast |
|---|---|---|---|
| main OTA, all devices, choppers held | 4.099 | 3.972 | 4.322 |
| of which before its demodulation (pair, sinks, switches, tail) | 3.845 | 3.739 | 4.033 |
| of which after it (loads, cascodes, output stage, CMFB, bias) | 1.420 | 1.340 | 1.554 |
| after it, at the channel input, times (Cin + Cfb + Cdsl)/Cin | 1.789 | 1.688 | 1.958 |
| servo OTA input (block bench) | 1.644 | 1.545 | 1.820 |

The part after the demodulation is almost all the PMOS loads xml1 and xml2
(1.004 uV each at typical at the OTA input; the next, the NMOS cascodes,
0.036 uV). The plan budgets 0.15 uV for this term; the loads' 1/f noise
reaches the output branch after the folding chopper, so chopping does not
move it. See the failure note "The main OTA's loads are not chopped" and
`signoff/pending`.

At slow the servo OTA bench printed its noise but not its loop margin: the
0 dB crossing of its loop gain was not found in the sweep
("dm_ugf_hz ... out of interval"); the channel's pm_servo row, on the servo
inside the channel, is met at slow (90.7 degrees). Traced below (Servo OTA
resized).

Diagnostic for the fix, not in the product: on a copy of commit ea412e6
with the loads at w=64u l=32u ng=8 each (16 times the area at the same
W/L), `signoff sim signoff/channel.toml ota_noise_split --schematic --corner
typical` gives 0.354 uVrms after the chopper at the OTA input, 0.447 uVrms
at the channel input (from 1.789), and `signoff sim signoff/ota.toml ota_ac
--schematic --corner typical` keeps the margins at 89.5 degrees
(differential) and 62.3 degrees (common mode), 47.3 uA. With that term the
typical amplifier total would be about 0.72 uVrms. The drawn OTA, its
layout checks and the channel at every corner were not rerun with it.

On the same copy, with the drawn loads changed alike in `layout/ota.py`
(each half 32/32 um with four fingers, for 64/32 um and eight fingers a
side), `make layout` and `signoff run signoff/ota.toml` gave DRC clean, an
LVS match and differential margins on the extracted OTA of 89.88, 89.86 and
89.91 degrees at typical, slow and fast; the OTA's area grows from 55647 to
123486 um2 (the PMOS row takes the loads' 32 um length). Still not run on
that copy: `make opstart`, and the channel at any corner.

## Main OTA loads, attempt 1 in the product

The loads xml1 and xml2 go from w=16u l=8u ng=2 to w=64u l=32u ng=8 (16
times the area at the same W/L, so the same current and gm), in
`spice/ota.spice` and in the drawn OTA (`layout/ota.py`, halves of 32/32 um
with four fingers). Runs on the tree of the commit that makes the change,
schematic unless said:

| figure | typical | slow | fast | run |
|---|---|---|---|---|
| main OTA after its chopper, at the OTA input (uVrms) | 0.354 | 0.334 | 0.389 | `signoff sim signoff/channel.toml ota_noise_split --schematic --corner typical`, then `--corner slow,fast` |
| the same at the channel input (uVrms) | 0.447 | 0.421 | 0.490 | the same |
| OTA margin on its layout (deg) | 89.88 | 89.86 | 89.91 | `signoff run signoff/ota.toml`: DRC clean, LVS match, area 123486 um2 |

The term falls by a factor of four at every corner, as the area predicts,
and is still three times the plan's 0.15 uVrms. The channel at typical, with
the drawn blocks extracted: `signoff sim signoff/channel.toml gain --corner
typical` gives 39.874 dB (mean -0.271 mV, second harmonic -69.3 dBc),
`noise --corner typical` 0.588 uVrms (white floor 0.381, lone servo 0.448).
`make opstart` was run again for the new netlist.

## Servo OTA resized

Its own bench split the servo OTA's 0.5 to 100 Hz noise by device at
typical (each device's share summed back to the total): the PMOS loads
xml1 and xml2 carried 47 % of the power, the input pair 24 %, the CMFB sinks
xmk1 and xmk2 21 % and the fixed sinks 8 %. The loads went from 6/40 um to
12/80 um with two fingers (four times the area at the same W/L) and the CMFB
sinks from 6.9/100 um to 9.8/142 um (twice the area). With the CMFB sinks at
13.8/200 um the fast corner's noise was 1.360 uVrms but the common-mode
margin fell to 52.4 degrees, so they stop at 142 um.

Runs of `signoff sim signoff/channel.toml ota_servo_ac --corner C`, one
corner at a time, on the tree of the commit that makes the change:

| corner | vn_uvrms (was) | dm_deg | cm_deg | gain_db | idd_ua |
|---|---|---|---|---|---|
| typical | 1.295 (1.644) | 75.3 | 73.5 | 161.4 | 17.98 |
| slow | 1.223 (1.545) | 75.1 | 78.0 | 153.7 | 17.05 |
| fast | 1.425 (1.820) | 75.9 | 66.6 | 133.5 | 19.19 |

The share of the budget is 1.8 uVrms, met at every corner. Through
Cdsl/Cin that is 0.324 / 0.306 / 0.356 uVrms at the channel input. The
channel's own servo loop, `signoff sim signoff/channel.toml pm_servo
--corner typical,slow,fast`: 90.3 / 90.7 / 90.2 degrees differential and
73.5 / 77.9 / 66.7 degrees common mode. A white floor of 73.0, 72.0 and 72.5
nV/rtHz at 1, 10 and 100 kHz was read at fast from a copy of the deck with a
sweep to 100 kHz; the bench itself prints no white floor.

The slow corner's missing loop crossing was the solver's, not the
circuit's: the loop gain followed the integrator up to about 100 Hz and then
climbed again to hundreds of dB, with internal nodes near 1e14 V, while the
same sweep with ideal resistors for the Rint chains, or without the chopper,
gave a clean -20 dB/decade slope and a crossing near 157 kHz. The AC sweep
keeps the pivot order that it picks at its first frequency, 1 mHz. The loop
sweeps now start at 10 Hz, and the OTA's gain is read from a one-point
sweep at 1 mHz (161.4 dB at typical, as before).
