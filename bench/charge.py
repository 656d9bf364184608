#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# charge.py    held codes, DAC currents and charges as the ring waits
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

import held_code
import measure
from common import (FINE_MID, FIRST_REPLACED, N_DIV, T0, T_REF, TRIM_NOMINAL, SimulationError, bits, kit_cell_file,
                    main, nearest_codes, operating_point, param_option, run_deck, tuning)


CHARGE_WAITS_NS = (0, 1, 2, 4)
CHARGE_CYCLES = 16
CHARGE_DOFS = 16
CHARGE_VECTORS = ["ck", "sel", "ref_ck", "vctrl", "vbp", "vbpc", "vbpf",
                  "i(vcoarse)", "i(vfine)", "i(vring)", "i(vrl)"]


def charge_deck(corner, coarse):
    """Held-code netlist and kit cells of the charge deck at a coarse code."""
    cells = kit_cell_file(corner, ["sky130_fd_sc_hd__buf_1"])
    text = cells.read_text()
    cells.write_text(text + "\n" + held_code.held_buffer(text))
    netlist = held_code.held_netlist(corner.netlist, corner.folder / f"cells_held_{coarse}.spice", coarse)
    return netlist, cells


def charge_cycles(waves, vdd, charge, dac_capacitance):
    """Figures of every reference cycle of a charge run, from the first
    rising REF_CK edge on."""
    data = measure.read_wrdata(waves, CHARGE_VECTORS)
    time = data["time"]
    starts = measure.edges(time, data["ref_ck"], vdd / 2)
    ck_rise = measure.edges(time, data["ck"], vdd / 2)
    if len(starts) < 3:
        raise SimulationError(f"{waves}: fewer than two whole reference cycles")
    replaced, waits = measure.replaced_waits(ck_rise, measure.edges(time, data["sel"], vdd / 2))
    if not len(replaced):
        raise SimulationError(f"{waves}: no replaced edge")
    pick = np.array([np.argmin(np.abs(replaced - start)) for start in starts[:-1]])
    if np.any(np.abs(replaced[pick] - starts[:-1]) > T_REF / 4):
        raise SimulationError(f"{waves}: a reference cycle has no replaced edge near its start")
    span = np.diff(starts)
    at_start = np.interp(starts, time, data["vctrl"])
    return {
        "wait_ns": waits[pick] * 1e9,
        "dac_ua": measure.channel_means(time, data["i(vcoarse)"] + data["i(vfine)"], data["vctrl"], starts,
                                        dac_capacitance) * 1e6,
        "coarse_ua": measure.window_means(time, data["i(vcoarse)"], starts) * 1e6,
        "fine_ua": measure.window_means(time, data["i(vfine)"], starts) * 1e6,
        "vbp_v": measure.window_means(time, data["vbp"], starts),
        "vbpc_v": measure.window_means(time, data["vbpc"], starts),
        "vbpf_v": measure.window_means(time, data["vbpf"], starts),
        "vctrl_v": measure.window_means(time, data["vctrl"], starts),
        "vctrl_peak_v": np.array([data["vctrl"][(time >= start) & (time <= stop)].max()
                                  for start, stop in zip(starts[:-1], starts[1:])]),
        "ck_edges": measure.window_counts(ck_rise, starts),
        "dac_fc": measure.window_integrals(time, data["i(vcoarse)"] + data["i(vfine)"], starts) * 1e15,
        "ring_fc": measure.window_integrals(time, data["i(vring)"], starts) * 1e15,
        "ring_model_fc": measure.ring_charge(time, data["vctrl"], ck_rise, starts, charge) * 1e15,
        "load_fc": measure.window_integrals(time, data["i(vrl)"], starts) * 1e15,
        "vctrl_step_mv": np.diff(at_start) * 1e3,
        "span_ns": span * 1e9,
    }


