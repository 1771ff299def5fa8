kinetic-lead pres: high-pass corner of cfb and rfb, choppers held, and the servo corner that rint gives

.param voff=0 amp=0 ftone=100 trim=0 held=1 acin=1 ramp=0 dvservo=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/opstart.inc

* lone rint chain
* four units, both ends at mid supply
vrinta rinta 0 dc {vdd/2} ac 1
xri1 rinta ri1 pres
xri2 ri1 ri2 pres
xri3 ri2 ri3 pres
xri4 ri3 rintb pres
vrintb rintb 0 dc {vdd/2}
* lone cint, cdsl and cfb
* the sizes of the netlists, so the servo corner takes the corner's capacitance
vcint cinta 0 dc 0 ac 1
xcint cinta 0 cap_cmim w=270.8u l=270.8u
vcdsl cdsla 0 dc 0 ac 1
xcdsl cdsla 0 cap_cmim w=57.7u l=57.7u
vcfb cfba 0 dc 0 ac 1
xcfb cfba 0 cap_cmim w=11.5u l=11.5u
vcin cina 0 dc 0 ac 1
xcin cina 0 cap_cmim w=115.4u l=115.4u
* lone rfb units at the peak that a 1 mv tone at 40 db puts across each
* side's rfb (50 mv), either sign; the behavioural model takes their chord
* resistance
.param vrfbpeak=50m
.csparam vrfbpeak={vrfbpeak}
vrfbhi rfbhi 0 dc {vdd/2+vrfbpeak}
xrfbhi rfbhi rfbmid pres
vrfblo rfblo 0 dc {vdd/2-vrfbpeak}
xrfblo rfblo rfbmid pres
vrfbmid rfbmid 0 dc {vdd/2}

.control
op
* chord resistance of one rfb unit: the mean of the two currents' magnitudes
let rfb_chord_gohm = 2*vrfbpeak/(abs(i(vrfbhi)) + abs(i(vrfblo)))/1e9
print rfb_chord_gohm
ac dec 40 1m 20k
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
* rint at the lowest frequency
let rint_gohm = real(1/i(vrintb))[0]/1e9
* capacitances at 1 khz
let k = 0
while f[k] < 1000
  let k = k + 1
end
let cint = -imag(i(vcint))[k]/(2*pi*f[k])
let cdsl = -imag(i(vcdsl))[k]/(2*pi*f[k])
let cfb = -imag(i(vcfb))[k]/(2*pi*f[k])
let cin = -imag(i(vcin))[k]/(2*pi*f[k])
* servo loop gain (cdsl/cfb)/(s rint cint) crosses one here
let servo_corner_hz = (cdsl/cfb)/(2*pi*rint_gohm*1e9*cint)
print midband_db corner_hz rint_gohm servo_corner_hz cint cdsl cfb cin
.endc
.end
