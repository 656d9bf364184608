# ------------------------------------------------------------------------------
# test_measure.py    known-answer tests of the loop bench measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from synthetic import RAMP, STEP, VDD, logic  # noqa: E402

T0     = 1 / 600e6
CYCLES = 20
PS     = 1e-12


# ------------------------------------------------------------------------------
# synthetic loop bench waveforms
# ------------------------------------------------------------------------------



def ring_rises(cycles=CYCLES, period=T0, extras=0.0, start=2e-9, tail=6):
    """Rising CK edges with replaced edges at indices 8, 16, ..., 8 * (cycles + 1).

    extras holds the added length of each replaced cycle (s). The other seven
    cycles are shortened by extra / 7, so the mean period stays at period.
    """
    extras = np.broadcast_to(np.asarray(extras, dtype=float), (cycles + 1,))
    rises = [start]
    for index in range(1, 8 * (cycles + 1) + tail + 1):
        group = min((index - 1) // 8, cycles)
        extra = extras[group]
        rises.append(rises[-1] + (period + extra if index % 8 == 0 else period - extra / 7))
    return np.array(rises)


def write_loop(path, rises, codes, drop=()):
    """Write a wrdata file of CK, SEL, REF_CK and F0..F6 for the given ring edges.

    SEL is high for 0.6 * T0 around every replaced edge. REF_CK rises 0.2 ns
    before it and the fine code changes 1 ns after that rise. Ring edges
    listed in drop are removed after the replaced edges have been placed.
    """
    replaced = rises[8::8][:len(codes) + 1]
    ring = np.delete(rises, list(drop))
    grid = np.arange(0.0, ring[-1] + T0, STEP)

    ck_toggles = np.sort(np.concatenate([ring, (ring[:-1] + ring[1:]) / 2]))
    sel_toggles = np.concatenate([replaced - 0.3 * T0, replaced + 0.3 * T0])
    ref_rise = replaced - 0.2e-9
    ref_toggles = np.concatenate([ref_rise, ref_rise + 4 * T0])

    columns = [grid, logic(grid, ck_toggles), logic(grid, sel_toggles),
               logic(grid, ref_toggles)]
    held = list(codes) + [codes[-1]]
    for bit in range(7):
        levels = [(code >> bit) & 1 for code in held]
        toggles = [ref_rise[k] + 1e-9 for k in range(1, len(held))
                   if levels[k] != levels[k - 1]]
        columns.append(logic(grid, toggles, initial=levels[0]))

    names = ["time", "CK", "SEL", "REF_CK"] + [f"F{bit}" for bit in range(7)]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt=" %.8e", delimiter=" ")
    return path


def loop_cycles(path):
    data = measure.read_wrdata(path, ["CK", "SEL"])
    ck_rise = measure.edges(data["time"], data["CK"], VDD / 2)
    sel_rise = measure.edges(data["time"], data["SEL"], VDD / 2)
    return measure.replaced_cycles(ck_rise, sel_rise, T0)


def window_arrays(errors=(), codes=()):
    """Clean per-cycle arrays of 16 cycles with the given tail values patched in."""
    window_errors = np.zeros(16)
    window_codes = np.full(16, 64)
    if len(errors):
        window_errors[-len(errors):] = errors
    if len(codes):
        window_codes[-len(codes):] = codes
    return window_errors, np.full(16, T0), np.full(16, 8), window_codes


# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------

def test_edges_interpolate_and_keep_direction():
    t = np.array([0, 100, 200, 300, 400]) * PS
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0])

    # interpolation point, level at a quarter of the ramp (factor 2)
    assert measure.edges(t, v, 0.45) == pytest.approx([25 * PS], abs=0.01 * PS)

    # rising and falling not swapped
    assert measure.edges(t, v, 0.9, rising=True) == pytest.approx([50 * PS], abs=0.01 * PS)
    assert measure.edges(t, v, 0.9, rising=False) == pytest.approx([250 * PS], abs=0.01 * PS)


def test_replaced_cycle_uses_rising_ck_edges(tmp_path):
    rises = ring_rises(extras=10 * PS)
    path = write_loop(tmp_path / "loop.txt", rises, [64] * CYCLES)
    data = measure.read_wrdata(path, ["CK", "SEL"])
    sel_rise = measure.edges(data["time"], data["SEL"], VDD / 2)
    ck_fall = measure.edges(data["time"], data["CK"], VDD / 2, rising=False)
    ck_rise = measure.edges(data["time"], data["CK"], VDD / 2)

    # rising edges land on the generated rise times
    assert ck_rise == pytest.approx(rises, abs=0.01 * PS)

    # falling edges give a different replaced edge
    times, _, _, _ = measure.replaced_cycles(ck_rise, sel_rise, T0)
    wrong, _, _, _ = measure.replaced_cycles(ck_fall, sel_rise, T0)
    assert times == pytest.approx(rises[8::8], abs=0.01 * PS)
    assert not np.allclose(wrong, times, atol=1 * PS)


