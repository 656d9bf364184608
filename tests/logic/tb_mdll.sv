// -----------------------------------------------------------------------------
// tb_mdll.sv    self-checking logic bench around the analog model
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_mdll;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam real REF_MHZ       = 75.0;
  localparam real TARGET_NS     = 1000.0 / 600.0;
  localparam real CODE_MHZ      = 0.14;
  localparam real BAND_MHZ      = 7.0;
  localparam int  POWER_UP      = 20000;
  localparam int  RELOCK        = 600;
  localparam int  SETTLED       = 1000;
  localparam int  OFF_CYCLES    = 750;
  localparam int  FAST_CYCLES   = 64;

  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] COARSE = 4'h2;
  localparam logic [3:0] FINE = 4'h3;
  localparam logic [3:0] TRIMS = 4'h4;
  localparam logic [3:0] COARSE_FORCE = 4'h5;
  localparam logic [3:0] FINE_FORCE = 4'h6;
  localparam logic [3:0] TRIMS_FORCE = 4'h7;
  localparam logic [3:0] KI = 4'h8;
  localparam logic [3:0] GAIN_TARGET = 4'h9;
  localparam logic [3:0] GAIN_RATIO = 4'hA;

  localparam logic [2:0] TRACK_STATE = 3'd2;
  localparam logic [2:0] FAIL_STATE  = 3'd3;

  // calibration states
  localparam int SEARCH_STATE = 2;
  localparam int BRACKET_LOW  = 3;
  localparam int BRACKET_HIGH = 4;
  localparam int TRIM_LOW     = 6;
  localparam int TRIM_HIGH    = 7;

  // ---------------------------------------------------------------------------
  // Logic and model, pin by pin
  // ---------------------------------------------------------------------------

  real          ref_mhz = REF_MHZ;
  logic         REF = 1'b0;
  logic         START = 1'b0;
  logic         RSTN;
  logic         REF_SYNC;
  logic         REF_CK;
  logic         EARLY;
  logic         COUNT;
  logic         OFF;
  logic         EN;
  logic         RUN;
  logic         HOLD;
  logic         FAST;
  logic [2:0]   TRIM;
  logic [126:0] T;
  logic [6:0]   F;
  logic [4:0]   DOFS;
  logic         DCAL;
  logic         ERL_EN;
  logic         RSTB;
  logic         DIV16;
  logic         OUT_EN;
  logic         OUTCLK;
  logic         LOCK;
  logic [3:0]   REG_ADDR = 4'h0;
  logic [7:0]   REG_WDATA = 8'h00;
  logic         REG_WE = 1'b0;
  logic [7:0]   REG_RDATA;
  real          vctrl;
  real          period_ns;
  real          replaced_error_ps;

  mdll_logic logic_top (.*);

  mdll_model analog (.*);

  always #(500.0 / ref_mhz) REF = ~REF;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  string run_name;
  string case_name;
  int    part;
  int    failures = 0;
  int    checks = 0;

  task automatic check(input string name, input bit ok, input string detail = "");
    checks++;
    if (!ok) failures++;
    if (detail != "")
      detail = {" (", detail, ")"};
    $display("%s %s: %s%s", ok ? "PASS" : "FAIL", case_name, name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  int   cycles = 0;
  int   searches = 0;
  int   calibrations = 0;
  int   off_while_high = 0;
  bit   lock_seen = 1'b0;
  int   search_cycle = -1;

  always @(posedge REF) cycles++;

  // bands returned by the calibration and by every band search after it
  int   bands[$];

  always @(posedge REF_CK) begin
    if (logic_top.start_search) begin
      searches++;
      search_cycle = cycles;
    end
    if (logic_top.start_full) calibrations++;
    if (logic_top.calibration.done) bands.push_back(logic_top.calibration.band);
  end

  always @(OFF) if (REF !== 1'b0 && $realtime > 0) off_while_high++;
  always @(posedge LOCK) lock_seen = 1'b1;

  // FAST against the calibration and the closing of the loop
  // The delay from ERL_EN to FAST is counted in REF_CK cycles, because
  // REF_CK is stopped over the restart that ERL_EN rises with.
  int   fast_low_calibrating = 0;
  int   fast_high_seen = 0;
  int   ref_ck_cycles = 0;
  int   close_cycle = -1;
  int   fast_delays[$];

  always @(posedge REF_CK) ref_ck_cycles++;
  always @(posedge REF_CK)
    if (logic_top.calibration_busy && FAST !== 1'b1) fast_low_calibrating++;
  always @(posedge REF) if (FAST !== 1'b0) fast_high_seen++;
  always @(posedge ERL_EN) if (FAST === 1'b1) close_cycle = ref_ck_cycles;
  always @(negedge FAST)
    if (close_cycle >= 0) begin
      fast_delays.push_back(ref_ck_cycles - close_cycle);
      close_cycle = -1;
    end

  // ERL_EN at each fall of OFF
  // It must be high at the end of a restart and of an off-state entered from
  // the closed loop, and low after any other off-state.
  int   closings = 0;
  int   closings_erl_low = 0;
  int   wakes_erl_wrong = 0;
  int   erl_falls = 0;
  bit   off_from_track = 1'b0;

  always @(negedge RSTN) off_from_track = 1'b0;
  always @(posedge REF_CK)
    if (logic_top.sequencer.go_off === 1'b1) off_from_track = logic_top.state_code == TRACK_STATE;
  always @(negedge ERL_EN) erl_falls++;

  always @(negedge OFF)
    if (logic_top.restart === 1'b1) begin
      closings++;
      if (ERL_EN !== 1'b1) closings_erl_low++;
    end else if ($realtime > 0 && ERL_EN !== off_from_track)
      wakes_erl_wrong++;

  // Ring start after each fall of OFF
  // With ERL_EN high the first CK edge is launched by the reference, and the
  // divider replaces the 8th CK edge after it. With ERL_EN low the waiting
  // ring edge passes at once. A ring that has never run is left out, as the
  // model starts it from the first reference edge.
  int   ring_starts_wrong = 0;
  int   first_replaced_wrong = 0;
  int   first_replaced[$];

  task automatic watch_ring_start();
    bit      from_reference;
    bit      running;
    realtime fall;
    int      edges;
    from_reference = ERL_EN === 1'b1;
    running        = analog.ring.started;
    fall           = $realtime;
    @(posedge analog.ring.ck);
    if (from_reference ? analog.ring.launched_by_ref !== 1'b1 : running && $realtime - fall > 1.0)
      ring_starts_wrong++;
    if (from_reference && analog.ring.launched_by_ref === 1'b1) begin
      edges = 0;
      do begin
        @(posedge analog.ring.ck);
        edges++;
      end while (analog.ring.launched_by_ref !== 1'b1 && edges < 40);
      first_replaced.push_back(edges);
      if (edges != (DIV16 ? 16 : 8)) first_replaced_wrong++;
    end
  endtask

  always @(negedge OFF)
    if ($realtime > 0)
      fork
        watch_ring_start();
      join_none

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic real ring_to_ref(input real ring_mhz);
    return REF_MHZ * (1.0 + ring_mhz / 600.0);
  endfunction

  task automatic run(input int count);
    repeat (count) @(posedge REF);
  endtask

  task automatic wait_for_lock(input int limit, output int taken);
    taken = 0;
    while (LOCK !== 1'b1 && taken < limit) begin
      @(posedge REF);
      taken++;
    end
  endtask

  task automatic wait_for_calibration(input int limit, output int taken);
    taken = 0;
    while (logic_top.state_code != TRACK_STATE && logic_top.state_code != FAIL_STATE && taken < limit) begin
      @(posedge REF);
      taken++;
    end
  endtask

  task automatic register_write(input logic [3:0] address, input logic [7:0] data);
    @(negedge REF_CK);
    REG_ADDR  = address;
    REG_WDATA = data;
    REG_WE    = 1'b1;
    @(negedge REF_CK);
    REG_WE = 1'b0;
  endtask

  task automatic register_read(input logic [3:0] address, output logic [7:0] data);
    @(negedge REF_CK);
    REG_ADDR = address;
    #1;
    data = REG_RDATA;
  endtask

  // Reset, then START at a reference frequency
  task automatic power_up(input real frequency);
    START   = 1'b0;
    RSTN    = 1'b0;
    ref_mhz = frequency;
    run(8);
    RSTN = 1'b1;
    run(3);
    #(3.7);
    START = 1'b1;
  endtask

  // Worst period error in % and worst replaced-cycle error in ps
  task automatic lock_quality(input int count, output real worst_pct, output real worst_ps);
    real error;
    worst_pct = 0.0;
    worst_ps  = 0.0;
    repeat (count) begin
      @(posedge REF);
      #(2.0);
      error = 100.0 * (period_ns * 8.0 * ref_mhz / 1000.0 - 1.0);
      if (error < 0.0) error = -error;
      if (error > worst_pct) worst_pct = error;
      error = replaced_error_ps;
      if (error < 0.0) error = -error;
      if (error > worst_ps) worst_ps = error;
    end
  endtask

  // The latest close from a calibration must have lowered FAST FAST_CYCLES
  // REF_CK cycles (one either side) after ERL_EN rose
  task automatic check_fast_fall(input string when);
    int delay;
    delay = fast_delays.size() ? fast_delays[$] : -1;
    check($sformatf("FAST low %0d REF_CK cycles after ERL_EN rises, %s", FAST_CYCLES, when),
          FAST === 1'b0 && delay >= FAST_CYCLES - 1 && delay <= FAST_CYCLES + 1,
          $sformatf("FAST %b, %0d cycles", FAST, delay));
  endtask

  task automatic power_up_and_lock();
    int taken;
    power_up(REF_MHZ);
    wait_for_lock(POWER_UP, taken);
    run(200);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Power-up to LOCK. The trim must run at the band of a first search, and
  // a second search must follow it.
  task automatic case_power_up();
    int   taken;
    logic [6:0] first_band;
    bit   same_band = 1'b1;
    bit   trimmed = 1'b0;
    int   final_searches = 0;
    logic [7:0] status;
    real  worst_pct;
    real  worst_ps;

    power_up(REF_MHZ);
    taken = 0;
    while (logic_top.calibration.state != TRIM_LOW && taken < POWER_UP) begin
      @(posedge REF);
      taken++;
    end
    first_band = logic_top.calibration.band;
    while (logic_top.state_code != TRACK_STATE && logic_top.state_code != FAIL_STATE && taken < POWER_UP) begin
      @(posedge REF);
      taken++;
      if (logic_top.calibration.state == TRIM_LOW || logic_top.calibration.state == TRIM_HIGH) begin
        trimmed = 1'b1;
        if ($countones(T) != first_band) same_band = 1'b0;
      end
      if (trimmed && logic_top.calibration.state == SEARCH_STATE) final_searches++;
    end
    check("gain trim at the band of the first search", trimmed && same_band,
          $sformatf("band %0d, trim %0d", first_band, TRIM));
    check("band search again after the trim", final_searches > 0);

    searches = 0;
    wait_for_lock(POWER_UP - taken, taken);
    check("LOCK after calibration", LOCK === 1'b1, $sformatf("%0d more cycles", taken));
    register_read(STATUS, status);
    check("no calibration failure in STATUS", status[1] === 1'b0, $sformatf("STATUS %02h", status));
    check("no band search again before LOCK", searches == 0, $sformatf("%0d", searches));
    check("fine code at LOCK away from its ends", F >= 7'd8 && F <= 7'd119,
          $sformatf("coarse %0d, fine %0d, trim %0d, dofs %0d", $countones(T), F, TRIM, DOFS));
    lock_quality(64, worst_pct, worst_ps);
    check("ring period within 0.5 % and replaced cycle within 25 ps over 64 cycles after LOCK",
          worst_pct <= 0.5 && worst_ps <= 25.0, $sformatf("%.3f %%, %.1f ps", worst_pct, worst_ps));
    check_fast_fall("after the calibration");
    check("ERL_EN high before OFF falls at the closing", closings == 1 && closings_erl_low == 0,
          $sformatf("%0d closings, %0d with ERL_EN low", closings, closings_erl_low));
    run(SETTLED);
    check("LOCK held and no band search for 1000 cycles", LOCK === 1'b1 && searches == 0,
          $sformatf("LOCK %b, %0d searches", LOCK, searches));
    check("one full calibration", calibrations == 1, $sformatf("%0d", calibrations));
  endtask

  // A 25-code residual after the search
  // The search leaves the target up to half a band from the mid-scale of the
  // band it takes, so the reference is moved until the target lies 25 codes
  // above that band's free-running frequency at mid-scale, as the final
  // search counted it, rather than 25 codes from where the search left it.
  task automatic case_residual();
    int  taken;
    int  band;
    real band_mhz[0:127];
    foreach (band_mhz[index]) band_mhz[index] = 0.0;
    power_up(REF_MHZ);
    taken = 0;
    while (logic_top.state_code != TRACK_STATE && logic_top.state_code != FAIL_STATE && taken < POWER_UP) begin
      @(posedge REF);
      taken++;
      if (logic_top.calibration.final_pass && period_ns > 0.0
          && (logic_top.calibration.state == BRACKET_LOW || logic_top.calibration.state == BRACKET_HIGH))
        band_mhz[$countones(T)] = 1000.0 / period_ns;
    end
    band = $countones(T);
    check("mid-scale frequency of the band found", band_mhz[band] > 0.0,
          $sformatf("band %0d, fine %0d, %.3f MHz", band, F, band_mhz[band]));
    if (band_mhz[band] == 0.0) band_mhz[band] = 8.0 * REF_MHZ;
    searches = 0;
    ref_mhz = ring_to_ref(band_mhz[band] - 8.0 * REF_MHZ + 25 * CODE_MHZ);
    wait_for_lock(RELOCK, taken);
    check("LOCK with a 25-code residual", LOCK === 1'b1, $sformatf("%0d cycles, fine %0d", taken, F));
    run(SETTLED);
    check("no band search for the residual", searches == 0 && LOCK === 1'b1,
          $sformatf("%0d searches", searches));
  endtask

  // A 2.8 MHz shift of mid-scale by the trim, taken into the second search
  task automatic case_trim_shift();
    int taken;
    power_up(REF_MHZ);
    taken = 0;
    while (logic_top.calibration.state != TRIM_HIGH && taken < POWER_UP) begin
      @(posedge REF);
      taken++;
    end
    while (logic_top.calibration.state != SEARCH_STATE && taken < POWER_UP) begin
      @(posedge REF);
      taken++;
    end
    ref_mhz = ring_to_ref(2.8);
    searches = 0;
    wait_for_lock(POWER_UP, taken);
    check("LOCK after a 2.8 MHz shift during the trim", LOCK === 1'b1, $sformatf("%0d cycles", taken));
    check("shift taken by the second search", F >= 7'd39 && F <= 7'd89, $sformatf("fine %0d", F));
    run(SETTLED);
    check("no band search after LOCK", searches == 0 && LOCK === 1'b1, $sformatf("%0d searches", searches));
  endtask

  // A 20-code step after LOCK stays on the fine loop
  task automatic case_step_codes();
    int start_code;
    start_code = F;
    searches   = 0;
    ref_mhz    = ring_to_ref(20 * CODE_MHZ);
    run(SETTLED);
    check("no band search after a 20-code step", searches == 0, $sformatf("%0d", searches));
    check("LOCK after a 20-code step", LOCK === 1'b1);
    check("fine code moved up by 10 to 40 codes", int'(F) - start_code >= 10 && int'(F) - start_code <= 40,
          $sformatf("%0d to %0d", start_code, F));
  endtask

  // A 5 MHz step after LOCK needs exactly one band search
  task automatic case_step_band();
    int taken;
    int band;
    int start_code;
    int closed;
    band       = $countones(T);
    start_code = F;
    closed     = closings;
    searches   = 0;
    ref_mhz    = ring_to_ref(5.0 + (ref_mhz / REF_MHZ - 1.0) * 600.0);
    taken = 0;
    while (searches == 0 && taken < 2 * SETTLED) begin
      @(posedge REF);
      taken++;
    end
    wait_for_lock(POWER_UP / 2, taken);
    run(SETTLED);
    check("exactly one band search after a 5 MHz step", searches == 1,
          $sformatf("%0d, fine code %0d before the step", searches, start_code));
    check("LOCK after the search", LOCK === 1'b1);
    check("band moved up", $countones(T) > band, $sformatf("%0d to %0d", band, $countones(T)));
    check_fast_fall("after the band search");
    check("ERL_EN high before OFF falls at the closing after the search",
          closings == closed + 1 && closings_erl_low == 0,
          $sformatf("%0d closings, %0d with ERL_EN low", closings - closed, closings_erl_low));
  endtask

  // One part of a spread over the fine range, as a reference offset of a
  // quarter of a band
  task automatic case_spread(input int part);
    int taken;
    logic [7:0] status;
    power_up(ring_to_ref(part * BAND_MHZ / 4.0));
    searches = 0;
    wait_for_lock(POWER_UP, taken);
    register_read(STATUS, status);
    check($sformatf("part %0d calibrated, locked, fine code away from its ends", part),
          LOCK === 1'b1 && status[1] === 1'b0 && F >= 7'd8 && F <= 7'd119 && searches == 0,
          $sformatf("coarse %0d, fine %0d, %0d cycles", $countones(T), F, taken));
    run(SETTLED);
    check($sformatf("part %0d held LOCK for 1000 cycles", part), LOCK === 1'b1 && searches == 0);
  endtask

  // START falling again inside the reclose window
  task automatic case_reclose();
    int   taken;
    int   rise;
    bit   refreshed;

    // off, then back on
    fast_high_seen = 0;
    START = 1'b0;
    taken = 0;
    while (OFF !== 1'b1 && taken < 100) begin
      @(posedge REF);
      taken++;
    end
    check("OFF after START falls", OFF === 1'b1, $sformatf("%0d cycles", taken));
    check("hold switch open in the off-state", HOLD === 1'b1);
    run(150);
    #(1.1);
    START = 1'b1;

    // START falls again 10 cycles later, with the switch still open
    run(10);
    START = 1'b0;
    refreshed = 1'b0;
    taken = 0;
    while (OFF !== 1'b1 && taken < 200) begin
      @(posedge REF);
      taken++;
      if (HOLD === 1'b0) refreshed = 1'b1;
    end
    check("OFF again after the second fall", OFF === 1'b1, $sformatf("%0d cycles", taken));
    check("hold switch closed before the off-state", refreshed);
    check("hold switch open again in the off-state", HOLD === 1'b1);

    // a short low pulse inside the window restarts the count
    run(150);
    START = 1'b1;
    run(12);
    START = 1'b0;
    run(2);
    START = 1'b1;
    rise = cycles;
    run(30);
    check("hold switch still open 30 cycles after the later rise", HOLD === 1'b1);
    taken = 0;
    while (HOLD !== 1'b0 && taken < 40) begin
      @(posedge REF);
      taken++;
    end
    check("hold switch closed 32 to 36 cycles after the later rise",
          HOLD === 1'b0 && cycles - rise >= 32 && cycles - rise <= 36, $sformatf("%0d cycles", cycles - rise));
    searches = 0;
    wait_for_lock(RELOCK, taken);
    check("LOCK after the wake, no band search", LOCK === 1'b1 && searches == 0,
          $sformatf("%0d cycles, %0d searches", taken, searches));
    check("FAST low through the off-states and wakes", fast_high_seen == 0,
          $sformatf("high on %0d reference edges", fast_high_seen));
  endtask

  // Wake after 10 us off
  task automatic case_wake();
    int   taken;
    int   falls;
    real  start_time;
    real  worst_pct;
    real  worst_ps;
    bit   held;
    bit   lock_before_off;
    logic [6:0] code;
    searches = 0;
    fast_high_seen = 0;
    falls = erl_falls;

    START = 1'b0;
    lock_before_off = 1'b0;
    taken = 0;
    while (OFF !== 1'b1 && taken < 100) begin
      @(posedge REF);
      #(1.0);
      taken++;
      if (taken >= 2 && OFF !== 1'b1 && LOCK !== 1'b0) lock_before_off = 1'b1;
    end
    check("LOCK low from the second reference edge after START falls", !lock_before_off);
    check("OFF within 4 cycles of START falling", OFF === 1'b1 && taken <= 4, $sformatf("%0d cycles", taken));
    check("EN low, HOLD high, RSTB low in the off-state", EN === 1'b0 && HOLD === 1'b1 && RSTB === 1'b0);
    run(OFF_CYCLES);
    check("ERL_EN high through the off-state entered from the closed loop",
          ERL_EN === 1'b1 && erl_falls == falls, $sformatf("ERL_EN %b, %0d falls", ERL_EN, erl_falls - falls));

    #(2.9);
    START      = 1'b1;
    start_time = $realtime;
    #(0.5);
    check("EN, RUN and OUT_EN high within 0.5 ns of START", EN === 1'b1 && RUN === 1'b1 && OUT_EN === 1'b1);
    taken = 0;
    while (OFF !== 1'b0 && taken < 4) begin
      @(REF);
      taken++;
    end
    check("OFF low within two REF edges of START", OFF === 1'b0, $sformatf("%0d edges", taken));

    // ERL_EN requested again after the synchroniser, and the filter frozen
    // on the 4 rising edges after the request
    taken = 0;
    while (logic_top.sequencer.erl_request !== 1'b1 && taken < 8) begin
      @(posedge REF_CK);
      #(0.5);
      taken++;
    end
    check("ERL_EN requested again within 4 cycles of OFF falling", logic_top.sequencer.erl_request === 1'b1
          && taken <= 4, $sformatf("%0d cycles", taken));
    code = F;
    held = 1'b1;
    repeat (4) begin
      @(posedge REF_CK);
      #(0.5);
      if (F !== code) held = 1'b0;
    end
    check("fine code frozen for 4 cycles after the request", held);
    check("ERL_EN high from START falling to 4 cycles after the request", ERL_EN === 1'b1 && erl_falls == falls,
          $sformatf("ERL_EN %b, %0d falls", ERL_EN, erl_falls - falls));

    // period error judged from cycle 8 to 64 after START
    while ($realtime < start_time + 7.5 * 1000.0 / ref_mhz) @(posedge REF);
    lock_quality(56, worst_pct, worst_ps);
    check("period within 1 % from cycle 8 to 64", worst_pct <= 1.0,
          $sformatf("%.3f %%, replaced cycle %.1f ps", worst_pct, worst_ps));
    wait_for_lock(RELOCK, taken);
    check("LOCK again after the wake, no band search", LOCK === 1'b1 && searches == 0,
          $sformatf("%0d more cycles, %0d searches", taken, searches));
    run(2 * FAST_CYCLES);
    check("FAST low from START falling to 128 cycles after LOCK", fast_high_seen == 0,
          $sformatf("high on %0d reference edges", fast_high_seen));
  endtask

  // START falling during the calibration
  task automatic case_start_in_calibration();
    int   taken;
    bit   early_off = 1'b0;
    power_up(REF_MHZ);
    taken = 0;
    while (logic_top.calibration.state != SEARCH_STATE && taken < POWER_UP) begin
      @(posedge REF);
      taken++;
    end
    run(100);
    START = 1'b0;
    #(0.5);
    check("OUT_EN low within 0.5 ns of START falling", OUT_EN === 1'b0);
    taken = 0;
    while (OFF !== 1'b1 && taken < POWER_UP) begin
      @(posedge REF);
      #(1.0);
      taken++;
      if (OFF === 1'b1 && logic_top.calibration_busy !== 1'b0) early_off = 1'b1;
    end
    check("OFF only after the calibration has finished", OFF === 1'b1 && !early_off
          && logic_top.state_code == TRACK_STATE, $sformatf("%0d cycles", taken));
    check("FAST low in the off-state", FAST === 1'b0);
    fast_high_seen = 0;
    run(OFF_CYCLES);
    #(5.3);
    START = 1'b1;
    #(0.5);
    check("OUT_EN high within 0.5 ns of START", OUT_EN === 1'b1);
    searches = 0;
    wait_for_lock(RELOCK, taken);
    check("LOCK after the wake with no new calibration", LOCK === 1'b1 && searches == 0 && calibrations == 1,
          $sformatf("%0d cycles, %0d searches, %0d calibrations", taken, searches, calibrations));
    run(2 * FAST_CYCLES);
    check("FAST low through the wake that closes the calibrated loop", fast_high_seen == 0,
          $sformatf("high on %0d reference edges", fast_high_seen));
  endtask

  // Calibration failure by the same-band rule
  // The rule counts the returns of one band in a row, the calibration's own
  // included, so the failure must come with the first search that returns
  // the band of the two returns before it. That is the second search when
  // every search returns the calibration's band, and the third when the
  // first search moves the part to another band.
  task automatic check_same_band(input int taken);
    logic [7:0] status;
    int    expected;
    string returned;
    expected = 0;
    returned = "";
    foreach (bands[index]) begin
      returned = $sformatf("%s %0d", returned, bands[index]);
      if (expected == 0 && index >= 2 && bands[index] == bands[index - 1] && bands[index] == bands[index - 2])
        expected = index;
    end
    register_read(STATUS, status);
    check("band returned a third time in a row sets the calibration failure, LOCK never high",
          status[1] === 1'b1 && status[6:4] == FAIL_STATE && expected > 0 && searches == expected
          && bands.size() == expected + 1 && !lock_seen && LOCK === 1'b0,
          $sformatf("STATUS %02h, %0d searches, bands%s, %0d cycles", status, searches, returned, taken));
  endtask

  // A loop that cannot lock: with KI at 0 the fine code never moves, so LOCK
  // never rises, the time-out starts a band search, and the searches go on
  // until one band has been returned three times in a row.
  task automatic case_lock_timeout();
    int   taken;
    int   first;
    power_up(REF_MHZ);
    wait_for_calibration(POWER_UP, taken);
    register_write(KI, 8'd0);
    ref_mhz   = ring_to_ref(10 * CODE_MHZ);
    searches  = 0;
    lock_seen = 1'b0;
    taken = 0;
    while (searches == 0 && taken < 5000) begin
      @(posedge REF);
      taken++;
    end
    first = taken;
    check("band search after 4096 cycles without LOCK", searches == 1 && taken >= 4090 && taken <= 4130,
          $sformatf("%0d cycles", taken));
    while (logic_top.state_code != FAIL_STATE && taken < 4 * POWER_UP) begin
      @(posedge REF);
      taken++;
    end
    check_same_band(taken);
  endtask

  // Lock time-out of a part whose fine range cannot reach the target
  // The part's fine DAC gives a sixteenth of its LSB, and its bands are placed
  // so that the target lies 0.3 of a band above the nearest one, so the fine
  // code runs to its end in the band that every search returns.
  task automatic case_lock_timeout_fine_range();
    int   taken;
    int   band;
    int   fine;
    lock_seen = 1'b0;
    power_up(REF_MHZ);
    wait_for_calibration(POWER_UP, taken);
    searches = 0;
    taken = 0;
    while (searches == 0 && taken < 5000) begin
      if (logic_top.state_code == TRACK_STATE) begin
        band = $countones(T);
        fine = F;
      end
      @(posedge REF);
      taken++;
    end
    check("band search after 4096 cycles without LOCK", searches == 1 && taken >= 4090 && taken <= 4130 && !lock_seen,
          $sformatf("%0d cycles, coarse %0d and fine %0d before it", taken, band, fine));
    while (logic_top.state_code != FAIL_STATE && taken < 4 * POWER_UP) begin
      @(posedge REF);
      taken++;
    end
    check_same_band(taken);
  endtask

  // Calibration that cannot succeed: the ring too slow, then too fast, for every band
  task automatic case_failure();
    int   taken;
    logic [7:0] status;
    real  frequencies[2] = '{140.0, 25.0};
    foreach (frequencies[part]) begin
      lock_seen = 1'b0;
      power_up(frequencies[part]);
      wait_for_calibration(POWER_UP, taken);
      run(500);
      register_read(STATUS, status);
      check($sformatf("reference %.0f MHz: calibration failure in STATUS, LOCK never high", frequencies[part]),
            status[1] === 1'b1 && status[6:4] == FAIL_STATE && !lock_seen && LOCK === 1'b0,
            $sformatf("STATUS %02h, %0d cycles to the verdict", status, taken));
    end
  endtask

  // Registers
  task automatic case_registers();
    logic [7:0] data;
    power_up(REF_MHZ);
    run(8);
    register_read(KI, data);
    check("KI resets to 8", data === 8'd8, $sformatf("%02h", data));
    register_read(STATUS, data);
    check("STATUS reads FAST high before the calibration", data[2] === 1'b1 && FAST === 1'b1,
          $sformatf("%02h", data));
    register_read(GAIN_TARGET, data);
    check("GAIN_TARGET resets to 34", data === 8'd34, $sformatf("%02h", data));
    register_read(GAIN_RATIO, data);
    check("GAIN_RATIO resets to 23", data === 8'd23, $sformatf("%02h", data));
    register_write(KI, 8'h05);
    register_read(KI, data);
    check("KI reads back", data === 8'h05, $sformatf("%02h", data));
    register_write(COARSE_FORCE, 8'd37);
    register_write(FINE_FORCE, 8'd101);
    register_write(TRIMS_FORCE, {3'd6, 5'd9});
    register_write(CONTROL, 8'b0001_1111);
    run(2);
    check("forced codes reach T, F, TRIM and DOFS, DIV16 set",
          $countones(T) == 37 && F === 7'd101 && TRIM === 3'd6 && DOFS === 5'd9 && DIV16 === 1'b1,
          $sformatf("%0d %0d %0d %0d %b", $countones(T), F, TRIM, DOFS, DIV16));
    register_read(COARSE, data);
    check("COARSE reads the code in use", data === 8'd37, $sformatf("%0d", data));
    register_read(TRIMS, data);
    check("TRIMS reads the trims in use", data === {3'd6, 5'd9}, $sformatf("%02h", data));
    register_read(CONTROL, data);
    check("CONTROL reads back", data === 8'b0001_1111, $sformatf("%02h", data));
    register_write(CONTROL, 8'h00);
    register_read(STATUS, data);
    check("STATUS reads a known state", !$isunknown(data), $sformatf("%02h", data));
  endtask

  // COUNT against the reference window, phase swept (R8)
  logic counter_reference = 1'b0;
  logic counter_clock = 1'b0;
  logic counter_reset_n = 1'b0;
  logic counter_start = 1'b0;
  logic counter_done;
  logic [12:0] counter_value;
  real  counter_period = 1000.0 / REF_MHZ;
  bit   counter_running = 1'b0;

  always #(500.0 / REF_MHZ) counter_reference = ~counter_reference;
  always begin
    if (counter_running) #(counter_period / 2.0) counter_clock = ~counter_clock;
    else #1;
  end

  freq_counter #(.WIDTH(13)) counter_check (
    .ref_ck      (counter_reference),
    .ref_rst_n   (counter_reset_n),
    .count_clk   (counter_clock),
    .count_rst_n (counter_reset_n),
    .start       (counter_start),
    .long_window (1'b0),
    .done        (counter_done),
    .value       (counter_value)
  );

  task automatic case_count();
    real offsets[4] = '{-1.2, -0.5, 0.5, 1.2};
    real expected;
    bit  right;
    string values;
    RSTN = 1'b0;
    counter_running = 1'b1;
    repeat (4) @(posedge counter_reference);
    counter_reset_n = 1'b1;
    foreach (offsets[i]) begin
      right  = 1'b1;
      values = "";
      expected = 256.0 * (1.0 + offsets[i] / 100.0);
      for (int phase = 0; phase < 8; phase++) begin
        counter_running = 1'b0;
        #(phase * counter_period / 8.0 + 0.37);
        counter_period  = 1000.0 / (REF_MHZ * (1.0 + offsets[i] / 100.0));
        counter_running = 1'b1;
        repeat (4) @(posedge counter_reference);
        #0.1 counter_start = 1'b1;
        @(posedge counter_reference);
        #0.1 counter_start = 1'b0;
        while (!counter_done) @(posedge counter_reference);
        values = $sformatf("%s %0d", values, counter_value);
        if ((offsets[i] < 0) != (counter_value < 256) || counter_value == 256
            || counter_value < expected - 1.0 || counter_value > expected + 1.0)
          right = 1'b0;
      end
      check($sformatf("COUNT at %+.1f %%: sign and size within 1 count of %.1f", offsets[i], expected),
            right, values);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("case=%s", run_name))
      $fatal(1, "tb_mdll: no +case given");
    if (!$value$plusargs("part=%d", part))
      part = 0;
    case_name = run_name;

    // RSTN falls from unknown in the first time step, as at power-up, so
    // that flops with a stopped clock see it as an edge.
    #0 RSTN = 1'b0;

    if (run_name == "power_up_tt") begin
      // the cases after LOCK share the typical part's calibration
      case_name = "power_up_tt";     case_power_up();
      case_name = "step_20_codes";   case_step_codes();
      case_name = "wake_10_us";      case_wake();
      case_name = "reclose_window";  case_reclose();
      case_name = "step_5_mhz";      case_step_band();
    end
    else if (run_name == "power_up_ss_hot" || run_name == "power_up_ff_cold") case_power_up();
    else if (run_name == "residual_25_codes")   case_residual();
    else if (run_name == "trim_shift")          case_trim_shift();
    else if (run_name == "fine_range_spread")   case_spread(part);
    else if (run_name == "calibration_failure") case_failure();
    else if (run_name == "start_in_calibration") case_start_in_calibration();
    else if (run_name == "lock_timeout")        case_lock_timeout();
    else if (run_name == "lock_timeout_fine_range") case_lock_timeout_fine_range();
    else if (run_name == "registers")           case_registers();
    else if (run_name == "count_sign")          case_count();
    else
      $fatal(1, "tb_mdll: unknown case %s", run_name);

    case_name = run_name;
    check("OFF changed only while REF was low", off_while_high == 0, $sformatf("%0d changes", off_while_high));
    check("FAST high while the calibration runs", fast_low_calibrating == 0,
          $sformatf("low on %0d REF_CK edges", fast_low_calibrating));
    check("ERL_EN high at the end of every restart", closings_erl_low == 0,
          $sformatf("low at %0d of %0d", closings_erl_low, closings));
    check("ERL_EN at every wake high after the closed loop and low after other states", wakes_erl_wrong == 0,
          $sformatf("%0d wrong", wakes_erl_wrong));
    check("ring started by the reference with ERL_EN high, at once with it low, after OFF falls",
          ring_starts_wrong == 0, $sformatf("%0d wrong", ring_starts_wrong));
    check("first replaced edge the 8th CK edge after the reference edge that starts the ring",
          first_replaced_wrong == 0, $sformatf("%0d wrong of %0d", first_replaced_wrong, first_replaced.size()));
    $display("case %s done, %0d checks", run_name, checks);
    $display("logic.failures = %0d", failures);
    $finish(0);
  end

endmodule
