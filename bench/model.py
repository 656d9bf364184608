#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    model fit at the corner and the model's rows
# ------------------------------------------------------------------------------

import argparse
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from common import (DAC_VCTRL, F_REF, F_TARGET, FIRST_REPLACED, KI_NOMINAL, LATENCY, N_DIV, ROOT, RTL, TRIM_NOMINAL,
                    SimulationError, dac_current, dac_currents, detector_trim, in_parallel, main, need, nearest_codes, ring_curve,
                    run_deck, vctrl_conductance)
from shared_runs import core, shared

MODEL = ROOT / "model"

MODEL_SOURCES = ["model_params.sv", "mdll_model.sv", "model_refbuf.sv", "model_dac.sv", "model_ring.sv",
                 "model_divider.sv", "model_erl.sv", "model_detector.sv", "model_outbuf.sv"]

T_REF_NS     = 1e9 / F_REF
T0_NS        = T_REF_NS / N_DIV
SIGMA_PS     = 5.0              # fit value of the agreement run, whose detector noise is off
LOCK_CYCLES  = 80               # reference cycles before the wake or the step
RING_POINTS  = 8                # ring f(I) transients of the fit, as many as the dco bench
OFF_NS       = 10000.0          # off window of the wake run
WAKE_PHASES  = 8
WAKE_FIRST   = 8
WAKE_LAST    = 64
STEP_CODES   = 1.0              # reference step of the bandwidth run, in fine codes at TRIM 4
STEP_CYCLES  = 48               # reference cycles from one step to the next
STEP_BEFORE  = 16               # cycles before a step that set its base line
STEP_PAIRS   = 1024             # up and down steps of each bandwidth run
SEED         = 1                # detector noise seed of the run with the wakes
STEP_SEEDS   = (1, 2, 3)        # detector noise seeds of the bandwidth runs
LOCK_CAP_NS  = 200e3            # cap on the time to lock from reset
LOOP_DELAY   = LATENCY + 1      # reference cycles from a period's error to the code that answers it
BLOCK        = 8                # agreement: cycles in each mean of the settling window
SETTLED      = 16               # agreement: last cycles of a step response taken as settled
RELEASE      = 6.5              # agreement: ring periods to the release of erl and the divider

R_PULLUP_OHM = 200.0
TOP_MARGIN   = 0.1              # last measured DAC point below VDD (V)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

BIAS_FIGURES = ("bias_fast_settle_ns", "bias_filter_drop_uv", "bias_hold_droop_uv")


def bias_hold(corner):
    """Held-bias DAC current against the time held, the restart time, the
    deck's own figures of the VBP filter and the held droop, and the held
    VBP's time constant through its filter with FAST low and high. It runs
    once a sign-off run (shared_runs)."""
    return shared(corner, "bias_hold", ["bias_hold.sp", "vbp_filter.sp"], (), lambda: run_bias_hold(corner))


def run_bias_hold(corner):
    printed = run_deck(corner, "bias_hold", "bias_hold.sp")
    data = measure.read_wrdata(corner.folder / "bias_hold.dat", ["i(vvc)", "v(vbp)", "v(en)"])
    figures = hold_figures(data["time"], data["i(vvc)"], data["v(en)"], corner.vdd)
    figures.update(zip(BIAS_FIGURES, need(printed, BIAS_FIGURES, "bias_hold")))
    filter_ = run_deck(corner, "vbp_filter", "vbp_filter.sp")
    figures.update(zip(FILTER_FIGURES, need(filter_, FILTER_FIGURES, "vbp_filter")))
    return figures


FILTER_FIGURES = ("vbp_filter_ns", "vbp_bypass_ns")


HOLD_RISE = 14e-6               # HOLD rises in bias_hold.sp, after 10 us of the VBP filter's settling
HOLD_READ = 60e-9               # held current read this long after each EN rise


