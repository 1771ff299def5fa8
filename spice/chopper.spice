.subckt chopper ap an bp bn c1 c1b c2 c2b vdd vss

* transmission gates, minimum length for the least channel charge per edge.
* nmos 0.6 um and pmos 1.2 um, twice as wide for its lower mobility, so that
* the two halves' on-resistances and edge charges roughly balance near mid
* supply. One unit drives cdsl (5 pF); the input chopper is four units in
* parallel so that it settles cin (20 pF) with the same time constant.

* straight, phase 1
xn1 ap c1 bp vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp1 ap c1b bp vdd sg13_hv_pmos w=1.2u l=0.45u ng=1
xn2 an c1 bn vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp2 an c1b bn vdd sg13_hv_pmos w=1.2u l=0.45u ng=1

* crossed, phase 2
xn3 ap c2 bn vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp3 ap c2b bn vdd sg13_hv_pmos w=1.2u l=0.45u ng=1
xn4 an c2 bp vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp4 an c2b bp vdd sg13_hv_pmos w=1.2u l=0.45u ng=1

.ends
