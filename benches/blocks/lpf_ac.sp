lpf corner, gain and output resistance into the sampling load
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vd d 0 dc 0 ac 1
ep inp cm d 0 0.5
en inn cm d 0 -0.5

x1 inp inn outp outn 0 lpf

* sampling capacitor of the next stage
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u

* test current for the output resistance, off in the transfer run
iout 0 outp dc 0 ac 0
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1

op
print v(outp) v(outn)
let kelvin_op = v(kelvin)
set kelvin = $&kelvin_op

ac dec 100 1 100k
let gain = db(v(outp) - v(outn))
let f = real(frequency)
let dc_gain_db = gain[0]
let target = dc_gain_db - 3
let last = length(gain) - 1
let index = 0
while (gain[index] > target) & (index < last)
  let index = index + 1
end
if gain[index] > target
  echo "lpf_ac: no -3 dB crossing below 100 khz"
  quit 1
end
if index = 0
  echo "lpf_ac: the response starts below its corner"
  quit 1
end
let below = index - 1
let corner_hz = f[below] * exp(ln(f[index] / f[below]) * (target - gain[below]) / (gain[index] - gain[below]))
echo "dc_gain_db = $&dc_gain_db"
echo "corner_hz = $&corner_hz"

* output resistance at 0.1 hz, where the capacitors are open
alter @vd[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 0.1 0.1
let rout_mohm = real(v(outp)) / 1e6
echo "rout_mohm = $&rout_mohm"
set rout = $&rout_mohm

* thermal noise of the rhigh chains at 1 hz against 4kT of the output resistance
alter @vd[acmag] = 1
alter @iout[acmag] = 0
noise v(outp, outn) vd dec 10 1 1k
setplot previous
let onoise_1hz = onoise_spectrum[0]
let expected = sqrt(4 * 1.380649e-23 * $kelvin * 2 * $rout * 1e6)
let noise_ratio = onoise_1hz / expected
echo "noise_ratio = $&noise_ratio"
.endc
.end
