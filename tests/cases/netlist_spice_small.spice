* small on sg13g2_stdcell, converted from netlist_spice_small.v
.subckt small clk rst_n a1 a0 y q1 q0 vdd vss
X_1_ _0_ a1 a0 vdd vss sg13g2_nand2_1
X_2_ y _0_ vdd vss sg13g2_inv_1
X_3_ one vdd vss sg13g2_tiehi
X_4_ q1 clk one rst_n vdd vss sg13g2_dfrbpq_1
Xff_0_ q0 clk vss rst_n vdd vss sg13g2_dfrbpq_1
.ends small
