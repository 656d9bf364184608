# ------------------------------------------------------------------------------
# test_model.py    tests of the model fit and the model's figures
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import common  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402

VDD   = 1.8
T0_NS = 1e3 / 600
F_REF = 75e6


# ------------------------------------------------------------------------------
# Held bias
# ------------------------------------------------------------------------------

HOLD_RISE = model.HOLD_RISE
WINDOWS = [(20e-9, 60e-9), (HOLD_RISE + 50e-9, HOLD_RISE + 1.05e-6), (HOLD_RISE + 1.35e-6, HOLD_RISE + 11.35e-6)]


def hold_record(share_at, taus, driven=450e-6):
    """DAC current of the bias_hold deck: EN low from 20 to 60 ns, HOLD
    rising, EN low from 50 ns to 1.05 us and from 1.35 to 11.35 us after it.
    The held current is driven * share_at(time held), and the restart after
    each window is first order with its time constant in taus."""
    time = np.arange(0, WINDOWS[-1][1] + 150e-9, 0.2e-9)
    enable = np.full_like(time, VDD)
    for low, high in WINDOWS:
        enable[(time > low) & (time < high)] = 0.0
    held = np.array([share_at(max(moment - HOLD_RISE, 0.0)) for moment in time])
    level = driven * np.where(time < HOLD_RISE, 1.0, held)
    current = level.copy()
    for low, high in WINDOWS:
        current[(time > low) & (time <= high)] = 0.0
    for (low, high), (next_low, _), tau in zip(WINDOWS, WINDOWS[1:] + [(9.0, 0)], taus):
        span = (time > high) & (time <= next_low)
        current[span] = level[span] * (1 - np.exp(-(time[span] - high) / tau))
    return time, current, enable


@pytest.mark.parametrize("rate", [+0.002, -0.03])
def test_hold_figures(rate):
    figures = model.hold_figures(*hold_record(lambda held: 1.001 + rate * held * 1e6,
                                                    (100e-9, 3e-9, 3e-9)), VDD)
    assert figures["hold_points"] == 4
    assert figures["hold_time_us_0"] == 0 and figures["hold_scale_0"] == 1
    assert figures["hold_time_us_1"] == pytest.approx(0.048, abs=1e-3)
    assert figures["hold_scale_1"] == pytest.approx(1.001 + rate * 0.048, abs=1e-3)
    assert figures["hold_time_us_2"] == pytest.approx(2.71 - 1.6, abs=1e-3)
    assert figures["hold_time_us_3"] == pytest.approx(13.01 - 1.6, abs=1e-3)
    assert figures["hold_scale_3"] == pytest.approx(1.001 + rate * 11.41, rel=1e-3)
    assert figures["dac_enable_ns"] == pytest.approx(3.0, rel=0.1)


@pytest.mark.parametrize("taus, expected", [((100e-9, 2e-9, 6e-9), 6.0), ((100e-9, 6e-9, 2e-9), 2.0)],
                         ids=["slower last", "faster last"])
def test_hold_figures_enable_from_last_restart(taus, expected):
    figures = model.hold_figures(*hold_record(lambda held: 1.0, taus), VDD)
    assert figures["dac_enable_ns"] == pytest.approx(expected, rel=0.1)


def test_hold_figures_overshoot_counts():
    time, current, enable = hold_record(lambda held: 1.0, (100e-9, 3e-9, 3e-9))
    spike = (time > WINDOWS[-1][1]) & (time < WINDOWS[-1][1] + 10e-9)
    current[spike] *= 1.5
    figures = model.hold_figures(time, current, enable, VDD)
    assert figures["dac_enable_ns"] == pytest.approx(10 / math.log(10), rel=0.05)


def test_hold_figures_need_settled_restart():
    time, current, enable = hold_record(lambda held: 1.0, (100e-9, 3e-9, 1e-6))
    with pytest.raises(common.SimulationError):
        model.hold_figures(time, current, enable, VDD)


