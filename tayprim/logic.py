import functools
import math
from dataclasses import dataclass, field

import klayout.db as db

from tayprim import devices, guard, pdk, route
from tayprim.devices import DeviceError

ROW_KINDS = ("nmos", "pmos")  # bottom row first
GRID_STEP = 50  # dbu between the places tried for a joint or strap
REACH = 4000  # dbu a joint may lie beyond the pins it joins
# Joints inside a cell run on Metal4, so that only their via pads stand in the way of the Metal3 stubs
# and straps of the level above.
JOINT = route.TRACK


class LogicError(DeviceError):
    pass


# RULES
# The router's rule look-ups read the kit's file name each time; the searches here ask for them often.

_pad = functools.lru_cache(maxsize=None)(route.via_pad)
_width = functools.lru_cache(maxsize=None)(route.wire_width)
_pitch = functools.lru_cache(maxsize=None)(route.track_pitch)
_rule_dbu = functools.lru_cache(maxsize=None)(pdk.rule_dbu)


@functools.lru_cache(maxsize=None)
def _least():
    """Least length of a Metal2 to Metal4 wire one wire wide, for its minimum area."""
    return pdk.snap_up(math.ceil(pdk.rule("Mn_d") / pdk.DBU ** 2 / _width("Metal2")))


@dataclass
class Device:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    stack: int = 1

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 6)

    @property
    def size(self):
        """(kind, finger width, whole length, stack): the devices that can share a unit cell."""
        return self.kind, self.finger_width, self.length, self.stack

    @property
    def body(self):
        return devices.SUPPLIES[self.kind]


@dataclass
class Pin:
    net: str
    x: int
    channel: int
    box: db.Box
    gate: bool


@dataclass
class Row:
    kind: str
    supply: str
    index: int
    number: int = 0
    units: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    cell: db.Cell = None
    units_cell: db.Cell = None
    ring: guard.Ring = None
    offset: int = 0
    rail: db.Box = None


@dataclass
class LogicCell:
    name: str
    cell: db.Cell
    ports: tuple
    devices: list
    terminals: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)

    def unit_counts(self):
        """Units drawn for each size, (kind, finger width, length, stack): count."""
        counts = {}
        for device in self.devices:
            counts[device.size] = counts.get(device.size, 0) + device.fingers
        return counts


@dataclass
class Block:
    name: str
    cell: db.Cell
    terminals: dict = field(default_factory=dict)


# TABLE

def _net_name(value, what):
    if not isinstance(value, str) or not value or any(ch.isspace() for ch in value):
        raise LogicError(f"{what} must be a name without spaces, not {value!r}")
    return value


