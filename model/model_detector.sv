// -----------------------------------------------------------------------------
// model_detector.sv    bang-bang detector with offset trim and noise
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_detector (
  input  logic       pre_ck,
  input  logic       refr_ck,
  input  logic       ref_ck,
  input  logic [4:0] dofs,
  input  logic       dcal,
  output logic       early
);

  import model_params::*;

  localparam real DECIDE_NS = 1.5;     // EARLY valid after REF_CK rises
  localparam real LATE_PS   = 1000.0;  // skew given to an edge still missing

  real table_dofs[], table_flip[];
  real sigma_ps;
  int  seed;

  initial begin
    int points;
    points     = int'(param("det_points"));
    table_dofs = new[points];
    table_flip = new[points];
    for (int k = 0; k < points; k++) begin
      table_dofs[k] = param($sformatf("det_dofs_%0d", k));
      table_flip[k] = param($sformatf("det_flip_ps_%0d", k));
    end
    sigma_ps = param("det_sigma_ps");
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "model_detector: no +seed=N given");
    early = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Edge times
  // ---------------------------------------------------------------------------
  // A ring edge that came before REFR_CK leaves PRE_CK high at the sample. A
  // ring edge in the same instant as REFR_CK counts as zero skew, whichever
  // of the two blocks runs first.
  realtime t_pre, t_refr;
  bit      pre_first;

  always @(posedge pre_ck) t_pre = $realtime;

  always @(posedge refr_ck) begin
    t_refr    = $realtime;
    pre_first = pre_ck;
  end

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------
  // EARLY = 1 when the ring edge leads the reference edge by more than the
  // flip point. Each decision draws one Gaussian sample of timing noise.
  function automatic real flip_ps();
    return table_lookup(real'(dofs), table_dofs, table_flip);
  endfunction

  always @(posedge ref_ck) begin : decide
    real skew_ps, noise_ps;
    #(DECIDE_NS);
    if (dcal)
      skew_ps = 0.0;
    else if (pre_first || t_pre >= t_refr)
      skew_ps = (t_pre - t_refr) * 1.0e3;
    else
      skew_ps = LATE_PS;
    noise_ps = sigma_ps * $dist_normal(seed, 0, 1000000) / 1.0e6;
    early    = (skew_ps + noise_ps < flip_ps());
  end

endmodule
