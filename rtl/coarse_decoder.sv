// -----------------------------------------------------------------------------
// coarse_decoder.sv    binary to thermometer coarse decoder
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module coarse_decoder (
  input  logic [6:0]   code,
  output logic [126:0] therm
);

  always_comb begin
    for (int k = 0; k < 127; k++)
      therm[k] = (code > 7'(k));
  end

endmodule
