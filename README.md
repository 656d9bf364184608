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
 REF ─► refbuf ─► input stage ─► replica ─► replica ─REFR─► MUX ─PH─► stage ─► stage ─PRE─┐
          │      (input stage, replicas, mux and stages on VCTRL)  ▲  ▲                        │
          │                                                     SEL  └────────────────────────┘
          │  ring_restore ×3: PH ─► CK, PRE ─► PRE_CK, REFR ─► REFR_CK
          │  CK ─► div_select (TSPC ÷8) ─► COUNT ─► erl (with PRE_CK, REFR_CK) ─► SEL/SELB
          │  PRE_CK, REFR_CK ─► bbpd (StrongARM, DOFS trim) ─► EARLY
          │  CK ─► outbuf ─► OUTCLK (0.3 pF lane)
          └─► REF_CK ─► logic: fine filter F[6:0], coarse decoder T[126:0], kit-cell buffers
 bias (constant-gm, MIM hold) ─► idac_coarse + idac_fine ─► VCTRL ◄─ vctrl_cap (C_D, pull-up)
```

## 2. Results

The first table gives the rows of the specification measured so far, at the
three corners of the sign-off. Each figure names the run that made it and
whether it comes from the schematic or the model. No block has been drawn yet,
so no figure comes from an extracted layout.

| Row | Limit | tt | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|
| band_low: lowest band, fine code 0 | at most 525 MHz | 307 MHz | 306 MHz | 321 MHz | schematic | `signoff sim signoff/mdll.toml dco --corner CORNER` |
| band_high: highest band, fine code 127 | at least 675 MHz | 961 MHz | 893 MHz | 1048 MHz | schematic | same runs |
| band_overlap: least overlap, share of fine range | at least 33.34 % | 65.0 % | 64.4 % | 64.4 % | schematic | same runs |
| lock_typical, lock_corners: closed transistor loop holds lock | locked = 1 | not met | not met | not met | schematic | `signoff sim signoff/mdll.toml loop --corner CORNER` |

The closed loop runs with every analog block on transistors and the logic from
its RTL, and the edge replacement acquires the reference phase, but the loop
does not hold lock yet. While the ring waits for a late reference edge the
DACs keep charging VCTRL, so an early ring speeds up further. The cause and the
attempts are in the design failures log (section 1.6).

The second table gives figures of the review benches, each run once at the
corner named, outside CI.

| Figure | Value | Corner | Source | Run |
|---|---|---|---|---|
| Highest band at the ss, -40 C, 1.71 V crossing | 758 MHz (budget 750 MHz) | crossing | schematic | dco bench with that crossing's header |
| Least DAC-unit Vds - Vdsat at VCTRL 1.30 V | 0.113 V (budget 0.1 V) | crossing | schematic | same run |
| Detector flip point after the DOFS trim | -0.7 ps at code 15 (67.1 ps at code 0) | tt | schematic | `signoff sim signoff/mdll.toml bbpd_skew --corner tt` |
| Least SEL setup to the replaced edge, fine-range ends | 412 ps | ss_hot | schematic | erl_timing bench, ring period 1.642 ns |
| Replica against ring edge at the mux inputs, rising | -36.3 ps | tt | schematic | `signoff sim signoff/mdll.toml dco_skew --corner tt` |

Rows not met yet, and every part of the specification not built yet, are
listed in `signoff/pending` with their reasons. The coarse bands at tt are
drawn in `doc/img/tuning_tt.png`.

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
`signoff/`. `make review` runs the short review benches at tt, and `make plot`
draws the lock transient from the last loop run.

## 5. Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit file per analog block |
| rtl/ | fine-loop filter, coarse decoder and the co-simulation top |
| model/ | behavioural stand-ins of the analog blocks, for bring-up and the two-run scheme, never in the IP's netlist |
| bench/mdll_bench.py | the bench script that signoff runs (dco, loop and the review benches) |
| bench/decks/ | ngspice deck bodies of the benches |
| bench/measure.py | edge, period and lock measurements of the loop bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | logic testbench and tests of the measurement code |
| doc/ | bench record, review findings and design failures |
