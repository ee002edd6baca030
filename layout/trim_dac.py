import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import hv_inverter  # noqa: E402
import hv_nand2  # noqa: E402

from tayprim import devices, logic, pdk, route  # noqa: E402

CELL = "trim_dac"
PORTS = ("VDD", "VSS", "IBIAS", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "RAMP", "RAMP_B", "IRP",
         "IBIAS_PHASES", "IBIAS_OTA")
# Inner nets labelled as well, so that benches can probe them on the extracted cell, as v(xdut.sum).
PROBES = ("SUM", "VCG", "GATE_RAMP", "GATE_DUMP")
BITS = range(6)

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/trim_dac.sch.
# Groups in the table form of devices.group_block, lengths in um, one finger per unit. Bodies are on VDD for
# PMOS and VSS for NMOS.
SWITCH_LETTERS = "ABCEFGHJKLMN"

GROUPS = {
    # 63 units in seven rows of nine put bit0 on the centre cell
    "trim_bits": {
        "kind": "pmos", "finger_width": 1.0, "length": 10.0, "rows": 7,
        "devices": {f"bit{bit}": (letter, 2 ** bit, (f"BIT{bit}", "IBIAS", "VDD"))
                    for bit, letter in zip(BITS, "ABCEFG")},
    },
    # Eight rows of 15, since in ten rows the middle units lie more than 20 um from the ring's taps (LU.a).
    "trim_reference": {
        "kind": "pmos", "finger_width": 1.0, "length": 10.0, "rows": 8,
        "devices": {
            "diode": ("A", 16, ("IBIAS", "IBIAS", "VDD")),
            "base": ("B", 96, ("SUM", "IBIAS", "VDD")),
            "copy": ("C", 4, ("COPY", "IBIAS", "VDD")),
            "bias_top": ("E", 4, ("BIAS_TOP", "BIAS_TOP", "VDD")),
        },
    },
    # the two switches matched, symmetric about the cascode
    "steering": {
        "kind": "pmos", "finger_width": 2.0, "length": 0.5,
        "pattern": [["D", "A", "B", "C", "B", "A", "D"]],
        "devices": {
            "ramp_switch": ("A", 2, ("IRP", "GATE_RAMP", "SUM")),
            "dump_switch": ("B", 2, ("VSS", "GATE_DUMP", "SUM")),
            "dump_cascode": ("C", 1, ("VSS", "VCG", "SUM_DUMP")),
        },
    },
    # each bit's two switches side by side, out first
    "trim_switches": {
        "kind": "pmos", "finger_width": 1.0, "length": 0.4,
        "pattern": [["D", *SWITCH_LETTERS, "D"]],
        "devices": {
            **{f"out{bit}": (SWITCH_LETTERS[2 * bit], 1, ("SUM", f"TRIM_B{bit}", f"BIT{bit}")) for bit in BITS},
            **{f"dump{bit}": (SWITCH_LETTERS[2 * bit + 1], 1, ("SUM_DUMP", f"TRIM{bit}", f"BIT{bit}")) for bit in BITS},
        },
    },
    "copies": {
        "kind": "nmos", "finger_width": 0.5, "length": 5.0, "rows": 1,
        "devices": {
            "copy_diode": ("A", 1, ("BIAS_N", "BIAS_N", "VSS")),
            "copy_phases": ("B", 2, ("IBIAS_PHASES", "BIAS_N", "VSS")),
            "copy_ota": ("C", 4, ("IBIAS_OTA", "BIAS_N", "VSS")),
            "bias_sink": ("E", 4, ("VCG", "BIAS_N", "VSS")),
        },
    },
}

# SINGLE DEVICES
# One logic cell, rows as in the cell scripts, (name, kind, W, L, ng, (drain, gate, source)). The pull-downs'
# sources are on VCG and their bodies on VSS. We took the order from searches outside the repository, first
# over all orders of the other nine devices, then over the NMOS orders and the places of the two pull-ups on EN.
# It gives the lowest cell in which every port keeps a free place for the router's stub. With the gate drivers
# in a cell of their own, DRIVE_RAMP or DRIVE_DUMP found no such place in any order.
SINGLE_PORTS = ("VDD", "VSS", "VCG", "BIAS_TOP", "EN", "EN_B", "COPY", "BIAS_N", "DRIVE_RAMP", "DRIVE_DUMP",
                "GATE_RAMP", "GATE_DUMP")
