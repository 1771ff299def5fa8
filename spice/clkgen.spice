.subckt clkgen clk ib c1 c1b c2 c2b vdd vss

* clock input
* minimum inverters, they drive only the gate stages and the delay cells
xn_in clkn clk vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_in clkn clk vdd vdd sg13_hv_pmos w=1u l=0.45u
xn_ck clkp clkn vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_ck clkp clkn vdd vdd sg13_hv_pmos w=1u l=0.45u

* bias diode
* long so that k1 and k2 copy the 1 uA closely, 0.89 V on ib
xn_ib ib ib vss vss sg13_hv_nmos w=1u l=4u

* gap delays
* only the falling edge of y1 and y2 is starved, so the delays draw no static current
* 1 uA into 8.3 fF of mim plus gates and junctions on y1 and y2 gives 20.4 ns of gap
xp_d1 y1 clkp vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xn_d1 y1 clkp k1 vss sg13_hv_nmos w=0.5u l=0.45u
xn_k1 k1 ib vss vss sg13_hv_nmos w=1u l=4u
xc_d1 y1 vss cap_cmim w=2.3u l=2.3u
xn_o1 dp y1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_o1 dp y1 vdd vdd sg13_hv_pmos w=1u l=0.45u

xp_d2 y2 clkn vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xn_d2 y2 clkn k2 vss sg13_hv_nmos w=0.5u l=0.45u
xn_k2 k2 ib vss vss sg13_hv_nmos w=1u l=4u
xc_d2 y2 vss cap_cmim w=2.3u l=2.3u
xn_o2 dn y2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_o2 dn y2 vdd vdd sg13_hv_pmos w=1u l=0.45u

* phase 1 gate, clk and its delayed copy
* the phases are gated open loop from the clock, with no feedback from c1b and c2b,
* because with that loop the operating point failed and fell back to a transient one
* 1u nand, it drives only the 0.5u and 1u first driver stages
xn_a1 m1 clkp s1 vss sg13_hv_nmos w=1u l=0.45u
xn_b1 s1 dp vss vss sg13_hv_nmos w=1u l=0.45u
xp_a1 m1 clkp vdd vdd sg13_hv_pmos w=1u l=0.45u
xp_b1 m1 dp vdd vdd sg13_hv_pmos w=1u l=0.45u

* phase 1 drivers
* 3u and 7.5u outputs give 0.6 to 1.1 ns edges on 0.3 pF of wire plus 23 fF of gates
* three stages to c1 and two to c1b keep the complements within 0.1 ns
xn_t1a t1a m1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_t1a t1a m1 vdd vdd sg13_hv_pmos w=1u l=0.45u
xn_t1b t1b t1a vss vss sg13_hv_nmos w=1u l=0.45u
xp_t1b t1b t1a vdd vdd sg13_hv_pmos w=2.5u l=0.45u
xn_t1c c1 t1b vss vss sg13_hv_nmos w=3u l=0.45u
xp_t1c c1 t1b vdd vdd sg13_hv_pmos w=7.5u l=0.45u
xn_u1a u1a m1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_u1a u1a m1 vdd vdd sg13_hv_pmos w=1u l=0.45u
xn_u1b c1b u1a vss vss sg13_hv_nmos w=3u l=0.45u
xp_u1b c1b u1a vdd vdd sg13_hv_pmos w=7.5u l=0.45u

* phase 2 gate, inverted clk and its delayed copy
* same sizes as phase 1
xn_a2 m2 clkn s2 vss sg13_hv_nmos w=1u l=0.45u
xn_b2 s2 dn vss vss sg13_hv_nmos w=1u l=0.45u
xp_a2 m2 clkn vdd vdd sg13_hv_pmos w=1u l=0.45u
xp_b2 m2 dn vdd vdd sg13_hv_pmos w=1u l=0.45u

* phase 2 drivers
* same sizes as phase 1
xn_t2a t2a m2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_t2a t2a m2 vdd vdd sg13_hv_pmos w=1u l=0.45u
xn_t2b t2b t2a vss vss sg13_hv_nmos w=1u l=0.45u
xp_t2b t2b t2a vdd vdd sg13_hv_pmos w=2.5u l=0.45u
xn_t2c c2 t2b vss vss sg13_hv_nmos w=3u l=0.45u
xp_t2c c2 t2b vdd vdd sg13_hv_pmos w=7.5u l=0.45u
xn_u2a u2a m2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xp_u2a u2a m2 vdd vdd sg13_hv_pmos w=1u l=0.45u
xn_u2b c2b u2a vss vss sg13_hv_nmos w=3u l=0.45u
xp_u2b c2b u2a vdd vdd sg13_hv_pmos w=7.5u l=0.45u

* estimated wire loads
* phase trunks, 2 mm of metal2 at 0.1 ff/um past six choppers and the ota
cwc1 c1 vss 0.2p
cwc1b c1b vss 0.2p
cwc2 c2 vss 0.2p
cwc2b c2b vss 0.2p

.ends
