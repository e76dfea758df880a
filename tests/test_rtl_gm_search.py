"""Gm search RTL tests in Icarus through cocotb."""

from tests.logic import runner


def test_gm_search(tmp_path):
    print("cocotb gm_search", flush=True)
    tests, failures, cases = runner.run("gm_search", "unit_gm_search", tmp_path)
    print(cases)
    assert tests == 4 and failures == 0, cases