# ------------------------------------------------------------------------------
# replaced cycle and mean period
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("extra", [+10 * PS, -10 * PS])
def test_replaced_cycle_error(tmp_path, extra):
    rises = ring_rises(extras=extra)
    path = write_loop(tmp_path / "loop.txt", rises, [64] * CYCLES)
    _, errors, mean_periods, counts = loop_cycles(path)

    # sign and factor 2 of the replaced-cycle error
    assert errors == pytest.approx(np.full(CYCLES + 1, extra), abs=0.5 * PS)
    assert mean_periods == pytest.approx(np.full(CYCLES, T0), rel=1e-6)
    assert list(counts) == [8] * CYCLES

    figures = measure.loop_figures(path, VDD)
    assert figures["replaced_error_peak_ps"] == pytest.approx(10, abs=0.5)
    assert figures["locked"] == 1
    assert figures["settle_cycles"] == 1
    assert figures["cycles"] == CYCLES


def test_mean_period_of_slow_ring(tmp_path):
    path = write_loop(tmp_path / "slow.txt", ring_rises(period=T0 * 1.0005), [64] * CYCLES)
    figures = measure.loop_figures(path, VDD)

    # sign and factor 2 of the mean period error, within the 0.1 % limit
    assert figures["mean_period_error_pct"] == pytest.approx(0.05, abs=0.001)
    assert figures["locked"] == 1


def test_mean_period_outside_limit_unlocks(tmp_path):
    path = write_loop(tmp_path / "fast.txt", ring_rises(period=T0 * 0.998), [64] * CYCLES)
    figures = measure.loop_figures(path, VDD)

    assert figures["mean_period_error_pct"] == pytest.approx(-0.2, abs=0.001)
    assert figures["locked"] == 0


def test_settle_cycles_after_startup_errors(tmp_path):
    extras = np.zeros(CYCLES + 1)
    extras[:4] = [-200 * PS, 150 * PS, 40 * PS, -26 * PS]
    path = write_loop(tmp_path / "settle.txt", ring_rises(extras=extras), [64] * CYCLES)
    figures = measure.loop_figures(path, VDD)

    # cycle 4 still fails on its negative error, so cycle 5 is the first settled one
    assert figures["settle_cycles"] == 5
    assert figures["locked"] == 1


# ------------------------------------------------------------------------------
# fine code
# ------------------------------------------------------------------------------

def test_sample_code_bit_order():
    t = np.array([0.0, 1e-9])
    code = 0b1010011
    bits = [np.full(2, VDD * ((code >> bit) & 1)) for bit in range(7)]

    # F0 is the LSB, a reversed bit order would read 0b1100101
    assert list(measure.sample_code(t, bits, [0.5e-9], VDD / 2)) == [code]


def test_fine_codes_from_waveforms(tmp_path):
    codes = [10, 20, 30, 40] + [63, 65] * 8
    path = write_loop(tmp_path / "codes.txt", ring_rises(), codes)
    figures = measure.loop_figures(path, VDD)

    assert figures["fine_code_median"] == 64
    assert figures["fine_code_span"] == 2
    assert figures["locked"] == 1


def test_decision_codes(tmp_path):
    codes = [54, 55, 57, 60, 62, 63, 64, 64]
    path = write_loop(tmp_path / "codes.txt", ring_rises(cycles=8), codes)
    assert list(measure.decision_codes(path, VDD)) == codes + [64]


@pytest.mark.parametrize("code, locked", [(67, 1), (68, 0), (61, 1), (60, 0)])
def test_fine_code_limit(code, locked):
    figures = measure.lock_verdict(*window_arrays(codes=[code]), T0)
    assert figures["locked"] == locked


def test_fine_code_outside_limit_in_waveforms(tmp_path):
    codes = [64] * (CYCLES - 3) + [68, 64, 64]
    path = write_loop(tmp_path / "codes.txt", ring_rises(), codes)
    figures = measure.loop_figures(path, VDD)

    assert figures["fine_code_span"] == 4
    assert figures["locked"] == 0


# ------------------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, settle", [
    ([+30, -5], 16),
    ([-30, +5], 16),
    ([+5, -30], 17),
    ([-5, +30], 17),
])
def test_worst_error_either_sign(errors, settle):
    figures = measure.lock_verdict(*window_arrays(errors=np.array(errors) * PS), T0)

    # a negative extreme must count, and its size must not be halved or doubled
    assert figures["replaced_error_peak_ps"] == pytest.approx(30, abs=1e-6)
    assert figures["settle_cycles"] == settle
    assert figures["locked"] == 0


def test_seven_edge_cycle_unlocks(tmp_path):
    rises = ring_rises()
    path = write_loop(tmp_path / "short.txt", rises, [64] * CYCLES, drop=[8 * 15 + 3])
    _, _, _, counts = loop_cycles(path)
    figures = measure.loop_figures(path, VDD)

    assert counts[14] == 7
    assert figures["replaced_error_peak_ps"] == pytest.approx(0, abs=0.5)
    assert figures["locked"] == 0


