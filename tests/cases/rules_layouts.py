"""Small layouts for the tests of layout/rules.py, written as GDS into a folder."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
TOP = "rules_case"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))


def tie(drawing, x, y):
    drawing.box(ACTIV, x, y, x + 1, y + 1)
    drawing.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    drawing.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    drawing.box(METALS["Metal1"], x + 0.3, y + 0.3, x + 0.7, y + 0.7)


def clean(drawing):
    """Everything close to a limit, on the passing side."""
    # substrate tie, N+ reaching to 19.9 um of it, and a P+ and N+ pair inside an N-well
    tie(drawing, 0, 0)
    drawing.box(ACTIV, 3, 0, 20.9, 0.5)
    drawing.box(NWELL, 0, 5, 40, 10)
    drawing.box(ACTIV, 30, 6, 32, 7)
    drawing.box(PSD, 29.8, 5.8, 32.2, 7.2)
    drawing.box(ACTIV, 35, 6, 39, 7)

    # Metal1 and Metal2 to Metal5: wide lines at the rule's space, a line of exactly the
    # width limit and a run of exactly 1 um closer in
    y = 20
    for name, wider, space in (("Metal1", 0.3, 0.22), ("Metal2", 0.39, 0.24), ("Metal3", 0.39, 0.24),
                               ("Metal4", 0.39, 0.24), ("Metal5", 0.39, 0.24)):
        layer = METALS[name]
        drawing.box(layer, 0, y, 3, y + 0.5)
        drawing.box(layer, 0, y + 0.5 + space, 3, y + 0.5 + space + 0.2)
        drawing.box(layer, 5, y, 8, y + wider)
        drawing.box(layer, 5, y + wider + space - 0.02, 8, y + wider + space + 0.18)
        drawing.box(layer, 10, y, 13, y + 0.5)
        drawing.box(layer, 12, y + 0.5 + space - 0.02, 13, y + 0.7 + space - 0.02)
        # 12 um plate with a line at 0.6 um over 12 um and one at 0.3 um over exactly 10 um,
        # and a plate of exactly 10 um with a line at 0.3 um over 12 um
        drawing.box(layer, 20, y, 32, y + 12)
        drawing.box(layer, 20, y + 12.6, 32, y + 12.8)
        drawing.box(layer, 32.3, y, 32.5, y + 10)
        drawing.box(layer, 40, y, 50, y + 12)
        drawing.box(layer, 50.3, y, 50.5, y + 12)
        y += 20

    # facing wide lines and a notch at the rule's space
    facing_lines(drawing, 0.24)
    notch(drawing, 0.22)

    # TopMetal2: 6 um line at 5 um over 60 um and at 3 um over exactly 50 um, and a line of
    # exactly 5 um at 3 um over 60 um
    drawing.box(METALS["TopMetal2"], 0, 200, 60, 206)
    drawing.box(METALS["TopMetal2"], 0, 211, 60, 213)
    drawing.box(METALS["TopMetal2"], 0, 196, 50, 198)
    drawing.box(METALS["TopMetal2"], 80, 200, 140, 205)
    drawing.box(METALS["TopMetal2"], 80, 208, 140, 210)


def latchup_violation(drawing):
    drawing.box(ACTIV, 3, -1, 21.2, -0.5)


# Each violation is just past its limits: width, run and space.

def wide_violation(drawing, name, y):
    wide, space = (0.35, 0.21) if name == "Metal1" else (0.44, 0.23)
    drawing.box(METALS[name], 100, y, 101.1, y + wide)
    drawing.box(METALS[name], 100, y + wide + space, 101.1, y + wide + space + 0.2)


def plate_violation(drawing, name, y):
    drawing.box(METALS[name], 120, y, 130.5, y + 10.5)
    drawing.box(METALS[name], 120, y + 10.5 + 0.55, 130.5, y + 10.5 + 0.75)


def top_metal_violation(drawing):
    drawing.box(METALS["TopMetal2"], 0, 250, 55, 255.5)
    drawing.box(METALS["TopMetal2"], 0, 260, 55, 262)


# Two wide lines facing each other and the notch of a U-shaped wide line, each at a space
# (Metal2 and Metal1, 3 um run). A shielded separation check passes both.

def facing_lines(drawing, space, x=150, y=40):
    drawing.box(METALS["Metal2"], x, y, x + 3, y + 0.5)
    drawing.box(METALS["Metal2"], x, y + 0.5 + space, x + 3, y + 1 + space)


def notch(drawing, space, x=150, y=20):
    layer = METALS["Metal1"]
    drawing.box(layer, x, y, x + 0.5, y + 3)
    drawing.box(layer, x + 0.5 + space, y, x + 1 + space, y + 3)
    drawing.box(layer, x, y - 0.5, x + 1 + space, y)


def violation(drawing, rule):
    if rule == "LU.b":
        latchup_violation(drawing)
    elif rule == "TM2.bR":
        top_metal_violation(drawing)
    else:
        name = "Metal" + rule[1]
        y = 20 * int(rule[1])
        (wide_violation if rule.endswith(".e") else plate_violation)(drawing, name, y)


RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def draw_all(folder):
    folder = Path(folder)

    drawing = Drawing()
    clean(drawing)
    drawing.write(folder / "clean.gds")

    for rule in RULES:
        drawing = Drawing()
        clean(drawing)
        violation(drawing, rule)
        drawing.write(folder / f"{rule}.gds")

    drawing = Drawing()
    clean(drawing)
    for rule in RULES:
        violation(drawing, rule)
    drawing.write(folder / "every_rule.gds")

    drawing = Drawing()
    clean(drawing)
    facing_lines(drawing, 0.22, x=160)
    drawing.write(folder / "facing_lines.gds")

    drawing = Drawing()
    clean(drawing)
    notch(drawing, 0.2, x=160)
    drawing.write(folder / "notch.gds")

    # no Activ at all
    drawing = Drawing()
    drawing.box(METALS["Metal1"], 0, 0, 3, 0.5)
    drawing.write(folder / "no_activ.gds")

    # devices but no metal
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1, 1)
    drawing.box(PSD, -0.2, -0.2, 1.2, 1.2)
    drawing.box(CONT, 0.42, 0.42, 0.58, 0.58)
    drawing.box(ACTIV, 3, 0, 5, 0.5)
    drawing.write(folder / "no_metal1.gds")

    # front end and Metal1 alone
    drawing = Drawing()
    tie(drawing, 0, 0)
    drawing.box(ACTIV, 3, 0, 5, 0.5)
    drawing.box(METALS["Metal1"], 3, 2, 6, 2.5)
    drawing.write(folder / "metal1_only.gds")

    # a tie and metal, but no N+ outside the N-well
    drawing = Drawing()
    tie(drawing, 0, 0)
    drawing.write(folder / "no_nplus.gds")

    # an N+ area whose only P+ has no contact
    drawing = Drawing()
    clean(drawing)
    drawing.box(ACTIV, 200, 0, 201, 1)
    drawing.box(PSD, 199.8, -0.2, 201.2, 1.2)
    drawing.box(ACTIV, 203, 0, 205, 0.5)
    drawing.write(folder / "tie_without_contact.gds")

    # two top cells
    drawing = Drawing()
    clean(drawing)
    drawing.layout.create_cell("stray")
    drawing.write(folder / "two_tops.gds")


if __name__ == "__main__":
    draw_all(sys.argv[1])
