=====================
MDLL bench record
=====================

Every bench of the MDLL is run by ``signoff sim`` under its name in the
sign-off configuration (``signoff sim signoff/mdll.toml NAME --corner
CORNER``). Each section below gives one bench's method and criterion and one
table of its current figures, with the run that made them and whether they
come from the schematic (junction areas and estimated wire loads) or from the
model. The dco is drawn (MDLL dco layout), and every bench simulates its
extraction with the other blocks as schematic, unless a table says
otherwise.
Earlier results of every bench are kept as attempts in the MDLL design
failures log.

Within one sign-off run the corner runs that several benches need (the DAC
table, the ring curve, the detector's trim sweep, the DCAL search and the
held bias) are made once, by the first bench that asks, and read by the
others (``bench/shared_runs.py``). A bench that reads one prints a line
``# shared: NAME at CORNER read from ...`` naming the folder of the bench
that ran it. Every simulator process also takes one of as many core tokens
as the machine has cores, so benches and their own parallel runs never load
the machine past its cores. ``make signoff`` starts every bench run of the
sign-off at once (``signoff run -j 48``), and the tokens share the cores, so
the loop and closing runs, the longest, need not wait for the last edge
sample. An edge sample holds its token for the whole sample and nothing
waits on it, so it takes a free token only while no other run waits for
one.

1. Tuning range (dco)
=====================

The dco bench measures the DAC unit currents at DC at five VCTRL values and
the ring's frequency, VCTRL and R_L current at eight supply currents, with the
reference running, SEL low and vctrl_cap in its run state, because R_L and the
replica path draw part of the VCTRL current in the loop. Ring-curve points
that do not run on their own (stopped, or below 1.5 times the reference
frequency) are left out at the low end, and at least four contiguous top
points must remain. The same ring curve serves the dco, model and loop
benches. Every band of the table is the frequency where the DAC current of a
code meets the loaded ring's own I(VCTRL). A band below the lowest running
ring point is counted apart, and the table's fmin is then not defined.

The band rows are judged on five short driven transients, in which the bias,
both DACs and vctrl_cap drive a free VCTRL into the ring (50 steps a ring
cycle, KLU). They are run at the codes 0/0 and 127/127 and, at the table's
least-overlap band w, at w/0, w/127 and w+1/0. Code 0/0 starts from the
lowest running ring point. VCTRL must settle within 1 mV between the two
measured reference periods (driven_settle_mv). A driven code whose ring
stops prints no figure, so the row that needs it is left unmeasured and
fails, while the other driven figures are still printed. Any other
simulation failure stops the bench. The table's figures are printed beside
them (fmin_table_mhz and the like). From the same runs the
bench takes, at the code pair nearest 600 MHz, the free-running and locked
conductances and the locked VCTRL pole, with C_V from an AC run at 1 MHz of
the DACs, vctrl_cap and the held ring.

