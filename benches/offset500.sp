kinetic-lead offset500: one of the bench's two 12 ms runs, at the electrode offset voff

* the offset500 command (kinetic_lead/offset500.py) runs this deck at 0 and at
* 500 mV of electrode offset side by side and compares the two gains
.param voff=0.5 amp=1m ftone=100 trim=0 held=0 acin=0 ramp=0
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
wrdata offset.dat diff
* how far the main ota's inputs leave their virtual ground
let vg = v(xch.vgp) - v(xch.vgn)
meas tran vg_peak max vg from=2m to=12m
meas tran vg_trough min vg from=2m to=12m
let vg_excursion_mv = 1000*max(abs(vg_peak), abs(vg_trough))
print vg_excursion_mv
.endc
.end
