========================
MDLL design failures log
========================

1. Failures met in the first loop
=================================

Every design failure met while the blocks and the first closed loop were
brought up is listed below with its cause and its fix. Failures that are still
open say so.

1.1 Ring and restorers
----------------------

The following table lists the failures of the dco and ring_restore blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Ring with pfet_01v8 (L 0.15 um) reached 707 MHz at ss, -40 C,
       1.71 V and VCTRL 1.30 V, against a budget of 750 MHz.
     - The standard PMOS threshold leaves little overdrive on a 1.3 V supply
       in the cold slow corner.
     - Pull-ups changed to pfet_01v8_lvt at its minimum length of 0.35 um,
       902 MHz at the same widths with an ideal VCTRL.
   * - Restorer gave no output at ss, -40 C with a 0.8 V input swing.
     - In a plain cross-coupled level shifter the LVT input pair could not
       overpower the 1.8 V pull-ups.
     - A series PMOS gated by the same-side input in each pull-up.
   * - Restorer falling delay of 570 to 780 ps with long, weak pull-ups.
     - The weak pull-up made the falling output edge slow.
     - The series input PMOS allowed 0.84/0.15 pull-ups, 270 to 630 ps.
   * - Ring frequency read at low currents was wrong (60 uA gave 402 MHz
       instead of 430 MHz).
     - VCTRL had not settled from 0 V by the measurement window.
     - VCTRL preset in the bench and a longer transient.
   * - Still open: every reference edge stretches the ring period around it
       (1622 ps before the first edge, 1686 to 1846 ps after it, tt).
     - The input stage and replicas draw their charge from VCTRL.
     - The ring bench runs with the reference toggling, so its f(I) carries
       the load that the loop sees (554 MHz at 100 uA against 605 MHz with
       the reference stopped, tt). A separate supply copy for the replica
       path is the fix for a later revision.

1.2 Detector, divider and select logic
--------------------------------------

The following table lists the failures of bbpd, div_select and erl.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - EARLY was 1 for every input skew within +-150 ps.
     - The reference path loaded its trim replica at code 16 and drove the
       comparator clock from a weak inverter, so the decision came about
       200 ps late.
     - Replica load tied to code 0 and a four-stage clock buffer.
   * - The flip point moved only 0.1 to 0.2 ps a DOFS step.
     - The comparator sampled the slow trimmed edge directly.
     - Two restoring stages after the trim node, complementary inputs.
       The step is 3.9 ps on average at tt.
   * - SEL toggled on every PRE_CK edge.
     - Gate and source pins of a transmission gate were swapped.
     - Pin order corrected.
   * - SEL set and clear took about 400 ps at tt.
     - The slave output drove the SELB driver and the clear path had two
       input buffers.
     - Drivers moved behind the flop's feedback inverter, and the NAND3
       takes PRE_CK and REFR_CK directly (322 and 277 ps).
   * - A false SEL pulse when ERL_EN rose.
     - The master latch was reset into the state for d = 1.
     - Master cleared through a NAND to d = 0.
   * - The detector balanced 41 ps off the ring's edge in the edge bench at
       ss_hot, and the offset calibration chose a code 6 below the one of
       bbpd_skew at tt and ss_hot.
     - The NMOS trim switches charged their caps in the subthreshold tail,
       so the step depended on how long PRE_CK had been low (section 1.7,
       attempt 12).
     - Transmission-gate switches, and the trim on the second stage behind
       equally loaded first stages.
   * - EARLY failed at ff and the DOFS curve was not monotonic.
     - A latch node named ``early`` was the port EARLY, because SPICE names
       ignore case, and the output inverter fought the latch.
     - Latch nodes renamed, every earlier result discarded and rerun.

1.3 DACs and bias
-----------------

The following table lists the failures of idac_coarse, idac_fine, bias and
vctrl_cap.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bias core stayed at zero current at tt.
     - The core's cascodes were biased from VBPC, which the core itself
       makes.
     - Uncascoded core, cascoded output mirrors.
   * - False start-up state at ss, -40 C.
     - The start-up release device did not reach threshold.
     - Release device widened to w = 8 um.
   * - The coarse DAC drew no current in its bench.
     - ngspice 45 renames a node that is called like a parameter (vdd) on an
       instance line of about 100 nodes or more, so the DAC lost its supply.
     - No net of the DAC instance is called like a parameter. The loop deck's
       supply net is VDDA.
   * - Fine-to-coarse ratio moved 35 % across corners.
     - Narrow-width threshold shift between the trim sinks and the core.
     - Every bias NMOS built from one w = 0.5 um, l = 2 um unit.
   * - Held VBP rose 0.63 mV in 10 us at ss, 125 C.
     - Subthreshold leakage of the EN pull-up on VBP.
     - A stack of two long pull-ups, 0.0024 mV in 10 us.
   * - DAC unit currents were four times the ring's need (5.1 uA a unit,
       152 uA static).
     - The DACs were sized from an early estimate of the ring current before
       the ring's f(I) was measured (99 uA at 600 MHz, tt).
     - idac_coarse_scale 0.256 and 34 static units (1.39 uA a unit, 47 uA
       static), and a fine diode of 300 LSB devices (34 nA a code).
   * - The top code reached 748.6 MHz at ss, -40 C, 1.71 V, against the
       750 MHz budget.
     - With 31 static units the DAC ran out of current (144.9 uA) before the
       ring reached 750 MHz (145.2 uA at 1.275 V).
     - 34 static units, 758.4 MHz at the same crossing.
   * - Still open: at ss, 125 C with VCTRL at 1.30 V the coarse cascode leaves
       saturation.
     - The VBPC resistor drop grows with temperature.
     - A share of VBPC current with a negative temperature coefficient, in a
       later revision.

1.4 Reference and output buffers
--------------------------------

The following table lists the failures of refbuf and outbuf.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - REF_P and REF_N were 34 ps apart on the falling edge.
     - The first P-side inverter was too weak for its load.
     - Inverter and pass gate upsized, 2.2 ps at tt.
   * - Still open: REF_P against REF_N is 5.2 ps at ss.
     - Residual imbalance of the two paths.
     - None yet.
   * - Still open: OUTCLK can give one whole pulse after power-up with OUT_EN
       low (seen at ss).
     - The enable flops have no reset, because a clear from OUT_EN would race
       the clock and could cut a pulse.
     - OUT_EN held low for two CK cycles after CK starts. A reset port is
       the fix for a later revision.

1.5 Logic, co-simulation and benches
------------------------------------

The following table lists the failures of the logic, its co-simulation and the
loop bench itself.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice hung when the logic ran in d_cosim with a 127-bit output.
     - The Icarus link keeps each port in one 32-bit word.
     - The co-simulation top ``loop_logic_cosim`` sends the thermometer code
       as four slices of at most 32 bits.
   * - The digital outputs of a co-simulation deck read unknown.
     - Digital and analog nodes differed only in case, which SPICE ignores.
     - Distinct internal names in the fragment.
   * - Behavioural divider raised COUNT in three states of eight, so the ring
       waited twice in a reference cycle.
     - The decode of the Johnson counter took q0 low and q3 high, which
       holds in three states.
     - COUNT decoded from q3 high and q2 low, which holds in one state.
   * - Behavioural DAC and divider stand-ins failed the operating point.
     - The same node renaming as for the coarse DAC, and digital nodes named
       like ports.
     - B-sources hang on an inner supply node and digital nodes carry a
       ``d_`` prefix.
   * - The first transistor loop ran at 555 MHz from a coarse code chosen for
       600 MHz.
     - The coarse code came from a ring f(I) taken with the reference
       stopped, and the reference path draws VCTRL current in the loop.
     - The ring bench runs with the reference toggling.