The following table gives the bench's figures at the three corners
(extracted dco with shielded lanes, the other blocks schematic, the bench
``dco`` of a clean-clone sign-off run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit or budget
   * - Lowest band at fine code 0 (band_low, driven 0/0)
     - 228.31 MHz
     - 360.69 MHz
     - 119.76 MHz
     - at most 525 MHz
   * - Highest band at fine code 127 (band_high, driven 127/127)
     - 820.33 MHz
     - 863.68 MHz
     - 784.93 MHz
     - at least 675 MHz
   * - Least overlap of adjacent bands, share of the fine range
       (band_overlap, driven at band w)
     - 53.74 %
     - 53.56 %
     - 55.85 %
     - at least 33.34 %
   * - fmin, fmax and overlap from the table
     - 227.44 MHz, 821.34 MHz, 51.91 %
     - 360.50 MHz, 860.79 MHz, 50.79 %
     - not defined, 784.68 MHz, 51.85 %
     -
   * - Least-overlap band w
     - 44
     - 122
     - 44
     -
   * - Largest coarse step (coarse_step_max_mhz)
     - 5.78 MHz
     - 5.26 MHz
     - 6.04 MHz
     -
   * - Smallest fine range (fine_range_min_mhz)
     - 7.92 MHz
     - 5.72 MHz
     - 9.14 MHz
     -
   * - VCTRL settling between the measured periods (driven_settle_mv)
     - 0.059 mV
     - 0.290 mV
     - 0.129 mV
     - within 1 mV
   * - VCTRL at 600 MHz (vctrl_lock_v)
     - 1.039 V
     - 1.168 V
     - 0.940 V
     -
   * - Free-running conductance g_free
     - 1141.7 uS
     - 1011.9 uS
     - 1294.8 uS
     -
   * - Locked conductance g_lock
     - 674.3 uS
     - 604.0 uS
     - 772.9 uS
     -
   * - Ratio g_free / g_lock
     - 1.693 (missed)
     - 1.675 (missed)
     - 1.675 (missed)
     - at most 1.5
   * - C_V at the preset codes
     - 3.636 pF
     - 3.860 pF
     - 3.581 pF
     -
   * - Locked VCTRL pole C_V / g_lock
     - 5.39 ns
     - 6.39 ns
     - 4.63 ns
     - at most 10 ns
   * - CPU minutes under the sign-off's load
     - 11.4
     - 10.8
     - 13.0
     -

At ff_cold the lowest ring-curve point (357 uA) runs at only 85.5 MHz, kicked
by the reference, and is left out, and bands 0 to 9 lie below the lowest
running ring point, so the table's fmin is not defined there. band_low comes
from the driven run at code 0/0. The doubled ring draws a larger share of the
VCTRL current than R_L, so the ratio of free-running to locked conductance
rose from 1.39 to 1.42 on the schematic to 1.67 to 1.69, over its budget; R_L
and the DAC scaling are not yet redone for the drawn ring. The earlier
figures of this bench are given in the MDLL design failures log, section 22.
The ratio of the extracted ring's frequency to the bare schematic's (every
wire load removed) at the same supply current is given in section 9.

The coarse bands at tt are drawn below (made by ``make tuning``).

.. image:: img/tuning_tt.png

2. Closed loop (loop)
=====================

2.1 Method
----------

The loop bench first measures what the lock needs from the blocks at the
corner. The DAC currents are taken at DC at five VCTRL values, the ring's
frequency, VCTRL and R_L current at eight supply currents with the reference
running, and the coarse code nearest 600 MHz at fine code 64 is taken where
the DAC current meets the loaded ring's own current, then the fine code
nearest 600 MHz at that coarse code. The DOFS code comes from the DCAL
search of the edge bench (section 3.1) on the same corner's netlist. The ring curve leaves out its low-end points that do not run,
as in the dco bench (section 1). Ki and the filter latency are read from the
RTL's reset values (8/16 and one cycle). FAST is driven high through a kit
buffer, and VBP starts from the operating point. The whole transistor deck
then starts from these codes with VCTRL preset and runs for 48 reference cycles at a time step of at most 1/50
of a ring period, with reltol 1e-3. The fine-loop filter runs from its RTL
through d_cosim in Icarus, and every logic output reaches the analog blocks
through a ``sky130_fd_sc_hd__buf_1``. REF is driven through 50 ohm with
100 ps edges and OUTCLK drives the 0.3 pF lane load.

The coarse code is held for the whole run, so the bench builds a held-code
copy of the deck. The 53 or so coarse units that are on are one scaled copy
of the unit cell, the units that are off another, and likewise their kit-cell
drivers. Every element of a copy is multiplied by the count, which is exact
for the schematic, and the transient is solved with KLU. The merged lines
take the preset register level through 1 kohm from the operating point on,
and the RTL's own decode of the held code (its T0 and T126 outputs) is
checked at every reference edge after the first, so a wrong decode fails the
run. The ring starts with every node at a rail, and erl and div_select are
held in reset by ERL_EN and RSTB until 6.5 ring periods. div_select counts the
seventh rising edge as a replaced one, so the fifteenth is the first replaced
edge and waits for the first reference edge, a quarter of a reference period
(3.333 ns) late. The filter loads its preset
code on an RSTN edge at 0.2 ns and leaves reset after the first reference
edge. After the transistor run the bench fits the real-number model at the
same corner and runs it from the same start (section 4.5).

2.2 Lock criterion
------------------

The figures are computed from the waveforms of CK (the restored ring clock),
SEL, REF_CK and the fine-code bits. Edges are the crossings of VDD/2,
interpolated between time points. The replaced edge of a reference cycle is
the first rising CK edge after SEL rises, and the replaced cycle runs from
the rising CK edge before it to the replaced edge. Its error is its length
less 1/600 MHz. The fine code of a cycle is sampled half a reference period
after the rising REF_CK edge.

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

The bench splits each replaced cycle's error into four measured terms and
prints them for every replaced edge and as means over the window. The
detector skew is the PRE_CK rise nearest the REFR_CK rise that launched the
replaced edge, less that REFR_CK rise. The mux difference is the replaced
edge less that REFR_CK rise, less the mean of CK less the PRE_CK rise before
it over the four own edges ahead of the replaced one. The eighth cycle is the
ring's own eighth cycle, which ends at that nearest PRE_CK rise and is not
passed by the mux, less the mean of the seven own CK cycles before the
replaced edge, and the own mean is that mean less 1/600 MHz. The error is
then the own mean plus the eighth cycle plus the mux difference less the
detector skew, to within the spread of the own CK delays (known-answer tests
in bench/tests/test_measure.py).

2.3 Result
----------

The following table gives the loop bench's figures on the present design,
with the lanes shielded, SEL and SELB from one stage and erl stopping the ring
on OFF, Ki 8/16 read from
the RTL and DOFS from the DCAL search (extracted dco, other blocks
schematic, the bench ``loop`` of a clean-clone sign-off run of the present
design). The four terms are means over the last 16 cycles
(section 2.2).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - locked
     - 1
     - 1
     - 1
   * - Settling cycle count
     - 17
     - 9
     - 7
   * - Peak replaced-cycle error, last 16 cycles
     - 15.25 ps
     - 14.40 ps
     - 6.75 ps
   * - Fine-code span, last 16 cycles
     - 3
     - 3
     - 3
   * - Fine-code median, last 16 cycles
     - 73
     - 39.5
     - 62
   * - Detector skew
     - +0.56 ps
     - -3.44 ps
     - +1.95 ps
   * - Mux difference
     - -11.73 ps
     - -4.60 ps
     - +9.21 ps
   * - Eighth cycle less the own mean
     - -2.36 ps
     - +12.89 ps
     - -13.18 ps
   * - Own mean less 1/600 MHz
     - +1.71 ps
     - -1.57 ps
     - +0.55 ps
   * - VCTRL pattern over the reference cycle, peak to peak (vctrl_pattern_mv)
     - 4.08 mV
     - 4.35 mV
     - 3.79 mV
   * - Coarse code
     - 73
     - 51
     - 87
   * - Fine preset
     - 83
     - 55
     - 74
   * - DOFS code
     - 14
     - 16
     - 14
   * - VCTRL preset
     - 1.039 V
     - 1.167 V
     - 0.940 V
   * - Supply current
     - 1.969 mA
     - 1.957 mA
     - 2.057 mA
   * - Model agreement on the 24-code reference step (section 4.5)
     - 5.73 %
     - 7.29 %
     - 7.81 %
   * - CPU minutes of the bench, with the step run
     - 36.5
     - 27.5
     - 40.5

On the drawing before these changes the loop missed lock at tt and ff_cold
(peak 37.84 and 28.93 ps), with +23.65 and +17.45 ps in the eighth cycle.
The shields alone took tt to 30.59 ps, and SEL and SELB from one stage alone
to 5.89 ps (MDLL design failures log, sections 28 and 29). The VCTRL pattern
is that of section 30 there. The lock transient in
``doc/img/lock_transient.png`` (``make plot``) was taken with the first
detector (MDLL design failures log, section 4).

The ff_cold loop was also run once at reltol 1e-4 on the design before the
DCAL search and the tripled bleed, beside the same design at reltol 1e-3. The
following table gives both (schematic, the loop bench with the deck's option
line changed in a copy, and ``signoff sim signoff/mdll.toml loop --corner
ff_cold``).

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3
     - reltol 1e-4
   * - locked, settling cycles
     - 1, 7
     - 1, 7
   * - Peak replaced-cycle error
     - 15.79 ps
     - 17.58 ps
   * - Detector skew
     - +1.35 ps
     - +0.68 ps
   * - Mux difference
     - -13.40 ps
     - -13.57 ps
   * - Eighth cycle less the own mean
     - -1.71 ps
     - -3.39 ps
   * - Own mean less 1/600 MHz
     - +1.76 ps
     - +2.06 ps
   * - CPU minutes
     - 14.6
     - 22.6

The terms agree within 2 ps, so the loop deck stays at reltol 1e-3.

2.4 Loop closed by the logic (closing)
--------------------------------------

The closing bench (``python3 bench/closing.py``, bench ``closing``) runs the
same transistor deck as the loop bench, but closed by mdll_logic itself
through d_cosim, with every logic output through a kit buffer on a supply of
its own, so that the analog supply current is read alone. A bench-only
wrapper (``bench/closing_logic.sv``) loads the logic's registers as a
finished calibration leaves them: the sequencer in CALIBRATE with the hold
switch closed and FAST high, the calibration in its last state, fine code 64,
TRIM 7, the code that the gain trim ends on at every corner in the model
bench, DOFS from the DCAL search, and the coarse code nearest 600 MHz at fine
code 64 with TRIM 7's fine LSB, from the dco tables, which stand in for the
band search's counts. From the REF_CK edge that reports done, the logic acts
alone: it sends its restart (OFF high for one reference period), raises
ERL_EN, freezes the filter for 8 cycles and tracks.

The bench has two starts. In the preset start the ring runs free from its
operating point at the preset VCTRL, and the first REF_CK edge reports done.
It has four runs, whose reference starts a quarter ring period apart. The
first tracks for 80 reference cycles after the closing, takes START low for
4 cycles and runs 12 cycles after START rises. The other three end 12 cycles
after the closing. In the free start, at the first phase, the wrapper holds
the calibration without done for 28 REF_CK edges, so the ring runs free at
the codes until VCTRL and VREP have settled, as after the band search's last
count; the logic then closes the loop, and the run tracks for 80 cycles and
ends after START falls.

CK edges are counted in windows that start 0.75 ns after each reference edge,
between the ring's seventh own edge and the replaced edge. locked is 1 when
the first run has LOCK high at the last reference edge before START falls and
eight CK edges in each of the 16 cycles before it, and each other run has
eight CK edges in each of its last 8 cycles; free_locked is the first test on
the free start. period_error_pct is the worst CK period error over the 16
cycles before START falls, and replaced_cycle_ps the worst replaced-cycle
error there (the first CK edge after each SEL rise less the CK edge before
it, less T0), each the worse of the first run and the free start.
off_ring_mhz is the ring frequency from one reference period after OFF rises
to OFF's fall, and off_supply_uw the analog supply power over the whole
reference periods of that window. wake_error_pct is the worst CK period error
from the 8th to the 12th reference cycle after START rises, with the cycles
of the model's wake_error. The bench prints the fine code 6.7 ns after every
REF_CK edge and the error of every replaced cycle.

The following table gives the figures (extracted dco with the other blocks
schematic, runs ``signoff sim signoff/mdll.toml closing --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - locked, runs with eight CK edges in each judged cycle (closing_lock)
     - 1, 4 of 4
     - 1, 4 of 4
     - 1, 4 of 4
   * - free_locked (closing_free_lock)
     - 1
     - 1
     - 1
   * - LOCK rises, reference cycles after TRACK, preset and free start
     - 43, 43
     - 67, 67
     - 47, 52
   * - Fine code over the 16 cycles before START falls, preset and free start
     - 60 to 63, 59 to 63
     - 29 to 32, 30 to 33
     - 51 to 56, 52 to 55
   * - Free ring at fine code 64, 16 cycles before the closing (free_ring_mhz)
     - 600.8 MHz
     - 603.1 MHz
     - 601.6 MHz
   * - CK edges in the cycles from the closing, every phase
     - 8, 4 or 5, 0, then 8
     - 8, 4 or 5, 0, then 8
     - 8, 4 or 5, 0, then 8
   * - Worst period error, 16 cycles before START falls, preset and free
       start (closing_period at most 1 %)
     - 0.886 %, 0.9999 %
     - 0.778 %, 0.922 %
     - 0.737 %, 0.603 %
   * - Replaced-cycle error over those cycles, preset and free start
       (closing_replaced at most 25 ps)
     - -14.8 to -5.8 ps, -16.7 to -6.3 ps
     - +6.3 to +13.0 ps, +8.2 to +15.4 ps
     - -12.3 to +1.1 ps, -8.3 to -1.7 ps
   * - Off-state ring frequency (off_ring_mhz)
     - 0 MHz
     - 0 MHz
     - 0 MHz
   * - Off-state analog supply power (off_supply_uw)
     - 1516.1 uW
     - 1199.6 uW
     - 1883.7 uW
   * - Wake error, cycles 8 to 12 after START rises (wake_error_pct)
     - 6.417 %
     - 5.432 %
     - 6.838 %
   * - Coarse code, DOFS code
     - 73, 14
     - 51, 16
     - 87, 14
   * - CPU minutes of the bench, the three corners run at once
     - 43.9
     - 35.0
     - 51.5

From the settled free ring the loop locks as from the preset, with the same
fine codes from the closing on at tt and ss_hot, because the restart stops
the ring and the reference starts it again in both. The ring stops in the
restart and waits for the reference, so the four phases give the same edge
counts and none gives a first replaced edge late (the late ring is run by
erl_timing, section 7.2). The fine code first slews down at the filter's
acquisition step of 2 codes a cycle, past its lock code by about 7 codes at
ss_hot, where the lock code lies 33 codes below 64, and then climbs at the
nominal step, so LOCK rises 67 cycles after TRACK there. The period error
over the 16 cycles before START falls is the replaced cycle's: its offset
(about -11 ps at tt) and the filter's limit cycle, at about 3.4 ps a code at
TRIM 7 (the model's locked fine step of 153 kHz at tt, section 4.4), give
0.9999 % at tt in the free start, at closing_period's limit; the replaced
cycle's offset is that of replaced_error (section 3.2). Started from VCTRL at
1.6 V instead, the loop does not lock in 80 cycles, because VCTRL's fall
displaces VBP (MDLL design failures log, section 36). The off-state draws
1516.1 uW at tt against the 50 uW of power_off: the ring is stopped, but the
regulator inside the dco has no enable and VCTRL and VREP sit at VDD, and the
rest of the current has not been split by source. The wake misses its 1 %
because VREP comes back from VDD far more slowly than VCTRL (MDLL design
failures log, section 33).

2.5 Power-up and offset search (powerup)
---------------------------------------

The powerup bench (``python3 bench/powerup.py``, bench ``powerup``) runs the
closing bench's transistor blocks from the logic's reset, through d_cosim
with a bench-only wrapper (``bench/powerup_logic.sv``) that loads nothing:
mdll_logic starts from its reset levels, START rises a quarter period after
the fourth reference edge, and the logic raises EN and RUN, lowers OFF,
closes the hold switch, waits and runs the whole DOFS search on its own
cycle counts. The held bias nodes VBP, VBPC and VBPF start at VDD, where the
supply ramp leaves them, and the ring's nodes at the rails while OFF stops
it. The coarse code stays at its reset value, 64, so the coarse DAC is
merged as in the loop bench. The run ends six cycles after the last offset
decision, which the bench takes from the RTL's constants (RECLOSE,
BIAS_SETTLE, REFRESH, DOFS_WAIT, DOFS_VOTES). The largest time step is T0/20:
with DCAL high one REFR_CK edge reaches both detector inputs, so no figure
rests on edge timing.

For each trial code the bench counts the REFR_CK rises in each of the 32
reference cycles of its vote and the EARLY votes. refr_missing is the
number of vote cycles, of the 160, without exactly one REFR_CK rise, and
dofs_error_codes the distance of the DOFS code that the search ends on from
the code of the shared DCAL search at the same corner, which starts with
the bias at its operating level and one decision a trial. The rows are held
at tt and at ss_hot, where the held bias settles slowest; ff_cold is given
from one run.

The following table gives the figures (extracted dco with the other blocks
schematic, runs ``signoff sim signoff/mdll.toml powerup --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - DCAL rises, reference cycles after START
     - 421.8
     - 421.8
     - 421.8
   * - VBP, VCTRL and VREP at the first vote
     - 0.775, 1.011, 1.013 V
     - 0.830, 1.221, 1.223 V
     - 0.762, 0.879, 0.880 V
   * - Trial codes and EARLY votes of 32
     - 16: 0, 8: 32, 12: 32, 14: 32, 15: 0
     - 16: 0, 8: 32, 12: 32, 14: 32, 15: 0
     - 0.762, 0.879, 0.880 VOTES
   * - Vote cycles without exactly one REFR_CK rise (refr_missing)
     - 0 of 160
     - 0 of 160
     - 0 of 160
   * - DOFS at the end of the search, DCAL search's code
     - 14, 14
     - 14, 16 (missed)
     - 14, 14
   * - Ring frequency during the search
     - 559.8 MHz
     - 653.9 MHz
     - 488.1 MHz
   * - CPU minutes of the bench, three corners run at once
     - 52.4
     - 40.7
     - 56.1

The DACs and the replica path are biased at every vote: every reference
cycle of the search brings one REFR_CK edge, and the votes of each trial
are unanimous. At ss_hot the search ends two codes below the shared DCAL
search: at trial 16 the power-up's 32 decisions are all late, while the
DCAL search's one decision there is early. The DCAL search on the same
netlist gives 16 at a largest time step of T0/50 and of T0/20 alike, so the
step does not explain it; what separates the two runs at ss_hot (the bias
reached from VDD against the edge deck's start, the DOFS lines driven by
kit buffers against sources) has not been found, and powerup_dofs stands in
the pending list. Before the change (wait 0, tt) the search voted with no
REFR_CK edge in 85 of its 160 cycles and ended on DOFS 28 (MDLL design
failures log, section 35).

3. Replaced edge (edge)
=======================

3.1 Method
----------

The edge bench holds refbuf, the dco with its three restorers, div_select,
erl, bbpd, outbuf with the 0.3 pF lane and vctrl_cap. The ring is fed by the
real fine DAC and by one copy of the coarse unit cell at the held code, both
on the bias block, which is exact for the schematic. Two 0 V sources in the
DAC outputs read the coarse and fine currents. The calibration, the
pinned runs and the free runs of a sample go through one ngspice process fed
through its pipe,
so every step sees the same mismatch draw, and the deck is parsed again when
the coarse code changes. Runs use KLU at 50 steps a ring cycle. A sample runs
in three steps:

1. DOFS calibration. With DCAL high, ERL_EN low and the codes at 64, REF
   passes refbuf, the replica path and its restorer, and the bbpd's DCAL
   selectors put REFR_CK on both comparator inputs. A binary search from
   code 16, bit 4 first, keeps a bit whose decision is EARLY, after two
   settling reference edges. The sequencer votes 32 times a trial, but the
   transient has no noise, and every trial of the earlier four-vote searches
   was unanimous, so one decision stands for the vote. The ring runs free,
   because no pin of the blocks stops it while the reference passes the
   replica path.
2. Pinned runs. VCTRL is held through a 1 ohm pin with edge replacement on,
   starting from the loop bench's coarse code and VCTRL preset at the corner
   (73 and 1.039 V at tt, 51 and 1.167 V at ss_hot, 87 and 0.940 V at
   ff_cold). The levels find the coarse code, the pair of adjacent fine codes
   whose decisions differ and the balance VCTRL, with a bracket aimed at 5 ps
   and up to 6 levels. The load and g_lock come from a least-squares line
   through every pinned level.
3. Free runs. Each run holds one fine code at the coarse code of the pinned
   runs, in the same ngspice process, parsed again so that no run depends
   on the one before it. VCTRL is pinned at the level that the pinned
   balance gives for that code until 3 ns after the first replaced edge, and
   the DACs and bias then drive it through vctrl_cap as in the loop. The
   first reference cycle after the release is left for VCTRL and the bias,
   and the next two are judged. A run whose judged errors still move by more
   than 2 ps goes on by one cycle, four times at most. The first run holds
   the code two above the lower code of the pinned pair, where the free
   balances lay in the earlier trials, and each later one moves one code
   towards the flip, until two adjacent codes decide differently, six runs
   at most.

replaced_error_ps is the largest error magnitude over the judged cycles of
the two codes whose decisions differ, so the dither between them is in it.
The figure of the pinned runs is printed beside it as
replaced_error_pinned_ps, for comparison only. A sample without eight CK
edges in a cycle, with no balance after six free runs, or whose judged
errors still move, exits non-zero. The replaced cycle and its error are
those of the loop bench (section 2.2).

3.2 Result
----------

The following table gives every sample of the present design (extracted
dco, other blocks schematic, the bench ``edge`` of a clean-clone sign-off
run, 10 fixed-seed samples a corner, CPU minutes of the sample's one ngspice
process, calibration, pinned runs, operating points and free runs together).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - replaced_error_ps
     - Coarse, DOFS
     - Free runs
     - CPU minutes
   * - tt
     - 1
     - 5.84
     - 64, 16
     - 3
     - 9.8
   * - tt
     - 2
     - 12.65
     - 75, 14
     - 2
     - 7.2
   * - tt
     - 3
     - 12.38
     - 68, 13
     - 2
     - 9.7
   * - tt
     - 4
     - 22.99
     - 74, 14
     - 3
     - 11.3
   * - tt
     - 5
     - 27.06 (missed)
     - 82, 13
     - 2
     - 8.8
   * - tt
     - 6
     - 2.66
     - 69, 15
     - 2
     - 8.1
   * - tt
     - 7
     - 22.13
     - 72, 16
     - 2
     - 8.7
   * - tt
     - 8
     - 2.73
     - 54, 13
     - 3
     - 9.3
   * - tt
     - 9
     - 22.30
     - 63, 14
     - 3
     - 8.8
   * - tt
     - 10
     - 29.61 (missed)
     - 70, 13
     - 3
     - 8.3
   * - ss_hot
     - 1
     - 4.81
     - 42, 17
     - 2
     - 5.8
   * - ss_hot
     - 2
     - 2.79
     - 51, 14
     - 2
     - 6.3
   * - ss_hot
     - 3
     - 3.95
     - 47, 13
     - 3
     - 7.2
   * - ss_hot
     - 4
     - 7.52
     - 52, 15
     - 4
     - 8.8
   * - ss_hot
     - 5
     - 12.39
     - 56, 13
     - 2
     - 4.9
   * - ss_hot
     - 6
     - 15.95
     - 47, 16
     - 2
     - 6.2
   * - ss_hot
     - 7
     - 7.14
     - 49, 16
     - 2
     - 6.6
   * - ss_hot
     - 8
     - 8.76
     - 36, 13
     - 3
     - 6.7
   * - ss_hot
     - 9
     - 6.64
     - 44, 14
     - 3
     - 7.0
   * - ss_hot
     - 10
     - 4.99
     - 48, 14
     - 2
     - 5.1
   * - ff_cold
     - 1
     - no figure: the locked and DAC conductances sum to -64488.8 uS
     - 
     - 
     - 
   * - ff_cold
     - 2
     - 3.28
     - 89, 14
     - 3
     - 13.2
   * - ff_cold
     - 3
     - 6.07
     - 81, 12
     - 3
     - 11.2
   * - ff_cold
     - 4
     - 2.70
     - 87, 14
     - 2
     - 9.9
   * - ff_cold
     - 5
     - 17.14
     - 100, 12
     - 2
     - 11.2
   * - ff_cold
     - 6
     - 8.65
     - 82, 15
     - 3
     - 11.2
   * - ff_cold
     - 7
     - no figure: the balance lies outside the fine range at coarse code 87
     - 
     - 
     - 
   * - ff_cold
     - 8
     - no figure: free run at fine code 90 does not count eight edges a reference cycle, ring fast
     - 
     - 
     - 
   * - ff_cold
     - 9
     - 12.75
     - 73, 14
     - 3
     - 12.3
   * - ff_cold
     - 10
     - 22.92
     - 83, 12
     - 2
     - 10.5

27 of the 30 samples give a figure. At tt they lie at 2.66 to 29.61 ps, and
samples 5 (27.06 ps) and 10 (29.61 ps) miss 25 ps; ss_hot gives 2.79 to
15.95 ps and ff_cold 2.70 to 22.92 ps on seven samples. Three ff_cold
samples stop without a figure: at sample 1 the operating point at coarse 77
is not found, and the transient that stands in gives a negative conductance;
at sample 7 the balance at coarse 87 lies outside the fine range, because the
coarse estimate of the pinned runs stays at the start code; at sample 8 the
free run at fine code 90 runs the ring fast, so it waits for the reference
and does not count eight edges a cycle. The free runs found the balance in 2
runs on 14 samples, 3 on 12 and 4 on one. A sample took 4.9 to 13.2 CPU
minutes. The earlier designs' samples are given in the MDLL design failures
log, section 6.

4. Real-number model (model)
============================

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
       cycle from it. No step aims VCTRL above VDD.
   * - ``model_dac.sv``
     - Static, coarse-unit and fine-LSB currents against VCTRL, TRIM scaling
       the fine LSB, EN with the measured restart time constant. While HOLD
       is high the static and coarse units carry the measured share of their
       driven current against the time held, and its last value past the
       last time measured. It also gives C_V for the codes.
   * - ``model_detector.sv``
     - Flip point against DOFS through the measured codes, Gaussian timing
       noise from the fixed seed ``+seed=N``, EARLY valid 1.5 ns after REF_CK.
       DCAL puts one reference edge on both inputs.
   * - ``model_divider.sv``, ``model_erl.sv``
     - Divide by 8 or 16, the static reset on the state ahead of a replaced
       edge, a restart on every edge launched by the reference. SEL is set on
       the falling PRE_CK edge that finds COUNT high and cleared at the later
       of the next REFR_CK and PRE_CK rises. While OFF is high SEL is set in
       the next low PRE_CK phase and held, so the ring waits for the
       reference, and with ERL_EN low it is cleared as OFF falls.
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

The model bench simulates the blocks at the corner through the corner's
header and netlist and fits the parameters in the same run. The DAC currents
come from the dco bench's DC runs at five VCTRL values, with the fine LSB at
TRIM 0, 4 and 7, and C_V from its AC run. One more DC run at VDD less 0.1 V,
and zero current at VDD, where the source and cascode have no drop left,
carry the table up to the supply, so VCTRL pulled up in the off-state starts
the wake with the DAC current it really has. The ring's frequency, VCTRL and
R_L current come from eight transients with the reference running, R_L from
the R_L currents and Q(V) as (I - I_RL)/f. The detector's flip point at
DOFS 0, at the trimmed code and at 31 comes from the bbpd_skew search.

A transient of the bias with the whole coarse DAC (the bias_hold deck, at
reltol 1e-5 and chgtol 1e-18) gives the held current just before the first
EN fall after HOLD rises and 60 ns after EN rises again from 1 and 10 us
off, 0.05, 1.11 and 11.41 us after HOLD rises. VCTRL is at VDD while EN is
low, as in the off-state. The restart time constant is taken from the last
EN rise, with HOLD high, as the time to stay within 10 % of the read current
over ln 10. The pull-up of VCTRL while RUN is low is not measured (200 ohm),
because the model only needs VCTRL at VDD after the off-state. The
parameters are written to ``model_params.txt`` in the run folder.

The following table gives the main parameters (schematic, runs ``signoff
sim signoff/mdll.toml model --corner CORNER``). The held current and restart
rows come from the runs with the held bias as built, and the other rows from
earlier runs of the same command. The table was not taken again on the merged
design.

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
   * - Held DAC current at 0.05, 1.11, 11.41 us, share of driven
     - 0.99982, 0.99982, 0.99984
     - 0.99968, 0.99980, 1.00089
     - 1.00014, 1.00014, 1.00017
   * - DAC restart time constant after EN, HOLD high
     - 2.14 ns
     - 0.81 ns
     - 1.68 ns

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

After the wakes the reference frequency steps up and down by one fine code
at TRIM 4, 2048 times in each of three fixed noise seeds (1, 2 and 3, run in
parallel, the wakes with seed 1 only). An up step lasts 48 cycles and a down
step 49, so the pairs alternate in parity and the period-2 dither of Ki =
8/16 averages out. The fine code's response is averaged over all 6144
steps, and the figure of each seed alone is printed beside it, with their
spread as ``fine_bw_spread_mhz``. The loop gain and latency of the
sampled first-order loop whose step response fits the average best give the
fine-loop bandwidth as the -3 dB frequency of g z^-L / (1 - z^-1 + g z^-L).
The detector's timing noise and the random jitter estimate come from the
noise budget (section 5), which the bench runs on its own netlist. Beside the
fit the bench prints the bandwidth of the same loop with L = 2 and g from the
detector gain sqrt(2/pi)/sigma, the filter step Ki/16 and the locked fine
step.

4.4 Result
----------

The following table gives the model's figures on the present design (model,
its ring fitted to the extracted dco, the bench ``model`` of a clean-clone
sign-off run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Wake error, worst of 8 phases (wake_error)
     - 0.846 %
     - 0.878 %
     - 0.951 %
     - at most 1 %
   * - Fine-loop bandwidth from the step response, three seeds (fine_bandwidth)
     - 2.259 MHz
     - 2.544 MHz
     - 2.118 MHz
     - 2 to 4 MHz
   * - Spread of the three seeds' figures (fine_bw_spread_mhz)
     - 0.088 MHz
     - 0.368 MHz
     - 0.081 MHz
     - under 0.2 MHz aimed at
   * - Bandwidth from the closed form (fine_bw_formula_mhz)
     - 9.89 MHz
     - 10.72 MHz
     - 8.56 MHz
     -
   * - Loop gain, fitted and from the closed form
     - 0.143, 0.347
     - 0.156, 0.366
     - 0.137, 0.317
     -
   * - Random jitter estimate (random_jitter, tt only)
     - 1.863 ps
     - 1.620 ps
     - 2.168 ps
     - at most 8 ps (stretch 6 ps)
   * - Detector input rms from the noise budget (detector_sigma_ps)
     - 3.92 ps
     - 3.45 ps
     - 4.58 ps
     -
   * - Ki and latency, read from the RTL
     - 8, 1
     - 8, 1
     - 8, 1
     -
   * - TRIM code, gain-trim target 34 counts
     - 7
     - 7
     - 7
     -
   * - Fine and coarse code at lock
     - 59, 73
     - 86, 50
     - 54, 87
     -
   * - Locked fine step (fine_step_locked_khz)
     - 153.1 kHz
     - 142.6 kHz
     - 164.0 kHz
     -
   * - Held DAC current 60 ns after a wake, share of the driven one
     - 0.99998
     - 0.99909
     - 1.00014
     -
   * - CPU minutes of the bench under the sign-off's load
     - 39.8
     - 38.3
     - 41.7
     -

fine_bandwidth is met at every corner with three seeds of 2048 steps, but
not near the 3 MHz aimed at, because TRIM is at its top code at every corner
(MDLL design failures log, section 21, attempts 9 to 14). With the ring
stopped by erl in the off-state and the divider's reset ahead of a replaced
edge, wake_error at ss_hot fell from 0.995 % to 0.820 %, and at ff_cold it
rose from 0.860 % to 0.960 %; the power-up wait then moved the model's noise
draws, and with them the figures to those of the table. The model has no VREP node, so it does not show
the slow return of VREP that misses the closing bench's wake on transistors
(section 2.4).

wake_error is met at every corner, but with less margin than on the
schematic ring before it was doubled (0.424, 0.541 and 0.768 %). With the
fine DAC dumping into VREP and the first bleed it read 1.58 and 2.21 % at tt
and ss_hot, because VREP's slow return after the off-state held the DAC
current about 0.14 % low at the read (MDLL design failures log, section 25).
With one seed of 64 steps fine_bandwidth moved by about 1 MHz with
every change of the lock point in this work (1.94, 3.48 and 1.87 MHz on the
schematic before the ring was doubled, 2.54, 3.82 and 2.48 MHz before the
DCAL search, 3.05 MHz at tt with the bleed doubled). The model
holds the VBP filter as a time constant measured by the ``vbp_filter`` deck,
for FAST low and high. The attempts on these rows are given in the MDLL
design failures log, sections 9, 10, 21 and 25.

4.5 Agreement with the transistor loop
--------------------------------------

After its 48-cycle lock run the loop bench steps the reference period so
that the lock code should move by 24 codes towards mid-scale, sized from the
lock balance at the presets, and runs 74 more reference cycles at 50 steps
a ring cycle, enough for the filter's slew of Ki/16 code a cycle, its
latency and a 16-cycle settled window. The aimed code must stay at least 16
codes inside the fine range, or the bench stops. A fine loop cannot be stepped through its own code without a
change of the RTL, and a step of the coarse code would break the merged
held-code deck, so the step is one of the reference period. The lock
figures and the replaced-cycle terms are taken from the record cut at the
end of the lock run. The model is fitted at the corner from the same block
runs, and its ring is then fitted to the transistor run's lock point: the
frequency table is scaled so that the model's detector balances at the lock
run's mean VCTRL, and the charge table so that the DAC current at the lock
code meets the ring's charge per cycle and R_L. The model then runs the same
lock and the same step. The model error (``loop.model_error_pct``) is the
largest difference of the two fine-code responses after the step, each taken
from the mean of its own 16 codes before the step and averaged in blocks of
8 cycles over the whole window after it, in % of the step's size of 24
codes. One code is then 4.2 % of the figure, against 8 % with the 12-code
step used before (MDLL design failures log, section 32). The step was cut
from 36 codes to 24 to shorten the sign-off run (section 32, attempt 4). The mean removes the
bang-bang dither, whose phase follows differences of a picosecond, and the
reference to each loop's own lock mean removes a lock-code offset, which the
fit already puts on the transistor's.

The following table gives the figures (model against the extracted dco,
the loop runs of section 2.3).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Model error (model_agreement)
     - 5.73 %
     - 7.29 %
     - 7.81 %
     - at most 20 %
   * - Step of the reference frequency
     - -2981 ppm
     - +2810 ppm
     - -3227 ppm
     -
   * - Move of the code, transistor and model
     - -24.00, -23.94
     - +24.56, +24.00
     - -23.25, -24.00
     -
   * - Lock VCTRL and charge per cycle of the fit
     - 1.0393 V, 331.7 fC
     - 1.1673 V, 400.2 fC
     - 0.9400 V, 287.5 fC
     -
   * - g_lock after the fit and from the tables
     - 672.3, 672.3 uS
     - 610.3, 610.5 uS
     - 778.5, 778.7 uS
     -

With the 12-code step the model error was 15.63, 20.83 and 13.54 % on the
drawing before the shields, and 14.06, 6.25 and 12.5 % on the schematic ring
before it was doubled. What remains is the phase of the
transistor's dither when the step comes, which can delay its slew by two
cycles, and its larger swing as it settles (about 1.5 codes against the
model's 0.5 to 1). g_lock could not be taken from the lock run: the slope of
the ring's own frequency against the code on the lock run's ramp gave
830.7 uS at tt, because that ramp runs out of lock, and the model keeps the
tables' slope scaled with the fitted charge. The attempts are given in the
MDLL design failures log, section 11.

4.6 Circuit faults
------------------

Two circuit faults are aimed at rows that the clean design meets, each a
patch applied to a copy of the project. Both are caught at every corner, as
is the logic fault, in the faults check of the clean-clone sign-off run of
the present design (3 of 3). The fine-scale fault leaves
idac_fine_scale at 1. The R_L fault draws the VCTRL load as two parallel
strips. The following table gives the figures of each patched copy against
the clean design (schematic for the dco bench, model for the model bench,
runs ``signoff sim signoff/mdll.toml dco --corner CORNER`` and ``signoff sim
signoff/mdll.toml model --corner tt`` in the patched copy). The fine-scale
rows were taken on the design before the erl change.

.. list-table::
   :header-rows: 1

   * - Fault
     - Figure
     - Clean
     - Patched
     - Caught by
   * - Fine scale left at 1
     - band_overlap and fine_range_min_mhz at tt
     - 53.15 %, 8.33 MHz
     - 6.63 %, 4.73 MHz
     - band_overlap
   * - Fine scale left at 1
     - fine_bandwidth, TRIM and locked fine step at tt (model)
     - 2.61 MHz, 4, 121.5 kHz
     - 1.64 MHz, 7, 73.7 kHz
     - a model row it moves
   * - R_L as two strips
     - band_high at tt, ss_hot and ff_cold, on the design with the present
       erl and the dump on VREP
     - 938.0, 911.4 and 890.9 MHz
     - 381.7, 569.6 and 226.0 MHz; band_low not measured (the ring stops at
       code 0/0). At ff_cold only two ring-curve points run, and the driven
       runs start from them
     - band_high

A third circuit fault, the VBP filter resistor with its w and l swapped,
raised the noise budget's random jitter at tt from 1.815 to 7.99 ps, under
the 8 ps row, and was removed. The two earlier circuit faults aimed at
fine_bandwidth, which is missed at ff_cold, and were removed (MDLL design
failures log, section 14).

5. Noise budget
===============

The random jitter rows of the specification are judged on an estimate from
device noise and simulated sensitivities, made by the noise budget
(``model/noise_budget.py``). ngspice has no periodic noise analysis and its
devices are silent in transient, so no run shows random jitter by itself.
Every figure of this section is an estimate from the model, built on the
schematic netlists with junction areas and estimated wire loads.

5.1 Method
----------

The budget first finds the lock point. Two pairs of ring transients with
VCTRL held by a source (ring, restorers, refbuf, vctrl_cap with R_L on, SEL
low, 75 MHz reference) find the VCTRL of 600 MHz, the ring gain K_V and the
locked conductance G_lock as the dco bench defines it. The DAC bench deck at
that VCTRL gives the unit currents, the lock codes and C_V, so the VCTRL pole
is taken at the lock point itself.

The ring's own noise comes from one transient of the running ring with 32
charge kicks of 0.5 fC, two cycles apart, alternating between PRE_P (a delay
stage output) and PH_P (the mux output) so that each node's 16 kicks step
through one cycle. It is set against a run with the same breakpoints and no
charge, and the shift of a later PRE_CK edge per coulomb is the impulse
sensitivity of the node. A dco_stage (for PRE_P) or a dco_mux with SEL low
(for PH_P), held by voltage sources at the node voltages of each kick, gives
the noise current into the node with .noise (sensed through 1 ohm), split
into a white and a 1/f part from its values at 100 kHz and 1 GHz. The D1 and
PRE pairs are taken equal to PRE_P and the PH pair to PH_P. The integral of
the sensitivity squared times the white noise gives the period jitter of a
cycle, and the integral of the sensitivity times the root of the 1/f part
gives the ring's 1/f frequency noise.

A second kicked run places kicks on REFR_P and REF_P at offsets across their
own transitions, on alternate reference edges of a 333 MHz reference used in
these runs only, and the REFR_CK edge gives the sensitivity. The path kicks
need a run of their own, because a kick on REFR_P also couples into the ring
through the disabled half of the mux. The replica stage is held as a
dco_stage and the REF_P node as its refbuf output inverter. Each path is
counted as four node pairs equal to the one kicked. The detector's timing
noise comes from .noise of the sense amplifier held at its balance point with
the clock high, input-referred and integrated to 10 GHz, over the slope of
data less data_n where it crosses zero in the ring run, with the eight gates
of its two input paths counted as refbuf nodes. It is not taken from a seeded
transient.

The bias, both DACs at the lock codes and vctrl_cap feed a held VCTRL in one
.noise run, and each device's noise current is assigned to its source. Each
source becomes a frequency noise through 1/(G_lock + j 2 pi f C_V) and K_V.

The loop carries every source to the output. Cycle j of reference period n
lasts T0 + tau(n, j), and the equations are:

.. code-block:: text

   x(n, k)  = r(n) + tau(n, 1) + ... + tau(n, k)      k = 0..7
   d(n)     = r(n) - r(n+1) + tau(n, 1) + ... + tau(n, 8) + e(n)
   c(n+1)   = c(n) + Ki sgn(d(n-1))  ~  c(n) + Ki sqrt(2/pi) / sigma * d(n-1)
   tau(n,j) = kappa c(n) - T0 y(t) + u(n, j)
   xbar(n)  = (x(n, 0) + ... + x(n, 7)) / 8

The first holds because the replaced edge starts every period at the
reference edge r(n), so the ring's accumulated error is reset each reference
period. The second is the detector, which compares the ring's own eighth edge
with the next replaced edge and adds its own noise e(n). The third is the
first-order filter with Ki and its latency read from the RTL's reset values
(8/16 a decision, one reference cycle late), with
the bang-bang detector linearised for a Gaussian input of rms sigma. The
fourth sets each cycle from the fine code (kappa seconds a code, the fine
step over f0 squared), the fractional frequency noise y of the ring and
VCTRL, and the white period jitter u. The fifth is the figure judged, the
mean edge error of a period, a sequence at 75 MHz whose band ends at
37.5 MHz. In z = exp(j 2 pi f / f_ref) a frequency noise enters the period
through the transfer of one reference period, which is zero at every
harmonic of f_ref. The spectra of every alias of y up to 3 GHz are summed.
Sigma is the closed-loop rms at the detector input from 1 kHz to 37.5 MHz,
found by iteration with the gain that it sets. The spectrum of xbar is
integrated from 10 kHz to 37.5 MHz.

The linearised detector is checked by running the same equations period by
period with the sign itself, for 131072 reference periods from seed 1, with
the slow frequency noise drawn as its mean over each period. The band rms of
xbar from that run is printed as rj_time_domain_ps, and again with the fine
code cut to whole codes (rj_time_domain_quantised_ps).

A check at tt with kicks of 0.25 fC (the budget run once with only that
charge changed, 3.7 CPU minutes) gave a ring period jitter of 0.910 ps
against 0.879 ps, a replica edge of 0.583 ps against 0.577 ps and a total of
11.17 ps against 11.16 ps, so the kicks of 0.5 fC are small enough. The
budget took 3.1 to 4.2 CPU minutes a corner on a shared machine, and 2.0 to
2.8 minutes of wall time, with at most two ngspice runs at a time.

5.2 Result
----------

The following table gives the estimate by source at the three corners, in ps
rms from 10 kHz to 37.5 MHz, with the detector and loop figures that it used
(model, ``model/noise_budget.py WORKDIR`` with SIGNOFF_HEADER and
SIGNOFF_NETLIST from the run folder of ``signoff sim signoff/mdll.toml dco
--corner CORNER``, before the held bias of section 4.4). That netlist holds
no bbpd, so the detector was taken from its schematic.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Total (rj_ps)
     - 11.16
     - 6.00
     - 15.37
   * - Bias core (constant-gm core into every DAC)
     - 10.49
     - 5.32
     - 14.56
   * - Bias VBP branch and hold switch
     - 3.29
     - 1.84
     - 4.46
   * - Bias VBPC branch
     - 0.13
     - 0.07
     - 0.20
   * - Bias VBPF branch
     - 0.14
     - 0.12
     - 0.11
   * - Coarse DAC static unit
     - 1.04
     - 0.90
     - 1.10
   * - Coarse DAC units at the lock code
     - 0.78
     - 0.52
     - 0.91
   * - Fine DAC at the lock code
     - 0.12
     - 0.10
     - 0.11
   * - R_L and its switch
     - 0.06
     - 0.05
     - 0.03
   * - Ring, white (period jitter)
     - 1.30
     - 1.70
     - 1.33
   * - Ring, 1/f
     - 0.05
     - 0.05
     - 0.01
   * - Replica path
     - 0.58
     - 0.53
     - 0.58
   * - Reference buffer
     - 0.12
     - 0.17
     - 0.10
   * - Detector
     - 0.02
     - 0.05
     - 0.01
   * - Time-domain run, sign detector
     - 11.26
     - 6.12
     - 15.43
   * - Time-domain run, whole fine codes
     - 11.27
     - 6.14
     - 15.44
   * - Share of the bias core
     - 88.3 %
     - 78.6 %
     - 89.8 %
   * - Detector input rms in closed loop (detector_sigma_ps)
     - 25.3 ps
     - 13.4 ps
     - 34.9 ps
   * - Detector input rms, time-domain run
     - 25.7 ps
     - 13.8 ps
     - 35.2 ps
   * - Detector's own rms (comparator and gates)
     - 0.41 ps
     - 0.80 ps
     - 0.25 ps
   * - Fine-loop bandwidth at that sigma
     - 0.27 MHz
     - 0.52 MHz
     - 0.20 MHz
   * - Ring period jitter, one cycle
     - 0.88 ps
     - 1.14 ps
     - 0.90 ps
   * - Lock VCTRL, K_V
     - 1.078 V, 1309 MHz/V
     - 1.217 V, 964 MHz/V
     - 0.975 V, 1630 MHz/V
   * - G_lock, C_V, VCTRL pole
     - 542 uS, 3.63 pF, 6.7 ns
     - 462 uS, 4.71 pF, 10.2 ns
     - 641 uS, 3.63 pF, 5.7 ns
   * - Lock codes, coarse and fine
     - 53, 83
     - 28, 82
     - 70, 65
   * - CPU minutes
     - 3.1
     - 4.2
     - 4.1

The by-source table above predates the VBP filter, the regulator and the
steering fine DAC, and was taken with Ki 3/16. It is kept to show where the
noise came from. The following table sets the estimate of the model bench's
run on the merged design (section 4.4), in which the noise budget brackets
600 MHz around each corner's lock VCTRL, against the two random jitter rows of the
specification, which apply at the typical corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Estimate at tt
     - Status
   * - random_jitter
     - at most 8 ps rms, 10 kHz to 37.5 MHz
     - 1.815 ps rms
     - met
   * - random_jitter_stretch
     - at most 6 ps rms, same terms
     - 1.815 ps rms
     - met

In the table above the bias core set the estimate at every corner. Its noise (mostly the diode
xmn1, about 0.23 nA/rtHz at 1 MHz in the VCTRL current at tt) is multiplied
by the mirror ratio of every DAC and passes the VBP hold switch and its
capacitor, a pole near 1.4 MHz (2.5 kohm against about 44 pF). That wander of
the ring frequency dominates the detector input, so the bang-bang gain falls
and the fine loop tracks only to about 0.3 MHz. With the detector gain set by
the white sources alone (sigma 2.65 ps at tt, 4.0 MHz) the same sources
would give 6.48 ps at tt, 4.09 ps at ss_hot and 9.31 ps at ff_cold
(rj_white_sigma_ps of the same runs). The time-domain run with the sign
detector agrees with the linearised loop within 3 % on the total and on the
detector input at every corner, so the wide detector input and the low
bandwidth are not an artefact of the linearisation. The C_V of this budget is taken at the lock
VCTRL, so at ss_hot it reads 4.71 pF against the dco bench's 3.74 pF at
1.1 V, and the pole 10.2 ns against the 10 ns budget.

The phase noise of the output by source at tt is drawn in
``doc/img/phase_noise_tt.png`` (``python3 tools/plot_noise.py
WORKDIR/noise_budget.json doc/img/phase_noise_tt.png --title TITLE`` on the
``noise_budget.json`` that the tt run leaves in its work folder, the title
naming the run).

5.3 Limits of the estimate
--------------------------

The estimate rests on these simplifications, each a possible error of its
result:

- Four of the six ring nodes (D1_P, D1_N, PRE_N and PH_N), three of the
  four node pairs of the replica path, the refbuf chain and the detector's
  gates are counted as copies of a node kicked, not kicked themselves.
- The comparator's input-referred noise is integrated to 10 GHz, which
  overstates it.
- The pattern of edge errors within a reference period is left out of the
  band. The fine code's dither between whole codes is left out of rj_ps; the
  time-domain run with whole codes gives 11.27 ps at tt against 11.26 ps
  without.
- Supply noise and the noise of the reference source itself are not
  included.
- The time-domain run leaves out the aliases of the slow frequency noise,
  and every fine code step is taken as equal.
- The free ring's phase in two runs with different time steps wanders apart
  by up to about 0.5 ps over a few cycles (a check run at tt with three kicks
  15 cycles apart), against 1 to 6 ps of shift a kick, so each sensitivity
  carries that error. The replica figure moved by about 20 % between
  development runs with different kick offsets, and the ring period jitter
  read 1.11 ps at tt instead of 0.88 ps in a development run with the ring
  and path kicks in one transient.

6. Logic bench (logic)
======================

6.1 Method
----------

The logic bench runs the whole logic (``mdll_logic``) in Icarus, connected
pin by pin to the real-number model of the analog side (``mdll_model``), and
checks its sequences. The model's parameter package (``model_params.sv``) is
compiled ahead of the blocks that import it. The model takes the parameter
file of a corner from ``tests/cases``, in the format that the model bench
writes (section 4.2). A fitted file is kept only in the run folder of the
model bench, and not for every corner, so these files are rebuilt by
``tests/cases/make_model_params.py`` from the figures that sections 1 and 4.2
record (schematic). The following table gives how each part of the file is
made.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Source
   * - Ring table
     - Five points: the lowest and highest points of the fitted table, and
       600 MHz at the VCTRL of section 1 with a point 0.1 V either side on
       the slopes that g_free and g_lock give (dQ/dV from g_lock less 1/R_L
       at 600 MHz, Q df/dV from g_free less g_lock). The charge at 600 MHz
       is the DAC current at the codes that the model run calibrated less
       the R_L current.
   * - R_L, coarse unit, fine LSB, TRIM scales
     - Section 4.2, the TRIM scales linear between the codes 0, 4 and 7
   * - Static DAC current
     - The loaded ring's current at the lowest band of section 1
   * - DAC table against VCTRL
     - Flat from 0.5 V to VDD less 0.1 V, zero at VDD
   * - C_V
     - C_V at the preset codes of section 1 for every code
   * - Held DAC current, restart time constant, detector flip points
     - Section 4.2, with the held bias as built
   * - Detector noise
     - 5 ps rms, the plan's estimate of the detector's timing noise, seeded
       with seed 1

At tt the rebuilt ring table passes within 3 MHz and 1 fC of the table that
the loop bench fits, at 0.977 and 1.177 V, and the static current is
393.4 uA against 393.7 uA. One more file, ``model_params_tt_weak_fine.txt``,
is a test part: the tt file with the fine LSB at a sixteenth of its value and
the static current moved so that the target lies 0.3 of a coarse unit above
band 54 at mid-scale fine code.

Every run ends by a count of reference cycles, and a run that ends before its
last case stops the bench. Every check prints one line with its case, and
every place in the model whose assertion fires counts as one failed check,
however often it fires. The same bench runs the reset test
(``tests/logic/tb_reset.sv``), which holds RSTN low while REF, COUNT and
START toggle, releases it, and counts the output bits that are unknown at
any of four samples, every register address read at each. It prints
``logic.failures`` and ``logic.unknown_outputs``.

Frequency steps are steps of the reference, which the bench owns. A step of
the ring by x MHz is a step of the reference by x / 600 of 75 MHz, and a code
is taken as the target step of 140 kHz.

6.2 Cases
---------

The following table gives the cases and their result (model, run ``signoff
sim signoff/mdll.toml logic --corner tt``). The cases from the 20-code step
to the 5 MHz step follow each other in the run of the typical part, after its
power-up. The results of wake_10_us and start_in_calibration come from the
later run ``python3 tests/logic/run_logic_bench.py`` with the held bias as
built.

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
     - passed. Band, fine code, TRIM, DOFS: 53, 94, 1, 14 at tt; 29, 66, 1,
       17 at ss_hot; 71, 97, 1, 14 at ff_cold. LOCK 65, 27 and 98 cycles
       after the calibration. Worst period error 0.279, 0.210 and 0.216 %,
       replaced cycle 5.3, 4.0 and 4.1 ps. The DOFS codes lie within one code
       below the codes where the model's flip point crosses zero (14.9, 17.8
       and 14.8), found through the model's DCAL path, which the circuits do
       not have yet.
   * - residual_25_codes
     - At the end of the calibration the reference is moved so that the
       target lies 25 codes (3.5 MHz) above the free-running frequency of
       the band found at mid-scale, taken from the model's ring period while
       the final search counts that band. LOCK within 600 cycles without a
       band search, held for 1000 cycles.
     - passed. Band 53 at 597.008 MHz, LOCK after 70 cycles at fine code 98.
   * - trim_shift
     - A step of 2.8 MHz after the trim, before the second search. LOCK with
       the fine code between 39 and 89 and no further search.
     - passed, fine code 60
   * - step_20_codes
     - A step of 20 codes after LOCK. No band search in 1000 cycles, LOCK
       held, fine code up by 10 to 40 codes.
     - passed, fine code 93 to 123
   * - wake_10_us
     - START low for 750 reference cycles (10 us). LOCK low from the second
       reference edge, OFF within 4 cycles, EN low, HOLD high and RSTB low
       while off, ERL_EN high through the off-state; EN and RUN within 0.5 ns
       of START, OFF low within two REF edges, ERL_EN requested again within
       4 cycles, the fine code frozen on the 4 edges after the request, the
       period within 1 % from cycle 8 to 64, LOCK again with no band search.
     - passed, worst period error 0.429 % and replaced cycle 8.1 ps from
       cycle 8 to 64
   * - reclose_window
     - START falls 10 cycles after a wake, inside the reclose window: the
       hold switch closes before OFF rises and opens again while off. A low
       pulse of 2 cycles inside the window restarts the count: the switch is
       still open 30 cycles after the later rise and closed 32 to 36 cycles
       after it.
     - passed, closed 34 cycles after the later rise
   * - step_5_mhz
     - A step of 5 MHz after LOCK, from the fine code left by the 20-code
       step. Exactly one band search, LOCK again, the band moved up.
     - passed, band 53 to 55, from fine code 122
   * - fine_range_spread
     - Four parts whose target lies 0, 1/4, 1/2 and 3/4 of a 7 MHz band
       above that of the typical part. Each calibrates, locks with the fine
       code between 8 and 119 and no further search, and holds LOCK for
       1000 cycles.
     - passed. Band and fine code at LOCK: 53, 94; 54, 52; 54, 67; 54, 85.
   * - calibration_failure
     - A reference of 140 MHz, so the ring is too slow for every band, and
       one of 25 MHz, so it is too fast for every band. The calibration
       failure in STATUS, state 3, LOCK never high, a verdict within 20000
       cycles.
     - passed, failure in STATUS 2469 and 2735 cycles after START
   * - start_in_calibration
     - START falls during the first band search. OUT_EN low within 0.5 ns,
       OFF only after the calibration has finished and the sequencer is in
       its closed-loop state, then 10 us off, OUT_EN high within 0.5 ns of
       START, LOCK after the wake with no new calibration or search.
     - passed, OFF 11513 cycles after START fell, once the calibration had
       finished, and LOCK 66 cycles after the wake
   * - lock_timeout
     - KI written to 0 at the end of the calibration and a step of 10 codes,
       so the fine code cannot move and LOCK cannot rise. A band search
       4096 cycles later (4090 to 4130 allowed). The calibration failure in
       STATUS, with LOCK never high, at the first search that returns the
       band of the two returns before it, the calibration's included, and
       no search after it.
     - passed. The band search came 4106 cycles after the loop closed. The
       first search moved the part from band 53 to 54, two more returned
       54, and the failure came after the third search, 19894 cycles after
       the loop closed.
   * - lock_timeout_fine_range
     - The test part of section 6.1, at 75 MHz. Its fine DAC gives a
       sixteenth of the LSB, so its fine code reaches 0.11 of a coarse unit
       either side at TRIM 7, and its static current places the target 0.3
       of a unit above band 54. The same checks as lock_timeout, with KI at
       its reset value.
     - passed, the fine code at 127 in band 54, band search after 4108
       cycles, failure in STATUS after 13262 cycles and two searches, each
       returning band 54
   * - registers
     - Reset values of KI, GAIN_TARGET and GAIN_RATIO, a KI write read back,
       forced coarse, fine, TRIM and DOFS codes on the pins with DIV16,
       COARSE, TRIMS and CONTROL read back, STATUS known.
     - passed
   * - count_sign
     - The frequency counter alone, with COUNT at -1.2, -0.5, +0.5 and
       +1.2 % of the target and its phase swept over 8 steps of a period.
       Every count has the right sign and lies within one count of 256 times
       the ratio.
     - passed, counts 252 to 253, 254 to 255, 257 to 258 and 259
   * - every run
     - OFF changes only while REF is low.
     - passed
   * - reset test
     - Unknown output bits after reset.
     - 0 of 160 bits

6.3 Result
----------

The RTL now has a FAST output, high from reset through every calibration
and band search and falling 64 REF_CK cycles after ERL_EN on a close from
calibration, low at every off-state entry and through wakes. STATUS bit 2
shows it (STATUS resets to 0x04), Ki resets to 8 and the fine filter has a
LATENCY parameter of 1. The case results of section 6.2 come from the
runs named there, before these changes. The following table gives the
bench's printed figures on the merged logic (model and RTL). ``make lint``
is clean and ``tb_fine_filter`` passes 67 of 67 checks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - ``logic.failures``
     - 0
     - 0
     - logic bench, 1.82 CPU minutes
   * - ``logic.unknown_outputs``
     - 0
     - 0
     - same run
   * - ``logic.failures`` with ``fault_logic.patch`` (band search's
       comparison swapped)
     - 57
     - at least 1
     - the same bench on a patched copy

The model bench does not pass ``+settled_step_ns``, which only this bench
passes, so its runs keep the 0.5 ns ring step throughout. Run one by one with
settled steps, the runs took 2.95 CPU minutes in all: lock_timeout 43.6 s,
most of it in the two 4096-cycle waits in band 54, where the ring runs
1.6 MHz fast with its fine code held and waits for the reference in every
cycle, power_up_tt 20.8 s, lock_timeout_fine_range 17.7 s, and each other run
that calibrates 4 to 12 s. The changes that brought the bench's CPU time down
are given in the MDLL design failures log, section 13.

With the power-up wait of 384 cycles the bench passes every check (``signoff
sim signoff/mdll.toml logic``, 0 failed checks, 0 unknown outputs). The
power_up cases' check of the ring period within 0.5 % over 64 cycles after
LOCK depends on the draw of the model's detector noise: over seeds 1 to 40,
vvp runs of tb_mdll with ``+seed=N``, the three cases gave 4 failed checks
with the sequence before the wait, and 4, 3, 3 and 1 with waits of 256, 320,
352 and 384 cycles. The bench runs seed 1 (MDLL design failures log,
section 35).

7. Review benches
=================

The short benches below cover findings of the design review. Each was run
once at the corners named, outside CI (schematic). Sections 7.2 to 7.4 and
7.9 give runs of the present design. The figures of sections 7.1 and 7.5 to
7.7 were taken before the tri-state mux, the regulator, the VBP filter and
the steering fine DAC, and no run of those benches on the present design is
recorded here.

7.1 Detector offset (bbpd_skew)
-------------------------------

The bbpd_skew bench sweeps the skew of PRE_CK against REFR_CK at the detector
and bisects to the skew at which EARLY changes (0.5 ps resolution), first at
DOFS 0 and then at the DOFS code that brings the flip point nearest zero.
PRE_CK is a 600 MHz clock with 50 ps edges through 100 ohm. The following
table gives its figures for the detector with the trim on its second stage
through transmission gates (schematic, runs ``signoff sim signoff/mdll.toml
bbpd_skew --corner CORNER``, 2.7 to 2.8 CPU minutes each).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Flip point at DOFS 0
     - 92.5 ps
     - 127.2 ps
     - 66.7 ps
   * - Flip point at DOFS 31
     - -98.4 ps
     - -105.2 ps
     - -81.8 ps
   * - Trimmed code
     - 15
     - 17
     - 14
   * - Flip point at the trimmed code
     - 0.73 ps
     - -2.69 ps
     - 0.73 ps
   * - Mean DOFS step
     - 6.16 ps
     - 7.50 ps
     - 4.79 ps

The step leaves at most 3.8 ps at the nearest code, inside the 4 ps that the
plan gives the detector offset after compensation. These figures predate the
DCAL selectors.

With the DCAL selectors on both comparator inputs the flip points at DOFS 0
and 31 and the mean step are 88.6, -104.7 and 6.24 ps at tt, 130.1, -102.8
and 7.51 ps at ss_hot and 68.6, -82.3 and 4.87 ps at ff_cold, and the sweep
gives codes 14, 17 and 15 (schematic, the same runs on the dcal branch). The
bench also runs the sequencer's DCAL search on its ideal reference edge,
which gives 14, 16 and 14. On transistors the search of the edge bench gives
14, 15 and 14 on the nominal sample.

7.2 SEL timing on the real ring (erl_timing)
--------------------------------------------

The erl_timing bench runs the real dco, the three restorers, div_select, erl
and bbpd (DOFS 16) from a bench current into VCTRL with a 20 pF bench
capacitor, and REF through 50 ohm and refbuf. Two runs with VCTRL forced give
the ring's f(V) and I(V), and the current is then set so that the ring runs
2 % fast, so that every cycle after the first is a locked one. The lateness
is the ring's own PRE_P rise, taken from a probe run with the reference far
away, less the REFR_P rise at the mux input, both at half VCTRL. The first
reference edge sets it, and each run's measured lateness corrects the next.
Each run ends the probe's measured path delay plus 1.5 ns after the third
reference edge, and a SEL pulse whose PRE_CK rise falls after the end is not
timed. The bench passes where the reference period after the replaced edge
holds exactly eight CK rising edges, every later period is right, and CK
leaves the 20 % to 80 % band and comes back to the same side nowhere.

SEL is set by the rise of PRE_CKB, the fast edge of the PRE restorer's
complement, and COUNT reaches the select flop retimed on the falling CK edge
(MDLL design failures log, section 23). The select flop has one slave for
each output phase, opened by the same clock edge, and SEL and SELB are
driven side by side (section 29 there). The bench also records SELB and
PH_P and prints, for each SEL pulse, its set and clear edges against the
mux output (PH_P), the restored CK, the PRE_P fall, the REFR_P rise at the
mux and the next PRE_P fall, and SELB's skew against SEL. The following
table gives these at lateness 0 on the present drawing (extracted dco,
``signoff sim signoff/mdll.toml erl_timing --corner CORNER``, 3.7 and 5.7
CPU minutes). The ss_hot run of the present drawing stops with ngspice's
time step too small in its second free-ring run, and its column is that of
the drawing before the lanes were shielded.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - SEL set after the PH_P fall
     - 129.2 ps
     - 179.8 ps
     - 83.8 ps
   * - SEL set ahead of the REFR_P rise at the mux
     - 442.9 ps
     - 388.9 ps
     - 492.0 ps
   * - SEL clear after the replaced PH_P rise
     - 164.9 ps
     - 240.4 ps
     - 100.8 ps
   * - SEL clear ahead of the next PRE_P fall
     - 295.7 ps
     - 223.8 ps
     - 371.0 ps
   * - SELB against SEL, set and clear
     - -11.8 and -7.5 ps
     - -18.8 and +5.1 ps
     - -13.5 and -9.6 ps
   * - Eight CK edges in every later period, lateness 0 to 0.8 ns
     - yes, no partial pulse
     - yes, one partial pulse at 0.3 ns
     - yes, no partial pulse

SELB followed SEL by 48 and 57 ps at tt and by 58 and 80 ps at ss_hot
before, and the mux output floated between the two.

The following table gives the figures of the erl before that change, on the
schematic dco before it was doubled (runs ``signoff sim
signoff/mdll.toml erl_timing --corner CORNER``, 1.2 to 1.6 CPU minutes). The
SEL setup is SEL's rise ahead of the ring's PRE_CK rise at lateness 0, at the
restorer outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - SEL setup at lateness 0
     - 582 ps
     - 508 ps
     - 631 ps
   * - Lateness with eight CK edges in every later period
     - 0 to 0.8 ns
     - 0 to 0.8 ns
     - 0 to 0.8 ns
   * - Ring held over a reference period from
     - 0.3 ns
     - 0.4 ns
     - 0.3 ns
   * - Reference first from
     - 0.5 ns
     - 0.4 ns
     - 0.5 ns
   * - Partial CK pulses
     - none
     - one each at 0.3 and 0.4 ns
     - none

Every lateness passes at the three corners. At ss_hot a ring 0.3 or 0.4 ns
late leaves one partial CK pulse, which the first design did not. The
figures below were taken with the first design of erl and the first
detector.

The following table gives the figures, taken with the first detector through
a copy of the configuration whose erl_timing cell list had the ring blocks
that the configuration now lists (schematic, 2.7 to 3.8 CPU minutes a run).
The setup and clear are measured at the restorer outputs, and a dash means
that the reference beat every SEL pulse of the run. Every lateness passed.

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

With the present detector the bench was run again at each corner
(``signoff sim signoff/mdll.toml erl_timing --corner CORNER``, 2.6 and 2.9
CPU minutes at tt and ff_cold). At tt the figures repeat those above to
within 2 ps for the SEL setup. At ff_cold and at ss_hot every lateness from
0 to 0.8 ns gave eight CK edges in the next period and no partial pulse. At
ss_hot SEL held the ring from 0.3 ns of lateness on, and the SEL setup at
lateness 0 was 183 ps.

With the first design, where the reference edge reached the mux shortly
before SEL rose (reference first, SEL not held), SEL itself launched the
replaced edge, up to 131 ps later than a reference-launched one at ss_hot and
97 ps at tt and ff_cold, and at ss_hot SEL led the ring's edge at the mux by
only about 27 ps (MDLL design failures log, section 1.6). The present design
was not run for the late launch.

7.3 Replica against ring edges (dco_skew)
-----------------------------------------

The mux and the reference input stage are tri-state clocked inverters with
their enable devices next to the output, and each clocked inverter's inner
nodes are driven to the output level that its input calls for. The two ring
inverters that drive the input stage, the input stage and both replica
stages run on VREP, which a unity-gain regulator inside the dco (dco_vrep)
makes from VCTRL, so VCTRL sees one gate. The dco_skew bench first runs the
regulator for 300 ns to settle, and then moves the reference edge from that
state by ``alterparam`` and ``reset`` until REFR_CK rises with a PRE_CK edge,
as the detector holds them in lock. A last run raises SEL 0.4 ns ahead of the
edge (the deck parameter sel_lead) and compares the mux output launched by
the reference with the ring's own. The following table gives its figures
(schematic, runs ``signoff sim signoff/mdll.toml dco_skew --corner CORNER``,
2.9 to 3.3 CPU minutes each).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - Replaced edge against the ring's own through the mux
     - -4.1 ps
     - -2.1 ps
     - -4.5 ps
     - within 5 ps
   * - VCTRL step at a reference edge
     - -3.42 mV
     - -3.62 mV
     - -3.11 mV
     - under 3 mV
   * - VREP less VCTRL
     - -0.49 mV
     - -5.01 mV
     - +0.41 mV
     - printed
   * - VREP dip at an edge
     - -8.5 mV
     - -8.0 mV
     - -9.1 mV
     -
   * - REFR_P rise less REFR_N fall
     - 38.5 ps
     - 28.0 ps
     - 41.2 ps
     -
   * - PRE_P rise less PRE_N fall
     - 37.8 ps
     - 26.5 ps
     - 40.8 ps
     -

Before its transient the bench reads the extraction and prints the five
largest couplings between a ring net (PH, PRE, the stage outputs, SEL, SELB
and the mux's inner nodes) and a replica net (REFR, the replica stages and
the input stage), with the largest as ``ring_replica_max_ff``. With the
schematic dco it says so and prints no figure. On the present drawing the
five are SELB to REFR_P 0.33 fF, SELB to REFR_N 0.31 fF, the B half's inner
nodes to REFR_P and REFR_N 0.25 fF each and PH_N to REFR_P 0.17 fF, all
inside the mux cell, where the SEL and SELB lines cross the input tracks.
Between the feedback lanes and risers of ring and replica the largest is
0.060 fF (PRE_N to REFR_N), against 1.19 fF (PRE_P to REFR_N) before each
lane ran between VSS shields (``signoff extract signoff/dco.toml dco``).

The replaced edge meets its budget at every corner. The VCTRL step misses
its budget at every corner, on this bench's 1 pF stand-in for VCTRL. Before
the inner nodes were preset it was under 0.1 mV. The B half of the mux now
discharges its inner node PM at each rising reference edge and recharges it
from VCTRL at each falling one, which the earlier design did not. A copy with
the B half on VREP gave a step of -0.05 mV and a replaced edge of +2.8 ps at
tt, but its tt loop missed lock (peak 25.20 ps against 25 ps, the eighth
cycle 9.6 ps long), so it is not in the design (MDLL
design failures log, section 23). With SEL 0.1 ns ahead the replaced edge is
-10.4 ps at ss_hot, against -35.7 ps before the inner nodes were preset.

The regulator draws about 150, 132 and 206 uA from VDD at tt, ss_hot and
ff_cold in the on-state (first build of the regulator). It has no enable,
and with VCTRL at VDD the whole dco draws 281, 258 and 335 uA in the
off-state (the vrep_wake bench of an enable's branch run on the present
regulator, MDLL design failures log, section 31). The fine DAC dumps its unused current
into VREP (section 7.9). The earlier figures and the regulator attempts are
given in the MDLL design failures log, sections 17 and 19.

7.4 Corner crossings (crossings)
--------------------------------

The short benches of every block are run outside CI at four crossings that
the sign-off corners do not cover. Each crossing's header is the header that
``signoff sim`` left in the bench's own tt run folder, with the FET parameter
and corner files set to the crossing's process, the res and cap parameter and
rescap files set to its res/cap corner, ``.temp`` set to its temperature and
``.param vdd`` to its supply (``tools/crossings.py``, which fails unless it
finds each of these items exactly once). The bench then runs with the
environment that ``signoff sim`` gives it and the tt run folder's netlist.
``make crossings`` runs the four benches at tt through ``signoff sim`` and
then every crossing. The following table gives the crossings.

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

A bench passes where it runs to its end and its figures meet the rows or
budgets of sections 1 and 7. The detector and replica figures have no budget
at a crossing, so they pass when the bench runs and are given for comparison
with tt. The following table gives the figures of the design with the new
erl, the preset inner nodes of the clocked inverters and the fine DAC
dumping into VREP (schematic, each bench's ``signoff sim signoff/mdll.toml
BENCH --corner tt`` followed by ``python3 tools/crossings.py --benches
BENCH``, 13.5, 5.2, 5.6 and 11.1 CPU minutes for the crossing runs of dco,
bbpd_skew, erl_timing and dco_skew). The dco figures are the driven ones,
and the table's fmin and fmax follow in brackets.

.. list-table::
   :header-rows: 1
   :widths: 12 12 56 20

   * - Crossing
     - Bench
     - Figures
     - Pass or miss
   * - tt
     - dco
     - band_low 243.13 MHz, band_high 938.00 MHz, overlap 54.03 %
     - pass
   * - ss_cold
     - dco
     - the ring stops at code 0/0, band_high 494.7 MHz (494.3), overlap
       53.74 %, the ring curve tops out at 593 MHz
     - miss (band_low unmeasured, band_high, 600 MHz not reached)
   * - ff_hot
     - dco
     - band_low 618.9 MHz (620.7), band_high 1247.3 MHz (1298.3), overlap
       52.68 %
     - miss (band_low, 600 MHz below the lowest band)
   * - ss_rc_low
     - dco
     - band_low 549.1 MHz (547.6), band_high 937.2 MHz (1113.8), overlap
       46.88 %
     - miss (band_low)
   * - ff_rc_high
     - dco
     - the ring stops at code 0/0, band_high 695.3 MHz (695.2), overlap
       53.30 %
     - miss (band_low unmeasured)
   * - tt
     - bbpd_skew
     - flip point 92.5 ps at DOFS 0, code 15, 0.73 ps trimmed, step 6.16 ps
     - pass
   * - ss_cold
     - bbpd_skew
     - 106.2 ps, code 12, -3.66 ps, step 9.23 ps
     - pass
   * - ff_hot
     - bbpd_skew
     - 87.2 ps, code 16, -1.22 ps, step 5.78 ps
     - pass
   * - ss_rc_low
     - bbpd_skew
     - 127.2 ps, code 20, 0.24 ps, step 6.27 ps
     - pass
   * - ff_rc_high
     - bbpd_skew
     - 66.7 ps, code 11, -1.22 ps, step 6.17 ps
     - pass
   * - ss_cold
     - erl_timing
     - eight CK edges in every later period at every lateness, one partial
       CK pulse at 0.3 ns (CK low 143 ps)
     - miss (partial pulse)
   * - ff_hot
     - erl_timing
     - eight CK edges at every lateness, one partial pulse at 0.4 ns
     - miss (partial pulse)
   * - ss_rc_low
     - erl_timing
     - eight CK edges at every lateness, partial pulses at 0.3 ns (CK low
       207 ps) and 0.4 ns
     - miss (partial pulse)
   * - ff_rc_high
     - erl_timing
     - eight CK edges at every lateness and no partial pulse
     - pass
   * - tt
     - dco_skew
     - replaced edge -4.1 ps, VCTRL step -3.42 mV, VREP less VCTRL -0.49 mV
     - miss (VCTRL step)
   * - ss_cold
     - dco_skew
     - -3.2 ps, -3.73 mV, -2.28 mV
     - miss (VCTRL step)
   * - ff_hot
     - dco_skew
     - -4.7 ps, -3.14 mV, -1.71 mV
     - miss (VCTRL step)
   * - ss_rc_low
     - dco_skew
     - -3.8 ps, -3.64 mV, -1.50 mV
     - miss (VCTRL step)
   * - ff_rc_high
     - dco_skew
     - -5.0 ps, -3.09 mV, +0.30 mV
     - miss (VCTRL step), replaced edge at its 5 ps budget

The detector holds at every crossing. The DACs do not: at the hot crossings
the lowest band lies above 525 MHz, at ff_hot above 600 MHz, at the cold
crossings the lowest codes leave the ring stopped, and at ss_cold the top
band misses 675 MHz and 600 MHz (MDLL design failures log, section 7). The
band select chosen by the band search is not built. The partial CK pulses
come with a ring late by 0.3 or 0.4 ns, which erl now takes as a replaced
edge because SEL rises earlier. Before the erl change the ss_cold and
ff_hot runs stopped and ff_rc_high had partial pulses at 0.5 to 0.8 ns.
Every case that misses is listed in the pending list under crossings.

7.5 Correction sign (loop_direction)
------------------------------------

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

The slow half misses, and the check in its present form cannot tell the
correction sign (MDLL design failures log, section 15).

7.6 Held-code charge run (charge)
---------------------------------

The charge bench holds the coarse and fine codes that the dco bench's
functions give for 600 MHz (the loop bench's presets) and runs the DACs,
bias, vctrl_cap, ring, mux, replica path, restorers, div_select, erl, bbpd
and outbuf of the loop deck. The logic is replaced by held levels, each
through a ``sky130_fd_sc_hd__buf_1`` as the register would drive it, and the
coarse units and their drivers are merged as in the loop bench. The detector
only loads its clocks here, with DOFS held at 16. Ammeters sit in both DAC
outputs, in the ring's VCTRL supply and in the return of vctrl_cap. A probe
run with the first reference edge 3 ns after the ring's eighth edge gives the
reference phase, and four runs of 16 reference cycles then make the ring wait
0, 1, 2 and 4 ns at its first replaced edge, each run's measured wait
correcting the phase of the next.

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
1.35 pF) and the main figures at ss_hot (run ``signoff sim signoff/mdll.toml
charge --corner ss_hot``, 13.6 CPU minutes, codes 29 and 63, VCTRL preset
1.217 V, 1.33 pF). The waits are those of the first two replaced edges, and
the bias moves are the largest less the smallest cycle mean over the 16
cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - wait 0 ns
     - wait 1 ns
     - wait 2 ns
     - wait 4 ns
   * - Waits at the first two replaced edges, tt
     - 0.23, 0.10 ns
     - 0.97, 0.32 ns
     - 1.93, 0.62 ns
     - 3.90, 1.02 ns
   * - Peak VCTRL, tt
     - 1.093 V
     - 1.097 V
     - 1.125 V
     - 1.174 V
   * - DAC channel current, mean, tt
     - 587.24 uA
     - 587.23 uA
     - 587.19 uA
     - 587.15 uA
   * - Channel current move (dac_move_pct), tt
     - 0.049 %
     - 0.053 %
     - 0.161 %
     - 0.254 %
   * - Port current move, without the capacitance term, tt
     - 0.088 %
     - 0.075 %
     - 0.470 %
     - 1.187 %
   * - VBP, VBPC and VBPF move, tt
     - 0.002, 0.04, 0.007 mV
     - 0.001, 0.09, 0.010 mV
     - 0.004, 0.16, 0.017 mV
     - 0.004, 0.30, 0.033 mV
   * - Eight CK edges in every cycle, tt
     - yes
     - yes
     - yes
     - yes
   * - Ring charge against N Q(V), 16 cycles, tt
     - +0.33 %
     - +0.05 %
     - +0.05 %
     - +0.08 %
   * - Ring charge against N Q(V), worst cycle, tt
     - +0.43 %
     - -3.81 %
     - -2.00 %
     - -3.89 %
   * - Waits at the first two replaced edges, ss_hot
     - 0.14, 0.18 ns
     - 0.98, 0.39 ns
     - 1.96, 0.64 ns
     - 3.94, 1.00 ns
   * - Peak VCTRL, ss_hot
     - 1.237 V
     - 1.243 V
     - 1.266 V
     - 1.304 V
   * - Channel current move (dac_move_pct), ss_hot
     - 0.120 %
     - 0.087 %
     - 0.272 %
     - 1.078 %
   * - Port current move, ss_hot
     - 0.282 %
     - 0.203 %
     - 0.779 %
     - 2.124 %
   * - VBP and VBPC move, ss_hot
     - 0.002, 0.18 mV
     - 0.020, 0.36 mV
     - 0.046, 0.63 mV
     - 0.099, 1.27 mV
   * - Ring charge against N Q(V), 16 cycles, ss_hot
     - +0.17 %
     - -0.15 %
     - -0.15 %
     - -0.13 %

dac_current_move_pct is 0.254 % at tt, within the 0.5 % budget. In every tt
run the channel current is 587.26 uA from the fourth cycle on and the
smallest value is that of the first cycle (585.79 uA at the 4 ns wait, while
the mean VCTRL of that cycle is 36 mV above its settled value). VBP moves by
at most 0.004 mV and VBPC by 0.30 mV, and the DAC's DC output conductance is
about 1 uS (0.21 uA from 0.9 to 1.1 V in the same run), so neither the held
bias nor the output conductance accounts for the 1.5 uA. The port current
moves by 1.19 % at the 4 ns wait because the DAC drains give back 113 fC as
VCTRL falls by 83 mV in the first cycle. With the held codes the ring settles
to a wait of -0.007 ns, with the reference edge 7 ps ahead of the ring's own
edge. The ring's charge over the 16 cycles agrees with N Q(V) within 0.33 %.
Single cycles after a wait are off by up to 3.9 %, because the ring cycle
that holds the wait straddles the reference edge that bounds the window, so
part of its charge is counted in the cycle before.

dac_current_move_pct is 1.078 % at ss_hot, beyond the budget, at the 4 ns
wait only (MDLL design failures log, section 16). Every cycle kept eight CK
edges, and the current is back within 0.01 % by the third cycle. With the
held codes the ring settles 53 ps early at ss_hot.

At ff_cold (run ``signoff sim signoff/mdll.toml charge --corner ff_cold``,
18.5 CPU minutes, codes 71 and 87, VCTRL preset 0.976 V, DAC output
capacitance 1.49 pF) dac_current_move_pct is 0.470 %, within the budget. The
channel current moves by 0.046, 0.050, 0.205 and 0.470 % at the waits of
0.25, 0.95, 1.92 and 3.90 ns (port current 0.044, 0.043, 0.346 and 0.945 %),
VCTRL peaks at 1.063 V, VBP moves by at most 0.004 mV and VBPC by 0.26 mV,
every cycle keeps eight CK edges, and the ring's charge over the 16 cycles
agrees with N Q(V) within 0.25 %.

7.7 Full transistor loop (loop_full)
------------------------------------

The loop_full bench (``make loop-full``, outside CI) is the loop bench with
every one of the 127 coarse units and its kit-cell driver left in the deck.
It takes its presets in the same way and solves the 48-cycle transient with
KLU. The thermometer lines come from the RTL's decode through the
co-simulation bridges, so they are low at the operating point and the coarse
units that should be on turn on only once the logic has run. The following
table gives its figures (schematic, run ``signoff sim signoff/mdll.toml
loop_full --corner tt``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - locked
     - 0
   * - Settling cycle count
     - 50 (not settled in 48)
   * - Peak replaced-cycle error, last 16 cycles
     - 395.9 ps
   * - Mean period error, last 16 cycles
     - 0.0127 %
   * - Fine-code span and median, last 16 cycles
     - 11, 56.5
   * - Supply current of the deck, last 16 cycles
     - 1.54 mA
   * - CPU minutes of the bench
     - 49.9

Every reference cycle held eight CK edges, but the first replaced cycle was
4.97 ns longer than 1/600 MHz, the ring's wait for the reference, and the
next three 3.17, 2.72 and 2.52 ns. The excess then fell by about a twelfth in
every cycle, to 62 ps at cycle 49, while the mean VCTRL of a cycle fell from
1.251 V to 1.080 V and the fine code slewed down from 87 to 51 at about 0.75
codes a cycle (MDLL design failures log, section 3).

7.8 Held bias (bias_hold)
-------------------------

The bias has a VBP filter of xhigh poly (w = 0.69 um, l = 22.8 um, 71.9 kohm
at tt) between the VBP diode and the hold switch. An LVT NMOS bypass
(w = 4 um, l = 0.5 um, 1 to 3 kohm over the corners), gated by FAST, shorts
it, with a dummy of w = 2 um on the filtered side. The hold switch is an LVT
device of w = 3.4 um and l = 1 um with a 2.25 um dummy, and the fixed VBPF
sink is 10 units. The bias_hold deck holds FAST high from 1 ns to 4 us, low
for 10 us of filter settling, and raises HOLD at 14 us. The following table
gives its figures (schematic, the bias_hold deck run by hand with the
sign-off's header, and the dco rows from ``signoff sim signoff/mdll.toml dco
--corner CORNER`` on the bias design before the dco change).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - Held droop in 10 us
     - -0.5 uV
     - -22.9 uV
     - -0.6 uV
     - 40 uV
   * - Leakage drop across the filter
     - 0.39 uV
     - 19.0 uV
     - 0.33 uV
     - under 30 uV
   * - Settling time constant, FAST high
     - 159 ns
     - 308 ns
     - 106 ns
     - about 200 ns
   * - Filter pole, AC, every unit on
     - 61.3 kHz
     - 53.6 kHz
     - not run
     - near 50 kHz
   * - Fine LSB at TRIM 4
     - 60.3 nA
     - 69.9 nA
     - 57.6 nA
     -
   * - Bias power
     - 126.1 uW
     - 137.6 uW
     - 127.6 uW
     -
   * - band_overlap at TRIM 4
     - 50.58 %
     - 49.91 %
     - 52.01 %
     - at least 33.34 %

The droop meets the 40 uV budget at every corner. The settling time constant
misses about 200 ns at ss_hot (308 ns). The filter pole was taken with a
load of 36 pF, not 44 pF. The re-closing of the hold switch at a wake was not
run. A logic bench power-up in a scratch parameter copy with the new scales
chose TRIM 3, 3 and 2 at tt, ss_hot and ff_cold, and a hand emulation of the
RTL's trim rule gives 3, 4 and 2. The model bench on the merged design chose
4, 6 and 4 (section 4.4).

7.9 Fine-code carry (dac_step)
------------------------------

Each fine DAC bit is a source on VBPF and a cascode on VBPC that is never
switched, followed by two steering PMOS devices to VCTRL and to DUMP. Bits 5
and 6 have 2 and 4 switches in parallel. DUMP is the dco's replica supply
VREP, which the dco's regulator holds at VCTRL, so a steered cell's drain
stays at the same level on either side. The dac_step bench holds the bias,
the coarse code 21, the fine DAC, vctrl_cap with R_L and the dco's regulator
dco_vrep for the dump, drives the F lines through kit ``buf_1`` cells, and
reads both DAC outputs through ammeters, with Gear integration because
trapezoidal integration rang by 1.5 LSB on the ammeter. It steps the fine
code 63 to 64 to 63 and prints coarse_settle_ns, the time until the coarse
current is back within 1 fine LSB. The following table gives its figures
(schematic, runs ``signoff sim signoff/mdll.toml dac_step --corner CORNER``,
0.3 to 0.4 CPU minutes). The VCTRL kick is the largest excursion of VCTRL
within 200 ns of either step, read from the run's waveform record.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - VCTRL of the run
     - 1.071 V
     - 1.474 V
     - 0.844 V
     -
   * - Fine LSB
     - 60.3 nA
     - 68.8 nA
     - 57.6 nA
     -
   * - Coarse current back within 1 fine LSB (coarse_settle_ns)
     - 1.08 ns
     - 2.16 ns
     - 4.20 ns
     - 20 ns
   * - Largest coarse excursion after the carry
     - 236 LSB
     - 304 LSB
     - 269 LSB
     -
   * - VCTRL kick
     - not read
     - +0.18 mV, -0.48 mV
     - +0.79 mV, -0.20 mV
     -

With a diode dump the same bench at ss_hot drew 91 uA out of VCTRL at the
carry, VCTRL fell 15 mV, and the coarse current took 73 ns to settle. The
diode's voltage follows the dumped current and not VCTRL (the bench record
of the diode dump found DUMP at 1.36 to 1.56 V below code 40 at ss_hot), and
in the ss_hot loop each 31/32 carry kicked VCTRL by 4.5 mV (MDLL design
failures log, section 24).

7.10 Mid-scale step (dac_dc)
----------------------------

The dac_dc bench steps the fine code 63 to 64 at VCTRL 1.1 V on 10 mismatch
samples with fixed seeds 1 to 10, run two at a time with the sign-off's
sample header, and prints fine_carry_lsb. Every multi-device instance of the
bias, idac_coarse, idac_fine and outbuf sets mult equal to m, so each device
draws its own mismatch. The following table gives its figures (schematic,
runs of ``dac_dc`` at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - Step 63 to 64 over 10 samples (fine_carry_lsb)
     - -0.12 to 2.06 LSB
     - 0.03 to 1.89 LSB
     - -0.38 to 2.32 LSB
     - within 4 LSB

The step meets its budget at every corner, so the unary top bits were not
built. The fine LSB and band_overlap did not move with the steering DAC
(68.9 nA and 56.681 % at tt, before the bias change). The attempts are given
in the MDLL design failures log, section 20.

8. CPU time
===========

The CPU time of every bench on one core is given in the following table. The
figures were read from the runs named in the sections above. Those of the
sign-off run were taken with every simulator holding a core token, the others
with other simulations sharing the machine, which varied them by up to about
40 % from run to run. A bench whose run predates the merged design is marked
so.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes
     - Run
   * - dco
     - 3.78 (tt), 3.70 (ss_hot), 3.66 (ff_cold)
     - ``signoff sim signoff/mdll.toml dco --corner CORNER``
   * - loop
     - 36.5 (tt), 27.5 (ss_hot), 40.5 (ff_cold), with the 74-cycle step
       run, in a clean-clone sign-off run
     - the bench ``loop`` of that run
   * - closing
     - 43.9 (tt), 35.0 (ss_hot), 51.5 (ff_cold), four phases and the free
       start, the tables and DCAL search run by the bench
     - section 2.4
   * - powerup
     - 52.4 (tt), 40.7 (ss_hot), 56.1 (ff_cold), three corners run at
       once
     - section 2.5
   * - edge
     - 4.9 to 13.2 a sample, against an aim of 4
     - section 3.2
   * - model
     - 18.8 (tt), 17.9 (ss_hot), 18.2 (ff_cold), the noise budget included,
       in a clean-clone sign-off run
     - the bench ``model`` of that run
   * - logic
     - 1.82
     - logic bench on the merged logic
   * - dco_skew
     - 4.2 to 4.4 a corner, the 300 ns regulator run included
     - ``signoff sim signoff/mdll.toml dco_skew --corner CORNER``
   * - bbpd_skew
     - 2.8 (tt), 2.7 (ss_hot), 2.8 (ff_cold), before the merged design
     - ``signoff sim signoff/mdll.toml bbpd_skew --corner CORNER``
   * - erl_timing
     - 2.6 (tt), 2.9 (ff_cold), before the merged design
     - ``signoff sim signoff/mdll.toml erl_timing --corner CORNER``
   * - loop_direction
     - 21.3 (tt), before the merged design
     - ``signoff sim signoff/mdll.toml loop_direction --corner tt``
   * - loop_full
     - 49.9 (tt), before the merged design
     - ``signoff sim signoff/mdll.toml loop_full --corner tt``
   * - charge
     - 17.1 (tt), 13.6 (ss_hot), 18.5 (ff_cold), before the merged design
     - ``signoff sim signoff/mdll.toml charge --corner CORNER``
   * - dac_step, dac_dc
     - not recorded
     - sections 7.9 and 7.10
   * - crossings
     - 42 for the four tt runs and sixteen crossing runs, before the merged
       design
     - ``make crossings``

The loop bench with its step run takes 27.5 to 40.5 CPU minutes a corner,
around the 30 minutes a corner after which the specification allows the
two-run scheme, which is not built. The last clean-clone run of the mdll sign-off, with every bench run
started at once, took 89.7 minutes of wall time on eight cores, 78.0 of them
in the spec check; its dco bench was stopped at two corners by a 20-minute
time-out since raised (MDLL design failures log, section 34). The edge bench misses its
aim of 4 CPU minutes a sample (MDLL design failures log, sections 6 and
34).

9. Drawn ring (ring)
====================

The ring bench is the one bench of the dco's own configuration
(``signoff sim signoff/dco.toml ring --corner CORNER``). It runs the dco
alone with SEL low and the reference toggling the replica path, every tap
loaded by a restorer (the three outside ones from their schematic, each with
a 20 fF clock net), and VCTRL fed from a source behind the kit's R_L
resistor and 2 pF of MIM, which is the Thevenin form of the DAC current into
vctrl_cap. The source is moved by a secant search, at most five runs, until
VCTRL's mean over four reference periods lies within 2 mV of 1.30 V, the
DAC headroom limit, and the ring frequency over those periods is ring_top.
The following table gives its figures (extracted dco).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Ring frequency at VCTRL 1.30 V (ring_top)
     - 960.71 MHz
     - 731.72 MHz
     - 1250.99 MHz
     - at least 675 MHz
   * - VCTRL mean
     - 1.3000 V
     - 1.2998 V
     - 1.2988 V
     - 1.30 V within 2 mV
   * - Current through R_L into the ring
     - 0.417 mA
     - 0.332 mA
     - 0.535 mA
     -
   * - CPU minutes
     - 3.7
     - 3.7
     - 2.9
     -

The table comes from the clean-clone sign-off run of the drawing with
shielded lanes. Before the shields the ring ran at 971.57, 740.08 and
1266.4 MHz, so the shields cost about 1.2 % at every corner. The first
drawing, at the widths the ring had before, gave 697.8, 516.5 and 922.8 MHz
(MDLL design failures log, section 26). The following table gives
the ratio of the extracted ring's frequency to the bare schematic's, with
every wire load removed, at the same supply current (ring curves of
``signoff sim signoff/mdll.toml dco --corner CORNER``, with and without
``--schematic``).

.. list-table::
   :header-rows: 1

   * - Supply current
     - tt
     - ss_hot
     - ff_cold
   * - lowest point (372.7, 423.4, 357.0 uA)
     - 0.742
     - 0.766
     - 0.729
   * - middle point (553.3, 633.0, 529.6 uA)
     - 0.761
     - 0.778
     - 0.746
   * - highest point (936.9, 1081.9, 896.0 uA)
     - 0.774
     - 0.786
     - 0.758

The bare schematic runs faster than the schematic with its former wire
estimates, so these ratios lie below the 0.80 to 0.83 of the first drawing
against the estimated schematic. The ratios were taken on the drawing before
the shields. replaced_error on the drawn dco is in section 3.2.

10. Logic flow (flow)
=====================

The flow bench (``signoff sim signoff/mdll.toml flow --corner tt``, or ``make
flow``) takes the logic of rtl/ through the stock OpenROAD flow for
sky130hd with two threads, from an empty folder every time, and times the
routed design itself at the slow (ss, 100 C, 1.60 V) and the fast (ff,
-40 C, 1.95 V) Liberty, one corner loaded at a time, with the kit's
extraction rules and a 5 % derate. REF_CK is timed at 75 MHz, and COUNT at
128 MHz is a second clock, asynchronous to it. EARLY arrives 0.4 to 1.5 ns
after the rising REF_CK edge, and the other ports get 20 % of the period
outside the block. violations adds the detailed-route violations, the
unrouted signal nets and the antenna nets and pins. The following table
gives its figures (routed logic with extracted wiring, ``signoff sim
signoff/mdll.toml flow`` on the RTL with the power-up wait and the STATUS
lock bit read from the lock detector's flop).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow corner (logic_setup_slack)
     - 0.6372 ns
     - at least 0 ns
   * - Worst hold slack, fast corner (logic_hold_slack)
     - 0.0884 ns
     - at least 0 ns
   * - Setup slack at the fast corner, hold slack at the slow corner
     - 2.8617 ns, 0.2684 ns
     -
   * - Route violations, unrouted nets, antenna nets (logic_route)
     - 0
     - 0
   * - Cells (without fill and taps), cell area, utilisation
     - 3126, 32075 um2, 42 %
     -
   * - CPU and wall minutes of the flow at two threads
     - 7.3, 4.3
     -

The worst setup path runs from the GAIN_RATIO register into the gain trim's
product register, and the worst hold path from the REF_CK reset synchroniser
into the lock detector. The path from OFF through LOCK into REG_RDATA, a flop
on the falling REF_SYNC edge read through the register port in half a
period, is gone, because STATUS reads the lock detector's flop. The attempts
are given in the MDLL design failures log, section 27.
