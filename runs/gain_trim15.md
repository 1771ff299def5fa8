# Gain bench with trim code +15

Run: `signoff sim signoff/channel.toml gain --corner typical` on a copy of
commit 46058cd whose `benches/gain.sp` sets `trim=15` in place of `trim=0`.
It checks that the servo's DC fixture keeps the main output settled when the
trim DAC moves the main OTA's offset by its full range.

    gain typical: mean_mv=4.805, gain_db=40.165

The mean of outp - outn stays inside the fit's 50 mV window (4.05 mV at code 0).

## Code -15 on the settled start

Run: `signoff sim signoff/channel.toml gain --corner typical` on a copy of
commit ea412e6 whose `benches/gain.sp` sets `trim=-15` in place of `trim=0`
(the code every ripple search ends at), extracted core:

    gain typical: preset_mv=-0.0184, electrode_na=0.1433, preset_means_mv=0.444, mean_mv=1.216, hd2_dbc=-55.96, fch_mv=6.9151, gain_db=39.863

Against code 0 in the release run of commit 2522c89 (39.8745 dB, mean
-0.258 mV, -69.4 dBc, 16.8 mV at 4 kHz) the gain is 0.011 dB lower. The
code +15 run above was made on the old start, before the servo drive repair,
and is not comparable.
