# ------------------------------------------------------------------------------
# measure.py    edge and lock measurements of the loop bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

T0           = 1 / 600e6        # nominal ring period (s)
RATIO        = 8                # ring cycles per reference cycle
SAMPLE_DELAY = 6.667e-9         # fine code sample point after REF_CK rise (s)
WINDOW       = 16               # reference cycles judged for lock
ERROR_LIMIT  = 25e-12           # replaced-cycle error limit (s)
PERIOD_LIMIT = 1e-3             # relative mean period limit
CODE_LIMIT   = 3                # fine code spread around the median
CODE_BITS    = 7
CODE_NAMES   = [f"F{bit}" for bit in range(CODE_BITS)]


# ------------------------------------------------------------------------------
# waveform file
# ------------------------------------------------------------------------------

def _column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names and the first column is time.
    Names are matched without regard to case, and "v(ck)" matches "CK".
    Returns a dict of float arrays keyed 'time' and the requested names.
    Raises ValueError on a missing file or vector, fewer than two data rows,
    a row of the wrong length, an unparsable or non-finite number, or a time
    column that is not strictly increasing.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: wrdata file not found")

    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: needs a header line and at least two data rows")

    header = lines[0][1]
    keys = [_column_key(name) for name in header]
    columns = {}
    for name in names:
        if _column_key(name) not in keys[1:]:
            raise ValueError(f"{path}: vector {name!r} not found in header {header}")
        columns[name] = keys.index(_column_key(name), 1)

    rows = lines[1:]
    for number, fields in rows:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has "
                             f"{len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}:{number}: unparsable number {field!r}") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.flatnonzero(bad.any(axis=1))[0])
        raise ValueError(f"{path}:{rows[row][0]}: NaN or infinite value")

    time = data[:, 0]
    step = np.diff(time)
    if (step <= 0).any():
        row = int(np.flatnonzero(step <= 0)[0]) + 1
        raise ValueError(f"{path}:{rows[row][0]}: time not increasing "
                         f"({time[row - 1]:.6e} then {time[row]:.6e})")

    result = {"time": time}
    for name, column in columns.items():
        result[name] = data[:, column]
    return result


# ------------------------------------------------------------------------------
# edges and cycles
# ------------------------------------------------------------------------------

