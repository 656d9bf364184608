// -----------------------------------------------------------------------------
// fine_filter.sv    first-order fine-loop filter
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module fine_filter #(
  parameter int FRAC    = 4,
  parameter int LATENCY = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       freeze,
  input  logic [3:0] ki,
  input  logic [6:0] preset,
  output logic [6:0] fine
);

  localparam int WIDTH = 7 + FRAC;
  localparam logic [WIDTH-1:0] FULL = '1;

  // Reset loads half a code of fraction, so the truncated output takes about
  // as many decisions for its first step down as for its first step up.
  localparam logic [FRAC-1:0] HALF = 1 << (FRAC - 1);

  logic [WIDTH-1:0] accumulator;
  logic             decision;
  logic             acquiring;
  logic             previous;
  logic             decided;
  logic             reversal;
  logic [5:0]       step;
  logic [WIDTH:0]   sum;
  logic [WIDTH-1:0] raised;
  logic [WIDTH-1:0] lowered;
  logic [WIDTH-1:0] next;

  // Decision pipeline
  // LATENCY counts the rising REF_CK edges from the one that the replaced
  // edge's decision follows to the one that moves the accumulator. The noise
  // budget and the model bench read it from here.
  if (LATENCY == 1) begin : direct
    assign decision = early;
  end else begin : delayed
    logic [LATENCY-2:0] stages;
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        stages <= '0;
      else
        stages <= (LATENCY - 1)'({stages, early});
    end
    assign decision = stages[LATENCY-2];
  end

  // Acquisition gain
  // After reset the step is 4 x ki until the first decision that reverses the
  // one before it. That reversal and every later decision use ki. The first
  // decision after reset has nothing to reverse, so decided blocks it whichever
  // way it points.
  assign reversal = decided && (decision != previous);
  assign step     = (acquiring && !reversal) ? {ki, 2'b00} : {2'b00, ki};

  // Saturating step
  assign sum     = {1'b0, accumulator} + (WIDTH+1)'(step);
  assign raised  = sum[WIDTH] ? FULL : sum[WIDTH-1:0];
  assign lowered = (accumulator < WIDTH'(step)) ? '0 : accumulator - WIDTH'(step);
  assign next    = decision ? lowered : raised;

  // Accumulator
  // The decision on a replaced edge settles about 1.5 ns after that REF_CK
  // edge and goes straight into the accumulator on the next rising edge,
  // without a separate sampling flop, so fine[] moves one reference cycle
  // after the replaced edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      accumulator <= {preset, HALF};
    else if (!freeze)
      accumulator <= next;
  end

  // Acquisition state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acquiring <= 1'b1;
      previous  <= 1'b0;
      decided   <= 1'b0;
    end else if (!freeze) begin
      acquiring <= acquiring && !reversal;
      previous  <= decision;
      decided   <= 1'b1;
    end
  end

  // Truncated integer part
  assign fine = accumulator[WIDTH-1:FRAC];

endmodule
