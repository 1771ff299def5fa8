ota loop gain, noise and current, choppers held in phase 1
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 0
iib vdd ib 1u
vc1b c1b 0 0
vc2b c2b 0 {vdd}
xo vgp vgq outp outn fp fn c1b c2b vcm ib vdd 0 ota

* input network
vnoise vgp vgpi dc 0 ac 0
vsig sig 0 dc 0 ac 0
cinp vgpi sig 20p
cinn vgq 0 20p
cdslp vgpi 0 5p
cdsln vgq 0 5p

* feedback through the loop break: dc closed by 1 TH, ac driven from the injection
cfbp fbp vgq 200f
cfbn fbn vgpi 200f
lrfbp fbp vgq 1e12
lrfbn fbn vgpi 1e12
lbrkp outp fbp 1e12
lbrkn outn fbn 1e12
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5
cbrkp injp fbp 1
cbrkn injn fbn 1

* loads: output filter with its sampling capacitors, the feedback
* capacitors mirrored onto the outputs, chopper and wiring
xfilter outp outn fltp fltn 0 lpf
xcsp fltp 0 cap_cmim w=36.5u l=36.5u
xcsn fltn 0 cap_cmim w=36.5u l=36.5u
cfbloadp outp 0 200f
cfbloadn outn 0 200f
cwp outp 0 0.3p
cwn outn 0 0.3p

.control
set num_threads=1
* no device probes: the extracted netlist renumbers the transistors
op
let idd_ua = -i(vdd)*1e6
let outcm = (v(outp)+v(outn))/2
let outdm = v(outp)-v(outn)
print idd_ua outcm outdm

ac dec 40 1 100meg
let tdm = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
meas ac dm_ugf_hz when tdb=0 fall=1
meas ac dm_phase find tph at=dm_ugf_hz
meas ac dm_dc_db find tdb at=1
let dm_deg = 180 + dm_phase
print dm_deg

alter vinjp ac=0
alter vinjn ac=0
alter vcm ac=1
ac dec 40 1 100meg
let hcm = (v(outp)+v(outn))/2
let tcm = hcm/(1-hcm)
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac cm_ugf_hz when tcdb=0 fall=1
meas ac cm_phase find tcph at=cm_ugf_hz
let cm_deg = 180 + cm_phase
print cm_deg

alter vcm ac=0
noise v(outp,outn) vnoise lin 1 4k 4k
let vn_ota_nv = inoise_spectrum*1e9
print vn_ota_nv
noise v(outp,outn) vsig lin 1 4k 4k
let vn_cin_nv = inoise_spectrum*1e9
print vn_cin_nv
.endc
.end
