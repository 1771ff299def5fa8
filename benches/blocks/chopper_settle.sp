chopper settling on 5 pF
.param vh={vdd}
vdd vdd 0 {vdd}
vap ap 0 {vdd/2+1}
van an 0 {vdd/2-1}

* crossed until 1 us, gap of 20 ns, straight until 3 us, then open
vc2 c2 0 pwl(0 {vh} 1u {vh} 1.002u 0)
vc2b c2b 0 pwl(0 0 1u 0 1.002u {vh})
vc1 c1 0 pwl(0 0 1.02u 0 1.022u {vh} 3u {vh} 3.002u 0)
vc1b c1b 0 pwl(0 {vh} 1.02u {vh} 1.022u 0 3u 0 3.002u {vh})

x1 ap an bp bn c1 c1b c2 c2b vdd 0 chopper
cbp bp 0 5p
cbn bn 0 5p

.options method=gear reltol=1e-4
.tran 0.2n 4u

.control
set num_threads=1
run
let errp = abs(v(bp) - v(ap))
let errn = abs(v(bn) - v(an))
meas tran t_settle_p when errp=1m fall=last from=1.02u to=2.9u
meas tran t_settle_n when errn=1m fall=last from=1.02u to=2.9u
let settle_p_ns = (t_settle_p - 1.021u) / 1n
let settle_n_ns = (t_settle_n - 1.021u) / 1n
meas tran vp_on find v(bp) at=2.99u
meas tran vp_off find v(bp) at=3.9u
meas tran vn_on find v(bn) at=2.99u
meas tran vn_off find v(bn) at=3.9u
let qinj_p_fc = 5p * (vp_off - vp_on) / 1f
let qinj_n_fc = 5p * (vn_off - vn_on) / 1f
echo "settle_p_ns = $&settle_p_ns"
echo "settle_n_ns = $&settle_n_ns"
echo "qinj_p_fc = $&qinj_p_fc"
echo "qinj_n_fc = $&qinj_n_fc"
.endc
.end