1.6 Closed loop
---------------

The first closed transistor loop did not hold lock. Its three attempts are
listed below, and the cause found from them is given after the table. The
second build, which locks at tt, is described in section 1.7.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Attempt
     - What was run
     - What it showed
   * - 1
     - Loop bench at tt with every block on transistors, fine code preset to
       64, nominal filter gain only.
     - The transient had not ended when the bench's limit of 60 minutes ran
       out, so no waveform was written and no figure exists. The limit was
       raised to 100 minutes.
   * - 2
     - Loop started 10 fine codes fast (loop_direction bench, first half),
       every block on transistors, coarse code 45, fine code 73, 8 reference
       cycles.
     - The fine code moved the right way (73 to 71) and EARLY was high, but
       the ring sped up in every cycle. Its period fell from 1.69 ns to
       1.16 ns while it waited up to 4.4 ns for each reference edge, and VCTRL
       rose from 1.07 V to 1.31 V.
   * - 3
     - The loop deck at tt for 20 reference cycles with a 2.5 kohm resistor
       from VCTRL to VSS, outside the IP, and behavioural DACs and bias raised
       to match (532 uA static, 170 nA a fine code), to test the cure below.
     - VCTRL stayed between 1.076 V and 1.083 V for the whole run, so the
       load stops the runaway. The loop still did not lock (peak
       replaced-cycle error 282 ps, mean period 2.0 % long), because the ring
       started late: the reference edge came before SEL rose, erl dropped SEL
       again one ring period later, no edge was replaced, the phase slipped,
       and the detector compared the reference with the wrong ring edge.

The cause is the charge balance on VCTRL. While the ring waits for a late
reference edge it stops switching and draws almost no current, but the DACs
go on charging C_D. The ring cannot spend that charge, because it makes
exactly eight cycles in every reference cycle and its charge per cycle hardly
grows with VCTRL (about 183 fC at 1.08 V and 200 fC at 1.27 V at tt). VCTRL
therefore rises, the ring runs faster, waits longer and charges VCTRL further.
Linearised at tt, the charge that the wait adds is about 240 uS times the VCTRL
error, while the extra charge that the faster ring spends is about 50 uS times
the error, so an early ring runs away. A late ring is pulled in by the
reference instead and recovers. The fine DAC (34 nA a code) cannot oppose
this. The cure must make VCTRL draw current while the ring waits, either a
load of well above 200 uS on VCTRL (which raises the DAC currents several
times) or a VCTRL set by a voltage rather than by a current.

Attempt 3 showed a second fault. erl sets SEL from a flop that samples COUNT
on every falling PRE_CK edge, so when the reference edge has come before SEL
rises (a late ring), SEL falls again after one ring period and the reference
edge is never waited for. SEL must hold until the rising REFR_CK edge clears
it, so that a late ring also waits for the next reference edge and acquires
its phase. Both faults are mended in the second build (sections 1.7 and 1.8).

1.7 Second loop build
---------------------

The second build added the load R_L to VCTRL and rescaled both DACs to the
loaded ring (review findings R15 and R21), held SEL for a late ring (R16,
R22) and drove the replica input at ring swing (R17). Attempts 4 to 9 ran
the loop deck at tt from coarse code 53 with every block on transistors, as a
scratch run of the bench script with the presets given on its command line.
Attempts 10 and later name their runs.
The following table lists what each attempt showed and what was changed
after it.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - What it showed
     - Change made after it
   * - 4
     - R_L of 2.17 kohm, C_D 1 pF, VBPC decoupled by 8 pF, full deck, 16
       cycles. VCTRL no longer ran away (1.16 to 1.29 V), but the ring ran at
       770 MHz and waited 4.1 ns for every reference edge (locked 0, peak
       replaced-cycle error 3247 ps). A copy of the deck with ammeters in the
       DAC outputs read 655 to 670 uA from the coarse DAC against 581 uA at
       DC. VBP sat 8 mV low behind the hold switch and VBPC 70 mV high. The
       thermometer lines came up 1 to 5 ns after the start, and the first
       wait took VCTRL to 1.46 V, where the cascodes leave saturation.
     - VBP hold switch widened from w = 1 to 10 um, so that VBP settles in
       about 100 ns; VBPC decoupled by 16 pF; C_D raised to 2 pF.
   * - 5
     - The same copy with the changes: still 652 to 672 uA, and the diode
       node behind the switch now moved with VBP.
     - Thermometer lines set at the operating point in a copy of the deck.
   * - 6
     - With the lines right from the operating point the coarse DAC gave 578
       to 588 uA and VBP stayed within 0.2 mV, so the disturbance came from
       the start of the run, not from the loop.
     - Held-code deck (merged units and drivers, KLU) for the bench.
   * - 7
     - 24 cycles. The new erl came out of the operating point with SEL high,
       so the ring waited from t = 0 to the first reference edge at 17 ns and
       VCTRL rose to 1.44 V. VCTRL then took more than 24 cycles to come back
       (locked 0, peak 1737 ps).
     - erl and div_select held in reset by ERL_EN and RSTB until 6.5 ring
       periods, so the eighth edge is the first replaced one.
   * - 8
     - The ring ran from the start, but VCTRL fell to 0.89 V in the first
       4 ns and then settled 0.11 V high, with VBP 7 mV low. The merged
       drivers' bridges gave 0 at the operating point, so the 53 on units
       started off and turned on 0.2 ns later. Starting the ring nodes at the
       rails changed nothing.
     - The merged drivers take the preset level through 1 kohm from the
       operating point on, and the RTL's own T0 and T126 are checked against
       it at every reference edge. The filter's preset is loaded by an RSTN
       edge at 0.2 ns instead of staying unknown until the first reference
       edge.
   * - 9
     - 24 cycles. VCTRL 1.061 to 1.087 V, eight edges in every cycle, mean
       period error -0.0006 %, fine code within 85 to 87. The replaced-cycle
       error fell from -74 ps at cycle 5 to -16 ps at cycle 24, with a time
       constant of about 8 reference cycles (VBP settling behind the hold
       switch), so the 16-cycle window of a 24-cycle run still held errors
       above 25 ps (locked 0, peak 57 ps).
     - None. The bench runs 48 cycles.
   * - 10
     - The loop bench, 48 cycles, at all three corners (``signoff sim
       signoff/mdll.toml loop --corner CORNER``). Locked at tt (settle 14,
       peak 15.3 ps) and at ff_cold (settle 10, peak 21.5 ps). At ss_hot the
       preset fine code 63 lay 29 codes from the lock value 34, the filter
       slewed at 0.75 codes a cycle until its first sign change at cycle 40,
       and the replaced-cycle error then sat at -23 to -34 ps (settle 50,
       peak 33.3 ps).
     - Filter gain raised from 3/16 to 5/16 in a scratch copy, at ss_hot
       only.
   * - 11
     - ss_hot with the filter gain at 5/16: the lock code was reached at
       cycle 23, and the replaced-cycle error stayed at -18 to -34 ps from
       cycle 24 on (locked 0, peak 29.1 ps). The miss at ss_hot is a static
       offset of the replaced edge against the ring's own cycle, which the
       detector does not see, not the settling.
     - None. The gain stays at 3/16, and lock_corners stands in the pending
       list with these two attempts.
   * - 12
     - The edge bench (MDLL bench record, section 4) at ss_hot without
       mismatch, first detector (``signoff sim signoff/mdll.toml edge
       --corner ss_hot --samples 0``, 7.2 CPU minutes). The offset
       calibration with one edge on both detector inputs gave DOFS 11,
       where bbpd_skew gives 17 to 19. At that code the detector balanced
       with the ring 41.3 ps late and the replaced-cycle error was -33.3 ps
       at the balance (peak 34.6 ps), the loop's offset. Scratch copies of
       the bbpd_skew deck with PRE_CK held low for a shorter time moved the
       flip point at code 17 from 2.2 ps (0.83 ns low) to 9.5 ps (0.68 ns)
       and 29.1 ps (0.55 ns) at ss_hot, and at code 15 from -0.7 ps to
       1.7 ps and 5.6 ps at tt. In the edge bench the restorer holds PRE_CK
       low for 643 ps before the compared edge at ss_hot and 670 to 700 ps
       at tt. The trim's NMOS switches charge their caps only towards
       VDD - Vth, in the subthreshold tail, so the step depends on how long
       PRE_CK was low: longest from rest in the calibration, 0.83 ns in
       bbpd_skew and shortest in lock.
     - The caps are switched by transmission gates (PMOS as wide as the
       NMOS, a minimum inverter per bit), so they follow the node to both
       rails in every half period. The trim moved to the second stage
       (doubled to wn = 1.3, wp = 2.6 in both paths), behind a first
       inverter loaded exactly as its twin, so that the slope of PRE_CK and
       REFR_CK no longer reaches the trimmed stage.
   * - 13
     - The same runs on the changed detector (``signoff sim
       signoff/mdll.toml edge --corner CORNER --samples 0``, 9.6, 9.3 and
       13.9 CPU minutes at tt, ss_hot and ff_cold). The calibration now gives
       the code of bbpd_skew or the one below it (14, 17 and 14, against 15,
       17 and 14), and the detector balances within 4.4 ps of the ring's
       edge. The replaced-cycle error at the balance is -15.5 ps at tt,
       -7.5 ps at ss_hot and -25.9 ps at ff_cold (peaks 17.2, 9.0 and
       27.2 ps with the dither). The loop bench (``signoff sim
       signoff/mdll.toml loop --corner CORNER``) locked at every corner,
       settling in 13, 24 and 11 cycles with peaks of 10.2, 8.0 and 24.5 ps
       (25.5, 21.5 and 29.6 CPU minutes).
     - None in the circuit. At ff_cold the ring's own cycles in the judged
       reference cycle ran from 1636 to 1703 ps, the last before the
       replaced edge 31 ps short of the mean, so the error left there lies
       in the path, not in the detector. C_D doubled in a scratch copy, to
       test whether the VCTRL ripple sets it.
   * - 14
     - The edge bench at ff_cold in a scratch copy of the project with C_D
       at 4 pF (``signoff sim signoff/mdll.toml edge --corner ff_cold
       --samples 0`` in that copy, stopped after three ring runs). At code
       76 the detector skew was -3.6 ps and the error -32.6 ps, against
       -3.9 ps and -20.8 ps with C_D at 2 pF, and at code 72 -44.5 ps
       against -33.1 ps. A larger C_D makes the error larger, so the
       ripple's amplitude is not its cause.
     - None. C_D stays at 2 pF. replaced_error stays in the pending list
       with the figures of attempt 13, after three attempts.

