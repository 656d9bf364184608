#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_model_params.py    model parameter files for the logic bench
# ------------------------------------------------------------------------------
"""Writes tests/cases/model_params_{tt,ss_hot,ff_cold}.txt for the logic bench
in the parameter format of bench/model.py, from the figures that the
bench record gives for the model fit and the tuning range, so that the bench
runs without ngspice. A fitted file is not kept for every corner, so the
tables are rebuilt from the recorded points: the ring through its lowest
point, its 600 MHz point with the slopes that g_free and g_lock give, and
its highest point, the DAC currents flat up to
the last measured point below VDD and zero at VDD, and C_V constant. The
charge a cycle at 600 MHz is what the DAC gives at the codes that the model
run calibrated, less the R_L current, because the table's ends do not bound
it."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Model fit (schematic, signoff sim signoff/mdll.toml model --corner CORNER):
# R_L (ohm), coarse unit and fine LSB at 1.1 V and TRIM 4 (uA), fine LSB at
# TRIM 0 and 7 against TRIM 4, ring table ends (V, MHz, fC), detector flip
# point at DOFS 0, at the trimmed code and at 31 (ps), held DAC share at
# 0.05, 1.11 and 11.41 us, DAC restart time constant (ns). Model run (same
# command): calibrated coarse, fine and TRIM codes.
MODEL = {
    "tt": {"r_load": 2271, "unit": 3.544, "lsb": 0.0689, "trim": (0.752, 1.186),
           "low": (0.777, 206, 149), "high": (1.481, 1096, 261),
           "flip": ((0, 67.1), (15, -0.7), (31, -52.5)),
           "hold": (0.99982, 0.99982, 0.99984), "enable_ns": 2.14, "codes": (54, 35, 0)},
    "ss_hot": {"r_load": 2745, "unit": 4.093, "lsb": 0.0798, "trim": (0.755, 1.185),
               "low": (0.977, 364, 185), "high": (1.879, 1111, 359),
               "flip": ((0, 89.1), (17, 2.2), (31, -36.4)),
               "hold": (0.99968, 0.99980, 1.00089), "enable_ns": 0.81, "codes": (29, 66, 1)},
    "ff_cold": {"r_load": 1871, "unit": 3.389, "lsb": 0.0657, "trim": (0.751, 1.186),
                "low": (0.643, 78, 173), "high": (1.252, 1063, 215),
                "flip": ((0, 50.0), (15, -0.7), (31, -46.1)),
                "hold": (1.00014, 1.00014, 1.00017), "enable_ns": 1.68, "codes": (71, 106, 0)},
}

# Tuning range (schematic, signoff sim signoff/mdll.toml dco --corner CORNER):
# supply (V), VCTRL at 600 MHz (V), lowest band at fine code 0 (MHz), C_V at
# the preset codes (pF), g_free and g_lock (uS).
TUNING = {
    "tt":      (1.80, 1.077, 246.6, 3.52, 783, 535),
    "ss_hot":  (1.71, 1.217, 414.9, 3.74, 678, 470),
    "ff_cold": (1.89, 0.976, 116.4, 3.44, 911, 628),
}
SLOPE_SPAN_V = 0.1        # ring table points either side of 600 MHz

HOLD_TIMES_US = (0.05, 1.11, 11.41)

# Time constant of the held VBP through its noise filter with FAST low and
# high, in ns (schematic, signoff sim signoff/mdll.toml model --corner CORNER,
# figures vbp_filter_ns and vbp_bypass_ns of the bias with its filter).
FILTER = {"tt": (2595.3, 231.27), "ss_hot": (2971.1, 387.43), "ff_cold": (2292.9, 164.33)}
TOP_MARGIN_V  = 0.1
SIGMA_PS      = 5.0       # detector timing noise of the bench's parts, the plan's estimate

# A tt part whose fine DAC gives a sixteenth of its LSB, with its static
# current set so that the 600 MHz target lies 0.3 of a coarse unit above the
# nearest band at mid-scale fine code. The fine code reaches 0.11 of a unit
# either side at TRIM 7, so the loop cannot lock, and the target stays 0.2 of
# a unit from the point halfway to the next band, so every search returns the
# same band.
WEAK_FINE = ("tt_weak_fine", "tt", 1 / 16, 0.3)

NOTES = {
    "r_pullup_ohm": "not measured; sets only how fast VCTRL reaches VDD in the off-state",
    "q_rep_fc": "the ring charge table holds the replica path's charge",
    "ring_charge_fc_2": "from the DAC current at the calibrated codes",
    "dac_static_ua_0": "the loaded ring's current at the lowest band",
    "c_unit_ff": "C_V taken at the preset codes for every code",
}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def interpolate(x, xs, ys):
    for k in range(len(xs) - 1):
        if x <= xs[k + 1] or k == len(xs) - 2:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def trim_scales(fit):
    low, high = fit["trim"]
    return [low + (1 - low) * code / 4 if code <= 4 else 1 + (high - 1) * (code - 4) / 3 for code in range(8)]


def static_current(ring, fmin, r_load):
    """What the loaded ring draws at the lowest band, in uA."""
    volts = interpolate(fmin, [point[1] for point in ring], [point[0] for point in ring])
    charge = interpolate(volts, [point[0] for point in ring], [point[2] for point in ring])
    return fmin * charge * 1e-3 + volts / r_load * 1e6


def parameters(corner):
    fit = MODEL[corner]
    vdd, vctrl_600, fmin, c_v, g_free, g_lock = TUNING[corner]
    (v_low, f_low, q_low), (v_high, f_high, q_high) = fit["low"], fit["high"]
    coarse, fine, trim = fit["codes"]

    # Charge at 600 MHz and static current, which depend on each other
    # In lock the ring draws 600 MHz times Q(V), so g_lock gives dQ/dV, and
    # g_free less g_lock gives Q df/dV.
    charge_slope = (g_lock - 1e6 / fit["r_load"]) / 600.0 * 1e3
    q_600 = interpolate(vctrl_600, (v_low, v_high), (q_low, q_high))
    for _ in range(8):
        freq_slope = (g_free - g_lock) / q_600 * 1e3
        ring = [(v_low, f_low, q_low)]
        for offset in (-SLOPE_SPAN_V, 0.0, SLOPE_SPAN_V):
            ring.append((vctrl_600 + offset, 600.0 + freq_slope * offset, q_600 + charge_slope * offset))
        ring.append((v_high, f_high, q_high))
        static = static_current(ring, fmin, fit["r_load"])
        locked = static + coarse * fit["unit"] + fine * fit["lsb"] * trim_scales(fit)[trim]
        q_600 = (locked - vctrl_600 / fit["r_load"] * 1e6) / 600.0 * 1e3

    params = {"vdd_v": vdd, "ring_points": len(ring)}
    for index, (volts, mhz, charge) in enumerate(ring):
        params[f"ring_vctrl_v_{index}"] = volts
        params[f"ring_freq_mhz_{index}"] = mhz
        params[f"ring_charge_fc_{index}"] = charge
    params.update({"r_load_ohm": fit["r_load"], "r_pullup_ohm": 200.0, "q_rep_fc": 0.0})

    levels = (0.5, vdd - TOP_MARGIN_V, vdd)
    params["dac_points"] = len(levels)
    for index, level in enumerate(levels):
        on = level < vdd
        params[f"dac_vctrl_v_{index}"] = level
        params[f"dac_static_ua_{index}"] = static if on else 0.0
        params[f"dac_unit_ua_{index}"] = fit["unit"] if on else 0.0
        params[f"dac_lsb_ua_{index}"] = fit["lsb"] if on else 0.0

    for code, scale in enumerate(trim_scales(fit)):
        params[f"trim_scale_{code}"] = scale

    params["hold_points"] = len(HOLD_TIMES_US) + 1
    params["dac_enable_ns"] = fit["enable_ns"]
    params["vbp_filter_ns"], params["vbp_bypass_ns"] = FILTER[corner]
    for index, (time, share) in enumerate(zip((0.0,) + HOLD_TIMES_US, (1.0,) + fit["hold"])):
        params[f"hold_time_us_{index}"] = time
        params[f"hold_scale_{index}"] = share

    params.update({"c_fixed_pf": c_v, "c_unit_ff": 0.0, "c_lsb_ff": 0.0})
    params["det_points"] = len(fit["flip"])
    for index, (code, flip) in enumerate(fit["flip"]):
        params[f"det_dofs_{index}"] = code
        params[f"det_flip_ps_{index}"] = flip
    params["det_sigma_ps"] = SIGMA_PS
    return params


def write(name, title, params, notes=NOTES):
    lines = [f"# {title}", "# generated by tests/cases/make_model_params.py"]
    for key, value in params.items():
        note = f"    # {notes[key]}" if key in notes else ""
        lines.append(f"{key:<24} {value:.9g}{note}")
    (HERE / f"model_params_{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    for corner in MODEL:
        write(corner, f"model parameters at {corner}, rebuilt from the recorded figures of "
                      f"signoff sim signoff/mdll.toml model --corner {corner} and "
                      f"signoff sim signoff/mdll.toml dco --corner {corner} (schematic)", parameters(corner))

    # Test part with a weak fine DAC
    name, corner, scale, offset = WEAK_FINE
    params = parameters(corner)
    fit = MODEL[corner]
    coarse, fine, trim = fit["codes"]
    locked = (params["dac_static_ua_0"] + coarse * fit["unit"] + fine * fit["lsb"] * trim_scales(fit)[trim])
    band = math.floor((locked - params["dac_static_ua_0"]) / fit["unit"])
    static = locked - (band + offset) * fit["unit"] - 64 * fit["lsb"] * scale
    for key in params:
        if key.startswith("dac_lsb_ua_"):
            params[key] *= scale
        if key.startswith("dac_static_ua_") and params[key] > 0:
            params[key] = static
    notes = dict(NOTES, dac_static_ua_0=f"places the target {offset} of a coarse unit above band {band}")
    write(name, f"test part: the {corner} parameters with the fine DAC LSB at {scale:.4g} of its value "
                f"and the static current moved", params, notes)


if __name__ == "__main__":
    main()
