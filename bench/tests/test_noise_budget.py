# ------------------------------------------------------------------------------
# test_noise_budget.py    tests of the noise budget's arithmetic
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import noise_budget as nb  # noqa: E402
import common  # noqa: E402
from common import SimulationError  # noqa: E402

F_REF = 75e6
T0    = 1 / 600e6
FS    = 1e-15
PS    = 1e-12


def open_loop(n=8, f_ref=F_REF):
    return {"f_ref": f_ref, "n": n, "ki": 0.0, "latency": 1, "kappa": -4.5e-13, "sigma": 3 * PS}


def band_integral(psd_function, loop):
    f = np.geomspace(nb.BAND[0], loop["f_ref"] / 2, 600)
    return nb.integrate(f, psd_function(f, loop), (f[0], f[-1]))


# ------------------------------------------------------------------------------
# edge replacement
# ------------------------------------------------------------------------------

def test_white_frequency_noise_gives_its_known_jitter():
    # 1e-20/Hz of fractional frequency noise: the mean edge of a period
    # moves by 0.5e-20 * T0 * 140/64 s^2, 4.27 fs rms
    s_y = lambda f: np.full_like(f, 1e-20)
    sigma = math.sqrt(band_integral(lambda f, loop: nb.psd_frequency_noise(f, s_y, loop), open_loop()))
    assert sigma == pytest.approx(4.27 * FS, rel=0.03)


def test_white_period_jitter_gives_its_known_jitter():
    # 1 ps a cycle: the mean edge carries 140/64 of the cycle variance, 1.479 ps
    sigma = math.sqrt(band_integral(lambda f, loop: nb.psd_period_jitter(f, PS ** 2, loop), open_loop()))
    assert sigma == pytest.approx(1.479 * PS, rel=0.02)


def test_sixteen_cycles_a_period():
    # times 16 from 37.5 MHz at the same ring rate: the weights sum to 4.84,
    # 0.5e-20 * T0 * 4.84 s^2, 6.35 fs rms
    s_y = lambda f: np.full_like(f, 1e-20)
    loop = open_loop(16, F_REF / 2)
    sigma = math.sqrt(band_integral(lambda f, loop: nb.psd_frequency_noise(f, s_y, loop), loop))
    assert sigma == pytest.approx(6.35 * FS, rel=0.03)


def test_frequency_noise_at_reference_harmonics_is_sampled_out():
    _, sums = nb.weights(8)
    for harmonic in (1, 2, 3, 7):
        assert abs(nb.cycle_transfer(np.array([harmonic * F_REF]), sums)[0]) < 1e-6 * 8 * T0
    assert abs(nb.cycle_transfer(np.array([1.5 * F_REF]), sums)[0]) > 0.1 * 8 * T0
    assert abs(nb.cycle_transfer(np.array([0.0]), sums)[0]) == pytest.approx(8 * T0, rel=1e-9)


# ------------------------------------------------------------------------------
# VCTRL path and loop
# ------------------------------------------------------------------------------

def test_vctrl_current_noise_through_k_v_and_pole():
    # 1e-22 A^2/Hz into 500 uS at 1.3 GHz/V: (1.3e9 / (5e-4 * 6e8))^2 * 1e-22
    frequency = np.array([1e3, 1e10])
    density = np.array([1e-22, 1e-22])
    pole = 1 / (2 * math.pi * 6e-9)
    s_y = nb.vctrl_frequency_noise(density, frequency, 1.3e9, 5e-4, 3e-12, 600e6)
    assert s_y(np.array([1e3]))[0] == pytest.approx(1.878e-15, rel=0.01)
    assert s_y(np.array([pole]))[0] == pytest.approx(1.878e-15 / 2, rel=0.01)


def test_loop_bandwidth_follows_the_loop_gain():
    # A = N |kappa| Ki sqrt(2/pi) / sigma = 0.02, so f_bw = A f_ref / 2 pi = 239 kHz
    kappa = 0.02 / (8 * (3 / 16) * math.sqrt(2 / math.pi) / (3 * PS))
    loop = dict(open_loop(), ki=3 / 16, kappa=-kappa)
    assert nb.loop_bandwidth(loop) == pytest.approx(239e3, rel=0.1)
    assert nb.loop_bandwidth(dict(loop, n=16)) == pytest.approx(478e3, rel=0.1)


