#!/usr/bin/env python3
"""Writes benches/stab.sp: the stab bench's fixtures, copied device by device
from the cells so that each loads its loop as the circuit does.

python3 scripts/stab_bench.py   (from the project's root)
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh", "ap_lift", "ap_lift_dc",
          "ddcc_plus", "ddcc_plus_core", "pd_set_buf", "adder_core")


PORTS = {}


def read_cell(name, subckt):
    """{instance: (nets, rest)} of one subcircuit of cells/NAME.sp."""
    out, inside = {}, False
    with open(os.path.join(ROOT, "cells", name + ".sp")) as f:
        for ln in f:
            ln = ln.split(";")[0].strip()
            tok = ln.split()
            if not tok or tok[0].startswith("*"):
                continue
            if tok[0].lower() == ".subckt":
                inside = tok[1] == subckt
                if inside:
                    PORTS[subckt] = tok[2:]
                continue
            if tok[0].lower() == ".ends":
                inside = False
                continue
            if inside:
                k = next(i for i, t in enumerate(tok) if t in MODELS)
                out[tok[0]] = (tok[1:k], " ".join(tok[k:]))
    return out


CELLS = {
    "sec": read_cell("ap_section", "ap_section"),
    "lift_dc": read_cell("ap_section", "ap_lift_dc"),
    "buf": read_cell("pd_set", "pd_set_buf"),
    "pd": read_cell("pd_set", "pd_set"),
    "lift": read_cell("ap_section", "ap_lift"),
    "ddcc": read_cell("ddcc_plus", "ddcc_plus_core"),
    "add": read_cell("adder", "adder_core"),
    "addw": read_cell("adder", "adder"),
    "ref": read_cell("ptat_ref", "ptat_ref"),
}


def copy(cell, pattern, sfx, nets, pins=None):
    """The devices of CELL whose names match PATTERN, renamed NAME_SFX, each
    net through NETS (else a local net NET_SFX); PINS {instance: {position:
    net}} overrides single terminals (a break inside a net)."""
    lines = []
    for inst, (pn, rest) in CELLS[cell].items():
        if not re.fullmatch(pattern, inst):
            continue
        new = []
        for i, n in enumerate(pn):
            if pins and inst in pins and i in pins[inst]:
                new.append(pins[inst][i])
            elif n == "VSS":
                new.append("0")
            elif n == "VDDA":
                new.append("fa")
            elif n in nets:
                new.append(nets[n])
            else:
                new.append(f"{n.lower()}_{sfx}")
        lines.append(f"{inst}_{sfx} {' '.join(new)} {rest}")
    if not lines:
        raise SystemExit(f"no device {pattern} in {cell}")
    return lines



# the adder as in cells/adder.sp, each servo's integrating node W apart from
# its range pair's gate (W1G, W2G): the one point every path of a servo's
# loop passes (VQA and VQ both move with the range stage's current)
ADD_PORTS = PORTS["adder_core"] + ["W1", "W1G", "W2", "W2G"]
CELLS["adds"] = {i: (([{"W1": "W1G", "W2": "W2G"}.get(n, n) for n in nets] if i in ("XGP1", "XGP2") else nets), r)
                 for i, (nets, r) in CELLS["add"].items()}
PORTS["adder_core_stab"] = ADD_PORTS
PORTS["adder_stab"] = PORTS["adder"] + ["W1", "W1G", "W2", "W2G"]
CELLS["addsw"] = {"Xcore": (PORTS["adder"][:16] + ["X", "X", "W1", "W1G", "W2", "W2G"], "adder_core_stab")}


def internals(subckt):
    """The internal nets of a subcircuit, lower case, with those of the
    subcircuits it instantiates ("inst.net")."""
    cell = {"ap_section": "sec", "ap_lift": "lift", "ap_lift_dc": "lift_dc", "ddcc_plus_core": "ddcc",
            "adder_core": "add", "adder": "addw", "adder_core_stab": "adds", "adder_stab": "addsw", "ptat_ref": "ref", "pd_set": "pd", "pd_set_buf": "buf"}[subckt]
    out = []
    for inst, (nets, rest) in CELLS[cell].items():
        for n in nets:
            if n not in PORTS[subckt] and n.lower() not in out:
                out.append(n.lower())
        m = rest.split()[0]
        if m in ("ap_lift", "ap_lift_dc", "ddcc_plus_core", "adder_core", "pd_set_buf", "adder_core_stab"):
            out += [f"{inst.lower()}.{x}" for x in internals(m)]
        if m == "ddcc_plus":
            out += [f"{inst.lower()}.xcore.{x}" for x in internals("ddcc_plus_core")]
    return out


def core_nets():
    """The drawn core's named nets as extraction flattens them (xs1_xda_xcore_g):
    the schematic's, less the extractor's own (net_*), which take no nodeset."""
    out = []
    for s in ("xs1", "xs2"):
        for n in internals("ap_section"):
            out.append(f"xcore.{s}_{n.replace('.', '_')}")
    return out


# fixture taps: the macro's node each fixture source copies
TAPS = [
    ("fa", "vdda"), ("fnb", "nb"), ("fpb", "pb"),
    ("fq1", "vq1"), ("fq2", "vq2"), ("fqa1", "qa1"), ("fqa2", "qa2"),
    ("fc1", "xcore.xs1_vc"), ("fc2", "xcore.xs2_vc"), ("fu1", "vu1"), ("fu2", "vu2"),
    ("ff1", "xcore.xs1_vf2"), ("ff2", "xcore.xs2_vf2"), ("fs1", "s1"), ("fo2", "a"),
    ("fr", "xpd.vr"), ("fvcp", "xadd.xcore.vcp"), ("fvcn", "xadd.xcore.vcn"), ("ffbk", "xadd.xcore.fbk"),
    ("fk3g", "xadd.xcore.k3g"), ("fsy", "xadd.xcore.sy"), ("fss", "xadd.xcore.ss"),
    ("fcalb", "xadd.xcore.calb"), ("fxgr", "xadd.xcore.xgr"), ("fyin", "yin"), ("fd", "xadd.xcore.d"),
    ("fgb1", "xcore.xs1_xdb_xcore_g"), ("fcpb1", "xcore.xs1_xdb_xcore_vcp"),
    ("fsc1", "xcore.xs1_xfc_s"), ("fsc2", "xcore.xs2_xfc_s"),
    ("fsx1", "xcore.xs1_xfx_s"), ("fsx2", "xcore.xs2_xfx_s"),
]
TAPNODES = {t for t, _ in TAPS}
# Y1 of each conveyor 40 mV either side of its DC: X from about 0.3 to 3
# times its rest current
SHIFTS = (("r", None), ("l", "-0.04"), ("h", "0.04"))

fix = []          # fixture lines
w = fix.append
checks = []       # (name, fixture node, macro node): DC of a fixture against the macro
loops = {}        # name -> (driver node, load node)


def conveyor(c, s, y1, y2, y3, z, sfx, vf2=None):
    """Conveyor C (a or b) of section S with its X load as drawn (its lift's
    sink on VF2), X loop broken at XFB; returns its lines."""
    vf2 = vf2 or f"ff{s}"
    if c == "a":
        ld = copy("sec", r"XMx|XKx|XFx|XCx", sfx,
                  {"XAD": f"x_{sfx}", "XA": f"g_{sfx}", "VQ": f"fq{s}", "VF2": vf2})
    else:
        ld = copy("sec", r"XMe\d|XKe\d|XFe|XCe", sfx,
                  {"XBD": f"x_{sfx}", "XB": f"g_{sfx}", "VQ": f"fq{s}", "VF2": vf2})
    return ([f"Xd_{sfx} {y1} {y2} {y3} x_{sfx} xf_{sfx} {z} fa 0 fnb ddcc_plus_core"] + ld
            + [f"Vx_{sfx} g_{sfx} xf_{sfx} 0 ac 0", f"Ix_{sfx} 0 xf_{sfx} 0 ac 0"])


w("""* conveyors, each with its X load as drawn; Y1 at its DC and 40 mV either
* side""")
for s in (1, 2):
    for c in "ab":
        for v, sh in SHIFTS:
            n = f"{c}{s}{v}"
            if c == "a":
                y1, y2, y3, z = f"fqa{s}", f"fc{s}", f"fu{s}", f"fc{s}"
            else:
                y1, y2, y3, z = f"fc{s}", f"fq{s}", f"ff{s}", "fs1" if s == 1 else "fo2"
            if sh:
                w(f"Vs_{n} y1_{n} {y1} {sh}")
                y1 = f"y1_{n}"
            fix.extend(conveyor(c, s, y1, y2, y3, z, n))
            loops[n] = (f"g_{n}", f"xf_{n}")
            if v == "r":
                x = "xa" if c == "a" else "xb"
                checks += [(f"{n}_g", f"g_{n}", f"xcore.xs{s}_{x}"),
                           (f"{n}_x", f"x_{n}", f"xcore.xs{s}_{x}d"),
                           (f"{n}_drv", f"xd_{n}.g", f"xcore.xs{s}_xd{c}_xcore_g")]

w("""
* the compressors' lift, broken inside IN between the cascode's drain with
* the currents into it (d) and the follower's gate with XCc (g); VU loaded
* as in the circuit""")
for s in (1, 2):
    n = f"cl{s}"
    ip = {"XFc": {1: f"g_{n}"}, "XCc": {0: f"g_{n}"}}
    fix.extend(copy("sec", r"XMc|XKc|XFc|XCc", n, {"IN": f"d_{n}", "VU": f"u_{n}", "VQ": f"fq{s}",
                                                    "VF2": f"ff{s}"}, ip))
    w(f"Vx_{n} d_{n} g_{n} 0 ac 0")
    w(f"Ix_{n} 0 g_{n} 0 ac 0")
    if s == 1:
        w("* IN of section 1: the adder's YOUT")
        fix.extend(copy("add", r"XK2_\w+|XCK|XK3Y_\w+|XC3Y|XYT", n,
                        {"YOUT": f"d_{n}", "FBK": "ffbk", "VCP": "fvcp", "K3G": "fk3g", "PB": "fpb"}))
    else:
        w("* IN of section 2: section 1's OUT (conveyor B's Z, the u copy)")
        fix.extend(copy("ddcc", r"XMZ|XMZC", n, {"Z": f"d_{n}", "G": "fgb1", "VCP": "fcpb1"}))
        fix.extend(copy("sec", r"XMu|XKu", n + "i", {"OUT": f"d_{n}", "VU": "fu1", "VQ": "fq1"}))
    w(f"* VU{s}: the u copy, conveyor A's Y3 with its X load, the servo's sense unit")
    fix.extend(copy("sec", r"XMu|XKu", n, {"OUT": "fs1" if s == 1 else "fo2", "VU": f"u_{n}",
                                           "VQ": f"fq{s}"}))
    fix.extend(conveyor("a", s, f"fqa{s}", f"fc{s}", f"u_{n}", f"fc{s}", n + "a"))
    if s == 1:
        fix.extend(copy("add", r"XSY|XSYC", n, {"SY": "fsy", "VU1": f"u_{n}", "VQ1": "fq1"}))
    else:
        fix.extend(copy("add", r"XSS|XSSC", n, {"SS": "fss", "VU2": f"u_{n}", "VQ2": "fq2"}))
    loops[n] = (f"d_{n}", f"g_{n}")
    checks += [(f"{n}_u", f"u_{n}", f"vu{s}"), (f"{n}_in", f"d_{n}", "yin" if s == 1 else "s1")]

w("""
* the VF2 lifts, broken inside IF2 between the cascodes' drain with the
* reference's two units (d) and the follower's gate with XCf (g); VF2 loaded
* by the sinks of the compressor's and conveyor A's lifts and by conveyor B
* with its X load (whose lift sinks on VF2)""")
for s in (1, 2):
    n = f"fl{s}"
    ip = {"XFf": {1: f"g_{n}"}, "XCf": {0: f"g_{n}"}}
    fix.extend(copy("sec", r"XMf\d|XKf\d|XFf|XCf", n, {"IF2": f"d_{n}", "VF2": f"v_{n}", "VQ": f"fq{s}"}, ip))
    w(f"Vx_{n} d_{n} g_{n} 0 ac 0")
    w(f"Ix_{n} 0 g_{n} 0 ac 0")
    fix.extend(copy("ref", r"XOA[23]" if s == 1 else r"XOB[23]", n,
                    {"IF2A": f"d_{n}", "IF2B": f"d_{n}", "PB": "fpb"}))
    fix.extend(copy("lift", r"XMS", n + "c", {"S": f"fsc{s}", "VB": f"v_{n}"}))
    fix.extend(copy("lift", r"XMS", n + "x", {"S": f"fsx{s}", "VB": f"v_{n}"}))
    fix.extend(conveyor("b", s, f"fc{s}", f"fq{s}", f"v_{n}", "fs1" if s == 1 else "fo2", n + "b", f"v_{n}"))
    loops[n] = (f"d_{n}", f"g_{n}")
    checks += [(f"{n}_v", f"v_{n}", f"xcore.xs{s}_vf2"), (f"{n}_if2", f"d_{n}", "if2a" if s == 1 else "if2b")]

w("""
* the adder's regulated input, broken between the common gate's drain X and
* the input array's gates XG (with the K3 copies' gates through their RUN
* switches); IIN's source as in the macro
Iin_ad 0 srca dc 0
Rs_ad srca 0 100k
Cs_ad srca 0 2p
Cc_ad srca iin_ad 1n""")
fix.extend(copy("add", r"XIE|XMC|XIX\d|XIXC|XCX|XM1_\d+|XT[GH][NP]|XK3[YC]_\w+|XC3[YC]", "ad",
                {"IIN": "iin_ad", "X": "x_ad", "XG": "xg_ad", "PB": "fpb", "VCP": "fvcp", "VCN": "fvcn",
                 "NB": "fnb", "CALB": "fcalb", "CAL": "0", "XGR": "fxgr", "YOUT": "fyin", "D": "fd"}))
w("Vx_ad x_ad xg_ad 0 ac 0")
w("Ix_ad 0 xg_ad 0 ac 0")
loops["ad"] = ("x_ad", "xg_ad")
checks += [("ad_x", "x_ad", "xadd.x"), ("ad_in", "iin_ad", "iin"), ("ad_k3g", "k3g_ad", "xadd.xcore.k3g")]

w("""
* the VQ buffers: unloaded (the conveyors' gates, about 0.1 pF) and clamping
* section 1's state capacitor through its switch""")
fix.extend(copy("pd", r"XB1", "bu", {"VR": "fr", "VQ1": "outu", "PB": "fpb"}, {"XB1": {1: "innu"}}))
w("Cbu outu 0 0.1p")
w("Vx_bu outu innu 0 ac 0")
w("Ix_bu 0 innu 0 ac 0")
fix.extend(copy("pd", r"XB1", "bc", {"VR": "fr", "VQ1": "outc", "PB": "fpb"}, {"XB1": {1: "innc"}}))
fix.extend(copy("sec", r"XMsw", "bc", {"VC": "vc_bc", "CLAMP": "fa", "VQ": "outc"}))
fix.extend(copy("sec", r"XC", "bc", {"VC": "vc_bc"}))
w("Vx_bc outc innc 0 ac 0")
w("Ix_bc 0 innc 0 ac 0")
loops["bu"] = ("outu", "innu")
loops["bc"] = ("outc", "innc")
checks += [("bu_cs", "xb1_bu.cs", "xpd.xb1.cs"), ("bu_out", "outu", "vq1"), ("bc_out", "outc", "vq1")]


def fixture_nodes():
    out = []
    for ln in "\n".join(fix).splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] in "VICR":
            nets = tok[1:3]
        else:
            k = next(i for i, t in enumerate(tok) if t in MODELS)
            nets = tok[1:k]
            if tok[k] in ("ap_lift", "ap_lift_dc", "ddcc_plus_core", "pd_set_buf"):
                nets = nets + [f"{tok[0].lower()}.{x}" for x in internals(tok[k])]
        for n in nets:
            n = n.lower()
            if n != "0" and n not in TAPNODES and n not in out:
                out.append(n)
    return out


