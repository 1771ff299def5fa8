.subckt trimdac t4 t3 t2 t1 t0 ib op on vdd vss

* complements
* minimum inverters, static levels only
xmi4p t4b t4 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmi4n t4b t4 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmi3p t3b t3 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmi3n t3b t3 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmi2p t2b t2 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmi2n t2b t2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmi1p t1b t1 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmi1n t1b t1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmi0p t0b t0 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmi0n t0b t0 vss vss sg13_hv_nmos w=0.5u l=0.45u

* gate step and input diodes
* 1 ua through the rppd gives the fixed 23.6 mv step across the auxiliary pair.
* rppd spreads only 10 % over corners and drifts 170 ppm/k, so the lsb stays put at the input.
xrs ib ibr vss rppd w=1u l=91.5u b=0
* two diodes lift the pair's gates to 1.46 v, eight 1u fingers each for a 1/8 copy
xmd2 ibr ibr nd vss sg13_hv_nmos w=8u l=2u ng=8
xmd1 nd nd vss vss sg13_hv_nmos w=8u l=4u ng=8

* tail bias
* cascoded 1/8 copy, 125 na, gm/id 12 in the pmos mirror
xmt1 nt nd vss vss sg13_hv_nmos w=1u l=4u
xmt2 vbt ibr nt vss sg13_hv_nmos w=1u l=2u
xmt3 vbt vbt vdd vdd sg13_hv_pmos w=2u l=4u
xmt4 tail vbt vdd vdd sg13_hv_pmos w=2u l=4u

* auxiliary pair
* ten 20u/2u fingers in series per side run at the input pair's finger density.
* 62.5 na a side against 6 ua on w/l 100, gm/id 17.9 against 18.2, vsg 0.65 v.
xma1 a1 ib tail tail sg13_hv_pmos w=20u l=2u
xma2 a2 ib a1 tail sg13_hv_pmos w=20u l=2u
xma3 a3 ib a2 tail sg13_hv_pmos w=20u l=2u
xma4 a4 ib a3 tail sg13_hv_pmos w=20u l=2u
xma5 a5 ib a4 tail sg13_hv_pmos w=20u l=2u
xma6 a6 ib a5 tail sg13_hv_pmos w=20u l=2u
xma7 a7 ib a6 tail sg13_hv_pmos w=20u l=2u
xma8 a8 ib a7 tail sg13_hv_pmos w=20u l=2u
xma9 a9 ib a8 tail sg13_hv_pmos w=20u l=2u
xma10 da ib a9 tail sg13_hv_pmos w=20u l=2u
xmb1 b1 ibr tail tail sg13_hv_pmos w=20u l=2u
xmb2 b2 ibr b1 tail sg13_hv_pmos w=20u l=2u
xmb3 b3 ibr b2 tail sg13_hv_pmos w=20u l=2u
xmb4 b4 ibr b3 tail sg13_hv_pmos w=20u l=2u
xmb5 b5 ibr b4 tail sg13_hv_pmos w=20u l=2u
xmb6 b6 ibr b5 tail sg13_hv_pmos w=20u l=2u
xmb7 b7 ibr b6 tail sg13_hv_pmos w=20u l=2u
xmb8 b8 ibr b7 tail sg13_hv_pmos w=20u l=2u
xmb9 b9 ibr b8 tail sg13_hv_pmos w=20u l=2u
xmb10 db ibr b9 tail sg13_hv_pmos w=20u l=2u

* difference current
* 26.5 na out of 49 and 76 na, 16 um2 each for matching, gm/id 17.6
xmn1 da da vss vss sg13_hv_nmos w=2u l=8u
xmn2 db da vss vss sg13_hv_nmos w=2u l=8u
xmn3 db db vss vss sg13_hv_nmos w=2u l=8u
xmn4 vbu db vss vss sg13_hv_nmos w=2u l=8u

* unit reference
* 27.4 na, vsg 0.70 v, gm/id 15.5, same device as every unit
xmr vbu vbu vdd vdd sg13_hv_pmos w=2u l=8u

* unit gate filter
* 35 mohm and 29.4 pf with xmr's 1/gm give 134 hz at typical and 208 hz at the fast end,
* where rhigh loses a quarter and the mim a tenth. above the corner the resistor's noise falls
* as 1/(c sqrt(r)), about 0.15 pa/rthz at the output at 4 khz. no dc flows, so the lsb is kept.
* eighty 140u segments in layout, their sum here
xrf vbu vbf vss rhigh w=0.5u l=11200u b=0
* four 70u squares, under the mim's 75u limit, bottom plate on vdd
xcf1 vbf vdd cap_cmim w=70u l=70u
xcf2 vbf vdd cap_cmim w=70u l=70u
xcf3 vbf vdd cap_cmim w=70u l=70u
xcf4 vbf vdd cap_cmim w=70u l=70u

* bit 3, 8 units
* each group's gate is tied to the filtered reference or lifted to vdd, so an off unit carries no current
xms3 g3 t3b vbf vdd sg13_hv_pmos w=1u l=0.45u
xmo3 g3 t3 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmu1 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u
xmu2 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u
xmu3 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u
xmu4 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u
xmu5 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u
xmu6 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u
xmu7 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u
xmu8 sum g3 vdd vdd sg13_hv_pmos w=2u l=8u

* bit 2, 4 units
xms2 g2 t2b vbf vdd sg13_hv_pmos w=1u l=0.45u
xmo2 g2 t2 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmu9 sum g2 vdd vdd sg13_hv_pmos w=2u l=8u
xmu10 sum g2 vdd vdd sg13_hv_pmos w=2u l=8u
xmu11 sum g2 vdd vdd sg13_hv_pmos w=2u l=8u
xmu12 sum g2 vdd vdd sg13_hv_pmos w=2u l=8u

* bit 1, 2 units
xms1 g1 t1b vbf vdd sg13_hv_pmos w=1u l=0.45u
xmo1 g1 t1 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmu13 sum g1 vdd vdd sg13_hv_pmos w=2u l=8u
xmu14 sum g1 vdd vdd sg13_hv_pmos w=2u l=8u

* bit 0, 1 unit
xms0 g0 t0b vbf vdd sg13_hv_pmos w=1u l=0.45u
xmo0 g0 t0 vdd vdd sg13_hv_pmos w=1u l=0.45u
xmu15 sum g0 vdd vdd sg13_hv_pmos w=2u l=8u

* sign
* 1u switches drop under 1 mv at 412 na
xmsp op t4b sum vss sg13_hv_nmos w=1u l=0.45u
xmsn on t4 sum vss sg13_hv_nmos w=1u l=0.45u
.ends
