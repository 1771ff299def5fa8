# Ripple bench, untrimmed channel at typical

Run: the trim search's own deck (`kinetic_lead.trim.deck`, trim code 0,
300 mV of electrode offset, clock running) stretched to 4 ms, with the
typical corner's model sections as `signoff sim` writes them, run by hand
with ngspice on the netlists of commit ec2e71f (Cint 80 pF a side). It took
8.3 minutes alone on the machine. Fits with `kinetic_lead.fit.fit_ripple` on
consecutive 0.5 ms windows of outp - outn:

| window (ms) | signed ripple at the output (mV) | input-referred (mV) | mean of outp - outn (mV) |
|---|---|---|---|
| 0.5 to 1.0 | 9.320 | 0.0932 | 67.5 |
| 1.0 to 1.5 | 9.839 | 0.0984 | 65.1 |
| 1.5 to 2.0 | 10.374 | 0.1037 | 64.1 |
| 2.0 to 2.5 | 10.908 | 0.1091 | 63.7 |
| 2.5 to 3.0 | 11.447 | 0.1145 | 61.9 |
| 3.0 to 3.5 | 11.993 | 0.1199 | 60.3 |
| 3.5 to 4.0 | 12.547 | 0.1255 | 60.0 |

The first two windows agree within the search's 10 % (0.0932 and 0.0984 mV
at the input), but the mean of outp - outn over them is 66 mV, over the
fit's 50 mV settled bound, so the search stops at its untrimmed run. The
mean falls by about 2 mV a millisecond and the ripple grows by about 5 % a
millisecond over the 4 ms, so the channel is still settling there. The
untrimmed ripple, 0.09 to 0.13 mV at the input, is far inside the
specification's 1 mV.
