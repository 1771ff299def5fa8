trimdac output noise and gate filter corner at full code
vdd vdd 0 {vdd}
iib vdd ib dc 1u ac 1
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vop op 0 0.5
von on 0 0.5
x1 t4 t3 t2 t1 t0 ib op on vdd 0 trimdac

* the output current as a voltage, 1 v per a, for .noise and .ac
hsense sense 0 vop 1

.control
set num_threads=1
op

* corner of the unit current against the input current
ac dec 50 1 100k
let gain = abs(v(sense))
let g0 = gain[0]
let edge = g0 / sqrt(2)
meas ac rc_corner_hz when gain=edge fall=1
echo "rc_corner_hz = $&rc_corner_hz"

* output noise current at code +15
* the chopper moves 4 khz plus and minus 100 hz to the channel's baseband
noise v(sense) iib lin 201 3900 4100
setplot noise1
let density = onoise_spectrum
let noise_op_4k_pa = density[100] * 1e12
let noise_op_band_pa = sqrt(mean(density * density)) * 1e12
echo "noise_op_4k_pa = $&noise_op_4k_pa"
echo "noise_op_band_pa = $&noise_op_band_pa"
.endc
.end
