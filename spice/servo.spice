.subckt servo inp inn outp outn vcm ib vdd vss

* rint, four units a side: 150 gohm at typical and 28 gohm at fast, both at
* 70 c (pres bench)
xrp1 inp rp1 pres
xrp2 rp1 rp2 pres
xrp3 rp2 rp3 pres
xrp4 rp3 sump pres
xrn1 inn rn1 pres
xrn2 rn1 rn2 pres
xrn3 rn2 rn3 pres
xrn4 rn3 sumn pres

* cint, 110 pf a side: rint's current noise integrates on it, and at the fast
* corner (rint 28 gohm) 80 pf left 0.93 uvrms of it at the channel input;
* 110 pf brings that to 0.67. it also sets the servo corner
xcip outp sump cap_cmim w=270.8u l=270.8u
xcin outn sumn cap_cmim w=270.8u l=270.8u

* reservoir, 80 pf across the outputs
* holds the servo output while cdsl takes its edge charge. with 40 pf the
* droop reached the summing nodes through cint as edges of about 100 mV, and
* rint's end units rectified them: about 3 pa into cint at the slow corner
* and 500 mv, which walked the output by 0.3 mv a clock period
xcres outp outn cap_cmim w=231u l=231u

* integrator: outp falls while inp is above inn
xota sump sumn outn outp vcm ib vdd vss ota_servo

* estimated wire loads
* summing nodes, 100 um at 0.1 ff/um; servo outputs to chdsl, 300 um
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f

.ends
