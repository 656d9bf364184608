// -----------------------------------------------------------------------------
// model_divider.sv    select counter, divide by 8 or 16
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_divider (
  input  logic ck,
  input  logic rstb,
  input  logic div16,
  input  logic launched_by_ref,
  output logic count
);

  localparam real DELAY_NS = 0.12;   // one TSPC stage and two gates

  // The static reset holds the state ahead of a replaced edge with COUNT low,
  // here -1, so the first CK edge after RSTB rises takes the count to 0 as a
  // launch by the reference does, and COUNT follows 7 (or 15) edges later.
  // An edge launched by the reference starts the count again, which also
  // ends a held period.
  int ratio;
  int state;

  assign ratio = div16 ? 16 : 8;

  always @(posedge ck or negedge rstb)
    if (!rstb)
      state <= -1;
    else if (launched_by_ref)
      state <= 0;
    else
      state <= (state + 1) % ratio;

  initial begin
    state = -1;
    count = 1'b0;
  end

  always @(state or rstb)
    count <= #(DELAY_NS) rstb && (state == ratio - 1);

endmodule