def test_seven_edge_count_unlocks():
    errors, periods, counts, codes = window_arrays()
    counts[5] = 7
    assert measure.lock_verdict(errors, periods, counts, codes, T0)["locked"] == 0


def test_fewer_than_sixteen_cycles():
    errors, periods, counts, codes = window_arrays()
    with pytest.raises(ValueError, match="16"):
        measure.lock_verdict(errors[1:], periods[1:], counts[1:], codes[1:], T0)


def test_short_run_raises(tmp_path):
    path = write_loop(tmp_path / "short.txt", ring_rises(cycles=15), [64] * 15)
    with pytest.raises(ValueError, match="15 complete"):
        measure.loop_figures(path, VDD)


def test_format_figures():
    figures = measure.lock_verdict(*window_arrays(errors=[-12.5 * PS]), T0)
    lines = measure.format_figures(figures).splitlines()
    assert lines == [
        "locked = 1",
        "settle_cycles = 1",
        "replaced_error_peak_ps = 12.500",
        "mean_period_error_pct = 0.0000",
        "fine_code_span = 0",
        "fine_code_median = 64",
        "cycles = 16",
    ]


# ------------------------------------------------------------------------------
# file errors
# ------------------------------------------------------------------------------

GOOD = " time  CK  SEL\n 0.0e+00 0.0 0.0\n 1.0e-12 1.8 0.0\n 2.0e-12 1.8 1.8\n"


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD.replace("CK", "ck").replace("SEL", "v(sel)"))
    data = measure.read_wrdata(path, ["SEL", "CK"])
    assert list(data["time"]) == [0.0, 1e-12, 2e-12]
    assert list(data["SEL"]) == [0.0, 0.0, 1.8]
    assert list(data["CK"]) == [0.0, 1.8, 1.8]