def test_hold_figures_need_three_windows():
    time, current, enable = hold_record(lambda held: 1.0, (100e-9, 3e-9, 3e-9))
    enable[time > WINDOWS[1][1] + 50e-9] = VDD
    with pytest.raises(common.SimulationError):
        model.hold_figures(time, current, enable, VDD)


def test_hold_figures_need_current():
    time, current, enable = hold_record(lambda held: 1.0, (100e-9, 3e-9, 3e-9))
    with pytest.raises(common.SimulationError):
        model.hold_figures(time, 0 * current, enable, VDD)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

MIDDLE = {"ifine_lsb_ua": 0.068, "ifine_lsb_ua_trim0": 0.051, "ifine_lsb_ua_trim7": 0.081,
          "c_dac_low_pf": 1.0, "c_vctrl_cap_pf": 2.0, "c_ring_pf": 0.2,
          "c_coarse_unit_ff": 5.5, "c_fine_lsb_ff": 0.12}


def test_trim_scales():
    scales = model.trim_scales(MIDDLE)
    assert scales[4] == pytest.approx(1.0)
    assert scales[0] == pytest.approx(0.051 / 0.068)
    assert scales[7] == pytest.approx(0.081 / 0.068)
    assert scales[2] == pytest.approx((scales[0] + 1) / 2)
    assert all(np.diff(scales) > 0)


def test_trim_scales_reject_falling_trim():
    swapped = dict(MIDDLE, ifine_lsb_ua_trim0=0.081, ifine_lsb_ua_trim7=0.051)
    with pytest.raises(common.SimulationError):
        model.trim_scales(swapped)


def synthetic_ring(r_load=2170.0, charge=200e-15):
    vctrl = np.linspace(0.8, 1.5, 6)
    frequency = 1.3e9 * (vctrl - 0.6)
    load = vctrl / r_load
    current = frequency * charge + load
    return np.column_stack([current, vctrl, frequency, load])


def test_load_resistance():
    assert model.load_resistance(synthetic_ring(2170.0)) == pytest.approx(2170.0)
    assert model.load_resistance(synthetic_ring(4340.0)) == pytest.approx(4340.0)


def test_load_resistance_rejects_reversed_current():
    ring = synthetic_ring()
    ring[:, 3] *= -1
    with pytest.raises(common.SimulationError):
        model.load_resistance(ring)


def synthetic_table():
    return np.array([(vctrl, 390e-6, 3.5e-6, 68e-9) for vctrl in common.DAC_VCTRL])


DETECTOR = {"flip_ps_dofs0": 67.0, "flip_ps_trimmed": -0.7, "flip_ps_dofs31": -52.5, "dofs_code": 15}
HOLD = {"hold_points": 2, "hold_time_us_0": 0.0, "hold_scale_0": 1.0, "hold_time_us_1": 10.0,
        "hold_scale_1": 0.999, "dac_enable_ns": 2.0, "vbp_filter_ns": 3300.0, "vbp_bypass_ns": 200.0}


def test_fit_parameters():
    params = model.fit_parameters(synthetic_table(), synthetic_ring(charge=200e-15), MIDDLE,
                                        DETECTOR, HOLD, VDD, 5.0)
    assert params["ring_points"] == 6
    assert params["ring_charge_fc_0"] == pytest.approx(200.0)
    assert params["ring_freq_mhz_5"] == pytest.approx(1.3e3 * 0.9)
    assert params["r_load_ohm"] == pytest.approx(2170.0)
    assert params["c_fixed_pf"] == pytest.approx(3.2)
    assert params["dac_unit_ua_2"] == pytest.approx(3.5)
    assert params["det_points"] == 3 and params["det_dofs_1"] == 15
    assert params["det_flip_ps_1"] == -0.7 and params["det_sigma_ps"] == 5.0
    assert params["vbp_filter_ns"] == 3300.0 and params["vbp_bypass_ns"] == 200.0


