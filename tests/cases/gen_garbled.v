module garbled(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  sg13g2_nand2_1 _0_ (
    .A(a)
    .B(b),
    .Y(y)
  );
endmodule
