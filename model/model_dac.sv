// -----------------------------------------------------------------------------
// model_dac.sv    bias, coarse and fine current DACs into VCTRL
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_dac (
  input  logic [126:0] t,
  input  logic [6:0]   f,
  input  logic         en,
  input  logic         hold,
  input  logic         fast,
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
  real filter_ns, bypass_ns, relax_ns;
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
    if (points < 2)
      $fatal(1, "model_dac: the held share needs at least two points");
    hold_time  = new[points];
    hold_scale = new[points];
    for (int k = 0; k < points; k++) begin
      hold_time[k]  = param($sformatf("hold_time_us_%0d", k)) * 1.0e3;
      hold_scale[k] = param($sformatf("hold_scale_%0d", k));
    end
    enable_ns  = param("dac_enable_ns");
    filter_ns  = param("vbp_filter_ns");
    bypass_ns  = param("vbp_bypass_ns");
    relax_ns   = (fast === 1'b1) ? bypass_ns : filter_ns;
    c_fixed    = param("c_fixed_pf") * 1.0e-12;
    c_unit     = param("c_unit_ff") * 1.0e-15;
    c_lsb      = param("c_lsb_ff") * 1.0e-15;
    loaded     = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Held and filtered bias
  // ---------------------------------------------------------------------------
  // VBP sits on its MIM while HOLD is high, so the coarse and static units
  // follow the measured share of their driven current against the time held.
  // With HOLD low the held node relaxes towards the core's VBP through the
  // noise filter, with filter_ns while FAST is low and bypass_ns while it is
  // high. VBPF comes from the core and follows TRIM at once.
  // An input already high when the run starts counts as high long before,
  // as the transistor decks start from their operating point.
  localparam real SETTLED_SHARE = 1.0e-9;

  realtime t_hold = -1.0e9, t_mark = -1.0e9, t_enable = -1.0e9;
  real     share_mark = 1.0;
  bit      kept = 1'b0;

  // Past the last measured time the held share stays at its last value. A
  // linear extension would run away for an input high since the run began.
  function automatic real held_share(input realtime now);
    real held, share;
    held  = now - t_hold;
    share = table_lookup((held < hold_time[$]) ? held : hold_time[$], hold_time, hold_scale);
    return (share < 0.0) ? 0.0 : share_mark * share;
  endfunction

  // The share is snapped to 1.0 once within SETTLED_SHARE, so that the
  // current can be kept below while only VCTRL moves.
  function automatic real relaxed_share(input realtime now);
    real share;
    share = 1.0 + (share_mark - 1.0) * $exp(-(now - t_mark) / relax_ns);
    return (share - 1.0 < SETTLED_SHARE && 1.0 - share < SETTLED_SHARE) ? 1.0 : share;
  endfunction

  function automatic real bias_share();
    return hold ? held_share($realtime) : relaxed_share($realtime);
  endfunction

  always @(posedge hold) if ($realtime > 0.0) begin
    share_mark = relaxed_share($realtime);
    t_hold     = $realtime;
    kept       = 1'b0;
  end

  // Closing the switch takes back the channel charge that opening it left on
  // VBP, so the step of the first held point is undone at once and only the
  // droop after it relaxes through the filter.
  always @(negedge hold) if ($realtime > 0.0) begin
    share_mark = held_share($realtime) / hold_scale[1];
    t_mark     = $realtime;
    kept       = 1'b0;
  end

  always @(fast) if (loaded) begin
    if (!hold) begin
      share_mark = relaxed_share($realtime);
      t_mark     = $realtime;
    end
    relax_ns = fast ? bypass_ns : filter_ns;
    kept     = 1'b0;
  end

  always @(posedge en) if ($realtime > 0.0) t_enable = $realtime;

  function automatic real enable_ramp();
    return 1.0 - $exp(-($realtime - t_enable) / enable_ns);
  endfunction

  // ---------------------------------------------------------------------------
  // Currents and capacitance
  // ---------------------------------------------------------------------------
  int  units;
  int  k;
  real static_i, unit_i, lsb_i, share;

  // The three tables share their VCTRL points, so the segment is found once
  // and each is interpolated as table_lookup does. This block runs at every
  // step of the ring, where a lookup is the slowest part in Icarus.
  function automatic int segment(input real x);
    int index;
    index = 0;
    while (index < table_v.size() - 2 && x > table_v[index + 1])
      index++;
    return index;
  endfunction

  function automatic real between(input real low, input real high, input real x);
    return low + (high - low) * (x - table_v[k]) / (table_v[k + 1] - table_v[k]);
  endfunction

  // Current kept while only VCTRL moves
  // Once the enable ramp has reached exactly 1.0 with HOLD low, a move of
  // VCTRL inside a segment where all three tables are flat gives the same
  // i_dac to the last bit, so the block keeps it. The ring moves VCTRL at
  // every step, and this block was then most of the bench's run time. The
  // test and the record are functions, so that @* gains no inputs.
  real        kept_low, kept_high;
  int         kept_units;
  logic [6:0] kept_f;
  logic [2:0] kept_trim;
  realtime    kept_enable;
  real        ramp;

  function automatic bit unchanged();
    return kept && !hold && units == kept_units && f == kept_f && trim == kept_trim
           && t_enable == kept_enable && vctrl > kept_low && vctrl <= kept_high;
  endfunction

  function automatic bit keep();
    kept_low    = (k == 0) ? -1.0e300 : table_v[k];
    kept_high   = (k == table_v.size() - 2) ? 1.0e300 : table_v[k + 1];
    kept_units  = units;
    kept_f      = f;
    kept_trim   = trim;
    kept_enable = t_enable;
    return ramp == 1.0 && !hold && share == 1.0 && table_static[k] == table_static[k + 1]
           && table_unit[k] == table_unit[k + 1] && table_lsb[k] == table_lsb[k + 1];
  endfunction

  always @(t) units = $countones(t);

  always @* begin
    if (!loaded || !en) begin
      i_dac = 0.0;
      kept  = 1'b0;
    end else if (!unchanged()) begin
      k        = segment(vctrl);
      static_i = between(table_static[k], table_static[k + 1], vctrl);
      unit_i   = between(table_unit[k], table_unit[k + 1], vctrl);
      lsb_i    = between(table_lsb[k], table_lsb[k + 1], vctrl);
      ramp     = enable_ramp();
      share    = bias_share();
      i_dac    = ramp * ((static_i + units * unit_i) * share + f * lsb_i * trim_scale[trim]);
      kept     = keep();
    end
    c_v = loaded ? c_fixed + units * c_unit + f * c_lsb : 1.0e-12;
  end

  // thermometer code must be contiguous from T0
  always @(t)
    assert (t == (127'(1) << $countones(t)) - 127'(1))
      else $error("model_dac: coarse code %h is not a thermometer code", t);

endmodule
