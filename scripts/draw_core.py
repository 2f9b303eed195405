"""Draw ap_core (both all-pass sections, four DDCC+) with the kit's PCells.

    python3 scripts/draw_core.py [build/layout/ap_core.gds]

Each block is rows of devices. Every pin rises on Metal3 to a Metal4 track of
its net in the channel above its row; nets in several channels are joined by
Metal5 trunks at the block's right side, and a port is the right end of its
track in the top channel, which the level above reaches. Each row group sits
on a tie strip: p+ to the substrate under nMOS (LU.b), n+ to the well under
pMOS.
"""
import math
import os
import sys

import klayout.db as db

# device sizes, as in cells/ddcc_plus.sp and cells/ap_section.sp:
# name: (n or p, "d g s", w um, l um, units[, ng]); a device of several units
# is drawn as separate parallel units, w/units each; fingers as the cell's ng
# gives them, else at most WF_MAX wide
DDCC = {
    "MB0": ("n", "PBI NB VSS", 1, 2, 1),
    "MB1": ("p", "PBI PBI VDDA", 24, 1, 1, 4),
    "MB2": ("n", "VCP NB VSS", 1, 8, 1),
    "MB3": ("p", "VCP VCP VDDA", 1.5, 4, 1),
    "MB4": ("p", "VCN PBI VDDA", 6, 1, 1),
    "MB5": ("n", "VCN VCN VSS", 0.4, 2, 1),
    "TA": ("p", "CA PBI VDDA", 24, 1, 1, 4),
    "TB": ("p", "CB PBI VDDA", 24, 1, 1, 4),
    "A1": ("p", "D Y1 CA", 40, 1, 2, 4),
    "A2": ("p", "N Y2 CA", 40, 1, 2, 4),
    "B1": ("p", "D Y3 CB", 40, 1, 2, 4),
    "B2": ("p", "N XFB CB", 40, 1, 2, 4),
    "MDC": ("n", "D VCN DB", 8, 0.5, 1),
    "MD": ("n", "DB D VSS", 32, 2, 1, 4),
    "MNC": ("n", "N VCN NBT", 8, 0.5, 1),
    "MN": ("n", "NBT D VSS", 32, 2, 1, 4),
    "M5": ("n", "G N VSS", 40, 2, 1, 5),
    "L5": ("p", "G PBI VDDA", 48, 1, 1, 8),
    "MX": ("p", "DX G VDDA", 10, 0.5, 1),
    "MXC": ("p", "X VCP DX", 10, 0.5, 1),
    "MZ": ("p", "DZ G VDDA", 10, 0.5, 1),
    "MZC": ("p", "Z VCP DZ", 10, 0.5, 1),
    "dA": ("p", "CA CA CA", 10, 1, 1),
    "dB": ("p", "CB CB CB", 10, 1, 1),
}
DDCC_CC = ("CCN G", 22)             # cap_cmim top bottom, side um
DDCC_RZ = ("N CCN", 0.5, 50)        # rppd ends, w, l um (total)
SECTION = {
    "Mc": ("n", "DC VU VSS", 40, 1, 2),
    "Mu": ("n", "MU VU VSS", 40, 1, 2),
    "Mx": ("n", "DX XA VSS", 40, 1, 2),
    "Me1": ("n", "DB XB VSS", 40, 1, 2),
    "Me2": ("n", "DB XB VSS", 40, 1, 2),
    "Mf1": ("n", "DF VF2 VSS", 40, 1, 2),
    "Mf2": ("n", "DF VF2 VSS", 40, 1, 2),
    "Kc": ("n", "IN VQ DC", 40, 0.5, 1),
    "Ku": ("n", "OUT VQ MU", 40, 0.5, 1),
    "Kx": ("n", "XAD VQ DX", 40, 0.5, 1),
    "Ke1": ("n", "XBD VQ DB", 40, 0.5, 1),
    "Ke2": ("n", "XBD VQ DB", 40, 0.5, 1),
    "Kf1": ("n", "IF2 VQ DF", 40, 0.5, 1),
    "Kf2": ("n", "IF2 VQ DF", 40, 0.5, 1),
    "Fc": ("n", "VDDA IN LC", 1, 2, 1),
    "Sc": ("n", "LC VF2 VSS", 40, 1, 1),
    "Fx": ("n", "VDDA XAD LX", 1, 2, 1),
    "Sx": ("n", "LX VF2 VSS", 40, 1, 1),
    "Fe": ("n", "VDDA XBD LE", 1, 2, 1),
    "Se": ("n", "LE VF2 VSS", 40, 1, 1),
    "Ff": ("n", "VDDA IF2 VF2", 1, 2, 1),
    "Sf": ("n", "VF2 VF2 VSS", 40, 1, 1),
    "Mbi": ("n", "IFC IF VSS", 10, 16, 1),
    "Mci": ("n", "IF IF IFC", 80, 0.5, 1, 8),
    "Mbo": ("n", "SC IF VSS", 10, 16, 1),
    "Mco": ("n", "VC IF SC", 80, 0.5, 1, 8),
    "Msw": ("n", "VC CLAMP VQ", 2, 0.13, 1),
    "dE": ("n", "VSS VSS VSS", 20, 1, 1),
}
SECTION_C = ("VC VSS", 88)
SECTION_CX = ("XAD XA", 40)         # bootstrap caps, conveyor A
SECTION_CE = ("XBD XB", 30)         # and B
SECTION_CC = ("IN VU", 30)          # and the compressor's lift
SECTION_CF = ("IF2 VF2", 30)        # and VF2's
SECTION_RL = {"rc": "LC VU", "rx": "LX XA", "re": "LE XB"}   # the lifts' rhigh to the gates
DDCC_PORTS = "Y1 Y2 Y3 X XFB Z VDDA VSS NB"
SECTION_PORTS = "IN OUT VDDA VSS IF IF2 VQ VQA CLAMP NB VU"
CORE_PORTS = "YIN S1 A VDDA VSS IFA IF2A IFB IF2B VQ1 VQ2 VQA1 VQA2 CLAMP NB VU1 VU2"