def bench_charge(corner, given):
    """Held codes, the ring made to wait for the reference by each value of
    --param waits (ns), and the DAC currents and charges of every reference
    cycle against the ring's own Q(V) from the dco bench's functions."""
    waits_ns = [float(value) for value in given.param.get("waits", ",".join(map(str, CHARGE_WAITS_NS))).split(",")]
    cycles = int(given.param.get("cycles", CHARGE_CYCLES))
    table, ring, capacitance = tuning(corner)
    presets = nearest_codes(table, ring)
    coarse = presets["coarse"] if given.coarse is None else given.coarse
    fine = presets["fine"] if given.coarse is None else given.fine
    point = operating_point(ring, table, coarse, fine)
    if point is None:
        raise SimulationError(f"code {coarse}/{fine} lies outside the ring's measured range")
    current, vctrl, frequency, load = ring.T
    per_cycle = (current - load) / frequency

    def charge(level):
        return float(np.interp(level, vctrl, per_cycle))

    dac_capacitance = (capacitance["c_dac_low_pf"] * 1e-12 + coarse * capacitance["c_coarse_unit_ff"] * 1e-15
                       + fine * capacitance["c_fine_lsb_ff"] * 1e-15)
    netlist, cells = charge_deck(corner, coarse)
    base = {"coarse_code": coarse, "vctrl0": f"{point[1]:.4f}", "tstep": f"{T0 / 50:.4e}"}
    base.update(bits("fbit", fine, 7))
    base.update(bits("dofs", CHARGE_DOFS, 5))
    base.update(bits("trim", TRIM_NOMINAL, 3))

    def run(name, tref0, count):
        params = {**base, "tref0": f"{tref0:.6e}", "tstop": f"{tref0 + (count + 0.25) * T_REF:.6e}"}
        run_deck(corner, name, "charge.sp", params, extra_includes=[cells], netlist=netlist)
        waves = corner.folder / f"{name}.dat"
        (corner.folder / "charge.dat").replace(waves)
        return waves

    # The first wait of a probe run sets the reference phase of the others.
    probe_ref = FIRST_REPLACED * T0 + 3e-9
    probe = charge_cycles(run("charge_probe", probe_ref, 2), corner.vdd, charge, dac_capacitance)
    figures = {"coarse_code": coarse, "fine_code": fine, "preset_mhz": point[0] / 1e6, "vctrl_preset_v": point[1],
               "dac_capacitance_pf": dac_capacitance * 1e12, "probe_wait_ns": probe["wait_ns"][0]}

    # Each run's first wait corrects the probe's estimate for the next.
    moves, offset = [], 0.0
    for wait in waits_ns:
        tag = f"wait{round(wait * 1000):04d}_"
        tref0 = probe_ref - probe["wait_ns"][0] * 1e-9 + wait * 1e-9 + offset
        result = charge_cycles(run(f"charge_{tag[:-1]}", tref0, cycles), corner.vdd, charge, dac_capacitance)
        offset += (wait - result["wait_ns"][0]) * 1e-9
        dac = result["dac_ua"]
        port = result["coarse_ua"] + result["fine_ua"]
        with open(corner.folder / f"charge_{tag[:-1]}.csv", "w") as table_file:
            names = list(result)
            table_file.write("cycle," + ",".join(names) + "\n")
            for index in range(len(dac)):
                table_file.write(f"{index + 1}," + ",".join(f"{result[name][index]:.6g}" for name in names) + "\n")
        print(f"# wait {wait:g} ns: cycle, wait ns, DAC channel uA, coarse uA, fine uA, VBP, VBPC, VBPF,"
              f" VCTRL mean, peak, CK edges, DAC fC, ring fC, ring Q(V) fC, R_L fC", file=sys.stderr)
        for index in range(len(dac)):
            print(f"#  {index + 1:2d} {result['wait_ns'][index]:6.3f} {dac[index]:8.2f} {result['coarse_ua'][index]:8.2f}"
                  f" {result['fine_ua'][index]:6.2f} {result['vbp_v'][index]:.4f} {result['vbpc_v'][index]:.4f}"
                  f" {result['vbpf_v'][index]:.4f} {result['vctrl_v'][index]:.4f} {result['vctrl_peak_v'][index]:.4f}"
                  f" {result['ck_edges'][index]:2d} {result['dac_fc'][index]:8.1f} {result['ring_fc'][index]:8.1f}"
                  f" {result['ring_model_fc'][index]:8.1f} {result['load_fc'][index]:7.1f}", file=sys.stderr)
        move = measure.move_pct(dac)
        moves.append(move)
        ring_error = (result["ring_fc"] - result["ring_model_fc"]) / result["ring_fc"] * 100
        figures.update({
            tag + "first_wait_ns": result["wait_ns"][0],
            tag + "second_wait_ns": result["wait_ns"][1],
            tag + "dac_move_pct": move,
            tag + "dac_port_move_pct": measure.move_pct(port),
            tag + "dac_ua": float(dac.mean()),
            tag + "vbp_move_mv": float(np.ptp(result["vbp_v"]) * 1e3),
            tag + "vbpc_move_mv": float(np.ptp(result["vbpc_v"]) * 1e3),
            tag + "vbpf_move_mv": float(np.ptp(result["vbpf_v"]) * 1e3),
            tag + "vctrl_peak_v": float(result["vctrl_peak_v"].max()),
            tag + "edges_ok": int(np.all(result["ck_edges"] == N_DIV)),
            tag + "ring_charge_error_pct": float((result["ring_fc"].sum() - result["ring_model_fc"].sum())
                                                 / result["ring_fc"].sum() * 100),
            tag + "ring_charge_cycle_error_pct": float(ring_error[np.argmax(np.abs(ring_error))]),
        })
    figures["dac_current_move_pct"] = max(moves)
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=int, help="held coarse code instead of the preset search")
    parser.add_argument("--fine", type=int, default=FINE_MID, help="fine code with --coarse")
    param_option(parser, "waits=0,1,2,4")
    sys.exit(main(bench_charge, parser))