def test_loop_removes_slow_frequency_error():
    s_y = lambda f: np.where(f < 1e6, 1e-20, 0.0)
    kappa = 0.3 / (8 * (3 / 16) * math.sqrt(2 / math.pi) / (3 * PS))
    closed = dict(open_loop(), ki=3 / 16, kappa=-kappa)
    f = np.array([1e4])
    assert nb.psd_frequency_noise(f, s_y, closed)[0] < 1e-3 * nb.psd_frequency_noise(f, s_y, open_loop())[0]


def synthetic_sources(k_v=1.3e9):
    frequency = [1e3, 1e6, 1e9, 1e10]
    return {"vctrl_lock_v": 1.08, "k_v": k_v, "g_lock": 5e-4, "c_v": 3e-12, "lsb": 67e-9,
            "coarse_code": 53, "fine_code": 80, "ring_white": 1 * PS ** 2, "ring_flicker": 0.0,
            "replica_white": 0.5 * PS ** 2, "replica_flicker": 0.0, "refbuf_white": 0.0, "refbuf_flicker": 0.0,
            "gate_white": 0.0, "comparator_white": 0.1 * PS ** 2, "gate_flicker": 0.0,
            "dac_frequency": frequency, "dac_noise": {"dac_static": [1e-22] * 4},
            "high_voltage_devices": 0, "cpu_minutes": 0.0}


def test_fine_step_carries_k_v():
    # 1.3 GHz/V * 67 nA / 500 uS = 174.2 kHz a code
    figures, _, _ = nb.budget(synthetic_sources())
    assert figures["fine_step_khz"] == pytest.approx(174.2, rel=0.01)
    doubled, _, _ = nb.budget(synthetic_sources(2.6e9))
    assert doubled["fine_step_khz"] == pytest.approx(348.4, rel=0.01)


def test_budget_shares_add_up_and_sigma_settles():
    figures, _, psd = nb.budget(synthetic_sources())
    shares = sum(value for name, value in figures.items() if name.endswith("_share_pct"))
    assert shares == pytest.approx(100, rel=1e-9)
    assert set(psd) == {"ring_thermal", "ring_flicker", "replica_path", "refbuf", "detector", "dac_static"}
    # the detector sees at least the ring's eight cycles of period jitter
    assert figures["detector_sigma_ps"] > math.sqrt(8) * 0.9


# ------------------------------------------------------------------------------
# .noise output
# ------------------------------------------------------------------------------

RAW_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xbias.xmpa.msky130_fd_pr__pfet_01v8", "onoise.m.xbias.xmpa.msky130_fd_pr__pfet_01v8.id",
             "onoise.m.xbias.xmnp.msky130_fd_pr__nfet_01v8", "onoise.m.xbias.xmnc.msky130_fd_pr__nfet_01v8",
             "onoise.m.xbias.xmpf.msky130_fd_pr__pfet_01v8", "onoise.m.xcoarse.xstatic.xsrc.msky130_fd_pr__pfet_01v8",
             "onoise.m.xcoarse.xu0.xsrc.msky130_fd_pr__pfet_01v8", "onoise.m.xfine.xb0.xsrc.msky130_fd_pr__pfet_01v8",
             "onoise.r.xcd.xrl.r0"]


def write_raw(path, rows, names=RAW_NAMES, points=None):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_output_groups(tmp_path):
    rows = [[1e3] + [2e-12] * (len(RAW_NAMES) - 1), [1e6] + [1e-12] * (len(RAW_NAMES) - 1)]
    write_raw(tmp_path / "ok.raw", rows)
    frequency, groups = nb.dac_groups(nb.read_raw(tmp_path / "ok.raw"))
    assert list(frequency) == [1e3, 1e6]
    # the .id part is not counted beside its device
    assert groups["bias_core"][0] == pytest.approx(4e-24)
    assert set(groups) == {"bias_core", "bias_vbp", "bias_vbpc", "bias_vbpf", "dac_static", "dac_coarse",
                           "dac_fine", "r_l"}


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        nb.read_raw(tmp_path / "absent.raw")


