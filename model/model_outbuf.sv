// -----------------------------------------------------------------------------
// model_outbuf.sv    output enable latch and lane buffer
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_outbuf (
  input  logic ck,
  input  logic out_en,
  output logic outclk
);

  localparam real DELAY_NS = 0.20;   // buffer tree into the lane load

  // enable taken while CK is low, so OUTCLK never starts or ends in a runt
  logic enabled = 1'b0;

  always @(negedge ck) enabled <= out_en;
  always @(out_en) if (!out_en && !ck) enabled <= 1'b0;

  assign #(DELAY_NS) outclk = ck && enabled;

endmodule
