"""Copy compliance measurement of the headroom bench, run by ngspice on circuits with a known answer."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "headroom.sp"
CASES = ROOT / "tests" / "cases"


def measurement():
    text = BENCH.read_text()
    start = text.index("* Copy current against its own node voltage")
    return text[start:text.index(".endc", start)]


def simulate(tmp_path, case):
    deck = (CASES / case).read_text() + ".control\nset num_threads=1\nrun\n" + measurement() + "quit 0\n.endc\n.end\n"
    (tmp_path / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, figures, done.stdout + done.stderr


def test_known_compliance(tmp_path):
    # 20 uA, falling 1% at 0.61 V; VMID 0.5 V and one LSB of 17 mV
    code, figures, _ = simulate(tmp_path, "headroom_copy_610mv.cir")
    assert code == 0
    assert figures["low_ua"] == pytest.approx(20, abs=0.05)
    assert figures["compliance_v"] == pytest.approx(0.61, abs=3e-3)
    assert figures["lsb_mv"] == pytest.approx(17, abs=0.01)
    assert figures["compare_v"] == pytest.approx(0.517, abs=1e-4)
    assert figures["copy_margin_v"] == pytest.approx(0.093, abs=3e-3)


def test_short_copy_gives_negative_margin(tmp_path):
    # as above with the drop at 0.41 V, below the compare node
    code, figures, _ = simulate(tmp_path, "headroom_copy_410mv.cir")
    assert code == 0
    assert figures["compliance_v"] == pytest.approx(0.41, abs=3e-3)
    assert figures["copy_margin_v"] == pytest.approx(-0.107, abs=3e-3)


@pytest.mark.parametrize("case, message", [
    ("headroom_copy_reversed.cir", "no copy current"),
    ("headroom_copy_flat.cir", "never falls"),
    ("headroom_lsb_swapped.cir", "no plausible step"),
    ("headroom_sweep_short.cir", "does not take the copy"),
])
def test_broken_case_fails(tmp_path, case, message):
    code, figures, output = simulate(tmp_path, case)
    assert code != 0
    assert "copy_margin_v" not in figures
    assert message in output


def test_missing_node_is_an_error(tmp_path):
    # ngspice exits 0 here, and the error in its log voids the run
    _, figures, output = simulate(tmp_path, "headroom_no_vmid.cir")
    assert "copy_margin_v" not in figures
    assert "vmid" in output and "rror" in output
