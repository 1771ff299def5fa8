# Model bench

Runs: `signoff sim signoff/channel.toml model --corner C` (with `--out` a
folder per corner, so that two corners can run at once). Typical ran on the
tree of commit 6354102 before its servo-fixture change and before the
preset change of commit 93fcb3c; slow and fast ran on commit 93fcb3c.
Each run takes about a minute of block runs and a 12 ms transistor gain
run of 25 to 30 minutes.

| term (dB unless named) | typical | slow | fast |
|---|---|---|---|
| ideal, 20 log(Cin/Cfb) | 39.988 | 39.995 | 39.980 |
| electrode divider | -0.0435 | -0.0479 | -0.0391 |
| finite loop gain | -0.0000 | -0.0003 | +0.0136 |
| servo high-pass at 100 Hz | -0.0000 | -0.0000 | -0.0009 |
| droop across Cfb and Rfb | -0.0000 | -0.0000 | -0.0064 |
| loop gain at 100 Hz (magnitude) | 303.9 | 294.6 | 489.5 |
| Rfb chord at 50 mV (GOhm) | 845.6 | 67520 | 7.36 |
| model gain | 39.945 | 39.947 | 39.947 |
| transistor gain (mean of outp - outn) | 39.818 (6.1 mV) | 39.892 (33.5 mV) | 34.215 (-25.4 mV) |
| gain_error_db | 0.127 | 0.055 | 5.732 |
| servo_corner_hz | 0.01137 | 0.000129 | 1.44 |
| servo settling to 1 %, s | 64.5 | 5683 | 0.509 |

The finite loop gain adds at fast because the loop gain's phase at 100 Hz
is past -90 degrees there, so |T/(1 + T)| exceeds one. At fast the
transistor gain is 5.7 dB under the model: the clock-edge spikes
(`runs/gain_fast.md`) are not in the model.

With the preset of commit 93fcb3c the transistor gain at fast fell from
35.22 dB (CI run of de7c436) to 34.215 dB and at slow from 40.14 to
39.892 dB; the output's mean at slow went from -33.3 to +33.5 mV.

## In the CI run of commit f9660a9

The CI run (`runs/ci.md`) gave the same slow and fast rows. At typical,
with the preset of commit 93fcb3c, the transistor gain was 39.6749 dB with
a mean of 32.700 mV, so gain_error_db was 0.2698 dB, over the row's
0.2 dB; the model's terms were those above.
