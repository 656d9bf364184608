==============================
MDLL design review findings
==============================

1. Findings and their cover
===========================

The plan of the MDLL was reviewed before any block was designed. Each finding
below names the case that fails, its severity, the fix taken into the design
and the bench or run that covers it. Where that bench belongs to later work it
is said plainly, and the item stands in ``signoff/pending``. Results of the
runs named here are in the MDLL bench record, each with the run
that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ring of long devices on a starved supply is too slow. Cold slow
       silicon at 1.71 V needs the most VCTRL, and the DAC units lose their
       headroom there.
     - serious
     - LVT devices at their minimum length in ring, mux and replica stages
       (pfet_01v8_lvt at 0.35 um, because the kit has no shorter LVT PMOS),
       three stages counting the mux, low-overdrive cascodes in the DACs.
     - dco bench (rows band_low, band_high, band_overlap) at three corners in
       CI, and one run outside CI at ss, -40 C, 1.71 V printing fmax, the
       VCTRL for 750 MHz and the least Vds - Vdsat of a DAC unit.
   * - R2
     - The coarse range and step do not close over corners and crossings when
       the bias current spreads with the poly resistor.
     - serious
     - 127-unit thermometer coarse DAC on a static unit, step below 1/1.5 of the
       smallest fine range.
     - dco bench at three corners prints fmin, fmax and the least overlap. The
       crossings run is pending (crossings).
   * - R3
     - A StrongARM flop clocked by the reference decides late, so the loop
       locks with the ring edge late and the replaced cycle short.
     - serious
     - 5-bit DOFS delay trim in the PRE path (about 3.9 ps a step at tt),
       equal loads on both restorer outputs.
     - bbpd_skew bench, flip point at DOFS 0 and at the trimmed code. The edge
       bench with 10 mismatch samples is pending (replaced_error).
   * - R4
     - SEL cleared from the logic clock falls before the reference edge has
       passed the mux, so no edge is replaced.
     - serious
     - SEL is cleared by the rising edge of the restored reference at the mux
       input (REFR_CK), qualified by PRE_CK.
     - erl_timing bench at tt, ss_hot and ff_cold with the ring period at
       both ends of the fine range, and every loop run.
   * - R5
     - The fine-loop bandwidth is not pinned by the plan's numbers once the
       RTL's latency and the detector noise at each corner are counted.
     - serious
     - Ki set from the sampled loop with the RTL's latency of one reference
       cycle. A trim on the measured loop gain is the fallback.
     - model bench (fine_bandwidth), pending with the model.
   * - R6
     - The held bias droops at 125 C and the filter integrates stale
       decisions around START.
     - serious
     - Long-channel hold switch (L = 1 um) on a 4 pF kit MIM, filter frozen
       around START, reclose count restarted at every rising START.
     - bias hold run inside the model bench (``signoff sim
       signoff/mdll.toml model --corner CORNER``): with VBPC and VBPF held as
       VBP is, the held DAC share after 11.4 us off is 0.99984, 1.00089 and
       1.00017 at tt, ss_hot and ff_cold, and held VBP falls 0.077 mV at
       ss_hot against the 0.07 mV budget (design failures log, section
       1.11). The logic bench's reclose_window case passes. The wake on
       transistors is pending.
   * - R7
     - Loss of lock armed before LOCK livelocks the band search.
     - serious
     - Loss of lock armed only after LOCK, calibration failure after three
       equal searches.
     - logic bench around the model, pending with the logic.
   * - R8
     - COUNT sampled by the reference clock aliases, so the band search loses
       its sign.
     - serious
     - The search counter is clocked by COUNT itself over a synchronised
       window.
     - logic bench with COUNT as an asynchronous clock, pending with the logic.
   * - R9
     - A stopped TSPC divider loses its dynamic nodes and draws crowbar
       current in the off-state.
     - serious
     - div_select has a static reset that drives every dynamic node.
     - Reset state of every node at ss, 125 C after 2 us (recorded). The
       off-state power bench is pending (power_off).
   * - R10
     - The running reference drives the whole fan-out in the off-state.
     - serious
     - refbuf gates REF_CK, REF_P and REF_N with OFF. Only REF_SYNC runs.
     - io_check bench (refbuf on and off power, recorded). The power bench is
       pending (power_off).
   * - R11
     - The CPU time of the plan's benches is several times its estimate.
     - serious
     - Short benches, 50 steps a ring cycle, the two-run scheme for slow
       corners, and ``minutes`` set on every bench.
     - CPU minutes of every bench at tt are recorded in the MDLL design
       failures log, section 2.
   * - R12
     - Count windows and trim order leave calibrations outside the fine range.
     - moderate
     - Windows of 256 and 1024 cycles, bracketing search.
     - logic bench, pending with the logic.
   * - R13
     - The first replica sees a 1.8 V edge while the ring stages see
       VCTRL-swing edges, so the reference edge reaches the mux skewed.
     - serious
     - A VCTRL-powered input stage, built as a copy of the mux, ahead of two
       replica stages. The mux inputs are clocked inverters.
     - dco_skew bench at tt (recorded).
   * - R14
     - EARLY timing and the sign of the correction are undefined.
     - minor
     - EARLY is taken on the rising REF_CK edge one reference cycle after its
       decision, and EARLY high lowers the fine code.
     - loop_direction bench, started 10 codes fast and 10 codes slow. On
       the second build the fast half moved the right way and the slow half
       did not, because the preset lies above the lock code (MDLL bench
       record, section 3.5, pending as loop_direction_slow).