Two faults of the bench itself were found on the way. The thermometer bridges
of the co-simulation and the logic's fine-code output are unknown until the
logic's first event, and an unknown or late coarse line at the start pulls the
held DAC bias for hundreds of nanoseconds. The held coarse code is therefore
taken from the preset register level, and the RTL's decode of it is checked
in every run. In ngspice 45 an ``m`` on a subcircuit instance is not a
multiplier: it is ignored on a subcircuit without parameters (the kit buffer)
and replaces every device's own ``m`` on one with parameters, for every
instance of that subcircuit. The merged cells are therefore copies with a
``copies`` parameter that scales every element. KLU refuses an ``.ic`` on a
node that has no diagonal matrix entry, such as a bridge output.

1.8 Edge replacement and replica path
-------------------------------------

The following table lists the failures of erl, div_select and the replica
path found while the second build was made.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - For a ring late by 0.44 ns, SEL fell one ring period after it rose,
       and every replaced edge came from SEL about 660 ps after REFR_CK
       (R16).
     - The select flop sampled COUNT on every falling PRE_CK edge.
     - The master gate of the flop holds its state while SEL is high, so SEL
       stays until the clear at the later of the REFR_CK and PRE_CK rises.
   * - With SEL held, a held period counted seven CK edges.
     - The edge launched by SEL moved div_select on by one state.
     - A timer in div_select clears the counter back to the COUNT state
       when CK stays high for 2.2 to 3.5 ns, which only a held period does
       (the slowest band keeps CK high for 1.64 ns at most).
   * - Still open: a reference edge that reaches the mux about one restorer
       delay before SEL rises is not held, and SEL launches the replaced
       edge up to 131 ps late (ss_hot).
     - erl sees the reference through REFR_CK, one restorer delay after the
       mux.
     - None yet. The count and the pulse widths stay correct there.
   * - Still open: SEL leads the ring's edge at the mux by about 27 ps at
       ss_hot (183 ps at the restorer output).
     - The erl delay and the ring speed spread differently over corners. An
       SR-latch erl gave 355 ps but a partial CK pulse at ff_cold.
     - None yet.
   * - The replica edges at the mux were 22 to 64 ps off the ring's own
       (R13, R17).
     - The input stage was driven by the 1.8 V REF_P/REF_N from refbuf.
     - Two ring inverters on VCTRL drive the input stage. The replica now
       follows the ring's edges within 1.2 ps at every corner.
   * - The dco_skew bench had reported -36 and +70 ps at tt.
     - It timed the replica from a node that the input stage itself skews,
       and took the ring edge at an unrelated phase.
     - The bench aligns REFR_CK with PRE_CK as the detector holds them and
       takes every edge at half the instantaneous VCTRL.

1.9 Logic around the model
--------------------------

