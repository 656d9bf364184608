// -----------------------------------------------------------------------------
// register_block.sv    control and status registers on REF_CK
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module register_block (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] address,
  input  logic [7:0] write_data,
  input  logic       write_enable,
  output logic [7:0] read_data,

  // Status and codes in use
  input  logic       lock,
  input  logic       calibration_failed,
  input  logic       fast,
  input  logic [2:0] state,
  input  logic [6:0] coarse,
  input  logic [6:0] fine,
  input  logic [2:0] trim,
  input  logic [4:0] dofs,

  // Controls
  output logic       div16,
  output logic       force_coarse,
  output logic       force_fine,
  output logic       force_trim,
  output logic       force_dofs,
  output logic       recalibrate,
  output logic [6:0] coarse_value,
  output logic [6:0] fine_value,
  output logic [2:0] trim_value,
  output logic [4:0] dofs_value,
  output logic [3:0] ki,
  output logic [7:0] gain_target,
  output logic [7:0] gain_ratio
);

  // ---------------------------------------------------------------------------
  // Map
  // ---------------------------------------------------------------------------

  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] STATUS       = 4'h1;
  localparam logic [3:0] COARSE       = 4'h2;
  localparam logic [3:0] FINE         = 4'h3;
  localparam logic [3:0] TRIMS        = 4'h4;
  localparam logic [3:0] COARSE_FORCE = 4'h5;
  localparam logic [3:0] FINE_FORCE   = 4'h6;
  localparam logic [3:0] TRIMS_FORCE  = 4'h7;
  localparam logic [3:0] KI           = 4'h8;
  localparam logic [3:0] GAIN_TARGET  = 4'h9;
  localparam logic [3:0] GAIN_RATIO   = 4'hA;

  // Gain target: 157 kHz a code over codes 0 to 127 in 1024 reference
  // cycles at 75 MHz, counted at f_ring / 8, is 34 counts. Gain ratio:
  // g_free / g_lock of 1.46 at tt, in sixteenths.
  localparam logic [7:0] TARGET_RESET = 8'd34;
  localparam logic [7:0] RATIO_RESET  = 8'd23;

  // Fine filter gain in sixteenths of a code a decision. The noise budget and
  // the model bench read this value, so the loop that they judge is this one.
  localparam logic [3:0] KI_RESET     = 4'd8;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div16        <= 1'b0;
      force_coarse <= 1'b0;
      force_fine   <= 1'b0;
      force_trim   <= 1'b0;
      force_dofs   <= 1'b0;
      recalibrate  <= 1'b0;
      coarse_value <= 7'd64;
      fine_value   <= 7'd64;
      trim_value   <= 3'd4;
      dofs_value   <= 5'd16;
      ki           <= KI_RESET;
      gain_target  <= TARGET_RESET;
      gain_ratio   <= RATIO_RESET;
    end else begin
      recalibrate <= 1'b0;
      if (write_enable) begin
        case (address)
          CONTROL: begin
            div16        <= write_data[0];
            force_coarse <= write_data[1];
            force_fine   <= write_data[2];
            force_trim   <= write_data[3];
            force_dofs   <= write_data[4];
            recalibrate  <= write_data[5];
          end
          COARSE_FORCE: coarse_value <= write_data[6:0];
          FINE_FORCE:   fine_value   <= write_data[6:0];
          TRIMS_FORCE:  {trim_value, dofs_value} <= write_data;
          KI:           ki          <= write_data[3:0];
          GAIN_TARGET:  gain_target <= write_data;
          GAIN_RATIO:   gain_ratio  <= write_data;
          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_comb begin
    case (address)
      CONTROL:      read_data = {3'b000, force_dofs, force_trim, force_fine, force_coarse, div16};
      STATUS:       read_data = {1'b0, state, 1'b0, fast, calibration_failed, lock};
      COARSE:       read_data = {1'b0, coarse};
      FINE:         read_data = {1'b0, fine};
      TRIMS:        read_data = {trim, dofs};
      COARSE_FORCE: read_data = {1'b0, coarse_value};
      FINE_FORCE:   read_data = {1'b0, fine_value};
      TRIMS_FORCE:  read_data = {trim_value, dofs_value};
      KI:           read_data = {4'b0000, ki};
      GAIN_TARGET:  read_data = gain_target;
      GAIN_RATIO:   read_data = gain_ratio;
      default:      read_data = 8'h00;
    endcase
  end

endmodule