def _size(value, what, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LogicError(f"{name}: {what} must be a positive number of um, not {value!r}")
    return float(value)


def read_table(table):
    """Devices from rows (name, kind, W, L, ng, (drain, gate, source)) with an optional stack last."""
    if not isinstance(table, (list, tuple)) or not table:
        raise LogicError(f"a logic cell needs a device table of one or more rows, not {table!r}")
    found = []
    for row in table:
        if not isinstance(row, (list, tuple)) or len(row) not in (6, 7):
            raise LogicError(f"a device row is (name, kind, W, L, ng, (drain, gate, source)) and an optional "
                             f"stack, not {row!r}")
        name, kind, width, length, fingers, nets = row[:6]
        stack = row[6] if len(row) == 7 else 1
        _net_name(name, "a device name")
        if any(device.name == name for device in found):
            raise LogicError(f"device {name} is in the table twice")
        if kind not in devices.KINDS:
            raise LogicError(f"{name}: kind must be one of {sorted(devices.KINDS)}, not {kind!r}")
        width, length = _size(width, "W", name), _size(length, "L", name)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise LogicError(f"{name}: ng must be a positive integer, not {fingers!r}")
        if not isinstance(nets, (list, tuple)) or len(nets) != 3:
            raise LogicError(f"{name}: nets must be (drain, gate, source), not {nets!r}")
        for what, net in zip(("drain", "gate", "source"), nets):
            _net_name(net, f"the {what} of {name}")
        device = Device(name, kind, width, length, fingers, *nets, stack=stack)
        try:
            devices.check_mos(kind, device.finger_width, length, 1, stack)
        except DeviceError as error:
            raise LogicError(f"{name}: {error}") from error
        found.append(device)
    return found


def check_ports(table, ports):
    if not isinstance(ports, (list, tuple)) or not ports:
        raise LogicError(f"ports must be a list of net names, not {ports!r}")
    for port in ports:
        _net_name(port, "a port")
    repeated = sorted({port for port in ports if list(ports).count(port) > 1})
    if repeated:
        raise LogicError(f"ports {repeated} are named twice")
    used = {net for device in table for net in (device.drain, device.gate, device.source, device.body)}
    unused = [port for port in ports if port not in used]
    if unused:
        raise LogicError(f"ports {unused} are on no device")
    supplies = {device.body for device in table}
    missing = sorted(supplies - set(ports))
    if missing:
        raise LogicError(f"the bodies need ports {missing}")


# PLACEMENT

def _row_numbers(table, rows):
    """Row of each device within its kind, 0 unless rows moves it."""
    rows = {} if rows is None else rows
    if not isinstance(rows, dict):
        raise LogicError(f"rows must map device names to row numbers, not {rows!r}")
    names = {device.name for device in table}
    for name, number in rows.items():
        if name not in names:
            raise LogicError(f"rows names {name!r}, which is no device of the table")
        if isinstance(number, bool) or not isinstance(number, int) or number < 0:
            raise LogicError(f"the row of {name} must be a whole number from 0, not {number!r}")
    chosen = {device.name: rows.get(device.name, 0) for device in table}
    for kind in ROW_KINDS:
        used = sorted({chosen[device.name] for device in table if device.kind == kind})
        if used and used != list(range(len(used))):
            raise LogicError(f"the {kind} rows {used} leave a row empty")
    return chosen


def _rows(layout, table, numbers):
    """Units left to right in table order in each row, NMOS rows first; pins by channel, gates below, strips above."""
    gap = pdk.snap_up(max(_rule_dbu("Act_b"), _rule_dbu("Gat_b1")))
    units = {}
    rows = []
    keys = sorted({(ROW_KINDS.index(device.kind), numbers[device.name]) for device in table})
    for kind_index, number in keys:
        kind = ROW_KINDS[kind_index]
        row = Row(kind, devices.SUPPLIES[kind], len(rows), number)
        cursor = 0
        for device in table:
            if device.kind != kind or numbers[device.name] != number:
                continue
            if device.size not in units:
                units[device.size] = devices.mos(layout, kind, device.finger_width, device.length, 1, device.stack)
            unit = units[device.size]
            if device.gate == row.supply:
                raise LogicError(f"{device.name}: a gate on the row's supply {row.supply} is not drawn")
            for _ in range(device.fingers):
                row.units.append((device, unit, cursor))
                source, drain = unit.source_drain
                for strip, net in ((source, device.source), (drain, device.drain)):
                    box = strip.moved(db.Vector(cursor, 0))
                    if net == row.supply:
                        row.ties.append(box)
                    else:
                        row.pins.append(Pin(net, box.center().x, 2 * row.index + 1, box, False))
                pad = unit.gates[0].moved(db.Vector(cursor, 0))
                row.pins.append(Pin(device.gate, pad.center().x, 2 * row.index, pad, True))
                cursor += unit.active.width() + gap
        rows.append(row)
    supplies = {row.supply for row in rows}
    for row in rows:
        for pin in row.pins:
            if pin.net in supplies:
                raise LogicError(f"a pin in the {row.kind} row is on {pin.net}, the other row's supply; tie it "
                                 f"at the level above")
    return rows


# JOINTS

def _spans(pins):
    """Pin x range of every net in every channel, as {net: {channel: [low, high]}}."""
    spans = {}
    for pin in pins:
        span = spans.setdefault(pin.net, {}).setdefault(pin.channel, [pin.x, pin.x])
        span[0], span[1] = min(span[0], pin.x), max(span[1], pin.x)
    return spans


def joint_pitch():
    return max(_pitch(route.STUB), _pitch(JOINT))


def joint_stack(cell, x, y, upward=False):
    """Vias from Metal2 to Metal4 at (x, y). The Metal3 step is one wire wide and grows downwards to its
    least area, away from the stubs that the level above starts on buses higher up, or upwards on a rail
    at the bottom of a cell."""
    route.via_stack(cell, x, y, "Metal2", route.STUB)
    route.via_stack(cell, x, y, route.STUB, JOINT)
    cell.shapes(pdk.layer(cell.layout(), route.STUB)).insert(_step(x, y, upward))


def _step(x, y, upward):
    width = _width(route.STUB)
    height = max(width, _least())
    bottom = y - width // 2 if upward else y - width // 2 + width - height
    return db.Box(x - width // 2, bottom, x - width // 2 + width, bottom + height)


def _joints(spans):
    """One Metal4 joint for each net in two or more channels, at the x that stretches its buses least."""
    pitch = joint_pitch()
    placed = {}
    order = sorted((net for net, channels in spans.items() if len(channels) > 1),
                   key=lambda net: (-len(spans[net]), max(s[0] for s in spans[net].values())
                                    - min(s[1] for s in spans[net].values()), net))
    for net in order:
        channels = spans[net]
        low, high = min(channels), max(channels)
        left = min(span[0] for span in channels.values())
        right = max(span[1] for span in channels.values())
        inner = (max(span[0] for span in channels.values()), min(span[1] for span in channels.values()))
        middle = (inner[0] + inner[1]) // 2 if inner[0] <= inner[1] else (left + right) // 2

        def cost(x):
            stretch = sum(max(0, span[0] - x, x - span[1]) for span in channels.values())
            return stretch, abs(x - middle)

        candidates = sorted(range(pdk.snap_up(left - REACH), right + REACH + 1, GRID_STEP), key=cost)
        candidates = [pdk.snap_up(middle)] + candidates if inner[0] <= inner[1] else candidates
        for x in candidates:
            if all(high < other_low or low > other_high or abs(other_x - x) >= pitch
                   for other_x, other_low, other_high in placed.values()):
                placed[net] = (x, low, high)
                break
        else:
            raise LogicError(f"no free place for the {JOINT} joint of {net}")
    return placed


# TRACKS

def _pack(segments, space):
    """Left-edge track assignment: {net: track index}, lowest index nearest the units."""
    tracks = []
    chosen = {}
    for net, left, right in sorted(segments, key=lambda item: (item[1], item[2], item[0])):
        for index, end in enumerate(tracks):
            if left - end >= space:
                tracks[index] = right
                chosen[net] = index
                break
        else:
            chosen[net] = len(tracks)
            tracks.append(right)
    return chosen


def _free(x, net, channel, joints, spans):
    """Whether a via at x in channel keeps clear of the Metal3 pads that joints of other nets have there."""
    pitch = joint_pitch()
    return all(other == net or channel not in spans[other] or abs(joint - x) >= pitch
               for other, (joint, _, _) in joints.items())


def _segments(spans, joints, ports, channel):
    """Metal2 bus extents of one channel, (net, left, right) in dbu, long enough for area and a stub.

    A port's bus reaches at least one place where a via up to Metal3 clears the joints' pads of other
    nets, so that a stub or strap at the level above can land on it.
    """
    pad = _pad("Metal2")
    area = _least()
    terminal = 3 * _pitch(route.STUB)
    found = []
    for net, channels in spans.items():
        if channel not in channels:
            continue
        low, high = channels[channel]
        if net in joints:
            low, high = min(low, joints[net][0]), max(high, joints[net][0])
        if net in ports and not any(_free(x, net, channel, joints, spans) for x in range(low, high + 1, GRID_STEP)):
            middle = (low + high) // 2
            place = min((x for x in range(low - REACH, high + REACH + 1, GRID_STEP)
                         if _free(x, net, channel, joints, spans)), key=lambda x: (abs(x - middle), x))
            low, high = min(low, place), max(high, place)
        left, right = low - pad // 2, high - pad // 2 + pad
        least = max(area, terminal if net in ports else 0)
        if right - left < least:
            grow = least - (right - left)
            left, right = left - pdk.snap_up(grow // 2), right + pdk.snap_up(grow - grow // 2)
        found.append((net, left, right))
    return found


# DRAWING

def _draw_units(layout, name, row, spans, joints, ports):
    """The row's units, pin wiring and buses in a units cell; returns the buses by net and channel."""
    width, pitch = _width("Metal2"), _pitch("Metal2")
    metal1, metal2 = pdk.layer(layout, "Metal1"), pdk.layer(layout, "Metal2")
    units = layout.create_cell(f"{name}_units")
    for _, unit, x in row.units:
        units.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x, 0)))

    gate_segments = _segments(spans, joints, ports, 2 * row.index)
    strip_segments = _segments(spans, joints, ports, 2 * row.index + 1)
    space = _rule_dbu("Mn_b")
    gate_tracks, strip_tracks = _pack(gate_segments, space), _pack(strip_segments, space)
    pad_bottom = min(unit.gates[0].bottom for _, unit, _ in row.units)
    strip_top = max([pin.box.top for pin in row.pins if not pin.gate] or [0])
    levels = {2 * row.index: {net: pad_bottom - pitch // 2 - index * pitch for net, index in gate_tracks.items()},
              2 * row.index + 1: {net: strip_top + space + width // 2 + index * pitch
                                  for net, index in strip_tracks.items()}}

    for pin in row.pins:
        level = levels[pin.channel][pin.net]
        if pin.gate:
            units.shapes(metal1).insert(db.Box(pin.box.left, level, pin.box.right, pin.box.bottom))
        else:
            units.shapes(metal1).insert(db.Box(pin.box.left, pin.box.top, pin.box.right, level))
        route.via_stack(units, pin.x, level, "Metal1", "Metal2")
    buses = {}
    for channel, segments in ((2 * row.index, gate_segments), (2 * row.index + 1, strip_segments)):
        for net, left, right in segments:
            level = levels[channel][net]
            box = db.Box(left, level - width // 2, right, level - width // 2 + width)
            units.shapes(metal2).insert(box)
            buses.setdefault(net, {})[channel] = box

    # one thick oxide (and for PMOS one NWell) over all units
    for layer_name in ("ThickGateOx",) + (("NWell",) if row.kind == "pmos" else ()):
        units.shapes(pdk.layer(layout, layer_name)).insert(
            db.Region(units.begin_shapes_rec(pdk.layer(layout, layer_name))).bbox())

    row.units_cell = units
    return buses


def _draw_ring(layout, name, row, left, right):
    """The ring cell: the units' instance with its group record, a ring from left to right, supply ties
    and the rail."""
    metal1 = pdk.layer(layout, "Metal1")
    units = row.units_cell
    cell = layout.create_cell(name)
    instance = cell.insert(db.CellInstArray(units.cell_index(), db.Trans()))
    ring_kind = devices.RING_KINDS[row.kind]
    instance.set_property(devices.GROUP_PROPERTY, devices.group_property(name, ring_kind, row.supply))
    extent = units.bbox()
    ring = guard.ring(cell, db.Box(left, extent.bottom, right, extent.top), ring_kind, row.supply)
    for strip in row.ties:
        cell.shapes(metal1).insert(db.Box(strip.left, strip.top, strip.right, ring.inner.top + ring.width // 2))
    # a ptap rail on the bottom side lies at one height in every cell, where place_and_route joins them
    rail = devices.ring_rail(cell, ring, "bottom" if ring_kind == "ptap" else "top")
    row.cell, row.ring, row.rail = cell, ring, rail


def _row_gap(lower, upper):
    """Space between two stacked ring cells: the tap of one from the well of the other."""
    if lower.kind == upper.kind == "pmos":
        return 0  # the wells of two ntap rings abut and merge
    if lower.kind == upper.kind:
        return pdk.snap_up(_rule_dbu("Act_b"))
    return pdk.snap_up(max(_rule_dbu("NW_f"), _rule_dbu("NW_d")))


def _bridge(top, lower, upper):
    """Metal1 between two stacked rings of one supply, which would otherwise meet only in the well."""
    metal1 = pdk.layer(top.layout(), "Metal1")
    bottom = lower.offset + lower.ring.outer.top
    ceiling = upper.offset + upper.ring.outer.bottom
    left = max(lower.ring.outer.left, upper.ring.outer.left)
    right = min(lower.ring.outer.right, upper.ring.outer.right) - lower.ring.width
    steps = max(1, (right - left) // devices.RAIL_VIA_PITCH)
    for index in range(steps + 1):
        x = left + (right - left) * index // steps // 5 * 5
        top.shapes(metal1).insert(db.Box(x, bottom, x + lower.ring.width, ceiling))


def cell(layout, name, table, ports, labels=True, rows=None):
    """A logic cell from a device table: NMOS units in a ptap ring below, PMOS units in an ntap ring above.

    Every unit is one finger. Gate buses run below each row and source and drain buses above it, each only
    as long as its pins need, packed onto as few tracks as the spacing allows. A net on several buses is
    joined by one Metal4 joint. Supply strips tie to their ring by Metal1, and a Metal2 rail carries the
    supply, on the bottom side of a ptap ring and the top side of an ntap ring. The ports' buses and rails
    are the terminals for route.place_and_route.
    rows moves devices by name into further rows of their kind, stacked above its first.
    """
    _net_name(name, "a cell name")
    table = read_table(table)
    check_ports(table, ports)
    if layout.cell(name) is not None:
        raise LogicError(f"the layout already holds a cell {name}")
    rows = _rows(layout, table, _row_numbers(table, rows))
    pins = [pin for row in rows for pin in row.pins]
    counts = {}
    for pin in pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    floating = sorted(net for net, count in counts.items() if count == 1 and net not in ports)
    if floating:
        raise LogicError(f"nets {floating} reach one pin and are no port")
    spans = _spans(pins)
    joints = _joints(spans)

    buses = {}
    names = {}
    for row in rows:
        names[row.index] = f"{name}_{row.kind}" + (f"_{row.number}" if row.number else "")
        for net, boxes in _draw_units(layout, names[row.index], row, spans, joints, ports).items():
            for channel, box in boxes.items():
                buses.setdefault(net, {})[channel] = (row, box)
    # every ring spans the cell, and a narrow cell grows until its rails give each port a stub column
    left = min(row.units_cell.bbox().left for row in rows)
    right = max(row.units_cell.bbox().right for row in rows)
    right = max(right, left + len(ports) * joint_pitch())
    for row in rows:
        _draw_ring(layout, names[row.index], row, left, right)
    top = layout.create_cell(name)
    offset = 0
    for index, row in enumerate(rows):
        if index:
            below = rows[index - 1]
            offset = below.offset + below.ring.extent.top + _row_gap(below, row) - row.ring.extent.bottom
            offset = pdk.snap_up(offset)
        row.offset = offset
        top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, offset)))
        if index and rows[index - 1].supply == row.supply:
            _bridge(top, rows[index - 1], row)

    # joints
    width = _width(JOINT)
    for net, (x, _, _) in joints.items():
        levels = sorted(row.offset + box.center().y for row, box in buses[net].values())
        joint = db.Box(x - width // 2, levels[0] - width // 2, x - width // 2 + width, levels[-1] - width // 2 + width)
        top.shapes(pdk.layer(layout, JOINT)).insert(joint)
        for level in levels:
            joint_stack(top, x, level)

    # terminals, lowest first
    terminals = {}
    for port in ports:
        boxes = [box.moved(db.Vector(0, row.offset)) for row, box in buses.get(port, {}).values()]
        boxes += [row.rail.moved(db.Vector(0, row.offset)) for row in rows if row.supply == port]
        if not boxes:
            raise LogicError(f"port {port} has no bus in the cell")
        terminals[port] = sorted(boxes, key=lambda box: (box.bottom, box.left))
    if labels:
        for port, boxes in terminals.items():
            route.label(top, "Metal2", boxes[-1], port)
    return LogicCell(name, top, tuple(ports), table, terminals, rows)


# INSTANCES

def _obstacles(cell, metal):
    region = db.Region(cell.begin_shapes_rec(pdk.layer(cell.layout(), metal))).merged()
    return [polygon.bbox() for polygon in region.each()]


def _gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


def _clear(box, obstacles, space):
    return all(_gap(box, other) >= space for other in obstacles)


def _square(x, y, side):
    return db.Box(x - side // 2, y - side // 2, x - side // 2 + side, y - side // 2 + side)


def _reach(x, box):
    """How far x lies beyond the via places of box."""
    pad = _pad("Metal2")
    return max(0, box.left + pad // 2 - x, x - (box.right - pad + pad // 2))


def _places(box, towards):
    """x positions for a via on a Metal2 box, nearest towards first."""
    pad = _pad("Metal2")
    low, high = pdk.snap_up(box.left + pad // 2), box.right - pad + pad // 2
    return sorted(range(low, high + 1, GRID_STEP), key=lambda x: (abs(x - towards), x))


def _landing(wrapper, box, x, level, stubs, space, floor):
    """How a rise at x meets box at level: (drop, jog, upward), straight down through a via stack when
    drop is x, else through a Metal3 jog to a via at drop. A step that would reach below floor grows up."""
    pad = _pad(route.STUB)
    width = _width(route.STUB)
    least = _least()
    if not _reach(x, box):
        upward = level - width // 2 + width - least < floor
        return (x, None, upward) if _clear(_step(x, level, upward), stubs, space) else None
    for drop in _places(box, x):
        left, right = min(x, drop) - width // 2, max(x, drop) - width // 2 + width
        if right - left < least:
            grow = least - (right - left)
            left, right = left - pdk.snap_up(grow // 2), right + pdk.snap_up(grow - grow // 2)
        jog = db.Box(left, level - width // 2, right, level - width // 2 + width)
        if _clear(jog, stubs, space) and _clear(_square(drop, level, pad), stubs, space):
            return drop, jog, False
    return None


def _draw_landing(wrapper, x, level, landing):
    drop, jog, upward = landing
    if jog is None:
        joint_stack(wrapper, x, level, upward)
        return
    wrapper.shapes(pdk.layer(wrapper.layout(), route.STUB)).insert(jog)
    route.via_stack(wrapper, x, level, route.STUB, JOINT)
    route.via_stack(wrapper, drop, level, "Metal2", route.STUB)


def _stubs_fit(groups, obstacles, top, space):
    """Whether the router's stubs, one for each group of boxes, all find a place, tried as it tries them:
    the group with the narrowest box first, its highest box first, x nearest the box's middle."""
    width, pad = _width(route.STUB), _pad(route.STUB)
    taken = list(obstacles)
    for boxes in sorted(groups, key=lambda boxes: max(box.width() for box in boxes)):
        for box in sorted(boxes, key=lambda item: (-item.top, -item.width())):
            level = box.center().y
            found = None
            for x in _places(box, box.center().x):
                stub = db.Box(x - width // 2, level - pad // 2, x - width // 2 + width, top)
                if _clear(stub, taken, space):
                    found = stub
                    break
            if found:
                taken.append(found)
                break
        else:
            return False
    return True


def _landing_shape(x, level, landing):
    _, jog, upward = landing
    return jog if jog is not None else _step(x, level, upward)


def _tie(wrapper, logic_cell, port, anchor, groups):
    """A strap from a bus of port to a terminal of anchor, clear of the metal around it.

    It rises on Metal4 between the levels of the two boxes, like the joints, inside the cell or beside it.
    Where the rise misses a box, a Metal3 jog at that box's level reaches a via on it. No place is taken
    that would leave the router without a stub for every net of groups.
    """
    width = _width(JOINT)
    space = _rule_dbu("Mn_b")
    stubs, joints = _obstacles(wrapper, route.STUB), _obstacles(wrapper, JOINT)
    extent = logic_cell.cell.bbox()
    top = extent.top + _pitch(route.STUB)
    needed = list(groups.values())
    pairs = [(first, second) for first in logic_cell.terminals[port] for second in logic_cell.terminals[anchor]]
    pairs.sort(key=lambda pair: _gap(*pair))
    for first, second in pairs:
        low, high = sorted((first, second), key=lambda box: box.center().y)
        places = sorted(range(pdk.snap_up(extent.left - REACH), extent.right + REACH + 1, GRID_STEP),
                        key=lambda x: (_reach(x, low) + _reach(x, high), x))
        for x in places:
            rise = db.Box(x - width // 2, low.center().y - width // 2, x - width // 2 + width,
                          high.center().y - width // 2 + width)
            if not _clear(rise, joints, space):
                continue
            ends = [_landing(wrapper, box, x, box.center().y, stubs, space, extent.bottom)
                    for box in (low, high)]
            if None in ends:
                continue
            added = [_landing_shape(x, box.center().y, landing) for box, landing in zip((low, high), ends)]
            if not _stubs_fit(needed, stubs + added, top, space):
                continue
            wrapper.shapes(pdk.layer(wrapper.layout(), JOINT)).insert(rise)
            for box, landing in zip((low, high), ends):
                _draw_landing(wrapper, x, box.center().y, landing)
            return
    _tie_over(wrapper, logic_cell, port, anchor)


def _tie_over(wrapper, logic_cell, port, anchor):
    """A strap that rises on Metal4 from both boxes and crosses above all other Metal4 of the wrapper."""
    width = _width(JOINT)
    space = _rule_dbu("Mn_b")
    stubs, joints = _obstacles(wrapper, route.STUB), _obstacles(wrapper, JOINT)
    ends = logic_cell.terminals[port] + logic_cell.terminals[anchor]
    highest = max(box.top for box in joints + ends)
    floor = logic_cell.cell.bbox().bottom
    level = pdk.snap_up(highest + space + width // 2)

    def rise(box, others):
        for x in _places(box, box.center().x):
            shape = db.Box(x - width // 2, box.center().y - width // 2, x - width // 2 + width,
                           level - width // 2 + width)
            landing = _landing(wrapper, box, x, box.center().y, stubs, space, floor)
            if landing and _clear(shape, others, space):
                return x, shape, landing
        return None

    pairs = [(first, second) for first in logic_cell.terminals[port] for second in logic_cell.terminals[anchor]]
    pairs.sort(key=lambda pair: (-min(pair[0].top, pair[1].top), _gap(*pair)))
    for first, second in pairs:
        start = rise(first, joints)
        end = rise(second, joints + [start[1]]) if start else None
        if start is None or end is None:
            continue
        for (x, shape, landing), box in ((start, first), (end, second)):
            wrapper.shapes(pdk.layer(wrapper.layout(), JOINT)).insert(shape)
            _draw_landing(wrapper, x, box.center().y, landing)
        route.wire(wrapper, JOINT, [(start[0], level), (end[0], level)])
        return
    raise LogicError(f"{logic_cell.name}: no free place for a strap from {port} to {anchor}")


def instance(layout, name, logic_cell, nets):
    """A block of one placed cell with terminals by the nets of the level above, ports in the cell's order.

    Ports that meet on one net above are strapped together in a wrapper cell of the instance's name,
    since the router takes one terminal for each block and net.
    """
    _net_name(name, "an instance name")
    if not isinstance(nets, (list, tuple)) or len(nets) != len(logic_cell.ports):
        raise LogicError(f"{name}: {logic_cell.name} has ports {list(logic_cell.ports)}, not nets {nets!r}")
    for net in nets:
        _net_name(net, f"a net of {name}")
    by_net = {}
    for port, net in zip(logic_cell.ports, nets):
        by_net.setdefault(net, []).append(port)
    tied = {net: ports for net, ports in by_net.items() if len(ports) > 1}
    if not tied:
        terminals = {nets[index]: list(logic_cell.terminals[port]) for index, port in enumerate(logic_cell.ports)}
        return Block(name, logic_cell.cell, terminals)
    if layout.cell(name) is not None:
        raise LogicError(f"the layout already holds a cell {name}")
    wrapper = layout.create_cell(name)
    wrapper.insert(db.CellInstArray(logic_cell.cell.cell_index(), db.Trans()))
    supplies = {row.supply for row in logic_cell.rows}
    groups = {net: [box for port in ports for box in logic_cell.terminals[port]] for net, ports in by_net.items()}
    terminals = {}
    for net, ports in by_net.items():
        anchor = next((port for port in ports if port in supplies), ports[0])
        for port in ports:
            if port != anchor:
                _tie(wrapper, logic_cell, port, anchor, groups)
        terminals[net] = sorted((box for port in ports for box in logic_cell.terminals[port]),
                                key=lambda box: (box.bottom, box.left))
    return Block(name, wrapper, terminals)


# ROWS OF CELLS

def _rail(block, net):
    """The block's rail of net: its widest terminal box, the highest of those."""
    boxes = block.terminals.get(net, [])
    if not boxes:
        return None
    widest = max(box.width() for box in boxes)
    return max((box for box in boxes if box.width() == widest), key=lambda box: box.top)


def place_and_route(top, rows, spacing=None, rails=("VSS", "VDD"), first=()):
    """route.place_and_route for rows of cells, with the rails of the supplies joined along each row.

    Neighbours in a row that both have a rail of a supply are bridged in Metal2 through the gap between
    them, with a jog there where their rails lie at two heights, and only the first block of such a run
    keeps the supply's terminal. That saves the router a stub and a track length for every other block.
    """
    runs = []
    routed = [list(row) for row in rows]
    for net in rails:
        for row in routed:
            run = []
            for index, block in enumerate(row):
                found = _rail(block, net)
                if found is None:
                    if len(run) > 1:
                        runs.append((net, run))
                    run = []
                    continue
                if run:
                    terminals = {key: boxes for key, boxes in block.terminals.items() if key != net}
                    row[index] = Block(block.name, block.cell, terminals)
                run.append((block.name, found))
            if len(run) > 1:
                runs.append((net, run))
    routing = route.place_and_route(top, routed, spacing=spacing, first=first)
    width = _width("Metal2")
    for net, run in runs:
        for (first, left), (second, right) in zip(run, run[1:]):
            start = left.transformed(routing.block(first).trans)
            end = right.transformed(routing.block(second).trans)
            middle = pdk.snap_up((routing.block(first).extent.right + routing.block(second).extent.left) // 2)
            points = [(start.right - width // 2, start.center().y), (middle, start.center().y),
                      (middle, end.center().y), (end.left + width // 2, end.center().y)]
            route.wire(top, "Metal2", [point for index, point in enumerate(points)
                                       if index == 0 or point != points[index - 1]])
    return routing


# GENERATOR SCRIPTS

def generator(name, table, ports, rows=None):
    """block, build and main for a layout script that draws one logic cell."""
    def block(layout, labels=True):
        """The cell in layout; without labels for a level above that ties some of its ports together."""
        return cell(layout, name, table, ports, labels, rows)

    def build():
        """The cell in a fresh layout; returns (layout, top cell, logic cell)."""
        layout = pdk.new_layout()
        drawn = block(layout)
        return layout, drawn.cell, drawn

    def main(argv):
        return pdk.generator_main(argv, lambda: build()[:2])

    return block, build, main
