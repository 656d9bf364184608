#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_budget.py    random jitter estimate of the MDLL
# ------------------------------------------------------------------------------
"""Random jitter of the MDLL at one corner. This is an estimate from
simulated sensitivities and device noise: ngspice has no periodic noise
analysis and its devices are silent in transient, so no single run shows
random jitter.

The sources are found as follows, all at the corner's locked VCTRL:

    ring            charge kicks into PRE_P through one cycle of the running
                    ring give the edge shift per coulomb (the impulse
                    sensitivity), and .noise of a ring stage held at the
                    node voltages of each kick gives the noise current into
                    the node; white and 1/f parts are split at 100 kHz and
                    1 GHz
    replica, refbuf the same at REFR_P and REF_P on the reference edges
    detector        .noise of the sense amplifier at its balance point,
                    input-referred, over the slope of its input, and the
                    gates of its two paths counted like refbuf nodes
    DAC, bias, R_L  .noise of the bias, both DACs at the lock codes and
                    vctrl_cap into a held VCTRL, through G_lock, C_V and K_V

The equations of the sampled loop (section "Sampled loop") carry each source
to the mean edge error of every reference period, whose spectrum from 10 kHz
to 37.5 MHz gives rj_ps. The bang-bang gain sqrt(2/pi)/sigma takes sigma as
the closed-loop rms at the detector input, found by iteration.

    noise_budget.py WORKDIR      with SIGNOFF_HEADER, SIGNOFF_NETLIST,
                                 SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP set
"""

import json
import math
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import common as bench  # noqa: E402
import measure  # noqa: E402
from common import KI_FRACTION, KI_NOMINAL, LATENCY, SimulationError, in_parallel, need, run_deck  # noqa: E402

# ------------------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------------------
F_REF     = bench.F_REF
N_DIV     = bench.N_DIV
F0        = F_REF * N_DIV
T0        = 1 / F0
BAND      = (10e3, 37.5e6)
KI        = KI_NOMINAL / 2 ** KI_FRACTION    # fine codes a decision at the trimmed LSB

# ------------------------------------------------------------------------------
# Kick transient and node counts
# ------------------------------------------------------------------------------
Q_KICK        = 0.5e-15       # about 4 % of a ring node's swing charge
KICK_WIDTH    = 10e-12
RING_KICKS    = 32            # 16 a node, PRE_P and PH_P alternating
RING_SPACING  = 2             # ring cycles between kicks
KICK_START    = 8e-9
REF_PERIOD    = 3e-9          # reference of the kick runs only
PATH_WINDOW   = 60e-9         # path kicks, on 20 edges of each sense
RING_NODES    = {"pre_p": 4, "ph_p": 2}    # D1 and PRE pairs as PRE_P, the mux pair as PH_P
REPLICA_PAIRS = 4             # REFV, RIN, R1 and REFR, taken equal to REFR
REFBUF_PAIRS  = 4             # ref_b, ref_g, the P and N chains, taken equal to REF_P/REF_N
DETECTOR_GATE_NODES = 8       # bbpd data and clock paths, taken equal to a REF_P node
NOISE_F_LOW   = 1e5           # flicker and white parts from these two points
NOISE_F_HIGH  = 1e9
DAC_SWEEP     = "dec 10 1k 3g"
LOCK_STEP     = 0.03          # VCTRL either side of the first lock estimate

PSD_GRID = np.geomspace(BAND[0], BAND[1], 240)
ALIASES  = 40


