# ------------------------------------------------------------------------------
# test_known_answers.py    known answers of the bandwidth, step and kick code
# ------------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import model  # noqa: E402
import noise_budget as nb  # noqa: E402
from common import SimulationError  # noqa: E402

T_REF_NS = 1e3 / 75
F0       = 600e6
T0       = 1 / F0
MHZ      = 1e6
PS       = 1e-12


# ------------------------------------------------------------------------------
# Step response and bandwidth fit
# ------------------------------------------------------------------------------

GAIN    = 0.15                  # two real poles, settled to 1e-4 within 48 cycles
LATENCY = 2


def step_record(signs, size=model.STEP_CODES, gain=GAIN, latency=LATENCY, lead=20, gap=60):
    """Model log record with one fine-code sample a reference cycle and a
    reference step every `gap` cycles. After a step of sign s the code moves
    by s * size * loop_response, so every row of the step response is
    size * loop_response whatever the step's direction. The lead dithers by
    a quarter code, as a locked loop does, so the first step's base line is
    64 only as the mean of the 16 samples ahead of it."""
    response = model.loop_response(gain, gap, latency)
    codes, steps, level = [64.0 + 0.25 * (-1) ** index for index in range(lead)], [], 64.0
    for sign in signs:
        steps.append((len(codes) - 0.5) * T_REF_NS)
        codes += list(level + sign * size * response)
        level += sign * size * response[-1]
    codes += [level] * lead
    return {"code_time": np.arange(len(codes)) * T_REF_NS, "code": np.array(codes),
            "step_time": np.array(steps), "step_sign": np.array(signs)}


@pytest.mark.parametrize("signs", [[1, -1, 1, -1], [-1, 1, -1, 1]])
def test_step_rows_are_positive_for_both_directions(signs):
    rows = model.step_response(step_record(signs))
    expected = model.STEP_CODES * model.loop_response(GAIN, model.STEP_CYCLES, LATENCY)
    assert rows.shape == (4, model.STEP_CYCLES)
    for row in rows:
        np.testing.assert_allclose(row, expected, atol=1e-4)


def test_reversed_step_alone():
    # one step down: the code falls by the step and the row rises by as much
    rows = model.step_response(step_record([-1]))
    assert rows[0, -1] == pytest.approx(model.STEP_CODES, abs=1e-4)
    assert rows[0, 0] == pytest.approx(0.0, abs=1e-12)


def test_bandwidth_fit_after_sign_removal():
    rows = model.step_response(step_record([1, -1, -1, 1, 1, -1]))
    gain, amplitude, latency = model.fit_gain(np.mean(rows, axis=0) / model.STEP_CODES)
    assert latency == LATENCY
    assert gain == pytest.approx(GAIN, rel=0.01)
    assert amplitude == pytest.approx(1.0, rel=0.01)
    assert model.sampled_bandwidth(gain, latency=latency) == pytest.approx(
        model.sampled_bandwidth(GAIN, latency=LATENCY), rel=0.02)


def dithered_steps(pairs, gaps, ripple=0.5):
    """Record of alternate up and down steps whose lengths cycle through
    `gaps`, with a two-cycle dither of `ripple` codes peak to peak whose
    phase follows the parity of the reference cycle and turns over with the
    direction of the last step, as the model's dither did in the 48-cycle
    runs."""
    response = model.loop_response(GAIN, max(gaps) + 1, LATENCY)
    codes, steps, signs, phases, level = [64.0] * 20, [], [], [1.0] * 20, 64.0
    for index in range(2 * pairs):
        sign, gap = (1 if index % 2 == 0 else -1), gaps[index % len(gaps)]
        steps.append((len(codes) - 0.5) * T_REF_NS)
        signs.append(sign)
        codes += list(level + sign * model.STEP_CODES * response[:gap])
        phases += [sign] * gap
        level += sign * model.STEP_CODES * response[gap - 1]
    codes += [level] * 60
    phases += [phases[-1]] * 60
    parity = np.arange(len(codes)) % 2 - 0.5
    codes = np.array(codes) + ripple * parity * np.array(phases)
    return {"code_time": np.arange(len(codes)) * T_REF_NS, "code": codes,
            "step_time": np.array(steps), "step_sign": np.array(signs)}


