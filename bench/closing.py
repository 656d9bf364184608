#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# closing.py    loop closed by the logic, off-state and wake
# ------------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys

import numpy as np

import held_code
import measure
from common import (FINE_MID, RTL, ROOT, T0, T_REF, SimulationError, apart, detector_dcal, held_code_agrees,
                    in_parallel, kit_cell_file, main, nearest_codes, operating_point, preset_options, run_deck,
                    tuning)
from model import LOGIC_SOURCES, trim_scales, wake_error_pct

PHASES       = 4                # reference starts a quarter ring period apart
WORKERS      = 5
TRIM         = 7                # the code the gain trim ends on at every corner (model bench)
FREE_CYCLES  = 28               # REF_CK edges the ring runs free before the free start's closing
CLOSE_EDGE   = 3                # first REF_CK edge after the logic's restart
TRACK_CYCLES = 80               # reference cycles from the closing to START falling
OFF_CYCLES   = 4                # reference cycles with START low
WAKE_CYCLES  = 12               # reference cycles after START rises
JUDGED       = 16               # reference cycles judged before START falls
SHORT_CYCLES = 12               # reference cycles after the closing in a run of phases 1 to 3
SHORT_JUDGED = 8                # last cycles of such a run that must hold eight CK edges each
WAKE_FIRST   = 8                # first reference cycle of the wake error
RATIO        = 8                # CK edges in a locked reference cycle
COUNT_SHIFT  = 0.75e-9          # edge counts start this long after each reference edge
START_DELAY  = 0.25             # START moves this share of a period after a reference edge
EDGE_SLACK   = 0.1              # share of a period that OFF's edge delays may take from the off window
WRAPPER      = ROOT / "bench" / "closing_logic.sv"
VVP          = "closing_logic.vvp"
CODES        = "closing_codes.txt"
WAVES        = "closing.dat"
TRACK_LINE   = re.compile(r"closing_logic: calibration done, TRACK at ([\d.]+) ns")
SIGNALS      = ["ck", "ref", "REF_CK", "off", "start", "lock", "sel", "i(vdd)"] + measure.CODE_NAMES
WORST        = ("off_ring_mhz", "off_supply_uw", "wake_error_pct", "closing_error_pct", "replaced_error_ps")
FREE         = ("locked", "closing_error_pct", "replaced_error_ps", "ring_mhz")

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def off_window(off_rise, off_fall, start_fall, t_ref=T_REF):
    """The off-state window from one reference period after OFF rose, once
    START had fallen, to OFF's fall. It must hold one reference period or
    more; the returned end is the start plus its whole periods. OFF rises and
    falls on falling REF_SYNC edges, but its two edges have their own delays,
    so a window short of a whole period by EDGE_SLACK of one still counts it."""
    off_rise, off_fall = np.asarray(off_rise, float), np.asarray(off_fall, float)
    rises = off_rise[off_rise > start_fall]
    if not len(rises):
        raise ValueError("OFF did not rise after START fell")
    falls = off_fall[off_fall > rises[0]]
    if not len(falls):
        raise ValueError("OFF did not fall after the off-state")
    begin = rises[0] + t_ref
    periods = math.floor((falls[0] - begin) / t_ref + EDGE_SLACK)
    if periods < 1:
        raise ValueError(f"OFF was high for {(falls[0] - rises[0]) / t_ref:.2f} reference periods, two needed")
    return begin, begin + periods * t_ref, falls[0]


def ring_frequency(ck_rise, begin, end):
    """Ring frequency from the rising CK edges inside [begin, end]: edge
    count less one over their span, or the count over the window when fewer
    than two edges fall inside, so that a stopped ring reads zero."""
    if not end > begin:
        raise ValueError("the window is empty")
    ck_rise = np.asarray(ck_rise, float)
    inside = ck_rise[(ck_rise >= begin) & (ck_rise <= end)]
    if len(inside) < 2:
        return len(inside) / (end - begin)
    return (len(inside) - 1) / (inside[-1] - inside[0])


def mean_power(time, current, vdd, begin, end):
    """Mean of current times vdd over [begin, end]."""
    if not vdd > 0:
        raise ValueError("the supply must be positive")
    return float(measure.window_means(time, current, [begin, end])[0]) * vdd


