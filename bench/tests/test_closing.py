# ------------------------------------------------------------------------------
# test_closing.py    known-answer tests of the closing bench measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import closing  # noqa: E402

T0    = 1 / 600e6
T_REF = 1 / 75e6
NS    = 1e-9


# ------------------------------------------------------------------------------
# synthetic edges
# ------------------------------------------------------------------------------

def reference(count, start=10 * NS):
    return start + T_REF * np.arange(count)


def locked_ring(ref, ratio=8, delay=0.2 * NS):
    """Eight CK edges in every reference cycle, the first just after its edge."""
    return np.concatenate([edge + delay + T0 * np.arange(ratio) for edge in ref])


# ------------------------------------------------------------------------------
# off window
# ------------------------------------------------------------------------------

def test_off_window_starts_a_period_after_off_rises():
    begin, end, fall = closing.off_window([30 * NS, 120 * NS], [45 * NS, 150 * NS], 100 * NS, T_REF)
    assert begin == pytest.approx(120 * NS + T_REF)
    assert end == pytest.approx(120 * NS + 2 * T_REF)
    assert fall == pytest.approx(150 * NS)


def test_off_window_keeps_whole_periods():
    rise = 120 * NS
    _, end, _ = closing.off_window([rise], [rise + 3.5 * T_REF], 100 * NS, T_REF)
    assert end == pytest.approx(rise + 3 * T_REF)


def test_off_window_allows_unequal_off_edge_delays():
    rise = 120 * NS
    begin, end, _ = closing.off_window([rise], [rise + 3 * T_REF - 30e-12], 100 * NS, T_REF)
    assert end - begin == pytest.approx(2 * T_REF)


def test_off_window_needs_two_periods_of_off():
    with pytest.raises(ValueError, match="two needed"):
        closing.off_window([120 * NS], [120 * NS + 1.5 * T_REF], 100 * NS, T_REF)


def test_off_window_needs_off_after_start_falls():
    with pytest.raises(ValueError, match="did not rise"):
        closing.off_window([30 * NS], [45 * NS], 100 * NS, T_REF)
    with pytest.raises(ValueError, match="did not fall"):
        closing.off_window([120 * NS], [45 * NS], 100 * NS, T_REF)


# ------------------------------------------------------------------------------
# ring frequency and power
# ------------------------------------------------------------------------------

def test_ring_frequency_of_a_free_ring():
    edges = 100 * NS + np.arange(40) / 1.4e9
    assert closing.ring_frequency(edges, 101 * NS, 120 * NS) == pytest.approx(1.4e9, rel=1e-9)


def test_ring_frequency_of_a_stopped_ring_is_zero():
    edges = 50 * NS + np.arange(10) * T0
    assert closing.ring_frequency(edges, 100 * NS, 120 * NS) == 0
    assert closing.ring_frequency([110 * NS], 100 * NS, 120 * NS) == pytest.approx(1 / (20 * NS))


def test_ring_frequency_needs_a_window():
    with pytest.raises(ValueError):
        closing.ring_frequency([1 * NS, 2 * NS], 5 * NS, 5 * NS)


def test_mean_power_over_a_ramp():
    time = np.linspace(0, 10 * NS, 101)
    current = 2e-3 * time / (10 * NS)
    assert closing.mean_power(time, current, 1.8, 2 * NS, 4 * NS) == pytest.approx(0.6e-3 * 1.8)
    assert closing.mean_power(time, current, 1.8, 6 * NS, 8 * NS) == pytest.approx(1.4e-3 * 1.8)


def test_mean_power_rejects_bad_input():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError):
        closing.mean_power(time, np.ones(11), 0.0, 2 * NS, 4 * NS)
    with pytest.raises(ValueError):
        closing.mean_power(time, np.ones(11), 1.8, 2 * NS, 12 * NS)
    with pytest.raises(ValueError):
        closing.mean_power(time, np.ones(10), 1.8, 2 * NS, 4 * NS)


# ------------------------------------------------------------------------------
# lock verdict
# ------------------------------------------------------------------------------

def test_lock_verdict_of_a_locked_run():
    ref = reference(30)
    locked, counts = closing.lock_verdict(locked_ring(ref), ref, True, ref[25] + 3 * NS)
    assert locked
    assert list(counts) == [8] * 16


