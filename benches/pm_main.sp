kinetic-lead pm_main: main ota loop gain by voltage and current injection

.param voff=0 amp=0 ftone=100 trim=0 held=1 acin=0 ramp=0 dvservo=0
.include benches/servo_dc.inc
.include benches/channel_probe.inc
.include benches/channel.inc
.include benches/opstart.inc

.control
set wr_singlescale
alterparam pvdm=0.5
reset
ac dec 20 1 100meg
let tv = -(v(xch.drvp) - v(xch.drvn))/(v(outp) - v(outn))
wrdata dm_v.dat tv

alterparam pvdm=0
alterparam pidm=0.5
reset
ac dec 20 1 100meg
let ia = i(v.xch.vprobep) - i(v.xch.vproben)
let ti = ia/(1 - ia)
wrdata dm_i.dat ti

alterparam pidm=0
alterparam pvref=1
reset
ac dec 20 1 100meg
let h = (v(xch.drvp) + v(xch.drvn))/(2*v(xch.vref))
wrdata cm_h.dat h
.endc
.end
