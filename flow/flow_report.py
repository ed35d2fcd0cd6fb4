#!/usr/bin/env python3
"""Worst slack at the slow and fast Liberty corners and violations left after routing, from pb_sar's OpenROAD flow."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Platform Liberty of each corner, the revision that the flow itself read
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# A slack this large means that no path was timed.
NO_PATH_NS = 1e6

# One session for each corner, so that clock latencies of the two corners never mix
SESSION = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

# Constraints
sta::redirect_string_begin
check_setup -verbose
set constraint_text [sta::redirect_string_end]
puts $constraint_text
set constraint_lines [llength [regexp -all -inline -line {{^\\S.*$}} $constraint_text]]

# Parasitics, leaving out drivers of a net with no load (the tree's dummy loads)
set block [ord::get_db_block]
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation_text [sta::redirect_string_end]
puts $annotation_text
set unannotated 0
foreach line [split $annotation_text "\\n"] {{
  if {{![regexp {{^\\s+(\\S+)$}} $line -> name]}} continue
  set pin [get_pins -quiet $name]
  if {{$pin ne ""}} {{
    set net [get_nets -quiet -of_objects $pin]
    if {{$net eq "" || $net eq "NULL"}} continue
    set db_net [$block findNet [get_full_name $net]]
    if {{$db_net ne "NULL" && [llength [$db_net getITerms]] + [llength [$db_net getBTerms]] < 2}} continue
  }}
  incr unannotated
}}

# Signal and clock nets with two terminals or more and no wire
set unrouted 0
foreach net [$block getNets] {{
  if {{[$net getSigType] ni {{SIGNAL CLOCK}}}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{
    puts "unrouted net [$net getName]"
    incr unrouted
  }}
}}

set antenna [check_antennas]

# Record
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "flow_report corner {corner}"
puts "flow_report setup_slack_ns [worst_slack -max]"
puts "flow_report hold_slack_ns [worst_slack -min]"
puts "flow_report constraint_lines $constraint_lines"
puts "flow_report unannotated_drivers $unannotated"
puts "flow_report unrouted_nets $unrouted"
puts "flow_report antenna_violations $antenna"
puts "flow_report end"
"""

SESSION_LINE = re.compile(r"^flow_report (\w+)(?: (\S+))?\s*$")
SESSION_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "constraint_lines", "unannotated_drivers",
                "unrouted_nets", "antenna_violations", "end")

# The router's report repeats three lines for each violation.
DRC_TYPE = re.compile(r"^\s*violation type: (.+)$")
DRC_SOURCES = re.compile(r"^\s*srcs:")
DRC_BOX = re.compile(r"^\s*bbox = \( *\S+, *\S+ *\) - \( *\S+, *\S+ *\) on Layer \S+\s*$")


class FlowReportError(Exception):
    pass


def read_session(text, source="session"):
    """Figures of one corner's OpenROAD session log."""
    found = {}
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FlowReportError(f"{source}: {line.strip()}")
        if not line.startswith("flow_report"):
            continue
        match = SESSION_LINE.match(line)
        if not match:
            raise FlowReportError(f"{source}: cannot read '{line.strip()}'")
        key, value = match.groups()
        if key not in SESSION_KEYS:
            raise FlowReportError(f"{source}: unknown figure '{key}'")
        if (value is None) != (key == "end"):
            raise FlowReportError(f"{source}: cannot read '{line.strip()}'")
        if key in found:
            raise FlowReportError(f"{source}: '{key}' appears twice")
        found[key] = value

    missing = [key for key in SESSION_KEYS if key not in found]
    if missing:
        raise FlowReportError(f"{source}: no {', '.join(missing)}; the session did not finish")

    figures = {"corner": found["corner"]}
    try:
        for key in ("setup_slack_ns", "hold_slack_ns"):
            figures[key] = float(found[key])
        for key in ("constraint_lines", "unannotated_drivers", "unrouted_nets", "antenna_violations"):
            figures[key] = int(found[key])
    except ValueError as error:
        raise FlowReportError(f"{source}: {error}") from error

    for key in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(figures[key]) or abs(figures[key]) >= NO_PATH_NS:
            raise FlowReportError(f"{source}: {key} is {found[key]}, so no path was timed")
    if figures["constraint_lines"]:
        raise FlowReportError(f"{source}: check_setup reports {figures['constraint_lines']} lines, see the log")
    if figures["unannotated_drivers"]:
        raise FlowReportError(f"{source}: {figures['unannotated_drivers']} drivers without parasitics")
    return figures


