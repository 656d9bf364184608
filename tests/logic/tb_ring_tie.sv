// -----------------------------------------------------------------------------
// tb_ring_tie.sv    ring model with REFR_CK on the ring's own edge
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_ring_tie;

  localparam real CLEAR_NS = 0.05;   // model_erl's clear delay
  localparam real DUE      = 2.0e-6; // phase past the own edge, about 3 fs

  real  i_dac, c_v, vctrl, period_ns, replaced_error_ps;
  logic refr_ck = 1'b0;
  logic ref_ck  = 1'b0;
  logic erl_en  = 1'b0;
  logic rstb    = 1'b0;
  logic sel, ck, pre_ck, launched_by_ref, count, early;

  int passed = 0;
  int failed = 0;

  // Devices under test
  model_ring ring (
    .i_dac             (i_dac),
    .c_v               (c_v),
    .run               (1'b1),
    .sel               (sel),
    .stop              (1'b0),
    .refr_ck           (refr_ck),
    .div16             (1'b0),
    .ck                (ck),
    .pre_ck            (pre_ck),
    .launched_by_ref   (launched_by_ref),
    .vctrl             (vctrl),
    .period_ns         (period_ns),
    .replaced_error_ps (replaced_error_ps)
  );

  model_divider divider (
    .ck              (ck),
    .rstb            (rstb),
    .div16           (1'b0),
    .launched_by_ref (launched_by_ref),
    .count           (count)
  );

  model_erl erl (
    .count   (count),
    .pre_ck  (pre_ck),
    .refr_ck (refr_ck),
    .erl_en  (erl_en),
    .stop    (1'b0),
    .sel     (sel)
  );

  // DOFS 0 puts the flip point tens of ps above zero skew, so a tie reads
  // early, and an edge taken as missing reads late.
  model_detector detector (
    .pre_ck  (pre_ck),
    .refr_ck (refr_ck),
    .ref_ck  (ref_ck),
    .dofs    (5'd0),
    .dcal    (1'b0),
    .early   (early)
  );

  // Checking
  task automatic check(input string name, input bit ok, input real value);
    if (ok) begin
      passed++;
      $display("PASS %s (%0.6f)", name, value);
    end else begin
      failed++;
      $display("FAIL %s (%0.6f, t = %0.6f ns)", name, value, $realtime);
    end
  endtask

  // Edge times
  realtime t_pre = 0.0, t_sel_low = 0.0;

  always @(posedge pre_ck) t_pre = $realtime;
  always @(negedge sel)    t_sel_low = $realtime;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The ring runs free at the current given by +i_dac_ua until VCTRL has
  // settled. SEL is then set by erl as in lock, and the reference edge is
  // placed where the ring has just passed its own edge without having taken
  // it yet, as a step with a rising VCTRL leaves it.
  initial begin : run_tie
    real     free_ns, t_refr, next_period;
    realtime t_rise;
    if (!$value$plusargs("i_dac_ua=%f", i_dac)) $fatal(1, "no +i_dac_ua");
    i_dac = i_dac * 1.0e-6;
    c_v   = 3.0e-12;

    #400;
    @(posedge ck);
    t_rise = $realtime;
    @(posedge ck);
    free_ns = $realtime - t_rise;
    rstb    = 1'b1;
    erl_en  = 1'b1;

    @(posedge sel);
    ring.advance();
    #((1.0 - ring.phase) / ring.frequency(ring.v) * 1.0e9 - 0.002);
    ring.advance();
    ring.phase = 1.0 + DUE;
    ref_ck     = 1'b1;
    refr_ck    = 1'b1;
    t_refr     = $realtime;

    #(CLEAR_NS + 0.01);
    check("PRE_CK rises with REFR_CK", t_pre >= t_refr && t_pre - t_refr < 1.0e-3, t_pre - t_refr);
    check("SEL clears after REFR_CK", !sel && t_sel_low - t_refr <= CLEAR_NS + 1.0e-3, t_sel_low - t_refr);

    @(posedge ck);
    next_period = $realtime - t_refr;
    check("next ring period is the free period", next_period - free_ns < 2.0e-3 && free_ns - next_period < 2.0e-3,
          next_period - free_ns);

    // The decision was made 1.5 ns after REF_CK, inside that period
    check("detector reads the tie as zero skew", early === 1'b1, early);
    ref_ck  = 1'b0;
    refr_ck = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_ring_tie: %0d checks failed", failed);
    $finish;
  end

  initial begin
    #2000;
    $fatal(1, "tb_ring_tie: sequence did not finish");
  end

endmodule
