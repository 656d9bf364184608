# ------------------------------------------------------------------------------
# test_benches.py    tests of the benches' measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import dco  # noqa: E402
import edge  # noqa: E402
import erl_timing  # noqa: E402
import loop  # noqa: E402
import ring_top  # noqa: E402
from synthetic import RAMP, STEP, VDD, logic  # noqa: E402

T0    = 1 / 600e6
T_REF = 1 / 75e6
UA    = 1e-6
MHZ   = 1e6
PS    = 1e-12
R_L   = 2.5e3               # VCTRL load of the synthetic ring records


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


def write_ring(path, ck_rises, ref_rises, vctrl, stop=50e-9, sign=1):
    """wrdata file of CK, REF_CK, VCTRL and the R_L current, with VCTRL a
    function of time and the current VCTRL / R_L times sign."""
    grid = np.arange(0.0, stop, STEP)
    return write_wrdata(path, ["time", "ck", "ref_ck", "vctrl", "i(vrl)"],
                        [grid, clock(grid, ck_rises), clock(grid, ref_rises), vctrl(grid),
                         sign * vctrl(grid) / R_L])


def window(ref_rises, settle=15e-9, periods=2):
    after = ref_rises[ref_rises > settle]
    return after[0], after[periods]


# ------------------------------------------------------------------------------
# ring frequency, VCTRL and R_L current
# ------------------------------------------------------------------------------

REF_RISES = regular(2e-9, T_REF, 50e-9)


@pytest.mark.parametrize("frequency", [600e6, 550e6])
def test_ring_frequency(tmp_path, frequency):
    path = write_ring(tmp_path / "ring.dat", regular(0.37e-9, 1 / frequency, 50e-9),
                      REF_RISES, lambda time: np.full_like(time, 0.95))
    measured, vctrl, load = common.ring_point(path, VDD)

    # one edge more or less in the 16 cycles is 6 %, and counting both edges doubles it
    assert measured == pytest.approx(frequency, rel=1e-4)
    assert vctrl == pytest.approx(0.95, abs=1e-9)
    assert load == pytest.approx(380 * UA, rel=1e-9)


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

    measured, _, _ = common.ring_point(path, VDD)
    assert measured == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_vctrl_ramp(tmp_path, sign):
    def ramp(time):
        return 0.6 + 1e7 * time

    path = write_ring(tmp_path / "ring.dat", regular(0.37e-9, T0, 50e-9), REF_RISES, ramp, sign=sign)
    _, vctrl, load = common.ring_point(path, VDD)

    # Means over the two reference periods, not the whole record, which
    # would read 37 mV and 15 uA low. The current's sign depends only on the
    # orientation of the source.
    start, stop = window(REF_RISES)
    middle = ramp((start + stop) / 2)
    assert vctrl == pytest.approx(middle, abs=2e-4)
    assert load == pytest.approx(middle / R_L, rel=2e-4)


def garble(path):
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "0.9V"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index(name)
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in rows) + "\n")


@pytest.mark.parametrize("case, error, message", [
    ("missing file",   ValueError,                 "not found"),
    ("no vctrl",       ValueError,                 "'vctrl'"),
    ("no R_L current", ValueError,                 r"'i\(vrl\)'"),
    ("garbled number", ValueError,                 "unparsable"),
    ("short record",   common.SimulationError, "fewer than 3 reference edges"),
    ("ring stops",     common.SimulationError, "stopped"),
])
def test_ring_point_raises(tmp_path, case, error, message):
    path = tmp_path / "ring.dat"
    ck_stop = 30e-9 if case == "ring stops" else 50e-9
    record = 35e-9 if case == "short record" else 50e-9
    write_ring(path, regular(0.37e-9, T0, ck_stop), REF_RISES[REF_RISES < record],
               lambda time: np.full_like(time, 0.9), stop=record)
    if case == "missing file":
        path.unlink()
    elif case == "no vctrl":
        drop_column(path, "vctrl")
    elif case == "no R_L current":
        drop_column(path, "i(vrl)")
    elif case == "garbled number":
        garble(path)

    with pytest.raises(error, match=message) as caught:
        common.ring_point(path, VDD)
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
    assert common.dac_current(table, 3, 10, 0.8) == pytest.approx(22.5 * UA, rel=1e-12)
    assert common.dac_current(table, 10, 3, 0.8) == pytest.approx(35.45 * UA, rel=1e-12)


@pytest.mark.parametrize("static, vctrl, frequency", [
    # 30 + 100 + 6.4 = 136.4 uA = 400 uA/V * (V - 0.4)
    (lambda v: np.full_like(v, 30 * UA), 0.741, 511.5e6),
    # 60 - 25 V + 106.4 = 400 (V - 0.4), all in uA
    (lambda v: (60 - 25 * v) * UA, 0.768, 552e6),
])
def test_operating_point(static, vctrl, frequency):
    table = dac_table(static, 2 * UA, 0.1 * UA)
    point = common.operating_point(linear_ring(), table, 50, 64)
    assert point[1] == pytest.approx(vctrl, abs=1e-9)
    assert point[0] == pytest.approx(frequency, rel=1e-9)


@pytest.mark.parametrize("coarse, fine", [(0, 0), (127, 127)])
def test_operating_point_outside_ring(coarse, fine):
    # the ring covers 40 to 280 uA, the DAC 30 to 296.7 uA
    table = dac_table(lambda v: np.full_like(v, 30 * UA), 2 * UA, 0.1 * UA)
    assert common.operating_point(linear_ring(), table, coarse, fine) is None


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
    figures = dco.band_figures(BAND_DAC, kinked_ring(slopes))
    assert figures["fmin_mhz"] == pytest.approx(80, abs=1e-6)
    assert figures["fmax_mhz"] == pytest.approx(fmax, abs=1e-6)
    assert figures["overlap_pct"] == pytest.approx(overlap, abs=1e-6)
    assert figures["overlap_worst_code"] == worst


def driven_runs(monkeypatch, frequencies, settle=0.2e-3):
    """dco.driven_point replaced by a table of frequencies in MHz, each code's
    VCTRL change being settle, with the codes asked for recorded."""
    asked = []

    def driven_point(corner, table, ring, coarse, fine):
        asked.append((coarse, fine))
        return frequencies[coarse, fine] * MHZ, settle

    monkeypatch.setattr(dco, "driven_point", driven_point)
    return asked


