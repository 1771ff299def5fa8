# offset500 bench

Run: `signoff sim signoff/channel.toml offset500 --corner slow` on commit
93fcb3c. The command runs the two 12 ms transients side by side; with
seven ngspice runs sharing the machine it took 32 minutes.

| figure | value |
|---|---|
| gain at 0 mV of electrode offset | 39.912 dB (mean of outp - outn -0.08 mV) |
| gain at 500 mV | 39.840 dB (mean 48.627 mV) |
| gain_shift_db (row: at most 0.5 dB) | 0.0713 dB, met |
| largest excursion of the main OTA's inputs, 2 to 12 ms | 155.97 mV |

The mean at 500 mV is inside the fit's 50 mV settled bound by 1.4 mV. On
the earlier preset (nominal 20 pF and 5 pF, commit 6354102) the same run's
mean at 500 mV was -62.8 mV and the fit refused it.

## The slow corner's drift at 500 mV, traced to the servo output

In the CI runs of commits af30a11 and 07bb0a2 the 500 mV run at slow was
refused: its clock-period means drift to -12.1 and -11.08 mV over the 10 ms
fit. The same drift is already in the preset runs (about -0.4 and -0.29 mV a
clock period at 500 mV, none at 0 mV), while the electrode drops stay within
0.3 uV.

A 2.1 ms run of the gain deck at the slow corner, 500 mV, with the CI run's
presets (servo -3.70e-05 V, electrode 2.34e-10 A), on the tree of 07bb0a2,
run by hand through `kinetic_lead.spice` with the servo's nodes saved gave,
per clock period (mV, differential):

| period | outp - outn | servo output | servo summing nodes | filter output |
|---|---|---|---|---|
| 0 | 0.187 | -1962.951 | 0.1535 | 0.529 |
| 1 | -0.076 | -1962.963 | 0.1533 | 0.351 |
| 2 | -0.452 | -1962.976 | 0.1535 | 0.100 |
| 3 | -0.725 | -1962.989 | 0.1532 | -0.173 |
| 7 | -1.955 | -1963.034 | 0.1535 | -1.345 |

The servo output falls by about 12 uV a period, and Cdsl/Cfb = 25 times that
is the 0.3 mV a period at the output. The summing nodes do not move, so a
constant difference of about 3 pA flows into Cint (121 pF at slow). Rint at
slow (about 2.6e14 ohm) cannot carry it. The servo's DC fixture freezes the
current that its 1 TH inductor carries at the operating point, and every
bench converges node voltages to vntol = 1 mV (benches/opstart.inc), which
across the fixture's 1 GOhm could be 1 pA. That was ruled out: on a copy with
the fixture's resistors at 100 GOhm in place of 1 GOhm, the same run drifts
alike (servo output -1962.948 to -1963.028 mV over seven periods, outp - outn
0.288 to -1.762 mV). A tighter vntol could not be tried: at 1e-5 V the slow
corner's operating point falls back to the transient one and lands at a
railed output (outp - outn 3.0 V), and at 1e-6 V it fails. What carries the
3 pA was not found.

## Reservoir at 80 pF

The drift was traced to the summing nodes: in the same 2.1 ms run they swing
by -45 to +154 mV differential at each clock edge (the servo output's droop
carried through Cint), and Rint's end units rectify those edges. On copies of
the tree of 07bb0a2, the same run:

| variant | servo output, first to eighth clock period (mV) | summing-node edges (mV) |
|---|---|---|
| as built, 40 pF reservoir | -1962.951 to -1963.034 | -45 to +154 |
| ideal buffer between the servo and CHdsl (diagnostic) | -1963.131, constant | none |
| 80 pF reservoir | -1963.156 to -1963.157 | -42 to +89 |

The product's reservoir is now 80 pF (w=l=231 um). On that tree:

- `signoff sim signoff/channel.toml offset500 --corner slow`: 39.880 dB at
  0 mV, 39.914 dB at 500 mV (mean -0.291 mV, second harmonic -52.4 dBc),
  gain_shift_db 0.0341, met; the peak excursion of the virtual grounds
  65.8 mV.
- `pm_servo --corner typical,slow,fast`: 93.73 / 93.88 / 93.56 degrees
  differential, 73.5 / 77.94 / 66.66 common mode.
- `spike --corner typical,slow,fast`: droop 7.2 to 7.5 %, spike 111.9 /
  182.5 mV at typical (300 / 500 mV), 117.9 / 163.7 at slow, 100.4 / 171.9 at
  fast.
- `gain --corner fast`: 39.871 dB (mean -1.778 mV, -58.2 dBc).
