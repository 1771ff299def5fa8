ota loop gain, noise and current, choppers held in phase 1
.include benches/blocks/ota_ac.inc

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
