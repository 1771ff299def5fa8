kinetic-lead offset500: gain at 0 and at 500 mV of electrode offset

.param voff=0 amp=1m ftone=100 trim=0 held=0 acin=0 ramp=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/settled.inc

.save v(outp) v(outn) v(xch.vgp) v(xch.vgn)
.control
* time to 16 digits: near clock edges steps fall to 1e-13 s, which 10 digits
* would print as equal times
set numdgt=16
set wr_singlescale
tran 0.5u 12m
let diff = v(outp) - v(outn)
wrdata zero.dat diff

alterparam voff=0.5
reset
tran 0.5u 12m
let diff = v(outp) - v(outn)
wrdata full.dat diff
let vg = v(xch.vgp) - v(xch.vgn)
meas tran vg_peak max vg from=2m to=12m
meas tran vg_trough min vg from=2m to=12m
let vg_excursion_mv = 1000*max(abs(vg_peak), abs(vg_trough))
print vg_excursion_mv
.endc
.end
