"""wrdata and measure reader tests."""

import numpy as np
import pytest

from pll.ngspice import ERROR, SimulationError, measures, read_wrdata, stopped_as_asked
from pll.waveform import average, frequency

AC_FILE = """\
 frequency       v(b)            v(b)            i(v1)           i(v1)          
 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06 
 3.16227766e+03  9.99605372e-01 -1.98613356e-02 -3.94628383e-07 -1.98613356e-05 
 1.00000000e+04  9.96067682e-01 -6.25847783e-02 -3.93231759e-06 -6.25847783e-05 
"""

LOG = """\
No. of Data Rows : 3008
  Measurements for Transient Analysis
Error: measure  tcross  when(WHEN) : out of interval
 .meas tran tcross when v(a)=5 rise=1 failed!
vmax                =  9.999985e-01 at=  2.502800e-07
tper                =  1.000000e-06 targ=  2.000000e-06 trig=  1.000000e-06
ivdd                = -1.234500e-03
tnan                =  nan
tbig                =  1e999
Total analysis time (seconds) = 0.0339887
"""


def write_wrdata(path, names, columns):
    rows = [" " + "".join(f"{name:<16}" for name in names)]
    rows += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


# reading

def test_transient_columns_come_back_by_name(tmp_path):
    time = np.array([0.0, 1e-11, 2.5e-11, 7e-11])
    path = write_wrdata(tmp_path / "tran.dat", ["time", "v(a)", "i(v1)"], [time, 2 * time / 7e-11, -time])
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(v1)"]
    np.testing.assert_allclose(data["time"], time, rtol=1e-8)
    np.testing.assert_allclose(data["v(a)"], [0.0, 2 / 7, 5 / 7, 2.0], rtol=1e-8)
    np.testing.assert_allclose(data["i(v1)"], -time, rtol=1e-8)


def test_ac_columns_pair_into_complex(tmp_path):
    (tmp_path / "ac.dat").write_text(AC_FILE)
    data = read_wrdata(tmp_path / "ac.dat")
    assert list(data) == ["frequency", "v(b)", "i(v1)"]
    expected = 1 / (1 + 2j * np.pi * data["frequency"] * 1e3 * 1e-9)
    np.testing.assert_allclose(data["v(b)"], expected, rtol=1e-7)
    assert data["i(v1)"][0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)


def test_frequency_and_power_from_a_written_trace(tmp_path):
    rng = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 8e-12, 2000))))
    time = time[time <= 8e-9]
    output = 0.9 + 0.3 * np.sin(2 * np.pi * 4.0e9 * time)
    current = np.where(time < 4e-9, 2e-3, 3e-3)
    data = read_wrdata(write_wrdata(tmp_path / "vco.dat", ["time", "v(out)", "i(vdd)"], [time, output, current]))
    assert frequency(data["time"], data["v(out)"], start=1e-9) == pytest.approx(4.0e9, rel=1e-4)
    assert average(data["time"], data["i(vdd)"], 5e-9, 7e-9) == pytest.approx(3e-3, rel=1e-9)


# broken files

@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0.0 1.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9 1.0x\n",
    " time v(a)\n 0.0 1.0\n 1e-9 --1.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9\n 2e-9 1.0\n",
    " time v(a)\n 0.0\n 1e-9\n 2e-9\n",
    " time v(a)\n 0.0 1.0 3.0\n 1e-9 1.0 3.0\n",
    " time v(a)\n 0.0 1.0\n 1e-9 nan\n",
    " time v(a)\n 0.0 1.0\n 1e-9 inf\n",
    " 0.0 1.0\n 1e-9 1.0\n 2e-9 1.0\n",
    " time v(a) v(b) v(a)\n 0.0 1.0 2.0 3.0\n 1e-9 1.0 2.0 3.0\n",
])
def test_broken_file_raises(tmp_path, text):
    path = tmp_path / "broken.dat"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.dat")


# measures

def test_measures_read_values_and_signs():
    found = measures(LOG, ["vmax", "tper", "ivdd"])
    assert found == {"vmax": 9.999985e-01, "tper": 1.0e-06, "ivdd": -1.2345e-03}


@pytest.mark.parametrize("name", ["tcross", "tnan", "tbig", "absent", "tpe", "max"])
def test_failed_or_missing_measure_raises(name):
    with pytest.raises(SimulationError):
        measures(LOG, [name])


def test_error_lines_are_found_in_a_log():
    assert ERROR.search(LOG)
    assert not ERROR.search(LOG.replace("Error: measure", "note"))
    assert ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")


# a transient ended early on purpose

STOPPED_LOG = """\
21: condition met: stop  when v(finished) > 1.71
doAnalyses: pause requested

tran simulation interrupted
Note: Simulation executed from .control section
"""


def test_the_asked_stop_is_not_an_error():
    assert ERROR.search(STOPPED_LOG)
    assert not ERROR.search(stopped_as_asked(STOPPED_LOG, "v(finished) > 1.71"))


def test_an_interruption_without_the_asked_condition_stays_an_error():
    log = "doAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert ERROR.search(stopped_as_asked(log, "v(finished) > 1.71"))
    assert ERROR.search(stopped_as_asked(STOPPED_LOG, None))


def test_a_second_interruption_stays_an_error():
    log = STOPPED_LOG + "Error: something else\ntran simulation interrupted\n"
    assert ERROR.search(stopped_as_asked(log, "v(finished) > 1.71"))
    log = STOPPED_LOG + "\ntran simulation interrupted\n"
    assert ERROR.search(stopped_as_asked(log, "v(finished) > 1.71"))


def test_a_stop_on_another_condition_raises():
    with pytest.raises(SimulationError):
        stopped_as_asked(STOPPED_LOG, "v(finished) > 0.9")


def test_a_stop_numbered_with_a_space_is_read():
    log = STOPPED_LOG.replace("21: condition met", "1 : condition met")
    assert not ERROR.search(stopped_as_asked(log, "v(finished) > 1.71"))
