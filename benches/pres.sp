kinetic-lead pres: high-pass corner of cfb and rfb, choppers held

.param voff=0 amp=0 ftone=100 trim=0 held=1 acin=1 ramp=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc

.control
ac dec 40 0.5 20k
let gain = db(v(outp) - v(outn))
let f = real(frequency)
let target = vecmax(gain) - 3
let index = 0
while gain[index] < target
  let index = index + 1
end
if index = 0
  echo "pres: the response starts above its corner, no crossing"
  quit 1
end
let below = index - 1
let corner_hz = f[below]*exp(ln(f[index]/f[below])*(target - gain[below])/(gain[index] - gain[below]))
let midband_db = vecmax(gain)
print midband_db corner_hz
.endc
.end
