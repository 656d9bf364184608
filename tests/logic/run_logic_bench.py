#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_logic_bench.py    logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
"""Compiles the reset test and the logic bench, runs the bench's cases around
the real-number model with each corner's parameter file, and prints the
figures `failures` and `unknown_outputs`. Exits non-zero only when something
cannot run: a missing file, a compile error, or a run that ends before its
last case."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

RTL = ["rtl/reset_sync.sv", "rtl/sync2.sv", "rtl/start_control.sv", "rtl/sequencer.sv",
       "rtl/calibration.sv", "rtl/freq_counter.sv", "rtl/lock_detect.sv", "rtl/register_block.sv",
       "rtl/fine_filter.sv", "rtl/coarse_decoder.sv", "rtl/mdll_logic.sv"]
# The package goes first, because every model block imports it
MODEL = ["model/model_params.sv", "model/mdll_model.sv", "model/model_dac.sv", "model/model_detector.sv", "model/model_divider.sv",
         "model/model_erl.sv", "model/model_outbuf.sv", "model/model_refbuf.sv", "model/model_ring.sv"]
PARAMS = "tests/cases/model_params_{corner}.txt"
SEED = 1
# Longest ring step of the model once VCTRL has settled (ns). The bench
# printed the same figures with and without it, in a third of the time.
SETTLED_STEP_NS = 10.0

# run, parameter file (a corner or a test part), part
RUNS = [
    ("power_up_tt", "tt", 0),
    ("power_up_ss_hot", "ss_hot", 0),
    ("power_up_ff_cold", "ff_cold", 0),
    ("residual_25_codes", "tt", 0),
    ("trim_shift", "tt", 0),
    ("fine_range_spread", "tt", 0),
    ("fine_range_spread", "tt", 1),
    ("fine_range_spread", "tt", 2),
    ("fine_range_spread", "tt", 3),
    ("calibration_failure", "tt", 0),
    ("start_in_calibration", "tt", 0),
    ("lock_timeout", "tt", 0),
    ("lock_timeout_fine_range", "tt_weak_fine", 0),
    ("registers", "tt", 0),
    ("count_sign", "tt", 0),
]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

CHECK = re.compile(r"^(PASS|FAIL) (\S+): (.+)$")
ASSERTION = re.compile(r"^ERROR: (.+)$")


def figure(text, name):
    """The one `logic.NAME = N` line of a run's output."""
    values = re.findall(rf"^logic\.{name} = (-?\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one `logic.{name} = N` line, found {len(values)}")
    return int(values[0])


def bench_result(text, run):
    """Check lines and failure count of one bench run. Every FAIL line counts,
    and so does every place in the model whose assertion fired, once however
    often it fired. The run's own count must agree with its FAIL lines, and
    its end line must be there."""
    if not re.search(rf"^case {re.escape(run)} done, \d+ checks$", text, re.MULTILINE):
        raise BenchError(f"run {run} ended before its last case")
    checks, failed, fired = [], 0, {}
    for line in text.splitlines():
        match = CHECK.match(line)
        if match:
            checks.append(line)
            failed += match.group(1) == "FAIL"
            continue
        match = ASSERTION.match(line)
        if match:
            place = match.group(1).split(": ", 1)[0]
            first, count = fired.get(place, (match.group(1), 0))
            fired[place] = (first, count + 1)
    counted = figure(text, "failures")
    if counted != failed:
        raise BenchError(f"run {run} counts {counted} failures against its own FAIL lines")
    if not checks:
        raise BenchError(f"run {run} printed no checks")
    for first, count in fired.values():
        checks.append(f"FAIL {run}: model assertion, {first} ({count} times)")
    return checks, failed + len(fired)


# ------------------------------------------------------------------------------
# Build and runs
# ------------------------------------------------------------------------------

def need(paths):
    missing = [path for path in paths if not (ROOT / path).is_file()]
    if missing:
        raise BenchError("missing " + ", ".join(missing))


def compile_bench(output, top, sources, includes=()):
    need(sources)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-I{ROOT / include}" for include in includes]
    command += [str(ROOT / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog {top} failed:\n{done.stderr.strip()}")


def simulate(vvp, folder, arguments):
    done = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, capture_output=True, text=True)
    return done.stdout + done.stderr


def run_case(vvp, folder, run, corner, part):
    params = ROOT / PARAMS.format(corner=corner)
    text = simulate(vvp, folder, [f"+case={run}", f"+part={part}", f"+seed={SEED}", f"+params={params}",
                                  f"+settled_step_ns={SETTLED_STEP_NS}"])
    (folder / f"{run}_{part}.log").write_text(text)
    return bench_result(text, run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time")
    parser.add_argument("--only", action="append", default=[], metavar="RUN", help="runs to do, all by default")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = [entry for entry in RUNS if not args.only or entry[0] in args.only]
    started = time.process_time()
    try:
        if not runs:
            raise BenchError("no run selected")
        need([PARAMS.format(corner=corner) for _, corner, _ in runs])

        # reset test
        compile_bench(folder / "tb_reset.vvp", "tb_reset", ["tests/logic/tb_reset.sv"] + RTL)
        unknown = figure(simulate(folder / "tb_reset.vvp", folder, []), "unknown_outputs")

        # logic bench
        compile_bench(folder / "tb_mdll.vvp", "tb_mdll", ["tests/logic/tb_mdll.sv"] + MODEL + RTL, ["model"])
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda entry: run_case(folder / "tb_mdll.vvp", folder, *entry), runs))
    except (BenchError, OSError) as problem:
        print(f"run_logic_bench: {problem}", file=sys.stderr)
        return 1

    failures = 0
    for checks, failed in results:
        for line in checks:
            print(f"# {line}")
        failures += failed
    usage = os.times()
    cpu = usage.children_user + usage.children_system + time.process_time() - started
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {cpu / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
