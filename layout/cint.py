import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import cap_array, pdk  # noqa: E402

CELL = "cint"

# DEVICE TABLE
# The layout keeps its own copy of the sizes; LVS compares it with xschem/cint.sch.
# A single kit capacitor stops at 8 pF, so CINT is four units of 2.5 pF.
COUNTS = {"A": 4}
NETS = {"A": "VCNTL"}
ROWS, COLUMNS = 2, 2
UNIT_SIDE = 40.7  # um


def build():
    """The cell in a fresh layout; returns (layout, top cell, array)."""
    layout = pdk.new_layout()
    array = cap_array.cap_array(layout, CELL, COUNTS, NETS, ROWS, COLUMNS, UNIT_SIDE, supply="VSS",
                                ring=0, shield=False, sides={"A": "top"})
    return layout, array.cell, array


def main(argv):
    return pdk.generator_main(argv, lambda: build()[:2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
