// -----------------------------------------------------------------------------
// powerup_logic.sv    mdll_logic from its reset, for the power-up run
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// The Icarus link of d_cosim keeps each port in one 32-bit word, so only the
// two merged thermometer lines leave the logic; the coarse code stays at its
// reset value, 64, through the offset search. The port order gives the
// d_cosim input and output lists.
//
// d_cosim holds every output at zero through the operating point, so each
// output leaves XORed with its reset level, and the deck inverts the lines
// whose reset level is high. The operating point then sees the reset levels,
// and time zero brings no output event.
module powerup_logic_cosim (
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

  localparam realtime RESET_END = 0.2;

  // OFF, HOLD and FAST high, TRIM 4, fine 64, DOFS 16 and coarse 64 (T0 on,
  // T126 off); every other line low.
  localparam logic [27:0] RESET_LEVELS = {1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 3'd4, 7'd64, 5'd16, 1'b0, 1'b0, 1'b0,
                                          1'b0, 1'b0, 1'b0, 1'b1, 1'b0};

  logic [126:0] therm;
  logic         resetting = 1'b0;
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

  // Output coding
  assign levels = {off, en, run, hold, fast, trim_out, fine_out, dofs_out, dcal, erl_en, rstb, div16, out_en,
                   lock, therm[0], therm[126]};
  assign {OFF, EN, RUN, HOLD, FAST, TRIM, F, DOFS, DCAL, ERL_EN, RSTB, DIV16, OUT_EN, LOCK, T0, T126}
         = levels ^ RESET_LEVELS;

  // ---------------------------------------------------------------------------
  // Logic top
  // ---------------------------------------------------------------------------

  mdll_logic logic_top (
    .START     (START),
    .RSTN      (RSTN && !resetting),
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
  // Reset
  // ---------------------------------------------------------------------------

  // The reset waits two delta cycles, so that every flop already waits on its
  // reset edge, and its end is checked against the reset levels the deck
  // assumes.
  initial begin
    #0;
    #0 resetting = 1'b1;
    #(RESET_END) resetting = 1'b0;
    if (levels !== RESET_LEVELS)
      $display("powerup_logic: error: reset levels %b, the deck assumes %b", levels, RESET_LEVELS);
  end

  // ---------------------------------------------------------------------------
  // Report
  // ---------------------------------------------------------------------------

  // Each DOFS trial and the calibration's state are printed as they change,
  // with the REF_CK edge count from the rise of START, so the run's log gives
  // the logic's own cycle counts.
  int cycles = 0;
  logic start_seen = 1'b0;

  always @(posedge REF_CK) begin
    if (START) start_seen <= 1'b1;
    if (start_seen) cycles <= cycles + 1;
  end

  always @(dcal or dofs_out or hold or off or en)
    if (!resetting && $realtime > RESET_END)
      $display("powerup_logic: %0.3f ns cycle %0d OFF %b EN %b HOLD %b DCAL %b DOFS %0d", $realtime, cycles, off,
               en, hold, dcal, dofs_out);

endmodule