def lock_verdict(ck_rise, ref_rise, lock_at_edge, start_fall, cycles=JUDGED, ratio=RATIO):
    """Locked when LOCK is high at the last reference edge before START falls
    and each of the `cycles` reference cycles before that edge holds `ratio`
    rising CK edges. Returns the verdict and those counts."""
    ref_rise = np.asarray(ref_rise, float)
    before = ref_rise[ref_rise < start_fall]
    if len(before) < cycles + 1:
        raise ValueError(f"{len(before)} reference edges before START fell, {cycles + 1} needed")
    counts = measure.window_counts(ck_rise, before[-cycles - 1:])
    return bool(lock_at_edge) and bool(np.all(counts == ratio)), counts


def closing_error_pct(ck_rise, ref_rise, start_fall, t0=T0, cycles=JUDGED):
    """Worst CK period error, in % of t0, over the `cycles` reference cycles
    that end at the last reference edge before START falls, with the cycles
    of model.wake_error_pct."""
    ref_rise = np.asarray(ref_rise, float)
    before = ref_rise[ref_rise < start_fall]
    if len(before) < cycles + 2:
        raise ValueError(f"{len(before)} reference edges before START fell, {cycles + 2} needed")
    anchor = 0.5 * (before[-cycles - 2] + before[-cycles - 1])
    return wake_error_pct(ck_rise, before, anchor, t0, first=1, last=cycles)


def replaced_error_ps(times, errors, ref_rise, start_fall, cycles=JUDGED):
    """Replaced-cycle errors, in ps, of the replaced edges that the last
    `cycles` reference edges before the last one ahead of START's fall
    launch, and the worst of their magnitudes, from the replaced edges' times
    and errors of measure.replaced_cycles."""
    ref_rise = np.asarray(ref_rise, float)
    before = ref_rise[ref_rise < start_fall]
    if len(before) < cycles + 1:
        raise ValueError(f"{len(before)} reference edges before START fell, {cycles + 1} needed")
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    judged = errors[(times > before[-cycles - 1]) & (times < before[-1])] * 1e12
    if len(judged) != cycles:
        raise ValueError(f"{len(judged)} replaced edges in the {cycles} judged cycles")
    return judged, float(np.max(np.abs(judged)))


def count_windows(ref_rise, shift=COUNT_SHIFT):
    """Starts of the windows in which CK edges are counted. In lock the
    replaced edge follows the reference source by the path through refbuf,
    the replica and the mux, 1.1 to 2 ns, and the ring's seventh own edge
    comes one ring period before it, within about 0.5 ns of the source edge.
    A window that starts at the source edge splits the two unevenly, so it
    starts `shift` later, between them."""
    return np.asarray(ref_rise, float) + shift


def short_verdict(ck_rise, ref_rise, cycles=SHORT_JUDGED, ratio=RATIO):
    """Whether each of the last `cycles` whole reference cycles holds `ratio`
    rising CK edges, and those counts."""
    ref_rise = np.asarray(ref_rise, float)
    if len(ref_rise) < cycles + 1:
        raise ValueError(f"{len(ref_rise)} reference edges, {cycles + 1} needed")
    counts = measure.window_counts(ck_rise, ref_rise[-cycles - 1:])
    return bool(np.all(counts == ratio)), counts