def test_truncated_noise_output_fails(tmp_path):
    rows = [[1e3] + [2e-12] * (len(RAW_NAMES) - 1)]
    write_raw(tmp_path / "short.raw", rows, points=2)
    with pytest.raises(SimulationError):
        nb.read_raw(tmp_path / "short.raw")


def test_garbled_noise_output_fails(tmp_path):
    rows = [[1e3] + ["nan"] + [2e-12] * (len(RAW_NAMES) - 2)]
    write_raw(tmp_path / "nan.raw", rows)
    with pytest.raises(SimulationError):
        nb.read_raw(tmp_path / "nan.raw")
    (tmp_path / "text.raw").write_text("ngspice stopped\n")
    with pytest.raises(SimulationError):
        nb.read_raw(tmp_path / "text.raw")


def test_noise_output_without_a_block_fails(tmp_path):
    names = [name for name in RAW_NAMES if "xfine" not in name]
    write_raw(tmp_path / "nofine.raw", [[1e3] + [2e-12] * (len(names) - 1)], names=names)
    with pytest.raises(SimulationError):
        nb.dac_groups(nb.read_raw(tmp_path / "nofine.raw"))


def test_flicker_and_white_split():
    # 1e-20/f + 1e-24: at 1e5 Hz 1.01e-24... written out at the two points
    low = 1e-20 / nb.NOISE_F_LOW + 1e-24
    high = 1e-20 / nb.NOISE_F_HIGH + 1e-24
    flicker, white = nb.flicker_and_white(low, high)
    assert flicker == pytest.approx(1e-20, rel=1e-6)
    assert white == pytest.approx(1e-24, rel=1e-6)


# ------------------------------------------------------------------------------
# charge kicks
# ------------------------------------------------------------------------------

VDD = 1.8


