"""Layouts with known violations for scripts/rule_check.py.

    python3 tests/gen_rule_cases.py [FOLDER]    writes rule_dirty.gds and rule_clean.gds (default tests/cases)

The tests draw them at test time; nothing drawn here is committed. Layer
numbers are the kit's (sg13g2.lyp), read as rule_check reads them.

dirty holds one violation each of LU.b, M1.e, M3.e, M2.f and TM2.bR, and for
each a near miss that must not count; clean holds only the near misses.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import rule_check  # noqa: E402

DIRTY = {"LU.b": 1, "M1.e": 1, "M3.e": 1, "M2.f": 1, "TM2.bR": 1}


def draw(path, dirty):
    names = rule_check.kit_layers()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")

    def rect(name, x0, y0, x1, y1):
        top.shapes(ly.layer(*names[name])).insert(db.DBox(x0, y0, x1, y1))

    # LU.b: a substrate tie, an nMOS active area 10 um from it (within
    # reach), one in an n-well 40 um away (a tap, not N+ outside a well),
    # and in dirty one 30 um away
    rect("Activ.drawing", 0, 0, 1, 1)
    rect("pSD.drawing", -0.2, -0.2, 1.2, 1.2)
    rect("Activ.drawing", 11, 0, 13, 2)
    rect("NWell.drawing", 40, -1, 44, 3)
    rect("Activ.drawing", 41, 0, 43, 2)
    if dirty:
        rect("Activ.drawing", 31, -30, 33, -28)
    # Metal1: a 0.5 um line, a 0.16 um one 0.25 um beside it (no violation),
    # and in dirty a second one 0.2 um away over 5 um (M1.e)
    y = 20
    rect("Metal1.drawing", 0, y, 5, y + 0.5)
    rect("Metal1.drawing", 0, y + 0.75, 5, y + 0.91)
    rect("Metal1.drawing", 0, y - 0.36, 5 if dirty else 0.9, y - 0.2)
    # Metal3: 0.5 um line and a 0.2 um one 0.22 um away, over 3 um in dirty,
    # over 0.8 um (a run too short) otherwise
    y = 30
    rect("Metal3.drawing", 0, y, 5, y + 0.5)
    rect("Metal3.drawing", 0, y + 0.72, 3 if dirty else 0.8, y + 0.92)
    # Metal2: two 12 um lines 0.4 um apart, over 15 um in dirty (M2.f) and
    # over 9 um otherwise
    y = 40
    rect("Metal2.drawing", 0, y, 15, y + 12)
    rect("Metal2.drawing", 0, y + 12.4, 15 if dirty else 9, y + 24.4)
    # TopMetal2: two 6 um lines 3 um apart, over 60 um in dirty (TM2.bR) and
    # over 40 um otherwise
    y = 80
    rect("TopMetal2.drawing", 0, y, 60, y + 6)
    rect("TopMetal2.drawing", 0, y + 9, 60 if dirty else 40, y + 15)
    ly.write(path)
    return path


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, dirty in (("rule_dirty", True), ("rule_clean", False)):
        print(draw(os.path.join(folder, f"{name}.gds"), dirty))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
