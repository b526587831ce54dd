// Copy of build/flow/nitro_seq.v from make flow (scripts/seq_flow.sh), kept as a test case
module nitro_seq (boost,
    clk,
    en,
    ready,
    rst_n);
 output boost;
 input clk;
 input en;
 output ready;
 input rst_n;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire _15_;
 wire _16_;
 wire _17_;
 wire _18_;
 wire _19_;
 wire _20_;
 wire _21_;
 wire net3;
 wire boost_done;
 wire clear_n;
 wire \count[0] ;
 wire \count[1] ;
 wire \count[2] ;
 wire \count[3] ;
 wire \count[4] ;
 wire \count[5] ;
 wire net1;
 wire en_meta;
 wire en_sync;
 wire net4;
 wire ready_done;
 wire net2;
 wire net;
 wire net7;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire net8;
 wire net9;
 wire net10;
 wire net11;

 sg13g2_and2_1 _23_ (.A(net2),
    .B(net1),
    .X(clear_n));
 sg13g2_nor2b_1 _24_ (.A(boost_done),
    .B_N(net1),
    .Y(net3));
 sg13g2_and2_1 _25_ (.A(net1),
    .B(ready_done),
    .X(net4));
 sg13g2_nand3_1 _26_ (.B(\count[1] ),
    .C(en_sync),
    .A(\count[0] ),
    .Y(_08_));
 sg13g2_xnor2_1 _27_ (.Y(_00_),
    .A(\count[2] ),
    .B(_08_));
 sg13g2_nand2_1 _28_ (.Y(_09_),
    .A(\count[0] ),
    .B(en_sync));
 sg13g2_xnor2_1 _29_ (.Y(_01_),
    .A(\count[1] ),
    .B(_09_));
 sg13g2_and4_1 _30_ (.A(\count[0] ),
    .B(\count[2] ),
    .C(\count[1] ),
    .D(en_sync),
    .X(_10_));
 sg13g2_nand3_1 _31_ (.B(\count[4] ),
    .C(_10_),
    .A(\count[3] ),
    .Y(_11_));
 sg13g2_xnor2_1 _32_ (.Y(_02_),
    .A(\count[5] ),
    .B(_11_));
 sg13g2_inv_1 _33_ (.Y(_12_),
    .A(\count[2] ));
 sg13g2_nor4_1 _34_ (.A(_12_),
    .B(\count[3] ),
    .C(\count[4] ),
    .D(_09_),
    .Y(_13_));
 sg13g2_nor2_1 _35_ (.A(\count[5] ),
    .B(\count[1] ),
    .Y(_14_));
 sg13g2_a21o_1 _36_ (.A2(_14_),
    .A1(_13_),
    .B1(boost_done),
    .X(_03_));
 sg13g2_and2_1 _37_ (.A(\count[5] ),
    .B(\count[1] ),
    .X(_15_));
 sg13g2_a21o_1 _38_ (.A2(_15_),
    .A1(_13_),
    .B1(ready_done),
    .X(_04_));
 sg13g2_inv_1 _39_ (.Y(_16_),
    .A(\count[5] ));
 sg13g2_nand2b_1 _40_ (.Y(_17_),
    .B(\count[3] ),
    .A_N(\count[4] ));
 sg13g2_nor4_1 _41_ (.A(\count[2] ),
    .B(_16_),
    .C(\count[1] ),
    .D(_17_),
    .Y(_18_));
 sg13g2_nand2b_1 _42_ (.Y(_19_),
    .B(en_sync),
    .A_N(\count[0] ));
 sg13g2_nand2b_1 _43_ (.Y(_20_),
    .B(\count[0] ),
    .A_N(en_sync));
 sg13g2_o21ai_1 _44_ (.B1(_20_),
    .Y(_05_),
    .A1(_18_),
    .A2(_19_));
 sg13g2_nand2_1 _45_ (.Y(_21_),
    .A(\count[3] ),
    .B(_10_));
 sg13g2_xnor2_1 _46_ (.Y(_06_),
    .A(\count[4] ),
    .B(_21_));
 sg13g2_xor2_1 _47_ (.B(_10_),
    .A(\count[3] ),
    .X(_07_));
 sg13g2_dfrbpq_1 \boost_done$_DFFE_PN0P_  (.RESET_B(net7),
    .D(_03_),
    .Q(boost_done),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \count[0]$_DFFE_PN0P_  (.RESET_B(net7),
    .D(_05_),
    .Q(\count[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \count[1]$_DFFE_PN0P_  (.RESET_B(net7),
    .D(_01_),
    .Q(\count[1] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \count[2]$_DFFE_PN0P_  (.RESET_B(net7),
    .D(_00_),
    .Q(\count[2] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \count[3]$_DFFE_PN0P_  (.RESET_B(net9),
    .D(_07_),
    .Q(\count[3] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \count[4]$_DFFE_PN0P_  (.RESET_B(net9),
    .D(_06_),
    .Q(\count[4] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \count[5]$_DFFE_PN0P_  (.RESET_B(net9),
    .D(_02_),
    .Q(\count[5] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \en_meta$_DFF_PN0_  (.RESET_B(net7),
    .D(net),
    .Q(en_meta),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \en_meta$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \en_sync$_DFF_PN0_  (.RESET_B(net7),
    .D(net11),
    .Q(en_sync),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dlygate4sd3_1 hold10 (.A(clear_n),
    .X(net9));
 sg13g2_dlygate4sd3_1 hold11 (.A(en),
    .X(net10));
 sg13g2_dlygate4sd3_1 hold12 (.A(en_meta),
    .X(net11));
 sg13g2_dlygate4sd3_1 hold9 (.A(rst_n),
    .X(net8));
 sg13g2_buf_1 input2 (.A(net10),
    .X(net1));
 sg13g2_buf_1 input3 (.A(net8),
    .X(net2));
 sg13g2_buf_1 output4 (.A(net3),
    .X(boost));
 sg13g2_buf_1 output5 (.A(net4),
    .X(ready));
 sg13g2_buf_1 place8 (.A(clear_n),
    .X(net7));
 sg13g2_dfrbpq_1 \ready_done$_DFFE_PN0P_  (.RESET_B(net9),
    .D(_04_),
    .Q(ready_done),
    .CLK(clknet_1_1__leaf_clk));
endmodule
