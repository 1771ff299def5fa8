trimdac output current over codes at the corner
vdd vdd 0 {vdd}
iib vdd ib dc 1u
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vop op 0 0.5
von on 0 0.5
x1 t4 t3 t2 t1 t0 ib op on vdd 0 trimdac

* one device of the main input pair as built, 8 ua of its 16 ua tail
* the level shift holds its drain 1.2 v under the gate, near the folding node's bias
iin dr 0 8u
vlev gi dr 1.2
xin dr gi vdd vdd sg13_hv_pmos w=300u l=2u ng=10

* a 1e16 ohm shunt on every node lets the extracted gate filter's eighty segments
* converge when a group gate moves from vdd to vbf; it moves no current above 0.3 fa
.option rshunt=1e16

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = "$&vsup"

* each op opens a new plot, so results are carried in shell variables
* every code at the simulator's temperature, which the corner sets
set codes = ( -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set first = 1
set stepmin = 1e9
set stepmax = -1e9
foreach code $codes
  let c = abs($code)
  let level4 = ($code lt 0) * $supply
  let level3 = floor(c / 8) * $supply
  let level2 = (floor(c / 4) - 2 * floor(c / 8)) * $supply
  let level1 = (floor(c / 2) - 2 * floor(c / 4)) * $supply
  let level0 = (c - 2 * floor(c / 2)) * $supply
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let iop = i(vop) * 1e9
  let ion = i(von) * 1e9
  let iout = iop - ion
  if $code lt 0
    echo "iout_na_m$&c = $&iout"
  else
    echo "iout_na_$code = $&iout"
  end
  if $first = 0
    let step = iout - $previous
    if step lt $stepmin
      set stepmin = "$&step"
    end
    if step gt $stepmax
      set stepmax = "$&step"
    end
  end
  set previous = "$&iout"
  set first = 0
  if $code = 0
    let izero = abs(iop) + abs(ion)
    set izero = "$&izero"
  end
  if $code = 15
    let idd = -i(vdd) * 1e6 - 6
    set idd = "$&idd"
    let gm1 = @n.xin.nsg13_hv_pmos[gm]
    set gm1 = "$&gm1"
    set iplus = "$&iop"
  end
  if $code = -15
    set iminus = "$&ion"
  end
end

* mean step over the 30 steps, input-referred lsb and worst steps
let lsb_na = ($iplus + $iminus) / 30
let lsb_mv = lsb_na * 1e-9 / $gm1 * 1e3
let gm1_us = $gm1 * 1e6
let step_min = $stepmin / lsb_na
let step_max = $stepmax / lsb_na
echo "lsb_na = $&lsb_na"
echo "lsb_mv = $&lsb_mv"
echo "gm1_us = $&gm1_us"
echo "step_min_lsb = $&step_min"
echo "step_max_lsb = $&step_max"
echo "code0_na = $izero"
echo "idd_full_ua = $idd"

* output compliance at full code
alter vt4 dc = 0
alter vt3 dc = $supply
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
alter vop dc = 0.3
op
let ilow = i(vop)
set ilow = "$&ilow"
alter vop dc = 0.9
op
let comply_op_pct = ($ilow - i(vop)) / i(vop) * 100
echo "comply_op_pct = $&comply_op_pct"

alter vop dc = 0.5
alter vt4 dc = $supply
alter von dc = 0.3
op
let ilow = i(von)
set ilow = "$&ilow"
alter von dc = 0.9
op
let comply_on_pct = ($ilow - i(von)) / i(von) * 100
echo "comply_on_pct = $&comply_on_pct"
.endc
.end
