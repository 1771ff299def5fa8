# Steadiness of the settled start

One 50 ms transient at typical on mismatch sample 1, no tone, 300 mV of
electrode offset, trim code 0, from the held-chopper operating point with
the electrode and servo presets that the ripple search of that sample found
(servo correction -0.441 mV, electrode current correction 0.150 nA). Deck:
the gain bench's session deck as `signoff sim signoff/channel.toml ripple
--corner typical --samples 2` wrote it for the tree of commit e82bb40
(extracted core), run alone with ngspice, `tran 0.5u 50m`: 68.3 minutes of
wall time with up to nine runs on the machine. Fits with
`kinetic_lead.fit.fit_ripple` (no drift term) and `window_mean` over single
clock periods; the ripple is referred by the model's gain of that sample,
98.715.

| clock period from | signed ripple at the input | mean of outp - outn |
|---|---|---|
| 0.125 ms | 0.1663 mV | 0.007 mV |
| 1.125 ms | 0.1655 mV | -0.038 mV |
| 5.125 ms | 0.1622 mV | -0.154 mV |
| 10.125 ms | 0.1582 mV | -0.251 mV |
| 20.125 ms | 0.1504 mV | -0.434 mV |
| 29.875 ms | 0.1432 mV | -0.607 mV |
| 40.125 ms | 0.1359 mV | -0.772 mV |
| 49.625 ms | 0.1295 mV | -0.923 mV |

Ripple and mean do not jump or grow: the ripple falls by 22 % and the mean
moves by 0.93 mV over 50 ms, slowly and without a knee, as a decay with a
time constant of a fraction of a second would (Rfb Cfb is about 0.17 s at
27 C). Over the ripple bench's three clock periods that is a change of
0.0002 mV, and over the gain bench's 10 ms fit 0.25 mV of mean. The start is
therefore steady at the bench's resolution but not the channel's final
state; the remaining decay was not traced.