MACRO_TOP = ["vdd", "pwr", "clamp", "cal", "src", "iin", "iout", "vdda", "vq1", "vq2", "pb", "ifa", "if2a",
             "ifb", "if2b", "nb", "fb", "yin", "qa1", "qa2", "w1", "w1g", "w2", "w2g", "vu1", "vu2", "s1", "a"]
MACRO = (MACRO_TOP + [f"xpd.{n}" for n in internals("pd_set")] + [f"xref.{n}" for n in internals("ptat_ref")]
         + [f"xadd.{n}" for n in internals("adder_stab")] + core_nets())
FIXT = fixture_nodes()

deck = []
d = deck.append
d("* generated by scripts/stab_bench.py (python3 scripts/stab_bench.py); edit the generator")
d("""* stab: loop gain of every feedback loop of the macro, by double injection
.include $ROOT/cells/ap_section.sp
.include $ROOT/cells/ddcc_plus.sp

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vclamp clamp 0 0
* CAL low for the RUN groups, then high (calg = 1)
.param calg=0
Ecal cal 0 vdd 0 {calg}

* the macro, wired as aitpass_analog; its loop broken between section 2 and
* the adder's FB (as in the ac bench), each servo between its integrating
* node W and its range pair's gate (adder_stab below: the adder's devices
* as drawn in cells/adder.sp)
Iin 0 src dc 0
Rs src 0 100k
Cs src 0 2p
Cc src iin 1n
Vout iout 0 0.6
xpd  vdd vdda 0 pwr vq1 vq2 pb pd_set
xref vdda 0 pwr ifa if2a ifb if2b nb pb ptat_ref
xadd iin fb yin iout qa1 qa2 vdda 0 nb pb cal clamp vu1 vu2 vq1 vq2 w1 w1g w2 w2g adder_stab
xcore yin s1 a vdda 0 ifa if2a ifb if2b vq1 vq2 qa1 qa2 clamp nb vu1 vu2 ap_core
Vx_loop a fb 0 ac 0
Ix_loop 0 fb 0 ac 0
Vx_sv1r w1 w1g 0 ac 0
Ix_sv1r 0 w1g 0 ac 0
Vx_sv2r w2 w2g 0 ac 0
Ix_sv2r 0 w2g 0 ac 0

* fixture taps: 0 V while the macro's operating point is solved alone, then
* the macro's node voltages, so the fixtures never enter the macro's
* solution (the control block sets the parameters)""")
for t, _ in TAPS:
    d(f".param t_{t}=0")
    d(f"Vt_{t} {t} 0 {{t_{t}}}")
