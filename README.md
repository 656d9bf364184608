# genburstclock: 600 MHz burst-mode MDLL on SKY130

genburstclock is a multiplying DLL that makes the 600 MHz forwarded clock of a
1.8 V die-to-die link from a 75 MHz reference (×8). It is a split-tuned
edge-replacement MDLL after Anand et al., "A 2.5GHz 2.2mW/25uW On/Off-State
Power 2psrms-Long-Term-Jitter Digital Clock Multiplier with 3-Reference-Cycles
Power-On Time" (ISSCC 2013, paper 14.5), ported to SKY130 at 1.8 V. A
pseudo-differential ring on a current-fed virtual supply (VCTRL) has a 2:1 edge
mux that replaces every eighth rising ring edge with the reference edge, so the
phase is taken from the reference in every reference cycle. A coarse
thermometer DAC sets the band and a bang-bang detector with a first-order
digital filter trims a small binary DAC until the replaced edge and the ring's
own edge coincide. The analog blocks are hand-written SPICE on the kit's
devices, and the run-time logic is synthesisable SystemVerilog.

## 1. Block diagram

```
 REF ─► refbuf ─► 2 ring inverters ─► input stage ─► replica ─► replica ─REFR─► MUX ─PH─► stage ─► stage ─PRE─┐
          │      (all on VREP, which dco_vrep makes from VCTRL)               (tri-state)▲  ▲                  │
          │                                                                         SEL  └─────────────────────┘
          │  ring_restore ×3: PH ─► CK/CKB, PRE ─► PRE_CK/PRE_CKB, REFR ─► REFR_CK/REFR_CKB
          │  CK ─► div_select (TSPC ÷8, restart after a held period) ─► COUNT ─► erl (retimed on CKB, set on PRE_CKB) ─► SEL/SELB
          │  PRE_CK, REFR_CK ─► bbpd (StrongARM, DOFS trim) ─► EARLY
          │  CK ─► outbuf ─► OUTCLK (0.3 pF lane)
          └─► REF_CK, REF_SYNC ─► logic (mdll_logic: START control, sequencer, calibration, band search, fine filter,
                                  lock detect, registers) ─► T[126:0], F[6:0], TRIM, DOFS, EN, RUN, HOLD, FAST, OFF, RSTB, ERL_EN
 bias (constant-gm, 72 kohm VBP filter with FAST bypass, MIM hold, VBPC decoupled)
   ─► idac_coarse + idac_fine (each fine bit steered to VCTRL or to VREP) ─► VCTRL ◄─ vctrl_cap (C_D, R_L with RUN switch, pull-up)
```

The ring runs on VCTRL, which the two DACs feed and the switched poly load
R_L (2.17 kohm) draws from. Edge replacement forces eight ring cycles into
every reference cycle, so without R_L a ring that waits for the reference
would keep charging VCTRL and run away. With R_L the DACs see a locked
conductance of about two thirds of the free-running one.

The replica path (two ring inverters, the input stage and two replica
stages) runs on VREP, which a unity-gain regulator inside the dco makes from
VCTRL with 10 pF of MIM, so VCTRL sees one gate and no longer carries the
replica's charge. The mux and the input stage are tri-state clocked
inverters with their enable devices next to the output, and each clocked
inverter's inner nodes are held at the level its input calls for, so the
half that SEL enables shares no charge with the output. erl sets SEL from the
fast edge of the PRE restorer's complement, about half a ring period ahead
of the replaced edge, with COUNT retimed on the falling CK edge, and drives
SEL and SELB from two slaves of one select flop, so that they switch within
about 20 ps of each other and the mux output never floats between them. In
the drawing each feedback lane of the ring and of the replica runs between
two VSS shields. Each fine
DAC bit steers its current to VCTRL or to VREP behind a cascode that is never
switched, so a fine-code carry disturbs neither the coarse DAC's bias nor
VCTRL. The
bias filters VBP through 72 kohm of poly ahead of the hold switch, and the
sequencer's FAST output bypasses the filter through every calibration and
band search and for 64 cycles after the loop closes.

## 2. Results

