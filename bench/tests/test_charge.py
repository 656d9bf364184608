# ------------------------------------------------------------------------------
# test_charge.py    known-answer tests of the charge run measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

T0 = 1 / 600e6
NS = 1e-9


# ------------------------------------------------------------------------------
# window integrals and means
# ------------------------------------------------------------------------------

def test_window_integral_of_a_ramp():
    t = np.linspace(0, 10 * NS, 1001)
    current = 1e-4 * t / (10 * NS)                      # 0 to 100 uA
    starts = [2 * NS, 4 * NS, 9 * NS]
    charge = measure.window_integrals(t, current, starts)
    expected = [1e-4 / (10 * NS) * (b * b - a * a) / 2 for a, b in zip(starts[:-1], starts[1:])]
    assert charge == pytest.approx(expected, rel=1e-9)


def test_window_ends_off_the_grid():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.window_integrals(t, values, [0.5, 1.5]) == pytest.approx([0.25])
    assert measure.window_means(t, values, [0.5, 2.5]) == pytest.approx([1.0])


def test_window_means_step():
    t = np.linspace(0, 4, 401)
    values = np.where(t < 2, 1.0, 3.0)
    means = measure.window_means(t, values, [0.0, 1.0, 3.0, 4.0])
    assert means[0] == pytest.approx(1.0)
    assert means[1] == pytest.approx(2.0, abs=0.01)
    assert means[2] == pytest.approx(3.0)


@pytest.mark.parametrize("starts", [[1.0], [2.0, 1.0], [0.0, 5.0], [0.0, np.nan]])
def test_bad_windows_fail(starts):
    t = np.linspace(0, 4, 41)
    with pytest.raises(ValueError):
        measure.window_integrals(t, np.ones_like(t), starts)


def test_garbled_values_fail():
    t = np.linspace(0, 4, 41)
    values = np.ones_like(t)
    values[5] = np.nan
    with pytest.raises(ValueError):
        measure.window_integrals(t, values, [0.0, 1.0])
    with pytest.raises(ValueError):
        measure.window_integrals(t, np.ones(40), [0.0, 1.0])


def test_window_counts_end_included():
    counts = measure.window_counts([1.0, 2.0, 2.5, 3.0, 7.0], [1.0, 3.0, 5.0])
    assert list(counts) == [3, 0]


# ------------------------------------------------------------------------------
# replaced waits
# ------------------------------------------------------------------------------

def ring(waits, period=T0, start=1 * NS):
    """CK rises with a replaced edge every eighth one, late by its wait, and
    the SEL rise half a period ahead of each replaced edge."""
    rises, sels = [start], []
    for wait in waits:
        for _ in range(7):
            rises.append(rises[-1] + period)
        sels.append(rises[-1] + period / 2)
        rises.append(rises[-1] + period + wait)
    return np.array(rises), np.array(sels)


def test_waits_known():
    rises, sels = ring([2 * NS, 0.0, 4 * NS])
    times, waits = measure.replaced_waits(rises, sels)
    assert waits == pytest.approx([2 * NS, 0.0, 4 * NS], abs=1e-15)
    assert times == pytest.approx(rises[[8, 16, 24]])


def test_wait_not_taken_from_a_slow_ring():
    # A ring twice as slow with no wait reads no wait, not a period.
    rises, sels = ring([0.0, 0.0], period=2 * T0)
    assert measure.replaced_waits(rises, sels)[1] == pytest.approx([0.0, 0.0], abs=1e-15)


def test_wait_skips_an_edge_without_history():
    rises, sels = ring([1 * NS, 3 * NS])
    times, waits = measure.replaced_waits(rises, np.concatenate(([rises[2] - 1e-12], sels)))
    assert waits == pytest.approx([1 * NS, 3 * NS], abs=1e-15)


