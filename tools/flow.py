# ------------------------------------------------------------------------------
# flow.py    stock OpenROAD flow and corner timing of the logic
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
THREADS = 2

PLATFORM = "sky130hd"
DESIGN = "mdll_logic"
VARIANT = "base"

LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RULES_DIR = "sky130A/libs.tech/openlane"
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}

# A worst slack this large means that no path was timed.
NO_PATH = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def parse_slack(text):
    """Setup and hold slack in ns from the output of flow/timing.tcl."""
    slack = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind} slack = ({NUMBER}) ns\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{kind} slack: {len(found)} lines in the timing output")
        value = float(found[0])
        if abs(value) >= NO_PATH:
            raise ReportError(f"{kind} slack {value:g}: no constrained path was timed")
        slack[kind] = value
    return slack


def parse_route_log(text):
    """Violations after the last detailed routing, and antenna nets and pins."""
    if "Start detail routing" not in text:
        raise ReportError("the route log has no detailed routing")
    tail = text[text.rindex("Start detail routing"):]
    if "Complete detail routing" not in tail:
        raise ReportError("the last detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", tail, re.M)[-1:]
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", tail, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", tail, re.M)
    if len(counts) != 1:
        raise ReportError(f"{len(counts)} violation counts after the last detailed routing")
    if not nets or not pins:
        raise ReportError("the route log gives no antenna check")
    return {"drc": int(counts[0]), "antenna_nets": int(nets[-1]), "antenna_pins": int(pins[-1])}


def parse_drc_report(text):
    """Violations listed in the detailed router's DRC report."""
    entries = re.findall(r"^\s*violation type:", text, re.M)
    if text.strip() and not entries:
        raise ReportError("the DRC report has text but no violation")
    return len(entries)


def parse_unrouted(text):
    """Signal nets without a wire, as flow/timing.tcl counts them."""
    found = re.findall(r"^unrouted nets = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"unrouted nets: {len(found)} counts in the timing output")
    return int(found[0])


def parse_cell_report(text):
    """Cell counts and areas of the final report, by type, with the design area."""
    table = text[text.index("Cell type report:"):] if "Cell type report:" in text else ""
    rows = {}
    for line in table.splitlines()[1:]:
        row = re.match(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows:
        raise ReportError("no cell type report with a total in the final report")
    area = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, re.M)
    if not area:
        raise ReportError("no design area in the final report")
    physical = sum(count for name, (count, _) in rows.items() if name in ("Fill cell", "Tap cell"))
    return {"cells": rows["Total"][0] - physical, "area_um2": float(area[-1][0]),
            "utilisation_pct": float(area[-1][1])}


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def rtl_files(makefile=ROOT / "Makefile"):
    """The files of the Makefile's RTL variable."""
    text = makefile.read_text().replace("\\\n", " ")
    found = re.search(r"^RTL\s*:=(.*)$", text, re.M)
    if not found or not found.group(1).split():
        raise ReportError("the Makefile has no RTL list")
    files = [ROOT / name for name in found.group(1).split()]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ReportError(f"missing RTL: {' '.join(missing)}")
    return files


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=log.parent)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise ReportError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise ReportError(f"{name} is not set")
    return Path(value)


def run_flow(folder, sdc):
    flow_home = setting("FLOW_HOME")
    command = ["make", "-C", str(flow_home), "--no-print-directory",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={folder}",
               f"NUM_CORES={THREADS}",
               "MDLL_RTL=" + " ".join(str(path) for path in rtl_files()),
               f"MDLL_SDC={sdc}",
               "finish"]
    run(command, folder / "flow.log")


def time_corner(folder, corner, odb, sdc):
    """Slack and unrouted nets of the routed design at one corner, alone in its session."""
    pdk = setting("PDK_ROOT")
    lib, rules = CORNERS[corner]
    environment = dict(os.environ,
                       TIMING_LIB=str(pdk / LIB_DIR / lib),
                       TIMING_ODB=str(odb),
                       TIMING_RULES=str(pdk / RULES_DIR / rules),
                       TIMING_SDC=str(sdc),
                       TIMING_SPEF=str(folder / f"timing_{corner}.spef"),
                       TIMING_REPORT=str(folder / f"timing_{corner}.rpt"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")]
    text = run(command, folder / f"timing_{corner}.log", environment)
    return parse_slack(text), parse_unrouted(text)


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow and corner timing of the logic")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "flow")
    arguments = parser.parse_args()

    # signoff keeps its own log in its run folder, so the flow gets a folder
    # of its own inside it.
    if os.environ.get("SIGNOFF_DIR"):
        arguments.folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"

    folder = arguments.folder.resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # The flow and the timing read one copy, so that an edit during the run
    # reaches neither.
    sdc = folder / "constraint.sdc"
    shutil.copyfile(FLOW / "constraint.sdc", sdc)

    # Flow
    start = time.monotonic()
    run_flow(folder, sdc)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    flow_cpu = usage.ru_utime + usage.ru_stime
    flow_wall = time.monotonic() - start

    results = folder / "results" / PLATFORM / DESIGN / VARIANT
    reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise ReportError(f"missing {odb}")

    route = parse_route_log(read(logs / "5_2_route.log"))
    listed = parse_drc_report(read(reports / "5_route_drc.rpt"))
    cells = parse_cell_report(read(logs / "6_report.log"))

    # Corner timing
    slack, unrouted = {}, {}
    for corner in CORNERS:
        slack[corner], unrouted[corner] = time_corner(folder, corner, odb, sdc)
    if len(set(unrouted.values())) != 1:
        raise ReportError(f"the corner sessions count different unrouted nets: {unrouted}")

    drc = max(route["drc"], listed)
    open_nets = unrouted["slow"]
    for corner, values in slack.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {open_nets}")
    print(f"antenna_nets = {route['antenna_nets']}")
    print(f"antenna_pins = {route['antenna_pins']}")
    print(f"cells = {cells['cells']}")
    print(f"area_um2 = {cells['area_um2']:.1f}")
    print(f"utilisation_pct = {cells['utilisation_pct']:.1f}")
    print(f"cpu_s = {flow_cpu:.1f}")
    print(f"wall_s = {flow_wall:.1f}")
    print(f"setup_slack_ns = {min(values['setup'] for values in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(values['hold'] for values in slack.values()):.4f}")
    print(f"violations = {drc + open_nets + route['antenna_nets'] + route['antenna_pins']}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
