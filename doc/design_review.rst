==============================
MDLL design review findings
==============================

1. Findings and their cover
===========================

The plan of the MDLL was reviewed before any block was designed. Each finding
below names the case that fails, its severity, the fix taken into the design
and the bench or run that covers it. Where that bench belongs to later work it
is said plainly, and the item stands in the pending list. Results of the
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
       CI. The crossing run at ss, -40 C, 1.71 V (ss_cold) outside CI gives
       fmax 532.4 MHz and misses (MDLL bench record, section 7.4, and R33).
       The drawn ring is held to ring_top, at least 675 MHz with VCTRL at
       1.30 V, on its extraction at three corners (MDLL bench record,
       section 9).
   * - R2
     - The coarse range and step do not close over corners and crossings when
       the bias current spreads with the poly resistor.
     - serious
     - 127-unit thermometer coarse DAC on a static unit, step below 1/1.5 of the
       smallest fine range.
     - dco bench at three corners prints fmin, fmax and the least overlap.
       ``make crossings`` runs the four crossings, where the bands miss
       (MDLL bench record, section 7.4). The crossings stay pending.
   * - R3
     - A StrongARM flop clocked by the reference decides late, so the loop
       locks with the ring edge late and the replaced cycle short.
     - serious
     - 5-bit DOFS delay trim in the PRE path (about 3.9 ps a step at tt),
       equal loads on both restorer outputs.
     - bbpd_skew bench, flip point at DOFS 0 and at the trimmed code (MDLL
       bench record, section 7.1). The edge bench samples of the sign-off
       run on the present design are not yet in (section 3.2 there).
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
     - model bench (fine_bandwidth) at every corner: 2.61 and 2.44 MHz at
       tt and ss_hot, missed with 1.80 MHz at ff_cold (MDLL bench record,
       section 4.4).
   * - R6
     - The held bias droops at 125 C and the filter integrates stale
       decisions around START.
     - serious
     - Long-channel hold switch (L = 1 um) on a 4 pF kit MIM, filter frozen
       around START, reclose count restarted at every rising START.
     - bias hold run inside the model bench (``signoff sim
       signoff/mdll.toml model --corner CORNER``): held VBP droops -1.11,
       -23.1 and -1.41 uV in 10 us at tt, ss_hot and ff_cold against the
       40 uV budget of R38 (MDLL bench record, section 4.4). The logic
       bench's reclose_window case passes. The wake on transistors is
       pending.
   * - R7
     - Loss of lock armed before LOCK livelocks the band search.
     - serious
     - Loss of lock armed only after LOCK, calibration failure after three
       equal searches.
     - logic bench around the model (``signoff sim signoff/mdll.toml
       logic``): residual_25_codes, trim_shift, step_20_codes, step_5_mhz
       and lock_timeout pass (MDLL bench record, section 6.2).
   * - R8
     - COUNT sampled by the reference clock aliases, so the band search loses
       its sign.
     - serious
     - The search counter is clocked by COUNT itself over a synchronised
       window.
     - logic bench with COUNT as an asynchronous clock: count_sign passes at
       -1.2, -0.5, +0.5 and +1.2 % (MDLL bench record, section 6.2). In the
       logic's flow COUNT is a second clock, asynchronous to the reference,
       and the routed logic meets setup and hold (rows logic_setup_slack and
       logic_hold_slack, MDLL bench record, section 10).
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
     - CPU minutes of every bench are recorded in the MDLL bench record,
       section 8.
   * - R12
     - Count windows and trim order leave calibrations outside the fine range.
     - moderate
     - Windows of 256 and 1024 cycles, bracketing search.
     - logic bench: fine_range_spread passes with four parts over one band
       (MDLL bench record, section 6.2).
   * - R13
     - The first replica sees a 1.8 V edge while the ring stages see
       VCTRL-swing edges, so the reference edge reaches the mux skewed.
     - serious
     - A VCTRL-powered input stage, built as a copy of the mux, ahead of two
       replica stages. The mux inputs are clocked inverters.
     - dco_skew bench at tt, ss_hot and ff_cold (MDLL bench record, section
       7.3).
   * - R14
     - EARLY timing and the sign of the correction are undefined.
     - minor
     - EARLY is taken on the rising REF_CK edge one reference cycle after its
       decision, and EARLY high lowers the fine code.
     - loop_direction bench, started 10 codes fast and 10 codes slow. On
       the second build the fast half moved the right way and the slow half
       did not, so the check cannot tell the sign yet (MDLL bench record,
       section 7.5, and design failures log, section 15, pending as
       loop_direction_slow).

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
       ss_hot and ff_cold, and every loop run (locked at tt and ff_cold on
       the schematic and missed at ss_hot, where the preset lies about 30
       codes above the lock code, ``signoff sim signoff/mdll.toml loop``,
       MDLL bench record, section 2.3).
   * - R17
     - The replica path reaches the mux with a P/N imbalance that the ring
       does not have.
     - serious
     - Two copies of the ring's delay inverter on VCTRL drive the input
       stage, so it sees ring-swing edges.
     - dco_skew bench at tt, ss_hot and ff_cold. Before the regulator the
       replica followed the ring's own edges within 1.2 ps, and the REF_RP
       rise and REF_RN fall stayed 22 to 35 ps apart because the ring's own
       pair is 23 to 37 ps apart, so the plan's 10 ps balance is not met and
       stands in the pending list (replica_balance). The balance was not
       printed on the regulator design (MDLL design failures log, section
       17).
   * - R18
     - The 48-cycle transistor loop takes 88 CPU minutes a corner.
     - moderate
     - Held-code loop deck (merged coarse units and drivers, KLU).
     - CPU minutes of the loop bench in the MDLL bench record, section 8:
       12.5 to 15.8 CPU minutes a corner for the whole held-code loop,
       which runs in CI at every corner. The whole unmerged loop is ``make
       loop-full`` at tt (49.9 CPU minutes, bench record section 7.7). The
       two-run scheme is pending (two_run_scheme).
   * - R19
     - VCTRL couples into VBP and VBPC, so the DAC current with held codes
       rises with VCTRL's swing.
     - serious
     - VBPC decoupled to VDD by 16 pF of kit MIM and driven by a branch at
       2 x I0, the VBP hold switch widened to w = 10 um so VBP settles in
       about 100 ns, and the loop bench's held coarse code valid from its
       operating point.
     - Held-code charge run with the ring waiting 0, 1, 2 and 4 ns (signoff
       sim signoff/mdll.toml charge, bench record section 7.6): the DAC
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
       period (signoff sim signoff/mdll.toml model) cover it. The model's
       wake gives 2.996, 0.606 and 0.967 % at tt, ss_hot and ff_cold against
       1 %, missed at tt at one START phase (MDLL bench record, section
       4.4). The wake on transistors is pending (wake_transistors).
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
     - CPU minutes of every bench in the MDLL bench record, section 8.

