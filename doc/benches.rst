=====================
MDLL bench record
=====================

1. Closed loop on transistors
=============================

1.1 Run
-------

The loop bench (``bench/mdll_bench.py loop``) first measures what the lock
needs from the blocks at the corner. The DAC currents are taken at DC at five
VCTRL values, the ring's frequency, VCTRL and R_L current at eight supply
currents with the reference running, and the coarse code nearest 600 MHz at
fine code 64 is taken where the DAC current meets the loaded ring's own
current, then the fine code nearest 600 MHz at that coarse code. The DOFS code
comes from the detector's skew sweep. The whole transistor deck
(``bench/decks/loop.sp``) then starts from these codes with VCTRL preset and
runs for 48 reference cycles at a time step of at most 1/50 of a ring period.
The fine-loop filter runs from its RTL through d_cosim in Icarus, and every
logic output reaches the analog blocks through a ``sky130_fd_sc_hd__buf_1``.
REF is driven through 50 ohm with 100 ps edges and OUTCLK drives the 0.3 pF
lane load.

The coarse code is held for the whole run, so the bench builds a held-code
copy of the deck (``bench/held_code.py``): the 53 or so coarse units that are
on are one scaled copy of the unit cell, the units that are off another, and
likewise their kit-cell drivers. Every element of a copy is multiplied by the
count, which is exact for the schematic, and the transient is solved with KLU.
The merged lines take the preset register level through 1 kohm from the
operating point on, and the RTL's own decode of the held code (its T0 and T126
outputs) is checked at every reference edge after the first, so a wrong decode
fails the run. The ring starts with every node at a rail, and erl and
div_select are held in reset by ERL_EN and RSTB until 6.5 ring periods, so
the ring's eighth rising edge is the first replaced one and waits for the
first reference edge, a quarter of a reference period (3.333 ns) late. The
filter loads its preset code on an RSTN edge at 0.2 ns and leaves reset after
the first reference edge. After the transistor run the bench fits the
real-number model at the same corner and runs it from the same start
(section 4.5).

1.2 Lock criterion
------------------

The figures are computed by ``bench/measure.py`` from the waveforms of CK
(the restored ring clock), SEL, REF_CK and the fine-code bits. Edges are the
crossings of VDD/2, interpolated between time points. The replaced edge of a
reference cycle is the first rising CK edge after SEL rises, and the replaced
cycle runs from the rising CK edge before it to the replaced edge. Its error is
its length less 1/600 MHz. The fine code of a cycle is sampled half a
reference period after the rising REF_CK edge.

``locked = 1`` when, over the last 16 complete reference cycles, all of the
following hold:

- every replaced-cycle error is at most 25 ps in magnitude,
- the mean ring period is within 0.1 % of 1/600 MHz,
- every reference cycle holds exactly eight rising CK edges, and
- every fine code lies within 3 codes of the median fine code of the window.

The settling cycle count is the first reference cycle from which every later
replaced-cycle error stays within 25 ps. The bench also prints the peak
replaced-cycle error over the window, the mean period error and the fine-code
span (largest less smallest code).

1.3 Result
----------

