"""Hand-placed layout of pb_core from the kit's PCells, written to build/layout/pb_core.gds."""

import os

from layout.drawing import ROOT, Drawing, Mos, Sizes, strap_ohms, um

# Device sizes, as in spice/pb_core.spice and spice/pb_opamp.spice
# name: (kind, total w, l, fingers drawn), for XRZ segments drawn
SIZES = Sizes("pb_core", ("pb_core.spice", "pb_opamp.spice"), {
    "XMS": ("nmos", "12u", "0.13u", 12),
    "XMC": ("nmos", "96u", "1u", 12),
    "XMPD": ("pmos", "16u", "0.5u", 4),
    "XMPC": ("pmos", "16u", "0.5u", 4),
    "XMR1": ("nmos", "0.75u", "0.13u", 1),
    "XMR2": ("nmos", "2u", "0.13u", 1),
    "XMR3": ("pmos", "3u", "0.5u", 1),
    "XMU1": ("pmos", "0.5u", "0.13u", 1),
    "XMU2": ("pmos", "0.5u", "0.13u", 1),
    "XMB1": ("nmos", "2u", "2u", 1),
    "XMB2": ("nmos", "2u", "0.13u", 1),
    "XMB3": ("pmos", "8u", "2u", 4),
    "XMB4": ("pmos", "0.5u", "0.13u", 1),
    "XMB5": ("pmos", "4u", "2u", 2),
    "XMB6": ("nmos", "0.5u", "6u", 1),
    "XMB7": ("nmos", "0.5u", "0.13u", 1),
    "XMT": ("pmos", "4u", "2u", 2),
    "XM1": ("pmos", "8u", "2u", 2),
    "XM2": ("pmos", "8u", "2u", 2),
    "XM3": ("nmos", "2u", "4u", 2),  # two fingers each for the ABBA row, LVS merges them
    "XM4": ("nmos", "2u", "4u", 2),
    "XM5": ("nmos", "16u", "4u", 8),
    "XM5C": ("nmos", "8u", "1u", 2),
    "XM6": ("pmos", "16u", "2u", 8),
    "XM7": ("nmos", "0.5u", "0.13u", 1),
    "XCC": ("cmim", "30u", "30u", 1),
    "XRZ": ("rsil", "0.5u", "500u", 16),
}, families=("XMPD", "XMPC"))

OUT = os.path.join(ROOT, "build", "layout", "pb_core.gds")

# Left routing zone, Metal3 verticals
TRUNK = {"EN": 6.0, "ENB": 6.8, "NBIAS": 7.6, "VREF_G": 8.4, "VREF_D": 9.2, "D": 12.6, "VCASP": 13.4}
VSS_TRUNK = (0.5, 2.5)
VDD_TRUNK = (3.0, 5.0)
X0 = 14.0

size = SIZES.finger
same_row = SIZES.same_row


