* channel with its bench sources; the deck sets voff, amp, ftone, trim,
* held (1 holds the clock high, phase 1), acin (ac drive of the input) and
* ramp (1 ramps the supply up in 10 us from zero),
* and includes spice/channel.spice with a servo

.include benches/preset.inc

* supply and reference
vsupply vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
iref vdd ibias dc 1u

* clock through 1 kohm, high (phase 1) from t = 0
* t = 0 is the middle of phase 1, so the first edge comes a quarter period in
vclock clocksource 0 pulse({vdd} {vdd*held} {0.25/fch} 5n 5n {0.5/fch-5n} {1/fch})
rclock clocksource clk 1k

* static trim code, sign and magnitude
.include benches/trimcode.inc
vt4 t4 0 {vdd*trimbit4}
vt3 t3 0 {vdd*trimbit3}
vt2 t2 0 {vdd*trimbit2}
vt1 t1 0 {vdd*trimbit1}
vt0 t0 0 {vdd*trimbit0}

* electrodes, 51 kohm || 47 nF each, offset and tone split between them
* their dc ramps with the supply where ramp is 1
vepdc epdc 0 pwl(0 {(vdd/2+voff/2)*(1-ramp)} 10u {vdd/2+voff/2})
vendc endc 0 pwl(0 {(vdd/2-voff/2)*(1-ramp)} 10u {vdd/2-voff/2})
vep ep epdc ac {acin} sin(0 {amp/2} {ftone})
ven en endc sin(0 {-amp/2} {ftone})
rep ep inp 51k
cep ep inp 47n
ren en inn 51k
cen en inn 47n

xch inp inn outp outn fltp fltn clk t4 t3 t2 t1 t0 ibias vdd 0 channel

* sampling capacitors of the next stage
xcsp fltp 0 cap_cmim w=36.5u l=36.5u
xcsn fltn 0 cap_cmim w=36.5u l=36.5u

