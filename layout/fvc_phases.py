import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import hv_delay_gap  # noqa: E402
import hv_delay_reset  # noqa: E402
import hv_delay_transfer  # noqa: E402
import hv_delay_watchdog  # noqa: E402
import hv_flip_flop  # noqa: E402
import hv_inverter  # noqa: E402
import hv_nand2  # noqa: E402
import hv_transmission_gate  # noqa: E402

from tayprim import logic, pdk, route  # noqa: E402

CELL = "fvc_phases"
PORTS = ("VDD", "VSS", "VCMP", "EN", "IBIAS", "VD50", "RAMP", "RAMP_B", "XFER", "XFER_B", "RST", "WATCHDOG")
SUBCELLS = {module.CELL: module for module in (hv_inverter, hv_nand2, hv_transmission_gate, hv_flip_flop,
                                               hv_delay_gap, hv_delay_transfer, hv_delay_reset, hv_delay_watchdog)}

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/fvc_phases.sch.
# Rows as in the cell scripts, a seventh entry for a stack. The diode is two units of 1u x 2 x 10u.
BIAS = "bias"
BIAS_PORTS = ("VDD", "IBIAS")
DEVICES = (
    ("bias_diode", "pmos", 2, 20, 2, ("IBIAS", "IBIAS", "VDD"), 2),
    # 1 pF of gate from the line to VDD holds the sources' gate voltage against the kicks of switching nets
    ("bias_decouple", "pmos", 20, 10, 2, ("VDD", "IBIAS", "VDD")),
)

# INSTANCES
# Each is (cell, nets in the order of the cell's ports), as the schematic connects them.
INSTANCES = {
    "clock_1": ("hv_inverter", ("VDD", "VSS", "VCMP", "CLOCK_1")),
    "clock_2": ("hv_inverter", ("VDD", "VSS", "CLOCK_1", "CK")),
    "clock_pass": ("hv_transmission_gate", ("VDD", "VSS", "VCMP", "CLOCK_PASS", "VDD", "VSS")),
    "clock_3": ("hv_inverter", ("VDD", "VSS", "CLOCK_PASS", "CKB")),
    "divider": ("hv_flip_flop", ("VDD", "VSS", "QN", "CK", "CKB", "EN", "Q", "QN")),
    "ramp_1": ("hv_inverter", ("VDD", "VSS", "Q", "RAMP_1")),
    "ramp_2": ("hv_inverter", ("VDD", "VSS", "RAMP_1", "RAMP")),
    "ramp_pass": ("hv_transmission_gate", ("VDD", "VSS", "Q", "RAMP_PASS", "VDD", "VSS")),
    "ramp_3": ("hv_inverter", ("VDD", "VSS", "RAMP_PASS", "RAMP_B")),
    "vd50": ("hv_inverter", ("VDD", "VSS", "QN", "VD50")),
    "gap_1": ("hv_delay_gap", ("VDD", "VSS", "QN", "GAP_1", "GAP_1_B", "EN", "IBIAS")),
    "transfer": ("hv_delay_transfer", ("VDD", "VSS", "GAP_1", "TRANSFER_END", "TRANSFER_END_B", "EN", "IBIAS")),
    "gap_2": ("hv_delay_gap", ("VDD", "VSS", "TRANSFER_END", "GAP_2", "GAP_2_B", "EN", "IBIAS")),
    "reset": ("hv_delay_reset", ("VDD", "VSS", "GAP_2", "RESET_END", "RESET_END_B", "EN", "IBIAS")),
    "transfer_nand": ("hv_nand2", ("VDD", "VSS", "GAP_1", "TRANSFER_END_B", "TRANSFER_PULSE_B")),
    "transfer_pulse": ("hv_inverter", ("VDD", "VSS", "TRANSFER_PULSE_B", "TRANSFER_PULSE")),
    "transfer_enable": ("hv_nand2", ("VDD", "VSS", "TRANSFER_PULSE", "EN", "TRANSFER_B")),
    "transfer_pass": ("hv_transmission_gate", ("VDD", "VSS", "TRANSFER_B", "TRANSFER_PASS", "VDD", "VSS")),
    "transfer_1": ("hv_inverter", ("VDD", "VSS", "TRANSFER_PASS", "XFER")),
    "transfer_2": ("hv_inverter", ("VDD", "VSS", "TRANSFER_B", "TRANSFER_2")),
    "transfer_3": ("hv_inverter", ("VDD", "VSS", "TRANSFER_2", "XFER_B")),
    "reset_nand": ("hv_nand2", ("VDD", "VSS", "GAP_2", "RESET_END_B", "RESET_PULSE_B")),
    "enable_b": ("hv_inverter", ("VDD", "VSS", "EN", "EN_B")),
    "reset_idle": ("hv_nand2", ("VDD", "VSS", "EN_B", "XFER_B", "RESET_IDLE_B")),
    "reset_out": ("hv_nand2", ("VDD", "VSS", "RESET_PULSE_B", "RESET_IDLE_B", "RST")),
    "watchdog_high": ("hv_delay_watchdog", ("VDD", "VSS", "VD50", "WATCHDOG_HIGH", "WATCHDOG_HIGH_B", "VDD",
                                            "IBIAS")),
    "watchdog_low": ("hv_delay_watchdog", ("VDD", "VSS", "QN", "WATCHDOG_LOW", "WATCHDOG_LOW_B", "EN", "IBIAS")),
    "watchdog_nand": ("hv_nand2", ("VDD", "VSS", "WATCHDOG_HIGH_B", "WATCHDOG_LOW_B", "WATCHDOG")),
}