def job(corner, workdir, name):
    """Corner for run_deck with a folder of its own, so two decks can run at once."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    return SimpleNamespace(name=corner.name, vdd=corner.vdd, temp=corner.temp,
                           header=corner.header, netlist=corner.netlist, folder=folder)


# ------------------------------------------------------------------------------
# Ring at forced VCTRL: lock point, K_V and G_lock
# ------------------------------------------------------------------------------

# Lock VCTRL of the loop bench's presets at each corner. The first pair of
# ring runs brackets 600 MHz 0.2 V either side of it.
VCTRL_GUESS = {"tt": 1.15, "ss_hot": 1.31, "ff_cold": 1.03}


def ring_run(corner, workdir, name, vring, tstop, tstep, tref, kicks=""):
    run = job(corner, workdir, name)
    include = run.folder / "kicks.sp"
    include.write_text("* kick sources\n" + kicks)
    run_deck(run, name, "noise_ring.sp",
             {"vring": f"{vring:.5f}", "tstop": f"{tstop:.4e}", "tstep": f"{tstep:.4e}", "tref": f"{tref:.4e}"},
             extra_includes=corner.extra + [include])
    return run.folder / "noise_ring.dat"


def ring_point(corner, workdir, name, vring):
    """Frequency, VCTRL, supply and R_L current over one 75 MHz reference period."""
    waves = ring_run(corner, workdir, name, vring, 32e-9, T0 / 100, 1 / F_REF)
    frequency, vctrl, load = bench.ring_point(waves, corner.vdd, settle=12e-9, periods=1)
    data = measure.read_wrdata(waves, ["ref_ck", "i(vvc)"])
    start, stop = measure.edges(data["time"], data["ref_ck"], corner.vdd / 2)[1:3]
    inside = (data["time"] >= start) & (data["time"] <= stop)
    current = -np.trapezoid(data["i(vvc)"][inside], data["time"][inside]) / (stop - start)
    return current, vctrl, frequency, load


def lock_point(corner, workdir):
    """Ring runs bracketing 600 MHz, then a closer pair around the first
    estimate of the lock VCTRL, whose secant gives K_V and G_lock."""
    def pair(name, low, high, reach):
        points = np.array(in_parallel([lambda: ring_point(corner, workdir, f"{name}_low", low),
                                       lambda: ring_point(corner, workdir, f"{name}_high", high)]))
        share = (F0 - points[0, 2]) / (points[1, 2] - points[0, 2])
        if not -reach <= share <= 1 + reach:
            raise SimulationError(f"ring runs at {points[0, 2] / 1e6:.1f} and {points[1, 2] / 1e6:.1f} MHz"
                                  " are too far from 600 MHz")
        return points, share

    ring, share = pair("ring_wide", corner.v_guess - 0.2, corner.v_guess + 0.2, 0.0)
    first = ring[0, 1] + share * (ring[1, 1] - ring[0, 1])
    ring, share = pair("ring_near", first - LOCK_STEP, first + LOCK_STEP, 1.0)
    low, high = ring
    point = {"vctrl_lock_v": low[1] + share * (high[1] - low[1]),
             "k_v_hz_per_v": (high[2] - low[2]) / (high[1] - low[1]),
             "i_lock_a": low[0] + share * (high[0] - low[0])}
    return ring, point


def locked_conductance(ring, capacitance, coarse, fine):
    """G_lock and C_V as the dco bench defines them, from the secant of the
    two ring runs around the lock point."""
    current, vctrl, frequency, load = ring.T
    charge = (current - load) / frequency
    slope = lambda values: (values[1] - values[0]) / (vctrl[1] - vctrl[0])
    g_lock = N_DIV * F_REF * slope(charge) + slope(load)
    c_v = (capacitance["c_dac_low_pf"] * 1e-12 + coarse * capacitance["c_coarse_unit_ff"] * 1e-15
           + fine * capacitance["c_fine_lsb_ff"] * 1e-15 + capacitance["c_vctrl_cap_pf"] * 1e-12
           + capacitance["c_ring_pf"] * 1e-12)
    return g_lock, c_v


# ------------------------------------------------------------------------------
# Charge kicks
# ------------------------------------------------------------------------------

def pwl_kicks(name, node, times, charge):
    """Triangular current pulses of the given charge into node."""
    if not times:
        return f"{name} 0 {node} 0\n"
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for start in sorted(times):
        points += [f"{start:.5e} 0", f"{start + KICK_WIDTH / 2:.5e} {peak:.5e}", f"{start + KICK_WIDTH:.5e} 0"]
    return f"{name} 0 {node} PWL(" + " ".join(points) + ")\n"


def kick_plan(plan, vdd, vctrl):
    """Kick times on the ring nodes PRE_P and PH_P and on the path nodes
    REFR_P and REF_P, from a short run without kicks.

    Ring kicks alternate between the two nodes two cycles apart, each node's
    16 kicks stepping through one cycle. Path kicks go to a run of their own,
    because a kick on REFR_P also couples into the ring through the disabled
    half of the mux. They sit at offsets across the node's own transition,
    alternating REFR_P and REF_P from one reference edge to the next, on
    rising and on falling edges. The reference is
    periodic and VCTRL held, so the transitions of the short run's last
    reference period repeat in every later one."""
    time_ = plan["time"]
    period = np.mean(np.diff(measure.edges(time_, plan["pre_ck"], vdd / 2)[-6:]))
    half = RING_KICKS // 2
    ring = [(KICK_START + (index * RING_SPACING + (index // 2) / half) * period, ("pre_p", "ph_p")[index % 2])
            for index in range(RING_KICKS)]
    path = {"refr_p": [], "ref_p": []}
    for rising in (True, False):
        edges = measure.edges(time_, plan["ref_p"], vdd / 2, rising)
        last = edges[edges < time_[-1] - 3e-9][-1]
        shape = {}
        for node, level in (("refr_p", vctrl / 2), ("ref_p", vdd / 2)):
            crossing = after(measure.edges(time_, plan[node], level, rising), last - 50e-12)
            shape[node] = (crossing - last, transition(time_, plan[node], crossing, rising))
        first = last - math.floor((last - KICK_START) / REF_PERIOD) * REF_PERIOD
        edges = np.arange(first, KICK_START + PATH_WINDOW, REF_PERIOD)
        for index, edge in enumerate(edges):
            node = ("refr_p", "ref_p")[index % 2]
            delay, span = shape[node]
            share = (index // 2) / max(1, (len(edges) - 1) // 2)
            path[node].append((edge + delay - 2.5 * span + share * 4.0 * span, edge, rising))
    return period, ring, path


def after(times, start):
    later = times[times > start]
    if not len(later):
        raise SimulationError(f"noise_ring: no crossing after {start * 1e9:.3f} ns")
    return later[0]


def transition(time_, wave, crossing, rising):
    """10 to 90 % time of the transition through crossing."""
    window = (time_ > crossing - 1e-9) & (time_ < crossing + 1e-9)
    low, high = np.min(wave[window]), np.max(wave[window])
    levels = (low + 0.1 * (high - low), low + 0.9 * (high - low))
    first, last = (levels if rising else levels[::-1])
    start = measure.edges(time_, wave, first, rising)
    stop = measure.edges(time_, wave, last, rising)
    return after(stop, crossing) - start[start < crossing][-1]


def kick_shifts(clean, kicked, path_kicked, vdd, ring, path):
    """Edge shift per kick, in seconds per coulomb, ring kicks from one run
    and path kicks from the other."""
    def rises(data, rising=True):
        return measure.edges(data["time"], data["pre_ck"], vdd / 2, rising)

    clean_ring, kicked_ring = rises(clean), rises(kicked)
    count = min(len(clean_ring), len(kicked_ring))
    lag = kicked_ring[:count] - clean_ring[:count]
    if count < len(clean_ring) - 1:
        raise SimulationError("noise_ring: the kicked ring lost edges")
    ring_h = []
    for index, start in enumerate(ring):
        stop = ring[index + 1] if index + 1 < len(ring) else start + RING_SPACING / F0
        before = np.flatnonzero(clean_ring[:count] < start)[-1]
        later = np.flatnonzero(clean_ring[:count] < stop)[-1]
        if later <= before:
            raise SimulationError("noise_ring: no ring edge between two kicks")
        ring_h.append((lag[later] - lag[before]) / Q_KICK)

    path_h = {}
    for node, kicks in path.items():
        values = []
        for kick, edge, rising in kicks:
            out_clean = after(measure.edges(clean["time"], clean["refr_ck"], vdd / 2, rising), edge)
            out_kicked = after(measure.edges(path_kicked["time"], path_kicked["refr_ck"], vdd / 2, rising), edge)
            values.append((out_kicked - out_clean) / Q_KICK)
        path_h[node] = np.array(values)
    return np.array(ring_h), path_h


# ------------------------------------------------------------------------------
# Device noise at held bias points
# ------------------------------------------------------------------------------

def output_inverter(netlist_text):
    """The two devices of refbuf that drive REF_P, with their nodes renamed."""
    body = re.search(r"^\.subckt refbuf\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise SimulationError("refbuf is not in the netlist")
    lines = [line for line in body.group(0).splitlines() if re.match(r"XMpo_[np]\s", line, re.I)]
    if len(lines) != 2:
        raise SimulationError("refbuf: REF_P driver devices XMpo_n and XMpo_p not found")
    renamed = []
    for line in lines:
        fields = line.split()
        nodes = {"REF_P": "hb_out", "p_b": "hb_in", "VSS": "0", "VDD": "hb_vdd"}
        fields[1:5] = [nodes.get(field, field) for field in fields[1:5]]
        renamed.append("X" + fields[0][1:] + "_held " + " ".join(fields[1:]))
    return "\n".join(renamed)


def held_deck(folder, netlist_text, points, vctrl, vdd):
    """Noise current into a node held with its neighbours at each bias point.

    Ring stage (PRE_P) and replica stage (REFR_P) are dco_stage copies, the
    mux output PH_P a dco_mux with SEL low, the refbuf node REF_P its own
    output inverter. A 1 ohm sense turns the current
    in the holding source into the output voltage of .noise."""
    lines = ["* held nodes of the ring, replica and refbuf",
             f"Vhc  hc_vctrl 0 dc {vctrl:.5f} ac 1",
             f"Vhbd hb_vdd   0 {vdd}",
             "Vhsi hs_inp 0 0", "Vhsn hs_inn 0 0", "Vhso hs_outp_h 0 0", "Vhsm hs_outn 0 0",
             "Vhss hs_outp_h hs_outp 0",
             "Xheld hs_inp hs_inn hs_outp hs_outn hc_vctrl 0 dco_stage",
             "Hhs hs_sense 0 Vhss 1",
             "Vhbi hb_in 0 0", "Vhbo hb_out_h 0 0", "Vhbs hb_out_h hb_out 0",
             output_inverter(netlist_text),
             "Hhb hb_sense 0 Vhbs 1",
             f"Vhmd hm_vdd 0 {vdd}",
             "Vhma hm_ap 0 0", "Vhmb hm_an 0 0", "Vhmc hm_bp 0 0", "Vhme hm_bn 0 0",
             "Vhmo hm_outp_h 0 0", "Vhmn hm_outn 0 0", "Vhms hm_outp_h hm_outp 0",
             "Xheldmux hm_ap hm_an hm_bp hm_bn 0 hm_vdd hm_outp hm_outn hc_vctrl 0 dco_mux",
             "Hhm hm_sense 0 Vhms 1",
             ".option method=trap", ".control", "set num_threads=1"]
    count = 0
    for index, (kind, volts) in enumerate(points):
        if kind == "stage":
            sources, sense = ("vhsi", "vhsn", "vhso", "vhsm"), "hs_sense"
        elif kind == "mux":
            sources, sense = ("vhma", "vhmb", "vhmc", "vhme", "vhmo", "vhmn"), "hm_sense"
        else:
            sources, sense = ("vhbi", "vhbo"), "hb_sense"
        lines += [f"alter {source} dc = {value:.5f}" for source, value in zip(sources, volts)]
        lines.append(f"noise v({sense}) Vhc lin 2 {NOISE_F_LOW:g} {NOISE_F_HIGH:g}")
        count += 1
        spectrum = f"noise{2 * count - 1}.onoise_spectrum"
        lines += [f"let s_low = {spectrum}[0]^2", f"let s_high = {spectrum}[1]^2",
                  f'set held{index}_low = "$&s_low"', f'set held{index}_high = "$&s_high"']
    # Model warnings can split a line printed between two analyses, so every
    # figure is printed after the last one.
    for index in range(len(points)):
        lines += [f'echo "held{index}_low = $held{index}_low"', f'echo "held{index}_high = $held{index}_high"']
    lines += [".endc", ""]
    path = folder / "held_noise_body.sp"
    path.write_text("\n".join(lines))
    return path


def flicker_and_white(low, high):
    """S(f) = A/f + B through the two points, A and B each at least zero."""
    white = max(0.0, (high * NOISE_F_HIGH - low * NOISE_F_LOW) / (NOISE_F_HIGH - NOISE_F_LOW))
    flicker = max(0.0, (low - white) * NOISE_F_LOW)
    return flicker, white


def sample(data, names, times):
    return [float(np.interp(times, data["time"], data[name])) for name in names]


# ------------------------------------------------------------------------------
# DAC, bias and R_L noise into VCTRL
# ------------------------------------------------------------------------------

BIAS_GROUPS = {
    "bias_vbp":  ("xmnp", "xmpp", "xmppc", "xhold", "xdvb1", "xdvb2"),
    "bias_vbpc": ("xmnc", "xmpr", "xrt1", "xrt2", "xrt3", "xrt4", "xdvbc"),
    "bias_vbpf": ("xmpf", "xmpfc", "xmtf", "xst0", "xst1", "xst2", "xmt0", "xmt1", "xmt2", "xdvbf"),
}


def dac_deck(folder, coarse, fine, vctrl, vdd):
    """Bias, both DACs at the lock codes, vctrl_cap and the fine DAC's dump
    supply on a held VCTRL."""
    thermometer = " ".join(f"c_t{bit}" for bit in range(127))
    lines = ["* DAC noise at the lock codes",
             f"Vdd  dn_vdd 0 {vdd}",
             f"Vvc  dn_vc_h 0 dc {vctrl:.5f} ac 1", "Vsns dn_vc_h dn_vctrl 0", "Hsns dn_sense 0 Vsns 1",
             "Ven  dn_en 0 {vdd}", "Vhld dn_hold 0 0", "Vfst dn_fast 0 0", "Vrun dn_run 0 {vdd}",
             "Vtr0 dn_tr0 0 0", "Vtr1 dn_tr1 0 0", "Vtr2 dn_tr2 0 {vdd}",
             "Von  dn_on 0 {vdd}", "Voff dn_off 0 0"]
    lines += [f"Rt{bit} c_t{bit} {'dn_on' if bit < coarse else 'dn_off'} 100" for bit in range(127)]
    lines += [f"Rf{bit} c_f{bit} {'dn_on' if (fine >> bit) & 1 else 'dn_off'} 100" for bit in range(7)]
    lines += ["xbias dn_en dn_hold dn_fast dn_tr0 dn_tr1 dn_tr2 dn_vbp dn_vbpc dn_vbpf dn_vdd 0 bias",
              f"xcoarse {thermometer} dn_en dn_vbp dn_vbpc dn_vctrl dn_vdd 0 idac_coarse",
              "xfine " + " ".join(f"c_f{bit}" for bit in range(7)) + " dn_vrep dn_vbpf dn_vbpc dn_vctrl dn_vdd 0 idac_fine",
              "xvrep dn_vctrl dn_vrep dn_vdd 0 dco_vrep",
              "xcd dn_vctrl dn_run dn_vdd 0 vctrl_cap",
              ".control", "set num_threads=1", "op",
              "let i_net = -i(vsns)", 'echo "i_vctrl_net_a = $&i_net"',
              f"noise v(dn_sense) Vvc {DAC_SWEEP} 1", "setplot noise1", "set filetype=ascii",
              "write dac_noise.raw", ".endc", ""]
    # TRIM 4 is bit 2 alone
    path = folder / "dac_noise_body.sp"
    path.write_text("\n".join(lines).replace("{vdd}", f"{vdd}"))
    return path


def read_raw(path):
    """Vectors of an ngspice ascii raw file, as float arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: noise output not found")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points")))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = "\n".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as problem:
        raise SimulationError(f"{path}: not an ngspice ascii raw file ({problem})") from None
    numbers = [float(value.split(",")[0]) for position, value in enumerate(values) if position % (count + 1) != 0] \
        if len(values) == points * (count + 1) else None
    if numbers is None:
        raise SimulationError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: non-finite noise values")
    return {name: table[:, index] for index, name in enumerate(names)}