def test_waits_disordered_edges_fail():
    rises, sels = ring([1 * NS])
    with pytest.raises(ValueError):
        measure.replaced_waits(rises[::-1], sels)


# ------------------------------------------------------------------------------
# ring charge from Q(V)
# ------------------------------------------------------------------------------

def test_ring_charge_counts_cycles_at_their_level():
    t = np.linspace(0, 20 * NS, 20001)
    vctrl = np.where(t < 10 * NS, 1.0, 1.2)
    ck = np.arange(0.5, 20, 1.0) * NS                    # 20 rises, one a nanosecond
    charge = measure.ring_charge(t, vctrl, ck, [0.0, 10 * NS, 20 * NS], lambda v: v * 1e-12)
    # cycles ending at 1.5 .. 9.5 ns lie at 1.0 V, the one ending at 10.5 ns straddles
    assert charge[0] == pytest.approx(9 * 1.0e-12, rel=1e-6)
    assert charge[1] == pytest.approx(1.1e-12 + 9 * 1.2e-12, rel=1e-3)


def test_ring_charge_sign_of_level():
    t = np.linspace(0, 4 * NS, 401)
    ck = np.arange(0.5, 4, 1.0) * NS
    low = measure.ring_charge(t, np.full_like(t, 1.0), ck, [0.0, 4 * NS], lambda v: v * 1e-12)
    high = measure.ring_charge(t, np.full_like(t, 2.0), ck, [0.0, 4 * NS], lambda v: v * 1e-12)
    assert high[0] == pytest.approx(2 * low[0])


def test_ring_charge_needs_edges():
    t = np.linspace(0, 4 * NS, 401)
    with pytest.raises(ValueError):
        measure.ring_charge(t, np.ones_like(t), [1 * NS], [0.0, 4 * NS], lambda v: 1e-12)


# ------------------------------------------------------------------------------
# current move
# ------------------------------------------------------------------------------

def test_move_known():
    assert measure.move_pct([99.0, 101.0, 100.0]) == pytest.approx(2.0)


def test_move_both_orders():
    values = [600.0, 603.0, 598.0, 601.0]
    assert measure.move_pct(values) == pytest.approx(5 / 600.5 * 100)
    assert measure.move_pct(values[::-1]) == pytest.approx(measure.move_pct(values))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan], [-1.0, -2.0], [[1.0, 2.0]]])
def test_move_garbled_fails(values):
    with pytest.raises(ValueError):
        measure.move_pct(values)


# ------------------------------------------------------------------------------
# channel current less the output capacitance's charge
# ------------------------------------------------------------------------------

def test_channel_removes_displacement():
    t = np.linspace(0, 20 * NS, 20001)
    vctrl = 1.0 + 0.1 * np.exp(-t / (3 * NS))           # falls back after a wait
    capacitance = 1.3e-12
    port = 500e-6 - capacitance * np.gradient(vctrl, t)
    starts = [1 * NS, 5 * NS, 12 * NS]
    assert measure.channel_means(t, port, vctrl, starts, capacitance) == pytest.approx([500e-6, 500e-6], rel=1e-4)
    raw = measure.window_means(t, port, starts)
    assert raw[0] > 500e-6 * 1.01                      # the port reads high while VCTRL falls


def test_channel_sign_of_capacitance():
    t = np.linspace(0, 10 * NS, 1001)
    vctrl = 1.0 + 0.1 * t / (10 * NS)                   # rises 0.1 V
    port = np.full_like(t, 400e-6)
    means = measure.channel_means(t, port, vctrl, [0.0, 10 * NS], 1e-12)
    assert means[0] == pytest.approx(400e-6 + 1e-12 * 0.1 / (10 * NS))


@pytest.mark.parametrize("capacitance", [-1e-12, np.nan])
def test_channel_bad_capacitance_fails(capacitance):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ValueError):
        measure.channel_means(t, np.ones_like(t), np.ones_like(t), [0.0, 10 * NS], capacitance)
