# ------------------------------------------------------------------------------
# test_held_code.py    tests of the held-code netlist and deck rewrite
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import held_code  # noqa: E402

ROOT  = Path(__file__).resolve().parents[2]
LINES = 127
PORTS = " ".join(f"T{line}" for line in range(LINES)) + " EN VBP VBPC VCTRL VDD VSS"


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------

UNIT = """\
.subckt idac_coarse_unit T VBP VBPC VCTRL VDD VSS units=1
xpass cg T VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xoff cg T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xsrc x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m={units} mult={units}
xcas VCTRL cg x VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 nf=2 m={units} mult={units}
Cw_cg cg  VSS 2f
Cw_x  x   VSS 3f
.ends idac_coarse_unit
"""

ENABLE = ["xenp vbpc_en EN VBPC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
          "xenu vbpc_en EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
STATIC = "xstatic EN VBP vbpc_en VCTRL VDD VSS idac_coarse_unit units={idac_coarse_static_units}"
LOADS  = ["Cw_vbp   VBP   VSS 100f", "Cw_vctrl VCTRL VSS 150f"]


def netlist(static=True, units=range(LINES), dac=True):
    body = ENABLE + ([STATIC] if static else [])
    body += [f"xu{line} T{line} VBP vbpc_en VCTRL VDD VSS idac_coarse_unit" for line in units]
    body += LOADS
    text = "* bias\n.subckt bias VBP VDD VSS\nR1 VBP VSS 10k\n.ends bias\n\n"
    text += ".param idac_coarse_static_units = 34\n" + UNIT + "\n"
    if dac:
        text += "\n".join([f".subckt idac_coarse {PORTS}", *body, ".ends idac_coarse"]) + "\n"
    return text + "\n* idac_fine\n.subckt idac_fine F0 VDD VSS\nR1 F0 VSS 1k\n.ends idac_fine\n"


def subckt(text, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S).group(0).splitlines()


def unit_lines(lines):
    return [line for line in lines if "idac_coarse_unit" in line and not line.startswith(".")]


# ------------------------------------------------------------------------------
# coarse DAC
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [1, 63, 126])
def test_merge_counts_and_ports(code):
    merged = held_code.merge_coarse_dac(netlist(), code)
    dac = subckt(merged, "idac_coarse")

    assert dac[0] == f".subckt idac_coarse {PORTS}"
    assert unit_lines(dac) == [
        STATIC,
        f"xu0 T0 VBP vbpc_en VCTRL VDD VSS idac_coarse_unit_held copies={code}",
        f"xu126 T126 VBP vbpc_en VCTRL VDD VSS idac_coarse_unit_held copies={LINES - code}"]
    for line in ENABLE + LOADS:
        assert line in dac


def test_merge_keeps_other_blocks():
    original = netlist()
    merged = held_code.merge_coarse_dac(original, 45)
    for name in ("bias", "idac_fine", "idac_coarse_unit"):
        assert subckt(merged, name) == subckt(original, name)


def test_held_unit_scales_every_element():
    held = subckt(held_code.merge_coarse_dac(netlist(), 45), "idac_coarse_unit_held")

    assert held[0] == ".subckt idac_coarse_unit_held T VBP VBPC VCTRL VDD VSS units=1 copies=1"
    assert held[1:-1] == [
        "xpass cg T VBPC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={copies}",
        "xoff cg T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={copies}",
        "xsrc x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m={(units)*copies} mult={(units)*copies}",
        "xcas VCTRL cg x VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 nf=2 m={(units)*copies} mult={(units)*copies}",
        "Cw_cg cg  VSS 2f m={copies}",
        "Cw_x  x   VSS 3f m={copies}"]


