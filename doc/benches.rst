=====================
MDLL bench record
=====================

1. Closed loop on transistors
=============================

1.1 Run
-------

The loop bench (``bench/mdll_bench.py loop``) first measures what the lock
needs from the blocks at the corner. The DAC currents are taken at DC at five
VCTRL values, the ring's frequency and VCTRL at eight supply currents with the
reference running, and the coarse code nearest 600 MHz at fine code 64 is taken
where the DAC current meets the ring's own current. The DOFS code comes from
the detector's skew sweep. The whole transistor deck (``bench/decks/loop.sp``)
then starts from these codes, with VCTRL preset and the first reference edge a
quarter of a reference period (3.333 ns) after the ring's eighth edge, and runs
for 48 reference cycles at a time step of at most 1/50 of a ring period. The
fine-loop filter runs from its RTL through d_cosim in Icarus, and every logic
output reaches the analog blocks through a ``sky130_fd_sc_hd__buf_1``. REF is
driven through 50 ohm with 100 ps edges and OUTCLK drives the 0.3 pF lane load.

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

The loop does not hold lock yet (the design failures log, section 1.6, gives
the cause). The run of ``signoff run signoff/mdll.toml`` on a clean clone gave
at ss_hot: locked 0, peak replaced-cycle error 1325 ps over the last 16
cycles, mean period error 0.017 %, fine-code span 11 codes around a median of
28.5, from coarse code 48, fine code 59 and DOFS code 17, with VCTRL rising
from its preset 1.217 V to 1.31 V and falling back only as the fine code ran
down (75 CPU minutes). The same run gave at tt: locked 0, peak replaced-cycle
error 1614 ps, mean period error 0.055 %, fine-code span 11 codes around a
median of 32.5, from coarse code 45 and fine code 63. The run at ff_cold had
not ended when this was written.

1.4 Bring-up
------------

