# ------------------------------------------------------------------------------
# test_powerup.py    known-answer tests of the power-up bench measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import powerup  # noqa: E402
from common import SimulationError  # noqa: E402

T_REF = 1 / 75e6
NS    = 1e-9


def reference(count, start=10 * NS):
    return start + T_REF * np.arange(count)


# ------------------------------------------------------------------------------
# RTL constants
# ------------------------------------------------------------------------------

def test_rtl_constant_reads_a_sized_localparam(tmp_path):
    source = tmp_path / "block.sv"
    source.write_text("  localparam logic [8:0] BIAS_SETTLE  = 9'd256;\n  localparam logic [2:0] REFRESH = 3'd4;\n")
    assert powerup.rtl_constant(source, "BIAS_SETTLE") == 256
    assert powerup.rtl_constant(source, "REFRESH") == 4


def test_rtl_constant_missing_fails(tmp_path):
    source = tmp_path / "block.sv"
    source.write_text("  localparam logic [2:0] REFRESH = 3'd4;\n")
    with pytest.raises(SimulationError, match="no localparam BIAS_SETTLE"):
        powerup.rtl_constant(source, "BIAS_SETTLE")


def test_search_cycles_follow_the_rtl():
    cycles, parts = powerup.search_cycles()
    assert set(parts) == {"RECLOSE", "REFRESH", "BIAS_SETTLE", "DOFS_WAIT", "DOFS_VOTES"}
    assert cycles == (parts["RECLOSE"] + parts["BIAS_SETTLE"] + parts["REFRESH"]
                      + 5 * (parts["DOFS_WAIT"] + parts["DOFS_VOTES"]))


# ------------------------------------------------------------------------------
# vote windows
# ------------------------------------------------------------------------------

def test_vote_cycles_end_on_the_edge_of_the_change():
    ref = reference(100)
    # the logic changes DOFS 100 ps after the analog REF_CK crossing of edge 40
    groups = powerup.vote_cycles(ref, [ref[40] + 0.1 * NS], ref[80] + 0.3 * NS, votes=32)
    assert len(groups) == 2
    np.testing.assert_allclose(groups[0], ref[8:41])
    np.testing.assert_allclose(groups[1], ref[48:81])


def test_vote_cycles_need_enough_edges():
    ref = reference(20)
    with pytest.raises(ValueError, match="33 needed"):
        powerup.vote_cycles(ref, [], ref[19], votes=32)


@pytest.mark.parametrize("missing, counts", [
    ([], [1, 1, 1, 1]),
    ([2], [1, 1, 0, 1]),
])
def test_refr_in_cycles_counts_each_reference_cycle(missing, counts):
    ref = reference(5)
    refr = np.array([edge + 1.2 * NS for index, edge in enumerate(ref[:-1]) if index not in missing])
    np.testing.assert_array_equal(powerup.refr_in_cycles(refr, ref), counts)


def test_dofs_levels_reads_the_five_lines():
    time = np.array([0.0, 1.0, 2.0])
    vdd = 1.8
    data = {"time": time}
    code = 0b10110
    for bit in range(5):
        data[f"dofs{bit}"] = np.full(3, vdd if (code >> bit) & 1 else 0.0)
    assert list(powerup.dofs_levels(data, [0.5, 1.5], vdd)) == [code, code]
