#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py    model fit at the corner and the model's rows
# ------------------------------------------------------------------------------
"""Measures the blocks at the corner that signoff gives, fits the parameters
of the real-number model, runs the model in Icarus around the RTL and prints
its figures as `name = number`.

    model_bench.py [--sigma-ps S] [--seeds N]
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mdll_bench as bench  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"

MODEL_SOURCES = ["mdll_model.sv", "model_refbuf.sv", "model_dac.sv", "model_ring.sv",
                 "model_divider.sv", "model_erl.sv", "model_detector.sv", "model_outbuf.sv"]

F_REF        = bench.F_REF
T_REF_NS     = 1e9 / F_REF
T0_NS        = T_REF_NS / bench.N_DIV
KI_NOMINAL   = bench.KI_NOMINAL
FINE_TARGET  = 140e3            # fine step after trim (Hz a code)
SIGMA_PS     = 5.0              # detector timing noise until the noise budget gives it
LOCK_CYCLES  = 120              # reference cycles before the wake or the step
OFF_NS       = 10000.0          # off window of the wake run
WAKE_PHASES  = 8
WAKE_FIRST   = 8
WAKE_LAST    = 64
STEP_CODES   = 1.0              # frequency step of the bandwidth run, in fine codes
STEP_CYCLES  = 64               # cycles recorded after the step
STEP_SEEDS   = 48
LATENCY      = 2                # decision to ring period, reference cycles
SMOOTH       = 4                # agreement: cycles in the moving mean

R_PULLUP_OHM = 200.0

Error = bench.SimulationError


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def bias_hold(corner):
    """Held-bias DAC current: step at the hold, droop and restart time."""
    bench.run_deck(corner, "bias_hold", "bias_hold.sp")
    data = measure.read_wrdata(corner.folder / "bias_hold.dat", ["i(vvc)", "v(vbp)", "v(en)"])
    return hold_figures(data["time"], -data["i(vvc)"], data["v(en)"], corner.vdd)


def hold_figures(time, current, enable, vdd, t_hold=20e-9, settle=60e-9):
    """Relative step and droop of the DAC current with VBP held, from a run
    with HOLD rising at t_hold and EN low over two windows.

    The current is read `settle` after each EN rise. The droop is the change
    between the two reads over the time between them, and the step is what
    is left at the first read after the droop is taken out. The restart time
    constant is the 90 % time of the first restart over ln 10."""
    rises = measure.edges(time, enable, vdd / 2)
    falls = measure.edges(time, enable, vdd / 2, rising=False)
    if len(rises) != 2 or len(falls) != 2:
        raise Error(f"bias_hold: expected two EN windows, found {len(falls)} falls and {len(rises)} rises")
    driven = float(np.interp(t_hold - 2e-9, time, current))
    if driven <= 0:
        raise Error("bias_hold: no DAC current before the hold")
    first, second = (float(np.interp(rise + settle, time, current)) for rise in rises)
    held_first = rises[0] + settle - t_hold
    droop = (second - first) / driven / (rises[1] - rises[0])
    step = (first - driven) / driven - droop * held_first

    after = (time > rises[0]) & (time < rises[0] + settle)
    reached = np.flatnonzero(current[after] >= 0.9 * first)
    if not len(reached):
        raise Error("bias_hold: the DAC current did not restart")
    t90 = time[after][reached[0]] - rises[0]
    return {"hold_step_ppm": step * 1e6, "hold_droop_ppm_per_us": droop * 1e6 * 1e-6,
            "dac_enable_ns": max(t90 / math.log(10), 1e-12) * 1e9}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def trim_scales(middle):
    """Fine LSB at each TRIM code against code 4, piecewise linear through the
    measured codes 0, 4 and 7."""
    nominal = middle["ifine_lsb_ua"]
    low = middle["ifine_lsb_ua_trim0"] / nominal
    high = middle["ifine_lsb_ua_trim7"] / nominal
    if not 0 < low < 1 < high:
        raise Error(f"fine LSB does not rise with TRIM: {low:.3f}, 1, {high:.3f}")
    return [low + (1 - low) * code / 4 if code <= 4 else 1 + (high - 1) * (code - 4) / 3
            for code in range(8)]


def load_resistance(ring):
    """R_L from the mean load current at each ring point, least squares
    through the origin."""
    vctrl, load = ring[:, 1], ring[:, 3]
    if np.any(load <= 0):
        raise Error("R_L current is not positive at every ring point")
    return float(np.sum(vctrl ** 2) / np.sum(vctrl * load))


def fit_parameters(table, ring, middle, detector, hold, vdd, sigma_ps):
    """Model parameters from the block runs. Q(V) is (I - I_RL)/f, which holds
    the replica path's charge, so q_rep is zero."""
    current, vctrl, frequency, load = ring.T
    charge = (current - load) / frequency
    if np.any(charge <= 0):
        raise Error("ring charge a cycle is not positive at every point")
    params = {"vdd_v": vdd, "ring_points": len(ring)}
    for index in range(len(ring)):
        params[f"ring_vctrl_v_{index}"] = vctrl[index]
        params[f"ring_freq_mhz_{index}"] = frequency[index] / 1e6
        params[f"ring_charge_fc_{index}"] = charge[index] * 1e15
    params.update({"r_load_ohm": load_resistance(ring), "r_pullup_ohm": R_PULLUP_OHM, "q_rep_fc": 0.0})

    params["dac_points"] = len(table)
    for index, (level, static, unit, lsb) in enumerate(table):
        params[f"dac_vctrl_v_{index}"] = level
        params[f"dac_static_ua_{index}"] = static * 1e6
        params[f"dac_unit_ua_{index}"] = unit * 1e6
        params[f"dac_lsb_ua_{index}"] = lsb * 1e6
    for code, scale in enumerate(trim_scales(middle)):
        params[f"trim_scale_{code}"] = scale
    params.update({key: hold[key] for key in ("hold_step_ppm", "hold_droop_ppm_per_us", "dac_enable_ns")})
    params.update({"c_fixed_pf": middle["c_dac_low_pf"] + middle["c_vctrl_cap_pf"] + middle["c_ring_pf"],
                   "c_unit_ff": middle["c_coarse_unit_ff"], "c_lsb_ff": middle["c_fine_lsb_ff"]})
    params.update({"det_flip0_ps": detector["flip_ps_dofs0"], "det_dofs_step_ps": detector["dofs_step_ps"],
                   "det_sigma_ps": sigma_ps})
    bad = [name for name, value in params.items() if not math.isfinite(value)]
    if bad:
        raise Error(f"fit gave no finite value for {', '.join(bad)}")
    return params


