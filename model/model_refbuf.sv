// -----------------------------------------------------------------------------
// model_refbuf.sv    reference buffer with off-state gating
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_refbuf (
  input  logic ref_pad,
  input  logic off,
  output logic ref_ck,
  output logic ref_sync,
  output logic refr_ck
);

  localparam real SYNC_NS = 0.08;   // pad to REF_SYNC
  localparam real CK_NS   = 0.10;   // pad to the logic clock
  localparam real REFR_NS = 0.45;   // pad through the replica path to REFR_CK

  assign #(SYNC_NS) ref_sync = ref_pad;
  assign #(CK_NS)   ref_ck   = ref_pad && !off;
  assign #(REFR_NS) refr_ck  = ref_pad && !off;

  // OFF may only change while the reference is low
  always @(off)
    if ($realtime > 0.0)
      assert (!ref_pad) else $error("model_refbuf: OFF changed while REF was high");

endmodule
