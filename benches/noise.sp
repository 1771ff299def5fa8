kinetic-lead noise: white floor near 4 kHz with the choppers held

.param voff=0 amp=0 ftone=100 trim=0 held=1 acin=1 ramp=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc

.control
op
noise v(outp,outn) vep lin 21 3k 5k
setplot noise1
let density = mean(inoise_spectrum)
let noise_uvrms = density*sqrt(99.5)*1e6
print density noise_uvrms
.endc
.end
