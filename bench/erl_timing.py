#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# erl_timing.py    SEL window against the ring edges
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

import measure
from common import F_TARGET, N_DIV, T0, T_REF, SimulationError, main, param_option, run_deck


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
        data = measure.read_wrdata(waves, ["ck", "pre_ck", "refr_ck", "sel", "pre_p", "refr_p",
                                           "vctrl", "ref_ck", "i(vset)"])
        data["pre_mid"] = data["pre_p"] - data["vctrl"] / 2
        data["refr_mid"] = data["refr_p"] - data["vctrl"] / 2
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
    probe_ref = t_en + 6 * T0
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
        setup, clear = [], []
        for rise in sel_rise:
            beaten = np.any((refr_mux > rise - T_REF / 2) & (refr_mux < rise))
            falls = sel_fall[sel_fall > rise]
            if beaten or not len(falls) or falls[0] > pre_fall[-1] or not np.any(pre_rise > rise):
                continue
            setup.append(after(pre_rise, rise) - rise)
            clear.append(after(pre_fall, falls[0]) - falls[0])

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
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    param_option(parser, "lateness=0,0.2,0.6")
    sys.exit(main(bench_erl_timing, parser))
