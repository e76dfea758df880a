"""Register block RTL tests in Icarus through cocotb."""

from tests.logic import runner


def test_registers(tmp_path):
    print("cocotb registers", flush=True)
    tests, failures, cases = runner.run("registers", "unit_registers", tmp_path)
    print(cases)
    assert tests == 3 and failures == 0, cases