4. Review of the locked loop
============================

With the loop locked at tt and ss_hot on transistors and the logic, the
model, the noise budget and the edge bench built, the netlists, benches and
records were reviewed again on three subjects: the fine loop's gain and
noise, the replaced edge and lock at ff_cold, and whether every figure is
honestly obtained. The review worked by reading, hand calculation and the
noise budget's own equations, with one short ngspice run, and took the range
at the crossings (R33) from the crossing runs. The following table gives its
twelve findings. None of them eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The bias core's flicker noise reaches every DAC unit behind the hold
       switch's 1.4 MHz pole alone. It puts 25 ps rms on the detector input
       at tt (35 ps at ff_cold) and 11.1 ps of random jitter at tt. A 1.8
       Mohm VBP filter cut the jitter to 2.1 ps but stopped the loop from
       locking in 48 cycles.
     - serious
     - A VBP filter of xhigh poly (71.9 kohm at tt) ahead of the hold switch,
       bypassed by an LVT NMOS gated by FAST with a dummy on the filtered
       side. FAST is high through every calibration and band search and for
       64 cycles after the loop closes, and low through wakes. Loop decks
       start VBP from the operating point. Built.
     - Model bench with the noise budget (``signoff sim signoff/mdll.toml
       model --corner CORNER``): random jitter 1.815, 1.51 and 2.12 ps and
       detector sigma 3.79, 3.05 and 4.45 ps at tt, ss_hot and ff_cold (MDLL
       bench record, section 4.4). bias_hold gives the filter's settling and
       droop (section 7.8 there), and the tt loop locks (section 2.3 there).
       The noise budget's table by source was not run again on this design.
   * - R25
     - Three different fine loops. The RTL resets Ki to 3/16, the noise
       budget takes 3/16 with one cycle of latency, and the model bench runs
       8/16 with two, so the sigma and random jitter judged belong to a loop
       that no bench runs. With R24's sigma Ki = 3/16 gives 1.42 MHz.
     - serious
     - Ki resets to 8 (8/16) and the fine filter has a LATENCY parameter of 1
       in the RTL. The noise budget, the model bench and the loop bench read
       both from the RTL. Built.
     - Model bench printing ki 8 and latency 1 beside fine_bw_mhz and rj_ps
       at every corner (MDLL bench record, section 4.4). model_agreement on a
       reference step started in lock, with the model's ring fitted to the
       transistor lock point: 14.06, 6.25 and 12.5 % at tt, ss_hot and
       ff_cold (section 4.5 there).
   * - R26
     - The gain trim sits on its floor (TRIM 0, 1 and 0 at tt, ss_hot and
       ff_cold), because the nominal fine step is about 20 % above the 140
       kHz aim, so a part whose step is high cannot be trimmed down.
     - moderate
     - The fixed VBPF sink cut from 12 to 10 units. Built.
     - Model bench printing the TRIM code at every corner: 4, 6 and 4 at tt,
       ss_hot and ff_cold (MDLL bench record, section 4.4). bias_hold gives
       the fine LSB at TRIM 4 (section 7.8 there).
   * - R27
     - On the mismatch samples the fine DAC's 63-to-64 step is 0.70 to 1.66
       uA (7 to 25 LSB). A balance on the carry makes the loop toggle across
       it, 10 to 32 ps peak to peak on the replaced edge, and the band search
       aims at code 64.
     - moderate
     - mult set equal to m (R39), then the step judged again. The step stays
       within the 4 LSB budget, so the unary top bits were not built.
     - dac_dc on 10 fixed-seed samples: -0.12 to 2.06, 0.03 to 1.89 and -0.38
       to 2.32 LSB at tt, ss_hot and ff_cold (MDLL bench record, section
       7.10). The edge bench samples of the sign-off run on this design are
       not yet in.
   * - R28
     - The mux's clocked inverters have their enable devices at the rails, so
       the selected half's inner nodes dump charge onto the output as the
       ring's own eighth edge arrives, and the disabled half hangs a state-
       dependent junction on each output (about -53 ps at ff_cold).
     - serious
     - Tri-state clocked inverters with the enable devices next to the
       output, in the mux and the reference input stage, band table retaken.
       Each clocked inverter's inner nodes are also driven to the output
       level its input calls for, and erl sets SEL about half a ring period
       ahead of the replaced edge, because a half enabled late shared charge
       with the output and sent the replaced edge 28 ps early at ss_hot
       (MDLL design failures log, section 23). Built.
     - dco_skew: replaced edge -4.1, -2.1 and -4.5 ps at tt, ss_hot and
       ff_cold against 5 ps (MDLL bench record, section 7.3). erl_timing:
       eight CK edges at every lateness at the three corners (section 7.2
       there). The loop locks at every corner (section 2.3 there). The edge
       bench samples are in section 3.2 there.
   * - R29
     - The replica's charge (91 to 93 fC a reference edge into 3.5 pF) puts a
       26 mV sawtooth on VCTRL, so the ring's own cycles spread by about 70
       ps in a four-cycle pattern and the replaced cycle is 27 to 32 ps long.
       C_D alone would need about 37 pF, a 100 ns pole.
     - serious
     - The two ring inverters ahead of the input stage, the input stage and
       both replica stages on VREP from a unity-gain regulator inside the dco
       (R37) with 10 pF of MIM. Built.
     - dco_skew: the VCTRL step at a reference edge is -3.42, -3.62 and
       -3.11 mV against 3 mV since the inner nodes of R28 are preset (it was
       under 0.1 mV before), missed (MDLL bench record, section 7.3). The
       loop bench prints the per-cycle terms of the replaced cycle, and the
       ff_cold loop at reltol 1e-4 repeats the 1e-3 terms within 2 ps
       (section 2.3 there).
   * - R30
     - The DOFS search puts one edge on both detector ports, so it cancels
       the comparator's offset but not the restorer pair, the mux or the
       ripple, and the circuits have no DCAL path. The path skews of -17 to
       -68 ps need flip points down to about -80 ps, and DOFS reaches -81.8
       ps at ff_cold.
     - serious
     - The DCAL path in the circuits: a NAND-NAND selector on each
       comparator input, so that DCAL puts REFR_CK on both, with equal gate
       loads on PRE_CK and REFR_CK. The edge and loop benches take DOFS from
       the sequencer's binary search through DCAL on transistors, with the
       ring free, since no pin of the blocks stops it while the reference
       passes the replica path. Built. The calibration that observes the
       replaced cycle and a sixth DOFS bit are not built; the search keeps
       the last code that decides EARLY, which leaves the flip 0 to 1 step
       (3 to 7.5 ps) on the early side.
     - Edge bench samples with the DCAL search on transistors (MDLL bench
       record, section 3.2), DOFS 14, 15 and 14 at tt, ss_hot and ff_cold
       against 14, 17 and 15 from the ideal two-edge sweep. The logic bench
       DOFS search runs in the model.
   * - R31
     - The edge bench judges replaced_error with VCTRL pinned, which removes
       R29's term and keeps R28's (22.8 ps against 9.1 ps free at tt), on a
       20 ps bracket, and one sample read 19.2 ps in one run and 43.6 ps in
       another. The band rows interpolate DAC tables on an ideal VCTRL
       against ring points on an ideal current, and band_low at ff_cold comes
       from a ring point that does not oscillate.
     - serious
     - Pinned runs only to find the codes and the balance, bracket aimed at 5
       ps, the row judged on free-VCTRL runs with the pinned figure printed
       beside. Band rows judged on driven runs at the codes that set fmin,
       fmax and the least overlap, and low-end ring points that do not run
       left out. Built.
     - dco bench (MDLL bench record, section 1) and edge bench (section 3.2
       there): 9.96 ps free at tt without mismatch and 14.63 to 22.08 ps on
       four samples. The samples of the sign-off run are not yet in, and
       ss_hot was not run.
   * - R32
     - Both circuit faults aim at fine_bandwidth, which misses on the clean
       design, so neither can be caught, and the C_D patch's comment says 2.0
       pF for about 20 pF.
     - moderate
     - Two circuit faults aimed at met rows: idac_fine_scale left at 1
       (band_overlap, and it moves the model's fine_bandwidth) and R_L drawn
       as two strips (band_high). The two faults aimed at fine_bandwidth
       were removed. The dco bench now gives the driven band rows from the
       ring points that run when the ring curve is too short. Built.
     - dco bench on patched copies: overlap 6.63 % at tt caught by
       band_overlap (before the present dco); band_high 381.7, 569.6 and
       226.0 MHz at tt, ss_hot and ff_cold on the R_L copy of the present
       design; model bench at tt on the fine-scale copy: fine_bandwidth
       1.64 MHz; the faults check of the sign-off run (MDLL bench record,
       section 4.6).
   * - R33
     - The range does not hold at the crossings: band_low is 629 MHz at
       ff_hot and 576 MHz at ss_rc_low, the ring stops at the lowest codes at
       ss_cold and ff_rc_high, and the top band reaches 532 MHz at ss_cold.
     - serious
     - A band select chosen by the band search (a switched share of the
       static unit or a switched load on the ring stages), so that every
       crossing has a band that covers 525 to 675 MHz with a third of
       overlap. A ring-side switch goes in before the dco is drawn. Not
       built.
     - ``make crossings`` at the four crossings, rows kept. The band select
       is not built, and the crossing runs predate the present dco and bias
       (MDLL bench record, section 7.4).
   * - R34
     - The step response's sign removal before the bandwidth fit, the locked
       step that sets ps per code, and the noise budget's lock point and kick
       plan have no known-answer test, so a swapped sign or a factor of 2
       would pass.
     - moderate
     - Known-answer tests (23) of the step response in both signs and orders,
       a garbled sign, the locked step (0.3443 ps a code), the noise budget's
       lock point and the kick plan. Built.
     - ``bench/tests`` in CI (``make test``). 15 deliberate faults in a
       scratch copy were all caught.
   * - R35
     - The README's figures do not all trace to the record (11.06 ps of
       random jitter against 11.16 ps in the record's latest table, a loop
       table found in no record, 27.9 ps against 25 ps called on the limit),
       and the bench record kept superseded tables in 2402 lines.
     - moderate
     - One current table a bench with its run and source, earlier results in
       the failures log as one table of attempts a failure, README figures
       cited to the record's sections. Built in the bench record, the
       failures log and the README.
     - Reading the README against the record. No separate reading was
       recorded.

