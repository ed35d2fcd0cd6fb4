import sys

import pytest

from records import bench_cpu

CONFIG = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "slow"
process = "ss"
[[bench]]
name = "mismatch"
deck = "calibrate.sp"
[[bench]]
name = "loop"
deck = "loop.sp"
[[bench]]
name = "logic"
command = "true"
no_corners = "no process"
[[spec]]
name = "gain"
figure = "loop.gain_db"
[[spec]]
name = "code_sigma"
figure = "mismatch.code"
samples = 30
[[spec]]
name = "typical_only"
figure = "loop.pm_deg"
corners = ["tt"]
"""


def test_runs_follow_the_rows(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(CONFIG)
    assert bench_cpu.runs(path) == [("mismatch", "tt"), ("loop", "tt"), ("loop", "slow"), ("logic", None)]
    path.write_text(CONFIG.replace('[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\n', ""))
    assert bench_cpu.runs(path) == [("mismatch", "tt"), ("loop", "tt"), ("logic", None)]


def test_bench_without_row_is_left_out(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(CONFIG.replace("loop.", "other."))
    assert bench_cpu.runs(path) == [("mismatch", "tt"), ("logic", None)]


def test_configuration_without_corner_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(CONFIG.replace('[[corner]]\nname = "tt"\nprocess = "tt"\n[[corner]]\nname = "slow"\nprocess = "ss"\n', ""))
    with pytest.raises(ValueError):
        bench_cpu.runs(path)
    with pytest.raises(OSError):
        bench_cpu.runs(tmp_path / "absent.toml")


def test_cpu_is_not_wall_time(tmp_path):
    busy = bench_cpu.measure([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"], tmp_path / "busy.log")
    idle = bench_cpu.measure([sys.executable, "-c", "import time; time.sleep(0.4)"], tmp_path / "idle.log")
    assert 0.35 < busy[0] < 0.8
    assert idle[0] < 0.2 < idle[1]
    assert busy[2] == idle[2] == 0
    assert bench_cpu.measure([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "fail.log")[2] == 3


def test_ratio_to_the_typical_top_run():
    rows = [("pbias", "comp", "ss_cold", 900.0, 480.0), ("pbias", "top", "tt", 225.0, 230.0), ("pbias", "top", "ff_hot", 450.0, 460.0)]
    ratios = [row[-1] for row in bench_cpu.relative(rows)]
    assert ratios == pytest.approx([4.0, 1.0, 2.0])


@pytest.mark.parametrize("rows", [
    [("pbias", "comp", "ss_cold", 900.0, 480.0)],                                            # no top run
    [("pbias", "top", "ff_hot", 450.0, 460.0)],                                              # top at another corner only
    [("pbias", "top", "tt", 0.0, 1.0)],                                                      # no CPU time
    [("pbias", "top", "tt", 200.0, 1.0), ("pbias", "top", "tt", 210.0, 1.0)],                # two references
])
def test_ratio_needs_one_typical_top_run(rows):
    with pytest.raises(ValueError):
        bench_cpu.relative(rows)
