"""Hand-placed layout of pb_pdet from the kit's PCells, written to build/layout/pb_pdet.gds."""

import os

from layout.drawing import ROOT, Drawing, Mos, Sizes, strap_ohms, um

# Device sizes, as in spice/pb_pdet.spice
# name: (kind, total w, l, fingers drawn), for XRS segments drawn
SIZES = Sizes("pb_pdet", ("pb_pdet.spice",), {
    "XMSP": ("pmos", "12u", "0.13u", 12),
    "XMBN": ("nmos", "2u", "2u", 1),
    "XMBS": ("nmos", "2u", "0.13u", 1),
    "XMBD": ("pmos", "1u", "0.8u", 1),
    "XMBU": ("pmos", "0.5u", "0.13u", 1),
    "XMCB": ("pmos", "0.5u", "0.8u", 1),
    "XMTN": ("nmos", "0.5u", "2u", 1),
    "XMTS": ("nmos", "0.5u", "0.13u", 1),
    "XMTD": ("pmos", "4u", "1u", 1),
    "XMTU": ("pmos", "0.5u", "0.13u", 1),
    "XMCD": ("nmos", "4u", "4u", 1),
    "XMCX": ("nmos", "1u", "4u", 1),
    "XMCL": ("nmos", "0.3u", "0.13u", 1),
    "XMP": ("pmos", "16u", "0.5u", 4),
    "XMPC": ("pmos", "16u", "0.5u", 4),
    "XMC0": ("pmos", "16u", "0.5u", 4),
    "XMCC0": ("pmos", "16u", "0.5u", 4),
    "XMST": ("nmos", "0.5u", "2u", 1),
    "XMSE": ("nmos", "1u", "0.13u", 1),
    "XMS1": ("nmos", "40u", "2u", 8),
    "XMS2": ("nmos", "40u", "2u", 8),
    "XMS3": ("pmos", "2u", "2u", 1),
    "XMS4": ("pmos", "2u", "2u", 1),
    "XMSU": ("pmos", "0.5u", "0.13u", 1),
    "XMS5": ("pmos", "32u", "2u", 8),
    "XMS6": ("nmos", "8u", "1u", 2),
    "XMS7": ("nmos", "4u", "2u", 2),
    "XMS8": ("nmos", "4u", "0.13u", 2),
    "XMSP1": ("pmos", "1u", "0.13u", 1),
    "XCS": ("cmim", "40u", "40u", 1),
    "XRS": ("rsil", "0.5u", "250u", 20),
    "XMDE": ("pmos", "2u", "0.13u", 1),
    "XMDT": ("pmos", "4u", "1u", 1),
    "XMD1": ("pmos", "8u", "2u", 2),
    "XMD2": ("pmos", "8u", "2u", 2),
    "XMDNB": ("pmos", "4u", "1u", 1),
    "XMDN": ("nmos", "4u", "4u", 1),
    "XMDF": ("nmos", "4u", "4u", 1),
    "XMDS": ("nmos", "2u", "0.13u", 1),
    "XMDC": ("nmos", "2u", "2u", 1),
    "XMDM": ("pmos", "0.5u", "1u", 1),
    "XMDP": ("pmos", "4u", "1u", 1),
    "XMDU": ("pmos", "0.5u", "0.13u", 1),
    "XMDL": ("nmos", "0.3u", "0.13u", 1),
    "XMBT": ("pmos", "2u", "1u", 1),
    "XMB11": ("pmos", "1u", "2u", 1),
    "XMB21": ("pmos", "1u", "2u", 1),
    "XMB31": ("nmos", "0.5u", "1u", 1),
    "XMB41": ("nmos", "0.5u", "1u", 1),
    "XMB12": ("pmos", "1u", "2u", 1),
    "XMB22": ("pmos", "1u", "2u", 1),
    "XMB32": ("nmos", "0.5u", "1u", 1),
    "XMB42": ("nmos", "0.5u", "1u", 1),
    "XCB": ("cmim", "3.6u", "3.6u", 1),
    "XMBL": ("nmos", "0.3u", "0.13u", 1),
    "XMK": ("nmos", "12u", "0.5u", 4),
    "XCD": ("cmim", "14u", "14u", 1),
    "XMSL": ("nmos", "0.5u", "0.13u", 1),
    "XMDPL": ("nmos", "0.5u", "0.13u", 1),
    "XMHT": ("pmos", "0.3u", "0.13u", 1),
    "XMH": ("nmos", "0.3u", "0.13u", 1),
}, families=("XMP", "XMPC", "XMDF", "XMDC", "XMDM", "XMDP", "XMDL", "XMBT", "XCB", "XMBL", "XMH"))

OUT = os.path.join(ROOT, "build", "layout", "pb_pdet.gds")

size = SIZES.finger
same_row = SIZES.same_row

# Pass array, cascode row baseline and left edge
YB = 60.0
YA = YB + 5.6
XP0 = 30.0

# PMOS row under the pass array, tops aligned under the shared tie strip
YPT = YB - 2.6

# Sense device centre and its source strap's foot
XC = XP0 + 24.91
YS = YB - 5.4

# Upper NMOS row, tops aligned, its tie strip and the lower row's top
YNT = 43.3
YP1 = YNT - 6.8
YN2 = YP1 - 0.6

# Drain amplifier's axis
XA = 86.8


# Channel tracks by net, nets of PMOS drops alone at the top and of NMOS drops alone at the bottom. A net
# whose drops all share one x has no track and runs straight.
TRACKS = {
    "DTS": 52.2,
    "EN": 51.6,
    "VREF_D": 51.0, "BIAS_EN": 51.0,
    "DO": 50.4, "SX": 50.4,
    "VCASP": 49.8, "SXD": 49.8,
    "PT": 49.2, "SP": 49.2,
    "SG": 48.6, "PG": 48.6,
    "F1": 48.0, "F2": 48.0,
    "VCX": 47.4,
    "BT1": 46.8, "BT2": 46.8,
    "DP": 46.2,
    "ENB": 45.6,
    "VCN": 45.0,
    "VREF_G": 44.4, "BIAS_ENB": 44.4,
    "BD1": None, "CG1": None, "DT": None, "NF": None, "BD2": None, "CG2": None,
}

# Tracks under the lower row, for its gates
LOW_TRACKS = {
    "ENB": 30.6,
    "EN": 30.0,
    "NBIAS": 29.4,
    "BIAS_EN": 28.8,
}


