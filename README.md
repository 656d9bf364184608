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
          │      (all on VCTRL, like the ring)                                      ▲  ▲                        │
          │                                                                       SEL  └────────────────────────┘
          │  ring_restore ×3: PH ─► CK, PRE ─► PRE_CK, REFR ─► REFR_CK
          │  CK ─► div_select (TSPC ÷8, restart after a held period) ─► COUNT ─► erl (with PRE_CK, REFR_CK) ─► SEL/SELB
          │  PRE_CK, REFR_CK ─► bbpd (StrongARM, DOFS trim) ─► EARLY
          │  CK ─► outbuf ─► OUTCLK (0.3 pF lane)
          └─► REF_CK, REF_SYNC ─► logic (mdll_logic: START control, sequencer, calibration, band search, fine filter,
                                  lock detect, registers) ─► T[126:0], F[6:0], TRIM, DOFS, EN, RUN, HOLD, OFF, RSTB, ERL_EN
 bias (constant-gm, MIM hold, VBPC decoupled) ─► idac_coarse + idac_fine ─► VCTRL ◄─ vctrl_cap (C_D, R_L with RUN switch, pull-up)
```

The ring runs on VCTRL, which the two DACs feed and the switched poly load
R_L (2.17 kohm) draws from. Edge replacement forces eight ring cycles into
every reference cycle, so without R_L a ring that waits for the reference
would keep charging VCTRL and run away. With R_L the DACs see a locked
conductance of about two thirds of the free-running one.

## 2. Results

The first table gives every row of the specification at the three corners
of the sign-off. Each figure names the run that made it and says whether it
comes from the schematic (with junction areas and estimated wire loads) or
from the model. No block has been drawn yet, so no figure comes from an
extracted layout. A row that is missed stands in `signoff/pending` with its
reason.

| Row | Limit | tt | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|
| band_low: lowest band, fine code 0 | at most 525 MHz | 246.6 MHz | 414.9 MHz | 116.4 MHz (interpolated from a ring point that the reference edges kick, design failures log 1.14) | schematic | `signoff sim signoff/mdll.toml dco --corner CORNER` |
| band_high: highest band, fine code 127 | at least 675 MHz | 987.8 MHz | 1022.2 MHz | 932.9 MHz | schematic | same runs |
| band_overlap: least overlap, share of fine range | at least 33.34 % | 56.7 % | 55.4 % | 57.6 % | schematic | same runs |
| lock_typical: closed transistor loop holds lock at tt | locked = 1 | 1 (peak 11.5 ps) | | | schematic | `signoff sim signoff/mdll.toml loop --corner tt` |
| lock_corners: the same at every corner | locked = 1 | 1 | 1 | 0 (missed, peak 27.9 ps) | schematic | `signoff sim signoff/mdll.toml loop --corner CORNER` |
| replaced_error: peak replaced-cycle error after trim, 10 mismatch samples | at most 25 ps | 22.7 ps without mismatch; 19.2 to 76.1 ps on 10 samples (missed) | 16.6 to 32.0 ps on 4 samples, 6 stopped (missed) | 37.5 to 79.5 ps on 10 samples (missed) | schematic, VCTRL pinned at the balance; the free-VCTRL ring runs give 9.1 ps at tt without mismatch and 3 to 20 ps less on the samples compared (design failures log 1.13) | `signoff sim signoff/mdll.toml edge --corner tt --samples 0`; samples from the sign-off run on a clean clone |
| wake_error: worst period error, cycles 8 to 64 after 10 us off | at most 1 % | 0.962 % | 1.180 % (missed) | 1.039 % (missed) | model | `signoff sim signoff/mdll.toml model --corner CORNER` |
| fine_bandwidth: fine-loop bandwidth after trim | 2 to 4 MHz | 0.31 MHz (missed) | 0.37 MHz (missed) | 0.04 MHz (missed) | model | same runs |
| random_jitter: 10 kHz to 37.5 MHz, estimate | at most 8 ps rms (stretch 6) | 11.06 ps (missed) | 5.88 ps | 15.35 ps | model (noise budget) | same runs |
| model_agreement: model against transistors, loop response | at most 20 % | 130.8 % (missed) | 66.7 % (missed) | 100 % (missed) | model and schematic | `signoff sim signoff/mdll.toml loop --corner CORNER` |
| logic_reset: unknown logic outputs after reset | 0 | 0 | | | RTL (Icarus) | `signoff sim signoff/mdll.toml logic --corner tt` |
| logic_bench: failed checks of the logic bench around the model | 0 | 0 | | | RTL and model | `python3 tests/logic/run_logic_bench.py` (the bench `logic` of the sign-off) |
| power_on, power_off, wake_transistors, logic flow rows | | not built | | | | |

The loop bench starts the whole transistor deck from preset codes with the
first reference edge a quarter of a reference period late and runs 48
reference cycles. The held coarse units and their drivers are merged into
scaled copies, which is exact for the schematic. The following table gives its figures (schematic,
runs `signoff sim signoff/mdll.toml loop --corner CORNER` with the held bias
mended). `locked = 1` is defined in the MDLL bench record, section 1.2.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked | 1 | 1 | 0 |
| Settling cycle count | 10 | 24 | 49 |
| Peak replaced-cycle error, last 16 cycles | 11.5 ps | 10.9 ps | 27.9 ps |
| Fine-code span, last 16 cycles (median) | 2 (80.5) | 2 (42) | 2 (80) |
| Coarse code, fine preset, DOFS code | 53, 87, 15 | 29, 63, 17 | 71, 87, 14 |
| CPU minutes of the bench | 29.1 | 24.2 | 32.1 |

The ff_cold loop sits on the limit. A run of the same deck before the VBP
pull-up was removed locked there with a peak of 24.5 ps. The detector
balances within 3 to 8 ps there, but the replaced edge passes the mux 27 ps
sooner than the ring's own edges (15 ps at tt, 6 ps at ss_hot), because the
mux's disabled half shares its inner charge with the output as the ring's own
eighth edge arrives. The replica chain's charge at each reference edge also
puts a 24 to 28 mV sawtooth on VCTRL, which spreads the ring's own cycles over
67 ps in a pattern that repeats every four ring cycles. Fixing the mux alone
lets the ripple set the error. A filtered replica supply locked ff_cold with
a 10.1 ps peak but not tt and ss_hot, and a replica supply made from VDD
locked tt with a 10.6 ps peak, so neither is in the design yet (MDLL design
failures log, section 1.14). At ss_hot the first detector missed lock, because
its DOFS trim depended on how long PRE_CK had been low. The trim now switches
its caps through transmission gates on the detector's second stage (MDLL
design failures log, section 1.7). The lock transient at tt is drawn in
`doc/img/lock_transient.png` (first detector), the coarse bands at tt in
`doc/img/tuning_tt.png`, and the phase noise by source at tt in
`doc/img/phase_noise_tt.png` (estimate).

The second table gives the loop design figures that the dco bench prints at
every corner (schematic, the dco runs above).

| Figure | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Free-running conductance on VCTRL | | 783 uS | 678 uS | 911 uS |
| Locked conductance on VCTRL | | 535 uS | 470 uS | 628 uS |
| Ratio of the two | at most 1.5 | 1.46 | 1.44 | 1.45 |
| C_V, all capacitance on VCTRL | | 3.52 pF | 3.74 pF | 3.44 pF |
| Locked VCTRL pole | at most 10 ns | 6.6 ns | 8.0 ns | 5.5 ns |

The model rows miss for reasons found in the circuits. The noise budget puts
most of the random jitter into the bias core's noise, which every DAC unit
multiplies, and the same noise widens the detector input to 13 to 35 ps rms,
so the bang-bang gain and with it the fine-loop bandwidth fall. A 1.8 Mohm
filter on VBP brought the estimate to 2.1 to 2.3 ps rms but stopped the tt
loop from locking within its 48 cycles, and is not in the design (MDLL design
failures log, section 1.12). The bias now holds VBPC and VBPF as it holds VBP,
and the DACs keep their cascode gates on VBPC in the off-state, so the DAC
current returns within 1 % 5 to 14 ns after EN rises with the bias held. The
model's wake then meets its row at tt and misses by 0.18 and 0.04 points at
ss_hot and ff_cold (section 1.11 there).

The third table gives figures of the review benches, each run once at the
corners named, outside CI (schematic).

| Figure | Value | Corner | Run |
|---|---|---|---|
| Held-code DAC current move over the loop's VCTRL waveform, ring waiting 0 to 4 ns | 0.254 %, 1.078 % (budget 0.5 %, missed), 0.470 % | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml charge --corner CORNER` |
| Detector flip point after the DOFS trim | 0.73, -2.69, 0.73 ps at codes 15, 17, 14 | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml bbpd_skew --corner CORNER` |
| SEL held for a late ring, lateness 0.1 to 0.8 ns | 8 CK edges in every next period, no runt | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml erl_timing --corner CORNER` |
| Replica against ring edge at the mux, rising and falling | within 1.2 ps | tt, ss_hot, ff_cold | `signoff sim signoff/mdll.toml dco_skew --corner CORNER` |
| Whole unmerged transistor loop, 48 cycles | locked 0, peak 395.9 ps, 49.9 CPU minutes | tt | `make loop-full` |
| Crossings (ss -40 C 1.71 V, ff 125 C 1.71 V, passives against process) | bands miss at all four, detector and replica hold | crossings | `make crossings`, MDLL bench record 3.4 |

