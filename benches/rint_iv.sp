kinetic-lead rint_iv: dc current of one pres unit, for the chain of four that rint is

* a unit's gates and well sit on its own middle node, so its current follows
* the voltage across it alone, and a chain of four identical units passes
* the unit's current at a quarter of the chain's voltage. a chain solved
* directly loses its operating point at femtoamperes on the floating nodes
vmid mid 0 dc {vdd/2}
vacross a mid dc 0
xunit a b pres
vend b mid dc 0

.csparam top={vdd/8}
.csparam vdd_v={vdd}
.option gmin=1e-18 abstol=1e-18

.control
set num_threads=1
set wr_singlescale
let step = top/40
dc vacross -$&top $&top $&step
wrdata rint_iv.dat i(vend)
let imax = vecmax(abs(i(vend)))
echo "imax = $&imax"
echo "vdd_v = $&const.vdd_v"
.endc
.end