def hold_figures(time, current, enable, vdd, t_hold=HOLD_RISE, settle=HOLD_READ):
    """DAC current with the bias held, as a share of the driven current,
    against the time held, from a run with one EN window before HOLD rises at
    t_hold and two after it.

    The driven current is read just before HOLD rises. The first held point
    is read just before the second window, so it holds the step of the
    opening switches, and the others `settle` after each later EN rise. The
    restart time constant is the time that the last restart, the longest held,
    takes to stay within 10 % of its current at the read, over ln 10. That
    current must be within 1 % of the one halfway to the read."""
    rises = measure.edges(time, enable, vdd / 2)
    falls = measure.edges(time, enable, vdd / 2, rising=False)
    if len(rises) != 3 or len(falls) != 3:
        raise SimulationError(f"bias_hold: expected three EN windows, found {len(falls)} falls and {len(rises)} rises")
    if not falls[0] < rises[0] < t_hold < falls[1]:
        raise SimulationError("bias_hold: HOLD does not rise between the first and second EN windows")
    driven = float(np.interp(t_hold - 2e-9, time, current))
    if driven <= 0:
        raise SimulationError("bias_hold: no DAC current before the hold")
    start = (time > rises[0]) & (time < t_hold)
    if not np.any(current[start] >= 0.9 * driven):
        raise SimulationError("bias_hold: the DAC current did not start before the hold")
    reads = [falls[1] - 2e-9] + [rise + settle for rise in rises[1:]]
    points = [(0.0, 1.0)] + [((read - t_hold) * 1e6, float(np.interp(read, time, current)) / driven)
                             for read in reads]

    final = points[-1][1] * driven
    restart = (time > rises[-1]) & (time <= reads[-1])
    if final <= 0 or not np.any(restart):
        raise SimulationError("bias_hold: no DAC current after the last EN rise")
    halfway = float(np.interp(reads[-1] - settle / 2, time, current))
    if abs(halfway - final) > 0.01 * final:
        raise SimulationError("bias_hold: the DAC current has not settled by the read after the last EN rise")
    outside = np.flatnonzero(np.abs(current[restart] - final) > 0.1 * final)
    t10 = time[restart][outside[-1]] - rises[-1] if len(outside) else 0.0
    figures = {"hold_points": len(points), "dac_enable_ns": max(t10 / math.log(10), 1e-12) * 1e9}
    for index, (held_us, share) in enumerate(points):
        figures[f"hold_time_us_{index}"] = held_us
        figures[f"hold_scale_{index}"] = share
    return figures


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
        raise SimulationError(f"fine LSB does not rise with TRIM: {low:.3f}, 1, {high:.3f}")
    return [low + (1 - low) * code / 4 if code <= 4 else 1 + (high - 1) * (code - 4) / 3
            for code in range(8)]


def load_resistance(ring):
    """R_L from the mean load current at each ring point, least squares
    through the origin."""
    vctrl, load = ring[:, 1], ring[:, 3]
    if np.any(load <= 0):
        raise SimulationError("R_L current is not positive at every ring point")
    return float(np.sum(vctrl ** 2) / np.sum(vctrl * load))


def fit_parameters(table, ring, middle, detector, hold, vdd, sigma_ps):
    """Model parameters from the block runs. Q(V) is (I - I_RL)/f, which holds
    the replica path's charge, so q_rep is zero."""
    current, vctrl, frequency, load = ring.T
    charge = (current - load) / frequency
    if np.any(charge <= 0):
        raise SimulationError("ring charge a cycle is not positive at every point")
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
    params.update({name: value for name, value in hold.items() if name not in BIAS_FIGURES})
    params.update({"c_fixed_pf": middle["c_dac_low_pf"] + middle["c_vctrl_cap_pf"] + middle["c_ring_pf"],
                   "c_unit_ff": middle["c_coarse_unit_ff"], "c_lsb_ff": middle["c_fine_lsb_ff"]})
    params.update(detector_table(detector))
    params["det_sigma_ps"] = sigma_ps
    bad = [name for name, value in params.items() if not math.isfinite(value)]
    if bad:
        raise SimulationError(f"fit gave no finite value for {', '.join(bad)}")
    return params


NOTES = {
    "r_pullup_ohm": "not measured; sets only how fast VCTRL reaches VDD in the off-state",
    "q_rep_fc": "the ring charge table holds the replica path's charge",
}


def write_parameters(params, path, title):
    lines = [f"# {title}", "# generated by bench/model.py"]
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


def detector_table(detector):
    """Flip point against DOFS, piecewise linear through the codes that the
    trim search measured: 0, the chosen code and 31."""
    code = int(round(detector["dofs_code"]))
    points = [(0, detector["flip_ps_dofs0"]), (code, detector["flip_ps_trimmed"]), (31, detector["flip_ps_dofs31"])]
    points = sorted(dict(points).items())
    if len(points) < 2 or any(later[1] >= earlier[1] for earlier, later in zip(points, points[1:])):
        raise SimulationError(f"detector flip point does not fall with DOFS: {points}")
    table = {"det_points": len(points)}
    for index, (dofs, flip) in enumerate(points):
        table[f"det_dofs_{index}"] = dofs
        table[f"det_flip_ps_{index}"] = flip
    return table


