/* Hand-written netlist in the style of write_verilog -noattr */

module small_seq(clk, rst_n, en, boost, ready);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  output boost;
  wire boost;
  output ready;
  wire ready;
  wire _0_;
  wire _1_;
  wire [1:0] count;
  wire \flag[0] ;
  sg13g2_tiehi _3_ (
    .L_HI(_0_)
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(clk),
    .D(_0_),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  sg13g2_a21oi_1 _5_ (
    .Y(_1_),
    .B1(en),
    .A2(count[0]),
    .A1(count[1])
  );
  sg13g2_nand2b_1 _6_ (
    .B(en),
    .A_N(\flag[0] ),
    .Y(boost)
  );
  sg13g2_dfrbpq_1 _7_ (
    .RESET_B(rst_n),
    .Q(count[1]),
    .D(_1_),
    .CLK(clk)
  );
  sg13g2_mux2_1 _8_ (
    .S(en),
    .A1(count[1]),
    .A0(count[0]),
    .X(\flag[0] )
  );
  sg13g2_inv_1 _9_ (
    .A(_1_),
    .Y(ready)
  );
endmodule
