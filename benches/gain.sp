kinetic-lead gain: 1 mV at 100 Hz on 300 mV of electrode offset

* the gain command (kinetic_lead/gain.py) drives this deck in one ngspice
* process: short runs without the tone find the electrode and servo presets
* on the channel itself, then the tone run is fitted
.param voff=0.3 amp=1m ftone=100 trim=0 held=0 acin=0 ramp=0 dvservo=0 dielec=0
.include benches/servo_dc.inc
.include spice/channel.spice
.include benches/channel.inc
.include benches/settled.inc

.save v(outp) v(outn) v(xch.vgp) v(xch.vgn) v(inp) v(inn) v(ep) v(en) v(xch.xtrim.vbf)
.end
