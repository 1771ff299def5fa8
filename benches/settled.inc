* settled start for a transient that does not test start-up
* the operating point with the clock in phase 1 is the held-chopper state,
* which is already the settled chopped state; the nodesets lead ngspice to it.
* only the electrodes are set: their 47 nF start at the drop that the input
* chopper's current makes across 51 kohm, because their 2.4 ms relaxation
* would otherwise run through the fit. The drop is a sawtooth that jumps at
* every edge by the charge of a half period; t = 0 stands just after a
* phase-1 edge that the start does not simulate, so the preset is the
* sawtooth's value there, half a jump above its mean. Started at the mean, the
* output drifted by 10 mV over the 10 ms fit. dielec is the correction that
* a preset search measures on the running chopper
.include benches/opstart.inc
.param dropelec={(ielec+dielec)*(relec+1/(4*fch*celec))}
.param vinp0={vdd/2+voff/2-dropelec} vinn0={vdd/2-voff/2+dropelec}
.ic v(inp)={vinp0} v(inn)={vinn0}
