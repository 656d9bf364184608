#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed transistor loop against the fitted model
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

import measure
import model
from common import (KI_NOMINAL, T_REF, SimulationError, detector_dcal, detector_trim, in_parallel, main, nearest_codes,
                    preset_options, run_loop, tuning)

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------


def bench_loop(corner, given, merged=True):
    """Closed transistor loop from the presets, then the model fitted at the
    same corner run from the same start and compared with it."""
    def detector_codes():
        dofs = given.dofs if given.dofs is not None else detector_dcal(corner)[0]
        return dofs, detector_trim(corner)[1]

    (table, ring, middle), (dofs, detector), hold = in_parallel(
        [lambda: tuning(corner), detector_codes, lambda: model.bias_hold(corner)], workers=3)
    presets = nearest_codes(table, ring) if given.coarse is None else \
        {"coarse": given.coarse, "fine": given.fine, "vctrl": given.vctrl, "preset_mhz": float("nan")}
    waves, run = run_loop(corner, presets, dofs, presets["fine"], T_REF / 4, given.cycles, "loop",
                          given.models, merged)
    figures = measure.loop_figures(waves, corner.vdd)
    terms, edges = measure.loop_terms(waves, corner.vdd)
    figures.update(terms)
    for index, time in enumerate(edges["time"]):
        print(f"# replaced edge {index + 1:2d} at {time * 1e9:7.2f} ns: error {edges['error'][index] * 1e12:6.1f} ps,"
              f" detector skew {edges['detector_skew'][index] * 1e12:6.1f}, mux difference"
              f" {edges['mux_difference'][index] * 1e12:6.1f}, eighth cycle {edges['eighth_cycle'][index] * 1e12:6.1f},"
              f" own mean {edges['own_mean'][index] * 1e12:6.1f}", file=sys.stderr)
    figures.update({"coarse_code": presets["coarse"], "fine_preset": presets["fine"], "dofs_code": dofs,
                    "preset_mhz": presets["preset_mhz"], "vctrl_preset_v": presets["vctrl"],
                    "supply_ma": supply_current(waves) * 1e3})

    params, _ = model.fit_model(corner, table, ring, middle, detector, model.SIGMA_PS, hold)
    start = {"coarse": presets["coarse"], "fine": presets["fine"], "dofs": dofs, "ki": KI_NOMINAL,
             "vctrl": presets["vctrl"], "phase_error": T_REF / 4, "cycles": given.cycles}
    figures["model_error_pct"], _ = model.model_agreement(waves, corner.vdd, params, start, corner.folder)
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


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    preset_options(parser)
    parser.add_argument("--cycles", type=int, default=48, help="reference cycles of the loop run")
    parser.add_argument("--full", action="store_true",
                        help="every coarse unit and kit driver in the deck instead of the merged held code")
    sys.exit(main(lambda corner, given: bench_loop(corner, given, merged=not given.full), parser))