@pytest.mark.parametrize("text, message", [
    ("", "data rows"),
    (" time  CK  SEL\n", "data rows"),
    (GOOD.replace("1.8 1.8", "1.8 1.8x"), "unparsable"),
    (GOOD.replace("1.0e-12 1.8", "1.0e-12 nan"), "NaN"),
    (GOOD.replace("2.0e-12", "1.0e-12"), "not increasing"),
    (GOOD.replace("2.0e-12 1.8 1.8", "2.0e-12 1.8"), "columns"),
])
def test_bad_file_raises(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path, ["CK", "SEL"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt", ["CK"])


def test_missing_vector_raises(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    with pytest.raises(ValueError, match="REF_CK"):
        measure.read_wrdata(path, ["CK", "REF_CK"])


# ------------------------------------------------------------------------------
# edge bench
# ------------------------------------------------------------------------------

T_REF = 8 * T0


def write_edge(path, rises, skews, early_bits, drop=()):
    """wrdata file of CK, PRE_CK, REFR_CK, SEL, EARLY and VCTRL.

    PRE_CK rises 0.4 ns before every CK edge, REFR_CK at the PRE_CK rise of
    each replaced edge less its skew, and EARLY takes its bit 0.5 ns after
    that REFR_CK rise. VCTRL is 1.1 V.
    """
    replaced = rises[8::8]
    ring = np.delete(rises, list(drop))
    grid = np.arange(0.0, ring[-1] + 2 * T0, STEP)
    pre = ring - 0.4e-9
    refr = replaced[:len(skews)] - 0.4e-9 - np.asarray(skews)
    sel = replaced[:len(skews)]
    early, toggles = 0, []
    for time, bit in zip(refr + 0.5e-9, early_bits):
        if bit != early:
            toggles.append(time)
            early = bit
    columns = [grid,
               logic(grid, np.sort(np.concatenate([ring, ring + T0 / 2]))),
               logic(grid, np.sort(np.concatenate([pre, pre + T0 / 2]))),
               logic(grid, np.sort(np.concatenate([refr, refr + 4 * T0]))),
               logic(grid, np.sort(np.concatenate([sel - 0.3 * T0, sel + 0.3 * T0]))),
               logic(grid, toggles),
               np.full(grid.shape, 1.1)]
    names = ["time", "CK", "PRE_CK", "REFR_CK", "SEL", "EARLY", "VCTRL"]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt=" %.8e", delimiter=" ")
    return path


@pytest.mark.parametrize("pre, refr, skews", [
    ([1e-9, 2e-9, 3e-9], [2.02e-9], [-20e-12]),
    ([1e-9, 2e-9, 3e-9], [1.97e-9, 2.99e-9], [30e-12, 10e-12]),
    ([1e-9, 2e-9], [0.5e-9, 2.5e-9], [0.5e-9, -0.5e-9]),
])
def test_detector_skews(pre, refr, skews):
    assert measure.detector_skews(pre, refr) == pytest.approx(skews, abs=1e-15)


def test_detector_skews_sign_follows_the_ring():
    early = measure.detector_skews([1.0e-9], [1.01e-9])
    late = measure.detector_skews([1.01e-9], [1.0e-9])
    assert early[0] == pytest.approx(-10e-12) and late[0] == pytest.approx(10e-12)


@pytest.mark.parametrize("pre, refr, message", [
    ([], [1e-9], "PRE_CK"),
    ([1e-9], [], "REFR_CK"),
    ([2e-9, 1e-9], [1e-9], "order"),
])
def test_detector_skews_bad_input(pre, refr, message):
    with pytest.raises(ValueError, match=message):
        measure.detector_skews(pre, refr)


def test_decisions_read_the_level():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    early = np.array([0.0, 0.0, 1.8, 1.8])
    assert list(measure.decisions(t, early, [0.5e-9, 2.5e-9], 0.9)) == [0, 1]
    with pytest.raises(ValueError, match="outside"):
        measure.decisions(t, early, [4e-9], 0.9)


@pytest.mark.parametrize("extra", [12e-12, -25e-12])
def test_edge_run_known_answer(tmp_path, extra):
    rises = ring_rises(cycles=4, extras=extra)
    path = write_edge(tmp_path / "edge.txt", rises, [5e-12, -8e-12, 3e-12, 20e-12], [0, 1, 0, 1])
    figures = measure.edge_run(path, VDD, T_REF, cycles=2)
    assert figures["errors"] == pytest.approx([extra, extra], abs=0.2e-12)
    assert figures["skews"] == pytest.approx([3e-12, 20e-12], abs=0.2e-12)
    assert list(figures["early"]) == [0, 1]
    assert figures["vctrl"] == pytest.approx(1.1)


@pytest.mark.parametrize("extra", [12e-12, -25e-12])
def test_edge_run_counts_and_span(tmp_path, extra):
    rises = ring_rises(cycles=4, extras=extra)
    path = write_edge(tmp_path / "edge.txt", rises, [5e-12, -8e-12, 3e-12, 20e-12], [0, 1, 0, 1])
    figures = measure.edge_run(path, VDD, T_REF, cycles=2)
    assert figures["counted"]
    assert figures["span"] == pytest.approx((rises[16], rises[32]), abs=1e-13)


def test_edge_run_without_eight_edges_gives_the_pace(tmp_path):
    rises = ring_rises(cycles=4)
    path = write_edge(tmp_path / "edge.txt", rises, [0, 0, 0, 0], [0, 0, 0, 0], drop=[30])
    figures = measure.edge_run(path, VDD, T_REF, cycles=2)
    assert not figures["counted"] and "errors" not in figures
    assert figures["fast"] in (0, 1)


@pytest.mark.parametrize("scale, fast", [(0.97, 1), (1.03, 0)])
def test_edge_run_pace_of_a_ring_that_misses_the_count(tmp_path, scale, fast):
    rises = ring_rises(cycles=4, period=T0 * scale)
    path = write_edge(tmp_path / "edge.txt", rises, [0, 0, 0, 0], [0, 0, 0, 0], drop=[30])
    figures = measure.edge_run(path, VDD, T_REF, cycles=2)
    assert not figures["counted"] and figures["fast"] == fast


def test_edge_run_pace_of_a_slow_ring_held_for_a_whole_cycle(tmp_path):
    # a ring 15 % slow, held for 11.8 ns before its last three rises
    rises = np.concatenate([2e-9 + 1.15 * T0 * np.arange(20), 2e-9 + 1.15 * T0 * 19 + 11.8e-9 + 1.15 * T0 * np.arange(3)])
    path = write_edge(tmp_path / "edge.txt", rises, [0], [0])
    figures = measure.edge_run(path, VDD, T_REF, cycles=1)
    assert not figures["counted"] and figures["fast"] == 0


@pytest.mark.parametrize("periods, fast", [
    ([0.98 * T0] * 6 + [5 * T0], 1),
    ([1.02 * T0] * 6 + [0.2 * T0], 0),
    ([1.02 * T0] * 3 + [0.5 * T0] * 2, 0),
])
def test_ring_pace_known_answer(periods, fast):
    assert measure.ring_pace(np.cumsum([1e-9] + periods), T0) == fast


@pytest.mark.parametrize("rises", [[], [1e-9, 2e-9, 3e-9], [1e-9, 3e-9, 2e-9, 4e-9], [1e-9, 2e-9, float("nan"), 4e-9]])
def test_ring_pace_bad_input(rises):
    with pytest.raises(ValueError):
        measure.ring_pace(rises, T0)


def add_currents(path, coarse, fine, pin):
    """Appends constant DAC and pin current columns to a wrdata file."""
    lines = path.read_text().splitlines()
    lines[0] += " i(vcoarse)      i(vfine)        i(vpin)"
    lines[1:] = [f"{line}  {coarse:.8e}  {fine:.8e}  {pin:.8e}" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pinned_point_known_answer(tmp_path):
    rises = ring_rises(cycles=3)
    path = write_edge(tmp_path / "pin.txt", rises, [9e-12, -30e-12, 12e-12], [0, 1, 0])
    add_currents(path, 580e-6, 4.4e-6, -2e-6)
    point = measure.pinned_point(path, VDD, T_REF)
    assert point["counted"]
    assert point["skew"] == pytest.approx(12e-12, abs=0.2e-12)
    assert point["load"] == pytest.approx(586.4e-6)
    assert point["coarse"] == pytest.approx(580e-6) and point["fine"] == pytest.approx(4.4e-6)


def test_pinned_point_pin_sign(tmp_path):
    rises = ring_rises(cycles=3)
    path = write_edge(tmp_path / "pin.txt", rises, [0, 0, 0], [0, 0, 0])
    add_currents(path, 580e-6, 4.4e-6, 2e-6)
    assert measure.pinned_point(path, VDD, T_REF)["load"] == pytest.approx(582.4e-6)


def test_pinned_point_without_eight_edges(tmp_path):
    rises = ring_rises(cycles=3)
    path = write_edge(tmp_path / "pin.txt", rises, [0, 0, 0], [0, 0, 0], drop=[20])
    add_currents(path, 580e-6, 4.4e-6, 0.0)
    point = measure.pinned_point(path, VDD, T_REF)
    assert not point["counted"] and "load" not in point


def test_pinned_point_missing_current(tmp_path):
    rises = ring_rises(cycles=3)
    path = write_edge(tmp_path / "pin.txt", rises, [0, 0, 0], [0, 0, 0])
    with pytest.raises(ValueError, match="not found"):
        measure.pinned_point(path, VDD, T_REF)


# Two pinned levels 10 mV apart: skew 30 ps a mV, load 0.6 uA a mV, coarse
# unit 3.5 uA, fine LSB 0.07 uA, balance at 1.080 V where the load is 587 uA.
UNIT, LSB, STATIC = 3.5e-6, 0.07e-6, 111


def pinned_level(vctrl, units=164, fine=64):
    return {"vctrl": vctrl, "skew": -30e-9 * (vctrl - 1.080), "load": 587e-6 + 0.6e-3 * (vctrl - 1.080),
            "coarse": units * UNIT, "fine": fine * LSB}


def test_balance_codes_known_answer():
    estimate = measure.balance_codes(pinned_level(1.075), pinned_level(1.085), 0.0, 164, 64, STATIC)
    assert estimate["vctrl"] == pytest.approx(1.080)
    assert estimate["load"] == pytest.approx(587e-6)
    # 587 uA less 64 LSB is 166.43 units, so coarse 55, and the 6 uA left is 85.7 LSB.
    assert estimate["coarse_code"] == 55
    assert estimate["fine_code"] == 86
    assert estimate["lsb"] == pytest.approx(LSB)
    assert estimate["skew_per_amp"] == pytest.approx(-30e-9 / 0.6e-3)
    assert estimate["vctrl_per_amp"] == pytest.approx(1 / 0.6e-3)


def test_balance_codes_in_both_orders_and_with_the_flip():
    forward = measure.balance_codes(pinned_level(1.075), pinned_level(1.085), 60e-12, 164, 64, STATIC)
    backward = measure.balance_codes(pinned_level(1.085), pinned_level(1.075), 60e-12, 164, 64, STATIC)
    assert forward == pytest.approx(backward)
    assert forward["vctrl"] == pytest.approx(1.078)


def test_balance_codes_scales_by_the_codes_of_the_runs():
    estimate = measure.balance_codes(pinned_level(1.075, units=82, fine=32), pinned_level(1.085, units=82, fine=32),
                                     0.0, 82, 32, STATIC)
    assert estimate["coarse_code"] == 55 and estimate["fine_code"] == 86


@pytest.mark.parametrize("change", [
    {"skew": 300e-12},
    {"load": 580e-6},
])
def test_balance_codes_wrong_sign(change):
    second = {**pinned_level(1.085), **change}
    with pytest.raises(ValueError):
        measure.balance_codes(pinned_level(1.075), second, 0.0, 164, 64, STATIC)


@pytest.mark.parametrize("first, second, units", [
    ({**pinned_level(1.075), "skew": float("nan")}, pinned_level(1.085), 164),
    (pinned_level(1.075), pinned_level(1.075), 164),
    (pinned_level(1.075), {k: v for k, v in pinned_level(1.085).items() if k != "load"}, 164),
    (pinned_level(1.075), pinned_level(1.085), 0),
])
def test_balance_codes_bad_input(first, second, units):
    with pytest.raises((ValueError, KeyError)):
        measure.balance_codes(first, second, 0.0, units, 64, STATIC)


def test_balance_codes_coarse_outside_the_range():
    weak = [{**pinned_level(level), "coarse": 164 * 2e-6} for level in (1.075, 1.085)]
    with pytest.raises(ValueError, match="coarse code"):
        measure.balance_codes(*weak, 0.0, 164, 64, STATIC)


def test_edge_run_missing_vector(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text(GOOD)
    with pytest.raises(ValueError, match="PRE_CK"):
        measure.edge_run(path, VDD, T_REF)


@pytest.mark.parametrize("runs, pair", [
    ({80: 1, 72: 0}, (72, 80)),
    ({72: 0, 80: 1}, (72, 80)),
    ({70: 0, 75: 0, 76: 1, 90: 1}, (75, 76)),
    ({75.5: 1, 75: 0, 76: 1}, (75, 75.5)),
    ({80: 1, 88: 1}, None),
    ({30: 0}, None),
])
def test_balance(runs, pair):
    assert measure.balance(runs) == pair


@pytest.mark.parametrize("runs", [{70: 1, 80: 0}, {70: 0, 75: 1, 80: 0}, {70: 0, 80: 2}])
def test_balance_rejects_non_monotonic_decisions(runs):
    with pytest.raises(ValueError):
        measure.balance(runs)


def test_edge_figures_known_answer():
    figures = measure.edge_figures((-17e-12, 6e-12), (-13e-12, 2e-12))
    assert figures["replaced_error_ps"] == pytest.approx(17.0)
    assert figures["error_at_balance_ps"] == pytest.approx(-15.0)
    assert figures["detector_offset_ps"] == pytest.approx(4.0)
    assert figures["path_skew_ps"] == pytest.approx(4.0 - 15.0 * 8 / 7)
    assert figures["dither_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("low, high", [
    ((-20e-12, 0.0), (10e-12, 0.0)),
    ((10e-12, 0.0), (-20e-12, 0.0)),
])
def test_edge_figures_peak_in_both_orders(low, high):
    figures = measure.edge_figures(low, high)
    assert figures["replaced_error_ps"] == pytest.approx(20.0)
    assert figures["dither_ps"] == pytest.approx(15.0)


@pytest.mark.parametrize("low, high", [
    ((float("nan"), 0.0), (1e-12, 0.0)),
    ((1e-12, 0.0), (1e-12, float("inf"))),
    ((1e-12,), (1e-12, 0.0)),
])
def test_edge_figures_bad_input(low, high):
    with pytest.raises(ValueError):
        measure.edge_figures(low, high)


# pinned balance
# ------------------------------------------------------------------------------

# Two pinned levels 1 mV apart: skew -40 ps a mV, error 3 ps a mV, load 0.6 uA
# a mV, flip point 2 ps reached 0.25 of the way from the late level.
def pinned(vctrl, early):
    move = vctrl - 1.0800
    return {"vctrl": vctrl, "early": early, "skew": 12e-12 - 40e-9 * move, "error": -10e-12 + 3e-9 * move,
            "load": 587e-6 + 0.6e-3 * move}


def test_pinned_point_gives_error_and_decision(tmp_path):
    rises = ring_rises(cycles=3)
    path = write_edge(tmp_path / "pin.txt", rises, [9e-12, -30e-12, 12e-12], [0, 1, 1])
    add_currents(path, 580e-6, 4.4e-6, 0.0)
    point = measure.pinned_point(path, VDD, T_REF)
    assert point["early"] == 1
    assert point["error"] == pytest.approx(measure.edge_run(path, VDD, T_REF, cycles=1)["errors"][-1])


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 1, 0, 2]])
def test_pinned_bracket_picks_the_decision_change(order):
    levels = [pinned(1.0780, 0), pinned(1.0800, 0), pinned(1.0810, 1), pinned(1.0850, 1)]
    late, early = measure.pinned_bracket([levels[index] for index in order])
    assert late["vctrl"] == 1.0800 and early["vctrl"] == 1.0810


