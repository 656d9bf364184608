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

  // The static reset leaves the counter one state short of the decode, so the
  // first CK edge after RSTB rises sets COUNT. An edge launched by the
  // reference starts the count again, which also ends a held period.
  int ratio;
  int state;

  assign ratio = div16 ? 16 : 8;

  always @(posedge ck or negedge rstb)
    if (!rstb)
      state <= ratio - 2;
    else if (launched_by_ref)
      state <= 0;
    else
      state <= (state + 1) % ratio;

  initial begin
    state = 6;
    count = 1'b0;
  end

  always @(state or rstb)
    count <= #(DELAY_NS) rstb && (state == ratio - 1);

endmodule
