module statement(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  always @(posedge clk) q <= d;
endmodule
