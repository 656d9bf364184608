// -----------------------------------------------------------------------------
// freq_counter.sv    COUNT-clocked frequency counter over a REF_CK window
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module freq_counter #(
  parameter int WIDTH   = 13,
  parameter int TIMEOUT = 64
) (
  input  logic             ref_ck,
  input  logic             ref_rst_n,
  input  logic             count_clk,
  input  logic             count_rst_n,
  input  logic             start,
  input  logic             long_window,
  output logic             done,
  output logic [WIDTH-1:0] value
);

  localparam logic [WIDTH-1:0] FULL = '1;

  typedef enum logic [1:0] {IDLE, GATE, DRAIN} state_t;

  state_t           state;
  logic             gate;
  logic [10:0]      cycles;
  logic [10:0]      last_cycle;
  logic             seen;
  logic             acknowledge;
  logic             acknowledge_last;
  logic             gate_count;
  logic             counting;
  logic [WIDTH-1:0] edges;

  // ---------------------------------------------------------------------------
  // COUNT domain
  // ---------------------------------------------------------------------------

  sync2 gate_sync (
    .clk   (count_clk),
    .rst_n (count_rst_n),
    .d     (gate),
    .q     (gate_count)
  );

  // Edge counter
  // The first edge that finds the synchronised gate high restarts the count,
  // so no clear has to cross from the REF_CK domain.
  always_ff @(posedge count_clk or negedge count_rst_n) begin
    if (!count_rst_n) begin
      counting <= 1'b0;
      edges    <= '0;
    end else begin
      counting <= gate_count;
      if (gate_count && !counting)
        edges <= WIDTH'(1);
      else if (gate_count && edges != FULL)
        edges <= edges + WIDTH'(1);
    end
  end

  // ---------------------------------------------------------------------------
  // REF_CK domain
  // ---------------------------------------------------------------------------

  sync2 acknowledge_sync (
    .clk   (ref_ck),
    .rst_n (ref_rst_n),
    .d     (counting),
    .q     (acknowledge)
  );

  assign last_cycle = long_window ? 11'd1023 : 11'd255;

  // Window and read-out
  // edges is read only once the counter has been seen to start and to stop
  // again, so every bit is static when it crosses. A COUNT too slow to answer
  // within TIMEOUT cycles reads as zero.
  always_ff @(posedge ref_ck or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state            <= IDLE;
      gate             <= 1'b0;
      cycles           <= '0;
      seen             <= 1'b0;
      acknowledge_last <= 1'b0;
      done             <= 1'b0;
      value            <= '0;
    end else begin
      acknowledge_last <= acknowledge;
      done             <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            state  <= GATE;
            gate   <= 1'b1;
            cycles <= '0;
            seen   <= 1'b0;
          end

        GATE: begin
          if (acknowledge && !acknowledge_last)
            seen <= 1'b1;
          if (cycles == last_cycle) begin
            state  <= DRAIN;
            gate   <= 1'b0;
            cycles <= '0;
          end else begin
            cycles <= cycles + 11'd1;
          end
        end

        DRAIN: begin
          cycles <= cycles + 11'd1;
          if (acknowledge && !acknowledge_last)
            seen <= 1'b1;
          if (seen && !acknowledge) begin
            state <= IDLE;
            done  <= 1'b1;
            value <= edges;
          end else if (cycles == 11'(TIMEOUT)) begin
            state <= IDLE;
            done  <= 1'b1;
            value <= '0;
          end
        end

        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