def sense_stack(d):
    """MS under MC with a shared X strap, the VCASP replica beside them."""
    wf, l, ng = size("XMS")
    xmc = X0
    wfc, lc, ngc = size("XMC")
    mc_width = 0.3 + ngc * (0.38 + lc)
    ms_width = 0.3 + (ng + 2) * (0.38 + l)
    ms_x = xmc + (mc_width - ms_width) / 2

    # VSS strap and substrate tie under it
    d.box("Metal2", VSS_TRUNK[0], 0.4, ms_x + ms_width + 0.4, 2.2, "VSS")
    d.ptap(1.0, 0.9, ms_x + ms_width + 0.4, 1.5)
    d.cuts("Via1", 1.2, 1.0, ms_x + ms_width + 0.2, 1.4)

    # MS, one dummy finger at each end, gate to VSS
    cols = ["VSS"] + ["VSS" if i % 2 else "X" for i in range(1, ng + 2)] + ["VSS"]
    ms = Mos(d, "nmos", wf, l, ng + 2, ms_x, 3.2, cols, ["VSS"] + ["VREF_G"] * ng + ["VSS"])
    yg = ms.gate(list(range(1, ng + 1)), "bottom")
    for f, (a, b) in ((0, (0, 1)), (ng + 1, (ng + 1, ng + 2))):
        ms.gate([f], "top")
        d.box("Metal1", ms.cx(a) - 0.11, ms.top, ms.cx(b) + 0.11, ms.top + 0.585, "VSS")
    ms.column_strips("VSS", 2.2, ms.top)
    ms.column_strips("X", ms.y, 5.2)

    # replica and its power-down switch
    wf1, l1, _ = size("XMR1")
    r1 = Mos(d, "nmos", wf1, l1, 1, xmc + 2.3, 3.2, "R1 VSS", "VREF_G")
    r1.gate([0], "bottom")
    r1.column_strips("VSS", 2.2, r1.top)
    wf2, l2, _ = size("XMR2")
    r2 = Mos(d, "nmos", wf2, l2, 1, xmc - 2.5, 3.2, "VCASP R1", "EN")
    yen = r2.gate([0], "top")
    d.hwire("Metal1", 15.35, ms.fx(1), yg, "VREF_G", 0.31)
    d.via(15.5, yg, "Metal1", "Metal4", "VREF_G")
    d.hwire("Metal4", TRUNK["VREF_G"], 15.5, yg, "VREF_G")
    r2.strap("R1", r1.wf / 2, x2=r1.cx(0) + 0.15)
    r1.strap("R1", r1.wf / 2)
    r2.strap("VCASP", 1.4, x2=TRUNK["VCASP"] + 0.2)
    d.via(TRUNK["VCASP"], 3.2 + 1.4, "Metal2", "Metal3", "VCASP")
    xen = r2.fx(0) + l2 / 2
    d.via(xen, yen, "Metal1", "Metal4", "EN")
    d.hwire("Metal4", TRUNK["EN"], xen, yen, "EN")

    # X strap shared by the MS drains and the MC sources
    d.box("Metal2", xmc, 5.2, xmc + mc_width, 7.2, "X")

    # MC, X columns down into the strap, D columns up to their own
    cols = ["D" if i % 2 else "X" for i in range(ngc + 1)]
    mc = Mos(d, "nmos", wfc, lc, ngc, xmc, 8.2, cols, "GC")
    ygc = mc.gate(list(range(ngc)), "bottom")
    d.hwire("Metal1", mc.fx(ngc - 1), 33.4, ygc, "GC", 0.31)
    d.via(33.2, ygc, "Metal1", "Metal3", "GC")
    mc.column_strips("X", 5.2, mc.y + wfc / 2 - 0.2, mc.y, mc.y + wfc / 2 - 0.2)
    mc.column_strips("D", mc.y + wfc / 2 + 0.2, 17.7, mc.y + wfc / 2 + 0.2, mc.top)
    d.box("Metal2", TRUNK["D"] - 0.2, 16.7, xmc + mc_width, 17.7, "D")
    d.via(TRUNK["D"], 17.2, "Metal2", "Metal3", "D")

    # X up to the op-amp's inverting input
    d.via(29.0, 6.2, "Metal2", "Metal3", "X")
    d.vwire("Metal3", 29.0, 6.2, 38.6, "X")
    d.via(29.0, 38.6, "Metal3", "Metal4", "X")

    # Strap resistance, sheet resistance times squares along the columns' span
    src = strap_ohms(ms.cx(ng + 2) - ms.cx(0), 2.2 - 0.4)
    drn = strap_ohms(ms.cx(ng) - ms.cx(2), 7.2 - 5.2)
    run = strap_ohms(ms.cx(0) - VSS_TRUNK[1], 2.2 - 0.4)
    print(f"MS source strap {src:.3f} ohm across the fingers, {run:.3f} ohm on to the VSS trunk")
    print(f"MS drain strap {drn:.3f} ohm across the fingers")