The filter of R24 was tried alone on a copy of the design, with 72 kohm
between the VBP diode and the hold switch and no bypass. The model bench at
tt gave a random jitter estimate of 2.28 ps (11.06 ps before), a detector
input of 4.69 ps rms (25.1 ps) and a fine-loop bandwidth of 2.94 MHz
(0.31 MHz) at Ki 8/16, but a wake error of 10.9 % (0.96 %), because the
bias-hold run reads the driven current before VBP has settled through the
filter. The tt loop still locked (settle 33, peak 21.7 ps), with its fine
code about 10 codes higher, because VCTRL's sawtooth rectifies onto the
high-impedance VBP. The sawtooth of R29 was read off the CI's own loop
waveforms: VCTRL steps 26.3 mV at every reference edge at tt (26.2 mV at
ff_cold), and the ring's own periods spread from 1642 to 1696 ps (1632 to
1703 ps at ff_cold). R28 and R29 together were tried on a copy with the
tri-state inverters and the five replica stages on an ideal follower of
VCTRL behind a 100 ns filter, an experiment rather than a design. The ring's
own periods then spread 9 ps peak to peak at ff_cold and 17 ps at tt, and the
VCTRL step at a reference edge fell to 5 to 7 mV, but neither loop locked in
48 cycles, because the presets put the changed ring 1 to 2 % fast. These runs
are given as attempts in the MDLL design failures log, sections 5 and 10.