2. Second reading of the plan
=============================

A second reading of the plan and the specification gave six further cases. The
table gives each case, whether it held for the present design, and where it is
covered. None of them could be simulated in full yet, because the parts they
concern are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 20 40

   * - No.
     - Case
     - Status
     - Rule and cover
   * - S1
     - Bursts shorter than the hold-switch reclose count never refresh the
       held bias, so its droop accumulates over many short bursts.
     - not built yet
     - Rule for the sequencer: when START falls before the hold switch has
       closed, the bias core and logic clock keep running until the held node
       has been refreshed. Listed as logic_sequencer and wake.
   * - S2
     - A gain trim before the band search sets the fine step at the wrong
       frequency.
     - not built yet
     - Rule for the trims: band search first, gain trim at the found code,
       then the band search again. Listed as logic_trims.
   * - S3
     - Charge left on VCTRL while the ring waits for the reference is spent
       by a fast ring, so the phase gain in the loop differs from the
       free-running gain.
     - still open (listed)
     - The transistor loop runs with edge replacement active. The model must
       carry VCTRL charge as a state and take its phase gain from such runs.
       Listed as model.
   * - S4
     - Off-state power from a DC operating point misses the running reference
       and the held bias.
     - not built yet
     - Rule for the power bench: power_off from a transient that starts from
       the held bias and codes with REF toggling, averaged over whole
       reference cycles. Listed as mdll:spec:power_off.
   * - S5
     - LOCK rises while the fine loop is still slewing or stuck at a rail.
     - not built yet
     - Rule for lock detect: both decision signs within the 16 cycles and a
       code away from its ends, and a band search when LOCK has not risen in
       a set time. Listed as logic_lock_detect.
   * - S6
     - START falling during calibration leaves a half-searched coarse code.
     - not built yet
     - Rule for the sequencer: gate OUTCLK at once but finish a running
       calibration before the off-state. Listed as logic_sequencer.

3. Review of the first transistor loop
======================================

