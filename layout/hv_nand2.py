import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import logic  # noqa: E402

CELL = "hv_nand2"
PORTS = ("VDD", "VSS", "A", "B", "Y")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/hv_nand2.sch.
# Rows are (name, kind, W, L, ng, (drain, gate, source)) as doc/tayprim.md gives them, units in table order.
DEVICES = (
    ("pull_down_b", "nmos", 0.6, 0.45, 1, ("STACK", "B", "VSS")),
    ("pull_down_a", "nmos", 0.6, 0.45, 1, ("Y", "A", "STACK")),
    ("pull_up_b", "pmos", 0.6, 0.4, 1, ("Y", "B", "VDD")),
    ("pull_up_a", "pmos", 0.6, 0.4, 1, ("Y", "A", "VDD")),
)


block, build, main = logic.generator(CELL, DEVICES, PORTS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
