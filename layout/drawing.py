"""Drawing helpers of the block scripts, which place the kit's PCells one at a time."""

import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Sheet resistance of Metal2, kit's typical interconnect technology file
RS_METAL2 = 0.088

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
# deletes each once loaded, so two drawings started together race. Each process loads them from its own folder.
shared_temporary = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = shared_temporary

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "GatPoly": 0.18}

UNIT = re.compile(r"^[0-9]+(\.[0-9]+)?[munp]$")
BARE = re.compile(r"^[0-9.eE+-]+$")


def um(value):
    """Value in um of a kit string such as '0.13u' or '500n'."""
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(value[:-1]) * scale[value[-1]]


def snap(v):
    return round(v / 0.005) * 0.005


def strap_ohms(length, width, sheet=RS_METAL2):
    """Resistance of a strap, sheet resistance times its squares."""
    return sheet * length / width


class Sizes(dict):
    """Device table of a block, name: (kind, total w, l, fingers drawn), checked against the schematic.

    A name in families stands for its numbered copies in the schematic (XMP for XMP1 to XMP9)."""

    def __init__(self, cell, files, table, families=()):
        super().__init__(table)
        self.cell, self.files, self.families = cell, files, families

    def finger(self, name):
        """Finger width, length and fingers drawn."""
        kind, w, l, ng = self[name]
        return um(w) / ng, um(l), ng

    def same_row(self, *names):
        """Devices drawn in one diffusion need one finger width and length."""
        shapes = {self.finger(n)[:2] for n in names}
        if len(shapes) > 1:
            sys.exit(f"{', '.join(names)} share a row in the layout but no longer share finger width and length")

    def check(self):
        """Stop when the table and the schematic no longer agree."""
        found = {}
        for name in self.files:
            with open(os.path.join(ROOT, "spice", name)) as f:
                for line in f:
                    fields = line.split("$")[0].split(";")[0].split()
                    if not fields or not fields[0].upper().startswith("X"):
                        continue
                    params = dict(f.split("=", 1) for f in fields if "=" in f)
                    if "w" in params:
                        model = [f for f in fields[1:] if "=" not in f][-1]
                        found[fields[0]] = (model, params)
        errors = []
        matched = set()
        for name, (kind, w, l, ng) in self.items():
            copies = [k for k in found if k == name or (name in self.families and re.fullmatch(name + r"\d+", k))]
            if not copies:
                errors.append(f"{name} is not in the schematic")
            for k in copies:
                model, p = found[k]
                matched.add(k)
                if kind not in model:
                    errors.append(f"{k} is {model} in the schematic, {kind} here")
                if um(p["w"]) != um(w) or um(p["l"]) != um(l):
                    errors.append(f"{k} is w={p['w']} l={p['l']} in the schematic, {w} {l} here")
        errors += [f"{k} of the schematic is not drawn" for k in found if k not in matched]
        if errors:
            sys.exit(f"{self.cell} layout out of date with the schematic:\n  " + "\n  ".join(errors))


