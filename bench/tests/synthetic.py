# ------------------------------------------------------------------------------
# synthetic.py    piecewise-linear logic waves for the bench tests
# ------------------------------------------------------------------------------

import numpy as np

VDD  = 1.8
RAMP = 40e-12               # 0 to VDD ramp of every synthetic edge
STEP = 10e-12               # sample step, finer than RAMP so crossings interpolate exactly


def logic(grid, toggles, initial=0):
    """Piecewise-linear logic wave that toggles at the given mid-ramp times."""
    level = initial
    times, values = [grid[0]], [level * VDD]
    for toggle in sorted(toggles):
        times += [toggle - RAMP / 2, toggle + RAMP / 2]
        values += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    times.append(grid[-1])
    values.append(level * VDD)
    return np.interp(grid, times, values)
