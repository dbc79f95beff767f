module constant(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .B(1'b1),
    .Y(y)
  );
endmodule