def locked_step(table, ring, middle, coarse, fine, trim):
    """Frequency step a fine code in lock (Hz), from K_V, the fine LSB and the
    locked conductance on VCTRL."""
    conductance = vctrl_conductance(ring, middle, coarse, fine)
    vctrl = conductance["vctrl_lock_v"]
    k_v = float(np.interp(vctrl, ring[:, 1], np.gradient(ring[:, 2], ring[:, 1])))
    lsb = float(np.interp(vctrl, table[:, 0], table[:, 3])) * trim_scales(middle)[trim]
    return k_v * lsb / (conductance["g_lock_us"] * 1e-6), conductance


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

LOGIC_SOURCES = ["mdll_logic.sv", "reset_sync.sv", "sync2.sv", "start_control.sv", "sequencer.sv",
                 "freq_counter.sv", "calibration.sv", "lock_detect.sv", "register_block.sv",
                 "fine_filter.sv", "coarse_decoder.sv"]


def compile_model(folder, logic=True):
    """Model testbench around the logic top (mdll_logic), or around the fine
    filter alone as the transistor loop deck runs it (logic=False)."""
    target = Path(folder) / ("model_tb_logic.vvp" if logic else "model_tb_loop.vvp")
    sources = [MODEL / name for name in MODEL_SOURCES] + [ROOT / "bench" / "model_tb.sv"]
    if logic:
        sources += [RTL / name for name in LOGIC_SOURCES]
        defines = ["-DMDLL_LOGIC"]
    else:
        sources += [ROOT / "bench" / "model_loop_logic.sv", RTL / "fine_filter.sv", RTL / "coarse_decoder.sv"]
        defines = []
    result = subprocess.run(["iverilog", "-g2012", *defines, "-I", str(MODEL), "-s", "model_tb", "-o", str(target)]
                            + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed on the model:\n" + result.stdout + result.stderr)
    return target


ASSERTION = re.compile(r"^ERROR: .*?: (model_\w+: .*)$", re.M)


def run_model(vvp, params, log, allow_assertions=False, **plusargs):
    """One Icarus run of the model testbench. A fatal message always fails
    the run, and so does an assertion unless allow_assertions is set, when
    the record carries their messages instead."""
    arguments = [f"+params={params}", f"+log={log}"]
    for name, value in plusargs.items():
        arguments.append(f"+{name}" if value is True else f"+{name}={value}")
    with core():
        result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                                cwd=Path(log).parent)
    output = result.stdout + result.stderr
    assertions = ASSERTION.findall(output)
    other = [line for line in re.findall(r"^(?:ERROR|FATAL|Error|Fatal).*$", output, re.M)
             if not ASSERTION.match(line)]
    if result.returncode != 0 or other or (assertions and not allow_assertions):
        raise SimulationError(f"model run {Path(log).name} failed:\n" + output[-3000:])
    record = parse_log(log)
    record["assertions"] = assertions
    return record