The following table lists the failures that the logic bench found in the
logic (model, bench ``logic``, with the parameter files of ``tests/cases``).
The fourth to eighth rows come from the run ``signoff sim signoff/mdll.toml
logic --corner tt``, which printed ``failures = 6`` and ``unknown_outputs =
0`` before the residual and time-out cases were mended, and ``failures = 3``
after. The last row comes from ``python3 tests/logic/run_logic_bench.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LOCK rose 22 cycles after the loop was closed at ff_cold while the
       fine code was still slewing from 63 to 83, one code every 5 cycles,
       and the replaced cycle was still 46 ps short.
     - Lock detect asked only for both decision signs somewhere in its
       16-cycle window, and the window opened on the first decisions after
       closing, which came from the ring's change from free running to edge
       replacement.
     - LOCK needs at least 4 decisions of each sign in the window, and the
       filter is held for 8 cycles (4 after a wake) when the loop is first
       closed. LOCK then rose 49 cycles after closing at fine code 83, with a
       worst replaced cycle of 8.3 ps over the next 64 cycles.
   * - A runt on CK, low for 0.11 ns, when the loop was closed after the band
       search that followed a 5 MHz step at tt.
     - The free-running ring has no set phase against the reference, and the
       falling PRE_CK edge that set SEL came 0.03 ns before the reference
       edge, so the reference launched a rising edge 0.11 ns after CK fell.
       ERL_EN changing on the rising REF_CK edge could also cut a SEL short.
     - ERL_EN changes on the falling REF_CK edge, and the loop is closed from
       a ring that a one-cycle OFF pulse stops and the next reference edge
       starts again, with div_select reset, as at a wake. No runt since.
   * - The model's simulation ended at time zero with no message when RSTN
       was unknown for the first nanosecond.
     - EN and RUN were unknown for that nanosecond, and the model did not
       run past time zero with them unknown.
     - The bench drives RSTN low in the first time step, which the flops
       with stopped clocks still see as an edge.
   * - The bench stopped at compile, with a syntax error at line 18 of
       model_dac.sv and the same in model_detector.sv and model_ring.sv.
     - The model's blocks now import a parameter package, which the driver
       did not compile, and the parameter files of ``tests/cases`` were in
       the model's earlier format.
     - The driver compiles ``model_params.sv`` first, and the files are
       rebuilt in the present format from the recorded fit (benches, section
       7.1).
   * - In lock_timeout LOCK rose with KI at 0 and the reference 10 codes up
       (STATUS 0x21), so neither the lock time-out nor the same-band rule
       was reached.
     - The stimulus, not the model or lock detect. With the earlier model
       and its typed parameter file the calibration left the ring about 10
       codes fast at the held fine code 64 (period 1.6628 ns, 601.4 MHz), so
       the step moved the target onto that code. The replaced cycle was
       0.36 ps short, well inside the 5 ps detector noise, the decisions
       split 8 to 8 in the window, and LOCK rose 17 cycles after the loop
       closed, as it must for a loop that meets its target.
     - The case is kept as it is. With the present model and the rebuilt
       files the held code lies far from the target, and the time-out comes
       after 4106 cycles. Because the case depends on the calibration's
       residual, lock_timeout_fine_range holds a test part out of lock with
       a fine range that cannot reach its target.
   * - After a wake of 10 us the ring stalls (period error 602000 % from
       cycle 8 to 64 in wake_10_us) and CK has runts of 0.12 to 0.39 ns in
       the runs of power_up_tt and start_in_calibration.
     - The held bias drains in the off-state (benches, section 6.4), a fault
       of the circuits that the model carries.
     - The bias now holds VBPC and VBPF as it holds VBP (section 1.11), and
       the parameter files carry the held DAC share and restart time of that
       design. The three checks pass.
   * - With the mended bias, power_up_ss_hot stopped on the model ring's
       assertion that VCTRL stays within 0 V and VDD (1.7703 V against
       1.71 V).
     - The model, not the logic. The DAC now restarts in 0.81 ns at ss_hot,
       and the ring holds the DAC current over a step, so a step that began
       with VCTRL just below VDD and the ring waiting aimed at the full DAC
       current through R_L, above VDD.
     - No step aims VCTRL above VDD, because the DAC's PMOS outputs give no
       current there. ``python3 tests/logic/run_logic_bench.py`` then
       printed ``failures = 0`` and ``unknown_outputs = 0`` (2.03 CPU
       minutes), and the same run on a copy with the logic fault applied
       printed ``failures = 54``.
   * - In residual_25_codes the fine code ran to 127 and LOCK had not risen
       after 600 cycles.
     - The stimulus, not the band search. At fine code 64 and TRIM 1 the
       model's ring ran at 597.008 MHz in band 53 and 603.004 MHz in band
       54, 2.992 and 3.004 MHz from the target, and the final search counted
       255 and 257 for the expected 254.72 and 257.28, so it took the nearer
       band. That left a residual of 2.99 MHz (21 codes of 140 kHz), inside
       the half band that a correct search may leave. The case then moved
       the reference by 25 codes more, which put the target 6.49 MHz above
       the band's mid-scale. The part's fine code reaches 5.97 MHz above it
       (602.98 MHz at code 127), because in lock it tracks at the
       free-running step of about 95 kHz a code, while the trim sets the
       locked step of the loop gain to 140 kHz.
     - The case places the target 25 codes (3.5 MHz) above the band's
       mid-scale frequency, which the bench takes from the model's ring
       period while the final search counts that band. The checks are
       unchanged, and a new check fails when that frequency is missing. The
       case passes, with LOCK 70 cycles after the calibration at fine code
       98 and no band search in 1000 cycles.
   * - In lock_timeout the time-out and the calibration failure came, but
       after three band searches, and the check expected two.
     - The check, not the logic. The calibration left the part in band 53,
       and with the fine code held at 64 and the reference 10 codes up the
       target lies nearer band 54, so the first search moved the part there
       and the next two returned it again (bands 53, 54, 54, 54). The rule
       counts the returns of one band in a row, the calibration's own
       included, so band 54 reached its third return with the third search.
       The check had assumed that every search returns the calibration's
       band.
     - The bench records the band of the calibration and of every search,
       and the check expects the failure with the first search that returns
       the band of the two returns before it, with no search after it.
       lock_timeout passes with three searches (failure after 19894 cycles)
       and lock_timeout_fine_range with two (bands 54, 54, 54, after 13262
       cycles).


1.10 Charge run, full loop and crossings
----------------------------------------

The held-code charge run (MDLL bench record, section 3.6) was built to find
whether the held DAC bias was still settling at the end of the loop bench's
48 cycles at tt, where the fine code fell by about one code every five
reference cycles. It was not. With the codes held, the DAC channel current
came back to 587.26 uA within three reference cycles of a 4 ns wait and moved
by 0.254 % at most (budget 0.5 %), VBP by 0.004 mV and VBPC by 0.30 mV, so no
change was made to the bias or the DACs. ff_cold gave 0.470 %. ss_hot gave
1.078 % at the 4 ns wait only, with VCTRL at 1.304 V, where the coarse
cascodes leave saturation (section 1.3), and that miss stays open. The first reading of the bench,
which took the current at the DAC ports, gave 1.22 % at the 4 ns wait. That
was the charge of the DAC drains (1.35 pF) coming back as VCTRL fell after
the wait, and the bench now adds it back.

The slow fall of the loop's fine code comes from the start of the loop deck
instead. A scratch copy of the charge deck at tt with the fine lines low
at the operating point and loaded with code 87 at 0.2 ns, as the loop deck's
RSTN edge loads the filter preset, and a first wait of 3.3 ns as in the loop
bench, ran 24 reference cycles (3.1 CPU minutes). Switching 87 codes of
fine cascode gates from VDD to VBPC at once lifted VBPC by at least 8.7 mV,
which then fell back by only 0.2 to 0.9 mV a reference cycle. From the
fourth to the 24th cycle the DAC channel current rose from 585.7 to 587.0 uA
(0.22 %), and the wait of the held ring went from -80 ps to -22 ps. A loop
must follow that rise with its fine code, about 30 nA (half a code) a cycle
near the end, the order of the fall seen (one code every five cycles).
The fix belongs to the bench: the fine preset must be valid from the
operating point, as the coarse lines are. The same kick follows every large
fine-code step in the chip, so the sequencer would have to let VBPC settle
before the fine loop is judged.

The full transistor loop (bench record, section 1.5) did not lock in 48
cycles at tt. Its coarse lines are driven by the RTL through the
co-simulation bridges and are low at the operating point, which is the start
disturbance that the held-code deck was made to avoid (section 1.7, attempts
4 to 8). The ring waited 4.97 ns at the first replaced edge, and the wait and
VCTRL then decayed with a time constant of about 160 ns while the fine code
slewed from 87 to 51. About 160 ns is of the order of VBP settling behind its
hold switch with the coarse DAC's gate capacitance on it, but the bench did
not record VBP, so this stays to be shown. A start of the full deck with the
coarse code valid from the operating point, as the sequencer must provide
before RUN, is the next step.

