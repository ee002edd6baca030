import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import logic  # noqa: E402

CELL = "hv_delay_watchdog"
PORTS = ("VDD", "VSS", "A", "Y", "Y_B", "EN", "PBIAS")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/hv_delay_watchdog.sch.
# Rows are (name, kind, W, L, ng, (drain, gate, source)) as doc/tayprim.md gives them, units in table order.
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
    # XMsource_1 and XMsource_2 in series, one stacked unit
    ("source", "pmos", 1, 20, 1, ("SOURCE", "PBIAS", "VDD"), 2),
    # MOS capacitor on X
    ("cap", "pmos", 6, 5, 1, ("VDD", "X", "VDD")),
)

# the 21 um stack takes a PMOS row of its own above the others
ROWS = {"source": 1}


block, build, main = logic.generator(CELL, DEVICES, PORTS, ROWS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