def parse_log(path):
    """Record of a model run: CK rises with the reference-launch flag, REF
    rises, fine-code samples, the START edges and the reference steps."""
    record = {"ck": [], "launch": [], "ref": [], "code_time": [], "code": [], "early": [],
              "vctrl": [], "start_off": [], "start_on": [], "step_time": [], "step_sign": [],
              "lock": None, "calibration": None, "ki": None, "end": None}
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
            elif fields[0] in ("start_off", "start_on") and len(fields) == 2:
                record[fields[0]].append(float(fields[1]))
            elif fields[0] == "step" and len(fields) == 3:
                record["step_time"].append(float(fields[1]))
                record["step_sign"].append(int(fields[2]))
            elif fields[0] == "lock" and len(fields) == 6:
                record["lock"] = float(fields[1])
                record["calibration"] = dict(zip(("coarse", "fine", "trim", "dofs"), map(int, fields[2:])))
            elif fields[0] == "end" and len(fields) == 2:
                record["end"] = float(fields[1])
            elif fields[0] == "ki" and len(fields) == 2:
                record["ki"] = int(fields[1])
            elif fields[0] == "cap" and len(fields) == 2:
                raise ValueError(f"{path}: the run reached its time cap before its sequence ended")
            else:
                raise IndexError
        except (ValueError, IndexError) as problem:
            if "time cap" in str(problem):
                raise
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
    if record["end"] is None:
        raise ValueError(f"{path}: the run did not reach its end")
    for key in ("ck", "launch", "ref", "code_time", "code", "early", "vctrl",
                "start_off", "start_on", "step_time", "step_sign"):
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
    START to the next, and a period belongs to the cycle of its closing edge.
    A ring that has stopped counts with the time from its last edge to the
    end of the window, so a stall is never read as a small error."""
    ck, ref = np.asarray(ck, float), np.asarray(ref, float)
    edges = ref[ref > start_on]
    if len(edges) < last + 1:
        raise ValueError(f"{len(edges)} reference edges after START, {last + 1} needed")
    begin, end = edges[first - 1], edges[last]
    started = ck[ck > start_on]
    if not len(started):
        raise ValueError("the ring made no edge after START")
    closing = np.flatnonzero((ck[1:] >= begin) & (ck[1:] < end)) + 1
    periods = list(ck[closing] - ck[closing - 1])
    before_end = started[started < end]
    if len(before_end):
        periods.append(max(end - before_end[-1], t0_ns))
    return float(np.max(np.abs(np.array(periods) - t0_ns)) / t0_ns * 100)


def wake_errors(record, phases=WAKE_PHASES):
    """Wake error of every wake in a run, each judged up to the next falling
    START."""
    if len(record["start_on"]) != phases:
        raise ValueError(f"{len(record['start_on'])} wakes recorded, {phases} asked")
    errors = []
    for on in record["start_on"]:
        later = record["start_off"][record["start_off"] > on]
        until = later[0] if len(later) else record["end"]
        errors.append(wake_error_pct(record["ck"][record["ck"] < until],
                                     record["ref"][record["ref"] < until], on, T0_NS))
    return errors


# ------------------------------------------------------------------------------
# Fine-loop bandwidth
# ------------------------------------------------------------------------------

def loop_response(gain, cycles, latency=LOOP_DELAY):
    """Unit step response of the sampled first-order loop
    c[k+1] = c[k] + gain * (1 - c[k+1-latency])."""
    response = np.zeros(cycles + latency)
    for k in range(latency - 1, cycles + latency - 1):
        response[k + 1] = response[k] + gain * (1 - response[k + 1 - latency])
    return response[latency - 1:latency - 1 + cycles]


def fit_gain(trajectory, latencies=(LOOP_DELAY,)):
    """Loop gain, amplitude and latency whose step response best fits the
    averaged trajectory (least squares over a gain grid for each latency,
    amplitude solved per gain). The bench fits at the RTL's latency alone, so
    that the closed form and the step response describe one loop."""
    trajectory = np.asarray(trajectory, float)
    if len(trajectory) < 8 or not np.all(np.isfinite(trajectory)):
        raise ValueError("step trajectory too short or not finite")
    best = None
    for latency in latencies:
        for gain in np.geomspace(0.003, 0.9, 600):
            shape = loop_response(gain, len(trajectory), latency)
            amplitude = float(shape @ trajectory / (shape @ shape))
            residual = float(np.sum((trajectory - amplitude * shape) ** 2))
            if best is None or residual < best[0]:
                best = (residual, gain, amplitude, latency)
    return best[1], best[2], best[3]


def sampled_bandwidth(gain, f_ref=F_REF, latency=LOOP_DELAY):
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
    return ki / 16 * math.sqrt(2 / math.pi) / sigma_ps * N_DIV * ps_per_code


def step_response(record, cycles=STEP_CYCLES, before=STEP_BEFORE):
    """Fine-code response to each reference step of a run, the sign of the
    step taken out, as rows of cycles after the step less the mean of the
    `before` cycles ahead of it."""
    rows = []
    for time, sign in zip(record["step_time"], record["step_sign"]):
        if sign not in (-1, 1):
            raise ValueError(f"step at {time:.1f} ns has sign {sign}, not +1 or -1")
        index = int(np.searchsorted(record["code_time"], time))
        if index < before or index + cycles > len(record["code"]):
            raise ValueError(f"step at {time:.1f} ns lacks {before} code samples before it "
                             f"or {cycles} after it")
        codes = record["code"].astype(float)
        rows.append(sign * (codes[index:index + cycles] - np.mean(codes[index - before:index])))
    if not rows:
        raise ValueError("no reference step recorded")
    return np.array(rows)


# ------------------------------------------------------------------------------
# Agreement with the transistor loop
# ------------------------------------------------------------------------------

def around_step(times, codes, step_time, before=measure.WINDOW):
    """Fine codes from `before` samples ahead of the first sample after
    step_time to the end of the record."""
    times, codes = np.asarray(times, float), np.asarray(codes, float)
    first = int(np.searchsorted(times, step_time, side="right"))
    if first < before:
        raise ValueError(f"{first} code samples before the step, {before} needed")
    return codes[first - before:]


def block_means(codes, cycles, before=measure.WINDOW, block=BLOCK):
    """Response to a step, as means over blocks of `block` cycles from the
    step on: the codes less the mean of the `before` codes ahead of the step,
    up to sample `cycles` of the record."""
    codes = np.asarray(codes, float)
    blocks = (cycles - before) // block
    response = codes[before:before + blocks * block] - np.mean(codes[:before])
    return response.reshape(blocks, block).mean(axis=1)


def step_error_pct(model_codes, transistor_codes, step_codes, before=measure.WINDOW, block=BLOCK):
    """Model error on the fine loop's response to a reference step, in %.

    Both records start `before` samples ahead of the step. The settling
    window runs from the step to the end of the shorter record and is cut
    into blocks of `block` cycles from the step on. Each response is taken
    from the mean of its own codes ahead of the step and averaged over every
    block, and the error is the largest difference of the two block means, in
    % of the step's size in fine codes, which the bench fixes before the run.
    A block holds several periods of the bang-bang dither, so the dither's
    phase at the step does not count."""
    if not step_codes > 0:
        raise ValueError(f"step size {step_codes} codes is not positive")
    cycles = min(len(model_codes), len(transistor_codes))
    if cycles < before + 4 * block:
        raise ValueError(f"{cycles} common cycles, at least {before + 4 * block} needed")
    difference = block_means(model_codes, cycles, before, block) - block_means(transistor_codes, cycles, before, block)
    return float(np.max(np.abs(difference)) / step_codes * 100)


def settled_move(codes, before=measure.WINDOW, window=SETTLED):
    """Mean of the last `window` codes less the mean of the `before` codes
    ahead of the step."""
    codes = np.asarray(codes, float)
    return float(np.mean(codes[-window:]) - np.mean(codes[:before]))


def settled_drift(codes, window=SETTLED):
    """Mean of the second half of the last `window` codes less that of the
    first half, which is near zero once the loop has settled."""
    codes = np.asarray(codes[-window:], float)
    half = len(codes) // 2
    return float(np.mean(codes[half:]) - np.mean(codes[:half]))


# ------------------------------------------------------------------------------
# Fit to the transistor lock run
# ------------------------------------------------------------------------------

def transistor_lock(waves, vdd, window=measure.WINDOW):
    """Lock point of a transistor lock run: mean fine code and mean VCTRL
    over its last `window` reference cycles."""
    data = measure.read_wrdata(waves, ["REF_CK", "VCTRL"] + measure.CODE_NAMES)
    _, codes = measure.fine_codes(data, vdd / 2)
    starts = measure.edges(data["time"], data["REF_CK"], vdd / 2)
    if len(codes) < window or len(starts) < window + 1:
        raise ValueError(f"{waves}: fewer than {window} reference cycles in the lock run")
    levels = measure.window_means(data["time"], data["VCTRL"], starts[-window - 1:])
    return {"fine": float(np.mean(codes[-window:])), "vctrl": float(np.mean(levels))}


def table_lookup(x, xs, ys):
    """Piecewise-linear lookup extrapolated from the end segments, as the
    model's own."""
    k = segment(x, xs)
    return float(ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]))


