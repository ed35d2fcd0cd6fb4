import json
import random
import re
import subprocess
from pathlib import Path

import pytest

SCRIPT = ["-m", "layout.rule_check"]

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")

# Draws shapes in um into a GDS, run in the interpreter that has klayout
DRAW = """
import json, sys
import klayout.db as db
path, spec = sys.argv[1], json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(spec["top"])
for (layer, datatype), box in spec["shapes"]:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
if spec["child"]:
    child = layout.create_cell("child")
    for (layer, datatype), box in spec["child"]:
        child.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    if spec["offset"] is not None:
        dx, dy = spec["offset"]
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
layout.write(path)
"""


def draw(python, path, shapes, child=None, offset=(0, 0), top="pb_test"):
    spec = {"top": top, "shapes": shapes, "child": child or [], "offset": offset}
    subprocess.run([python, "-c", DRAW, str(path), json.dumps(spec)], check=True)
    return path


def run(python, path, *top):
    return subprocess.run([python, *SCRIPT, str(path), *top], capture_output=True, text=True)


def figures(python, path, *top):
    result = run(python, path, *top)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line!r}"
        values[match.group(1)] = int(match.group(2))
    return values


def tie(x, y):
    """A 2 um square substrate tie with its lower left corner at x, y."""
    return [
        [ACTIV, [x, y, x + 2, y + 2]],
        [PSD, [x - 0.1, y - 0.1, x + 2.1, y + 2.1]],
        [CONT, [x + 0.92, y + 0.92, x + 1.08, y + 1.08]],
        [METAL1, [x + 0.5, y + 0.5, x + 1.5, y + 1.5]],
    ]


def nplus(x1, y1, x2, y2):
    return [[ACTIV, [x1, y1, x2, y2]]]


def lines(layer, width, space, run, neighbour_width=0.2, x=0, y=0):
    """A line of the given width and a neighbour beside it over the given run."""
    return [
        [layer, [x, y, x + width, y + run]],
        [layer, [x + width + space, y, x + width + space + neighbour_width, y + run]],
    ]


# N+ that is reached, so the metal tests judge metal alone
REACHED = tie(0, 0) + nplus(3, 0, 4, 2)


# LU.b

def test_nplus_25um_from_the_only_tie_fails(python, tmp_path):
    shapes = tie(0, 0) + nplus(27, 0, 28, 2)
    assert figures(python, draw(python, tmp_path / "far.gds", shapes))["lub_violations"] == 1

    # the same layout with a second tie 5 um from the N+
    shapes += tie(33, 0)
    assert figures(python, draw(python, tmp_path / "near.gds", shapes))["lub_violations"] == 0


@pytest.mark.parametrize("far_edge, expected", [(10, 0), (19, 0), (21, 1), (40, 1)])
def test_tie_reach_is_20um_to_the_farthest_part(python, tmp_path, far_edge, expected):
    # N+ from 1 um off the tie to far_edge, so its near side is always reached
    shapes = tie(0, 0) + nplus(3, 0, 2 + far_edge, 2)
    assert figures(python, draw(python, tmp_path / "reach.gds", shapes))["lub_violations"] == expected


@pytest.mark.parametrize("distance, expected", [(19.5, 0), (20.5, 1)])
def test_tie_reach_is_round_on_the_diagonal(python, tmp_path, distance, expected):
    # far corner of the N+ at the distance from the tie's corner; a square reach passes up to 28 um
    far = 2 + distance / 2 ** 0.5
    shapes = tie(0, 0) + nplus(far - 0.5, far - 0.5, far, far)
    assert figures(python, draw(python, tmp_path / "diagonal.gds", shapes))["lub_violations"] == expected


def test_uncontacted_or_nwell_pplus_is_no_tie(python, tmp_path):
    bare = [[ACTIV, [0, 0, 2, 2]], [PSD, [-0.1, -0.1, 2.1, 2.1]]]
    shapes = bare + nplus(3, 0, 4, 2)
    values = figures(python, draw(python, tmp_path / "bare.gds", shapes))
    assert (values["lub_violations"], values["substrate_ties"]) == (1, 0)

    in_nwell = tie(0, 0) + [[NWELL, [-1, -1, 3, 3]]] + nplus(5, 0, 6, 2)
    values = figures(python, draw(python, tmp_path / "nwell.gds", in_nwell))
    assert (values["lub_violations"], values["substrate_ties"]) == (1, 0)


