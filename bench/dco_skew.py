#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dco_skew.py    replica edges against the ring's own edges
# ------------------------------------------------------------------------------

import argparse
import re
import sys

from common import SimulationError, kit_cell_file, main, param_option, run_deck

# ------------------------------------------------------------------------------
# Ring and replica nets of the extracted dco
# ------------------------------------------------------------------------------
# A flat extraction names a net inside an instance after the instance
# (xmux_xbp_pm), so each side is its top-level nets and its instances. The
# mux's B half is the ring's, since it drives PH_P and PH_N.

RING_NETS          = {"ph_p", "ph_n", "pre_p", "pre_n", "d1_p", "d1_n", "sel", "selb", "dum_d1", "dum_d1b"}
RING_INSTANCES     = ("xmux", "xd1", "xd2", "xtd1")
REPLICA_NETS       = {"ref_p", "ref_n", "refv_p", "refv_n", "rin_p", "rin_n", "r1_p", "r1_n", "refr_p", "refr_n",
                      "dum_in", "dum_inb", "dum_r1", "dum_r1b"}
REPLICA_INSTANCES  = ("xvp", "xvn", "xin", "xr1", "xr2", "xtin", "xtr1")
COUPLINGS_SHOWN    = 5
SPICE_SCALE        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def side(net):
    net = net.lower()
    if net in RING_NETS or net.startswith(tuple(name + "_" for name in RING_INSTANCES)):
        return "ring"
    if net in REPLICA_NETS or net.startswith(tuple(name + "_" for name in REPLICA_INSTANCES)):
        return "replica"
    return None


def farads(text):
    """A SPICE value in farads. As in SPICE, the first letter after the number
    is the scale and the rest of the word is ignored (1fF is 1e-15)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match or (match.group(2) and match.group(2)[0] not in SPICE_SCALE):
        raise SimulationError(f"capacitor value {text!r} not understood")
    return float(match.group(1)) * (SPICE_SCALE[match.group(2)[0]] if match.group(2) else 1.0)


def ring_replica_couplings(netlist):
    """Capacitors between a ring net and a replica net of the extracted dco,
    largest first, in fF. None when the netlist holds the dco's schematic."""
    text = netlist.read_text()
    if re.search(r"^\.subckt\s+dco_vrep\b", text, re.M | re.I):
        return None
    body = re.search(r"^\.subckt\s+dco\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SimulationError(f"{netlist}: no dco subcircuit")
    lines = re.sub(r"\n\+", " ", body.group(0)).splitlines()
    capacitors = [line.split("$")[0].split() for line in lines if line[:1].lower() == "c"]
    if not capacitors:
        raise SimulationError(f"{netlist}: the extracted dco holds no capacitor")
    pairs = {}
    for fields in capacitors:
        if len(fields) < 4:
            raise SimulationError(f"{netlist}: capacitor line {' '.join(fields)!r} not understood")
        first, second = fields[1], fields[2]
        if {side(first), side(second)} == {"ring", "replica"}:
            ring, replica = (first, second) if side(first) == "ring" else (second, first)
            pairs[(ring, replica)] = pairs.get((ring, replica), 0.0) + farads(fields[3]) * 1e15
    return sorted(((value, ring, replica) for (ring, replica), value in pairs.items()), reverse=True)


def report_couplings(netlist):
    """Prints the largest couplings and their figure ahead of the transient,
    so that a run whose deck fails still shows them."""
    couplings = ring_replica_couplings(netlist)
    if couplings is None:
        print("# coupling: the dco is simulated as its schematic, which carries no wiring", file=sys.stderr)
        return
    for value, ring, replica in couplings[:COUPLINGS_SHOWN]:
        print(f"# coupling {ring} {replica} {value:.2f} fF", file=sys.stderr)
    print(f"ring_replica_max_ff = {couplings[0][0] if couplings else 0.0:.4f}", flush=True)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench_dco_skew(corner, given):
    report_couplings(corner.netlist)
    return run_deck(corner, "dco_skew", "dco_skew.sp", given.param,
                    extra_includes=[kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"])])


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    param_option(parser, "tck=1.70n")
    sys.exit(main(bench_dco_skew, parser))
