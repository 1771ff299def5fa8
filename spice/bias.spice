.subckt bias ibias ibm ibs ibd ibc vcm vdd vss

* reference diode, cascoded
* vgs 0.71 v at 1 ua on the long device, the pin at 1.54 v
xmr1 ibias ibias nr vss sg13_hv_nmos w=4u l=1u
xmr2 nr nr vss vss sg13_hv_nmos w=4u l=4u

* nmos mirror into the pmos reference
xmn2 nm nr vss vss sg13_hv_nmos w=4u l=4u
xmn1 gc ibias nm vss sg13_hv_nmos w=4u l=1u

* pmos reference, simple cascode
* vsg 0.83 v at 1 ua, 32 um2 a mirror device for matching
xmp1 gp gp vdd vdd sg13_hv_pmos w=8u l=4u
xmp2 gc gc gp vdd sg13_hv_pmos w=8u l=1u

* outputs, 1 ua each
* the stacked diodes copy the drain voltage of xmp1 onto every mirror device,
* which holds each output within 0.03 % from 0.5 to 1.5 v at the slow corner
xmpm1 sm gp vdd vdd sg13_hv_pmos w=8u l=4u
xmpm2 ibm gc sm vdd sg13_hv_pmos w=8u l=1u
xmps1 ss gp vdd vdd sg13_hv_pmos w=8u l=4u
xmps2 ibs gc ss vdd sg13_hv_pmos w=8u l=1u
xmpd1 sd gp vdd vdd sg13_hv_pmos w=8u l=4u
xmpd2 ibd gc sd vdd sg13_hv_pmos w=8u l=1u
xmpc1 sc gp vdd vdd sg13_hv_pmos w=8u l=4u
xmpc2 ibc gc sc vdd sg13_hv_pmos w=8u l=1u

* vcm divider
* two matched halves of 3.9 mohm, 0.42 ua at 3.3 v
xrh1 vdd h1 vss rhigh w=0.5u l=150u b=0
xrh2 h1 h2 vss rhigh w=0.5u l=150u b=0
xrh3 h2 h3 vss rhigh w=0.5u l=150u b=0
xrh4 h3 h4 vss rhigh w=0.5u l=150u b=0
xrh5 h4 h5 vss rhigh w=0.5u l=150u b=0
xrh6 h5 h6 vss rhigh w=0.5u l=150u b=0
xrh7 h6 h7 vss rhigh w=0.5u l=150u b=0
xrh8 h7 vcm vss rhigh w=0.5u l=150u b=0
xrl1 vcm l1 vss rhigh w=0.5u l=150u b=0
xrl2 l1 l2 vss rhigh w=0.5u l=150u b=0
xrl3 l2 l3 vss rhigh w=0.5u l=150u b=0
xrl4 l3 l4 vss rhigh w=0.5u l=150u b=0
xrl5 l4 l5 vss rhigh w=0.5u l=150u b=0
xrl6 l5 l6 vss rhigh w=0.5u l=150u b=0
xrl7 l6 l7 vss rhigh w=0.5u l=150u b=0
xrl8 l7 vss vss rhigh w=0.5u l=150u b=0

* vcm filter
* 1 pf to each rail keeps vcm at vdd/2 through supply steps and, with the
* 2 mohm source, puts a 40 khz pole on the divider noise
xcv1 vcm vss cap_cmim w=26u l=26u
xcv2 vdd vcm cap_cmim w=26u l=26u

* estimated wire loads
* 500 um from the pin, 200 um to each block at 0.1 ff/um
cwibias ibias vss 50f
cwibm ibm vss 20f
cwibs ibs vss 20f
cwibd ibd vss 20f
cwibc ibc vss 20f
cwvcm vcm vss 20f

.ends
