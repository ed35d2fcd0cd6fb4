"""Block runs for the model's records, through signoff sim on a scratch configuration, and the record document."""

import json
import re
import subprocess
from pathlib import Path

from records import crossings

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "pbias.toml"
RECORDS = ROOT / "doc" / "model_records.rst"

# Passives beside each process, as the sign-off corners pair them
PASSIVES = {"ss": "wcs", "ff": "bcs"}


def configuration(corners, command):
    """A scratch configuration of kind models with the given corners (name, process, vdd, temperature) and one
    command bench, model_blocks, on the cells, layouts and simulator settings of signoff/pbias.toml."""
    project = crossings.load(CONFIG)
    limits = crossings.load(ROOT / project["include"])
    cells = next((bench["cell"] for bench in project["bench"] if bench["name"] == "model"), None)
    if cells is None:
        raise KeyError(f"{CONFIG.relative_to(ROOT)} has no model bench")
    lines = [
        "# Scratch configuration of the model's records; remade on every run",
        'kind = "models"',
        f'kit = {crossings.value(limits["kit"])}',
        "",
        "[models]",
        f'no_liberty = {crossings.value(limits["models"]["no_liberty"])}',
        "",
        "[library]",
    ]
    lines += [f"{key} = {crossings.value(item)}" for key, item in project["library"].items()]
    lines += [""]
    for cell in project.get("cell", []):
        lines += crossings.table("cell", cell)
    lines += ["[spice]"] + [f"{key} = {crossings.value(item)}" for key, item in project["spice"].items()] + [""]
    for name, process, vdd, temperature in corners:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temperature}
        if process in PASSIVES:
            corner |= {key: PASSIVES[process] for key in ("res", "cap", "hbt")}
        lines += crossings.table("corner", corner)
    lines += crossings.table("bench", {"name": "model_blocks", "command": command, "cell": cells})
    return "\n".join(lines)


def typical_corner():
    """The typical corner of the locked limits: (name, process, vdd, temperature)."""
    limits = crossings.load(ROOT / crossings.load(CONFIG)["include"])
    for corner in limits["corner"]:
        if corner["name"] == "tt":
            return corner["name"], corner["process"], corner["vdd"], corner["temp"]
    raise KeyError("the limits hold no tt corner")


def block_runs(work, corners, command, temperatures=None, jobs=2):
    """Run the model's block extraction at each corner (and temperature) and return the records that
    model/model_bench.py wrote, each with the folder it ran in."""
    work.mkdir(parents=True, exist_ok=True)
    config = work / "model_blocks.toml"
    config.write_text(configuration(corners, command))
    run = [
        "signoff", "sim", str(config.relative_to(ROOT)), "model_blocks", "-j", str(jobs),
        "--corner", ",".join(corner[0] for corner in corners), "--out", str((work / "blocks").relative_to(ROOT)),
    ]
    if temperatures:
        run += ["--at", "temp=" + ",".join(f"{temperature:g}" for temperature in temperatures)]
    print(" ".join(run), flush=True)
    with open(work / "blocks.log", "w") as log:
        done = subprocess.run(run, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
    text = (work / "blocks.log").read_text()
    print(text, end="")
    if done.returncode or "exited with" in text:
        raise RuntimeError(f"the block runs failed, see {work / 'blocks.log'}")
    records = []
    for path in sorted((work / "blocks" / "spec" / "model_blocks").glob("*/model_parameters.json")):
        record = json.loads(path.read_text())
        record["folder"] = str(path.parent)
        records.append(record)
    expected = len(corners) * (len(temperatures) if temperatures else 1)
    if len(records) != expected:
        raise RuntimeError(f"expected {expected} block runs, found {len(records)} under {work / 'blocks'}")
    return records


def write_section(name, text, path=RECORDS):
    """Replace the generated section NAME of the record document, between its two marker comments."""
    begin, end = f".. {name} begins; made by make {name}", f".. {name} ends"
    document = path.read_text()
    pattern = re.compile(rf"(?s){re.escape(begin)}\n.*?{re.escape(end)}\n")
    block = f"{begin}\n\n{text.strip()}\n\n{end}\n"
    if not pattern.search(document):
        raise ValueError(f"{path} has no section {name} between its markers")
    path.write_text(pattern.sub(lambda _: block, document))