The first table gives every row of the specification at the three corners
of the sign-off. Each figure names the run that made it, says whether it
comes from the extracted dco with the other blocks as schematic (junction
areas and estimated wire loads), from the schematic alone, or from the
model, and cites the section of the MDLL bench record that holds it. The
dco is the one drawn block (layout/dco.py, MDLL dco layout). A row that is
missed stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Source | Run | Record |
|---|---|---|---|---|---|---|---|
| band_low: lowest band, fine code 0 | at most 525 MHz | 228.31 MHz | 360.69 MHz | 119.76 MHz | extracted dco, driven run at code 0/0 | the bench `dco` of a clean-clone sign-off run | 1 |
| band_high: highest band, fine code 127 | at least 675 MHz | 820.33 MHz | 863.68 MHz | 784.93 MHz | extracted dco, driven run at code 127/127 | same runs | 1 |
| band_overlap: least overlap, share of fine range | at least 33.34 % | 53.74 % | 53.56 % | 55.85 % | extracted dco, driven runs at the least-overlap band | same runs | 1 |
| lock_typical: closed transistor loop holds lock at tt | locked = 1 | 1 (peak 15.25 ps) | | | extracted dco | `signoff sim signoff/mdll.toml loop --corner tt` | 2.3 |
| lock_corners: the same at every corner | locked = 1 | 1 (peak 15.25 ps) | 1 (peak 14.40 ps) | 1 (peak 6.75 ps) | extracted dco | `signoff sim signoff/mdll.toml loop --corner CORNER` | 2.3 |
| replaced_error: peak replaced-cycle error after trim, 10 mismatch samples | at most 25 ps | 2.66 to 29.61 ps, samples 5 and 10 missed | 2.79 to 15.95 ps | 2.70 to 22.92 ps on 7 samples, 3 without a figure | extracted dco, free VCTRL | the bench `edge` of a clean-clone sign-off run | 3.2 |
| wake_error: worst period error, cycles 8 to 64 after 10 us off | at most 1 % | 0.846 % | 0.878 % | 0.951 % | model fitted to the extracted dco | the bench `model` of a clean-clone sign-off run | 4.4 |
| fine_bandwidth: fine-loop bandwidth after trim, three noise seeds | 2 to 4 MHz | 2.259 MHz | 2.544 MHz | 2.118 MHz | model fitted to the extracted dco | same runs | 4.4 |
| random_jitter: 10 kHz to 37.5 MHz, estimate | at most 8 ps rms | 1.863 ps | 1.620 ps | 2.168 ps | model (noise budget, ring and mux sources from the schematic stage) | same runs | 4.4, 5.2 |
| random_jitter_stretch: the same terms | at most 6 ps rms | 1.863 ps | | | model (noise budget) | same runs | 5.2 |
| model_agreement: model against transistors, response to a 24-code reference step | at most 20 % | 5.73 % | 7.29 % | 7.81 % | model and extracted dco | the bench `loop` of a clean-clone sign-off run | 4.5 |
| logic_reset: unknown logic outputs after reset | 0 | 0 | | | RTL (Icarus) | logic bench (the bench `logic` of the sign-off) | 6.3 |
| logic_bench: failed checks of the logic bench around the model | 0 | 0 | | | RTL and model | same run | 6.3 |
| closing_lock: loop closed by the logic from the end of calibration, preset start, four ring phases | locked = 1 | 1 (LOCK 43 cycles after TRACK) | 1 (67 cycles) | 1 (47 cycles) | extracted dco | `signoff sim signoff/mdll.toml closing --corner CORNER` | 2.4 |
| closing_free_lock: the same after the ring ran free 28 cycles at the calibrated codes | locked = 1 | 1 (43 cycles) | 1 (67 cycles) | 1 (52 cycles) | extracted dco | same runs | 2.4 |
| closing_period: worst period error, 16 cycles before START falls, both starts | at most 1 % | 0.9999 % | 0.922 % | 0.737 % | extracted dco | same runs | 2.4 |
| closing_replaced: worst replaced-cycle error, the same cycles | at most 25 ps | 16.665 ps | 15.365 ps | 12.277 ps | extracted dco | same runs | 2.4 |
| closing_off_ring: ring frequency in the off-state | at most 1 MHz | 0 MHz | 0 MHz | 0 MHz | extracted dco | same runs | 2.4 |
| closing_wake: worst period error, cycles 8 to 12 after 4 cycles off | at most 1 % | 6.417 % (missed) | 5.432 % (missed) | 6.838 % (missed) | extracted dco | same runs | 2.4 |
| powerup_refr: power-up from reset with the held bias at VDD, offset-search vote cycles without one REFR_CK edge | 0 | 0 of 160 | 0 of 160 | 0 of 160 (one run, not judged) | extracted dco | `signoff sim signoff/mdll.toml powerup --corner CORNER` | 2.5 |
| powerup_dofs: DOFS of that search against the DCAL search | at most 1 code | 0 (14, 14) | 2 (14, 16, missed) | 14, 14R (one run, not judged) | extracted dco | same runs | 2.5 |
| power_on, power_off, wake_transistors | | not built; the off-state draws 1516.1 uW at tt in the closing bench | | | | | |
| logic_setup_slack: worst setup slack of the routed logic | at least 0 ns | 0.6372 ns | | | routed logic, slow and fast corners with 5 % derate | `signoff sim signoff/mdll.toml flow --corner tt` | 10 |
| logic_hold_slack: worst hold slack of the routed logic | at least 0 ns | 0.0884 ns | | | the same | same run | 10 |
| logic_route: route violations and unrouted nets | 0 | 0 | | | the same | same run | 10 |
| ring_top: drawn ring at VCTRL 1.30 V (dco configuration) | at least 675 MHz | 960.71 MHz | 731.72 MHz | 1250.99 MHz | extracted dco | `signoff run signoff/dco.toml` in a clean-clone sign-off run | 9 |