class Drawing:
    """Top cell, with every drawn shape kept by net for the spacing check."""

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.lib = db.Library.library_by_name("SG13_dev")
        self.shapes = []

    def li(self, name, datatype=None):
        layer, dt = LAYER[name]
        return self.layout.layer(layer, dt if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2, net=None):
        b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.li(layer)).insert(b)
        self.shapes.append((layer, net, b))
        return b

    def pcell(self, name, params, x, y):
        decl = self.lib.layout().pcell_declaration(name)
        known = {p.name for p in decl.get_parameters()}
        for key, value in params.items():
            if key not in known:
                raise KeyError(f"{name} has no parameter {key}")
            # A bare number is taken in metres: '2' draws a 2 m device.
            dimension = key in ("w", "l", "SegmentSpacing")
            if (dimension and not (isinstance(value, str) and UNIT.match(value))) or \
                    (isinstance(value, str) and BARE.match(value)):
                raise ValueError(f"{name} {key}={value!r} needs a unit")
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell

    def via(self, x, y, lower, upper, net):
        """Via stack from lower to upper metal, centred at x, y, with pads of minimum area."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for i, metal in enumerate(levels):
            pad = 0.31 if metal == "Metal1" else 0.4
            self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2, net)
            if i + 1 < len(levels):
                self.box(VIAS[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def topvia(self, x, y, net):
        """TopVia1 cut centred at x, y on its own Metal5 pad, the TopMetal1 above drawn by the caller."""
        # Pad at the 0.1 um enclosure of TV1.c, since the 0.42 um cut overhangs a via stack's 0.4 um pad.
        self.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
        self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def cuts(self, via, x1, y1, x2, y2):
        """Array of via cuts filling a rectangle, 0.19 um cuts at the wide-array pitch of 0.48 um."""
        pitch = 0.48
        nx = max(1, int((x2 - x1 - 0.19) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 0.19) / pitch) + 1)
        ox = (x1 + x2) / 2 - (nx * pitch - 0.29) / 2
        oy = (y1 + y2) / 2 - (ny * pitch - 0.29) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(via, ox + i * pitch, oy + j * pitch, ox + i * pitch + 0.19, oy + j * pitch + 0.19)

    def hwire(self, layer, x1, x2, y, net, w=0.3):
        return self.box(layer, x1, y - w / 2, x2, y + w / 2, net)

    def vwire(self, layer, x, y1, y2, net, w=0.3):
        return self.box(layer, x - w / 2, y1, x + w / 2, y2, net)

    def pin(self, layer, x1, y1, x2, y2, net):
        self.box(layer, x1, y1, x2, y2, net)
        b = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.li(layer, 2)).insert(b)
        self.top.shapes(self.li(layer, 25)).insert(db.DText(net, b.center().x, b.center().y))

    def label(self, layer, x, y, net):
        """Name of an inner net, a text with no pin shape, so that it is no port."""
        self.top.shapes(self.li(layer, 25)).insert(db.DText(net, snap(x), snap(y)))

    def ptap(self, x1, y1, x2, y2, net="VSS"):
        """Substrate tie strip, contacts along its length."""
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        self._tap_contacts(x1, y1, x2, y2, net)

    def ntap(self, x1, y1, x2, y2, net="VDD"):
        """NWell tie strip, inside the drawn NWell."""
        self.box("Activ", x1, y1, x2, y2)
        self._tap_contacts(x1, y1, x2, y2, net)

    def _tap_contacts(self, x1, y1, x2, y2, net):
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 0.14 + 0.18) / 0.36)
        start = (length - (count * 0.36 - 0.18)) / 2
        for i in range(count):
            if horizontal:
                cx, cy = x1 + start + i * 0.36, (y1 + y2) / 2 - 0.08
            else:
                cx, cy = (x1 + x2) / 2 - 0.08, y1 + start + i * 0.36
            self.box("Cont", cx, cy, cx + 0.16, cy + 0.16)
        self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02, net)

    def check(self):
        """Spacing between different nets on each metal, before the kit's deck sees it."""
        problems = []
        for layer in METALS + ["GatPoly"]:
            nets = {}
            for lay, net, b in self.shapes:
                if lay == layer and net is not None:
                    nets.setdefault(net, db.Region()).insert(db.Box(b.to_itype(self.layout.dbu)))
            grow = int(round(SPACE[layer] * 1000 / 2)) - 1
            grown = {n: r.merged().sized(grow) for n, r in nets.items()}
            names = sorted(grown)
            for i, a in enumerate(names):
                for b in names[i + 1:]:
                    hit = grown[a] & grown[b]
                    if not hit.is_empty():
                        c = hit.bbox().center()
                        problems.append(f"{layer}: {a} and {b} meet near ({c.x / 1000:.2f}, {c.y / 1000:.2f})")
        return problems

    def write(self, path):
        """Spacing check, then the GDS and the cell's size."""
        name = self.top.name
        problems = self.check()
        if problems:
            sys.exit(f"{name} layout has shorts or close nets:\n  " + "\n  ".join(problems))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{name} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


