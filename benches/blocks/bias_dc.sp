bias outputs and vcm into diode loads
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

x1 ibias ibm ibs ibd ibc vcm vdd 0 bias

vsm ibm lm 0
vss ibs ls 0
vsd ibd ld 0
vsc ibc lc 0
xlm lm lm 0 0 sg13_hv_nmos w=2u l=4u
xls ls ls 0 0 sg13_hv_nmos w=2u l=4u
xld ld ld 0 0 sg13_hv_nmos w=2u l=4u
xlc lc lc 0 0 sg13_hv_nmos w=2u l=4u

.control
set num_threads=1
op
let ibm_ua = i(vsm) * 1e6
let ibs_ua = i(vss) * 1e6
let ibd_ua = i(vsd) * 1e6
let ibc_ua = i(vsc) * 1e6
let outs_ua = ibm_ua + ibs_ua + ibd_ua + ibc_ua
let idd_bias_ua = -i(vdd) * 1e6 - outs_ua
let vcm_error_mv = (v(vcm) - v(vdd) / 2) * 1e3
print ibm_ua ibs_ua ibd_ua ibc_ua idd_bias_ua vcm_error_mv v(vcm) v(ibias) v(x1.nr) v(x1.nm) v(ibm) v(x1.gp) v(x1.gc) v(x1.sm)
.endc
.end
