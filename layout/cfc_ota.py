import sys
from dataclasses import dataclass, field
from pathlib import Path

if __name__ == "__main__" and not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as db  # noqa: E402

from tayprim import devices, diff_pair, guard, pdk, route  # noqa: E402

CELL = "cfc_ota"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS")

# DEVICE TABLE
# The layout keeps its own copy of the sizes and nets; LVS compares it with xschem/cfc_ota.sch.
# Lengths in um. Each device is (letter, units, (drain, gate, source)), one finger per unit.
# A group with a stack draws each unit as that many gates in series, each length / stack long.

# At most 10 fingers a side, so that one finger 20% wider moves its side's merged width by 2% or more,
# twice signoff's 1% LVS tolerance.
INPUT_PAIR = {"finger_width": 2.0, "length": 0.7, "fingers_per_side": 10}
INPUT_NETS = {"gate_a": "INP", "gate_b": "INN", "drain_a": "FOLD_A", "drain_b": "FOLD_B", "source": "TAIL",
              "supply": "VDD"}

GROUPS = {
    "sink": {
        "kind": "nmos", "finger_width": 1.0, "length": 16.0, "stack": 2, "rows": 8,
        "devices": {
            "sink_a": ("A", 4, ("FOLD_A", "BIAS_N", "VSS")),
            "sink_b": ("B", 4, ("FOLD_B", "BIAS_N", "VSS")),
            "gen_sink_diode": ("C", 2, ("BIAS_N", "BIAS_N", "VSS")),
            "gen_sink": ("E", 2, ("BIAS_P", "BIAS_N", "VSS")),
            "start_sense": ("F", 4, ("START", "BIAS_N", "VSS")),
        },
    },
    "cascode_n": {
        "kind": "nmos", "finger_width": 2.0, "length": 1.0, "rows": 1,
        "devices": {
            "casc_n_a": ("A", 2, ("LOAD_GATE", "CASC_N", "FOLD_A")),
            "casc_n_b": ("B", 2, ("OUT", "CASC_N", "FOLD_B")),
        },
    },
    "load_mirror": {
        "kind": "pmos", "finger_width": 2.0, "length": 4.0, "rows": 2,
        "devices": {
            "load_a": ("A", 4, ("LOAD_A", "LOAD_GATE", "VDD")),
            "load_b": ("B", 4, ("LOAD_B", "LOAD_GATE", "VDD")),
        },
    },
    "load_cascode": {
        "kind": "pmos", "finger_width": 2.0, "length": 1.0, "rows": 1,
        "devices": {
            "load_casc_a": ("A", 2, ("LOAD_GATE", "IBIAS", "LOAD_A")),
            "load_casc_b": ("B", 2, ("OUT", "IBIAS", "LOAD_B")),
        },
    },
    "bias_p": {
        "kind": "pmos", "finger_width": 4.0, "length": 2.0, "rows": 4,
        "devices": {
            "gen_diode": ("A", 4, ("BIAS_P", "BIAS_P", "VDD")),
            "gen_ratio": ("B", 16, ("BIAS_N", "BIAS_P", "GEN_SOURCE")),
            "tail": ("C", 8, ("TAIL", "BIAS_P", "VDD")),
        },
    },
    "ibias_mirror": {
        "kind": "pmos", "finger_width": 1.0, "length": 20.0, "stack": 2,
        # three rows of five put all three devices on one centroid
        "pattern": [["D", "A", "B", "A", "D"], ["D", "D", "C", "D", "D"], ["D", "A", "B", "A", "D"]],
        "devices": {
            "ibias_diode": ("A", 4, ("IBIAS", "IBIAS", "VDD")),
            "ibias_ncasc": ("B", 2, ("CASC_N", "IBIAS", "VDD")),
            "start_pullup": ("C", 1, ("START", "IBIAS", "VDD")),
        },
    },
    # single devices, sharing a cell where finger size allows
    "switches_p": {
        "kind": "pmos", "finger_width": 0.5, "length": 0.5,
        "pattern": [["A", "A", "B", "C"]],
        "devices": {
            "en_inv_p": ("A", 2, ("EN_B", "EN", "VDD")),
            "off_bias_p": ("B", 1, ("BIAS_P", "EN", "VDD")),
            "off_ibias": ("C", 1, ("IBIAS", "EN", "VDD")),
        },
    },
    "switches_n": {
        "kind": "nmos", "finger_width": 0.5, "length": 0.5,
        "pattern": [["A", "B", "C", "E", "F"]],
        "devices": {
            "en_inv_n": ("A", 1, ("EN_B", "EN", "VSS")),
            "off_bias_n": ("B", 1, ("BIAS_N", "EN_B", "VSS")),
            "off_casc_n": ("C", 1, ("CASC_N", "EN_B", "VSS")),
            "off_start": ("E", 1, ("START", "EN_B", "VSS")),
            "off_out": ("F", 1, ("OUT", "EN_B", "VSS")),
        },
    },
    "startup": {
        "kind": "nmos", "finger_width": 0.5, "length": 4.0,
        "pattern": [["A"]],
        "devices": {"start_kick": ("A", 1, ("BIAS_P", "START", "VSS"))},
    },
    "bias_cascode": {
        "kind": "nmos", "finger_width": 0.5, "length": 16.0, "stack": 2,
        "pattern": [["A"]],
        "devices": {"bias_ncasc": ("A", 1, ("CASC_N", "CASC_N", "VSS"))},
    },
}

# five equal segments in series from VDD to GEN_SOURCE, body on VSS
BIAS_RESISTOR = {"width": 0.5, "length": 36.0, "segments": 5, "ends": ("VDD", "GEN_SOURCE"), "supply": "VSS"}

