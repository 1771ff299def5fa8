kinetic-lead startup: supply ramped in 10 us, no preset

.param voff=0 amp=0 ftone=100 trim=0 held=0 acin=0 ramp=1 dvservo=0
.include spice/servo.spice
.include spice/channel.spice
.include benches/channel.inc

.save v(outp) v(outn) v(xch.svp) v(xch.svn) v(xch.vcm)
.control
tran 0.5u 500u uic
let main_cm = (v(outp) + v(outn))/2 - v(xch.vcm)
let servo_cm = (v(xch.svp) + v(xch.svn))/2 - v(xch.vcm)
meas tran main_error find main_cm at=500u
meas tran servo_error find servo_cm at=500u
let cm_error_mv = 1000*max(abs(main_error), abs(servo_error))
print main_error servo_error cm_error_mv
.endc
.end