def opamp_nmos(d):
    """Op-amp NMOS row, tops under the substrate tie at 46.4 um."""
    top = 45.8
    d.ptap(X0, 46.4, 76.0, 47.0)
    d.box("Metal1", VSS_TRUNK[0], 46.42, X0 + 0.1, 46.98, "VSS")
    d.ptap(X0, 38.6, 32.2, 39.2)
    d.box("Metal1", VSS_TRUNK[0], 38.62, X0 + 0.1, 39.18, "VSS")

    # XM5 in two rows of four fingers facing each other across one gate line
    wf, l, ng = size("XM5")
    upper = Mos(d, "nmos", wf, l, ng // 2, X0, top - wf, "VSS N5 VSS N5 VSS", "N1")
    lower = Mos(d, "nmos", wf, l, ng // 2, X0, upper.y - 1.24 - wf, "VSS N5 VSS N5 VSS", "N1")
    yn1 = upper.gate(list(range(ng // 2)), "bottom")
    lower.gate(list(range(ng // 2)), "top")
    d.box("Metal1", upper.fx(0) + l / 2 - 0.155, lower.top + 0.275, 30.2, upper.y - 0.275, "N1")
    upper.extend("VSS", 46.5)
    lower.extend("VSS", 39.1)
    yn5a = upper.strap("N5", 1.0, x2=32.6)
    yn5b = lower.strap("N5", 1.0, x2=32.6)
    d.via(30.0, yn1, "Metal1", "Metal3", "N1")
    d.vwire("Metal3", 30.0, 40.0, yn1, "N1")
    d.via(30.0, 40.0, "Metal3", "Metal4", "N1")
    d.hwire("Metal4", 30.0, 65.0, 40.0, "N1")

    # cascode of the output stage and the disable pull-down
    wf, l, ng = size("XM5C")
    casc = Mos(d, "nmos", wf, l, ng, 33.5, top - wf, "N5 GC N5", "VCN")
    yvcn = casc.gate([0, 1], "bottom")
    d.hwire("Metal1", casc.fx(1), 38.75, yvcn, "VCN", 0.31)
    yn5c = casc.strap("N5", 1.0, x1=32.2)
    d.vwire("Metal3", 32.4, yn5b, yn5a, "N5")
    for y in (yn5a, yn5b, yn5c):
        d.via(32.4, y, "Metal2", "Metal3", "N5")
    wf, l, _ = size("XM7")
    pull = Mos(d, "nmos", wf, l, 1, 37.3, top - 0.75, "GC VSS", "ENB")
    yout = casc.strap("GC", 3.5, x1=33.0, x2=pull.cx(0) + 0.2)
    pull.strap("GC", 0.25)
    pull.extend("VSS", 46.5)
    yenb = pull.gate([0], "bottom")
    d.via(pull.fx(0) + l / 2, yenb, "Metal1", "Metal4", "ENB")

    # cascode bias diode and its disable switch
    wf, l, _ = size("XMB6")
    diode = Mos(d, "nmos", wf, l, 1, 39.0, top - wf, "VCN VSS", "VCN")
    yd = diode.gate([0], "bottom")
    d.box("Metal1", diode.cx(0) - 0.11, yd - 0.155, diode.cx(0) + 0.11, diode.y, "VCN")
    d.hwire("Metal1", diode.cx(0) - 0.11, diode.fx(0) + l / 2, yd, "VCN", 0.31)
    diode.extend("VSS", 46.5)
    wf, l, _ = size("XMB7")
    off = Mos(d, "nmos", wf, l, 1, 46.6, top - wf, "VCN VSS", "ENB")
    off.extend("VSS", 46.5)
    yenb2 = off.gate([0], "bottom")
    d.via(off.fx(0) + l / 2, yenb2, "Metal1", "Metal4", "ENB")
    d.hwire("Metal4", TRUNK["ENB"], off.fx(0) + l / 2, yenb, "ENB")
    yv = off.strap("VCN", 0.25, x1=38.4)
    diode.strap("VCN", 0.25)
    d.via(38.6, yvcn, "Metal1", "Metal3", "VCN")
    d.vwire("Metal3", 38.6, yvcn, yv, "VCN")
    d.via(38.6, yv, "Metal2", "Metal3", "VCN")
    d.via(44.95, yv, "Metal2", "Metal3", "VCN")
    d.vwire("Metal3", 44.95, yv, 52.4, "VCN")

    # bias leg, 1/16 of the IREF diode over its disable switch
    wf, l, _ = size("XMB1")
    leg = Mos(d, "nmos", wf, l, 1, 48.6, top - wf, "PB SB", "NBIAS")
    ynb = leg.gate([0], "bottom")
    d.via(leg.fx(0) + l / 2, ynb, "Metal1", "Metal4", "NBIAS")
    d.hwire("Metal4", TRUNK["NBIAS"], leg.fx(0) + l / 2, ynb, "NBIAS")
    wf, l, _ = size("XMB2")
    sw = Mos(d, "nmos", wf, l, 1, 52.3, top - wf, "SB VSS", "EN")
    sw.extend("VSS", 46.5)
    leg.strap("SB", 0.5, x2=sw.cx(0) + 0.2)
    sw.strap("SB", 0.5)
    yen = sw.gate([0], "bottom")
    xen = sw.fx(0) + l / 2
    d.via(xen, yen, "Metal1", "Metal3", "EN")
    d.vwire("Metal3", xen, 42.4, yen, "EN")
    d.via(xen, 42.4, "Metal3", "Metal4", "EN")
    d.hwire("Metal4", TRUNK["EN"], xen, 42.4, "EN")
    ypb = leg.strap("PB", 1.5)
    d.via(leg.cx(0), ypb, "Metal2", "Metal3", "PB")
    d.vwire("Metal3", leg.cx(0), ypb, 50.97, "PB")

    # first-stage mirror load, common centroid ABBA, XM3 outside and XM4 inside
    same_row("XM3", "XM4")
    wf, l, ng = size("XM3")
    load = Mos(d, "nmos", wf, l, 2 * ng, 56.0, top - wf, "N2 VSS N1 VSS N2", "N2")
    yn2 = load.gate([0, 1, 2, 3], "bottom")
    d.hwire("Metal1", load.cx(0) - 0.11, load.cx(4) + 0.11, yn2, "N2", 0.31)
    for c in (0, 4):
        d.box("Metal1", load.cx(c) - 0.11, yn2, load.cx(c) + 0.11, load.y, "N2")
    load.extend("VSS", 46.5)
    yn1l = load.strap("N1", 0.5, x2=65.2)
    d.via(65.0, yn1l, "Metal2", "Metal3", "N1")
    d.via(65.0, 40.0, "Metal3", "Metal4", "N1")
    d.vwire("Metal3", 65.0, 40.0, 50.2, "N1")
    d.via(70.51, yn2, "Metal1", "Metal3", "N2")
    d.vwire("Metal3", 70.51, yn2, 51.4, "N2")
    return yout


def opamp_pmos(d):
    """Row of PMOS under the mirror, tops at 53.4 um."""
    top = 53.4
    # power-down pull-up of D
    wf, l, _ = size("XMU1")
    u1 = Mos(d, "pmos", wf, l, 1, X0, top - wf, "D VDD", "EN")
    u1.extend("VDD", 54.5)
    u1.strap("D", wf / 2, x1=TRUNK["D"] - 0.2)
    d.via(TRUNK["D"], u1.y + wf / 2, "Metal2", "Metal3", "D")
    yen = u1.gate([0], "bottom")

    # VCASP diode
    wf, l, _ = size("XMR3")
    r3 = Mos(d, "pmos", wf, l, 1, 15.6, top - wf, "VCASP VDD", "VCASP")
    r3.extend("VDD", 54.5)
    yg = r3.gate([0], "bottom")
    d.hwire("Metal1", TRUNK["VCASP"] - 0.15, r3.fx(0) + l / 2, yg, "VCASP", 0.31)
    d.via(TRUNK["VCASP"], yg, "Metal1", "Metal3", "VCASP")
    r3.strap("VCASP", 0.6, x1=TRUNK["VCASP"] - 0.2)
    d.via(TRUNK["VCASP"], r3.y + 0.6, "Metal2", "Metal3", "VCASP")

    # power-down pull-up of VCASP, then PB's
    wf, l, _ = size("XMU2")
    u2 = Mos(d, "pmos", wf, l, 1, 17.6, top - wf, "VCASP VDD", "EN")
    u2.extend("VDD", 54.5)
    u2.strap("VCASP", wf / 2, x1=r3.cx(0) - 0.2)
    r3.strap("VCASP", r3.wf - wf / 2, cols=[0])
    u2.gate([0], "bottom")
    wf, l, _ = size("XMB4")
    b4 = Mos(d, "pmos", wf, l, 1, 19.2, top - wf, "VDD PB", "EN")
    b4.extend("VDD", 54.5)
    b4.gate([0], "bottom", line=False)
    x1, x2, x3 = u1.fx(0) + 0.065, u2.fx(0) + 0.065, b4.fx(0) + 0.065
    d.hwire("Metal1", x2 - 0.155, x3 + 0.155, yen, "EN", 0.31)
    d.via(x1, yen, "Metal1", "Metal4", "EN")
    d.via(x2, yen, "Metal1", "Metal2", "EN")
    d.hwire("Metal2", x1, x2, yen, "EN")
    d.hwire("Metal4", TRUNK["EN"], x1, yen, "EN")
    b4.strap("PB", wf / 2, x2=20.6)

    # PB-gated row: XM6, XMB5, XMB3 and XMT share one diffusion, a dummy at each end
    same_row("XM6", "XMB5", "XMB3", "XMT")
    wf, l, _ = size("XMB3")
    fingers = ["VDD"]
    for name in ("XM6", "XMB5", "XMB3", "XMT"):
        fingers += [name] * size(name)[2]
    fingers += ["VDD"]
    drains = {"XM6": "GC", "XMB5": "VCN", "XMB3": "PB", "XMT": "TAIL"}
    cols = ["VDD"] + [drains[fingers[i]] if i % 2 == 0 else "VDD" for i in range(1, len(fingers))] + ["VDD"]
    row = Mos(d, "pmos", wf, l, len(fingers), 21.0, top - wf, cols,
              ["VDD"] + ["PB"] * (len(fingers) - 2) + ["VDD"])
    ypb = row.gate(list(range(1, len(fingers) - 1)), "bottom")
    d.hwire("Metal1", 20.25, row.fx(1) + l / 2, ypb, "PB", 0.31)
    n = len(fingers)
    for f, (a, b) in ((0, (0, 1)), (n - 1, (n - 1, n))):
        yt = row.gate([f], "top")
        d.box("Metal1", row.cx(a) - 0.11, yt - 0.155, row.cx(b) + 0.11, yt + 0.155, "VDD")
    row.extend("VDD", 54.5)
    ys = row.strap("GC", 1.0)
    row.strap("VCN", 1.0)
    row.strap("PB", 1.0)
    d.vwire("Metal2", 20.4, ypb, b4.y + b4.wf / 2 + 0.15, "PB")
    d.via(20.4, ypb, "Metal1", "Metal2", "PB")
    xd = row.cx(13)
    d.vwire("Metal2", xd, ypb, ys, "PB")
    d.via(xd, ypb, "Metal1", "Metal2", "PB")
    d.via(48.75, ypb, "Metal1", "Metal3", "PB")
    d.via(44.95, ys, "Metal2", "Metal3", "VCN")

    # input pair, common centroid ABBA: XM1 outside, XM2 inside, sharing TAIL
    same_row("XM1", "XM2")
    wf, l, ng = size("XM1")
    pair = Mos(d, "pmos", wf, l, 2 * ng, 65.6, top - wf, "N1 TAIL N2 TAIL N1",
               ["VREF_D", "X", "X", "VREF_D"])
    yx = pair.gate([1, 2], "bottom")
    pair.gate([0], "top", line=False)
    ytop = pair.gate([3], "top", line=False)
    xa, xb = pair.fx(0) + l / 2, pair.fx(3) + l / 2
    d.hwire("Metal1", xa - 0.155, xb + 0.155, ytop, "VREF_D", 0.31)
    d.via(xa, ytop, "Metal1", "Metal4", "VREF_D")
    d.hwire("Metal4", TRUNK["VREF_D"], xa, ytop, "VREF_D")
    pair.strap("N1", 0.8, x1=64.8)
    d.via(65.0, pair.y + 0.8, "Metal2", "Metal3", "N1")
    pair.strap("N2", 2.0)
    d.via(70.51, pair.y + 2.0, "Metal2", "Metal3", "N2")
    row.strap("TAIL", 1.0, x2=pair.cx(3) + 0.2)
    pair.strap("TAIL", ys - pair.y)
    xx = pair.fx(1) + l / 2
    d.via(xx, yx, "Metal1", "Metal3", "X")
    d.vwire("Metal3", xx, 38.6, yx, "X")
    d.via(xx, 38.6, "Metal3", "Metal4", "X")
    d.hwire("Metal4", 29.0, xx, 38.6, "X")
    return ys


def mirror(d):
    """Detector mirror, diode row over cascode row, copy pair in the centre."""
    same_row("XMPD", "XMPC")
    wf, l, ng = size("XMPD")
    ya, yb = 61.6, 56.0
    pitch = 0.3 + ng * (0.38 + l) + 0.6
    names = [str(i) for i in range(1, 9)] + ["0"] + [str(i) for i in range(9, 17)]
    first = X0 + 0.3 + 2 * (0.38 + l) + 0.6
    units = []
    for k, name in enumerate(names):
        x = first + k * pitch
        copy = name == "0"
        s, dr, out = ("S0", "S0", "ICOPY") if copy else ("S1", "S1", "D")
        a = Mos(d, "pmos", wf, l, ng, x, ya, f"VDD {dr} VDD {dr} VDD", "D")
        b = Mos(d, "pmos", wf, l, ng, x, yb, f"{s} {out} {s} {out} {s}", "VCASP")
        a.extend("VDD", 66.6)
        a.gate(list(range(ng)), "bottom")
        b.gate(list(range(ng)), "bottom")
        if copy:
            # strap carried left to the Metal3 link at x + 0.6, clear of the columns
            a.strap("S0", 2.0, x1=x + 0.4)
            b.strap("S0", 1.7)
            b.strap("ICOPY", 3.3)
            d.via(x + 0.6, yb + 1.7, "Metal2", "Metal3", "S0")
            d.via(x + 0.6, ya + 2.0, "Metal2", "Metal3", "S0")
            d.vwire("Metal3", x + 0.6, yb + 1.7, ya + 2.0, "S0")
            d.via(x + 2.9, yb + 3.3, "Metal2", "Metal3", "ICOPY")
            d.vwire("Metal3", x + 2.9, yb + 3.3, 68.0, "ICOPY")
            d.pin("Metal3", x + 2.75, 67.4, x + 3.05, 68.0, "ICOPY")
        else:
            a.strap("S1", 0.9)
            b.strap("S1", 0.9)
            b.strap("D", 2.5)
            d.via(x + 0.6, yb + 0.9, "Metal2", "Metal3", "S1")
            d.via(x + 0.6, ya + 0.9, "Metal2", "Metal3", "S1")
            d.vwire("Metal3", x + 0.6, yb + 0.9, ya + 0.9, "S1")
            d.via(x + 2.9, yb + 2.5, "Metal2", "Metal3", "D")
            d.via(x + 2.9, ya - 0.43, "Metal1", "Metal3", "D")
            d.vwire("Metal3", x + 2.9, yb + 2.5, ya - 0.43, "D")
        units.append((a, b))
    left, right = units[0][0], units[-1][0]
    xl, xr = left.fx(0) + l / 2 - 0.155, right.fx(ng - 1) + l / 2 + 0.155
    d.hwire("Metal1", xl, xr, ya - 0.43, "D", 0.31)
    d.hwire("Metal1", xl, xr, yb - 0.43, "VCASP", 0.31)
    d.hwire("Metal2", left.x, right.right, ya + 0.9, "S1")
    d.hwire("Metal2", left.x, right.right, yb + 0.9, "S1")
    d.hwire("Metal2", TRUNK["D"] - 0.2, right.right, yb + 2.5, "D")
    d.via(TRUNK["D"], yb + 2.5, "Metal2", "Metal3", "D")
    d.vwire("Metal3", TRUNK["D"], 17.2, yb + 2.5, "D")
    xv = left.fx(0) + l / 2
    d.via(xv, yb - 0.43, "Metal1", "Metal2", "VCASP")
    d.hwire("Metal2", TRUNK["VCASP"] - 0.2, xv, yb - 0.43, "VCASP")
    d.via(TRUNK["VCASP"], yb - 0.43, "Metal2", "Metal3", "VCASP")
    d.vwire("Metal3", TRUNK["VCASP"], 3.2 + 1.4, yb - 0.43, "VCASP")

    # pSD over each whole row, since the unit gaps are below the pSD spacing
    end = units[-1][0].right + 0.6 + 0.3 + 2 * (0.38 + l)
    for y in (ya, yb):
        d.box("pSD", X0 - 0.18, y - 0.3, end + 0.18, y + wf + 0.3)

    # dummies at both ends of both rows, every terminal on VDD
    for x in (X0, units[-1][0].right + 0.6):
        a = Mos(d, "pmos", wf, l, 2, x, ya, "VDD VDD VDD", "VDD")
        yt = a.gate([0, 1], "top")
        d.box("Metal1", a.cx(0) - 0.11, yt - 0.155, a.cx(2) + 0.11, yt + 0.155, "VDD")
        a.extend("VDD", 66.6)
        b = Mos(d, "pmos", wf, l, 2, x, yb, "VDD VDD VDD", "VDD")
        yt = b.gate([0, 1], "bottom")
        d.box("Metal1", b.cx(0) - 0.11, yt - 0.155, b.cx(2) + 0.11, yt + 0.155, "VDD")
        b.extend("VDD", 54.9)
    return end


def passives(d, x_gc):
    """Miller capacitor and zero resistor along the bottom right."""
    _, w, l, segments = SIZES["XRZ"]
    piece = f"{um(l) / segments:g}u"
    xr, yr = 70.0, 2.0
    d.pcell("rsil", {"w": w, "l": piece, "NumberOfSegments": segments,
                     "SegmentConnection": "Serial", "SegmentSpacing": "2u"}, xr, yr)
    x_out = xr + um(w) / 2
    x_cc = xr + (segments - 1) * 2.0 + um(w) / 2
    yh = yr - 0.2
    d.via(x_out, yh, "Metal1", "Metal4", "GC")
    d.hwire("Metal4", x_gc, x_out, yh, "GC")
    d.via(x_gc, yh, "Metal3", "Metal4", "GC")
    d.via(x_cc, yh, "Metal1", "Metal5", "CC")

    _, w, l, _ = SIZES["XCC"]
    xc, yc = 36.0, 4.0
    d.pcell("cmim", {"w": w, "l": l}, xc, yc)
    # top plate to the resistor on TopMetal1
    d.topvia(x_cc, yh, "CC")
    d.box("TopMetal1", 60.0, yh - 0.82, x_cc + 0.82, yh + 0.82, "CC")
    d.box("TopMetal1", 60.0, yh - 0.82, 62.0, yc + 1.0, "CC")
    # bottom plate up to N1
    d.box("Metal5", 49.5, yc + um(l) + 0.5, 50.5, 40.2, "N1")
    d.via(50.0, 40.0, "Metal4", "Metal5", "N1")


def supplies(d, right):
    """Tie strips to the supply trunks, NWell over the PMOS rows, ports."""
    d.box("NWell", X0 - 1.0, 47.7, right + 1.0, 67.6)
    for y in (54.4, 66.5):
        d.ntap(X0 - 0.4, y, right + 0.4, y + 0.6)
        d.box("Metal2", VDD_TRUNK[0], y + 0.1, right + 0.4, y + 0.5, "VDD")
        d.cuts("Via1", X0, y + 0.1, right + 0.2, y + 0.5)
        d.box("Metal1", VDD_TRUNK[0], y + 0.02, X0, y + 0.58, "VDD")
        d.cuts("Via2", VDD_TRUNK[0] + 0.1, y + 0.1, VDD_TRUNK[1] - 0.1, y + 0.5)
    d.box("Metal3", VDD_TRUNK[0], 54.4, VDD_TRUNK[1], 67.1, "VDD")
    d.box("Metal3", VSS_TRUNK[0], 0.4, VSS_TRUNK[1], 47.0, "VSS")
    d.cuts("Via2", VSS_TRUNK[0] + 0.1, 0.5, VSS_TRUNK[1] - 0.1, 2.1)
    for y in (38.9, 46.7):
        d.box("Metal2", VSS_TRUNK[0], y - 0.25, VSS_TRUNK[1], y + 0.25, "VSS")
        d.cuts("Via1", VSS_TRUNK[0] + 0.1, y - 0.2, VSS_TRUNK[1] - 0.1, y + 0.2)
        d.cuts("Via2", VSS_TRUNK[0] + 0.1, y - 0.2, VSS_TRUNK[1] - 0.1, y + 0.2)
    d.pin("Metal3", VDD_TRUNK[0], 60.0, VDD_TRUNK[1], 62.0, "VDD")
    d.pin("Metal3", VSS_TRUNK[0], 20.0, VSS_TRUNK[1], 22.0, "VSS")

    # input trunks, each from its lowest to its highest branch
    spans = {"EN": (5.63, 52.47), "ENB": (44.0, 45.0), "NBIAS": (43.0, 44.0),
             "VREF_G": (2.77, 4.0), "VREF_D": (53.0, 54.0)}
    for net, (y1, y2) in spans.items():
        x = TRUNK[net]
        d.vwire("Metal3", x, y1 - 0.2, y2 + 0.2, net)
        d.pin("Metal3", x - 0.15, y1 - 0.2, x + 0.15, y2 + 0.2, net)
    for net, y in (("EN", 5.63), ("EN", 42.4), ("EN", 52.47), ("ENB", 44.62), ("NBIAS", 43.37),
                   ("VREF_G", 2.77), ("VREF_D", 53.83)):
        d.via(TRUNK[net], y, "Metal3", "Metal4", net)


def main():
    SIZES.check()
    d = Drawing("pb_core")
    sense_stack(d)
    opamp_nmos(d)
    y_out = opamp_pmos(d)
    right = mirror(d)
    d.vwire("Metal3", 33.2, 1.8, y_out, "GC")
    for y in (45.3, y_out):
        d.via(33.2, y, "Metal2", "Metal3", "GC")
    passives(d, 33.2)
    supplies(d, right)
    d.write(OUT)


if __name__ == "__main__":
    main()
