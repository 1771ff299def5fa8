kinetic-lead residual: servo equilibrium input after the filter, settled on 300 mV of electrode offset

* a lone servo driven through the filter; the fixture holds its output at the
* preset, and kinetic_lead/residual.py finds the input at which the fixture's
* differential current is zero from the operating points printed here
.param voff=0.3 dvservo=0 vina=-1m vinb=1m ibservo=1u
.include benches/preset.inc
.include spice/servo.spice
.include benches/opstart_lone.inc
.csparam vina={vina} vinb={vinb} vservo={vservo}

* filter drive, the main ota's outputs
.param vin=0
vdrivep lonedrvp 0 dc {vdd/2+vin/2}
vdriven lonedrvn 0 dc {vdd/2-vin/2}
xlonefilter lonedrvp lonedrvn lonefp lonefn 0 lpf

* lone servo with ideal reference and bias
vlonecm lonecm 0 dc {vdd/2}
ilonebias vdd loneib dc {ibservo}
xlone lonefp lonefn lonesvp lonesvn lonecm loneib vdd 0 servo
vsupply vdd 0 dc {vdd}

* dc fixture across each cint, as in benches/servo_dc.inc
* the product servo has none, so the fixture reaches its summing nodes by
* their flattened names. Its resistors are 0.5 tohm, not 0.5 gohm, because
* only operating points are taken here; with 0.5 gohm the coarse pair
* stopped 28 uv (input-referred) off at the fast corner
rfixp lonesvp fixp 0.5t noisy=0
lfixp fixp fixq 1T
vfixp fixq fixr dc {vservo/2}
efixp fixr fixt fixcm 0 1
rfixr fixt xlone.sump 0.5t noisy=0
rfixn lonesvn fixn 0.5t noisy=0
lfixn fixn fixm 1T
vfixn fixm fixs dc {-vservo/2}
efixn fixs fixu fixcm 0 1
rfixs fixu xlone.sumn 0.5t noisy=0

* common mode of the fixture
* the summing nodes' common mode is free in the servo, held only through
* rint, so the fixture sources share an offset fixcm that drives the sum of
* both fixture currents into fixcm alone, and so to zero. Fixed sources
* drove about 7 fa of common mode through rint at typical, which rint's
* mismatch turns into a differential error
ffixcm 0 fixcm poly(2) vfixp vfixn 0 1 1
rfixcm fixcm 0 1e30

.control
set numdgt=12

* each input at two current tolerances
* the figure comes from the fine pair (a, b), and the coarse pair (c, d)
* shows how far newton's last steps still move it. abstol below about
* 5e-16 a and vntol below opstart.inc's 1 mv do not converge at the slow
* corner. At typical, 1 uv of vntol moved the figure by 0.23 uv
alterparam vin=$&vina
reset
option abstol=1e-15
op
let vin_a = v(lonedrvp) - v(lonedrvn)
let sum_a = v(xlone.sump) - v(xlone.sumn)
let sv_a = v(lonesvp) - v(lonesvn)
let ifixp_a = i(lfixp)
let ifixn_a = i(lfixn)
print vin_a sum_a sv_a ifixp_a ifixn_a
destroy all

alterparam vin=$&vinb
reset
option abstol=1e-15
op
let vin_b = v(lonedrvp) - v(lonedrvn)
let sum_b = v(xlone.sump) - v(xlone.sumn)
let sv_b = v(lonesvp) - v(lonesvn)
let ifixp_b = i(lfixp)
let ifixn_b = i(lfixn)
print vin_b sum_b sv_b ifixp_b ifixn_b
destroy all

alterparam vin=$&vina
reset
option abstol=1e-13
op
let vin_c = v(lonedrvp) - v(lonedrvn)
let sum_c = v(xlone.sump) - v(xlone.sumn)
let sv_c = v(lonesvp) - v(lonesvn)
let ifixp_c = i(lfixp)
let ifixn_c = i(lfixn)
print vin_c sum_c sv_c ifixp_c ifixn_c
destroy all

alterparam vin=$&vinb
reset
option abstol=1e-13
op
let vin_d = v(lonedrvp) - v(lonedrvn)
let sum_d = v(xlone.sump) - v(xlone.sumn)
let sv_d = v(lonesvp) - v(lonesvn)
let ifixp_d = i(lfixp)
let ifixn_d = i(lfixn)
print vin_d sum_d sv_d ifixp_d ifixn_d
destroy all

print vservo
.endc
.end
