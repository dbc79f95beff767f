module small(clk, enable, select, level, q, y);
  input clk;
  wire clk;
  input enable;
  wire enable;
  input [1:0] select;
  wire [1:0] select;
  input level;
  wire level;
  output q;
  wire q;
  output [2:1] y;
  wire [2:1] y;
  wire _0_;
  wire _1_;
  wire \state[0] ;
  sg13g2_mux2_1 _2_ (
    .A0(select[1]),
    .A1(select[0]),
    .S(enable),
    .X(_0_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(clk),
    .D(_0_),
    .Q(\state[0] ),
    .RESET_B(level)
  );
  sg13g2_nand2b_1 _4_ (
    .A_N(\state[0] ),
    .B(_1_),
    .Y(q)
  );
  sg13g2_tiehi _5_ (
    .L_HI(_1_)
  );
  // escaped instance name
  sg13g2_inv_1 \inverter$7 (
    .A(q),
    .Y(y[2])
  );
  /* mux output on y[1] */
  assign y[1] = _0_;
endmodule
