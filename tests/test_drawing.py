import json
import os
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

# Each case runs in the interpreter that has klayout and prints its outcome as JSON: the exception's class and
# message, or "ok" with a result.
DRIVER = """
import json, sys
from layout.drawing import Drawing, Sizes
case, args = sys.argv[1], json.loads(sys.argv[2])
try:
    if case == "sizes":
        table = {name: tuple(row) for name, row in args["table"].items()}
        sizes = Sizes("case", [args["file"]], table, families=tuple(args.get("families", ())))
        result = sizes.finger(args["finger"]) if "finger" in args else None
        if "row" in args:
            sizes.same_row(*args["row"])
        else:
            sizes.check()
    elif case == "topvia":
        d = Drawing("case")
        d.topvia(args["x"], args["y"], "N")
        result = {layer: [[round(v, 3) for v in (b.left, b.bottom, b.right, b.top)]
                          for name, net, b in d.shapes if name == layer] for layer in ("Metal5", "TopVia1")}
    else:
        d = Drawing("case")
        cell = d.pcell(args["name"], args["params"], 0, 0)
        box = cell.dbbox()
        result = [round(box.width(), 3), round(box.height(), 3)]
    print(json.dumps(["ok", result]))
except SystemExit as error:
    print(json.dumps(["exit", str(error.code)]))
except Exception as error:
    print(json.dumps([type(error).__name__, str(error)]))
"""

GOOD = {"XM1": ["nmos", "12u", "0.13u", 12], "XMP": ["pmos", "16u", "0.5u", 4], "XC1": ["cmim", "3.6u", "3.6u", 1]}


def run(python, case, **args):
    result = subprocess.run([python, "-c", DRIVER, case, json.dumps(args)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.strip().splitlines()[-1])


def sizes(python, table, file="drawing_sizes.spice", **args):
    return run(python, "sizes", table=table, file=str(CASES / file), families=["XMP"], **args)


# size check against the schematic

def test_matching_table_passes_and_gives_the_finger(python):
    assert sizes(python, GOOD, finger="XM1") == ["ok", [1.0, 0.13, 12]]
    assert sizes(python, GOOD, finger="XMP") == ["ok", [4.0, 0.5, 4]]


def test_width_or_length_off_stops(python):
    table = dict(GOOD, XM1=["nmos", "6u", "0.13u", 12])
    kind, text = sizes(python, table)
    assert kind == "exit" and "XM1 is w=12u l=0.13u in the schematic, 6u 0.13u here" in text
    table = dict(GOOD, XMP=["pmos", "16u", "1u", 4])
    kind, text = sizes(python, table)
    assert kind == "exit" and "XMP1 is w=16u l=0.5u" in text and "XMP2 is w=16u l=0.5u" in text


def test_kind_swapped_stops(python):
    kind, text = sizes(python, dict(GOOD, XM1=["pmos", "12u", "0.13u", 12]))
    assert kind == "exit" and "XM1 is sg13_lv_nmos in the schematic, pmos here" in text


def test_device_missing_on_either_side_stops(python):
    table = {name: row for name, row in GOOD.items() if name != "XC1"}
    kind, text = sizes(python, table)
    assert kind == "exit" and "XC1 of the schematic is not drawn" in text and "Cw1" not in text
    kind, text = sizes(python, dict(GOOD, XM9=["nmos", "1u", "1u", 1]))
    assert kind == "exit" and "XM9 is not in the schematic" in text


def test_family_needs_declaring(python):
    result = run(python, "sizes", table=GOOD, file=str(CASES / "drawing_sizes.spice"))
    assert result[0] == "exit" and "XMP is not in the schematic" in result[1]
    assert "XMP1 of the schematic is not drawn" in result[1]


def test_rows_of_unequal_fingers_stop(python):
    table = dict(GOOD, XM1=["nmos", "16u", "0.5u", 4])
    kind, text = sizes(python, table, row=["XM1", "XMP"])
    assert kind == "ok"
    kind, text = sizes(python, GOOD, row=["XM1", "XMP"])
    assert kind == "exit" and "no longer share finger width and length" in text


def test_missing_or_garbled_schematic_fails(python):
    assert sizes(python, GOOD, file="no_such_file.spice")[0] == "FileNotFoundError"
    assert sizes(python, {"XM1": GOOD["XM1"]}, file="drawing_garbled.spice")[0] != "ok"


# PCell guard

def test_pcell_with_units_is_drawn(python):
    # two 1 um fingers at the pitch that Mos assumes, gate poly 0.18 um past the diffusion
    assert run(python, "pcell", name="nmos", params={"w": "2u", "l": "0.5u", "ng": 2}) == ["ok", [2.06, 1.36]]


def test_pcell_unknown_key_or_bare_number_is_refused(python):
    assert run(python, "pcell", name="nmos", params={"W": "2u", "l": "0.5u"})[0] == "KeyError"
    assert run(python, "pcell", name="nmos", params={"w": "2", "l": "0.5u"})[0] == "ValueError"
    assert run(python, "pcell", name="nmos", params={"w": 2, "l": "0.5u"})[0] == "ValueError"
    assert run(python, "pcell", name="rsil", params={"w": "0.5u", "l": "10u", "SegmentSpacing": "2"})[0] == "ValueError"


# TopVia1 landing

def test_topvia_cut_lies_inside_its_metal5_pad(python):
    # 0.42 um cut with 0.1 um of Metal5 round it, off-centre so that swapped x and y show
    kind, boxes = run(python, "topvia", x=3.0, y=7.5)
    assert kind == "ok"
    assert boxes["TopVia1"] == [[2.79, 7.29, 3.21, 7.71]]
    assert boxes["Metal5"] == [[2.69, 7.19, 3.31, 7.81]]


# Kit PCell library loading

def test_drawing_loads_with_the_shared_temporary_folder_blocked(python, tmp_path):
    # A folder under the kit's fixed name stands for another drawing's file, and the shared folder is left as found
    (tmp_path / "via_stack_code_pre.py").mkdir()
    script = "import tempfile, layout.drawing; print(tempfile.gettempdir())"
    env = dict(os.environ, TMPDIR=str(tmp_path))
    result = subprocess.run([python, "-c", script], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == str(tmp_path)
    assert [p.name for p in tmp_path.iterdir()] == ["via_stack_code_pre.py"]
