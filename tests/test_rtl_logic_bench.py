"""Scripts of the logic bench: result counting and the cold-start entry point."""

import importlib.util
import subprocess
import sys
from pathlib import Path
from xml.etree.ElementTree import ParseError

import pytest

from tests.logic import runner

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"

spec = importlib.util.spec_from_file_location("cold_start", ROOT / "benches" / "cold_start.py")
cold_start = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cold_start)

RESULTS = """<testsuites><testsuite name="bench_cases">
<testcase name="first" classname="bench_cases" />
<testcase name="second" classname="bench_cases"><failure message="assert 3 == 4" /></testcase>
<testcase name="third" classname="bench_cases"><error message="raised" /></testcase>
<testcase name="fourth" classname="bench_cases" />
</testsuite></testsuites>
"""


def test_results_count_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    tests, failures, cases = runner.read_results(path)
    assert (tests, failures) == (4, 2)
    assert cases == [("first", False), ("second", True), ("third", True), ("fourth", False)]


def test_missing_results_fail(tmp_path):
    with pytest.raises(RuntimeError):
        runner.read_results(tmp_path / "results.xml")


def test_results_without_cases_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='bench_cases' /></testsuites>")
    with pytest.raises(RuntimeError):
        runner.read_results(path)


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:120])
    with pytest.raises(ParseError):
        runner.read_results(path)


def test_cold_start_needs_parameters(tmp_path):
    with pytest.raises(cold_start.ColdStartError):
        cold_start.lock_time_us(tmp_path / "missing.json", 27.0, tmp_path)


def test_cold_start_command_fails_on_bad_parameters(tmp_path):
    # A parameter file with a section missing must stop the run
    garbled = tmp_path / "garbled.json"
    garbled.write_text(PARAMETERS.read_text().replace('"bias"', '"bios"'))
    print("benches/cold_start.py with a garbled parameter file", flush=True)
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "cold_start.py"), str(garbled), "27",
                          "--folder", str(tmp_path / "run")], capture_output=True, text=True, timeout=300)
    assert ran.returncode != 0
    assert "lock_time_us" not in ran.stdout


def test_cold_start_lock_time(tmp_path):
    # Reference good at 5 us, a 12.03 us bias wait and five 264-cycle band counts come first
    print("benches/cold_start.py at 27 C", flush=True)
    value = cold_start.lock_time_us(PARAMETERS, 27.0, tmp_path)
    print(f"lock_time_us = {value:.3f}")
    assert 5.0 + 12.03 + 10.56 < value < 40.0