def test_merge_of_the_circuit_file():
    # continuation lines, comments and inline $ comments as in circuits/
    text = (ROOT / "circuits" / "idac_coarse.spice").read_text()
    dac = subckt(held_code.merge_coarse_dac(text, 45), "idac_coarse")

    assert dac[0].split()[2:] == PORTS.split()
    assert [line.split()[-1] for line in unit_lines(dac)] == [
        "units={idac_coarse_static_units}", "copies=45", "copies=82"]
    held = subckt(held_code.merge_coarse_dac(text, 45), "idac_coarse_unit_held")
    sources = [line for line in held if line.startswith(("xsrc", "xcas"))]
    assert len(sources) == 2
    assert all("m={(units)*copies}" in line and "mult={(units)*copies}" in line for line in sources)


# ------------------------------------------------------------------------------
# refused input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (netlist(dac=False),                             "no .subckt idac_coarse"),
    (netlist(static=False),                          "0 static units"),
    (netlist(units=range(LINES - 1)),                "126 thermometer units"),
    (netlist(units=[0, *range(LINES)]),              "T0 drives two units"),
    (netlist(units=[]),                              "no unit driven by a thermometer line"),
    (netlist() + netlist().split("\n\n", 1)[1],      "defined 2 times"),
    (netlist().replace("xu7 T7 VBP", "xu7 T7 VBPF"), "differ in more than their line"),
    (netlist().replace("Cw_x  x", "Vprobe x"),       "cannot be multiplied"),
    (netlist().replace("l=1 m={units} mult={units}", "l=1 m={units} mult={units} mult=2"),
     "two mismatch multipliers"),
])
def test_merge_refuses_garbled_netlist(text, message):
    with pytest.raises(held_code.HeldCodeError, match=message):
        held_code.merge_coarse_dac(text, 45)


@pytest.mark.parametrize("code", [0, 127, 45.0, True])
def test_codes_out_of_range(code):
    with pytest.raises(held_code.HeldCodeError, match="not an integer from 1 to 126"):
        held_code.merge_coarse_dac(netlist(), code)


# ------------------------------------------------------------------------------
# thermometer drivers and loop deck
# ------------------------------------------------------------------------------

KIT_BUFFER = """\
* kit cells copied at run time
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
"""


BRIDGE = [".model logic_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9",
          "+ input_load=1e-12 t_rise=50p t_fall=50p"]


def logic_deck(lines=range(LINES), bridge=BRIDGE):
    drivers = [f"Xlogic_buf_t{line} logic_therm_a{line} VSS VSS VDDA VDDA T{line} sky130_fd_sc_hd__buf_1"
               for line in lines]
    return "\n".join(["* output bridges", *bridge, "", "* output buffers",
                      "Xlogic_buf_f0 logic_fine_a0 VSS VSS VDDA VDDA F0 sky130_fd_sc_hd__buf_1",
                      "", *drivers, "", "* end"]) + "\n"


def held_drivers(code, inputs=("logic_therm_a0", "logic_therm_a126")):
    """T0 held at VDD with the on copies, T126 at 0 with the off copies."""
    lines = []
    for line, copies, level, source in ((0, code, "{vdd}", inputs[0]),
                                        (LINES - 1, LINES - code, "0", inputs[1])):
        lines += [f"Vlogic_buf_t{line}_level {source}_held_level 0 {level}",
                  f"Rlogic_buf_t{line}_level {source}_held_level {source}_held 1k",
                  f"Xlogic_buf_t{line} {source}_held VSS VSS VDDA VDDA T{line} "
                  f"sky130_fd_sc_hd__buf_1_held copies={copies}"]
    return lines


@pytest.mark.parametrize("code", [1, 63, 126])
def test_drivers_merged(code):
    merged = held_code.merge_drivers(logic_deck(), code, KIT_BUFFER).splitlines()
    buffers = merged.index("* output buffers")
    held = merged.index(".ends sky130_fd_sc_hd__buf_1_held") + 1

    assert merged[:buffers] == ["* output bridges", *BRIDGE, ""]
    assert merged[buffers:buffers + 5] == [
        "* output buffers",
        "Xlogic_buf_f0 logic_fine_a0 VSS VSS VDDA VDDA F0 sky130_fd_sc_hd__buf_1", "",
        f"* {code} thermometer drivers on and {LINES - code} off, merged for a held coarse code",
        ".subckt sky130_fd_sc_hd__buf_1_held A VGND VNB VPB VPWR X copies=1"]
    assert merged[held:] == held_drivers(code) + ["", "* end"]


