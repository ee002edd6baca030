import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import logic  # noqa: E402

CELL = "hv_transmission_gate"
PORTS = ("VDD", "VSS", "A", "B", "C", "CB")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/hv_transmission_gate.sch.
# Rows are (name, kind, W, L, ng, (drain, gate, source)) as doc/tayprim.md gives them, units in table order.
DEVICES = (
    ("pass_n", "nmos", 0.3, 0.45, 1, ("A", "C", "B")),
    ("pass_p", "pmos", 0.6, 0.4, 1, ("A", "CB", "B")),
)


block, build, main = logic.generator(CELL, DEVICES, PORTS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