# placement: rows from the bottom, each a list of groups (tie net, [units]);
# a unit is NAME (its next unit) or a cap/resistor/block; a common-centroid
# row reads the same from both ends
CC_PAIR = ["dA", "A1", "A2", "A2", "A1", "dA"]
DDCC_ROWS = [
    [(None, ["cc", "rz"])],
    [("VSS", ["MB0", "MB2", "MB5", "MDC", "MD", "MN", "MNC", "M5"])],
    [("VDDA", ["MB1", "MB3", "MB4", "TA", "TB", "L5", "MX", "MXC", "MZ", "MZC"])],
    [("CA", CC_PAIR), ("CB", [u.replace("A", "B") for u in CC_PAIR])],
]
EXP = ["Mf1", "Me1", "Mx", "Mf2", "Me2", "Mu", "Mc"]
SECTION_ROWS = [
    [(None, ["c", "cxe", "cc", "cf", "rc", "rx", "re"])],
    [("VSS", ["dE"] + EXP + EXP[::-1] + ["dE"])],
    [("VSS", ["Kf1", "Ke1", "Kx", "Kc", "Ku", "Ke2", "Kf2", "Sc", "Sx", "Se", "Sf",
              "Mbi", "Mci", "Mco", "Mbo", "Fc", "Fx", "Fe", "Ff", "Msw"])],
    [(None, ["ddcc_a", "ddcc_b"])],
]
# block instances: ports in the order of DDCC_PORTS / SECTION_PORTS
SECTION_BLOCKS = {"ddcc_a": "VQA VC VU XAD XA VC VDDA VSS NB", "ddcc_b": "VC VQ VF2 XBD XB OUT VDDA VSS NB"}
CORE_BLOCKS = {"s1": "YIN S1 VDDA VSS IFA IF2A VQ1 VQA1 CLAMP NB VU1",
               "s2": "S1 A VDDA VSS IFB IF2B VQ2 VQA2 CLAMP NB VU2"}

L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
     "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
     "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "m4pin": (50, 2)}
