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
