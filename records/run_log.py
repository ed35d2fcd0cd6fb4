"""Figures that a command bench printed into its run folder under `signoff sim --out`."""

import math
import re
from pathlib import Path

from records import datasheet_table

PRINTED = re.compile(r"(?m)^(\w+) = (.*?)\s*$")
CRASH = re.compile(r"(?m)^Traceback|^\w*(Error|Exception)\b")


def figures(log, names):
    """{name: value} of the wanted lines 'name = number' of a run's command.log. A missing log, a crash, and a
    wanted figure that is missing, printed twice or no finite number all fail."""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise ValueError(f"{log} cannot be read: {error.strerror}") from None
    if crash := CRASH.search(text):
        raise ValueError(f"{log} holds a failed run: {crash[0]}")

    printed = {}
    for name, value in PRINTED.findall(text):
        printed.setdefault(name, []).append(value)
    found = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise ValueError(f"{log} prints {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{log}: {name} = {values[0]!r} is no number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{log}: {name} is {values[0]}")
    return found


def netlists(folders):
    """What the runs of one or more bench folders simulated, in words. The folders must agree."""
    sources = {datasheet_table.netlist_of(Path(folder)) for folder in folders}
    if len(sources) != 1:
        raise ValueError(f"the runs simulated different netlists: {', '.join(sorted(sources))}")
    source = sources.pop()
    if source == "schematic":
        return "the schematics of every block"
    return f"the {source} (capacitance only) and the schematics of the other blocks"
