.subckt pres a b

* back-to-back pair, gates and well on the middle node
* two fingers of 0.3 um leak twice what one 0.6 um device does, so the unit
* stays in the gigaohms at the fast corner with 0.25 ff from a to b
* the well sits on the middle node, not on an end: a spike on either end can
* forward-bias only a junction that feeds the middle, and that current must
* still pass the other device, which is off. With the well on the driven end,
* a downward output spike opened the virtual-ground junction straight into cfb
xp1 a mid mid mid sg13_hv_pmos w=0.6u l=0.45u ng=2
xp2 b mid mid mid sg13_hv_pmos w=0.6u l=0.45u ng=2
.ends