The loop was first closed with every analog block replaced by its behavioural
stand-in from ``model/`` and then with eight of the eleven blocks as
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
the ring's frequency and VCTRL at eight supply currents, with the reference
running and SEL low, because the input stage and replicas draw part of the
VCTRL current in the loop. Every band is then the frequency where the DAC
current of a code meets the ring's own I(VCTRL). The following table gives its
figures at the three corners (schematic, runs ``signoff sim signoff/mdll.toml
dco --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Lowest band at fine code 0 (fmin)
     - 307.1 MHz
     - 305.6 MHz
     - 320.7 MHz
     - at most 525 MHz
   * - Highest band at fine code 127 (fmax)
     - 960.8 MHz
     - 892.6 MHz
     - 1048.0 MHz
     - at least 675 MHz
   * - Least overlap of adjacent bands, share of the fine range
     - 65.0 %
     - 64.4 %
     - 64.4 %
     - at least 33.34 %
   * - Largest coarse step
     - 8.2 MHz
     - 7.7 MHz
     - 8.4 MHz
     -
   * - Smallest fine range
     - 10.8 MHz
     - 9.0 MHz
     - 12.5 MHz
     -
   * - CPU minutes
     - 3.8
     - 3.7
     - 5.2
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

3.2 SEL timing (R4)
-------------------

The erl_timing bench drives div_select and erl (with the detector as a load)
from clocks that stand for the ring: CK at the ring period, PRE_CK two stage
delays later and REFR_CK at the replaced edge. It measures the margin from the
previous falling PRE_CK edge to SEL rising, from SEL rising to the replaced
edge, and from SEL falling to the next falling PRE_CK edge. The ring periods of
1.642 ns and 1.692 ns stand for the two ends of the fine range (+-1.5 %). The
runs used the deck body through the bench script with the corner's header and
a netlist that held bbpd, because the bench's cell list lacked it then; the
list has since been corrected. Every run gave four SEL pulses in the right
order. Figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring period
     - Rise margin
     - Setup to replaced edge
     - Clear margin
   * - ss_hot
     - 1.6667 ns
     - 407 ps
     - 424 ps
     - 469 ps
   * - ss_hot
     - 1.642 ns
     - 407 ps
     - 412 ps
     - 457 ps
   * - ss_hot
     - 1.692 ns
     - 407 ps
     - 437 ps
     - 482 ps
   * - ff_cold
     - 1.6667 ns
     - 263 ps
     - 569 ps
     - 614 ps
   * - ff_cold
     - 1.642 ns
     - 263 ps
     - 557 ps
     - 602 ps
   * - ff_cold
     - 1.692 ns
     - 263 ps
     - 582 ps
     - 627 ps

The margins are measured at the restorer outputs. At the mux inputs the edges
come about 100 ps earlier, so the setup and clear margins there are about
100 ps smaller. Each run took 0.7 to 0.8 CPU minutes.

3.3 Replica against ring edges (R13)
------------------------------------

The dco_skew bench runs the ring at about 590 MHz from a bench current and
passes one reference edge through the input stage and the two replicas. It
compares the replica stage delay with the ring stage delay and the edges at
the two mux inputs. A positive skew means the replica path is slower. The
following table gives its figures (schematic, runs
``signoff sim signoff/mdll.toml dco_skew --corner tt`` and ``--corner
ss_hot``, 0.2 CPU minutes each).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Ring stage delay
     - 285.0 ps
     - 291.4 ps
   * - Replica stage delay
     - 266.9 ps
     - 290.5 ps
   * - Input stage delay
     - 219.9 ps
     - 249.9 ps
   * - Skew, rising edge
     - -36.3 ps
     - -1.7 ps
   * - Skew, falling edge
     - +69.6 ps
     - +85.5 ps
   * - Rise time, REFR_P against PRE_P
     - 197 ps against 221 ps
     - 212 ps against 196 ps

The replica path is not matched to the ring within the 6 ps that the budget
gives it. The loop removes the static part of this skew, because the detector
compares the two edges at the mux inputs, so what remains in the replaced
cycle is the difference in edge shape through the mux and the restorers. That
remainder is measured by the loop run and, with mismatch, by the edge bench
when it is built.

3.4 Ring speed and DAC headroom at the cold slow crossing (R1)
--------------------------------------------------------------

The dco bench was run once outside CI at ss process, -40 C and 1.71 V, with
the res and cap corner of ss_hot (high). The header was the ss_hot header with
only the temperature changed, and the run was ``bench/mdll_bench.py dco``
with that header and the dco bench's netlist. Figures are from the schematic
(4.8 CPU minutes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Highest band at its highest fine code (fmax)
     - 758.4 MHz
   * - VCTRL at which the ring reaches 750 MHz
     - 1.275 V (interpolated between 1.246 V and 1.356 V)
   * - Least Vds - Vdsat of a DAC unit at VCTRL 1.30 V
     - 0.113 V (fine MSB), 0.118 V (coarse unit)
   * - Lowest band at its lowest fine code
     - 201.9 MHz
   * - Least band overlap
     - 65.4 %

The first run of this crossing, with 31 static units, gave 748.6 MHz, because
the DAC ran out of current before the ring did. The static unit was widened to
34 units and the crossing run again.

3.5 Correction sign (R14)
-------------------------

The loop_direction bench starts the closed transistor loop 10 fine codes fast
and then 10 codes slow, with no phase error, and checks that the fine code
moves the right way over its first four decisions. Only the fast half was run
to its end (``signoff sim signoff/mdll.toml loop_direction --corner tt``,
stopped during the slow half to free the machine for CI). In the fast half,
with coarse code 45 and fine code 73, EARLY was high and the fine code read
73, 72, 72, 72 and 72 over the first five reference cycles, so the correction
has the right sign. The ring itself ran away in the same run, as the design
failures log describes (section 1.6, attempt 2). The slow half has not been
run.