class Mos:
    """One multi-finger PCell with its columns and gates named by net."""

    def __init__(self, d, kind, wf, l, ng, x, y, cols, gates):
        self.d, self.kind, self.wf, self.l, self.ng = d, kind, wf, l, ng
        self.x, self.y = snap(x), snap(y)
        self.pitch = 0.38 + l
        self.width = 0.3 + ng * self.pitch
        self.cols = cols if isinstance(cols, list) else cols.split()
        self.gates = gates if isinstance(gates, list) else [gates] * ng
        assert len(self.cols) == ng + 1 and len(self.gates) == ng
        d.pcell(kind, {"w": f"{round(wf * ng, 3)}u", "l": f"{l}u", "ng": ng}, self.x, self.y)
        for i, net in enumerate(self.cols):
            cx = self.cx(i)
            d.box("Metal1", cx - 0.11, self.y, cx + 0.11, self.y + wf, net)

    def cx(self, i):
        return self.x + 0.15 + i * self.pitch

    def fx(self, i):
        return self.x + 0.34 + i * self.pitch

    @property
    def top(self):
        return self.y + self.wf

    @property
    def right(self):
        return self.x + self.width

    def columns(self, net):
        return [i for i, n in enumerate(self.cols) if n == net]

    def gate(self, fingers, side, net=None, line=True, contacts=None):
        """Poly bar over a run of adjacent fingers, contacts on it and a Metal1 line.

        Contacts sit on each finger unless their x are given. Returns the y of the line."""
        net = net or self.gates[fingers[0]]
        mids = [self.fx(f) + self.l / 2 for f in fingers]
        xs = mids if contacts is None else contacts
        x1 = min(self.fx(fingers[0]), min(xs) - 0.15)
        x2 = max(self.fx(fingers[-1]) + self.l, max(xs) + 0.15)
        if side == "bottom":
            y1, y2, yc = self.y - 0.62, self.y - 0.18, self.y - 0.43
        else:
            y1, y2, yc = self.top + 0.18, self.top + 0.62, self.top + 0.43
        self.d.box("GatPoly", x1, y1, x2, y2, net)
        for mid in xs:
            self.d.box("GatPoly", mid - 0.15, y1, mid + 0.15, y2, net)
            self.d.box("Cont", mid - 0.08, yc - 0.08, mid + 0.08, yc + 0.08)
        if line:
            self.d.box("Metal1", min(xs) - 0.155, yc - 0.155, max(xs) + 0.155, yc + 0.155, net)
        return yc

    def strap(self, net, y_rel, x1=None, x2=None, w=0.3, cols=None):
        """Via1 on every column of the net at y_rel, joined by a Metal2 strap."""
        cols = self.columns(net) if cols is None else cols
        y = self.y + y_rel
        xs = [self.cx(i) for i in cols]
        for cx in xs:
            self.d.box("Via1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
        left = min(xs) - 0.15 if x1 is None else x1
        right = max(xs) + 0.15 if x2 is None else x2
        self.d.hwire("Metal2", left, right, y, net, w)
        return y

    def column_strips(self, net, y1, y2, v1=None, v2=None):
        """Metal2 along each column of the net from y1 to y2, Via1 between v1 and v2."""
        v1 = self.y if v1 is None else v1
        v2 = self.top if v2 is None else v2
        n = int((v2 - v1 - 0.2 - 0.19) / 0.41) + 1
        start = (v1 + v2) / 2 - (n * 0.41 - 0.22) / 2
        for i in self.columns(net):
            cx = self.cx(i)
            self.d.box("Metal2", cx - 0.11, y1, cx + 0.11, y2, net)
            for k in range(n):
                vy = start + k * 0.41
                self.d.box("Via1", cx - 0.095, vy, cx + 0.095, vy + 0.19)

    def extend(self, net, y_to):
        """Metal1 of the net's columns carried on to y_to."""
        for i in self.columns(net):
            cx = self.cx(i)
            if y_to > self.top:
                self.d.box("Metal1", cx - 0.11, self.top, cx + 0.11, y_to, net)
            else:
                self.d.box("Metal1", cx - 0.11, y_to, cx + 0.11, self.y, net)
