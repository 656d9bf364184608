#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py    generates the coarse-band tuning plot of a dco run
# ------------------------------------------------------------------------------
"""Reads the deck logs and ring waveforms that the dco bench left in its run
folder and draws every coarse band, from fine code 0 to fine code 127."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import common  # noqa: E402


def parameter(deck, name):
    match = re.search(rf"^\.param {name}=(\S+)", deck.read_text(), re.M)
    if not match:
        raise ValueError(f"{deck}: no .param {name}")
    return float(match.group(1))


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = common.FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the dco bench")
    parser.add_argument("png", help="output file")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    folder = Path(args.folder)

    # DAC currents at DC
    table = []
    for deck in sorted(folder.glob("dac_dc_*.sp")):
        found = figures(deck.with_suffix(".log"))
        table.append((parameter(deck, "vctrl"), found["istatic_ua"] * 1e-6,
                      found["icoarse_unit_ua"] * 1e-6, found["ifine_lsb_ua"] * 1e-6))
    table = np.array(sorted(table))

    # ring f(I)
    ring = []
    for deck in sorted(folder.glob("dco_ring_*.sp")):
        frequency, vctrl, load = common.ring_point(deck.with_suffix(".dat"), args.vdd)
        ring.append((parameter(deck, "iring"), vctrl, frequency, load))
    ring = np.array(sorted(ring))

    codes = np.arange(128)
    low = [common.operating_point(ring, table, code, 0)[0] / 1e6 for code in codes]
    high = [common.operating_point(ring, table, code, 127)[0] / 1e6 for code in codes]

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.vlines(codes, low, high, color="tab:blue", linewidth=1.2, label="band, fine code 0 to 127")
    axis.axhspan(525, 675, color="tab:green", alpha=0.12, label="525 to 675 MHz")
    axis.axhline(600, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