def test_nplus_inside_nwell_is_not_judged(python, tmp_path):
    shapes = tie(0, 0) + nplus(50, 0, 51, 2) + [[NWELL, [49, -1, 52, 3]]]
    values = figures(python, draw(python, tmp_path / "ntap.gds", shapes))
    assert (values["lub_violations"], values["nplus_regions"]) == (0, 0)


@pytest.mark.parametrize("order", ["far first", "near first"])
def test_each_far_region_counts_once(python, tmp_path, order):
    near = nplus(5, 0, 6, 2)
    far = nplus(30, 0, 31, 2) + nplus(30, 10, 31, 12)
    body = far + near if order == "far first" else near + far
    values = figures(python, draw(python, tmp_path / "regions.gds", tie(0, 0) + body))
    assert (values["lub_violations"], values["nplus_regions"]) == (2, 3)

    # two touching far boxes merge into one region
    joined = tie(0, 0) + nplus(30, 0, 31, 2) + nplus(31, 0, 32, 2)
    assert figures(python, draw(python, tmp_path / "joined.gds", joined))["lub_violations"] == 1

    # one bar past the tie, out of reach at both ends, is one region
    bar = tie(0, 0) + nplus(-30, 3, 32, 4)
    assert figures(python, draw(python, tmp_path / "bar.gds", bar))["lub_violations"] == 1


def test_tie_in_a_child_cell_counts(python, tmp_path):
    path = draw(python, tmp_path / "child.gds", nplus(33, 0, 34, 2), child=tie(0, 0), offset=(30, 0))
    values = figures(python, path)
    assert (values["lub_violations"], values["substrate_ties"]) == (0, 1)


# Wide-metal spacing

@pytest.mark.parametrize("width, space, run, expected", [
    (0.4, 0.20, 2.0, 1),
    (0.4, 0.21, 2.0, 1),
    (0.4, 0.22, 2.0, 0),
    (0.4, 0.20, 0.9, 0),
    (0.4, 0.20, 1.0, 0),
    (0.3, 0.20, 2.0, 0),
    (0.2, 0.20, 2.0, 0),
])
def test_metal1_wide_line_spacing(python, tmp_path, width, space, run, expected):
    shapes = REACHED + lines(METAL1, width, space, run, x=10)
    values = figures(python, draw(python, tmp_path / "m1.gds", shapes))
    assert (values["wide_space_metal1"], values["wide_space_violations"]) == (expected, expected)


@pytest.mark.parametrize("layer, name", [(METAL2, "metal2"), (METAL3, "metal3"), (METAL5, "metal5")])
@pytest.mark.parametrize("width, space, run, expected", [
    (0.40, 0.23, 2.0, 1),
    (0.40, 0.24, 2.0, 0),
    (0.39, 0.23, 2.0, 0),
    (0.40, 0.23, 0.9, 0),
])
def test_upper_metal_wide_line_spacing(python, tmp_path, layer, name, width, space, run, expected):
    shapes = REACHED + lines(layer, width, space, run, x=10)
    values = figures(python, draw(python, tmp_path / "mn.gds", shapes))
    assert (values[f"wide_space_{name}"], values["wide_space_violations"]) == (expected, expected)


@pytest.mark.parametrize("layer, name", [(METAL1, "metal1"), (METAL3, "metal3")])
@pytest.mark.parametrize("width, run, expected", [(12, 12, 1), (9, 12, 0), (12, 9, 0)])
def test_wide_and_long_needs_0u6(python, tmp_path, layer, name, width, run, expected):
    # 0.5 um clears the 0.22 and 0.24 um rules, so only the 0.6 um rule can fire
    shapes = REACHED + lines(layer, width, 0.5, run, neighbour_width=1, x=10)
    values = figures(python, draw(python, tmp_path / "wide.gds", shapes))
    assert values[f"wide_space_{name}"] == expected