def test_pinned_bracket_one_way():
    assert measure.pinned_bracket([pinned(1.078, 1), pinned(1.080, 1)]) is None
    assert measure.pinned_bracket([pinned(1.078, 0)]) is None


@pytest.mark.parametrize("levels", [
    [pinned(1.078, 1), pinned(1.080, 0)],
    [pinned(1.078, 0), pinned(1.079, 1), pinned(1.080, 0)],
    [pinned(1.078, 0), pinned(1.078, 1)],
    [{"vctrl": 1.078}, pinned(1.080, 1)],
    [pinned(1.078, 0), dict(pinned(1.080, 1), early=2)],
])
def test_pinned_bracket_bad_input(levels):
    with pytest.raises(ValueError):
        measure.pinned_bracket(levels)


def test_pinned_balance_known_answer():
    balance = measure.pinned_balance(pinned(1.0800, 0), pinned(1.0810, 1), 2e-12)
    assert balance["share"] == pytest.approx(0.25)
    assert balance["vctrl"] == pytest.approx(1.08025)
    assert balance["skew"] == pytest.approx(2e-12)
    assert balance["error"] == pytest.approx(-10e-12 + 0.75e-12)
    assert balance["load"] == pytest.approx(587.15e-6)
    assert balance["error_per_volt"] == pytest.approx(3e-9)
    assert balance["skew_per_volt"] == pytest.approx(-40e-9)
    assert balance["conductance"] == pytest.approx(600e-6)


