.subckt ota inp inn outp outn fp fn c1b c2b vcm ib vdd vss

* bias
* the 20 um nmos set the sink density, vov about 0.4 v at 1 ua
xmb0 ib ib vss vss sg13_hv_nmos w=3.25u l=20u
xmb1 vbp ib vss vss sg13_hv_nmos w=3.25u l=20u
xmb2 vbp vbp vdd vdd sg13_hv_pmos w=4u l=8u
xmb3 vbc vbp vdd vdd sg13_hv_pmos w=4u l=8u
* long diode puts the cascode sources near 0.5 v, above the sinks' vdsat
xmb4 vbc vbc vss vss sg13_hv_nmos w=1.2u l=24u
xmb5 vbpc ib vss vss sg13_hv_nmos w=3.25u l=20u
xmb6 vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u

* input pair and tail
* 16 ua tail; each side 8 ua, gm 149 us, gm/id 19
* 600 um2 a device keeps the 1/f corner below the chopping frequency
xmt tail vbp vdd vdd sg13_hv_pmos w=64u l=8u ng=8
xmi1 fp inp tail tail sg13_hv_pmos w=300u l=2u ng=10
xmi2 fn inn tail tail sg13_hv_pmos w=300u l=2u ng=10

* sinks
* fixed part 3.2 ua, below the 4 ua load, so a pair cut off by a high input
* common mode cannot latch the outputs high
* cmfb part 8.8 ua; gm of both together is 0.42 gm1 at vov 0.4 v
xms1 fp ib vss vss sg13_hv_nmos w=9.75u l=20u
xms2 fn ib vss vss sg13_hv_nmos w=9.75u l=20u
xmk1 fp cmx vss vss sg13_hv_nmos w=13.5u l=10u
xmk2 fn cmx vss vss sg13_hv_nmos w=13.5u l=10u

* folding chopper
* straight while c2b is high, crossed while c1b is high; both conduct in the
* gaps, because opening a current chopper at the folding nodes spikes them
xmsw1 fp c2b cp vss sg13_hv_nmos w=2u l=0.45u
xmsw2 fn c2b cn vss sg13_hv_nmos w=2u l=0.45u
xmsw3 fp c1b cn vss sg13_hv_nmos w=2u l=0.45u
xmsw4 fn c1b cp vss sg13_hv_nmos w=2u l=0.45u

* cascodes and loads
* loads 4 ua at vov 0.35 v, gm 0.13 gm1
* the loads sit after the folding chopper, so their 1/f noise stays at
* baseband: 2048 um2 a device (16 times 16/8) brings each from 1.0 to 0.25 uv
* at the ota input from 0.5 to 100 hz
xmnc1 bp vbc cp vss sg13_hv_nmos w=20u l=1u ng=2
xmnc2 bn vbc cn vss sg13_hv_nmos w=20u l=1u ng=2
xmpc1 ap vbpc tp vdd sg13_hv_pmos w=16u l=1u ng=2
xmpc2 an vbpc tn vdd sg13_hv_pmos w=16u l=1u ng=2
xml1 tp vbp vdd vdd sg13_hv_pmos w=64u l=32u ng=8
xml2 tn vbp vdd vdd sg13_hv_pmos w=64u l=32u ng=8

* floating class-ab sources
xmfp1 bp vbfp ap vdd sg13_hv_pmos w=4u l=1u
xmfn1 ap vbfn bp vss sg13_hv_nmos w=2u l=1u
xmfp2 bn vbfp an vdd sg13_hv_pmos w=4u l=1u
xmfn2 an vbfn bn vss sg13_hv_nmos w=2u l=1u

* translinear references
xmq1 q1 q1 vdd vdd sg13_hv_pmos w=2u l=1u
xmq2 vbfp vbfp q1 vdd sg13_hv_pmos w=1.33u l=1u
xmq3 vbfp ib vss vss sg13_hv_nmos w=3.25u l=20u
xmr1 r1 r1 vss vss sg13_hv_nmos w=1u l=1u
xmr2 vbfn vbfn r1 vss sg13_hv_nmos w=0.67u l=1u
xmr3 vbfn vbp vdd vdd sg13_hv_pmos w=4u l=8u

* output stages
* 6.7 ua quiescent a side
xmop1 outp ap vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmon1 outp bp vss vss sg13_hv_nmos w=6u l=1u
xmop2 outn an vdd vdd sg13_hv_pmos w=12u l=1u ng=2
xmon2 outn bn vss vss sg13_hv_nmos w=6u l=1u

* miller compensation
* 3 pf a gate; the loop crosses at 30 khz with a feedback factor of 1/127
xcap1 outp ap cap_cmim w=44u l=44u
xcbp1 outp bp cap_cmim w=44u l=44u
xcap2 outn an cap_cmim w=44u l=44u
xcbp2 outn bn cap_cmim w=44u l=44u

* cmfb
* 2 ua a pair into a 2 ua diode; the diode current keeps the pole at cmx
* above 2 mhz, and the long pair sets the loop's crossing near 0.6 mhz
xmct1 ct1 vbp vdd vdd sg13_hv_pmos w=8u l=8u
xmct2 ct2 vbp vdd vdd sg13_hv_pmos w=8u l=8u
xmca1 cmx outp ct1 ct1 sg13_hv_pmos w=4u l=8u
xmca2 cmy vcm ct1 ct1 sg13_hv_pmos w=4u l=8u
xmcb1 cmx outn ct2 ct2 sg13_hv_pmos w=4u l=8u
xmcb2 cmy vcm ct2 ct2 sg13_hv_pmos w=4u l=8u
xmcx cmx cmx vss vss sg13_hv_nmos w=3.25u l=10u
xmcy cmy cmy vss vss sg13_hv_nmos w=3.25u l=10u

.ends
