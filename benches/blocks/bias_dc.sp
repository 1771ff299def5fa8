bias outputs and vcm into diode loads
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

x1 ibias ibm ibs ibd ibc vcm vdd 0 bias

* output loads
* each diode sits below a copy of vshift, so one sweep moves every output pin
vshift shift 0 0
vsm ibm am 0
vss ibs as 0
vsd ibd ad 0
vsc ibc ac 0
esm am lm shift 0 1
ess as ls shift 0 1
esd ad ld shift 0 1
esc ac lc shift 0 1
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
echo "ibm_ua = $&ibm_ua"
echo "ibs_ua = $&ibs_ua"
echo "ibd_ua = $&ibd_ua"
echo "ibc_ua = $&ibc_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vcm_error_mv = $&vcm_error_mv"
print v(ibm) v(ibias) v(x1.nr) v(x1.nm) v(x1.gp) v(x1.gc) v(x1.sm)
print @n.x1.xmr1.nsg13_hv_nmos[vgs] @n.x1.xmr2.nsg13_hv_nmos[vgs]
print @n.x1.xmp1.nsg13_hv_pmos[vgs] @n.x1.xmp2.nsg13_hv_pmos[vgs] @n.x1.xmpm1.nsg13_hv_pmos[vds] @n.x1.xmpm2.nsg13_hv_pmos[vds]
print @n.x1.xmpm1.nsg13_hv_pmos[vdss] @n.x1.xmpm2.nsg13_hv_pmos[vdss] @n.x1.xmpm1.nsg13_hv_pmos[cdd]

* output current over the load range
* the pins are swept together from below 0.5 v to above 1.5 v at every corner
dc vshift -0.4 1.0 10m
let ibm_low_a = -1
let ibm_high_a = -1
meas dc ibm_low_a find i(vsm) when v(ibm)=0.5
meas dc ibm_high_a find i(vsm) when v(ibm)=1.5
if ibm_low_a < 0
  echo "bias_dc: ibm never crossed 0.5 v"
  quit 1
end
if ibm_high_a < 0
  echo "bias_dc: ibm never crossed 1.5 v"
  quit 1
end
let ibm_low_ua = ibm_low_a * 1e6
let ibm_high_ua = ibm_high_a * 1e6
let out_error_pct = 100 * max(abs(ibm_low_a - 1u), abs(ibm_high_a - 1u)) / 1u
echo "ibm_low_ua = $&ibm_low_ua"
echo "ibm_high_ua = $&ibm_high_ua"
echo "out_error_pct = $&out_error_pct"
.endc
.end
