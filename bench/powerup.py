#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# powerup.py    power-up from reset through the detector offset search
# ------------------------------------------------------------------------------
"""The transistor blocks powered up by mdll_logic from its reset, with the
held bias nodes at VDD, where the supply ramp leaves them, through the whole
DOFS search. The run prints, for each trial code, the reference cycles of its
vote that saw no single REFR_CK edge and the EARLY votes, and judges the code
the search ends on against the DCAL search of the same corner, which starts
with the bias at its operating level."""

import argparse
import re
import sys

import numpy as np

import held_code
import measure
from common import (DCAL_CODE, RTL, ROOT, T0, T_REF, SimulationError, detector_dcal, held_code_agrees, in_parallel,
                    kit_cell_file, main, run_deck)
from closing import compile_wrapper

WRAPPER     = ROOT / "bench" / "powerup_logic.sv"
VVP         = "powerup_logic.vvp"
WAVES       = "powerup.dat"
START_EDGE  = 3                 # START rises a quarter period after this reference edge
TAIL        = 6                 # reference cycles run after the search's last decision
# The largest time step is T0/20, not the loop decks' T0/50: in DCAL one
# REFR_CK edge reaches both detector inputs, so no figure here rests on edge
# timing, and the run at tt before the power-up wait gave the same REFR_CK
# counts, EARLY votes and DOFS at both steps in half the CPU time.
TSTEP_DIVISOR = 20
BITS        = 5                 # DOFS bits
SIGNALS     = ["ref_ck", "refr_ck", "early", "dcal", "start", "vctrl", "vrep", "vbp", "ck",
               "dofs0", "dofs1", "dofs2", "dofs3", "dofs4"]
CHANGE_LINE = re.compile(r"^powerup_logic: ([\d.]+) ns cycle (\d+) OFF (\d) EN (\d) HOLD (\d) DCAL (\d) DOFS (\d+)$",
                         re.M)


def rtl_constant(path, name):
    """Value of a localparam of the RTL, so the run follows the logic's own
    cycle counts."""
    match = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", path.read_text())
    if not match:
        raise SimulationError(f"{path.name}: no localparam {name}")
    return int(match.group(1))


def search_cycles():
    """Reference cycles from START's capture to the last offset decision, by
    the constants of the sequencer and the calibration, and what makes it up."""
    sequencer, calibration = RTL / "sequencer.sv", RTL / "calibration.sv"
    parts = {name: rtl_constant(sequencer, name) for name in ("RECLOSE", "REFRESH", "BIAS_SETTLE")}
    parts.update({name: rtl_constant(calibration, name) for name in ("DOFS_WAIT", "DOFS_VOTES")})
    cycles = (parts["RECLOSE"] + parts["BIAS_SETTLE"] + parts["REFRESH"]
              + BITS * (parts["DOFS_WAIT"] + parts["DOFS_VOTES"]))
    return cycles, parts


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def dofs_levels(data, times, vdd):
    """DOFS code on the blocks' lines at the given times."""
    code = np.zeros(len(times), int)
    for bit in range(BITS):
        code += (np.interp(times, data["time"], data[f"dofs{bit}"]) > vdd / 2).astype(int) << bit
    return code


def vote_cycles(ref_ck, changes, dcal_fall, votes):
    """Vote edges of each trial: the `votes` REF_CK rises that end at the
    edge on which the logic changes DOFS, or drops DCAL after the last
    trial. `changes` are the times the DOFS lines changed, then DCAL's fall."""
    groups = []
    for end in [*changes, dcal_fall]:
        before = ref_ck[ref_ck < end + 1e-9]
        if len(before) < votes + 1:
            raise ValueError(f"{len(before)} REF_CK edges before {end * 1e9:.2f} ns, {votes + 1} needed")
        groups.append(before[-votes - 1:])
    return groups


def refr_in_cycles(refr_rise, edges):
    """REFR_CK rises in each reference cycle between consecutive REF_CK
    edges: the detector decision that EARLY shows at an edge was clocked by
    the REFR_CK edge of the reference cycle before it."""
    return measure.window_counts(refr_rise, edges)