The crossings (bench record, section 3.4) found two faults of the
erl_timing bench and two of the design. The bench stopped at ss, -40 C,
1.71 V, because its runs ended 1.5 ns after the third reference edge while
the reference path there takes about 1 ns to reach REFR_CK, so the last
REFR_CK edge fell outside the run. Each run now ends the probe's measured
path delay plus 1.5 ns after that edge. The second run then stopped on a SEL
pulse near the end of a run whose PRE_CK rise fell after the stop, and such a
pulse is no longer timed. The third run completed (2.4 CPU minutes,
``tools/crossings.py --crossings ss_cold --benches erl_timing``) and showed
the first design fault, nine CK edges in the period after a held one for a
ring late by 0.2 to 0.5 ns, which is not mended. The second design fault is
that the DAC range does not follow the ring over temperature, and one
attempt was made to mend it.

The attempt changed the bias core resistor xrc from xhigh-poly (w = 1.41 um,
l = 4.8 um, temperature coefficient about -2.5e-3 /K) to high-poly, the
material of R_L (w = 1.41 um, l = 29.75 um, about +0.5e-3 /K), with the length
chosen so that the static DAC current at tt stays at 393.8 uA against
393.4 uA at VCTRL 1.1 V. It was run in a scratch copy of the tt netlist with
the dco bench's functions, the bench script with headers made as for the
crossings, and is not in ``circuits/bias.spice``. The following table gives
the figures before and after (schematic).

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Before
     - Attempt 1 (core resistor in high-poly)
     - Limit or budget
   * - tt: fmin, fmax, overlap
     - 246.6, 987.8 MHz, 56.7 %
     - 247.8, 988.6 MHz, 56.8 %
     - at most 525 MHz, at least 675 MHz, at least 33.34 %
   * - ss_hot: fmin, fmax, overlap
     - 414.9, 1022.2 MHz, 55.4 %
     - 377.0, 980.2 MHz, 56.0 %
     - the same
   * - ff_cold: fmin, fmax, overlap
     - 116.4, 932.9 MHz, 57.6 %
     - 139.0, 971.4 MHz, 58.0 %
     - the same
   * - ff_hot: fmin
     - 629.3 MHz
     - 547.7 MHz (fmax 1263.3 MHz, overlap 55.6 %)
     - at most 525 MHz
   * - ss_rc_low: fmin
     - 576.3 MHz
     - 509.6 MHz (fmax 1144.7 MHz, overlap 55.3 %)
     - at most 525 MHz
   * - ss_cold: fmax, ring sweep from 1.4 times the lowest current
     - 532.4 MHz
     - 600.7 MHz (DAC at 127/127 and 1.3 V: 576.4 against 541.7 uA)
     - at least 675 MHz, budget 750 MHz
   * - ff_rc_high: lowest codes
     - ring stopped
     - ring stopped
     - a running ring

The high-poly core takes away the resistor's share of the bias current's
rise with temperature. It brings ss_rc_low within band_low, and ff_hot and
ss_cold about half way, but leaves the lowest codes of ff_rc_high with the
ring stopped, while tt, ss_hot and ff_cold keep their rows, the
locked conductance ratio (1.46 at tt, 1.45 at ss_hot and ff_cold) and the
pole (6.8, 8.1 and 5.8 ns). The rest of the spread is the mobility term of the constant-gm
current, which a resistor of stronger positive coefficient or a bias current
referred to R_L itself would have to remove. Only this attempt was made, so
the crossings stay pending, and the change was not put into the bias because
the loop, the charge run and the correction-sign run were all made with the
present one.

1.11 Held bias in the off-state
-------------------------------

The real-number model's wake missed by far at every corner (bench record,
section 6.4): after 1 us in the off-state the held coarse and static DAC
current was 0.2 % of its driven value at tt, and the ring stalled for about
430 ns after START. The model took that droop from a transient of the bias
block with HOLD high and EN low (``bench/decks/bias_hold.sp``), so the fault
was in the circuit. Two series PMOS devices in the bias pulled VBP to VDD
while EN was low, to lift every DAC gate in the off-state, and so drained the
charge that the open hold switch was to keep on VBP. They were removed. With
them removed, the same deck at tt (``signoff sim signoff/mdll.toml model
--corner tt``) showed VBP held at 0.8134 V from 1.7 to 4.6 us, but EN's fall
lifted VBP by 40 mV, and with HOLD high the DAC current did not come back
when EN rose (2.0 uA of 849 uA 60 ns after the second EN rise, 1.0 uA after
the third). The model's wake still missed by far (wake_error 26036 % at tt).

A scratch copy of the deck at tt that also wrote VBPC, VBPF, n1, the DACs'
cascode gate bus and the supply currents showed two causes. EN low lifted
VBPC (16 pF of MIM) and VBPF to VDD through two more PMOS devices in the
bias. When EN rose, only the 20 uA branch of the core pulled VBPC down again,
and only after the core's own start-up of about 50 ns, so VBPC was still at
1.79 V 100 ns after EN rose and every cascode stayed off. The 40 mV rise of
VBP came from the DACs instead. Each DAC lifted its own cascode gate bus to
VDD while EN was low, the drains of its source devices rose to VDD, and their
gate charge moved the held VBP. That rise is undone when the units conduct
again, as long as nothing else has changed on VBP.

The following table gives the attempts. Each was run on a scratch copy of the
bias_hold deck at tt (schematic, 1.2 to 2.3 CPU minutes a run) with EN
windows of 1 and 10 us after HOLD rose.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result
   * - 1
     - VBPC and VBPF held behind hold switches of their own, with a 4 pF MIM
       on VBPF, and the bias's PMOS pull-ups removed. VCTRL fixed at 1.1 V.
     - VBPC rose from 0.574 to 0.672 V at the first EN rise with HOLD high,
       because the DACs' cascode buses, lifted to VDD while EN was low, put
       their gate charge onto it. The current reached 97 % of its final
       value 45 ns after EN rose and settled 2.1 % below the driven current.
       The next window lifted VBPC to 0.765 V, and 140 ns after EN rose the
       current was 10 % low. The static unit was slowest, because its
       cascode gate (1.6 pF) is switched by a minimum device.
   * - 2
     - As 1, and the DACs no longer use EN. Their cascode gates stay on VBPC
       and the static unit is always selected. VCTRL goes to VDD while EN is
       low, as RUN sets it, and the deck runs with Gear, because trap rang
       on the DAC drains after each VCTRL step.
     - The current was within 1 % of its value before EN fell 12 ns after
       EN rose, after 1 and 10 us off, and VBP came back within 0.05 mV.
       Opening the VBP hold switch, however, lowered VBP by 1.14 mV, so the
       held current was 1.9 % above the driven one.
   * - 3
     - As 2, with a dummy of half the VBP switch (w = 5 um, l = 2 um) on VBP,
       its gate HOLD delayed by two inverters. A dummy of w = 6.5 um
       overcompensated by 0.30 mV.
     - The step of VBP at HOLD's rise fell to 0.034 mV. With reltol 1e-5 in
       the deck, the current was within 1 % of its final value 7.4 ns and
       within 0.1 % 9.9 ns after EN rose. The model bench at tt (``signoff
       sim signoff/mdll.toml model --corner tt``, 16.5 CPU minutes) took a
       held share of 1.00055, 1.00054 and 1.00037 at 0.05, 1.11 and 11.41 us
       and gave wake_error 1.54 %. The same model run with every held share
       set to 1 gave 0.86 %, so 0.05 % of DAC current costs about 0.7 % of
       period error at wake.
   * - 4
     - As 3, with the dummy at w = 5.2 um, and the PMOS that lifts the
       cascode gate of an unselected DAC unit lengthened from 0.15 to 1 um.
       The dummy's best width was 5.15, 5.06 and 5.23 um at tt, ss_hot and
       ff_cold. At ss_hot the held VBPC had risen 22 mV in 10 us, because
       those PMOS devices of every selected unit leak from VDD into VBPC
       (about 30 nA at 125 C), and the current came back 0.52 % low.
     - Held share after 1 and 10 us off 0.9998 and 0.9999 at tt, 0.9998
       and 1.0009 at ss_hot, 1.0002 and 1.0002 at ff_cold. VBPC held within
       0.5 mV at ss_hot. The current was within 1 % 7.7, 13.6 and 5.5 ns
       after EN rose at tt, ss_hot and ff_cold.

