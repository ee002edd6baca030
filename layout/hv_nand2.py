import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import logic, pdk  # noqa: E402

CELL = "hv_nand2"
PORTS = ("VDD", "VSS", "A", "B", "Y")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/hv_nand2.sch.
# Each device is (name, kind, W, L, ng, (drain, gate, source)), W and L in um, W summed over ng units
# of one finger. NMOS bodies are on VSS and PMOS bodies on VDD. Each row's units run left to right
# in table order.
DEVICES = (
    ("pull_down_b", "nmos", 0.6, 0.45, 1, ("STACK", "B", "VSS")),
    ("pull_down_a", "nmos", 0.6, 0.45, 1, ("Y", "A", "STACK")),
    ("pull_up_b", "pmos", 0.6, 0.4, 1, ("Y", "B", "VDD")),
    ("pull_up_a", "pmos", 0.6, 0.4, 1, ("Y", "A", "VDD")),
)


def block(layout, labels=True):
    """The cell in layout; without labels for a level above that ties some of its ports together."""
    return logic.cell(layout, CELL, DEVICES, PORTS, labels)


def build():
    """The cell in a fresh layout; returns (layout, top cell, logic cell)."""
    layout = pdk.new_layout()
    drawn = block(layout)
    return layout, drawn.cell, drawn


def main(argv):
    return pdk.generator_main(argv, lambda: build()[:2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