def table_slope(x, xs, ys):
    k = segment(x, xs)
    return float((ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]))


def segment(x, xs):
    return int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))


def columns(params, count, *names):
    return [np.array([params[f"{name}_{index}"] for index in range(int(params[count]))]) for name in names]


def fit_ring_to_lock(params, lock, coarse, dofs, trim=TRIM_NOMINAL):
    """Model parameters whose ring locks where the transistor loop did, with
    the scales of the fit and the locked conductance g_lock before and after.

    Edge replacement holds the ring at N cycles a reference period, so the
    lock VCTRL is where the model's detector balances, 8 / f(V) = T_ref +
    flip(DOFS), and the lock code is where the DAC current at that VCTRL
    meets N f_ref Q(V) + V / R_L. The frequency table is scaled so that the
    first holds at the transistor run's mean VCTRL, and the charge table so
    that the second holds at its mean fine code, which scales dQ/dV and so
    g_lock = N f_ref dQ/dV + 1 / R_L - dI_DAC/dV with it."""
    vctrl, fine = lock["vctrl"], lock["fine"]
    ring_v, ring_f, ring_q = columns(params, "ring_points", "ring_vctrl_v", "ring_freq_mhz", "ring_charge_fc")
    ring_f, ring_q = ring_f * 1e6, ring_q * 1e-15
    dac_v, static, unit, lsb = columns(params, "dac_points", "dac_vctrl_v", "dac_static_ua", "dac_unit_ua",
                                       "dac_lsb_ua")
    det_dofs, det_flip = columns(params, "det_points", "det_dofs", "det_flip_ps")
    r_load, scale = params["r_load_ohm"], params[f"trim_scale_{trim}"]

    def dac(lookup):
        return (lookup(vctrl, dac_v, static) + coarse * lookup(vctrl, dac_v, unit)
                + fine * scale * lookup(vctrl, dac_v, lsb)) * 1e-6

    def conductance(charge_scale):
        return N_DIV * F_REF * charge_scale * table_slope(vctrl, ring_v, ring_q) + 1 / r_load - dac(table_slope)

    frequency = N_DIV / (1 / F_REF + table_lookup(dofs, det_dofs, det_flip) * 1e-12)
    charge = (dac(table_lookup) - vctrl / r_load) / (N_DIV * F_REF) - params["q_rep_fc"] * 1e-15 / N_DIV
    if charge <= 0:
        raise SimulationError(f"the lock point leaves no ring charge: {dac(table_lookup) * 1e6:.2f} uA "
                              f"at {vctrl:.4f} V")
    scales = {"frequency": frequency / table_lookup(vctrl, ring_v, ring_f),
              "charge": charge / table_lookup(vctrl, ring_v, ring_q)}
    fitted = dict(params)
    for index in range(len(ring_v)):
        fitted[f"ring_freq_mhz_{index}"] = ring_f[index] * scales["frequency"] / 1e6
        fitted[f"ring_charge_fc_{index}"] = ring_q[index] * scales["charge"] * 1e15
    return fitted, {**scales, "charge_fc": charge * 1e15, "g_table_us": conductance(1.0) * 1e6,
                    "g_lock_us": conductance(scales["charge"]) * 1e6}