@pytest.mark.parametrize("bridge", [BRIDGE, [], ["* no bridge model"]])
def test_drivers_merged_without_bridge_model(bridge):
    merged = held_code.merge_drivers(logic_deck(bridge=bridge), 63, KIT_BUFFER)
    assert "dac_bridge" not in merged.replace(BRIDGE[0], "")
    assert merged.splitlines()[-8:] == held_drivers(63) + ["", "* end"]


def test_drivers_fed_by_any_node():
    deck = logic_deck().replace("Xlogic_buf_t0 logic_therm_a0 ", "Xlogic_buf_t0 held_on ")
    deck = deck.replace("Xlogic_buf_t126 logic_therm_a126 ", "Xlogic_buf_t126 held_off ")
    merged = held_code.merge_drivers(deck, 63, KIT_BUFFER)
    assert merged.splitlines()[-8:] == held_drivers(63, ("held_on", "held_off")) + ["", "* end"]


def test_held_buffer_scales_every_transistor():
    merged = held_code.merge_drivers(logic_deck(), 45, KIT_BUFFER)
    assert subckt(merged, "sky130_fd_sc_hd__buf_1_held") == [
        ".subckt sky130_fd_sc_hd__buf_1_held A VGND VNB VPB VPWR X copies=1",
        "X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u m={copies}",
        "X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u m={copies}",
        ".ends sky130_fd_sc_hd__buf_1_held"]


def test_drivers_of_the_logic_deck():
    text = (ROOT / "bench" / "decks" / "logic_cosim.sp").read_text()
    merged = held_code.merge_drivers(text, 45, KIT_BUFFER)
    lines = merged.splitlines()

    # 127 drivers go, and a comment, the 4-line buffer and two sets of source, resistor and buffer come
    assert len(lines) == len(text.splitlines()) - LINES + 1 + 4 + 2 * 3
    assert [line for line in lines if "_held" in line and not line.startswith((".", "X0", "X1"))] \
        == held_drivers(45)

    # the RTL's own T0 and T126 still leave the logic on the output bridge, for the record
    outputs = re.search(r"^Alogic_out\n(.*?)\] logic_dac$", merged, re.M | re.S).group(1).split()
    assert {"logic_therm_a0", "logic_therm_a126"} <= set(outputs)
    assert held_code.CHECKED == ("logic_therm_a0", "logic_therm_a126")


@pytest.mark.parametrize("deck, cells, message", [
    (logic_deck(range(1, LINES)), KIT_BUFFER, "126 thermometer lines"),
    (logic_deck([*range(LINES), 5]), KIT_BUFFER, "T5 has two drivers"),
    (logic_deck().replace("T7 sky130_fd_sc_hd__buf_1", "T7 sky130_fd_sc_hd__buf_1 m=2"), KIT_BUFFER,
     "Xlogic_buf_t7 already has parameters"),
    (logic_deck(), "* no cells\n", "no .subckt sky130_fd_sc_hd__buf_1"),
])
def test_drivers_refused(deck, cells, message):
    with pytest.raises(held_code.HeldCodeError, match=re.escape(message)):
        held_code.merge_drivers(deck, 45, cells)


