#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed transistor loop against the fitted model
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

import measure
import model
from common import (F_TARGET, FINE_MID, KI_FRACTION, KI_NOMINAL, T_REF, TRIM_NOMINAL, SimulationError,
                    detector_dcal, detector_trim, in_parallel, loop_params, main, nearest_codes, preset_options,
                    run_loop, tuning)

STEP_CODES  = 24                # lock code move that the reference step aims at
STEP_CYCLES = 74                # reference cycles run after the step
FINE_TOP    = 127
FINE_MARGIN = 16                # least distance of the aimed lock code from either end
SLEW_MARGIN = 1.15              # slew time allowed against the filter's own rate

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------


def bench_loop(corner, given, merged=True):
    """Closed transistor loop from the presets, a reference step once the lock
    run is over, then the model fitted to the lock run and run from the same
    start through the same step."""
    def detector_codes():
        dofs = given.dofs if given.dofs is not None else detector_dcal(corner)[0]
        return dofs, detector_trim(corner)[1]

    (table, ring, middle), (dofs, detector), hold = in_parallel(
        [lambda: tuning(corner), detector_codes, lambda: model.bias_hold(corner)], workers=3)
    presets = nearest_codes(table, ring) if given.coarse is None else \
        {"coarse": given.coarse, "fine": given.fine, "vctrl": given.vctrl, "preset_mhz": float("nan")}
    step = reference_step(table, ring, middle, presets, given.cycles)
    waves = run_step_loop(corner, presets, dofs, T_REF / 4, given.cycles, step, given.models, merged)

    lock_end = float(loop_params(corner, presets, dofs, presets["fine"], T_REF / 4, given.cycles)["tstop"])
    lock_waves = measure_part(waves, lock_end, corner.folder / "loop_lock.dat")
    figures = measure.loop_figures(lock_waves, corner.vdd)
    terms, edges = measure.loop_terms(lock_waves, corner.vdd)
    figures.update(terms)
    for index, time in enumerate(edges["time"]):
        print(f"# replaced edge {index + 1:2d} at {time * 1e9:7.2f} ns: error {edges['error'][index] * 1e12:6.1f} ps,"
              f" detector skew {edges['detector_skew'][index] * 1e12:6.1f}, mux difference"
              f" {edges['mux_difference'][index] * 1e12:6.1f}, eighth cycle {edges['eighth_cycle'][index] * 1e12:6.1f},"
              f" own mean {edges['own_mean'][index] * 1e12:6.1f}", file=sys.stderr)
    pattern = measure.loop_vctrl_pattern(lock_waves, corner.vdd)
    print(f"# VCTRL at every rising CK edge, mean of the last {pattern['cycles']} reference cycles, edge 1 the"
          " replaced edge", file=sys.stderr)
    for index, (deviation, period) in enumerate(zip(pattern["deviation"], pattern["period"])):
        print(f"# ring edge {index + 1}: VCTRL {deviation * 1e3:+6.2f} mV from the cycle's mean,"
              f" cycle to the next edge {period * 1e12:7.1f} ps", file=sys.stderr)
    figures["vctrl_pattern_mv"] = float(np.ptp(pattern["deviation"])) * 1e3
    figures.update({"coarse_code": presets["coarse"], "fine_preset": presets["fine"], "dofs_code": dofs,
                    "preset_mhz": presets["preset_mhz"], "vctrl_preset_v": presets["vctrl"],
                    "supply_ma": supply_current(lock_waves) * 1e3, "step_ppm": step["ppm"],
                    "step_codes": step["codes"], "step_target_code": step["target"]})

    _, params = model.fit_model(corner, table, ring, middle, detector, model.SIGMA_PS, hold)
    start = {"coarse": presets["coarse"], "fine": presets["fine"], "dofs": dofs, "ki": KI_NOMINAL,
             "vctrl": presets["vctrl"], "phase_error": T_REF / 4, "cycles": given.cycles + STEP_CYCLES,
             "step_edge": step["edge"], "step_ppm": step["ppm"], "step_codes": step["codes"]}
    figures.update(model.model_agreement(waves, lock_waves, corner.vdd, params, start, corner.folder))
    print("# model_error_pct: model fitted to this run's lock, against its response to the reference step",
          file=sys.stderr)
    return figures


def reference_step(table, ring, middle, presets, cycles, codes=STEP_CODES):
    """Reference step that moves the lock code by `codes` towards mid-scale,
    by the tables at the presets. In lock the ring runs at N f_ref, so a
    relative step d of the reference moves VCTRL by N f_ref d / K_V and the
    DAC current by N f_ref d (Q + g_lock / K_V). The step takes effect on the
    reference period that ends one cycle after the lock run's last edge."""
    hertz, conductance = model.locked_step(table, ring, middle, presets["coarse"], presets["fine"], TRIM_NOMINAL)
    vctrl = conductance["vctrl_lock_v"]
    current, level, frequency, load = ring.T
    charge = float(np.interp(vctrl, level, (current - load) / frequency))
    lsb = float(np.interp(vctrl, table[:, 0], table[:, 3])) * model.trim_scales(middle)[TRIM_NOMINAL]
    unit = F_TARGET * (charge / lsb + 1 / hertz)
    sign = 1 if presets["fine"] < FINE_MID else -1
    target = presets["fine"] + sign * codes
    if not FINE_MARGIN <= target <= FINE_TOP - FINE_MARGIN:
        raise SimulationError(f"a step of {codes} codes from fine code {presets['fine']} aims at {target}, "
                              f"within {FINE_MARGIN} codes of the end of the fine range")
    check_step_length(codes)
    ppm = sign * codes / unit * 1e6
    return {"edge": cycles + 1, "ppm": ppm, "codes": codes, "target": target, "period": T_REF / (1 + ppm * 1e-6)}


def check_step_length(codes, cycles=STEP_CYCLES, ki=KI_NOMINAL):
    """The run after the step must hold the filter's slew over `codes`, at ki
    sixteenths of a code a decision, with SLEW_MARGIN to spare, and the
    settled window after it."""
    slew = codes * 2 ** KI_FRACTION / ki
    needed = math.ceil(SLEW_MARGIN * slew) + model.LOOP_DELAY + model.SETTLED
    if cycles < needed:
        raise SimulationError(f"{cycles} cycles after the step, {needed} needed to slew {codes} codes and settle")
    return needed


def run_step_loop(corner, presets, dofs, phase_error, cycles, step, models=(), merged=True):
    """The closed loop of common.run_loop, run on for STEP_CYCLES after the
    lock run with the reference period stepped."""
    waves, _ = run_loop(corner, presets, dofs, presets["fine"], phase_error, cycles + STEP_CYCLES, "loop", models,
                        merged, extra={"step_edge": step["edge"], "step_period": f"{step['period']:.9e}"})
    return waves


def measure_part(waves, stop, target):
    """Copy of a wrdata file up to time `stop`, so that the lock figures are
    taken on the lock run alone."""
    lines = waves.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if line.split() and float(line.split()[0]) <= stop]
    if len(kept) < 3:
        raise SimulationError(f"{waves}: no record before {stop:.3e} s")
    target.write_text("\n".join(kept) + "\n")
    return target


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
    parser.add_argument("--cycles", type=int, default=48, help="reference cycles of the lock run")
    parser.add_argument("--full", action="store_true",
                        help="every coarse unit and kit driver in the deck instead of the merged held code")
    sys.exit(main(lambda corner, given: bench_loop(corner, given, merged=not given.full), parser))