@pytest.mark.parametrize("width, space, run, expected", [
    (6, 4, 60, 1),
    (6, 5, 60, 0),
    (4, 4, 60, 0),
    (6, 4, 40, 0),
])
def test_topmetal2_wide_line_spacing(python, tmp_path, width, space, run, expected):
    shapes = REACHED + lines(TOPMETAL2, width, space, run, neighbour_width=2, x=10)
    values = figures(python, draw(python, tmp_path / "tm2.gds", shapes))
    assert (values["wide_space_topmetal2"], values["wide_space_violations"]) == (expected, expected)


def test_two_wide_lines_facing_count_once(python, tmp_path):
    # the kit's own formulation misses this gap, since each wide edge shields itself
    shapes = REACHED + lines(METAL1, 0.4, 0.2, 2, neighbour_width=0.4, x=10)
    assert figures(python, draw(python, tmp_path / "pair.gds", shapes))["wide_space_metal1"] == 1


def test_narrow_stub_on_a_wide_line_is_no_gap(python, tmp_path):
    stub = [[METAL1, [10, 0, 12, 5]], [METAL1, [12, 2, 15, 2.2]], [METAL1, [10.6, 5, 10.8, 8]]]
    assert figures(python, draw(python, tmp_path / "stub.gds", REACHED + stub))["wide_space_violations"] == 0


@pytest.mark.parametrize("order", ["metal1 first", "metal2 first"])
def test_violations_on_two_layers_add_up(python, tmp_path, order):
    metal1 = lines(METAL1, 0.4, 0.2, 2, x=10)
    metal2 = lines(METAL2, 0.4, 0.23, 3, x=20) + lines(METAL2, 0.5, 0.2, 3, x=30)
    body = metal1 + metal2 if order == "metal1 first" else metal2 + metal1
    values = figures(python, draw(python, tmp_path / "layers.gds", REACHED + body))
    assert (values["wide_space_metal1"], values["wide_space_metal2"]) == (1, 2)
    assert values["wide_space_violations"] == 3


def test_clean_layout_passes(python, tmp_path):
    shapes = (REACHED + tie(40, 0) + nplus(20, 0, 30, 2)
              + lines(METAL1, 0.4, 0.22, 5, x=10) + lines(METAL2, 12, 0.6, 12, x=10, y=20)
              + lines(TOPMETAL2, 6, 5, 60, neighbour_width=2, x=40, y=20))
    values = figures(python, draw(python, tmp_path / "clean.gds", shapes), "pb_test")
    assert values["lub_violations"] == 0
    assert values["wide_space_violations"] == 0
    assert values["substrate_ties"] == 2


# Inputs that must fail

def test_missing_file_fails(python, tmp_path):
    result = run(python, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no layout file" in result.stderr


def test_garbled_file_fails(python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run(python, path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_truncated_file_fails(python, tmp_path):
    whole = draw(python, tmp_path / "whole.gds", REACHED).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run(python, path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_top_cell_fails(python, tmp_path):
    result = run(python, draw(python, tmp_path / "cell.gds", REACHED), "pb_core")
    assert result.returncode != 0
    assert "no cell pb_core" in result.stderr


def test_two_top_cells_need_a_name(python, tmp_path):
    # the child left uninstanced is a second top cell
    path = draw(python, tmp_path / "two.gds", REACHED, child=nplus(40, 0, 41, 2), offset=None)
    result = run(python, path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr
    assert figures(python, path, "pb_test")["lub_violations"] == 0
    assert figures(python, path, "child")["lub_violations"] == 1


def test_layout_without_activ_fails(python, tmp_path):
    shapes = lines(METAL1, 0.4, 0.3, 2)
    result = run(python, draw(python, tmp_path / "metal.gds", shapes))
    assert result.returncode != 0
    assert "no Activ" in result.stderr
    assert result.stdout == ""


# Netlist cross-check

def test_netlist_must_hold_the_top_cell(python, tmp_path):
    path = draw(python, tmp_path / "core.gds", REACHED, top="pb_core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt pb_opamp VDD VSS\n.ends\n.SUBCKT pb_core VDD VSS\n.ends\n")
    assert run(python, path, "--netlist", str(netlist)).returncode == 0

    netlist.write_text("* cells\n.subckt pb_core_old VDD VSS\n.ends\n")
    result = run(python, path, "--netlist", str(netlist))
    assert result.returncode != 0
    assert "no subcircuit pb_core" in result.stderr

    result = run(python, path, "pb_core", "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode != 0
    assert result.stdout == ""