The following table gives the loop bench's figures at the three corners
(schematic, runs ``signoff sim signoff/mdll.toml loop --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - locked
     - 1
     - 0
     - 1
   * - Settling cycle count
     - 14
     - 50 (not settled in 48)
     - 10
   * - Peak replaced-cycle error, last 16 cycles
     - 15.3 ps
     - 33.3 ps
     - 21.5 ps
   * - Mean period error, last 16 cycles
     - 0.0006 %
     - 0.0030 %
     - -0.00003 %
   * - Fine-code span and median, last 16 cycles
     - 3, 80.5
     - 5, 34
     - 2, 80
   * - Coarse code, fine preset, DOFS code
     - 53, 87, 15
     - 29, 63, 17
     - 71, 87, 15
   * - Preset VCTRL
     - 1.077 V
     - 1.217 V
     - 0.976 V
   * - Supply current of the deck, last 16 cycles
     - 1.54 mA
     - 1.52 mA
     - 1.61 mA
   * - CPU minutes of the bench
     - 25.8
     - 22.4
     - 30.7

At tt the ring took its phase from the first reference edge and the
replaced-cycle error stayed within 25 ps from cycle 14. The fine code then
fell slowly, from 86 at cycle 15 to 79 at cycle 49, about one code every five
reference cycles, which the lock criterion allows (span 3 in the window). This
is the held DAC bias still settling from the start of the run behind its hold
switch, and the held-code charge run that would size it is listed as pending
(charge_run). At ss_hot the preset fine code was 29 codes away from the lock value, and the
filter, slewing at 0.75 codes a cycle in acquisition, reached it only at cycle
40. The replaced-cycle error then sat at -23 to -34 ps, a static offset of the
replaced edge against the ring's own cycle that the detector does not see. A
second run at ss_hot with the filter gain raised from 3/16 to 5/16 (the loop
bench's Ki changed in a scratch copy of the project, the same ``signoff sim``
command, 20.3 CPU minutes) reached the lock code at cycle 23 and showed the
same offset (-18 to -34 ps from cycle 24 on, locked 0, peak 29.1 ps), so the
miss at ss_hot is the offset, not the settling. It is the subject of the edge
bench and the replaced_error budget.

1.4 Bring-up
------------

The loop was first closed with every analog block replaced by its behavioural
stand-in from ``bench/standins/`` and then with eight of the eleven blocks as
transistors (the two DACs and the bias still behavioural). Both bring-up runs
were 20 reference cycles long and took their coarse code by hand
(``bench/mdll_bench.py loop --model ... --coarse ... --cycles 20``), so neither
was expected to lock. The following table gives what they showed.

.. list-table::
   :header-rows: 1

   * - Run
     - What it showed
     - CPU minutes
   * - All blocks behavioural, coarse code 38
     - Eight ring edges in every reference cycle after the first wait for the
       reference, EARLY and the fine code moving the right way, and a ring
       about 8 % fast for its hand-picked code (peak replaced-cycle error
       537 ps), beyond the fine range.
     - 8.0
   * - Transistors but for the DACs and bias, coarse code 44
     - The ring ran at about 555 MHz instead of 600 MHz, because the code had
       been chosen from a ring f(I) taken with the reference stopped. The ring
       bench now runs with the reference toggling.
     - 13.8

2. Tuning range
===============

The dco bench measures the DAC unit currents at DC at five VCTRL values and
the ring's frequency, VCTRL and R_L current at eight supply currents, with the
reference running, SEL low and vctrl_cap in its run state, because R_L and the
replica path draw part of the VCTRL current in the loop. Every band is then the
frequency where the DAC current of a code meets the loaded ring's own
I(VCTRL). From the same runs it takes, at the code pair nearest 600 MHz, the
conductances of section 1.1 of the plan and the locked VCTRL pole, with C_V
from an AC run at 1 MHz of the DACs, vctrl_cap and the held ring in the DAC
bench. The locked conductance reads low by the replica path's current times
its slope of frequency, about 30 uS at tt, so the ratio and the pole read on
the high side. The following table gives its figures at the three corners
(schematic, runs ``signoff sim signoff/mdll.toml dco --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit or budget
   * - Lowest band at fine code 0 (fmin)
     - 246.6 MHz
     - 414.9 MHz
     - 116.4 MHz
     - at most 525 MHz
   * - Highest band at fine code 127 (fmax)
     - 987.8 MHz
     - 1022.2 MHz
     - 932.9 MHz
     - at least 675 MHz
   * - Least overlap of adjacent bands, share of the fine range
     - 56.7 %
     - 55.4 %
     - 57.6 %
     - at least 33.34 %
   * - Largest coarse step
     - 6.95 MHz
     - 6.71 MHz
     - 7.07 MHz
     -
   * - Smallest fine range
     - 10.8 MHz
     - 7.5 MHz
     - 13.2 MHz
     -
   * - VCTRL at 600 MHz
     - 1.077 V
     - 1.217 V
     - 0.976 V
     -
   * - Free-running conductance g_free
     - 783 uS
     - 678 uS
     - 911 uS
     -
   * - Locked conductance g_lock
     - 535 uS
     - 470 uS
     - 628 uS
     -
   * - Ratio g_free / g_lock
     - 1.46
     - 1.44
     - 1.45
     - at most 1.5
   * - C_V at the preset codes
     - 3.52 pF
     - 3.74 pF
     - 3.44 pF
     -
   * - Locked VCTRL pole C_V / g_lock
     - 6.6 ns
     - 8.0 ns
     - 5.5 ns
     - at most 10 ns
   * - CPU minutes
     - 4.5
     - 5.2
     - 7.5
     -

The coarse bands at tt are drawn below (made by
``make tuning``).

.. image:: img/tuning_tt.png

3. Review benches
=================

The short benches below cover findings of the design review. Each was run once
at the corners named, outside CI.

3.1 Detector offset (R3)
------------------------

The bbpd_skew bench sweeps the skew of PRE_CK against REFR_CK at the
detector and bisects to the skew at which EARLY changes (0.5 ps resolution),
first at DOFS 0 and then at the DOFS code that brings the flip point nearest
zero. The following table gives its figures (schematic, run
``signoff sim signoff/mdll.toml bbpd_skew --corner tt``, 1.3 CPU minutes).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Flip point at DOFS 0
     - 67.1 ps
   * - Flip point at DOFS 31
     - -52.5 ps
   * - Trimmed code
     - 15
   * - Flip point at the trimmed code
     - -0.73 ps
   * - Mean DOFS step
     - 3.86 ps

The same bench, run once by its designer at the other corners, gave code 19
(flip point 0.24 ps) at ss, 125 C, 1.71 V and code 13 (0.24 ps) at ff, -40 C,
1.89 V. The edge bench with mismatch samples is not built yet.

3.2 SEL timing on the real ring (R4, R16, R22)
-----------------------------------------------

The erl_timing bench runs the real dco, the three restorers, div_select, erl
and bbpd (DOFS 16) from a bench current into VCTRL with a 20 pF bench
capacitor, and REF through 50 ohm and refbuf. Two runs with VCTRL forced give
the ring's f(V) and I(V), and the current is then set so that the ring runs
2 % fast, so that every cycle after the first is a locked one. The lateness is
the ring's own PRE_P rise, taken from a probe run with the reference far away,
less the REFR_P rise at the mux input, both at half VCTRL. The first reference
edge sets it, and each run's measured lateness corrects the next. The runs were
``signoff sim`` of this bench at each corner, through a copy of the
configuration whose erl_timing cell list had the ring blocks that the
project's configuration now lists, 2.7 to 3.8 CPU minutes each. In every run
the reference period after the replaced edge held exactly eight CK rising
edges, every later period was right, and CK left the 20 % to 80 % band and
came back to the same side nowhere. The following table gives the figures
(schematic). The setup and clear are measured at the restorer outputs, and a
dash means that the reference beat every SEL pulse of the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lateness (ps)
     - Reference first
     - SEL held
     - Reference to edge (ps)
     - Least CK high (ps)
     - Least CK low (ps)
     - Setup (ps)
     - Clear (ps)
   * - ss_hot
     - -43
     - 0
     - 0
     - 425
     - 1027
     - 575
     - 183
     - 644
   * - ss_hot
     - 108, 204
     - 1
     - 0
     - 483, 556
     - 1026
     - 501 to 523
     - 186
     - 649 to 654
   * - ss_hot
     - 303 to 798
     - 1
     - 1
     - 410 to 412
     - 960
     - 503 to 512
     - -
     - -
   * - ff_cold
     - -69 to 205
     - 0
     - 0
     - 402 to 405
     - 914
     - 465 to 685
     - 413 to 422
     - 486 to 694
   * - ff_cold
     - 306, 402
     - 1
     - 0
     - 429, 499
     - 890 to 903
     - 385 to 399
     - 420 to 421
     - 702 to 703
   * - ff_cold
     - 499 to 800
     - 1
     - 1
     - 379 to 380
     - 832
     - 368 to 379
     - -
     - -
   * - tt
     - -58, 107
     - 0
     - 0
     - 418
     - 959
     - 531 to 642
     - 327 to 328
     - 570 to 673
   * - tt
     - 206, 304
     - 1
     - 0
     - 445, 515
     - 952 to 961
     - 439 to 460
     - 329 to 331
     - 684 to 685
   * - tt
     - 402 to 796
     - 1
     - 1
     - 400 to 402
     - 885 to 887
     - 434 to 447
     - -
     - -

Where the reference edge reaches the mux shortly before SEL rises (reference
first, SEL not held) SEL itself launches the replaced edge, up to 131 ps later
than a reference-launched one at ss_hot and 97 ps at tt and ff_cold. The count
and the pulse widths stay right there. At ss_hot SEL leads the ring's edge at
the mux by only about 27 ps. Both are listed in the design failures log
(section 1.8). Before the change, at tt with the ring 0.44 ns late, SEL fell
one ring period after it rose and every replaced edge came from SEL about
660 ps after REFR_CK.

3.3 Replica against ring edges (R13, R17)
-----------------------------------------

The dco_skew bench runs the ring from a 100 uA bench current and moves the
reference edge in three passes until REFR_CK rises with a PRE_CK edge, as the
detector holds them in lock (to within 0.11 ps). Edge times are taken at half
the instantaneous VCTRL, and a pair's crossing is where its two nodes are
equal. A last run raises SEL 0.4 ns ahead of the edge and compares the mux
output launched by the reference with the ring's own. The following table
gives its figures before and after the input stage was driven through two ring
inverters (schematic, runs ``signoff sim signoff/mdll.toml dco_skew --corner
CORNER``, about 1 CPU minute each). A positive skew means the replica path is
later.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt
     - ss_hot before
     - ss_hot
     - ff_cold before
     - ff_cold
   * - REF_RP rise less REF_RN fall
     - 43.5 ps
     - 32.8 ps
     - 42.7 ps
     - 22.0 ps
     - 40.5 ps
     - 35.1 ps
   * - Ring's own PRE_P rise less PRE_N fall
     - 33.8 ps
     - 33.8 ps
     - 22.9 ps
     - 22.6 ps
     - 36.6 ps
     - 36.6 ps
   * - Rising skew, replica against ring
     - +5.8 ps
     - -0.1 ps
     - +10.5 ps
     - -0.0 ps
     - +2.7 ps
     - -0.3 ps
   * - Falling skew, replica against ring
     - -4.0 ps
     - +1.0 ps
     - -9.3 ps
     - +0.6 ps
     - -1.2 ps
     - +1.2 ps
   * - Replaced edge against the ring's own
     - -5.4 ps
     - -4.3 ps
     - -7.1 ps
     - -3.9 ps
     - -3.8 ps
     - -3.4 ps
   * - Ring at 100 uA, reference running
     - 555.4 MHz
     - 553.7 MHz
     - 500.9 MHz
     - 496.1 MHz
     - 598.3 MHz
     - 595.6 MHz

The replica now follows the ring's own edges within 1.2 ps at every corner.
The plan's balance of the REF_RP rise against the REF_RN fall within 10 ps is
not met, because the ring's own pair is 23 to 37 ps apart and a replica
balanced to 10 ps would sit 13 to 27 ps off the ring. It stands in the pending
list (replica_balance). The remaining -3 to -4 ps of the replaced edge comes
from the mux's own select switch, and moves with how far ahead SEL rises
(-5.1 ps at 0.3 ns to -2.1 ps at 0.6 ns at tt). The reference path draws 182
to 186 fC a reference cycle from VCTRL at tt (13.7 uA), 11 to 14 fC more than
before. The earlier figures of this bench (-36 and +70 ps at tt) timed the
replica from a node that the input stage itself skews and took the ring edge
at an unrelated phase.

3.4 Ring speed and DAC headroom at the cold slow crossing (R1)
--------------------------------------------------------------

The dco bench was run once outside CI at ss process, -40 C and 1.71 V, with
the res and cap corner of ss_hot (high), on the second build (R_L and the
rescaled DACs). The header was the ss_hot header with only the temperature
changed. The bench script itself stopped, because at 0.95 times the lowest DAC
current the ring does not oscillate there, so the same functions were run from
a scratch script with the ring sweep started at 1.4 times that current
(1.25 times also failed to oscillate). Figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Budget
   * - Highest band at its highest fine code (fmax)
     - 532.4 MHz, at VCTRL 1.123 V
     - 750 MHz at VCTRL at most 1.30 V
   * - Coarse DAC current, static and every unit on, at VCTRL 1.3 V
     - 250.0 and 536.1 uA (394 and 844 uA at tt)
     -
   * - Ring at the top of the sweep
     - 640.2 MHz at 597.3 uA and 1.197 V
     -
   * - Least Vds - Vdsat of a DAC unit at VCTRL 1.30 V
     - 0.113 V
     - 0.1 V
   * - Lowest ring current that oscillated
     - 349 uA (120 MHz at 0.823 V)
     -

The crossing misses the budget by far. The DAC current falls to 0.63 of its tt
value there (bias core on the cold, high xhigh-poly resistor) while R_L, a
high-poly resistor, draws most of the current that the ring needs, so the
DAC runs out before the ring reaches 675 MHz. The first build reached
758.4 MHz at the same crossing, when the ring alone took the DAC current.
A mend needs the coarse range widened or R_L made to track the bias resistor,
with the fine step scaled to keep the overlap. It stands in the pending list
(crossings) with this figure. The sign-off corners are not affected (section
2).

3.5 Correction sign (R14)
-------------------------

The loop_direction bench starts the closed transistor loop 10 fine codes fast
and then 10 codes slow of the preset, with no phase error and VCTRL preset for
the preset code, and checks that the fine code moves the right way over its
first four decisions. On the second build it was run once at tt as a scratch
run of the bench script with the presets of the tt loop run (coarse 53, fine
87, DOFS 15, VCTRL 1.0773 V), 8 reference cycles each, 6.1 CPU minutes. The
fast half moved the right way (97 to 95). The slow half moved the wrong way
(77 to 75). The loop's own lock code at tt is about 80 (section 1.3), 7 codes
below the preset, so the slow start lay only about 3 codes below lock, within
the reach of the start transient of VCTRL, which begins at the preset code's
voltage. The check needs its offsets taken from the lock code, and the miss
stands in the pending list (loop_direction_slow). The first run of this bench
on the second build stopped on a wrdata time row printed twice at the run's
stop, which fell on a reference edge; every loop run now stops a quarter ring
period after it.


4. Real-number model
====================

4.1 Blocks
----------

The model of the analog side is SystemVerilog with real-valued state, one
block a file under ``model/``, run in Icarus. Its top ``mdll_model`` has the
pins of the analog blocks as the logic sees them, so ``mdll_logic`` connects
to it pin by pin. The following table gives the blocks.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - ``model_ring.sv``
     - VCTRL as the state of C_V dV/dt = I_DAC - f(V) Q(V) - V/R_L while the
       ring runs. The ring term drops out while its own edge waits at the mux
       for the reference, so a reference period draws N Q(V) + V T_ref/R_L
       and the charge left while the ring waits stays on VCTRL. f(V) and Q(V)
       are tables. RUN low takes R_L out and pulls VCTRL to VDD. The mux
       passes a reference edge that finds SEL high and launches the next
       cycle from it.
   * - ``model_dac.sv``
     - Static, coarse-unit and fine-LSB currents against VCTRL, TRIM scaling
       the fine LSB, EN with the measured restart time constant. While HOLD
       is high the static and coarse units carry the measured share of their
       driven current against the time held. It also gives C_V for the codes.
   * - ``model_detector.sv``
     - Flip point against DOFS through the measured codes, Gaussian timing
       noise from the fixed seed ``+seed=N``, EARLY valid 1.5 ns after REF_CK.
       DCAL puts one reference edge on both inputs.
   * - ``model_divider.sv``, ``model_erl.sv``
     - Divide by 8 or 16, the static reset one state short of COUNT, a
       restart on every edge launched by the reference. SEL is set on the
       falling PRE_CK edge that finds COUNT high and cleared at the later of
       the next REFR_CK and PRE_CK rises.
   * - ``model_refbuf.sv``, ``model_outbuf.sv``
     - REF_CK and the reference path gated by OFF, REF_SYNC ungated, OUT_EN
       retimed on the falling CK edge.
   * - ``model_params.sv``
     - Parameter lookup from ``+params=FILE``. A missing name stops the run.

The model asserts that a reference period after a locked one holds exactly N
ring edges, that CK has no phase shorter than 0.4 ns, that VCTRL stays
between 0 and VDD, that OFF changes only while REF is low and that the
coarse code is a thermometer code. COUNT is high for one CK period in eight,
as div_select makes it. The replica path's charge is held in the ring's
charge table, which is measured with the reference running, so the separate
Q_rep term is zero.

4.2 Fit
-------

The model bench (``bench/model_bench.py``, run as ``mdll_bench.py model``)
simulates the blocks at the corner through the corner's header and netlist
and fits the parameters in the same run. The DAC currents come from the dco
bench's DC runs at five VCTRL values, with the fine LSB at TRIM 0, 4 and 7,
and C_V from its AC run. One more DC run at VDD less 0.1 V, and zero current
at VDD, where the source and cascode have no drop left, carry the table up
to the supply, so VCTRL pulled up in the off-state starts the wake with the
DAC current it really has. The ring's frequency, VCTRL and R_L current come
from eight transients with the reference running, R_L from the R_L currents
and Q(V) as (I - I_RL)/f. The detector's flip point at DOFS 0, at the
trimmed code and at 31 comes from the bbpd_skew search. A transient of the
bias with the whole coarse DAC (``bench/decks/bias_hold.sp``) gives the
restart after EN rises and the held current at 0.05, 1.06 and 2.86 us after
HOLD rises. The pull-up of VCTRL while RUN is low is not measured (200 ohm),
because the model only needs VCTRL at VDD after the off-state. The
parameters are written to ``model_params.txt`` in the run folder. The
following table gives the main ones (schematic, runs ``signoff sim
signoff/mdll.toml model --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ff_cold
   * - R_L
     - 2271 ohm
     - 2745 ohm
     - 1871 ohm
   * - C_V without the coarse and fine units
     - 3.22 pF
     - 3.56 pF
     - 2.96 pF
   * - Coarse unit, fine LSB at VCTRL 1.1 V, TRIM 4
     - 3.544 uA, 68.9 nA
     - 4.093 uA, 79.8 nA
     - 3.389 uA, 65.7 nA
   * - Fine LSB at TRIM 0 and 7, against TRIM 4
     - 0.752, 1.186
     - 0.755, 1.185
     - 0.751, 1.186
   * - Ring table, lowest and highest point
     - 206 MHz at 0.777 V, 1096 MHz at 1.481 V
     - 364 MHz at 0.977 V, 1111 MHz at 1.879 V
     - 78 MHz at 0.643 V, 1063 MHz at 1.252 V
   * - Charge a ring cycle, same points
     - 149 fC, 261 fC
     - 185 fC, 359 fC
     - 173 fC, 215 fC
   * - Detector flip point at DOFS 0, trimmed code, 31
     - 67.1, -0.7 (15), -52.5 ps
     - 89.1, 2.2 (17), -36.4 ps
     - 50.0, -0.7 (15), -46.1 ps
   * - Held DAC current at 0.05, 1.06, 2.86 us, share of driven
     - 1.019, 0.0021, 0.00016
     - 1.013, 0.022, 0.0009
     - 1.025, 0.0001, 0.0001
   * - DAC restart time constant after EN
     - 176 ns
     - 223 ns
     - 149 ns

4.3 Model run
-------------

The model then runs once in Icarus, closed around ``mdll_logic`` from the
RTL, with VCTRL at VDD and the ring stopped. The bench writes Ki = 8 (half a
code a decision) through the register port and reads it back. The logic
calibrates from reset (offset search with DCAL, gain trim, band search),
closes the fine loop and raises LOCK. 80 reference cycles later come eight
wakes, each after 10 us off at constant temperature with the codes held, with
START rising at 0.5/8 to 7.5/8 of the reference period. The wake error is
the worst CK period error from the 8th to the 64th reference cycle after
START, a ring that has stopped counting with the time since its last edge.
After the wakes the reference frequency steps up and down by half a fine
code 64 times, 48 cycles apart, and the fine code's response is averaged
over the 64 steps (one fixed seed, 1). The loop gain and latency of the
sampled first-order loop whose step response fits the average best give the
fine-loop bandwidth as the -3 dB frequency of g z^-L / (1 - z^-1 + g z^-L).
Beside it the bench prints the bandwidth of the same loop with L = 2 and g
from the plan's detector gain sqrt(2/pi)/sigma, the filter step Ki/16 and the
locked fine step, with the detector sigma at 5 ps until the noise budget
gives it.

4.4 Results
-----------

The following table gives the model's figures (model, runs ``signoff sim
signoff/mdll.toml model --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Wake error, worst of 8 phases (wake_error)
     - 26038 %
     - 26100 %
     - 25980 %
     - at most 1 %
   * - Fine-loop bandwidth from the step response (fine_bandwidth)
     - 2.85 MHz
     - 2.94 MHz
     - 2.13 MHz
     - 2 to 4 MHz
   * - Sampled-loop formula, L = 2
     - 4.55 MHz
     - 4.67 MHz
     - 4.85 MHz
     -
   * - Fitted loop gain and latency
     - 0.139, 3 cycles
     - 0.142, 3 cycles
     - 0.117, 3 cycles
     -
   * - Calibrated coarse, fine, TRIM and DOFS codes
     - 54, 35, 0, 14
     - 29, 66, 1, 17
     - 71, 106, 0, 14
     -
   * - Locked fine step
     - 127 kHz
     - 129 kHz
     - 132 kHz
     -
   * - Lock after reset
     - 158 us
     - 155 us
     - 155 us
     -
   * - Assertions that fired
     - 43
     - 60
     - 40
     -
   * - CPU minutes of the bench
     - 8.1
     - 8.8
     - 10.5
     -

The wake fails at every corner because the held bias does not hold. While EN
is low, the pull-up of VBP in the bias (xdvb1 and xdvb2, on while EN is low)
drains the charge that the hold switch keeps on VBP, so the coarse and static
units give 0.2 % of their current after 1 us in the off-state, and the ring
stalls for hundreds of nanoseconds after START. The assertions that fired are
runts on CK in that stall, where the slow ring's SEL window and the reference
edge overlap. The model has no random jitter figure yet, because the noise
budget is not in this tree, and the detector sigma is 5 ps at every corner.
The fine-loop bandwidth from the model lies 1.6 to 2.3 times below the
formula's at every corner. The fit finds three cycles of latency, not two,
because the VCTRL pole (about 7 ns) delays the ring's answer to a code
change, and with Ki = 8 the loop's own dither at the detector is larger than
the 5 ps of timing noise, so the dither, not the noise, sets the detector's
gain. The model needs about 0.4 CPU seconds a microsecond of simulated time,
most of it in calibration (about 155 us). The bench takes 8.1 to 10.5 CPU
minutes a corner, over the 8 minutes it aims at, at ff_cold.

4.5 Agreement with the transistor loop
--------------------------------------

The loop bench fits the model at its corner, from the same block runs, and
runs it from the transistor run's own start: the same coarse code, fine
preset, DOFS code, Ki, VCTRL preset, the ring free from time zero with erl and
div_select released at 6.5 ring periods, the first reference edge a quarter
of a reference period late, and the detector noise off as in the transistor
deck. The logic is the fine filter alone, as in the transistor deck. The
model error (loop.model_error_pct) is the largest difference of the two
fine-code trajectories, each a moving mean over 4 cycles, in % of the
transistor loop's initial code error (its first code against the median of
its last 16 codes). A bang-bang loop in lock dithers by one or two codes with
a period of a few cycles, and the phase of that dither follows differences of
a picosecond, so comparing raw codes would count a shifted dither as a model
error as large as the whole settling. The 4-cycle mean removes the dither and
keeps the slew and the settled code, which are what the model must predict.

The loop bench at tt (schematic against model, run ``signoff sim
signoff/mdll.toml loop --corner tt``, 48 cycles, 20.1 CPU minutes with the
model) gave a model error of 130.8 % against the 20 % limit. The transistor
loop turned at code 84 after five cycles and then slewed down by one code
every five cycles to 79 at the end of its run, while the model slewed
straight down at the acquisition gain and dithered between 77 and 79 from
cycle 14 on.

4.6 Circuit faults on a model row
---------------------------------

Two circuit faults are planted for the model's rows, each a patch applied to
a copy of the project, with an entry in ``signoff/mdll.toml`` that expects
fine_bandwidth to fail. Neither is caught yet, and both stay in as listed
misses. ``tests/faults/fault_circuit_model_row.patch`` draws the fixed sink
of the fine DAC's reference in the bias with 24 units instead of 12, so the
fine LSB is 1.6 to 2 times its design value over the TRIM codes.
``tests/faults/fault_circuit_model_row_cd.patch`` draws C_D with w=310
instead of 31, about 20 pF instead of 2 pF. The following table gives the
model's figures of each patched copy against the clean design (model, runs
``signoff sim signoff/mdll.toml model --corner tt`` in the patched copy).

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean
     - Fine reference sink doubled
     - C_D ten times
   * - Fine-loop bandwidth (fine_bandwidth)
     - 2.85 MHz
     - 2.94 MHz
     - 2.23 MHz
   * - Sampled-loop formula
     - 4.55 MHz
     - 13.66 MHz
     - 2.24 MHz
   * - Locked fine step
     - 127 kHz
     - 255 kHz
     - 80 kHz
   * - C_V at the calibrated codes
     - 3.52 pF
     - 3.52 pF
     - 20.96 pF
   * - Wake error (wake_error)
     - 26038 %
     - 26034 %
     - 27945 %

The sink fault doubles the locked fine step, and the formula's bandwidth
with it, yet the model's bandwidth moves by 3 %, because the loop's own
dither sets the detector's gain and scales with the fine step. The C_D fault
slows the loop by 22 % and stays inside the row. wake_error, the model's
other row, already fails on the clean design.
