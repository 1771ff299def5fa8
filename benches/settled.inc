* settled electrodes for a transient that does not test start-up; the servo
* output is held by the fixture in benches/servo_dc.inc
.ic v(inp)={vdd/2+voff/2-ielec*relec} v(inn)={vdd/2-voff/2+ielec*relec}