@pytest.mark.parametrize("flip, share", [(30e-12, 0.5), (-40e-12, 0.5), (12e-12, 0.0), (-27.9e-12, 0.9975)])
def test_pinned_balance_stays_inside_the_bracket(flip, share):
    assert measure.pinned_balance(pinned(1.0800, 0), pinned(1.0810, 1), flip)["share"] == pytest.approx(share)


@pytest.mark.parametrize("late, early, flip", [
    (pinned(1.0810, 1), pinned(1.0800, 0), 2e-12),
    (pinned(1.0800, 0), dict(pinned(1.0810, 1), skew=20e-12), 2e-12),
    (pinned(1.0800, 0), dict(pinned(1.0810, 1), load=580e-6), 2e-12),
    (pinned(1.0800, 0), pinned(1.0810, 1), float("nan")),
    (pinned(1.0800, 0), {"vctrl": 1.081, "skew": 0.0, "load": 588e-6}, 2e-12),
])
def test_pinned_balance_bad_input(late, early, flip):
    with pytest.raises(ValueError):
        measure.pinned_balance(late, early, flip)


def test_pinned_balance_load_from_the_line_through_every_level():
    # a bracket of 0.1 mV whose loads fell by noise, on a 500 uS line from levels 3 and 5 mV away
    late, early = dict(pinned(1.0800, 0), load=587.20e-6), dict(pinned(1.0801, 1), load=587.10e-6)
    far = [dict(pinned(1.0770, 0), load=587.15e-6 - 1.5e-6), dict(pinned(1.0850, 1), load=587.15e-6 + 2.5e-6)]
    balance = measure.pinned_balance(late, early, 2e-12, [late, early, *far])
    assert balance["conductance"] == pytest.approx(500e-6, rel=0.02)
    assert balance["load"] == pytest.approx(587.15e-6 + 500e-6 * (balance["vctrl"] - 1.0800), abs=0.03e-6)
    with pytest.raises(ValueError):
        measure.pinned_balance(late, early, 2e-12)
    with pytest.raises(ValueError):
        measure.pinned_balance(late, early, 2e-12, [late, dict(early, vctrl=1.0800)])
    with pytest.raises(ValueError):
        measure.pinned_balance(late, early, 2e-12, [far[1], dict(far[0], load=600e-6)])


