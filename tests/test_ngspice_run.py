"""ngspice process tests, with a stand-in executable on the path."""

import os
import threading
import time

import pytest

from pll.ngspice import Cancelled, SimulationError, execute, run

STAND_IN = """#!/bin/sh
echo "output of $2"
echo "warning on stderr" >&2
sleep "${STAND_IN_SLEEP:-0}"
exit "${STAND_IN_EXIT:-0}"
"""


@pytest.fixture
def deck(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text(STAND_IN)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    path = tmp_path / "run" / "deck.sp"
    path.parent.mkdir()
    path.write_text("* deck\n.end\n")
    return path


def test_output_and_exit_code_come_back(deck, monkeypatch):
    monkeypatch.setenv("STAND_IN_EXIT", "3")
    code, text = execute(deck, timeout=10)
    assert code == 3
    assert text == "output of deck.sp\nwarning on stderr\n"


def test_a_run_past_its_time_limit_fails(deck, monkeypatch):
    monkeypatch.setenv("STAND_IN_SLEEP", "30")
    started = time.monotonic()
    with pytest.raises(SimulationError, match="ran past"):
        execute(deck, timeout=1)
    assert time.monotonic() - started < 10


def test_a_cancelled_run_stops_soon_and_raises(deck, monkeypatch):
    monkeypatch.setenv("STAND_IN_SLEEP", "30")
    cancel = threading.Event()
    threading.Timer(0.5, cancel.set).start()
    started = time.monotonic()
    with pytest.raises(Cancelled):
        execute(deck, timeout=60, cancel=cancel)
    assert time.monotonic() - started < 10


def test_an_unset_cancel_leaves_the_run_alone(deck):
    code, text = execute(deck, timeout=10, cancel=threading.Event())
    assert code == 0 and "output of deck.sp" in text


RC_BODY = """vvdd a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
r2 b 0 1k"""


@pytest.mark.parametrize("save_only", [False, True])
def test_save_only_names_the_written_vectors_before_the_analysis(tmp_path, save_only):
    data, _ = run("rc", RC_BODY, tmp_path, ["v(b)", "i(vvdd)"], "tran 10p 20n", save_only=save_only)
    lines = (tmp_path / "rc.sp").read_text().splitlines()
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    if save_only:
        assert saves == [lines.index("tran 10p 20n") - 1]
        assert lines[saves[0]] == "save v(b) i(vvdd)"
    else:
        assert saves == []
    # the same run either way: saving changes only what ngspice keeps
    assert data["v(b)"].max() == pytest.approx(0.5, rel=0.01)
    assert set(data) == {"time", "v(b)", "i(vvdd)"}


STAGED = """stop when time > 5e-09
tran 10p 20n
let mark = 1
delete all
stop when time > 1e-08
resume
delete all
resume"""


def test_a_run_resumed_at_each_of_its_stops_keeps_all_its_data(tmp_path):
    data, text = run("staged", RC_BODY, tmp_path, ["v(b)"], STAGED, stop_when=("time > 5e-09", "time > 1e-08"))
    assert data["time"][-1] == pytest.approx(20e-9)
    assert text.count("condition met") == 2
    # the analysis sets its own stops, so run adds none
    lines = (tmp_path / "staged.sp").read_text().splitlines()
    assert sum(line.startswith("stop when") for line in lines) == 2


def test_stops_met_out_of_turn_fail(tmp_path):
    with pytest.raises(SimulationError, match="in turn"):
        run("staged", RC_BODY, tmp_path, ["v(b)"], STAGED, stop_when=("time > 1e-08", "time > 5e-09"))
    with pytest.raises(SimulationError, match="in turn"):
        run("staged", RC_BODY, tmp_path, ["v(b)"], STAGED, stop_when=("time > 5e-09",))
