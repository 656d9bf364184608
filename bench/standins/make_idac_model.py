#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_idac_model.py    writes the behavioural DAC stand-ins
# ------------------------------------------------------------------------------
"""Writes idac_coarse_model.spice and idac_fine_model.spice beside this file."""

import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
BANNER = "* " + "-" * 78


def switch(net):
    return f"0.5*(1+tanh((v({net},VSS)-0.9)/0.05))"


def coarse():
    ports = "\n".join("+ " + line for line in textwrap.wrap(" ".join(f"T{k}" for k in range(127)), 90))
    units = "\n".join(f"B{k:<6} supply  VCTRL I = iunit*v(enable)*{switch(f'T{k}')}" for k in range(127))
    return f"""{BANNER}
* idac_coarse_model.spice    behavioural stand-in for the coarse DAC
{BANNER}
* Written by bench/standins/make_idac_model.py. The B-sources hang on an inner supply
* node, because ngspice renames a B-source's node that is called like a deck
* parameter (the top-level VDD against the parameter vdd).
.subckt idac_coarse_model
{ports}
+ EN VBP VBPC VCTRL VSUP VSS
Rsupply VSUP    supply 1
.param istatic=40u iunit=1.3u
Bon     enable     VSS V = {switch('EN')}
Bstatic supply  VCTRL I = istatic*v(enable)
{units}
.ends idac_coarse_model
"""


def fine():
    units = "\n".join(f"B{k:<6} supply  VCTRL I = ilsb*{2 ** k}*v(enable)*{switch(f'F{k}')}" for k in range(7))
    return f"""{BANNER}
* idac_fine_model.spice    behavioural stand-in for the fine DAC
{BANNER}
* Written by bench/standins/make_idac_model.py. The B-sources hang on an inner supply
* node, because ngspice renames a B-source's node that is called like a deck
* parameter (the top-level VDD against the parameter vdd).
.subckt idac_fine_model F0 F1 F2 F3 F4 F5 F6 EN VBPF VBPC VCTRL VSUP VSS
Rsupply VSUP    supply 1
.param ilsb=34n
Bon     enable     VSS V = {switch('EN')}
{units}
.ends idac_fine_model
"""


if __name__ == "__main__":
    (HERE / "idac_coarse_model.spice").write_text(coarse())
    (HERE / "idac_fine_model.spice").write_text(fine())