def dac_groups(vectors):
    """Noise current density squared (A^2/Hz) of each source group, by device."""
    names = [name for name in vectors if name.startswith("onoise.")]
    devices = [name for name in names if name.rsplit(".", 1)[0] not in vectors]
    groups = {}
    for name in devices:
        path = name.split(".")[2:]
        block = path[0]
        if block == "xbias":
            group = next((key for key, members in BIAS_GROUPS.items() if path[1] in members), "bias_core")
        elif block == "xcoarse":
            group = "dac_static" if path[1] == "xstatic" else "dac_coarse"
        elif block in ("xfine", "xvrep"):
            # the dump supply reaches VCTRL only through the fine cells
            group = "dac_fine"
        elif block == "xcd":
            group = "r_l"
        else:
            raise SimulationError(f"dac_noise: device {name} belongs to no block of the budget")
        density = vectors[name] ** 2
        if np.any(density < 0):
            raise SimulationError(f"dac_noise: negative noise from {name}")
        groups[group] = groups.get(group, 0) + density
    for group in ("bias_core", "bias_vbp", "bias_vbpc", "bias_vbpf", "dac_static", "dac_coarse", "dac_fine", "r_l"):
        if group not in groups:
            raise SimulationError(f"dac_noise: no devices of {group} in the noise output")
    return vectors["frequency"], groups


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def comparator_deck(folder, common, vdd):
    """Sense amplifier at its balance point, clock high, input-referred."""
    lines = ["* sense amplifier noise",
             f"Vsd sa_vdd 0 {vdd}", f"Vsc sa_clk 0 {vdd}",
             f"Vsp sa_inp 0 dc {common:.5f} ac 1", f"Vsn sa_inn 0 {common:.5f}",
             "Xsa sa_inp sa_inn sa_clk sa_outp sa_outn sa_vdd 0 bbpd_sa",
             "Csp sa_outp 0 4f", "Csn sa_outn 0 4f",
             ".control", "set num_threads=1",
             "noise v(sa_outp, sa_outn) Vsp dec 10 1k 10g",
             "let sigma = inoise_total", 'echo "sa_sigma_v = $&sigma"', ".endc", ""]
    path = folder / "sa_noise_body.sp"
    path.write_text("\n".join(lines))
    return path


