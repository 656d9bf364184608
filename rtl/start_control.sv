// -----------------------------------------------------------------------------
// start_control.sv    START synchroniser and reference clock gate control
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module start_control (
  input  logic ref_sync,
  input  logic rst_n,
  input  logic start,
  input  logic off_ready,
  input  logic restart,
  output logic start_sync,
  output logic off
);

  logic rst_sync_n;
  logic start_capture;
  logic restart_seen;

  reset_sync reset_ref_sync (
    .clk        (ref_sync),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // START capture and synchroniser
  // start_capture is used by the falling-edge OFF flop only, half a reference
  // period after it was clocked, which is its time to settle. Every other use
  // of START goes through start_sync.
  always_ff @(posedge ref_sync or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      start_capture <= 1'b0;
      start_sync    <= 1'b0;
    end else begin
      start_capture <= start;
      start_sync    <= start_capture;
    end
  end

  // Clock gate control
  // OFF is clocked on the falling REF_SYNC edge, so it changes only while REF
  // is low and refbuf can gate REF_CK without a runt. It falls on the first
  // falling edge after START is captured, so the next reference edge releases
  // the ring, or the fall itself where ERL_EN is low. It rises only when the
  // REF_CK logic has finished its off-state entry (off_ready), which that
  // logic clears on its first edge after a wake.
  // A rising restart, held while REF_CK is stopped, raises OFF for one
  // reference period, so the ring and the divider start again from the next
  // reference edge.
  always_ff @(negedge ref_sync or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      off          <= 1'b1;
      restart_seen <= 1'b0;
    end else begin
      restart_seen <= restart;
      if (restart && !restart_seen)
        off <= 1'b1;
      else if (start_capture)
        off <= 1'b0;
      else if (off_ready)
        off <= 1'b1;
    end
  end

endmodule
