"""Writes the test layouts for scripts/layout_rules.py into a folder."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, mirrored=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.mirrored = mirrored

    def box(self, layer, left, bottom, right, top, cell=None):
        if self.mirrored:
            left, right = -right, -left
        box = db.DBox(left, bottom, right, top)
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(box)

    def nplus(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)

    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1, cell)

    def small_device(self):
        # keeps LU.b measurable in the metal cases, worst distance 2.5 um
        self.nplus(-50, -50, -48, -49)
        self.tie(-51.5, -50, -50.5, -49)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# LU.b cases

def one_tie(folder, name, mirrored):
    drawing = Drawing(mirrored)
    drawing.nplus(0, 0, 30, 2)
    drawing.tie(-1.5, 0, -0.5, 2)

    # N+ tap and P+ active (a PMOS) in an N-well beyond the far end, neither of which counts
    drawing.box(NWELL, 40, -1, 48, 5)
    drawing.nplus(41, 0, 42, 2)
    drawing.tie(43, 0, 46, 2)
    drawing.write(folder, name)


def two_ties(folder, name, mirrored):
    drawing = Drawing(mirrored)
    drawing.nplus(0, 0, 30, 2)
    drawing.tie(-1.5, 0, -0.5, 2)
    drawing.tie(32.5, 0, 33.5, 2)
    drawing.write(folder, name)


def two_regions(folder, name, mirrored):
    drawing = Drawing(mirrored)
    drawing.nplus(0, 0, 10, 2)
    drawing.tie(10.5, 0, 11.5, 2)
    drawing.nplus(12, 0, 30, 2)
    drawing.write(folder, name)


def three_rows(folder):
    drawing = Drawing()
    for bottom in (0, 50, 100):
        drawing.nplus(0, bottom, 30, bottom + 2)
    drawing.tie(-1.5, 0, -0.5, 102)
    drawing.tie(30.5, 50, 31.5, 52)
    drawing.write(folder, "lu_three_rows")


def no_tie(folder):
    drawing = Drawing()
    drawing.nplus(0, 0, 30, 2)
    drawing.nplus(0, 50, 30, 52)
    drawing.box(METAL1, 0, 10, 5, 10.5)
    drawing.write(folder, "lu_no_tie")


def no_nplus(folder):
    drawing = Drawing()
    drawing.tie(-1.5, 0, -0.5, 2)
    drawing.box(METAL1, 0, 10, 5, 10.5)
    drawing.write(folder, "lu_no_nplus")


# wide-metal cases

def metal_pair(folder, name, layer, width, gap, length, run, mirrored=False):
    drawing = Drawing(mirrored)
    drawing.small_device()
    drawing.box(layer, 0, 0, length, width)
    drawing.box(layer, length - run, width + gap, 2 * length - run, 2 * width + gap)
    drawing.write(folder, name)


def m1_wide_narrow(folder):
    drawing = Drawing()
    drawing.small_device()
    drawing.box(METAL1, 0, 0, 5, 0.5)
    drawing.box(METAL1, 0, 0.7, 5, 0.9)
    drawing.write(folder, "m1_wide_narrow")


def m1_two_pairs(folder, name, mirrored):
    drawing = Drawing(mirrored)
    drawing.small_device()
    for left, gap in ((0, 0.23), (10, 0.28)):
        drawing.box(METAL1, left, 0, left + 5, 0.5)
        drawing.box(METAL1, left, 0.5 + gap, left + 5, 1 + gap)
    drawing.write(folder, name)


# An array of 400 devices on 8 um pitch (about 0.026 mm2), two cell levels deep.
def array(folder):
    drawing = Drawing()
    layout = drawing.layout

    device = layout.create_cell("device")
    drawing.nplus(0, 0, 2, 4, device)
    unit = layout.create_cell("unit")
    unit.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    drawing.box(METAL1, 0, 0, 0.5, 6, unit)
    drawing.box(METAL1, 0.8, 0, 1.3, 6, unit)

    pitch = round(8 / layout.dbu)
    drawing.top.insert(db.CellInstArray(
        unit.cell_index(), db.Trans(), db.Vector(pitch, 0), db.Vector(0, pitch), 20, 20))
    for row in range(20):
        drawing.box(METAL2, -2, 8 * row + 6.5, 160, 8 * row + 7.1)
        drawing.box(METAL2, -2, 8 * row + 7.4, 160, 8 * row + 8.0)
    for column in range(5):
        drawing.tie(40 * column - 2, -1, 40 * column - 1, 161)
    drawing.write(folder, "array")


# broken inputs

def empty(folder):
    layout = db.Layout()
    layout.write(os.path.join(folder, "empty.gds"))


def garbled(folder):
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is a placement report, not a stream file\n")


def truncated(folder):
    with open(os.path.join(folder, "array.gds"), "rb") as handle:
        head = handle.read(300)
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(head)


def main(folder):
    os.makedirs(folder, exist_ok=True)

    one_tie(folder, "lu_one_tie", False)
    one_tie(folder, "lu_one_tie_mirrored", True)
    two_ties(folder, "lu_two_ties", False)
    two_ties(folder, "lu_two_ties_mirrored", True)
    two_regions(folder, "lu_two_regions", False)
    two_regions(folder, "lu_two_regions_mirrored", True)
    three_rows(folder)
    no_tie(folder)
    no_nplus(folder)

    metal_pair(folder, "m1_space_020", METAL1, 0.5, 0.20, 5, 5)
    metal_pair(folder, "m1_space_025", METAL1, 0.5, 0.25, 5, 5)
    metal_pair(folder, "m1_width_030", METAL1, 0.3, 0.20, 5, 5)
    m1_wide_narrow(folder)
    m1_two_pairs(folder, "m1_two_pairs", False)
    m1_two_pairs(folder, "m1_two_pairs_mirrored", True)
    metal_pair(folder, "m3_run_2", METAL3, 0.5, 0.23, 5, 2)
    metal_pair(folder, "m3_run_08", METAL3, 0.5, 0.23, 5, 0.8)
    metal_pair(folder, "m2_wide10_050", METAL2, 12, 0.5, 12, 12)
    metal_pair(folder, "tm2_run_60", TOPMETAL2, 6, 4, 60, 60)
    metal_pair(folder, "tm2_run_40", TOPMETAL2, 6, 4, 60, 40)

    array(folder)
    truncated(folder)
    empty(folder)
    garbled(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_layouts.py FOLDER")
    main(sys.argv[1])
