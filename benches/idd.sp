kinetic-lead idd: supply current with the clock running

.param voff=0.3 amp=0 ftone=100 trim=0 held=0 acin=0 ramp=0 dvservo=0 dielec=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/settled.inc

.save i(vsupply)
.control
tran 0.5u 1m
meas tran isupply avg i(vsupply) from=0.25m to=1m
* the bench reference is drawn from the same supply
let idd_ua = -isupply*1e6
print idd_ua
.endc
.end
