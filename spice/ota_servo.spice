.subckt ota_servo inp inn outp outn vcm ib vdd vss

* bias
* quarter of the main ota's current density; 100 um sinks for low 1/f noise and offset
xmb0 ib ib vss vss sg13_hv_nmos w=12.5u l=100u
xmb1 vbp ib vss vss sg13_hv_nmos w=12.5u l=100u
xmb2 vbp vbp vdd vdd sg13_hv_pmos w=20u l=40u
xmb3 vbc vbp vdd vdd sg13_hv_pmos w=10u l=40u
xmb4 vbc vbc vss vss sg13_hv_nmos w=0.6u l=24u
xmb5 vbpc ib vss vss sg13_hv_nmos w=6.25u l=100u
xmb6 vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=16u

* input pair and tail
* 2 ua tail; 8000 um2 a device for 1/f noise at baseband, because this
* integrator is not chopped and its noise reaches the input through cdsl/cin
xmt tail vbp vdd vdd sg13_hv_pmos w=20u l=40u
xmi1 fp inp tail tail sg13_hv_pmos w=400u l=20u ng=20
xmi2 fn inn tail tail sg13_hv_pmos w=400u l=20u ng=20

* sinks
* long, so their 1/f noise and offset stay below the pair's; the cmfb halves
* stop at 142 um because 200 um put enough gate on cmx to take the cm margin
* to 52 degrees at fast
xms1 fp ib vss vss sg13_hv_nmos w=3.1u l=100u
xms2 fn ib vss vss sg13_hv_nmos w=3.1u l=100u
xmk1 fp cmx vss vss sg13_hv_nmos w=9.8u l=142u
xmk2 fn cmx vss vss sg13_hv_nmos w=9.8u l=142u

* cascodes and loads
* loads at 80 um: at 40 um they carried nearly half the baseband noise. they
* are split in two fingers because the single finger left the slow operating
* point without a solution
xmnc1 bp vbc fp vss sg13_hv_nmos w=4u l=1u
xmnc2 bn vbc fn vss sg13_hv_nmos w=4u l=1u
xmpc1 ap vbpc tp vdd sg13_hv_pmos w=4u l=1u
xmpc2 an vbpc tn vdd sg13_hv_pmos w=4u l=1u
xml1 tp vbp vdd vdd sg13_hv_pmos w=12u l=80u ng=2
xml2 tn vbp vdd vdd sg13_hv_pmos w=12u l=80u ng=2

* floating class-ab sources
xmfp1 bp vbfp ap vdd sg13_hv_pmos w=1u l=2u
xmfn1 ap vbfn bp vss sg13_hv_nmos w=0.5u l=2u
xmfp2 bn vbfp an vdd sg13_hv_pmos w=1u l=2u
xmfn2 an vbfn bn vss sg13_hv_nmos w=0.5u l=2u

* translinear references
xmq1 q1 q1 vdd vdd sg13_hv_pmos w=2u l=1u
xmq2 vbfp vbfp q1 vdd sg13_hv_pmos w=1.33u l=1u
xmq3 vbfp ib vss vss sg13_hv_nmos w=6.25u l=100u
xmr1 r1 r1 vss vss sg13_hv_nmos w=1u l=1u
xmr2 vbfn vbfn r1 vss sg13_hv_nmos w=0.67u l=1u
xmr3 vbfn vbp vdd vdd sg13_hv_pmos w=10u l=40u

* output stages
* four times the first cut's width (about 4.5 ua quiescent a side): every
* clock edge takes 6 pc a side from the reservoir through cdsl, and the
* stage must put it back within about 2 us; narrower, the edge charge pumped
* the chopped domain at the fast corner until the output was a square wave
xmop1 outp ap vdd vdd sg13_hv_pmos w=24u l=1u ng=4
xmon1 outp bp vss vss sg13_hv_nmos w=12u l=1u ng=2
xmop2 outn an vdd vdd sg13_hv_pmos w=24u l=1u ng=4
xmon2 outn bn vss vss sg13_hv_nmos w=12u l=1u ng=2

* miller compensation
* 11.7 pf a gate; the integrator's feedback factor is near one and the 80 pf
* reservoir puts the output pole near the crossing, so the loop needs four
* times the main ota's 3 pf: the loop's crossing falls to 60 khz, where the
* poles past the first cost 27 degrees, against 48 at 120 khz with 4.9 pf
xcap1 outp ap cap_cmim w=88.3u l=88.3u
xcbp1 outp bp cap_cmim w=88.3u l=88.3u
xcap2 outn an cap_cmim w=88.3u l=88.3u
xcbp2 outn bn cap_cmim w=88.3u l=88.3u

* cmfb
* the outputs swing 1 v each way, past any pair's linear range, so their
* mean is sensed on rhigh, 5 mohm a side, and compared with vcm by one pair
xrsp1 outp sp1 vss rhigh w=0.5u l=153u b=0
xrsp2 sp1 sp2 vss rhigh w=0.5u l=153u b=0
xrsp3 sp2 sp3 vss rhigh w=0.5u l=153u b=0
xrsp4 sp3 sp4 vss rhigh w=0.5u l=153u b=0
xrsp5 sp4 sp5 vss rhigh w=0.5u l=153u b=0
xrsp6 sp5 cms vss rhigh w=0.5u l=153u b=0
xrsn1 outn sn1 vss rhigh w=0.5u l=153u b=0
xrsn2 sn1 sn2 vss rhigh w=0.5u l=153u b=0
xrsn3 sn2 sn3 vss rhigh w=0.5u l=153u b=0
xrsn4 sn3 sn4 vss rhigh w=0.5u l=153u b=0
xrsn5 sn4 sn5 vss rhigh w=0.5u l=153u b=0
xrsn6 sn5 cms vss rhigh w=0.5u l=153u b=0
xmct1 cta vbp vdd vdd sg13_hv_pmos w=10u l=40u
xmct2 ctb vbp vdd vdd sg13_hv_pmos w=10u l=40u
xrcd1 cta ctm vss rhigh w=0.5u l=184u b=0
xrcd2 ctm ctb vss rhigh w=0.5u l=184u b=0
xmca cmx cms cta cta sg13_hv_pmos w=4u l=8u
xmcb cmy vcm ctb ctb sg13_hv_pmos w=4u l=8u
xmcx cmx cmx vss vss sg13_hv_nmos w=6.25u l=100u
xmcy cmy cmy vss vss sg13_hv_nmos w=6.25u l=100u

* estimated wire loads at 0.1 ff/um
* folding nodes 100 um across the pair's 20 fingers, cmfb sense and mirror
* 100 um, class-ab gates and outputs 50 um inside the block
cwfp fp vss 10f
cwfn fn vss 10f
cwcms cms vss 10f
cwcmx cmx vss 10f
cwap ap vss 5f
cwan an vss 5f
cwbp bp vss 5f
cwbn bn vss 5f
cwoutp outp vss 5f
cwoutn outn vss 5f

.ends
