#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco.py    DAC currents, ring f(I) and coarse bands
# ------------------------------------------------------------------------------

import sys

import numpy as np

import held_code
import measure
from common import (T_REF, TRIM_NOMINAL, SimulationError, apart, bits, dac_current, dac_currents, in_parallel, lift,
                    main, monotonic, nearest_codes, operating_point, reaches_target, ring_currents, ring_point,
                    ring_runs, ring_top, run_deck, vctrl_conductance)

DRIVEN_STEPS  = 50                  # time steps a ring cycle
DRIVEN_FROM   = 15e-9               # start of the two measured reference periods
DRIVEN_EDGES  = 2e-9 + 3 * T_REF    # reference edge that ends them
DRIVEN_SETTLE = 1e-3                # most VCTRL change from the first period to the second, V
DRIVEN_RUNS   = 3                   # runs of one code, each from the last one's end
STOPPED       = ("the ring stopped", "the ring did not oscillate")
TABLE_NAMES   = {"fmin_mhz": "fmin_table_mhz", "fmax_mhz": "fmax_table_mhz", "overlap_pct": "overlap_table_pct"}


def band_figures(table, ring):
    """Band figures of the table over the codes whose operating points lie
    inside the ring's measured range. At ff_cold the lowest bands sit below
    the lowest ring point that runs on its own, so they are counted apart
    and fmin is then left to the driven run."""
    def frequency(coarse, fine):
        point = operating_point(ring, table, coarse, fine)
        return None if point is None else point[0]

    low = [frequency(code, 0) for code in range(128)]
    high = [frequency(code, 127) for code in range(128)]
    if high[127] is None:
        raise SimulationError("code 127/127 lies outside the ring's measured range")
    inside = [code for code in range(127) if None not in (low[code], high[code], low[code + 1])]
    if not inside:
        raise SimulationError("no coarse band lies inside the ring's measured range")
    overlaps = {code: (high[code] - low[code + 1]) / (high[code] - low[code]) * 100 for code in inside}
    figures = {"fmax_mhz": high[127] / 1e6, "overlap_pct": min(overlaps.values()),
               "overlap_worst_code": min(overlaps, key=overlaps.get),
               "coarse_step_max_mhz": max(low[code + 1] - low[code] for code in inside) / 1e6,
               "fine_range_min_mhz": min(high[code] - low[code] for code in inside) / 1e6,
               "bands_below_ring": sum(value is None for value in low)}
    if low[0] is not None:
        figures["fmin_mhz"] = low[0] / 1e6
    return figures


# ------------------------------------------------------------------------------
# Bands with the DACs driving the ring
# ------------------------------------------------------------------------------

def start_point(ring, table, coarse, fine):
    """Frequency and VCTRL that a driven run starts from: the table's
    operating point, or for a code outside the ring's measured range the
    nearer end of that range."""
    point = operating_point(ring, table, coarse, fine) if len(ring) > 1 else None
    if point is None:
        end = ring[0] if dac_current(table, coarse, fine, ring[0, 1]) < ring[0, 0] else ring[-1]
        point = (end[2], end[1])
    return point


def driven_run(corner, coarse, fine, start, name):
    """Ring frequency over two reference periods with the bias and both DACs
    driving a free VCTRL at a held code, the mean VCTRL of the second period
    and the change of that mean from the first period.

    The settling is judged on VCTRL, because the ring's frequency over one
    reference period moves by about 1 % with the phase of its edges against
    the reference edges, even with a fixed supply current."""
    run = apart(corner, name)
    held = int(np.clip(coarse, 1, held_code.LINES - 1))
    netlist = held_code.held_netlist(corner.netlist, (run.folder / "cells_held.spice").resolve(), held)
    params = {"vctrl0": f"{start[1]:.4f}", "tstep": f"{1 / (start[0] * DRIVEN_STEPS):.4e}",
              "tstop": f"{DRIVEN_EDGES + 2 / start[0]:.4e}", "tfirst": int(coarse > 0), "tlast": int(coarse == 127)}
    params.update(bits("fbit", fine, 7))
    params.update(bits("trim", TRIM_NOMINAL, 3))
    run_deck(run, name, "dco_driven.sp", params, netlist=netlist)
    lift(run, corner, [(f"{name}.sp", f"{name}.sp"), (f"{name}.log", f"{name}.log"),
                       ("dco_driven.dat", f"{name}.dat")])
    waves = corner.folder / f"{name}.dat"
    frequency, vctrl, _ = ring_point(waves, corner.vdd, settle=DRIVEN_FROM)
    data = measure.read_wrdata(waves, ["ref_ck", "vctrl"])
    starts = measure.edges(data["time"], data["ref_ck"], corner.vdd / 2)
    early, late = measure.window_means(data["time"], data["vctrl"], starts[starts > DRIVEN_FROM][:3])
    print(f"# driven {coarse:3d}/{fine:3d}  {frequency / 1e6:8.2f} MHz, start {start[0] / 1e6:8.2f} MHz"
          f"  VCTRL {vctrl:6.4f} V, start {start[1]:6.4f} V", file=sys.stderr)
    return frequency, late, abs(late - early)


