import os
import sys

import klayout.db as db

BOUNDARY = (235, 4)         # prBoundary
METALS = range(67, 73)      # li1 to met5
TOLERANCE = 0.005           # um
CONTINUED = {"inp": "outp", "inn": "outn"}  # stage nets that leave the top edge under another name


def read_cell(path):
    """The top cell's abutment box and its port labels as (net, x, y), in um."""
    if not os.path.isfile(path):
        raise ValueError(f"no layout: {path}")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    labels = []
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in METALS:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.dtext
                labels.append((text.string, text.x, text.y))
    return abutment_box(top), labels


def abutment_box(cell):
    """The cell's prBoundary, or its bounding box where it has none, in um."""
    layout = cell.layout()
    box = db.DBox()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == BOUNDARY:
            box += cell.dbbox_per_layer(index)
    if box.empty():
        box = cell.dbbox()
    if box.empty():
        raise ValueError(f"{cell.name} is empty")
    return box


def sides(box, x, y):
    def near(a, b):
        return abs(a - b) <= TOLERANCE

    along_x = box.left - TOLERANCE <= x <= box.right + TOLERANCE
    along_y = box.bottom - TOLERANCE <= y <= box.top + TOLERANCE
    found = set()
    if along_x and near(y, box.bottom):
        found.add("bottom")
    if along_x and near(y, box.top):
        found.add("top")
    if along_y and near(x, box.left):
        found.add("left")
    if along_y and near(x, box.right):
        found.add("right")
    return found


def on_side(box, labels, side):
    """{net: positions along the side, from the box's own corner}"""
    found = {}
    for net, x, y in labels:
        if side in sides(box, x, y):
            found.setdefault(net, []).append(x - box.left if side in ("bottom", "top") else y - box.bottom)
    return found


def matched(position, positions):
    return any(abs(position - other) <= TOLERANCE for other in positions)


def violations(cells):
    found = []

    # LABELS ON THE EDGE
    for name, (box, labels) in cells.items():
        for net, x, y in labels:
            if not sides(box, x, y):
                found.append(f"{name}: {net} at ({x:.3f}, {y:.3f}) is off the abutment box edge")

    # TRACKS THROUGH THE COLUMN
    for name, (box, labels) in cells.items():
        bottom, top = on_side(box, labels, "bottom"), on_side(box, labels, "top")
        if name == "stage":
            for net, continued in CONTINUED.items():
                if net not in bottom:
                    found.append(f"stage: no {net} on the bottom edge")
                if continued not in top:
                    found.append(f"stage: no {continued} on the top edge")
        for net, xs in bottom.items():
            above = CONTINUED.get(net, net) if name == "stage" else net
            for x in xs:
                if not matched(x, top.get(above, [])):
                    found.append(f"{name}: {net} at x = {x:.3f} on the bottom edge has no {above} above it")

    # STAGE TO COMPARATOR
    right = on_side(*cells["stage"], "right")
    left = on_side(*cells["comparator"], "left")
    for net in sorted(right.keys() & left.keys()):
        if not all(matched(y, left[net]) for y in right[net]) or not all(matched(y, right[net]) for y in left[net]):
            found.append(f"{net} at y = {', '.join(f'{y:.3f}' for y in right[net])} on the stage's right edge, "
                         f"{', '.join(f'{y:.3f}' for y in left[net])} on the comparator's left edge")

    heights = {name: box.height() for name, (box, _) in cells.items()}
    if abs(heights["stage"] - heights["comparator"]) > TOLERANCE:
        found.append(f"stage is {heights['stage']:.3f} um high, comparator {heights['comparator']:.3f} um")
    return found


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: tile_check.py STAGE_GDS COMPARATOR_GDS")
    try:
        cells = {name: read_cell(path) for name, path in zip(("stage", "comparator"), arguments)}
    except (ValueError, RuntimeError) as problem:
        print(f"tile_check: {problem}")
        sys.exit(1)
    found = violations(cells)
    for violation in found:
        print(violation)
    print(f"tile_violations = {len(found)}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
