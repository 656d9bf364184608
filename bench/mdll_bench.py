#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mdll_bench.py    block, band and closed-loop benches of the MDLL
# ------------------------------------------------------------------------------
"""Runs one bench of the MDLL at the corner that signoff gives in the
environment and prints its figures as `name = number`.

    mdll_bench.py dco            DAC currents at DC, ring f(I), coarse bands
    mdll_bench.py loop           preset search, the closed transistor loop and
                                 the model from the same start
    mdll_bench.py loop_full      the same with every coarse unit and driver in the deck
    mdll_bench.py bbpd_skew      detector flip point before and after DOFS
    mdll_bench.py erl_timing     SEL window against the ring edges
    mdll_bench.py dco_skew       replica edges against the ring's own edges
    mdll_bench.py loop_direction loop started 10 fine codes fast and slow of its lock code
    mdll_bench.py charge         held codes, DAC currents and charges as the ring waits
    mdll_bench.py edge           replaced-cycle error at the trimmed detector's balance
    mdll_bench.py model          model fit at the corner, wake and fine-loop runs

Options: --model BLOCK[,BLOCK] swaps blocks of the loop deck for their
behavioural stand-ins under bench/standins/ (bring-up only, never in sign-off).
--ring-runs takes the edge bench's balance from free-VCTRL ring runs instead
of pinned runs (review only, for comparison at tt without mismatch).
"""