NOTES = {
    "r_pullup_ohm": "not measured; sets only how fast VCTRL reaches VDD in the off-state",
    "q_rep_fc": "the ring charge table holds the replica path's charge",
}


def write_parameters(params, path, title):
    lines = [f"# {title}", "# generated by bench/model_bench.py"]
    for name, value in params.items():
        note = f"    # {NOTES[name]}" if name in NOTES else ""
        lines.append(f"{name:<24} {value:.9g}{note}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected `name value`")
        params[fields[0]] = float(fields[1])
    return params


def with_trim(table, scale):
    scaled = table.copy()
    scaled[:, 3] *= scale
    return scaled


def trim_code(table, ring, middle, coarse, fine):
    """TRIM whose locked fine step at the given codes is nearest the target.
    The gain trim aims at the locked loop gain, because that is the gain the
    fine loop sees."""
    steps = []
    for code in range(8):
        step, _ = locked_step(table, ring, middle, coarse, fine, code)
        steps.append((abs(step - FINE_TARGET), code, step))
    _, code, step = min(steps)
    return code, step


def locked_step(table, ring, middle, coarse, fine, trim):
    """Frequency step a fine code in lock (Hz), from K_V, the fine LSB and the
    locked conductance on VCTRL."""
    conductance = bench.vctrl_conductance(ring, middle, coarse, fine)
    vctrl = conductance["vctrl_lock_v"]
    k_v = float(np.interp(vctrl, ring[:, 1], np.gradient(ring[:, 2], ring[:, 1])))
    lsb = float(np.interp(vctrl, table[:, 0], table[:, 3])) * trim_scales(middle)[trim]
    return k_v * lsb / (conductance["g_lock_us"] * 1e-6), conductance


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def compile_model(folder):
    target = Path(folder) / "model_tb.vvp"
    sources = [MODEL / name for name in MODEL_SOURCES]
    sources += [ROOT / "bench" / "model_loop_logic.sv", ROOT / "bench" / "model_tb.sv",
                RTL / "fine_filter.sv", RTL / "coarse_decoder.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(MODEL), "-s", "model_tb", "-o", str(target)]
                            + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise Error("iverilog failed on the model:\n" + result.stdout + result.stderr)
    return target


def run_model(vvp, params, log, **plusargs):
    """One Icarus run of the model testbench. Any assertion or fatal message
    fails the run."""
    arguments = [f"+params={params}", f"+log={log}"]
    for name, value in plusargs.items():
        arguments.append(f"+{name}" if value is True else f"+{name}={value}")
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                            cwd=Path(log).parent)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL|Error|Fatal)", output, re.M):
        raise Error(f"model run {Path(log).name} failed:\n" + output[-3000:])
    return parse_log(log)


