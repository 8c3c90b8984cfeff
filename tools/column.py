import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_png import render             # noqa: E402
from tile_check import abutment_box        # noqa: E402

TILES = 14


def read_top(layout, path):
    """The top cell of a GDS file, copied into layout with its own subcells."""
    if not Path(path).is_file():
        raise ValueError(f"no layout: {path}")
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    cell = layout.create_cell(tops[0].name)
    cell.copy_tree(tops[0])
    return cell


def build(stage_path, comparator_path):
    layout = db.Layout()
    layout.dbu = 0.001
    stage = read_top(layout, stage_path)
    comparator = read_top(layout, comparator_path)
    stage_box, comparator_box = abutment_box(stage), abutment_box(comparator)
    column = layout.create_cell("column")

    # Stage k+1 stands on stage k, and each comparator's box abuts its stage's right side
    # with their bottoms level.
    outline = db.DBox()
    for tile in range(TILES):
        y = tile * stage_box.height()
        for cell, box, x in ((stage, stage_box, 0), (comparator, comparator_box, stage_box.width())):
            shift = db.DVector(x - box.left, y - box.bottom)
            column.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
            outline += box.moved(shift)
    return layout, column, outline


def main(arguments):
    if len(arguments) != 4:
        sys.exit("usage: column.py STAGE_GDS COMPARATOR_GDS COLUMN_GDS PNG")
    stage_path, comparator_path, column_path, png_path = arguments
    try:
        layout, column, outline = build(stage_path, comparator_path)
    except (ValueError, RuntimeError) as problem:
        print(f"column: {problem}")
        sys.exit(1)

    Path(column_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(column_path)
    print(f"column_width_um = {outline.width():.2f}")
    print(f"column_height_um = {outline.height():.2f}")
    print(f"column_area_um2 = {outline.area():.0f}")
    render(column_path, png_path, longest=700)


if __name__ == "__main__":
    main(sys.argv[1:])
