import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from tayprim import pdk  # noqa: E402

# LENGTHS IN UM
RUN = 50.0
CLEARANCE = 10.0
NEAR = 2.0
FAR = 12.0
VARIANTS = ("coupled", "apart", "units")


def load_generator():
    spec = importlib.util.spec_from_file_location("fvc_caps_layout", ROOT / "layout" / "fvc_caps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def path_boxes(points, width):
    half = width // 2
    boxes = []
    for start, end in zip(points, points[1:]):
        boxes.append(db.Box(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                            max(start[0], end[0]) - half + width, max(start[1], end[1]) - half + width))
    return boxes


def add_pair(array, space):
    """Extends both pins into a pair of TopMetal2 lines that run side by side for RUN below the array."""
    cell = array.cell
    layout = cell.layout()
    layer = pdk.layer(layout, "TopMetal2")
    width = array.pins["C1"].width()
    box = cell.bbox()
    c1_x = array.pins["C1"].center().x
    c1_y = box.bottom - pdk.to_dbu(CLEARANCE)
    c2_y = c1_y - width - pdk.to_dbu(space)
    run_end = c1_x + pdk.to_dbu(RUN)
    side_x = max(run_end, box.right) + pdk.to_dbu(CLEARANCE)
    top_y = box.top + pdk.to_dbu(CLEARANCE)
    c2_x = array.pins["C2"].center().x
    c1_path = [(c1_x, array.pins["C1"].bottom), (c1_x, c1_y), (run_end, c1_y)]
    # C2 comes round the right side of the array and runs back under the C1 line
    c2_path = [(c2_x, array.pins["C2"].top), (c2_x, top_y), (side_x, top_y), (side_x, c2_y), (c1_x, c2_y)]
    for points in (c1_path, c2_path):
        for piece in path_boxes(points, width):
            cell.shapes(layer).insert(piece)


def split_units(array):
    """Leaves the unit cells alone: no links, straps or pins, and each active unit labelled as a net of its own."""
    cell = array.cell
    layout = cell.layout()
    for purpose in ("drawing", "pin", "text"):
        cell.shapes(pdk.layer(layout, "TopMetal2", purpose)).clear()
    for unit in array.units:
        if unit.label != "D":
            name = f"{array.nets[unit.label]}_{unit.row}_{unit.column}"
            cell.shapes(pdk.layer(layout, "TopMetal2", "text")).insert(db.Text(name, db.Trans(unit.centre)))


def main(argv):
    if len(argv) != 3 or argv[1] not in VARIANTS:
        print(f"usage: {Path(argv[0]).name} {{{','.join(VARIANTS)}}} OUTPUT.gds", file=sys.stderr)
        return 2
    generator = load_generator()
    # the layout is held here, since KLayout frees its cells with it
    layout, _, array = generator.build()
    if argv[1] == "units":
        split_units(array)
    else:
        add_pair(array, NEAR if argv[1] == "coupled" else FAR)
    output = Path(argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    array.cell.write(str(output))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
