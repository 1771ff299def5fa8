* servo with its dc fixture, for every bench that starts settled: the servo's
* only feedback runs through capacitors, so each cint gets 1 TH in series with
* a dc source that holds the settled output (over 100 times the impedance of
* cint from 0.5 Hz up). In a transient the inductor's current stays frozen, so
* the servo still integrates. The noiseless 1 gohm in series carries no dc
* current and lets the operating point converge; it is split in halves at both
* ends of the inductor and source, because a branch current solved next to a
* node that .ic pins is exact only to a few microamperes, and the inductor
* would freeze that error (with mismatch, 0.18 uA through 1 gohm stopped the
* first time step). Probes at the ota outputs are zero unless a loop-gain
* bench drives them.
.param svdm=0 svcm=0 sidm=0 sicm=0 svref=0

.subckt servo inp inn outp outn vcm ib vdd vss

xrp1 inp rp1 pres
xrp2 rp1 rp2 pres
xrp3 rp2 rp3 pres
xrp4 rp3 sump pres
xrn1 inn rn1 pres
xrn2 rn1 rn2 pres
xrn3 rn2 rn3 pres
xrn4 rn3 sumn pres

xcip outp sump cap_cmim w=270.8u l=270.8u
xcin outn sumn cap_cmim w=270.8u l=270.8u

* reservoir, 80 pf across the outputs
* holds the servo output while cdsl takes its edge charge. with 40 pf the
* droop reached the summing nodes through cint as edges of about 100 mV, and
* rint's end units rectified them: about 3 pa into cint at the slow corner
* and 500 mv, which walked the output by 0.3 mv a clock period
xcres outp outn cap_cmim w=231u l=231u

xota sump sumn drvn drvp vref ib vdd vss ota_servo
* common-mode reference step for the cmfb loop: outcm/vref = T/(1 + T)
vprobecm vref vcm dc 0 ac {svref}

vprobep outp drvp dc 0 ac {svcm+svdm}
vproben outn drvn dc 0 ac {svcm-svdm}
iprobep 0 outp dc 0 ac {sicm+sidm}
iproben 0 outn dc 0 ac {sicm-sidm}

rfixp outp fixp 0.5g noisy=0
lfixp fixp fixq 1T
vfixp fixq fixr dc {vservo/2}
rfixr fixr sump 0.5g noisy=0
rfixn outn fixn 0.5g noisy=0
lfixn fixn fixm 1T
vfixn fixm fixs dc {-vservo/2}
rfixs fixs sumn 0.5g noisy=0

* estimated wire loads
* summing nodes, 100 um at 0.1 ff/um; servo outputs to chdsl, 300 um
cwsump sump vss 10f
cwsumn sumn vss 10f
cwoutp outp vss 30f
cwoutn outn vss 30f

.ends