# FLOORPLAN
# Rows from the bottom, blocks from the left. The sinks in eight rows and bias_p in four share the
# bottom row, and the long PMOS mirror, in three rows of five, takes the top one and sets the width.
# The small cells fill the two rows between.
FLOORPLAN = [
    ["sink", "bias_p"],
    ["input_pair", "bias_resistor", "bias_cascode"],
    ["load_mirror", "switches_n", "cascode_n", "startup", "load_cascode", "switches_p"],
    ["ibias_mirror"],
]


class LayoutError(Exception):
    pass


# MATCHED GROUPS

def input_pair(layout):
    return diff_pair.diff_pair(layout, "input_pair", "pmos", INPUT_PAIR["finger_width"], INPUT_PAIR["length"],
                               INPUT_PAIR["fingers_per_side"], "ABBA", 1, INPUT_NETS)


# RESISTOR CHAIN

@dataclass
class Block:
    name: str
    cell: db.Cell
    ring: guard.Ring
    terminals: dict = field(default_factory=dict)


def resistor_chain(layout, name, width, length, segments, ends, supply):
    """Straight rppd segments (b = 0) side by side, joined end to end by Metal1 jumpers, in a ptap ring.

    The segments run along x and stack upwards. The chain starts at the left end of the lowest
    segment and finishes at the free end of the highest; both ends rise on Metal2 to buses above.
    """
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 2:
        raise LayoutError(f"a resistor chain needs two or more segments, not {segments!r}")
    pdk.load_library()
    parameters = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": "0"}
    pcell = layout.create_cell("rppd", pdk.LIBRARY, parameters)
    if pcell is None:
        raise pdk.PdkError(f"the kit library {pdk.LIBRARY} did not draw rppd")
    metal1 = pdk.layer(layout, "Metal1")
    heads = sorted((shape.bbox() for shape in pcell.shapes(metal1).each()), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise pdk.PdkError(f"rppd drew {len(heads)} Metal1 heads, not 2")
    extent = pcell.bbox()
    space = max(pdk.rule_dbu("Sal_b"), pdk.rule_dbu("EXTB_b"), pdk.rule_dbu("pSD_b"))
    pitch = pdk.snap_up(extent.width() + space)

    units = layout.create_cell(f"{name}_units")
    placed = []
    for index in range(segments):
        # R90 turns the segment's length onto x: the PCell's lower head lands on the right
        trans = db.Trans(db.Trans.R90, db.Vector(extent.top, index * pitch - extent.left))
        units.insert(db.CellInstArray(pcell.cell_index(), trans))
        right, left = (head.transformed(trans) for head in heads)
        placed.append((left, right))

    # jumpers, alternately right and left
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        low, high = placed[index][side], placed[index + 1][side]
        units.shapes(metal1).insert(db.Box(low.left, low.bottom, low.right, high.top))
    first = placed[0][0]
    last = placed[-1][0 if (segments - 2) % 2 == 0 else 1]

    # ends up to Metal2 buses above the chain
    bus_width = route.wire_width("Metal2")
    level = pdk.snap_up(units.bbox().top + pdk.rule_dbu("Mn_b") + bus_width // 2)
    middle = pdk.snap_up((first.center().x + last.center().x) // 2)
    gap = pdk.rule_dbu("Mn_b")
    terminals = {}
    for net, head, (low, high) in ((ends[0], first, (first.center().x, middle - gap // 2 - bus_width // 2)),
                                   (ends[1], last, (middle + gap // 2 + bus_width // 2, last.center().x))):
        x, y = head.center().x, head.center().y
        route.via_stack(units, x, y, "Metal1", "Metal2")
        route.wire(units, "Metal2", [(x, y), (x, level)])
        bus = route.wire(units, "Metal2", [(low, level), (high, level)])[0]
        terminals[net] = [bus]

    cell = layout.create_cell(name)
    instance = cell.insert(db.CellInstArray(units.cell_index(), db.Trans()))
    instance.set_property(devices.GROUP_PROPERTY, devices.group_property(name, "ptap", supply))
    # the ring's pSD keeps its space from the segments' pSD and EXTBlock, which reach the PCell's edge
    space = pdk.snap_up(guard.clearance() + max(pdk.rule_dbu("pSD_b"), pdk.rule_dbu("EXTB_c")))
    ring = guard.ring(cell, units.bbox(), "ptap", supply, space=space)

    terminals[supply] = [devices.ring_rail(cell, ring)]
    for net, boxes in terminals.items():
        route.label(cell, "Metal2", boxes[-1], net)
    return Block(name, cell, ring, terminals)


# TOP CELL

def build():
    """The OTA in a fresh layout; returns (layout, top cell, routing)."""
    layout = pdk.new_layout()
    blocks = {"input_pair": input_pair(layout)}
    for name, spec in GROUPS.items():
        blocks[name] = devices.group_block(layout, name, spec)
    blocks["bias_resistor"] = resistor_chain(layout, "bias_resistor", **BIAS_RESISTOR)
    placed = [name for row in FLOORPLAN for name in row]
    if sorted(placed) != sorted(blocks):
        raise LayoutError(f"the floorplan places {sorted(placed)}, the blocks are {sorted(blocks)}")
    top = layout.create_cell(CELL)
    routing = route.place_and_route(top, [[blocks[name] for name in row] for row in FLOORPLAN])
    for net in PORTS:
        route.label(top, "Metal2", routing.terminal(net), net)
    return layout, top, routing


def main(argv):
    return pdk.generator_main(argv, lambda: build()[:2])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
