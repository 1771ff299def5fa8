* settled start for a transient that does not test start-up
* the operating point with the clock in phase 1 is the held-chopper state,
* which is already the settled chopped state; the nodesets lead ngspice to it.
* only the electrodes are set: their 47 nF start at the drop that the input
* chopper's current makes across 51 kohm, because their 2.4 ms relaxation
* would otherwise run through the fit. dielec is the correction that a preset
* search measures on the running chopper
.include benches/opstart.inc
.param vinp0={vdd/2+voff/2-(ielec+dielec)*relec} vinn0={vdd/2-voff/2+(ielec+dielec)*relec}
.ic v(inp)={vinp0} v(inn)={vinn0}