5. Review of the changed plan
=============================

The plan changed by R24 to R35 was reviewed once more on ordinary operation,
on limits, errors and mode changes, and on the budgets, by reading and hand
calculation. The kit's mismatch cards were read to confirm R39. The
following table gives the five findings. None of them eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - Ki = 5/16 misses the bandwidth row. At sigma 4.5 ps the formula gives
       g = 0.155, 1.85 MHz, and the 2.94 MHz of R24's copy at Ki 8/16 scales
       to 1.84 MHz at 5/16. The closed form with two or three cycles of
       latency reads up to 1.9 times the model's step response.
     - serious
     - One definition of the bandwidth, the model's step response, Ki's reset
       value set to 8/16. Built. The closed form is printed beside the fitted
       figure.
     - Model bench printing Ki, latency and both figures at every corner:
       2.61, 2.44 and 1.80 MHz, missed at ff_cold (MDLL bench record, section
       4.4). The short test of the closed form against the simulated loop at
       sigma 3 and 6 ps is not built.
   * - R37
     - A plain PMOS source follower puts VREP about 0.45 V above VCTRL. At
       ss_hot (VCTRL 1.30 V, VDD 1.71 V) it cuts off and VREP follows VDD, so
       the replica drives the mux at a swing other than the ring's, and the
       error changes over corners where the detector trim cannot absorb it.
     - serious
     - A unity-gain regulator with an NMOS LVT input pair, a PMOS LVT pass
       device and 10 pF of MIM on VREP. VREP is also the fine DAC's dump,
       and a 255 uA bleed brings it back to VCTRL after a wake. Built, with
       no enable: an enable that held VREP through the off-state raised the
       model's wake error (MDLL design failures log, section 25).
     - dco_skew printing VREP less VCTRL at every corner: -0.49, -5.01 and
       +0.41 mV (MDLL bench record, section 7.3), and -2.28 to +0.30 mV at
       the crossings (section 7.4 there). Headroom at ss, -40 C, 1.71
       V with VCTRL 1.323 V in a scratch copy of the crossing runner: -2.7
       mV. The other crossings and the wake benches are not run. The
       regulator draws about 137 uA in the off-state, and its enable, a port
       change of the dco, is not built (power_off).
   * - R38
     - The held VBP is over its budget at 125 C: 0.34 nA on 44 pF for 10 us
       is 77 uV against 70 uV, about 0.6 % of the 1 % wake row at ss_hot, and
       the 0.05 % frequency line allows about 45 uV. The VBP filter sits on
       the core side of the hold switch, so the off-state droop is unchanged.
     - serious
     - LVT hold switch w = 3.4 um, l = 1 um with a 2.25 um dummy, held-bias
       budget 40 uV. Built.
     - bias_hold at ss_hot: droop -22.9 uV in 10 us, -23.1 uV in the model
       bench's run (MDLL bench record, sections 7.8 and 4.4). The bypass
       settles in 308 ns at ss_hot against about 200 ns.
   * - R39
     - The kit's cards draw one Vth offset an instance, scaled by 1/sqrt(l w
       mult), and the netlists set m but not mult, so the fine DAC's 64-LSB
       bit (m = 128) moves as one device. That gives a sigma of 14 to 21 % of
       the bit, which reproduces R27's 7 to 25 LSB, against about 1.2 to 1.8
       LSB for independent devices. The same holds for the static unit and
       any band-select share.
     - moderate
     - mult set equal to m on every multi-device instance of bias,
       idac_coarse, idac_fine and outbuf, and held_code.py scales mult too.
       Built.
     - dac_dc on 10 fixed-seed samples at every corner, within 4 LSB (MDLL
       bench record, section 7.10). Edge bench samples of the sign-off run
       are not yet in.
   * - R40
     - CI time is about twice the aim. At the measured rates the model bench
       takes 16 to 20 minutes a corner, the edge bench 4.3 to 9.9 minutes a
       sample for 30 samples, the loop 21 to 33 minutes a corner and a
       64-cycle wake about 117 minutes, 416 to 650 core-minutes or 52 to 81
       minutes on eight cores (a clean-clone run took 70).
     - moderate
     - Edge runs at 50 steps a cycle with KLU, DAC units merged with mult
       set. Corner runs shared between benches, every bench run started at
       once, one core token a simulator, edge samples behind the other runs.
       The two-run loop and the wake bench are not built.
     - CPU minutes in the MDLL bench record, section 8: loop 27.5 to 40.5
       with its step run, model 17.9 to 18.8 and closing 26.5 to 50.4 a
       corner, edge 4.9 to 13.2 a sample against 4. The last clean-clone
       mdll sign-off run took 89.7 minutes of wall time (MDLL design
       failures log, section 34).

