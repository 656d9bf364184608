// -----------------------------------------------------------------------------
// tb_fine_filter.sv    self-checking fine filter and decoder testbench
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_fine_filter;

  localparam real PERIOD = 13.333;
  localparam real EARLY_DELAY = 1.2;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         early = 1'b0;
  logic         freeze = 1'b0;
  logic [3:0]   ki = 4'd3;
  logic [6:0]   preset = 7'd64;
  logic [6:0]   coarse = 7'd0;
  logic [6:0]   fine;
  logic [126:0] therm;

  int passed = 0;
  int failed = 0;

  always #(PERIOD / 2) clk = ~clk;

  // Devices under test
  fine_filter #(.FRAC(4)) filter (
    .clk    (clk),
    .rst_n  (rst_n),
    .early  (early),
    .freeze (freeze),
    .ki     (ki),
    .preset (preset),
    .fine   (fine)
  );

  coarse_decoder decoder (
    .code  (coarse),
    .therm (therm)
  );

  // Checking
  task automatic check(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (t = %0.3f ns, fine = %0d)", name, $realtime, fine);
    end
  endtask

  // Icarus 13 reports $isunknown() = 1 for some fully known concatenations
  // wider than 128 bits, so every vector is tested on its own.
  function automatic bit known();
    return !$isunknown(fine) && !$isunknown(therm);
  endfunction

  task automatic check_fine(input string name, input int expected);
    check($sformatf("%s: fine = %0d", name, expected), !$isunknown(fine) && fine == expected);
  endtask

  // Stimulus
  // EARLY and reset change EARLY_DELAY after a rising edge, as the bang-bang
  // detector output does, and are taken on the following rising edge.
  task automatic settle_after_edge();
    @(posedge clk);
    #(EARLY_DELAY);
  endtask

  // Reference model
  // The accumulator is kept in sixteenths of a code. The last decision is -1
  // until the first decision after reset is taken.
  int model_sixteenths;
  bit model_acquiring;
  int model_last;

  task automatic restart(input int code, input int gain);
    settle_after_edge();
    rst_n  = 1'b0;
    preset = 7'(code);
    ki     = 4'(gain);
    early  = 1'b0;
    freeze = 1'b0;
    settle_after_edge();
    rst_n = 1'b1;

    model_sixteenths = 16 * code + 8;
    model_acquiring  = 1'b1;
    model_last       = -1;
  endtask

  // Decisions of one sense, every step compared with the model
  task automatic decide(input string name, input bit value, input int count);
    int gain;
    bit tracking = 1'b1;
    early = value;
    repeat (count) begin
      settle_after_edge();
      if (!freeze) begin
        if (model_last != -1 && model_last != int'(value))
          model_acquiring = 1'b0;
        gain = model_acquiring ? 4 * ki : ki;
        model_sixteenths += value ? -gain : gain;
        if (model_sixteenths < 0)    model_sixteenths = 0;
        if (model_sixteenths > 2047) model_sixteenths = 2047;
        model_last = value;
      end
      if ($isunknown(fine) || fine != model_sixteenths / 16)
        tracking = 1'b0;
    end
    check($sformatf("%s: every step follows the model", name), tracking);
  endtask

  int codes[5] = '{0, 1, 64, 126, 127};
  int errors;

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_fine_filter.vcd");
      $dumpvars(0, tb_fine_filter);
    end

    // Reset
    #(3 * PERIOD);
    check_fine("reset loads preset 64", 64);
    check("no X on outputs during reset", known());

    settle_after_edge();
    rst_n = 1'b1;
    #(PERIOD / 4);
    check("no X on outputs after reset", known());

    #(PERIOD / 4);
    rst_n = 1'b0;
    preset = 7'd100;
    #0.5;
    check_fine("reset mid-cycle loads preset 100 without a clock", 100);

    // Ki = 3, acquisition on an EARLY run
    restart(64, 3);
    decide("ki=3 down, 1 decision", 1'b1, 1);
    check_fine("ki=3: first decision takes 12/16 to 63", 63);
    decide("ki=3 down, 2 decisions", 1'b1, 2);
    check_fine("ki=3: 3 decisions from 64 give 62", 62);
    decide("ki=3 down, 17 decisions", 1'b1, 17);
    check_fine("ki=3: 20 decisions from 64 give 49", 49);

    // Ki = 3, end of acquisition
    decide("ki=3 first reversal", 1'b0, 1);
    check_fine("ki=3: first reversal takes 3/16, 792 + 3 gives 49", 49);
    decide("ki=3 up after reversal, 15 decisions", 1'b0, 15);
    check_fine("ki=3: 15 more late decisions at 3/16 give 52", 52);
    decide("ki=3 second reversal, 8 decisions", 1'b1, 8);
    check_fine("ki=3: second reversal stays at 3/16, 8 decisions give 51", 51);

    // Ki = 3, LATE run after a new reset
    restart(64, 3);
    decide("ki=3 up, 1 decision", 1'b0, 1);
    check_fine("reset re-arms acquisition: first late decision gives 65", 65);
    decide("ki=3 up, 15 decisions", 1'b0, 15);
    check_fine("ki=3: 16 late decisions from 64 give 76", 76);

    // Ki = 8, EARLY run
    restart(64, 8);
    decide("ki=8 down, 1 decision", 1'b1, 1);
    check_fine("ki=8: 1 decision gives 62", 62);
    decide("ki=8 down, 9 decisions", 1'b1, 9);
    check_fine("ki=8: 10 decisions from 64 give 44", 44);

    // Latency
    restart(64, 15);
    early = 1'b1;
    #(PERIOD - EARLY_DELAY - 0.1);
    check_fine("latency: code unchanged up to the next edge", 64);
    #0.6;
    check_fine("latency: code moves on the next edge (1 cycle)", 60);
    early = 1'b0;

    // Low saturation
    restart(2, 8);
    decide("saturate low, 12 decisions", 1'b1, 12);
    check_fine("saturate low at 32/16: stays at 0, no wrap", 0);
    decide("leave low limit, 1 decision", 1'b0, 1);
    check_fine("leave low limit: reversal adds 8/16, gives 0", 0);
    decide("leave low limit, 1 more decision", 1'b0, 1);
    check_fine("leave low limit: 16/16 gives 1", 1);

    restart(1, 15);
    decide("saturate low at 60/16, 1 decision", 1'b1, 1);
    check_fine("saturate low at 60/16: 24 - 60 clamps to 0, no wrap", 0);
    decide("leave low limit at ki=15, 2 decisions", 1'b0, 2);
    check_fine("leave low limit at ki=15: 0 + 2 x 15 gives 1", 1);

    // High saturation
    restart(126, 15);
    decide("saturate high, 1 decision", 1'b0, 1);
    check_fine("saturate high at 60/16: 2024 + 60 clamps to 127, no wrap", 127);
    decide("saturate high, 9 decisions", 1'b0, 9);
    check_fine("saturate high: stays at 127, no wrap", 127);
    decide("leave high limit, 1 decision", 1'b1, 1);
    check_fine("leave high limit: reversal gives 2047 - 15, 127", 127);
    decide("leave high limit, 1 more decision", 1'b1, 1);
    check_fine("leave high limit: 2047 - 30 gives 126", 126);

    // Freeze from reset
    restart(64, 8);
    freeze = 1'b1;
    decide("freeze, early", 1'b1, 10);
    check_fine("freeze: 10 early decisions hold 64", 64);
    decide("freeze, late", 1'b0, 10);
    check_fine("freeze: 10 late decisions hold 64", 64);
    freeze = 1'b0;
    decide("after freeze", 1'b1, 2);
    check_fine("after freeze: still acquiring, 2 decisions give 60", 60);

    // Freeze during acquisition
    freeze = 1'b1;
    decide("freeze during acquisition, late", 1'b0, 5);
    check_fine("freeze during acquisition: 5 late decisions hold 60", 60);
    freeze = 1'b0;
    decide("after freeze, early", 1'b1, 1);
    check_fine("after freeze: last early decision was held, 32/16 gives 58", 58);
    decide("after freeze, first reversal", 1'b0, 2);
    check_fine("after freeze: reversal ends acquisition, 2 x 8/16 gives 59", 59);

    // Freeze after acquisition
    freeze = 1'b1;
    decide("freeze after acquisition, early", 1'b1, 3);
    decide("freeze after acquisition, late", 1'b0, 3);
    check_fine("freeze after acquisition: 6 decisions hold 59", 59);
    freeze = 1'b0;
    decide("after freeze, late", 1'b0, 2);
    check_fine("after freeze: nominal gain kept, 2 x 8/16 gives 60", 60);

    // Coarse decoder
    foreach (codes[i]) begin
      coarse = codes[i];
      #1;
      check($sformatf("decoder code %0d", codes[i]),
            !$isunknown(therm) && therm == (127'(1) << codes[i]) - 127'(1)
            && $countones(therm) == codes[i]);
    end

    errors = 0;
    for (int code = 0; code < 128; code++) begin
      coarse = 7'(code);
      #1;
      for (int k = 0; k < 127; k++)
        if (therm[k] !== (code > k)) errors++;
    end
    check("decoder exhaustive 0..127", errors == 0);

    #(PERIOD);
    if (failed != 0)
      $fatal(1, "%0d checks failed", failed);
    $finish(0);
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