The first transistor loop acquired phase but did not hold lock. Its review
gave nine further findings. The table gives each with its fix in the present
design and the run that covers it. Figures are from the schematic, and the
runs are named in the MDLL bench record.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Edge replacement forces eight ring cycles into every reference cycle,
       so the DACs see a third of the ring's free-running conductance and a
       fast ring runs away while it waits.
     - serious
     - Switched load R_L (res_high_po, 2.17 kohm, RUN switch of about
       40 ohm) in vctrl_cap, both DACs rescaled to the loaded ring (static
       111 units, 3.55 uA a unit, fine LSB 69 nA at tt).
     - dco bench at every corner prints g_free_us, g_lock_us, g_ratio, c_v_pf
       and pole_ns. The gain trim of the logic (rtl/calibration.sv) counts
       the ring at fine codes 0 and 127 over 1024 reference cycles and scales
       its target by a register ratio for the locked gain, exercised by the
       logic bench around the model at three corners (signoff sim
       signoff/mdll.toml logic).
   * - R16
     - erl drops SEL one ring period after it rose when the reference edge
       came first, so a late ring slips a cycle.
     - serious
     - The select flop's master gate holds its state while SEL is high, so
       SEL stays high until the clear of R22.
     - erl_timing bench on the real ring, lateness 0.1 to 0.8 ns at tt,
       ss_hot and ff_cold, and every loop run (locked at tt, ss_hot and
       ff_cold on the schematic, signoff sim signoff/mdll.toml loop).
   * - R17
     - The replica path reaches the mux with a P/N imbalance that the ring
       does not have.
     - serious
     - Two copies of the ring's delay inverter on VCTRL drive the input
       stage, so it sees ring-swing edges.
     - dco_skew bench at tt, ss_hot and ff_cold. The replica follows the
       ring's own edges within 1.2 ps. The REF_RP rise and REF_RN fall stay
       22 to 35 ps apart, because the ring's own pair is 23 to 37 ps apart,
       so the plan's 10 ps balance is not met and stands in the pending list
       (replica_balance).
   * - R18
     - The 48-cycle transistor loop takes 88 CPU minutes a corner.
     - moderate
     - Held-code loop deck (merged coarse units and drivers, KLU).
     - CPU minutes of the loop bench in the MDLL design failures log,
       section 2: 21 to 30 CPU minutes a corner for the whole held-code
       loop, which runs in CI at every corner. The whole unmerged loop is
       ``make loop-full`` at tt (49.9 CPU minutes, bench record section
       1.5). The two-run scheme is pending (two_run_scheme).
   * - R19
     - VCTRL couples into VBP and VBPC, so the DAC current with held codes
       rises with VCTRL's swing.
     - serious
     - VBPC decoupled to VDD by 16 pF of kit MIM and driven by a branch at
       2 x I0, the VBP hold switch widened to w = 10 um so VBP settles in
       about 100 ns, and the loop bench's held coarse code valid from its
       operating point.
     - Held-code charge run with the ring waiting 0, 1, 2 and 4 ns (signoff
       sim signoff/mdll.toml charge, bench record section 3.6): the DAC
       current moves by 0.254 % at tt and 0.470 % at ff_cold, within 0.5 %,
       and by 1.078 % at ss_hot at the 4 ns wait, which stands in the
       pending list (charge_run).
   * - R20
     - VCTRL cannot settle at wake while SEL holds the ring.
     - serious
     - The first reference edge after START releases the ring and
       div_select, in the sequencer.
     - rtl/sequencer.sv drives RSTB as the inverse of OFF, and OFF falls on
       the falling REF_SYNC edge, so the first reference edge after it
       releases the ring and the divider. The logic bench's wake case and
       the model bench's wake with START at eight phases of the reference
       period (signoff sim signoff/mdll.toml model) cover it. With the bias
       mended the logic bench's wake case passes (0.522 %) and the model's
       wake gives 0.962, 1.180 and 1.039 % at tt, ss_hot and ff_cold against
       1 %. The wake on transistors is pending (wake_transistors).
   * - R21
     - The raised DACs bring their drain capacitance to VCTRL and slow its
       locked pole.
     - serious
     - C_V is taken from the netlist (AC at 1 MHz in the DAC bench) and C_D
       is 2 pF.
     - dco bench prints c_v_pf and pole_ns at every corner (budget 10 ns).
   * - R22
     - SEL cleared by REFR_CK alone lets the mux switch back and forth for a
       ring late by 0.3 to 0.5 ns.
     - serious
     - SEL is cleared at the later of the REFR_CK and PRE_CK rises after it
       was set, and div_select restarts its count when CK stays high far
       longer than any ring half period, which only a held period does.
     - erl_timing bench: least CK pulse widths and the edge count of the
       next reference period at every lateness.
   * - R23
     - The CPU time of the loop and wake benches exceeds the plan.
     - moderate
     - Coarse units and their drivers merged into scaled copies for a held
       code (exact for the schematic), KLU for the loop transient.
     - CPU minutes of every bench in the MDLL design failures log, section 2.
