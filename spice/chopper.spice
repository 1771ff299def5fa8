.subckt chopper ap an bp bn c1 c1b c2 c2b vdd vss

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