# FLOORPLAN
# Rows from the bottom, blocks from the left. Nets that reach several rows meet on trunks at the left, so
# the divider and the delays, on QN, EN and IBIAS, start their rows. The 45 um bias takes a row of its
# own, which keeps the others to the width of the transfer chain.
FLOORPLAN = [
    ["divider", "clock_3", "clock_pass", "clock_2", "clock_1", "ramp_1", "ramp_2", "ramp_pass", "ramp_3"],
    ["vd50", "watchdog_high", "watchdog_low", "watchdog_nand"],
    ["gap_1", "transfer", "transfer_nand", "transfer_pulse", "transfer_enable", "transfer_pass", "transfer_1",
     "transfer_2", "transfer_3"],
    ["gap_2", "reset", "reset_nand", "reset_out", "reset_idle", "enable_b"],
    [BIAS],
]


class LayoutError(Exception):
    pass


def draw_blocks(layout, net=str, cells=None):
    """Every block of the floorplan, by name, its nets renamed by net for a level above that places them.

    cells holds subcells already drawn in layout, by name, and takes those drawn here.
    """
    cells = {} if cells is None else cells
    # the level above ties ports of some instances together, so the subcells carry no labels of their own
    for name, module in SUBCELLS.items():
        if name not in cells:
            cells[name] = module.block(layout, labels=False)
    bias = logic.cell(layout, f"{CELL}_{BIAS}", DEVICES, BIAS_PORTS, labels=False)
    blocks = {BIAS: logic.instance(layout, BIAS, bias, [net(port) for port in BIAS_PORTS])}
    for name, (cell_name, nets) in INSTANCES.items():
        blocks[name] = logic.instance(layout, name, cells[cell_name], [net(item) for item in nets])
    return blocks


def build():
    """The phase generator in a fresh layout; returns (layout, top cell, routing)."""
    layout = pdk.new_layout()
    blocks = draw_blocks(layout)
    placed = [name for row in FLOORPLAN for name in row]
    if sorted(placed) != sorted(blocks):
        raise LayoutError(f"the floorplan places {sorted(placed)}, the blocks are {sorted(blocks)}")
    top = layout.create_cell(CELL)
    # every NWell here is on VDD, so blocks need only the same-net well space between them
    spacing = pdk.snap_up(pdk.rule_dbu("NW_b"))
    routing = logic.place_and_route(top, [[blocks[name] for name in row] for row in FLOORPLAN], spacing=spacing)
    for net in PORTS:
        route.label(top, "Metal2", routing.terminal(net), net)
    return layout, top, routing


def main(argv):
    return pdk.generator_main(argv, lambda: build()[:2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
