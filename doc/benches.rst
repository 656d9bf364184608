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
the first reference edge.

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

4. Logic bench
==============

4.1 Run
-------

The logic bench (``tests/logic/run_logic_bench.py``, bench ``logic``) runs the
whole logic (``mdll_logic``) in Icarus, connected pin by pin to the
real-number model of the analog side (``mdll_model``), and checks its
sequences. The model takes the parameter file of a corner from
``tests/cases``. These files are made by ``tests/cases/make_model_params.py``
from the schematic figures of the dco runs of section 2 and the detector
run of section 3.1, with a ring that is linear in VCTRL about its 600 MHz
point and DAC currents that do not depend on VCTRL. The TRIM law (0.6 to 1.3
of the fine step), the hold droop and the DAC start-up time are not measured
and are stated as such in the generator. The model's detector noise is seeded
with seed 1. Every run ends by a count of reference cycles, and a run that
ends before its last case stops the bench. Every check prints one line with
its case, and every place in the model whose assertion fires counts as one
failed check, however often it fires. The same
bench runs the reset test (``tests/logic/tb_reset.sv``), which holds RSTN low
while REF, COUNT and START toggle, releases it, and counts the output bits
that are unknown at any of four samples, every register address read at
each. It prints ``logic.failures`` and ``logic.unknown_outputs``.

Frequency steps are steps of the reference, which the bench owns. A step of
the ring by x MHz is a step of the reference by x / 600 of 75 MHz, and a code
is taken as the target step of 140 kHz.

4.2 Cases
---------

The following table gives the cases and their result (model, run
``signoff sim signoff/mdll.toml logic --corner tt``). The cases from the
20-code step to the 5 MHz step follow each other in the run of the typical
part, after its power-up.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Case
     - Checks
     - Result
   * - power_up_tt, power_up_ss_hot, power_up_ff_cold
     - The trim runs at the band of the first search and a second search
       follows it, LOCK rises with no calibration failure and no further
       search, the fine code at LOCK lies between 8 and 119, the ring period
       stays within 0.5 % and the replaced cycle within 25 ps over 64 cycles,
       and LOCK holds for 1000 cycles with one full calibration.
     - passed. Band, fine code, TRIM, DOFS: 57, 46, 4, 17 at tt; 38, 48, 7,
       18 at ss_hot; 67, 83, 3, 12 at ff_cold. LOCK 49 cycles after the
       calibration at each corner. Worst period error 0.171, 0.238 and
       0.438 %, replaced cycle 3.3, 4.5 and 8.3 ps. The DOFS codes lie within
       one step below the model's flip points (17.4, 19.0 and 13.0 codes),
       found through the model's DCAL path, which the circuits do not have
       yet.
   * - residual_25_codes
     - A step of 25 codes at the end of the calibration. LOCK without a
       band search, held for 1000 cycles.
     - passed, LOCK after 54 cycles at fine code 87
   * - trim_shift
     - A step of 2.8 MHz after the trim, before the second search. LOCK with
       the fine code between 39 and 89 and no further search.
     - passed, fine code 79
   * - step_20_codes
     - A step of 20 codes after LOCK. No band search in 1000 cycles, LOCK
       held, fine code up by 10 to 40 codes.
     - passed, fine code 46 to 81
   * - wake_10_us
     - START low for 750 reference cycles (10 us). LOCK low from the second
       reference edge, OFF within 4 cycles, EN low, HOLD high and RSTB low
       while off; EN and RUN within 0.5 ns of START, OFF low within two REF
       edges, ERL_EN within 4 cycles, the fine code frozen on the 4 edges
       after ERL_EN, the period within 1 % from cycle 8 to 64, LOCK again
       with no band search.
     - passed, worst period error 0.165 % from cycle 8 to 64
   * - reclose_window
     - START falls 10 cycles after a wake, inside the reclose window: the
       hold switch closes before OFF rises and opens again while off. A low
       pulse of 2 cycles inside the window restarts the count: the switch is
       still open 30 cycles after the later rise and closed 32 to 36 cycles
       after it.
     - passed, closed 34 cycles after the later rise
   * - step_5_mhz
     - A step of 5 MHz after LOCK, from fine code 79 (after the 20-code
       step). Exactly one band search, LOCK again, the band moved up.
     - passed, band 57 to 58
   * - fine_range_spread
     - Four parts whose target lies 0, 1/4, 1/2 and 3/4 of a 7 MHz band
       above that of the typical part. Each calibrates, locks with the fine
       code between 8 and 119 and no further search, and holds LOCK for
       1000 cycles.
     - passed. Band and fine code at LOCK: 57, 46; 57, 62; 57, 79; 58, 37.
   * - calibration_failure
     - A reference of 140 MHz, so the ring is too slow for every band, and
       one of 20 MHz, so it is too fast for every band. The calibration
       failure in STATUS, state 3, LOCK never high, a verdict within 20000
       cycles.
     - passed, failure in STATUS 2944 cycles after START in both parts
   * - start_in_calibration
     - START falls during the first band search. OUT_EN low within 0.5 ns,
       OFF only after the calibration has finished and the sequencer is in
       its closed-loop state, then 10 us off, OUT_EN
       high within 0.5 ns of START, LOCK after the wake with no new
       calibration or search.
     - passed, OFF 11232 cycles after START fell, once the calibration had
       finished, and LOCK 50 cycles after the wake
   * - lock_timeout
     - KI written to 0 at the end of the calibration and a step of 10 codes,
       so the fine code cannot move and LOCK cannot rise. A band search
       4096 cycles later (4090 to 4130 allowed), and the band found a third
       time (the calibration's and two searches) sets the calibration
       failure with LOCK never high.
     - failed, listed as a miss. LOCK rose with KI at 0 (STATUS 0x21), so
       no search came within 5000 cycles and no failure within 80000. The
       model's decisions at the held fine code were balanced enough for the
       lock window, so the case does not hold the loop out of lock as it was
       meant to, and the time-out and the same-band rule stay untested here.
   * - registers
     - Reset values of KI, GAIN_TARGET and GAIN_RATIO, a KI write read back,
       forced coarse, fine, TRIM and DOFS codes on the pins with DIV16,
       COARSE, TRIMS and CONTROL read back, STATUS known.
     - passed
   * - count_sign
     - The frequency counter alone, with COUNT at -1.2, -0.5, +0.5 and
       +1.2 % of the target and its phase swept over 8 steps of a period. Every
       count has the right sign and lies within one count of 256 times the
       ratio.
     - passed, counts 252 to 253, 254 to 255, 257 to 258 and 259
   * - every run
     - OFF changes only while REF is low.
     - passed
   * - reset test
     - Unknown output bits after reset.
     - 0 of 160 bits

The 5 MHz step is taken from the fine code left by the 20-code step. From the
typical part's own lock code (46) the fine loop would take the 36 codes of
the step without reaching an end or 256 decisions of one sign, so no search
would follow, which the loss-of-lock rule allows.

4.3 CPU time
------------

The run above printed ``failures = 2`` (both in lock_timeout) and
``unknown_outputs = 0`` and took 44.9 CPU minutes (``cpu_minutes``), in 38
minutes of wall time with four runs at a time on a loaded machine. The runs
that power up and calibrate take 2.4 to 4.3 CPU minutes each, because the
model simulates every ring edge of the roughly 11600 reference cycles that
the calibration takes, most of them the gain trim's six windows of 1024
cycles. The lock_timeout run takes longest, more than 16 CPU minutes, because it ran to its cap of 80000 cycles.