def comparator_input(clean, vdd):
    """Slope and common level of data - data_n where it rises through zero."""
    difference = clean["xbbpd.data"] - clean["xbbpd.data_n"]
    crossings = measure.edges(clean["time"], difference, 0.0)
    crossings = crossings[crossings > KICK_START]
    if len(crossings) < 3:
        raise SimulationError("noise_ring: the detector inputs do not cross")
    step = 2e-12
    slope = np.mean([(np.interp(t + step, clean["time"], difference) - np.interp(t - step, clean["time"], difference))
                     / (2 * step) for t in crossings])
    common = float(np.mean(np.interp(crossings, clean["time"], clean["xbbpd.data"])))
    return float(slope), common


# ------------------------------------------------------------------------------
# Sampled loop
# ------------------------------------------------------------------------------
# Cycle j = 1..8 of reference period n lasts T0 + tau(n, j), and each line
# below is followed by its reason.
#
#     x(n, k)   = r(n) + tau(n, 1) + ... + tau(n, k)            k = 0..7
#                 the replaced edge r(n) starts every period, so the ring's
#                 accumulated error is reset each reference period
#     d(n)      = r(n) - r(n+1) + tau(n, 1) + ... + tau(n, 8) + e(n)
#                 the detector sets the ring's own eighth edge against the
#                 next replaced edge, with its own noise e
#     c(n+1)    = c(n) + Ki sgn(d(n-1)) ~ c(n) + Ki sqrt(2/pi)/sigma d(n-1)
#                 first-order filter one reference cycle late, the sign
#                 linearised for a Gaussian input of rms sigma
#     tau(n, j) = kappa c(n) - T0 y(t) + u(n, j)
#                 the fine code moves the period by kappa a code (negative),
#                 y is fractional frequency noise, u white period jitter
#     xbar(n)   = (x(n, 0) + ... + x(n, 7)) / 8
#                 the figure judged, a sequence at f_ref whose band ends at
#                 f_ref/2, 37.5 MHz
#
# In z = exp(j 2 pi f / f_ref) the code is C = G D_in / (1 - 8 kappa G), with
# G = Ki sqrt(2/pi)/sigma z^-(1+LATENCY) / (1 - z^-1) and D_in the detector
# input without the code's own term.


def weights(n=N_DIV):
    """Share of each ring cycle in the period's mean edge and in its sum."""
    mean = np.array([(n - j) / n for j in range(1, n + 1)])
    return mean, np.ones(n)


def cycle_transfer(f, cycle_weights, t0=T0):
    """Integral of w(t) exp(-j 2 pi f t) over the period, w constant a cycle."""
    f = np.asarray(f, dtype=float)[..., None]
    starts = np.arange(len(cycle_weights)) * t0
    omega = 2 * np.pi * f
    with np.errstate(invalid="ignore", divide="ignore"):
        segment = np.where(omega == 0, t0,
                           (np.exp(-1j * omega * starts) - np.exp(-1j * omega * (starts + t0))) / (1j * omega))
    return np.sum(cycle_weights * segment, axis=-1)


