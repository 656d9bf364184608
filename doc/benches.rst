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
reference cycles, which the lock criterion allows (span 3 in the window). The
held-code charge run (section 3.6) shows that this is not the held DAC bias
settling, and its cause is still open. At ss_hot the preset fine code was 29 codes away from the lock value, and the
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

1.5 Full transistor loop
------------------------

The loop_full bench (``make loop-full``, which runs ``signoff sim
signoff/mdll.toml loop_full --corner tt``, outside CI) is the loop bench with
every one of the 127 coarse units and its kit-cell driver left in the deck.
It takes its presets in the same way and solves the 48-cycle transient with
KLU. The thermometer lines come from the RTL's decode through the
co-simulation bridges, so they are low at the operating point and the coarse
units that should be on turn on only once the logic has run. The
following table gives its figures (schematic, run ``signoff sim
signoff/mdll.toml loop_full --corner tt``) beside those of the loop bench at
tt (section 1.3).

.. list-table::
   :header-rows: 1

   * - Figure
     - loop_full, tt
     - loop (held code), tt
   * - locked
     - 0
     - 1
   * - Settling cycle count
     - 50 (not settled in 48)
     - 14
   * - Peak replaced-cycle error, last 16 cycles
     - 395.9 ps
     - 15.3 ps
   * - Mean period error, last 16 cycles
     - 0.0127 %
     - 0.0006 %
   * - Fine-code span and median, last 16 cycles
     - 11, 56.5
     - 3, 80.5
   * - Supply current of the deck, last 16 cycles
     - 1.54 mA
     - 1.54 mA
   * - CPU minutes of the bench
     - 49.9
     - 25.8

Every reference cycle held eight CK edges, but the first replaced cycle was
4.97 ns longer than 1/600 MHz, the ring's wait for the reference, and the next
three 3.17, 2.72 and 2.52 ns. The excess then fell by about a twelfth in
every cycle, to 62 ps at cycle 49, while the mean VCTRL of a cycle fell from
1.251 V to 1.080 V and the fine code slewed down from 87 to 51 at about 0.75
codes a cycle. The ring ran fast for the whole run because VCTRL stood high
after the start and decayed with a time constant of about 160 ns (12
reference cycles).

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

3.4 Corner crossings (R1, R2)
-----------------------------

The short benches of every block were run once outside CI at four crossings
that the sign-off corners do not cover. Each crossing's header is the header
that ``signoff sim`` left in the bench's own tt run folder, with the FET
parameter and corner files set to the crossing's process, the res and cap
parameter and rescap files set to its res/cap corner, ``.temp`` set to its
temperature and ``.param vdd`` to its supply
(``tools/crossings.py``, which fails unless it finds each of these items
exactly once). The bench script then runs with the environment that
``signoff sim`` gives it and the tt run folder's netlist. ``make crossings``
runs the four benches at tt through ``signoff sim`` and then every crossing.
The following table gives the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Res and cap
   * - ss_cold
     - ss
     - -40 C
     - 1.71 V
     - high, as ss_hot
   * - ff_hot
     - ff
     - 125 C
     - 1.71 V
     - low, as ff_cold
   * - ss_rc_low
     - ss
     - 125 C
     - 1.71 V
     - low, opposite to ss_hot
   * - ff_rc_high
     - ff
     - -40 C
     - 1.89 V
     - high, opposite to ff_cold

The following table gives the figures of every run (schematic, ``make
crossings``, 42 CPU minutes for the four tt runs and the sixteen crossing
runs). A bench passes where it runs to its end and its figures meet the rows
or budgets of sections 2 and 3. The detector and replica figures have no
budget at a crossing, so they pass when the bench runs and are given for
comparison with tt.

