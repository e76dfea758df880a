"""Band search RTL tests in Icarus through cocotb."""

from tests.logic import runner


def test_band_search(tmp_path):
    print("cocotb band_search", flush=True)
    tests, failures, cases = runner.run("band_search", "unit_band_search", tmp_path)
    print(cases)
    assert tests == 7 and failures == 0, cases