@pytest.mark.parametrize("code", [0, 15, 31])
def test_detector_table_holds_trim_code(code):
    flips = {0: 67.0, 15: -0.7, 31: -52.5}
    table = model.detector_table({"flip_ps_dofs0": 67.0, "flip_ps_trimmed": flips[code],
                                        "flip_ps_dofs31": -52.5, "dofs_code": code})
    assert table["det_points"] == (3 if code == 15 else 2)
    assert table["det_flip_ps_0"] == 67.0


def test_detector_table_rejects_rising_flip():
    with pytest.raises(common.SimulationError):
        model.detector_table({"flip_ps_dofs0": -52.5, "flip_ps_trimmed": -0.7,
                                    "flip_ps_dofs31": 67.0, "dofs_code": 15})


def test_fit_parameters_reject_nan():
    table = synthetic_table()
    table[2, 2] = np.nan
    with pytest.raises(common.SimulationError):
        model.fit_parameters(table, synthetic_ring(), MIDDLE, DETECTOR, HOLD, VDD, 5.0)


def test_fit_parameters_need_every_figure():
    with pytest.raises(KeyError):
        model.fit_parameters(synthetic_table(), synthetic_ring(), MIDDLE,
                                   {"flip_ps_dofs0": 67.0, "dofs_code": 15}, HOLD, VDD, 5.0)


def test_extend_table_to_supply():
    table = model.extend_table(synthetic_table(), VDD, 0.1, (200e-6, 1.5e-6, 30e-9))
    assert table.shape == (7, 4)
    assert table[-2].tolist() == pytest.approx([1.7, 200e-6, 1.5e-6, 30e-9])
    assert table[-1].tolist() == [VDD, 0.0, 0.0, 0.0]


def test_extend_table_needs_room():
    with pytest.raises(common.SimulationError):
        model.extend_table(synthetic_table(), 1.55, 0.1, (200e-6, 1.5e-6, 30e-9))


def test_parameter_file_round_trip(tmp_path):
    params = {"r_pullup_ohm": 200.0, "ring_points": 3, "c_unit_ff": 5.50622}
    path = model.write_parameters(params, tmp_path / "p.txt", "test")
    assert model.read_parameters(path) == params


def test_parameter_file_rejects_garbled_line(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("r_load_ohm 2170\nc_unit_ff 5.5 7\n")
    with pytest.raises(ValueError):
        model.read_parameters(path)


# ------------------------------------------------------------------------------
# Wake error
# ------------------------------------------------------------------------------

def wake_record(errors):
    """CK rises of a locked ring, 8 a reference cycle from a reference edge at
    0.45 ns after each REF rise, with period errors (fraction) placed as
    {(cycle, edge): error}. START rises 3 ns before the first REF edge."""
    ref = 3.0 + np.arange(80) * 8 * T0_NS
    ck = []
    for cycle, start in enumerate(ref):
        for edge in range(8):
            ck.append(start + 0.45 + edge * T0_NS)
    ck = np.array(ck)
    for (cycle, edge), error in errors.items():
        index = cycle * 8 + edge
        ck[index:] += error * T0_NS
    return ck, ref, 0.0


def test_wake_error_known_answer():
    ck, ref, start = wake_record({(12, 3): 0.02})
    assert model.wake_error_pct(ck, ref, start, T0_NS) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.005, -0.012), (-0.012, 0.005)])
def test_wake_error_takes_worst_of_either_order(first, second):
    ck, ref, start = wake_record({(10, 2): first, (40, 5): second})
    assert model.wake_error_pct(ck, ref, start, T0_NS) == pytest.approx(1.2, rel=1e-3)


def test_wake_error_window():
    # cycle k starts at the k-th REF edge after START (index k - 1 here)
    ck, ref, start = wake_record({(5, 4): 0.05, (70, 1): 0.04, (20, 0): 0.003})
    assert model.wake_error_pct(ck, ref, start, T0_NS) == pytest.approx(0.3, rel=1e-3)


def test_wake_error_needs_64_cycles():
    ck, ref, start = wake_record({})
    with pytest.raises(ValueError):
        model.wake_error_pct(ck, ref[:60], start, T0_NS)


