// -----------------------------------------------------------------------------
// lock_detect.sv    lock, loss of lock and lock time-out
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       early,
  input  logic [6:0] fine,
  output logic       lock,
  output logic       lost
);

  localparam logic [6:0]  SPAN       = 7'd3;
  localparam logic [6:0]  EDGE_ROOM  = 7'd4;
  localparam logic [4:0]  LOCK_COUNT = 5'd16;
  localparam logic [4:0]  SIGN_LEAST = 5'd4;
  localparam logic [8:0]  RUN_LIMIT  = 9'd255;
  localparam logic [12:0] TIME_LIMIT = 13'd4095;

  logic [6:0]  anchor;
  logic [4:0]  cycles;
  logic [4:0]  early_count;
  logic        balanced;
  logic        last_early;
  logic [8:0]  run;
  logic [12:0] waited;
  logic        in_window;
  logic        at_end;

  assign in_window = (fine >= anchor ? fine - anchor : anchor - fine) <= SPAN
                  && fine >= EDGE_ROOM && fine <= 7'd127 - EDGE_ROOM;
  assign at_end = (fine == 7'd0) || (fine == 7'd127);

  // Each sign at least SIGN_LEAST times in the window
  assign balanced = (early_count >= SIGN_LEAST) && (early_count <= LOCK_COUNT - SIGN_LEAST);

  // Window, run and time-out counters
  // The window restarts at the code of any cycle that leaves it, and LOCK
  // needs at least SIGN_LEAST decisions of each sign inside it, so a filter
  // that is still slewing, one code every few cycles, does not lock. Loss of lock is only armed once
  // LOCK is high. A loop that has not locked after TIME_LIMIT cycles is
  // reported lost as well, so that the band search runs again.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      anchor      <= '0;
      cycles      <= '0;
      early_count <= '0;
      last_early  <= 1'b0;
      run         <= '0;
      waited      <= '0;
      lock        <= 1'b0;
      lost        <= 1'b0;
    end else if (!enable) begin
      anchor      <= fine;
      cycles      <= '0;
      early_count <= '0;
      run         <= '0;
      waited      <= '0;
      lock        <= 1'b0;
      lost        <= 1'b0;
    end else begin
      lost       <= 1'b0;
      last_early <= early;
      run        <= (early == last_early && run != RUN_LIMIT) ? run + 9'd1 : '0;

      if (!in_window) begin
        anchor      <= fine;
        cycles      <= '0;
        early_count <= '0;
      end else if (cycles != LOCK_COUNT) begin
        cycles      <= cycles + 5'd1;
        early_count <= early_count + 5'(early);
      end else if (!balanced) begin
        anchor      <= fine;
        cycles      <= '0;
        early_count <= '0;
      end

      if (!lock && cycles == LOCK_COUNT && balanced)
        lock <= 1'b1;

      if (lock) begin
        waited <= '0;
        if (at_end || run == RUN_LIMIT) begin
          lock <= 1'b0;
          lost <= 1'b1;
        end
      end else if (waited == TIME_LIMIT) begin
        waited <= '0;
        lost   <= 1'b1;
      end else begin
        waited <= waited + 13'd1;
      end
    end
  end

endmodule