On the drawn dco the band rows are met at the three sign-off corners and
fail at the crossings named in `signoff/pending`. wake_error,
fine_bandwidth, random_jitter and its stretch, lock_typical, lock_corners, model_agreement, logic_bench,
logic_reset and the three flow rows are met, and so is ring_top of the dco's
own configuration, which signs off with SIGNOFF PASS. With the feedback lanes
shielded and SEL and SELB driven from one stage the loop locks at every
corner, and model_agreement is judged on a 24-code reference step.
replaced_error is missed: the design's edge bench trims each sample's
detector, finds its codes from pinned runs and judges free-VCTRL runs of the
two fine codes around the balance, and gives 2.66 to 29.61 ps on the ten tt
samples, two of them over 25 ps, 2.79 to 15.95 ps at ss_hot and 2.70 to
22.92 ps on seven ff_cold samples, where three samples end without a
figure. erl takes OFF as STOP, so the ring stops in the off-state and
waits for the reference, and the loop that the logic closes from the end of
calibration locks at every corner, from the preset VCTRL and from a ring that
ran free for 28 cycles at the calibrated codes with TRIM 7 (closing_lock,
closing_free_lock, closing_period, closing_replaced, closing_off_ring). Over
the 16 cycles before START falls the period error is the replaced cycle's,
and at tt it reaches closing_period's 1 % in the free start. The wake
after an off-state misses closing_wake, because VREP returns from VDD far
more slowly than VCTRL, and power_off also needs an enable on the replica
regulator. At power-up the logic waits 384 cycles after the hold switch
closes, while the held bias slews down from VDD, before the detector offset
search, so every vote of the search sees an edge through the replica path
(powerup_refr, met at tt and ss_hot); at ss_hot the search ends two codes
below the DCAL search started from the operating bias (powerup_dofs). Every
row still missed stands in `signoff/pending` with its run, and the attempts are
given in the MDLL design failures log.

The loop bench starts the whole transistor deck from preset codes with the
first reference edge a quarter of a reference period late and runs 48
reference cycles, with Ki 8/16 read from the RTL and DOFS from the DCAL
search on transistors, then steps the reference period and runs 74 more
cycles for the model agreement. The held coarse units and their drivers are
merged into scaled copies, which is exact for the schematic. The following
table gives its figures (extracted dco with the other blocks schematic, runs
`signoff sim signoff/mdll.toml loop --corner CORNER`, MDLL bench record,
section 2.3, where `locked = 1` and the terms of the replaced cycle are
defined in section 2.2).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| Settling cycle count | 17 | 9 | 7 |
| Peak replaced-cycle error, last 16 cycles | 15.25 ps | 14.40 ps | 6.75 ps |
| Detector skew | +0.56 ps | -3.44 ps | +1.95 ps |
| Mux difference | -11.73 ps | -4.60 ps | +9.21 ps |
| Eighth cycle | -2.36 ps | +12.89 ps | -13.18 ps |
| Own mean | +1.71 ps | -1.57 ps | +0.55 ps |
| VCTRL pattern, peak to peak | 4.08 mV | 4.35 mV | 3.79 mV |
| Coarse code, DOFS code | 73, 14 | 51, 16 | 87, 14 |
| Supply current | 1.969 mA | 1.957 mA | 2.057 mA |
| CPU minutes of the bench, with the step run | 36.5 | 27.5 | 40.5 |

