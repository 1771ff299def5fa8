kinetic-lead gain: 1 mV at 100 Hz on 300 mV of electrode offset

.param voff=0.3 amp=1m ftone=100 trim=0 held=0 acin=0 ramp=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/settled.inc

.save v(outp) v(outn)
.control
* time to 16 digits: near clock edges steps fall to 1e-13 s, which 10 digits
* would print as equal times
set numdgt=16
tran 0.5u 12m
let diff = v(outp) - v(outn)
set wr_singlescale
wrdata gain.dat diff
.endc
.end