The fourth attempt is the design. EN stops the bias core and nothing else.
VBP, VBPC and VBPF each sit on their own MIM behind a switch that HOLD opens,
so the DAC units have their bias the moment EN rises, while the core is still
starting. In the off-state RUN pulls VCTRL to VDD (``vctrl_cap``), so every
DAC unit has no drain voltage and carries no current. In the off-state the
DACs draw 0.16, 1.3 and 0.20 nA and the bias 0.72, 4.6 and 0.63 nA from VDD
at tt, ss_hot and ff_cold (scratch runs of attempt 4), far below the 50 uW of
the power_off row.
With the deck's default tolerances (reltol 1e-3) every EN window moved VBP by
0.05 mV and the current 10 ns after EN rose read 1.5 % high. Neither is in
the circuit, as a run with reltol 1e-5 and chgtol 1e-18 shows, so the deck
now runs with those tolerances.

The model bench with the fourth attempt (``signoff sim signoff/mdll.toml
model --corner CORNER``) gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Held share at 0.05, 1.11 and 11.41 us
     - 0.99982, 0.99982, 0.99984
     - 0.99968, 0.99980, 1.00089
     - 1.00014, 1.00014, 1.00017
   * - Restart time constant with HOLD high (dac_enable_ns)
     - 2.14 ns
     - 0.81 ns
     - 1.68 ns
   * - Current within 1 % after EN rose (10 us off)
     - 7.8 ns
     - 13.7 ns
     - 5.3 ns
   * - Wake error (wake_error)
     - 0.962 %
     - 1.18 %
     - 1.04 %
   * - CPU minutes of the bench
     - 17.2
     - 19.1
     - 24.4

The current now comes back, and the wake error fell from about 26000 % to
about 1 %. tt meets the row, and two corners still miss. At ss_hot VBP falls by 0.077 mV in 10 us
at 125 C, just over the plan's 0.07 mV, mostly through the junction under
the dummy's channel, and the held current is 0.09 % high. A model run with
every held share set to 1 gives 0.58 % there. At ff_cold the same model run
gives 1.10 %, so the miss there does not come from the held bias but from
the loop's dither with a detector sigma of 35 ps. At
tt the first model run of the fourth attempt fired 650 assertions at the
start of the run, where HOLD has been high since time zero and the model
extended the held share linearly to 1 s. The model now keeps the last
measured share past the last held time, which removes them and leaves every
wake error unchanged. wake_error stays in the pending list.

1.12 Bias noise
---------------

The noise budget (bench record, section 4) puts 78 to 90 % of the random
jitter estimate into the bias core, whose noise every DAC unit multiplies
behind the VBP hold switch alone (a pole near 1.4 MHz). Four attempts at a
filter were made in a copy of the design and are not in it. The third, 1.8
Mohm of xhigh poly between the VBP diode and the hold switch (a pole near
2 kHz) with a timed bypass for the first 9 to 19 us after EN rises, brought
the estimate to 2.13 ps rms at tt, 2.18 ps at ss_hot and 2.33 ps at ff_cold
with the bands, ratio and pole still met, and the detector input to 4.3 to
4.8 ps rms, for a fine-loop bandwidth of 1.74 to 1.96 MHz by the budget's
formula. The loop bench at tt on that copy (with the first detector) did not
lock in its 48 cycles (settle 41, peak 32.9 ps, fine code median 90 against
80.5), because VBP behind 1.8 Mohm no longer recovers within the run from
VCTRL's start transient. The fourth attempt also filtered VBPC and gave 2.05
to 2.16 ps and 1.94 to 2.08 MHz, but gives up the low-impedance drive of
VBPC that the charge balance needs (review finding R19). The filter waits for
a loop bench that starts with VBP settled, and random_jitter stays in the
pending list with the present design's estimate.

1.13 Edge bench with mismatch
-----------------------------

The edge bench was written and checked without mismatch. In the first
sign-off run on a clean clone, with the kit's mismatch at fixed seeds, all
30 samples stopped: in 15 of them a ring run's last two reference cycles did
not hold eight CK edges each, in 11 the search found no balance within 10
ring runs, and in 4 at ss_hot the balance lay outside the fine range. Their
logs show the cause. The search kept the nominal coarse code, while the
mismatch of the bias core and the DACs moved the DAC current at that code
far outside the fine range (about 1.5 % of the current). With the ring held
by edge replacement, the excess current raised VCTRL (1.21 V at ff_cold
against 0.976 V nominal) until the ring waited 1 to 4.4 ns for every
reference edge, and ten steps of four fine codes moved the error by less
than 2 %.

The bench now gives each sample its own operating point before the fine
search (MDLL bench record, section 5.1). Pinned runs with edge replacement
on give the detector skew and the VCTRL load at two or three VCTRL levels,
and from them the VCTRL and the load at the balance, the coarse code, and
through DAC operating points the fine code. Ring runs then start afresh at
each code, are judged once their error moves by 2 ps or less between two
reference cycles, and are led by the DAC current rather than by the code. A
run whose edges do not count tells the search the way to go from its median
CK period. Every limit is a count. The MDLL bench record, section 5.2,
gives the figures of every run (schematic, ``signoff sim signoff/mdll.toml
edge --corner tt --samples 0 -j 1`` and ``signoff sim signoff/mdll.toml edge
--corner tt --samples 3 -j 1 --out build/signoff/edge_samples_tt`` and
``signoff sim signoff/mdll.toml edge --corner ff_cold,ss_hot --samples 3 -j
2 --out build/signoff/edge_samples_ff_ss``).

Without mismatch the bench gives 9.1 ps at tt. Each of the eight mismatch
samples that finished found its balance, with two to six ring runs, and
ss_hot sample 3 was stopped unfinished. The coarse current at the start code
and 1.077 V was 565.5 to 721.9 uA at tt against 581.3 uA without mismatch,
and the coarse code moved to 21 to 60 from 53. The VCTRL load at the
balance, the ring's own figure, stayed within about 1 % from sample to
sample. The row misses with mismatch: the peak is 21.7 to 43.5 ps at tt,
10.7 to 41.7 ps at ff_cold and 17.8 and 35.6 ps at ss_hot. At tt samples 1
and 3 and ss_hot sample 1 the balance fell on the fine DAC's mid-scale
carry, where one code (63 to 64) stepped the DAC current by 0.70 to 1.66 uA,
7 to 25 LSB, so the two codes around the balance lie 24 to 72 ps of error
apart. The coarse code is chosen for a fine code near mid-scale, as the band
search does, which puts the balance near that carry on many samples.

The bench is still too slow. A sample took 7 to 16 CPU minutes against the 4
minutes aimed at, most of it in ring runs of 60 to 100 ns at 1.1 (tt) to 2
(ff_cold) CPU seconds a simulated nanosecond. A pinned level can also repeat
the VCTRL of an earlier one (ff_cold sample 2, ss_hot sample 1), because the
step of at least 3 mV is taken from the level nearest the flip point and not
checked against the others. That costs one level of about 27 ns and changes
no figure.