def parse_log(path):
    """Record of a model run: CK rises with the reference-launch flag, REF
    rises, fine-code samples and the START edges."""
    record = {"ck": [], "launch": [], "ref": [], "code_time": [], "code": [], "early": [],
              "vctrl": [], "start_off": None, "start_on": None, "end": None}
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: model log not found")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if fields[0] == "ck" and len(fields) == 3:
                record["ck"].append(float(fields[1]))
                record["launch"].append(int(fields[2]))
            elif fields[0] == "ref" and len(fields) == 2:
                record["ref"].append(float(fields[1]))
            elif fields[0] == "code" and len(fields) == 6:
                record["code_time"].append(float(fields[1]))
                record["code"].append(int(fields[2]))
                record["early"].append(int(fields[3]))
                record["vctrl"].append(float(fields[4]))
            elif fields[0] in ("start_off", "start_on", "end") and len(fields) == 2:
                record[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
    if record["end"] is None:
        raise ValueError(f"{path}: the run did not reach its end")
    for key in ("ck", "launch", "ref", "code_time", "code", "early", "vctrl"):
        record[key] = np.array(record[key])
    return record


def model_plusargs(coarse, fine, dofs, trim, ki=KI_NOMINAL):
    return {"coarse": coarse, "fine": fine, "dofs": dofs, "trim": trim, "ki": ki}


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def wake_error_pct(ck, ref, start_on, t0_ns, first=WAKE_FIRST, last=WAKE_LAST):
    """Worst CK period error from reference cycle `first` to `last` after
    START rose, in % of t0. Cycle k runs from the k-th rising REF edge after
    START to the next, and a period belongs to the cycle of its closing edge."""
    ck, ref = np.asarray(ck, float), np.asarray(ref, float)
    edges = ref[ref > start_on]
    if len(edges) < last + 1:
        raise ValueError(f"{len(edges)} reference edges after START, {last + 1} needed")
    begin, end = edges[first - 1], edges[last]
    closing = np.flatnonzero((ck[1:] >= begin) & (ck[1:] < end)) + 1
    if len(closing) < 8 * (last - first):
        raise ValueError(f"only {len(closing)} ring periods in cycles {first} to {last}")
    periods = ck[closing] - ck[closing - 1]
    return float(np.max(np.abs(periods - t0_ns)) / t0_ns * 100)


def wake_runs(vvp, params, folder, start, phases=WAKE_PHASES):
    """Wake after OFF_NS off with START's phase swept over the reference
    period. Returns the worst error and the error of each phase."""
    tref0 = 5.0
    errors = []
    for phase in range(phases):
        off = tref0 + LOCK_CYCLES * T_REF_NS + T_REF_NS / 4
        on = off + OFF_NS + (phase + 0.5) / phases * T_REF_NS
        log = Path(folder) / f"model_wake_{phase}.log"
        record = run_model(vvp, params, log, seed=phase + 1, tref0_ns=tref0, vctrl0=start["vctrl"],
                           start_off_ns=f"{off:.4f}", start_on_ns=f"{on:.4f}",
                           stop_ns=f"{on + (WAKE_LAST + 2) * T_REF_NS:.4f}", **start["codes"])
        errors.append(wake_error_pct(record["ck"], record["ref"], record["start_on"], T0_NS))
    return max(errors), errors


# ------------------------------------------------------------------------------
# Fine-loop bandwidth
# ------------------------------------------------------------------------------

def loop_response(gain, cycles, latency=LATENCY):
    """Unit step response of the sampled first-order loop
    c[k+1] = c[k] + gain * (1 - c[k+1-latency])."""
    response = np.zeros(cycles + latency)
    for k in range(latency - 1, cycles + latency - 1):
        response[k + 1] = response[k] + gain * (1 - response[k + 1 - latency])
    return response[latency - 1:latency - 1 + cycles]


def fit_gain(trajectory, latency=LATENCY):
    """Loop gain and amplitude whose step response best fits the averaged
    trajectory (least squares over a gain grid, amplitude solved per gain)."""
    trajectory = np.asarray(trajectory, float)
    if len(trajectory) < 8 or not np.all(np.isfinite(trajectory)):
        raise ValueError("step trajectory too short or not finite")
    best = None
    for gain in np.geomspace(0.003, 0.9, 600):
        shape = loop_response(gain, len(trajectory), latency)
        amplitude = float(shape @ trajectory / (shape @ shape))
        residual = float(np.sum((trajectory - amplitude * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, gain, amplitude)
    return best[1], best[2]


def sampled_bandwidth(gain, f_ref=F_REF, latency=LATENCY):
    """-3 dB frequency of H(z) = g z^-L / (1 - z^-1 + g z^-L)."""
    if not 0 < gain < 1:
        raise ValueError(f"loop gain {gain} outside (0, 1)")
    frequency = np.linspace(1e3, f_ref / 2, 20000)
    z = np.exp(1j * 2 * np.pi * frequency / f_ref)
    magnitude = np.abs(gain * z ** -latency / (1 - 1 / z + gain * z ** -latency))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if not len(below):
        raise ValueError("closed loop never falls 3 dB below its DC gain")
    return float(frequency[below[0]])


def formula_gain(ki, sigma_ps, ps_per_code):
    """Linearised loop gain: filter step ki/16 code, detector sqrt(2/pi)/sigma,
    detector input 8 ring periods of ps_per_code each a code."""
    return ki / 16 * math.sqrt(2 / math.pi) / sigma_ps * bench.N_DIV * ps_per_code


def step_runs(vvp, params, folder, start, step_hz, seeds=STEP_SEEDS):
    """Averaged fine-code response to a reference step of step_hz at the ring,
    normalised to STEP_CODES."""
    ppm = step_hz * STEP_CODES / bench.F_TARGET * 1e6
    tref0 = 5.0
    cycles = LOCK_CYCLES + STEP_CYCLES
    runs = []
    for seed in range(1, seeds + 1):
        log = Path(folder) / "model_step.log"
        record = run_model(vvp, params, log, seed=seed, tref0_ns=tref0, vctrl0=start["vctrl"],
                           step_cycle=LOCK_CYCLES, step_ppm=f"{ppm:.4f}",
                           stop_ns=f"{tref0 + (cycles + 1) * T_REF_NS:.4f}", **start["codes"])
        step_time = tref0 + LOCK_CYCLES * T_REF_NS
        codes = record["code"][record["code_time"] > step_time - 32 * T_REF_NS][:32 + STEP_CYCLES]
        if len(codes) < 32 + STEP_CYCLES:
            raise Error(f"step run {seed}: {len(codes)} code samples, {32 + STEP_CYCLES} needed")
        runs.append(codes)
    mean = np.mean(runs, axis=0)
    before = float(np.mean(mean[:32]))
    return (mean[32:] - before) / STEP_CODES


# ------------------------------------------------------------------------------
# Agreement with the transistor loop
# ------------------------------------------------------------------------------

def moving_mean(values, width=SMOOTH):
    values = np.asarray(values, float)
    if len(values) < width:
        raise ValueError(f"{len(values)} values, at least {width} needed")
    return np.convolve(values, np.ones(width) / width, mode="valid")


def agreement_pct(model_codes, transistor_codes, window=measure.WINDOW):
    """Largest difference of the two fine-code trajectories, each a moving
    mean over SMOOTH cycles, in % of the transistor loop's initial code
    error (its first code against the median of its last `window` codes)."""
    model_codes = np.asarray(model_codes, float)
    transistor_codes = np.asarray(transistor_codes, float)
    cycles = min(len(model_codes), len(transistor_codes))
    if cycles < window + SMOOTH:
        raise ValueError(f"{cycles} common cycles, at least {window + SMOOTH} needed")
    initial = abs(transistor_codes[0] - np.median(transistor_codes[cycles - window:cycles]))
    if initial < 1:
        raise ValueError("the transistor loop started within one code of its lock code")
    difference = moving_mean(model_codes[:cycles]) - moving_mean(transistor_codes[:cycles])
    return float(np.max(np.abs(difference)) / initial * 100)


def model_agreement(waves, vdd, params, start, folder):
    """Model error on the transistor loop's response, in %.

    The model runs from the transistor run's start: its coarse code, fine
    preset, DOFS, Ki and VCTRL preset, the ring free from time zero, erl and
    the divider released at 6.5 ring periods and the first reference edge
    late by the same phase error, with the detector noise off as in the
    transistor deck. Both fine-code records are sampled like measure.py does."""
    folder = Path(folder)
    transistor = measure.decision_codes(waves, vdd)
    quiet = read_parameters(params)
    quiet["det_sigma_ps"] = 0.0
    quiet_path = write_parameters(quiet, folder / "model_params_quiet.txt",
                                  "model parameters with the detector noise off")
    vvp = compile_model(folder)
    tref0 = 8 * T0_NS + start["phase_error"] * 1e9
    record = run_model(vvp, quiet_path, folder / "model_agreement.log", seed=1, free_start=True,
                       release_ns=f"{6.5 * T0_NS:.4f}", tref0_ns=f"{tref0:.4f}", rstn_ns=f"{tref0 + 2:.4f}",
                       vctrl0=f"{start['vctrl']:.4f}",
                       stop_ns=f"{tref0 + (start['cycles'] + 1.5) * T_REF_NS:.4f}",
                       **model_plusargs(start["coarse"], start["fine"], start["dofs"], bench.TRIM_NOMINAL,
                                        start.get("ki", KI_NOMINAL)))
    return agreement_pct(record["code"], transistor), record


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def detector_sigma(corner, given):
    """Detector timing noise sigma (ps) for the corner. The noise budget is
    used once it is present, otherwise the command-line value."""
    try:
        sys.path.insert(0, str(MODEL))
        import noise_budget
    except ImportError:
        return given.sigma_ps, None
    budget = noise_budget.estimate(corner.folder, corner.header, corner.netlist, corner.name)
    return budget["detector_sigma_ps"], budget


def fit_model(corner, table, ring, middle, detector, sigma_ps):
    hold = bias_hold(corner)
    params = fit_parameters(table, ring, middle, detector, hold, corner.vdd, sigma_ps)
    path = write_parameters(params, corner.folder / "model_params.txt",
                            f"model parameters at {corner.name}, fitted from this run's block benches")
    return path, params


def bench_model(corner, given):
    table, ring, middle = bench.tuning(corner)
    dofs, detector = bench.detector_trim(corner)
    sigma, budget = detector_sigma(corner, given)
    path, params = fit_model(corner, table, ring, middle, detector, sigma)

    presets = bench.nearest_codes(table, ring)
    trim, _ = trim_code(table, ring, middle, presets["coarse"], presets["fine"])
    trimmed = bench.nearest_codes(with_trim(table, trim_scales(middle)[trim]), ring)
    step_hz, conductance = locked_step(table, ring, middle, trimmed["coarse"], trimmed["fine"], trim)
    start = {"vctrl": f"{trimmed['vctrl']:.4f}",
             "codes": model_plusargs(trimmed["coarse"], trimmed["fine"], dofs, trim)}

    vvp = compile_model(corner.folder)
    wake, per_phase = wake_runs(vvp, path, corner.folder, start)
    trajectory = step_runs(vvp, path, corner.folder, start, step_hz, given.seeds)
    gain, amplitude = fit_gain(trajectory)
    ps_per_code = T0_NS * 1e3 * step_hz / bench.F_TARGET
    formula = formula_gain(KI_NOMINAL, sigma, ps_per_code)

    for phase, error in enumerate(per_phase):
        print(f"# source: model, wake phase {phase}/{WAKE_PHASES}: {error:.4f} %", file=sys.stderr)
    print(f"# source: model, step response over {given.seeds} seeds: "
          + " ".join(f"{value:.2f}" for value in trajectory[:24]), file=sys.stderr)
    figures = {
        "wake_error_pct": wake,
        "fine_bw_mhz": sampled_bandwidth(gain) / 1e6,
        "fine_bw_formula_mhz": sampled_bandwidth(formula) / 1e6,
        "loop_gain_fitted": gain,
        "loop_gain_formula": formula,
        "step_amplitude": amplitude,
        "detector_sigma_ps": sigma,
        "step_seeds": given.seeds,
        "trim_code": trim,
        "fine_step_locked_khz": step_hz / 1e3,
        "coarse_code": trimmed["coarse"],
        "fine_preset": trimmed["fine"],
        "dofs_code": dofs,
        "c_v_pf": conductance["c_v_pf"],
        "r_load_ohm": params["r_load_ohm"],
        "hold_step_ppm": params["hold_step_ppm"],
        "hold_droop_ppm_per_us": params["hold_droop_ppm_per_us"],
    }
    if budget is not None:
        figures["rj_ps"] = budget["rj_ps"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--sigma-ps", type=float, default=SIGMA_PS,
                        help="detector timing noise sigma while the noise budget is absent")
    parser.add_argument("--seeds", type=int, default=STEP_SEEDS, help="fixed seeds of the step runs")
    args = parser.parse_args()

    corner = bench.Corner()
    try:
        figures = bench_model(corner, args)
    except (Error, ValueError, IndexError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1
    usage = os.times()
    figures["cpu_minutes"] = (usage.children_user + usage.children_system + usage.user) / 60
    print("# source: model (real-number SystemVerilog fitted at this corner, Icarus)", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