def model_agreement(waves, lock_waves, vdd, params, start, folder):
    """Model error on the transistor loop's response to the reference step,
    in %, with the figures of the fit and of both responses.

    The model's ring is first fitted to the transistor lock run. The model
    then runs from the transistor run's start: its coarse code, fine preset,
    DOFS, Ki and VCTRL preset, the ring free from time zero, erl and the
    divider released at 6.5 ring periods, the first reference edge at 15
    ring periods, where the divider replaces its first edge after the
    release, late by the same phase error, and the same reference step after
    the same edge, with the detector noise off as in the transistor deck.
    Both fine-code records are sampled like measure.py does."""
    folder = Path(folder)
    lock = transistor_lock(lock_waves, vdd)
    fitted, fit = fit_ring_to_lock(params, lock, start["coarse"], start["dofs"])
    fitted["det_sigma_ps"] = 0.0
    path = write_parameters(fitted, folder / "model_params_fitted.txt",
                            "model parameters fitted to the transistor lock run, detector noise off")
    vvp = compile_model(folder, logic=False)
    tref0 = FIRST_REPLACED * T0_NS + start["phase_error"] * 1e9
    record = run_model(vvp, path, folder / "model_agreement.log", seed=1, free_start=True,
                       release_ns=f"{RELEASE * T0_NS:.4f}", tref0_ns=f"{tref0:.4f}", rstn_ns=f"{tref0 + 2:.4f}",
                       vctrl0=f"{start['vctrl']:.4f}", step_cycle=start["step_edge"],
                       step_ppm=f"{start['step_ppm']:.6f}",
                       stop_ns=f"{tref0 + (start['cycles'] + 1.5) * T_REF_NS:.4f}",
                       **model_plusargs(start["coarse"], start["fine"], start["dofs"], TRIM_NOMINAL,
                                        start.get("ki", KI_NOMINAL)))

    data = measure.read_wrdata(waves, ["REF_CK"] + measure.CODE_NAMES)
    times, codes = measure.fine_codes(data, vdd / 2)
    step_ns = tref0 + start["step_edge"] * T_REF_NS
    transistor = around_step(times * 1e9, codes, step_ns)
    modelled = around_step(record["code_time"], record["code"], step_ns)
    cycles = min(len(transistor), len(modelled))
    transistor, modelled = transistor[:cycles], modelled[:cycles]
    for name, values in (("transistor", transistor), ("model", modelled)):
        print(f"# step response, {name}: " + " ".join(f"{value:g}" for value in values), file=sys.stderr)
        print(f"# step response, {name}, {BLOCK}-cycle means: "
              + " ".join(f"{value:.2f}" for value in block_means(values, cycles)), file=sys.stderr)
    after = transistor[measure.WINDOW:]
    return {"model_error_pct": step_error_pct(modelled, transistor, start["step_codes"]),
            "step_move_transistor": settled_move(transistor), "step_move_model": settled_move(modelled),
            "settled_drift_transistor": settled_drift(transistor), "settled_drift_model": settled_drift(modelled),
            "step_code_min": float(np.min(after)), "step_code_max": float(np.max(after)),
            "lock_fine_mean": lock["fine"], "lock_vctrl_v": lock["vctrl"], "lock_charge_fc": fit["charge_fc"],
            "g_lock_fit_us": fit["g_lock_us"], "g_lock_table_us": fit["g_table_us"],
            "fit_frequency_scale": fit["frequency"], "fit_charge_scale": fit["charge"]}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def detector_sigma(corner, given):
    """Detector timing noise sigma (ps) at the corner, from the noise budget
    run on this corner's netlist. Its lines are printed as comments, because
    signoff reads both output streams, so that rj_ps and detector_sigma_ps
    are printed once, by this bench. --sigma-ps replaces the budget in
    bring-up runs only."""
    if given.sigma_ps is not None:
        return given.sigma_ps, None
    sys.path.insert(0, str(MODEL))
    import noise_budget
    lines = io.StringIO()
    budget = noise_budget.estimate(corner.folder / "noise", corner.header, corner.netlist, corner, out=lines)
    for line in lines.getvalue().splitlines():
        print(f"# noise budget: {line.lstrip('# ')}", file=sys.stderr)
    return budget["detector_sigma_ps"], budget


