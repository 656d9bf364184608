// -----------------------------------------------------------------------------
// model_loop_logic.sv    fine loop and wake sequence for model benches
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_loop_logic (
  input  logic         REF_SYNC,
  input  logic         REF_CK,
  input  logic         START,
  input  logic         RSTN,
  input  logic         EARLY,
  input  logic         COUNT,
  output logic         OFF,
  output logic         EN,
  output logic         RUN,
  output logic         HOLD,
  output logic         FAST,
  output logic [2:0]   TRIM,
  output logic [126:0] T,
  output logic [6:0]   F,
  output logic [4:0]   DOFS,
  output logic         DCAL,
  output logic         ERL_EN,
  output logic         RSTB,
  output logic         DIV16,
  output logic         OUT_EN,
  output logic         LOCK,
  input  logic [3:0]   REG_ADDR,
  input  logic [7:0]   REG_WDATA,
  input  logic         REG_WE,
  output logic [7:0]   REG_RDATA
);

  // ---------------------------------------------------------------------------
  // Codes from the bench
  // ---------------------------------------------------------------------------
  int coarse, fine_preset, dofs_code, trim_code, ki_code;
  real release_ns;
  bit  free_start;

  initial begin
    if (!$value$plusargs("coarse=%d", coarse))    $fatal(1, "no +coarse");
    if (!$value$plusargs("fine=%d", fine_preset)) $fatal(1, "no +fine");
    if (!$value$plusargs("dofs=%d", dofs_code))   $fatal(1, "no +dofs");
    if (!$value$plusargs("trim=%d", trim_code))   $fatal(1, "no +trim");
    if (!$value$plusargs("ki=%d", ki_code))       $fatal(1, "no +ki");
    free_start = $value$plusargs("release_ns=%f", release_ns);
  end

  assign TRIM      = 3'(trim_code);
  assign DOFS      = 5'(dofs_code);
  assign DCAL      = 1'b0;
  assign DIV16     = 1'b0;
  assign LOCK      = 1'b0;
  assign REG_RDATA = 8'h00;

  // ---------------------------------------------------------------------------
  // Wake sequence
  // ---------------------------------------------------------------------------
  // EN and RUN follow START at once. OFF falls while REF is low, so the next
  // reference edge releases the ring. ERL_EN rises with the two-flop START
  // synchroniser and stays high through every off-state after it, as the
  // logic keeps it through an off-state entered from the closed loop. The
  // filter stays frozen for four cycles after the synchroniser, and the hold
  // switch closes 32 reference cycles after START rose.
  logic [1:0] start_sync;
  logic [5:0] hold_count;
  logic [2:0] settle_count;
  logic       sequenced_off, sequenced_rstb, closed;

  always_ff @(posedge REF_SYNC or negedge START or negedge RSTN)
    if (!START || !RSTN) start_sync <= 2'b00;
    else                 start_sync <= {start_sync[0], 1'b1};

  always @(START or REF_SYNC)
    if (!REF_SYNC) sequenced_off = !START;

  always_ff @(posedge REF_CK or posedge sequenced_off)
    if (sequenced_off) sequenced_rstb <= 1'b0;
    else               sequenced_rstb <= 1'b1;

  always_ff @(posedge REF_SYNC or negedge RSTN)
    if (!RSTN)              closed <= 1'b0;
    else if (start_sync[1]) closed <= 1'b1;

  always_ff @(posedge REF_SYNC or negedge START or negedge RSTN)
    if (!START || !RSTN)       hold_count <= '0;
    else if (hold_count != 32) hold_count <= hold_count + 1'b1;

  always_ff @(posedge REF_CK or negedge start_sync[1] or negedge RSTN)
    if (!start_sync[1] || !RSTN) settle_count <= '0;
    else if (settle_count != 4) settle_count <= settle_count + 1'b1;

  // free start for the comparison with the transistor loop deck
  logic released;
  initial begin
    released = 1'b0;
    if (free_start) #(release_ns) released = 1'b1;
  end

  assign OFF    = free_start ? 1'b0 : sequenced_off;
  assign EN     = free_start ? 1'b1 : START;
  assign RUN    = free_start ? 1'b1 : START;
  assign HOLD   = free_start ? 1'b0 : (!START || hold_count != 32);
  assign FAST   = 1'b0;
  assign ERL_EN = free_start ? released : (start_sync[1] || closed);
  assign RSTB   = free_start ? released : sequenced_rstb;
  assign OUT_EN = START && ERL_EN;

  // ---------------------------------------------------------------------------
  // Fine loop and coarse decoder
  // ---------------------------------------------------------------------------
  logic freeze;
  assign freeze = free_start ? 1'b0 : (!START || !ERL_EN || settle_count != 4);

  fine_filter #(.FRAC(4)) filter (
    .clk    (REF_CK),
    .rst_n  (RSTN),
    .early  (EARLY),
    .freeze (freeze),
    .ki     (4'(ki_code)),
    .preset (7'(fine_preset)),
    .fine   (F)
  );

  coarse_decoder decoder (
    .code  (7'(coarse)),
    .therm (T)
  );

endmodule
