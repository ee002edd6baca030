import functools
import math
from dataclasses import dataclass, field

import klayout.db as db

from tayprim import pdk

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


class RouteError(ValueError):
    pass


# RULES

def _level(metal):
    if metal not in METALS:
        raise RouteError(f"metal must be one of {METALS}, not {metal!r}")
    return METALS.index(metal) + 1


def metal_rules(metal):
    """(width, space, area in dbu squared) of a routing metal."""
    prefix = "M1" if _level(metal) == 1 else "Mn"
    return (pdk.rule_dbu(f"{prefix}_a"), pdk.rule_dbu(f"{prefix}_b"),
            pdk.rule(f"{prefix}_d") / pdk.DBU ** 2)


def cut_rules(level):
    """(size, space, enclosure below, endcap below, enclosure above, endcap above) of the cut above Metal<level>."""
    if level not in (1, 2, 3, 4):
        raise RouteError(f"no via between Metal{level} and Metal{level + 1}")
    cut = "V1" if level == 1 else "Vn"
    return (pdk.rule_dbu(f"{cut}_a"), pdk.rule_dbu(f"{cut}_b"), pdk.rule_dbu(f"{cut}_c"),
            pdk.rule_dbu(f"{cut}_c1"), pdk.rule_dbu("Mn_c"), pdk.rule_dbu("Mn_c1"))


def via_pad(metal):
    """Side of a square pad that holds any via landing on metal, endcap enclosure all round."""
    level = _level(metal)
    sizes = []
    if level > 1:
        size, _, _, _, _, endcap = cut_rules(level - 1)
        sizes.append(size + 2 * endcap)
    if level < len(METALS):
        size, _, _, endcap, _, _ = cut_rules(level)
        sizes.append(size + 2 * endcap)
    return pdk.snap_up(max(sizes + [metal_rules(metal)[0]]))


def wire_width(metal):
    return max(via_pad(metal), metal_rules(metal)[0])


def track_pitch(metal):
    width, space, _ = metal_rules(metal)
    return pdk.snap_up(wire_width(metal) + space)


def area_pad(metal):
    """Side of a square pad that meets the metal's minimum area alone."""
    _, _, area = metal_rules(metal)
    return max(via_pad(metal), pdk.snap_up(math.ceil(math.sqrt(area))))


# DRAWING

def wire(cell, metal, points, width=None):
    """Manhattan wire through points (dbu), with square ends half a width long; returns its boxes."""
    width = wire_width(metal) if width is None else width
    points = [db.Point(*point) if not isinstance(point, db.Point) else point for point in points]
    if len(points) < 2:
        raise RouteError("a wire needs at least two points")
    half = width // 2
    boxes = []
    for start, end in zip(points, points[1:]):
        if start.x != end.x and start.y != end.y:
            raise RouteError(f"wire segment {start} to {end} is not Manhattan")
        boxes.append(db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                            max(start.x, end.x) - half + width, max(start.y, end.y) - half + width))
    layer = pdk.layer(cell.layout(), metal)
    for box in boxes:
        cell.shapes(layer).insert(box)
    return boxes


def via_stack(cell, x, y, bottom, top, end_pads=True):
    """Cuts from bottom to top metal centred on (x, y) in dbu; returns {metal: pad box}."""
    low, high = _level(bottom), _level(top)
    if low >= high:
        raise RouteError(f"a via stack runs upwards, not from {bottom} to {top}")
    layout = cell.layout()
    pads = {}
    for level in range(low, high + 1):
        metal = METALS[level - 1]
        side = via_pad(metal) if level in (low, high) else area_pad(metal)
        pad = db.Box(x - side // 2, y - side // 2, x - side // 2 + side, y - side // 2 + side)
        pads[metal] = pad
        if end_pads or level not in (low, high):
            cell.shapes(pdk.layer(layout, metal)).insert(pad)
        if level < high:
            size = cut_rules(level)[0]
            cut = db.Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)
            cell.shapes(pdk.layer(layout, f"Via{level}")).insert(cut)
    return pads


def label(cell, metal, box, net):
    """Port label: the metal's pin purpose over box and a text at its centre."""
    layout = cell.layout()
    cell.shapes(pdk.layer(layout, metal, "pin")).insert(box)
    cell.shapes(pdk.layer(layout, metal, "text")).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))


# CHANNEL ROUTER

STUB, TRACK, TRUNK = "Metal3", "Metal4", "Metal5"


@dataclass
class Placed:
    name: str
    cell: db.Cell
    trans: db.Trans
    terminals: dict

    def terminal_boxes(self, net):
        return [box.transformed(self.trans) for box in self.terminals.get(net, [])]

    @property
    def extent(self):
        return self.cell.bbox().transformed(self.trans)


