import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import logic, pdk  # noqa: E402

CELL = "hv_delay_reset"
PORTS = ("VDD", "VSS", "A", "Y", "Y_B", "EN", "PBIAS")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/hv_delay_reset.sch.
# Each device is (name, kind, W, L, ng, (drain, gate, source)), W and L in um, W summed over ng units
# of one finger. NMOS bodies are on VSS and PMOS bodies on VDD. Each row's units run left to right
# in table order.
DEVICES = (
    ("input_n", "nmos", 0.3, 0.45, 1, ("A_B", "A", "VSS")),
    ("restart", "nmos", 0.3, 0.45, 1, ("X", "A_B", "VSS")),
    ("sense_n", "nmos", 0.3, 2, 1, ("Y_B", "X", "VSS")),
    ("out_n", "nmos", 0.3, 0.45, 1, ("Y", "Y_B", "VSS")),
    ("input_p", "pmos", 0.6, 0.4, 1, ("A_B", "A", "VDD")),
    ("clear", "pmos", 0.6, 0.4, 1, ("X", "EN", "VDD")),
    ("switch", "pmos", 0.6, 0.4, 1, ("X", "A_B", "SOURCE")),
    ("sense_p", "pmos", 0.6, 0.4, 1, ("Y_B", "X", "VDD")),
    ("snap", "pmos", 0.6, 0.4, 1, ("SOURCE", "Y_B", "VDD")),
    ("out_p", "pmos", 0.6, 0.4, 1, ("Y", "Y_B", "VDD")),
    # MOS capacitor on X
    ("cap", "pmos", 4, 2, 1, ("VDD", "X", "VDD")),
    ("source", "pmos", 1, 2, 1, ("SOURCE", "PBIAS", "VDD")),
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