def test_driven_bands(monkeypatch):
    # band 40 spans 660 to 680 MHz and band 41 starts at 671 MHz: 9 of 20 MHz overlap
    asked = driven_runs(monkeypatch, {(0, 0): 250, (127, 127): 990, (40, 0): 660, (40, 127): 680,
                                      (41, 0): 671, (41, 127): 695, (39, 127): 668})
    figures = dco.driven_bands(None, None, None, 40)
    assert sorted(asked) == [(0, 0), (40, 0), (40, 127), (41, 0), (127, 127)]
    assert figures["fmin_mhz"] == pytest.approx(250)
    assert figures["fmax_mhz"] == pytest.approx(990)
    assert figures["overlap_pct"] == pytest.approx(45)
    assert figures["driven_settle_mv"] == pytest.approx(0.2)


def test_driven_bands_lowest_band_shares_fmin(monkeypatch):
    asked = driven_runs(monkeypatch, {(0, 0): 250, (127, 127): 990, (0, 127): 262, (1, 0): 258})
    assert dco.driven_bands(None, None, None, 0)["overlap_pct"] == pytest.approx(100 * 4 / 12)
    assert sorted(asked) == [(0, 0), (0, 127), (1, 0), (127, 127)]


def test_driven_bands_unsettled_vctrl_fails(monkeypatch):
    driven_runs(monkeypatch, {(0, 0): 250, (127, 127): 990, (40, 0): 660, (40, 127): 680, (41, 0): 671},
                settle=1.5e-3)
    with pytest.raises(common.SimulationError, match="no driven code ran and settled"):
        dco.driven_bands(None, None, None, 40)


# ------------------------------------------------------------------------------
# VCTRL conductance and pole
# ------------------------------------------------------------------------------

# Uneven steps as from a geometric current sweep. The target's VCTRL (0.8 V)
# lies between two inner points, where np.gradient is exact for a quadratic.
RING_VCTRL = np.array([0.5, 0.6, 0.72, 0.78, 0.86, 0.95, 1.1])

CAPACITANCE = {"c_dac_low_pf": 0.3, "c_coarse_unit_ff": 12.0, "c_fine_lsb_ff": 0.5,
               "c_vctrl_cap_pf": 2.0, "c_ring_pf": 0.15}


def charge_ring(charge, slope, load, vctrl=RING_VCTRL):
    """Ring rows with f = 1.5 GHz/V * (V - 0.4), a charge per cycle of
    charge + slope * V, an R_L of `load` and I = f Q + V / R_L."""
    frequency = 1.5e9 * (vctrl - 0.4)
    current = frequency * (charge + slope * vctrl) + vctrl / load
    return np.column_stack([current, vctrl, frequency, vctrl / load])


@pytest.mark.parametrize("charge, slope, load, g_free, g_lock", [
    # K (a + 2 b V - b V0) + 1/R = 810 + 50 uS, and 600 MHz * b + 1/R = 120 + 50 uS
    (0.3e-12, 0.2e-12, 20e3, 860, 170),
    # charge falling with VCTRL: 660 + 250 uS, and -30 + 250 uS
    (0.5e-12, -0.05e-12, 4e3, 910, 220),
])
@pytest.mark.parametrize("coarse, fine, c_v", [
    # 0.3 + 0.54 + 0.035 + 2 + 0.15 pF, and with the codes swapped 0.3 + 0.84 + 0.0225 + 2 + 0.15 pF
    (45, 70, 3.025),
    (70, 45, 3.3125),
])
def test_vctrl_conductance(charge, slope, load, g_free, g_lock, coarse, fine, c_v):
    figures = common.vctrl_conductance(charge_ring(charge, slope, load), CAPACITANCE, coarse, fine)

    assert figures["vctrl_lock_v"] == pytest.approx(0.8, abs=1e-9)
    assert figures["g_free_us"] == pytest.approx(g_free, rel=1e-9)
    assert figures["g_lock_us"] == pytest.approx(g_lock, rel=1e-9)
    assert figures["g_load_us"] == pytest.approx(1e6 / load, rel=1e-9)
    assert figures["g_ratio"] == pytest.approx(g_free / g_lock, rel=1e-9)
    assert figures["c_v_pf"] == pytest.approx(c_v, rel=1e-9)
    assert figures["pole_ns"] == pytest.approx(c_v / g_lock * 1e3, rel=1e-9)


@pytest.mark.parametrize("low, high, top", [
    (0.45, 0.7, None),      # 75 to 450 MHz
    (0.9,  1.3, None),      # 750 MHz to 1.35 GHz
    (0.5,  0.8, 600e6),     # ends exactly at the target
])
def test_vctrl_conductance_target_outside_ring(low, high, top):
    ring = charge_ring(0.3e-12, 0.2e-12, 20e3, np.linspace(low, high, 7))
    if top:
        ring[-1, 2] = top
    with pytest.raises(common.SimulationError, match="does not contain the target"):
        common.vctrl_conductance(ring, CAPACITANCE, 45, 70)


# ------------------------------------------------------------------------------
# edge replacement timing
# ------------------------------------------------------------------------------

ERL_PERIOD = 1 / 612e6      # ring period at the bench's 2 % fast target
ERL_WAIT   = T_REF - 8 * ERL_PERIOD
PROBE_PATH = 0.30e-9        # reference source to mux in the probe run
LATE_PATH  = 0.33e-9        # the same in the lateness runs
CK_DELAY   = 60e-12         # mux to CK
PRE_DELAY  = 20e-12         # mux input to PRE_CK
REFR_DELAY = 25e-12         # mux input to REFR_CK
FIRST_SEL  = 0.45e-9        # SEL rise after the falling PRE edge, first pulse
LATER_SEL  = 0.40e-9        # the same, every later pulse
SUFFIXES   = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def spice_value(value):
    text = str(value)
    return float(text[:-1]) * SUFFIXES[text[-1]] if text[-1] in SUFFIXES else float(text)


def erl_frequency(vctrl):
    return 1.6e9 * (vctrl - 0.7)


def erl_current(vctrl):
    return 500 * UA * (vctrl - 0.5)


def erl_events(period, t_en, references, stop, target):
    """Ring edges at the mux input, CK edges at the mux output, SEL pulses and
    stalled ring edges of an ideal edge replacement.

    SEL rises FIRST_SEL or LATER_SEL after the falling PRE edge before the
    ring edge that it replaces, and the mux passes the first reference edge
    after that rise, so the ring waits for the reference or is cut short. The
    first pulse replaces the target-th ring edge after the enable, every
    later one the 8th edge after the last replaced edge."""
    before = int(np.floor((t_en - 0.25e-9) / period)) + 1
    edges = 0.25e-9 + period * np.arange(before + target)
    ring, ck, sel, stalled, margin = [], [], [], [], FIRST_SEL
    while True:
        replaced = edges[-1]
        ring += list(edges)
        ck += list(edges[:-1])
        rise = replaced - period / 2 + margin
        if rise >= stop:
            return ring, ck, sel, stalled
        later = references[references > rise]
        if not len(later):
            sel.append((rise, None))
            return ring, ck, sel, stalled
        if later[0] > replaced + period / 2:
            stalled.append(replaced)
        sel.append((rise, later[0] + period / 4))
        ck.append(later[0])
        edges = later[0] + period * np.arange(1, 9)
        margin = LATER_SEL