def test_lock_verdict_needs_lock_and_eight_edges():
    ref = reference(30)
    ck = locked_ring(ref)
    start_fall = ref[25] + 3 * NS
    assert not closing.lock_verdict(ck, ref, False, start_fall)[0]
    missing = np.delete(ck, 8 * 15 + 3)
    locked, counts = closing.lock_verdict(missing, ref, True, start_fall)
    assert not locked
    assert sorted(counts)[0] == 7
    extra = np.sort(np.append(ck, ref[20] + 0.5 * NS))
    assert not closing.lock_verdict(extra, ref, True, start_fall)[0]


def test_lock_verdict_judges_only_the_last_cycles():
    ref = reference(30)
    ck = np.delete(locked_ring(ref), 8 * 2 + 3)
    assert closing.lock_verdict(ck, ref, True, ref[25] + 3 * NS)[0]


def test_lock_verdict_needs_enough_cycles():
    ref = reference(10)
    with pytest.raises(ValueError, match="needed"):
        closing.lock_verdict(locked_ring(ref), ref, True, ref[-1] + 1 * NS)


# ------------------------------------------------------------------------------
# closing error
# ------------------------------------------------------------------------------

def test_closing_error_of_a_clean_lock_is_zero():
    ref = reference(30)
    assert closing.closing_error_pct(locked_ring(ref), ref, ref[25] + 3 * NS, T0) == pytest.approx(0, abs=1e-6)


def test_closing_error_picks_the_worst_period_in_the_window():
    ref = reference(30)
    ck = locked_ring(ref)
    for late, early in ((0.10, 0.05), (0.05, 0.10)):
        shifted = ck.copy()
        shifted[8 * 15 + 4:] += late * T0
        shifted[8 * 18 + 2:] -= early * T0
        error = closing.closing_error_pct(np.sort(shifted), ref, ref[25] + 3 * NS, T0)
        assert error == pytest.approx(100 * max(late, early), rel=1e-6)


def test_closing_error_ignores_cycles_before_the_window():
    ref = reference(30)
    ck = locked_ring(ref)
    ck[8 * 3 + 4:] += 0.2 * T0
    assert closing.closing_error_pct(ck, ref, ref[25] + 3 * NS, T0) == pytest.approx(0, abs=1e-6)


def test_closing_error_needs_enough_cycles():
    ref = reference(12)
    with pytest.raises(ValueError):
        closing.closing_error_pct(locked_ring(ref), ref, ref[-1] + 1 * NS, T0)


# ------------------------------------------------------------------------------
# combined figures
# ------------------------------------------------------------------------------

def run(ring, power, wake, closing_error, locked, replaced=10.0):
    return {"off_ring_mhz": ring, "off_supply_uw": power, "wake_error_pct": wake,
            "closing_error_pct": closing_error, "replaced_error_ps": replaced, "locked": locked}


def test_combine_takes_the_worst_in_either_order():
    first, second = run(1400.0, 900.0, 0.5, 2.0, 1, 12.0), run(1300.0, 950.0, 3.0, 1.0, 0, 20.0)
    for runs in ([first, second], [second, first]):
        figures = closing.combine(runs)
        assert figures == {"off_ring_mhz": 1400.0, "off_supply_uw": 950.0, "wake_error_pct": 3.0,
                           "closing_error_pct": 2.0, "replaced_error_ps": 20.0, "locked": 0, "locked_runs": 1,
                           "period_error_pct": 2.0, "replaced_cycle_ps": 20.0}


def test_combine_counts_short_runs_in_locked_only():
    full, short = run(0.0, 500.0, 4.0, 0.5, 1), {"locked": 0}
    for runs in ([full, short], [short, full]):
        figures = closing.combine(runs)
        assert figures["locked"] == 0 and figures["locked_runs"] == 1
        assert figures["closing_error_pct"] == 0.5


def test_combine_takes_the_worse_start():
    preset = run(0.0, 500.0, 4.0, 0.9, 1, 14.0)
    free = {"locked": 0, "closing_error_pct": 1.5, "replaced_error_ps": 8.0, "ring_mhz": 600.0}
    figures = closing.combine([preset], free)
    assert figures["locked"] == 1 and figures["free_locked"] == 0
    assert figures["free_closing_error_pct"] == 1.5 and figures["free_replaced_error_ps"] == 8.0
    assert figures["free_ring_mhz"] == 600.0
    assert figures["period_error_pct"] == 1.5 and figures["replaced_cycle_ps"] == 14.0