STACK = ["m1", "m2", "m3", "m4", "m5"]
VIA = {("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3", ("m4", "m5"): "v4"}
TRACK = 1.0       # Metal4 tracks and Metal5 trunks, 0.26 wide: 1 um apart against coupling
WIRE = 0.26
GAP = 0.7         # between units
GROUP_GAP = 4.6   # between groups: wells of different nets 1.8 apart
WF_MAX = 10.0     # finger width where the cell gives no ng

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LI = {k: ly.layer(*v) for k, v in L.items()}


def um(x):
    return f"{x:g}u"


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LI[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pad(cell, layer, x, y, w=WIRE, h=0.56):
    box(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def via(cell, frm, to, x, y):
    """Stacked vias and pads from metal frm to metal to at (x, y)."""
    a, b = sorted((STACK.index(frm), STACK.index(to)))
    for i in range(a, b + 1):
        if STACK[i] == "m4":
            pad(cell, "m4", x, y, 0.56, WIRE)
        else:
            pad(cell, STACK[i], x, y)
    for i in range(a, b):
        pad(cell, VIA[STACK[i], STACK[i + 1]], x, y, 0.19, 0.19)


class Unit:
    """A placed thing's cell, its pins [(x, y, layer, net)] and its box."""

    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins
        self.box = cell.dbbox()


PCELLS = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in PCELLS:
        PCELLS[key] = ly.create_cell(name, "SG13_dev", {k: v for k, v in p.items()})
    return PCELLS[key]


def shapes(cell, layer):
    return sorted((b.bbox().to_dtype(ly.dbu) for b in db.Region(cell.begin_shapes_rec(ly.layer(*L[layer]))).merged().each()),
                  key=lambda b: b.left)


MOS = {}


def mos(kind, w, l, nf=None):
    """One unit of nf fingers: the PCell, its source bar (Metal1, below),
    drain bar (Metal2) and gate bar (poly, above) with a contact at its right
    end."""
    key = (kind, w, l, nf)
    if key in MOS:
        return MOS[key]
    nf = nf or max(1, math.ceil(w / WF_MAX - 1e-9))
    while abs(round(w / nf, 2) * nf - w) > 1e-6:
        nf += 1
    dev = pcell("nmos" if kind == "n" else "pmos", w=um(w), l=um(l), ng=str(nf))
    cell = ly.create_cell(f"{kind}mos_w{w:g}_l{l:g}_f{nf}".replace(".", "p"))
    cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans()))
    act = shapes(dev, "activ")[-1]
    strips = [b for b in shapes(dev, "m1") if b.height() >= act.height() - 1e-6][: nf + 1]
    polys = shapes(dev, "poly")
    wf, right = act.height(), act.right
    xs = [b.center().x for b in strips]
    ys, yd, yg = -0.49, wf / 2, wf + 0.33
    for x in xs[::2]:
        box(cell, "m1", x - 0.08, ys, x + 0.08, 0.1)
    box(cell, "m1", xs[0] - 0.13, ys - 0.13, xs[::2][-1] + 0.13, ys + 0.13)
    for x in xs[1::2]:
        pad(cell, "m1", x, yd, 0.21, 0.5)
        pad(cell, "v1", x, yd, 0.19, 0.19)
    box(cell, "m2", xs[1] - 0.13, yd - 0.145, xs[1::2][-1] + 0.13, yd + 0.145)
    pad(cell, "m2", xs[1], yd)
    xg = right + 0.5
    for p in polys:
        box(cell, "poly", p.left, wf, p.right, yg + 0.15)
    box(cell, "poly", polys[0].left, yg - 0.15, xg + 0.15, yg + 0.15)
    pad(cell, "cont", xg, yg, 0.16, 0.16)
    pad(cell, "m1", xg, yg)
    MOS[key] = (cell, [(xs[0], ys, "m1", 2), (xs[1], yd, "m2", 0), (xg, yg, "m1", 1)])
    return MOS[key]


def device(table, name):
    kind, nets, w, l, units, *ng = table[name]
    cell, pins = mos(kind, w / units, l, ng[0] // units if ng else None)
    nets = nets.split()
    return Unit(cell, [(x, y, layer, nets[i]) for x, y, layer, i in pins])


def cap(nets, side):
    """cap_cmim, as n x n parallel squares where one would pass 5625 um2
    (MIM.g), 1.8 um apart on one Metal5 plate (the PCell's TopMetal1 inset
    varies with size; TM1.b wants 1.64 um between plates), with a Metal5 tab
    on its bottom plate and a TopMetal1 tab down to a Metal5 pad for its top
    plate, both above it."""
    top, bot = nets.split()
    cell = ly.create_cell(f"cap_{side:g}".replace(".", "p"))
    n = math.ceil(side / 75 - 1e-9)
    s, pitch = side / n, side / n + 1.8
    unit = pcell("cmim", w=um(s), l=um(s))
    box(cell, "m5", -0.6, -0.6, n * pitch - 1.2, n * pitch - 1.2)
    for i in range(n):
        for j in range(n):
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(i * pitch, j * pitch))))
    for i in range(n - 1):
        for j in range(n):
            box(cell, "tm1", i * pitch + s - 1, j * pitch + s / 2 - 1, (i + 1) * pitch + 1, j * pitch + s / 2 + 1)
            box(cell, "tm1", j * pitch + s / 2 - 1, i * pitch + s - 1, j * pitch + s / 2 + 1, (i + 1) * pitch + 1)
    side = n * pitch - 1.8
    xb, xt = 1.5, side - 1.5
    box(cell, "m5", xb - 0.5, side, xb + 0.5, side + 1.6)
    box(cell, "tm1", xt - 1, side - 1, xt + 1, side + 3.6)
    pad(cell, "tv1", xt, side + 2.8, 0.42, 0.42)
    pad(cell, "m5", xt, side + 2.8, 1.0, 1.0)
    return Unit(cell, [(xb, side + 1.2, "m5", bot), (xt, side + 2.8, "m5", top)])


