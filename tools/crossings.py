#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py    block benches at the corner crossings
# ------------------------------------------------------------------------------
"""Runs the short block benches at corner crossings that the sign-off corners
do not cover. Each crossing's header is the tt header of the same bench's
signoff sim run folder with the process, temperature, supply and res/cap
corner changed, and the bench script runs with the environment that signoff
would give it."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("dco", "bbpd_skew", "erl_timing", "dco_skew")

# name          process  temp   vdd    res/cap
CROSSINGS = {
    "ss_cold":     ("ss",  -40,   1.71,  "high"),
    "ff_hot":      ("ff",  125,   1.71,  "low"),
    "ss_rc_low":   ("ss",  125,   1.71,  "low"),
    "ff_rc_high":  ("ff",  -40,   1.89,  "high"),
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def crossing_header(text, process, temp, vdd, rescap):
    """The header text with its process, temperature, supply and res/cap
    corner replaced. Every item must be found exactly once."""
    level = {"high": "high", "low": "low", "typical": "nom"}[rescap]
    pair = "typical__cap_typical" if rescap == "typical" else f"{rescap}__cap_{rescap}"
    swaps = [
        (r"parameters_fet_(tt|ss|ff|sf|fs)\.spice", f"parameters_fet_{process}.spice"),
        (r"parameters_res_(nom|high|low)\.spice", f"parameters_res_{level}.spice"),
        (r"parameters_cap_(nom|high|low)\.spice", f"parameters_cap_{level}.spice"),
        (r"corners/(tt|ss|ff|sf|fs)\.spice", f"corners/{process}.spice"),
        (r"corners/(tt|ss|ff|sf|fs)/specialized_cells", f"corners/{process}/specialized_cells"),
        (r"rescap/res_(typical|high|low)__cap_(typical|high|low)\.spice", f"rescap/res_{pair}.spice"),
        (r"rescap/res_(typical|high|low)__cap_(typical|high|low)__lin\.spice", f"rescap/res_{pair}__lin.spice"),
        (r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"),
        (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"),
    ]
    for pattern, replacement in swaps:
        text, found = re.subn(pattern, replacement, text, flags=re.M)
        if found != 1:
            raise ValueError(f"header: {pattern} found {found} times, not once")
    return text


def run_bench(bench, crossing, source, out):
    process, temp, vdd, rescap = CROSSINGS[crossing]
    folder = out / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* crossing {crossing}\n"
                      + crossing_header((source / "header.spice").read_text(), process, temp, vdd, rescap))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(source / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing, SIGNOFF_PROCESS=process,
               SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run([sys.executable, str(ROOT / "bench" / f"{bench}.py")],
                                cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=log, text=True)
    (folder / "figures.txt").write_text(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"{folder}: unparsed line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    stopped = ""
    if result.returncode != 0:
        lines = (folder / "run.log").read_text().strip().splitlines()
        stopped = lines[-1] if lines else f"exit {result.returncode}"
    return figures, stopped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--source", default="build/signoff",
                        help="folder that holds the signoff sim run folders mdll.sim.BENCH")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    out = ROOT / args.out
    rows = []
    for crossing in args.crossings.split(","):
        for bench in args.benches.split(","):
            source = ROOT / args.source / f"mdll.sim.{bench}/spec/{bench}/tt"
            if not (source / "header.spice").is_file() or not (source / "cells.spice").is_file():
                raise SystemExit(f"crossings: no tt run folder at {source}; run signoff sim {bench} at tt first")
            figures, stopped = run_bench(bench, crossing, source, out)
            rows.append({"crossing": crossing, "bench": bench, "stopped": stopped,
                         **{name: f"{value:.6g}" for name, value in figures.items()}})
            print(f"{crossing:12s} {bench:11s} " + (f"stopped: {stopped}" if stopped else
                  " ".join(f"{name}={value:.4g}" for name, value in figures.items())), flush=True)
    # rows of earlier runs that this one did not repeat are kept
    path = out / "crossings.csv"
    if path.is_file():
        done = {(row["crossing"], row["bench"]) for row in rows}
        with open(path, newline="") as table:
            rows = [row for row in csv.DictReader(table) if (row["crossing"], row["bench"]) not in done] + rows
    names = sorted({name for row in rows for name in row if row.get(name)} - {"crossing", "bench", "stopped"})
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, ["crossing", "bench", "stopped", *names], extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return int(any(row["stopped"] for row in rows))


if __name__ == "__main__":
    sys.exit(main())
