import sys
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402

import fvc_caps  # noqa: E402
import fvc_phases  # noqa: E402
import trim_dac  # noqa: E402

from tayprim import logic, pdk, route  # noqa: E402

CELL = "fvc"
PORTS = ("VDD", "VSS", "VCMP", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "IBIAS", "VPK",
         "IBIAS_OTA")
# Inner nets labelled as well, so that benches can probe them on the extracted cell.
PROBES = ("C1", "RAMP", "XFER", "RST", "WATCHDOG")

# NETS OF THE PARTS
# Ports of the parts meet the converter's nets; their inner nets keep their names behind a prefix.
PHASES_NETS = {"IBIAS": "IBIAS_PHASES"}
DAC_NETS = {"IRP": "C1"}


def phases_net(net):
    if net in fvc_phases.PORTS:
        return PHASES_NETS.get(net, net)
    return f"PHASES_{net}"


def dac_net(net):
    if net in trim_dac.PORTS:
        return DAC_NETS.get(net, net)
    return f"DAC_{net}"


# SWITCHES
# Rows as in the cell scripts, (name, kind, W, L, ng, (drain, gate, source)). The transfer gate has the sizes
# of hv_transmission_gate and the precharge driver those of hv_inverter, as the schematic draws them. The
# NMOS switches take one cell and the PMOS switches with the driver another. In a cell of both kinds the C1 and
# VPK joints left the router no room for a stub on the gate buses, whatever the order. In these orders every
# port's bus has room.
SWITCH_PORTS = ("VSS", "C1", "VPK", "RST", "XFER")
SWITCH_DEVICES = (
    ("transfer_n", "nmos", 0.3, 0.45, 1, ("C1", "XFER", "VPK")),
    ("reset", "nmos", 1.0, 0.45, 1, ("C1", "RST", "VSS")),
)
SWITCHES = "switches"
PRECHARGE_PORTS = ("VDD", "VSS", "C1", "VPK", "XFER_B", "WATCHDOG")
PRECHARGE_DEVICES = (
    ("precharge_driver_n", "nmos", 0.3, 0.45, 1, ("PRECHARGE_B", "WATCHDOG", "VSS")),
    ("transfer_p", "pmos", 0.6, 0.4, 1, ("C1", "XFER_B", "VPK")),
    ("precharge_driver_p", "pmos", 0.6, 0.4, 1, ("PRECHARGE_B", "WATCHDOG", "VDD")),
    ("precharge", "pmos", 0.6, 0.4, 1, ("VPK", "PRECHARGE_B", "VDD")),
)
PRECHARGE = "precharge"

# CAPACITOR WIRING
# C1 and VPK leave the router at the pins block, whose stacks rise to TopMetal2 with 10 um between their pads.
# VPK drops straight onto C2's pin across the channel below, and C1 runs round the array's free side to its pin,
# so the two lines never run side by side outside the array.
PINS = "pins"
PIN_LENGTH = 6.0  # um, each pin's Metal2 box, room for the router's stub beside the stack
PIN_SPACE = 12.0  # um between the two stacks, 10 um between their 2 um pads
CAPS = "caps"
CAPS_TIE = "caps_tie"
CLEARANCE = 4.0  # um from the array's ring to the C1 line round it
# VPK and C1 take the lowest tracks of their channel, so that their stubs stay short beside those of XFER, XFER_B
# and RST, with the supplies' tracks between them. In name order VPK's stub ran 30 um beside XFER's and took
# 10 fF from it.
FIRST = ("VPK", "VDD", "VSS", "C1")

# FLOORPLAN
# Rows from the bottom, blocks from the left. Nets between rows meet on trunks left of the rows, so the corner
# where the converter's timing meets C1 and C2 lies at the left. The array starts the bottom row, and the steering
# pair, the NMOS switches and the pins start the row above, with VPK's stack over C2's pin. That row holds only
# short blocks, since a stub rises from its terminal past the row's tallest block, and beside a 35 um block the
# stubs of VPK and XFER ran 30 um side by side. The phase generator's drivers of XFER, XFER_B and RST start the
# fourth row and those of RAMP, RAMP_B and WATCHDOG the fifth, so that each of these nets runs a short way.
# With the array at the right and the phase generator's rows as drawn, XFER carried 189 fF of wiring, and its
# slow fall overlapped RST's rise, which let C2 discharge through the transfer gate.
FLOORPLAN = [
    [CAPS, CAPS_TIE, "trim_bits"],
    ["steering", SWITCHES, PINS, PRECHARGE, "drive_ramp", "drive_dump", "trim_switches", "enable_inverter"],
    ["trim_reference"],
    ["transfer_1", "transfer_3", "reset_out", "transfer_2", "transfer_pass", "transfer_enable", "transfer_pulse",
     "transfer_nand", "transfer", "gap_1", "gap_2", "reset", "reset_nand", "reset_idle", "enable_b"],
    ["ramp_2", "ramp_3", "watchdog_nand", "ramp_1", "ramp_pass", "clock_1", "clock_2", "clock_pass", "clock_3",
     "divider", "vd50", "watchdog_high", "watchdog_low"],
    [*trim_dac.FLOORPLAN[2], "single_devices", fvc_phases.BIAS],
]