def loop_terms(f, loop):
    """z, the code's closed-loop response to the detector input, and the
    mean edge's share of the code."""
    z = np.exp(2j * np.pi * f / loop["f_ref"])
    n = loop["n"]
    gain = loop["ki"] * math.sqrt(2 / math.pi) / loop["sigma"]
    filter_ = gain * z ** -(1 + loop["latency"]) / (1 - 1 / z)
    to_code = filter_ / (1 - n * loop["kappa"] * filter_)
    return z, to_code, loop["kappa"] * (n - 1) / 2


def psd_frequency_noise(f, s_y, loop, aliases=ALIASES):
    """One-sided PSD (s^2/Hz) of the mean edge error for fractional frequency
    noise of one-sided PSD s_y(f), aliases folded in."""
    n, t0 = loop["n"], 1 / (loop["f_ref"] * loop["n"])
    mean_w, sum_w = weights(n)
    z, to_code, code_share = loop_terms(f, loop)
    total = np.zeros_like(f)
    for k in range(-aliases, aliases + 1):
        alias = f + k * loop["f_ref"]
        mean_h = -cycle_transfer(alias, mean_w, t0)
        sum_h = -cycle_transfer(alias, sum_w, t0)
        total += np.abs(mean_h + code_share * to_code * sum_h) ** 2 * s_y(np.abs(alias))
    return total


def psd_period_jitter(f, variance, loop):
    """White period jitter of every ring cycle (variance a cycle)."""
    n = loop["n"]
    mean_w, _ = weights(n)
    _, to_code, code_share = loop_terms(f, loop)
    gain = sum(np.abs(share + code_share * to_code) ** 2 for share in mean_w)
    return gain * 2 * variance / loop["f_ref"]


def psd_reference(f, s_r, loop):
    """Timing noise of the replaced edge, PSD s_r(f) in s^2/Hz."""
    z, to_code, code_share = loop_terms(f, loop)
    return np.abs(1 + code_share * to_code * (1 - z)) ** 2 * s_r(f)


def psd_detector(f, s_e, loop):
    _, to_code, code_share = loop_terms(f, loop)
    return np.abs(code_share * to_code) ** 2 * s_e(f)


def integrate(f, psd, band=BAND):
    inside = (f >= band[0]) & (f <= band[1])
    return float(np.trapezoid(psd[inside], f[inside]))


def timing_psd(white_variance, flicker, f_ref=F_REF):
    """Timing noise of one edge a period: white part and 1/f part."""
    return lambda f: 2 * white_variance / f_ref + flicker / np.maximum(f, 1.0)


def vctrl_frequency_noise(density, frequency, k_v, g_lock, c_v, f0=F0):
    """Fractional frequency PSD from a current noise PSD into VCTRL."""
    def s_y(f):
        current = np.interp(np.log(np.maximum(f, frequency[0])), np.log(frequency), density)
        impedance = 1 / np.abs(g_lock + 2j * np.pi * f * c_v)
        return current * (impedance * k_v / f0) ** 2
    return s_y


