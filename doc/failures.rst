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

The closed transistor loop does not hold lock yet, so the rows lock_typical
and lock_corners stand in the pending list. The attempts so far are listed
below.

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
its phase.

2. Bench CPU time
=================

The CPU time of every bench at tt, on one core, is given in the following
table (review finding R11).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes at tt
     - Run
   * - dco
     - 3.8
     - ``signoff sim signoff/mdll.toml dco --corner tt``
   * - loop
     - 88.5
     - ``signoff run signoff/mdll.toml`` at tt on a clean clone
   * - bbpd_skew
     - 1.3
     - ``signoff sim signoff/mdll.toml bbpd_skew --corner tt``
   * - dco_skew
     - 0.2
     - ``signoff sim signoff/mdll.toml dco_skew --corner tt``
   * - erl_timing
     - 0.7 to 0.8 (ss_hot and ff_cold)
     - bench script with the corner's header, ring period 1.642 to 1.692 ns
   * - loop_direction
     - not measured
     - the run was stopped during its second half

The loop bench at tt spends about 5 CPU minutes on the DAC and ring runs that
find its presets and the rest on the 48-cycle transient, at about 5 CPU
seconds a nanosecond of simulated time with four simulations sharing the
machine. It therefore exceeds the 30 minutes a corner after which the
specification allows the two-run scheme, which is not built yet
(two_run_scheme in the pending list).
