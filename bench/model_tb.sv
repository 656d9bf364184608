// -----------------------------------------------------------------------------
// model_tb.sv    model testbench for the wake, step and agreement runs
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_tb;

  // ---------------------------------------------------------------------------
  // Pins
  // ---------------------------------------------------------------------------
  logic         REF = 1'b0, START, RSTN;
  logic         REF_SYNC, REF_CK, EARLY, COUNT, OUTCLK, LOCK;
  logic         OFF, EN, RUN, HOLD, FAST, DCAL, ERL_EN, RSTB, DIV16, OUT_EN;
  logic [2:0]   TRIM;
  logic [126:0] T;
  logic [6:0]   F;
  logic [4:0]   DOFS;
  logic [3:0]   REG_ADDR = '0;
  logic [7:0]   REG_WDATA = '0, REG_RDATA;
  logic         REG_WE = 1'b0;
  real          vctrl, period_ns, replaced_error_ps;

  mdll_model analog (.*);

`ifdef MDLL_LOGIC
  mdll_logic logic_top (.*);
`else
  model_loop_logic logic_top (.*);
`endif

  // ---------------------------------------------------------------------------
  // Run controls
  // ---------------------------------------------------------------------------
  real tref_ns, tref_now, tref0_ns, step_ppm, stop_ns, rstn_ns, off_ns;
  int  step_cycle, steps, step_cycles, wakes, lock_cycles, wake_cycles, ki, log_fd;
  bit  controls_read = 1'b0;
  bit  sequence_done = 1'b0;
  bit  log_edges     = 1'b1;
  string log_path;

  // Every process starts from the one block that reads the run controls, so
  // none can run on a control that is not read yet.
  initial begin
    if (!$value$plusargs("tref_ns=%f", tref_ns))         tref_ns     = 1.0e3 / 75.0;
    if (!$value$plusargs("tref0_ns=%f", tref0_ns))       tref0_ns    = 5.0;
    if (!$value$plusargs("step_cycle=%d", step_cycle))   step_cycle  = -1;
    if (!$value$plusargs("step_ppm=%f", step_ppm))       step_ppm    = 0.0;
    if (!$value$plusargs("steps=%d", steps))             steps       = 0;
    if (!$value$plusargs("step_cycles=%d", step_cycles)) step_cycles = 64;
    if (!$value$plusargs("wakes=%d", wakes))             wakes       = 0;
    if (!$value$plusargs("wake_cycles=%d", wake_cycles)) wake_cycles = 66;
    if (!$value$plusargs("off_ns=%f", off_ns))           off_ns      = 10000.0;
    if (!$value$plusargs("lock_cycles=%d", lock_cycles)) lock_cycles = 80;
    if (!$value$plusargs("rstn_ns=%f", rstn_ns))         rstn_ns     = 1.0;
    if (!$value$plusargs("set_ki=%d", ki))               ki          = -1;
    if (!$value$plusargs("stop_ns=%f", stop_ns))         $fatal(1, "no +stop_ns");
    if (!$value$plusargs("log=%s", log_path))            $fatal(1, "no +log=FILE");
    if (tref_ns <= 1.0 || stop_ns <= 0.0)                $fatal(1, "bad reference period or stop time");
    tref_now = tref_ns;
    log_fd = $fopen(log_path, "w");
    if (log_fd == 0) $fatal(1, "cannot write %s", log_path);
    controls_read = 1'b1;
  end

  // reference at the bench's period
  initial begin : reference
    wait (controls_read);
    #(tref0_ns);
    for (int cycle = 0; ; cycle++) begin
      if (cycle == step_cycle) tref_now = tref_ns / (1.0 + step_ppm * 1.0e-6);
      REF = 1'b1;
      #(tref_now / 2.0);
      REF = 1'b0;
      #(tref_now / 2.0);
    end
  end

  // register write on the logic clock
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge REF_CK);
    REG_ADDR  = address;
    REG_WDATA = data;
    REG_WE    = 1'b1;
    @(negedge REF_CK);
    REG_WE    = 1'b0;
  endtask

  task automatic reference_edges(input int count);
    repeat (count) @(posedge REF);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The loop is locked first: on LOCK from the logic top, or after the
  // lock cycles alone where the top has no lock detector. Then come the wake
  // runs, each START rising at its own phase of the reference period, and the
  // reference steps, alternately up and down. A down step lasts one cycle
  // longer than an up step, so that successive pairs start on opposite
  // parities of the fine code's two-cycle dither and its ripple averages out.
  initial begin : run_sequence
    real phase_ns;
    START = 1'b1;
    RSTN  = 1'b0;
    wait (controls_read);
    #(rstn_ns) RSTN = 1'b1;
    if (wakes == 0 && steps == 0) disable run_sequence;

    // The register block leaves reset a few REF_CK edges after RSTN, and
    // REF_CK only runs once OFF has fallen. Ki is read back whether or not
    // the run sets it, so the bench sees the gain that the loop runs at.
`ifdef MDLL_LOGIC
    repeat (8) @(posedge REF_CK);
    if (ki >= 0) write_register(4'h8, 8'(ki));
    REG_ADDR = 4'h8;
    @(negedge REF_CK);
    $fdisplay(log_fd, "ki %0d", REG_RDATA);
    wait (LOCK);
`endif
    $fdisplay(log_fd, "lock %.6f %0d %0d %0d %0d", $realtime, $countones(T), F, TRIM, DOFS);
    reference_edges(lock_cycles);

    for (int wake = 0; wake < wakes; wake++) begin
      @(posedge REF);
      #(tref_now / 4.0);
      START = 1'b0;
      $fdisplay(log_fd, "start_off %.6f", $realtime);
      #(off_ns);
      @(posedge REF);
      phase_ns = (wake + 0.5) / wakes * tref_now;
      #(phase_ns);
      START = 1'b1;
      $fdisplay(log_fd, "start_on %.6f", $realtime);
      reference_edges(wake_cycles);
`ifdef MDLL_LOGIC
      wait (LOCK);
`endif
      reference_edges(16);
    end

    // The steps are judged on the fine code alone, and a record of every ring
    // edge through them would cost more than the run.
    log_edges = 1'b0;
    for (int step = 0; step < steps; step++) begin
      @(posedge REF);
      tref_now = (step % 2 == 0) ? tref_ns / (1.0 + step_ppm * 1.0e-6) : tref_ns;
      $fdisplay(log_fd, "step %.6f %0d", $realtime, (step % 2 == 0) ? 1 : -1);
      reference_edges(step_cycles + step % 2);
    end
    sequence_done = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Record
  // ---------------------------------------------------------------------------
  always @(posedge analog.ring.ck)
    if (log_edges) $fdisplay(log_fd, "ck %.6f %0d", $realtime, analog.ring.launched_by_ref);

  always @(posedge REF)
    if (log_edges) $fdisplay(log_fd, "ref %.6f", $realtime);

  always @(posedge REF_CK) begin
    #(6.667);
    $fdisplay(log_fd, "code %.6f %0d %0d %.6f %.3f", $realtime, F, EARLY, vctrl, replaced_error_ps);
  end

  // A sequence ends the run when it is done. stop_ns then only caps a run
  // that never locks, and such a run has no end line.
  initial begin
    wait (controls_read);
    fork
      #(stop_ns);
      wait (sequence_done);
    join_any
    if (sequence_done || (wakes == 0 && steps == 0))
      $fdisplay(log_fd, "end %.6f", $realtime);
    else
      $fdisplay(log_fd, "cap %.6f", $realtime);
    $fclose(log_fd);
    $finish;
  end

endmodule
