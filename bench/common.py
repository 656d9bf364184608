# ------------------------------------------------------------------------------
# common.py    corner, deck runner and tuning shared by the benches
# ------------------------------------------------------------------------------

import argparse
import copy
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import held_code
import measure
from shared_runs import core, shared

PROGRAM = Path(sys.argv[0]).stem
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "decks"
STANDINS = ROOT / "bench" / "standins"
RTL = ROOT / "rtl"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 75e6
N_DIV = 8
F_TARGET = F_REF * N_DIV
T0 = 1.0 / F_TARGET
T_REF = 1.0 / F_REF

# A ring point counts only above this frequency. At ff_cold the lowest
# ring-curve current leaves a ring that moves only when a reference edge kicks
# it, one edge a reference period, which must not enter the presets.
RUNNING_MIN = 1.5 * F_REF
FINE_MID = 64

# Ring edge of a free start that is first replaced, with erl and div_select
# released half a ring period before the seventh edge
FIRST_REPLACED = 15
TRIM_NOMINAL = 4

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SPICE_FAILURES = ("simulation interrupted", "timestep too small", "singular matrix",
                  "could not find", "unknown subckt", "error on line", "fatal error",
                  "doanalyses", "no such vector", "unknown model", "redefinition of .subckt")


PIPE_FAILURES = tuple(word for word in SPICE_FAILURES if word not in ("simulation interrupted", "doanalyses"))


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Fine-loop constants of the RTL
# ------------------------------------------------------------------------------

def rtl_loop_constants(rtl=RTL):
    """Ki as the KI register's reset value with the fine filter's fraction
    bits, and the filter's latency in reference cycles, read from the RTL, so
    that every figure belongs to the loop that the logic runs."""
    def read(name):
        path = Path(rtl) / name
        if not path.is_file():
            raise SimulationError(f"{path} not found")
        return re.sub(r"//.*", "", path.read_text())

    registers, top, filter_ = read("register_block.sv"), read("mdll_logic.sv"), read("fine_filter.sv")
    reset = re.search(r"\bKI_RESET\s*=\s*(?:\d+\s*'\s*[dD]\s*)?(\d+)\s*;", registers)
    if not reset or not re.search(r"\bki\s*<=\s*KI_RESET\s*;", registers):
        raise SimulationError("register_block.sv: no reset of ki to KI_RESET")
    instance = re.search(r"\bfine_filter\s*#\s*\((.*?)\)\s*filter\s*\(", top, re.S)
    if not instance:
        raise SimulationError("mdll_logic.sv: no fine_filter instance named filter")
    values = {}
    for name in ("FRAC", "LATENCY"):
        given = re.search(rf"\.{name}\s*\(\s*(\d+)\s*\)", instance.group(1))
        default = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", filter_)
        if not given and not default:
            raise SimulationError(f"fine_filter.sv: no value of {name}")
        values[name] = int((given or default).group(1))
    return int(reset.group(1)), values["FRAC"], values["LATENCY"]


KI_NOMINAL, KI_FRACTION, LATENCY = rtl_loop_constants()


# ------------------------------------------------------------------------------
# Corner and run folder
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"{PROGRAM}: {missing} is not set; run through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{PROGRAM}: {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist = single_definitions(self.netlist, self.folder / "cells_once.spice")


