#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# erl_timing.py    SEL window against the ring edges
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

import measure
from common import F_TARGET, FIRST_REPLACED, N_DIV, T0, T_REF, SimulationError, main, param_option, run_deck


def sel_window(rise, fall, mux):
    """SEL's set and clear edges of one pulse against the mux transitions
    around the edge that it replaces, in s. The PH_P, PRE_P and REFR_P times
    are mid-swing crossings at the mux, the others crossings of VDD/2. Each
    figure is the later edge of its name less the earlier, so a negative one
    means that the order is the other way."""
    def last(name, time):
        times = mux[name][mux[name] <= time]
        if not len(times):
            raise SimulationError(f"erl_timing: no {name} edge up to {time * 1e9:.3f} ns")
        return times[-1]

    def first(name, time):
        times = mux[name][mux[name] > time]
        if not len(times):
            raise SimulationError(f"erl_timing: no {name} edge after {time * 1e9:.3f} ns")
        return times[0]

    replaced = first("ph_rise", rise)
    ahead = last("ph_fall", replaced)
    skew_window = 0.2e-9
    return {
        "set_after_pre_fall":    rise - last("pre_fall", ahead),
        "set_after_ph_fall":     rise - ahead,
        "set_after_ck_fall":     rise - last("ck_fall", first("ck_rise", rise)),
        "set_before_refr":       last("refr_rise", replaced) - rise,
        "selb_set_skew":         first("selb_fall", rise - skew_window) - rise,
        "clear_after_refr":      fall - last("refr_rise", replaced),
        "clear_after_ph_rise":   fall - replaced,
        "clear_after_ck_rise":   fall - first("ck_rise", rise),
        "clear_before_pre_fall": first("pre_fall", replaced) - fall,
        "selb_clear_skew":       first("selb_rise", fall - skew_window) - fall,
    }


