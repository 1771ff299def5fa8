clkgen phases, gap and supply current
vdd vdd 0 {vdd}
iib vdd ib dc 1u
vclk clkin 0 pulse(0 {vdd} 5u 5n 5n 125u 250u)
rclk clkin clk 1k
x1 clk ib c1 c1b c2 c2b vdd 0 clkgen

* six chopper units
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

* internal chopper of the main ota
vfold fold 0 {vdd/2}
xm1 fold c1b fold 0 sg13_hv_nmos w=4u l=0.45u
xm2 fold c1b fold 0 sg13_hv_nmos w=4u l=0.45u
xm3 fold c2b fold 0 sg13_hv_nmos w=4u l=0.45u
xm4 fold c2b fold 0 sg13_hv_nmos w=4u l=0.45u

* wiring
cw1 c1 0 0.3p
cw1b c1b 0 0.3p
cw2 c2 0 0.3p
cw2b c2b 0 0.3p

* second copy powered up by a 10 us ramp
vramp vr 0 pwl(0 0 10u {vdd})
iib2 vr ibr dc 1u
x2 clk ibr r1 r1b r2 r2b vr 0 clkgen
cr1 r1 0 0.3p
cr1b r1b 0 0.3p
cr2 r2 0 0.3p
cr2b r2b 0 0.3p

.tran 20n 265u 0 100n
.save v(vdd) v(clk) v(c1) v(c1b) v(c2) v(c2b) i(vdd) v(r1) v(r1b) v(r2) v(r2b)

.control
set num_threads=1
run
let vh = v(vdd)[0]
let vm = vh / 2
let v10 = 0.1 * vh
let v90 = 0.9 * vh

* clock rises at 5 us and 255 us, falls at 130 us
meas tran t_c2_fall when v(c2)=vm fall=1 from=254u to=265u
meas tran t_c1_rise when v(c1)=vm rise=1 from=254u to=265u
meas tran t_c1_fall when v(c1)=vm fall=1 from=129u to=140u
meas tran t_c2_rise when v(c2)=vm rise=1 from=129u to=140u
let gap_rise_ns = (t_c1_rise - t_c2_fall) / 1n
let gap_fall_ns = (t_c2_rise - t_c1_fall) / 1n

* complement skew
meas tran t_c1b_fall when v(c1b)=vm fall=1 from=254u to=265u
meas tran t_c2b_rise when v(c2b)=vm rise=1 from=254u to=265u
meas tran t_c1b_rise when v(c1b)=vm rise=1 from=129u to=140u
meas tran t_c2b_fall when v(c2b)=vm fall=1 from=129u to=140u
let skew1_on_ns = (t_c1b_fall - t_c1_rise) / 1n
let skew1_off_ns = (t_c1b_rise - t_c1_fall) / 1n
let skew2_on_ns = (t_c2b_fall - t_c2_rise) / 1n
let skew2_off_ns = (t_c2b_rise - t_c2_fall) / 1n

* edge times, 10 to 90 %
meas tran t_a when v(c1)=v10 rise=1 from=254u to=265u
meas tran t_b when v(c1)=v90 rise=1 from=254u to=265u
meas tran t_c when v(c1)=v90 fall=1 from=129u to=140u
meas tran t_d when v(c1)=v10 fall=1 from=129u to=140u
let c1_rise_ns = (t_b - t_a) / 1n
let c1_fall_ns = (t_d - t_c) / 1n
meas tran t_e when v(c1b)=v90 fall=1 from=254u to=265u
meas tran t_f when v(c1b)=v10 fall=1 from=254u to=265u
meas tran t_g when v(c1b)=v10 rise=1 from=129u to=140u
meas tran t_h when v(c1b)=v90 rise=1 from=129u to=140u
let c1b_fall_ns = (t_f - t_e) / 1n
let c1b_rise_ns = (t_h - t_g) / 1n
meas tran t_i when v(c2)=v10 rise=1 from=129u to=140u
meas tran t_j when v(c2)=v90 rise=1 from=129u to=140u
meas tran t_k when v(c2)=v90 fall=1 from=254u to=265u
meas tran t_l when v(c2)=v10 fall=1 from=254u to=265u
let c2_rise_ns = (t_j - t_i) / 1n
let c2_fall_ns = (t_l - t_k) / 1n
meas tran t_m when v(c2b)=v90 fall=1 from=129u to=140u
meas tran t_n when v(c2b)=v10 fall=1 from=129u to=140u
meas tran t_o when v(c2b)=v10 rise=1 from=254u to=265u
meas tran t_p when v(c2b)=v90 rise=1 from=254u to=265u
let c2b_fall_ns = (t_n - t_m) / 1n
let c2b_rise_ns = (t_p - t_o) / 1n

* c1b and c2b never both low
let both_low = v(c1b) + v(c2b)
let cb_sum_min = vecmin(both_low)

* ramped copy, summed error of all phases, clock high then low then high
let ramp_err = 0
foreach tc 60u 180u 262u
  meas tran q1 find v(r1) at=$tc
  meas tran q1b find v(r1b) at=$tc
  meas tran q2 find v(r2) at=$tc
  meas tran q2b find v(r2b) at=$tc
  meas tran qclk find v(clk) at=$tc
  if qclk > vm
    let ramp_err = ramp_err + abs(vh - q1) + abs(q1b) + abs(q2) + abs(vh - q2b)
  else
    let ramp_err = ramp_err + abs(q1) + abs(vh - q1b) + abs(vh - q2) + abs(q2b)
  end
end
let ramp_err_mv = ramp_err / 1m

* one whole period, bias included
meas tran iavg avg i(vdd) from=5u to=255u
let idd_ua = -iavg / 1u

echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "skew1_on_ns = $&skew1_on_ns"
echo "skew1_off_ns = $&skew1_off_ns"
echo "skew2_on_ns = $&skew2_on_ns"
echo "skew2_off_ns = $&skew2_off_ns"
echo "c1_rise_ns = $&c1_rise_ns"
echo "c1_fall_ns = $&c1_fall_ns"
echo "c1b_rise_ns = $&c1b_rise_ns"
echo "c1b_fall_ns = $&c1b_fall_ns"
echo "c2_rise_ns = $&c2_rise_ns"
echo "c2_fall_ns = $&c2_fall_ns"
echo "c2b_rise_ns = $&c2b_rise_ns"
echo "c2b_fall_ns = $&c2b_fall_ns"
echo "cb_sum_min = $&cb_sum_min"
echo "ramp_err_mv = $&ramp_err_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
