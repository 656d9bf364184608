# ------------------------------------------------------------------------------
# test_mdll_bench.py    tests of the bench script's measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import mdll_bench  # noqa: E402
from synthetic import RAMP, STEP, VDD, logic  # noqa: E402

T0    = 1 / 600e6
T_REF = 1 / 75e6
UA    = 1e-6
MHZ   = 1e6


# ------------------------------------------------------------------------------
# synthetic waveforms
# ------------------------------------------------------------------------------



def clock(grid, rises):
    """Clock rising at the given times and falling halfway to the next rise."""
    rises = np.asarray(rises)
    falls = (rises[:-1] + rises[1:]) / 2
    return logic(grid, np.concatenate([rises, falls]))


def write_wrdata(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt=" %.10e", delimiter=" ")
    return path


def regular(first, period, stop):
    return np.arange(first, stop, period)


def write_ring(path, ck_rises, ref_rises, vctrl, stop=50e-9):
    """wrdata file of CK, REF_CK and VCTRL, with VCTRL a function of time."""
    grid = np.arange(0.0, stop, STEP)
    return write_wrdata(path, ["time", "ck", "ref_ck", "vctrl"],
                        [grid, clock(grid, ck_rises), clock(grid, ref_rises), vctrl(grid)])


def window(ref_rises, settle=15e-9, periods=2):
    after = ref_rises[ref_rises > settle]
    return after[0], after[periods]


# ------------------------------------------------------------------------------
# ring frequency and VCTRL
# ------------------------------------------------------------------------------

REF_RISES = regular(2e-9, T_REF, 50e-9)


@pytest.mark.parametrize("frequency", [600e6, 550e6])
def test_ring_frequency(tmp_path, frequency):
    path = write_ring(tmp_path / "ring.dat", regular(0.37e-9, 1 / frequency, 50e-9),
                      REF_RISES, lambda time: np.full_like(time, 0.95))
    measured, vctrl = mdll_bench.ring_point(path, VDD)

    # one edge more or less in the 16 cycles is 6 %, and counting both edges doubles it
    assert measured == pytest.approx(frequency, rel=1e-4)
    assert vctrl == pytest.approx(0.95, abs=1e-9)


@pytest.mark.parametrize("delay", [0.2e-9, 0.2e-9 + 3.5 * T0, 8 * T0 - 0.1e-9])
def test_ring_frequency_with_long_cycle(tmp_path, delay):
    # The reference period is made 8 * T0 + 100 ps, so each reference period
    # holds exactly one long cycle and seven of T0 whatever the phase.
    period = 8 * T0 + 100e-12
    ref_rises = regular(2e-9, period, 50e-9)
    offsets = np.concatenate([[0.0], np.arange(1, 8) * T0 + 100e-12])
    ck_rises = np.sort(np.concatenate([ref + delay + offsets for ref in ref_rises]))
    ck_rises = ck_rises[ck_rises < 49e-9]
    path = write_ring(tmp_path / "ring.dat", ck_rises, ref_rises,
                      lambda time: np.full_like(time, 0.9))

    start, stop = window(ref_rises)
    count = np.count_nonzero((ck_rises > start) & (ck_rises <= stop))
    expected = count / (stop - start)
    assert count == 16
    assert abs(expected / 600e6 - 1) > 5e-3

    measured, _ = mdll_bench.ring_point(path, VDD)
    assert measured == pytest.approx(expected, rel=1e-4)