.. list-table::
   :header-rows: 1
   :widths: 12 12 56 20

   * - Crossing
     - Bench
     - Figures
     - Pass or miss
   * - tt
     - dco
     - fmin 246.6 MHz, fmax 987.8 MHz, overlap 56.7 %, g ratio 1.46, pole
       6.6 ns
     - pass
   * - ss_cold
     - dco
     - stopped: the ring does not oscillate at 0.95 times the lowest DAC
       current. The same functions with the ring sweep started at 1.4 times
       that current (a scratch script, 5.1 CPU minutes): fmax 532.4 MHz at
       VCTRL 1.123 V, DAC current at codes 127/127 and 1.3 V 541.7 uA
     - miss (band_high)
   * - ff_hot
     - dco
     - fmin 629.3 MHz, fmax 1355.9 MHz, overlap 55.8 %, VCTRL at 600 MHz
       0.997 V, g ratio 1.46, pole 5.5 ns
     - miss (band_low)
   * - ss_rc_low
     - dco
     - fmin 576.3 MHz, fmax 1201.8 MHz, overlap 49.4 %, VCTRL at 600 MHz
       1.217 V, g ratio 1.37, pole 5.9 ns
     - miss (band_low)
   * - ff_rc_high
     - dco
     - stopped: the ring does not oscillate at 0.95 times the lowest DAC
       current
     - miss (lowest bands dead)
   * - tt
     - bbpd_skew
     - flip point 67.1 ps at DOFS 0, code 15, -0.73 ps trimmed, step 3.86 ps
     - pass
   * - ss_cold
     - bbpd_skew
     - 77.9 ps, code 10, 0.73 ps, step 5.26 ps
     - pass
   * - ff_hot
     - bbpd_skew
     - 67.1 ps, code 22, -0.73 ps, step 2.80 ps
     - pass
   * - ss_rc_low
     - bbpd_skew
     - 89.1 ps, code 20, -0.24 ps, step 3.81 ps
     - pass
   * - ff_rc_high
     - bbpd_skew
     - 50.0 ps, code 12, -0.73 ps, step 3.54 ps
     - pass
   * - ss_cold
     - erl_timing
     - right from -79 to 108 ps (reference not held). With SEL held, at
       205 to 497 ps, the next period held nine CK edges, and at 598 ps CK
       made one partial pulse. Least CK high 926 ps and low 504 ps, setup
       112 and 137 ps
     - miss (edge count)
   * - ff_hot
     - erl_timing
     - eight CK edges in every next period and no partial pulse at every
       lateness from -74 to 796 ps, least CK high 879 ps and low 413 ps,
       setup 294 to 361 ps
     - pass
   * - ss_rc_low
     - erl_timing
     - the same from -65 to 796 ps, least CK high 960 ps and low 502 ps,
       setup 109 to 189 ps
     - pass
   * - ff_rc_high
     - erl_timing
     - the same from -90 to 802 ps, least CK high 834 ps and low 366 ps,
       setup 339 to 422 ps
     - pass
   * - tt
     - dco_skew
     - replica against ring -0.07 ps rising and 0.96 ps falling, replaced
       edge -4.3 ps, ring pair 33.8 ps apart
     - pass
   * - ss_cold
     - dco_skew
     - -0.48 and 1.27 ps, -9.7 ps, 50.5 ps
     - pass
   * - ff_hot
     - dco_skew
     - 0.26 and -0.30 ps, 5.0 ps, -4.0 ps
     - pass
   * - ss_rc_low
     - dco_skew
     - -0.03 and 0.57 ps, -3.8 ps, 22.6 ps
     - pass
   * - ff_rc_high
     - dco_skew
     - -0.29 and 1.16 ps, -3.3 ps, 36.6 ps
     - pass