class LayoutError(Exception):
    pass


def _dbu(value):
    return pdk.snap_up(pdk.to_dbu(value))


def top_sides():
    """Side of each square of a stack from Metal5 to TopMetal2, in dbu."""
    cut1, metal5_enclosure, top1_enclosure = (pdk.rule_dbu(name) for name in ("TV1_a", "TV1_c", "TV1_d"))
    cut2, top1_enclosure2, top2_enclosure = (pdk.rule_dbu(name) for name in ("TV2_a", "TV2_c", "TV2_d"))
    return {
        "Metal5": pdk.snap_up(cut1 + 2 * metal5_enclosure),
        "TopVia1": cut1,
        "TopMetal1": pdk.snap_up(max(pdk.rule_dbu("TM1_a"), cut1 + 2 * top1_enclosure, cut2 + 2 * top1_enclosure2)),
        "TopVia2": cut2,
        "TopMetal2": pdk.snap_up(max(pdk.rule_dbu("TM2_a"), cut2 + 2 * top2_enclosure)),
    }


def top_stack(cell, x, y):
    """Cuts from Metal5 to TopMetal2 centred on (x, y) in dbu; returns the TopMetal2 pad."""
    layout = cell.layout()
    boxes = {}
    for name, side in top_sides().items():
        box = db.Box(x - side // 2, y - side // 2, x - side // 2 + side, y - side // 2 + side)
        cell.shapes(pdk.layer(layout, name)).insert(box)
        boxes[name] = box
    return boxes["TopMetal2"]


def pins_block(layout, vpk_x):
    """Metal2 boxes of C1 (left) and VPK (right), each with a stack to TopMetal2, C1's at the block's left end and
    VPK's at vpk_x (dbu) but at least PIN_SPACE to its right; returns the block and the stacks' centres."""
    cell = layout.create_cell(f"{CELL}_{PINS}")
    length, pad = _dbu(PIN_LENGTH), route.via_pad("Metal2")
    # C1's widest pad starts the block, so that the router's placement of its left edge places the stacks
    c1_x = max(top_sides().values()) // 2
    vpk_x = max(pdk.snap_up(vpk_x), c1_x + _dbu(PIN_SPACE))
    boxes = {"C1": db.Box(0, 0, length, pad),
             "VPK": db.Box(min(vpk_x + pad // 2 - length, length + pdk.rule_dbu("Mn_b")), 0, vpk_x + pad // 2, pad)}
    stacks = {"C1": db.Point(c1_x, pad // 2), "VPK": db.Point(vpk_x, pad // 2)}
    for net, box in boxes.items():
        cell.shapes(pdk.layer(layout, "Metal2")).insert(box)
        route.via_stack(cell, stacks[net].x, stacks[net].y, "Metal2", "Metal5")
        top_stack(cell, stacks[net].x, stacks[net].y)
    return logic.Block(PINS, cell, {net: [box] for net, box in boxes.items()}), stacks


def tie_block(layout):
    """A VSS box with a stack to Metal5, which a strap joins to the array's bottom plate after placement."""
    cell = layout.create_cell(f"{CELL}_{CAPS_TIE}")
    pad = route.via_pad("Metal2")
    box = db.Box(0, 0, 3 * pad, pad)
    cell.shapes(pdk.layer(layout, "Metal2")).insert(box)
    x = pdk.snap_up(box.right - pad // 2)
    route.via_stack(cell, x, box.center().y, "Metal2", "Metal5")
    return logic.Block(CAPS_TIE, cell, {"VSS": [box]}), db.Point(x, box.center().y)


def draw_blocks(layout):
    """Every block of the floorplan by name, with the array and the points the wiring after placement needs."""
    cells = {}
    phases = fvc_phases.draw_blocks(layout, phases_net, cells)
    dac = trim_dac.draw_blocks(layout, dac_net, cells)
    both = set(phases) & set(dac)
    if both:
        raise LayoutError(f"block names {sorted(both)} are in both the phase generator and the trim DAC")
    blocks = {**phases, **dac}
    switches = logic.cell(layout, f"{CELL}_{SWITCHES}", SWITCH_DEVICES, SWITCH_PORTS, labels=False)
    blocks[SWITCHES] = logic.instance(layout, SWITCHES, switches, SWITCH_PORTS)
    precharge = logic.cell(layout, f"{CELL}_{PRECHARGE}", PRECHARGE_DEVICES, PRECHARGE_PORTS, labels=False)
    blocks[PRECHARGE] = logic.instance(layout, PRECHARGE, precharge, PRECHARGE_PORTS)
    blocks[CAPS_TIE], tie = tie_block(layout)
    array = fvc_caps.draw(layout)
    blocks[CAPS] = logic.Block(CAPS, array.cell, {})
    # the pins block puts VPK's stack above C2's pin, where the router will place them
    blocks[PINS], stacks = pins_block(layout, _left_in_row(blocks, 0, CAPS) + array.pins["C2"].center().x
                                      - array.cell.bbox().left - _left_in_row(blocks, 1, PINS))
    return blocks, array, stacks, tie


def _left_in_row(blocks, row, name):
    """Where the router will put the left edge of a block, from the widths of those before it in its row."""
    spacing = route.default_spacing()
    names = FLOORPLAN[row]
    return sum(blocks[item].cell.bbox().width() + spacing for item in names[:names.index(name)])


def _wire_top2(cell, points):
    route_width = pdk.snap_up(pdk.rule_dbu("TM2_a"))
    layer = pdk.layer(cell.layout(), "TopMetal2")
    half = route_width // 2
    for start, end in zip(points, points[1:]):
        if start.x != end.x and start.y != end.y:
            raise LayoutError(f"TopMetal2 segment {start} to {end} is not Manhattan")
        cell.shapes(layer).insert(db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                                         max(start.x, end.x) - half + route_width,
                                         max(start.y, end.y) - half + route_width))


def build():
    """The converter in a fresh layout; returns (layout, top cell, routing)."""
    layout = pdk.new_layout()
    blocks, array, stacks, tie = draw_blocks(layout)
    rows = [[blocks.pop(name) for name in row] for row in FLOORPLAN]
    if blocks:
        raise LayoutError(f"the floorplan leaves out {sorted(blocks)}")
    top = layout.create_cell(CELL)
    routing = logic.place_and_route(top, rows, first=FIRST)

    # ARRAY WIRING
    caps = routing.block(CAPS)
    pins = routing.block(PINS)
    ring = caps.extent
    c1_pin, c2_pin = (array.pins[net].transformed(caps.trans) for net in ("C1", "C2"))
    vpk_stack, c1_stack = (pins.trans * stacks[net] for net in ("VPK", "C1"))
    # VPK drops straight onto C2's pin
    if vpk_stack.x != c2_pin.center().x:
        raise LayoutError(f"VPK's stack at x {vpk_stack.x} is not above C2's pin at {c2_pin.center().x}")
    _wire_top2(top, [vpk_stack, c2_pin.center()])
    # C1 runs left of the array and below it
    left, below = ring.left - _dbu(CLEARANCE), ring.bottom - _dbu(CLEARANCE)
    _wire_top2(top, [c1_stack, db.Point(left, c1_stack.y), db.Point(left, below),
                     db.Point(c1_pin.center().x, below), db.Point(c1_pin.center().x, c1_pin.center().y)])
    # the tie's Metal5 pad to the array's bottom plate
    tie_point = routing.block(CAPS_TIE).trans * tie
    route.wire(top, "Metal5", [tie_point, db.Point(ring.right - route.via_pad("Metal5"), tie_point.y)])

    for net in PORTS + PROBES:
        if net in ("VPK", "C1"):
            route.label(top, "Metal2", pins.terminal_boxes(net)[0], net)
        else:
            route.label(top, "Metal2", routing.terminal(net), net)
    return layout, top, routing


def main(argv):
    return pdk.generator_main(argv, lambda: build()[:2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