def combine(runs, free=None):
    """The worst of every figure over the preset start's runs that have it and
    how many of them locked, the free start's figures under free_, and the
    worst period and replaced-cycle errors of either start. A short run has
    only `locked`, the free start no off-state or wake."""
    if not runs:
        raise ValueError("no run to combine")
    full = [run for run in runs if all(name in run for name in WORST)]
    if not full:
        raise ValueError("no run went through the off-state and the wake")
    figures = {name: max(run[name] for run in full) for name in WORST}
    figures["locked"] = min(run["locked"] for run in runs)
    figures["locked_runs"] = sum(run["locked"] for run in runs)
    starts = [figures] + ([free] if free is not None else [])
    if free is not None:
        figures.update({f"free_{name}": free[name] for name in FREE})
    figures["period_error_pct"] = max(start["closing_error_pct"] for start in starts)
    figures["replaced_cycle_ps"] = max(start["replaced_error_ps"] for start in starts)
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def compile_wrapper(folder, wrapper=WRAPPER, top="closing_logic_cosim", vvp=VVP):
    """Compiles a bench wrapper of mdll_logic with the RTL for d_cosim into
    `vvp` in `folder`."""
    target = folder / vvp
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target), str(wrapper)]
                            + [str(RTL / name) for name in LOGIC_SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {wrapper.name}:\n" + result.stdout + result.stderr)
    return target


def run_params(presets, dofs, phase, cycles, short=False, free=0):
    """Deck parameters of a run. A short run ends SHORT_CYCLES after the
    closing, with START high throughout. A free start lets the ring run free
    for `free` REF_CK edges before the closing and ends half a reference
    period after START falls."""
    tref0 = 8 * T0 + phase * T0 / PHASES
    if short:
        stop = tref0 + (CLOSE_EDGE + SHORT_CYCLES + 0.5) * T_REF + T0 / 4
        start_off, start_on = stop + T_REF, stop + 2 * T_REF
    elif free:
        start_off = tref0 + (CLOSE_EDGE + free + cycles["track"] + START_DELAY) * T_REF
        stop = start_off + 0.5 * T_REF
        start_on = stop + T_REF
    else:
        start_off = tref0 + (CLOSE_EDGE + cycles["track"] + START_DELAY) * T_REF
        start_on = start_off + cycles["off"] * T_REF
        first_after = math.ceil(start_on / T_REF - tref0 / T_REF)
        stop = tref0 + (first_after + cycles["wake"] + 0.5) * T_REF + T0 / 4
    return {"coarse_code": presets["coarse"], "fine_code": FINE_MID, "trim_code": TRIM, "dofs_code": dofs,
            "vctrl0": f"{presets['vctrl']:.4f}", "tref0": f"{tref0:.6e}",
            "tstart_off": f"{start_off:.6e}", "tstart_on": f"{start_on:.6e}", "tstop": f"{stop:.6e}",
            "tstep": f"{T0 / 50:.4e}"}


def run_phase(corner, phase, shared, presets, dofs, cycles, short=False, free=0):
    """One closing run with the reference started phase/PHASES of a ring
    period later, in a folder of its own; with `free` the free start."""
    run = apart(corner, "free" if free else f"phase{phase}")
    shutil.copy(shared["vvp"], run.folder / VVP)
    (run.folder / CODES).write_text(f"{presets['coarse']} {FINE_MID} {TRIM} {dofs} {free}\n")
    run_deck(run, "closing", "closing.sp", run_params(presets, dofs, phase, cycles, short, free),
             extra_includes=[shared["cells"], shared["buffer"], shared["start"]], netlist=shared["netlist"])

    log = (run.folder / "closing.log").read_text(errors="replace")
    errors = re.findall(r"^closing_logic: error: .*$", log, re.M)
    track = TRACK_LINE.search(log)
    if errors or not track:
        raise SimulationError(f"phase {phase}: " + ("; ".join(errors) or "no TRACK after the calibration's end")
                              + f", see {run.folder / 'closing.log'}")
    waves = run.folder / WAVES
    held_code_agrees(waves, corner.vdd)
    if short:
        return measure_short(waves, corner.vdd, phase, float(track.group(1)) * 1e-9)
    return measure_phase(waves, corner.vdd, phase, float(track.group(1)) * 1e-9, free)


def measure_short(waves, vdd, phase, track):
    data = measure.read_wrdata(waves, SIGNALS)
    time, level = data["time"], vdd / 2
    ck = measure.edges(time, data["ck"], level)
    ref = measure.edges(time, data["ref"], level)
    lock_rise = measure.edges(time, data["lock"], level)
    windows = count_windows(ref)
    eight, _ = short_verdict(ck, windows)
    counts = measure.window_counts(ck, windows) if len(windows) > 1 else []
    label = f"# phase {phase} (reference {phase}/{PHASES} T0 later, run ends {SHORT_CYCLES} cycles after the closing)"
    print(f"{label}: TRACK at {track * 1e9:.2f} ns, OFF rises at"
          f" {', '.join(f'{t * 1e9:.2f}' for t in measure.edges(time, data['off'], level))} ns, LOCK rises at"
          f" {', '.join(f'{t * 1e9:.2f}' for t in lock_rise) or 'no time'} ns", file=sys.stderr)
    print(f"{label}: CK edges in reference cycles 1 to {len(counts)}: {' '.join(str(int(c)) for c in counts)};"
          f" eight in each of the last {SHORT_JUDGED}: {int(eight)}", file=sys.stderr)
    return {"locked": int(eight)}


def measure_phase(waves, vdd, phase, track, free=0):
    data = measure.read_wrdata(waves, SIGNALS)
    time, level = data["time"], vdd / 2
    ck = measure.edges(time, data["ck"], level)
    ref = measure.edges(time, data["ref"], level)
    sel = measure.edges(time, data["sel"], level)
    start_fall = measure.edges(time, data["start"], level, rising=False)
    start_rise = measure.edges(time, data["start"], level)
    if len(start_fall) != 1 or len(start_rise) != (0 if free else 1):
        raise SimulationError(f"phase {phase}: START fell {len(start_fall)} and rose {len(start_rise)} times")
    start_fall = start_fall[0]
    off_rise, off_fall = measure.edges(time, data["off"], level), measure.edges(time, data["off"], level, False)
    lock_rise, lock_fall = measure.edges(time, data["lock"], level), measure.edges(time, data["lock"], level, False)

    last_edge = ref[ref < start_fall][-1]
    windows = count_windows(ref)
    locked, _ = lock_verdict(ck, windows, np.interp(last_edge, time, data["lock"]) > level, start_fall)
    counts = measure.window_counts(ck, windows) if len(windows) > 1 else []
    _, codes = measure.fine_codes(data, level)
    times, errors, _, _ = measure.replaced_cycles(ck, sel)
    replaced, worst_replaced = replaced_error_ps(times, errors, ref, start_fall)

    label = (f"# free start ({free} free REF_CK cycles)" if free
             else f"# phase {phase} (reference {phase}/{PHASES} T0 later)")
    print(f"{label}: TRACK at {track * 1e9:.2f} ns, START falls at {start_fall * 1e9:.2f} ns"
          + ("" if free else f" and rises at {start_rise[0] * 1e9:.2f} ns"), file=sys.stderr)
    print(f"{label}: OFF rises at {', '.join(f'{t * 1e9:.2f}' for t in off_rise)} ns and falls at"
          f" {', '.join(f'{t * 1e9:.2f}' for t in off_fall)} ns", file=sys.stderr)
    print(f"{label}: LOCK rises at {', '.join(f'{t * 1e9:.2f}' for t in lock_rise) or 'no time'} ns and falls at"
          f" {', '.join(f'{t * 1e9:.2f}' for t in lock_fall) or 'no time'} ns", file=sys.stderr)
    print(f"{label}: CK edges in reference cycles 1 to {len(counts)}: {' '.join(str(int(c)) for c in counts)}",
          file=sys.stderr)
    print(f"{label}: fine code {measure.SAMPLE_DELAY * 1e9:.1f} ns after REF_CK edges 1 to {len(codes)}:"
          f" {' '.join(str(int(c)) for c in codes)}", file=sys.stderr)
    print(f"{label}: replaced-cycle error, ps, of replaced edges 1 to {len(errors)}:"
          f" {' '.join(f'{e * 1e12:.1f}' for e in errors)}", file=sys.stderr)

    figures = {"locked": int(locked), "closing_error_pct": closing_error_pct(ck, ref, start_fall),
               "replaced_error_ps": worst_replaced}
    if free:
        figures["ring_mhz"] = ring_frequency(ck, track - JUDGED * T_REF, track) / 1e6
    else:
        begin, end, off_end = off_window(off_rise, off_fall, start_fall)
        print(f"{label}: off window {begin * 1e9:.2f} to {end * 1e9:.2f} ns", file=sys.stderr)
        figures.update({"off_ring_mhz": ring_frequency(ck, begin, off_end) / 1e6,
                        "off_supply_uw": mean_power(time, -data["i(vdd)"], vdd, begin, end) * 1e6,
                        "wake_error_pct": wake_error_pct(ck, ref, start_rise[0], T0, first=WAKE_FIRST,
                                                         last=len(ref[ref > start_rise[0]]) - 1)})
    print(f"{label}: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items())
          + f"; replaced-cycle errors over the {JUDGED} cycles before START falls"
          f" {min(replaced):.1f} to {max(replaced):.1f} ps", file=sys.stderr)
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def bench_closing(corner, given):
    def detector():
        return given.dofs if given.dofs is not None else detector_dcal(corner)[0]

    # The ring starts where fine code 64 meets its own current, as a finished
    # calibration leaves it, rather than at the loop bench's nearest fine code.
    # The band search's last pass counts at the trimmed fine LSB, so the coarse
    # code is the one nearest the target at fine code 64 and TRIM, from the dco
    # tables, which stand in for the search's counts.
    if given.coarse is None:
        (table, ring, middle), dofs = in_parallel([lambda: tuning(corner), detector])
        table = table.copy()
        table[:, 3] *= trim_scales(middle)[TRIM]
        presets = nearest_codes(table, ring)
        found = operating_point(ring, table, presets["coarse"], FINE_MID)
        if found is None:
            raise SimulationError(f"coarse code {presets['coarse']} at fine code {FINE_MID} misses the ring curve")
        presets["vctrl"] = found[1]
    else:
        presets, dofs = {"coarse": given.coarse, "vctrl": given.vctrl}, detector()

    cells = kit_cell_file(corner, [held_code.BUFFER])
    buffer = corner.folder / "kit_cells_held.spice"
    buffer.write_text(held_code.held_buffer(cells.read_text()))
    start = corner.folder / "closing_start.sp"
    start.write_text(".options klu\n")
    shared = {"vvp": compile_wrapper(corner.folder), "cells": cells, "buffer": buffer, "start": start,
              "netlist": held_code.held_netlist(corner.netlist, corner.folder / f"cells_held_{presets['coarse']}.spice",
                                                presets["coarse"])}
    cycles = {"track": given.track, "off": given.off, "wake": given.wake}
    print(f"# coarse {presets['coarse']}, fine {FINE_MID}, TRIM {TRIM}, DOFS {dofs}, VCTRL preset"
          f" {presets['vctrl']:.4f} V; period errors on CK", file=sys.stderr)

    # Phase 0 runs through lock, the off-state and the wake. The restart stops
    # the ring and the reference edge starts it again, so the other phases run
    # only to SHORT_CYCLES after the closing. The free start, at phase 0, lets
    # the ring run free at the codes until VCTRL and VREP have settled, as
    # after the band search, and tracks to START's fall.
    calls = [lambda phase=phase: run_phase(corner, phase, shared, presets, dofs, cycles,
                                           short=phase != given.phases[0])
             for phase in given.phases]
    if given.free:
        calls.append(lambda: run_phase(corner, 0, shared, presets, dofs, cycles, free=given.free))
    runs = in_parallel(calls, workers=WORKERS)
    free = runs.pop() if given.free else None
    figures = combine(runs, free)
    figures.update({"coarse_code": presets["coarse"], "dofs_code": dofs, "vctrl_preset_v": presets["vctrl"]})
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    preset_options(parser, models=False)
    parser.add_argument("--phases", type=lambda text: [int(item) for item in text.split(",")],
                        default=list(range(PHASES)), help="reference phases to run, in quarters of T0")
    parser.add_argument("--free", type=int, default=FREE_CYCLES,
                        help="REF_CK cycles the free start's ring runs free before the closing, 0 for none")
    parser.add_argument("--track", type=int, default=TRACK_CYCLES, help="reference cycles from closing to START low")
    parser.add_argument("--off", type=int, default=OFF_CYCLES, help="reference cycles with START low")
    parser.add_argument("--wake", type=int, default=WAKE_CYCLES, help="reference cycles after START rises")
    sys.exit(main(bench_closing, parser))