def fit_model(corner, table, ring, middle, detector, sigma_ps, hold=None):
    if hold is None:
        hold = bias_hold(corner)
    params = fit_parameters(table, ring, middle, detector, hold, corner.vdd, sigma_ps)
    path = write_parameters(params, corner.folder / "model_params.txt",
                            f"model parameters at {corner.name}, fitted from this run's block benches")
    return path, params


def supply_end(corner, table, margin=TOP_MARGIN):
    """DAC table carried up to VDD: one more DC run at VDD less margin, and
    zero current at VDD, where the source and cascode have no drop left."""
    figures = run_deck(corner, "dac_dc_top", "dac_dc.sp",
                             {"vctrl": f"{corner.vdd - margin:.4f}", "trim": TRIM_NOMINAL})
    static, unit, lsb = need(figures, ("istatic_ua", "icoarse_unit_ua", "ifine_lsb_ua"), "dac_dc")
    return extend_table(table, corner.vdd, margin, (static * 1e-6, unit * 1e-6, lsb * 1e-6))


def extend_table(table, vdd, margin, near_top):
    if vdd - margin <= table[-1, 0]:
        raise SimulationError(f"VDD {vdd} V leaves no room above the DAC table's last point")
    return np.vstack([table, [vdd - margin, *near_top], [vdd, 0.0, 0.0, 0.0]])


def model_tuning(corner):
    """DAC table up to VDD and a ring f(I) sweep over the span of the dco
    bench."""
    table, middle = dac_currents(corner)
    lowest = dac_current(table, 0, 0, DAC_VCTRL[-1])
    highest = dac_current(table, 127, 127, DAC_VCTRL[0])
    ring = ring_curve(corner, np.geomspace(0.95 * lowest, 1.1 * highest, RING_POINTS))
    return supply_end(corner, table), ring, middle


def model_run(corner, vvp, path, ppm, seed):
    """One model run closed around mdll_logic from reset. The run with seed
    SEED holds the wakes ahead of its reference steps, and the others only
    the steps, which they add to the bandwidth's average."""
    wakes = WAKE_PHASES if seed == SEED else 0
    steps = 2 * STEP_PAIRS
    cap = LOCK_CAP_NS + wakes * (OFF_NS + (WAKE_LAST + 60) * T_REF_NS) \
        + (LOCK_CYCLES + steps * (STEP_CYCLES + 1)) * T_REF_NS
    record = run_model(vvp, path, corner.folder / f"model_run_seed{seed}.log", allow_assertions=True, seed=seed,
                       vctrl0=f"{corner.vdd:.3f}", lock_cycles=LOCK_CYCLES,
                       wakes=wakes, off_ns=f"{OFF_NS:.1f}", wake_cycles=WAKE_LAST + 2,
                       steps=steps, step_cycles=STEP_CYCLES, step_ppm=f"{ppm:.4f}", stop_ns=f"{cap:.1f}")
    if record["calibration"] is None:
        raise SimulationError(f"model run with seed {seed}: no lock recorded")
    if record["ki"] != KI_NOMINAL:
        raise SimulationError(f"model run with seed {seed}: the logic reads back Ki {record['ki']}, "
                              f"not its reset value {KI_NOMINAL}")
    return record