The detector and the replica path hold at every crossing. At ss_cold the
held period of a ring late by 0.2 to 0.5 ns is followed by a period of nine
CK edges. The likely cause, not yet shown, is the restart timer of
div_select, an RC on xhigh-poly that clears the count when CK stays high for
2.2 to 3.5 ns at the sign-off corners and is slowest at this crossing (cold,
res high). The first runs of erl_timing at ss_cold
stopped on two faults of the bench, given in the design failures log,
section 1.9. The DACs do not hold either. At the hot crossings the lowest band lies above 525 MHz, and at
ff_hot above 600 MHz, so the loop cannot reach its target there at all. At the
cold crossings the DAC current is too low for the ring: at ss_cold the top
band misses 675 MHz and at both the lowest codes leave the ring stopped. The
DAC current follows the bias core's constant-gm current, which rises steeply
with temperature because the core resistor is xhigh-poly (temperature
coefficient about -2.5e-3 /K in the kit's model) and the mobility falls,
while R_L, which takes most of the ring's current, is high-poly with a
coefficient of about +0.5e-3 /K. The mend attempted is recorded in the
design failures log, section 1.9, and the crossings stay in the pending list.

3.5 Correction sign (R14)
-------------------------

The loop_direction bench starts the closed transistor loop 10 fine codes fast
and then 10 codes slow of the loop's own lock code at the corner, with no
phase error, and checks that the fine code moves the right way over its first
four decisions. The lock code is the median fine code of the last 8 of 24
reference cycles of a settling run from the presets with no phase error, and
each start presets VCTRL at the operating point of its own code from the dco
bench's functions. The following table gives its figures (schematic, run
``signoff sim signoff/mdll.toml loop_direction --corner tt``, 21.3 CPU
minutes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast half
     - Slow half
   * - Lock code of the settling run (preset 87, span 1 over its last 8 cycles)
     - 85
     - 85
   * - Start code and VCTRL preset
     - 95, 1.078 V
     - 75, 1.076 V
   * - Fine codes of the first nine decisions
     - 95, 94, 94, 93, 92, 92, 92, 93, 93
     - 75, 74, 74, 73, 73, 73, 73, 74, 74
   * - Right way over the first four decisions
     - 1
     - 0

The settling run held its code within 85 and 86 from its fourth cycle on,
and its first four decisions also went down (87, 86, 86, 85), so the slow
half's wrong first moves are not an offset from the lock code. Both halves
moved down for four or five decisions and then up by one code, whichever side
of the lock code they started on. The start of every loop run makes the ring
early for its first cycles (the charge run of section 3.6 waits 0.23, 0.10
and 0.02 ns at its first three replaced edges when aimed at no wait). A
10-code offset moves the ring's edge by an estimated 30 ps a reference cycle
(about 3 ps a code from the fine range and the conductance ratio), less than
that start, and the filter slews at most about 0.75 codes a decision. The check in its present form therefore
cannot tell the correction sign, and it stays in the pending list
(loop_direction_slow). A start whose phase transient has died out, or runs
long enough to judge decisions after it, is needed. The earlier run of this
bench (presets of the tt loop run, offsets from the preset 87) moved 97 to 95
fast and 77 to 75 slow.

3.6 Held-code charge run (R19)
------------------------------

The charge bench holds the coarse and fine codes that the dco bench's
functions give for 600 MHz (the loop bench's presets) and runs the DACs,
bias, vctrl_cap, ring, mux, replica path, restorers, div_select, erl, bbpd
and outbuf of the loop deck (``bench/decks/charge.sp``). The logic is replaced
by held levels, each through a ``sky130_fd_sc_hd__buf_1`` as the register
would drive it, and the coarse units and their drivers are merged as in the
loop bench. The detector only loads its clocks here, with DOFS held at 16.
Ammeters sit in both DAC outputs, in the ring's VCTRL supply and in the
return of vctrl_cap. A probe run with the first reference edge 3 ns
after the ring's eighth edge gives the reference phase, and four runs of 16
reference cycles then make the ring wait 0, 1, 2 and 4 ns at its first
replaced edge, each run's measured wait correcting the phase of the next.

Every reference cycle, from one rising REF_CK edge to the next, is printed
with the wait at its replaced edge (the replaced cycle less the median of the
seven ring periods before it), the coarse and fine DAC currents, VBP, VBPC,
VBPF, the mean and peak VCTRL, the CK edges counted, the DAC charge, the
ring's own charge and the charge of vctrl_cap, and the same table is left in
the run folder as ``charge_waitNNNN.csv``. The ring's charge is compared
with the sum over its cycles of Q(V) at the cycle's mean VCTRL, where Q(V) is
(I - I_RL)/f from the ring runs of the same bench. That Q carries the replica
path's charge as I_rep/f, so N Q(V) stands for N Q(V) + Q_rep at 600 MHz.

The DAC current of a cycle is the channel current: the charge through the
ammeters plus the DAC output capacitance (from the AC run of the DAC bench in
the same run) times the VCTRL change over the cycle. The port current alone
also carries the charge that the drains give back as VCTRL falls after a
wait, which is not a change of the DAC current. dac_current_move_pct is the
largest less the smallest channel current over the 16 cycles, as a share of
their mean, at the worst wait (budget 0.5 %).

The following table gives the bench's figures at tt (schematic, run
``signoff sim signoff/mdll.toml charge --corner tt``, 17.1 CPU minutes, coarse
code 53 and fine code 87, VCTRL preset 1.077 V, DAC output capacitance
1.35 pF). The waits are those of the first two replaced edges, and the bias
moves are the largest less the smallest cycle mean over the 16 cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - wait 0 ns
     - wait 1 ns
     - wait 2 ns
     - wait 4 ns
   * - Waits at the first two replaced edges
     - 0.23, 0.10 ns
     - 0.97, 0.32 ns
     - 1.93, 0.62 ns
     - 3.90, 1.02 ns
   * - Peak VCTRL
     - 1.093 V
     - 1.097 V
     - 1.125 V
     - 1.174 V
   * - DAC channel current, mean
     - 587.24 uA
     - 587.23 uA
     - 587.19 uA
     - 587.15 uA
   * - Channel current move (dac_move_pct)
     - 0.049 %
     - 0.053 %
     - 0.161 %
     - 0.254 %
   * - Port current move, without the capacitance term
     - 0.088 %
     - 0.075 %
     - 0.470 %
     - 1.187 %
   * - VBP, VBPC and VBPF move
     - 0.002, 0.04, 0.007 mV
     - 0.001, 0.09, 0.010 mV
     - 0.004, 0.16, 0.017 mV
     - 0.004, 0.30, 0.033 mV
   * - Eight CK edges in every cycle
     - yes
     - yes
     - yes
     - yes
   * - Ring charge against N Q(V), 16 cycles
     - +0.33 %
     - +0.05 %
     - +0.05 %
     - +0.08 %
   * - Ring charge against N Q(V), worst cycle
     - +0.43 %
     - -3.81 %
     - -2.00 %
     - -3.89 %

dac_current_move_pct is 0.254 % at tt, within the 0.5 % of the plan. In every
run the channel current is 587.26 uA from the fourth cycle on and the
smallest value is that of the first cycle (585.79 uA at the 4 ns wait, while
the mean VCTRL of that cycle is 36 mV above its settled value). VBP moves by
at most 0.004 mV and VBPC by 0.30 mV, and the DAC's DC output conductance is
about 1 uS (0.21 uA from 0.9 to 1.1 V in the same run), so neither the held
bias nor the output conductance accounts for the 1.5 uA. The port current
moves by 1.19 % at the 4 ns wait because the DAC drains give back 113 fC as
VCTRL falls by 83 mV in the first cycle. With the held codes the ring
settles to a wait of -0.007 ns, that is with the reference edge 7 ps ahead of
the ring's own edge, so a loop that nulled the wait would settle a few codes
above the preset of 87, where the held-code loop bench came to about 80. The ring's charge over the 16 cycles agrees
with N Q(V) within 0.33 %. Single cycles after a wait are off by up to 3.9 %,
because the ring cycle that holds the wait straddles the reference edge that
bounds the window, so part of its charge is counted in the cycle before.

The same bench at ss_hot (run ``signoff sim signoff/mdll.toml charge
--corner ss_hot``, 13.6 CPU minutes, codes 29 and 63, VCTRL preset 1.217 V,
DAC output capacitance 1.33 pF) gives the figures of the following table.

.. list-table::
   :header-rows: 1

   * - Figure, ss_hot
     - wait 0 ns
     - wait 1 ns
     - wait 2 ns
     - wait 4 ns
   * - Waits at the first two replaced edges
     - 0.14, 0.18 ns
     - 0.98, 0.39 ns
     - 1.96, 0.64 ns
     - 3.94, 1.00 ns
   * - Peak VCTRL
     - 1.237 V
     - 1.243 V
     - 1.266 V
     - 1.304 V
   * - Channel current move (dac_move_pct)
     - 0.120 %
     - 0.087 %
     - 0.272 %
     - 1.078 %
   * - Port current move
     - 0.282 %
     - 0.203 %
     - 0.779 %
     - 2.124 %
   * - VBP and VBPC move
     - 0.002, 0.18 mV
     - 0.020, 0.36 mV
     - 0.046, 0.63 mV
     - 0.099, 1.27 mV
   * - Ring charge against N Q(V), 16 cycles
     - +0.17 %
     - -0.15 %
     - -0.15 %
     - -0.13 %

dac_current_move_pct is 1.078 % at ss_hot, beyond the 0.5 % budget, at the
4 ns wait only. The channel current of the first cycle is 584.0 uA against
577.8 uA from the third cycle on, while VCTRL peaks at 1.304 V. That is where
the coarse cascodes leave saturation at ss_hot (design failures log, section
1.3). The likely cause, not yet shown, is that the DAC's inner nodes then
follow VCTRL and give back more charge than the 1.33 pF taken at 1 MHz and
1.1 V accounts for. Every cycle kept eight CK edges, and the current is back within 0.01 % by the third cycle. With the held
codes the ring settles 53 ps early at ss_hot, on the same side as the loop's
lock code at ss_hot, 29 codes below the preset (section 1.3).

At ff_cold (run ``signoff sim signoff/mdll.toml charge --corner ff_cold``,
18.5 CPU minutes, codes 71 and 87, VCTRL preset 0.976 V, DAC output
capacitance 1.49 pF) dac_current_move_pct is 0.470 %, within the budget. The
channel current moves by 0.046, 0.050, 0.205 and 0.470 % at the waits of
0.25, 0.95, 1.92 and 3.90 ns (port current 0.044, 0.043, 0.346 and 0.945 %),
VCTRL peaks at 1.063 V, VBP moves by at most 0.004 mV and VBPC by 0.26 mV,
every cycle keeps eight CK edges, and the ring's charge over the 16 cycles
agrees with N Q(V) within 0.25 %.

At tt the held DAC current therefore settles within three reference cycles
of a 4 ns wait, and the slow fall of the loop's fine code at tt (section 1.3)
is not the held bias settling from a held start. A scratch copy of the deck
that loads the fine code at 0.2 ns, as the loop deck's RSTN edge does, shows
the cause (design failures log, section 1.9). The full-deck loop of section
1.5, whose coarse lines come up late, settles far more slowly.
