// Single-vector wrapper of trim_sar for ngspice d_cosim through Verilator.
module trim_sar_cosim (
    input  logic [7:0]  inputs,   // clk, trim_mode, above, trim[4:0]
    output logic [10:0] outputs   // trim_eff[4:0], code[4:0], done
);

  trim_sar search (
      .clk      (inputs[7]),
      .trim_mode(inputs[6]),
      .above    (inputs[5]),
      .trim     (inputs[4:0]),
      .trim_eff (outputs[10:6]),
      .code     (outputs[5:1]),
      .done     (outputs[0])
  );

  // Start in the reset state. Verilator sees no falling edge of trim_mode when
  // it is low from time zero, so the asynchronous reset would never fire.
  initial begin
    search.result  = '0;
    search.pointer = 5'b10000;
  end

endmodule
