// -----------------------------------------------------------------------------
// model_dac.sv    bias, coarse and fine current DACs into VCTRL
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_dac (
  input  logic [126:0] t,
  input  logic [6:0]   f,
  input  logic         en,
  input  logic         hold,
  input  logic [2:0]   trim,
  input  real          vctrl,
  output real          i_dac,      // A into VCTRL
  output real          c_v         // F on VCTRL
);

  import model_params::*;

  // ---------------------------------------------------------------------------
  // Fitted tables
  // ---------------------------------------------------------------------------
  real table_v[], table_static[], table_unit[], table_lsb[];
  real trim_scale[8];
  real hold_time[], hold_scale[];
  real enable_ns;
  real c_fixed, c_unit, c_lsb;
  bit  loaded = 1'b0;

  initial begin
    int points;
    points       = int'(param("dac_points"));
    table_v      = new[points];
    table_static = new[points];
    table_unit   = new[points];
    table_lsb    = new[points];
    for (int k = 0; k < points; k++) begin
      table_v[k]      = param($sformatf("dac_vctrl_v_%0d", k));
      table_static[k] = param($sformatf("dac_static_ua_%0d", k)) * 1.0e-6;
      table_unit[k]   = param($sformatf("dac_unit_ua_%0d", k)) * 1.0e-6;
      table_lsb[k]    = param($sformatf("dac_lsb_ua_%0d", k)) * 1.0e-6;
    end
    for (int k = 0; k < 8; k++)
      trim_scale[k] = param($sformatf("trim_scale_%0d", k));
    points     = int'(param("hold_points"));
    hold_time  = new[points];
    hold_scale = new[points];
    for (int k = 0; k < points; k++) begin
      hold_time[k]  = param($sformatf("hold_time_us_%0d", k)) * 1.0e3;
      hold_scale[k] = param($sformatf("hold_scale_%0d", k));
    end
    enable_ns  = param("dac_enable_ns");
    c_fixed    = param("c_fixed_pf") * 1.0e-12;
    c_unit     = param("c_unit_ff") * 1.0e-15;
    c_lsb      = param("c_lsb_ff") * 1.0e-15;
    loaded     = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Held bias and enable
  // ---------------------------------------------------------------------------
  // VBP sits on its MIM while HOLD is high, so the coarse and static units
  // follow the measured share of their driven current against the time held.
  // VBPF comes from the core and follows TRIM at once.
  // An input already high when the run starts counts as high long before,
  // as the transistor decks start from their operating point.
  realtime t_hold = -1.0e9, t_enable = -1.0e9;

  always @(posedge hold) if ($realtime > 0.0) t_hold   = $realtime;
  always @(posedge en)   if ($realtime > 0.0) t_enable = $realtime;

  // Past the last measured time the share stays at its last value. A linear
  // extension would run away for an input high since the start of the run.
  function automatic real held_scale();
    real held, share;
    if (!hold) return 1.0;
    held  = $realtime - t_hold;
    share = table_lookup((held < hold_time[$]) ? held : hold_time[$], hold_time, hold_scale);
    return (share < 0.0) ? 0.0 : share;
  endfunction

  function automatic real enable_ramp();
    return 1.0 - $exp(-($realtime - t_enable) / enable_ns);
  endfunction

  // ---------------------------------------------------------------------------
  // Currents and capacitance
  // ---------------------------------------------------------------------------
  int  units;
  real static_i, unit_i, lsb_i;

  always @* begin
    units = $countones(t);
    if (!loaded || !en) begin
      i_dac = 0.0;
    end else begin
      static_i = table_lookup(vctrl, table_v, table_static);
      unit_i   = table_lookup(vctrl, table_v, table_unit);
      lsb_i    = table_lookup(vctrl, table_v, table_lsb);
      i_dac    = enable_ramp() * ((static_i + units * unit_i) * held_scale()
                                  + f * lsb_i * trim_scale[trim]);
    end
    c_v = loaded ? c_fixed + units * c_unit + f * c_lsb : 1.0e-12;
  end

  // thermometer code must be contiguous from T0
  always @(t)
    assert (t == (127'(1) << $countones(t)) - 127'(1))
      else $error("model_dac: coarse code %h is not a thermometer code", t);

endmodule
