// -----------------------------------------------------------------------------
// sequencer.sv    power-up, off-state and wake sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       start_sync,
  input  logic       recalibrate,
  input  logic       calibration_busy,
  input  logic       calibration_done,
  input  logic       calibration_failed,
  input  logic       lost,
  output logic       off_ready,
  output logic       restart,
  output logic       hold,
  output logic       fast,
  output logic       erl_en,
  output logic       freeze,
  output logic       filter_load,
  output logic       tracking,
  output logic       out_enable,
  output logic       start_full,
  output logic       start_search,
  output logic [2:0] state_code
);

  localparam logic [5:0] RECLOSE     = 6'd32;
  localparam logic [2:0] REFRESH     = 3'd4;
  localparam logic [3:0] WAKE_FREEZE = 4'd4;
  localparam logic [3:0] CLOSE_FREEZE = 4'd8;
  localparam logic [6:0] FAST_CYCLES  = 7'd64;
  localparam logic [8:0] BIAS_SETTLE  = 9'd384;

  typedef enum logic [1:0] {COLD, CALIBRATE, TRACK, FAIL} state_t;

  state_t     state;
  logic       start_seen;
  logic       start_rise;
  logic [5:0] reclose;
  logic [2:0] closed;
  logic       refreshed;
  logic [8:0] warm;
  logic [3:0] settle;
  logic [3:0] settle_end;
  logic       start_low;
  logic       go_off;
  logic       erl_request;
  logic       erl_keep;
  logic [6:0] fast_count;

  assign start_rise = start_sync && !start_seen;
  assign refreshed  = !hold && (closed == REFRESH);
  assign state_code = {1'b0, state};

  // Off-state entry
  // A running calibration is finished first, and a hold switch that has not
  // closed since the last wake is closed for REFRESH cycles, so the bias
  // held through the off-state is a fresh one.
  assign go_off = !start_sync && !off_ready && !calibration_busy && refreshed
                  && !start_full && !start_search;

  // ---------------------------------------------------------------------------
  // Falling START
  // ---------------------------------------------------------------------------

  // START is taken on the falling REF_CK edge, half a period ahead of the
  // rising edge that uses it, so the filter stops on the first decision after
  // START falls rather than after the two-flop synchroniser. Half a period is
  // its settling time.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      start_low <= 1'b1;
    else
      start_low <= !start;
  end

  // ERL_EN changes on the falling REF_CK edge, half a period away from the
  // replaced edge, because erl clears SEL at once when ERL_EN falls and a SEL
  // cut short while the ring waits for the reference leaves a runt on CK.
  // erl_keep holds it high through an off-state entered from the closed loop,
  // so that the ring, stopped by OFF with SEL high, waits for the reference at
  // the wake instead of starting from its own feedback as OFF falls.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      erl_en <= 1'b0;
    else
      erl_en <= erl_request || erl_keep;
  end

  // ---------------------------------------------------------------------------
  // Hold switch
  // ---------------------------------------------------------------------------

  // The switch opens when the off-state is entered and closes RECLOSE cycles
  // after START rises, a count that restarts at every rising START.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_seen <= 1'b0;
      reclose    <= '0;
      closed     <= '0;
      warm       <= '0;
      hold       <= 1'b1;
    end else begin
      start_seen <= start_sync;

      if (start_rise)
        reclose <= '0;
      else if (reclose != RECLOSE)
        reclose <= reclose + 6'd1;

      if (go_off)
        hold <= 1'b1;
      else if (!start_rise && reclose == RECLOSE - 6'd1)
        hold <= 1'b0;

      if (hold || go_off)
        closed <= '0;
      else if (closed != REFRESH)
        closed <= closed + 3'd1;

      if (hold || go_off)
        warm <= '0;
      else if (warm != BIAS_SETTLE)
        warm <= warm + 9'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Operating state
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= COLD;
      off_ready    <= 1'b0;
      restart      <= 1'b0;
      erl_request  <= 1'b0;
      erl_keep     <= 1'b0;
      settle       <= '0;
      settle_end   <= CLOSE_FREEZE;
      filter_load  <= 1'b0;
      out_enable   <= 1'b0;
      start_full   <= 1'b0;
      start_search <= 1'b0;
      fast         <= 1'b1;
      fast_count   <= '0;
    end else begin
      off_ready    <= go_off;
      restart      <= 1'b0;
      filter_load  <= 1'b0;
      start_full   <= 1'b0;
      start_search <= 1'b0;

      if (erl_request && settle != settle_end)
        settle <= settle + 4'd1;

      if (go_off) begin
        erl_request <= 1'b0;
        settle_end  <= WAKE_FREEZE;
      end

      // ERL_EN through an off-state
      if (go_off)
        erl_keep <= state == TRACK;
      else if (erl_request || state != TRACK)
        erl_keep <= 1'b0;

      // Filter bypass
      // FAST falls FAST_CYCLES after ERL_EN is first requested once a
      // calibration has closed the loop, and at every off-state entry. A wake
      // leaves it low, because the held VBP needs no settling.
      if (go_off) begin
        fast <= 1'b0;
      end else if (fast && state == TRACK && erl_request) begin
        fast_count <= fast_count + 7'd1;
        if (fast_count == FAST_CYCLES - 7'd1)
          fast <= 1'b0;
      end

      case (state)
        // At power-up the held bias nodes start at VDD, where the supply ramp
        // leaves them, and slew through the 2 x I0 branch of the bias into the
        // DAC gates and their MIMs once the hold switch closes, so the first
        // calibration waits BIAS_SETTLE cycles after that, until the DACs are
        // biased and the replica path passes the reference.
        COLD:
          if (start_sync && refreshed && warm == BIAS_SETTLE) begin
            state      <= CALIBRATE;
            start_full <= 1'b1;
            fast       <= 1'b1;
            fast_count <= '0;
          end

        // The loop is closed from a ring started again by the reference, as
        // at a wake, because a free-running ring of unknown phase can put
        // the first replaced edge inside the SEL setup and leave a runt on CK.
        // ERL_EN is requested with the restart, so it rises on the next
        // falling edge, as OFF does, and is high when OFF falls a reference
        // period later. REF_CK is stopped in between.
        CALIBRATE:
          if (calibration_done) begin
            if (calibration_failed) begin
              state <= FAIL;
            end else begin
              state       <= TRACK;
              restart     <= start_sync;
              erl_request <= start_sync;
              settle      <= '0;
              filter_load <= 1'b1;
              out_enable  <= 1'b1;
              settle_end  <= CLOSE_FREEZE;
            end
          end

        // ERL_EN is requested whenever start_sync is high without it, after
        // a wake too. The filter waits CLOSE_FREEZE cycles after the request
        // when the loop is first closed, while the ring leaves its
        // free-running state, and WAKE_FREEZE cycles after a wake.
        TRACK:
          if (recalibrate && start_sync) begin
            state       <= CALIBRATE;
            start_full  <= 1'b1;
            erl_request <= 1'b0;
            out_enable  <= 1'b0;
            fast        <= 1'b1;
            fast_count  <= '0;
          end else if (lost) begin
            state        <= CALIBRATE;
            start_search <= 1'b1;
            erl_request  <= 1'b0;
            out_enable   <= 1'b0;
            fast         <= 1'b1;
            fast_count   <= '0;
          end else if (start_sync && !erl_request && !go_off) begin
            erl_request <= 1'b1;
            settle      <= '0;
          end

        FAIL:
          if (recalibrate && start_sync) begin
            state      <= CALIBRATE;
            start_full <= 1'b1;
            fast       <= 1'b1;
            fast_count <= '0;
          end

        default:
          state <= COLD;
      endcase
    end
  end

  assign freeze   = start_low || state != TRACK || !erl_request || settle != settle_end;
  assign tracking = !freeze;

endmodule
