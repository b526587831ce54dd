.subckt small_seq vddd vss clk rst_n en boost ready
x_3_ _0_ vddd vss sg13g2_tiehi
x_4_ count_0 clk _0_ rst_n vddd vss sg13g2_dfrbpq_1
x_5_ _1_ count_1 count_0 en vddd vss sg13g2_a21oi_1
x_6_ boost flag_0 en vddd vss sg13g2_nand2b_1
x_7_ count_1 clk _1_ rst_n vddd vss sg13g2_dfrbpq_1
x_8_ flag_0 count_0 count_1 en vddd vss sg13g2_mux2_1
x_9_ ready _1_ vddd vss sg13g2_inv_1
.ends small_seq
