* settled start for a transient that does not test start-up
* the operating point with the clock in phase 1 is the held-chopper state,
* which is already the settled chopped state; the nodesets lead ngspice to it.
* only the electrodes are set: their 47 nF start at the drop that the input
* chopper's current makes across 51 kohm, because their 2.4 ms relaxation
* would otherwise run through the fit. The drop is a sawtooth that jumps at
* every edge, and t = 0 is the middle of phase 1, where it passes its mean,
* as does the triangle that it puts on cfb. The held operating point is true
* for both there. The earlier start, just after an edge with the electrodes
* at the sawtooth's value there, froze 12.6 mV of chopped-domain dc on cfb at
* 300 mV, which the ripple fit then read as ripple. dielec is the correction
* that a preset search measures on the running chopper
.include benches/opstart.inc
.param dropelec={(ielec+dielec)*relec}
.param vinp0={vdd/2+voff/2-dropelec} vinn0={vdd/2-voff/2+dropelec}
.ic v(inp)={vinp0} v(inn)={vinn0}
