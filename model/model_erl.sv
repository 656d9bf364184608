// -----------------------------------------------------------------------------
// model_erl.sv    edge replacement select
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_erl (
  input  logic count,
  input  logic pre_ck,
  input  logic refr_ck,
  input  logic erl_en,
  output logic sel
);

  localparam real SET_NS   = 0.08;   // falling PRE_CK to SEL
  localparam real CLEAR_NS = 0.05;   // later clear edge to SEL low

  bit seen_refr, seen_pre;

  initial sel = 1'b0;

  // set on the falling PRE_CK edge that finds COUNT high
  always @(negedge pre_ck)
    if (erl_en && count && !sel) begin
      #(SET_NS);
      if (erl_en) begin
        seen_refr = 1'b0;
        seen_pre  = 1'b0;
        sel       = 1'b1;
      end
    end

  // clear at the later of the first REFR_CK and PRE_CK rises after the set
  always @(posedge refr_ck)
    if (sel) begin
      seen_refr = 1'b1;
      if (seen_pre) sel <= #(CLEAR_NS) 1'b0;
    end

  always @(posedge pre_ck)
    if (sel) begin
      seen_pre = 1'b1;
      if (seen_refr) sel <= #(CLEAR_NS) 1'b0;
    end

  always @(negedge erl_en) sel = 1'b0;

endmodule
