module toggle(clk, rst_n, q, q_hi);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  output q_hi;
  wire q_hi;
  wire _0_;
  wire _1_;
  wire \state[0] ;
  wire \state[1] ;
  sg13g2_inv_1 _2_ (
    .A(\state[0] ),
    .Y(_0_)
  );
  sg13g2_nand2_1 _3_ (
    .A(\state[0] ),
    .B(_1_),
    .Y(q)
  );
  sg13g2_dfrbp_1 \state_reg[0]  (
    .CLK(clk),
    .D(_0_),
    .Q(\state[0] ),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_tiehi _4_ (
    .L_HI(_1_)
  );
  assign q_hi = _1_;
endmodule