def measure_run(waves, log, vdd, dcal_code, votes):
    data = measure.read_wrdata(waves, SIGNALS)
    time, level = data["time"], vdd / 2
    ref_ck = measure.edges(time, data["ref_ck"], level)
    refr = measure.edges(time, data["refr_ck"], level)
    start = measure.edges(time, data["start"], level)
    dcal_rise, dcal_fall = measure.edges(time, data["dcal"], level), measure.edges(time, data["dcal"], level, False)
    if len(start) != 1:
        raise SimulationError(f"START rose {len(start)} times")
    if len(dcal_rise) != 1 or len(dcal_fall) != 1 or dcal_fall[0] < dcal_rise[0]:
        raise SimulationError(f"DCAL rose {len(dcal_rise)} and fell {len(dcal_fall)} times; the run must hold the"
                              " whole offset search")
    start, dcal_rise, dcal_fall = start[0], dcal_rise[0], dcal_fall[0]

    changes = [float(match.group(1)) * 1e-9 for match in CHANGE_LINE.finditer(log)]
    codes = [int(match.group(7)) for match in CHANGE_LINE.finditer(log)]
    dcal_flags = [int(match.group(6)) for match in CHANGE_LINE.finditer(log)]
    # the logic's DOFS changes inside the search, each one a trial's end
    trial_ends = [when for when, flag, index in zip(changes, dcal_flags, range(len(changes)))
                  if flag == 1 and index and codes[index] != codes[index - 1]]
    groups = vote_cycles(ref_ck, trial_ends, dcal_fall, votes)
    if len(groups) != BITS:
        raise SimulationError(f"{len(groups)} DOFS trials in the search, {BITS} expected")

    missing, chosen = 0, None
    for index, edges in enumerate(groups):
        trial = int(dofs_levels(data, [edges[-1] - T0 / 4], vdd)[0])
        counts = refr_in_cycles(refr, edges)
        early = np.interp(edges[1:] - 0.05e-9, time, data["early"]) > level
        bad = int(np.count_nonzero(counts != 1))
        missing += bad
        first_vote = edges[0]
        print(f"# trial {index + 1}: DOFS {trial}, vote over reference cycles ending"
              f" {(edges[1] - start) / T_REF:.0f} to {(edges[-1] - start) / T_REF:.0f} after START;"
              f" REFR_CK edges in the {votes} cycles: {int(np.sum(counts))}, cycles without exactly one: {bad};"
              f" EARLY {int(np.count_nonzero(early))} of {votes}; VCTRL {np.interp(first_vote, time, data['vctrl']):.3f} V,"
              f" VREP {np.interp(first_vote, time, data['vrep']):.3f} V, VBP {np.interp(first_vote, time, data['vbp']):.3f} V"
              f" at the first vote", file=sys.stderr)
    chosen = int(dofs_levels(data, [dcal_fall + T_REF / 2], vdd)[0])
    ring = measure.edges(time, data["ck"], level)
    ring = ring[(ring > dcal_rise) & (ring < dcal_fall)]
    ring_mhz = (len(ring) - 1) / (ring[-1] - ring[0]) / 1e6 if len(ring) > 1 else 0.0
    print(f"# START at {start * 1e9:.2f} ns; DCAL high from {(dcal_rise - start) / T_REF:.1f} to"
          f" {(dcal_fall - start) / T_REF:.1f} reference cycles after START; ring {ring_mhz:.1f} MHz in the search;"
          f" DOFS chosen {chosen}, DCAL search {dcal_code}", file=sys.stderr)
    return {"refr_missing": missing, "dofs_code": chosen, "dofs_dcal_code": dcal_code,
            "dofs_error_codes": abs(chosen - dcal_code), "dcal_start_us": (dcal_rise - start) * 1e6,
            "search_ring_mhz": ring_mhz}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def power_up(corner, cycles):
    compile_wrapper(corner.folder, WRAPPER, "powerup_logic_cosim", VVP)
    cells = kit_cell_file(corner, [held_code.BUFFER])
    buffer = corner.folder / "kit_cells_held.spice"
    buffer.write_text(held_code.held_buffer(cells.read_text()))
    start = corner.folder / "powerup_start.sp"
    start.write_text(".options klu\n")
    netlist = held_code.held_netlist(corner.netlist, corner.folder / f"cells_held_{DCAL_CODE}.spice", DCAL_CODE)
    tref0 = 2 * T0
    tstart = tref0 + (START_EDGE + 0.25) * T_REF
    # START is captured on the second and taken on the third REF_SYNC edge.
    tstop = tref0 + (START_EDGE + 3 + cycles + TAIL) * T_REF + T0 / 4
    run_deck(corner, "powerup", "powerup.sp",
             {"coarse_code": DCAL_CODE, "tref0": f"{tref0:.6e}", "tstart": f"{tstart:.6e}",
              "tstop": f"{tstop:.6e}", "tstep": f"{T0 / TSTEP_DIVISOR:.4e}"},
             extra_includes=[cells, buffer, start], netlist=netlist)
    log = (corner.folder / "powerup.log").read_text(errors="replace")
    errors = re.findall(r"^powerup_logic: error: .*$", log, re.M)
    if errors:
        raise SimulationError("; ".join(errors) + f", see {corner.folder / 'powerup.log'}")
    held_code_agrees(corner.folder / WAVES, corner.vdd)
    return log


def bench_powerup(corner, given):
    cycles, parts = search_cycles()
    print("# " + ", ".join(f"{name} {value}" for name, value in parts.items())
          + f": last offset decision {cycles} reference cycles after START is taken", file=sys.stderr)
    (dcal, _), log = in_parallel([lambda: detector_dcal(corner), lambda: power_up(corner, cycles)])
    return measure_run(corner.folder / WAVES, log, corner.vdd, dcal, parts["DOFS_VOTES"])


if __name__ == "__main__":
    sys.exit(main(bench_powerup, argparse.ArgumentParser()))