def single_definitions(source, target):
    """Copy of a netlist with repeated, identical subcircuits kept once.

    signoff writes a block's children again after the block (dco holds its
    own ring_restore), and ngspice warns and keeps the first. A name defined
    twice with different bodies is an error."""
    text = source.read_text()
    seen = {}
    def keep(match):
        name = match.group(1).lower()
        body = match.group(0)
        if name in seen:
            if seen[name] != body:
                raise SystemExit(f"{PROGRAM}: subcircuit {name} is defined twice with different bodies")
            return ""
        seen[name] = body
        return body
    target.write_text(re.sub(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", keep, text, flags=re.M | re.S | re.I))
    return target


def kit_cell_file(corner, names):
    """Copies the named kit cells out of the kit's library into the run folder."""
    text = KIT_CELLS.read_text()
    pieces = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
        pieces.append(match.group(0))
    path = corner.folder / "kit_cells.spice"
    path.write_text("* kit cells copied at run time\n" + "\n\n".join(pieces) + "\n")
    return path


def model_netlist(corner, blocks):
    """Netlist with the named blocks replaced by their behavioural stand-ins."""
    text = corner.netlist.read_text()
    for block in blocks:
        text = re.sub(rf"^\.subckt {block}\b.*?^\.ends[^\n]*\n", "", text, flags=re.M | re.S | re.I)
        stand_in = (STANDINS / f"{block}_model.spice").read_text()
        text += re.sub(rf"^(\.subckt|\.ends) {block}_model\b", rf"\1 {block}", stand_in, flags=re.M)
    path = corner.folder / ("netlist_model_" + "_".join(blocks) + ".spice")
    path.write_text(text)
    return path

# ------------------------------------------------------------------------------
# Deck runner
# ------------------------------------------------------------------------------

DCO_PROBE = re.compile(r"\b(xdco)((?:\.\w+){2,})", re.I)
SCHEMATIC_SOURCES = ("dco.spice", "ring_restore.spice")


def defines(text, name):
    return re.search(rf"^\.subckt\s+{name}\b", text, re.M | re.I) is not None


def deck_body(corner, body, netlist=None):
    """The body deck to include. Once the dco is drawn its netlist is flat,
    and a probe of a net inside one of its instances, v(xdco.xvrep.g), names
    the flat net, v(xdco.xvrep_g), as the extraction writes it."""
    path = DECKS / body
    text = (netlist or corner.netlist).read_text()
    if defines(text, "dco_vrep") or not defines(text, "dco"):
        return path
    flat = DCO_PROBE.sub(lambda match: match.group(1) + "." + match.group(2)[1:].replace(".", "_"), path.read_text())
    target = corner.folder / f"flat_{path.name}"
    target.write_text(flat)
    return target


def schematic_parts(corner, body, netlist=None):
    """Schematic subcircuits that a body deck instantiates on its own and a
    drawn block's flat netlist no longer holds, such as the regulator that
    decks without a dco use as the fine DAC's dump, the ring stage and mux of
    the noise budget's held nodes, and the outside tap restorers. Each source
    file gives every subcircuit that the netlist lacks, so children come too."""
    text = (netlist or corner.netlist).read_text()
    used = {line.split("$")[0].split()[-1].lower() for line in (DECKS / body).read_text().splitlines()
            if line[:1].lower() == "x" and len(line.split("$")[0].split()) > 1}
    parts = []
    for source in SCHEMATIC_SOURCES:
        blocks = re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", (ROOT / "circuits" / source).read_text(),
                             re.M | re.S | re.I)
        missing = {match.group(1).lower(): match.group(0) for match in blocks if not defines(text, match.group(1))}
        if not set(missing) & used:
            continue
        path = corner.folder / f"schematic_{Path(source).stem}.spice"
        path.write_text(f"* subcircuits of circuits/{source} that the netlist lacks, written at run time\n"
                        + "\n".join(missing.values()))
        parts.append(path)
    return parts


def run_deck(corner, name, body, params=None, extra_includes=(), netlist=None):
    """Writes the top deck around a body deck, runs ngspice and returns its figures."""
    params = params or {}
    lines = [f"* {name} at {corner.name}",
             f".include {corner.header}",
             f".include {netlist or corner.netlist}"]
    lines += [f".include {path}" for path in [*extra_includes, *schematic_parts(corner, body, netlist)]]
    lines += [f".include {deck_body(corner, body, netlist)}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += [".end", ""]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = corner.folder / f"{name}.log"

    with open(log, "w") as out, core():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                stdout=out, stderr=subprocess.STDOUT)

    text = log.read_text(errors="replace")
    lowered = text.lower()
    failure = next((word for word in SPICE_FAILURES if word in lowered), None)
    if result.returncode != 0 or failure:
        raise SimulationError(f"{name}: ngspice failed ({failure or 'exit ' + str(result.returncode)}), see {log}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class Pipe:
    """One ngspice process fed through its pipe, so that every run of a
    sample shares one netlist and one mismatch draw and a transient can be
    stopped, altered and resumed."""

    def __init__(self, corner, name, deck, params, extra_includes, background=False):
        self.corner, self.count = corner, 0
        lines = [f"* {name} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
        lines += [f".include {path}" for path in [*extra_includes, *schematic_parts(corner, deck)]]
        lines += [f".include {deck_body(corner, deck)}"]
        lines += [f".param {key}={value}" for key, value in params.items()]
        (corner.folder / f"{name}.sp").write_text("\n".join(lines + [".end", ""]))
        self.log = corner.folder / f"{name}.log"
        self.out = open(self.log, "w")
        self.core = core(background)
        self.core.__enter__()
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=corner.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=self.out, stderr=subprocess.STDOUT)
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        """Sends the commands and waits for ngspice to finish them."""
        self.count += 1
        flag = self.corner.folder / f"pipe_{self.count:03d}.done"
        self.process.stdin.write("\n".join(commands + [f"shell touch {flag.name}", ""]))
        self.process.stdin.flush()
        while not flag.exists():
            if self.process.poll() is not None:
                raise SimulationError(f"ngspice stopped (exit {self.process.returncode}), see {self.log}")
            time.sleep(0.05)
        flag.unlink()
        lowered = self.log.read_text(errors="replace").lower()
        failure = next((word for word in PIPE_FAILURES if word in lowered), None)
        if failure:
            raise SimulationError(f"ngspice failed ({failure}), see {self.log}")

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, from /proc."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.out.close()
        if self.core is not None:
            self.core.__exit__(None, None, None)
            self.core = None


def alter_bits(prefix, code, width, vdd):
    return [f"alter {prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(width)]


def static_units(netlist):
    match = re.search(r"^\.param\s+idac_coarse_static_units\s*=\s*(\d+)\s*$", netlist.read_text(), re.M | re.I)
    if not match:
        raise SimulationError(f"{netlist}: no idac_coarse_static_units")
    return int(match.group(1))


def apart(corner, name):
    """Copy of the corner whose runs go to a folder of their own, so that
    decks can run at once."""
    run = copy.copy(corner)
    run.folder = corner.folder / name
    run.folder.mkdir(parents=True, exist_ok=True)
    return run


def lift(run, corner, names):
    """Moves a run's files up into the corner's folder."""
    for source, target in names:
        (run.folder / source).replace(corner.folder / target)


def in_parallel(calls, workers=2):
    """Results of the calls in order, at most `workers` at a time. Each
    ngspice run stays on one thread."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def bits(prefix, code, width):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)}

# ------------------------------------------------------------------------------
# Tuning: DAC currents at DC and ring f(I)
# ------------------------------------------------------------------------------

DAC_VCTRL = (0.7, 0.9, 1.1, 1.3, 1.5)


DAC_CAPACITANCE = ("c_dac_low_pf", "c_coarse_unit_ff", "c_fine_lsb_ff", "c_vctrl_cap_pf", "c_ring_pf")
DAC_TRIM = ("ifine_lsb_ua", "ifine_lsb_ua_trim0", "ifine_lsb_ua_trim7")


def dac_currents(corner):
    """Static, coarse-unit and fine-LSB currents against VCTRL, in amperes,
    and the capacitances on VCTRL and the fine LSB at TRIM 0, 4 and 7 at the
    middle point of the table, run once a sign-off run (shared_runs)."""
    return shared(corner, "dac_currents", ["dac_dc.sp"], (DAC_VCTRL, TRIM_NOMINAL), lambda: run_dac_currents(corner))


def run_dac_currents(corner):
    def point(index, vctrl):
        name = f"dac_dc_{index}"
        run = apart(corner, name)
        figures = run_deck(run, name, "dac_dc.sp", {"vctrl": vctrl, "trim": TRIM_NOMINAL})
        lift(run, corner, [(f"{name}.sp", f"{name}.sp"), (f"{name}.log", f"{name}.log")])
        return figures

    found = in_parallel([lambda index=index, vctrl=vctrl: point(index, vctrl)
                         for index, vctrl in enumerate(DAC_VCTRL)])
    table, capacitance = [], None
    for index, (vctrl, figures) in enumerate(zip(DAC_VCTRL, found)):
        static, unit, lsb = need(figures, ("istatic_ua", "icoarse_unit_ua", "ifine_lsb_ua"), "dac_dc")
        table.append((vctrl, static * 1e-6, unit * 1e-6, lsb * 1e-6))
        if index == len(DAC_VCTRL) // 2:
            capacitance = dict(zip(DAC_CAPACITANCE + DAC_TRIM,
                                   need(figures, DAC_CAPACITANCE + DAC_TRIM, "dac_dc")))
    return np.array(table), capacitance


def dac_current(table, coarse, fine, vctrl):
    static = np.interp(vctrl, table[:, 0], table[:, 1])
    unit = np.interp(vctrl, table[:, 0], table[:, 2])
    lsb = np.interp(vctrl, table[:, 0], table[:, 3])
    return static + coarse * unit + fine * lsb


def ring_point(path, vdd, settle=15e-9, periods=2):
    """Ring frequency, mean VCTRL and mean R_L current over whole reference
    periods after settle."""
    data = measure.read_wrdata(path, ["ck", "ref_ck", "vctrl", "i(vrl)"])
    time = data["time"]
    ring = measure.edges(time, data["ck"], vdd / 2)
    reference = measure.edges(time, data["ref_ck"], vdd / 2)
    reference = reference[reference > settle]
    if len(reference) < periods + 1:
        raise SimulationError(f"{path}: fewer than {periods + 1} reference edges after settling")
    start, stop = reference[0], reference[periods]
    first = ring[ring > start]
    last = ring[ring > stop]
    if not len(first) or not len(last):
        raise SimulationError(f"{path}: the ring stopped")
    count = np.count_nonzero((ring > first[0]) & (ring <= last[0]))
    if count < 2:
        raise SimulationError(f"{path}: the ring did not oscillate")
    inside = (time >= start) & (time <= stop)

    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    return count / (last[0] - first[0]), mean(data["vctrl"]), abs(mean(data["i(vrl)"]))


def ring_runs(corner, currents):
    """Ring frequency, VCTRL and R_L current at each supply current, with None
    for a point at the low end that does not run on its own, run once a
    sign-off run (shared_runs)."""
    currents = [float(current) for current in currents]
    return shared(corner, "ring_runs", ["dco_ring.sp"], (currents, RUNNING_MIN), lambda: run_ring_runs(corner, currents))


def run_ring_runs(corner, currents):
    def point(index, current):
        name = f"dco_ring_{index}"
        run = apart(corner, name)
        run_deck(run, name, "dco_ring.sp", {"iring": f"{current:.6e}"})
        lift(run, corner, [(f"{name}.sp", f"{name}.sp"), (f"{name}.log", f"{name}.log"),
                           ("dco_ring.dat", f"{name}.dat")])
        try:
            frequency, vctrl, load = ring_point(corner.folder / f"{name}.dat", corner.vdd)
        except SimulationError as problem:
            print(f"# ring {current * 1e6:8.1f} uA  left out: {problem}", file=sys.stderr)
            return None
        if frequency < RUNNING_MIN:
            print(f"# ring {current * 1e6:8.1f} uA  left out: {frequency / 1e6:.1f} MHz, kicked by the reference",
                  file=sys.stderr)
            return None
        return current, vctrl, frequency, load

    return in_parallel([lambda index=index, current=current: point(index, current)
                        for index, current in enumerate(currents)])


def monotonic(points):
    points = np.array(points)
    if np.any(np.diff(points[:, 1]) <= 0) or np.any(np.diff(points[:, 2]) <= 0):
        raise SimulationError(f"dco_ring: f(I) or VCTRL(I) is not monotonic: {points.tolist()}")
    return points


def ring_top(found):
    """The ring curve from the points of ring_runs, which must run as a
    contiguous top end of 4 or more."""
    running = [index for index, value in enumerate(found) if value is not None]
    if len(running) < 4 or running != list(range(running[0], len(found))):
        raise SimulationError(f"dco_ring: points {running} of {len(found)} run, not a contiguous top end of 4 or more")
    return monotonic([found[index] for index in running])


def ring_curve(corner, currents):
    """Ring frequency and VCTRL at each supply current, with the points at the
    low end that do not run on their own left out."""
    return ring_top(ring_runs(corner, currents))


def operating_point(ring, table, coarse, fine):
    """Frequency and VCTRL where the DAC current meets the ring's own I(VCTRL)."""
    low, high = ring[0, 1], ring[-1, 1]

    def excess(vctrl):
        ring_current = np.interp(vctrl, ring[:, 1], ring[:, 0])
        return dac_current(table, coarse, fine, vctrl) - ring_current

    if excess(low) < 0 or excess(high) > 0:
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    vctrl = 0.5 * (low + high)
    return float(np.interp(vctrl, ring[:, 1], ring[:, 2])), vctrl


def ring_currents(table):
    """Supply currents of the ring curve, from just below the DACs' least
    current to above their most."""
    lowest = dac_current(table, 0, 0, DAC_VCTRL[-1])
    highest = dac_current(table, 127, 127, DAC_VCTRL[0])
    return np.geomspace(0.95 * lowest, 1.1 * highest, 8)


def tuning(corner):
    table, capacitance = dac_currents(corner)
    ring = ring_curve(corner, ring_currents(table))
    return table, ring, capacitance


def reaches_target(ring):
    """Whether the ring curve spans the target frequency."""
    return bool(ring[0, 2] < F_TARGET < ring[-1, 2])


def vctrl_conductance(ring, capacitance, coarse, fine):
    """Conductances that the DACs see on VCTRL at the target frequency, and the
    locked VCTRL pole (architecture section 1.1).

    Running free the supply current is I(V) = f(V) Q(V) + I_rep + V/R_L, and
    in lock edge replacement holds f at N f_ref, so only Q(V) and the load
    move with VCTRL. Q is taken as (I - I_RL)/f, which carries the replica
    path's current as I_rep/f. That is exact for the balance at f = N f_ref,
    but it lowers g_lock by I_rep (df/dV)/f, about 30 uS at tt for the
    replica path's 14 uA, so the ratio and the pole read on the high side."""
    if not reaches_target(ring):
        raise SimulationError("the ring's measured range does not contain the target frequency")
    current, vctrl, frequency, load = ring.T
    at = float(np.interp(F_TARGET, frequency, vctrl))
    charge = (current - load) / frequency

    def slope(values):
        return float(np.interp(at, vctrl, np.gradient(values, vctrl)))

    g_free = slope(current)
    g_load = slope(load)
    g_lock = N_DIV * F_REF * slope(charge) + g_load
    c_v = (capacitance["c_dac_low_pf"] * 1e-12 + coarse * capacitance["c_coarse_unit_ff"] * 1e-15
           + fine * capacitance["c_fine_lsb_ff"] * 1e-15 + capacitance["c_vctrl_cap_pf"] * 1e-12
           + capacitance["c_ring_pf"] * 1e-12)
    return {"vctrl_lock_v": at, "g_free_us": g_free * 1e6, "g_lock_us": g_lock * 1e6,
            "g_load_us": g_load * 1e6, "g_ratio": g_free / g_lock,
            "c_v_pf": c_v * 1e12, "pole_ns": c_v / g_lock * 1e9}


# ------------------------------------------------------------------------------
# Presets for lock
# ------------------------------------------------------------------------------

def nearest_codes(table, ring):
    """Coarse code nearest the target at fine mid-scale, then the fine code
    nearest the target at that coarse code, with its VCTRL."""
    def nearest(points):
        points = [point for point in points if point[1] is not None]
        if not points:
            raise SimulationError("no code reaches the ring's measured range")
        return min(points, key=lambda point: abs(point[1][0] - F_TARGET))

    coarse, _ = nearest([(code, operating_point(ring, table, code, FINE_MID)) for code in range(128)])
    fine, (frequency, vctrl) = nearest([(code, operating_point(ring, table, coarse, code)) for code in range(128)])
    return {"coarse": coarse, "fine": fine, "preset_mhz": frequency / 1e6, "vctrl": vctrl}


def detector_trim(corner):
    """DOFS from the detector's trim sweep, run once a sign-off run (shared_runs)."""
    return shared(corner, "detector_trim", ["bbpd_skew.sp"], (), lambda: run_detector_trim(corner))


def run_detector_trim(corner):
    figures = run_deck(corner, "bbpd_skew", "bbpd_skew.sp")
    flip0, code, flip = need(figures, ("flip_ps_dofs0", "dofs_code", "flip_ps_trimmed"), "bbpd_skew")
    return int(round(code)), figures


# ------------------------------------------------------------------------------
# Detector offset search through DCAL
# ------------------------------------------------------------------------------

DCAL_CODE   = 64                 # coarse and fine codes at the start of calibration
DCAL_FIRST  = 16                 # first DOFS trial, the sequencer's mid-scale
DCAL_BITS   = 5
DCAL_SETTLE = 2                  # reference edges before the first decision
DCAL_VOTES  = 1                  # decisions for each trial code
DCAL_VCTRL  = 1.1                # VCTRL at the start of the run, before the DACs take it
DCAL_TREF0  = 8 * T0 + 3e-9      # first reference edge, as in the edge bench


def dofs_search(pipe, vdd, static, tref0):
    """DOFS as the sequencer searches it, on the edge deck held in `pipe`.

    DCAL puts REFR_CK on both detector inputs, so one reference edge from
    refbuf, the replica path and its restorer reaches both paths. ERL_EN is
    held low and the DACs drive VCTRL at coarse and fine code 64, as the
    logic leaves them during the search. The ring then runs free, because no
    pin of the blocks stops it while the replica path passes the reference.
    Bit 4 is tried first, and a trial code is kept when more than half of its
    DCAL_VOTES decisions are EARLY. The sequencer votes 32 times a trial,
    but the transient has no noise, and every trial of the four-vote
    searches on the drawn dco was unanimous at tt, ss_hot and ff_cold, so
    one decision stands for the vote. The transient runs without a break, and
    DOFS changes halfway between two reference edges. Returns the code and
    the search's figures, and prints the EARLY count of each trial."""
    def read_time(edge):
        return tref0 + (edge + 0.5) * T_REF

    stops = [read_time(DCAL_SETTLE + (index + 1) * DCAL_VOTES - 1) + T0 / 10 for index in range(DCAL_BITS)]
    end = stops[-1] + T0
    code, trial, tally = 0, DCAL_FIRST, {}
    commands = ([f"alterparam units={static + DCAL_CODE}", "reset"]
                + alter_bits("vdofs", trial, DCAL_BITS, vdd) + alter_bits("vf", DCAL_CODE, 7, vdd)
                + [f"alter vdcal dc = {vdd}", "alter @verl[pulse] = [ 0 0 1 100p 100p 1 2 ]",
                   "destroy all", "delete all", f"stop when time > {stops[0]:.6e}", f"tran {T0 / 50:.4e} {end:.6e}"])
    folder = pipe.corner.folder
    for index, stop in enumerate(stops):
        if index:
            commands = (alter_bits("vdofs", trial, DCAL_BITS, vdd)
                        + ["delete all", f"stop when time > {stop:.6e}", "resume"])
        pipe.send(commands + ["wrdata dcal.dat early ref_ck refr_ck ck"])
        data = measure.read_wrdata(folder / "dcal.dat", ["early", "ref_ck", "refr_ck", "ck"])
        first = DCAL_SETTLE + index * DCAL_VOTES
        edges = np.arange(first, first + DCAL_VOTES)
        arrivals = measure.edges(data["time"], data["refr_ck"], vdd / 2)
        for edge in edges:
            inside = np.count_nonzero((arrivals > tref0 + edge * T_REF) & (arrivals < read_time(edge)))
            if inside != 1:
                raise SimulationError(f"dcal: {inside} REFR_CK edges before the decision on reference edge {edge}")
        early = measure.decisions(data["time"], data["early"], read_time(edges), vdd / 2)
        tally[trial] = int(early.sum())
        bit = 1 << (DCAL_BITS - 1 - index)
        code = trial if 2 * tally[trial] > DCAL_VOTES else trial & ~bit
        trial = code | (bit >> 1)

    ring = measure.edges(data["time"], data["ck"], vdd / 2)
    ring = ring[ring > read_time(DCAL_SETTLE - 1)]
    frequency = (len(ring) - 1) / (ring[-1] - ring[0]) if len(ring) > 1 else 0.0
    counts = ", ".join(f"{trial}: {count}" for trial, count in tally.items())
    print(f"# dcal EARLY of {DCAL_VOTES} at DOFS {counts}, ring {frequency / 1e6:.1f} MHz", file=sys.stderr)
    if code in (0, (1 << DCAL_BITS) - 1):
        raise SimulationError(f"dcal: the search ended at DOFS {code}, so the trim range may not span the offset")
    return code, {"dofs_code": code, "dcal_ring_mhz": frequency / 1e6, "dcal_decisions": DCAL_BITS * DCAL_VOTES}


def detector_dcal(corner):
    """DOFS from the DCAL search on a copy of the edge deck of its own, run
    once a sign-off run (shared_runs)."""
    return shared(corner, "detector_dcal", ["edge.sp"], (DCAL_CODE, DCAL_VCTRL, DCAL_TREF0),
                  lambda: run_detector_dcal(corner))


def run_detector_dcal(corner):
    run = apart(corner, "dcal")
    cells = kit_cell_file(run, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])
    static = static_units(run.netlist)
    pipe = Pipe(run, "dcal", "edge.sp", {"units": static + DCAL_CODE, "vctrl0": f"{DCAL_VCTRL:.4f}",
                                         "tref0": f"{DCAL_TREF0:.4e}"}, [cells])
    try:
        return dofs_search(pipe, corner.vdd, static, DCAL_TREF0)
    finally:
        pipe.close()


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def loop_params(corner, presets, dofs, fine, phase_error, cycles):
    """Deck parameters of a loop run. The run stops a quarter ring period after
    a falling reference edge, because a stop on that breakpoint can leave two
    time points that wrdata prints alike."""
    params = {"coarse_code": presets["coarse"], "fine_code": fine, "ki_code": KI_NOMINAL,
              "vctrl0": f"{presets['vctrl']:.4f}", "tref0": f"{FIRST_REPLACED * T0 + phase_error:.6e}",
              "tstop": f"{(cycles + 1.5) * T_REF + FIRST_REPLACED * T0 + phase_error + T0 / 4:.6e}",
              "tstep": f"{T0 / 50:.4e}"}
    params.update(bits("dofs", dofs, 5))
    params.update(bits("trim", TRIM_NOMINAL, 3))
    return params


def compile_logic(corner):
    sources = [RTL / "loop_logic.sv", RTL / "fine_filter.sv", RTL / "coarse_decoder.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic_cosim",
                             "-o", str(corner.folder / "loop_logic.vvp")]
                            + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stdout + result.stderr)


def run_loop(corner, presets, dofs, fine, phase_error, cycles, name, models=(), merged=True, extra=None):
    """Closed loop from the presets. The coarse code is held for the whole run,
    so the deck merges its on and off units and their drivers (exact for the
    schematic) and solves with KLU, which is never used for a noise run. With
    merged=False every coarse unit and kit driver stays in the deck. `extra`
    adds deck parameters, such as a reference step."""
    compile_logic(corner)
    netlist = model_netlist(corner, models) if models else corner.netlist
    cells = kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1"])
    deck = "loop.sp"
    if merged:
        netlist, deck = held_code.held_loop(corner.folder, netlist, cells, presets["coarse"])
    start = corner.folder / "loop_start.sp"
    start.write_text(".options klu\n")
    params = loop_params(corner, presets, dofs, fine, phase_error, cycles)
    params.update(extra or {})
    figures = run_deck(corner, name, deck, params, extra_includes=[cells, start], netlist=netlist)
    waves = corner.folder / f"{name}.dat"
    (corner.folder / "loop.dat").replace(waves)
    if merged:
        held_code_agrees(waves, corner.vdd)
    return waves, figures


def held_code_agrees(waves, vdd):
    """The merged coarse lines take the preset level, so the RTL's own T0 and
    T126 must show the same code at every reference edge after the first."""
    data = measure.read_wrdata(waves, ["ref_ck", *held_code.CHECKED])
    time = data["time"]
    samples = measure.edges(time, data["ref_ck"], vdd / 2)[1:]
    if not len(samples):
        raise SimulationError("no reference edge to check the thermometer code at")
    on, off = (np.interp(samples, time, data[name]) for name in held_code.CHECKED)
    if np.any(on <= vdd / 2) or np.any(off >= vdd / 2):
        raise SimulationError("the logic's thermometer code disagrees with the held coarse preset")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class Parameters(argparse.Action):
    """Collects NAME=VALUE items into a dictionary."""

    def __call__(self, parser, namespace, item, option_string=None):
        if "=" not in item:
            parser.error(f"{option_string} takes NAME=VALUE, not {item!r}")
        name, value = item.split("=", 1)
        setattr(namespace, self.dest, {**getattr(namespace, self.dest), name: value})


def blocks(text):
    return tuple(block for block in text.split(",") if block)


def preset_options(parser, models=True):
    parser.add_argument("--coarse", type=int, help="preset coarse code instead of the search")
    parser.add_argument("--fine", type=int, default=FINE_MID, help="preset fine code with --coarse")
    parser.add_argument("--vctrl", type=float, default=1.0, help="preset VCTRL with --coarse")
    parser.add_argument("--dofs", type=int, help="preset DOFS code instead of the search")
    if models:
        parser.add_argument("--model", dest="models", type=blocks, default=(), metavar="BLOCK[,BLOCK]",
                            help="blocks of the loop deck replaced by their behavioural stand-ins under "
                                 "bench/standins (bring-up only, never in sign-off)")


def param_option(parser, example):
    parser.add_argument("--param", action=Parameters, default={}, metavar="NAME=VALUE",
                        help=f"deck parameter of the bench, such as {example}")


def main(bench, parser=None):
    """Runs the bench at the corner that signoff gives in the environment and
    prints its figures as `name = number`."""
    given = (parser or argparse.ArgumentParser()).parse_args()
    corner = Corner()
    try:
        figures = bench(corner, given)
    except (SimulationError, ValueError, IndexError) as problem:
        print(f"{PROGRAM}: {problem}", file=sys.stderr)
        return 1
    usage = os.times()
    figures["cpu_minutes"] = (usage.children_user + usage.children_system + usage.user) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
