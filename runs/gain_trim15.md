# Gain bench with trim code +15

Run: `signoff sim signoff/channel.toml gain --corner typical` on a copy of
commit 46058cd whose `benches/gain.sp` sets `trim=15` in place of `trim=0`.
It checks that the servo's DC fixture keeps the main output settled when the
trim DAC moves the main OTA's offset by its full range.

    gain typical: mean_mv=4.805, gain_db=40.165

The mean of outp - outn stays inside the fit's 50 mV window (4.05 mV at code 0).