def worst(corners):
    """Least setup and hold slack over the corners, with the corner each comes from."""
    if not corners:
        raise FlowReportError("no corner was timed")
    result = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(corners, key=lambda name: corners[name][key])
        result[key] = corners[corner][key]
        result[key.replace("_ns", "_corner")] = corner
    return result


def read_drc_report(path):
    """Number of violations in the detailed router's report; an empty report means none."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowReportError(f"{path}: {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (DRC_TYPE.match(kind) and DRC_SOURCES.match(sources) and DRC_BOX.match(box)):
            raise FlowReportError(f"{path}: cannot read the violation at line {start + 1}")
    return len(lines) // 3


def read_route_log(path):
    """Violations that the detailed router counted after its last pass."""
    try:
        metrics = json.loads(Path(path).read_text())
        count = metrics["detailedroute__route__drc_errors"]
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from error
    except (KeyError, TypeError) as error:
        raise FlowReportError(f"{path}: no detailedroute__route__drc_errors") from error
    if not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{path}: detailedroute__route__drc_errors is {count!r}")
    return count


def route_violations(drc_report, route_log, corners):
    """Router violations, plus unrouted nets and antenna violations of the final database."""
    reported = read_drc_report(drc_report)
    counted = read_route_log(route_log)
    if reported != counted:
        raise FlowReportError(f"{drc_report} lists {reported} violations but {route_log} counts {counted}")
    # The database is the same at every corner, so one session's counts serve.
    session = next(iter(corners.values()))
    return reported + session["unrouted_nets"] + session["antenna_violations"]


def run_session(corner, paths, liberty, out):
    script = out / f"{corner}.tcl"
    log = out / f"{corner}.log"
    script.write_text(SESSION.format(corner=corner, liberty=liberty, **paths))
    try:
        ran = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True)
    except OSError as error:
        raise FlowReportError(f"cannot start openroad: {error}") from error
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise FlowReportError(f"openroad stopped with code {ran.returncode} at the {corner} corner, see {log}")
    figures = read_session(ran.stdout, str(log))
    if figures["corner"] != corner:
        raise FlowReportError(f"{log}: figures of corner {figures['corner']}, expected {corner}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="the flow's WORK_HOME")
    parser.add_argument("--design", default="pb_sar")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--variant", default="base", help="the flow's FLOW_VARIANT")
    parser.add_argument("--sdc", default=str(ROOT / "flow" / "pb_sar" / "constraint.sdc"))
    parser.add_argument("--out", default=str(ROOT / "build" / "flow" / "report"), help="folder for session logs")
    args = parser.parse_args(argv)

    stage = Path(args.platform) / args.design / args.variant
    work = Path(args.work)
    results = work / "results" / stage
    paths = {"odb": results / "6_final.odb", "spef": results / "6_final.spef", "sdc": Path(args.sdc)}
    drc_report = work / "reports" / stage / "5_route_drc.rpt"
    route_log = work / "logs" / stage / "5_2_route.json"

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FlowReportError("FLOW_HOME is not set")
        libraries = {corner: Path(flow_home) / "platforms" / args.platform / "lib" / name
                     for corner, name in LIBERTY.items()}
        for path in [*paths.values(), drc_report, route_log, *libraries.values()]:
            if not path.is_file() or (path.stat().st_size == 0 and path != drc_report):
                raise FlowReportError(f"{path} is missing or empty")

        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        corners = {corner: run_session(corner, paths, liberty, out) for corner, liberty in libraries.items()}
        slack = worst(corners)
        violations = route_violations(drc_report, route_log, corners)
    except (OSError, FlowReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"flow_report: {corner} setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
