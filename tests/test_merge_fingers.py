import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_fingers

SCRIPT = ["-m", "layout.merge_fingers"]

FINGERS = """.subckt unit D G S B
X0 D G S B sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u pre_layout=0
X1 S G D B sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=4u l=0.5u pre_layout=0
X2 D G S B sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u pre_layout=0
X3 B B B B sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=0.5u pre_layout=0
X4 D S S B sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=4u l=0.5u pre_layout=0
Cw0 D S 1.5e-15
.ends unit"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def field(line, name):
    return dict(item.split("=") for item in line.split()[6:])[name]


def test_fingers_merge_with_swapped_areas():
    out = devices(merge_fingers.merge(FINGERS.splitlines()))
    assert set(out) == {"X0", "X4"}
    merged = out["X0"].split()
    assert merged[1:6] == ["D", "G", "S", "B", "sg13_lv_pmos"]
    # X1 runs the other way, so its source area joins the drain
    assert field(out["X0"], "w") == "12u" and field(out["X0"], "ng") == "3"
    assert field(out["X0"], "ad") == "9p" and field(out["X0"], "as") == "11p"
    assert field(out["X0"], "pd") == "12u" and field(out["X0"], "ps") == "14u"
    assert field(out["X0"], "pre_layout") == "0"
    assert "Cw0 D S 1.5e-15" in merge_fingers.merge(FINGERS.splitlines())


def test_different_length_or_gate_stays_apart():
    text = FINGERS.replace("X2 D G S B sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u", "X2 D G S B sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=1u")
    assert set(devices(merge_fingers.merge(text.splitlines()))) == {"X0", "X2", "X4"}
    text = FINGERS.replace("X1 S G D B", "X1 S H D B")
    assert set(devices(merge_fingers.merge(text.splitlines()))) == {"X0", "X1", "X4"}


def test_garbled_or_incomplete_devices_fail(tmp_path):
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos w=1u l=1u ad=1p"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u ng=2"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 D G S B sg13_lv_nmos w=1x l=1u ad=1p as=1p pd=1u ps=1u"])
    missing = subprocess.run([sys.executable, *SCRIPT, str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert subprocess.run([sys.executable, *SCRIPT, str(empty), str(tmp_path / "out.spice")]).returncode != 0