The sign-off run needs 30 samples within the CI run, which has 120 minutes
on 8 cores for every bench, and with ring runs they took about 5 CPU hours.
The bench now takes the balance and the error from pinned runs only (MDLL
bench record, section 5.1). The pinned levels bracket the detector's own
decision change, so the flip point of the ring's edges needs no correction,
and the error of the two fine codes follows from the pinned error slope,
the locked conductance of the pinned levels and the DAC current step
between the codes. The ring-run search stays as a review option
(``python3 bench/mdll_bench.py edge --ring-runs``). The pinned bench gave
22.8 ps at tt without mismatch, against 9.1 ps from the ring runs
(schematic, ``signoff sim signoff/mdll.toml edge --corner tt --samples 0 -j
1``, before the held bias was mended, and 22.7 ps after it), and on the six samples of ``signoff sim signoff/mdll.toml edge
--corner ff_cold,ss_hot,tt --samples 2 -j 3 --out build/signoff/edge_cheap``
35.6 and 42.4 ps at tt, 44.4 and 61.2 ps at ff_cold and 21.2 and 43.2 ps at
ss_hot. On every sample the pinned peak lies 3.4 to 19.5 ps above the
ring-run peak, with the same DOFS and coarse codes
and fine codes within two. A sample took 3.5 to 7.8 CPU minutes against 7
to 16 with ring runs. The tt samples at 5.0 and 5.2 CPU minutes and the
ff_cold samples at 7.4 and 7.8 still miss the 5 minutes aimed at, most of it
in five pinned levels. With the final rule for the pinned levels
(``signoff sim signoff/mdll.toml edge --corner ss_hot,tt --samples 2 -j 3
--out build/signoff/edge_cheap3``) ss_hot samples 1 and 2 gave 44.5 and
35.0 ps and tt samples 1 and 2 gave 43.6 and 34.5 ps, at 4.2 to 5.1 CPU
minutes a sample. On ss_hot sample 2 the ring's edges flipped the detector
more than 14 ps away from the bench edge, which moves the pinned figure by up
to 14 ps within its bracket. The row misses with the pinned figure as it did with the
ring-run one.

In the second sign-off run on a clean clone (``.ci/run``, 30 samples, 8 at a
time beside the other benches) 24 samples gave a figure: 19.2 to 76.1 ps at
tt, 37.5 to 79.5 ps at ff_cold and 16.6 to 32.0 ps at ss_hot. Six ss_hot
samples stopped: three because the VCTRL load fell over a 0.5 mV step between
two pinned levels, one with contrary decisions at adjacent levels, one with
three CK rises in a pinned run, and one that decided one way at all five
pinned levels. A sample took 4.3 to 9.9 CPU minutes there. The figures
differ from those above for the same sample numbers (tt sample 1 gave
19.2 ps here and 43.6 ps above), and whether ``signoff sim`` and the
sign-off run draw the same mismatch for a sample number was not checked.

1.14 Replaced edge through the mux and VCTRL ripple
---------------------------------------------------

The loop at ff_cold misses lock by a few ps, so the replaced cycle of the
clean-clone sign-off run (schematic, the loop bench of ``signoff sim
signoff/mdll.toml loop --corner CORNER``) was taken apart edge by edge. For
each of the last replaced edges, CK less the REFR_CK rise that launched it was
compared with CK less PRE_CK for the ring's own edges before it. Both paths
have the same restorers, so the difference is the mux. The replaced edge
passed the mux 15 ps sooner than the ring's own at tt, 6 ps at ss_hot and
27 ps at ff_cold, while the detector balanced within -2.5 to -2.8, -8.9 to
-11.6 and +0.9 to -8.4 ps. That early edge is the path skew of the edge bench
(section 1.13).

Two causes were found.

1. The mux's disabled half still switches. At the balance the ring's own
   eighth edge reaches the A inputs together with the reference edge at the
   B inputs. With the enable devices at the rails, the disabled half's inner
   nodes were left charged, and its data devices shared that charge with the
   output in the direction of the replaced edge.
2. VCTRL carries a sawtooth of 24 to 28 mV peak to peak at twice the
   reference rate at every corner. The replica chain draws its charge, 182
   to 186 fC a reference cycle at tt (MDLL bench record, section 3.3), at
   the two reference edges, and the DACs refill C_D between them. The ring's
   cycles in one reference period spread over 1626 to 1703 ps, and the two
   cycles that hold a dip are the long ones. The replaced cycle holds one.

The pinned runs of the edge bench hold VCTRL still, so they carry the first
cause without the second, which in a free-VCTRL ring run lengthens the
replaced cycle and partly cancels the early edge. That is the likely reason
for the 3 to 20 ps by which the pinned figure lies above the ring-run one. It
has not been shown on the same sample.

The attempts of the following table were run in copies of the design and are
not in it (schematic, loop bench, ``signoff sim signoff/mdll.toml loop
--corner CORNER`` in each copy).

.. list-table::
   :header-rows: 1
   :widths: 6 34 20 20 20

   * - Attempt
     - Change
     - tt
     - ss_hot
     - ff_cold
   * - 1
     - Enable devices of the mux and input stage next to the output
     - locked, settle 5, peak 15.8 ps, replaced edge within 2.3 ps of the
       ring's own (31.5 CPU minutes)
     - not run
     - not locked, peak 31.8 ps, error +27 to +32 ps with the ring's
       cycles 1626 to 1696 ps (36.2 CPU minutes)
   * - 2
     - 1, and every replica stage on VREP, VCTRL behind 2 kohm and 10 pF
     - stopped: a ring-curve run started the 10 pF empty and the ring
       stopped on its forced current
     - not run
     - stopped, as at tt
   * - 3
     - 1, and the first four replica stages on VREP, VCTRL behind 10 kohm
       and 2 pF (20 ns), the last stage on VCTRL
     - not locked: ripple 9 to 12 mV peak to peak, fine preset 89 against a
       lock code of 62, so the run ended still settling (peak 27.4 ps)
     - not locked: preset 71, the code still falling at 35 after 48 cycles
     - locked, settle 15, peak 10.1 ps, ripple 9 mV (47.2 CPU minutes)
   * - 4
     - 3, with the ring curve measured from 45 ns so that VREP has settled
     - not locked, settle 45, peak 40.1 ps: the error swung from -35 to
       +40 ps and back over about 24 cycles with the fine code within 62
       to 66
     - not locked: preset 50, the code still falling at 14 after 48 cycles
       (peak 32.5 ps)
     - the lowest ring-curve run stopped (see below)
   * - 5
     - 4, with the ring curve run one reference period longer
     - not run
     - not run
     - not locked, peak 29.6 ps: fine preset 42 at the lock code, but the
       error swung between +18 and +30 ps with the code within 38 to 43
   * - 6
     - 1, and the first four replica stages on VREP made from VDD by a
       PMOS diode from VCTRL and a matched PMOS follower (40 uA each, a
       54 uA source into VREP, 4 pF), the last stage on VCTRL
     - locked, settle 5, peak 10.6 ps, error -4 ps, ripple 9 to 12 mV
       (37.1 CPU minutes)
     - not locked: the error stayed within 25 ps from cycle 34 (peak
       24.0 ps), but the fine preset 46 lay about 36 codes above the lock
       code and the code was still falling at 10
     - stopped before the loop: the lowest ring-curve run did not
       oscillate (see below)