def test_odd_pair_length_averages_out_the_dither():
    # with both steps of a pair 48 cycles long every up step starts on the
    # same parity, and the dither survives the average as a 0.25-code
    # ripple; a down step one cycle longer alternates the parity of the pairs
    expected = model.STEP_CODES * model.loop_response(GAIN, model.STEP_CYCLES, LATENCY)
    even = np.mean(model.step_response(dithered_steps(8, [48, 48])), axis=0)
    odd = np.mean(model.step_response(dithered_steps(8, [48, 49])), axis=0)
    assert np.max(np.abs(even - expected)) == pytest.approx(0.25, abs=1e-3)
    np.testing.assert_allclose(odd, expected, atol=1e-3)
    gain, amplitude, _ = model.fit_gain(odd / model.STEP_CODES)
    assert gain == pytest.approx(GAIN, rel=0.01) and amplitude == pytest.approx(1.0, rel=0.01)


def test_step_without_its_base_line_fails():
    record = step_record([1])
    record["step_time"] = np.array([5.5 * T_REF_NS])
    with pytest.raises(ValueError, match="lacks 16 code samples before it"):
        model.step_response(record)


def test_step_cut_off_by_the_end_of_the_run_fails():
    record = step_record([1, -1])
    record["code"] = record["code"][:-70]
    record["code_time"] = record["code_time"][:-70]
    with pytest.raises(ValueError, match="or 48 after it"):
        model.step_response(record)


@pytest.mark.parametrize("sign", [0, 2])
def test_garbled_step_sign_fails(sign):
    record = step_record([1, -1])
    record["step_sign"] = np.array([1, sign])
    with pytest.raises(ValueError, match=f"sign {sign}"):
        model.step_response(record)


def test_run_without_steps_fails():
    with pytest.raises(ValueError, match="no reference step"):
        model.step_response(step_record([]))


# ------------------------------------------------------------------------------
# Locked step a fine code
# ------------------------------------------------------------------------------

K_V      = 1.2e9                # ring gain, Hz/V
Q_SLOPE  = 200e-15              # ring charge a cycle against VCTRL, C/V
R_LOAD   = 2170.0
LSB      = 60e-9                # fine LSB at 1.1 V and TRIM 4
MIDDLE   = {"ifine_lsb_ua": 0.06, "ifine_lsb_ua_trim0": 0.045, "ifine_lsb_ua_trim7": 0.0705,
            "c_dac_low_pf": 1.0, "c_coarse_unit_ff": 12.0, "c_fine_lsb_ff": 0.5, "c_vctrl_cap_pf": 2.0,
            "c_ring_pf": 0.2}


def linear_ring(offset=0.0):
    """Ring points with f = 600 MHz + K_V (V - 1.1 V - offset), Q(V) of
    Q_SLOPE a volt and the load V / R_LOAD, so that G_lock is
    8 f_ref Q_SLOPE + 1 / R_LOAD = 580.8 uS."""
    vctrl = np.linspace(0.8, 1.4, 7)
    frequency = F0 + K_V * (vctrl - 1.1 - offset)
    charge = 150e-15 + Q_SLOPE * (vctrl - 1.1)
    load = vctrl / R_LOAD
    return np.column_stack([charge * frequency + load, vctrl, frequency, load])


def lsb_table():
    """DAC table whose LSB moves with VCTRL, 60 nA at 1.1 V."""
    vctrl = np.array([0.7, 0.9, 1.1, 1.3, 1.5])
    return np.column_stack([vctrl, np.full(5, 390e-6), np.full(5, 3.5e-6), LSB + 50e-9 * (vctrl - 1.1)])


G_LOCK = 8 * 75e6 * Q_SLOPE + 1 / R_LOAD


@pytest.mark.parametrize("trim, scale", [(4, 1.0), (0, 0.75), (7, 1.175), (2, 0.875)])
def test_locked_step(trim, scale):
    step, conductance = model.locked_step(lsb_table(), linear_ring(), MIDDLE, 40, 70, trim)
    assert conductance["g_lock_us"] == pytest.approx(G_LOCK * 1e6, rel=1e-9)
    assert step == pytest.approx(K_V * LSB * scale / G_LOCK, rel=1e-9)


def test_locked_step_in_ps_a_code():
    # 1.2 GHz/V x 60 nA / 580.83 uS = 123.96 kHz, 0.3443 ps of T0 a code
    step, _ = model.locked_step(lsb_table(), linear_ring(), MIDDLE, 40, 70, 4)
    assert step == pytest.approx(123.96e3, rel=1e-4)
    assert T0 * step / F0 / PS == pytest.approx(0.3443, rel=1e-3)