def test_wake_error_of_a_slow_ring():
    ck, ref, start = wake_record({})
    assert model.wake_error_pct(ck[::2], ref, start, T0_NS) == pytest.approx(100.0, rel=1e-3)


def test_wake_error_of_a_stalled_ring():
    ck, ref, start = wake_record({})
    stalled = ck[ck < ref[20]]
    # last edge 0.45 ns + 7 periods into cycle 20, window ends at REF edge 65
    expected = ((ref[64] - stalled[-1]) / T0_NS - 1) * 100
    assert model.wake_error_pct(stalled, ref, start, T0_NS) == pytest.approx(expected, rel=1e-6)


def test_wake_error_needs_ring_edges():
    ck, ref, start = wake_record({})
    with pytest.raises(ValueError):
        model.wake_error_pct(ck[:3], ref, 100.0, T0_NS)


# ------------------------------------------------------------------------------
# Fine-loop bandwidth
# ------------------------------------------------------------------------------

def test_loop_response_latency():
    response = model.loop_response(0.2, 5)
    assert response[0] == 0
    assert response[1] == pytest.approx(0.2)
    assert response[2] == pytest.approx(0.4)
    assert response[3] == pytest.approx(0.4 + 0.2 * 0.8)


@pytest.mark.parametrize("gain, latency", [(0.04, 2), (0.08, 3), (0.2, 2), (0.2, 3)])
def test_fit_gain_recovers_gain(gain, latency):
    rng = np.random.default_rng(3)
    trajectory = 1.3 * model.loop_response(gain, 64, latency) + rng.normal(0, 0.03, 64)
    fitted, amplitude, found = model.fit_gain(trajectory, latencies=(2, 3))
    assert fitted == pytest.approx(gain, rel=0.1)
    assert amplitude == pytest.approx(1.3, rel=0.05)
    # a slow loop hardly tells one cycle of latency from two
    if gain >= 0.08:
        assert found == latency


def test_fit_gain_keeps_the_rtl_latency():
    # the RTL's one cycle from decision to code is two from a period's error
    assert model.LOOP_DELAY == common.LATENCY + 1
    trajectory = model.loop_response(0.1, 64, model.LOOP_DELAY + 1)
    fitted, _, found = model.fit_gain(trajectory)
    assert found == model.LOOP_DELAY
    assert fitted == pytest.approx(0.1, rel=0.15)


def test_fit_gain_rejects_short_trajectory():
    with pytest.raises(ValueError):
        model.fit_gain([0.0, 0.1, 0.2])


def test_sampled_bandwidth_small_gain():
    # a first-order loop of small gain g has its -3 dB point near g f_ref / 2 pi
    bandwidth = model.sampled_bandwidth(0.02, F_REF)
    assert bandwidth == pytest.approx(0.02 * F_REF / (2 * math.pi), rel=0.05)
    assert model.sampled_bandwidth(0.04, F_REF) == pytest.approx(2 * bandwidth, rel=0.05)


def test_sampled_bandwidth_rejects_unstable_gain():
    with pytest.raises(ValueError):
        model.sampled_bandwidth(1.5)


def test_formula_gain():
    expected = 3 / 16 * math.sqrt(2 / math.pi) / 5.0 * 8 * 0.5
    assert model.formula_gain(3, 5.0, 0.5) == pytest.approx(expected)
    assert model.formula_gain(3, 10.0, 0.5) == pytest.approx(expected / 2)


# ------------------------------------------------------------------------------
# Agreement with the transistor loop
# ------------------------------------------------------------------------------

BEFORE = 16
STEP   = 8


def step_record(move=-STEP, lock=90, rate=1, delay=2, after=36, dither=True):
    """Fine codes of a loop locked at `lock` for BEFORE cycles, then slewing
    `rate` codes a cycle towards lock + move from `delay` cycles after the
    step, with a two-cycle dither of one code throughout."""
    codes = []
    for cycle in range(BEFORE + after):
        moved = min(abs(move), rate * max(cycle - BEFORE - delay + 1, 0))
        codes.append(lock + math.copysign(moved, move) + (cycle % 2 if dither else 0))
    return np.array(codes, float)


