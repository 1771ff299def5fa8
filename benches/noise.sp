kinetic-lead noise: white floor near 4 kHz with the choppers held, and the servo's baseband noise

.param voff=0 amp=0 ftone=100 trim=0 held=1 acin=1 ramp=0 dvservo=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/opstart.inc

* lone servo for its baseband noise
* the servo is not chopped, so the held-chopper floor near 4 khz cannot see its
* noise; the filter is driven from one mid-supply source, and the reference
* and 1 ua bias are ideal so that nothing of the channel reaches it. the open
* servo loop overstates the term when the servo corner is high
.param ibservo=1u
vlone lonein 0 dc {vdd/2} ac 1
xlonefilter lonein lonein lonefp lonefn 0 lpf
vlonecm lonecm 0 dc {vdd/2}
ilonebias vdd loneib dc {ibservo}
xlone lonefp lonefn lonesvp lonesvn lonecm loneib vdd 0 servo
* servo output to main input
.csparam referral={cdsl/cin}

.control
op
noise v(outp,outn) vep lin 21 3k 5k
setplot noise1
let density = mean(inoise_spectrum)
* spectra for the datasheet's noise density curve
wrdata noise_floor.dat inoise_spectrum
let white_floor_uvrms = density*sqrt(99.5)*1e6
noise v(lonesvp,lonesvn) vlone dec 20 0.5 100
setplot noise3
let servo_in = onoise_spectrum*referral
wrdata noise_servo.dat servo_in
setplot noise4
let servo_baseband_uvrms = onoise_total*referral*1e6
let white_floor_uvrms = noise1.white_floor_uvrms
let density = noise1.density
let noise_uvrms = sqrt(white_floor_uvrms^2 + servo_baseband_uvrms^2)
print density white_floor_uvrms servo_baseband_uvrms noise_uvrms
.endc
.end
