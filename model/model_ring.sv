// -----------------------------------------------------------------------------
// model_ring.sv    ring, edge mux and VCTRL charge balance
// -----------------------------------------------------------------------------

`timescale 1ns/1fs

module model_ring (
  input  real  i_dac,          // DAC current into VCTRL (A)
  input  real  c_v,            // all capacitance on VCTRL (F)
  input  logic run,            // R_L switched in; low pulls VCTRL to VDD
  input  logic sel,            // mux passes the reference
  input  logic stop,           // DCAL: the ring stops at its next own edge
  input  logic refr_ck,        // reference edge at the mux input
  input  logic div16,
  output logic ck,             // restored mux output
  output logic pre_ck,         // restored ring edge at the mux ring input
  output logic launched_by_ref,
  output real  vctrl,
  output real  period_ns,
  output real  replaced_error_ps
);

  import model_params::*;

  // ---------------------------------------------------------------------------
  // Fitted tables
  // ---------------------------------------------------------------------------
  real table_v[];              // VCTRL (V)
  real table_f[];              // free-running frequency (Hz)
  real table_q[];              // charge a ring cycle (C)
  real r_load, r_pullup, q_rep, vdd;

  localparam real STEP_NS      = 0.5;     // integration step while the ring runs
  localparam real IDLE_NS      = 0.5;     // step while stopped with VCTRL moving
  localparam real OFF_NS       = 100.0;   // step in the off-state
  localparam real F_FLOOR      = 1.0e6;   // extrapolation floor of f(V)
  localparam real RUNT_NS      = 0.4;     // shortest legal CK phase
  localparam real EDGE_NS      = 1.0e-5;  // own edge taken as reached
  localparam real SETTLED_V    = 1.0e-12; // VCTRL change of a step taken as settled

  initial begin
    int points;
    points  = int'(param("ring_points"));
    table_v = new[points];
    table_f = new[points];
    table_q = new[points];
    for (int k = 0; k < points; k++) begin
      table_v[k] = param($sformatf("ring_vctrl_v_%0d", k));
      table_f[k] = param($sformatf("ring_freq_mhz_%0d", k)) * 1.0e6;
      table_q[k] = param($sformatf("ring_charge_fc_%0d", k)) * 1.0e-15;
    end
    r_load   = param("r_load_ohm");
    r_pullup = param("r_pullup_ohm");
    q_rep    = param("q_rep_fc") * 1.0e-15;
    vdd      = param("vdd_v");
  end

  // A table lookup is the slowest part of a step in Icarus, and a step asks
  // for the same VCTRL several times, so the last lookup of each is kept.
  real f_at, f_last, q_at, q_last;
  bit  f_known = 1'b0;
  bit  q_known = 1'b0;

  function automatic real frequency(input real v);
    if (!f_known || v != f_at) begin
      f_at    = v;
      f_last  = table_lookup(v, table_v, table_f);
      f_known = 1'b1;
    end
    return (f_last < F_FLOOR) ? F_FLOOR : f_last;
  endfunction

  function automatic real charge(input real v);
    if (!q_known || v != q_at) begin
      q_at    = v;
      q_last  = table_lookup(v, table_v, table_q);
      q_known = 1'b1;
    end
    return (q_last < 0.0) ? 0.0 : q_last;
  endfunction

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  real    v;                   // VCTRL
  real    phase;               // ring cycles since the last launch
  real    t_last;              // time of the last integration (ns)
  real    i_used;              // DAC current over the interval being integrated
  real    half_ns;             // half period at the last launch
  bit     waiting;             // own edge blocked at the mux
  bit     started;
  real    t_rise, t_fall, t_launch_ref;
  int     edges_since_ref;
  int     last_count = 0;
  int     generation = 0;
  bit     previous_ref_launch;
  int     kicks = 0;           // input changes and launches, counted
  int     kicks_seen;
  int     alarm = 0;           // number of the step whose time is up
  int     alarm_set = 0;

  // ---------------------------------------------------------------------------
  // VCTRL charge balance
  // ---------------------------------------------------------------------------
  // C_V dV/dt = I_DAC - f(V) Q(V) - V/R_L while the ring runs, and the ring
  // term drops out while its own edge waits at the mux. The load terms are
  // integrated exactly over a step, the DAC and ring currents at their value
  // at the start of the step.
  task automatic advance();
    real dt, i_ring, v_end, tau, v_inf;
    dt = $realtime - t_last;
    if (dt <= 0.0) return;
    i_ring = (waiting || !started) ? 0.0 : frequency(v) * charge(v);
    if (run) begin
      v_inf = (i_used - i_ring) * r_load;
      tau   = r_load * c_v;
    end else begin
      v_inf = vdd + (i_used - i_ring) * r_pullup;
      tau   = r_pullup * c_v;
    end

    // The DAC current is held over the step, but its PMOS outputs give none
    // at VDD, so no step takes VCTRL above VDD.
    if (v_inf > vdd)
      v_inf = vdd;
    v_end = v_inf + (v - v_inf) * $exp(-dt * 1.0e-9 / tau);
    if (!waiting && started)
      phase += frequency(0.5 * (v + v_end)) * dt * 1.0e-9;
    v      = v_end;
    t_last = $realtime;
  endtask

  // ---------------------------------------------------------------------------
  // Edges
  // ---------------------------------------------------------------------------
  task automatic launch(input bit from_ref);
    real now;
    now = $realtime;
    if (from_ref) begin
      if (edges_since_ref == (div16 ? 15 : 7) && t_rise > t_launch_ref)
        replaced_error_ps = ((now - t_rise) - (t_rise - t_launch_ref) / real'(edges_since_ref)) * 1.0e3;
      // In lock every reference period holds exactly N ring edges. Lock is
      // taken as a full period launched by the reference just before.
      if (previous_ref_launch && last_count == (div16 ? 16 : 8))
        assert (edges_since_ref + 1 == last_count)
          else $error("model_ring: %0d ring edges in a reference period after a locked one",
                      edges_since_ref + 1);
      last_count      = previous_ref_launch ? edges_since_ref + 1 : 0;
      edges_since_ref = 0;
      t_launch_ref    = now;
    end else begin
      edges_since_ref++;
    end
    previous_ref_launch = from_ref;

    // A launch that finds CK still high ends that high phase at once.
    if (ck) begin
      assert (now - t_rise >= RUNT_NS)
        else $error("model_ring: runt on CK, high for %0.3f ns", now - t_rise);
      ck     = 1'b0;
      t_fall = now;
      #0;
    end else if (started)
      assert (now - t_fall >= RUNT_NS)
        else $error("model_ring: runt on CK, low for %0.3f ns", now - t_fall);
    if (started && t_rise > 0.0) period_ns = now - t_rise;
    t_rise  = now;
    launched_by_ref = from_ref;
    ck      = 1'b1;
    waiting = 1'b0;
    started = 1'b1;
    phase   = 0.0;
    half_ns = 0.5e9 / frequency(v);
    generation++;
    fork
      fall(generation, half_ns);
    join_none
    kicks++;
  endtask

  // CK falls half a period after it rose, unless a new launch came first
  task automatic fall(input int launch, input real delay);
    #(delay);
    if (launch == generation && ck) begin
      ck     = 1'b0;
      t_fall = $realtime;
    end
  endtask

  // The ring's own edge reaches the mux. SEL (or DCAL) blocks it and
  // the ring waits with its supply current near zero.
  // PRE_CK stays high while the edge waits, as the stopped ring holds it.
  task automatic own_edge();
    pre_ck = 1'b1;
    if (sel || stop) begin
      waiting = 1'b1;
      phase   = 0.0;
    end else begin
      pre_ck <= #(half_ns) 1'b0;
      launch(1'b0);
    end
  endtask

  // A reference edge that finds SEL high launches the next cycle. When it
  // comes before the ring's own edge, that edge still reaches PRE_CK.
  always @(posedge refr_ck) begin
    advance();

    // An own edge already due is taken as reached first. A step whose VCTRL
    // rises ends a few fs after its edge, and a reference edge inside those
    // fs would otherwise give the pending edge a negative delay, which Icarus
    // drops, so SEL would stay high for one more ring cycle.
    if (!waiting && started && (1.0 - phase) / frequency(v) * 1.0e9 < EDGE_NS)
      own_edge();

    if (q_rep > 0.0 && started) v -= q_rep / c_v;
    if (waiting || (sel && started)) begin
      if (waiting)
        pre_ck <= #(0.5 * half_ns) 1'b0;
      else begin : pending_own_edge
        real remaining;
        remaining = (1.0 - phase) / frequency(v) * 1.0e9;
        pre_ck <= #(remaining) 1'b1;
        pre_ck <= #(remaining + half_ns) 1'b0;
      end
      launch(1'b1);
    end else
      previous_ref_launch = 1'b0;
    vctrl = v;
  end

  // SEL released without a reference edge: the waiting edge passes
  always @(negedge sel) begin
    advance();
    if (waiting && !stop && started) begin
      pre_ck <= #(0.5 * half_ns) 1'b0;
      launch(1'b0);
    end
    vctrl = v;
  end

  always @(i_dac or c_v or run or stop) kicks++;

  // ---------------------------------------------------------------------------
  // Time steps
  // ---------------------------------------------------------------------------
  // Settled steps
  // With +settled_step_ns=N a step after one in which no input changed and
  // VCTRL moved by less than SETTLED_V may last up to N ns, still ending at
  // the ring's own edge. The currents then stay put over the step, so a
  // longer step integrates VCTRL and the phase as well as a short one.
  real settled_ns;
  bit  settled = 1'b0;
  real v_start;

  initial
    if (!$value$plusargs("settled_step_ns=%f", settled_ns)) settled_ns = 0.0;

  initial begin
    real step;
    bit  long_step;
    ck = 1'b0; pre_ck = 1'b0; launched_by_ref = 1'b0;
    period_ns = 0.0; replaced_error_ps = 0.0;
    t_rise = 0.0; t_fall = 0.0; t_launch_ref = 0.0;
    edges_since_ref = 0; previous_ref_launch = 1'b0;
    waiting = 1'b1; started = 1'b0; phase = 0.0; half_ns = 0.8;
    #0;
    if (!$value$plusargs("vctrl0=%f", v)) v = vdd;
    t_last = 0.0;
    vctrl  = v;
    forever begin
      #0;
      long_step = settled_ns > 0.0 && settled && i_dac == i_used;
      i_used    = i_dac;
      if (!waiting && started) begin
        step = (1.0 - phase) / frequency(v) * 1.0e9;
        if (step > (long_step ? settled_ns : STEP_NS)) step = long_step ? settled_ns : STEP_NS;
        if (step < EDGE_NS) step = EDGE_NS;
      end else if (!run && i_dac == 0.0)
        step = OFF_NS;
      else
        step = long_step ? settled_ns : IDLE_NS;

      // A step ends at its time or at the first kick. A disabled fork leaks
      // about 3 kB a step in Icarus, so the time comes from a numbered
      // delayed write, and a write left from a step that a kick ended is
      // ignored.
      alarm_set++;
      kicks_seen = kicks;
      v_start    = v;
      alarm <= #(step) alarm_set;
      @(alarm or kicks);
      while (alarm != alarm_set && kicks == kicks_seen)
        @(alarm or kicks);

      advance();
      settled = kicks == kicks_seen && v - v_start < SETTLED_V && v_start - v < SETTLED_V;
      if (!waiting && started && (1.0 - phase) / frequency(v) * 1.0e9 < EDGE_NS)
        own_edge();
      vctrl = v;
      assert (v >= 0.0 && v <= vdd + 1.0e-3)
        else $error("model_ring: VCTRL %0.4f V outside 0 to VDD", v);
    end
  end

  // Free start at time zero, as the transistor loop deck starts its ring
  initial begin
    #0.001;
    if ($test$plusargs("free_start")) begin
      advance();
      launch(1'b0);
    end
  end

endmodule
