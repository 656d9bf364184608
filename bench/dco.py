#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco.py    DAC currents, ring f(I) and coarse bands
# ------------------------------------------------------------------------------

import sys

import numpy as np

from common import SimulationError, main, nearest_codes, operating_point, tuning, vctrl_conductance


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


def bench_dco(corner, given):
    table, ring, capacitance = tuning(corner)
    figures = band_figures(table, ring)
    presets = nearest_codes(table, ring)
    figures.update(vctrl_conductance(ring, capacitance, presets["coarse"], presets["fine"]))
    for current, vctrl, frequency, load in ring:
        print(f"# ring {current * 1e6:8.1f} uA  {vctrl:6.3f} V  {frequency / 1e6:8.1f} MHz"
              f"  R_L {load * 1e6:6.1f} uA", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(main(bench_dco))