def edges(t, v, level, rising=True):
    """Times where v crosses level, linearly interpolated between samples.

    A rising crossing goes from at or below level to above it, a falling
    crossing the other way.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t_before, t_after = t[index], t[index + 1]
    v_before, v_after = v[index], v[index + 1]
    return t_before + (level - v_before) * (t_after - t_before) / (v_after - v_before)


def replaced_cycles(ck_rise, sel_rise, t0=T0, ratio=RATIO):
    """Replaced edges, their cycle errors, and the mean ring period per cycle.

    The replaced edge of reference cycle k is the first rising CK edge after
    the k-th rising SEL edge. Its error is the interval from the previous
    rising CK edge to it, minus t0. The mean period of cycle k is the time
    from replaced edge k to replaced edge k+1 divided by ratio, and the count
    is the number of rising CK edges in that interval (end edge included,
    start edge excluded). SEL edges without a CK edge before and after the
    replaced edge are skipped.

    Returns (times, errors, mean_periods, counts). Times and errors hold one
    entry per replaced edge, mean_periods and counts one per complete cycle,
    which is one fewer.
    """
    ck_rise = np.asarray(ck_rise, dtype=float)
    sel_rise = np.asarray(sel_rise, dtype=float)

    after = np.searchsorted(ck_rise, sel_rise, side="right")
    after = after[(after >= 1) & (after < len(ck_rise))]

    times = ck_rise[after]
    errors = times - ck_rise[after - 1] - t0
    mean_periods = np.diff(times) / ratio
    counts = np.diff(after)
    return times, errors, mean_periods, counts


def sample_code(t, bits, times, level):
    """Integer codes of the bit waveforms sampled at the given times.

    bits lists the waveforms LSB first. A bit reads 1 when its linearly
    interpolated value is above level.
    """
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("sample time outside the waveform record")

    codes = np.zeros(times.shape, dtype=int)
    for weight, bit in enumerate(bits):
        codes += (np.interp(times, t, bit) > level).astype(int) << weight
    return codes


# ------------------------------------------------------------------------------
# lock verdict
# ------------------------------------------------------------------------------

def lock_verdict(errors, mean_periods, counts, codes, t0=T0, window=WINDOW,
                 error_limit=ERROR_LIMIT, period_limit=PERIOD_LIMIT,
                 code_limit=CODE_LIMIT, ratio=RATIO):
    """Lock figures from per-cycle arrays of equal length, oldest cycle first.

    The window is the last `window` cycles. Locked requires, over the window,
    every |error| <= error_limit, |mean of the mean periods - t0| / t0 <=
    period_limit, every count equal to ratio, and every code within
    code_limit of the window median. settle_cycles is the 1-based index of
    the first cycle after which every |error| stays within error_limit to the
    end of the run, and cycles + 1 when the last cycle fails. Extremes are
    taken on absolute values, so a negative extreme counts.
    """
    errors = np.asarray(errors, dtype=float)
    mean_periods = np.asarray(mean_periods, dtype=float)
    counts = np.asarray(counts)
    codes = np.asarray(codes)

    cycles = len(errors)
    if not len(mean_periods) == len(counts) == len(codes) == cycles:
        raise ValueError(f"per-cycle arrays differ in length ({cycles}, "
                         f"{len(mean_periods)}, {len(counts)}, {len(codes)})")
    if cycles < window:
        raise ValueError(f"{cycles} complete reference cycles, at least {window} needed")

    # settling
    failed = np.flatnonzero(np.abs(errors) > error_limit)
    settle = int(failed[-1]) + 2 if failed.size else 1

    # window figures
    last = slice(cycles - window, cycles)
    peak = float(np.max(np.abs(errors[last])))
    period_error = float((np.mean(mean_periods[last]) - t0) / t0)
    median = float(np.median(codes[last]))
    span = int(np.max(codes[last]) - np.min(codes[last]))

    locked = (peak <= error_limit
              and abs(period_error) <= period_limit
              and bool(np.all(counts[last] == ratio))
              and bool(np.all(np.abs(codes[last] - median) <= code_limit))
              and settle <= cycles)

    return {
        "locked":                 int(locked),
        "settle_cycles":          settle,
        "replaced_error_peak_ps": peak * 1e12,
        "mean_period_error_pct":  period_error * 100,
        "fine_code_span":         span,
        "fine_code_median":       median,
        "cycles":                 cycles,
    }


# ------------------------------------------------------------------------------
# loop bench figures
# ------------------------------------------------------------------------------

def fine_codes(data, level, delay=SAMPLE_DELAY):
    """Fine code sampled at every rising REF_CK edge + delay inside the record.

    data is a read_wrdata dict holding REF_CK and F0..F6. Returns the sample
    times and the codes.
    """
    t = data["time"]
    sample_times = edges(t, data["REF_CK"], level) + delay
    sample_times = sample_times[sample_times <= t[-1]]
    codes = sample_code(t, [data[name] for name in CODE_NAMES], sample_times, level)
    return sample_times, codes


def decision_codes(path, vdd):
    """Fine code of every reference cycle of a wrdata file, oldest first."""
    data = read_wrdata(path, ["REF_CK"] + CODE_NAMES)
    return fine_codes(data, vdd / 2)[1]


def loop_figures(path, vdd, t0=T0):
    """Read a loop bench wrdata file and return the lock figures.

    Cycle k runs from replaced edge k to replaced edge k+1 and carries the
    error of replaced edge k, so the last replaced edge only closes a cycle.
    A cycle takes the last fine code sample at or before its closing edge,
    and the first sample when none is that early.
    """
    data = read_wrdata(path, ["CK", "SEL", "REF_CK"] + CODE_NAMES)
    t = data["time"]
    level = vdd / 2

    ck_rise = edges(t, data["CK"], level)
    sel_rise = edges(t, data["SEL"], level)
    times, errors, mean_periods, counts = replaced_cycles(ck_rise, sel_rise, t0)

    # one code per cycle
    sample_times, samples = fine_codes(data, level)
    if not samples.size:
        raise ValueError(f"{path}: no fine code sample, REF_CK never rises in time")
    pick = np.searchsorted(sample_times, times[1:], side="right") - 1
    codes = samples[np.clip(pick, 0, None)]

    return lock_verdict(errors[:-1], mean_periods, counts, codes, t0)


def replaced_terms(ck_rise, sel_rise, pre_rise, refr_rise, own=4):
    """The replaced cycle's error split into its measured terms.

    For each replaced edge, launched by the last REFR_CK rise before it:
      detector_skew   PRE_CK rise nearest that REFR_CK rise, less the REFR_CK
                      rise (the detector's balance at that reference edge)
      mux_difference  replaced CK edge less that REFR_CK rise, less the mean
                      of CK less the PRE_CK rise before it over the `own` ring
                      edges ahead of the replaced one
      eighth_cycle    the ring's own eighth cycle, which ends at that
                      nearest PRE_CK rise and is not passed by the mux, less
                      the mean of the 7 own CK cycles before the replaced edge
      own_mean        mean of those 7 own cycles less T0
    The replaced cycle's error against T0 is then own_mean + eighth_cycle
    - detector_skew + mux_difference, to within the spread of the own
    CK delays. Returns a dict of arrays, one entry per replaced edge that has
    7 own cycles and `own` own edges before it."""
    ck_rise, sel_rise, pre_rise, refr_rise = (np.asarray(values, dtype=float)
                                              for values in (ck_rise, sel_rise, pre_rise, refr_rise))
    after = np.searchsorted(ck_rise, sel_rise, side="right")
    after = after[(after >= RATIO) & (after < len(ck_rise))]
    names = ("time", "error", "detector_skew", "mux_difference", "eighth_cycle", "own_mean")
    terms = {name: [] for name in names}
    for index in after:
        replaced = ck_rise[index]
        launch = np.searchsorted(refr_rise, replaced) - 1
        if launch < 0:
            continue
        reference = refr_rise[launch]
        skew = detector_skews(pre_rise, [reference])[0]
        eighth = np.searchsorted(pre_rise, reference + skew)
        if eighth < 1:
            continue
        owns = ck_rise[index - own:index]
        before = np.searchsorted(pre_rise, owns) - 1
        if before.min() < 0:
            continue
        own_delay = float(np.mean(owns - pre_rise[before]))
        periods = np.diff(ck_rise[index - RATIO:index])
        terms["time"].append(replaced)
        terms["error"].append(replaced - ck_rise[index - 1] - T0)
        terms["detector_skew"].append(skew)
        terms["mux_difference"].append(replaced - reference - own_delay)
        terms["eighth_cycle"].append(pre_rise[eighth] - pre_rise[eighth - 1] - np.mean(periods))
        terms["own_mean"].append(np.mean(periods) - T0)
    return {name: np.asarray(values) for name, values in terms.items()}


def loop_terms(path, vdd, window=WINDOW):
    """Means of the replaced-cycle terms over the last `window` replaced edges
    of a loop bench wrdata file, in ps, with the per-edge arrays."""
    data = read_wrdata(path, ["CK", "SEL", "PRE_CK", "REFR_CK"])
    t, level = data["time"], vdd / 2
    terms = replaced_terms(*(edges(t, data[name], level) for name in ("CK", "SEL", "PRE_CK", "REFR_CK")))
    if len(terms["time"]) < window:
        raise ValueError(f"{path}: {len(terms['time'])} replaced edges with their terms, at least {window} needed")
    last = slice(-window, None)
    means = {f"term_{name}_ps": float(np.mean(terms[name][last])) * 1e12
             for name in ("detector_skew", "mux_difference", "eighth_cycle", "own_mean")}
    return means, terms


def vctrl_pattern(t, vctrl, ck_rise, sel_rise, window=WINDOW, ratio=RATIO):
    """VCTRL at every rising CK edge, by the edge's place in the reference
    cycle, over the last `window` whole reference cycles.

    Edge 1 is the replaced edge and edges 2 to `ratio` the ring's own ones.
    Each cycle's samples are taken less their own mean, so the slow moves of
    the fine code drop out, and then averaged over the cycles. Period k runs
    from edge k to the next edge, so the last one is the replaced cycle.
    Returns a dict of the mean deviation (V) and the mean period (s) of each
    edge, and the count of cycles used. Raises ValueError on fewer than
    `window` whole cycles."""
    t, vctrl, ck_rise, sel_rise = (np.asarray(values, dtype=float) for values in (t, vctrl, ck_rise, sel_rise))
    replaced = np.searchsorted(ck_rise, sel_rise, side="right")
    replaced = replaced[replaced < len(ck_rise)]
    whole = [(start, stop) for start, stop in zip(replaced[:-1], replaced[1:]) if stop - start == ratio]
    if len(whole) < window:
        raise ValueError(f"{len(whole)} whole reference cycles of {ratio} CK edges, at least {window} needed")
    deviations, periods = [], []
    for start, stop in whole[-window:]:
        samples = np.interp(ck_rise[start:stop], t, vctrl)
        deviations.append(samples - samples.mean())
        periods.append(np.diff(ck_rise[start:stop + 1]))
    return {"deviation": np.mean(deviations, axis=0), "period": np.mean(periods, axis=0), "cycles": window}


def loop_vctrl_pattern(path, vdd, window=WINDOW):
    """vctrl_pattern of a loop bench wrdata file."""
    data = read_wrdata(path, ["CK", "SEL", "VCTRL"])
    t, level = data["time"], vdd / 2
    return vctrl_pattern(t, data["VCTRL"], edges(t, data["CK"], level), edges(t, data["SEL"], level), window)


# ------------------------------------------------------------------------------
# edge bench figures
# ------------------------------------------------------------------------------

def detector_skews(pre_rise, refr_rise):
    """PRE_CK rise nearest each REFR_CK rise, less that REFR_CK rise.

    A positive skew is a ring edge later than the reference at the detector.
    Raises ValueError when either list is empty or not increasing.
    """
    pre_rise = np.asarray(pre_rise, dtype=float)
    refr_rise = np.asarray(refr_rise, dtype=float)
    for name, times in (("PRE_CK", pre_rise), ("REFR_CK", refr_rise)):
        if not times.size:
            raise ValueError(f"no rising {name} edge")
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"rising {name} edges are not in order")
    after = np.clip(np.searchsorted(pre_rise, refr_rise), 1, len(pre_rise) - 1)
    before = after - 1
    later = np.abs(pre_rise[after] - refr_rise) < np.abs(pre_rise[before] - refr_rise)
    nearest = np.where(later, pre_rise[after], pre_rise[before])
    return nearest - refr_rise


def decisions(t, early, times, level):
    """EARLY read at each of the given times, as 0 or 1."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("decision time outside the waveform record")
    return (np.interp(times, t, early) > level).astype(int)


def ring_pace(ck_rise, t0):
    """1 for a ring whose median CK period is shorter than t0, 0 for a longer
    one. The median leaves out the one long cycle of a ring held for the
    reference and the one short cycle of a late replaced edge."""
    ck_rise = np.asarray(ck_rise, dtype=float)
    if ck_rise.ndim != 1 or len(ck_rise) < 4:
        raise ValueError(f"need at least 4 CK rises to judge the ring's pace, got {ck_rise.size}")
    periods = np.diff(ck_rise)
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("CK rises must be finite and rising")
    return int(np.median(periods) < t0)


def edge_run(path, vdd, t_ref, cycles=2):
    """Figures of the last `cycles` reference cycles of an edge bench run.

    counted is True when each of those cycles holds eight CK rises. Then the
    run also gives the replaced-cycle errors against t_ref / 8 (s), the
    detector skews of the REFR_CK rises ahead of them (s), the EARLY decision
    that each of those rises made, read a quarter reference period later,
    the mean VCTRL over the cycles and the span of the cycles (s). fast is
    the ring's pace over the last `cycles` reference periods (ring_pace),
    which tells a search the way to go when the edges do not count.
    """
    data = read_wrdata(path, ["CK", "PRE_CK", "REFR_CK", "SEL", "EARLY", "VCTRL"])
    t = data["time"]
    level = vdd / 2
    ck_rise = edges(t, data["CK"], level)
    # A slow ring held for a whole reference cycle leaves too few rises in
    # the window, so its pace is then taken from the last RATIO rises.
    window = ck_rise[ck_rise > t[-1] - cycles * t_ref]
    fast = ring_pace(window if len(window) >= 4 else ck_rise[-RATIO:], t_ref / RATIO)
    times, errors, _, counts = replaced_cycles(ck_rise, edges(t, data["SEL"], level), t_ref / RATIO)
    if len(times) < cycles + 1 or np.any(counts[-cycles:] != RATIO):
        return {"counted": False, "fast": fast}

    refr_rise = edges(t, data["REFR_CK"], level)
    refr_rise = refr_rise[refr_rise < times[-1]][-cycles:]
    if len(refr_rise) < cycles:
        raise ValueError(f"{path}: fewer than {cycles} REFR_CK rises")
    skews = detector_skews(edges(t, data["PRE_CK"], level), refr_rise)
    early = decisions(t, data["EARLY"], refr_rise + t_ref / 4, level)

    inside = (t >= times[-cycles - 1]) & (t <= times[-1])
    vctrl = float(np.trapezoid(data["VCTRL"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return {"counted": True, "fast": fast, "errors": errors[-cycles:], "skews": skews, "early": early,
            "vctrl": vctrl, "span": (float(times[-cycles - 1]), float(times[-1]))}


def pinned_point(path, vdd, t_ref):
    """Last reference cycle of a run with VCTRL pinned: counted and fast as
    edge_run gives them, and for a counted cycle the detector skew (s) and
    the mean currents (A) of the coarse and fine DACs and of the VCTRL load,
    which is the DAC current less the current that the pin takes."""
    figures = edge_run(path, vdd, t_ref, cycles=1)
    if not figures["counted"]:
        return figures
    data = read_wrdata(path, ["i(vpin)", "i(vcoarse)", "i(vfine)"])
    t = data["time"]
    start, stop = figures["span"]
    coarse, fine, pin = (window_means(t, data[name], [start, stop])[0]
                         for name in ("i(vcoarse)", "i(vfine)", "i(vpin)"))
    return {"counted": True, "fast": figures["fast"], "skew": float(figures["skews"][-1]),
            "error": float(figures["errors"][-1]), "early": int(figures["early"][-1]),
            "vctrl": figures["vctrl"], "coarse": float(coarse), "fine": float(fine),
            "load": float(coarse + fine - pin)}


def pinned_bracket(points):
    """Adjacent pinned levels around the detector's decision change.

    points are pinned_point results with vctrl and early. A faster ring, at
    a higher VCTRL, is early at the detector. Returns the highest level that
    decided 0 and the lowest level above it, which decided 1, or None when
    every level decided the same way.
    Raises ValueError on a missing vctrl or early, two levels at one VCTRL,
    or decisions that change more than once or the wrong way.
    """
    try:
        levels = sorted((float(point["vctrl"]), int(point["early"]), index) for index, point in enumerate(points))
    except (KeyError, TypeError) as missing:
        raise ValueError(f"pinned points need vctrl and early: {missing}") from None
    if any(bit not in (0, 1) for _, bit, _ in levels):
        raise ValueError(f"decisions must be 0 or 1: {[bit for _, bit, _ in levels]}")
    if any(first[0] == second[0] for first, second in zip(levels, levels[1:])):
        raise ValueError("two pinned levels share one VCTRL")
    pair = balance({vctrl: bit for vctrl, bit, _ in levels})
    if pair is None:
        return None
    index = {vctrl: position for vctrl, _, position in levels}
    return points[index[pair[0]]], points[index[pair[1]]]


def pinned_balance(late, early, flip, levels=()):
    """Balance between two pinned levels that bracket the decision change.

    late and early are pinned_point results (vctrl, skew, error, load) of
    the levels that decided 0 and 1. The balance lies where the skew meets
    calibrated flip point. The decisions place the flip inside the bracket,
    so a calibrated flip outside it, which the ring's own edges contradict,
    gives way to the middle of the bracket. Skew, error and load are taken as linear in
    VCTRL between the levels. Returns the share of the way from late to
    early, VCTRL, skew, error and load at the balance, and the slopes of
    skew, error and load against VCTRL, the last being the locked
    conductance of the sample. With two or more levels given (pinned_point
    results, the bracket's own among them), the load and its slope come
    from the least-squares line through them instead, because over a
    bracket of a few ps the load's noise exceeds its rise.
    Raises ValueError on a value that is not finite, levels in the wrong
    order, or a skew that does not fall or a load that does not rise with
    VCTRL.
    """
    keys = ("vctrl", "skew", "error", "load")
    try:
        values = np.array([[point[key] for key in keys] for point in (late, early)] + [[flip] * 4], dtype=float)
    except (KeyError, TypeError) as missing:
        raise ValueError(f"pinned balance needs {keys}: {missing}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"pinned balance needs finite values, got {late}, {early} and flip {flip}")
    (v1, s1, e1, i1), (v2, s2, e2, i2) = values[:2]
    if v2 <= v1:
        raise ValueError(f"the early level {v2:.4f} V must lie above the late one {v1:.4f} V")
    if s2 >= s1:
        raise ValueError(f"the detector skew does not fall with VCTRL: {s1 * 1e12:.2f} ps at {v1:.4f} V, "
                         f"{s2 * 1e12:.2f} ps at {v2:.4f} V")
    share = (flip - s1) / (s2 - s1)
    share = float(share) if 0.0 <= share <= 1.0 else 0.5
    span = v2 - v1
    vctrl = v1 + share * span
    load, conductance = i1 + share * (i2 - i1), (i2 - i1) / span
    if len(levels) >= 2:
        try:
            line = np.array([[point["vctrl"], point["load"]] for point in levels], dtype=float)
        except (KeyError, TypeError) as missing:
            raise ValueError(f"pinned levels need vctrl and load: {missing}") from None
        if not np.all(np.isfinite(line)) or np.ptp(line[:, 0]) <= 0:
            raise ValueError(f"the load line needs finite values at two VCTRL levels, got {line.tolist()}")
        conductance, intercept = np.polyfit(line[:, 0], line[:, 1], 1)
        conductance, load = float(conductance), float(intercept + conductance * vctrl)
    if conductance <= 0:
        raise ValueError(f"the VCTRL load does not rise with VCTRL: {i1 * 1e6:.3f} uA at {v1:.4f} V, "
                         f"{i2 * 1e6:.3f} uA at {v2:.4f} V, {conductance * 1e6:.1f} uS")
    return {"share": share, "vctrl": vctrl, "skew": s1 + share * (s2 - s1),
            "error": e1 + share * (e2 - e1), "load": load,
            "skew_per_volt": (s2 - s1) / span, "error_per_volt": (e2 - e1) / span,
            "conductance": conductance}


def code_errors(balance, currents, dac_conductance):
    """Error and skew of the loop held at each fine code, from the pinned
    balance.

    A code whose DAC current at the balance VCTRL is I settles where the
    DAC current meets the load, so VCTRL moves from the balance by

        dV = (I - I_load) / (g_lock + g_dac)

    with g_lock the locked conductance from the pinned runs and g_dac the
    DAC's output conductance (current lost a volt of VCTRL), and the error
    and skew follow their slopes against VCTRL:

        error = error_balance + (d error / dV) dV
        skew  = skew_balance + (d skew / dV) dV

    balance is a pinned_balance result, currents maps codes to DAC currents
    (A) at the balance VCTRL. Returns (error, skew) in seconds for each code.
    Raises ValueError on no codes, a current that is not finite or a
    conductance sum that is not positive.
    """
    if not currents:
        raise ValueError("no DAC currents")
    total = balance["conductance"] + dac_conductance
    if not math.isfinite(total) or total <= 0:
        raise ValueError(f"the locked and DAC conductances sum to {total * 1e6:.1f} uS")
    result = {}
    for code, current in currents.items():
        if not math.isfinite(current):
            raise ValueError(f"DAC current {current} at code {code}")
        move = (current - balance["load"]) / total
        result[code] = (balance["error"] + balance["error_per_volt"] * move,
                        balance["skew"] + balance["skew_per_volt"] * move)
    return result


def balance_codes(first, second, flip, units, fine, static, codes=128):
    """Coarse and fine code whose current holds the ring at the detector
    balance, from two pinned runs at one code.

    first and second hold vctrl (V), skew (s), load, coarse and fine (A) of
    pinned_point at two VCTRL levels, flip is the trimmed detector's flip
    point (s), units the coarse units on during the runs (static included),
    fine their fine code and static the static units. The skew and the load
    are taken as linear in VCTRL. The coarse code leaves the fine code
    nearest mid-scale. Returns the VCTRL at the balance, the load there,
    both codes, the fine LSB, and the skew (s) and VCTRL (V) that one ampere
    more of DAC current moves the balance by.
    Raises ValueError on a value that is not finite, a skew that does not
    fall or a load that does not rise with VCTRL, or a coarse code outside
    the range.
    """
    keys = ("vctrl", "skew", "load", "coarse", "fine")
    values = np.array([[point[key] for key in keys] for point in (first, second)], dtype=float)
    if not np.all(np.isfinite(values)) or units <= 0 or fine <= 0:
        raise ValueError(f"balance codes need finite pinned points and codes, got {first} and {second}")
    (v1, s1, i1, c1, f1), (v2, s2, i2, c2, f2) = values
    if v1 == v2:
        raise ValueError("the pinned runs share one VCTRL level")
    if (s2 - s1) / (v2 - v1) >= 0:
        raise ValueError(f"the detector skew does not fall with VCTRL: {s1 * 1e12:.2f} ps at {v1:.4f} V, "
                         f"{s2 * 1e12:.2f} ps at {v2:.4f} V")
    if (i2 - i1) / (v2 - v1) <= 0:
        raise ValueError(f"the VCTRL load does not rise with VCTRL: {i1 * 1e6:.3f} uA at {v1:.4f} V, "
                         f"{i2 * 1e6:.3f} uA at {v2:.4f} V")
    share = (flip - s1) / (s2 - s1)
    vctrl = v1 + share * (v2 - v1)
    load = i1 + share * (i2 - i1)
    unit = (c1 + share * (c2 - c1)) / units
    lsb = (f1 + share * (f2 - f1)) / fine
    if unit <= 0 or lsb <= 0:
        raise ValueError(f"DAC currents must be positive: unit {unit:.3e} A, LSB {lsb:.3e} A")
    coarse = int(round((load - (codes // 2) * lsb) / unit)) - static
    if not 0 <= coarse < codes:
        raise ValueError(f"the balance needs coarse code {coarse}, outside 0 to {codes - 1}")
    fine_code = int(np.clip(round((load - (static + coarse) * unit) / lsb), 0, codes - 1))
    return {"vctrl": float(vctrl), "load": float(load), "coarse_code": coarse, "fine_code": fine_code,
            "lsb": float(lsb), "skew_per_amp": float((s2 - s1) / (i2 - i1)),
            "vctrl_per_amp": float((v2 - v1) / (i2 - i1))}


def balance(runs):
    """Adjacent runs around the detector's balance.

    runs maps the ring's fine weight to its EARLY decision (1 for a ring
    early at the detector). Returns the highest weight that decided 0 and
    the lowest that decided 1 above it, or None when no such pair exists.
    Raises ValueError when a lower weight decided 1 and a higher one 0 on
    both sides of another, which a monotonic ring cannot give.
    """
    weights = sorted(runs)
    bits = [runs[weight] for weight in weights]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"decisions must be 0 or 1: {bits}")
    flips = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(flips) > 1 or (flips and bits[flips[0]] == 0):
        raise ValueError(f"decisions do not rise once with the fine weight: {dict(zip(weights, bits))}")
    if not flips:
        return None
    return weights[flips[0] - 1], weights[flips[0]]


def edge_figures(low, high, ratio=RATIO):
    """Figures of the two adjacent fine codes around the detector balance.

    low and high are (error, skew) pairs in seconds of the lower and the
    higher code. The peak is the larger error magnitude of the two, the
    dither half their difference, and the path skew the detector offset plus
    ratio / (ratio - 1) of the error at the balance. Returns picoseconds.
    Raises ValueError on a value that is not finite.
    """
    values = np.array([*low, *high], dtype=float)
    if values.shape != (4,) or not np.all(np.isfinite(values)):
        raise ValueError(f"edge figures need finite (error, skew) pairs, got {low} and {high}")
    (error_low, skew_low), (error_high, skew_high) = low, high
    error = 0.5 * (error_low + error_high)
    skew = 0.5 * (skew_low + skew_high)
    return {
        "replaced_error_ps": max(abs(error_low), abs(error_high)) * 1e12,
        "error_at_balance_ps": error * 1e12,
        "detector_offset_ps": skew * 1e12,
        "path_skew_ps": (skew + error * ratio / (ratio - 1)) * 1e12,
        "dither_ps": 0.5 * abs(error_high - error_low) * 1e12,
    }


# held-code charge run
# ------------------------------------------------------------------------------

def _windows(starts):
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or len(starts) < 2 or not np.all(np.isfinite(starts)):
        raise ValueError("need at least two finite window starts")
    if np.any(np.diff(starts) <= 0):
        raise ValueError("window starts are not strictly increasing")
    return starts


def window_integrals(t, values, starts):
    """Integral of values over each window [starts[k], starts[k+1]], with the
    ends interpolated. The waveform must cover every window."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    starts = _windows(starts)
    if t.shape != values.shape or len(t) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("time and values must be finite arrays of one length")
    if starts[0] < t[0] or starts[-1] > t[-1]:
        raise ValueError("the windows run outside the waveform")
    result = []
    for start, stop in zip(starts[:-1], starts[1:]):
        inside = (t > start) & (t < stop)
        time = np.concatenate(([start], t[inside], [stop]))
        value = np.interp(time, t, values)
        result.append(float(np.trapezoid(value, time)))
    return np.array(result)


def window_means(t, values, starts):
    """Mean of values over each window."""
    starts = _windows(starts)
    return window_integrals(t, values, starts) / np.diff(starts)


def channel_means(t, port_current, vctrl, starts, capacitance):
    """Mean current of a source into VCTRL over each window, less the charge
    that its own output capacitance gives back as VCTRL moves: the port
    current is the channel current less C dV/dt."""
    if not np.isfinite(capacitance) or capacitance < 0:
        raise ValueError("the output capacitance must be finite and not negative")
    starts = _windows(starts)
    step = np.diff(np.interp(starts, np.asarray(t, dtype=float), np.asarray(vctrl, dtype=float)))
    return window_means(t, port_current, starts) + capacitance * step / np.diff(starts)


def window_counts(times, starts):
    """Events in each window (start excluded, end included)."""
    starts = _windows(starts)
    times = np.asarray(times, dtype=float)
    return np.array([np.count_nonzero((times > start) & (times <= stop))
                     for start, stop in zip(starts[:-1], starts[1:])])


def replaced_waits(ck_rise, sel_rise, before=7):
    """How long the ring waited at each replaced edge: the replaced cycle less
    the median of the `before` ring periods ahead of it. SEL edges with fewer
    than `before` periods ahead of their replaced edge, or none after, are
    skipped. Returns (replaced edge times, waits)."""
    ck_rise = np.asarray(ck_rise, dtype=float)
    sel_rise = np.asarray(sel_rise, dtype=float)
    if np.any(np.diff(ck_rise) <= 0):
        raise ValueError("CK edges are not strictly increasing")
    after = np.searchsorted(ck_rise, sel_rise, side="right")
    after = after[(after >= before + 1) & (after < len(ck_rise))]
    times, waits = [], []
    for index in after:
        own = np.median(np.diff(ck_rise[index - before - 1:index]))
        times.append(ck_rise[index])
        waits.append(ck_rise[index] - ck_rise[index - 1] - own)
    return np.array(times), np.array(waits)


def ring_charge(t, vctrl, ck_rise, starts, charge):
    """Charge the ring draws in each window from its own Q(V): every ring
    cycle (CK rise to CK rise) that ends in a window adds charge(V), with V the
    mean VCTRL over that ring cycle."""
    starts = _windows(starts)
    ck_rise = np.asarray(ck_rise, dtype=float)
    if len(ck_rise) < 2 or np.any(np.diff(ck_rise) <= 0):
        raise ValueError("need strictly increasing CK edges")
    levels = window_means(t, vctrl, ck_rise)
    drawn = np.array([charge(level) for level in levels])
    ends = ck_rise[1:]
    return np.array([drawn[(ends > start) & (ends <= stop)].sum()
                     for start, stop in zip(starts[:-1], starts[1:])])


def move_pct(values):
    """Largest less smallest value, as a share of the mean, in percent."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    mean = values.mean()
    if mean <= 0:
        raise ValueError("the mean is not positive")
    return float((values.max() - values.min()) / mean * 100)


def format_figures(figures):
    """One `name = number` line per figure."""
    formats = {
        "replaced_error_peak_ps": "{:.3f}",
        "mean_period_error_pct":  "{:.4f}",
        "fine_code_median":       "{:g}",
    }
    return "\n".join(f"{name} = " + formats.get(name, "{:d}").format(value)
                     for name, value in figures.items())


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: measure.py WRDATA_FILE VDD")
    print(format_figures(loop_figures(sys.argv[1], float(sys.argv[2]))))