import argparse
import copy
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.modules.setdefault("mdll_bench", sys.modules[__name__])
import held_code  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "decks"
STANDINS = ROOT / "bench" / "standins"
RTL = ROOT / "rtl"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 75e6
N_DIV = 8
F_TARGET = F_REF * N_DIV
T0 = 1.0 / F_TARGET
T_REF = 1.0 / F_REF
FINE_MID = 64
KI_NOMINAL = 3
TRIM_NOMINAL = 4

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SPICE_FAILURES = ("simulation interrupted", "timestep too small", "singular matrix",
                  "could not find", "unknown subckt", "error on line", "fatal error",
                  "doanalyses", "no such vector", "unknown model", "redefinition of .subckt")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner and run folder
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"mdll_bench: {missing} is not set; run through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"mdll_bench: {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist = single_definitions(self.netlist, self.folder / "cells_once.spice")


def single_definitions(source, target):
    """Copy of a netlist with repeated, identical subcircuits kept once.

    signoff writes a block's children again after the block (dco holds its
    own ring_restore), and ngspice warns and keeps the first. A name defined
    twice with different bodies is an error."""
    text = source.read_text()
    seen = {}
    def keep(match):
        name = match.group(1).lower()
        body = match.group(0)
        if name in seen:
            if seen[name] != body:
                raise SystemExit(f"mdll_bench: subcircuit {name} is defined twice with different bodies")
            return ""
        seen[name] = body
        return body
    target.write_text(re.sub(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", keep, text, flags=re.M | re.S | re.I))
    return target


def kit_cell_file(corner, names):
    """Copies the named kit cells out of the kit's library into the run folder."""
    text = KIT_CELLS.read_text()
    pieces = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
        pieces.append(match.group(0))
    path = corner.folder / "kit_cells.spice"
    path.write_text("* kit cells copied at run time\n" + "\n\n".join(pieces) + "\n")
    return path


def model_netlist(corner, blocks):
    """Netlist with the named blocks replaced by their behavioural stand-ins."""
    text = corner.netlist.read_text()
    for block in blocks:
        text = re.sub(rf"^\.subckt {block}\b.*?^\.ends[^\n]*\n", "", text, flags=re.M | re.S | re.I)
        stand_in = (STANDINS / f"{block}_model.spice").read_text()
        text += re.sub(rf"^(\.subckt|\.ends) {block}_model\b", rf"\1 {block}", stand_in, flags=re.M)
    path = corner.folder / ("netlist_model_" + "_".join(blocks) + ".spice")
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Deck runner
# ------------------------------------------------------------------------------

def run_deck(corner, name, body, params=None, extra_includes=(), netlist=None):
    """Writes the top deck around a body deck, runs ngspice and returns its figures."""
    params = params or {}
    lines = [f"* {name} at {corner.name}",
             f".include {corner.header}",
             f".include {netlist or corner.netlist}"]
    lines += [f".include {path}" for path in extra_includes]
    lines += [f".include {DECKS / body}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += [".end", ""]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = corner.folder / f"{name}.log"

    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                stdout=out, stderr=subprocess.STDOUT)

    text = log.read_text(errors="replace")
    lowered = text.lower()
    failure = next((word for word in SPICE_FAILURES if word in lowered), None)
    if result.returncode != 0 or failure:
        raise SimulationError(f"{name}: ngspice failed ({failure or 'exit ' + str(result.returncode)}), see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def apart(corner, name):
    """Copy of the corner whose runs go to a folder of their own, so that
    decks can run at once."""
    run = copy.copy(corner)
    run.folder = corner.folder / name
    run.folder.mkdir(parents=True, exist_ok=True)
    return run


def lift(run, corner, names):
    """Moves a run's files up into the corner's folder."""
    for source, target in names:
        (run.folder / source).replace(corner.folder / target)


def in_parallel(calls, workers=2):
    """Results of the calls in order, at most `workers` at a time. Each
    ngspice run stays on one thread."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def bits(prefix, code, width):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)}


# ------------------------------------------------------------------------------
# Tuning: DAC currents at DC and ring f(I)
# ------------------------------------------------------------------------------

DAC_VCTRL = (0.7, 0.9, 1.1, 1.3, 1.5)


DAC_CAPACITANCE = ("c_dac_low_pf", "c_coarse_unit_ff", "c_fine_lsb_ff", "c_vctrl_cap_pf", "c_ring_pf")
DAC_TRIM = ("ifine_lsb_ua", "ifine_lsb_ua_trim0", "ifine_lsb_ua_trim7")


def dac_currents(corner):
    """Static, coarse-unit and fine-LSB currents against VCTRL, in amperes,
    and the capacitances on VCTRL and the fine LSB at TRIM 0, 4 and 7 at the
    middle point of the table."""
    def point(index, vctrl):
        name = f"dac_dc_{index}"
        run = apart(corner, name)
        figures = run_deck(run, name, "dac_dc.sp", {"vctrl": vctrl, "trim": TRIM_NOMINAL})
        lift(run, corner, [(f"{name}.sp", f"{name}.sp"), (f"{name}.log", f"{name}.log")])
        return figures

    found = in_parallel([lambda index=index, vctrl=vctrl: point(index, vctrl)
                         for index, vctrl in enumerate(DAC_VCTRL)])
    table, capacitance = [], None
    for index, (vctrl, figures) in enumerate(zip(DAC_VCTRL, found)):
        static, unit, lsb = need(figures, ("istatic_ua", "icoarse_unit_ua", "ifine_lsb_ua"), "dac_dc")
        table.append((vctrl, static * 1e-6, unit * 1e-6, lsb * 1e-6))
        if index == len(DAC_VCTRL) // 2:
            capacitance = dict(zip(DAC_CAPACITANCE + DAC_TRIM,
                                   need(figures, DAC_CAPACITANCE + DAC_TRIM, "dac_dc")))
    return np.array(table), capacitance


def dac_current(table, coarse, fine, vctrl):
    static = np.interp(vctrl, table[:, 0], table[:, 1])
    unit = np.interp(vctrl, table[:, 0], table[:, 2])
    lsb = np.interp(vctrl, table[:, 0], table[:, 3])
    return static + coarse * unit + fine * lsb


def ring_point(path, vdd, settle=15e-9, periods=2):
    """Ring frequency, mean VCTRL and mean R_L current over whole reference
    periods after settle."""
    data = measure.read_wrdata(path, ["ck", "ref_ck", "vctrl", "i(vrl)"])
    time = data["time"]
    ring = measure.edges(time, data["ck"], vdd / 2)
    reference = measure.edges(time, data["ref_ck"], vdd / 2)
    reference = reference[reference > settle]
    if len(reference) < periods + 1:
        raise SimulationError(f"{path}: fewer than {periods + 1} reference edges after settling")
    start, stop = reference[0], reference[periods]
    first = ring[ring > start]
    last = ring[ring > stop]
    if not len(first) or not len(last):
        raise SimulationError(f"{path}: the ring stopped")
    count = np.count_nonzero((ring > first[0]) & (ring <= last[0]))
    if count < 2:
        raise SimulationError(f"{path}: the ring did not oscillate")
    inside = (time >= start) & (time <= stop)

    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    return count / (last[0] - first[0]), mean(data["vctrl"]), abs(mean(data["i(vrl)"]))


def ring_curve(corner, currents):
    """Ring frequency and VCTRL at each supply current, from transients."""
    def point(index, current):
        name = f"dco_ring_{index}"
        run = apart(corner, name)
        run_deck(run, name, "dco_ring.sp", {"iring": f"{current:.6e}"})
        lift(run, corner, [(f"{name}.sp", f"{name}.sp"), (f"{name}.log", f"{name}.log"),
                           ("dco_ring.dat", f"{name}.dat")])
        frequency, vctrl, load = ring_point(corner.folder / f"{name}.dat", corner.vdd)
        return current, vctrl, frequency, load

    points = np.array(sorted(in_parallel([lambda index=index, current=current: point(index, current)
                                          for index, current in enumerate(currents)])))
    if np.any(np.diff(points[:, 1]) <= 0) or np.any(np.diff(points[:, 2]) <= 0):
        raise SimulationError(f"dco_ring: f(I) or VCTRL(I) is not monotonic: {points.tolist()}")
    return points


def operating_point(ring, table, coarse, fine):
    """Frequency and VCTRL where the DAC current meets the ring's own I(VCTRL)."""
    low, high = ring[0, 1], ring[-1, 1]

    def excess(vctrl):
        ring_current = np.interp(vctrl, ring[:, 1], ring[:, 0])
        return dac_current(table, coarse, fine, vctrl) - ring_current

    if excess(low) < 0 or excess(high) > 0:
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    vctrl = 0.5 * (low + high)
    return float(np.interp(vctrl, ring[:, 1], ring[:, 2])), vctrl


def tuning(corner):
    table, capacitance = dac_currents(corner)
    lowest = dac_current(table, 0, 0, DAC_VCTRL[-1])
    highest = dac_current(table, 127, 127, DAC_VCTRL[0])
    currents = np.geomspace(0.95 * lowest, 1.1 * highest, 8)
    ring = ring_curve(corner, currents)
    return table, ring, capacitance


def band_figures(table, ring):
    def frequency(coarse, fine):
        point = operating_point(ring, table, coarse, fine)
        if point is None:
            raise SimulationError(f"code {coarse}/{fine} lies outside the ring's measured range")
        return point[0]

    low = [frequency(code, 0) for code in range(128)]
    high = [frequency(code, 127) for code in range(128)]
    overlaps = [(high[code] - low[code + 1]) / (high[code] - low[code]) * 100 for code in range(127)]
    return {"fmin_mhz": low[0] / 1e6, "fmax_mhz": high[127] / 1e6,
            "overlap_pct": min(overlaps), "overlap_worst_code": int(np.argmin(overlaps)),
            "coarse_step_max_mhz": max(np.diff(low)) / 1e6,
            "fine_range_min_mhz": min(h - l for h, l in zip(high, low)) / 1e6}


def vctrl_conductance(ring, capacitance, coarse, fine):
    """Conductances that the DACs see on VCTRL at the target frequency, and the
    locked VCTRL pole (architecture section 1.1).

    Running free the supply current is I(V) = f(V) Q(V) + I_rep + V/R_L, and
    in lock edge replacement holds f at N f_ref, so only Q(V) and the load
    move with VCTRL. Q is taken as (I - I_RL)/f, which carries the replica
    path's current as I_rep/f. That is exact for the balance at f = N f_ref,
    but it lowers g_lock by I_rep (df/dV)/f, about 30 uS at tt for the
    replica path's 14 uA, so the ratio and the pole read on the high side."""
    current, vctrl, frequency, load = ring.T
    if not frequency[0] < F_TARGET < frequency[-1]:
        raise SimulationError("the ring's measured range does not contain the target frequency")
    at = float(np.interp(F_TARGET, frequency, vctrl))
    charge = (current - load) / frequency

    def slope(values):
        return float(np.interp(at, vctrl, np.gradient(values, vctrl)))

    g_free = slope(current)
    g_load = slope(load)
    g_lock = N_DIV * F_REF * slope(charge) + g_load
    c_v = (capacitance["c_dac_low_pf"] * 1e-12 + coarse * capacitance["c_coarse_unit_ff"] * 1e-15
           + fine * capacitance["c_fine_lsb_ff"] * 1e-15 + capacitance["c_vctrl_cap_pf"] * 1e-12
           + capacitance["c_ring_pf"] * 1e-12)
    return {"vctrl_lock_v": at, "g_free_us": g_free * 1e6, "g_lock_us": g_lock * 1e6,
            "g_load_us": g_load * 1e6, "g_ratio": g_free / g_lock,
            "c_v_pf": c_v * 1e12, "pole_ns": c_v / g_lock * 1e9}


def bench_dco(corner):
    table, ring, capacitance = tuning(corner)
    figures = band_figures(table, ring)
    presets = nearest_codes(table, ring)
    figures.update(vctrl_conductance(ring, capacitance, presets["coarse"], presets["fine"]))
    for current, vctrl, frequency, load in ring:
        print(f"# ring {current * 1e6:8.1f} uA  {vctrl:6.3f} V  {frequency / 1e6:8.1f} MHz"
              f"  R_L {load * 1e6:6.1f} uA", file=sys.stderr)
    return figures


# ------------------------------------------------------------------------------
# Presets for lock
# ------------------------------------------------------------------------------

def nearest_codes(table, ring):
    """Coarse code nearest the target at fine mid-scale, then the fine code
    nearest the target at that coarse code, with its VCTRL."""
    def nearest(points):
        points = [point for point in points if point[1] is not None]
        if not points:
            raise SimulationError("no code reaches the ring's measured range")
        return min(points, key=lambda point: abs(point[1][0] - F_TARGET))

    coarse, _ = nearest([(code, operating_point(ring, table, code, FINE_MID)) for code in range(128)])
    fine, (frequency, vctrl) = nearest([(code, operating_point(ring, table, coarse, code)) for code in range(128)])
    return {"coarse": coarse, "fine": fine, "preset_mhz": frequency / 1e6, "vctrl": vctrl}


def lock_presets(corner):
    table, ring, _ = tuning(corner)
    return nearest_codes(table, ring)


def detector_trim(corner):
    figures = run_deck(corner, "bbpd_skew", "bbpd_skew.sp")
    flip0, code, flip = need(figures, ("flip_ps_dofs0", "dofs_code", "flip_ps_trimmed"), "bbpd_skew")
    return int(round(code)), figures


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def loop_params(corner, presets, dofs, fine, phase_error, cycles):
    """Deck parameters of a loop run. The run stops a quarter ring period after
    a falling reference edge, because a stop on that breakpoint can leave two
    time points that wrdata prints alike."""
    params = {"coarse_code": presets["coarse"], "fine_code": fine, "ki_code": KI_NOMINAL,
              "vctrl0": f"{presets['vctrl']:.4f}", "tref0": f"{8 * T0 + phase_error:.6e}",
              "tstop": f"{(cycles + 1.5) * T_REF + 8 * T0 + phase_error + T0 / 4:.6e}",
              "tstep": f"{T0 / 50:.4e}"}
    params.update(bits("dofs", dofs, 5))
    params.update(bits("trim", TRIM_NOMINAL, 3))
    return params


def compile_logic(corner):
    sources = [RTL / "loop_logic.sv", RTL / "fine_filter.sv", RTL / "coarse_decoder.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic_cosim",
                             "-o", str(corner.folder / "loop_logic.vvp")]
                            + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stdout + result.stderr)


def run_loop(corner, presets, dofs, fine, phase_error, cycles, name, models=(), merged=True):
    """Closed loop from the presets. The coarse code is held for the whole run,
    so the deck merges its on and off units and their drivers (exact for the
    schematic) and solves with KLU, which is never used for a noise run. With
    merged=False every coarse unit and kit driver stays in the deck."""
    compile_logic(corner)
    netlist = model_netlist(corner, models) if models else corner.netlist
    cells = kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1"])
    deck = "loop.sp"
    if merged:
        netlist, deck = held_code.held_loop(corner.folder, netlist, cells, presets["coarse"])
    start = corner.folder / "loop_start.sp"
    start.write_text(".options klu\n")
    params = loop_params(corner, presets, dofs, fine, phase_error, cycles)
    figures = run_deck(corner, name, deck, params, extra_includes=[cells, start], netlist=netlist)
    waves = corner.folder / f"{name}.dat"
    (corner.folder / "loop.dat").replace(waves)
    if merged:
        held_code_agrees(waves, corner.vdd)
    return waves, figures


def held_code_agrees(waves, vdd):
    """The merged coarse lines take the preset level, so the RTL's own T0 and
    T126 must show the same code at every reference edge after the first."""
    data = measure.read_wrdata(waves, ["ref_ck", *held_code.CHECKED])
    time = data["time"]
    samples = measure.edges(time, data["ref_ck"], vdd / 2)[1:]
    if not len(samples):
        raise SimulationError("no reference edge to check the thermometer code at")
    on, off = (np.interp(samples, time, data[name]) for name in held_code.CHECKED)
    if np.any(on <= vdd / 2) or np.any(off >= vdd / 2):
        raise SimulationError("the logic's thermometer code disagrees with the held coarse preset")


def presets_for(corner, given):
    """Presets measured at the corner, or given on the command line for bring-up."""
    presets = lock_presets(corner) if given.coarse is None else \
        {"coarse": given.coarse, "fine": given.fine, "vctrl": given.vctrl, "preset_mhz": float("nan")}
    dofs = detector_trim(corner)[0] if given.dofs is None else given.dofs
    return presets, dofs


def bench_loop(corner, given, merged=True):
    """Closed transistor loop from the presets, then the model fitted at the
    same corner run from the same start and compared with it."""
    import model_bench

    (table, ring, middle), (dofs, detector), hold = in_parallel(
        [lambda: tuning(corner), lambda: detector_trim(corner), lambda: model_bench.bias_hold(corner)], workers=3)
    presets = nearest_codes(table, ring) if given.coarse is None else \
        {"coarse": given.coarse, "fine": given.fine, "vctrl": given.vctrl, "preset_mhz": float("nan")}
    if given.dofs is not None:
        dofs = given.dofs
    waves, run = run_loop(corner, presets, dofs, presets["fine"], T_REF / 4, given.cycles, "loop",
                          given.models, merged)
    figures = measure.loop_figures(waves, corner.vdd)
    figures.update({"coarse_code": presets["coarse"], "fine_preset": presets["fine"], "dofs_code": dofs,
                    "preset_mhz": presets["preset_mhz"], "vctrl_preset_v": presets["vctrl"],
                    "supply_ma": supply_current(waves) * 1e3})

    params, _ = model_bench.fit_model(corner, table, ring, middle, detector, model_bench.SIGMA_PS, hold)
    start = {"coarse": presets["coarse"], "fine": presets["fine"], "dofs": dofs, "ki": KI_NOMINAL,
             "vctrl": presets["vctrl"], "phase_error": T_REF / 4, "cycles": given.cycles}
    figures["model_error_pct"], _ = model_bench.model_agreement(waves, corner.vdd, params, start, corner.folder)
    print("# model_error_pct: model (fitted at this corner) against this run's transistor loop",
          file=sys.stderr)
    return figures


def supply_current(waves, window=16):
    """Mean current from VDD over the last whole reference cycles of the run."""
    data = measure.read_wrdata(waves, ["ref_ck", "i(vdd)"])
    starts = measure.edges(data["time"], data["ref_ck"], 0.5 * float(os.environ["SIGNOFF_VDD"]))
    if len(starts) < window + 1:
        raise SimulationError("too few reference cycles for the supply current")
    inside = (data["time"] >= starts[-window - 1]) & (data["time"] <= starts[-1])
    time, current = data["time"][inside], -data["i(vdd)"][inside]
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


SETTLE_CYCLES = 24
SETTLE_WINDOW = 8


def bench_loop_direction(corner, given):
    """Loop started 10 fine codes fast and 10 slow of its own lock code: the
    code must move back. The lock code is the median fine code of the last 8
    cycles of a 24-cycle settling run from the presets, because the loop at tt
    settles several codes below the preset. Each start presets VCTRL at the
    operating point of its own code."""
    if given.coarse is None:
        table, ring, _ = tuning(corner)
        presets = nearest_codes(table, ring)
    else:
        table = ring = None
        presets = {"coarse": given.coarse, "fine": given.fine, "vctrl": given.vctrl, "preset_mhz": float("nan")}
    dofs = detector_trim(corner)[0] if given.dofs is None else given.dofs

    waves, _ = run_loop(corner, presets, dofs, presets["fine"], 0.0, SETTLE_CYCLES, "loop_settle", given.models)
    settled = measure.decision_codes(waves, corner.vdd)
    if len(settled) < SETTLE_WINDOW:
        raise SimulationError(f"loop_settle: {len(settled)} decisions recorded, not {SETTLE_WINDOW}")
    lock = int(round(float(np.median(settled[-SETTLE_WINDOW:]))))
    figures = {"fine_preset": presets["fine"], "lock_code": lock,
               "lock_code_span": int(np.ptp(settled[-SETTLE_WINDOW:]))}

    for label, offset, sign in (("fast", +10, -1), ("slow", -10, +1)):
        start = lock + offset
        vctrl = presets["vctrl"]
        if ring is not None:
            point = operating_point(ring, table, presets["coarse"], start)
            if point is None:
                raise SimulationError(f"code {presets['coarse']}/{start} lies outside the ring's measured range")
            vctrl = point[1]
        waves, _ = run_loop(corner, {**presets, "vctrl": vctrl}, dofs, start, 0.0, 8, f"loop_{label}", given.models)
        codes = measure.decision_codes(waves, corner.vdd)[:5]
        if len(codes) < 5:
            raise SimulationError(f"loop_{label}: fewer than 4 decisions recorded")
        moves = np.diff(codes)
        figures[f"{label}_vctrl_preset_v"] = vctrl
        figures[f"{label}_code_start"] = int(codes[0])
        figures[f"{label}_code_after_4"] = int(codes[4])
        figures[f"{label}_right_way"] = int(sign * (codes[4] - codes[0]) > 0 and all(sign * moves >= 0))
    return figures


# ------------------------------------------------------------------------------
# Review benches
# ------------------------------------------------------------------------------

def bench_plain(corner, deck, params=None):
    return run_deck(corner, deck.removesuffix(".sp"), deck, params or {},
                    extra_includes=[kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])])


def bench_erl_timing(corner, given):
    """First reference edge late against the ring's own edge by each value of
    --param lateness (ns, comma separated), on the real ring running about 2 %
    fast, so every cycle after the first is a locked one with the ring early."""
    vdd = corner.vdd
    late_ns = [float(value) for value in given.param.get("lateness", "0,0.1,0.2,0.3,0.4,0.5,0.6,0.8").split(",")]
    target = 1.02 * F_TARGET
    t_en = 3e-9
    base = {"tstep": f"{T0 / 64:.4e}", "t_en": f"{t_en:.4e}"}

    def run(name, params):
        run_deck(corner, name, "erl_timing.sp", {**base, **params})
        waves = corner.folder / f"{name}.dat"
        (corner.folder / "erl_timing.dat").replace(waves)
        data = measure.read_wrdata(waves, ["ck", "pre_ck", "refr_ck", "sel", "pre_p", "refr_p",
                                           "vctrl", "ref_ck", "i(vset)"])
        data["pre_mid"] = data["pre_p"] - data["vctrl"] / 2
        data["refr_mid"] = data["refr_p"] - data["vctrl"] / 2
        return data

    def crossings(data, name, rising=True, level=None):
        return measure.edges(data["time"], data[name], vdd / 2 if level is None else level, rising)

    def after(times, start):
        later = times[times > start]
        if not len(later):
            raise SimulationError(f"erl_timing: no edge after {start * 1e9:.3f} ns")
        return later[0]

    def own_edge(data, sel_rise):
        """The ring's own rising edge at the mux that SEL was set to replace."""
        falls = crossings(data, "pre_mid", False, 0)
        return after(crossings(data, "pre_mid", level=0), falls[falls < sel_rise][-1])

    # ring f(V) and I(V) with VCTRL forced and SEL low, reference running
    def free_run(index, vctrl):
        data = run(f"erl_free_{index}", {"rset": 1, "iring": 0, "vctrl0": f"{vctrl:.4f}", "t_en": 1,
                                         "tref0": "2n", "tstop": f"{2e-9 + 2 * T_REF + 3e-9:.4e}"})
        reference = crossings(data, "ref_ck")
        ring = crossings(data, "ck")
        start, stop = after(ring, reference[0]), after(ring, reference[2])
        inside = (data["time"] >= start) & (data["time"] <= stop)
        current = -np.trapezoid(data["i(vset)"][inside], data["time"][inside]) / (stop - start)
        count = np.count_nonzero((ring > start) & (ring <= stop))
        return count / (stop - start), current

    first = 1.1
    f1, i1 = free_run(0, first)
    second = first + float(np.clip((target - f1) / 1.3e9, -0.3, 0.3))
    f2, i2 = free_run(1, second)
    share = (target - f1) / (f2 - f1)
    vctrl = first + share * (second - first)
    current = i1 + share * (i2 - i1)
    fixed = {"rset": "1e12", "iring": f"{current:.4e}", "vctrl0": f"{vctrl:.4f}"}

    # The ring's own edge comes from a run with the reference well after it,
    # because a late ring may lose that edge once SEL passes the reference.
    probe_ref = t_en + 6 * T0
    data = run("erl_probe", {**fixed, "tref0": f"{probe_ref:.4e}", "tstop": f"{probe_ref + 2e-9:.4e}"})
    own = own_edge(data, after(crossings(data, "sel"), t_en))
    path = crossings(data, "refr_mid", level=0)[0] - probe_ref
    if own > probe_ref:
        raise SimulationError("erl_timing: the probe reference came before the ring's replaced edge")
    figures = {"ring_mhz_at_1v1": f1 / 1e6, "iring_ua": current * 1e6, "vctrl_v": vctrl}

    # Each run's measured lateness corrects the probe's estimate for the next.
    offset = 0.0
    for late in late_ns:
        tref0 = own - late * 1e-9 - path + offset
        tag = f"late{round(late * 1000):03d}_"
        data = run(f"erl_{tag[:-1]}", {**fixed, "tref0": f"{tref0:.4e}",
                                        "tstop": f"{tref0 + 2 * T_REF + path + 1.5e-9:.4e}"})
        ck_rise, ck_fall = crossings(data, "ck"), crossings(data, "ck", False)
        pre_rise, pre_fall = crossings(data, "pre_ck"), crossings(data, "pre_ck", False)
        sel_rise, sel_fall = crossings(data, "sel"), crossings(data, "sel", False)
        refr = crossings(data, "refr_ck")
        refr_mux = crossings(data, "refr_mid", level=0)
        sel_rise, sel_fall = sel_rise[sel_rise > t_en], sel_fall[sel_fall > t_en]
        if len(refr) < 3 or not len(sel_rise) or not len(sel_fall):
            raise SimulationError(f"erl_timing {tag}: too few reference or SEL edges")

        # first replaced edge
        ref_first = int(refr_mux[0] < sel_rise[0])
        held = int(after(sel_fall, sel_rise[0]) > refr[1])
        ending = refr[1] if held else refr[0]
        periods = [np.count_nonzero((ck_rise > start) & (ck_rise <= stop))
                   for start, stop in zip(refr[:-1], refr[1:]) if start >= ending]

        # pulse widths and partial pulses of CK from the enable on
        ck_rise, ck_fall = ck_rise[ck_rise > t_en], ck_fall[ck_fall > t_en]
        high = [fall - rise for rise in ck_rise for fall in ck_fall[ck_fall > rise][:1]]
        low = [rise - fall for fall in ck_fall for rise in ck_rise[ck_rise > fall][:1]]
        # A partial pulse leaves the 20 % or 80 % band and comes back to the same side.
        band = np.where(data["ck"] < 0.2 * vdd, -1, np.where(data["ck"] > 0.8 * vdd, 1, 0))
        settled = np.flatnonzero((band != 0) & (data["time"] > t_en))
        partial = int(np.count_nonzero((np.diff(settled) > 1) & (np.diff(band[settled]) == 0)))

        # SEL window of every pulse that the reference did not beat
        setup, clear = [], []
        for rise in sel_rise:
            beaten = np.any((refr_mux > rise - T_REF / 2) & (refr_mux < rise))
            falls = sel_fall[sel_fall > rise]
            if beaten or not len(falls) or falls[0] > pre_fall[-1] or not np.any(pre_rise > rise):
                continue
            setup.append(after(pre_rise, rise) - rise)
            clear.append(after(pre_fall, falls[0]) - falls[0])

        offset += own - refr_mux[0] - late * 1e-9
        figures.update({
            tag + "lateness_ps": (own - refr_mux[0]) * 1e12,
            tag + "ref_first": ref_first,
            tag + "held": held,
            tag + "ref_to_edge_ps": (after(ck_rise, ending) - ending) * 1e12,
            tag + "edges_next": periods[0],
            tag + "edges_ok": int(all(count == N_DIV for count in periods)),
            tag + "ck_high_min_ps": min(high) * 1e12,
            tag + "ck_low_min_ps": min(low) * 1e12,
            tag + "ck_partial_pulses": partial,
        })
        if setup:
            figures[tag + "sel_setup_ps"] = min(setup) * 1e12
            figures[tag + "sel_clear_ps"] = min(clear) * 1e12
    return figures


# ------------------------------------------------------------------------------
# Edge bench
# ------------------------------------------------------------------------------

# Coarse code and VCTRL at 600 MHz of the dco runs at each corner. The pinned
# runs of every sample start there.
EDGE_START = {"tt": (53, 1.077), "ss_hot": (29, 1.217), "ff_cold": (71, 0.976)}
EDGE_PIN_SLOPE = -30e-12 / 1e-3
EDGE_PIN_STEP = 0.03
EDGE_PIN_MIN = 0.003
EDGE_PIN_NEAR = 30e-12
EDGE_PIN_RUNS = 3
EDGE_BALANCE_RUNS = 5
EDGE_BRACKET = 20e-12
EDGE_PAST = 10e-12
EDGE_PIN_FINE = 0.05e-3
EDGE_DAC_STEP = 0.005
EDGE_RUNS = 6
EDGE_JUDGED = 2
EDGE_EXTEND = 3
EDGE_FLIP_MARGIN = 8e-12
EDGE_SETTLE = 2e-12
EDGE_FAR_STEP = 16
EDGE_LENGTH = 60
CAL_SKEW = 16e-12
CAL_STEPS = 5
PIPE_FAILURES = tuple(word for word in SPICE_FAILURES if word not in ("simulation interrupted", "doanalyses"))


class Pipe:
    """One ngspice process fed through its pipe, so that every run of a
    sample shares one netlist and one mismatch draw and the ring run can be
    stopped, altered and resumed."""

    def __init__(self, corner, name, deck, params, extra_includes):
        self.corner, self.count = corner, 0
        lines = [f"* {name} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
        lines += [f".include {path}" for path in extra_includes]
        lines += [f".include {DECKS / deck}"]
        lines += [f".param {key}={value}" for key, value in params.items()]
        (corner.folder / f"{name}.sp").write_text("\n".join(lines + [".end", ""]))
        self.log = corner.folder / f"{name}.log"
        self.out = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=corner.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=self.out, stderr=subprocess.STDOUT)
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        """Sends the commands and waits for ngspice to finish them."""
        self.count += 1
        flag = self.corner.folder / f"pipe_{self.count:03d}.done"
        self.process.stdin.write("\n".join(commands + [f"shell touch {flag.name}", ""]))
        self.process.stdin.flush()
        while not flag.exists():
            if self.process.poll() is not None:
                raise SimulationError(f"ngspice stopped (exit {self.process.returncode}), see {self.log}")
            time.sleep(0.05)
        flag.unlink()
        lowered = self.log.read_text(errors="replace").lower()
        failure = next((word for word in PIPE_FAILURES if word in lowered), None)
        if failure:
            raise SimulationError(f"ngspice failed ({failure}), see {self.log}")

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, from /proc."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.out.close()


def alter_bits(prefix, code, width, vdd):
    return [f"alter {prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(width)]


def static_units(netlist):
    match = re.search(r"^\.param\s+idac_coarse_static_units\s*=\s*(\d+)\s*$", netlist.read_text(), re.M | re.I)
    if not match:
        raise SimulationError(f"{netlist}: no idac_coarse_static_units")
    return int(match.group(1))


class EdgeDeck:
    def __init__(self, corner, coarse, vctrl):
        self.corner, self.vdd = corner, corner.vdd
        self.static = static_units(corner.netlist)
        cells = kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])
        # The ring's eighth edge from the rails comes about 3 ns after 8 T0.
        self.tref0 = 8 * T0 + 3e-9
        self.pipe = Pipe(corner, "edge", "edge.sp", {"units": self.static + coarse,
                                                     "vctrl0": f"{vctrl:.4f}", "tref0": f"{self.tref0:.4e}"},
                         [cells])
        self.coarse = coarse
        self.calibrating = False
        self.running = None
        self.clock = 0.0
        self.runs = self.rings = self.pins = self.points = 0

    def links(self, calibrate):
        if calibrate != self.calibrating:
            cut, drive = ("1e9", "100") if calibrate else ("1", "1e9")
            self.pipe.send([f"alter rpre_d {cut}", f"alter rrefr_d {cut}",
                            f"alter rcalp {drive}", f"alter rcalr {drive}"])
            self.calibrating = calibrate

    def set_coarse(self, coarse):
        """Coarse code of the held cell. ngspice parses the deck again, which
        keeps the mismatch draw and drops every alter."""
        if coarse != self.coarse:
            self.pipe.send([f"alterparam units={self.static + coarse}", "reset"])
            self.coarse, self.calibrating, self.running = coarse, False, None

    def decision(self, code, skew):
        """EARLY for one bench edge on both detector inputs, PRE_CK later by skew."""
        self.links(True)
        self.running = None
        self.runs += 1
        name = f"cal_{self.runs:02d}.dat"
        self.pipe.send(alter_bits("vdofs", code, 5, self.vdd)
                       + [f"alter @vcalp[pulse] = [ 0 {self.vdd} {1e-9 + skew - 25e-12:.5e} 50p 50p 5n 10n ]",
                          "tran 10p 1.8n", f"wrdata {name} early pre_d refr_d", "destroy all"])
        data = measure.read_wrdata(self.corner.folder / name, ["EARLY", "PRE_D", "REFR_D"])
        level = self.vdd / 2
        applied = measure.detector_skews(measure.edges(data["time"], data["PRE_D"], level),
                                         measure.edges(data["time"], data["REFR_D"], level))
        if abs(applied[0] - skew) > 1e-12:
            raise SimulationError(f"edge: calibration skew {applied[0] * 1e12:.2f} ps, {skew * 1e12:.2f} ps set")
        return int(measure.decisions(data["time"], data["EARLY"], [1.75e-9], level)[0])

    def calibrate(self):
        """DOFS for equal decisions with one edge on both detector inputs, and
        of the two codes around the change the one whose flip lies nearer zero."""
        low, high = 0, 31
        if self.decision(low, 0.0) != 1 or self.decision(high, 0.0) != 0:
            raise SimulationError("edge: the DOFS range does not span the detector offset")
        while high - low > 1:
            middle = (low + high) // 2
            if self.decision(middle, 0.0):
                low = middle
            else:
                high = middle
        if self.decision(low, CAL_SKEW) != 0 or self.decision(high, -CAL_SKEW) != 1:
            raise SimulationError(f"edge: a DOFS step exceeds {CAL_SKEW * 1e12:.0f} ps")
        return self.nearer_flip(low, high)

    def nearer_flip(self, low, high):
        """Of two adjacent DOFS codes, the one whose flip lies nearer zero, and
        its flip to CAL_STEPS bisections. The two flips are bisected in turn
        only until their bounds settle the choice."""
        bounds = {low: [0.0, CAL_SKEW], high: [-CAL_SKEW, 0.0]}
        steps = {low: 0, high: 0}

        def distance(code):
            first, last = bounds[code]
            return (0.0 if first <= 0 <= last else min(abs(first), abs(last))), max(abs(first), abs(last))

        while True:
            settled = next((code for code, other in ((low, high), (high, low))
                            if distance(code)[1] < distance(other)[0]), None)
            if settled is not None and steps[settled] >= CAL_STEPS:
                break
            if settled is None and min(steps.values()) >= CAL_STEPS:
                break
            code = settled if settled is not None else min(steps, key=lambda key: (steps[key], key))
            middle = 0.5 * sum(bounds[code])
            bounds[code][0 if self.decision(code, middle) else 1] = middle
            steps[code] += 1
        flips = {code: 0.5 * sum(bounds[code]) for code in (low, high)}
        code = settled if settled is not None else min(flips, key=lambda key: abs(flips[key]))
        return code, flips[code], flips

    def advance(self, kind, start, cycles, stop):
        """Runs on to `cycles` reference cycles after `stop`, the time the
        running transient of this kind has reached, or starts one with the
        commands in `start`. A transient runs for EDGE_LENGTH reference
        cycles at most and is stopped at each step."""
        target = stop + cycles * T_REF
        if target > self.tref0 + EDGE_LENGTH * T_REF:
            raise SimulationError(f"edge: the {kind} run would pass {EDGE_LENGTH} reference cycles")
        if self.running == kind:
            commands = ["delete all", f"stop when time > {target:.6e}", "resume"]
        else:
            commands = start + ["delete all", f"stop when time > {target:.6e}", "resume"]
            self.running = kind
        self.clock = target
        return commands

    def pinned(self, dofs, level):
        """Figures of the last reference cycle with VCTRL pinned at level and
        edge replacement on. The first call starts the run, the later ones
        move the pin and judge the second reference cycle after the move."""
        self.links(False)
        self.pins += 1
        if self.running == "pinned":
            commands = [f"alter vpin dc = {level:.5f}"] + self.advance("pinned", [], 2, self.clock)
        else:
            # The second reference cycle after the start is off by tens of ps even with VCTRL pinned.
            start = (alter_bits("vdofs", dofs, 5, self.vdd) + alter_bits("vf", FINE_MID, 7, self.vdd)
                     + [f"alter vpin dc = {level:.5f}", "alter rpin 1", "destroy all", "delete all",
                        f"stop when time > {self.tref0:.6e}",
                        f"tran {T0 / 50:.4e} {self.tref0 + EDGE_LENGTH * T_REF:.6e}"])
            self.running = None
            commands = self.advance("pinned", start, 2.45, self.tref0)
        self.pipe.send(commands + ["wrdata pin.dat ck pre_ck refr_ck sel early vctrl i(vpin) i(vcoarse) i(vfine)"])
        return measure.pinned_point(self.corner.folder / "pin.dat", self.vdd, T_REF)

    def dac_current(self, code, level):
        """Coarse plus fine DAC current (A) at a fine code with VCTRL held at
        level, from an operating point."""
        self.points += 1
        self.running = None
        name = f"op_{self.points:02d}.txt"
        self.pipe.send(alter_bits("vf", code, 7, self.vdd)
                       + [f"alter vpin dc = {level:.5f}", "alter rpin 1", "op", f"print i(vcoarse) i(vfine) > {name}"])
        text = (self.corner.folder / name).read_text()
        values = [re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", text, re.M) for vector in ("i(vcoarse)", "i(vfine)")]
        if not all(values):
            raise SimulationError(f"edge: no DAC current in {name}")
        total = sum(float(value.group(1)) for value in values)
        if not math.isfinite(total):
            raise SimulationError(f"edge: DAC current {total} in {name}")
        return total

    def ring(self, code, dofs, vctrl):
        """Figures of the last EDGE_JUDGED reference cycles of a ring run at
        one fine code, from the operating point with VCTRL pinned at vctrl
        until the first replaced edge and free after it. A run whose judged
        errors still move by more than EDGE_SETTLE goes on by one reference
        cycle, EDGE_EXTEND times at most.

        Every run starts afresh. A code change in a running ring looked
        settled cycles before it was, likely while the node above the source
        device of a fine bit switched on charged from the LSB current."""
        self.links(False)
        self.rings += 1
        self.running = None
        release = self.tref0 + 3e-9
        start = (alter_bits("vdofs", dofs, 5, self.vdd) + alter_bits("vf", code, 7, self.vdd)
                 + [f"alter vpin dc = {vctrl:.5f}", "alter rpin 1", "destroy all", "delete all",
                    f"stop when time > {release:.6e}",
                    f"tran {T0 / 50:.4e} {self.tref0 + EDGE_LENGTH * T_REF:.6e}", "alter rpin 1e12"])
        commands = self.advance("ring", start, EDGE_JUDGED + 1.45, self.tref0)
        for extension in range(EDGE_EXTEND + 1):
            self.pipe.send(commands + ["wrdata ring.dat ck pre_ck refr_ck sel early vctrl"])
            figures = measure.edge_run(self.corner.folder / "ring.dat", self.vdd, T_REF, cycles=EDGE_JUDGED)
            figures["extended"] = extension
            if not figures["counted"] or settle_step(figures) <= EDGE_SETTLE or extension == EDGE_EXTEND:
                return figures
            commands = self.advance("ring", [], 1, self.clock)


def settle_step(figures):
    return abs(float(np.diff(figures["errors"])[-1]))


def bench_edge(corner, given):
    """Replaced-cycle error at the detector balance, with the detector
    trimmed on the sample, the coarse and fine codes set from pinned runs on
    the sample, and the dither between the two fine codes around the
    balance."""
    if corner.name not in EDGE_START:
        raise SimulationError(f"edge: no start point for corner {corner.name}")
    coarse, vctrl = EDGE_START[corner.name]
    deck = EdgeDeck(corner, coarse, vctrl)
    try:
        if given.ring_runs:
            return edge_search(deck, vctrl, given.dofs)
        return edge_pinned(deck, vctrl, given.dofs)
    finally:
        deck.pipe.close()


def edge_bracket(deck, dofs, flip, vctrl):
    """Two pinned levels around the detector's decision change, at most
    EDGE_BALANCE_RUNS levels from vctrl. Until the decisions change, each
    level aims EDGE_PAST beyond the flip point along the line through the
    two levels nearest to it (EDGE_PIN_SLOPE with one level). Once they
    change, the same aim is kept between 10 and 90 % of the bracket, until
    the bracket spans at most EDGE_BRACKET of skew. The line through the
    bracket's ends is not used, because the skew bends over a wide bracket
    and that line kept landing on one side of it."""
    points, level, pair = [], vctrl, None
    for _ in range(EDGE_BALANCE_RUNS):
        point = deck.pinned(dofs, level)
        if point["counted"]:
            points.append(point)
            print(f"# edge pinned {point['vctrl']:.5f} V  early {point['early']}  skew {point['skew'] * 1e12:8.2f} ps"
                  f"  error {point['error'] * 1e12:8.2f} ps  load {point['load'] * 1e6:8.3f} uA", file=sys.stderr)
        else:
            print(f"# edge pinned {level:.5f} V  edges do not count, ring {'fast' if point['fast'] else 'slow'}",
                  file=sys.stderr)
        pair = measure.pinned_bracket(points) if points else None
        if pair and pair[0]["skew"] - pair[1]["skew"] <= EDGE_BRACKET:
            return pair
        if not points:
            level += -EDGE_PIN_STEP if point["fast"] else EDGE_PIN_STEP
            continue
        nearest = sorted(points, key=lambda item: abs(item["skew"] - flip))[:2]
        first, slope = nearest[0], EDGE_PIN_SLOPE
        if len(nearest) == 2 and nearest[1]["skew"] != first["skew"]:
            secant = (nearest[1]["skew"] - first["skew"]) / (nearest[1]["vctrl"] - first["vctrl"])
            slope = secant if secant < 0 else slope
        aim = flip - EDGE_PAST if first["early"] == 0 else flip + EDGE_PAST
        step = (aim - first["skew"]) / slope
        level = first["vctrl"] + math.copysign(float(np.clip(abs(step), EDGE_PIN_FINE, EDGE_PIN_STEP)), step)
        if pair:
            late, early = pair
            span = early["vctrl"] - late["vctrl"]
            level = float(np.clip(level, late["vctrl"] + 0.1 * span, early["vctrl"] - 0.1 * span))
    if pair is None:
        raise SimulationError(f"edge: the detector decided one way at all {EDGE_BALANCE_RUNS} pinned levels")
    return pair


def fine_pair(current, target, low=0, high=127):
    """Adjacent fine codes whose DAC currents bracket target, by bisection,
    with current(low) <= target < current(high) holding at the ends."""
    while high - low > 1:
        middle = (low + high) // 2
        if current(middle) <= target:
            low = middle
        else:
            high = middle
    return low, high


def edge_calibration(deck, dofs=None):
    """DOFS, its flip point and the flip point the search aims at: calibrated
    on the sample, or a given code (bring-up) aimed at zero."""
    if dofs is None:
        dofs, flip, flips = deck.calibrate()
    else:
        flip, flips = float("nan"), {}
    print("# edge DOFS flips " + ", ".join(f"{code}: {value * 1e12:.2f} ps" for code, value in flips.items()),
          file=sys.stderr)
    return dofs, flip, flip if math.isfinite(flip) else 0.0


def edge_pinned(deck, vctrl, dofs=None):
    """Replaced-cycle error at the detector balance from pinned-VCTRL runs.

    The balance is interpolated between the two pinned levels that bracket
    the decision change (measure.pinned_balance). The fine codes around it
    are those whose DAC currents at the balance VCTRL bracket the load
    there, and each code's error follows from measure.code_errors, with the
    DAC's output conductance from operating points EDGE_DAC_STEP higher.
    The peak and the dither of the two codes are those of the ring runs
    (measure.edge_figures), the dither being half of

        (d error / dV) (I_high - I_low) / (g_lock + g_dac)."""
    dofs, flip, aim_flip = edge_calibration(deck, dofs)
    spent = [deck.pipe.cpu_seconds()]

    late, early = edge_bracket(deck, dofs, aim_flip, vctrl)
    spent.append(deck.pipe.cpu_seconds())
    balance = measure.pinned_balance(late, early, aim_flip)
    estimate = measure.balance_codes(late, early, aim_flip, deck.static + deck.coarse, FINE_MID, deck.static)
    print(f"# edge balance: VCTRL {balance['vctrl']:.5f} V, error {balance['error'] * 1e12:.2f} ps, load "
          f"{balance['load'] * 1e6:.3f} uA, {balance['error_per_volt'] * 1e9:.2f} ps a mV, g_lock "
          f"{balance['conductance'] * 1e6:.1f} uS, coarse {estimate['coarse_code']}", file=sys.stderr)
    deck.set_coarse(estimate["coarse_code"])

    currents = {}

    def current(code, level=balance["vctrl"]):
        if (code, level) not in currents:
            currents[code, level] = deck.dac_current(code, level)
        return currents[code, level]

    if not current(0) <= balance["load"] < current(127):
        raise SimulationError(f"edge: the balance lies outside the fine range at coarse code {deck.coarse}")
    low, high = fine_pair(current, balance["load"])
    raised = balance["vctrl"] + EDGE_DAC_STEP
    dac_conductance = -0.5 * sum(current(code, raised) - current(code) for code in (low, high)) / EDGE_DAC_STEP
    errors = measure.code_errors(balance, {low: current(low), high: current(high)}, dac_conductance)
    spent.append(deck.pipe.cpu_seconds())
    print(f"# edge fine {low}/{high}  DAC {current(low) * 1e6:.3f}/{current(high) * 1e6:.3f} uA  g_dac "
          f"{dac_conductance * 1e6:.1f} uS  error {errors[low][0] * 1e12:.2f}/{errors[high][0] * 1e12:.2f} ps",
          file=sys.stderr)
    print(f"# edge CPU minutes: calibration {spent[0] / 60:.2f}, pinned runs {(spent[1] - spent[0]) / 60:.2f}, "
          f"operating points {(spent[2] - spent[1]) / 60:.2f}", file=sys.stderr)

    figures = measure.edge_figures(errors[low], errors[high])
    figures.update({
        "balance_error_ps": balance["error"] * 1e12,
        "bracket_ps": (late["skew"] - early["skew"]) * 1e12,
        "dofs_code": dofs,
        "flip_ps_trimmed": flip * 1e12,
        "coarse_code": deck.coarse,
        "fine_code_low": low,
        "error_code_low_ps": errors[low][0] * 1e12,
        "error_code_high_ps": errors[high][0] * 1e12,
        "fine_step_ua": (current(high) - current(low)) * 1e6,
        "error_per_mv_ps": balance["error_per_volt"] * 1e9,
        "g_lock_us": balance["conductance"] * 1e6,
        "g_dac_us": dac_conductance * 1e6,
        "pinned_runs": deck.pins,
        "dac_points": deck.points,
        "cal_runs": deck.runs,
    })
    return {name: value for name, value in figures.items() if math.isfinite(value)}


def edge_operating_point(deck, dofs, flip, vctrl):
    """Codes of the balance from pinned runs at the start coarse code.

    The first level is vctrl. Each later one goes to the balance along
    EDGE_PIN_SLOPE from one level, or along the line through two, by at
    least EDGE_PIN_MIN from every level and at most EDGE_PIN_STEP, or by
    that step on the side of the ring's pace when no level has counted
    eight edges. The pinned runs end once a level
    lies within EDGE_PIN_NEAR of the flip point, and the estimate comes from
    the two levels nearest to it."""
    points, level = [], vctrl
    for _ in range(EDGE_PIN_RUNS):
        point = deck.pinned(dofs, level)
        if point["counted"]:
            points.append(point)
            print(f"# edge pinned {point['vctrl']:.4f} V  skew {point['skew'] * 1e12:8.2f} ps  load "
                  f"{point['load'] * 1e6:8.3f} uA  coarse {point['coarse'] * 1e6:8.3f} uA  fine "
                  f"{point['fine'] * 1e6:6.3f} uA", file=sys.stderr)
        else:
            print(f"# edge pinned {level:.4f} V  edges do not count, ring {'fast' if point['fast'] else 'slow'}",
                  file=sys.stderr)
        points.sort(key=lambda item: abs(item["skew"] - flip))
        if len(points) >= 2 and abs(points[0]["skew"] - flip) <= EDGE_PIN_NEAR:
            break
        if len(points) >= 2:
            first, second = points[:2]
            slope = (second["skew"] - first["skew"]) / (second["vctrl"] - first["vctrl"])
        elif points:
            first, slope = points[0], EDGE_PIN_SLOPE
        else:
            level += -EDGE_PIN_STEP if point["fast"] else EDGE_PIN_STEP
            continue
        step = (flip - first["skew"]) / slope if slope < 0 else math.copysign(EDGE_PIN_STEP, first["skew"] - flip)
        step = math.copysign(float(np.clip(abs(step), EDGE_PIN_MIN, EDGE_PIN_STEP)), step)
        level = first["vctrl"] + step
    if len(points) < 2:
        raise SimulationError(f"edge: fewer than two of {EDGE_PIN_RUNS} pinned runs counted eight edges")
    return measure.balance_codes(points[0], points[1], flip, deck.static + deck.coarse, FINE_MID, deck.static)


def edge_search(deck, vctrl, dofs=None):
    """Balance search at the calibrated DOFS, or at a given one (bring-up).

    The replaced edge comes from the reference, which the detector holds the
    detector offset s ahead of the ring's own edge, and the mux path adds p
    to it, so the replaced cycle is p - s longer than the ring's own and
    its error against the mean of the eight is 7/8 (p - s). The path skew p
    is taken back from the error at the balance."""
    dofs, flip, aim_flip = edge_calibration(deck, dofs)
    spent = [deck.pipe.cpu_seconds()]

    estimate = edge_operating_point(deck, dofs, aim_flip, vctrl)
    spent.append(deck.pipe.cpu_seconds())
    print(f"# edge balance estimate: coarse {estimate['coarse_code']}, fine {estimate['fine_code']}, "
          f"VCTRL {estimate['vctrl']:.4f} V, {estimate['skew_per_amp'] * 1e6:.2f} ps a uA", file=sys.stderr)
    deck.set_coarse(estimate["coarse_code"])
    level = estimate["vctrl"]
    currents, runs = {}, {}

    def current(code):
        if code not in currents:
            currents[code] = deck.dac_current(code, level)
        return currents[code]

    def nearest(target, low, high):
        """Code between low and high whose DAC current lies nearest target."""
        if low > high:
            raise SimulationError(f"edge: the balance lies outside the fine range at coarse code {deck.coarse}")
        if current(low) >= target or low == high:
            return low
        if current(high) <= target:
            return high
        low, high = fine_pair(current, target, low, high)
        return low if target - current(low) <= current(high) - target else high

    def ring(code):
        if len(runs) >= EDGE_RUNS:
            raise SimulationError(f"edge: no balance after {EDGE_RUNS} ring runs")
        vctrl = level + (current(code) - estimate["load"]) * estimate["vctrl_per_amp"]
        figures = runs[code] = deck.ring(code, dofs, vctrl)
        if figures["counted"]:
            print(f"# edge fine {code:3d}  DAC {current(code) * 1e6:8.3f} uA  early {figures['early'].tolist()}  skew "
                  f"{np.round(figures['skews'] * 1e12, 2).tolist()} ps  error "
                  f"{np.round(figures['errors'] * 1e12, 2).tolist()} ps  VCTRL {figures['vctrl']:.4f} V"
                  f"  cycles added {figures['extended']}", file=sys.stderr)
        else:
            print(f"# edge fine {code:3d}  edges do not count, ring {'fast' if figures['fast'] else 'slow'}",
                  file=sys.stderr)

    def decided(code):
        figures = runs[code]
        return int(figures["early"][-1]) if figures["counted"] else figures["fast"]

    def skew(code):
        return float(runs[code]["skews"][-1])

    def flip_point():
        """The calibrated flip point, moved past the skew of every counted run
        that decided the other way, because the restorers' edges need not
        flip the detector where the bench edge did."""
        counted = [code for code in runs if runs[code]["counted"]]
        early = [skew(code) for code in counted if decided(code)]
        late = [skew(code) for code in counted if not decided(code)]
        point = aim_flip
        if early and point <= max(early):
            point = max(early) + EDGE_FLIP_MARGIN
        if late and point >= min(late):
            point = min(late) - EDGE_FLIP_MARGIN
        if early and late and max(early) < min(late) and not max(early) < point < min(late):
            point = 0.5 * (max(early) + min(late))
        return point

    def slope():
        counted = sorted((current(code), skew(code)) for code in runs if runs[code]["counted"])
        for (first, early), (second, late) in zip(counted, counted[1:]):
            if second > first and late < early:
                return (late - early) / (second - first)
        return estimate["skew_per_amp"]

    # The DAC current, not the code, is the axis of the search, so a fine
    # DAC with large steps at its carries does not mislead it. From one side
    # of the balance each run aims at it along the skew slope, and from two
    # sides at the point in between where the skew meets the flip point.
    ring(nearest(estimate["load"], 0, 127))
    while (pair := measure.balance({code: decided(code) for code in runs})) is None or pair[1] - pair[0] > 1:
        if pair is None:
            early = decided(min(runs))
            edge = min(runs) if early else max(runs)
            if runs[edge]["counted"]:
                # Half an LSB past the balance, so that the run lands on its far side.
                target = current(edge) + (flip_point() - skew(edge)) / slope() \
                    + (-0.5 if early else 0.5) * estimate["lsb"]
            else:
                target = current(edge) + (-EDGE_FAR_STEP if early else EDGE_FAR_STEP) * estimate["lsb"]
            ring(nearest(target, 0, edge - 1) if early else nearest(target, edge + 1, 127))
            continue
        low, high = pair
        if runs[low]["counted"] and runs[high]["counted"] and skew(high) < skew(low):
            target = current(low) + (flip_point() - skew(low)) * (current(high) - current(low)) / (skew(high) - skew(low))
        else:
            target = 0.5 * (current(low) + current(high))
        ring(nearest(target, low + 1, high - 1))
    low, high = pair
    spent.append(deck.pipe.cpu_seconds())
    print(f"# edge CPU minutes: calibration {spent[0] / 60:.2f}, pinned runs {(spent[1] - spent[0]) / 60:.2f}, "
          f"ring runs {(spent[2] - spent[1]) / 60:.2f}", file=sys.stderr)

    for code in (low, high):
        if not runs[code]["counted"]:
            raise SimulationError(f"edge: fine code {code} next to the balance does not count eight edges")
        if settle_step(runs[code]) > EDGE_SETTLE:
            raise SimulationError(f"edge: the error at fine code {code} still moved by "
                                  f"{settle_step(runs[code]) * 1e12:.2f} ps")
    error = {code: float(figures["errors"][-1]) for code, figures in runs.items() if figures["counted"]}
    settle = max(settle_step(runs[code]) for code in (low, high))
    figures = measure.edge_figures((error[low], skew(low)), (error[high], skew(high)))
    figures.update({
        "dofs_code": dofs,
        "flip_ps_trimmed": flip * 1e12,
        "coarse_code": deck.coarse,
        "fine_code_low": low,
        "error_code_low_ps": error[low] * 1e12,
        "error_code_high_ps": error[high] * 1e12,
        "skew_code_low_ps": skew(low) * 1e12,
        "skew_code_high_ps": skew(high) * 1e12,
        "settle_step_ps": settle * 1e12,
        "ring_runs": deck.rings,
        "pinned_runs": deck.pins,
        "dac_points": deck.points,
        "cal_runs": deck.runs,
    })
    return {name: value for name, value in figures.items() if math.isfinite(value)}


# Held-code charge run
# ------------------------------------------------------------------------------

CHARGE_WAITS_NS = (0, 1, 2, 4)
CHARGE_CYCLES = 16
CHARGE_DOFS = 16
CHARGE_VECTORS = ["ck", "sel", "ref_ck", "vctrl", "vbp", "vbpc", "vbpf",
                  "i(vcoarse)", "i(vfine)", "i(vring)", "i(vrl)"]


def charge_deck(corner, coarse):
    """Held-code netlist and kit cells of the charge deck at a coarse code."""
    cells = kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1"])
    text = cells.read_text()
    cells.write_text(text + "\n" + held_code.held_buffer(text))
    netlist = held_code.held_netlist(corner.netlist, corner.folder / f"cells_held_{coarse}.spice", coarse)
    return netlist, cells


def charge_cycles(waves, vdd, charge, dac_capacitance):
    """Figures of every reference cycle of a charge run, from the first
    rising REF_CK edge on."""
    data = measure.read_wrdata(waves, CHARGE_VECTORS)
    time = data["time"]
    starts = measure.edges(time, data["ref_ck"], vdd / 2)
    ck_rise = measure.edges(time, data["ck"], vdd / 2)
    if len(starts) < 3:
        raise SimulationError(f"{waves}: fewer than two whole reference cycles")
    replaced, waits = measure.replaced_waits(ck_rise, measure.edges(time, data["sel"], vdd / 2))
    if not len(replaced):
        raise SimulationError(f"{waves}: no replaced edge")
    pick = np.array([np.argmin(np.abs(replaced - start)) for start in starts[:-1]])
    if np.any(np.abs(replaced[pick] - starts[:-1]) > T_REF / 4):
        raise SimulationError(f"{waves}: a reference cycle has no replaced edge near its start")
    span = np.diff(starts)
    at_start = np.interp(starts, time, data["vctrl"])
    return {
        "wait_ns": waits[pick] * 1e9,
        "dac_ua": measure.channel_means(time, data["i(vcoarse)"] + data["i(vfine)"], data["vctrl"], starts,
                                        dac_capacitance) * 1e6,
        "coarse_ua": measure.window_means(time, data["i(vcoarse)"], starts) * 1e6,
        "fine_ua": measure.window_means(time, data["i(vfine)"], starts) * 1e6,
        "vbp_v": measure.window_means(time, data["vbp"], starts),
        "vbpc_v": measure.window_means(time, data["vbpc"], starts),
        "vbpf_v": measure.window_means(time, data["vbpf"], starts),
        "vctrl_v": measure.window_means(time, data["vctrl"], starts),
        "vctrl_peak_v": np.array([data["vctrl"][(time >= start) & (time <= stop)].max()
                                  for start, stop in zip(starts[:-1], starts[1:])]),
        "ck_edges": measure.window_counts(ck_rise, starts),
        "dac_fc": measure.window_integrals(time, data["i(vcoarse)"] + data["i(vfine)"], starts) * 1e15,
        "ring_fc": measure.window_integrals(time, data["i(vring)"], starts) * 1e15,
        "ring_model_fc": measure.ring_charge(time, data["vctrl"], ck_rise, starts, charge) * 1e15,
        "load_fc": measure.window_integrals(time, data["i(vrl)"], starts) * 1e15,
        "vctrl_step_mv": np.diff(at_start) * 1e3,
        "span_ns": span * 1e9,
    }


def bench_charge(corner, given):
    """Held codes, the ring made to wait for the reference by each value of
    --param waits (ns), and the DAC currents and charges of every reference
    cycle against the ring's own Q(V) from the dco bench's functions."""
    waits_ns = [float(value) for value in given.param.get("waits", ",".join(map(str, CHARGE_WAITS_NS))).split(",")]
    cycles = int(given.param.get("cycles", CHARGE_CYCLES))
    table, ring, capacitance = tuning(corner)
    presets = nearest_codes(table, ring)
    coarse = presets["coarse"] if given.coarse is None else given.coarse
    fine = presets["fine"] if given.coarse is None else given.fine
    point = operating_point(ring, table, coarse, fine)
    if point is None:
        raise SimulationError(f"code {coarse}/{fine} lies outside the ring's measured range")
    current, vctrl, frequency, load = ring.T
    per_cycle = (current - load) / frequency

    def charge(level):
        return float(np.interp(level, vctrl, per_cycle))

    dac_capacitance = (capacitance["c_dac_low_pf"] * 1e-12 + coarse * capacitance["c_coarse_unit_ff"] * 1e-15
                       + fine * capacitance["c_fine_lsb_ff"] * 1e-15)
    netlist, cells = charge_deck(corner, coarse)
    base = {"coarse_code": coarse, "vctrl0": f"{point[1]:.4f}", "tstep": f"{T0 / 50:.4e}"}
    base.update(bits("fbit", fine, 7))
    base.update(bits("dofs", CHARGE_DOFS, 5))
    base.update(bits("trim", TRIM_NOMINAL, 3))

    def run(name, tref0, count):
        params = {**base, "tref0": f"{tref0:.6e}", "tstop": f"{tref0 + (count + 0.25) * T_REF:.6e}"}
        run_deck(corner, name, "charge.sp", params, extra_includes=[cells], netlist=netlist)
        waves = corner.folder / f"{name}.dat"
        (corner.folder / "charge.dat").replace(waves)
        return waves

    # The first wait of a probe run sets the reference phase of the others.
    probe_ref = 8 * T0 + 3e-9
    probe = charge_cycles(run("charge_probe", probe_ref, 2), corner.vdd, charge, dac_capacitance)
    figures = {"coarse_code": coarse, "fine_code": fine, "preset_mhz": point[0] / 1e6, "vctrl_preset_v": point[1],
               "dac_capacitance_pf": dac_capacitance * 1e12, "probe_wait_ns": probe["wait_ns"][0]}

    # Each run's first wait corrects the probe's estimate for the next.
    moves, offset = [], 0.0
    for wait in waits_ns:
        tag = f"wait{round(wait * 1000):04d}_"
        tref0 = probe_ref - probe["wait_ns"][0] * 1e-9 + wait * 1e-9 + offset
        result = charge_cycles(run(f"charge_{tag[:-1]}", tref0, cycles), corner.vdd, charge, dac_capacitance)
        offset += (wait - result["wait_ns"][0]) * 1e-9
        dac = result["dac_ua"]
        port = result["coarse_ua"] + result["fine_ua"]
        with open(corner.folder / f"charge_{tag[:-1]}.csv", "w") as table_file:
            names = list(result)
            table_file.write("cycle," + ",".join(names) + "\n")
            for index in range(len(dac)):
                table_file.write(f"{index + 1}," + ",".join(f"{result[name][index]:.6g}" for name in names) + "\n")
        print(f"# wait {wait:g} ns: cycle, wait ns, DAC channel uA, coarse uA, fine uA, VBP, VBPC, VBPF,"
              f" VCTRL mean, peak, CK edges, DAC fC, ring fC, ring Q(V) fC, R_L fC", file=sys.stderr)
        for index in range(len(dac)):
            print(f"#  {index + 1:2d} {result['wait_ns'][index]:6.3f} {dac[index]:8.2f} {result['coarse_ua'][index]:8.2f}"
                  f" {result['fine_ua'][index]:6.2f} {result['vbp_v'][index]:.4f} {result['vbpc_v'][index]:.4f}"
                  f" {result['vbpf_v'][index]:.4f} {result['vctrl_v'][index]:.4f} {result['vctrl_peak_v'][index]:.4f}"
                  f" {result['ck_edges'][index]:2d} {result['dac_fc'][index]:8.1f} {result['ring_fc'][index]:8.1f}"
                  f" {result['ring_model_fc'][index]:8.1f} {result['load_fc'][index]:7.1f}", file=sys.stderr)
        move = measure.move_pct(dac)
        moves.append(move)
        ring_error = (result["ring_fc"] - result["ring_model_fc"]) / result["ring_fc"] * 100
        figures.update({
            tag + "first_wait_ns": result["wait_ns"][0],
            tag + "second_wait_ns": result["wait_ns"][1],
            tag + "dac_move_pct": move,
            tag + "dac_port_move_pct": measure.move_pct(port),
            tag + "dac_ua": float(dac.mean()),
            tag + "vbp_move_mv": float(np.ptp(result["vbp_v"]) * 1e3),
            tag + "vbpc_move_mv": float(np.ptp(result["vbpc_v"]) * 1e3),
            tag + "vbpf_move_mv": float(np.ptp(result["vbpf_v"]) * 1e3),
            tag + "vctrl_peak_v": float(result["vctrl_peak_v"].max()),
            tag + "edges_ok": int(np.all(result["ck_edges"] == N_DIV)),
            tag + "ring_charge_error_pct": float((result["ring_fc"].sum() - result["ring_model_fc"].sum())
                                                 / result["ring_fc"].sum() * 100),
            tag + "ring_charge_cycle_error_pct": float(ring_error[np.argmax(np.abs(ring_error))]),
        })
    figures["dac_current_move_pct"] = max(moves)
    return figures


BENCHES = {
    "dco": lambda corner, given: bench_dco(corner),
    "loop": bench_loop,
    "loop_full": lambda corner, given: bench_loop(corner, given, merged=False),
    "loop_direction": bench_loop_direction,
    "charge": bench_charge,
    "bbpd_skew": lambda corner, given: detector_trim(corner)[1],
    "erl_timing": bench_erl_timing,
    "dco_skew": lambda corner, given: bench_plain(corner, "dco_skew.sp", given.param),
    "edge": bench_edge,
}


def bench_model(corner, given):
    import model_bench
    return model_bench.bench_model(corner, given)


BENCHES["model"] = bench_model


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--model", default="", help="blocks to replace by behavioural stand-ins")
    parser.add_argument("--coarse", type=int, help="preset coarse code instead of the search")
    parser.add_argument("--fine", type=int, default=FINE_MID, help="preset fine code with --coarse")
    parser.add_argument("--vctrl", type=float, default=1.0, help="preset VCTRL with --coarse")
    parser.add_argument("--dofs", type=int, help="preset DOFS code instead of the search")
    parser.add_argument("--ring-runs", action="store_true",
                        help="edge, review only: balance from free-VCTRL ring runs instead of pinned runs")
    parser.add_argument("--cycles", type=int, default=48, help="reference cycles of the loop run")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="deck parameter of a review bench, such as tck=1.70n")
    parser.add_argument("--sigma-ps", type=float, default=None,
                        help="model, bring-up only: detector timing noise sigma in place of the noise budget")
    args = parser.parse_args()
    args.models = tuple(block for block in args.model.split(",") if block)
    args.param = dict(item.split("=", 1) for item in args.param)

    corner = Corner()
    try:
        figures = BENCHES[args.bench](corner, args)
    except (SimulationError, ValueError, IndexError) as problem:
        print(f"mdll_bench {args.bench}: {problem}", file=sys.stderr)
        return 1
    usage = os.times()
    figures["cpu_minutes"] = (usage.children_user + usage.children_system + usage.user) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