def driven_point(corner, table, ring, coarse, fine):
    """Driven frequency at a code and its VCTRL change. A run whose VCTRL
    still moves is run again from its last VCTRL and frequency, at most
    DRIVEN_RUNS runs in all, and the last run's change is returned."""
    start = start_point(ring, table, coarse, fine)
    for attempt in range(DRIVEN_RUNS):
        name = f"dco_driven_{coarse}_{fine}" + (f"_rerun{attempt}" if attempt else "")
        frequency, vctrl, settle = driven_run(corner, coarse, fine, start, name)
        if settle <= DRIVEN_SETTLE:
            break
        start = (frequency, vctrl)
    return frequency, settle


def driven_bands(corner, table, ring, worst):
    """fmin, fmax and, where the table names its least-overlap code, the
    overlap at that code from driven runs. A code whose ring stops or whose
    VCTRL does not settle gives no figure, so the row that needs it is left
    unmeasured and fails, while the others are still printed."""
    def driven(code):
        try:
            frequency, settle = driven_point(corner, table, ring, *code)
        except SimulationError as problem:
            if not any(words in str(problem) for words in STOPPED):
                raise
            print(f"# driven {code[0]:3d}/{code[1]:3d}  the ring stopped", file=sys.stderr)
            return None
        if settle > DRIVEN_SETTLE:
            print(f"# driven {code[0]:3d}/{code[1]:3d}  VCTRL still moved by {settle * 1e3:.2f} mV"
                  " into the second period", file=sys.stderr)
            return None
        return frequency, settle

    codes = {(0, 0), (127, 127)}
    if worst is not None:
        codes |= {(worst, 0), (worst, 127), (worst + 1, 0)}
    codes = sorted(codes)
    found = dict(zip(codes, in_parallel([lambda code=code: driven(code) for code in codes])))
    running = {code: value for code, value in found.items() if value is not None}
    if not running:
        raise SimulationError("dco_driven: no driven code ran and settled")
    frequency = {code: value[0] for code, value in running.items()}
    figures = {"driven_settle_mv": max(value[1] for value in running.values()) * 1e3}
    if (0, 0) in frequency:
        figures["fmin_mhz"] = frequency[0, 0] / 1e6
    if (127, 127) in frequency:
        figures["fmax_mhz"] = frequency[127, 127] / 1e6
    if worst is not None and all(code in frequency for code in ((worst, 0), (worst, 127), (worst + 1, 0))):
        figures["overlap_pct"] = ((frequency[worst, 127] - frequency[worst + 1, 0])
                                  / (frequency[worst, 127] - frequency[worst, 0]) * 100)
    return figures


def bench_dco(corner, given):
    table, capacitance = dac_currents(corner)
    found = ring_runs(corner, ring_currents(table))
    running = [point for point in found if point is not None]
    for current, vctrl, frequency, load in running:
        print(f"# ring {current * 1e6:8.1f} uA  {vctrl:6.3f} V  {frequency / 1e6:8.1f} MHz"
              f"  R_L {load * 1e6:6.1f} uA", file=sys.stderr)

    # Too few running points for the table still start the driven runs
    try:
        ring = ring_top(found)
    except SimulationError as problem:
        if not running:
            raise
        print(f"# {problem}, so the driven runs start from the running points, and the table figures,"
              " band_overlap and the loop design figures are left out", file=sys.stderr)
        return driven_bands(corner, table, monotonic(running), None)

    figures = {TABLE_NAMES.get(name, name): value for name, value in band_figures(table, ring).items()}
    figures.update(driven_bands(corner, table, ring, figures["overlap_worst_code"]))

    # A ring that cannot reach the target still has its bands judged
    if reaches_target(ring):
        presets = nearest_codes(table, ring)
        figures.update(vctrl_conductance(ring, capacitance, presets["coarse"], presets["fine"]))
    else:
        print("# the ring's measured range does not contain 600 MHz, so the loop design figures are left out",
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(main(bench_dco))
