#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_noise.py    generates the phase noise plot by source
# ------------------------------------------------------------------------------
"""Generates the phase noise plot of the output clock by source from the
noise_budget.json that model/noise_budget.py leaves in its work folder.

    plot_noise.py BUDGET_JSON OUTPUT_PNG --title TITLE
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from noise_budget import phase_noise_dbc  # noqa: E402

SHOWN = 6


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("budget")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    if "estimate" not in args.title:
        raise SystemExit("plot_noise: the title must say that the figure is an estimate")

    record = json.loads(Path(args.budget).read_text())
    frequency = np.array(record["frequency_hz"])
    psd = {name: np.array(values) for name, values in record["psd_s2_per_hz"].items()}
    figures = record["figures"]
    if not len(frequency) or any(len(values) != len(frequency) for values in psd.values()):
        raise SystemExit(f"plot_noise: {args.budget} has no spectrum or spectra of unequal length")

    # largest sources first
    ranked = sorted(psd, key=lambda name: -figures[f"{name}_ps"])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    total = sum(psd.values())
    axes.semilogx(frequency, phase_noise_dbc(total), color="black", linewidth=2,
                  label=f"total, {figures['rj_ps']:.2f} ps rms")
    for name in ranked[:SHOWN]:
        axes.semilogx(frequency, phase_noise_dbc(np.maximum(psd[name], 1e-60)),
                      label=f"{name.replace('_', ' ')}, {figures[name + '_ps']:.2f} ps")
    rest = [name for name in ranked[SHOWN:]]
    if rest:
        axes.semilogx(frequency, phase_noise_dbc(np.maximum(sum(psd[name] for name in rest), 1e-60)),
                      linestyle=":", color="grey", label=f"{len(rest)} smaller sources")
    axes.set_xlabel("offset from 600 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(bottom=max(np.min(phase_noise_dbc(total)) - 40, -170))
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(args.title, fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