def resistor(nets, w, l, segments=4, kind="rppd"):
    """rppd or rhigh as segments in series (the PCell's serial segments),
    both ends below."""
    a, b = nets.split()
    cell = ly.create_cell(f"{kind}_w{w:g}_l{l:g}_{a}".replace(".", "p"))
    res = pcell(kind, w=um(w), l=um(l / segments), NumberOfSegments=segments, SegmentConnection="Serial")
    cell.insert(db.DCellInstArray(res.cell_index(), db.DTrans()))
    ends = [e for e in shapes(res, "m1") if e.top < 0]
    return Unit(cell, [(ends[0].center().x, ends[0].center().y, "m1", a),
                       (ends[-1].center().x, ends[-1].center().y, "m1", b)])


def tie(cell, net, x0, x1, y0):
    """A tap strip along a group: p+ to the substrate, or n+ in the well."""
    well = net != "VSS"
    strip = pcell("ntap1" if well else "ptap1", w=um(round(x1 - x0, 2)), l="1u" if well else "0.78u")
    cell.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(db.DVector(x0, y0))))
    return db.DPoint(x0 + 0.45, y0 + 0.39), "m1", net


def block(name, rows, units, ports):
    """Place rows of units, each with its channel above, and wire every pin;
    each port ends at the right end of its track in the top channel."""
    cell = ly.create_cell(name)
    channels, y = [], 0.0
    xmax = 0.0
    for row in rows:
        x, pins, ytop = 0.0, [], y
        for net, names in row:
            gx0 = x
            ybase = y + (2.0 if net else 0.0)
            for n in names:
                u = units(n)
                t = db.DTrans(db.DVector(x - u.box.left, ybase - u.box.bottom))
                if isinstance(u, Mirrored):
                    t = db.DTrans(db.DTrans.M90, db.DVector(x + u.box.right, ybase - u.box.bottom))
                cell.insert(db.DCellInstArray(u.cell.cell_index(), t))
                pins += [(t * db.DPoint(px, py), layer, pn) for px, py, layer, pn in u.pins]
                x += u.box.width() + GAP
                ytop = max(ytop, ybase + u.box.height())
            x -= GAP
            if net:
                pins.append(tie(cell, net, gx0 - 1.2, x + 0.4, y))
                if net != "VSS":
                    box(cell, "nwell", gx0 - 1.6, y - 0.4, x + 0.8, ytop + 0.5)
            xmax = max(xmax, x)
            x += GROUP_GAP
        nets = list(dict.fromkeys(n for _, _, n in pins))
        y0 = ytop + 1.2
        tracks = {n: y0 + TRACK * i for i, n in enumerate(nets)}
        for p, layer, n in pins:
            via(cell, layer, "m3", p.x, p.y)
            box(cell, "m3", p.x - WIRE / 2, p.y, p.x + WIRE / 2, tracks[n] + 0.145)
            pad(cell, "v3", p.x, tracks[n], 0.19, 0.19)
        channels.append((tracks, {n: [p.x for p, _, m in pins if m == n] for n in nets}))
        y = y0 + TRACK * len(nets) + 1.0
    # ports get a track in the top channel, and end at its right end
    tracks, xs = channels[-1]
    for n in ports.split():
        if n not in tracks:
            tracks[n] = y0 + TRACK * len(tracks)
            xs[n] = []
    xtrunk = xmax + 2.5
    multi = [n for n in dict.fromkeys(n for t, _ in channels for n in t) if sum(n in t for t, _ in channels) > 1]
    for i, n in enumerate(multi):
        xt = xtrunk + TRACK * i
        ys = [t[n] for t, _ in channels if n in t]
        box(cell, "m5", xt - WIRE / 2, min(ys) - 0.145, xt + WIRE / 2, max(ys) + 0.145)
        for t, x in channels:
            if n in t:
                x[n].append(xt)
                pad(cell, "m4", xt, t[n], 0.56, WIRE)
                pad(cell, "v4", xt, t[n], 0.19, 0.19)
    for t, x in channels:
        for n, yt in t.items():
            x0, x1 = min(x[n]), max(max(x[n]), min(x[n]) + 0.3)
            box(cell, "m4", x0 - 0.145, yt - WIRE / 2, x1 + 0.145, yt + WIRE / 2)
    out = [(max(xs[n]), tracks[n], "m4", n) for n in ports.split()]
    return Unit(cell, out)


