kinetic-lead pm_servo: servo ota loop gain at its 500 mV settled output

.param voff=0.5 amp=0 ftone=100 trim=0 held=1 acin=0 ramp=0 dvservo=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/opstart.inc

.control
set wr_singlescale
alterparam svdm=0.5
reset
ac dec 20 1 100meg
let tv = -(v(xch.xservo.drvp) - v(xch.xservo.drvn))/(v(xch.svp) - v(xch.svn))
wrdata dm_v.dat tv

alterparam svdm=0
alterparam sidm=0.5
reset
ac dec 20 1 100meg
let ia = i(v.xch.xservo.vprobep) - i(v.xch.xservo.vproben)
let ti = ia/(1 - ia)
wrdata dm_i.dat ti

alterparam sidm=0
alterparam svref=1
reset
ac dec 20 1 100meg
let h = (v(xch.xservo.drvp) + v(xch.xservo.drvn))/(2*v(xch.xservo.vref))
wrdata cm_h.dat h
.endc
.end
