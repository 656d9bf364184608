# ------------------------------------------------------------------------------
# test_shared_runs.py    tests of the corner runs shared between benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import shared_runs  # noqa: E402

CELLS = """* The cells of bench {bench}
.param idac_coarse_static_units = 111
.subckt leaf a b
R1 a b 1k
.ends
.subckt dac a b
Xl a b leaf
.ends
{more}"""
EXTRA = """.subckt erl a b
R1 a b 2k
.ends
"""


def corner_in(folder, bench, more=""):
    run = folder / "out" / "spec" / bench / "tt"
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* tt\n.temp 27\n")
    (run / "cells.spice").write_text(CELLS.format(bench=bench, more=more))
    return SimpleNamespace(name="tt", folder=run, header=run / "header.spice", netlist=run / "cells.spice")


@pytest.fixture
def deck(tmp_path, monkeypatch):
    """A body deck d.sp that instantiates dac."""
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "d.sp").write_text("Xd n1 0 dac\nR1 n1 0 1k\n")
    monkeypatch.setattr(shared_runs, "DECKS", decks)
    return "d.sp"


def test_part_holds_only_the_reached_cells(tmp_path, deck):
    small, large = corner_in(tmp_path, "dco"), corner_in(tmp_path, "loop", EXTRA)
    part = shared_runs.netlist_part(small.netlist, ["d.sp"])
    assert part == shared_runs.netlist_part(large.netlist, ["d.sp"])
    assert ".subckt leaf" in part and ".subckt dac" in part and "erl" not in part
    assert "idac_coarse_static_units" in part


def test_second_bench_reads_the_first_result(tmp_path, monkeypatch, deck):
    first, second = corner_in(tmp_path, "dco"), corner_in(tmp_path, "loop", EXTRA)
    calls = []

    def compute():
        calls.append(1)
        return {"value": 1.5}

    monkeypatch.setenv("SIGNOFF_DIR", str(first.folder))
    assert shared_runs.shared(first, "table", ["d.sp"], (1,), compute) == {"value": 1.5}
    monkeypatch.setenv("SIGNOFF_DIR", str(second.folder))
    assert shared_runs.shared(second, "table", ["d.sp"], (1,), compute) == {"value": 1.5}
    assert len(calls) == 1
    assert shared_runs.shared(second, "table", ["d.sp"], (2,), compute) == {"value": 1.5}
    assert len(calls) == 2


def test_other_header_or_failure_runs_again(tmp_path, monkeypatch, deck):
    corner = corner_in(tmp_path, "dco")
    monkeypatch.setenv("SIGNOFF_DIR", str(corner.folder))
    calls = []

    def failing():
        calls.append(1)
        raise RuntimeError("ngspice failed")

    for _ in range(2):
        try:
            shared_runs.shared(corner, "table", ["d.sp"], (), failing)
        except RuntimeError:
            pass
    assert len(calls) == 2
    shared_runs.shared(corner, "table", ["d.sp"], (), lambda: calls.append(1) or 3)
    corner.header.write_text("* tt\n.temp 28\n")
    shared_runs.shared(corner, "table", ["d.sp"], (), lambda: calls.append(1) or 3)
    assert len(calls) == 4


@pytest.fixture
def one_core(tmp_path, monkeypatch):
    """A sign-off run's bench folder with a pool of one core token, looked
    for every 10 ms; returns the pool's folder."""
    folder = tmp_path / "out" / "spec" / "edge" / "tt_sample_1"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(shared_runs, "CORES", 1)
    monkeypatch.setattr(shared_runs, "WAIT", 0.01)
    return tmp_path / "out" / "shared" / "cores"


def test_core_tokens_hold_runs_to_the_pool(one_core):
    import threading
    import time

    order = []

    def second():
        with shared_runs.core() as index:
            order.append(("second", index))

    with shared_runs.core() as index:
        order.append(("first", index))
        worker = threading.Thread(target=second)
        worker.start()
        time.sleep(0.1)
        order.append(("first done", index))
    worker.join()
    assert order == [("first", 0), ("first done", 0), ("second", 0)]
    assert (one_core / "core_0.lock").is_file()


def test_background_run_waits_while_another_run_waits(one_core):
    import threading
    import time

    order = []

    def run(name, background):
        with shared_runs.core(background):
            order.append(name)

    with shared_runs.core():
        sample = threading.Thread(target=run, args=("sample", True))
        sample.start()
        time.sleep(0.05)
        loop = threading.Thread(target=run, args=("loop", False))
        loop.start()
        time.sleep(0.05)
    sample.join()
    loop.join()
    assert order == ["loop", "sample"]
    assert not list((one_core / "waiting").iterdir())


def test_mark_of_an_ended_process_does_not_hold_a_background_run(one_core):
    waiting = one_core / "waiting"
    waiting.mkdir(parents=True)
    (waiting / "999999999_1").touch()
    with shared_runs.core(background=True) as index:
        assert index == 0


def test_core_outside_a_sign_off_run_goes_ahead(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with shared_runs.core() as index:
        assert index is None
