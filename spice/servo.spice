.subckt servo inp inn outp outn vcm ib vdd vss

* rint, about 170 gohm a side
xrp1 inp rp1 inp pres
xrp2 rp1 rp2 inp pres
xrp3 rp2 rp3 inp pres
xrp4 rp3 sump inp pres
xrn1 inn rn1 inn pres
xrn2 rn1 rn2 inn pres
xrn3 rn2 rn3 inn pres
xrn4 rn3 sumn inn pres

* cint, 80 pF a side: sets the rint noise and the servo corner
xcip outp sump cap_cmim w=230.9u l=230.9u
xcin outn sumn cap_cmim w=230.9u l=230.9u

* integrator: outp falls while inp is above inn
xota sump sumn outn outp vcm ib vdd vss ota_servo
.ends