class Channel:
    """Metal4 tracks, one net each, reached from the rows by Metal3 drops.

    Tracks are named by net and set in one table, so that a drop is drawn only once every track is known."""

    def __init__(self, d, tracks):
        self.d, self.tracks, self.drops, self.ends = d, tracks, [], []

    def drop(self, net, x, y, lower="Metal1"):
        self.drops.append((net, x, y, lower))

    def reach(self, net, x):
        """Carry the net's track on to x, where a trunk or a plate meets it."""
        self.ends.append((net, x))

    def close(self):
        span, direct = {}, {}
        for net, x, y, lower in self.drops:
            self.d.via(x, y, lower, "Metal3", net)
            yt = self.tracks[net]
            if yt is None:
                direct.setdefault((net, round(x, 3)), []).append(y)
                continue
            self.d.vwire("Metal3", x, min(y, yt), max(y, yt), net)
            self.d.via(x, yt, "Metal3", "Metal4", net)
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        for net, x in self.ends:
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        for (net, x), ys in direct.items():
            if len(ys) < 2:
                raise ValueError(f"{net} has no track and one drop at x={x}")
            self.d.vwire("Metal3", x, min(ys), max(ys), net)
        for net, (lo, hi) in span.items():
            self.d.hwire("Metal4", lo - 0.2, hi + 0.2, self.tracks[net], net)


def pmos(d, name, x, cols, gates, fingers=None):
    """PMOS of the row under the pass array, top at YPT."""
    wf, l, ng = size(name)
    return Mos(d, "pmos", wf, l, fingers or ng, x, YPT - wf, cols, gates)


def nmos(d, name, x, cols, gates, fingers=None, top=YNT):
    """NMOS of a row with tops aligned at top."""
    wf, l, ng = size(name)
    return Mos(d, "nmos", wf, l, fingers or ng, x, top - wf, cols, gates)


def mirror(x, width):
    """Left edge of the twin of a device at x, across the drain amplifier's axis."""
    return 2 * XA - x - width