SINGLE_DEVICES = (
    ("gate_ramp_down", "nmos", 0.6, 0.45, 1, ("GATE_RAMP", "DRIVE_RAMP", "VCG")),
    ("copy_off", "nmos", 0.3, 0.45, 1, ("BIAS_N", "EN_B", "VSS")),
    ("gate_dump_down", "nmos", 0.6, 0.45, 1, ("GATE_DUMP", "DRIVE_DUMP", "VCG")),
    ("copy_enable", "nmos", 0.5, 0.45, 1, ("COPY", "EN", "BIAS_N")),
    ("gate_ramp_off", "pmos", 0.3, 0.4, 1, ("GATE_RAMP", "EN", "VDD")),
    ("gate_ramp_up", "pmos", 0.6, 0.4, 1, ("GATE_RAMP", "DRIVE_RAMP", "VDD")),
    ("bias_cascode", "pmos", 0.5, 0.5, 1, ("VCG", "VCG", "BIAS_TOP")),
    ("bias_decouple", "pmos", 10.0, 10.0, 1, ("VDD", "VCG", "VDD")),
    ("bias_off", "pmos", 0.6, 0.4, 1, ("VCG", "EN", "VDD")),
    ("gate_dump_off", "pmos", 0.3, 0.4, 1, ("GATE_DUMP", "EN", "VDD")),
    ("gate_dump_up", "pmos", 0.6, 0.4, 1, ("GATE_DUMP", "DRIVE_DUMP", "VDD")),
)
SINGLES = "single_devices"

# INSTANCES
# Each is (cell, nets in the order of the cell's ports), as the schematic connects them.
SUBCELLS = {module.CELL: module for module in (hv_inverter, hv_nand2)}
INSTANCES = {
    **{f"trim_inverter{bit}": ("hv_inverter", ("VDD", "VSS", f"TRIM{bit}", f"TRIM_B{bit}")) for bit in BITS},
    "enable_inverter": ("hv_inverter", ("VDD", "VSS", "EN", "EN_B")),
    "drive_ramp": ("hv_nand2", ("VDD", "VSS", "RAMP_B", "DRIVE_DUMP", "DRIVE_RAMP")),
    "drive_dump": ("hv_nand2", ("VDD", "VSS", "RAMP", "DRIVE_RAMP", "DRIVE_DUMP")),
}

# FLOORPLAN
# Rows from the bottom, blocks from the left. The bits share the bottom row with the switches that take them
# on the left and the steering on the right, so IRP lies at the cell's right edge. The reference array takes
# the middle row alone, which keeps the cell to the bits' row's width (218 um against 407 um with both arrays
# in one row). Nets between the rows meet on trunks at the left, so the trim switches and their inverters
# start their rows.
FLOORPLAN = [
    ["trim_switches", "trim_bits", "drive_ramp", "drive_dump", "enable_inverter", SINGLES, "steering"],
    ["trim_reference"],
    [*(f"trim_inverter{bit}" for bit in BITS), "copies"],
]


class LayoutError(Exception):
    pass


def draw_blocks(layout):
    """Every block of the floorplan, by name."""
    blocks = {name: devices.group_block(layout, name, spec) for name, spec in GROUPS.items()}
    singles = logic.cell(layout, f"{CELL}_{SINGLES}", SINGLE_DEVICES, SINGLE_PORTS, labels=False)
    blocks[SINGLES] = logic.instance(layout, SINGLES, singles, SINGLE_PORTS)
    # unlabelled, as in fvc_phases, so that only the top cell names nets
    cells = {name: module.block(layout, labels=False) for name, module in SUBCELLS.items()}
    for name, (cell_name, nets) in INSTANCES.items():
        blocks[name] = logic.instance(layout, name, cells[cell_name], nets)
    return blocks


def build():
    """The trim DAC in a fresh layout; returns (layout, top cell)."""
    layout = pdk.new_layout()
    blocks = draw_blocks(layout)
    rows = [[blocks.pop(name) for name in row] for row in FLOORPLAN]
    if blocks:
        raise LayoutError(f"the floorplan leaves out {sorted(blocks)}")
    top = layout.create_cell(CELL)
    routing = logic.place_and_route(top, rows)
    for net in PORTS + PROBES:
        route.label(top, "Metal2", routing.terminal(net), net)
    return layout, top


def main(argv):
    return pdk.generator_main(argv, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
