clkgen phases, gap and supply current
.param vh={vdd}
vdd vdd 0 {vdd}
iib vdd ib dc 1u
vclk clkin 0 pulse(0 {vh} 10u 5n 5n 125u 250u)
rclk clkin clk 1k
x1 clk ib c1 c1b c2 c2b vdd 0 clkgen

* six chopper units and wiring per phase
vap ap 0 {vdd/2+1}
van an 0 {vdd/2-1}
xl1 ap an b1p b1n c1 c1b c2 c2b vdd 0 chopper
xl2 ap an b2p b2n c1 c1b c2 c2b vdd 0 chopper
xl3 ap an b3p b3n c1 c1b c2 c2b vdd 0 chopper
xl4 ap an b4p b4n c1 c1b c2 c2b vdd 0 chopper
xl5 ap an b5p b5n c1 c1b c2 c2b vdd 0 chopper
xl6 ap an b6p b6n c1 c1b c2 c2b vdd 0 chopper
cb1p b1p 0 5p
cb1n b1n 0 5p
cb2p b2p 0 5p
cb2n b2n 0 5p
cb3p b3p 0 5p
cb3n b3n 0 5p
cb4p b4p 0 5p
cb4n b4n 0 5p
cb5p b5p 0 5p
cb5n b5n 0 5p
cb6p b6p 0 5p
cb6n b6n 0 5p
cw1 c1 0 0.3p
cw1b c1b 0 0.3p
cw2 c2 0 0.3p
cw2b c2b 0 0.3p

.options method=gear reltol=1e-4
.tran 1n 760u
.save v(clk) v(c1) v(c1b) v(c2) v(c2b) i(vdd)

.control
set num_threads=1
run
let vh = v(c1b)[0] + v(c1)[0]
let vm = vh / 2
let v10 = 0.1 * vh
let v90 = 0.9 * vh

* clock rising edge at 510 us, falling at 635 us
meas tran t_c2_fall when v(c2)=vm fall=1 from=505u to=520u
meas tran t_c1_rise when v(c1)=vm rise=1 from=505u to=520u
meas tran t_c1_fall when v(c1)=vm fall=1 from=630u to=645u
meas tran t_c2_rise when v(c2)=vm rise=1 from=630u to=645u
let gap_rise_ns = (t_c1_rise - t_c2_fall) / 1n
let gap_fall_ns = (t_c2_rise - t_c1_fall) / 1n

* complement skew
meas tran t_c1b_rise when v(c1b)=vm rise=1 from=630u to=645u
meas tran t_c1b_fall when v(c1b)=vm fall=1 from=505u to=520u
meas tran t_c2b_rise when v(c2b)=vm rise=1 from=505u to=520u
meas tran t_c2b_fall when v(c2b)=vm fall=1 from=630u to=645u
let skew1_off_ns = (t_c1b_rise - t_c1_fall) / 1n
let skew1_on_ns = (t_c1b_fall - t_c1_rise) / 1n
let skew2_off_ns = (t_c2b_rise - t_c2_fall) / 1n
let skew2_on_ns = (t_c2b_fall - t_c2_rise) / 1n

* edge times, 10 to 90 %
meas tran t1 when v(c1)=v10 rise=1 from=505u to=520u
meas tran t2 when v(c1)=v90 rise=1 from=505u to=520u
meas tran t3 when v(c1)=v90 fall=1 from=630u to=645u
meas tran t4 when v(c1)=v10 fall=1 from=630u to=645u
meas tran t5 when v(c1b)=v90 fall=1 from=505u to=520u
meas tran t6 when v(c1b)=v10 fall=1 from=505u to=520u
let c1_rise_ns = (t2 - t1) / 1n
let c1_fall_ns = (t4 - t3) / 1n
let c1b_fall_ns = (t6 - t5) / 1n

* both complements high inside the gap
meas tran c1b_gap find v(c1b) at={(t_c2_fall + t_c1_rise) / 2}
meas tran c2b_gap find v(c2b) at={(t_c2_fall + t_c1_rise) / 2}

* average over two whole periods, bias current included
meas tran iavg avg i(vdd) from=260u to=760u
let idd_ua = -iavg / 1u

echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "skew1_off_ns = $&skew1_off_ns"
echo "skew1_on_ns = $&skew1_on_ns"
echo "skew2_off_ns = $&skew2_off_ns"
echo "skew2_on_ns = $&skew2_on_ns"
echo "c1_rise_ns = $&c1_rise_ns"
echo "c1_fall_ns = $&c1_fall_ns"
echo "c1b_fall_ns = $&c1b_fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
