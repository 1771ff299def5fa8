kinetic-lead restart: the chopped domain restarted with the servo settled

* the ripple command (kinetic_lead/trim.py) drives this deck with uic, as
* after an overload or a power-up: supply and electrode sources ramp from 0
* in 10 us with the clock running, and every node starts at 0 V except the
* three states that outlive such an event
.param voff=0.3 amp=0 ftone=100 trim=0 held=0 acin=0 ramp=1 dvservo=0 dielec=0 vtrimgate=2.6
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc

* electrodes at their dc drop, ep and en at 0
.param dropelec={(ielec+dielec)*relec}
.ic v(inp)={-dropelec} v(inn)={dropelec}

* servo integrator at its settled charge
* each cint holds half the servo output. its plates are split around 0 V
* because a plate at -0.6 V would forward-bias the unpowered output devices'
* junctions and bleed the charge away. every kit mim has an inner node
* behind 55 mohm on its top plate, which uic would start at 0 and so
* discharge the capacitor; it gets its plate's value
.ic v(xch.svp)={vservo/4} v(xch.xservo.sump)={-vservo/4}
.ic v(xch.svn)={-vservo/4} v(xch.xservo.sumn)={vservo/4}
.ic v(xch.xservo.xcip.1)={vservo/4} v(xch.xservo.xcin.1)={-vservo/4}
.ic v(xch.xservo.xcres.1)={vservo/4}

* trim dac's filtered gate at its operating point for the code
* its 29.4 pf go to vdd, so the preset is the charge: the gate starts below
* 0 v and the supply ramp lifts it. the ripple command sets vtrimgate so
* that the gate lands at its operating point past the ramp, and adds the
* .ic lines of the filter's mim inner nodes, whose names the extracted
* netlist sets
.ic v(xch.xtrim.vbf)={vtrimgate-vdd}

.save v(xch.xtrim.vbf) v(outp) v(outn) v(xch.vgp) v(xch.vgn) v(inp) v(inn) v(ep) v(en) v(xch.svp) v(xch.svn)
.end