def phase_noise_dbc(psd_seconds, f0=F0):
    """Single-sideband phase noise of the output clock from the edge error PSD."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * psd_seconds / 2)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def estimate(workdir, header, netlist, corner, out=None):
    """Random jitter at the corner, in ps rms from 10 kHz to 37.5 MHz, by source.

    An estimate from simulated sensitivities and device noise: ngspice has no
    periodic noise analysis and its devices are silent in transient. The
    figures go to out (standard output by default), one a line."""
    began = os.times()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    netlist = bench.single_definitions(netlist, workdir / "cells_once.spice")
    text = netlist.read_text()
    extra = []
    if not re.search(r"^\.subckt bbpd\s", text, re.M | re.I):
        extra.append(ROOT / "circuits" / "bbpd.spice")
        text += (ROOT / "circuits" / "bbpd.spice").read_text()
    high_voltage = re.findall(r"g5v0d10v5", text)
    run = SimpleNamespace(name=corner.name, vdd=float(corner.vdd), temp=float(corner.temp),
                          header=header, netlist=netlist, extra=extra,
                          v_guess=getattr(corner, "v_guess", VCTRL_GUESS.get(corner.name, 1.1)))

    # lock point
    ring, point = lock_point(run, workdir)
    vctrl = point["vctrl_lock_v"]

    # clean ring run and DAC currents at the lock VCTRL
    tstep = T0 / 200
    tstop = KICK_START + RING_KICKS * (RING_SPACING + 1 / RING_KICKS) * T0 * 1.05 + 3e-9
    names = ["pre_ck", "refr_ck", "pre_p", "pre_n", "ph_p", "ph_n", "xdco.d1_p", "xdco.d1_n", "refr_p", "refr_n",
             "xdco.r1_p", "xdco.r1_n", "ref_p", "xrefbuf.p_b", "xbbpd.data", "xbbpd.data_n"]
    kick_nodes = {"pre_p": "Ikpre PRE_P", "ph_p": "Ikph PH_P", "refr_p": "Ikrefr REFR_P", "ref_p": "Ikref REF_P"}
    silent = "".join(pwl_kicks(*name.split(), [], 0) for name in kick_nodes.values())
    plan_path, dac = in_parallel([
        lambda: ring_run(run, workdir, "plan", vctrl, KICK_START + 3 * REF_PERIOD, tstep, REF_PERIOD, silent),
        lambda: run_deck(job(run, workdir, "dac_dc"), "dac_dc", "dac_dc.sp",
                         {"vctrl": f"{vctrl:.5f}", "trim": bench.TRIM_NOMINAL})])
    plan = measure.read_wrdata(plan_path, names)
    static, unit, lsb = (value * 1e-6 for value in need(dac, ("istatic_ua", "icoarse_unit_ua", "ifine_lsb_ua"), "dac_dc"))
    coarse = int(np.clip(round((point["i_lock_a"] - static - 64 * lsb) / unit), 0, 127))
    fine = int(np.clip(round((point["i_lock_a"] - static - coarse * unit) / lsb), 0, 127))
    capacitance = dict(zip(bench.DAC_CAPACITANCE, need(dac, bench.DAC_CAPACITANCE, "dac_dc")))
    g_lock, c_v = locked_conductance(ring, capacitance, coarse, fine)
    k_v = point["k_v_hz_per_v"]

    # kicked runs beside the DAC noise
    period, ring, path = kick_plan(plan, run.vdd, vctrl)
    ring_times = [moment for moment, _ in ring]
    times = {node: [moment for moment, kind in ring if kind == node] for node in RING_NODES}
    times.update({node: [kick for kick, _, _ in path[node]] for node in path})

    def kick_sources(ring_charge, path_charge):
        return "".join(pwl_kicks(*kick_nodes[node].split(), times[node], ring_charge if node in RING_NODES
                                 else path_charge) for node in kick_nodes)

    # every run carries the same breakpoints, with or without charge
    ring_kicks, path_kicks, clean_kicks = kick_sources(Q_KICK, 0), kick_sources(0, Q_KICK), kick_sources(0, 0)
    dac_job = job(run, workdir, "dac_noise")
    deck = dac_deck(dac_job.folder, coarse, fine, vctrl, run.vdd)
    kicked_path, clean_path = in_parallel([
        lambda: ring_run(run, workdir, "kicked", vctrl, tstop, tstep, REF_PERIOD, ring_kicks),
        lambda: ring_run(run, workdir, "clean", vctrl, tstop, tstep, REF_PERIOD, clean_kicks)])
    path_path, _ = in_parallel([
        lambda: ring_run(run, workdir, "path_kicked", vctrl, KICK_START + PATH_WINDOW + 3e-9, tstep, REF_PERIOD,
                         path_kicks),
        lambda: run_deck(dac_job, "dac_noise", deck)])
    kicked = measure.read_wrdata(kicked_path, names)
    clean = measure.read_wrdata(clean_path, names)
    path_kicked = measure.read_wrdata(path_path, names)
    ring_h, path_h = kick_shifts(clean, kicked, path_kicked, run.vdd, ring_times, path)
    frequency, dac_noise = dac_groups(read_raw(dac_job.folder / "dac_noise.raw"))

    # held bias points and the comparator
    held_nodes = {"pre_p": ["xdco.d1_n", "xdco.d1_p", "pre_p", "pre_n"],
                  "ph_p": ["pre_p", "pre_n", "refr_p", "refr_n", "ph_p", "ph_n"]}
    kinds = {"pre_p": "stage", "ph_p": "mux"}
    points = [(kinds[node], sample(clean, held_nodes[node], moment)) for moment, node in ring]
    points += [("stage", sample(clean, ["xdco.r1_p", "xdco.r1_n", "refr_p", "refr_n"], t)) for t in times["refr_p"]]
    points += [("inverter", sample(clean, ["xrefbuf.p_b", "ref_p"], t)) for t in times["ref_p"]]
    held_job, sa_job = job(run, workdir, "held_noise"), job(run, workdir, "sa_noise")
    slope, common = comparator_input(clean, run.vdd)
    held, sa = in_parallel([
        lambda: run_deck(held_job, "held_noise", held_deck(held_job.folder, text, points, vctrl, run.vdd)),
        lambda: run_deck(sa_job, "sa_noise", comparator_deck(sa_job.folder, common, run.vdd),
                         extra_includes=run.extra)])
    node_noise = []
    for index in range(len(points)):
        low, high = need(held, (f"held{index}_low", f"held{index}_high"), "held_noise")
        if low < 0 or high < 0:
            raise SimulationError(f"held_noise: negative noise at point {index}")
        node_noise.append(flicker_and_white(low, high))
    node_noise = np.array(node_noise)
    sa_sigma_v = need(sa, ("sa_sigma_v",), "sa_noise")[0]

    # ring: white period jitter and flicker frequency noise
    phases = np.array([ring_phase(clean, run.vdd, t) for t in ring_times]) * period
    ring_white = ring_flicker = 0.0
    ring_isf = {}
    for node, count in RING_NODES.items():
        chosen = np.array([index for index, (_, kind) in enumerate(ring) if kind == node])
        chosen = chosen[np.argsort(phases[chosen])]
        h, noise = ring_h[chosen], node_noise[chosen]
        ring_white += count * periodic_integral(phases[chosen], h ** 2 * noise[:, 1] / 2, period)
        ring_flicker += count * (periodic_integral(phases[chosen], h * np.sqrt(noise[:, 0]), period) / period) ** 2
        ring_isf[node] = {"phase_s": phases[chosen].tolist(), "shift_s_per_c": h.tolist()}

    # replica path, refbuf and detector: timing noise of one edge
    count_refr = len(path["refr_p"])
    path_noise = {"refr_p": node_noise[RING_KICKS:RING_KICKS + count_refr], "ref_p": node_noise[RING_KICKS + count_refr:]}
    edge = {node: edge_noise(path[node], path_h[node], path_noise[node]) for node in path}

    usage = os.times()
    sources = {
        "corner": corner.name, "process": getattr(corner, "process", ""),
        "vctrl_lock_v": vctrl, "k_v": k_v, "g_lock": g_lock, "c_v": c_v, "lsb": lsb,
        "coarse_code": coarse, "fine_code": fine,
        "ring_white": ring_white, "ring_flicker": ring_flicker,
        "replica_white": REPLICA_PAIRS * edge["refr_p"][0], "replica_flicker": REPLICA_PAIRS * edge["refr_p"][1],
        "refbuf_white": REFBUF_PAIRS * edge["ref_p"][0], "refbuf_flicker": REFBUF_PAIRS * edge["ref_p"][1],
        "gate_white": DETECTOR_GATE_NODES / 2 * edge["ref_p"][0],
        "gate_flicker": DETECTOR_GATE_NODES / 2 * edge["ref_p"][1],
        "comparator_white": (sa_sigma_v / slope) ** 2,
        "dac_frequency": frequency.tolist(), "dac_noise": {group: values.tolist() for group, values in dac_noise.items()},
        "ring_isf": ring_isf,
        "high_voltage_devices": len(high_voltage),
        "cpu_minutes": (usage.children_user + usage.children_system + usage.user
                        - began.children_user - began.children_system - began.user) / 60,
    }
    figures, f, psd = budget(sources)
    record = {"sources": sources, "figures": figures, "frequency_hz": f.tolist(),
              "psd_s2_per_hz": {source: values.tolist() for source, values in psd.items()}}
    (workdir / "noise_budget.json").write_text(json.dumps(record, indent=1))
    report(figures, corner, out or sys.stdout)
    return figures


def source_psds(f, sources, loop):
    """PSD of the mean edge error for every source, s^2/Hz."""
    reference = lambda white, flicker: timing_psd(white, flicker, loop["f_ref"])
    psd = {
        "ring_thermal": psd_period_jitter(f, sources["ring_white"], loop),
        "ring_flicker": psd_frequency_noise(f, lambda x: sources["ring_flicker"] / np.maximum(x, 1.0), loop),
        "replica_path": psd_reference(f, reference(sources["replica_white"], sources["replica_flicker"]), loop),
        "refbuf": psd_reference(f, reference(sources["refbuf_white"], sources["refbuf_flicker"]), loop),
        "detector": psd_detector(f, reference(sources["gate_white"] + sources["comparator_white"],
                                              sources["gate_flicker"]), loop),
    }
    frequency = np.array(sources["dac_frequency"])
    for group, density in sources["dac_noise"].items():
        s_y = vctrl_frequency_noise(np.array(density), frequency, sources["k_v"], sources["g_lock"], sources["c_v"],
                                    loop["f_ref"] * loop["n"])
        psd[group] = psd_frequency_noise(f, s_y, loop)
    return psd


def detector_psd(f, sources, loop):
    """PSD of the detector input d in closed loop, s^2/Hz, all sources."""
    n, t0 = loop["n"], 1 / (loop["f_ref"] * loop["n"])
    z, to_code, _ = loop_terms(f, loop)
    closed = np.abs(1 + n * loop["kappa"] * to_code) ** 2
    reference = lambda white, flicker: timing_psd(white, flicker, loop["f_ref"])
    total = n * 2 * sources["ring_white"] / loop["f_ref"]
    total = total + np.abs(1 - z) ** 2 * (reference(sources["replica_white"], sources["replica_flicker"])(f)
                                          + reference(sources["refbuf_white"], sources["refbuf_flicker"])(f))
    total = total + reference(sources["gate_white"] + sources["comparator_white"], sources["gate_flicker"])(f)
    frequency = np.array(sources["dac_frequency"])
    slow = [lambda x: sources["ring_flicker"] / np.maximum(x, 1.0)]
    slow += [vctrl_frequency_noise(np.array(density), frequency, sources["k_v"], sources["g_lock"], sources["c_v"],
                                   loop["f_ref"] * n) for density in sources["dac_noise"].values()]
    _, sum_w = weights(n)
    for k in range(-ALIASES, ALIASES + 1):
        alias = f + k * loop["f_ref"]
        gain = np.abs(cycle_transfer(alias, sum_w, t0)) ** 2
        total = total + gain * sum(s_y(np.abs(alias)) for s_y in slow)
    return total * closed


def detector_sigma(sources, loop, rounds=30):
    """rms detector input in closed loop, found with the gain that it sets.

    The detector gain sqrt(2/pi)/sigma holds for a Gaussian input of rms
    sigma, and sigma itself depends on the loop, so the two are iterated."""
    f = np.geomspace(1e3, loop["f_ref"] / 2, 400)
    sigma = math.sqrt(loop["n"] * sources["ring_white"] + sources["gate_white"] + sources["comparator_white"])
    for _ in range(rounds):
        trial = dict(loop, sigma=sigma)
        updated = math.sqrt(integrate(f, detector_psd(f, sources, trial), (f[0], f[-1])))
        if abs(updated - sigma) < 1e-4 * sigma:
            return updated
        sigma = 0.5 * (sigma + updated)
    raise SimulationError(f"detector sigma did not settle ({sigma * 1e12:.3f} ps after {rounds} rounds)")


def budget(sources, f_ref=F_REF, n=N_DIV):
    """Figures of the budget from the simulated sources."""
    f0 = f_ref * n
    kappa = -(1 / f0) * (sources["k_v"] * sources["lsb"] / sources["g_lock"]) / f0
    loop = {"f_ref": f_ref, "n": n, "ki": KI, "latency": LATENCY, "kappa": kappa, "sigma": 1.0}
    loop["sigma"] = detector_sigma(sources, loop)
    band = (BAND[0], f_ref / 2)
    f = np.geomspace(band[0], band[1], len(PSD_GRID))
    psd = source_psds(f, sources, loop)
    variance = {source: integrate(f, values, band) for source, values in psd.items()}
    total = sum(variance.values())
    figures = {"rj_ps": math.sqrt(total) * 1e12}
    checked = time_domain(sources, loop)

    # the same budget with the detector gain set by the white sources alone
    white = dict(loop, sigma=math.sqrt(n * sources["ring_white"] + sources["gate_white"] + sources["comparator_white"]
                                       + 2 * (sources["replica_white"] + sources["refbuf_white"])))
    white_total = sum(integrate(f, values, band) for values in source_psds(f, sources, white).values())
    figures["rj_white_sigma_ps"] = math.sqrt(white_total) * 1e12
    figures["fine_bandwidth_white_sigma_mhz"] = loop_bandwidth(white) / 1e6
    figures.update({f"{source}_ps": math.sqrt(value) * 1e12 for source, value in variance.items()})
    figures.update({f"{source}_share_pct": 100 * value / total for source, value in variance.items()})
    figures.update({
        "detector_sigma_ps": loop["sigma"] * 1e12,
        "detector_own_sigma_ps": math.sqrt(sources["gate_white"] + sources["comparator_white"]) * 1e12,
        "comparator_sigma_ps": math.sqrt(sources["comparator_white"]) * 1e12,
        "ring_period_jitter_fs": math.sqrt(sources["ring_white"]) * 1e15,
        "replica_edge_sigma_fs": math.sqrt(sources["replica_white"]) * 1e15,
        "refbuf_edge_sigma_fs": math.sqrt(sources["refbuf_white"]) * 1e15,
        "fine_bandwidth_mhz": loop_bandwidth(loop) / 1e6,
        "ki": KI_NOMINAL, "latency": loop["latency"],
        "rj_time_domain_ps": checked[0] * 1e12,
        "detector_sigma_time_domain_ps": checked[1] * 1e12,
        "rj_time_domain_quantised_ps": time_domain(sources, loop, quantised=True)[0] * 1e12,
        "fine_step_khz": sources["k_v"] * sources["lsb"] / sources["g_lock"] / 1e3,
        "vctrl_lock_v": sources["vctrl_lock_v"], "k_v_mhz_per_v": sources["k_v"] / 1e6,
        "g_lock_us": sources["g_lock"] * 1e6, "c_v_pf": sources["c_v"] * 1e12,
        "vctrl_pole_ns": sources["c_v"] / sources["g_lock"] * 1e9,
        "coarse_code": sources["coarse_code"], "fine_code": sources["fine_code"],
        "high_voltage_devices": sources["high_voltage_devices"], "cpu_minutes": sources["cpu_minutes"],
    })
    return figures, f, psd


def ring_phase(clean, vdd, moment):
    """Share of a cycle since the last rising PRE_CK edge."""
    rises = measure.edges(clean["time"], clean["pre_ck"], vdd / 2)
    before = rises[rises <= moment]
    return (moment - before[-1]) / (rises[rises > moment][0] - before[-1])


def periodic_integral(x, y, period):
    """Trapezoid integral over one period of samples of a periodic function."""
    x = np.concatenate([x, [x[0] + period]])
    y = np.concatenate([y, [y[0]]])
    return float(np.trapezoid(y, x))


def edge_noise(kicks, shifts, noise):
    """White variance and 1/f coefficient of one edge from kicks at one node,
    rising and falling edges taken as the node and its complement."""
    white = flicker = 0.0
    for rising in (True, False):
        chosen = [index for index, (_, _, edge_rises) in enumerate(kicks) if edge_rises == rising]
        if len(chosen) < 3:
            raise SimulationError("noise_ring: fewer than three kicks on one edge of a path node")
        offsets = np.array([kicks[index][0] - kicks[index][1] for index in chosen])
        order = np.argsort(offsets)
        h, flick, whites = shifts[chosen][order], noise[chosen][order, 0], noise[chosen][order, 1]
        white += float(np.trapezoid(h ** 2 * whites / 2, offsets[order]))
        flicker += float(np.trapezoid(h * np.sqrt(flick), offsets[order])) ** 2
    return white, flicker


# ------------------------------------------------------------------------------
# Time-domain check of the linearised loop
# ------------------------------------------------------------------------------

def synthesise(psd, periods, f_ref, generator):
    """Real sequence at f_ref with the one-sided PSD psd(f), by random phases."""
    f = np.arange(periods // 2 + 1) * f_ref / periods
    density = np.zeros_like(f)
    density[1:] = psd(f[1:])
    spectrum = np.sqrt(periods * f_ref * density / 4) * (generator.standard_normal(len(f))
                                                         + 1j * generator.standard_normal(len(f)))
    return np.fft.irfft(spectrum, n=periods)


def band_variance(sequence, f_ref, band):
    """Variance of a sequence at f_ref within band, by Parseval."""
    spectrum = np.fft.rfft(sequence - np.mean(sequence))
    f = np.arange(len(spectrum)) * f_ref / len(sequence)
    inside = (f >= band[0]) & (f <= band[1])
    weight = np.where((f == 0) | (f == f_ref / 2), 1.0, 2.0)
    return float(np.sum(weight[inside] * np.abs(spectrum[inside]) ** 2) / len(sequence) ** 2)


def time_domain(sources, loop, periods=2 ** 17, seed=1, quantised=False, band=BAND):
    """The sampled loop run period by period with the sign detector itself.

    The slow frequency noise enters as its mean over each period (aliases
    left out), the other sources as drawn. Returns the band rms of the mean
    edge error and the rms detector input, in seconds."""
    generator = np.random.default_rng(seed)
    f_ref, n = loop["f_ref"], loop["n"]
    t0 = 1 / (f_ref * n)
    _, sum_w = weights(n)
    frequency = np.array(sources["dac_frequency"])
    slow = [lambda x: sources["ring_flicker"] / np.maximum(x, 1.0)]
    slow += [vctrl_frequency_noise(np.array(density), frequency, sources["k_v"], sources["g_lock"], sources["c_v"],
                                   f_ref * n) for density in sources["dac_noise"].values()]
    average = lambda x: np.abs(cycle_transfer(x, sum_w, t0) / (n * t0)) ** 2
    y = synthesise(lambda x: average(x) * sum(s_y(x) for s_y in slow), periods, f_ref, generator)
    cycles = generator.standard_normal((periods, n)) * math.sqrt(sources["ring_white"])
    mean_w, _ = weights(n)
    reference = lambda white, flicker: synthesise(lambda x: flicker / x, periods, f_ref, generator) \
        + generator.standard_normal(periods) * math.sqrt(white)
    r = reference(sources["replica_white"] + sources["refbuf_white"],
                  sources["replica_flicker"] + sources["refbuf_flicker"])
    e = reference(sources["gate_white"] + sources["comparator_white"], sources["gate_flicker"])

    # open-loop parts of the detector input and of the mean edge
    base = r - np.roll(r, -1) - n * t0 * y + cycles.sum(axis=1) + e
    mean = r - (n - 1) / 2 * t0 * y + cycles @ mean_w

    # sign detector and first-order filter, one cycle late
    accumulator, code = 0.0, np.zeros(periods)
    detector = np.zeros(periods)
    for index in range(periods):
        code[index] = math.floor(accumulator) if quantised else accumulator
        detector[index] = base[index] + n * loop["kappa"] * code[index]
        if index >= loop["latency"]:
            accumulator += loop["ki"] * math.copysign(1.0, detector[index - loop["latency"]])
    settled = slice(periods // 8, None)
    output = mean + (n - 1) / 2 * loop["kappa"] * code
    return math.sqrt(band_variance(output[settled], f_ref, band)), float(np.std(detector[settled]))


def loop_bandwidth(loop):
    """-3 dB frequency of the code's closed-loop response."""
    f = np.geomspace(1e4, loop["f_ref"] / 2, 2000)
    _, to_code, _ = loop_terms(f, loop)
    response = np.abs(loop["n"] * loop["kappa"] * to_code)
    below = np.flatnonzero(response < 1 / math.sqrt(2))
    return float(f[below[0]]) if len(below) else float("nan")


def report(figures, corner, out):
    print(f"# random jitter at {corner.name}: an estimate from simulated sensitivities and device noise,", file=out)
    print("# since ngspice has no periodic noise analysis and its devices are silent in transient", file=out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    try:
        corner = SimpleNamespace(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                                 temp=float(os.environ["SIGNOFF_TEMP"]),
                                 process=os.environ.get("SIGNOFF_PROCESS", ""))
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"noise_budget: {missing} is not set") from None
    try:
        estimate(sys.argv[1], header, netlist, corner)
    except (SimulationError, ValueError) as problem:
        print(f"noise_budget: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
