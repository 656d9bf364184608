#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_top.py    ring frequency at the DAC headroom limit
# ------------------------------------------------------------------------------

import sys

from common import SimulationError, apart, lift, main, ring_point, run_deck

VCTRL_TOP  = 1.30        # DAC headroom limit, V
TOLERANCE  = 2e-3        # VCTRL mean against VCTRL_TOP, V
RUNS       = 5
SETTLE     = 20e-9       # first reference edge of the measured periods
PERIODS    = 4
R_SOURCE   = 2.17e3      # R_L, the source impedance of the deck
V_THRESHOLD = 0.45       # first guess of the ring's turn-on, V


def ring_run(corner, index, vsource):
    name = f"ring_top_{index}"
    run = apart(corner, name)
    run_deck(run, name, "ring_top.sp", {"vsource": f"{vsource:.5f}"})
    lift(run, corner, [(f"{name}.sp", f"{name}.sp"), (f"{name}.log", f"{name}.log"),
                       ("ring_top.dat", f"{name}.dat")])
    frequency, vctrl, current = ring_point(corner.folder / f"{name}.dat", corner.vdd,
                                           settle=SETTLE, periods=PERIODS)
    print(f"# source {vsource:7.4f} V  VCTRL {vctrl:6.4f} V  {current * 1e3:6.3f} mA  "
          f"{frequency / 1e6:8.2f} MHz", file=sys.stderr)
    return frequency, vctrl, current


def bench_ring_top(corner, given):
    """Ring frequency with the mean VCTRL at the DAC headroom limit. The
    source is moved by the secant of the last two runs, the first step from
    a ring that draws its current in proportion to VCTRL above its turn-on."""
    vsource = VCTRL_TOP + R_SOURCE * 0.2e-3
    points = []
    for index in range(RUNS):
        frequency, vctrl, current = ring_run(corner, index, vsource)
        points.append((vsource, vctrl, frequency, current))
        if abs(vctrl - VCTRL_TOP) <= TOLERANCE:
            return {"ftop_mhz": frequency / 1e6, "vctrl_v": vctrl, "current_ma": current * 1e3,
                    "source_v": vsource, "runs": index + 1}
        if len(points) == 1:
            conductance = current / max(vctrl - V_THRESHOLD, 0.05)
            vsource = VCTRL_TOP + R_SOURCE * conductance * (VCTRL_TOP - V_THRESHOLD)
        else:
            (s0, v0, *_), (s1, v1, *_) = points[-2:]
            if v1 == v0:
                break
            vsource = s1 + (VCTRL_TOP - v1) * (s1 - s0) / (v1 - v0)
    raise SimulationError(f"VCTRL did not reach {VCTRL_TOP} V within {TOLERANCE * 1e3:.0f} mV in {RUNS} runs: "
                          + ", ".join(f"{v:.4f}" for _, v, _, _ in points))


if __name__ == "__main__":
    sys.exit(main(bench_ring_top))
