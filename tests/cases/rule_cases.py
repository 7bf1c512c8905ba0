# ---------------------------------------------------------------------------
# rule_cases.py   drawn test layouts of the structural rule script
# ---------------------------------------------------------------------------
"""Draw the test layouts of rules/structure.py into a folder.

Usage: rule_cases.py FOLDER
"""

import os
import random
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# SKY130 layers and sizes
# ---------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)

DBU = 0.001


def dbu(value):
    return int(round(value / DBU))


RING_WIDTH        = dbu(0.5)
IMPLANT_ENCLOSURE = dbu(0.125)
GAP_LENGTH        = dbu(1.0)
DIFFUSION_WIDTH   = dbu(1.0)
DIFFUSION_LENGTH  = dbu(2.0)

# ---------------------------------------------------------------------------
# Floor plan of the comparator-like cell, in um
# ---------------------------------------------------------------------------

SUBSTRATE_RING = (0.0, 0.0, 24.0, 14.0)
NWELL_BOX      = (10.0, 2.0, 21.0, 12.0)
NWELL_RING     = (11.0, 3.0, 20.0, 11.0)
NMOS_PLACE     = (3.0, 6.0)
PMOS_PLACE     = (15.0, 6.0)
NMOS_OUTSIDE   = (27.0, 6.0)
STRAY_NWELL    = (30.0, 2.0, 34.0, 12.0)
PMOS_OUTSIDE   = (31.5, 6.0)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def box(corners):
    return db.Box(*(dbu(value) for value in corners))


def ring_bars(corners, style):
    """Tap ring drawn as abutting bars, closed or with a planted flaw."""
    left, bottom, right, top = (dbu(value) for value in corners)
    width  = RING_WIDTH
    middle = (left + right) // 2

    left_bar   = db.Box(left, bottom, left + width, top)
    right_bar  = db.Box(right - width, bottom, right, top)
    bottom_bar = db.Box(left + width, bottom, right - width, bottom + width)
    top_bar    = db.Box(left + width, top - width, right - width, top)

    if style == "closed":
        return [left_bar, right_bar, bottom_bar, top_bar]

    if style == "gap":
        return [left_bar, right_bar, top_bar,
                db.Box(left + width, bottom, middle - GAP_LENGTH // 2, bottom + width),
                db.Box(middle + GAP_LENGTH // 2, bottom, right - width, bottom + width)]

    # One database unit short of the right bar
    if style == "corner_short":
        return [left_bar, right_bar, bottom_bar,
                db.Box(left + width, top - width, right - width - 1, top)]

    # Top bar meets the left bar at one corner point only
    if style == "corner_touch":
        return [db.Box(left, bottom, left + width, top - width),
                db.Box(right - width, bottom, right, top - width),
                bottom_bar,
                db.Box(left + width, top - width, right, top)]

    raise ValueError(f"unknown ring style {style}")


def draw_ring(layout, name, corners, style, implant, well=None):
    cell = layout.create_cell(name)
    bars = ring_bars(corners, style)
    for bar in bars:
        cell.shapes(layout.layer(*TAP)).insert(bar)
    cell.shapes(layout.layer(*implant)).insert(db.Region(bars).sized(IMPLANT_ENCLOSURE))
    if well is not None:
        cell.shapes(layout.layer(*NWELL)).insert(box(well))
    return cell


def draw_device(layout, name, implant):
    cell      = layout.create_cell(name)
    diffusion = db.Box(0, 0, DIFFUSION_WIDTH, DIFFUSION_LENGTH)
    cell.shapes(layout.layer(*DIFF)).insert(diffusion)
    cell.shapes(layout.layer(*implant)).insert(diffusion.enlarged(IMPLANT_ENCLOSURE))
    return cell


def place(top, cell, point):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(point[0]), dbu(point[1]))))


def comparator(path, name="sar8_comparator", substrate="closed", nwell_ring="closed",
               nmos=(NMOS_PLACE,), pmos=(PMOS_PLACE,), stray_nwell=False):
    """Comparator-like cell, with rings and devices in subcells."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)

    if substrate is not None:
        place(top, draw_ring(layout, "guard_substrate", SUBSTRATE_RING, substrate, PSDM), (0, 0))
    place(top, draw_ring(layout, "guard_nwell", NWELL_RING, nwell_ring, NSDM, NWELL_BOX), (0, 0))

    nmos_cell = draw_device(layout, "nmos", NSDM)
    pmos_cell = draw_device(layout, "pmos", PSDM)
    for point in nmos:
        place(top, nmos_cell, point)
    for point in pmos:
        place(top, pmos_cell, point)

    if stray_nwell:
        top.shapes(layout.layer(*NWELL)).insert(box(STRAY_NWELL))

    layout.write(path)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

# The bars of ring_pass abut exactly, substrate_corner_short is one unit past
CASES = {
    "ring_pass":              {},
    "substrate_missing":      {"substrate": None},
    "substrate_gap":          {"substrate": "gap"},
    "substrate_corner_short": {"substrate": "corner_short"},
    "substrate_corner_touch": {"substrate": "corner_touch"},
    "nwell_gap":              {"nwell_ring": "gap"},
    "nmos_outside":           {"nmos": (NMOS_PLACE, NMOS_OUTSIDE)},
    "pmos_outside":           {"pmos": (PMOS_PLACE, PMOS_OUTSIDE), "stray_nwell": True},
    "nmos_missing":           {"nmos": ()},
    "pmos_missing":           {"pmos": ()},
    "cell_missing":           {"name": "sar8_other"},
}


def main(argv):
    if len(argv) != 1:
        print("usage: rule_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)

    for name, options in CASES.items():
        comparator(os.path.join(folder, name + ".gds"), **options)

    # Fixed seed, so the garbled file is the same on every run
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(random.Random(130).randbytes(4096))

    with open(os.path.join(folder, "ring_pass.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[:len(whole) // 2])

    absent = os.path.join(folder, "absent.gds")
    if os.path.exists(absent):
        os.remove(absent)

    print(f"rule_cases: {len(CASES) + 2} cases written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
