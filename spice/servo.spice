.subckt servo inp inn outp outn vcm ib vdd vss

* rint, four units a side: 150 gohm at typical and 28 gohm at fast, both at
* 70 c (pres bench)
xrp1 inp rp1 inp pres
xrp2 rp1 rp2 inp pres
xrp3 rp2 rp3 inp pres
xrp4 rp3 sump inp pres
xrn1 inn rn1 inn pres
xrn2 rn1 rn2 inn pres
xrn3 rn2 rn3 inn pres
xrn4 rn3 sumn inn pres

* cint, 110 pf a side: rint's current noise integrates on it, and at the fast
* corner (rint 28 gohm) 80 pf left 0.93 uvrms of it at the channel input;
* 110 pf brings that to 0.67. it also sets the servo corner
xcip outp sump cap_cmim w=270.8u l=270.8u
xcin outn sumn cap_cmim w=270.8u l=270.8u

* integrator: outp falls while inp is above inn
xota sump sumn outn outp vcm ib vdd vss ota_servo
.ends