6. Fine-code carry
==================

One more fault was found in the waveforms of the R28 and R29 trial with its
presets moved (MDLL design failures log, section 5, attempt 11). At tt that
loop locked (settle 9, peak 10.96 ps). At ff_cold the replaced cycle held +10
to +25 ps for 40 cycles, until the fine code crossed its mid-scale carry.
VCTRL then fell from 1.0288 to 1.0231 V and stayed there, and the replaced
cycle came out 65 to 162 ps short. The following table gives the finding,
which eased no limit.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - The fine DAC switches each bit's cascode gates between VBPC and VDD,
       and VBPC is shared with the 127 coarse units and the static unit. At
       the 63-to-64 carry, bit 6's 128 cascode gates and the 126 of bits 0 to
       5 swing in opposite directions at slightly different times, so VBPC
       takes a kick that moves every source device's drain. In the trial at
       ff_cold VCTRL fell 5.7 mV (about 3.6 uA, some 50 fine LSB) and did not
       recover, and the loop lost lock. The lock code at ff_cold sits near
       mid-scale, so the case is the common one there.
     - serious
     - Each fine cell's current steered between VCTRL and a dump node behind
       a cascode that is never switched, DUMP on VREP, which the dco's
       regulator holds at VCTRL. A diode dump left the drains 60 mV or more
       from VCTRL, and each 31/32 carry kicked VCTRL by 4.5 mV in the ss_hot
       loop (MDLL design failures log, section 24). Built. The unary top
       bits were not needed (R27).
     - dac_step: coarse current back within 1 fine LSB after 1.08, 2.16 and
       4.20 ns at tt, ss_hot and ff_cold against 20 ns, VCTRL kick under
       0.8 mV (MDLL bench record, section 7.9). The loops at tt and ss_hot
       lock with their codes near 31 to 38 (section 2.3 there).

