* the main ota in its channel network, choppers held in phase 1: the circuit
* of the ota_ac and ota_noise_split benches
.param cinb=20p cfbb=200f cdslb=5p
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 0
iib vdd ib 1u
vc1b c1b 0 0
vc2b c2b 0 {vdd}
xo vgp vgq outp outn fp fn c1b c2b vcm ib vdd 0 ota

* input network
vnoise vgp vgpi dc 0 ac 0
vsig sig 0 dc 0 ac 0
cinp vgpi sig {cinb}
cinn vgq 0 {cinb}
cdslp vgpi 0 {cdslb}
cdsln vgq 0 {cdslb}

* feedback through the loop break: dc closed by 1 TH, ac driven from the injection
cfbp fbp vgq {cfbb}
cfbn fbn vgpi {cfbb}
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