def bench_model(corner, given):
    """Block runs, fit, then one model run closed around mdll_logic: cold
    start and calibration, lock, the wakes and the reference steps."""
    (table, ring, middle), (dofs, detector), (sigma, budget), hold = in_parallel(
        [lambda: model_tuning(corner), lambda: detector_trim(corner),
         lambda: detector_sigma(corner, given), lambda: bias_hold(corner)], workers=3)
    path, params = fit_model(corner, table, ring, middle, detector, sigma, hold)
    presets = nearest_codes(table, ring)
    guess, _ = locked_step(table, ring, middle, presets["coarse"], presets["fine"], TRIM_NOMINAL)
    ppm = guess * STEP_CODES / F_TARGET * 1e6

    vvp = compile_model(corner.folder)
    runs = in_parallel([lambda seed=seed: model_run(corner, vvp, path, ppm, seed) for seed in STEP_SEEDS],
                       workers=len(STEP_SEEDS))
    record = runs[STEP_SEEDS.index(SEED)]
    calibration = record["calibration"]
    per_phase = wake_errors(record)

    rows = {seed: step_response(run) for seed, run in zip(STEP_SEEDS, runs)}
    each = {seed: sampled_bandwidth(fit_gain(np.mean(rows[seed], axis=0) / STEP_CODES)[0]) / 1e6
            for seed in STEP_SEEDS}
    pooled = np.vstack(list(rows.values()))
    trajectory = np.mean(pooled, axis=0) / STEP_CODES
    gain, amplitude, _ = fit_gain(trajectory)
    step_hz, conductance = locked_step(table, ring, middle, calibration["coarse"], calibration["fine"],
                                       calibration["trim"])
    ps_per_code = T0_NS * 1e3 * step_hz / F_TARGET
    formula = formula_gain(KI_NOMINAL, sigma, ps_per_code)
    assertions = [text for run in runs for text in run["assertions"]]

    for message in sorted(set(re.sub(r"[-0-9.]+ ns", "N ns", text) for text in assertions)):
        print(f"# source: model, assertion: {message}", file=sys.stderr)
    for phase, error in enumerate(per_phase):
        print(f"# source: model, wake with START at {phase + 0.5:.1f}/{WAKE_PHASES} of the reference "
              f"period: {error:.4f} %", file=sys.stderr)
    for seed in STEP_SEEDS:
        print(f"# source: model, fine_bw_mhz with noise seed {seed} alone, {len(rows[seed])} steps, "
              f"TRIM {runs[STEP_SEEDS.index(seed)]['calibration']['trim']}: {each[seed]:.3f}", file=sys.stderr)
    print(f"# source: model, fine-code response averaged over {len(pooled)} steps (seeds "
          f"{', '.join(map(str, STEP_SEEDS))}): " + " ".join(f"{value:.2f}" for value in trajectory[:24]),
          file=sys.stderr)
    figures = {
        "wake_error_pct": max(per_phase),
        "assertions": len(assertions),
        "fine_bw_mhz": sampled_bandwidth(gain) / 1e6,
        "fine_bw_spread_mhz": max(each.values()) - min(each.values()),
        "fine_bw_formula_mhz": sampled_bandwidth(formula) / 1e6,
        "loop_gain_fitted": gain,
        "loop_gain_formula": formula,
        "step_amplitude": amplitude,
        "step_count": len(pooled),
        "detector_sigma_ps": sigma,
        "ki": KI_NOMINAL,
        "latency": LATENCY,
        "lock_us": record["lock"] / 1e3,
        "coarse_code": calibration["coarse"],
        "fine_code_at_lock": calibration["fine"],
        "trim_code": calibration["trim"],
        "dofs_code": calibration["dofs"],
        "dofs_code_bench": dofs,
        "fine_step_locked_khz": step_hz / 1e3,
        "c_v_pf": conductance["c_v_pf"],
        "r_load_ohm": params["r_load_ohm"],
        "hold_share_last": params[f"hold_scale_{int(params['hold_points']) - 1}"],
        "hold_time_last_us": params[f"hold_time_us_{int(params['hold_points']) - 1}"],
        "dac_enable_ns": params["dac_enable_ns"],
        "vbp_filter_ns": params["vbp_filter_ns"],
        "vbp_bypass_ns": params["vbp_bypass_ns"],
    }
    figures.update({name: hold[name] for name in BIAS_FIGURES})
    if budget is not None:
        figures["rj_ps"] = budget["rj_ps"]
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--sigma-ps", type=float, default=None,
                        help="bring-up only: detector timing noise sigma in place of the noise budget")
    sys.exit(main(bench_model, parser))