def bench_erl_timing(corner, given):
    """First reference edge late against the ring's own edge by each value of
    --param lateness (ns, comma separated), on the real ring running about 2 %
    fast, so every cycle after the first is a locked one with the ring early."""
    vdd = corner.vdd
    late_ns = [float(value) for value in given.param.get("lateness", "0,0.1,0.2,0.3,0.4,0.5,0.6,0.8").split(",")]
    target = 1.02 * F_TARGET
    t_en = 3e-9
    base = {"tstep": f"{T0 / 64:.4e}", "t_en": f"{t_en:.4e}"}

    def run(name, params):
        run_deck(corner, name, "erl_timing.sp", {**base, **params})
        waves = corner.folder / f"{name}.dat"
        (corner.folder / "erl_timing.dat").replace(waves)
        data = measure.read_wrdata(waves, ["ck", "pre_ck", "refr_ck", "sel", "selb", "pre_p", "refr_p", "ph_p",
                                           "vctrl", "ref_ck", "i(vset)"])
        for name in ("pre", "refr", "ph"):
            data[name + "_mid"] = data[name + "_p"] - data["vctrl"] / 2
        return data

    def crossings(data, name, rising=True, level=None):
        return measure.edges(data["time"], data[name], vdd / 2 if level is None else level, rising)

    def after(times, start):
        later = times[times > start]
        if not len(later):
            raise SimulationError(f"erl_timing: no edge after {start * 1e9:.3f} ns")
        return later[0]

    def own_edge(data, sel_rise):
        """The ring's own rising edge at the mux that SEL was set to replace."""
        falls = crossings(data, "pre_mid", False, 0)
        return after(crossings(data, "pre_mid", level=0), falls[falls < sel_rise][-1])

    # ring f(V) and I(V) with VCTRL forced and SEL low, reference running
    def free_run(index, vctrl):
        data = run(f"erl_free_{index}", {"rset": 1, "iring": 0, "vctrl0": f"{vctrl:.4f}", "t_en": 1,
                                         "tref0": "2n", "tstop": f"{2e-9 + 2 * T_REF + 3e-9:.4e}"})
        reference = crossings(data, "ref_ck")
        ring = crossings(data, "ck")
        start, stop = after(ring, reference[0]), after(ring, reference[2])
        inside = (data["time"] >= start) & (data["time"] <= stop)
        current = -np.trapezoid(data["i(vset)"][inside], data["time"][inside]) / (stop - start)
        count = np.count_nonzero((ring > start) & (ring <= stop))
        return count / (stop - start), current

    first = 1.1
    f1, i1 = free_run(0, first)
    second = first + float(np.clip((target - f1) / 1.3e9, -0.3, 0.3))
    f2, i2 = free_run(1, second)
    share = (target - f1) / (f2 - f1)
    vctrl = first + share * (second - first)
    current = i1 + share * (i2 - i1)
    fixed = {"rset": "1e12", "iring": f"{current:.4e}", "vctrl0": f"{vctrl:.4f}"}

    # The ring's own edge comes from a run with the reference well after it,
    # because a late ring may lose that edge once SEL passes the reference.
    probe_ref = t_en + (FIRST_REPLACED - 2) * T0
    data = run("erl_probe", {**fixed, "tref0": f"{probe_ref:.4e}", "tstop": f"{probe_ref + 2e-9:.4e}"})
    own = own_edge(data, after(crossings(data, "sel"), t_en))
    path = crossings(data, "refr_mid", level=0)[0] - probe_ref
    if own > probe_ref:
        raise SimulationError("erl_timing: the probe reference came before the ring's replaced edge")
    figures = {"ring_mhz_at_1v1": f1 / 1e6, "iring_ua": current * 1e6, "vctrl_v": vctrl}

    # Each run's measured lateness corrects the probe's estimate for the next.
    offset = 0.0
    for late in late_ns:
        tref0 = own - late * 1e-9 - path + offset
        tag = f"late{round(late * 1000):03d}_"
        data = run(f"erl_{tag[:-1]}", {**fixed, "tref0": f"{tref0:.4e}",
                                        "tstop": f"{tref0 + 2 * T_REF + path + 1.5e-9:.4e}"})
        ck_rise, ck_fall = crossings(data, "ck"), crossings(data, "ck", False)
        pre_rise, pre_fall = crossings(data, "pre_ck"), crossings(data, "pre_ck", False)
        sel_rise, sel_fall = crossings(data, "sel"), crossings(data, "sel", False)
        refr = crossings(data, "refr_ck")
        refr_mux = crossings(data, "refr_mid", level=0)
        sel_rise, sel_fall = sel_rise[sel_rise > t_en], sel_fall[sel_fall > t_en]
        if len(refr) < 3 or not len(sel_rise) or not len(sel_fall):
            raise SimulationError(f"erl_timing {tag}: too few reference or SEL edges")

        # first replaced edge
        ref_first = int(refr_mux[0] < sel_rise[0])
        held = int(after(sel_fall, sel_rise[0]) > refr[1])
        ending = refr[1] if held else refr[0]
        periods = [np.count_nonzero((ck_rise > start) & (ck_rise <= stop))
                   for start, stop in zip(refr[:-1], refr[1:]) if start >= ending]

        # pulse widths and partial pulses of CK from the enable on
        ck_rise, ck_fall = ck_rise[ck_rise > t_en], ck_fall[ck_fall > t_en]
        high = [fall - rise for rise in ck_rise for fall in ck_fall[ck_fall > rise][:1]]
        low = [rise - fall for fall in ck_fall for rise in ck_rise[ck_rise > fall][:1]]
        # A partial pulse leaves the 20 % or 80 % band and comes back to the same side.
        band = np.where(data["ck"] < 0.2 * vdd, -1, np.where(data["ck"] > 0.8 * vdd, 1, 0))
        settled = np.flatnonzero((band != 0) & (data["time"] > t_en))
        partial = int(np.count_nonzero((np.diff(settled) > 1) & (np.diff(band[settled]) == 0)))

        # SEL window of every pulse that the reference did not beat
        setup, clear, windows = [], [], []
        mux = {"ph_rise": crossings(data, "ph_mid", level=0), "ph_fall": crossings(data, "ph_mid", False, 0),
               "pre_fall": crossings(data, "pre_mid", False, 0), "refr_rise": refr_mux,
               "ck_rise": ck_rise, "ck_fall": ck_fall,
               "selb_rise": crossings(data, "selb"), "selb_fall": crossings(data, "selb", False)}
        for rise in sel_rise:
            beaten = np.any((refr_mux > rise - T_REF / 2) & (refr_mux < rise))
            falls = sel_fall[sel_fall > rise]
            if beaten or not len(falls) or falls[0] > pre_fall[-1] or not np.any(pre_rise > rise):
                continue
            setup.append(after(pre_rise, rise) - rise)
            clear.append(after(pre_fall, falls[0]) - falls[0])
            windows.append(sel_window(rise, falls[0], mux))
        for window in windows:
            print(f"# {tag[:-1]} SEL set {window['set_after_pre_fall'] * 1e12:6.1f} ps after PRE_P fell and"
                  f" {window['set_after_ph_fall'] * 1e12:6.1f} after PH_P fell at the mux,"
                  f" {window['set_after_ck_fall'] * 1e12:6.1f} after CK fell,"
                  f" {window['set_before_refr'] * 1e12:6.1f} ahead of REFR_P, SELB {window['selb_set_skew'] * 1e12:5.1f};"
                  f" cleared {window['clear_after_refr'] * 1e12:6.1f} after REFR_P rose,"
                  f" {window['clear_after_ph_rise'] * 1e12:6.1f} after the replaced PH_P rise,"
                  f" {window['clear_after_ck_rise'] * 1e12:6.1f} after its CK rise,"
                  f" {window['clear_before_pre_fall'] * 1e12:6.1f} ahead of PRE_P's fall,"
                  f" SELB {window['selb_clear_skew'] * 1e12:5.1f}", file=sys.stderr)

        offset += own - refr_mux[0] - late * 1e-9
        figures.update({
            tag + "lateness_ps": (own - refr_mux[0]) * 1e12,
            tag + "ref_first": ref_first,
            tag + "held": held,
            tag + "ref_to_edge_ps": (after(ck_rise, ending) - ending) * 1e12,
            tag + "edges_next": periods[0],
            tag + "edges_ok": int(all(count == N_DIV for count in periods)),
            tag + "ck_high_min_ps": min(high) * 1e12,
            tag + "ck_low_min_ps": min(low) * 1e12,
            tag + "ck_partial_pulses": partial,
        })
        if setup:
            figures[tag + "sel_setup_ps"] = min(setup) * 1e12
            figures[tag + "sel_clear_ps"] = min(clear) * 1e12
            figures.update({f"{tag}sel_{name}_ps": value * 1e12 for name, value in windows[0].items()})
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    param_option(parser, "lateness=0,0.2,0.6")
    sys.exit(main(bench_erl_timing, parser))