def test_locked_step_reads_the_lsb_at_the_lock_point():
    # the lock point moves 50 mV up, where the LSB is 62.5 nA
    step, conductance = model.locked_step(lsb_table(), linear_ring(offset=0.05), MIDDLE, 40, 70, 4)
    assert conductance["vctrl_lock_v"] == pytest.approx(1.15, abs=1e-9)
    assert step == pytest.approx(K_V * 62.5e-9 / G_LOCK, rel=1e-9)


def test_locked_step_capacitance_keeps_coarse_and_fine_apart():
    _, conductance = model.locked_step(lsb_table(), linear_ring(), MIDDLE, 40, 70, 4)
    assert conductance["c_v_pf"] == pytest.approx(1.0 + 0.48 + 0.035 + 2.0 + 0.2, rel=1e-9)
    _, swapped = model.locked_step(lsb_table(), linear_ring(), MIDDLE, 70, 40, 4)
    assert swapped["c_v_pf"] == pytest.approx(1.0 + 0.84 + 0.02 + 2.0 + 0.2, rel=1e-9)


def test_locked_step_outside_the_ring_fails():
    with pytest.raises(SimulationError, match="does not contain the target"):
        model.locked_step(lsb_table(), linear_ring(offset=0.4), MIDDLE, 40, 70, 4)


def test_locked_step_with_swapped_trim_fails():
    swapped = {**MIDDLE, "ifine_lsb_ua_trim0": 0.0705, "ifine_lsb_ua_trim7": 0.045}
    with pytest.raises(SimulationError, match="does not rise with TRIM"):
        model.locked_step(lsb_table(), linear_ring(), MIDDLE | swapped, 40, 70, 4)


# ------------------------------------------------------------------------------
# Noise budget: lock point
# ------------------------------------------------------------------------------

V_LOCK = 1.08


def ring_runs(monkeypatch, frequency):
    """nb.ring_point replaced by a ring whose frequency at the forced VCTRL
    is frequency(V) and whose supply current is 0.55 mA + 0.9 mA/V (V - V_LOCK),
    with the runs asked for recorded by name."""
    asked = {}

    def ring_point(corner, workdir, name, vring):
        asked[name] = vring
        return 0.55e-3 + 0.9e-3 * (vring - V_LOCK), vring, frequency(vring), vring / R_LOAD

    monkeypatch.setattr(nb, "ring_point", ring_point)
    return asked


def bent(vring):
    return F0 + 1.3e9 * (vring - V_LOCK) + 0.5e9 * (vring - V_LOCK) ** 2


def test_lock_point_refines_around_the_first_estimate(monkeypatch):
    asked = ring_runs(monkeypatch, bent)
    ring, point = nb.lock_point(SimpleNamespace(v_guess=1.0), None)

    # The wide pair at 0.8 and 1.2 V reads 275.2 and 763.2 MHz and puts 600 MHz
    # at 1.0662 V, 14 mV short. The near pair 30 mV either side of it leaves
    # 0.3 mV, and its secant gives 1.286 GHz/V against 1.3 at the lock point.
    first = 0.8 + (F0 - bent(0.8)) / (bent(1.2) - bent(0.8)) * 0.4
    assert asked == pytest.approx({"ring_wide_low": 0.8, "ring_wide_high": 1.2,
                                   "ring_near_low": first - 0.03, "ring_near_high": first + 0.03})
    assert point["vctrl_lock_v"] == pytest.approx(V_LOCK, abs=0.5e-3)
    assert point["k_v_hz_per_v"] == pytest.approx(1.286e9, rel=2e-3)
    assert point["i_lock_a"] == pytest.approx(0.55e-3, abs=0.5e-6)
    np.testing.assert_allclose(ring[:, 1], [first - 0.03, first + 0.03])


def test_lock_point_out_of_reach_fails(monkeypatch):
    # both wide runs below 600 MHz
    ring_runs(monkeypatch, bent)
    with pytest.raises(SimulationError, match="too far from 600 MHz"):
        nb.lock_point(SimpleNamespace(v_guess=0.6), None)


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_lock_point_with_a_stopped_ring_fails(monkeypatch):
    ring_runs(monkeypatch, lambda vring: 0.0)
    with pytest.raises(SimulationError, match="too far from 600 MHz"):
        nb.lock_point(SimpleNamespace(v_guess=1.0), None)


# ------------------------------------------------------------------------------
# Noise budget: kick plan
# ------------------------------------------------------------------------------

VDD     = 1.8
VCTRL   = 1.1
GRID    = 1e-12
PERIOD  = T0


