.subckt pres a b w

* back-to-back pair, gates on the middle node
* two fingers of 0.3 um leak twice what one 0.6 um device does, so the unit
* reaches 7.0 gohm at the fast corner with 0.25 ff from a to b
* the outer ends sit on the shared inner diffusion, which keeps the junction
* of b to the well at 0.25 ff instead of 0.37 ff
xp1 a m m w sg13_hv_pmos w=0.6u l=0.45u ng=2
xp2 b m m w sg13_hv_pmos w=0.6u l=0.45u ng=2
.ends
