#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_direction.py    loop started fast and slow of its lock code
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

import measure
from common import SimulationError, detector_trim, main, nearest_codes, operating_point, preset_options, \
    run_loop, tuning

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


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    preset_options(parser)
    sys.exit(main(bench_loop_direction, parser))
