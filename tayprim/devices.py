import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tayprim import guard, pdk, route
from tayprim import pattern as patterns

KINDS = {"nmos": ("nmosHV", "sg13_hv_nmos"), "pmos": ("pmosHV", "sg13_hv_pmos")}
FINGER_GRID = 10  # nm; the PCell drops contacts from fingers off this grid


class DeviceError(ValueError):
    pass


@dataclass
class Mos:
    cell: db.Cell
    kind: str
    finger_width: float
    length: float
    fingers: int
    active: db.Box
    source_drain: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    stack: int = 1
    inner: list = field(default_factory=list)

    @property
    def model(self):
        return KINDS[self.kind][1]

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)

    @property
    def gate_length(self):
        return round(self.length / self.stack, 6)


# CHECKS

def _kit_length(value):
    # kit limits are strings such as "0.30u" or "10u"
    text = str(value).strip()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(text[-1:], None)
    return float(text[:-1]) * scale if scale else float(text)


def kit_limit(kind, name):
    pcell = KINDS[kind][0]
    parameters = pdk.technology_parameters()
    key = f"{pcell}_{name}"
    if key not in parameters:
        raise pdk.PdkError(f"the kit gives no {key}")
    return parameters[key]


def check_mos(kind, finger_width, length, fingers, stack=1):
    """Refuses a device the kit's PCell can't draw; length is the whole channel of a stack."""
    if kind not in KINDS:
        raise DeviceError(f"kind must be one of {sorted(KINDS)}, not {kind!r}")
    for name, value in (("finger_width", finger_width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeviceError(f"{name} must be a number of um, not {value!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DeviceError(f"fingers must be an integer, not {fingers!r}")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise DeviceError(f"stack must be a positive integer of units in series, not {stack!r}")
    width_nm = finger_width * 1000
    if abs(width_nm - round(width_nm / FINGER_GRID) * FINGER_GRID) > 1e-6:
        raise DeviceError(f"finger width {finger_width} um is not a multiple of {FINGER_GRID} nm")
    minimum_width = _kit_length(kit_limit(kind, "minW"))
    maximum_width = _kit_length(kit_limit(kind, "maxW"))
    if not minimum_width - 1e-9 <= finger_width <= maximum_width + 1e-9:
        raise DeviceError(f"finger width {finger_width} um is outside {minimum_width} to {maximum_width} um")
    grid_nm = pdk.rule("grid") * 1000
    gate_nm = length * 1000 / stack
    if abs(gate_nm - round(gate_nm / grid_nm) * grid_nm) > 1e-6:
        if stack == 1:
            raise DeviceError(f"length {length} um is off the {grid_nm:g} nm grid")
        raise DeviceError(f"length {length} um in {stack} units gives gates of {gate_nm / 1000:g} um, "
                          f"off the {grid_nm:g} nm grid")
    gate = gate_nm / 1000
    minimum_length = _kit_length(kit_limit(kind, "minL"))
    maximum_length = _kit_length(kit_limit(kind, "maxL"))
    if gate > maximum_length + 1e-9:
        if stack == 1:
            raise DeviceError(f"length {length} um is over the kit's maxL of {maximum_length} um; draw it as a "
                              f"stack of {math.ceil(length / maximum_length - 1e-9)} or more units in series")
        raise DeviceError(f"length {length} um in {stack} units gives gates of {gate:g} um, over the kit's maxL "
                          f"of {maximum_length} um")
    if gate < minimum_length - 1e-9:
        if stack == 1:
            raise DeviceError(f"length {length} um is outside {minimum_length} to {maximum_length} um")
        raise DeviceError(f"length {length} um in {stack} units gives gates of {gate:g} um, under the kit's "
                          f"minL of {minimum_length} um")
    maximum_fingers = int(kit_limit(kind, "maxNG"))
    if not 1 <= fingers <= maximum_fingers:
        raise DeviceError(f"fingers must be 1 to {maximum_fingers}, not {fingers}")
    if fingers * stack > maximum_fingers:
        raise DeviceError(f"{fingers} fingers of {stack} units need {fingers * stack} gates, "
                          f"over the kit's {maximum_fingers}")


# GATE CONTACT GEOMETRY

def gate_contact_rows():
    """Contact row of the gate strap below the active area, as (bottom, top) in dbu from the active edge."""
    top = -max(pdk.rule_dbu("Cnt_e"),
               pdk.rule_dbu("Gat_c") + pdk.rule_dbu("Cnt_d"),
               pdk.rule_dbu("M1_b") + pdk.rule_dbu("M1_c1"))
    return top - pdk.rule_dbu("Cnt_a"), top


def gate_pad_size():
    """Metal1 pad over a gate contact, (width, height) in dbu, grown downwards to the minimum area."""
    width = pdk.rule_dbu("Cnt_a") + 2 * pdk.rule_dbu("M1_c1")
    area = pdk.rule("M1_d") / pdk.DBU ** 2
    height = max(width, pdk.snap_up(math.ceil(area / width)))
    return width, height


# PLACEMENT

def _pcell(layout, kind, finger_width, length, fingers):
    """The kit's device of fingers gates, each length long; w is the PCell's total over all fingers."""
    pdk.load_library()
    name = KINDS[kind][0]
    parameters = {"w": f"{finger_width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
    cell = layout.create_cell(name, pdk.LIBRARY, parameters)
    if cell is None:
        raise pdk.PdkError(f"the kit library {pdk.LIBRARY} did not draw {name}")
    return cell


def mos(layout, kind, finger_width, length, fingers=1, stack=1):
    """A device of fingers in parallel. With stack N each finger is N gates in series on one active,
    each length / N long, all on one gate strap; the diffusions between them take no wiring."""
    check_mos(kind, finger_width, length, fingers, stack)
    gates_drawn = fingers * stack
    name = f"{kind}_w{round(finger_width * 1000)}_l{round(length * 1000)}_f{fingers}"
    if stack > 1:
        name += f"_stack{stack}"
    pcell = _pcell(layout, kind, finger_width, length / stack, gates_drawn)
    cell = layout.cell(name) or layout.create_cell(name)
    fresh = cell.is_empty()
    if fresh:
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    def boxes(layer_name):
        return sorted((shape.bbox() for shape in pcell.shapes(pdk.layer(layout, layer_name)).each()),
                      key=lambda box: (box.left, box.bottom))

    active = db.Region(pcell.shapes(pdk.layer(layout, "Activ"))).merged().bbox()
    strips = [box for box in boxes("Metal1") if box.height() >= active.height()]
    fingers_poly = [box for box in boxes("GatPoly") if box.bottom < active.bottom]
    if len(strips) != gates_drawn + 1 or len(fingers_poly) != gates_drawn:
        raise pdk.PdkError(f"{KINDS[kind][0]} drew {len(strips)} strips and {len(fingers_poly)} gates "
                           f"for {gates_drawn} gates")
    outer = strips[::stack]
    inner = [strip for index, strip in enumerate(strips) if index % stack]

    # gate strap, contacts and pads
    contact_bottom, contact_top = gate_contact_rows()
    enclosure = pdk.rule_dbu("Cnt_d")
    pad_width, pad_height = gate_pad_size()
    contact = pdk.rule_dbu("Cnt_a")
    strap = db.Box(fingers_poly[0].left, contact_bottom - enclosure, fingers_poly[-1].right, fingers_poly[0].bottom)
    gates = []
    for poly in fingers_poly:
        middle = pdk.snap_up(poly.center().x - contact // 2) + contact // 2
        if fresh:
            cell.shapes(pdk.layer(layout, "Cont")).insert(
                db.Box(middle - contact // 2, contact_bottom, middle + contact // 2, contact_top))
        pad_top = contact_top + pdk.rule_dbu("M1_c1")
        gates.append(db.Box(middle - pad_width // 2, pad_top - pad_height, middle + pad_width // 2, pad_top))
    if fresh:
        # inner strips take no wiring, so a narrow finger leaves their Metal1 under the minimum area
        least = pdk.rule("M1_d") / pdk.DBU ** 2
        for strip in inner:
            if strip.area() < least:
                height = pdk.snap_up(math.ceil(least / strip.width()))
                cell.shapes(pdk.layer(layout, "Metal1")).insert(
                    db.Box(strip.left, strip.bottom, strip.right, strip.bottom + height))
        cell.shapes(pdk.layer(layout, "GatPoly")).insert(strap)
        for pad in gates:
            cell.shapes(pdk.layer(layout, "Metal1")).insert(pad)
        # thick oxide grows to keep the strap as far inside as the PCell keeps its gates
        oxide = db.Region(pcell.shapes(pdk.layer(layout, "ThickGateOx"))).bbox()
        margin = active.bottom - oxide.bottom
        cell.shapes(pdk.layer(layout, "ThickGateOx")).insert(
            oxide + db.Box(oxide.left, strap.bottom - margin, oxide.right, oxide.top))
        if kind == "pmos":
            well = db.Region(pcell.shapes(pdk.layer(layout, "NWell"))).bbox()
            margin = active.bottom - well.bottom
            cell.shapes(pdk.layer(layout, "NWell")).insert(
                well + db.Box(well.left, strap.bottom - margin, well.right, well.top))
    return Mos(cell, kind, finger_width, length, fingers, active, outer, gates, stack, inner)


# MATCHED GROUPS

DUMMY = "D"
GROUP_PROPERTY = 1
RING_KINDS = {"nmos": "ptap", "pmos": "ntap"}
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}
RAIL_VIA_PITCH = 5000  # dbu between Via1 cuts joining the supply rail to its ring


@dataclass
class Unit:
    label: str
    row: int
    column: int
    origin: db.Point
    source: str
    drain: str
    gate: str


@dataclass
class Group:
    name: str
    cell: db.Cell
    kind: str
    finger_width: float
    length: float
    pattern: list
    nets: dict
    supply: str
    units: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)
    stack: int = 1

    @property
    def gate_length(self):
        return round(self.length / self.stack, 6)

    def count(self, label):
        return sum(1 for unit in self.units if unit.label == label)


def _net_name(value, what):
    if not isinstance(value, str) or not value or any(ch.isspace() for ch in value):
        raise DeviceError(f"{what} must be a net name without spaces, not {value!r}")
    return value


def check_pattern(pattern, labels):
    if not isinstance(pattern, (list, tuple)) or not pattern:
        raise DeviceError(f"pattern must be a list of rows, not {pattern!r}")
    for row in pattern:
        if not isinstance(row, (list, tuple)) or not row:
            raise DeviceError(f"pattern row {row!r} is empty or not a list")
        for item in row:
            if item != DUMMY and item not in labels:
                raise DeviceError(f"pattern unit {item!r} has no nets (devices: {sorted(labels)})")
    present = {item for row in pattern for item in row}
    missing = sorted(set(labels) - present)
    if missing:
        raise DeviceError(f"devices {missing} have no unit in the pattern")


def matched_group(layout, name, kind, finger_width, length, pattern, nets, supply, gate_space=None, stack=1):
    """Units of one finger in rows, every unit the same way round (source left).

    nets maps each label to (drain, gate, source); dummies have all three on supply.
    Above each row run the Metal2 buses of its source and drain nets, below it those of its gates.
    With stack N every unit is N gates in series, length / N each.
    """
    check_mos(kind, finger_width, length, 1, stack)
    _net_name(name, "group name")
    supply = _net_name(supply, "supply")
    for label, triple in nets.items():
        if label == DUMMY or not isinstance(triple, (list, tuple)) or len(triple) != 3:
            raise DeviceError(f"nets[{label!r}] must be (drain, gate, source)")
        for what, net in zip(("drain", "gate", "source"), triple):
            _net_name(net, f"{what} of {label}")
    check_pattern(pattern, nets)

    unit = mos(layout, kind, finger_width, length, 1, stack)
    cell_name = f"{name}_units"
    if layout.cell(cell_name) is not None:
        raise DeviceError(f"the layout already holds a cell {cell_name}")
    cell = layout.create_cell(cell_name)
    group = Group(name, cell, kind, finger_width, length, [list(row) for row in pattern],
                  {label: tuple(triple) for label, triple in nets.items()}, supply, stack=stack)

    metal1, metal2 = pdk.layer(layout, "Metal1"), pdk.layer(layout, "Metal2")
    bus_width, bus_pitch = route.wire_width("Metal2"), route.track_pitch("Metal2")
    # gate_space (um) parts gate buses wider than the rules ask, to cut their coupling
    gate_pitch = bus_pitch if gate_space is None else max(bus_pitch, bus_width + pdk.snap_up(pdk.to_dbu(gate_space)))
    pad = route.via_pad("Metal1")
    gap = pdk.snap_up(max(pdk.rule_dbu("Act_b"), pdk.rule_dbu("Gat_b1")))
    pitch = unit.active.width() + gap
    source_strip, drain_strip = unit.source_drain
    gate_pad = unit.gates[0]
    strip_x = [source_strip.center().x, drain_strip.center().x]
    gate_x = gate_pad.center().x
    top_gap = pdk.rule_dbu("Mn_b")

    def ordered(values):
        return list(dict.fromkeys(values))

    all_strip_nets = []
    for row in pattern:
        for item in row:
            drain, gate, source = nets[item] if item != DUMMY else (supply,) * 3
            all_strip_nets += [source, drain]
    strip_order = [net for net in ordered(all_strip_nets) if net != supply] + [supply]

    cursor = 0
    right = 0
    bus_lists = {}
    for row_index, row in enumerate(pattern):
        units = []
        for column, item in enumerate(row):
            drain, gate, source = nets[item] if item != DUMMY else (supply,) * 3
            units.append((item, column, drain, gate, source))
        gate_nets = ordered(gate for item, _, _, gate, _ in units if item != DUMMY)
        row_strip_nets = {net for _, _, drain, _, source in units for net in (drain, source)}
        strip_nets = [net for net in strip_order if net in row_strip_nets]

        lowest = gate_pad.bottom - bus_pitch // 2 - (len(gate_nets) - 1) * gate_pitch - bus_width // 2 \
            if gate_nets else gate_pad.bottom
        lowest = min(lowest, unit.cell.bbox().bottom)
        y = pdk.snap_up(cursor - lowest)
        gate_y = {net: y + gate_pad.bottom - bus_pitch // 2 - index * gate_pitch for index, net in enumerate(gate_nets)}
        strip_y = {net: y + unit.active.top + top_gap + bus_width // 2 + index * bus_pitch
                   for index, net in enumerate(strip_nets)}

        row_left = strip_x[0] - pad // 2
        row_right = (len(units) - 1) * pitch + strip_x[1] + pad - pad // 2
        right = max(right, row_right)
        for item, column, drain, gate, source in units:
            x = column * pitch
            cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x, y)))
            group.units.append(Unit(item, row_index, column, db.Point(x, y), source, drain, gate))
            strips = [(source_strip, source), (drain_strip, drain)]
            if item == DUMMY:
                # a dummy stack's inner diffusions go to supply too, so that LVS drops it as shorted
                strips += [(strip, supply) for strip in unit.inner]
            for strip, net in strips:
                centre = x + strip.center().x
                cell.shapes(metal1).insert(db.Box(x + strip.left, y + strip.top, x + strip.right, strip_y[net]))
                route.via_stack(cell, centre, strip_y[net], "Metal1", "Metal2")
            if item == DUMMY:
                tie = db.Box(x + source_strip.left, y + gate_pad.bottom, x + gate_pad.right, y + gate_pad.top)
                cell.shapes(metal1).insert(tie)
                cell.shapes(metal1).insert(db.Box(x + source_strip.left, y + gate_pad.bottom,
                                                  x + source_strip.right, y + source_strip.bottom))
            else:
                cell.shapes(metal1).insert(db.Box(x + gate_pad.left, gate_y[gate], x + gate_pad.right,
                                                  y + gate_pad.bottom))
                route.via_stack(cell, x + gate_x, gate_y[gate], "Metal1", "Metal2")
        for net, level in list(gate_y.items()) + list(strip_y.items()):
            bus_lists.setdefault(net, []).append([row_left, level])
        cursor = max(strip_y.values()) + bus_width - bus_width // 2 + pdk.rule_dbu("Mn_b")

    # straps for nets with more than one bus
    column_x = right + pdk.rule_dbu("Mn_b") + bus_width // 2
    strap_nets = [net for net, levels in bus_lists.items() if len(levels) > 1 and net != supply]
    strap_x = {}
    for net in strap_nets:
        strap_x[net] = pdk.snap_up(column_x)
        column_x += bus_pitch
    metal3 = pdk.layer(layout, "Metal3")
    for net, levels in bus_lists.items():
        end = strap_x[net] + bus_width - bus_width // 2 if net in strap_x else right
        for left, level in levels:
            box = db.Box(left, level - bus_width // 2, end, level - bus_width // 2 + bus_width)
            cell.shapes(metal2).insert(box)
            group.buses.setdefault(net, []).append(box)
            if net in strap_x:
                route.via_stack(cell, strap_x[net], level, "Metal2", "Metal3")
        if net in strap_x:
            ys = [level for _, level in levels]
            strap = db.Box(strap_x[net] - bus_width // 2, min(ys) - bus_width // 2,
                           strap_x[net] - bus_width // 2 + bus_width, max(ys) - bus_width // 2 + bus_width)
            cell.shapes(metal3).insert(strap)
            group.straps.append(strap)

    # one thick oxide (and for PMOS one NWell) over all units
    for layer_name in ("ThickGateOx",) + (("NWell",) if kind == "pmos" else ()):
        cell.shapes(pdk.layer(layout, layer_name)).insert(
            db.Region(cell.begin_shapes_rec(pdk.layer(layout, layer_name))).bbox())
    return group


# PRIMITIVES

@dataclass
class Primitive:
    name: str
    cell: db.Cell
    group: Group
    ring: guard.Ring
    terminals: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)

    @property
    def supply(self):
        return self.group.supply

    def devices(self):
        """One row per matched device: its merged size and nets, dummies left out; l is a stack's whole channel."""
        rows = []
        for label, (drain, gate, source) in self.group.nets.items():
            fingers = self.group.count(label)
            rows.append({"label": label, "drain": drain, "gate": gate, "source": source, "body": self.supply,
                         "model": KINDS[self.group.kind][1], "w": round(self.group.finger_width * fingers, 6),
                         "l": self.group.length, "ng": fingers, "stack": self.group.stack})
        return rows

    def spice(self, prefix=None):
        """Instance lines; a stacked device is one chain per finger, its inner nodes named after the chain."""
        prefix = prefix or self.name
        lines = []
        for row in self.devices():
            head = f"X{prefix}_{row['label']}"
            tail = f"{row['body']} {row['model']}"
            if row["stack"] == 1:
                lines.append(f"{head} {row['drain']} {row['gate']} {row['source']} {tail} "
                             f"w={row['w']:g}u l={row['l']:g}u ng={row['ng']} m=1")
                continue
            size = f"w={self.group.finger_width:g}u l={self.group.gate_length:g}u ng=1 m=1"
            for chain in range(1, row["ng"] + 1):
                joints = [f"{prefix}_{row['label']}_{chain}_{joint}" for joint in range(1, row["stack"])]
                ends = [row["source"]] + joints + [row["drain"]]
                for position in range(1, row["stack"] + 1):
                    lines.append(f"{head}_{chain}_{position} {ends[position]} {row['gate']} {ends[position - 1]} "
                                 f"{tail} {size}")
        return lines


def ring_rail(cell, ring, side="top"):
    """Metal2 supply rail along one side of a tap ring, joined to the ring's Metal1 every RAIL_VIA_PITCH."""
    if side not in ("top", "bottom"):
        raise DeviceError(f"a rail runs along the ring's top or bottom, not {side!r}")
    width = route.wire_width("Metal2")
    y = ring.outer.top - ring.width // 2 if side == "top" else ring.outer.bottom + ring.width // 2
    low_x = ring.inner.left + width // 2
    high_x = ring.inner.right - width + width // 2
    rail = route.wire(cell, "Metal2", [(low_x, y), (high_x, y)])[0]
    steps = max(1, (high_x - low_x) // RAIL_VIA_PITCH)
    for index in range(steps + 1):
        x = low_x + (high_x - low_x) * index // steps // 5 * 5
        route.via_stack(cell, x, y, "Metal1", "Metal2")
    return rail


def group_property(name, ring_kind, net):
    return f"tayprim_group {name} {ring_kind} {net}"


def primitive(layout, group, labels=True):
    """The group's instance with its tap ring beside it, supply buses tied to the ring, ports labelled on Metal2."""
    if layout.cell(group.name) is not None:
        raise DeviceError(f"the layout already holds a cell {group.name}")
    cell = layout.create_cell(group.name)
    instance = cell.insert(db.CellInstArray(group.cell.cell_index(), db.Trans()))
    ring_kind = RING_KINDS[group.kind]
    instance.set_property(GROUP_PROPERTY, group_property(group.name, ring_kind, group.supply))
    ring = guard.ring(cell, group.cell.bbox(), ring_kind, group.supply)

    width = route.wire_width("Metal2")
    side_x = ring.outer.left + ring.width // 2
    terminals = {net: list(boxes) for net, boxes in group.buses.items()}
    for bus in group.buses.get(group.supply, []):
        level = bus.center().y
        route.via_stack(cell, side_x, level, "Metal1", "Metal2")
        route.wire(cell, "Metal2", [(side_x, level), (bus.left + width // 2, level)])

    terminals.setdefault(group.supply, []).append(ring_rail(cell, ring))

    if labels:
        for net, boxes in terminals.items():
            route.label(cell, "Metal2", boxes[-1], net)
    return Primitive(group.name, cell, group, ring, terminals, {"Metal3": list(group.straps)})


# GROUP TABLES
# A table gives kind, finger_width, length, an optional stack, and devices as
# {name: (letter, units, (drain, gate, source))}, with either its own pattern or rows for a common centroid.

def group_pattern(spec):
    """The table's own pattern, or a common centroid of its devices' units in spec["rows"] rows."""
    if "pattern" in spec:
        return spec["pattern"]
    counts = {letter: count for letter, count, _ in spec["devices"].values()}
    return patterns.common_centroid(counts, spec["rows"], 1)


def group_block(layout, name, spec):
    """The primitive of a group table. A device with another number of units in the pattern than in the table
    is refused."""
    nets = {letter: triple for letter, _, triple in spec["devices"].values()}
    group = matched_group(layout, name, spec["kind"], spec["finger_width"], spec["length"], group_pattern(spec),
                          nets, SUPPLIES[spec["kind"]], stack=spec.get("stack", 1))
    for device, (letter, count, _) in spec["devices"].items():
        if group.count(letter) != count:
            raise DeviceError(f"{name}: {device} has {group.count(letter)} units in the pattern, not {count}")
    return primitive(layout, group)


# VIEWS

def write_views(cell, folder, ports, lines):
    """Write build/gds/<cell>.gds and sch/<cell>.spice under folder; returns both paths."""
    folder = Path(folder)
    gds = folder / "build" / "gds" / f"{cell.name}.gds"
    spice = folder / "sch" / f"{cell.name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(gds))
    text = [f"* {cell.name}, written by tayprim", f".subckt {cell.name} {' '.join(ports)}", *lines, ".ends", ""]
    spice.write_text("\n".join(text))
    return gds, spice