def test_step_error_identical_is_zero():
    codes = step_record()
    assert model.step_error_pct(codes, codes, STEP) == 0.0


def test_step_error_sign_reversed():
    # an answer of +8 codes against -8 is twice the step
    transistor = step_record(move=-STEP, dither=False)
    modelled = step_record(move=STEP, dither=False)
    assert model.step_error_pct(modelled, transistor, STEP) == pytest.approx(200.0)


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_step_error_known_offset(offset):
    # settling 2 codes away from the transistor loop is a quarter of the step
    transistor = step_record()
    modelled = transistor.copy()
    modelled[BEFORE:] += offset
    assert model.step_error_pct(modelled, transistor, STEP) == pytest.approx(25.0)


def test_step_error_ignores_lock_code_offset():
    transistor = step_record()
    assert model.step_error_pct(transistor + 5, transistor, STEP) == pytest.approx(0.0)


def test_step_error_scales_with_step_size():
    transistor = step_record()
    modelled = transistor.copy()
    modelled[BEFORE:] += 1
    assert model.step_error_pct(modelled, transistor, 4) == pytest.approx(25.0)


def test_step_error_ignores_dither_phase():
    transistor = step_record()
    modelled = transistor.copy()
    modelled[BEFORE + 20:] = np.roll(transistor[BEFORE + 20:], 1)
    modelled[BEFORE + 20] = transistor[BEFORE + 20]
    assert model.step_error_pct(modelled, transistor, STEP) <= 7.0


def test_step_error_sees_late_model():
    # first block: the transistor has moved 0 0 1 2 3 4 5 6, the model
    # 0 0 0 0 0 1 2 3, so the block means differ by 15/8 codes
    transistor = step_record(delay=2)
    modelled = step_record(delay=5)
    assert model.step_error_pct(modelled, transistor, STEP) == pytest.approx(15 / 8 / STEP * 100)


LARGE = 36


def test_step_error_large_step_known_answer():
    # a 36-code slew at half a code a cycle; the model settles one code
    # further from cycle 80 on, a block boundary, and its dither runs in
    # the other phase throughout
    transistor = step_record(move=LARGE, rate=0.5, after=102)
    modelled = step_record(move=LARGE, rate=0.5, after=102, dither=False)
    modelled += 1 - np.arange(len(modelled)) % 2
    modelled[BEFORE + 80:] += 1
    assert model.step_error_pct(modelled, transistor, LARGE) == pytest.approx(100 / LARGE)
    assert model.settled_move(modelled) - model.settled_move(transistor) == pytest.approx(1.0)


def test_block_means_follow_the_slew():
    codes = step_record(move=LARGE, rate=0.5, after=102, dither=False)
    means = model.block_means(codes, len(codes))
    assert len(means) == 102 // model.BLOCK
    assert means[0] == pytest.approx(np.mean([0, 0, 0.5, 1, 1.5, 2, 2.5, 3]))
    assert means[-1] == pytest.approx(LARGE)


def test_settled_drift():
    settled = step_record(move=LARGE, rate=0.5, after=102)
    slewing = step_record(move=LARGE, rate=0.5, after=60)
    assert model.settled_drift(settled) == pytest.approx(0.0)
    assert model.settled_drift(slewing) == pytest.approx(4.0)


def test_reference_step_keeps_the_aim_inside_the_fine_range():
    ring, table = synthetic_ring(charge=180e-15), synthetic_table()
    presets = dict(common.nearest_codes(table, ring), fine=70)
    step = loop.reference_step(table, ring, MIDDLE, presets, cycles=48)
    assert step["target"] == 70 - loop.STEP_CODES and step["ppm"] < 0
    with pytest.raises(common.SimulationError):
        loop.reference_step(table, ring, MIDDLE, presets, cycles=48, codes=60)


def test_step_run_holds_the_slew():
    assert loop.check_step_length(loop.STEP_CODES) <= loop.STEP_CYCLES
    with pytest.raises(common.SimulationError):
        loop.check_step_length(loop.STEP_CODES, cycles=60)