@dataclass
class Routing:
    placed: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)
    stubs: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)

    def block(self, name):
        for placed in self.placed:
            if placed.name == name:
                return placed
        raise RouteError(f"no block named {name!r}")

    def terminal(self, net):
        """A terminal box of a net in top coordinates (the first block's last one), for a port label."""
        for placed in self.placed:
            boxes = placed.terminal_boxes(net)
            if boxes:
                return boxes[-1]
        raise RouteError(f"no terminal on net {net!r}")


@functools.lru_cache(maxsize=None)
def _spacing_rules(metal):
    """(wide width, space, wide space) in dbu. Read once, since each look-up finds the kit's file again and the
    collision checks ask for them several hundred thousand times in a large cell."""
    prefix = "Mn" if metal != "Metal1" else "M1"
    return pdk.rule_dbu(f"{prefix}_e_w"), pdk.rule_dbu(f"{prefix}_b"), pdk.rule_dbu(f"{prefix}_e")


def _space(metal, first, second):
    wide, space, wide_space = _spacing_rules(metal)
    if min(first.width(), first.height()) > wide or min(second.width(), second.height()) > wide:
        return wide_space
    return space


def _gap(first, second):
    """Edge-to-edge distance between boxes, 0 when they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


class _Occupancy:
    def __init__(self):
        self.shapes = {}

    def clash(self, metal, net, box):
        for other_net, other in self.shapes.get(metal, []):
            if other_net != net and _gap(box, other) < _space(metal, box, other):
                return other_net, other
        return None

    def add(self, metal, net, box):
        found = self.clash(metal, net, box)
        if found:
            raise RouteError(f"{metal} of net {net} at {box} collides with {found[0]} at {found[1]}")
        self.shapes.setdefault(metal, []).append((net, box))


def _block(item):
    for attribute in ("name", "cell", "terminals"):
        if not hasattr(item, attribute):
            raise RouteError(f"a block needs name, cell and terminals; {item!r} has no {attribute}")
    return item


def _foreign_metal(cell, trans, metals):
    """Bounding boxes of a cell's merged shapes on the given metals, placed by trans."""
    layout = cell.layout()
    found = {}
    for metal in metals:
        region = db.Region(cell.begin_shapes_rec(pdk.layer(layout, metal))).merged()
        found[metal] = [polygon.bbox().transformed(trans) for polygon in region.each()]
    return found


def default_spacing():
    """Space between blocks and between rows: the widest well rule, PWell between NWells of two nets."""
    return pdk.snap_up(pdk.rule_dbu("NW_b1"))


