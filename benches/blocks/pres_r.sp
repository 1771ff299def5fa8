pres small-signal resistance and capacitance around vcm
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vd d 0 0
ea ad cm d 0 0.5
vac a ad dc 0 ac 1
eb bd cm d 0 -0.5
vsense bd b 0

x1 a b pres

.options gmin=1e-18 abstol=1e-18

.control
set num_threads=1

op
print @n.x1.xp1.nsg13_hv_pmos[ids] @n.x1.xp1.nsg13_hv_pmos[vth] @n.x1.xp1.nsg13_hv_pmos[cgg]
show n.x1.xp2.nsg13_hv_pmos : cjd cjs cgs cgd

* resistance from the current into b
* secants over 20 mV, because the slow corner's currents of 0.1 fA make a point derivative noisy
dc vd -0.2 0.2 1m
let ib = -i(vsense)
let im11 = 1
let im09 = 1
let im01 = 1
let ip01 = 1
let ip09 = 1
let ip11 = 1
meas dc im11 find ib at=-0.11
meas dc im09 find ib at=-0.09
meas dc im01 find ib at=-0.01
meas dc ip01 find ib at=0.01
meas dc ip09 find ib at=0.09
meas dc ip11 find ib at=0.11
let unset = abs(im11) + abs(im09) + abs(im01) + abs(ip01) + abs(ip09) + abs(ip11)
if unset > 0.5
  echo "pres_r: a current measure failed"
  quit 1
end
let r0 = 0.02 / (ip01 - im01)
let r0_gohm = r0 / 1e9
let rp_gohm = 0.02 / (ip11 - ip09) / 1e9
let rm_gohm = 0.02 / (im09 - im11) / 1e9
let corner_hz = 1 / (2 * pi * r0 * 200f)
echo "r0_gohm = $&r0_gohm"
echo "rp_gohm = $&rp_gohm"
echo "rm_gohm = $&rm_gohm"
echo "corner_hz = $&corner_hz"

* capacitance from a to b, b held
ac lin 1 1meg 1meg
let cab_ff = -imag(i(vsense)) / (2 * pi * 1e6) * 1e15
echo "cab_ff = $&cab_ff"
.endc
.end
