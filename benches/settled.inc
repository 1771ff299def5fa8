* settled state for a transient that does not test start-up.
* The channel's dc operating point does not converge from ngspice's default
* start (see the design failures note), so every node that only capacitors or
* pseudo-resistors hold is pinned by .ic for the operating point; the pins are
* released at t = 0. The servo output is held by the fixture in
* benches/servo_dc.inc. The pinned operating point leaves the servo ota's
* internal nodes off their settled values, and its output moves by up to a
* volt while it recovers; the main ota's inputs are therefore held at mid
* supply by two ideal switches until 150 us, so that this step cannot drive
* the main outputs into the rails and the pseudo-resistors (whose resistance
* falls steeply above a few hundred millivolts) cannot bleed the charge on
* cin and cfb. The fits start at 2 ms.
.param vmid={vdd/2}
.param vinp0={vmid+voff/2-ielec*relec} vinn0={vmid-voff/2+ielec*relec}
* electrodes and the input chopper's side of cin
.ic v(inp)={vinp0} v(inn)={vinn0} v(xch.chp)={vinp0} v(xch.chn)={vinn0}
* ota inputs, outputs, feedback side of cfb, filter and sampling capacitors
.ic v(xch.vgp)={vmid} v(xch.vgn)={vmid} v(xch.vcm)={vmid}
.ic v(outp)={vmid} v(outn)={vmid} v(xch.fbp)={vmid} v(xch.fbn)={vmid}
.ic v(fltp)={vmid} v(fltn)={vmid}
* pseudo-resistor middles
.ic v(xch.xrfbp.m)={vmid} v(xch.xrfbn.m)={vmid}
* servo: cint holds the settled output, cdsl the same through chdsl
.ic v(xch.svp)={vmid+vservo/2} v(xch.svn)={vmid-vservo/2}
.ic v(xch.dsp)={vmid+vservo/2} v(xch.dsn)={vmid-vservo/2}
.ic v(xch.xservo.sump)={vmid} v(xch.xservo.sumn)={vmid}
.ic v(xch.xservo.rp1)={vmid} v(xch.xservo.rp2)={vmid} v(xch.xservo.rp3)={vmid}
.ic v(xch.xservo.rn1)={vmid} v(xch.xservo.rn2)={vmid} v(xch.xservo.rn3)={vmid}
.ic v(xch.xservo.xrp1.m)={vmid} v(xch.xservo.xrp2.m)={vmid}
.ic v(xch.xservo.xrp3.m)={vmid} v(xch.xservo.xrp4.m)={vmid}
.ic v(xch.xservo.xrn1.m)={vmid} v(xch.xservo.xrn2.m)={vmid}
.ic v(xch.xservo.xrn3.m)={vmid} v(xch.xservo.xrn4.m)={vmid}

* hold of the main ota's inputs until 150 us; open, 1e18 ohm
vhold hold 0 pwl(0 1 150u 1 151u 0)
vholdmid holdmid 0 {vmid}
sholdp xch.vgp holdmid hold 0 swhold
sholdn xch.vgn holdmid hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e18
