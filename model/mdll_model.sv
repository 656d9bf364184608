// -----------------------------------------------------------------------------
// mdll_model.sv    real-number model of the MDLL analog side
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module mdll_model (
  input  logic         REF,
  output logic         REF_SYNC,
  output logic         REF_CK,
  output logic         EARLY,
  output logic         COUNT,
  input  logic         OFF,
  input  logic         EN,
  input  logic         RUN,
  input  logic         HOLD,
  input  logic         FAST,
  input  logic [2:0]   TRIM,
  input  logic [126:0] T,
  input  logic [6:0]   F,
  input  logic [4:0]   DOFS,
  input  logic         DCAL,
  input  logic         ERL_EN,
  input  logic         RSTB,
  input  logic         DIV16,
  input  logic         OUT_EN,
  output logic         OUTCLK,
  output real          vctrl,
  output real          period_ns,
  output real          replaced_error_ps
);

  logic refr_ck, ck, pre_ck, sel, launched_by_ref;
  real  i_dac, c_v;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  model_refbuf refbuf (
    .ref_pad  (REF),
    .off      (OFF),
    .ref_ck   (REF_CK),
    .ref_sync (REF_SYNC),
    .refr_ck  (refr_ck)
  );

  model_dac dac (
    .t     (T),
    .f     (F),
    .en    (EN),
    .hold  (HOLD),
    .fast  (FAST),
    .trim  (TRIM),
    .vctrl (vctrl),
    .i_dac (i_dac),
    .c_v   (c_v)
  );

  // DCAL stops the ring at its next own edge, so only the reference edge
  // reaches the detector. OFF stops it through erl, with SEL high.
  model_ring ring (
    .i_dac             (i_dac),
    .c_v               (c_v),
    .run               (RUN),
    .sel               (sel),
    .stop              (DCAL),
    .refr_ck           (refr_ck && !DCAL),
    .div16             (DIV16),
    .ck                (ck),
    .pre_ck            (pre_ck),
    .launched_by_ref   (launched_by_ref),
    .vctrl             (vctrl),
    .period_ns         (period_ns),
    .replaced_error_ps (replaced_error_ps)
  );

  model_divider divider (
    .ck              (ck),
    .rstb            (RSTB),
    .div16           (DIV16),
    .launched_by_ref (launched_by_ref),
    .count           (COUNT)
  );

  model_erl erl (
    .count   (COUNT),
    .pre_ck  (pre_ck),
    .refr_ck (refr_ck),
    .erl_en  (ERL_EN),
    .stop    (OFF),
    .sel     (sel)
  );

  model_detector detector (
    .pre_ck  (pre_ck),
    .refr_ck (refr_ck),
    .ref_ck  (REF_CK),
    .dofs    (DOFS),
    .dcal    (DCAL),
    .early   (EARLY)
  );

  model_outbuf outbuf (
    .ck     (ck),
    .out_en (OUT_EN),
    .outclk (OUTCLK)
  );

endmodule