def test_logic_include_swapped(tmp_path):
    deck = "Vdd VDDA 0 1.8\n.include logic_cosim.sp\n.include ring.sp\n.tran 1p 1n\n"
    swapped = held_code.swap_logic(deck, tmp_path / "logic_held.sp", decks=tmp_path)

    assert swapped.splitlines() == ["Vdd VDDA 0 1.8", f".include {tmp_path / 'logic_held.sp'}",
                                    f".include {tmp_path / 'ring.sp'}", ".tran 1p 1n"]
    with pytest.raises(held_code.HeldCodeError, match="0 times"):
        held_code.swap_logic(deck.replace("logic_cosim", "logic"), tmp_path / "logic_held.sp")


# ------------------------------------------------------------------------------
# loop deck
# ------------------------------------------------------------------------------

WRDATA = "wrdata loop.dat ck ref_ck vctrl i(vdd)"


def loop_folders(tmp_path, control):
    decks = tmp_path / "decks"
    run = tmp_path / "run"
    decks.mkdir()
    run.mkdir()
    (decks / "logic_cosim.sp").write_text(logic_deck())
    (decks / "loop.sp").write_text("\n".join([
        "* loop", "Vdd VDDA 0 {vdd}", ".include logic_cosim.sp", ".include ring.sp",
        ".tran 1p 1n", ".control", "run", "set wr_singlescale", *control, ".endc"]) + "\n")
    (tmp_path / "cells.spice").write_text(KIT_BUFFER)
    (tmp_path / "netlist.spice").write_text(netlist())
    return decks, run


@pytest.mark.parametrize("control", [[WRDATA], ["* wrdata old.dat ck", WRDATA.upper()]])
def test_held_loop_records_the_checked_lines(tmp_path, control):
    decks, run = loop_folders(tmp_path, control)
    merged, loop = held_code.held_loop(run, tmp_path / "netlist.spice", tmp_path / "cells.spice", 63, decks)

    assert merged == run / "cells_held_63.spice"
    assert loop == run / "loop_held_63.sp"
    assert unit_lines(subckt(merged.read_text(), "idac_coarse"))[1:] == [
        "xu0 T0 VBP vbpc_en VCTRL VDD VSS idac_coarse_unit_held copies=63",
        "xu126 T126 VBP vbpc_en VCTRL VDD VSS idac_coarse_unit_held copies=64"]
    assert (run / "logic_cosim_held_63.sp").read_text().splitlines()[-8:] == held_drivers(63) + ["", "* end"]
    assert loop.read_text().splitlines() == [
        "* loop", "Vdd VDDA 0 {vdd}", f".include {(run / 'logic_cosim_held_63.sp').resolve()}",
        f".include {(decks / 'ring.sp').resolve()}", ".tran 1p 1n", ".control", "run", "set wr_singlescale",
        *control[:-1], control[-1] + " logic_therm_a0 logic_therm_a126", ".endc"]


@pytest.mark.parametrize("control, count", [
    ([], 0),
    (["* wrdata loop.dat ck"], 0),
    ([WRDATA, "wrdata more.dat vctrl"], 2),
])
def test_held_loop_refuses_wrdata_count(tmp_path, control, count):
    decks, run = loop_folders(tmp_path, control)
    with pytest.raises(held_code.HeldCodeError, match=f"has {count} wrdata lines, not one"):
        held_code.held_loop(run, tmp_path / "netlist.spice", tmp_path / "cells.spice", 63, decks)
    assert not (run / "loop_held_63.sp").exists()


def test_held_loop_of_the_project_decks(tmp_path):
    (tmp_path / "cells.spice").write_text(KIT_BUFFER)
    netlist_file = ROOT / "circuits" / "idac_coarse.spice"
    _, loop = held_code.held_loop(tmp_path, netlist_file, tmp_path / "cells.spice", 45)
    source = (ROOT / "bench" / "decks" / "loop.sp").read_text().splitlines()
    written = loop.read_text().splitlines()

    assert len(written) == len(source)
    assert [line for line in written if line.lower().startswith("wrdata")] == [
        line + " logic_therm_a0 logic_therm_a126" for line in source if line.lower().startswith("wrdata")]
