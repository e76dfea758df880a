"""Sequencer RTL tests in Icarus through cocotb."""

from tests.logic import runner


def test_sequencer(tmp_path):
    print("cocotb sequencer", flush=True)
    tests, failures, cases = runner.run("sequencer", "unit_sequencer", tmp_path)
    print(cases)
    assert tests == 9 and failures == 0, cases
