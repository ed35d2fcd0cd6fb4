#!/opt/eda/bin/python3
"""Own check of the latch-up tie distance and the wide-metal spacing rules on a GDS."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("rule_check: error: no klayout module in this Python; run it with $PYTHON_EXE (/opt/eda/bin/python3)")


# GDS layer and datatype
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b limit in um
TIE_REACH = 20.0

# Inscribed circle for the tie reach. Its vertices lie on the circle, so the
# reach is never overstated; at 128 sides it falls short by 6 nm at most.
CIRCLE_SIDES = 128

# rule, figure suffix, layer, line wider than, parallel run above, minimum space (um)
WIDE_RULES = [
    ("M1.e", "metal1", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", "metal1", METAL1, 10.0, 10.0, 0.60),
    ("M2.e", "metal2", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", "metal2", METAL2, 10.0, 10.0, 0.60),
    ("M3.e", "metal3", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", "metal3", METAL3, 10.0, 10.0, 0.60),
    ("M4.e", "metal4", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", "metal4", METAL4, 10.0, 10.0, 0.60),
    ("M5.e", "metal5", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", "metal5", METAL5, 10.0, 10.0, 0.60),
    ("TM2.bR", "topmetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]

# locations listed per rule
SHOWN = 10


class RuleCheckError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleCheckError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleCheckError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise RuleCheckError(f"{path} holds no cell")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleCheckError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops[:5])
            more = ", ..." if len(tops) > 5 else ""
            raise RuleCheckError(f"{path} has {len(tops)} top cells ({names}{more}); name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


def where(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"


def latchup(layout, top):
    """N+ regions outside NWell with any part beyond the tie reach, and the counts behind it."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleCheckError(f"cell {top.name} has no Activ, so there is nothing to judge")
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)

    # N+ as the kit's deck forms it, Activ that neither pSD nor the nSD block covers
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    nplus = (nactiv - nwell).merged()

    # Ties need a contact under Metal1, so an unconnected p+ island does not count.
    ptap = ((activ & psd) - nwell).merged()
    landed = region(layout, top, CONT) & region(layout, top, METAL1)
    ties = ptap.interacting(landed)

    # The kit's deck flags only regions wholly out of reach. The rule speaks of any portion,
    # so a region counts here as soon as one part of it lies beyond.
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH))).merged()
    beyond = nplus - reach
    violating = nplus.interacting(beyond)

    for polygon in list(violating.each())[:SHOWN]:
        print(f"LU.b: N+ region at {where(layout, polygon.bbox())} has parts more than "
              f"{TIE_REACH:g} um from every substrate tie", file=sys.stderr)
    return {
        "lub_violations": violating.count(),
        "nplus_regions": nplus.count(),
        "substrate_ties": ties.count(),
    }


def wide_spacing(layout, top):
    """Gaps closer than each wide-metal rule allows, one per facing pair of edges."""
    counts = {}
    for rule, suffix, layer, width, run, space in WIDE_RULES:
        counts.setdefault(suffix, 0)
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue

        # Wide parts by the deck's open, which keeps only what is wider than the width
        half = to_dbu(layout, width / 2)
        # inductors exempt from TM2.bR
        source = metal - region(layout, top, IND) if layer == TOPMETAL2 else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # The kit's deck checks all metal against the wide parts in one shielded separation,
        # where a wide line's own edge shields it, so two wide lines facing each other pass.
        # Narrow against wide and wide against wide are checked apart for that reason.
        # A run of exactly the limit is allowed, so the projection must exceed it by one unit.
        limits = dict(metrics=db.Metrics.Projection, min_projection=to_dbu(layout, run) + 1)
        narrow = metal - wide
        pairs = narrow.separation_check(
            wide, to_dbu(layout, space),
            zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance, **limits)
        pairs += wide.space_check(to_dbu(layout, space), **limits)

        for pair in list(pairs.each())[:SHOWN]:
            print(f"{rule}: {pair.distance() * layout.dbu:.3f} um below {space:g} um at "
                  f"{where(layout, pair.bbox())}", file=sys.stderr)
        counts[suffix] += pairs.count()
    return counts


def check_netlist(path, top_name):
    """The netlist under sign-off must hold the cell that the layout check judges.

    signoff refuses figures from a command bench that never reads $SIGNOFF_NETLIST, and this
    makes the reading worth something: it catches a bench pointed at another cell's layout.
    """
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RuleCheckError(f"cannot read netlist {path}: {error.strerror}") from None
    if not re.search(rf"^\s*\.subckt\s+{re.escape(top_name)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise RuleCheckError(f"netlist {path} has no subcircuit {top_name}, so the layout is not that circuit's")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip(),
                                     usage="$PYTHON_EXE %(prog)s LAYOUT.gds [TOP_CELL] [--netlist FILE]")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell, needed when the file has several")
    parser.add_argument("--netlist", help="netlist that must hold the top cell as a subcircuit")
    args = parser.parse_args(argv[1:])
    try:
        layout, top = load(args.gds, args.top)
        if args.netlist:
            check_netlist(args.netlist, top.name)
        figures = latchup(layout, top)
        per_layer = wide_spacing(layout, top)
    except RuleCheckError as error:
        print(f"rule_check: error: {error}", file=sys.stderr)
        return 2

    figures["wide_space_violations"] = sum(per_layer.values())
    for suffix, count in per_layer.items():
        figures[f"wide_space_{suffix}"] = count
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
