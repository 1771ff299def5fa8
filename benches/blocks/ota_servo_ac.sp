servo ota gain, integrator loop, noise and current
.param vodc=1.0
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 0
iib vdd ib 1u
xo sump sumn outp outn vcm ib vdd 0 ota_servo

* input side: rint chains from the filter outputs, held at vcm
vfp fltp 0 dc {vdd/2} ac 0
vfn fltn 0 dc {vdd/2} ac 0
xrp1 fltp rp1 pres
xrp2 rp1 rp2 pres
xrp3 rp2 rp3 pres
xrp4 rp3 sump pres
xrn1 fltn rn1 pres
xrn2 rn1 rn2 pres
xrn3 rn2 rn3 pres
xrn4 rn3 sumn pres

* cint 110 pF behind the loop break; the integrator takes outp back to sumn
lbrkp outp brkp 1e12
lbrkn outn brkn 1e12
xcip brkp sumn cap_cmim w=270.8u l=270.8u
xcin brkn sump cap_cmim w=270.8u l=270.8u
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5
cinjp injp brkp 1
cinjn injn brkn 1

* dc fixture across cint: 1 TH and a source that puts the outputs at vcm +- vodc
* the noiseless 1 gohm in series lets the operating point converge; it
* carries no dc current
lfixp brkp fixp 1e12
rfixp fixp fixq 1g noisy=0
vfixp fixq sumn dc {vodc}
lfixn brkn fixn 1e12
rfixn fixn fixm 1g noisy=0
vfixn fixm sump dc {-vodc}

* load: the servo's 80 pF reservoir, and cdsl through its chopper, held
* straight, into the main virtual ground
xcres outp outn cap_cmim w=231u l=231u
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}
xchdsl outp outn dsp dsn c1 c1b c2 c2b vdd 0 chopper
xcdslp dsp vgm cap_cmim w=57.7u l=57.7u
xcdsln dsn vgm cap_cmim w=57.7u l=57.7u
vvg vgm 0 {vdd/2}

* open-loop copy for the input noise: dc closed through 1 TH, signal through 1 F
xq qp qn qop qon vcm ib2 vddq 0 ota_servo
iib2 vddq ib2 1u
vddq vddq 0 {vdd}
vnin nin 0 dc 0 ac 0
cqp nin qp 1
cqn qn 0 1
lqp qon qlp 1e12
rqp qlp qrp 1g noisy=0
vqp qrp qp dc {-vodc}
lqn qop qln 1e12
rqn qln qrn 1g noisy=0
vqn qrn qn dc {vodc}

.control
set num_threads=1
* the rint chains' inner nodes conduct near 1e-16 s at the slow corner, so
* rounding moves them by about 0.1 mv between newton iterations: the
* operating point is taken to 1 mv on each node voltage
option vntol=1e-3
* 1e16 ohm from every node to ground: with the reservoir on the outputs the
* operating point failed at fast without it; at slow, where it converges either way,
* the gain moves by under 0.001 dB
option rshunt=1e16
op
let idd_ua = -i(vdd)*1e6 - 1
let outp_v = v(outp) - v(vcm)
let outn_v = v(outn) - v(vcm)
let qout_v = v(qop) - v(qon)
let gm1_us = @n.xo.xmi1.nsg13_hv_pmos[gm]*1e6
print idd_ua outp_v outn_v qout_v gm1_us

noise v(qop,qon) vnin dec 20 0.5 100
let vn_uvrms = inoise_total*1e6
print vn_uvrms
setplot noise1
let vn_1hz_nv = inoise_spectrum[6]*1e9
let vn_100hz_nv = inoise_spectrum[46]*1e9
print frequency[6] frequency[46] vn_1hz_nv vn_100hz_nv

ac lin 1 1m 1m
let aol = (v(outp)-v(outn))/(v(sump)-v(sumn))
let gain_db = db(aol)
print gain_db

* the loop sweeps start at 10 hz: the solver keeps the pivot order it picks
* at the first frequency, and one picked at 1 mhz let the loop gain climb
* again above a few hundred hz, so the 0 db crossing went unfound at slow
ac dec 20 10 100meg
let tdm = -(v(outp)-v(outn))/(v(brkp)-v(brkn))
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
meas ac dm_ugf_hz when tdb=0 fall=1
meas ac dm_phase find tph at=dm_ugf_hz
let dm_deg = 180 + dm_phase
print dm_deg

alter vinjp ac=0
alter vinjn ac=0
alter vcm ac=1
ac dec 20 10 100meg
let hcm = (v(outp)+v(outn))/2
let tcm = hcm/(1-hcm)
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac cm_ugf_hz when tcdb=0 fall=1
meas ac cm_phase find tcph at=cm_ugf_hz
let cm_deg = 180 + cm_phase
print cm_deg

.endc
.end
