import subprocess
import sys
from pathlib import Path

import pytest

from measure import dacmeas

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ["-m", "measure.dacmeas"]
LSB = 1.5625


def figures(name):
    return dacmeas.measure(dacmeas.read_log(CASES / name))


def test_ideal_dac():
    result = figures("dac_ideal.log")
    assert result["unit_ua"] == pytest.approx(LSB, rel=1e-5)
    assert result["step_error_lsb"] == pytest.approx(0, abs=1e-5)
    assert result["linearity_error_lsb"] == pytest.approx(0, abs=1e-5)


def test_short_msb_found_late():
    # words 16 to 31 half a unit low, so the average unit is 30.5/31 of 1.5625 uA
    result = figures("dac_msb_short.log")
    unit = LSB * 30.5 / 31
    assert result["unit_ua"] == pytest.approx(unit, rel=1e-5)
    assert result["step_error_lsb"] == pytest.approx(1 - 0.5 * LSB / unit, rel=1e-4)


def test_long_odd_words_found_early():
    # odd words half a unit high, so the step from word 1 to 2 is the worst
    result = figures("dac_lsb_long.log")
    unit = LSB * 31.5 / 31
    assert result["unit_ua"] == pytest.approx(unit, rel=1e-5)
    assert result["step_error_lsb"] == pytest.approx(1 - 0.5 * LSB / unit, rel=1e-4)
    assert result["linearity_error_lsb"] == pytest.approx((0.5 * LSB - (unit - LSB)) / unit, rel=1e-4)


def test_command_prints_figures():
    completed = subprocess.run([sys.executable, *SCRIPT, str(CASES / "dac_msb_short.log")], capture_output=True, text=True)
    assert completed.returncode == 0
    lines = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(lines["step_error_lsb"]) == pytest.approx(0.4918, abs=1e-3)


@pytest.mark.parametrize("name", ["dac_missing_word.log", "dac_repeated_word.log", "dac_falling.log",
                                  "dac_garbled.log", "no_such_file.log"])
def test_bad_log_fails(name):
    completed = subprocess.run([sys.executable, *SCRIPT, str(CASES / name)], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "unit_ua" not in completed.stdout
