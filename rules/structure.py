# ---------------------------------------------------------------------------
# structure.py   structural rules of the converter cells
# ---------------------------------------------------------------------------
"""Check the structure of one cell of a SKY130 GDS file.

Usage: structure.py GDS [--cell NAME]

Prints one line per check and exits 0 only when every check passes,
1 when a check fails and 2 when the checks cannot run.
"""

import argparse
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# SKY130 layers
# ---------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)

GDS_HEADER   = b"\x00\x06\x00\x02"
DEFAULT_CELL = "sar8_comparator"


class InputError(Exception):
    """An input the checks cannot run on."""


# ---------------------------------------------------------------------------
# Layout access
# ---------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise InputError(f"layout file {path} is missing")

    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise InputError(f"{path} is not a GDS file, it has no GDSII header record")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise InputError(f"{path} is not a readable GDS file, {reason}") from None
    return layout


def micron(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def where(box):
    return (f"({micron(box.left)}, {micron(box.bottom)}) to "
            f"({micron(box.right)}, {micron(box.top)}) um")


class FlatCell:
    """Shapes of one cell flattened through its hierarchy, by layer."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell   = cell
        self.name   = cell.name
        self.dbu    = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def box(self, shape):
        return shape.bbox().to_dtype(self.dbu)


# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

def filled_holes(ring):
    holes = db.Region()
    for polygon in ring.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def check_ring(flat, title, tap, tap_name, tap_rule, diffusions, device, diffusion_rule):
    """A closed tap ring whose holes hold every diffusion of one device type."""
    label = f"ring {title}"

    # Minimum coherence, so that bars touching at one corner point stay apart
    ring = tap.merged(True, 0)

    if ring.is_empty():
        return False, f"{label}: FAIL missing, no {tap_name} ({tap_rule}) in {flat.name}"

    holes = filled_holes(ring)
    if holes.is_empty():
        pieces = ring.count()
        return False, (f"{label}: FAIL open, the {tap_name} forms no closed ring, "
                       f"{plural(pieces, 'piece')} spanning {where(flat.box(ring))}")

    devices = diffusions.merged(True, 0)
    if devices.is_empty():
        return False, f"{label}: FAIL no {device} diffusion ({diffusion_rule}) in {flat.name}"

    outside = list(devices.not_inside(holes).each())
    if outside:
        shown = ", ".join(where(flat.box(polygon)) for polygon in outside[:3])
        more  = f" and {len(outside) - 3} more" if len(outside) > 3 else ""
        return False, (f"{label}: FAIL {len(outside)} of {plural(devices.count(), device + ' diffusion')} "
                       f"outside the ring, at {shown}{more}")

    return True, f"{label}: closed, {plural(devices.count(), device + ' diffusion')} inside"


def check_substrate_ring(flat):
    nwell = flat.region(NWELL)
    return check_ring(
        flat, "substrate",
        flat.region(TAP) & flat.region(PSDM) - nwell,
        "p-tap", "tap 65/44 under psdm 94/20 outside nwell 64/20",
        flat.region(DIFF) - nwell,
        "NMOS", "diff 65/20 outside nwell 64/20")


def check_nwell_ring(flat):
    nwell = flat.region(NWELL)
    return check_ring(
        flat, "n-well",
        flat.region(TAP) & flat.region(NSDM) & nwell,
        "n-tap", "tap 65/44 under nsdm 93/44 inside nwell 64/20",
        flat.region(DIFF) & nwell,
        "PMOS", "diff 65/20 inside nwell 64/20")


# ---------------------------------------------------------------------------
# Checks of each cell
# ---------------------------------------------------------------------------

CHECKS = {
    "sar8_comparator": [check_substrate_ring, check_nwell_ring],
}


def run(path, cell_name):
    layout = read_layout(path)

    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"cell {cell_name} is not in {path}")

    checks = CHECKS.get(cell_name)
    if not checks:
        raise InputError(f"no structural checks are defined for cell {cell_name}")

    flat   = FlatCell(layout, cell)
    failed = 0
    for check in checks:
        passed, line = check(flat)
        print(line, flush=True)
        if not passed:
            failed += 1
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(description="Structural rules of the converter cells.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", default=DEFAULT_CELL, help=f"cell to check (default {DEFAULT_CELL})")
    arguments = parser.parse_args(argv)

    try:
        return run(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"structure: FAIL {error}", flush=True)
    except Exception as error:
        print(f"structure: FAIL internal error, {type(error).__name__}: {error}", flush=True)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
