// -----------------------------------------------------------------------------
// loop_logic.sv    MDLL loop logic top for co-simulation
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module loop_logic (
  input  logic         ref_ck,
  input  logic         rst_n,
  input  logic         early,
  input  logic [6:0]   coarse,
  input  logic [6:0]   fine_preset,
  input  logic [3:0]   ki,
  output logic [6:0]   fine,
  output logic [126:0] therm
);

  // Fine loop
  fine_filter #(.FRAC(4)) filter (
    .clk    (ref_ck),
    .rst_n  (rst_n),
    .early  (early),
    .freeze (1'b0),
    .ki     (ki),
    .preset (fine_preset),
    .fine   (fine)
  );

  // Coarse code
  coarse_decoder decoder (
    .code  (coarse),
    .therm (therm)
  );

endmodule

// -----------------------------------------------------------------------------
// Co-simulation wrapper
// -----------------------------------------------------------------------------

// The ngspice Icarus shim keeps each port value in one 32-bit word and hangs
// on a wider port, so the thermometer code leaves in four slices. The port
// order gives the d_cosim output list F6..F0 followed by T126..T0.
module loop_logic_cosim (
  input  logic          ref_ck,
  input  logic          rst_n,
  input  logic          early,
  input  logic [6:0]    coarse,
  input  logic [6:0]    fine_preset,
  input  logic [3:0]    ki,
  output logic [6:0]    fine,
  output logic [126:96] therm_3,
  output logic [95:64]  therm_2,
  output logic [63:32]  therm_1,
  output logic [31:0]   therm_0
);

  logic [126:0] therm;

  loop_logic logic_top (
    .ref_ck      (ref_ck),
    .rst_n       (rst_n),
    .early       (early),
    .coarse      (coarse),
    .fine_preset (fine_preset),
    .ki          (ki),
    .fine        (fine),
    .therm       (therm)
  );

  assign therm_3 = therm[126:96];
  assign therm_2 = therm[95:64];
  assign therm_1 = therm[63:32];
  assign therm_0 = therm[31:0];

endmodule