At ff_cold the ring at the lowest current of the ring curve (357 uA, VCTRL
0.64 V) only moves when a reference edge kicks it, in the design as well: in
the clean-clone sign-off run its last edges came 12.5 to 12.9 ns apart, and
the next point (407 uA) ran at about 180 MHz. A window that opens at 45 ns
finds no edge after it closes there. band_low's 116.4 MHz at ff_cold is
interpolated from that point, so the lowest band there is not a working
one. It stands in the pending list (ring_low_end).

None of these changes is in the design. The first removes the early
replaced edge, but the ripple then sets the error, so the two must come
together. The RC filter of attempts 3 to 5 drops about 0.1 V across 10 kohm,
puts a 20 ns pole behind VCTRL and a start transient into every bench that
forces the ring current, and gave slow swings of the error at tt and ff_cold
that were not traced. The follower of attempt 6 takes a steady 40 uA from
VCTRL through its diode, held VREP within 5 to 28 mV of VCTRL in a DC run at
the three corners (replica at rest), and left a ripple of 9 to 12 mV peak to
peak at tt. At ss_hot the loop's preset, taken from the free-running tables,
lies 20 to 36 codes above the lock code in every version of the design, and
the filter then slews at 3/16 code a cycle, so the row also needs a preset
taken from runs with edge replacement on, such as the pinned runs of section
1.15. lock_corners stays in the
pending list with the figures of the clean-clone sign-off run.

1.15 Model against the transistor loop
--------------------------------------

The model settled at fine codes 78, 55 to 56 and 80 where the transistor loop
of the clean-clone sign-off run came to 80, 41 to 43 and 79, with VCTRL
within 1 mV at every corner. The transistor detector decided late from cycle
4 (tt) and 3 (ff_cold) on, so the filter left its acquisition gain early and
slewed at 3/16 code a cycle. The model decided early until cycles 13 and 11.
Edge deck runs with VCTRL pinned and replacement on showed three causes. The
ring's load with edge replacement rises 10 to 14 % faster with VCTRL than
the free-running tables give (603 against 530 uS at tt), and the detector
balances 0.2 to 1.5 mV below the tables' 600 MHz point. At ss_hot the DAC
table's 0.2 V spacing misses a bend worth 0.39 uA (5 codes). A fine-code step
kicks the bias: 0 to 87 at tt lifted VBPC by 15.9 mV and left the DAC current
1.47 uA under its DC value after 10 ns and 0.47 uA over it at 350 to 400 ns.

Four attempts fitted these terms in a copy of the model (ring cycles after a
replaced edge stretched and the replaced edge's charge, both from two pinned
levels, a DAC point at the 600 MHz VCTRL, and the kick as two decaying
terms). The loop bench's fit and comparison were rebuilt on the block runs and
transistor records of the clean-clone sign-off run. The following table gives
the model error of each.

.. list-table::
   :header-rows: 1
   :widths: 8 52 13 13 14

   * - Attempt
     - Model
     - tt
     - ss_hot
     - ff_cold
   * - 1
     - Stretch, replaced-edge charge and the DAC point, no kick
     - 73.1 %
     - 4.8 %
     - 142.9 %
   * - 2
     - Kick and the DAC point only
     - 57.7 %
     - 28.6 %
     - 0.0 %
   * - 3
     - All three, and a cycle cut short by the reference edge draws the rest
       of its charge
     - 30.8 %
     - 32.1 %
     - 7.1 %
   * - 4
     - All three
     - 30.8 %
     - 32.1 %
     - 14.3 %

The loop bench at tt on the fourth (``signoff sim signoff/mdll.toml loop
--corner tt`` in that copy, 30.8 CPU minutes) gave 30.77 %, and its model
bench at tt a wake error of 0.614 % and a fine-loop bandwidth of 0.59 MHz.
The copy is not in the design, because with its parameter files the logic
bench printed ``failures = 10`` (``python3 tests/logic/run_logic_bench.py``,
8.6 CPU minutes). The tt part then locked at fine code 98 with TRIM 0 instead
of 94 with TRIM 1, so the 20-code step of step_20_codes ran past code 127 and
started a band search, and the wake cases after it in the same run failed
from that state. That case had 3 codes of margin before. The third attempt
also stopped the tt wakes of the logic bench from relocking. The detector's
flip on the ring's own edges and a slow kick term smaller in the loop than
with VCTRL pinned are suspected for the rest, and neither is shown.
model_agreement stays in the pending list after these four attempts.

2. Bench CPU time
=================

The CPU time of every bench on one core is given in the following table
(review findings R11, R18 and R23). The figures were read from the runs named,
with other simulations sharing the machine, so they vary by up to about 40 %
from run to run.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes
     - Run
   * - dco
     - 4.5 (tt), 5.2 (ss_hot), 7.5 (ff_cold)
     - ``signoff sim signoff/mdll.toml dco --corner CORNER``
   * - loop
     - 25.5 (tt), 21.5 (ss_hot), 29.6 (ff_cold)
     - ``signoff sim signoff/mdll.toml loop --corner CORNER``
   * - edge
     - 3.5 (tt), 5.0 to 5.2 (tt samples), 4.0 and 4.6 (ss_hot), 7.4 and 7.8
       (ff_cold), a sample
     - ``signoff sim signoff/mdll.toml edge --corner tt --samples 0 -j 1`` and
       ``signoff sim signoff/mdll.toml edge --corner ff_cold,ss_hot,tt
       --samples 2 -j 3 --out build/signoff/edge_cheap``
   * - bbpd_skew
     - 2.8 (tt), 2.7 (ss_hot), 2.8 (ff_cold)
     - ``signoff sim signoff/mdll.toml bbpd_skew --corner CORNER``
   * - dco_skew
     - 1.0 (tt), 1.0 (ss_hot), 0.9 (ff_cold)
     - ``signoff sim signoff/mdll.toml dco_skew --corner CORNER``
   * - erl_timing
     - 2.8 (tt), 2.7 (ss_hot), 3.8 (ff_cold)
     - the erl_timing bench through a copy of the configuration, MDLL bench
       record section 3.2
   * - loop_direction
     - 21.3 (tt)
     - ``signoff sim signoff/mdll.toml loop_direction --corner tt``, with its
       24-cycle settling run
   * - loop_full
     - 49.9 (tt)
     - ``signoff sim signoff/mdll.toml loop_full --corner tt``
   * - charge
     - 17.1 (tt), 13.6 (ss_hot), 18.5 (ff_cold)
     - ``signoff sim signoff/mdll.toml charge --corner CORNER``
   * - crossings
     - 42 for the four tt runs and sixteen crossing runs
     - ``make crossings``

The model and loop benches run their DAC, ring, detector, held-bias and noise
decks at once, each ngspice run on one thread in a folder of its own. The
model bench at tt then took 6.4 minutes of wall time for 15.9 CPU minutes
(``signoff sim signoff/mdll.toml model --corner tt -j 1``), with figures equal
to those of the same bench run one deck after another (17.4 CPU minutes).

The loop bench spends about 7 CPU minutes on the DAC, ring and detector runs
that find its presets and the rest on the 48-cycle transient. The held-code
deck with KLU ran at about 1.8 CPU seconds a simulated nanosecond at tt in a
timing of 2 and 6 reference cycles, against 2.3 with the sparse solver and
7.8 for the full deck, which took 88.5 CPU minutes for the same 48 cycles in
the first build. With KLU the full deck now takes 49.9 CPU minutes for the
whole loop_full bench. The whole bench takes 22 to 31 CPU minutes a corner, so it
sits at the 30 minutes a corner after which the specification allows the
two-run scheme, which is not built yet (two_run_scheme in the pending list).
