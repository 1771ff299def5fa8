.subckt lpf inp inn outp outn vss

* positive side
* 20 segments of 497 kohm make 9.95 mohm, which with 29.8 pf here and the
* 2 pf sampling load puts the pole at 500 hz
xrp1 inp p1 vss rhigh w=0.5u l=153.5u b=0
xrp2 p1 p2 vss rhigh w=0.5u l=153.5u b=0
xrp3 p2 p3 vss rhigh w=0.5u l=153.5u b=0
xrp4 p3 p4 vss rhigh w=0.5u l=153.5u b=0
xrp5 p4 p5 vss rhigh w=0.5u l=153.5u b=0
xrp6 p5 p6 vss rhigh w=0.5u l=153.5u b=0
xrp7 p6 p7 vss rhigh w=0.5u l=153.5u b=0
xrp8 p7 p8 vss rhigh w=0.5u l=153.5u b=0
xrp9 p8 p9 vss rhigh w=0.5u l=153.5u b=0
xrp10 p9 p10 vss rhigh w=0.5u l=153.5u b=0
xrp11 p10 p11 vss rhigh w=0.5u l=153.5u b=0
xrp12 p11 p12 vss rhigh w=0.5u l=153.5u b=0
xrp13 p12 p13 vss rhigh w=0.5u l=153.5u b=0
xrp14 p13 p14 vss rhigh w=0.5u l=153.5u b=0
xrp15 p14 p15 vss rhigh w=0.5u l=153.5u b=0
xrp16 p15 p16 vss rhigh w=0.5u l=153.5u b=0
xrp17 p16 p17 vss rhigh w=0.5u l=153.5u b=0
xrp18 p17 p18 vss rhigh w=0.5u l=153.5u b=0
xrp19 p18 p19 vss rhigh w=0.5u l=153.5u b=0
xrp20 p19 outp vss rhigh w=0.5u l=153.5u b=0
xcp outp vss cap_cmim w=141u l=141u

* negative side
xrn1 inn n1 vss rhigh w=0.5u l=153.5u b=0
xrn2 n1 n2 vss rhigh w=0.5u l=153.5u b=0
xrn3 n2 n3 vss rhigh w=0.5u l=153.5u b=0
xrn4 n3 n4 vss rhigh w=0.5u l=153.5u b=0
xrn5 n4 n5 vss rhigh w=0.5u l=153.5u b=0
xrn6 n5 n6 vss rhigh w=0.5u l=153.5u b=0
xrn7 n6 n7 vss rhigh w=0.5u l=153.5u b=0
xrn8 n7 n8 vss rhigh w=0.5u l=153.5u b=0
xrn9 n8 n9 vss rhigh w=0.5u l=153.5u b=0
xrn10 n9 n10 vss rhigh w=0.5u l=153.5u b=0
xrn11 n10 n11 vss rhigh w=0.5u l=153.5u b=0
xrn12 n11 n12 vss rhigh w=0.5u l=153.5u b=0
xrn13 n12 n13 vss rhigh w=0.5u l=153.5u b=0
xrn14 n13 n14 vss rhigh w=0.5u l=153.5u b=0
xrn15 n14 n15 vss rhigh w=0.5u l=153.5u b=0
xrn16 n15 n16 vss rhigh w=0.5u l=153.5u b=0
xrn17 n16 n17 vss rhigh w=0.5u l=153.5u b=0
xrn18 n17 n18 vss rhigh w=0.5u l=153.5u b=0
xrn19 n18 n19 vss rhigh w=0.5u l=153.5u b=0
xrn20 n19 outn vss rhigh w=0.5u l=153.5u b=0
xcn outn vss cap_cmim w=141u l=141u

* estimated wire loads
* 200 um to the sampling stage at 0.1 ff/um
cwoutp outp vss 20f
cwoutn outn vss 20f

.ends