## 3. Tools

The project needs ngspice 45 (with its XSPICE code models and the Icarus
co-simulation library), Icarus Verilog 13, the SKY130 PDK (sky130A) under
`$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, GNU make, and
`signoff`, the project's sign-off command. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

## 4. Use

On a fresh machine of this kind, one command sets up and runs the main job,
the closed transistor loop at the typical corner:

    make setup loop

and one command sets up and passes the tests, as CI does:

    make setup test

`make test` builds everything from source, runs the tests of the measurement
code and the logic, and then `signoff run` on every configuration in
`signoff/`. `make review` runs the short review benches at tt, `make plot`
draws the lock transient from the last loop run, `make model` runs the model
bench at tt, `make logic-bench` the logic bench around the model, `make
loop-full` the whole unmerged transistor loop at tt and `make crossings` the
short block benches at the corner crossings (the last two outside CI).

## 5. Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit file per analog block |
| rtl/ | the logic (top `mdll_logic`: START control, sequencer, calibration, frequency counter, fine filter, lock detect, registers) and the co-simulation top of the loop deck |
| model/ | the real-number SystemVerilog model of the analog side (ring with VCTRL as its state, DACs, detector, divider, erl, buffers) and the noise budget (`noise_budget.py`) |
| bench/standins/ | behavioural stand-ins of the analog blocks, for bring-up and the two-run scheme, never in the IP's netlist |
| bench/mdll_bench.py | the bench script that signoff runs (dco, loop, edge, model and the review benches) |
| bench/model_bench.py | the model bench: block runs at the corner, the fit, the model run closed around the RTL, and the model's agreement with the transistor loop |
| bench/decks/ | ngspice deck bodies of the benches |
| bench/measure.py | edge, period and lock measurements of the loop and edge benches |
| bench/held_code.py | held-code copy of the loop deck: coarse units and drivers merged for a fixed code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | logic testbenches, the logic bench around the model with its parameter files, and the planted faults |
| tools/ | plots of the tuning curves, lock transient and phase noise, and the crossing runner |
| doc/ | bench record, review findings, design failures and the logic's register map |