def pulses(grid, rises, width):
    rises = np.asarray(rises)
    toggles = np.concatenate([rises, rises + width])
    return logic(grid, toggles[toggles < grid[-1] - RAMP])


def write_erl(path, params, delay, target):
    """erl_timing record of the ideal edge replacement above. With t_en past
    the record the ring runs free, and with rset at 1 ohm VSET supplies the
    ring's current."""
    vctrl, t_en = spice_value(params["vctrl0"]), spice_value(params["t_en"])
    tref0, stop = spice_value(params["tref0"]), spice_value(params["tstop"])
    grid = np.arange(0.0, stop, STEP)
    period = 1 / erl_frequency(vctrl)
    references = tref0 + delay + T_REF * np.arange(np.ceil((stop - tref0) / T_REF))
    references = references[references < stop]
    if t_en < stop:
        ring, ck, sel, stalled = erl_events(period, t_en, references, stop, target)
    else:
        ring = ck = list(regular(0.25e-9, period, stop))
        sel = stalled = []

    ck_wave = pulses(grid, np.array(ck) + CK_DELAY, period / 2)
    for edge in stalled:
        # a stalled edge leaves a runt at 40 % of VDD on CK
        ck_wave += np.interp(grid, edge + CK_DELAY + np.array([-30e-12, 0, 30e-12]), [0, 0.4 * VDD, 0])
    sel_toggles = [time for pulse in sel for time in pulse if time is not None]
    current = erl_current(vctrl) if spice_value(params["rset"]) == 1 else 0.0
    columns = {"ck":      ck_wave,
               "pre_ck":  pulses(grid, np.array(ring) + PRE_DELAY, period / 2),
               "refr_ck": pulses(grid, references + REFR_DELAY, T_REF / 2),
               "sel":     logic(grid, [time for time in sel_toggles if time < grid[-1] - RAMP]),
               "selb":    VDD - logic(grid, [time for time in sel_toggles if time < grid[-1] - RAMP]),
               "ph_p":    pulses(grid, ck, period / 2) * vctrl / VDD,
               "pre_p":   pulses(grid, ring, period / 2) * vctrl / VDD,
               "refr_p":  pulses(grid, references, T_REF / 2) * vctrl / VDD,
               "vctrl":   np.full_like(grid, vctrl),
               "ref_ck":  pulses(grid, references - delay + 0.1e-9, T_REF / 2),
               "i(vset)": np.full_like(grid, -current)}
    return write_wrdata(path, ["time", *columns], [grid, *columns.values()])


def run_erl(monkeypatch, folder, lateness, target=4):
    runs = []

    def run_deck(corner, name, body, params):
        assert body == "erl_timing.sp"
        runs.append(name)
        write_erl(corner.folder / "erl_timing.dat", params,
                  PROBE_PATH if name == "erl_probe" else LATE_PATH, target)
        return {}

    monkeypatch.setattr(erl_timing, "run_deck", run_deck)
    corner = SimpleNamespace(folder=folder, vdd=VDD)
    given = SimpleNamespace(param={"lateness": lateness})
    return erl_timing.bench_erl_timing(corner, given), runs


def test_erl_timing(tmp_path, monkeypatch):
    figures, runs = run_erl(monkeypatch, tmp_path, "0,0.2,0.6")
    assert runs == ["erl_free_0", "erl_free_1", "erl_probe", "erl_late000", "erl_late200", "erl_late600"]

    # f(V) and I(V) are straight lines, so the two free runs find 612 MHz at
    # 1.0825 V and 291.25 uA. The second run's VCTRL is rounded to 0.1 mV in
    # the deck, and the mean current lacks up to one sample step at each end
    # of the window.
    assert figures["ring_mhz_at_1v1"] == pytest.approx(640, rel=1e-6)
    assert figures["vctrl_v"] == pytest.approx(1.0825, abs=1e-4)
    assert figures["iring_ua"] == pytest.approx(291.25, rel=1e-3)

    # The first run misses by the probe's 30 ps shorter path, and the next runs are corrected.
    half = ERL_PERIOD / 2 / PS
    setup_first = half - (FIRST_SEL - PRE_DELAY) / PS
    setup_later = half - (LATER_SEL - PRE_DELAY) / PS
    clear = (ERL_PERIOD / 4 - ERL_WAIT + PRE_DELAY) / PS
    expected = {
        "late000_": {"lateness_ps": -30, "ref_first": 0, "held": 0, "ck_low_min_ps": half,
                     "ck_partial_pulses": 0, "sel_setup_ps": setup_first},
        "late200_": {"lateness_ps": 200, "ref_first": 0, "held": 0, "ck_low_min_ps": half - 200,
                     "ck_partial_pulses": 0, "sel_setup_ps": setup_first},
        # The reference beats SEL, so the ring waits a whole reference period
        # and the first pulse's setup is left out.
        "late600_": {"lateness_ps": 600, "ref_first": 1, "held": 1, "ck_low_min_ps": half,
                     "ck_partial_pulses": 1, "sel_setup_ps": setup_later},
    }
    for tag, values in expected.items():
        values.update({"ref_to_edge_ps": (CK_DELAY - REFR_DELAY) / PS, "edges_next": 8, "edges_ok": 1,
                       "ck_high_min_ps": half, "sel_clear_ps": clear,
                       "sel_clear_after_ph_rise_ps": ERL_PERIOD / 4 / PS,
                       "sel_clear_after_refr_ps": ERL_PERIOD / 4 / PS,
                       "sel_clear_after_ck_rise_ps": (ERL_PERIOD / 4 - CK_DELAY) / PS,
                       "sel_selb_set_skew_ps": 0, "sel_selb_clear_skew_ps": 0})
        for name, value in values.items():
            assert figures[tag + name] == pytest.approx(value, abs=0.5), tag + name


def test_sel_window():
    ns = 1e-9
    mux = {name: np.array(times) * ns for name, times in {
        "ph_rise": [1.0, 2.0], "ph_fall": [0.5, 1.5], "pre_fall": [0.2, 1.2, 2.4], "refr_rise": [1.7],
        "ck_rise": [1.3, 2.3], "ck_fall": [0.9, 1.9], "selb_rise": [2.12], "selb_fall": [1.61]}.items()}
    window = erl_timing.sel_window(1.6 * ns, 2.1 * ns, mux)
    expected = {"set_after_pre_fall": 0.4, "set_after_ph_fall": 0.1, "set_after_ck_fall": -0.3,
                "set_before_refr": 0.1, "selb_set_skew": 0.01, "clear_after_refr": 0.4,
                "clear_after_ph_rise": 0.1, "clear_after_ck_rise": -0.2, "clear_before_pre_fall": 0.3,
                "selb_clear_skew": 0.02}
    assert window == pytest.approx({name: value * ns for name, value in expected.items()}, abs=1e-15)