def test_ring_vctrl_ramp(tmp_path):
    def ramp(time):
        return 0.6 + 1e7 * time

    path = write_ring(tmp_path / "ring.dat", regular(0.37e-9, T0, 50e-9), REF_RISES, ramp)
    _, vctrl = mdll_bench.ring_point(path, VDD)

    # mean over the two reference periods, not the whole record
    start, stop = window(REF_RISES)
    assert vctrl == pytest.approx(ramp((start + stop) / 2), abs=2e-4)


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "0.9V"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_vctrl(path):
    lines = [line.split()[:3] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")


@pytest.mark.parametrize("case, error, message", [
    ("missing file",   ValueError,                 "not found"),
    ("missing column", ValueError,                 "vctrl"),
    ("garbled number", ValueError,                 "unparsable"),
    ("short record",   mdll_bench.SimulationError, "fewer than 3 reference edges"),
    ("ring stops",     mdll_bench.SimulationError, "stopped"),
])
def test_ring_point_raises(tmp_path, case, error, message):
    path = tmp_path / "ring.dat"
    ck_stop = 30e-9 if case == "ring stops" else 50e-9
    record = 35e-9 if case == "short record" else 50e-9
    write_ring(path, regular(0.37e-9, T0, ck_stop), REF_RISES[REF_RISES < record],
               lambda time: np.full_like(time, 0.9), stop=record)
    if case == "missing file":
        path.unlink()
    elif case == "missing column":
        drop_vctrl(path)
    elif case == "garbled number":
        garble(path)

    with pytest.raises(error, match=message) as caught:
        mdll_bench.ring_point(path, VDD)
    assert caught.type is error


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------

def linear_ring(vctrl=np.linspace(0.5, 1.1, 7)):
    """Ring with I = 400 uA/V * (V - 0.4) and f = 1.5 GHz/V * (V - 0.4)."""
    return np.column_stack([400 * UA * (vctrl - 0.4), vctrl, 1.5e9 * (vctrl - 0.4)])


def dac_table(static, unit, lsb, vctrl=(0.5, 0.8, 1.1)):
    vctrl = np.asarray(vctrl)
    return np.column_stack([vctrl, static(vctrl), np.full_like(vctrl, unit),
                            np.full_like(vctrl, lsb)])


def test_dac_current_interpolates():
    table = np.array([[0.7, 10 * UA, 1 * UA, 0.1 * UA],
                      [0.9, 20 * UA, 3 * UA, 0.2 * UA]])

    # at 0.8 V: 15 uA static, 2 uA unit, 0.15 uA LSB
    assert mdll_bench.dac_current(table, 3, 10, 0.8) == pytest.approx(22.5 * UA, rel=1e-12)
    assert mdll_bench.dac_current(table, 10, 3, 0.8) == pytest.approx(35.45 * UA, rel=1e-12)


@pytest.mark.parametrize("static, vctrl, frequency", [
    # 30 + 100 + 6.4 = 136.4 uA = 400 uA/V * (V - 0.4)
    (lambda v: np.full_like(v, 30 * UA), 0.741, 511.5e6),
    # 60 - 25 V + 106.4 = 400 (V - 0.4), all in uA
    (lambda v: (60 - 25 * v) * UA, 0.768, 552e6),
])
def test_operating_point(static, vctrl, frequency):
    table = dac_table(static, 2 * UA, 0.1 * UA)
    point = mdll_bench.operating_point(linear_ring(), table, 50, 64)
    assert point[1] == pytest.approx(vctrl, abs=1e-9)
    assert point[0] == pytest.approx(frequency, rel=1e-9)


@pytest.mark.parametrize("coarse, fine", [(0, 0), (127, 127)])
def test_operating_point_outside_ring(coarse, fine):
    # the ring covers 40 to 280 uA, the DAC 30 to 296.7 uA
    table = dac_table(lambda v: np.full_like(v, 30 * UA), 2 * UA, 0.1 * UA)
    assert mdll_bench.operating_point(linear_ring(), table, coarse, fine) is None


# ------------------------------------------------------------------------------
# coarse bands
# ------------------------------------------------------------------------------

def kinked_ring(slopes):
    """Ring f(I) of 8 MHz/uA up to 15.5 uA, then the two given slopes, kink at 130.5 uA.

    With 10 uA static, 1 uA per coarse code and 1.5 uA of fine range, every
    band overlaps its neighbour by 1/3, except band 5 and band 120, which hold
    the kinks.
    """
    current = np.array([5, 15.5, 130.5, 145])
    middle, top = slopes
    frequency = np.array([40, 124, 124 + 115 * middle, 124 + 115 * middle + 14.5 * top])
    return np.column_stack([current * UA, 0.3 + current / 200, frequency * MHZ])


BAND_DAC = np.array([[0.3, 10 * UA, 1 * UA, 1.5 * UA / 127],
                     [1.1, 10 * UA, 1 * UA, 1.5 * UA / 127]])


@pytest.mark.parametrize("slopes, fmax, overlap, worst", [
    # band 5 spans 120 to 128 MHz and band 6 starts at 126 MHz (band 120 at 582, 587.2 and 585.6)
    ((4.0, 3.2), 609.6, 100 * 2 / 8, 5),
    # band 5 spans 120 to 130.4 MHz and band 6 starts at 127.2 MHz (band 120 at 856.8, 863.84 and 861.92)
    ((6.4, 3.84), 890.72, 100 * 1.92 / 7.04, 120),
])
def test_band_figures(slopes, fmax, overlap, worst):
    figures = mdll_bench.band_figures(BAND_DAC, kinked_ring(slopes))
    assert figures["fmin_mhz"] == pytest.approx(80, abs=1e-6)
    assert figures["fmax_mhz"] == pytest.approx(fmax, abs=1e-6)
    assert figures["overlap_pct"] == pytest.approx(overlap, abs=1e-6)
    assert figures["overlap_worst_code"] == worst


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------

RESTORE = ".subckt ring_restore INP INN OUT VSUP VSS\nM1 OUT INP VSS VSS nfet W=1\n.ends ring_restore\n"
DCO     = ".subckt dco VCTRL OUT VSUP VSS\nXr a b OUT VSUP VSS ring_restore\n.ends dco\n"


def test_single_definitions_keeps_one_copy(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text("* cells\n" + RESTORE + DCO + RESTORE)
    text = mdll_bench.single_definitions(source, tmp_path / "once.spice").read_text()
    assert text == "* cells\n" + RESTORE + DCO


def test_single_definitions_rejects_different_bodies(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(RESTORE + DCO + RESTORE.replace("W=1", "W=2"))
    with pytest.raises(SystemExit, match="ring_restore"):
        mdll_bench.single_definitions(source, tmp_path / "once.spice")


def test_model_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    replica = ".subckt dco_replica IN OUT VSS\nR1 IN OUT 1k\n.ends dco_replica\n"
    netlist.write_text(RESTORE + DCO + replica)
    corner = SimpleNamespace(netlist=netlist, folder=tmp_path)

    path = mdll_bench.model_netlist(corner, ["dco"])
    text = path.read_text()
    assert path.name == "netlist_model_dco.spice"
    assert "Xr a b OUT" not in text
    assert text.count(".subckt dco VCTRL SEL") == 1
    assert ".ends dco\n" in text
    assert ".subckt dco_model " not in text

    # names that only begin with the block's name are left alone
    assert replica in text
    assert ".subckt dco_model_stage" in text
    assert RESTORE in text


# ------------------------------------------------------------------------------
# supply current and code bits
# ------------------------------------------------------------------------------

def write_supply(path, rises, current):
    grid = np.arange(0.0, rises[-1] + 5e-9, STEP)
    return write_wrdata(path, ["time", "ref_ck", "i(vdd)"],
                        [grid, clock(grid, rises), current(grid)])


def test_supply_current_constant(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rises = regular(2e-9, T_REF, 2e-9 + 23.5 * T_REF)
    path = write_supply(tmp_path / "loop.dat", rises, lambda time: np.full_like(time, -1e-3))
    assert mdll_bench.supply_current(path) == pytest.approx(1e-3, rel=1e-9)


def test_supply_current_uses_last_sixteen_cycles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rises = regular(2e-9, T_REF, 2e-9 + 23.5 * T_REF)

    # 3 mA until 2 ns before the window, 7 mA from 1 ns after its end
    steps = [rises[-17] - 2e-9, rises[-1] + 1e-9]

    def current(time):
        return np.interp(time, [steps[0], steps[0] + RAMP, steps[1], steps[1] + RAMP],
                         [-3e-3, -1e-3, -1e-3, -7e-3])

    path = write_supply(tmp_path / "loop.dat", rises, current)
    assert mdll_bench.supply_current(path) == pytest.approx(1e-3, rel=1e-6)


def test_supply_current_too_few_cycles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rises = regular(2e-9, T_REF, 2e-9 + 15.5 * T_REF)
    path = write_supply(tmp_path / "loop.dat", rises, lambda time: np.full_like(time, -1e-3))
    with pytest.raises(mdll_bench.SimulationError, match="too few"):
        mdll_bench.supply_current(path)


def test_bits_lsb_first():
    assert mdll_bench.bits("dofs", 0b10110, 5) == {
        "dofs0": 0, "dofs1": 1, "dofs2": 1, "dofs3": 0, "dofs4": 1}