def pass_array(d):
    """Pass units over cascode units, the copy in the centre, the middle pass unit halved on its two sides."""
    same_row("XMP", "XMPC", "XMC0", "XMCC0")
    wf, l, ng = size("XMP")
    units = [("1", 4), ("2", 4), ("3", 4), ("4", 4), ("5", 2), ("0", 4), ("5", 2),
             ("6", 4), ("7", 4), ("8", 4), ("9", 4)]
    x = XP0 + 0.3 + 2 * (0.38 + l) + 0.6
    rows = []
    for name, fingers in units:
        copy = name == "0"
        if copy:
            a = Mos(d, "pmos", wf, l, fingers, x, YA, "VDD MC VDD MC VDD", "PG")
            b = Mos(d, "pmos", wf, l, fingers, x, YB, "MC ICOPY MC ICOPY MC", "VCASP")
        else:
            a = Mos(d, "pmos", wf, l, fingers, x, YA, ["VDD"] + ["MP", "VDD"] * (fingers // 2), "PG")
            b = Mos(d, "pmos", wf, l, fingers, x, YB, ["MP"] + ["SP", "MP"] * (fingers // 2), "VCASP")
        a.extend("VDD", YA + wf + 1.0)
        a.gate(list(range(fingers)), "bottom")
        b.gate(list(range(fingers)), "bottom")
        if copy:
            xcopy = x
            a.strap("MC", 2.0, x1=x + 0.4)
            b.strap("MC", 1.7)
            b.strap("ICOPY", 3.3)
            d.via(x + 0.6, YB + 1.7, "Metal2", "Metal3", "MC")
            d.via(x + 0.6, YA + 2.0, "Metal2", "Metal3", "MC")
            d.vwire("Metal3", x + 0.6, YB + 1.7, YA + 2.0, "MC")
            d.via(x + 2.9, YB + 3.3, "Metal2", "Metal3", "ICOPY")
        else:
            a.strap("MP", 0.9)
            b.strap("MP", 0.9)
            b.strap("SP", 2.5)
            if fingers == 4:
                d.via(x + 0.6, YB + 0.9, "Metal2", "Metal3", "MP")
                d.via(x + 0.6, YA + 0.9, "Metal2", "Metal3", "MP")
                d.vwire("Metal3", x + 0.6, YB + 0.9, YA + 0.9, "MP")
        rows.append((a, b))
        x += 0.3 + fingers * (0.38 + l) + 0.6
    left, right = rows[0], rows[-1]
    xl, xr = left[0].fx(0) + l / 2 - 0.155, right[0].fx(3) + l / 2 + 0.155
    d.hwire("Metal1", xl, xr, YA - 0.43, "PG", 0.31)
    d.hwire("Metal1", xl, xr, YB - 0.43, "VCASP", 0.31)
    xvcasp = right[1].fx(3) + l / 2
    d.via(xvcasp, YB - 0.43, "Metal1", "Metal2", "VCASP")
    d.hwire("Metal2", left[0].x, right[0].right, YA + 0.9, "MP")
    d.hwire("Metal2", left[0].x, right[0].right, YB + 0.9, "MP")
    d.hwire("Metal2", left[0].x, right[0].right, YB + 2.5, "SP")

    # pSD over each whole row, since the unit gaps are below the pSD spacing
    end = x + 0.3 + 2 * (0.38 + l)
    for y in (YA, YB):
        d.box("pSD", XP0 - 0.18, y - 0.3, end + 0.18, y + wf + 0.3)

    # dummies at both ends of both rows, every terminal on VDD
    for x in (XP0, x):
        a = Mos(d, "pmos", wf, l, 2, x, YA, "VDD VDD VDD", "VDD")
        yt = a.gate([0, 1], "top")
        d.box("Metal1", a.cx(0) - 0.11, yt - 0.155, a.cx(2) + 0.11, yt + 0.155, "VDD")
        a.extend("VDD", YA + wf + 1.0)
        b = Mos(d, "pmos", wf, l, 2, x, YB, "VDD VDD VDD", "VDD")
        yt = b.gate([0, 1], "bottom")
        d.box("Metal1", b.cx(0) - 0.11, yt - 0.155, b.cx(2) + 0.11, yt + 0.155, "VDD")
        b.extend("VDD", YB - 1.1)
    return xcopy, xvcasp


def sense(d, ch):
    """MSP between its source strap above and its drain strap below, XMK under the drain strap."""
    wf, l, ng = size("XMSP")
    width = 0.3 + (ng + 2) * (0.38 + l)
    x = XC - width / 2

    # source strap over the well tie
    d.box("Metal2", x - 0.4, YS, x + width + 0.4, YS + 1.8, "SP")
    d.ntap(x, YS + 0.6, x + width, YS + 1.2, "SP")
    d.cuts("Via1", x + 0.2, YS + 0.7, x + width - 0.2, YS + 1.1)

    # MSP, a dummy finger at each end with its gate on the source
    cols = ["SP"] + ["SP" if i % 2 else "DP" for i in range(1, ng + 2)] + ["SP"]
    ms = Mos(d, "pmos", wf, l, ng + 2, x, YS - 2.0, cols, ["SP"] + ["VSS"] * ng + ["SP"])
    yg = ms.gate(list(range(1, ng + 1)), "bottom")
    for f, (a, b) in ((0, (0, 1)), (ng + 1, (ng + 1, ng + 2))):
        ms.gate([f], "top")
        d.box("Metal1", ms.cx(a) - 0.11, ms.top, ms.cx(b) + 0.11, ms.top + 0.585, "SP")
    ms.column_strips("SP", ms.y, YS)
    ms.column_strips("DP", YS - 2.6, ms.top)
    d.box("Metal2", x, YS - 4.6, x + width, YS - 2.6, "DP")
    d.box("NWell", x - 0.6, ms.y - 0.6, x + width + 0.6, YS + 1.6)

    # XMK under the drain strap, with its own tie strip
    wfk, lk, ngk = size("XMK")
    k = nmos(d, "XMK", XC - (0.3 + ngk * (0.38 + lk)) / 2, "VSS DP VSS DP VSS", "SG", top=YS - 4.6)
    ysg = k.gate(list(range(ngk)), "top")
    k.column_strips("DP", k.y, YS - 4.6)
    ytie = k.y - 1.2
    k.extend("VSS", ytie + 0.1)
    d.ptap(x - 1.3, ytie, x + width, ytie + 0.6)
    xsg = x + width + 0.6
    d.hwire("Metal1", k.fx(ngk - 1), xsg + 0.155, ysg, "SG", 0.31)
    ch.drop("SG", xsg, ysg)

    # MSP's gate to VSS
    d.hwire("Metal1", x - 1.0, ms.fx(1), yg, "VSS", 0.31)
    d.via(x - 0.9, yg, "Metal1", "Metal3", "VSS")
    d.via(x - 0.9, ytie + 0.3, "Metal1", "Metal3", "VSS")
    d.vwire("Metal3", x - 0.9, YP1 + 0.3, yg, "VSS")
    d.via(x - 0.9, YP1 + 0.3, "Metal2", "Metal3", "VSS")

    # strap resistance, sheet resistance times squares
    src = strap_ohms(ms.cx(ng + 2) - ms.cx(0), 1.8)
    drn = strap_ohms(ms.cx(ng) - ms.cx(2), 2.0)
    print(f"MSP source strap {src:.3f} ohm across the fingers")
    print(f"MSP drain strap {drn:.3f} ohm across the fingers")


def source_pmos(d, ch):
    """Source amplifier's PMOS: pass-gate pull-up, XMS5, SX pull-up and the load pair."""
    up = YB - 1.5

    # XMSP1 on XMS5's PG strap
    p1 = pmos(d, "XMSP1", 18.0, "PG VDD", "EN")
    p1.extend("VDD", up)
    yen = p1.gate([0], "bottom")
    ch.drop("EN", p1.fx(0) + p1.l / 2, yen)

    wf, l, ng = size("XMS5")
    s5 = pmos(d, "XMS5", p1.right + 0.8, ["VDD"] + ["PG", "VDD"] * (ng // 2), "SX")
    s5.extend("VDD", up)
    ypg = s5.strap("PG", wf - 0.5, x1=p1.cx(0) - 0.15)
    p1.strap("PG", ypg - p1.y)
    ysx = s5.gate(list(range(ng)), "bottom")
    ch.drop("SX", s5.fx(3) + l / 2, ysx)

    # PG from the pass array
    d.hwire("Metal1", XP0 - 0.8, XP0 + 3.2, YA - 0.43, "PG", 0.31)
    d.via(XP0 - 0.6, YA - 0.43, "Metal1", "Metal3", "PG")
    d.vwire("Metal3", XP0 - 0.6, ypg, YA - 0.43, "PG")
    ch.drop("PG", XP0 - 0.6, ypg, "Metal2")

    su = pmos(d, "XMSU", s5.right + 0.8, "SX VDD", "EN")
    su.extend("VDD", up)
    yen = su.gate([0], "bottom", contacts=[su.cx(0) + 0.65])
    ch.drop("EN", su.cx(0) + 0.65, yen)
    ch.drop("SX", su.cx(0), su.y + su.wf / 2)

    # load pair, XMS3 the diode
    same_row("XMS3", "XMS4")
    wf, l, _ = size("XMS3")
    load = Mos(d, "pmos", wf, l, 2, su.right + 0.9, YPT - wf, "SXD VDD SX", "SXD")
    load.extend("VDD", up)
    ysxd = load.gate([0, 1], "bottom")
    d.hwire("Metal1", load.cx(0) - 0.11, load.fx(0) + l / 2, ysxd, "SXD", 0.31)
    d.box("Metal1", load.cx(0) - 0.11, ysxd, load.cx(0) + 0.11, load.y, "SXD")
    ch.drop("SXD", load.fx(0) + l / 2, ysxd)
    ch.drop("SX", load.cx(2), load.y + wf / 2)
    return load.fx(0) + l / 2


def drain_pmos(d, ch):
    """Drain amplifier's PMOS, symmetric about XA; gives where the bias starts and places for the NMOS below."""
    up = YB - 1.5

    # input pair in ABBA, XMD1 outside
    same_row("XMD1", "XMD2")
    wf, l, ng = size("XMD1")
    width = 0.3 + 2 * ng * (0.38 + l)
    pair = pmos(d, "XMD1", XA - width / 2, "F1 DT F2 DT F1", ["DP", "VREF_D", "VREF_D", "DP"], fingers=2 * ng)
    yvd = pair.gate([1, 2], "bottom")
    pair.gate([0], "top", line=False)
    ydp = pair.gate([3], "top", line=False)
    xa, xb = pair.fx(0) + l / 2, pair.fx(3) + l / 2
    d.hwire("Metal1", xa - 0.155, xb + 0.155, ydp, "DP", 0.31)
    ch.drop("DP", xa, ydp)
    ch.drop("VREF_D", pair.fx(1) + l / 2, yvd)
    yf1 = pair.strap("F1", 0.6)
    yf2 = pair.strap("F2", 1.4)
    ydt = pair.y + 2.2
    ch.drop("F1", pair.cx(0), yf1, "Metal2")
    ch.drop("F2", XA, yf2, "Metal2")
    ch.drop("DT", pair.cx(1), ydt, "Metal2")

    # twins outward from the pair
    edge = width / 2 + 1.0

    def twins(name, cols_left, cols_right, gates_left, gates_right, fingers=None):
        nonlocal edge
        wf, l, ng = size(name)
        ng = fingers or ng
        w = 0.3 + ng * (0.38 + l)
        x = XA - edge - w
        edge += w + 1.0
        return (pmos(d, name, x, cols_left, gates_left, ng), pmos(d, name, mirror(x, w), cols_right, gates_right, ng))

    # tails from DTS
    same_row("XMDT", "XMDNB")
    tail, nb = twins("XMDT", "DTS DT", "NF DTS", "PT", "PT")
    bt1, bt2 = twins("XMBT", "BT1 DTS", "DTS BT2", "PT", "PT")
    for m in (tail, nb, bt1, bt2):
        ypt = m.gate([0], "bottom")
        ch.drop("PT", m.fx(0) + m.l / 2, ypt)
    ydts = YPT - 0.5
    bt1.strap("DTS", ydts - bt1.y, x2=tail.cx(0) + 0.15)
    tail.strap("DTS", ydts - tail.y)
    bt2.strap("DTS", ydts - bt2.y, x1=nb.cx(1) - 0.15)
    nb.strap("DTS", ydts - nb.y)
    xdts = (bt1.cx(1) + tail.cx(0)) / 2
    ch.drop("DTS", xdts, ydts, "Metal2")
    ch.drop("DTS", 2 * XA - xdts, ydts, "Metal2")
    pair.strap("DT", ydt - pair.y, x1=tail.cx(1) - 0.15)
    tail.strap("DT", ydt - tail.y)
    ch.drop("NF", nb.cx(0), nb.y + nb.wf / 2)
    ch.drop("BT1", bt1.cx(0), bt1.y + bt1.wf / 2)
    ch.drop("BT2", bt2.cx(1), bt2.y + bt2.wf / 2)

    # booster input pairs
    same_row("XMB11", "XMB21", "XMB12", "XMB22")
    b1, b2 = twins("XMB11", "BD1 BT1 CG1", "CG2 BT2 BD2", ["VCX", "F1"], ["F2", "VCX"], fingers=2)
    for m in (b1, b2):
        for f, net in enumerate(m.gates):
            yg = m.gate([f], "bottom")
            ch.drop(net, m.fx(f) + m.l / 2, yg)
        for i, net in enumerate(m.cols):
            ch.drop(net, m.cx(i), m.y + m.wf / 2)

    # wide-swing mirror
    dp1, dp2 = twins("XMDP", "DM1 DO", "SG DM2", "VCASP", "VCASP")
    dm1, dm2 = twins("XMDM", "VDD DM1", "DM2 VDD", "DO", "DO")
    ydm = YPT - 0.25
    dm1.strap("DM1", ydm - dm1.y, x2=dp1.cx(0) + 0.15)
    dp1.strap("DM1", ydm - dp1.y)
    dm2.strap("DM2", ydm - dm2.y, x1=dp2.cx(1) - 0.15)
    dp2.strap("DM2", ydm - dp2.y)
    for m in (dp1, dp2, dm1, dm2):
        m.extend("VDD", up)
        yg = m.gate([0], "bottom")
        ch.drop(m.gates[0], m.fx(0) + m.l / 2, yg)
    ch.drop("DO", dp1.cx(1), dp1.y + 1.0)
    ch.drop("SG", dp2.cx(0), dp2.y + 1.0)

    # enables and holds
    du = pmos(d, "XMDU", dm1.x - 1.8, "DO VDD", "EN")
    de = pmos(d, "XMDE", du.x - 1.8, "DTS VDD", "ENB")
    ht = pmos(d, "XMHT", dm2.right + 0.8, "VDD DTS", "EN")
    gate = {}
    for m, net in ((du, "DO"), (de, "DTS"), (ht, "DTS")):
        m.extend("VDD", up)
        i = m.columns(net)[0]
        gate[m] = m.cx(i) + (0.65 if i == 0 else -0.65)
        yg = m.gate([0], "bottom", contacts=[gate[m]])
        ch.drop(m.gates[0], gate[m], yg)
        ch.drop(net, m.cx(i), m.y + m.wf / 2)

    # Places on the left side that the NMOS below line up with, a drop of their own net or a gap between drops.
    def centre(m):
        return m.fx(0) + m.l / 2

    at = {
        "F": pair.cx(0), "NF": nb.cx(0), "CG": b1.cx(2), "FG": b1.fx(1) + b1.l / 2, "BD": b1.cx(0),
        "out": (centre(bt1) + xdts) / 2, "hold_f": (centre(dp1) + centre(dm1)) / 2,
        "hold_bt": (centre(dm1) + gate[du]) / 2, "enb": gate[de], "enb_right": ht.right + 0.8,
    }
    return ht.right + 1.3, at


def bias_pmos(d, ch, x, xvcasp):
    """Tail diode, cascode bias diode, VCN source and their pull-ups."""
    up = YB - 1.5
    td = pmos(d, "XMTD", x, "PT VDD", "PT")
    tu = pmos(d, "XMTU", td.right + 1.0, "PT VDD", "BIAS_EN")
    bd = pmos(d, "XMBD", tu.right + 1.2, "VCASP VDD", "VCASP")
    bu = pmos(d, "XMBU", bd.right + 1.0, "VCASP VDD", "BIAS_EN")
    cb = pmos(d, "XMCB", bu.right + 1.0, "VCN VDD", "VCASP")
    for m in (td, bd):
        m.extend("VDD", up)
        yg = m.gate([0], "bottom")
        d.hwire("Metal1", m.cx(0) - 0.11, m.fx(0) + m.l / 2, yg, m.gates[0], 0.31)
        d.box("Metal1", m.cx(0) - 0.11, yg, m.cx(0) + 0.11, m.y, m.gates[0])
        ch.drop(m.gates[0], m.fx(0) + m.l / 2, yg)
    for m in (tu, bu, cb):
        m.extend("VDD", up)
        xg = m.cx(0) + 0.65
        yg = m.gate([0], "bottom", contacts=[xg])
        ch.drop(m.gates[0], xg, yg)
        ch.drop(m.cols[0], m.cx(0), m.y + m.wf / 2)

    # VCASP from the pass array
    xv = tu.right + 0.6
    d.hwire("Metal2", xvcasp, xv, YB - 0.43, "VCASP")
    d.via(xv, YB - 0.43, "Metal2", "Metal3", "VCASP")
    ch.drop("VCASP", xv, YB - 0.43, "Metal3")
    return cb.right, xv, tu.cx(0)


def source_nmos(d, ch, low, xsxd):
    """Source amplifier's input pair in the upper row, its tail and second-stage sink in the lower row."""
    # input pair, finger pairs in ABBA ABBA, XMS1 the A
    same_row("XMS1", "XMS2")
    wf, l, ng = size("XMS1")
    drains = ["SXD", "SX", "SX", "SXD", "SXD", "SX", "SX", "SXD"]
    cols, gates = ["ST"], []
    for net in drains:
        cols += [net, "ST"]
        gates += ["VREF_G" if net == "SXD" else "SP"] * 2
    pair = Mos(d, "nmos", wf, l, 2 * ng, 10.0, YNT - wf, cols, gates)
    for run in ([0, 1], [6, 7, 8, 9], [14, 15]):
        yg = pair.gate(run, "top", line=False)
    for run in ([2, 3, 4, 5], [10, 11, 12, 13]):
        ysp = pair.gate(run, "bottom", line=False)
    d.hwire("Metal1", pair.fx(0) + l / 2 - 0.155, pair.fx(15) + l / 2 + 0.155, yg, "VREF_G", 0.31)
    d.hwire("Metal1", pair.fx(2) + l / 2 - 0.155, pair.fx(13) + l / 2 + 0.155, ysp, "SP", 0.31)
    yst = pair.strap("ST", 0.7)
    ysxd = pair.strap("SXD", 2.5)
    ysx = pair.strap("SX", 4.3)
    ch.drop("VREF_G", pair.fx(1) + l / 2, yg)
    ch.drop("SP", pair.fx(12) + l / 2, ysp)
    ch.drop("SXD", xsxd, ysxd, "Metal2")
    ch.drop("SX", pair.cx(13), ysx, "Metal2")

    # lower row
    down = YP1 + 0.5
    h10 = nmos(d, "XMH", 10.0, "PGS VSS", "ENB", top=YN2)
    s8 = nmos(d, "XMS8", h10.right + 1.0, "VSS PGS VSS", "EN", top=YN2)
    s7 = nmos(d, "XMS7", s8.right + 1.0, "PGS PGN PGS", "NBIAS", top=YN2)
    s6 = nmos(d, "XMS6", s7.right + 1.0, "PGN PG PGN", "VCN", top=YN2)
    st = nmos(d, "XMST", s6.right + 1.0, "VSS STS", "NBIAS", top=YN2)
    se = nmos(d, "XMSE", st.right + 1.0, "STS ST", "EN", top=YN2)
    for m in (h10, s8, st):
        m.extend("VSS", down)
    ypgs = YN2 - 0.15
    d.box("Metal1", h10.cx(0) - 0.11, h10.y, h10.cx(0) + 0.11, YN2 + 0.2, "PGS")
    h10.strap("PGS", ypgs - h10.y, x2=s7.cx(2) + 0.15)
    s8.strap("PGS", ypgs - s8.y)
    s7.strap("PGS", ypgs - s7.y)
    ypgn = YN2 - 0.75
    s7.strap("PGN", ypgn - s7.y, x2=s6.cx(2) + 0.15)
    s6.strap("PGN", ypgn - s6.y)
    d.box("Metal1", st.cx(1), YN2 - 0.4, se.cx(0), YN2 - 0.1, "STS")
    for m in (h10, s8, s7, s6, st):
        yg = m.gate(list(range(m.ng)), "bottom")
        (ch if m is s6 else low).drop(m.gates[0], m.fx(m.ng - 1) + m.l / 2, yg)
    yen = se.gate([0], "bottom", contacts=[se.cx(0) - 0.65])
    low.drop("EN", se.cx(0) - 0.65, yen)

    # PG to its track, ST onto the pair's strap
    ch.drop("PG", s6.cx(1), s6.y + 1.0)
    d.via(se.cx(1), se.y + 0.15, "Metal1", "Metal3", "ST")
    d.vwire("Metal3", se.cx(1), se.y + 0.15, yst, "ST")
    d.via(se.cx(1), yst, "Metal2", "Metal3", "ST")


def drain_nmos(d, ch, low, at):
    """Drain amplifier's NMOS, symmetric about XA, each drop under a PMOS drop of its own net or a gap."""
    down = YP1 + 0.1

    def twin(x, w, side):
        return x if side < 0 else mirror(x, w)

    # sink diode between the folding sinks
    wf, l, _ = size("XMDN")
    same_row("XMDN", "XMDF")
    w = 0.68 + l
    sink = nmos(d, "XMDN", XA - w / 2, "NF DFS", "NF")
    f1 = nmos(d, "XMDF", at["F"] - 0.15 - (0.38 + l), "DFS F1", "NF")
    f2 = nmos(d, "XMDF", mirror(f1.x, w), "F2 DFS", "NF")
    for m in (sink, f1, f2):
        ynf = m.gate([0], "top", line=False)
    ends = [f1.fx(0) + l / 2, f2.fx(0) + l / 2, at["NF"]]
    d.hwire("Metal1", min(ends) - 0.155, max(ends) + 0.155, ynf, "NF", 0.31)
    d.box("Metal1", sink.cx(0) - 0.11, sink.top, sink.cx(0) + 0.11, ynf, "NF")
    ch.drop("NF", at["NF"], ynf)
    ydfs = f1.strap("DFS", 0.5, x2=f2.cx(1) + 0.15)
    sink.strap("DFS", 0.5)
    f2.strap("DFS", 0.5)
    ch.drop("F1", f1.cx(1), f1.y + wf / 2)
    ch.drop("F2", f2.cx(0), f2.y + wf / 2)

    # folding cascodes
    wf, l, _ = size("XMDC")
    w = 0.68 + l
    x = at["CG"] - 0.34 - l / 2
    c1 = nmos(d, "XMDC", x, "F1 DO", "CG1")
    c2 = nmos(d, "XMDC", mirror(x, w), "SG F2", "CG2")
    for m, side in ((c1, -1), (c2, 1)):
        yg = m.gate([0], "top")
        ch.drop(m.gates[0], m.fx(0) + l / 2, yg)
        fold, out = (0, 1) if side < 0 else (1, 0)
        ch.drop(m.cols[fold], m.cx(fold), m.y + 1.0)
        # Output jogged on Metal2 to a gap between the tail drops above.
        yj = m.y + 0.3
        xj = twin(at["out"], 0, side)
        d.via(m.cx(out), yj, "Metal1", "Metal2", m.cols[out])
        d.hwire("Metal2", m.cx(out), xj, yj, m.cols[out])
        ch.drop(m.cols[out], xj, yj, "Metal2")

    # booster mirrors, diode outermost
    wf, l, _ = size("XMB31")
    same_row("XMB31", "XMB41", "XMB32", "XMB42")
    w = 0.3 + 2 * (0.38 + l)
    x = c1.x - 0.9 - w
    b1 = Mos(d, "nmos", wf, l, 2, x, YNT - wf, "BD1 VSS CG1", "BD1")
    b2 = Mos(d, "nmos", wf, l, 2, mirror(x, w), YNT - wf, "CG2 VSS BD2", "BD2")
    for m, side in ((b1, -1), (b2, 1)):
        m.extend("VSS", down)
        yg = m.gate([0, 1], "top")
        i = 0 if side < 0 else 2
        xd = twin(at["BD"], 0, side)
        d.hwire("Metal1", min(m.cx(i) - 0.11, xd), max(m.cx(i) + 0.11, xd), yg, m.gates[0], 0.31)
        d.box("Metal1", m.cx(i) - 0.11, m.top, m.cx(i) + 0.11, yg, m.gates[0])
        ch.drop(m.gates[0], xd, yg)

    # holds on one ENB line
    wf, l, _ = size("XMH")
    w = 0.68 + l
    ycg = YNT - 0.15
    for side, cg, f, bt, m in ((-1, "CG1", "F1", "BT1", b1), (1, "CG2", "F2", "BT2", b2)):
        xf = at["hold_f"] - 0.53 - l
        xbt = at["hold_bt"] - 0.53 - l
        xcg = xf + w + 0.8
        row = []
        for name, xk, net in (("XMH", xbt, bt), ("XMH", xf, f), ("XMBL", xcg, cg)):
            cols = "VSS " + net if side < 0 else net + " VSS"
            row.append(nmos(d, name, twin(xk, w, side), cols, "ENB"))
        for k in row:
            k.extend("VSS", down)
            yen = k.gate([0], "top", line=False)
        ends = [k.fx(0) + l / 2 for k in row] + [at["enb"] if side < 0 else at["enb_right"]]
        d.hwire("Metal1", min(ends) - 0.155, max(ends) + 0.155, yen, "ENB", 0.31)
        ch.drop("ENB", ends[-1], yen)
        for k in row[:2]:
            net = k.cols[1 if side < 0 else 0]
            ch.drop(net, k.cx(k.columns(net)[0]), k.y + 0.15)

        # CG joined on Metal2
        hold, casc = row[2], (c1 if side < 0 else c2)
        xs = [m.cx(m.columns(cg)[0]), hold.cx(hold.columns(cg)[0])]
        for xk in xs:
            d.box("Via1", xk - 0.095, ycg - 0.095, xk + 0.095, ycg + 0.095)
        xg = casc.fx(0) + casc.l / 2
        d.hwire("Metal2", min(xs + [xg]) - 0.15, max(xs + [xg]) + 0.15, ycg, cg)
        d.box("Metal1", xs[1] - 0.11, hold.y - 0.2, xs[1] + 0.11, hold.top, cg)
        d.vwire("Metal2", xg, ycg, YNT + 0.43, cg)
    return ydfs


def lower_holds(d, ch, low, ydfs):
    """Lower row: holds of the centre under their nets, the drain amplifier's tail switch and holds."""
    up = YP1 + 0.5
    wf, l, _ = size("XMH")

    # centre holds under their taps
    h9 = nmos(d, "XMH", XC - 1.46, "MC VSS", "ENB", top=YN2)
    sl = nmos(d, "XMSL", XC + 0.85, "SP VSS", "ENB", top=YN2)
    dl = nmos(d, "XMDPL", XC + 2.35, "DP VSS", "ENB", top=YN2)
    row = [h9, sl, dl]
    for m in row:
        m.extend("VSS", up)
        yen = m.gate([0], "bottom")
    xs = [m.fx(0) + m.l / 2 for m in row]
    d.hwire("Metal1", min(xs) - 0.155, max(xs) + 0.155, yen, "ENB", 0.31)
    low.drop("ENB", xs[1], yen)
    d.via(h9.cx(0), h9.y + 0.15, "Metal1", "Metal3", "MC")
    d.vwire("Metal3", h9.cx(0), h9.y + 0.15, YB + 1.7, "MC")
    d.via(sl.cx(0), sl.y + 0.25, "Metal1", "Metal3", "SP")
    d.vwire("Metal3", sl.cx(0), sl.y + 0.25, YS + 0.9, "SP")
    d.via(sl.cx(0), YS + 0.9, "Metal2", "Metal3", "SP")
    ch.drop("SP", sl.cx(0), YS + 0.9, "Metal3")
    d.via(dl.cx(0), dl.y + 0.25, "Metal1", "Metal3", "DP")
    d.vwire("Metal3", dl.cx(0), dl.y + 0.25, YS - 3.6, "DP")
    d.via(dl.cx(0), YS - 3.6, "Metal2", "Metal3", "DP")
    ch.drop("DP", dl.cx(0), YS - 3.6, "Metal3")

    # MP hold
    xmp = XP0 + 0.3 + 2 * 0.88 + 0.6 + 0.6
    h8 = nmos(d, "XMH", xmp - 0.15, "MP VSS", "ENB", top=YN2)
    h8.extend("VSS", up)
    yen = h8.gate([0], "bottom", contacts=[h8.cx(0) + 0.65])
    low.drop("ENB", h8.cx(0) + 0.65, yen)
    d.via(xmp, h8.y + 0.15, "Metal1", "Metal3", "MP")
    d.vwire("Metal3", xmp, h8.y + 0.15, YB + 0.9, "MP")

    # tail switch and holds
    ds = nmos(d, "XMDS", XA - 4.2, "VSS DFS", "EN", top=YN2)
    h1 = nmos(d, "XMH", XA - 2.53, "DT VSS", "ENB", top=YN2)
    h3 = nmos(d, "XMH", XA - 0.9, "DFS VSS", "ENB", top=YN2)
    h2 = nmos(d, "XMH", XA + 1.9, "NF VSS", "ENB", top=YN2)
    for m in (ds, h1, h3, h2):
        m.extend("VSS", up)
    yen = ds.gate([0], "bottom", contacts=[ds.cx(1) - 0.65])
    low.drop("EN", ds.cx(1) - 0.65, yen)
    for m in (h1, h3, h2):
        yenb = m.gate([0], "bottom", line=False)
    xs = [m.fx(0) + l / 2 for m in (h1, h3, h2)]
    d.hwire("Metal1", min(xs) - 0.155, max(xs) + 0.155, yenb, "ENB", 0.31)
    low.drop("ENB", (h3.right + h2.x) / 2, yenb)
    for m in (ds, h3):
        xk = m.cx(m.columns("DFS")[0])
        d.via(xk, m.top - 0.15, "Metal1", "Metal3", "DFS")
        d.vwire("Metal3", xk, m.top - 0.15, ydfs, "DFS")
        d.via(xk, ydfs, "Metal2", "Metal3", "DFS")
    ch.drop("DT", h1.cx(0), h1.top - 0.15)
    d.via(h2.cx(0), h2.top - 0.15, "Metal1", "Metal3", "NF")
    d.vwire("Metal3", h2.cx(0), h2.top - 0.15, YNT + 0.43, "NF")
    d.via(h2.cx(0), YNT + 0.43, "Metal1", "Metal3", "NF")

    # SG pull-down
    dl2 = nmos(d, "XMDL", XA + 8.61, "SG SGL VSS", "ENB", fingers=2, top=YN2)
    dl2.extend("VSS", up)
    d.box("Metal1", dl2.cx(1) - 0.11, dl2.y, dl2.cx(1) + 0.11, YN2 + 0.2, "SGL")
    yenb = dl2.gate([0, 1], "bottom")
    low.drop("ENB", dl2.fx(1) + l / 2, yenb)
    d.via(dl2.cx(0), dl2.top - 0.15, "Metal1", "Metal3", "SG")
    d.vwire("Metal3", dl2.cx(0), dl2.top - 0.15, YNT - size("XMDC")[0] + 0.3, "SG")


def bias_nmos(d, ch, low, x, xvcasp, xpt):
    """Bias NMOS beyond the drain amplifier: VCN and VCX in the upper row, the current legs in the lower."""
    down, up = YP1 + 0.1, YP1 + 0.5
    cd = nmos(d, "XMCD", x, "VCN VCX", "VCN")
    cx = nmos(d, "XMCX", cd.right + 1.0, "VCX VSS", "VCN")
    cl = nmos(d, "XMCL", cx.right + 1.0, "VCN VSS", "BIAS_ENB")
    for m in (cx, cl):
        m.extend("VSS", down)
    yg = cd.gate([0], "top")
    d.hwire("Metal1", cd.cx(0) - 0.11, cd.fx(0) + cd.l / 2, yg, "VCN", 0.31)
    d.box("Metal1", cd.cx(0) - 0.11, cd.top, cd.cx(0) + 0.11, yg, "VCN")
    ch.drop("VCN", cd.cx(0) + 0.1, yg)
    yg = cx.gate([0], "top")
    ch.drop("VCN", cx.fx(0) + cx.l / 2, yg)
    yvcx = YNT - 0.3
    cd.strap("VCX", yvcx - cd.y, x2=cx.cx(0) + 0.15)
    cx.strap("VCX", yvcx - cx.y)
    ch.drop("VCX", (cd.cx(1) + cx.cx(0)) / 2, yvcx, "Metal2")
    xg = cl.cx(0) + 0.65
    yg = cl.gate([0], "top", contacts=[xg])
    ch.drop("BIAS_ENB", xg, yg)
    ch.drop("VCN", cl.cx(0), cl.top - 0.15)

    # lower row under the drops above
    ts = nmos(d, "XMTS", xpt - 0.66, "PTN PT", "BIAS_EN", top=YN2)
    tn = nmos(d, "XMTN", ts.x - 1.0 - (0.68 + size("XMTN")[1]), "VSS PTN", "NBIAS", top=YN2)
    bs = nmos(d, "XMBS", xvcasp - 0.15, "VCASP NB1", "BIAS_EN", top=YN2)
    bn = nmos(d, "XMBN", bs.right + 1.0, "NB1 VSS", "NBIAS", top=YN2)
    for m in (bn, tn):
        m.extend("VSS", up)
        yg = m.gate([0], "bottom")
        low.drop("NBIAS", m.fx(0) + m.l / 2, yg)
    for m, out in ((ts, 1), (bs, 0)):
        xg = m.cx(out) - 0.65 if out else m.cx(out) + 0.65
        yg = m.gate([0], "bottom", contacts=[xg])
        low.drop("BIAS_EN", xg, yg)
        ch.drop(m.cols[out], m.cx(out), m.y + 0.25)
    d.box("Metal1", tn.cx(1), YN2 - 0.4, ts.cx(0), YN2 - 0.1, "PTN")
    d.box("Metal1", bs.cx(1), YN2 - 0.4, bn.cx(0), YN2 - 0.1, "NB1")
    return max(cl.right, ts.right)


def passives(d, ch):
    """XCS over the source amplifier with XRS under its lower edge, XCD over the sense column, XCB by the mirrors."""
    # XRS
    _, w, l, segments = SIZES["XRS"]
    xr, yr = 10.0, YN2 - 22.0
    d.pcell("rsil", {"w": w, "l": f"{um(l) / segments:g}u", "NumberOfSegments": segments,
                     "SegmentConnection": "Serial", "SegmentSpacing": "2u"}, xr, yr)
    x_scc = xr + um(w) / 2
    x_pg = xr + (segments - 1) * 2.0 + um(w) / 2
    yh = yr - 0.2
    ch.drop("PG", x_pg, yh)

    _, w, l, _ = SIZES["XCS"]
    xc, yc = 8.1, YPT - 0.1 - um(l)
    d.pcell("cmim", {"w": w, "l": l}, xc, yc)
    d.via(x_scc, yh, "Metal1", "Metal5", "SCC")
    d.topvia(x_scc, yh, "SCC")
    d.box("TopMetal1", x_scc - 0.82, yh - 0.82, x_scc + 0.82, yc + 2.0, "SCC")
    # bottom plate onto the SX track
    xsx = 30.0
    d.via(xsx, TRACKS["SX"], "Metal4", "Metal5", "SX")
    ch.reach("SX", xsx)

    # XCD over the sense column
    _, w, l, _ = SIZES["XCD"]
    xd, yd = 50.6, TRACKS["DP"] - 9.6
    d.pcell("cmim", {"w": w, "l": l}, xd, yd)
    d.via(xd + 9.5, TRACKS["SG"], "Metal4", "Metal5", "SG")
    xt = xd + um(w) + 2.2
    d.via(xt, TRACKS["DP"], "Metal4", "Metal5", "DP")
    d.topvia(xt, TRACKS["DP"], "DP")
    d.box("TopMetal1", xd + um(w) - 2.0, TRACKS["DP"] - 0.82, xt + 0.82, TRACKS["DP"] + 0.82, "DP")
    ch.reach("DP", xt)

    # XCB beside each CG line
    _, w, l, _ = SIZES["XCB"]
    for side, net in ((-1, "CG1"), (1, "CG2")):
        xcg = XA + side * 11.42
        xb = xcg - 2.5 - um(w) if side < 0 else xcg + 2.5
        yb = YN2 - 0.6 - um(l) - 0.6
        d.pcell("cmim", {"w": w, "l": l}, xb, yb)
        ym = yb + um(l) / 2
        d.vwire("Metal3", xcg, ym, YNT + 0.43, net)
        d.via(xcg, ym, "Metal3", "Metal5", net)
        d.topvia(xcg, ym, net)
        d.box("TopMetal1", min(xcg, xb + 1.0) - 0.82, ym - 0.82, max(xcg, xb + um(w) - 1.0) + 0.82, ym + 0.82, net)
        xv = xb + um(w) / 2
        d.box("Metal5", xv - 0.5, yb + um(l), xv + 0.5, YP1 + 0.3, "VSS")
        d.via(xv, YP1 + 0.3, "Metal2", "Metal5", "VSS")


def sense_feeds(d, xcopy):
    """SP from the pass array's cascode row onto the source strap, ICOPY up to its port."""
    for x in (XC - 3.54, XC + 3.54):
        d.via(x, YB + 2.5, "Metal2", "Metal3", "SP")
        d.vwire("Metal3", x, YS + 0.9, YB + 2.5, "SP")
        d.via(x, YS + 0.9, "Metal2", "Metal3", "SP")
    xi = xcopy + 2.9
    top = YA + 6.2
    d.vwire("Metal3", xi, YB + 3.3, top, "ICOPY")
    d.pin("Metal3", xi - 0.15, top - 0.6, xi + 0.15, top, "ICOPY")


def supplies(d, ch, low, left, right):
    """Tie strips and rails, NWell, supply and input ports."""
    # VDD tie strips and rails
    for y, x1, x2 in ((YB - 1.6, 17.7, right + 0.4), (YA + 4.9, 18.0, XP0 + 50.8)):
        d.ntap(x1, y, x2, y + 0.6)
        d.box("Metal2", x1, y + 0.1, x2, y + 0.5, "VDD")
        d.cuts("Via1", x1 + 0.2, y + 0.1, x2 - 0.2, y + 0.5)
    d.box("Metal3", 18.0, YB - 1.5, 20.0, YA + 5.4, "VDD")
    for y in (YB - 1.6, YA + 4.9):
        d.cuts("Via2", 18.1, y + 0.1, 19.9, y + 0.5)
    d.pin("Metal3", 18.0, YB + 2.0, 20.0, YB + 4.0, "VDD")
    # NWell, 1.8 um from MSP's
    d.box("NWell", 17.0, YPT - 4.0 - 0.31, 48.2, YB - 0.7)
    d.box("NWell", 61.1, YPT - 4.0 - 0.31, right + 1.0, YB - 0.7)
    d.box("NWell", 17.0, YB - 1.9, XP0 + 51.2, YA + 5.8)

    # VSS tie strip and port
    d.ptap(left, YP1, right, YP1 + 0.6)
    d.box("Metal2", 0.5, YP1 + 0.1, right, YP1 + 0.5, "VSS")
    d.cuts("Via1", left + 0.2, YP1 + 0.1, right - 0.2, YP1 + 0.5)
    d.cuts("Via2", 0.6, YP1 + 0.1, 2.4, YP1 + 0.5)
    d.pin("Metal3", 0.5, YP1 - 1.0, 2.5, YP1 + 1.6, "VSS")

    # inputs on Metal3 trunks
    inputs = ((3.0, "EN"), (3.8, "ENB"), (4.6, "NBIAS"), (5.4, "VREF_G"), (6.2, "VREF_D"),
              (right + 2.0, "BIAS_EN"), (right + 2.8, "BIAS_ENB"))
    for x, net in inputs:
        ys = []
        for c in (ch, low):
            if net in c.tracks:
                c.reach(net, x)
                ys.append(c.tracks[net])
        y1, y2 = min(ys) - 0.6, max(ys) + 0.6
        d.vwire("Metal3", x, y1, y2, net)
        d.pin("Metal3", x - 0.15, y1, x + 0.15, y2, net)
        for y in ys:
            d.via(x, y, "Metal3", "Metal4", net)


def labels(d, nets):
    """Names of inner nets on the widest piece of metal of each, so that they keep them in the extraction."""
    for net in nets:
        pieces = [(b.width() * b.height(), layer, b) for layer, n, b in d.shapes
                  if n == net and layer in ("Metal1", "Metal2", "Metal3", "Metal4")]
        if not pieces:
            raise ValueError(f"no metal of {net} to label")
        _, layer, b = max(pieces, key=lambda p: p[0])
        d.label(layer, b.center().x, b.center().y, net)


def main():
    SIZES.check()
    d = Drawing("pb_pdet")
    ch = Channel(d, TRACKS)
    low = Channel(d, LOW_TRACKS)
    xcopy, xvcasp = pass_array(d)
    sense(d, ch)
    xsxd = source_pmos(d, ch)
    xbias, at = drain_pmos(d, ch)
    right, xv, xpt = bias_pmos(d, ch, xbias, xvcasp)
    source_nmos(d, ch, low, xsxd)
    ydfs = drain_nmos(d, ch, low, at)
    lower_holds(d, ch, low, ydfs)
    right = max(right, bias_nmos(d, ch, low, xbias + 0.1, xv, xpt))
    passives(d, ch)
    sense_feeds(d, xcopy)
    supplies(d, ch, low, 9.6, right)
    ch.close()
    low.close()
    labels(d, ["SP", "DP", "PG", "MP", "MC", "VCASP", "VCN", "VCX", "PT", "SX", "SXD", "ST", "SG", "DO",
               "F1", "F2", "CG1", "CG2", "DTS", "DT", "BT1", "BT2", "BD1", "BD2", "NF", "DFS", "DM1", "DM2",
               "PGN", "PGS", "STS", "NB1", "PTN", "SGL", "SCC"])
    d.write(OUT)


if __name__ == "__main__":
    main()
