// -----------------------------------------------------------------------------
// tb_reset.sv    unknown outputs of mdll_logic after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_reset;

  localparam real REF_PERIOD   = 13.333;
  localparam real COUNT_PERIOD = 12.7;

  logic         reference = 1'b0;
  logic         count_clock = 1'b0;
  logic         START = 1'b0;
  logic         RSTN;
  logic         EARLY = 1'b0;
  logic [3:0]   REG_ADDR = 4'h0;
  logic [7:0]   REG_WDATA = 8'h00;
  logic         REG_WE = 1'b0;
  logic         REF_SYNC;
  logic         REF_CK;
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
  logic         LOCK;
  logic [7:0]   REG_RDATA;

  always #(REF_PERIOD / 2) reference = ~reference;
  always #(COUNT_PERIOD / 2) count_clock = ~count_clock;

  // refbuf gate, as the analog side does it
  assign REF_SYNC = reference;
  assign REF_CK   = reference && (OFF === 1'b0);
  assign COUNT    = count_clock;

  mdll_logic dut (.*);

  // Unknown bits, each counted once over every sample
  logic [160:0] unknown = '0;

  task automatic sample();
    logic [160:0] bits;
    for (int address = 0; address < 16; address++) begin
      REG_ADDR = 4'(address);
      #0.1;
      bits = {OFF, EN, RUN, HOLD, FAST, TRIM, F, DOFS, DCAL, ERL_EN, RSTB, DIV16, OUT_EN, LOCK,
              REG_RDATA, T};
      for (int k = 0; k < 161; k++)
        if (bits[k] === 1'bx || bits[k] === 1'bz)
          unknown[k] = 1'b1;
    end
    REG_ADDR = 4'h0;
  endtask

  initial begin
    // Reset held while every clock and START toggle
    // RSTN starts unknown, as at power-up, so that its fall is an edge for
    // the flops whose clock is stopped.
    #1 RSTN = 1'b0;
    repeat (4) begin
      #(3.1 * REF_PERIOD) START = 1'b1;
      EARLY = ~EARLY;
      #(2.3 * REF_PERIOD) START = 1'b0;
    end
    sample();

    // Release with START low, then high
    @(negedge reference) RSTN = 1'b1;
    #(2 * REF_PERIOD);
    sample();
    START = 1'b1;
    repeat (8) begin
      @(posedge reference) #1.5 EARLY = ~EARLY;
    end
    sample();
    repeat (64) @(posedge reference);
    sample();

    $display("logic.unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