def trapezoid(grid, rises, falls, rise_time, fall_time, high):
    """Wave from 0 to high with linear ramps that start at the given times."""
    wave = np.zeros_like(grid)
    for start in sorted([(time, True) for time in rises] + [(time, False) for time in falls]):
        time, rising = start
        span = rise_time if rising else fall_time
        ramp = np.clip((grid - time) / span, 0, 1)
        after = grid >= time
        wave[after] = (ramp if rising else 1 - ramp)[after] * high
    return wave


def plan_run(ref_times, refr_times, refr_delay, refr_high=VCTRL):
    """Short run of the kick plan: PRE_CK at T0, REF_P at 3 ns with ramps of
    ref_times (rise, fall) and REFR_P refr_delay (rise, fall) after it with
    ramps of refr_times."""
    grid = np.round(np.arange(0, nb.KICK_START + 3 * nb.REF_PERIOD + GRID / 2, GRID) / GRID) * GRID
    ring_rises = np.arange(0.2e-9, grid[-1], PERIOD)
    rises = np.arange(0.5e-9, grid[-1], nb.REF_PERIOD)
    falls = rises + 1.5e-9
    return {"time": grid,
            "pre_ck": trapezoid(grid, ring_rises, ring_rises + PERIOD / 2, 40e-12, 40e-12, VDD),
            "ref_p": trapezoid(grid, rises, falls, *ref_times, VDD),
            "refr_p": trapezoid(grid, rises + refr_delay[0], falls + refr_delay[1], *refr_times, refr_high)}


@pytest.mark.parametrize("ref_times, refr_times, refr_delay", [
    ((60e-12, 100e-12), (80e-12, 120e-12), (150e-12, 220e-12)),
    ((100e-12, 60e-12), (120e-12, 80e-12), (220e-12, 150e-12)),
])
def test_kick_plan(ref_times, refr_times, refr_delay):
    period, ring, path = nb.kick_plan(plan_run(ref_times, refr_times, refr_delay), VDD, VCTRL)
    assert period == pytest.approx(PERIOD, rel=1e-9)

    # 16 kicks a node, two cycles apart, each node's stepping through one cycle
    times = np.array([time for time, _ in ring])
    assert [node for _, node in ring] == ["pre_p", "ph_p"] * 16
    assert times[0] == pytest.approx(nb.KICK_START, abs=1e-15)
    assert np.all(np.diff(times) >= 2 * PERIOD - 1e-15)
    for node in ("pre_p", "ph_p"):
        phase = np.array([(time - nb.KICK_START) / PERIOD for time, name in ring if name == node]) % 1
        np.testing.assert_allclose(np.sort(phase), np.arange(16) / 16, atol=1e-9)

    # Each node's crossing lies the ramp's half time after the ramp's start
    # (REF_P at VDD/2, REFR_P at VCTRL/2), and its 10 to 90 % span is 0.8 of
    # the ramp. The kicks of a sense sweep from 2.5 spans before the crossing
    # to 1.5 spans after it, in nine equal steps over ten reference edges.
    for rising, index in ((True, 0), (False, 1)):
        ref_crossing = ref_times[index] / 2
        shapes = {"ref_p": (0.0, 0.8 * ref_times[index]),
                  "refr_p": (refr_delay[index] + refr_times[index] / 2 - ref_crossing, 0.8 * refr_times[index])}
        # first REF_P ramp after KICK_START: rises at 0.5 ns + 3k, falls at 2.0 ns + 3k
        first_edge = (9.5e-9 if rising else 8.0e-9) + ref_crossing
        for node, (delay, span) in shapes.items():
            kicks = [(time, edge) for time, edge, sense in path[node] if sense == rising]
            assert len(kicks) == 10, node
            edges = np.array([edge for _, edge in kicks])
            offsets = np.array([time - edge for time, edge in kicks])
            start = first_edge + (0 if node == "refr_p" else nb.REF_PERIOD)
            np.testing.assert_allclose(edges, start + 2 * nb.REF_PERIOD * np.arange(10), atol=0.05 * PS)
            np.testing.assert_allclose(offsets, delay - 2.5 * span + 4 * span * np.arange(10) / 9, atol=0.2 * PS)


def test_kick_plan_with_a_dead_replica_path_fails():
    plan = plan_run((60e-12, 100e-12), (80e-12, 120e-12), (150e-12, 220e-12), refr_high=0.0)
    with pytest.raises(SimulationError, match="no crossing"):
        nb.kick_plan(plan, VDD, VCTRL)
