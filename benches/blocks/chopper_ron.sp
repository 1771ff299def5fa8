chopper on-resistance over input voltage
vdd vdd 0 {vdd}
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}

* bp held 1 mV below ap, an-bn idle at mid-rail
vin ap 0 1.5
eb bx 0 ap 0 1
vdrop bx bp 1m
vinn an 0 1.5
rbn bn an 1meg
x1 ap an bp bn c1 c1b c2 c2b vdd 0 chopper
.dc vin 0 {vdd} 0.02

.control
set num_threads=1
run
let ron = abs(1m / i(vdrop)) / 1k
meas dc ron_max_kohm max ron from=0.5 to=2.5
meas dc ron_min_kohm min ron from=0.5 to=2.5
meas dc ron_mid_kohm find ron at=1.5
meas dc ron_rail_kohm max ron
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "ron_rail_kohm = $&ron_rail_kohm"
.endc
.end