The lock transient in `doc/img/lock_transient.png` was taken with the first
detector, the coarse bands at tt are drawn in `doc/img/tuning_tt.png`, and
the phase noise by source at tt in `doc/img/phase_noise_tt.png` (estimate).

The second table gives the loop design figures that the dco bench prints at
every corner (extracted dco, the dco runs of the clean-clone sign-off run
above, MDLL bench record, section 1).

| Figure | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Free-running conductance on VCTRL | | 1141.7 uS | 1011.9 uS | 1294.8 uS |
| Locked conductance on VCTRL | | 674.3 uS | 604.0 uS | 772.9 uS |
| Ratio of the two | at most 1.5 | 1.693 (missed) | 1.675 (missed) | 1.675 (missed) |
| C_V, all capacitance on VCTRL | | 3.636 pF | 3.860 pF | 3.581 pF |
| Locked VCTRL pole | at most 10 ns | 5.39 ns | 6.39 ns | 4.63 ns |

The third table gives figures of the review benches, each run once at the
corners named, outside CI. The rows marked so were run on the schematic
before the present dco, bias and fine DAC, and the others on the drawn dco
unless they say otherwise.

| Figure | Value | Corner | Run | Record |
|---|---|---|---|---|
| Largest coupling between a ring net and a replica net, in the extraction | 0.33 fF (SELB to REFR_P, inside the mux cell); 0.060 fF between the lanes and risers | all | `signoff sim signoff/mdll.toml dco_skew --corner CORNER` | 7.3 |
| Replaced edge against the ring's own through the mux, SEL 0.4 ns ahead | -3.0, -7.9 ps (budget 5 ps, missed at ff_cold); the tt run stops (time step too small) | ss_hot, ff_cold | same runs | 7.3 |
| VCTRL step at a reference edge, VREP less VCTRL | -2.55, -3.12 mV (budget 3 mV, missed at ff_cold) and -14.6, -3.0 mV | ss_hot, ff_cold | same runs | 7.3 |
| Held VBP droop in 10 us, filter settling with FAST high (schematic dco before it was doubled) | -0.5, -22.9, -0.6 uV (budget 40 uV) and 159, 308 (missed), 106 ns (about 200 ns) | tt, ss_hot, ff_cold | bias_hold deck with the sign-off's header | 7.8 |
| Coarse current back within 1 fine LSB after the 63/64 carry (schematic dco before it was doubled) | 1.08, 2.16, 4.20 ns (budget 20 ns) | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml dac_step --corner CORNER` | 7.9 |
| Fine step 63 to 64 on 10 fixed-seed samples (schematic dco before it was doubled) | -0.12 to 2.06, 0.03 to 1.89, -0.38 to 2.32 LSB (budget 4 LSB) | tt, ss_hot, ff_cold | `dac_dc` with the sign-off's sample header | 7.10 |
| Held-code DAC current move, ring waiting 0 to 4 ns (before) | 0.254 %, 1.078 % (budget 0.5 %, missed), 0.470 % | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml charge --corner CORNER` | 7.6 |
| Detector flip point after the DOFS trim (before) | 0.73, -2.69, 0.73 ps at codes 15, 17, 14 | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml bbpd_skew --corner CORNER` | 7.1 |
| SELB against SEL at the set and the clear, and a ring late by 0 to 0.8 ns | -11.8 and -7.5 ps at tt, -13.5 and -9.6 ps at ff_cold; 8 CK edges in every later period; the ss_hot run stops (time step too small), and on the drawing before the shields it left a partial pulse at 0.3 ns | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml erl_timing --corner CORNER` | 7.2 |
| Whole unmerged transistor loop, 48 cycles (before) | locked 0, peak 395.9 ps, 49.9 CPU minutes | tt | `make loop-full` | 7.7 |
| Crossings (schematic dco before it was doubled) | bands miss at all four, detector holds, partial CK pulses at three, VCTRL step over budget at all four | crossings | each bench's tt run and `tools/crossings.py --benches BENCH` | 7.4 |

