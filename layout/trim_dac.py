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
    # Eight rows of 16, since in ten rows the middle units lie more than 20 um from the ring's taps (LU.a).
    "trim_reference": {
        "kind": "pmos", "finger_width": 1.0, "length": 10.0, "rows": 8,
        "devices": {
            "diode": ("A", 16, ("IBIAS", "IBIAS", "VDD")),
            "base": ("B", 96, ("SUM", "IBIAS", "VDD")),
            "copy": ("C", 8, ("COPY", "IBIAS", "VDD")),
            "bias_top": ("E", 8, ("BIAS_TOP", "BIAS_TOP", "VDD")),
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
        "kind": "nmos", "finger_width": 1.0, "length": 10.0, "rows": 2,
        "devices": {
            "copy_diode": ("A", 2, ("BIAS_N", "BIAS_N", "VSS")),
            "copy_phases": ("B", 2, ("IBIAS_PHASES", "BIAS_N", "VSS")),
            "copy_ota": ("C", 4, ("IBIAS_OTA", "BIAS_N", "VSS")),
            "bias_sink": ("E", 8, ("VCG", "BIAS_N", "VSS")),
        },
    },
}

# STEERING
# The steering pair with the inverters that drive its gates, in one logic cell, so that each gate's wiring
# stays a few um long. Each gate falls to VCG, and every femtofarad on it pours 2.3 V into VCG at each
# falling edge. With the drivers in a cell of their own and the router between, each gate carried 40 fF of
# wiring, and at 12 MHz the charge outran VCG's 1 uA of bias and lifted VCG by 0.55 V within four ramps.
# Rows as in the cell scripts, (name, kind, W, L, ng, (drain, gate, source)). The switches take the order
# A B B A about the dump cascode, and the pull-downs' sources are on VCG with their bodies on VSS.
STEERING_PORTS = ("VDD", "VSS", "VCG", "EN", "SUM", "SUM_DUMP", "IRP", "DRIVE_RAMP", "DRIVE_DUMP", "GATE_RAMP",
                  "GATE_DUMP", "DUMP")
# The dump side's drains go to VSS, which a PMOS row may not reach inside the cell; DUMP meets VSS above.
STEERING_NETS = tuple("VSS" if port == "DUMP" else port for port in STEERING_PORTS)
STEERING_DEVICES = (
    ("gate_ramp_down", "nmos", 0.6, 0.45, 1, ("GATE_RAMP", "DRIVE_RAMP", "VCG")),
    ("gate_dump_down", "nmos", 0.6, 0.45, 1, ("GATE_DUMP", "DRIVE_DUMP", "VCG")),
    ("gate_ramp_off", "pmos", 0.3, 0.4, 1, ("GATE_RAMP", "EN", "VDD")),
    ("gate_ramp_up", "pmos", 0.6, 0.4, 1, ("GATE_RAMP", "DRIVE_RAMP", "VDD")),
    ("ramp_switch_left", "pmos", 2.0, 0.5, 1, ("IRP", "GATE_RAMP", "SUM")),
    ("dump_switch_left", "pmos", 2.0, 0.5, 1, ("DUMP", "GATE_DUMP", "SUM")),
    ("dump_cascode", "pmos", 2.0, 0.5, 1, ("DUMP", "VCG", "SUM_DUMP")),
    ("dump_switch_right", "pmos", 2.0, 0.5, 1, ("DUMP", "GATE_DUMP", "SUM")),
    ("ramp_switch_right", "pmos", 2.0, 0.5, 1, ("IRP", "GATE_RAMP", "SUM")),
    ("gate_dump_up", "pmos", 0.6, 0.4, 1, ("GATE_DUMP", "DRIVE_DUMP", "VDD")),
    ("gate_dump_off", "pmos", 0.3, 0.4, 1, ("GATE_DUMP", "EN", "VDD")),
)
STEERING = "steering"

# SINGLE DEVICES
# One logic cell, rows as in the cell scripts.
SINGLE_PORTS = ("VDD", "VSS", "VCG", "BIAS_TOP", "EN", "EN_B", "COPY", "BIAS_N")
SINGLE_DEVICES = (
    ("copy_off", "nmos", 0.3, 0.45, 1, ("BIAS_N", "EN_B", "VSS")),
    ("copy_enable", "nmos", 0.5, 0.45, 1, ("COPY", "EN", "BIAS_N")),
    ("bias_cascode", "pmos", 1.0, 0.5, 1, ("VCG", "VCG", "BIAS_TOP")),
    ("bias_decouple", "pmos", 20.0, 10.0, 2, ("VDD", "VCG", "VDD")),
    ("bias_off", "pmos", 0.6, 0.4, 1, ("VCG", "EN", "VDD")),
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
    ["trim_switches", "trim_bits", "drive_ramp", "drive_dump", "enable_inverter", SINGLES, STEERING],
    ["trim_reference"],
    [*(f"trim_inverter{bit}" for bit in BITS), "copies"],
]


class LayoutError(Exception):
    pass


def _renamed(spec, net):
    """A group table with its device nets renamed by net."""
    devices_renamed = {device: (letter, count, tuple(net(item) for item in triple))
                       for device, (letter, count, triple) in spec["devices"].items()}
    return {**spec, "devices": devices_renamed}


def draw_blocks(layout, net=str, cells=None):
    """Every block of the floorplan, by name, its nets renamed by net for a level above that places them.

    cells holds subcells already drawn in layout, by name, and takes those drawn here.
    """
    blocks = {name: devices.group_block(layout, name, _renamed(spec, net)) for name, spec in GROUPS.items()}
    singles = logic.cell(layout, f"{CELL}_{SINGLES}", SINGLE_DEVICES, SINGLE_PORTS, labels=False)
    blocks[SINGLES] = logic.instance(layout, SINGLES, singles, [net(item) for item in SINGLE_PORTS])
    steering = logic.cell(layout, f"{CELL}_{STEERING}", STEERING_DEVICES, STEERING_PORTS, labels=False)
    blocks[STEERING] = logic.instance(layout, STEERING, steering, [net(item) for item in STEERING_NETS])
    # unlabelled, as in fvc_phases, so that only the top cell names nets
    cells = {} if cells is None else cells
    for name, module in SUBCELLS.items():
        if name not in cells:
            cells[name] = module.block(layout, labels=False)
    for name, (cell_name, nets) in INSTANCES.items():
        blocks[name] = logic.instance(layout, name, cells[cell_name], [net(item) for item in nets])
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