def stacked(name, lower, upper, gap=2.0):
    """Two units in one, upper above lower, centred over it: the lower one's
    pins, at its ends, rise beside the upper one."""
    cell = ly.create_cell(name)
    tl = db.DTrans(db.DVector(-lower.box.left, -lower.box.bottom))
    tu = db.DTrans(db.DVector((lower.box.width() - upper.box.width()) / 2 - upper.box.left,
                              lower.box.height() + gap - upper.box.bottom))
    pins = []
    for u, t in ((lower, tl), (upper, tu)):
        cell.insert(db.DCellInstArray(u.cell.cell_index(), t))
        pins += [(q.x, q.y, layer, n) for q, layer, n in ((t * db.DPoint(x, y), layer, n) for x, y, layer, n in u.pins)]
    return Unit(cell, pins)


class Mirrored(Unit):
    """A unit placed mirrored about its vertical axis."""

    def __init__(self, u):
        super().__init__(u.cell, u.pins)


def renamed(u, nets, ports):
    m = dict(zip(ports.split(), nets.split()))
    return Unit(u.cell, [(x, y, layer, m[n]) for x, y, layer, n in u.pins])


def main(path):
    cc = cap(*DDCC_CC)
    rz = resistor(*DDCC_RZ)
    ddcc = block("ddcc_plus", DDCC_ROWS,
                 lambda n: {"cc": cc, "rz": rz}.get(n) or device(DDCC, n), DDCC_PORTS)
    caps = {"c": cap(*SECTION_C), "cxe": stacked("caps_boot", cap(*SECTION_CX), cap(*SECTION_CE)),
            "cc": cap(*SECTION_CC), "cf": cap(*SECTION_CF)}
    caps.update({k: resistor(n, 0.5, 200, kind="rhigh") for k, n in SECTION_RL.items()})
    sec = block("ap_section", SECTION_ROWS,
                lambda n: caps[n] if n in caps else renamed(ddcc, SECTION_BLOCKS[n], DDCC_PORTS)
                if n in SECTION_BLOCKS else device(SECTION, n), SECTION_PORTS)
    s1 = renamed(sec, CORE_BLOCKS["s1"], SECTION_PORTS)
    s2 = Mirrored(renamed(sec, CORE_BLOCKS["s2"], SECTION_PORTS))
    core = block("ap_core", [[(None, ["s1", "s2"])]], lambda n: {"s1": s1, "s2": s2}[n], CORE_PORTS)
    for x, y, _, n in core.pins:
        pad(core.cell, "m4pin", x, y, WIRE, WIRE)
        core.cell.shapes(LI["m4pin"]).insert(db.DText(n, db.DTrans(db.DVector(x, y))))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    b = core.cell.dbbox()
    print(f"{path}: {b.width():.1f} x {b.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ap_core.gds")
