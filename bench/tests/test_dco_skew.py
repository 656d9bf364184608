# ------------------------------------------------------------------------------
# test_dco_skew.py    ring-to-replica couplings read from the extracted dco
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import dco_skew  # noqa: E402
from common import SimulationError  # noqa: E402

EXTRACTED = """* dco, extracted
.subckt dco VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDD VSS
X0 PRE_N d1_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Cw0 PRE_P REFR_N 1.19e-15
Cw1 REFR_P PRE_N 0.97f
Cw2 PRE_P VSS 2.6e-15
Cw3 SELB REFR_P 3.0e-16
Cw4 xmux_xbp_pm REFR_P 0.25fF
Cw5 d1_n xtr1_b 4e-18
Cw6 PRE_P PRE_N 1.8e-15
Cw7 rin_n PH_N
+ 2e-17
Cw8 REFR_N PRE_P 0.01f
.ends
"""

SCHEMATIC = """.subckt dco_vrep VCTRL VREP VDD VSS
.ends dco_vrep
.subckt dco VCTRL SEL SELB REF_P REF_N PH_P PH_N PRE_P PRE_N REFR_P REFR_N VREP VDD VSS
Xvrep VCTRL VREP VDD VSS dco_vrep
.ends dco
"""


def write(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


def test_couplings_largest_first_with_pairs_summed(tmp_path):
    couplings = dco_skew.ring_replica_couplings(write(tmp_path, EXTRACTED))
    assert [(ring, replica) for _, ring, replica in couplings] == [
        ("PRE_P", "REFR_N"), ("PRE_N", "REFR_P"), ("SELB", "REFR_P"), ("xmux_xbp_pm", "REFR_P"),
        ("PH_N", "rin_n"), ("d1_n", "xtr1_b")]
    assert couplings[0][0] == pytest.approx(1.20)
    assert couplings[1][0] == pytest.approx(0.97)
    assert couplings[3][0] == pytest.approx(0.25)
    assert couplings[4][0] == pytest.approx(0.02)


def test_report_prints_five_and_the_largest(tmp_path, capsys):
    dco_skew.report_couplings(write(tmp_path, EXTRACTED))
    printed = capsys.readouterr()
    lines = printed.err.splitlines()
    assert len(lines) == 5
    assert lines[0] == "# coupling PRE_P REFR_N 1.20 fF"
    assert printed.out == "ring_replica_max_ff = 1.2000\n"


def test_schematic_is_said_and_gives_no_figure(tmp_path, capsys):
    dco_skew.report_couplings(write(tmp_path, SCHEMATIC))
    printed = capsys.readouterr()
    assert "schematic" in printed.err
    assert printed.out == ""


def test_extraction_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("C", "+")))
    with pytest.raises(SimulationError):
        dco_skew.ring_replica_couplings(write(tmp_path, text))


@pytest.mark.parametrize("text, value", [("1.5e-16", 1.5e-16), ("0.15f", 1.5e-16), ("0.15fF", 1.5e-16),
                                         ("150a", 1.5e-16), ("1.5E-4p", 1.5e-16)])
def test_spice_values(text, value):
    assert dco_skew.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.5x", "f", "1.2.3"])
def test_unknown_values_fail(text):
    with pytest.raises(SimulationError):
        dco_skew.farads(text)
