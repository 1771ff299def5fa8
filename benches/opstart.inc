* operating-point start
* the channel does not converge from the default start, so every node gets a
* nodeset from a held-chopper transient at the bench's corner (told apart by
* its supply) and offset; make opstart writes the files, and a corner or
* offset without one fails
.if (abs(vdd - 3.3) < 0.01 && abs(voff) < 0.01)
.include benches/opstart/typical_0mv.inc
.include benches/opstart/typical_0mv_lone.inc
.elseif (abs(vdd - 3.3) < 0.01 && abs(voff - 0.3) < 0.01)
.include benches/opstart/typical_300mv.inc
.include benches/opstart/typical_300mv_lone.inc
.elseif (abs(vdd - 3.3) < 0.01 && abs(voff - 0.5) < 0.01)
.include benches/opstart/typical_500mv.inc
.include benches/opstart/typical_500mv_lone.inc
.elseif (abs(vdd - 3.0) < 0.01 && abs(voff) < 0.01)
.include benches/opstart/slow_0mv.inc
.include benches/opstart/slow_0mv_lone.inc
.elseif (abs(vdd - 3.0) < 0.01 && abs(voff - 0.3) < 0.01)
.include benches/opstart/slow_300mv.inc
.include benches/opstart/slow_300mv_lone.inc
.elseif (abs(vdd - 3.0) < 0.01 && abs(voff - 0.5) < 0.01)
.include benches/opstart/slow_500mv.inc
.include benches/opstart/slow_500mv_lone.inc
.elseif (abs(vdd - 3.6) < 0.01 && abs(voff) < 0.01)
.include benches/opstart/fast_0mv.inc
.include benches/opstart/fast_0mv_lone.inc
.elseif (abs(vdd - 3.6) < 0.01 && abs(voff - 0.3) < 0.01)
.include benches/opstart/fast_300mv.inc
.include benches/opstart/fast_300mv_lone.inc
.elseif (abs(vdd - 3.6) < 0.01 && abs(voff - 0.5) < 0.01)
.include benches/opstart/fast_500mv.inc
.include benches/opstart/fast_500mv_lone.inc
.endif

* nodes held only by pseudo-resistors conduct near 1e-16 s at the slow corner
* and rounding moves them by about 0.1 mv between newton iterations, so the
* node voltages are converged to 1 mv
.option vntol=1e-3
