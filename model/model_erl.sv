// -----------------------------------------------------------------------------
// model_erl.sv    edge replacement select
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_erl (
  input  logic count,
  input  logic pre_ck,
  input  logic refr_ck,
  input  logic erl_en,
  input  logic stop,
  output logic sel
);

  localparam real SET_NS   = 0.08;   // falling PRE_CK to SEL
  localparam real CLEAR_NS = 0.05;   // later clear edge to SEL low

  bit seen_refr, seen_pre;

  initial sel = 1'b0;

  // set on the falling PRE_CK edge that finds COUNT high, or any while stopped
  always @(negedge pre_ck)
    if ((stop || erl_en && count) && !sel) begin
      #(SET_NS);
      if (stop || erl_en) begin
        seen_refr = 1'b0;
        seen_pre  = 1'b0;
        sel       = 1'b1;
      end
    end

  // STOP rising in a low PRE_CK phase sets SEL in that phase, so the ring's
  // next own rising edge is the one held
  always @(posedge stop)
    if (!pre_ck && !sel) begin
      #(SET_NS);
      if (stop && !pre_ck && !sel) begin
        seen_refr = 1'b0;
        seen_pre  = 1'b0;
        sel       = 1'b1;
      end
    end

  // clear at the later of the first REFR_CK and PRE_CK rises after the set
  always @(posedge refr_ck)
    if (sel && !stop) begin
      seen_refr = 1'b1;
      if (seen_pre) sel <= #(CLEAR_NS) 1'b0;
    end

  always @(posedge pre_ck)
    if (sel) begin
      seen_pre = 1'b1;
      if (seen_refr && !stop) sel <= #(CLEAR_NS) 1'b0;
    end

  // The ERL_EN reset is masked while stopped. Where ERL_EN is already low as
  // STOP falls, SEL clears at once and the ring starts from its own edge.
  always @(negedge erl_en) if (!stop) sel = 1'b0;
  always @(negedge stop)   if (!erl_en) sel = 1'b0;

endmodule