7. Review of the drawn dco in the loop
======================================

With the dco drawn and every bench on its extraction, the loop that locked
on the schematic lost lock at tt and ff_cold. The run was read edge by edge,
the pending list was read against the rows met before, and the drawn dco,
its extraction and the waveforms were read once more without simulation.
R51 came later, from the loop closed by the logic itself, R52 from a
power-up on transistors, and R53 from a closing after the ring ran free. The
following table gives the twelve findings. None
of them eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - Lock lost on the extracted dco. The replaced cycle is +33 ps at tt,
       +25 ps at ff_cold and -10 ps at ss_hot, so lock_typical fails at tt
       (peak 37.8 ps) and lock_corners at ff_cold (28.9 ps). The loop puts
       +23.6 ps in the eighth own cycle, where the ring's and the replica's
       feedback lanes run side by side (PRE_P to REFR_N 1.19 fF, PRE_N to
       REFR_P 0.97 fF), and +12.3 ps in the mux difference.
     - serious
     - Each met3 lane between two VSS shields, the ring's pair nearest its
       row, met2 VSS guards beside every mux riser, lane lengths matched.
       Built. Couplings between the lanes and risers of ring and replica are
       0.06 fF at most. The couplings inside the mux cell stay up to
       0.33 fF, because the SEL and SELB lines cross its input tracks.
       Most of the eighth-cycle term came from R50, not from the lanes
       (MDLL design failures log, section 28).
     - dco_skew printing the five largest ring-to-replica couplings of the
       extraction; the loop bench at every corner with the replaced-cycle
       terms (MDLL bench record, sections 2.3 and 7.3).
   * - R43
     - VCTRL carries a pattern locked to the reference. The replica passes
       the reference's falling edge, REFR falls 0.19 ns after ring edge 5
       and toggles the mux's disabled B half on VCTRL, and the ring's own
       periods follow the dip.
     - moderate
     - A one-shot on the reference rise in refbuf moved the return edge but
       not its charge, so the pattern grew (4.13 to 4.44 mV at tt), and it
       broke erl's clear for a late ring at ff_cold. Not kept. Keeping REFR
       off the B inputs while SEL is low, a change of the drawn mux, is not
       built (MDLL design failures log, section 30).
     - The loop bench printing VCTRL at every CK rise by its place in the
       reference cycle (vctrl_pattern_mv, MDLL bench record, section 2.3).
   * - R44
     - The edge bench gives no value, because its start table holds the
       schematic ring's VCTRL (1.147 V at tt against 1.034 V on the drawn
       ring).
     - serious
     - Every sample starts from the loop bench's coarse code and VCTRL
       preset on the drawn ring, and its free runs walk one fine code at a
       time from two codes above the pinned pair. A start search in each
       sample's own deck cost 10 to 18 CPU minutes a sample and was taken
       out (MDLL design failures log, section 6, attempts 15 to 22). Built.
     - The edge bench at every corner on the 10 samples: 27 of 30 samples
       give a figure, two tt samples miss 25 ps (MDLL bench record,
       section 3.2).
   * - R45
     - The replica regulator has no enable and draws about 280 uA at tt
       with the loop off, against the 50 uW off-state row.
     - serious
     - An enable that cuts bias, tail and bleed and pulls VREP to VDD met
       the off current (0.1 uA at tt) in a branch, but VREP took 140 to
       286 ns to return, more than without the enable, and the model bench
       was not run on it. Not built (MDLL design failures log, section 31).
     - A review bench of the off current and the wake (vrep_wake) in that
       branch; the power and wake benches are not built.
   * - R46
     - Two model rows are judged below their resolution. The reference step
       moves the fine code 10 to 12 codes, so one code is 8 to 10 % of the
       20 % model_agreement row, and fine_bandwidth moves about 1 MHz with
       the noise seed.
     - moderate
     - A 24-code reference step compared on 8-cycle block means over the
       window after it. 2048 steps in each of three noise seeds in odd-length
       pairs, with the spread printed, and the gain-trim target raised from
       30 to 34 counts. Built. No single target centres the bandwidth near
       3 MHz, because TRIM is at its top code at tt and ss_hot (MDLL design
       failures log, sections 21 and 32).
     - The loop bench's step run and the model bench over three seeds
       (MDLL bench record, sections 4.4 and 4.5).
   * - R47
     - A met row went back into the pending list. lock_typical was met and
       then failed at tt, and its pending row kept CI green.
     - serious
     - A row once met never enters the pending list. The lock rows leave
       it once they are met again.
     - The pending list read against the rows met before.
   * - R48
     - Neither circuit fault moves a model row.
     - moderate
     - A circuit slip that moves wake_error, aimed at the shortest bench
       that shows it. Not built.
     - signoff faults.
   * - R49
     - Nothing observes the replaced cycle. DOFS cancels the comparator
       only, the mux difference changes sign across corners and each redraw
       moves the wiring term.
     - serious
     - The cycle comparator of the plan's section 1.3. Not built.
     - The edge bench after calibration on the 10 samples at every corner.
   * - R50
     - SEL switches inside a mux transition. erl sets it about 0.1 ns into
       the mux edge that PRE launches and clears it 0.24 to 0.39 ns after
       REFR's rise, and SELB follows SEL by 48 to 80 ps, so the mux output
       floats between the two.
     - serious
     - SEL and SELB from two slaves of one select flop, opened by the same
       clock edge, within about 20 ps of each other. Built. Timing both
       edges from the restored CK was tried and failed, because CK comes
       500 ps after the mux output and no CK edge marks a quiet window
       (MDLL design failures log, section 29).
     - erl_timing printing SEL's and SELB's edges against the mux
       transitions at every corner, and the loop at every corner (MDLL
       bench record, sections 2.3 and 7.2).
   * - R51
     - Nothing stops the ring while OFF is high, so the off-state draws
       milliwatts and the logic's closing fails to lock.
     - serious
     - erl holds SEL on STOP, div_select resets ahead of a replaced edge.
       Built.
     - The closing bench at every corner.
   * - R52
     - At power-up the offset search ran before the held bias slewed down
       from VDD, with no REFR_CK edge, so DOFS ended 14 codes off at tt.
     - serious
     - The first calibration waits 384 cycles after the hold switch closes.
       Built.
     - The powerup bench at tt and ss_hot.
   * - R53
     - The closing was judged only from a preset VCTRL at TRIM 4, without
       the replaced cycle; from a VBP displaced by VCTRL's fall it does not
       lock in 80 cycles.
     - minor
     - A free start at TRIM 7, period and replaced cycle judged. Built.
     - The closing bench at every corner.

8. Fixes not yet built
======================

The fixes and covers that are not built on the present design are given in
the following list. Each of them is open.

- The band select chosen by the band search (R33). The crossings miss their
  band rows.
- The two-run scheme (R11, R18 and R40). The whole held-code loop with its
  step run takes 52.7 to 73.5 CPU minutes a corner in its place.
- g_lock of the model's ring taken from transistor runs with edge
  replacement on. The model's ring is fitted to the transistor lock point
  (frequency and charge per cycle), and model_agreement is met on a
  reference step (MDLL bench record, section 4.5), but the slope keeps the
  free-running tables' value.
- An enable for the replica regulator (R37 and R45), a port change of the
  dco, without which power_off cannot be met.
- REFR kept off the mux's disabled half (R43), the circuit fault that moves
  wake_error (R48) and the cycle comparator (R49).
- A way to stop the ring during the DOFS search in the circuits (R30). The
  search runs with the ring free, while the plan and the model stop it.