def test_step_error_rejects_short_records_and_no_step():
    codes = step_record()
    with pytest.raises(ValueError):
        model.step_error_pct(codes[:BEFORE + 10], codes[:BEFORE + 10], STEP)
    with pytest.raises(ValueError):
        model.step_error_pct(codes, codes, 0)


def test_around_step_keeps_the_cycles_ahead():
    times = 13.333 * np.arange(60) + 6.8
    codes = np.arange(60)
    kept = model.around_step(times, codes, step_time=13.333 * 30)
    assert kept[0] == 30 - BEFORE and kept[BEFORE] == 30 and kept[-1] == 59
    with pytest.raises(ValueError):
        model.around_step(times, codes, step_time=13.333 * 10)


def test_settled_move():
    assert model.settled_move(step_record(dither=False)) == pytest.approx(-STEP)


def lock_run(path, code=90, vctrl=1.15, cycles=40):
    """wrdata file of REF_CK, a VCTRL sawtooth about `vctrl` and a fine code
    that alternates between code and code + 1."""
    grid = np.arange(0, cycles * 13.333e-9, 20e-12)
    phase = (grid / 13.333e-9) % 1
    ref_ck = np.where(phase < 0.5, VDD, 0.0)
    sawtooth = vctrl + 0.02 * (phase - 0.5)
    level = code + (np.floor(grid / 13.333e-9) % 2)
    bits = [VDD * ((level.astype(int) >> bit) & 1) for bit in range(7)]
    names = ["time", "ref_ck", "vctrl"] + [f"f{bit}" for bit in range(7)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([grid, ref_ck, sawtooth, *bits]), fmt="%.10e")
    return path


def test_transistor_lock(tmp_path):
    lock = model.transistor_lock(lock_run(tmp_path / "lock.dat"), VDD)
    assert lock["fine"] == pytest.approx(90.5)
    assert lock["vctrl"] == pytest.approx(1.15, abs=1e-4)


def test_transistor_lock_needs_a_window(tmp_path):
    with pytest.raises(ValueError):
        model.transistor_lock(lock_run(tmp_path / "lock.dat", cycles=10), VDD)


def balance(params, coarse, fine, vctrl, trim=4):
    """DAC current at the lock point, and the ring's N Q(V) f_ref + V / R_L
    and N / f(V) from the parameter tables."""
    ring_v, ring_f, ring_q = model.columns(params, "ring_points", "ring_vctrl_v", "ring_freq_mhz",
                                           "ring_charge_fc")
    dac_v, static, unit, lsb = model.columns(params, "dac_points", "dac_vctrl_v", "dac_static_ua",
                                             "dac_unit_ua", "dac_lsb_ua")
    current = (model.table_lookup(vctrl, dac_v, static) + coarse * model.table_lookup(vctrl, dac_v, unit)
               + fine * params[f"trim_scale_{trim}"] * model.table_lookup(vctrl, dac_v, lsb)) * 1e-6
    drawn = 8 * F_REF * model.table_lookup(vctrl, ring_v, ring_q) * 1e-15 + vctrl / params["r_load_ohm"]
    return current, drawn, 8 / (model.table_lookup(vctrl, ring_v, ring_f) * 1e6)


def test_fit_ring_to_lock_meets_the_lock_point():
    params = model_parameters()
    fitted, fit = model.fit_ring_to_lock(params, {"fine": 70.25, "vctrl": 1.1}, coarse=40, dofs=15)
    current, drawn, cycles = balance(fitted, 40, 70.25, 1.1)
    assert drawn == pytest.approx(current, rel=1e-12)
    assert cycles == pytest.approx(1 / F_REF - 0.7e-12, rel=1e-12)
    assert fitted["ring_charge_fc_3"] == pytest.approx(params["ring_charge_fc_3"] * fit["charge"])
    assert fitted["ring_freq_mhz_3"] == pytest.approx(params["ring_freq_mhz_3"] * fit["frequency"])
    assert fit["charge_fc"] == pytest.approx(fitted["ring_charge_fc_3"])
    assert params["ring_freq_mhz_3"] == model_parameters()["ring_freq_mhz_3"]


