import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tayprim import logic  # noqa: E402

CELL = "hv_flip_flop"
PORTS = ("VDD", "VSS", "D", "CK", "CKB", "RN", "Q", "QN")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/hv_flip_flop.sch.
# Rows are (name, kind, W, L, ng, (drain, gate, source)) as doc/tayprim.md gives them, units in table order.
DEVICES = (
    ("master_out_n", "nmos", 0.3, 0.45, 1, ("MASTER_B", "MASTER", "VSS")),
    ("master_in_n", "nmos", 0.3, 0.45, 1, ("D", "CKB", "MASTER")),
    ("master_hold_down_a", "nmos", 0.3, 0.45, 1, ("MASTER_HOLD", "MASTER_B", "VSS")),
    ("master_loop_n", "nmos", 0.3, 0.45, 1, ("MASTER_HOLD", "CK", "MASTER")),
    ("slave_in_n", "nmos", 0.3, 0.45, 1, ("MASTER_B", "CK", "SLAVE")),
    ("master_hold_down_b", "nmos", 0.3, 0.45, 1, ("MASTER_HOLD", "CLEAR", "VSS")),
    ("slave_loop_n", "nmos", 0.3, 0.45, 1, ("SLAVE_HOLD", "CKB", "SLAVE")),
    ("slave_out_n", "nmos", 0.3, 0.45, 1, ("Q", "SLAVE", "VSS")),
    ("clear_n", "nmos", 0.3, 0.45, 1, ("CLEAR", "RN", "VSS")),
    ("slave_hold_down_b", "nmos", 0.3, 0.45, 1, ("SLAVE_NAND", "RN", "VSS")),
    ("slave_hold_down_a", "nmos", 0.3, 0.45, 1, ("SLAVE_HOLD", "Q", "SLAVE_NAND")),
    ("qn_n", "nmos", 0.3, 0.45, 1, ("QN", "Q", "VSS")),
    ("master_out_p", "pmos", 0.6, 0.4, 1, ("MASTER_B", "MASTER", "VDD")),
    ("master_in_p", "pmos", 0.6, 0.4, 1, ("D", "CK", "MASTER")),
    ("master_hold_up_a", "pmos", 0.6, 0.4, 1, ("MASTER_NOR", "MASTER_B", "VDD")),
    ("master_hold_up_b", "pmos", 0.6, 0.4, 1, ("MASTER_HOLD", "CLEAR", "MASTER_NOR")),
    ("master_loop_p", "pmos", 0.6, 0.4, 1, ("MASTER_HOLD", "CKB", "MASTER")),
    ("slave_in_p", "pmos", 0.6, 0.4, 1, ("MASTER_B", "CKB", "SLAVE")),
    ("slave_loop_p", "pmos", 0.6, 0.4, 1, ("SLAVE_HOLD", "CK", "SLAVE")),
    ("clear_p", "pmos", 0.6, 0.4, 1, ("CLEAR", "RN", "VDD")),
    ("slave_out_p", "pmos", 0.6, 0.4, 1, ("Q", "SLAVE", "VDD")),
    ("slave_hold_up_b", "pmos", 0.6, 0.4, 1, ("SLAVE_HOLD", "RN", "VDD")),
    ("slave_hold_up_a", "pmos", 0.6, 0.4, 1, ("SLAVE_HOLD", "Q", "VDD")),
    ("qn_p", "pmos", 0.6, 0.4, 1, ("QN", "Q", "VDD")),
)


block, build, main = logic.generator(CELL, DEVICES, PORTS)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
