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
  logic         OFF, EN, RUN, HOLD, DCAL, ERL_EN, RSTB, DIV16, OUT_EN;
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
  real tref_ns, tref0_ns, step_ppm, stop_ns, start_off_ns, start_on_ns, rstn_ns;
  int  step_cycle, log_fd;
  string log_path;

  initial begin
    if (!$value$plusargs("tref_ns=%f", tref_ns))       tref_ns      = 1.0e3 / 75.0;
    if (!$value$plusargs("tref0_ns=%f", tref0_ns))     tref0_ns     = 5.0;
    if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle   = -1;
    if (!$value$plusargs("step_ppm=%f", step_ppm))     step_ppm     = 0.0;
    if (!$value$plusargs("start_off_ns=%f", start_off_ns)) start_off_ns = -1.0;
    if (!$value$plusargs("start_on_ns=%f", start_on_ns))   start_on_ns  = -1.0;
    if (!$value$plusargs("rstn_ns=%f", rstn_ns))       rstn_ns      = 1.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns))       $fatal(1, "no +stop_ns");
    if (!$value$plusargs("log=%s", log_path))          $fatal(1, "no +log=FILE");
    log_fd = $fopen(log_path, "w");
    if (log_fd == 0) $fatal(1, "cannot write %s", log_path);
  end

  // reference through the bench's period, with one step of its frequency
  initial begin : reference
    int cycle;
    #(tref0_ns);
    for (cycle = 0; ; cycle++) begin
      if (cycle == step_cycle) tref_ns = tref_ns / (1.0 + step_ppm * 1.0e-6);
      REF = 1'b1;
      #(tref_ns / 2.0);
      REF = 1'b0;
      #(tref_ns / 2.0);
    end
  end

  // START high from the first instant, low over the off window
  initial begin
    START = 1'b1;
    RSTN  = 1'b0;
    #(rstn_ns) RSTN = 1'b1;
  end

  initial if (start_off_ns >= 0.0) begin
    #(start_off_ns) START = 1'b0;
    $fdisplay(log_fd, "start_off %.6f", $realtime);
    #(start_on_ns - start_off_ns) START = 1'b1;
    $fdisplay(log_fd, "start_on %.6f", $realtime);
  end

  // ---------------------------------------------------------------------------
  // Record
  // ---------------------------------------------------------------------------
  always @(posedge analog.ring.ck)
    $fdisplay(log_fd, "ck %.6f %0d", $realtime, analog.ring.launched_by_ref);

  always @(posedge REF)
    $fdisplay(log_fd, "ref %.6f", $realtime);

  always @(posedge REF_CK) begin
    #(6.667);
    $fdisplay(log_fd, "code %.6f %0d %0d %.6f %.3f", $realtime, F, EARLY, vctrl, replaced_error_ps);
  end

  initial begin
    #(stop_ns);
    $fdisplay(log_fd, "end %.6f", $realtime);
    $fclose(log_fd);
    $finish;
  end

endmodule
