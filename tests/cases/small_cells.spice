* Port lines of the kit cells used by small_mapped.v, bodies left out

.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
.ends

.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends

.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
.ends