def test_code_errors_known_answer():
    balance = measure.pinned_balance(pinned(1.0800, 0), pinned(1.0810, 1), 2e-12)
    # 0.7 uA below and above the load over 600 + 100 uS: 1 mV each way
    errors = measure.code_errors(balance, {63: 587.15e-6 - 0.7e-6, 64: 587.15e-6 + 0.7e-6}, 100e-6)
    assert errors[63][0] == pytest.approx(-9.25e-12 - 3e-12)
    assert errors[64][0] == pytest.approx(-9.25e-12 + 3e-12)
    assert errors[63][1] == pytest.approx(2e-12 + 40e-12)
    assert errors[64][1] == pytest.approx(2e-12 - 40e-12)
    figures = measure.edge_figures(errors[63], errors[64])
    assert figures["dither_ps"] == pytest.approx(3.0)
    assert figures["replaced_error_ps"] == pytest.approx(12.25)


def test_code_errors_dac_conductance_sign():
    balance = measure.pinned_balance(pinned(1.0800, 0), pinned(1.0810, 1), 2e-12)
    wide = measure.code_errors(balance, {1: balance["load"] + 0.6e-6}, 0.0)[1][0]
    narrow = measure.code_errors(balance, {1: balance["load"] + 0.6e-6}, 600e-6)[1][0]
    assert wide - balance["error"] == pytest.approx(3e-12)
    assert narrow - balance["error"] == pytest.approx(1.5e-12)


@pytest.mark.parametrize("currents, conductance", [({}, 0.0), ({1: float("nan")}, 0.0), ({1: 587e-6}, -700e-6)])
def test_code_errors_bad_input(currents, conductance):
    balance = measure.pinned_balance(pinned(1.0800, 0), pinned(1.0810, 1), 2e-12)
    with pytest.raises(ValueError):
        measure.code_errors(balance, currents, conductance)


# ------------------------------------------------------------------------------
# replaced-cycle terms
# ------------------------------------------------------------------------------

def term_edges(skew, mux, eighth, own_delay=150 * PS, references=6):
    """CK, SEL, PRE_CK and REFR_CK rises of a ring whose replaced edges follow
    REFR_CK by own_delay + mux, with the detector seeing the ring's unpassed
    eighth PRE_CK edge `skew` after REFR_CK and that eighth cycle `eighth`
    longer than the own cycles."""
    ck, pre, refr, sel = [], [], [], []
    replaced = 2e-9
    for _ in range(references):
        ck.append(replaced)
        own = [replaced + k * T0 for k in range(1, 8)]
        ck += own
        pre += [edge - own_delay for edge in own]
        pre_eighth = own[-1] - own_delay + T0 + eighth
        pre.append(pre_eighth)
        reference = pre_eighth - skew
        refr.append(reference)
        sel.append(own[-1] + T0 / 2)
        replaced = reference + own_delay + mux
    ck.append(replaced)
    return ck, sel, pre, refr


