#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# edge.py    replaced-cycle error at the detector balance
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

import measure
from common import (FINE_MID, FIRST_REPLACED, T0, T_REF, Pipe, SimulationError, alter_bits, dofs_search,
                    kit_cell_file, main, static_units)

# Coarse code and VCTRL near 600 MHz at each corner. The pinned runs of every
# sample start there. They are the presets of the loop bench on the drawn dco
# without mismatch (signoff sim signoff/mdll.toml loop --corner CORNER,
# coarse_code and vctrl_preset_v).
EDGE_START = {"tt": (73, 1.039), "ss_hot": (51, 1.167), "ff_cold": (87, 0.940)}
EDGE_PIN_SLOPE = -30e-12 / 1e-3
EDGE_PIN_STEP = 0.03
EDGE_PIN_MIN = 0.003
EDGE_PIN_NEAR = 30e-12
EDGE_PIN_RUNS = 3
EDGE_BALANCE_RUNS = 6
EDGE_BRACKET = 5e-12
EDGE_PAST = 10e-12
EDGE_PIN_FINE = 0.05e-3
EDGE_DAC_STEP = 0.005
EDGE_RUNS = 6
EDGE_JUDGED = 2
EDGE_EXTEND = 3
EDGE_FLIP_MARGIN = 8e-12
EDGE_SETTLE = 2e-12
EDGE_FAR_STEP = 16
EDGE_LENGTH = 60
FREE_JUDGED = 2
FREE_LEAD = 1
FREE_EXTEND = 4
FREE_RUNS = 6
# With VCTRL free the balance of every sample run on the drawn dco lay 1.5 to
# 3.5 fine codes above the lower code of the pinned pair, so the first free
# run starts two codes above it.
FREE_OFFSET = 2