d("")
deck.extend(fix)
d("""
* instrument: a copy of the reference's resistor (rppd w=1u l=48u) at 1 V
Vrr rr 0 1
Xrr rr 0 0 rppd w=1u l=48u

* nodesets from the last operating point found (the control block sets
* them): each later solution, and each ac's own, then takes a few Newton
* steps where a cold start takes about 2000 of gmin stepping""")
ALL = MACRO + FIXT
d("")
d(f".subckt adder_stab {' '.join(PORTS['adder_stab'])}")
d(f"Xcore {' '.join(CELLS['addsw']['Xcore'][0])} adder_core_stab")
d(".ends adder_stab")
d(f".subckt adder_core_stab {' '.join(ADD_PORTS)}")
for i, (nets, r) in CELLS["adds"].items():
    d(f"{i} {' '.join(nets)} {r}")
d(".ends adder_core_stab")
d("")
for i, n in enumerate(ALL):
    d(f".param n{i}=0")
    d(f".nodeset v({n})={{n{i}}}")

c = []
o = c.append


def nodeset(nodes):
    for n in nodes:
        i = ALL.index(n)
        o(f"let t = v({n})")
        o(f"alterparam n{i} = $&t")


o(""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the macro alone (every tap at 0 V leaves the fixtures unpowered)
op
let if_ua = -v(xref.ns) * i(Vrr) * 1e6
echo "if_ua = $&if_ua" > stab_meta.txt
* the fixtures' taps from the macro's operating point; a name the deck no
* longer finds reads 0 V, which the post refuses""")
for t, node in TAPS:
    o(f"let tap = v({node})")
    o(f"alterparam t_{t} = $&tap")
    o(f'echo "tap_{t} = $&tap" >> stab_meta.txt')
nodeset(MACRO)
o("""reset
* the macro (from its nodesets) and the fixtures; each fixture's DC against
* the macro's
op""")
for name, fn, mn in checks:
    o(f"let dcf = v({fn})")
    o(f"let dcm = v({mn})")
    o(f'echo "dcf_{name} = $&dcf" >> stab_meta.txt')
    o(f'echo "dcm_{name} = $&dcm" >> stab_meta.txt')
nodeset(FIXT)
o("reset")

groups = [("a", [n for n in loops] + ["loop"], "ac dec 20 10 1G"),
          ("b", ["sv1r"], "ac dec 10 10 100Meg"),
          ("c", ["sv2r"], "ac dec 10 10 100Meg"),
          ("d", ["sv1c"], "ac dec 10 10 100Meg"),
          ("e", ["sv2c"], "ac dec 10 10 100Meg")]
src = {n: n for n in loops}
src.update(loop="loop", sv1r="sv1r", sv2r="sv2r", sv1c="sv1r", sv2c="sv2r")
nodes = dict(loops)
nodes.update(loop=("a", "fb"), sv1r=("w1", "w1g"), sv2r=("w2", "w2g"), sv1c=("w1", "w1g"),
             sv2c=("w2", "w2g"))
for g, names, sweep in groups:
    if g == "d":
        o("* CAL: the loop opened in the adder, the servos at full speed; its own")
        o("* operating point, then nodesets from it")
        o("alterparam calg = 1")
        o("reset")
        o("op")
        o("let cal_ua = -v(xref.ns) * i(Vrr) * 1e6")
        o('echo "cal_if_ua = $&cal_ua" >> stab_meta.txt')
        nodeset(MACRO)
        o("reset")
    o(f"* group {g}: {' '.join(names)}")
    o("save " + " ".join(f"v({nodes[n][0]}) v({nodes[n][1]})" for n in names))
    for n in names:
        o(f"alter @Vx_{src[n]}[acmag]=1")
    o(sweep)
    vec = []
    for n in names:
        o(f"let va_{n} = v({nodes[n][0]})")
        o(f"let vb_{n} = v({nodes[n][1]})")
        vec += [f"va_{n}", f"vb_{n}"]
    o(f"wrdata stab_v_{g}.txt " + " ".join(vec))
    for n in names:
        o(f"alter @Vx_{src[n]}[acmag]=0")
        o(f"alter @Ix_{src[n]}[acmag]=1")
    o("save " + " ".join(f"vx_{src[n]}#branch" for n in names))
    o(sweep)
    for n in names:
        o(f"let iy_{n} = i(Vx_{src[n]})")
    o(f"wrdata stab_i_{g}.txt " + " ".join(f"iy_{n}" for n in names))
    for n in names:
        o(f"alter @Ix_{src[n]}[acmag]=0")
o(".endc\n.end")

with open(os.path.join(ROOT, "benches", "stab.sp"), "w") as f:
    f.write("\n".join(deck + c) + "\n")
