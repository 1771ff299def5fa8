# Ripple bench, untrimmed channel at typical

Run: the trim search's own deck (`kinetic_lead.trim.deck`, trim code 0,
300 mV of electrode offset, clock running) stretched to 4 ms, with the
typical corner's model sections as `signoff sim` writes them, run by hand
with ngspice on the netlists of commit ec2e71f (Cint 80 pF a side). It took
8.3 minutes alone on the machine. Fits with `kinetic_lead.fit.fit_ripple` on
consecutive 0.5 ms windows of outp - outn; the mean is weighted by the time
each point stands for, as `kinetic_lead.fit.settled_mean` weights it (a plain
mean of the points reads 60 to 67 mV, because the steps crowd around the
clock edges, where the output spikes):

| window (ms) | signed ripple at the output (mV) | input-referred (mV) | time-weighted mean of outp - outn (mV) |
|---|---|---|---|
| 0.5 to 1.0 | 9.320 | 0.0932 | 17.2 |
| 1.0 to 1.5 | 9.839 | 0.0984 | 15.1 |
| 1.5 to 2.0 | 10.374 | 0.1037 | 13.3 |
| 2.0 to 2.5 | 10.908 | 0.1091 | 11.9 |
| 2.5 to 3.0 | 11.447 | 0.1145 | 10.6 |
| 3.0 to 3.5 | 11.993 | 0.1199 | 9.5 |
| 3.5 to 4.0 | 12.547 | 0.1255 | 8.6 |

The search's two windows (0.5 to 1.5 ms) agree within its 10 % and the mean
over them, 16.1 mV, is inside the 50 mV settled bound, so on this netlist
the untrimmed run passes the search's checks with 0.0984 mV at the input.
The ripple still grows by about 5 % a millisecond over the 4 ms.

## The search at typical, no mismatch

Run: `signoff sim signoff/channel.toml ripple --corner typical --samples 0`
on commit 24529db (Cint 110 pF). The untrimmed run passes its checks; the
next one, at a full code, does not settle within the search's windows:

    search code +0: signed ripple 0.09457 mV
    trim: ripple not steady: 7.0118 and 9.3688 mV in consecutive windows

At a full trim code the chopped offset is about 3.75 mV at the OTA input,
and its ripple has not settled by 0.5 to 1.5 ms. Later windows would need
transients of several milliseconds for each of the search's seven or so
codes, which at about 2 minutes a millisecond alone (twice that under CI
load) does not fit the bench's bound.