def test_combine_needs_runs():
    with pytest.raises(ValueError):
        closing.combine([])
    with pytest.raises(ValueError, match="off-state"):
        closing.combine([{"locked": 1}])


# ------------------------------------------------------------------------------
# replaced cycles
# ------------------------------------------------------------------------------

def replaced_ring(ref, errors, delay=1.6 * NS):
    """Eight CK edges in every reference cycle, the replaced one `delay` after
    its reference edge, the seven own cycles equal, and the replaced cycle of
    cycle k longer than T0 by errors[k]; SEL rises 1 ns before each replaced
    edge."""
    ck, sel = [], []
    for index, edge in enumerate(ref[:-1]):
        replaced = edge + delay
        own = (T_REF - T0 - errors[index + 1]) / 7 if index + 1 < len(errors) else T0
        ck += list(replaced + own * np.arange(8))
        sel.append(replaced - NS)
    return np.array(ck), np.array(sel)


def test_replaced_error_reads_the_judged_cycles():
    ref = reference(30)
    errors = np.zeros(30)
    errors[9:25] = np.linspace(-5, 10, 16) * 1e-12
    errors[5], errors[25] = 200e-12, 300e-12
    ck, sel = replaced_ring(ref, errors)
    start_fall = ref[25] + 3 * NS
    times, errors, _, _ = closing.measure.replaced_cycles(ck, sel, T0)
    judged, worst = closing.replaced_error_ps(times, errors, ref, start_fall)
    assert len(judged) == 16
    assert worst == pytest.approx(10, abs=0.01)
    assert judged[0] == pytest.approx(-5, abs=0.01) and judged[-1] == pytest.approx(10, abs=0.01)


def test_replaced_error_needs_enough_cycles():
    ref = reference(30)
    ck, sel = replaced_ring(ref, np.zeros(30))
    times, errors, _, _ = closing.measure.replaced_cycles(ck, sel, T0)
    with pytest.raises(ValueError):
        closing.replaced_error_ps(times, errors, ref, ref[10] + 3 * NS)
    short_times, short_errors, _, _ = closing.measure.replaced_cycles(ck, sel[:5], T0)
    with pytest.raises(ValueError, match="replaced edges"):
        closing.replaced_error_ps(short_times, short_errors, ref, ref[25] + 3 * NS)


# ------------------------------------------------------------------------------
# short runs
# ------------------------------------------------------------------------------

def test_short_verdict_of_eight_edges_a_cycle():
    ref = T_REF * np.arange(12)
    ck = T0 * np.arange(8 * 11) + 0.2e-9
    eight, counts = closing.short_verdict(ck, ref)
    assert eight and list(counts) == [8] * 8


def test_short_verdict_judges_only_the_last_cycles():
    ref = T_REF * np.arange(12)
    ck = T0 * np.arange(8 * 11) + 0.2e-9
    early = np.concatenate([ck[ck < ref[2]], [ref[2] + 0.05e-9], ck[ck >= ref[2]]])
    assert closing.short_verdict(early, ref)[0]
    late = np.concatenate([ck[ck < ref[9]], ck[ck > ref[9] + 2 * T0]])
    eight, counts = closing.short_verdict(late, ref)
    assert not eight and counts[6] == 6


def test_short_verdict_needs_enough_cycles():
    with pytest.raises(ValueError):
        closing.short_verdict(T0 * np.arange(40), T_REF * np.arange(5))


def test_count_windows_split_a_locked_cycle_evenly():
    # Replaced edge 1.6 ns after each source edge, and the seventh own edge
    # 0.05 ns before the next source edge in even cycles and 0.02 ns after it
    # in odd ones.
    ref = T_REF * np.arange(12)
    ck = []
    for index, edge in enumerate(ref[:-1]):
        last = ref[index + 1] + (0.02e-9 if index % 2 else -0.05e-9)
        ck += list(edge + 1.6e-9 + np.arange(8) * (last - edge - 1.6e-9) / 7)
    ck = np.array(ck)
    assert not closing.short_verdict(ck, ref)[0]
    eight, counts = closing.short_verdict(ck, closing.count_windows(ref))
    assert eight and list(counts) == [8] * 8
    assert closing.count_windows([1.0e-9])[0] == pytest.approx(1.0e-9 + closing.COUNT_SHIFT)
