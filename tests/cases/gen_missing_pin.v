module missing_pin(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  sg13g2_mux2_1 _0_ (
    .A0(a),
    .A1(b),
    .X(y)
  );
endmodule