class EdgeDeck:
    def __init__(self, corner, coarse, vctrl):
        self.corner, self.vdd = corner, corner.vdd
        self.static = static_units(corner.netlist)
        cells = kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])
        # The ring's first replaced edge from the rails comes about 3 ns after
        # its time at T0.
        self.tref0 = FIRST_REPLACED * T0 + 3e-9
        self.pipe = Pipe(corner, "edge", "edge.sp", {"units": self.static + coarse,
                                                     "vctrl0": f"{vctrl:.4f}", "tref0": f"{self.tref0:.4e}"},
                         [cells], background=True)
        # An operating point that no iteration, gmin or source stepping finds
        # falls back on a transient, 10 us of the running ring by default,
        # which took over 40 minutes at ff_cold. 20 ns is enough for the DAC
        # currents that the operating points read, with VCTRL pinned.
        self.pipe.send(["optran 1 1 1 1n 20n 0"])
        self.coarse = coarse
        self.running = None
        self.clock = 0.0
        self.rings = self.pins = self.points = 0

    def set_coarse(self, coarse):
        """Coarse code of the held cell. ngspice parses the deck again, which
        keeps the mismatch draw and drops every alter."""
        if coarse != self.coarse:
            self.pipe.send([f"alterparam units={self.static + coarse}", "reset"])
            self.coarse, self.running = coarse, None

    def calibrate(self):
        """DOFS from the DCAL search on this sample, then the deck parsed
        again at the held coarse code without the search's alters."""
        self.running = None
        try:
            return dofs_search(self.pipe, self.vdd, self.static, self.tref0)
        finally:
            self.pipe.send([f"alterparam units={self.static + self.coarse}", "reset"])

    def advance(self, kind, start, cycles, stop):
        """Runs on to `cycles` reference cycles after `stop`, the time the
        running transient of this kind has reached, or starts one with the
        commands in `start`. A transient runs for EDGE_LENGTH reference
        cycles at most and is stopped at each step."""
        target = stop + cycles * T_REF
        if target > self.tref0 + EDGE_LENGTH * T_REF:
            raise SimulationError(f"edge: the {kind} run would pass {EDGE_LENGTH} reference cycles")
        if self.running == kind:
            commands = ["delete all", f"stop when time > {target:.6e}", "resume"]
        else:
            commands = start + ["delete all", f"stop when time > {target:.6e}", "resume"]
            self.running = kind
        self.clock = target
        return commands

    def pinned(self, dofs, level):
        """Figures of the last reference cycle with VCTRL pinned at level and
        edge replacement on. The first call starts the run, the later ones
        move the pin and judge the second reference cycle after the move."""
        self.pins += 1
        if self.running == "pinned":
            commands = [f"alter vpin dc = {level:.5f}"] + self.advance("pinned", [], 2, self.clock)
        else:
            # The second reference cycle after the start is off by tens of ps even with VCTRL pinned.
            start = (alter_bits("vdofs", dofs, 5, self.vdd) + alter_bits("vf", FINE_MID, 7, self.vdd)
                     + [f"alter vpin dc = {level:.5f}", "alter rpin 1", "destroy all", "delete all",
                        f"stop when time > {self.tref0:.6e}",
                        f"tran {T0 / 50:.4e} {self.tref0 + EDGE_LENGTH * T_REF:.6e}"])
            self.running = None
            commands = self.advance("pinned", start, 2.45, self.tref0)
        self.pipe.send(commands + ["wrdata pin.dat ck pre_ck refr_ck sel early vctrl i(vpin) i(vcoarse) i(vfine)"])
        return measure.pinned_point(self.corner.folder / "pin.dat", self.vdd, T_REF)

    def dac_current(self, code, level):
        """Coarse plus fine DAC current (A) at a fine code with VCTRL held at
        level, from an operating point."""
        self.points += 1
        self.running = None
        name = f"op_{self.points:02d}.txt"
        self.pipe.send(alter_bits("vf", code, 7, self.vdd)
                       + [f"alter vpin dc = {level:.5f}", "alter rpin 1", "op", f"print i(vcoarse) i(vfine) > {name}"])
        text = (self.corner.folder / name).read_text()
        values = [re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", text, re.M) for vector in ("i(vcoarse)", "i(vfine)")]
        if not all(values):
            raise SimulationError(f"edge: no DAC current in {name}")
        total = sum(float(value.group(1)) for value in values)
        if not math.isfinite(total):
            raise SimulationError(f"edge: DAC current {total} in {name}")
        return total

    def ring(self, code, dofs, vctrl, judged=EDGE_JUDGED, extend=EDGE_EXTEND, lead=0):
        """Figures of the last `judged` reference cycles of a ring run at
        one fine code, from the operating point with VCTRL pinned at vctrl
        until the first replaced edge and free after it, `lead` more cycles
        being left unjudged. A run whose judged errors still move by more
        than EDGE_SETTLE goes on by one reference cycle, `extend` times at
        most.

        Every run starts afresh. A code change in a running ring looked
        settled cycles before it was, likely while the node above the source
        device of a fine bit switched on charged from the LSB current."""
        # The reset parses the deck again, so a ring run does not depend on the runs before it.
        # It keeps the mismatch draw.
        self.pipe.send(["reset"])
        self.rings += 1
        self.running = None
        release = self.tref0 + 3e-9
        start = (alter_bits("vdofs", dofs, 5, self.vdd) + alter_bits("vf", code, 7, self.vdd)
                 + [f"alter vpin dc = {vctrl:.5f}", "alter rpin 1", "destroy all", "delete all",
                    f"stop when time > {release:.6e}",
                    f"tran {T0 / 50:.4e} {self.tref0 + EDGE_LENGTH * T_REF:.6e}", "alter rpin 1e12"])
        commands = self.advance("ring", start, lead + judged + 1.45, self.tref0)
        for extension in range(extend + 1):
            self.pipe.send(commands + ["wrdata ring.dat ck pre_ck refr_ck sel early vctrl"])
            figures = measure.edge_run(self.corner.folder / "ring.dat", self.vdd, T_REF, cycles=judged)
            figures["extended"] = extension
            if not figures["counted"] or settle_step(figures) <= EDGE_SETTLE or extension == extend:
                return figures
            commands = self.advance("ring", [], 1, self.clock)


def settle_step(figures):
    return abs(float(np.diff(figures["errors"])[-1]))


def bench_edge(corner, given):
    """Replaced-cycle error at the detector balance, with the detector
    trimmed on the sample, the coarse and fine codes set from pinned runs on
    the sample, and the error judged on free-VCTRL runs of the two fine
    codes around the balance, so the dither between them is in it."""
    if corner.name not in EDGE_START:
        raise SimulationError(f"edge: no start point for corner {corner.name}")
    coarse, vctrl = EDGE_START[corner.name]
    deck = EdgeDeck(corner, coarse, vctrl)
    try:
        if given.ring_runs:
            return edge_search(deck, vctrl, given.dofs)
        return edge_judged(deck, vctrl, given.dofs)
    finally:
        deck.pipe.close()


def edge_bracket(deck, dofs, flip, vctrl):
    """Two pinned levels around the detector's decision change, at most
    EDGE_BALANCE_RUNS levels from vctrl. Until the decisions change, each
    level aims EDGE_PAST beyond the flip point along the line through the
    two levels nearest to it (EDGE_PIN_SLOPE with one level). Once they
    change, each level aims at the flip point, held between 25 and 75 % of
    the bracket in VCTRL, or at the bracket's middle when its decisions put
    the flip outside it or the last two levels decided alike, until the
    bracket spans at most EDGE_BRACKET of skew. A bracket still wider after
    EDGE_BALANCE_RUNS levels is kept and printed."""
    points, level, pair = [], vctrl, None
    for _ in range(EDGE_BALANCE_RUNS):
        point = deck.pinned(dofs, level)
        if point["counted"]:
            points.append(point)
            print(f"# edge pinned {point['vctrl']:.5f} V  early {point['early']}  skew {point['skew'] * 1e12:8.2f} ps"
                  f"  error {point['error'] * 1e12:8.2f} ps  load {point['load'] * 1e6:8.3f} uA", file=sys.stderr)
        else:
            print(f"# edge pinned {level:.5f} V  edges do not count, ring {'fast' if point['fast'] else 'slow'}",
                  file=sys.stderr)
        pair = measure.pinned_bracket(points) if points else None
        if pair and pair[0]["skew"] - pair[1]["skew"] <= EDGE_BRACKET:
            return (*pair, points)
        if not points:
            level += -EDGE_PIN_STEP if point["fast"] else EDGE_PIN_STEP
            continue
        nearest = sorted(points, key=lambda item: abs(item["skew"] - flip))[:2]
        first, slope = nearest[0], EDGE_PIN_SLOPE
        if len(nearest) == 2 and nearest[1]["skew"] != first["skew"]:
            secant = (nearest[1]["skew"] - first["skew"]) / (nearest[1]["vctrl"] - first["vctrl"])
            slope = secant if secant < 0 else slope
        aim = flip - EDGE_PAST if first["early"] == 0 else flip + EDGE_PAST
        step = (aim - first["skew"]) / slope
        level = first["vctrl"] + math.copysign(float(np.clip(abs(step), EDGE_PIN_FINE, EDGE_PIN_STEP)), step)
        if pair:
            # Inside the bracket the aim is the flip itself, held to its middle half. A flip that
            # the levels' own decisions put outside the bracket, or a level that decided as the one
            # before it, gives way to the middle.
            late, early = pair
            span = early["vctrl"] - late["vctrl"]
            share = 0.5
            if late["skew"] > flip > early["skew"] and point["counted"] and point["early"] != points[-2]["early"]:
                share = float(np.clip((late["skew"] - flip) / (late["skew"] - early["skew"]), 0.25, 0.75))
            level = late["vctrl"] + share * span
    if pair is None:
        raise SimulationError(f"edge: the detector decided one way at all {EDGE_BALANCE_RUNS} pinned levels")
    return (*pair, points)


def fine_pair(current, target, low=0, high=127):
    """Adjacent fine codes whose DAC currents bracket target, by bisection,
    with current(low) <= target < current(high) holding at the ends."""
    while high - low > 1:
        middle = (low + high) // 2
        if current(middle) <= target:
            low = middle
        else:
            high = middle
    return low, high


def edge_calibration(deck, dofs=None):
    """DOFS from the DCAL search on the sample, or a given code (bring-up),
    the search's figures, and the flip point that the balance search aims
    at. The search trims the detector to flip at zero skew."""
    if dofs is not None:
        return dofs, {"dofs_code": dofs}, 0.0
    return (*deck.calibrate(), 0.0)


def edge_judged(deck, vctrl, dofs=None):
    """Codes and pinned figure from pinned runs, then the row's figure from
    free-VCTRL runs at the fine codes around the balance."""
    pinned, state = edge_pinned(deck, vctrl, dofs)
    figures = {PINNED_NAMES.get(name, name): value for name, value in pinned.items()}
    figures.update(edge_free(deck, state))
    return figures


PINNED_NAMES = {name: name.replace("_ps", "_pinned_ps") if name.endswith("_ps") else f"{name}_pinned"
                for name in ("replaced_error_ps", "error_at_balance_ps", "detector_offset_ps", "path_skew_ps",
                             "dither_ps", "error_code_low_ps", "error_code_high_ps", "fine_code_low")}


def edge_free(deck, state):
    """Replaced-cycle error with VCTRL free, driven by the DACs and bias
    through vctrl_cap as in the loop.

    Each run holds one fine code and starts with VCTRL pinned at the level
    that the pinned balance gives for that code, released 3 ns after the
    first replaced edge. The first FREE_LEAD reference cycles after the
    release are left for VCTRL and the bias to settle, about 8 ps of the
    error at tt. The figure is the largest error magnitude over the next
    FREE_JUDGED reference cycles of the two adjacent codes whose
    detector decisions differ. The first run holds the code FREE_OFFSET
    above the lower code of the pinned pair, and each later one moves one
    code towards the flip, FREE_RUNS runs at most."""
    balance, current = state["balance"], state["current"]
    total = balance["conductance"] + state["dac_conductance"]
    spent = deck.pipe.cpu_seconds()
    runs = {}

    def run(code):
        if code in runs:
            return
        if len(runs) >= FREE_RUNS:
            raise SimulationError(f"edge: no free-run balance after {FREE_RUNS} runs")
        if not 0 <= code <= 127:
            raise SimulationError(f"edge: the free-run balance lies outside the fine range at coarse code {deck.coarse}")
        level = balance["vctrl"] + (current(code) - balance["load"]) / total
        figures = deck.ring(code, state["dofs"], level, FREE_JUDGED, FREE_EXTEND, FREE_LEAD)
        if not figures["counted"]:
            raise SimulationError(f"edge: free run at fine code {code} does not count eight edges a reference "
                                  f"cycle, ring {'fast' if figures['fast'] else 'slow'}")
        runs[code] = figures
        print(f"# edge free {code:3d}  pin {level:.5f} V  early {figures['early'].tolist()}  skew "
              f"{np.round(figures['skews'] * 1e12, 2).tolist()} ps  error "
              f"{np.round(figures['errors'] * 1e12, 2).tolist()} ps  VCTRL {figures['vctrl']:.5f} V"
              f"  cycles added {figures['extended']}", file=sys.stderr)

    def decided(code):
        return int(runs[code]["early"][-1])

    # A late decision means a ring slower than the reference, which a
    # higher code speeds up.
    code = state["low"] + FREE_OFFSET
    run(code)
    while (pair := measure.balance({code: decided(code) for code in runs})) is None:
        code = min(runs) - 1 if decided(min(runs)) else max(runs) + 1
        run(code)

    low, high = pair
    for code in (low, high):
        if settle_step(runs[code]) > EDGE_SETTLE:
            raise SimulationError(f"edge: the free-run error at fine code {code} still moved by "
                                  f"{settle_step(runs[code]) * 1e12:.2f} ps")
    spent = deck.pipe.cpu_seconds() - spent
    print(f"# edge CPU minutes: free runs {spent / 60:.2f}", file=sys.stderr)

    mean = {code: (float(np.mean(runs[code]["errors"])), float(np.mean(runs[code]["skews"]))) for code in (low, high)}
    figures = measure.edge_figures(mean[low], mean[high])
    figures["replaced_error_ps"] = max(float(np.max(np.abs(runs[code]["errors"]))) for code in (low, high)) * 1e12
    figures.update({
        "fine_code_low": low,
        "error_code_low_ps": mean[low][0] * 1e12,
        "error_code_high_ps": mean[high][0] * 1e12,
        "vctrl_code_low": runs[low]["vctrl"],
        "vctrl_code_high": runs[high]["vctrl"],
        "settle_step_ps": max(settle_step(runs[code]) for code in (low, high)) * 1e12,
        "free_runs": len(runs),
        "cpu_minutes_free": spent / 60,
    })
    return figures


def edge_pinned(deck, vctrl, dofs=None):
    """Replaced-cycle error at the detector balance from pinned-VCTRL runs.

    The balance is interpolated between the two pinned levels that bracket
    the decision change (measure.pinned_balance). The fine codes around it
    are those whose DAC currents at the balance VCTRL bracket the load
    there, and each code's error follows from measure.code_errors, with the
    DAC's output conductance from operating points EDGE_DAC_STEP higher.
    The peak and the dither of the two codes are those of the ring runs
    (measure.edge_figures), the dither being half of

        (d error / dV) (I_high - I_low) / (g_lock + g_dac)."""
    dofs, calibration, aim_flip = edge_calibration(deck, dofs)
    spent = [deck.pipe.cpu_seconds()]

    late, early, levels = edge_bracket(deck, dofs, aim_flip, vctrl)
    spent.append(deck.pipe.cpu_seconds())
    balance = measure.pinned_balance(late, early, aim_flip, levels)
    on_line = [dict(point, load=balance["load"] + balance["conductance"] * (point["vctrl"] - balance["vctrl"]))
               for point in (late, early)]
    estimate = measure.balance_codes(*on_line, aim_flip, deck.static + deck.coarse, FINE_MID, deck.static)
    print(f"# edge balance: VCTRL {balance['vctrl']:.5f} V, error {balance['error'] * 1e12:.2f} ps, load "
          f"{balance['load'] * 1e6:.3f} uA, {balance['error_per_volt'] * 1e9:.2f} ps a mV, g_lock "
          f"{balance['conductance'] * 1e6:.1f} uS, coarse {estimate['coarse_code']}", file=sys.stderr)
    deck.set_coarse(estimate["coarse_code"])

    currents = {}

    def current(code, level=balance["vctrl"]):
        if (code, level) not in currents:
            currents[code, level] = deck.dac_current(code, level)
        return currents[code, level]

    if not current(0) <= balance["load"] < current(127):
        raise SimulationError(f"edge: the balance lies outside the fine range at coarse code {deck.coarse}")
    low, high = fine_pair(current, balance["load"])
    raised = balance["vctrl"] + EDGE_DAC_STEP
    dac_conductance = -0.5 * sum(current(code, raised) - current(code) for code in (low, high)) / EDGE_DAC_STEP
    errors = measure.code_errors(balance, {low: current(low), high: current(high)}, dac_conductance)
    spent.append(deck.pipe.cpu_seconds())
    print(f"# edge fine {low}/{high}  DAC {current(low) * 1e6:.3f}/{current(high) * 1e6:.3f} uA  g_dac "
          f"{dac_conductance * 1e6:.1f} uS  error {errors[low][0] * 1e12:.2f}/{errors[high][0] * 1e12:.2f} ps",
          file=sys.stderr)
    print(f"# edge CPU minutes: calibration {spent[0] / 60:.2f}, pinned runs {(spent[1] - spent[0]) / 60:.2f}, "
          f"operating points {(spent[2] - spent[1]) / 60:.2f}", file=sys.stderr)

    figures = measure.edge_figures(errors[low], errors[high])
    figures.update({
        "balance_error_ps": balance["error"] * 1e12,
        "bracket_ps": (late["skew"] - early["skew"]) * 1e12,
        **calibration,
        "coarse_code": deck.coarse,
        "fine_code_low": low,
        "error_code_low_ps": errors[low][0] * 1e12,
        "error_code_high_ps": errors[high][0] * 1e12,
        "fine_step_ua": (current(high) - current(low)) * 1e6,
        "error_per_mv_ps": balance["error_per_volt"] * 1e9,
        "g_lock_us": balance["conductance"] * 1e6,
        "g_dac_us": dac_conductance * 1e6,
        "pinned_runs": deck.pins,
        "dac_points": deck.points,
        "cpu_minutes_calibration": spent[0] / 60,
        "cpu_minutes_pinned": (spent[2] - spent[0]) / 60,
    })
    state = {"balance": balance, "current": current, "lsb": current(high) - current(low),
             "dac_conductance": dac_conductance, "low": low, "high": high, "dofs": dofs, "flip": aim_flip}
    return {name: value for name, value in figures.items() if math.isfinite(value)}, state


def edge_operating_point(deck, dofs, flip, vctrl):
    """Codes of the balance from pinned runs at the start coarse code.

    The first level is vctrl. Each later one goes to the balance along
    EDGE_PIN_SLOPE from one level, or along the line through two, by at
    least EDGE_PIN_MIN from every level and at most EDGE_PIN_STEP, or by
    that step on the side of the ring's pace when no level has counted
    eight edges. The pinned runs end once a level
    lies within EDGE_PIN_NEAR of the flip point, and the estimate comes from
    the two levels nearest to it."""
    points, level = [], vctrl
    for _ in range(EDGE_PIN_RUNS):
        point = deck.pinned(dofs, level)
        if point["counted"]:
            points.append(point)
            print(f"# edge pinned {point['vctrl']:.4f} V  skew {point['skew'] * 1e12:8.2f} ps  load "
                  f"{point['load'] * 1e6:8.3f} uA  coarse {point['coarse'] * 1e6:8.3f} uA  fine "
                  f"{point['fine'] * 1e6:6.3f} uA", file=sys.stderr)
        else:
            print(f"# edge pinned {level:.4f} V  edges do not count, ring {'fast' if point['fast'] else 'slow'}",
                  file=sys.stderr)
        points.sort(key=lambda item: abs(item["skew"] - flip))
        if len(points) >= 2 and abs(points[0]["skew"] - flip) <= EDGE_PIN_NEAR:
            break
        if len(points) >= 2:
            first, second = points[:2]
            slope = (second["skew"] - first["skew"]) / (second["vctrl"] - first["vctrl"])
        elif points:
            first, slope = points[0], EDGE_PIN_SLOPE
        else:
            level += -EDGE_PIN_STEP if point["fast"] else EDGE_PIN_STEP
            continue
        step = (flip - first["skew"]) / slope if slope < 0 else math.copysign(EDGE_PIN_STEP, first["skew"] - flip)
        step = math.copysign(float(np.clip(abs(step), EDGE_PIN_MIN, EDGE_PIN_STEP)), step)
        level = first["vctrl"] + step
    if len(points) < 2:
        raise SimulationError(f"edge: fewer than two of {EDGE_PIN_RUNS} pinned runs counted eight edges")
    return measure.balance_codes(points[0], points[1], flip, deck.static + deck.coarse, FINE_MID, deck.static)


def edge_search(deck, vctrl, dofs=None):
    """Balance search at the calibrated DOFS, or at a given one (bring-up).

    The replaced edge comes from the reference, which the detector holds the
    detector offset s ahead of the ring's own edge, and the mux path adds p
    to it, so the replaced cycle is p - s longer than the ring's own and
    its error against the mean of the eight is 7/8 (p - s). The path skew p
    is taken back from the error at the balance."""
    dofs, calibration, aim_flip = edge_calibration(deck, dofs)
    spent = [deck.pipe.cpu_seconds()]

    estimate = edge_operating_point(deck, dofs, aim_flip, vctrl)
    spent.append(deck.pipe.cpu_seconds())
    print(f"# edge balance estimate: coarse {estimate['coarse_code']}, fine {estimate['fine_code']}, "
          f"VCTRL {estimate['vctrl']:.4f} V, {estimate['skew_per_amp'] * 1e6:.2f} ps a uA", file=sys.stderr)
    deck.set_coarse(estimate["coarse_code"])
    level = estimate["vctrl"]
    currents, runs = {}, {}

    def current(code):
        if code not in currents:
            currents[code] = deck.dac_current(code, level)
        return currents[code]

    def nearest(target, low, high):
        """Code between low and high whose DAC current lies nearest target."""
        if low > high:
            raise SimulationError(f"edge: the balance lies outside the fine range at coarse code {deck.coarse}")
        if current(low) >= target or low == high:
            return low
        if current(high) <= target:
            return high
        low, high = fine_pair(current, target, low, high)
        return low if target - current(low) <= current(high) - target else high

    def ring(code):
        if len(runs) >= EDGE_RUNS:
            raise SimulationError(f"edge: no balance after {EDGE_RUNS} ring runs")
        vctrl = level + (current(code) - estimate["load"]) * estimate["vctrl_per_amp"]
        figures = runs[code] = deck.ring(code, dofs, vctrl)
        if figures["counted"]:
            print(f"# edge fine {code:3d}  DAC {current(code) * 1e6:8.3f} uA  early {figures['early'].tolist()}  skew "
                  f"{np.round(figures['skews'] * 1e12, 2).tolist()} ps  error "
                  f"{np.round(figures['errors'] * 1e12, 2).tolist()} ps  VCTRL {figures['vctrl']:.4f} V"
                  f"  cycles added {figures['extended']}", file=sys.stderr)
        else:
            print(f"# edge fine {code:3d}  edges do not count, ring {'fast' if figures['fast'] else 'slow'}",
                  file=sys.stderr)

    def decided(code):
        figures = runs[code]
        return int(figures["early"][-1]) if figures["counted"] else figures["fast"]

    def skew(code):
        return float(runs[code]["skews"][-1])

    def flip_point():
        """Zero skew, moved past the skew of every counted run that decided
        the other way, because the restorers' edges need not flip the
        detector where the DCAL search trimmed it."""
        counted = [code for code in runs if runs[code]["counted"]]
        early = [skew(code) for code in counted if decided(code)]
        late = [skew(code) for code in counted if not decided(code)]
        point = aim_flip
        if early and point <= max(early):
            point = max(early) + EDGE_FLIP_MARGIN
        if late and point >= min(late):
            point = min(late) - EDGE_FLIP_MARGIN
        if early and late and max(early) < min(late) and not max(early) < point < min(late):
            point = 0.5 * (max(early) + min(late))
        return point

    def slope():
        counted = sorted((current(code), skew(code)) for code in runs if runs[code]["counted"])
        for (first, early), (second, late) in zip(counted, counted[1:]):
            if second > first and late < early:
                return (late - early) / (second - first)
        return estimate["skew_per_amp"]

    # The DAC current, not the code, is the axis of the search, so a fine
    # DAC with large steps at its carries does not mislead it. From one side
    # of the balance each run aims at it along the skew slope, and from two
    # sides at the point in between where the skew meets the flip point.
    ring(nearest(estimate["load"], 0, 127))
    while (pair := measure.balance({code: decided(code) for code in runs})) is None or pair[1] - pair[0] > 1:
        if pair is None:
            early = decided(min(runs))
            edge = min(runs) if early else max(runs)
            if runs[edge]["counted"]:
                # Half an LSB past the balance, so that the run lands on its far side.
                target = current(edge) + (flip_point() - skew(edge)) / slope() \
                    + (-0.5 if early else 0.5) * estimate["lsb"]
            else:
                target = current(edge) + (-EDGE_FAR_STEP if early else EDGE_FAR_STEP) * estimate["lsb"]
            ring(nearest(target, 0, edge - 1) if early else nearest(target, edge + 1, 127))
            continue
        low, high = pair
        if runs[low]["counted"] and runs[high]["counted"] and skew(high) < skew(low):
            target = current(low) + (flip_point() - skew(low)) * (current(high) - current(low)) / (skew(high) - skew(low))
        else:
            target = 0.5 * (current(low) + current(high))
        ring(nearest(target, low + 1, high - 1))
    low, high = pair
    spent.append(deck.pipe.cpu_seconds())
    print(f"# edge CPU minutes: calibration {spent[0] / 60:.2f}, pinned runs {(spent[1] - spent[0]) / 60:.2f}, "
          f"ring runs {(spent[2] - spent[1]) / 60:.2f}", file=sys.stderr)

    for code in (low, high):
        if not runs[code]["counted"]:
            raise SimulationError(f"edge: fine code {code} next to the balance does not count eight edges")
        if settle_step(runs[code]) > EDGE_SETTLE:
            raise SimulationError(f"edge: the error at fine code {code} still moved by "
                                  f"{settle_step(runs[code]) * 1e12:.2f} ps")
    error = {code: float(figures["errors"][-1]) for code, figures in runs.items() if figures["counted"]}
    settle = max(settle_step(runs[code]) for code in (low, high))
    figures = measure.edge_figures((error[low], skew(low)), (error[high], skew(high)))
    figures.update({
        **calibration,
        "coarse_code": deck.coarse,
        "fine_code_low": low,
        "error_code_low_ps": error[low] * 1e12,
        "error_code_high_ps": error[high] * 1e12,
        "skew_code_low_ps": skew(low) * 1e12,
        "skew_code_high_ps": skew(high) * 1e12,
        "settle_step_ps": settle * 1e12,
        "ring_runs": deck.rings,
        "pinned_runs": deck.pins,
        "dac_points": deck.points,
    })
    return {name: value for name, value in figures.items() if math.isfinite(value)}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--dofs", type=int, help="preset DOFS code instead of the search")
    parser.add_argument("--ring-runs", action="store_true",
                        help="review only: balance from free-VCTRL ring runs instead of pinned runs")
    sys.exit(main(bench_edge, parser))
