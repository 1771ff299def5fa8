kinetic-lead spike: servo output droop and the voltage across rfb at the clock edges

.param voff=0.3 amp=0 ftone=100 trim=0 held=0 acin=0 ramp=0 dvservo=0 dielec=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/settled.inc

.save v(xch.svp) v(xch.svn) v(xch.fbp) v(xch.fbn) v(xch.vgp) v(xch.vgn) v(outp) v(outn)
.control
set numdgt=16
tran 0.1u 0.75m
* judged over the last two clock periods, four edges
let servo = v(xch.svp) - v(xch.svn)
meas tran servo_mean avg servo from=0.25m to=0.75m
meas tran servo_high max servo from=0.25m to=0.75m
meas tran servo_low min servo from=0.25m to=0.75m
let droop_pct = 100*(servo_high - servo_low)/abs(servo_mean)
* rfb sees its chopped output side against the virtual ground
let across_p = v(xch.fbn) - v(xch.vgp)
let across_n = v(xch.fbp) - v(xch.vgn)
meas tran across_p_high max across_p from=0.25m to=0.75m
meas tran across_p_low min across_p from=0.25m to=0.75m
meas tran across_n_high max across_n from=0.25m to=0.75m
meas tran across_n_low min across_n from=0.25m to=0.75m
let spike_mv = 1000*max(max(abs(across_p_high), abs(across_p_low)), max(abs(across_n_high), abs(across_n_low)))
let out = v(outp) - v(outn)
meas tran out_mean avg out from=0.25m to=0.75m
let out_mean_mv = 1000*out_mean
print servo_mean out_mean_mv droop_pct spike_mv
.endc
.end
