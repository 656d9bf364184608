// -----------------------------------------------------------------------------
// calibration.sv    detector offset, gain trim and band search
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module calibration #(
  parameter int WIDTH = 13
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start_full,
  input  logic             start_search,
  input  logic             early,
  input  logic [7:0]       gain_target,
  input  logic [7:0]       gain_ratio,
  input  logic             counter_done,
  input  logic [WIDTH-1:0] counter_value,
  output logic             counter_start,
  output logic             counter_long,
  output logic             busy,
  output logic             done,
  output logic             failed,
  output logic [6:0]       coarse,
  output logic [6:0]       fine,
  output logic [2:0]       trim,
  output logic [4:0]       dofs,
  output logic             dcal
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  // COUNT is f_ring / N and the window is 256 reference cycles, so the count
  // at the target frequency is 256 whatever N and the reference are.
  localparam logic [WIDTH-1:0] TARGET     = WIDTH'(256);
  localparam logic [4:0]       SETTLE     = 5'd16;
  localparam logic [4:0]       DOFS_WAIT  = 5'd4;
  localparam logic [5:0]       DOFS_VOTES = 6'd32;
  localparam logic [6:0]       MID_SCALE  = 7'd64;
  localparam logic [2:0]       NO_TRIM    = 3'd4;
  localparam logic [4:0]       MID_OFFSET = 5'd16;
  localparam logic [1:0]       SAME_BAND  = 2'd3;
  localparam logic [1:0]       WALKS      = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    OFFSET,
    SEARCH,
    BRACKET_LOW,
    BRACKET_HIGH,
    CHOSEN,
    TRIM_LOW,
    TRIM_HIGH
  } state_t;

  state_t           state;
  logic             full;
  logic             final_pass;
  logic [2:0]       position;
  logic [4:0]       settle;
  logic             measuring;
  logic [5:0]       votes;
  logic [5:0]       early_votes;
  logic [6:0]       band;
  logic [6:0]       band_trial;
  logic [WIDTH-1:0] count_low;
  logic [WIDTH-1:0] count_fine_low;
  logic [2:0]       trim_trial;
  logic [4:0]       dofs_trial;
  logic [6:0]       last_band;
  logic [1:0]       repeats;
  logic [1:0]       walks;
  logic             settled;
  logic             measured;

  assign settled  = (settle == SETTLE);
  assign measured = measuring && counter_done;
  assign busy     = (state != IDLE);

  logic counting_state;

  assign counting_state = (state == SEARCH) || (state == BRACKET_LOW) || (state == BRACKET_HIGH)
                          || (state == TRIM_LOW) || (state == TRIM_HIGH);

  // Trial bits
  logic [4:0] dofs_bit;
  logic [6:0] band_bit;
  logic [2:0] trim_bit;
  logic [4:0] dofs_kept;
  logic [6:0] band_kept;
  logic [2:0] trim_kept;

  assign dofs_bit = 5'd1 << position;
  assign band_bit = 7'd1 << position;
  assign trim_bit = 3'd1 << position;

  // A majority of EARLY means the ring path still leads, so the bit that
  // adds delay to it is kept.
  assign dofs_kept = (early_votes + 6'(early) > DOFS_VOTES / 2) ? dofs_trial : dofs_trial & ~dofs_bit;
  assign band_kept = (counter_value < TARGET) ? band_trial : band_trial & ~band_bit;

  // Step gain against its target
  // The free-running step is scaled by the register ratio, in sixteenths, to
  // the locked step, and a trial whose locked step is not above the target
  // is kept. The test (count - count_fine_low) x ratio <= target x 16 is made
  // as count x ratio <= target x 16 + count_fine_low x ratio, which gives the
  // same decision for every count. The products and the comparison get
  // register stages of their own, because one REF_CK period does not hold
  // them at the slow corner, so a trim step is taken GAIN_STAGES cycles after
  // its count ends.
  localparam int GAIN_STAGES = 2;

  logic [WIDTH+8:0]       gain_product;
  logic [WIDTH+8:0]       gain_limit;
  logic [WIDTH+8:0]       gain_scaled;
  logic                   gain_low;
  logic [GAIN_STAGES-1:0] gain_wait;
  logic                   gain_ready;

  assign gain_ready = gain_wait[GAIN_STAGES-1];
  assign trim_kept  = gain_low ? trim_trial : trim_trial & ~trim_bit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_product <= '0;
      gain_limit   <= '0;
      gain_scaled  <= '0;
      gain_low     <= 1'b0;
      gain_wait    <= '0;
    end else begin
      gain_product <= (WIDTH+9)'(count_fine_low) * (WIDTH+9)'(gain_ratio);
      gain_limit   <= ((WIDTH+9)'(gain_target) << 4) + gain_product;
      gain_scaled  <= (WIDTH+9)'(counter_value) * (WIDTH+9)'(gain_ratio);
      gain_low     <= (gain_scaled <= gain_limit);
      gain_wait    <= GAIN_STAGES'({gain_wait, measured && state == TRIM_HIGH});
    end
  end

  // Bracketing pair
  // count_low is the band's own re-count and counter_value the band above.
  logic       bracketed;
  logic [6:0] nearest;

  assign bracketed = (count_low <= TARGET) && (counter_value >= TARGET);
  assign nearest   = (TARGET - count_low <= counter_value - TARGET) ? band : band + 7'd1;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      full           <= 1'b0;
      final_pass     <= 1'b0;
      position       <= '0;
      settle         <= '0;
      measuring      <= 1'b0;
      votes          <= '0;
      early_votes    <= '0;
      band           <= MID_SCALE;
      band_trial     <= MID_SCALE;
      count_low      <= '0;
      count_fine_low <= '0;
      trim_trial     <= NO_TRIM;
      dofs_trial     <= MID_OFFSET;
      last_band      <= MID_SCALE;
      repeats        <= '0;
      walks          <= '0;
      counter_start  <= 1'b0;
      counter_long   <= 1'b0;
      done           <= 1'b0;
      failed         <= 1'b0;
      coarse         <= MID_SCALE;
      fine           <= MID_SCALE;
      trim           <= NO_TRIM;
      dofs           <= MID_OFFSET;
      dcal           <= 1'b0;
    end else begin
      counter_start <= 1'b0;
      done          <= 1'b0;

      if (!settled && !measuring)
        settle <= settle + 5'd1;

      if (settled && !measuring && counting_state) begin
        counter_start <= 1'b1;
        counter_long  <= (state == TRIM_LOW) || (state == TRIM_HIGH);
        measuring     <= 1'b1;
      end

      if (measured) begin
        measuring <= 1'b0;
        settle    <= '0;
      end

      case (state)

        // Start
        IDLE:
          if (start_full) begin
            state       <= OFFSET;
            full        <= 1'b1;
            final_pass  <= 1'b0;
            failed      <= 1'b0;
            repeats     <= '0;
            trim        <= NO_TRIM;
            dcal        <= 1'b1;
            dofs_trial  <= MID_OFFSET;
            dofs        <= MID_OFFSET;
            position    <= 3'd4;
            settle      <= '0;
            votes       <= '0;
            early_votes <= '0;
          end else if (start_search) begin
            state      <= SEARCH;
            full       <= 1'b0;
            final_pass <= 1'b1;
            position   <= 3'd6;
            band_trial <= MID_SCALE;
            coarse     <= MID_SCALE;
            fine       <= MID_SCALE;
            settle     <= '0;
          end

        // Detector offset, one reference edge on both inputs
        OFFSET:
          if (settle >= DOFS_WAIT) begin
            votes       <= votes + 6'd1;
            early_votes <= early_votes + 6'(early);
            if (votes == DOFS_VOTES - 6'd1) begin
              votes       <= '0;
              early_votes <= '0;
              settle      <= '0;
              if (position == 3'd0) begin
                dofs_trial <= dofs_kept;
                dofs       <= dofs_kept;
                dcal       <= 1'b0;
                state      <= SEARCH;
                position   <= 3'd6;
                band_trial <= MID_SCALE;
                coarse     <= MID_SCALE;
                fine       <= MID_SCALE;
              end else begin
                dofs_trial <= dofs_kept | (dofs_bit >> 1);
                dofs       <= dofs_kept | (dofs_bit >> 1);
                position   <= position - 3'd1;
              end
            end
          end

        // Band search, one bit a window, slow trials kept
        SEARCH:
          if (measured) begin
            if (position == 3'd0) begin
              band   <= band_kept;
              coarse <= band_kept;
              walks  <= '0;
              state  <= BRACKET_LOW;
            end else begin
              band_trial <= band_kept | (band_bit >> 1);
              coarse     <= band_kept | (band_bit >> 1);
              position   <= position - 3'd1;
            end
          end

        // Re-count of the band found, then the band above
        BRACKET_LOW:
          if (measured) begin
            count_low <= counter_value;
            if (band == 7'd127) begin
              if (counter_value < TARGET) begin
                state  <= IDLE;
                done   <= 1'b1;
                failed <= 1'b1;
              end else begin
                state <= CHOSEN;
              end
            end else begin
              coarse <= band + 7'd1;
              state  <= BRACKET_HIGH;
            end
          end

        // A re-count can differ from the search's count by one, so a pair
        // that does not bracket the target is walked by up to WALKS bands
        // towards it before the search is declared failed.
        BRACKET_HIGH:
          if (measured) begin
            if (bracketed) begin
              band   <= nearest;
              coarse <= nearest;
              state  <= CHOSEN;
            end else if (walks != WALKS && counter_value < TARGET && band != 7'd126) begin
              walks     <= walks + 2'd1;
              band      <= band + 7'd1;
              count_low <= counter_value;
              coarse    <= band + 7'd2;
            end else if (walks != WALKS && count_low > TARGET && band != 7'd0) begin
              walks  <= walks + 2'd1;
              band   <= band - 7'd1;
              coarse <= band - 7'd1;
              state  <= BRACKET_LOW;
            end else begin
              coarse <= band;
              state  <= IDLE;
              done   <= 1'b1;
              failed <= 1'b1;
            end
          end

        // Band taken: trim after the first search, else finish
        // A search that is not part of a full calibration counts how often it
        // returns the band that the one before it found.
        CHOSEN:
          if (full && !final_pass) begin
            state      <= TRIM_LOW;
            position   <= 3'd2;
            trim_trial <= NO_TRIM;
            trim       <= NO_TRIM;
            fine       <= 7'd0;
            settle     <= '0;
          end else begin
            state     <= IDLE;
            done      <= 1'b1;
            last_band <= band;
            if (!full && band == last_band) begin
              repeats <= repeats + 2'd1;
              failed  <= (repeats == SAME_BAND - 2'd1);
            end else begin
              repeats <= 2'd1;
            end
          end

        // Gain trim, step counted from fine code 0 to 127
        TRIM_LOW:
          if (measured) begin
            count_fine_low <= counter_value;
            fine           <= 7'd127;
            state          <= TRIM_HIGH;
          end

        TRIM_HIGH:
          if (gain_ready) begin
            fine   <= 7'd0;
            settle <= '0;
            if (position == 3'd0) begin
              trim       <= trim_kept;
              trim_trial <= trim_kept;
              fine       <= MID_SCALE;
              final_pass <= 1'b1;
              state      <= SEARCH;
              position   <= 3'd6;
              band_trial <= MID_SCALE;
              coarse     <= MID_SCALE;
            end else begin
              trim_trial <= trim_kept | (trim_bit >> 1);
              trim       <= trim_kept | (trim_bit >> 1);
              position   <= position - 3'd1;
              state      <= TRIM_LOW;
            end
          end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
