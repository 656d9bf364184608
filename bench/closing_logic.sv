// -----------------------------------------------------------------------------
// closing_logic.sv    mdll_logic started at the end of calibration
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// The Icarus link of d_cosim keeps each port in one 32-bit word, so only the
// two merged thermometer lines leave the logic. The port order gives the
// d_cosim input and output lists.
//
// d_cosim holds every output at zero through the operating point, so each
// output leaves XORed with its level at the start, and the deck XORs it back.
// The operating point then sees the start levels, and time zero brings no
// output event.
module closing_logic_cosim (
  input  logic       START,
  input  logic       RSTN,
  input  logic       REF_SYNC,
  input  logic       REF_CK,
  input  logic       EARLY,
  input  logic       COUNT,
  output logic       OFF,
  output logic       EN,
  output logic       RUN,
  output logic       HOLD,
  output logic       FAST,
  output logic [2:0] TRIM,
  output logic [6:0] F,
  output logic [4:0] DOFS,
  output logic       DCAL,
  output logic       ERL_EN,
  output logic       RSTB,
  output logic       DIV16,
  output logic       OUT_EN,
  output logic       LOCK,
  output logic       T0,
  output logic       T126
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam string      CODES        = "closing_codes.txt";
  localparam realtime    SYNC_RELEASE = 0.01;
  localparam realtime    RESET_END    = 0.2;
  localparam realtime    RELEASE      = 0.5;
  localparam logic [1:0] CALIBRATE    = 2'd1;
  localparam logic [1:0] TRACK        = 2'd2;
  localparam logic [2:0] CHOSEN       = 3'd5;
  localparam logic [5:0] RECLOSE      = 6'd32;
  localparam logic [2:0] REFRESH      = 3'd4;
  localparam logic [4:0] SETTLE       = 5'd16;

  logic [126:0] therm;
  logic         loading = 1'b0;
  logic         logic_rstn;
  logic         off;
  logic         en;
  logic         run;
  logic         hold;
  logic         fast;
  logic [2:0]   trim_out;
  logic [6:0]   fine_out;
  logic [4:0]   dofs_out;
  logic         dcal;
  logic         erl_en;
  logic         rstb;
  logic         div16;
  logic         out_en;
  logic         lock;
  logic [27:0]  levels;
  logic [27:0]  start_levels = '0;
  int           file;
  int           coarse;
  int           fine;
  int           trim;
  int           dofs;
  int           free;

  assign logic_rstn = RSTN && !loading;

  // Output coding
  assign levels = {off, en, run, hold, fast, trim_out, fine_out, dofs_out, dcal, erl_en, rstb, div16, out_en,
                   lock, therm[0], therm[126]};
  assign {OFF, EN, RUN, HOLD, FAST, TRIM, F, DOFS, DCAL, ERL_EN, RSTB, DIV16, OUT_EN, LOCK, T0, T126}
         = levels ^ start_levels;

  // ---------------------------------------------------------------------------
  // Logic top
  // ---------------------------------------------------------------------------

  mdll_logic logic_top (
    .START     (START),
    .RSTN      (logic_rstn),
    .REF_SYNC  (REF_SYNC),
    .REF_CK    (REF_CK),
    .EARLY     (EARLY),
    .COUNT     (COUNT),
    .OFF       (off),
    .EN        (en),
    .RUN       (run),
    .HOLD      (hold),
    .FAST      (fast),
    .TRIM      (trim_out),
    .T         (therm),
    .F         (fine_out),
    .DOFS      (dofs_out),
    .DCAL      (dcal),
    .ERL_EN    (erl_en),
    .RSTB      (rstb),
    .DIV16     (div16),
    .OUT_EN    (out_en),
    .LOCK      (lock),
    .REG_ADDR  (4'h0),
    .REG_WDATA (8'h00),
    .REG_WE    (1'b0),
    .REG_RDATA ()
  );

  // ---------------------------------------------------------------------------
  // End of calibration
  // ---------------------------------------------------------------------------

  // Every register is reset at time zero and the ones that a successful
  // calibration leaves elsewhere are forced over the reset. EN and RUN are
  // forced high through the reset, because they follow RSTN at once and the
  // ring must run from the operating point on. The reset waits two delta
  // cycles, so that every flop already waits on its reset edge, and the
  // reset synchronisers are forced released 10 ps after it, once their own
  // reset has reached the flops behind them.
  initial begin
    file = $fopen(CODES, "r");
    if (file == 0 || $fscanf(file, "%d %d %d %d %d", coarse, fine, trim, dofs, free) != 5) begin
      $display("closing_logic: error: no codes in %s", CODES);
      $finish;
    end
    $fclose(file);
    start_levels = {1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 3'(trim), 7'(fine), 5'(dofs), 1'b0, 1'b0, 1'b1, 1'b0, 1'b0,
                    1'b0, 1'b1, 1'b0};

    force logic_top.EN = 1'b1;
    force logic_top.RUN = 1'b1;

    // START seen
    force logic_top.start_control.start_capture = 1'b1;
    force logic_top.start_control.start_sync = 1'b1;
    force logic_top.start_control.off = 1'b0;

    // Sequencer in CALIBRATE, hold switch closed and refreshed
    force logic_top.sequencer.state = logic_top.sequencer.CALIBRATE;
    force logic_top.sequencer.start_low = 1'b0;
    force logic_top.sequencer.start_seen = 1'b1;
    force logic_top.sequencer.reclose = RECLOSE;
    force logic_top.sequencer.closed = REFRESH;
    force logic_top.sequencer.hold = 1'b0;
    force logic_top.sequencer.fast = 1'b1;

    // Calibration one edge before done
    force logic_top.calibration.state = logic_top.calibration.CHOSEN;
    force logic_top.calibration.full = 1'b1;
    force logic_top.calibration.final_pass = 1'b1;
    force logic_top.calibration.settle = SETTLE;
    force logic_top.calibration.band = 7'(coarse);
    force logic_top.calibration.band_trial = 7'(coarse);
    force logic_top.calibration.coarse = 7'(coarse);
    force logic_top.calibration.fine = 7'(fine);
    force logic_top.calibration.trim = 3'(trim);
    force logic_top.calibration.trim_trial = 3'(trim);
    force logic_top.calibration.dofs = 5'(dofs);
    force logic_top.calibration.dofs_trial = 5'(dofs);

    #0;
    #0 loading = 1'b1;

    // Synchronisers released
    #(SYNC_RELEASE);
    force logic_top.reset_ref_ck.stage = 1'b1;
    force logic_top.reset_ref_ck.rst_sync_n = 1'b1;
    force logic_top.reset_count.stage = 1'b1;
    force logic_top.reset_count.rst_sync_n = 1'b1;
    force logic_top.start_control.reset_ref_sync.stage = 1'b1;
    force logic_top.start_control.reset_ref_sync.rst_sync_n = 1'b1;

    #(RESET_END - SYNC_RELEASE) loading = 1'b0;
    #(RELEASE - RESET_END);

    release logic_top.EN;
    release logic_top.RUN;
    release logic_top.reset_ref_ck.stage;
    release logic_top.reset_ref_ck.rst_sync_n;
    release logic_top.reset_count.stage;
    release logic_top.reset_count.rst_sync_n;
    release logic_top.start_control.reset_ref_sync.stage;
    release logic_top.start_control.reset_ref_sync.rst_sync_n;
    release logic_top.start_control.start_capture;
    release logic_top.start_control.start_sync;
    release logic_top.start_control.off;
    release logic_top.sequencer.state;
    release logic_top.sequencer.start_low;
    release logic_top.sequencer.start_seen;
    release logic_top.sequencer.reclose;
    release logic_top.sequencer.closed;
    release logic_top.sequencer.hold;
    release logic_top.sequencer.fast;
    release logic_top.calibration.full;
    release logic_top.calibration.final_pass;
    release logic_top.calibration.settle;
    release logic_top.calibration.band;
    release logic_top.calibration.band_trial;
    release logic_top.calibration.coarse;
    release logic_top.calibration.fine;
    release logic_top.calibration.trim;
    release logic_top.calibration.trim_trial;
    release logic_top.calibration.dofs;
    release logic_top.calibration.dofs_trial;

    // Ring running free
    // With free above zero the calibration stays in CHOSEN without done for
    // that many REF_CK edges, as after the band search's last count, while
    // the ring runs free at the loaded codes with SEL low. It is let go
    // between REF_CK edges, so the next rising edge gives done.
    if (free > 0) begin
      force logic_top.calibration.done = 1'b0;
      repeat (free) @(posedge REF_CK);
      @(negedge REF_CK);
      release logic_top.calibration.done;
    end
    release logic_top.calibration.state;
  end

  // ---------------------------------------------------------------------------
  // Closing check
  // ---------------------------------------------------------------------------

  // The first REF_CK edge after the free-running ones must give done and the
  // second TRACK. Both are read a nanosecond after their edge.
  initial begin
    #(RELEASE);
    if (logic_top.sequencer.state != CALIBRATE || logic_top.calibration.state != CHOSEN
        || logic_top.calibration.coarse != 7'(coarse) || logic_top.calibration.dofs != 5'(dofs)
        || levels !== start_levels)
      $display("closing_logic: error: registers not loaded at %0.3f ns", $realtime);

    repeat (free) @(posedge REF_CK);
    if (logic_top.calibration_done || logic_top.sequencer.state != CALIBRATE)
      $display("closing_logic: error: calibration left CHOSEN while the ring ran free");

    @(posedge REF_CK);
    #1;
    if (!logic_top.calibration_done || logic_top.calibration_failed)
      $display("closing_logic: error: no calibration done after the first REF_CK edge");

    @(posedge REF_CK);
    #1;
    if (logic_top.sequencer.state != TRACK)
      $display("closing_logic: error: no TRACK after the second REF_CK edge");
    else
      $display("closing_logic: calibration done, TRACK at %0.3f ns", $realtime - 1.0);
  end

endmodule
