import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import cap_array, pdk  # noqa: E402

CELL = "fvc_caps"

# DEVICE TABLE
# The layout keeps its own copy of the sizes; LVS compares it with xschem/fvc_caps.sch.
COUNTS = {"A": 10, "B": 3}
NETS = {"A": "C1", "B": "C2"}
ROWS, COLUMNS = 3, 5
# The unit is sized so that the whole C1 net is 1.00 pF at tt. Until the converter is drawn, its switch
# junctions on C1 are taken as 26 fF, which leaves 974 fF for the ten units with their wiring.
UNIT_SIDE = 7.795  # um
SIDES = {"A": "bottom", "B": "top"}


def draw(layout):
    """The array in layout, for this cell or a level above; returns the array."""
    return cap_array.cap_array(layout, CELL, COUNTS, NETS, ROWS, COLUMNS, UNIT_SIDE, supply="VSS", sides=SIDES)


def build():
    """The cell in a fresh layout; returns (layout, top cell, array)."""
    layout = pdk.new_layout()
    array = draw(layout)
    return layout, array.cell, array


def main(argv):
    return pdk.generator_main(argv, lambda: build()[:2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
