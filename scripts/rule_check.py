"""The project's own check of two IHP SG13G2 rules on a GDS.

    python3 scripts/rule_check.py [--clean] [--top CELL] FILE.gds

Prints one `name = count` line a rule:

    LU.b      N+ diffusion outside an n-well (an nMOS's active area) with any
              part farther than LU_b (20 um) from a substrate tie (p+ active
              in the p-well). Counted: such N+ areas. The kit's deck flags
              only areas wholly out of reach; this check is stricter.
    Mn.e      Metal1 (Metal2 to Metal5) spacing under M1_e (Mn_e) beside a
              line wider than M1_e_w (Mn_e_w) over a parallel run above
              M1_e_cr (Mn_e_cr)
    Mn.f      the same with M1_f, M1_f_w, M1_f_cr (Mn_f ...): 0.6 um where
              width and run pass 10 um
    TM2.bR    TopMetal2 (inductors aside) spacing under TM2_bR beside a line
              wider than TM2_bR_w over a run above TM2_bR_cr
    Counted: separate places (merged markers).

Layer numbers come from the kit's layer properties (sg13g2.lyp) and rule
values from the DRC deck's table (sg13g2_tech_default.json), both under
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout; the derivations follow the deck's
(ihp-sg13g2.drc, 7_2_latchup.drc, 5_16_metal1.drc, 5_17_metaln.drc,
5_25_topmetal2.drc). Exits 2 on a missing or unreadable GDS, on a layer or
rule the kit's files do not give, and with --clean exits 1 on any violation.
"""
import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
LYP = os.path.join(KIT, "sg13g2.lyp")
RULES = os.path.join(KIT, "drc/rule_decks/sg13g2_tech_default.json")
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
          "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
          "TopMetal2.drawing", "IND.drawing"]


class CheckError(Exception):
    """The check cannot run."""


def kit_layers(path=LYP):
    """{name.purpose: (layer, datatype)} from the kit's layer properties."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise CheckError(f"{path}: {e}") from e
    found = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        m = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and m:
            found.setdefault(name.strip(), (int(m[1]), int(m[2])))
    missing = [n for n in LAYERS if n not in found]
    if missing:
        raise CheckError(f"{path} gives no layer {', '.join(missing)}")
    return found


def kit_rules(path=RULES):
    try:
        with open(path) as f:
            return json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise CheckError(f"{path}: {e}") from e


def rule(rules, key):
    try:
        return float(rules[key])
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"the kit's rule table gives no {key}") from e


def read(path, top=None):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise CheckError(f"{path}: unreadable ({str(e).splitlines()[0]})") from e
    if top:
        cell = ly.cell(top)
        if cell is None:
            raise CheckError(f"{path} has no cell {top}")
    else:
        tops = list(ly.each_top_cell())
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells: name one with --top")
        cell = ly.cell(tops[0])
    return ly, cell


def places(edge_pairs):
    return edge_pairs.polygons().merged().count()


def wide_spacing(metal, width, run, space, um):
    """Spacing under `space` between any shape and a part wider than `width`,
    over a parallel run above `run` (the deck's sized(-w/2).sized(w/2) and
    sep(..., projection_limits(run + 0.001, nil))). Unshielded: the wide part
    lies on its own line's edges, which would otherwise shield it."""
    half = round(width / 2 / um)
    wide = metal.sized(-half).sized(half)
    return places(metal.separation_check(wide, round(space / um), False, db.Region.Euclidian, None,
                                         round((run + 0.001) / um), None, False))


def check(path, top=None):
    names, rules = kit_layers(), kit_rules()
    ly, cell = read(path, top)
    um = ly.dbu

    def region(name):
        return db.Region(cell.begin_shapes_rec(ly.layer(*names[name]))).merged()

    out = {}
    # LU.b, with the deck's derivations
    chip = db.Region(cell.bbox())
    activ, psd = region("Activ.drawing"), region("pSD.drawing")
    pwell = chip - region("PWell.block") - region("NWell.drawing")
    nact_fet = (activ - (psd + region("nSD.block"))) & pwell
    ptap = activ & psd & pwell
    reach, grown = ptap, 0.0
    while grown < rule(rules, "LU_b"):
        reach = reach.sized(round(0.5 / um), 1)   # octagonal steps, as the deck's loop
        grown += 0.5
    out["LU.b"] = nact_fet.interacting(nact_fet - reach).count()
    # wide-line spacing
    for i in range(1, 6):
        metal = region(f"Metal{i}.drawing")
        key = "M1" if i == 1 else "Mn"
        for r in "ef":
            out[f"M{i}.{r}"] = wide_spacing(metal, rule(rules, f"{key}_{r}_w"), rule(rules, f"{key}_{r}_cr"),
                                            rule(rules, f"{key}_{r}"), um)
    tm2 = region("TopMetal2.drawing") - region("IND.drawing")
    out["TM2.bR"] = wide_spacing(tm2, rule(rules, "TM2_bR_w"), rule(rules, "TM2_bR_cr"), rule(rules, "TM2_bR"), um)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="LU.b and wide-line spacing on an IHP SG13G2 GDS")
    ap.add_argument("gds")
    ap.add_argument("--top", help="the cell to check (default: the one top cell)")
    ap.add_argument("--clean", action="store_true", help="exit 1 on any violation")
    args = ap.parse_args(argv)
    try:
        counts = check(args.gds, args.top)
    except CheckError as e:
        print(f"rule_check: {e}", file=sys.stderr)
        return 2
    for name, n in counts.items():
        print(f"{name} = {n}")
    return 1 if args.clean and any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