def place_and_route(top, rows, nets=None, spacing=None, origin=(0, 0), first=()):
    """Place rows of blocks (row 0 at the bottom, blocks left to right) and join their terminals.

    Each block's terminals are Metal2 boxes by net. A Metal3 stub rises from one terminal per block
    and net into the channel above the block's row, where the net has one Metal4 track. A net found
    in several channels joins them with one Metal5 trunk left of the rows. Nothing is drawn unless
    every shape keeps its spacing to other nets and to the blocks' own upper metal.
    Tracks follow the nets' order from the bottom of each channel, and the nets named in first come
    before all others, so that their stubs stay short.
    """
    if not rows or any(not row for row in rows):
        raise RouteError("place_and_route needs one or more non-empty rows")
    blocks = [[_block(item) for item in row] for row in rows]
    names = [item.name for row in blocks for item in row]
    if len(set(names)) != len(names):
        raise RouteError(f"block names repeat: {names}")
    spacing = default_spacing() if spacing is None else spacing
    layout = top.layout()

    # nets with terminals in two or more blocks
    owners = {}
    for row in blocks:
        for item in row:
            for net, boxes in item.terminals.items():
                if boxes:
                    owners.setdefault(net, []).append(item.name)
    if nets is None:
        nets = sorted(net for net, found in owners.items() if len(found) > 1)
    for net in nets:
        if len(owners.get(net, [])) < 2:
            raise RouteError(f"net {net!r} has terminals in {len(owners.get(net, []))} block(s); routing needs two")
    unknown = [net for net in first if net not in nets]
    if unknown:
        raise RouteError(f"nets {unknown} to route first are not routed")
    nets = list(first) + [net for net in nets if net not in first]

    pitch = {metal: track_pitch(metal) for metal in (STUB, TRACK, TRUNK)}
    width = {metal: wire_width(metal) for metal in (STUB, TRACK, TRUNK)}
    channel_nets = [[net for net in nets if any(net in item.terminals for item in row)] for row in blocks]

    # placement
    routing = Routing()
    y = origin[1]
    channel_base = []
    for row_index, row in enumerate(blocks):
        x = origin[0]
        placed_row = []
        for item in row:
            extent = item.cell.bbox()
            trans = db.Trans(x - extent.left, y - extent.bottom)
            placed_row.append(Placed(item.name, item.cell, trans, item.terminals))
            x += extent.width() + spacing
        row_top = max(placed.extent.top for placed in placed_row)
        routing.placed += placed_row
        routing.rows.append(placed_row)
        space = metal_rules(TRACK)[1]
        base = pdk.snap_up(row_top + space + width[TRACK] // 2)
        channel_base.append(base)
        height = len(channel_nets[row_index]) * pitch[TRACK] + space
        y = pdk.snap_up(row_top + max(spacing, height + space))

    # upper metal already in the blocks or the top cell is in the way
    occupancy = _Occupancy()
    sources = [(placed.cell, placed.trans) for placed in routing.placed] + [(top, db.Trans())]
    for cell, trans in sources:
        for metal, boxes in _foreign_metal(cell, trans, (STUB, TRACK, TRUNK)).items():
            for box in boxes:
                occupancy.shapes.setdefault(metal, []).append((None, box))

    # stubs into each channel
    cuts = []
    drawn = []
    spans = {}
    for row_index, row in enumerate(routing.rows):
        track_y = {net: channel_base[row_index] + index * pitch[TRACK]
                   for index, net in enumerate(channel_nets[row_index])}
        for net, level in track_y.items():
            routing.tracks.setdefault(net, []).append((row_index, level))
        # terminals with the least room choose first
        requests = [(placed, net, placed.terminal_boxes(net)) for placed in row
                    for net in channel_nets[row_index] if placed.terminal_boxes(net)]
        requests.sort(key=lambda request: (max(box.width() for box in request[2]), request[0].name, request[1]))
        for placed, net, boxes in requests:
            stub, x, level = _stub(occupancy, net, boxes, track_y[net], width[STUB])
            occupancy.add(STUB, net, stub)
            drawn.append((STUB, net, stub))
            routing.stubs.append((placed.name, net, x))
            cuts.append((x, level, "Metal2", STUB, net))
            cuts.append((x, track_y[net], STUB, TRACK, net))
            spans.setdefault((net, row_index), []).append(x)

    # trunks left of the rows
    left = min(placed.extent.left for placed in routing.placed)
    trunk_x = left - spacing
    for net in nets:
        channels = sorted({row for row, _ in routing.tracks[net] if (net, row) in spans})
        if len(channels) > 1:
            routing.trunks[net] = pdk.snap_up(trunk_x)
            trunk_x -= pitch[TRUNK]
    for net in nets:
        levels = []
        for row_index, level in routing.tracks[net]:
            xs = list(spans.get((net, row_index), []))
            if not xs:
                continue
            if net in routing.trunks:
                xs.append(routing.trunks[net])
                levels.append(level)
                cuts.append((routing.trunks[net], level, TRACK, TRUNK, net))
            half = width[TRACK] // 2
            track = db.Box(min(xs) - half, level - half, max(xs) - half + width[TRACK], level - half + width[TRACK])
            occupancy.add(TRACK, net, track)
            drawn.append((TRACK, net, track))
        if net in routing.trunks:
            half = width[TRUNK] // 2
            x = routing.trunks[net]
            trunk = db.Box(x - half, min(levels) - half, x - half + width[TRUNK], max(levels) - half + width[TRUNK])
            occupancy.add(TRUNK, net, trunk)
            drawn.append((TRUNK, net, trunk))
    for x, level, bottom, upper, net in cuts:
        for metal in (bottom, upper):
            if metal in (STUB, TRACK, TRUNK):
                side = via_pad(metal)
                occupancy.add(metal, net, db.Box(x - side // 2, level - side // 2,
                                                 x - side // 2 + side, level - side // 2 + side))

    # drawing, once nothing collides
    for placed in routing.placed:
        top.insert(db.CellInstArray(placed.cell.cell_index(), placed.trans))
    for metal, net, box in drawn:
        top.shapes(pdk.layer(layout, metal)).insert(box)
        routing.shapes.setdefault(metal, []).append((net, box))
    for x, level, bottom, upper, net in cuts:
        via_stack(top, x, level, bottom, upper)
    return routing


def _stub(occupancy, net, boxes, track_level, width):
    """A Metal3 stub from a terminal box to the track: highest box first, free x nearest its middle."""
    pad = via_pad(STUB)
    grid = pdk.to_dbu(pdk.rule("grid"))
    half = width // 2
    for box in sorted(boxes, key=lambda item: (-item.top, -item.width())):
        if box.height() < via_pad("Metal2") or box.top > track_level:
            continue
        level = box.center().y
        low, high = pdk.snap_up(box.left + pad // 2), box.right - pad + pad // 2
        middle = box.center().x
        for x in sorted(range(low, high + 1, 10 * grid), key=lambda value: (abs(value - middle), value)):
            stub = db.Box(x - half, level - pad // 2, x - half + width, track_level - half + width)
            if occupancy.clash(STUB, net, stub) is None:
                return stub, x, level
    raise RouteError(f"no free place for a {STUB} stub of {net} on its terminals {[str(box) for box in boxes]}")