def square(time, rises, period):
    """Clock with 20 ps ramps, high for half a period after each rise."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - rise - period / 2) / 20e-12, 0, 1)
    return VDD * wave


def kick_waves(ring_lags, path_lags):
    """Ring clock with a lag that steps at each kick, and a reference clock
    whose rising edges lag by the given amounts."""
    time = np.arange(0, 40e-9, 1e-12)
    rises = np.arange(1e-9, 39e-9, T0)
    lag = np.zeros_like(rises)
    for moment, step in ring_lags:
        lag[rises > moment] += step
    reference = np.arange(2e-9, 38e-9, 4e-9)
    shifted = reference + np.array([path_lags.get(index, 0.0) for index in range(len(reference))])
    data = {"time": time, "pre_ck": square(time, rises + lag, T0), "refr_ck": square(time, shifted, 4e-9)}
    return data, reference


def test_kick_shifts_keep_size_and_sign():
    kicks = [5e-9, 9e-9, 13e-9]
    clean, reference = kick_waves([], {})
    kicked, _ = kick_waves([(5e-9, 2e-12), (9e-9, -1e-12), (13e-9, 0.5e-12)], {2: 3e-12, 5: -2e-12})
    path = {"refr_p": [(reference[2] - 0.5e-9, reference[2] - 0.5e-9, True)],
            "ref_p": [(reference[5] - 0.5e-9, reference[5] - 0.5e-9, True)]}
    ring_h, path_h = nb.kick_shifts(clean, kicked, kicked, VDD, kicks, path)
    assert ring_h == pytest.approx(np.array([2e-12, -1e-12, 0.5e-12]) / nb.Q_KICK, rel=0.02)
    assert path_h["refr_p"] == pytest.approx([3e-12 / nb.Q_KICK], rel=0.02)
    assert path_h["ref_p"] == pytest.approx([-2e-12 / nb.Q_KICK], rel=0.02)


def test_kick_shifts_fail_when_the_ring_stops():
    clean, _ = kick_waves([], {})
    stopped = dict(clean, pre_ck=np.where(clean["time"] < 10e-9, clean["pre_ck"], 0.0))
    with pytest.raises(SimulationError):
        nb.kick_shifts(clean, stopped, stopped, VDD, [5e-9, 20e-9], {"refr_p": [], "ref_p": []})


def test_period_jitter_integral():
    # h = 1e4 s/C and 1e-24 A^2/Hz over a whole 1 ns cycle: 1e8 * 0.5e-24 * 1e-9
    phases = np.linspace(0, 1e-9, 24, endpoint=False)
    value = nb.periodic_integral(phases, np.full(24, 1e8 * 1e-24 / 2), 1e-9)
    assert value == pytest.approx(5e-26, rel=1e-9)
    # sin squared over a period gives half the period
    assert nb.periodic_integral(phases, np.sin(2 * np.pi * phases / 1e-9) ** 2, 1e-9) == pytest.approx(0.5e-9, rel=1e-6)


def test_edge_noise_adds_both_edges():
    # rising: h = 1e4 s/C over 100 ps, falling: 2e4 s/C over 100 ps, 1e-24 A^2/Hz white
    offsets = np.linspace(-50e-12, 50e-12, 5)
    kicks = [(offset, 0.0, True) for offset in offsets] + [(offset, 0.0, False) for offset in offsets]
    shifts = np.array([1e4] * 5 + [2e4] * 5)
    noise = np.array([[0.0, 1e-24]] * 10)
    white, flicker = nb.edge_noise(kicks, shifts, noise)
    assert white == pytest.approx((1e8 + 4e8) * 0.5e-24 * 100e-12, rel=1e-9)
    assert flicker == 0.0
    with pytest.raises(SimulationError):
        nb.edge_noise(kicks[:7], shifts[:7], noise[:7])


def test_comparator_slope():
    # data - data_n rises through zero at 1.8 V / 100 ps
    time = np.arange(0, 40e-9, 1e-12)
    rising = np.clip((np.mod(time, 5e-9) - 1e-9) / 100e-12, 0, 1) * VDD
    data = {"time": time, "xbbpd.data": rising, "xbbpd.data_n": VDD - rising}
    slope, common = nb.comparator_input(data, VDD)
    assert slope == pytest.approx(2 * VDD / 100e-12, rel=0.01)
    assert common == pytest.approx(VDD / 2, rel=0.01)


# ------------------------------------------------------------------------------
# time-domain check
# ------------------------------------------------------------------------------

def test_time_domain_white_period_jitter():
    sources = dict(synthetic_sources(), replica_white=0.0, comparator_white=0.0, dac_noise={})
    rj, _ = nb.time_domain(sources, open_loop(), periods=2 ** 15)
    assert rj == pytest.approx(1.479 * PS, rel=0.03)


def test_synthesised_white_sequence_has_its_variance():
    generator = np.random.default_rng(3)
    sequence = nb.synthesise(lambda f: np.full_like(f, 2 * PS ** 2 / F_REF), 2 ** 16, F_REF, generator)
    assert np.std(sequence) == pytest.approx(PS, rel=0.02)


def test_time_domain_sign_detector_agrees_with_the_linear_loop():
    # a strong DAC noise makes the detector input wide, as at the corners
    sources = dict(synthetic_sources(), dac_frequency=[1e3, 1e5, 1e7, 1e10],
                   dac_noise={"bias_core": [1e-17, 1e-19, 1e-21, 1e-24]})
    figures, _, _ = nb.budget(sources)
    assert figures["rj_time_domain_ps"] == pytest.approx(figures["rj_ps"], rel=0.1)
    assert figures["detector_sigma_time_domain_ps"] == pytest.approx(figures["detector_sigma_ps"], rel=0.1)
    assert figures["detector_sigma_ps"] > 5


def test_budget_runs_and_prints_the_rtl_loop():
    figures, _, _ = nb.budget(synthetic_sources())
    assert nb.KI == common.KI_NOMINAL / 2 ** common.KI_FRACTION
    assert (figures["ki"], figures["latency"]) == (common.KI_NOMINAL, common.LATENCY)
