"""ngspice process tests, with a stand-in executable on the path."""

import os
import threading
import time

import pytest

from pll.ngspice import Cancelled, SimulationError, execute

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
