import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import logic, pdk  # noqa: E402

CELL = "hv_transmission_gate"
PORTS = ("VDD", "VSS", "A", "B", "C", "CB")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/hv_transmission_gate.sch.
# Each device is (name, kind, W, L, ng, (drain, gate, source)), W and L in um, W summed over ng units
# of one finger. NMOS bodies are on VSS and PMOS bodies on VDD. Each row's units run left to right
# in table order.
DEVICES = (
    ("pass_n", "nmos", 0.3, 0.45, 1, ("A", "C", "B")),
    ("pass_p", "pmos", 0.6, 0.4, 1, ("A", "CB", "B")),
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
