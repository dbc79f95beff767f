// Successive-approximation trim search with the strapped-code bypass.
module trim_sar (
    input  logic       clk,
    input  logic       trim_mode,
    input  logic       above,
    input  logic [4:0] trim,
    output logic [4:0] trim_eff,
    output logic [4:0] code,
    output logic       done
);

  logic [4:0] result;
  logic [4:0] pointer;

  // SEARCH REGISTERS
  // No explicit hold on done is needed because the pointer is zero by then and
  // a further clock leaves both registers as they are.
  always_ff @(posedge clk or negedge trim_mode) begin
    if (!trim_mode) begin
      result  <= '0;
      pointer <= 5'b10000;
    end else begin
      if (above) result <= result | pointer;
      pointer <= pointer >> 1;
    end
  end

  // OUTPUTS
  assign done     = (pointer == '0);
  assign code     = result;
  assign trim_eff = trim_mode ? (result | pointer) : trim;

endmodule
