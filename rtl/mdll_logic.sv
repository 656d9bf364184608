// -----------------------------------------------------------------------------
// mdll_logic.sv    MDLL logic top
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module mdll_logic (
  input  logic         START,
  input  logic         RSTN,
  input  logic         REF_SYNC,
  input  logic         REF_CK,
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

  localparam logic [6:0] MID_SCALE = 7'd64;

  logic        ref_rst_n;
  logic        count_rst_n;
  logic        start_sync;
  logic        off_ready;
  logic        restart;

  logic        calibration_busy;
  logic        calibration_done;
  logic        calibration_failed;
  logic        counter_start;
  logic        counter_long;
  logic        counter_done;
  logic [12:0] counter_value;
  logic [6:0]  calibration_coarse;
  logic [6:0]  calibration_fine;
  logic [2:0]  calibration_trim;
  logic [4:0]  calibration_dofs;

  logic        hold;
  logic        fast;
  logic        erl_en;
  logic        freeze;
  logic        filter_load;
  logic        filter_rst_n;
  logic        tracking;
  logic        out_enable;
  logic        start_full;
  logic        start_search;
  logic [2:0]  state_code;
  logic        lock;
  logic        lost;
  logic [6:0]  filter_fine;

  logic        force_coarse;
  logic        force_fine;
  logic        force_trim;
  logic        force_dofs;
  logic        recalibrate;
  logic [6:0]  coarse_value;
  logic [6:0]  fine_value;
  logic [2:0]  trim_value;
  logic [4:0]  dofs_value;
  logic [3:0]  ki;
  logic [7:0]  gain_target;
  logic [7:0]  gain_ratio;
  logic [6:0]  coarse;

  // ---------------------------------------------------------------------------
  // Resets and START
  // ---------------------------------------------------------------------------

  reset_sync reset_ref_ck (
    .clk        (REF_CK),
    .rst_n      (RSTN),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync reset_count (
    .clk        (COUNT),
    .rst_n      (RSTN),
    .rst_sync_n (count_rst_n)
  );

  start_control start_control (
    .ref_sync      (REF_SYNC),
    .rst_n         (RSTN),
    .start         (START),
    .off_ready     (off_ready),
    .restart       (restart),
    .start_sync    (start_sync),
    .off           (OFF)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  sequencer sequencer (
    .clk                (REF_CK),
    .rst_n              (ref_rst_n),
    .start              (START),
    .start_sync         (start_sync),
    .recalibrate        (recalibrate),
    .calibration_busy   (calibration_busy),
    .calibration_done   (calibration_done),
    .calibration_failed (calibration_failed),
    .lost               (lost),
    .off_ready          (off_ready),
    .restart            (restart),
    .hold               (hold),
    .fast               (fast),
    .erl_en             (erl_en),
    .freeze             (freeze),
    .filter_load        (filter_load),
    .tracking           (tracking),
    .out_enable         (out_enable),
    .start_full         (start_full),
    .start_search       (start_search),
    .state_code         (state_code)
  );

  // ---------------------------------------------------------------------------
  // Calibration
  // ---------------------------------------------------------------------------

  freq_counter #(.WIDTH(13)) counter (
    .ref_ck      (REF_CK),
    .ref_rst_n   (ref_rst_n),
    .count_clk   (COUNT),
    .count_rst_n (count_rst_n),
    .start       (counter_start),
    .long_window (counter_long),
    .done        (counter_done),
    .value       (counter_value)
  );

  calibration #(.WIDTH(13)) calibration (
    .clk           (REF_CK),
    .rst_n         (ref_rst_n),
    .start_full    (start_full),
    .start_search  (start_search),
    .early         (EARLY),
    .gain_target   (gain_target),
    .gain_ratio    (gain_ratio),
    .counter_done  (counter_done),
    .counter_value (counter_value),
    .counter_start (counter_start),
    .counter_long  (counter_long),
    .busy          (calibration_busy),
    .done          (calibration_done),
    .failed        (calibration_failed),
    .coarse        (calibration_coarse),
    .fine          (calibration_fine),
    .trim          (calibration_trim),
    .dofs          (calibration_dofs),
    .dcal          (DCAL)
  );

  // ---------------------------------------------------------------------------
  // Fine loop and lock
  // ---------------------------------------------------------------------------

  // filter_load is a flop output, so the filter's preset load is released
  // one REF_CK period after it is asserted, like the reset it shares.
  assign filter_rst_n = ref_rst_n && !filter_load;

  fine_filter #(.FRAC(4)) filter (
    .clk    (REF_CK),
    .rst_n  (filter_rst_n),
    .early  (EARLY),
    .freeze (freeze),
    .ki     (ki),
    .preset (MID_SCALE),
    .fine   (filter_fine)
  );

  lock_detect lock_detect (
    .clk    (REF_CK),
    .rst_n  (ref_rst_n),
    .enable (tracking),
    .early  (EARLY),
    .fine   (filter_fine),
    .lock   (lock),
    .lost   (lost)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  // STATUS reads the lock detector's own flop, in the REF_CK domain, not the
  // LOCK pin, which OFF gates from a falling REF_SYNC flop that the register
  // port could only read in half a reference period. REF_CK stops while OFF
  // is high, so the bit holds its last value through an off-state.
  register_block registers (
    .clk                (REF_CK),
    .rst_n              (ref_rst_n),
    .address            (REG_ADDR),
    .write_data         (REG_WDATA),
    .write_enable       (REG_WE),
    .read_data          (REG_RDATA),
    .lock               (lock),
    .calibration_failed (calibration_failed),
    .fast               (fast),
    .state              (state_code),
    .coarse             (coarse),
    .fine               (F),
    .trim               (TRIM),
    .dofs               (DOFS),
    .div16              (DIV16),
    .force_coarse       (force_coarse),
    .force_fine         (force_fine),
    .force_trim         (force_trim),
    .force_dofs         (force_dofs),
    .recalibrate        (recalibrate),
    .coarse_value       (coarse_value),
    .fine_value         (fine_value),
    .trim_value         (trim_value),
    .dofs_value         (dofs_value),
    .ki                 (ki),
    .gain_target        (gain_target),
    .gain_ratio         (gain_ratio)
  );

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  assign coarse = force_coarse ? coarse_value : calibration_coarse;
  assign F      = force_fine   ? fine_value
                : (state_code == 3'd2) ? filter_fine : calibration_fine;
  assign TRIM   = force_trim   ? trim_value   : calibration_trim;
  assign DOFS   = force_dofs   ? dofs_value   : calibration_dofs;

  coarse_decoder decoder (
    .code  (coarse),
    .therm (T)
  );

  // EN and RUN follow a rising START at once, without a REF edge, and fall
  // with OFF. OUT_EN falls with START at once; outbuf retimes it on the ring.
  assign EN     = RSTN && (START || !OFF);
  assign RUN    = EN;
  assign HOLD   = hold;
  assign FAST   = fast;
  assign ERL_EN = erl_en;
  assign RSTB   = !OFF;
  assign OUT_EN = START && out_enable;
  assign LOCK   = lock && !OFF;

endmodule