def test_fit_ring_to_lock_conductance():
    # the synthetic ring draws a constant 180 fC a cycle, so g_lock is 1 / R_L
    # less the DAC tables' slope, which is flat
    params = model_parameters()
    _, fit = model.fit_ring_to_lock(params, {"fine": 70.25, "vctrl": 1.1}, coarse=40, dofs=15)
    assert fit["g_table_us"] == pytest.approx(1e6 / 2170.0)
    assert fit["g_lock_us"] == pytest.approx(1e6 / 2170.0)


def test_fit_ring_to_lock_rejects_a_current_below_the_load():
    params = model_parameters()
    with pytest.raises(common.SimulationError):
        model.fit_ring_to_lock(params, {"fine": 0, "vctrl": 1.5}, coarse=0, dofs=15)


# ------------------------------------------------------------------------------
# Model log
# ------------------------------------------------------------------------------

def test_parse_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ck 5.45 1\nref 5.0\ncode 11.767 87 0 1.0073 0.000\nstart_on 100.5\nend 200.0\n")
    record = model.parse_log(path)
    assert record["ck"].tolist() == [5.45] and record["launch"].tolist() == [1]
    assert record["code"].tolist() == [87] and record["start_on"] == 100.5


@pytest.mark.parametrize("text", ["ck 5.45\nend 2.0\n", "ck 5.45 1\n", "code 1.0 x 0 1.0 0\nend 2.0\n"])
def test_parse_log_rejects_garbled(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.parse_log(path)


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def model_parameters(sigma_ps=0.0):
    ring = synthetic_ring(charge=180e-15)
    table = synthetic_table()
    return model.fit_parameters(table, ring, MIDDLE, DETECTOR, HOLD, VDD, sigma_ps)


def lock_codes(params):
    """Coarse and fine code whose balance at 600 MHz the synthetic ring meets."""
    ring = synthetic_ring(charge=180e-15)
    table = synthetic_table()
    return common.nearest_codes(table, ring)


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


@needs_icarus
def test_model_locks_with_eight_edges(tmp_path):
    params = model_parameters()
    path = model.write_parameters(params, tmp_path / "p.txt", "synthetic")
    presets = lock_codes(params)
    vvp = model.compile_model(tmp_path, logic=False)
    record = model.run_model(vvp, path, tmp_path / "run.log", seed=1, tref0_ns=5.0,
                                   vctrl0=f"{presets['vctrl']:.4f}", stop_ns=1000.0,
                                   **model.model_plusargs(presets["coarse"], presets["fine"], 17, 4))
    launches = np.flatnonzero(record["launch"])
    counts = np.diff(launches)[-20:]
    assert np.all(counts == 8)
    periods = np.diff(record["ck"][launches[-20]:])
    assert np.mean(periods) == pytest.approx(T0_NS, rel=1e-3)


@needs_icarus
def test_model_stops_on_missing_parameter(tmp_path):
    params = model_parameters()
    del params["c_lsb_ff"]
    path = model.write_parameters(params, tmp_path / "p.txt", "synthetic")
    vvp = model.compile_model(tmp_path, logic=False)
    with pytest.raises(common.SimulationError, match="c_lsb_ff"):
        model.run_model(vvp, path, tmp_path / "run.log", seed=1, stop_ns=100.0,
                              **model.model_plusargs(40, 64, 17, 4))


TIE_SOURCES = ["model_params.sv", "model_ring.sv", "model_divider.sv", "model_erl.sv", "model_detector.sv"]


@needs_icarus
def test_model_reference_edge_on_a_due_ring_edge(tmp_path):
    """A reference edge that comes once the ring's own edge is due, before the
    ring has taken it, must still let that edge reach PRE_CK and clear SEL,
    so the next ring period is the free one and not 50 ps longer."""
    params = model_parameters()
    path = model.write_parameters(params, tmp_path / "p.txt", "synthetic")
    ring = synthetic_ring(charge=180e-15)
    vctrl = float(np.interp(600e6, ring[:, 2], ring[:, 1]))
    current = float(np.interp(vctrl, ring[:, 1], ring[:, 0]))
    root = Path(__file__).resolve().parents[2]
    target = tmp_path / "tb_ring_tie.vvp"
    sources = [root / "model" / name for name in TIE_SOURCES] + [root / "tests" / "logic" / "tb_ring_tie.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(root / "model"), "-s", "tb_ring_tie", "-o", str(target)]
                   + [str(source) for source in sources], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(target), f"+params={path}", "+free_start", "+seed=1",
                             f"+i_dac_ua={current * 1e6:.4f}", f"+vctrl0={vctrl:.4f}"],
                            capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output and "FAIL" not in output, output
    assert output.count("PASS") == 4, output


@needs_icarus
def test_model_free_start_replaces_the_fifteenth_edge(tmp_path):
    # erl and the divider released at 6.5 ring periods from a free ring: the
    # first CK edge after the release counts like a replaced edge, so the
    # first edge launched by the reference is the one 15 periods in, held to
    # a reference edge a quarter of a reference period late
    params = model_parameters()
    path = model.write_parameters(params, tmp_path / "p.txt", "synthetic")
    presets = lock_codes(params)
    vvp = model.compile_model(tmp_path, logic=False)
    tref0 = common.FIRST_REPLACED * T0_NS + 1e3 / F_REF * 1e6 / 4
    record = model.run_model(vvp, path, tmp_path / "run.log", seed=1, free_start=True,
                             release_ns=f"{model.RELEASE * T0_NS:.4f}", tref0_ns=f"{tref0:.4f}",
                             rstn_ns=f"{tref0 + 2:.4f}", vctrl0=f"{presets['vctrl']:.4f}",
                             stop_ns=f"{tref0 + 3e3 / F_REF * 1e6:.4f}",
                             **model.model_plusargs(presets["coarse"], presets["fine"], 17, 4))
    launches = np.flatnonzero(record["launch"])
    assert launches[0] == common.FIRST_REPLACED
    assert record["ck"][launches[0]] == pytest.approx(tref0 + 0.45, abs=0.05)
    assert np.all(np.diff(launches[:3]) == 8)


@needs_icarus
def test_reference_step_moves_the_model_lock_code(tmp_path):
    # free start as in the agreement run; the synthetic ring's balance is
    # the tables' own, so the lock code moves by the step's codes
    ring, table = synthetic_ring(charge=180e-15), synthetic_table()
    path = model.write_parameters(model_parameters(), tmp_path / "p.txt", "synthetic")
    presets = common.nearest_codes(table, ring)
    step = loop.reference_step(table, ring, MIDDLE, presets, cycles=48)
    vvp = model.compile_model(tmp_path, logic=False)
    tref0 = common.FIRST_REPLACED * T0_NS + 1e3 / F_REF * 1e6 / 4
    record = model.run_model(vvp, path, tmp_path / "run.log", seed=1, free_start=True,
                             release_ns=f"{model.RELEASE * T0_NS:.4f}", tref0_ns=f"{tref0:.4f}",
                             rstn_ns=f"{tref0 + 2:.4f}", vctrl0=f"{presets['vctrl']:.4f}", step_cycle=step["edge"],
                             step_ppm=f"{step['ppm']:.6f}",
                             stop_ns=f"{tref0 + (48 + loop.STEP_CYCLES + 1.5) * 1e9 / F_REF:.4f}",
                             **model.model_plusargs(presets["coarse"], presets["fine"], 15, 4))
    codes = model.around_step(record["code_time"], record["code"], tref0 + step["edge"] * 1e9 / F_REF)
    assert math.copysign(1, step["ppm"]) == (1 if presets["fine"] < common.FINE_MID else -1)
    assert model.settled_move(codes) == pytest.approx(math.copysign(loop.STEP_CODES, step["ppm"]), abs=1.0)