## 3. Tools

The project needs ngspice 45 (with its XSPICE code models and the Icarus
co-simulation library), Icarus Verilog 13, the SKY130 PDK (sky130A) under
`$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib and the klayout module,
Magic and Netgen (for the drawn dco's checks), OpenROAD with its flow scripts
in `$FLOW_HOME` (for the logic's flow), GNU make, and
`signoff`, the project's sign-off command. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

## 4. Use

On a fresh machine of this kind, one command sets up and runs the main job,
the closed transistor loop at the typical corner:

    make setup loop

and one command sets up and passes the tests, as CI does:

    make setup test

`make test` builds everything from source, draws the dco (`make layout`,
build/gds/dco.gds), runs the tests of the measurement code and the logic,
and then `signoff run` on every configuration in `signoff/`: mdll for the
whole MDLL and dco for the drawn block. `make review` runs the short review benches at tt, `make plot`
draws the lock transient from the last loop run, `make model` runs the model
bench at tt, `make logic-bench` the logic bench around the model, `make
loop-full` the whole unmerged transistor loop at tt and `make crossings` the
short block benches at the corner crossings (the last two outside CI). `make
flow` runs the logic through the stock OpenROAD flow, and `make layout-plot`
draws `doc/img/dco_layout.png`.

## 5. Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit file per analog block, the replica regulator dco_vrep inside the dco |
| rtl/ | the logic (top `mdll_logic`: START control, sequencer with FAST, calibration, frequency counter, fine filter, lock detect, registers) and the co-simulation top of the loop deck |
| model/ | the real-number SystemVerilog model of the analog side (ring with VCTRL as its state, DACs with the filtered VBP, detector, divider, erl, buffers) and the noise budget (`noise_budget.py`) |
| bench/common.py | corner, deck runner, ring curve and the loop constants read from the RTL, shared by the benches |
| bench/dco.py | the dco bench: tables and driven band runs, conductances, C_V and pole |
| bench/model.py | the model bench: block runs at the corner, the fit, the model run closed around the RTL, the noise budget |
| bench/loop.py | the loop bench with the model agreement (`--full` for loop_full) |
| bench/closing.py, bench/closing_logic.sv | the closing bench: the loop closed by mdll_logic itself from the end of calibration, from a preset VCTRL and after 28 free-running cycles, its off-state and a wake, with the bench wrapper that loads the calibrated registers |
| bench/powerup.py, bench/powerup_logic.sv | the powerup bench: mdll_logic from its reset with the held bias at VDD through the whole detector offset search, with the bench wrapper that starts the logic from reset |
| bench/loop_direction.py | the correction-sign bench |
| bench/edge.py | the edge bench: calibration, pinned runs and free-VCTRL runs on mismatch samples |
| bench/charge.py | the held-code charge run |
| bench/erl_timing.py | SEL timing on the real ring |
| bench/bbpd_skew.py | the detector's flip point against DOFS |
| bench/dco_skew.py | replica and replaced edges at the mux, VCTRL step and VREP offset |
| bench/ring_top.py | the drawn dco's ring at VCTRL 1.30 V behind R_L (row ring_top) |
| layout/dco.py | the klayout.db script that draws the dco |
| flow/, tools/flow.py | the logic's constraints, flow settings and the flow bench |
| bench/dac_step.py | coarse DAC current across a fine-code carry |
| bench/dac_dc.py | DAC currents, fine carry and headroom at one VCTRL |
| bench/model_tb.sv, bench/model_loop_logic.sv | model testbench tops for the wake, step and agreement runs |
| bench/decks/ | ngspice deck bodies of the benches |
| bench/measure.py | edge, period and lock measurements of the loop and edge benches |
| bench/held_code.py | held-code copy of the loop deck: coarse units and drivers merged for a fixed code |
| bench/tests/ | tests of the measurement code, with the known-answer tests |
| bench/standins/ | behavioural stand-ins of the analog blocks, for bring-up and the two-run scheme, never in the IP's netlist |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | logic testbenches, the logic bench around the model with its parameter files, and the planted faults |
| tools/ | plots of the tuning curves, lock transient and phase noise, and the crossing runner |
| doc/ | bench record, dco layout, review findings, design failures and the logic's register map |
