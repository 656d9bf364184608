#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py    generates the MDLL lock transient plot
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot ring periods and fine code of a loop bench run.")
    parser.add_argument("wrdata", help="wrdata file of the loop bench")
    parser.add_argument("png", nargs="?", help="output file (default: wrdata file with .png suffix)")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply for the vdd/2 threshold (V)")
    parser.add_argument("--title", help="plot title (default: the wrdata file's name)")
    args = parser.parse_args()
    out = Path(args.png) if args.png else Path(args.wrdata).with_suffix(".png")

    # waveforms and edges
    data = measure.read_wrdata(args.wrdata, ["CK", "SEL", "REF_CK"] + measure.CODE_NAMES)
    t = data["time"]
    level = args.vdd / 2
    ck_rise = measure.edges(t, data["CK"], level)
    sel_rise = measure.edges(t, data["SEL"], level)
    reference = measure.RATIO * measure.T0

    # ring periods, replaced cycles
    periods = np.diff(ck_rise)
    times, errors, _, _ = measure.replaced_cycles(ck_rise, sel_rise, measure.T0)

    # fine code per REF_CK edge
    sample_times, codes = measure.fine_codes(data, level)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)

    top.plot(ck_rise[1:] / reference, periods * 1e12, ".", markersize=3, color="tab:blue",
             label="ring cycle")
    top.plot(times / reference, (errors + measure.T0) * 1e12, "o", markersize=4,
             markerfacecolor="none", color="tab:red", label="replaced cycle")
    top.axhline(measure.T0 * 1e12, color="gray", linewidth=0.8, linestyle="--")
    top.set_ylabel("period (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)

    bottom.step(sample_times / reference, codes, where="post", color="tab:green")
    bottom.plot(sample_times / reference, codes, ".", markersize=3, color="tab:green")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (reference cycles)")
    bottom.grid(alpha=0.3)

    figure.suptitle(args.title or Path(args.wrdata).name, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