def test_sel_window_needs_the_next_ring_edge():
    ns = 1e-9
    mux = {name: np.array(times) * ns for name, times in {
        "ph_rise": [2.0], "ph_fall": [1.5], "pre_fall": [1.2], "refr_rise": [1.7], "ck_rise": [2.3],
        "ck_fall": [1.9], "selb_rise": [2.12], "selb_fall": [1.61]}.items()}
    with pytest.raises(common.SimulationError, match="no pre_fall edge after"):
        erl_timing.sel_window(1.6 * ns, 2.1 * ns, mux)


def test_erl_timing_probe_after_replaced_edge(tmp_path, monkeypatch):
    # SEL is set to replace the 15th edge after the enable, at 26.39 ns, after
    # the probe's reference at 24.67 ns
    with pytest.raises(common.SimulationError, match="probe reference came before"):
        run_erl(monkeypatch, tmp_path, "0", target=15)


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------

RESTORE = ".subckt ring_restore INP INN OUT VSUP VSS\nM1 OUT INP VSS VSS nfet W=1\n.ends ring_restore\n"
DCO     = ".subckt dco VCTRL OUT VSUP VSS\nXr a b OUT VSUP VSS ring_restore\n.ends dco\n"


def test_single_definitions_keeps_one_copy(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text("* cells\n" + RESTORE + DCO + RESTORE)
    text = common.single_definitions(source, tmp_path / "once.spice").read_text()
    assert text == "* cells\n" + RESTORE + DCO


def test_single_definitions_rejects_different_bodies(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(RESTORE + DCO + RESTORE.replace("W=1", "W=2"))
    with pytest.raises(SystemExit, match="ring_restore"):
        common.single_definitions(source, tmp_path / "once.spice")


def test_model_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    replica = ".subckt dco_replica IN OUT VSS\nR1 IN OUT 1k\n.ends dco_replica\n"
    netlist.write_text(RESTORE + DCO + replica)
    corner = SimpleNamespace(netlist=netlist, folder=tmp_path)

    path = common.model_netlist(corner, ["dco"])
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
# held coarse code against the logic
# ------------------------------------------------------------------------------

HELD_RISES = regular(2e-9, T_REF, 2e-9 + 4.5 * T_REF)
HELD_FALLS = (HELD_RISES[:-1] + HELD_RISES[1:]) / 2
NS         = 1e-9


def held_line(grid, initial, toggles=(), high=VDD, low=0.0):
    return low + (high - low) * logic(grid, toggles, initial) / VDD


def write_held(path, on=None, off=None, rises=HELD_RISES):
    """wrdata file of REF_CK and the RTL's T0 and T126, by default high and
    low for the whole record."""
    grid = np.arange(0.0, rises[-1] + 5e-9, STEP)
    return write_wrdata(path, ["time", "ref_ck", "logic_therm_a0", "logic_therm_a126"],
                        [grid, clock(grid, rises), held_line(grid, **(on or {"initial": 1})),
                         held_line(grid, **(off or {"initial": 0}))])


def dip(edge, width=2 * NS):
    return [edge - width / 2, edge + width / 2]


@pytest.mark.parametrize("on, off", [
    (None, None),
    ({"initial": 1, "high": 0.6 * VDD}, {"initial": 1, "high": 0.4 * VDD}),
    ({"initial": 0, "toggles": [HELD_RISES[0] + NS]}, {"initial": 1, "toggles": [HELD_RISES[0] + NS]}),
    ({"initial": 1, "toggles": np.concatenate([dip(fall, NS) for fall in HELD_FALLS])},
     {"initial": 0, "toggles": np.concatenate([dip(fall, NS) for fall in HELD_FALLS])}),
], ids=["rails", "near threshold", "wrong up to first edge", "wrong at falling edges"])
def test_held_code_agrees(tmp_path, on, off):
    common.held_code_agrees(write_held(tmp_path / "loop.dat", on, off), VDD)


@pytest.mark.parametrize("on, off", [
    ({"initial": 1, "toggles": dip(HELD_RISES[2])}, None),
    (None, {"initial": 0, "toggles": dip(HELD_RISES[2])}),
    ({"initial": 1, "toggles": [HELD_RISES[-1] - NS]}, None),
    (None, {"initial": 0, "toggles": [HELD_RISES[-1] - NS]}),
    ({"initial": 0, "toggles": [HELD_RISES[1] + NS]}, None),
    (None, {"initial": 1, "toggles": [HELD_RISES[1] + NS]}),
    ({"initial": 1, "high": 0.4 * VDD}, None),
    (None, {"initial": 1, "high": 0.6 * VDD}),
], ids=["T0 low at one edge", "T126 high at one edge", "T0 low at last edge", "T126 high at last edge",
        "T0 low up to second edge", "T126 high up to second edge", "T0 below threshold",
        "T126 above threshold"])
def test_held_code_disagrees(tmp_path, on, off):
    path = write_held(tmp_path / "loop.dat", on, off)
    with pytest.raises(common.SimulationError, match="disagrees with the held coarse preset"):
        common.held_code_agrees(path, VDD)


def test_held_code_undefined_level(tmp_path):
    # The logic's dac_bridge gives out_undef = 0.9 V, exactly VDD/2 at 1.8 V,
    # for an unknown RTL output. Neither line is then above or below VDD/2.
    middle = {"initial": 1, "high": VDD / 2, "low": VDD / 2}
    path = write_held(tmp_path / "loop.dat", middle, middle)
    with pytest.raises(common.SimulationError, match="disagrees with the held coarse preset"):
        common.held_code_agrees(path, VDD)


def test_held_code_one_reference_edge(tmp_path):
    path = write_held(tmp_path / "loop.dat", rises=HELD_RISES[:1])
    with pytest.raises(common.SimulationError, match="no reference edge"):
        common.held_code_agrees(path, VDD)


@pytest.mark.parametrize("name", ["ref_ck", "logic_therm_a0", "logic_therm_a126"])
def test_held_code_missing_column(tmp_path, name):
    path = write_held(tmp_path / "loop.dat")
    drop_column(path, name)
    with pytest.raises(ValueError, match=f"'{name}' not found"):
        common.held_code_agrees(path, VDD)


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
    assert loop.supply_current(path) == pytest.approx(1e-3, rel=1e-9)


def test_supply_current_uses_last_sixteen_cycles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rises = regular(2e-9, T_REF, 2e-9 + 23.5 * T_REF)

    # 3 mA until 2 ns before the window, 7 mA from 1 ns after its end
    steps = [rises[-17] - 2e-9, rises[-1] + 1e-9]

    def current(time):
        return np.interp(time, [steps[0], steps[0] + RAMP, steps[1], steps[1] + RAMP],
                         [-3e-3, -1e-3, -1e-3, -7e-3])

    path = write_supply(tmp_path / "loop.dat", rises, current)
    assert loop.supply_current(path) == pytest.approx(1e-3, rel=1e-6)


def test_supply_current_too_few_cycles(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rises = regular(2e-9, T_REF, 2e-9 + 15.5 * T_REF)
    path = write_supply(tmp_path / "loop.dat", rises, lambda time: np.full_like(time, -1e-3))
    with pytest.raises(common.SimulationError, match="too few"):
        loop.supply_current(path)


def test_measure_part_ends_at_the_lock_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rises = regular(2e-9, T_REF, 2e-9 + 40.5 * T_REF)
    path = write_supply(tmp_path / "loop.dat", rises, lambda time: np.where(time < 20 * T_REF, -1e-3, -5e-3))
    part = loop.measure_part(path, 20 * T_REF, tmp_path / "loop_lock.dat")
    data = common.measure.read_wrdata(part, ["ref_ck", "i(vdd)"])
    assert data["time"][-1] <= 20 * T_REF < data["time"][-1] + 2 * STEP
    assert loop.supply_current(part) == pytest.approx(1e-3, rel=1e-6)


def test_measure_part_needs_a_record(tmp_path):
    rises = regular(2e-9, T_REF, 2e-9 + 4.5 * T_REF)
    path = write_supply(tmp_path / "loop.dat", rises, lambda time: np.full_like(time, -1e-3))
    with pytest.raises(common.SimulationError):
        loop.measure_part(path, -1.0, tmp_path / "loop_lock.dat")


def test_bits_lsb_first():
    assert common.bits("dofs", 0b10110, 5) == {
        "dofs0": 0, "dofs1": 1, "dofs2": 1, "dofs3": 0, "dofs4": 1}


# ------------------------------------------------------------------------------
# DOFS search through DCAL
# ------------------------------------------------------------------------------

DCAL_TREF0 = 16e-9
DCAL_ARRIVAL = 1.5e-9


class DcalPipe:
    """Edge deck in DCAL: each reference edge reaches the detector
    DCAL_ARRIVAL later, and EARLY takes the decision of the DOFS code set at
    that moment. `early(code, edge)` gives the decision."""

    def __init__(self, folder, early, missing=()):
        self.corner = SimpleNamespace(folder=folder)
        self.early, self.missing = early, set(missing)
        self.codes, self.code, self.time, self.trials = [], 0, 0.0, []

    def send(self, commands):
        for command in commands:
            if command.startswith("alter vdofs"):
                bit, level = int(command.split()[1][5:]), float(command.split("=")[1])
                self.code = self.code | (1 << bit) if level > 0 else self.code & ~(1 << bit)
            elif command.startswith("stop when time >"):
                stop = float(command.split(">")[1])
            elif command.startswith(("tran", "resume")):
                self.codes.append((self.time, self.code))
                self.trials.append(self.code)
                self.time = stop
            elif command.startswith("wrdata"):
                self.write()

    def code_at(self, time):
        return [code for start, code in self.codes if start <= time][-1]

    def write(self):
        grid = np.arange(0.0, self.time + STEP, STEP)
        reference = regular(DCAL_TREF0, T_REF, self.time)
        arrivals = [time + DCAL_ARRIVAL for edge, time in enumerate(reference) if edge not in self.missing]
        arrivals = [time for time in arrivals if time < self.time]
        toggles, level = [], 0
        for edge, time in enumerate(reference):
            if time + DCAL_ARRIVAL >= self.time:
                break
            decision = self.early(self.code_at(time), edge)
            if decision != level:
                toggles.append(time + DCAL_ARRIVAL + 0.3e-9)
                level = decision
        columns = [grid, logic(grid, toggles), clock(grid, list(reference) + [self.time + T_REF]),
                   clock(grid, arrivals + [self.time + T_REF]), clock(grid, regular(0.5e-9, 2 * T0, self.time + T0))]
        write_wrdata(self.corner.folder / "dcal.dat", ["time", "early", "ref_ck", "refr_ck", "ck"], columns)


def test_dcal_search_keeps_the_last_early_code(tmp_path):
    pipe = DcalPipe(tmp_path, lambda code, edge: int(code < 13))
    code, figures = common.dofs_search(pipe, VDD, 111, DCAL_TREF0)
    assert code == 12 and figures["dofs_code"] == 12
    assert pipe.trials == [16, 8, 12, 14, 13]
    assert figures["dcal_decisions"] == common.DCAL_BITS * common.DCAL_VOTES
    assert figures["dcal_ring_mhz"] == pytest.approx(300, rel=0.02)


def test_dcal_search_needs_a_majority_of_early(tmp_path):
    votes = common.DCAL_VOTES
    first = common.DCAL_SETTLE
    # Code 8 decides EARLY on exactly half of its edges, which clears the bit.
    pipe = DcalPipe(tmp_path, lambda code, edge: int(code < 8 or (code == 8 and (edge - first) % votes < votes // 2)))
    code, _ = common.dofs_search(pipe, VDD, 111, DCAL_TREF0)
    assert pipe.trials == [16, 8, 4, 6, 7] and code == 7


def test_dcal_search_ignores_the_settling_edges(tmp_path):
    pipe = DcalPipe(tmp_path, lambda code, edge: int(edge < common.DCAL_SETTLE or code < 20))
    code, _ = common.dofs_search(pipe, VDD, 111, DCAL_TREF0)
    assert code == 19


@pytest.mark.parametrize("early", [1, 0])
def test_dcal_search_fails_at_the_end_of_the_range(tmp_path, early):
    pipe = DcalPipe(tmp_path, lambda code, edge: early)
    with pytest.raises(common.SimulationError, match="trim range"):
        common.dofs_search(pipe, VDD, 111, DCAL_TREF0)


def test_dcal_search_fails_without_a_reference_edge(tmp_path):
    pipe = DcalPipe(tmp_path, lambda code, edge: int(code < 13), missing={common.DCAL_SETTLE + 1})
    with pytest.raises(common.SimulationError, match="0 REFR_CK edges"):
        common.dofs_search(pipe, VDD, 111, DCAL_TREF0)


def test_dcal_search_sets_dcal_and_holds_erl_en_low(tmp_path):
    pipe = DcalPipe(tmp_path, lambda code, edge: int(code < 13))
    sent = []
    send = pipe.send
    pipe.send = lambda commands: (sent.extend(commands), send(commands))
    common.dofs_search(pipe, VDD, 111, DCAL_TREF0)
    assert f"alterparam units={111 + common.DCAL_CODE}" in sent
    assert f"alter vdcal dc = {VDD}" in sent
    assert any(command.startswith("alter @verl[pulse] = [ 0 0 ") for command in sent)
    assert not any(command.startswith(("alter rpin", "alter vpin")) for command in sent)


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [port.upper() for port in fields[2:] if "=" not in port]
    raise AssertionError(f"no subckt {name} in {path}")


def test_bbpd_instances_match_its_ports():
    ports = subckt_ports(common.ROOT / "circuits" / "bbpd.spice", "bbpd")
    assert "DCAL" in ports
    assert subckt_ports(common.STANDINS / "bbpd_model.spice", "bbpd_model")[:-2] == ports[:-2]
    instances = 0
    for deck in sorted(common.DECKS.glob("*.sp")):
        for line in deck.read_text().splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[0][0].lower() == "x" and fields[-1].lower() == "bbpd":
                instances += 1
                assert len(fields) - 2 == len(ports), f"{deck.name}: {line}"
    assert instances >= 6


# ------------------------------------------------------------------------------
# free-VCTRL runs around the balance
# ------------------------------------------------------------------------------

class FreeRing:
    """Free runs of a ring whose skew falls 2 ps a fine code, with given
    errors of the judged cycles at each code. The detector decides early
    below zero skew."""

    def __init__(self, errors, flip_code=41.5, counted=True):
        self.errors, self.flip_code, self.counted = errors, flip_code, counted
        self.coarse, self.codes = 53, []
        self.pipe = SimpleNamespace(cpu_seconds=lambda: 0.0)

    def ring(self, code, dofs, vctrl, judged, extend, lead=0):
        self.codes.append(code)
        skew = 2 * PS * (self.flip_code - code)
        errors = np.array(self.errors.get(code, [-10 * PS] * judged))
        return {"counted": self.counted, "fast": False, "errors": errors, "skews": np.full(judged, skew),
                "early": (np.full(judged, skew) < 0).astype(int), "vctrl": 1.08, "extended": 0}


def free_state(low, high):
    return {"balance": {"vctrl": 1.08, "load": 41.5 * 0.1 * UA, "conductance": 300 * UA},
            "current": lambda code: code * 0.1 * UA, "lsb": 0.1 * UA, "dac_conductance": 20 * UA,
            "low": low, "high": high, "dofs": 16, "flip": 0.0}


@pytest.mark.parametrize("errors, peak", [
    ({41: [-12 * PS, -11 * PS], 42: [-8 * PS, -8.5 * PS]}, 12),
    ({41: [-8 * PS, -8.5 * PS], 42: [11 * PS, 12 * PS]}, 12),
], ids=["worst at the lower code", "worst at the higher code"])
def test_free_peak_over_cycles_and_codes(errors, peak):
    # The first run two codes above 39 decides late, the next one early.
    figures = edge.edge_free(FreeRing(errors), free_state(39, 40))
    assert figures["replaced_error_ps"] == pytest.approx(peak)
    assert figures["fine_code_low"] == 41 and figures["free_runs"] == 2


@pytest.mark.parametrize("flip, codes", [(44.5, [43, 44, 45]), (40.5, [43, 42, 41, 40])],
                         ids=["balance above the start", "balance below the start"])
def test_free_walks_one_code_at_a_time_to_the_balance(flip, codes):
    ring = FreeRing({}, flip_code=flip)
    figures = edge.edge_free(ring, free_state(41, 42))
    assert figures["fine_code_low"] == int(flip)
    assert ring.codes == codes and len(ring.codes) <= edge.FREE_RUNS


@pytest.mark.parametrize("ring, message", [
    (FreeRing({}, counted=False), "does not count eight edges"),
    (FreeRing({}, flip_code=120.5), "no free-run balance"),
], ids=["edges do not count", "balance out of reach"])
def test_free_run_that_cannot_be_judged_fails(ring, message):
    with pytest.raises(common.SimulationError, match=message):
        edge.edge_free(ring, free_state(41, 42))


# ------------------------------------------------------------------------------
# Loop constants from the RTL
# ------------------------------------------------------------------------------

def write_rtl(folder, reset="localparam logic [3:0] KI_RESET     = 4'd5;", load="ki <= KI_RESET;",
              instance="fine_filter #(.FRAC(4)) filter (", latency="parameter int LATENCY = 2"):
    folder.mkdir(exist_ok=True)
    (folder / "register_block.sv").write_text(f"  {reset}\n  always_ff begin\n    {load}\n  end\n")
    (folder / "mdll_logic.sv").write_text(f"  {instance}\n    .clk (REF_CK)\n  );\n")
    (folder / "fine_filter.sv").write_text(f"module fine_filter #(\n  parameter int FRAC = 3,\n  {latency}\n) ();\n")
    return folder


def test_loop_constants_read_reset_instance_and_default(tmp_path):
    assert common.rtl_loop_constants(write_rtl(tmp_path / "a")) == (5, 4, 2)
    given = write_rtl(tmp_path / "b", instance="fine_filter #(.FRAC(5), .LATENCY(3)) filter (")
    assert common.rtl_loop_constants(given) == (5, 5, 3)
    commented = write_rtl(tmp_path / "c", reset="localparam logic [3:0] KI_RESET = 4'd9; // was 4'd3")
    assert common.rtl_loop_constants(commented) == (9, 4, 2)


@pytest.mark.parametrize("change", [{"reset": "localparam logic [3:0] KI_LIMIT = 4'd5;"},
                                    {"load": "ki <= 4'd3;"},
                                    {"instance": "fine_filter filter ("},
                                    {"latency": "parameter int DELAY = 2"}])
def test_loop_constants_missing_fail(tmp_path, change):
    with pytest.raises(common.SimulationError):
        common.rtl_loop_constants(write_rtl(tmp_path / "rtl", **change))


def test_loop_constants_missing_file_fails(tmp_path):
    folder = write_rtl(tmp_path / "rtl")
    (folder / "fine_filter.sv").unlink()
    with pytest.raises(common.SimulationError):
        common.rtl_loop_constants(folder)


# ------------------------------------------------------------------------------
# Driven bands
# ------------------------------------------------------------------------------

def driven_stub(monkeypatch, frequencies, stopped=(), failing=(), unsettled=()):
    """dco.driven_point replaced by a table of frequencies (Hz) by code, with
    the codes in stopped raising the ring-stopped error, those in failing
    another simulation error and those in unsettled moving VCTRL by 2 mV."""
    def driven_point(corner, table, ring, coarse, fine):
        if (coarse, fine) in stopped:
            raise dco.SimulationError("dco_driven_0_0.dat: the ring stopped")
        if (coarse, fine) in failing:
            raise dco.SimulationError("ngspice failed (timestep too small)")
        return frequencies[coarse, fine], 2e-3 if (coarse, fine) in unsettled else 0.1e-3

    monkeypatch.setattr(dco, "driven_point", driven_point)
    monkeypatch.setattr(dco, "in_parallel", lambda calls: [call() for call in calls])


BANDS = {(0, 0): 200e6, (127, 127): 900e6, (60, 0): 600e6, (60, 127): 610e6, (61, 0): 604e6}


def test_driven_bands_known_answer(monkeypatch):
    driven_stub(monkeypatch, BANDS)
    figures = dco.driven_bands(None, None, None, 60)
    assert figures["fmin_mhz"] == pytest.approx(200.0)
    assert figures["fmax_mhz"] == pytest.approx(900.0)
    # (610 - 604) / (610 - 600): 60 %, not 40 % with the band edges swapped
    assert figures["overlap_pct"] == pytest.approx(60.0)


def test_driven_bands_stopped_ring_leaves_its_row_unmeasured(monkeypatch):
    driven_stub(monkeypatch, BANDS, stopped={(0, 0)})
    figures = dco.driven_bands(None, None, None, 60)
    assert "fmin_mhz" not in figures
    assert figures["fmax_mhz"] == pytest.approx(900.0)
    driven_stub(monkeypatch, BANDS, stopped={(61, 0)})
    assert "overlap_pct" not in dco.driven_bands(None, None, None, 60)


def test_driven_bands_other_failures_stop_the_bench(monkeypatch):
    driven_stub(monkeypatch, BANDS, failing={(127, 127)})
    with pytest.raises(dco.SimulationError, match="timestep"):
        dco.driven_bands(None, None, None, 60)
    driven_stub(monkeypatch, BANDS, stopped=set(BANDS))
    with pytest.raises(dco.SimulationError, match="no driven code"):
        dco.driven_bands(None, None, None, 60)


def test_driven_bands_unsettled_code_leaves_its_row_unmeasured(monkeypatch):
    driven_stub(monkeypatch, BANDS, unsettled={(127, 127)})
    figures = dco.driven_bands(None, None, None, 60)
    assert "fmax_mhz" not in figures
    assert figures["fmin_mhz"] == pytest.approx(200.0)
    assert figures["overlap_pct"] == pytest.approx(60.0)
    assert figures["driven_settle_mv"] == pytest.approx(0.1)


def test_driven_bands_without_worst_code(monkeypatch):
    driven_stub(monkeypatch, BANDS)
    figures = dco.driven_bands(None, None, None, None)
    assert set(figures) == {"fmin_mhz", "fmax_mhz", "driven_settle_mv"}


# ------------------------------------------------------------------------------
# Driven start points and reruns
# ------------------------------------------------------------------------------

START_TABLE = dac_table(lambda v: np.full_like(v, 30 * UA), 2 * UA, 0.1 * UA)


def test_start_point_inside_is_the_operating_point():
    ring = linear_ring()
    assert dco.start_point(ring, START_TABLE, 50, 64) == common.operating_point(ring, START_TABLE, 50, 64)


@pytest.mark.parametrize("points, code, end", [
    # 30 uA at code 0/0 lies below the ring's 40 uA, 296.7 uA at 127/127 above its 280 uA
    (slice(None), (0, 0), 0),
    (slice(None), (127, 127), -1),
    # the top two points alone, 240 to 280 uA
    (slice(5, None), (0, 0), 5),
    (slice(5, None), (127, 127), -1),
    # one point
    (slice(6, None), (0, 0), -1),
    (slice(6, None), (60, 64), -1),
])
def test_start_point_outside_takes_the_nearer_end(points, code, end):
    ring = linear_ring()
    assert dco.start_point(ring[points], START_TABLE, *code) == (ring[end, 2], ring[end, 1])


def test_start_point_between_two_points():
    # 30 + 2 * 110 + 0.1 * 20 = 252 uA between the points at 240 and 280 uA
    frequency, vctrl = dco.start_point(linear_ring()[5:], START_TABLE, 110, 20)
    assert vctrl == pytest.approx(0.4 + 252 / 400, abs=1e-9)
    assert frequency == pytest.approx(1.5e9 * 252 / 400, rel=1e-9)


def rerun_stub(monkeypatch, settles):
    """dco.driven_run replaced by runs whose VCTRL changes are settles in
    turn, each ending 10 mV above its start at 1 MHz less; the starts asked
    for are recorded."""
    asked = []

    def driven_run(corner, coarse, fine, start, name):
        asked.append((name, start))
        return start[0] - 1e6, start[1] + 0.01, settles[len(asked) - 1]

    monkeypatch.setattr(dco, "driven_run", driven_run)
    return asked


def test_driven_point_reruns_from_the_last_end(monkeypatch):
    asked = rerun_stub(monkeypatch, [5e-3, 2e-3, 0.5e-3])
    frequency, settle = dco.driven_point(None, START_TABLE, linear_ring(), 50, 64)
    start = common.operating_point(linear_ring(), START_TABLE, 50, 64)
    assert [name for name, _ in asked] == ["dco_driven_50_64", "dco_driven_50_64_rerun1", "dco_driven_50_64_rerun2"]
    assert asked[2][1] == pytest.approx((start[0] - 2e6, start[1] + 0.02))
    assert (frequency, settle) == pytest.approx((start[0] - 3e6, 0.5e-3))


def test_driven_point_runs_are_bounded(monkeypatch):
    asked = rerun_stub(monkeypatch, [5e-3] * 10)
    _, settle = dco.driven_point(None, START_TABLE, linear_ring(), 50, 64)
    assert len(asked) == dco.DRIVEN_RUNS
    assert settle == pytest.approx(5e-3)


def test_driven_point_settled_runs_once(monkeypatch):
    asked = rerun_stub(monkeypatch, [0.2e-3, 5e-3])
    dco.driven_point(None, START_TABLE, linear_ring(), 50, 64)
    assert len(asked) == 1


# ------------------------------------------------------------------------------
# Ring curve from the ring points
# ------------------------------------------------------------------------------

def ring_found(running):
    """Eight ring points of the linear ring from 20 to 320 uA, None where
    the point is not in running."""
    ring = linear_ring(np.linspace(0.45, 1.2, 8))
    return [tuple(ring[index]) + (0.0,) if index in running else None for index in range(8)]


def test_ring_top_keeps_the_running_top_end():
    found = ring_found({3, 4, 5, 6, 7})
    ring = common.ring_top(found)
    assert ring.shape == (5, 4)
    assert ring[0].tolist() == list(found[3])


@pytest.mark.parametrize("running", [{5, 6, 7}, {2, 3, 4, 5, 7}, {2, 3, 4, 5, 6}, set()])
def test_ring_top_needs_a_contiguous_top_end_of_four(running):
    with pytest.raises(common.SimulationError, match="contiguous top end"):
        common.ring_top(ring_found(running))


def test_ring_top_needs_a_monotonic_curve():
    found = ring_found(set(range(8)))
    found[5] = (found[5][0], found[5][1], found[3][2], 0.0)
    with pytest.raises(common.SimulationError, match="not monotonic"):
        common.ring_top(found)


# ------------------------------------------------------------------------------
# dco bench with a short ring curve
# ------------------------------------------------------------------------------

def short_ring_bench(monkeypatch, found):
    """bench_dco with the DAC table, the ring points and the driven runs
    stubbed; returns its figures and the driven codes asked for."""
    asked = []

    def driven_point(corner, table, ring, coarse, fine):
        asked.append((coarse, fine))
        return {(0, 0): 200e6, (127, 127): 350e6}.get((coarse, fine), 300e6 + coarse * 1e6 + fine * 0.1e6), 0.1e-3

    capacitance = dict.fromkeys(common.DAC_CAPACITANCE + common.DAC_TRIM, 1.0)
    monkeypatch.setattr(dco, "dac_currents", lambda corner: (START_TABLE, capacitance))
    monkeypatch.setattr(dco, "ring_runs", lambda corner, currents: found)
    monkeypatch.setattr(dco, "driven_point", driven_point)
    monkeypatch.setattr(dco, "in_parallel", lambda calls: [call() for call in calls])
    return dco.bench_dco(None, None), asked


@pytest.mark.parametrize("running", [{6, 7}, {7}, {2, 3, 5, 6, 7}])
def test_short_ring_curve_keeps_the_driven_band_rows(monkeypatch, running):
    figures, asked = short_ring_bench(monkeypatch, ring_found(running))
    assert sorted(asked) == [(0, 0), (127, 127)]
    assert figures == pytest.approx({"fmin_mhz": 200.0, "fmax_mhz": 350.0, "driven_settle_mv": 0.1})


def test_full_ring_curve_adds_the_table_and_overlap(monkeypatch):
    figures, asked = short_ring_bench(monkeypatch, ring_found(set(range(8))))
    assert {"fmin_table_mhz", "fmax_table_mhz", "overlap_table_pct", "overlap_pct", "g_ratio"} <= set(figures)
    assert figures["overlap_pct"] == pytest.approx(100 * 11.7 / 12.7)
    assert len(asked) == 5


def test_no_running_ring_point_stops_the_bench(monkeypatch):
    with pytest.raises(common.SimulationError, match="contiguous top end"):
        short_ring_bench(monkeypatch, [None] * 8)


# ------------------------------------------------------------------------------
# ring top
# ------------------------------------------------------------------------------

def ring_behind_source(monkeypatch, threshold, conductance):
    """A ring that draws conductance * (VCTRL - threshold) behind R_L."""
    runs = []

    def ring_run(corner, index, vsource):
        vctrl = (vsource + ring_top.R_SOURCE * conductance * threshold) / (1 + ring_top.R_SOURCE * conductance)
        runs.append(vsource)
        return 1e9 * vctrl, vctrl, conductance * (vctrl - threshold)

    monkeypatch.setattr(ring_top, "ring_run", ring_run)
    return runs


@pytest.mark.parametrize("threshold, conductance", [(0.45, 0.25e-3), (0.7, 0.1e-3), (0.3, 1e-3)])
def test_ring_top_lands_on_the_headroom_limit(monkeypatch, threshold, conductance):
    runs = ring_behind_source(monkeypatch, threshold, conductance)
    figures = ring_top.bench_ring_top(None, None)
    assert abs(figures["vctrl_v"] - ring_top.VCTRL_TOP) <= ring_top.TOLERANCE
    assert figures["ftop_mhz"] == pytest.approx(1e3 * figures["vctrl_v"])
    assert figures["runs"] == len(runs) <= ring_top.RUNS


def test_ring_top_stops_when_vctrl_does_not_move(monkeypatch):
    monkeypatch.setattr(ring_top, "ring_run", lambda corner, index, vsource: (800e6, 1.2, 0.2e-3))
    with pytest.raises(common.SimulationError, match="did not reach"):
        ring_top.bench_ring_top(None, None)


# ------------------------------------------------------------------------------
# probes inside the drawn dco
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells, expected", [
    (".subckt dco A B\n.ends\n.subckt dco_vrep A\n.ends\n", "v(xdco.xvrep.g) v(xdco.rin_p) v(xdco.xin.xonp.pm)"),
    (".subckt dco A B\nX0 A B n\n.ends\n", "v(xdco.xvrep_g) v(xdco.rin_p) v(xdco.xin_xonp_pm)"),
])
def test_deck_probes_follow_the_flat_dco(tmp_path, monkeypatch, cells, expected):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    monkeypatch.setattr(common, "DECKS", tmp_path)
    (tmp_path / "probe.sp").write_text("v(xdco.xvrep.g) v(xdco.rin_p) v(xdco.xin.xonp.pm)")
    corner = SimpleNamespace(netlist=netlist, folder=tmp_path)
    assert common.deck_body(corner, "probe.sp").read_text() == expected


@pytest.mark.parametrize("cells, included", [
    (".subckt dco A\n.ends\n.subckt dco_vrep A\n.ends\n", []),
    (".subckt dco A\n.ends\n", ["dco"]),
])
def test_decks_get_the_schematic_regulator_beside_a_drawn_dco(tmp_path, monkeypatch, cells, included):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    monkeypatch.setattr(common, "DECKS", tmp_path)
    (tmp_path / "dump.sp").write_text("* a dco_vrep in a comment\nxvrep vctrl vrep vdd 0 dco_vrep $ dump\n")
    corner = SimpleNamespace(netlist=netlist, folder=tmp_path)
    parts = common.schematic_parts(corner, "dump.sp")
    assert [path.stem.removeprefix("schematic_") for path in parts] == included
    for path in parts:
        text = path.read_text()
        assert ".subckt dco_vrep VCTRL VREP VDD VSS" in text and ".subckt dco_stage" in text
        assert ".subckt dco VCTRL" not in text