@pytest.mark.parametrize("skew, mux, eighth", [(0, 0, 0), (3 * PS, -20 * PS, 0), (-4 * PS, 5 * PS, 12 * PS)])
def test_replaced_terms_add_up_to_the_error(skew, mux, eighth):
    terms = measure.replaced_terms(*term_edges(skew, mux, eighth))

    assert len(terms["time"]) == 6
    assert terms["detector_skew"] == pytest.approx(skew, abs=0.01 * PS)
    assert terms["mux_difference"] == pytest.approx(mux, abs=0.01 * PS)
    assert terms["eighth_cycle"] == pytest.approx(eighth, abs=0.01 * PS)
    assert terms["own_mean"] == pytest.approx(0, abs=0.01 * PS)
    total = terms["own_mean"] + terms["eighth_cycle"] - terms["detector_skew"] + terms["mux_difference"]
    assert terms["error"] == pytest.approx(total, abs=0.01 * PS)


def test_replaced_terms_sign_of_a_late_ring():
    # a ring edge later than the reference at the detector is a positive skew
    # and shortens the replaced cycle
    terms = measure.replaced_terms(*term_edges(10 * PS, 0, 0))
    assert np.all(terms["detector_skew"] > 0)
    assert np.all(terms["error"] < 0)


# ------------------------------------------------------------------------------
# VCTRL pattern over the reference cycle
# ------------------------------------------------------------------------------

PATTERN = np.array([0.0, -4.0, -2.5, -1.0, -0.5, -3.0, -1.5, -0.5]) * 1e-3


def pattern_wave(extras=0.0, cycles=CYCLES):
    """VCTRL through every CK rise of ring_rises at PATTERN by the edge's
    place in the reference cycle, on a level that steps by 3 mV from one
    reference cycle to the next, and the SEL rises ahead of the replaced
    edges."""
    rises = ring_rises(cycles, extras=extras)
    place = np.arange(len(rises)) % 8
    level = 1.05 + 3e-3 * ((np.arange(len(rises)) // 8) % 2)
    t = np.union1d(np.arange(rises[0], rises[-1], STEP), rises)
    vctrl = np.interp(t, rises, level + PATTERN[place])
    sel_rise = rises[8::8] - 0.3 * T0
    return t, vctrl, rises, sel_rise


def test_vctrl_pattern_known_answer():
    t, vctrl, rises, sel_rise = pattern_wave(extras=14 * PS)
    pattern = measure.vctrl_pattern(t, vctrl, rises, sel_rise)

    assert pattern["cycles"] == 16
    assert pattern["deviation"] == pytest.approx(PATTERN - PATTERN.mean(), abs=1e-9)
    assert np.ptp(pattern["deviation"]) == pytest.approx(4e-3)
    assert pattern["period"][:7] == pytest.approx(np.full(7, T0 - 2 * PS), abs=1e-3 * PS)
    assert pattern["period"][7] == pytest.approx(T0 + 14 * PS, abs=1e-3 * PS)


def test_vctrl_pattern_from_a_loop_file(tmp_path):
    t, vctrl, rises, sel_rise = pattern_wave()
    grid = np.arange(0.0, t[-1], STEP)
    ck = logic(grid, np.sort(np.concatenate([rises, rises[:-1] + T0 / 2])))
    sel = logic(grid, np.concatenate([sel_rise, sel_rise + 0.6 * T0]))
    level = np.interp(grid, t, vctrl)
    path = tmp_path / "loop.dat"
    with open(path, "w") as handle:
        handle.write(" time CK SEL VCTRL\n")
        np.savetxt(handle, np.column_stack([grid, ck, sel, level]), fmt=" %.10e")

    pattern = measure.loop_vctrl_pattern(path, VDD)
    # each CK crossing sits half a ramp after the place where the wave is set
    assert pattern["deviation"] == pytest.approx(PATTERN - PATTERN.mean(), abs=0.1e-3)


def test_vctrl_pattern_needs_sixteen_whole_cycles():
    t, vctrl, rises, sel_rise = pattern_wave(cycles=15)
    with pytest.raises(ValueError, match="whole reference cycles"):
        measure.vctrl_pattern(t, vctrl, rises, sel_rise)


def test_vctrl_pattern_skips_a_cycle_without_eight_edges():
    t, vctrl, rises, sel_rise = pattern_wave(cycles=18)
    short = np.delete(rises, 8 * 3 + 4)
    pattern = measure.vctrl_pattern(t, vctrl, short, sel_rise)
    assert pattern["deviation"] == pytest.approx(PATTERN - PATTERN.mean(), abs=1e-9)
