import math
from dataclasses import dataclass, field

import klayout.db as db

from tayprim import guard, pattern, pdk, route

PCELL = "cmim"
MODEL = "cap_cmim"
SIDES = ("top", "bottom")
SUBSTRATE_VIA_PITCH = 20000  # dbu between stacks tying the tap ring to the Metal5 sheet


class CapArrayError(ValueError):
    pass


@dataclass
class Unit:
    label: str
    row: int
    column: int
    mim: db.Box

    @property
    def centre(self):
        middle = _middle(self.mim.width())
        return db.Point(self.mim.left + middle, self.mim.bottom + middle)


@dataclass
class CapArray:
    name: str
    cell: db.Cell
    side: float
    pitch: int
    pattern: list
    nets: dict
    supply: str
    units: list = field(default_factory=list)
    links: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    ring: guard.Ring = None

    def count(self, label):
        return sum(1 for unit in self.units if unit.label == label)

    def devices(self):
        """One row per capacitor: net, unit count and unit size; dummies left out."""
        return [{"label": label, "net": net, "units": self.count(label), "w": self.side, "l": self.side}
                for label, net in self.nets.items()]

    def spice(self):
        """Schematic lines, one kit capacitor per unit, top plate first."""
        lines = []
        for row in self.devices():
            for index in range(row["units"]):
                lines.append(f"X{row['net']}_{index} {row['net']} {self.supply} {MODEL} "
                             f"w={row['w']:g}u l={row['l']:g}u m=1")
        return lines


# RULES

def plate_inset(layout, side):
    """Least distance from the MIM edge in to the PCell's TopMetal1 plate, in dbu.

    The PCell centres its via grid, not its plate, so the plate can sit 5 nm off centre.
    """
    unit = _pcell(layout, side)
    mim = db.Region(unit.shapes(pdk.layer(layout, "MIM"))).bbox()
    plate = db.Region(unit.shapes(pdk.layer(layout, "TopMetal1"))).bbox()
    insets = [plate.left - mim.left, plate.bottom - mim.bottom, mim.right - plate.right, mim.top - plate.top]
    if mim.empty() or plate.empty() or min(insets) < 0:
        raise pdk.PdkError(f"{PCELL} drew no plate inside its MIM, insets {insets} dbu")
    return min(insets)


def hole_clearance(inset):
    """Space from an active unit's MIM edge to the shield mesh around it, in dbu."""
    return pdk.snap_up(max(pdk.rule_dbu("TM1_b") - inset, pdk.rule_dbu("Mim_e")))


def unit_gap(inset, shield):
    """Space between the MIM edges of neighbouring units, in dbu."""
    if shield:
        return 2 * hole_clearance(inset) + pdk.snap_up(pdk.rule_dbu("TM1_a"))
    return pdk.snap_up(max(pdk.rule_dbu("TM1_b") - 2 * inset, pdk.rule_dbu("Mim_b")))


def strap_width():
    return pdk.snap_up(max(pdk.rule_dbu("TM2_a"), pdk.rule_dbu("TV2_a") + 2 * pdk.rule_dbu("TV2_d")))


def check_side(side):
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
        raise CapArrayError(f"unit side must be a number of um, not {side!r}")
    grid = pdk.rule("grid")
    if abs(side / grid - round(side / grid)) > 1e-6:
        raise CapArrayError(f"unit side {side} um is off the {grid * 1000:g} nm grid")
    least = max(pdk.rule("Mim_a"), math.sqrt(pdk.rule("Mim_f")))
    if side < least - 1e-9:
        raise CapArrayError(f"unit side {side} um is under the {least:g} um the MIM rules allow")
    if side * side > pdk.rule("Mim_g") + 1e-9:
        raise CapArrayError(f"a unit of {side} um a side is over the MIM's {pdk.rule('Mim_g'):g} um2 area limit")


# UNIT CELLS

def _middle(size):
    """Half a unit's side, down to the grid, so that the via and straps stay on it."""
    grid = pdk.to_dbu(pdk.rule("grid"))
    return size // 2 // grid * grid


def _pcell(layout, side):
    pdk.load_library()
    text = f"{side:.3f}u"
    cell = layout.create_cell(PCELL, pdk.LIBRARY, {"w": text, "l": text})
    if cell is None:
        raise pdk.PdkError(f"the kit library {pdk.LIBRARY} did not draw {PCELL}")
    return cell


def active_unit(layout, side):
    """The kit's capacitor with a TopVia2 and a TopMetal2 pad at the centre of its plate."""
    name = f"cap_unit_{round(side * 1000)}"
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    unit = _pcell(layout, side)
    cell.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    middle = _middle(pdk.to_dbu(side))
    cut, pad = pdk.rule_dbu("TV2_a"), strap_width()
    cell.shapes(pdk.layer(layout, "TopVia2")).insert(
        db.Box(middle - cut // 2, middle - cut // 2, middle - cut // 2 + cut, middle - cut // 2 + cut))
    cell.shapes(pdk.layer(layout, "TopMetal2")).insert(
        db.Box(middle - pad // 2, middle - pad // 2, middle - pad // 2 + pad, middle - pad // 2 + pad))
    return cell


# ROUTING PLAN

def _components(grid, label):
    cells = {(row, column) for row, line in enumerate(grid) for column, item in enumerate(line) if item == label}
    parent = {cell: cell for cell in cells}

    def find(cell):
        while parent[cell] != cell:
            parent[cell] = parent[parent[cell]]
            cell = parent[cell]
        return cell

    links = []
    # vertical neighbours first, so columns become buses
    for step in ((1, 0), (0, 1)):
        for cell in sorted(cells):
            other = (cell[0] + step[0], cell[1] + step[1])
            if other in cells and find(cell) != find(other):
                parent[find(cell)] = find(other)
                links.append((cell, other))
    groups = {}
    for cell in sorted(cells):
        groups.setdefault(find(cell), []).append(cell)
    return links, list(groups.values())


def plan_routes(grid, labels, sides, ring):
    """Links between neighbouring units of one device, and the unit where each part meets its edge strap."""
    rows, columns = len(grid), len(grid[0])
    middle = (columns - 1) / 2
    plan = {}
    for label in labels:
        side = sides[label]
        edge = ring if side == "top" else rows - 1 - ring
        links, parts = _components(grid, label)
        ends = []
        for part in parts:
            reach = [cell for cell in part if cell[0] == edge]
            if not reach:
                raise CapArrayError(f"a part of device {label} at {part[0]} does not reach the {side} row of the array")
            ends.append(min(reach, key=lambda cell: (abs(cell[1] - middle), cell[1])))
        plan[label] = (links, sorted(ends, key=lambda cell: cell[1]))
    spans = {}
    for label, (_, ends) in plan.items():
        spans.setdefault(sides[label], []).append((ends[0][1], ends[-1][1], label))
    for side, items in spans.items():
        items.sort()
        for (_, high, first), (low, _, second) in zip(items, items[1:]):
            if low <= high:
                raise CapArrayError(f"the {side} straps of devices {first} and {second} would cross")
    return plan


# ARRAY

def cap_array(layout, name, counts, nets, rows, columns, side, supply="VSS", ring=1, shield=True, sides=None):
    """A ratioed array of MIM units, each device centro-symmetric, on one Metal5 bottom plate at supply.

    With shield, a TopMetal1 mesh at supply surrounds every active plate at the same distance and covers the dummy
    units. Top plates are joined on TopMetal2 over their own units, and the parts of a device meet on a strap along
    the top or bottom ring row (sides), which carries the device's pin to the array's edge.
    """
    check_side(side)
    if layout.cell(name) is not None:
        raise CapArrayError(f"the layout already holds a cell {name}")
    if not isinstance(nets, dict) or set(nets) != set(counts):
        raise CapArrayError(f"nets must name a net for each device {sorted(counts)}, not {nets!r}")
    for net in list(nets.values()) + [supply]:
        if not isinstance(net, str) or not net or any(character.isspace() for character in net):
            raise CapArrayError(f"net names must be words without spaces, not {net!r}")
    if len(set(nets.values()) | {supply}) != len(nets) + 1:
        raise CapArrayError(f"every device needs a net of its own, apart from the supply {supply}")
    grid = pattern.centred_array(counts, rows, columns, ring)
    if ring and not shield:
        raise CapArrayError("dummy units need the shield mesh, which ties their top plates to the supply")
    if sides is None:
        smallest = min(counts, key=lambda label: (counts[label], label))
        sides = {label: "top" if label == smallest else "bottom" for label in counts}
    if set(sides) != set(counts) or any(value not in SIDES for value in sides.values()):
        raise CapArrayError(f"sides must give 'top' or 'bottom' for each device {sorted(counts)}, not {sides!r}")
    plan = plan_routes(grid, sorted(counts), sides, ring)

    inset = plate_inset(layout, side)
    gap = unit_gap(inset, shield)
    size = pdk.to_dbu(side)
    pitch = size + gap
    cell = layout.create_cell(name)
    array = CapArray(name, cell, side, pitch, grid, dict(nets), supply)

    # UNITS
    active, dummy = active_unit(layout, side), _pcell(layout, side)
    height = len(grid)
    for row, line in enumerate(grid):
        for column, label in enumerate(line):
            x, y = column * pitch, (height - 1 - row) * pitch
            cell.insert(db.CellInstArray((dummy if label == pattern.DUMMY else active).cell_index(), db.Trans(x, y)))
            array.units.append(Unit(label, row, column, db.Box(x, y, x + size, y + size)))
    extent = db.Box(-gap // 2, -gap // 2, len(grid[0]) * pitch - gap + gap // 2, height * pitch - gap + gap // 2)

    # BOTTOM PLATE AND SHIELD
    metal5, top1 = (pdk.layer(layout, metal) for metal in ("Metal5", "TopMetal1"))
    if shield:
        mesh = db.Region(extent)
        clearance = hole_clearance(inset)
        for unit in array.units:
            if unit.label != pattern.DUMMY:
                mesh -= db.Region(unit.mim.enlarged(clearance, clearance))
        cell.shapes(top1).insert(mesh)
        # TopVia1 cuts where the mesh lines cross between units
        via = pdk.rule_dbu("TV1_a")
        for row in range(1, height):
            for column in range(1, len(grid[0])):
                x, y = column * pitch - gap + gap // 2, row * pitch - gap + gap // 2
                cell.shapes(pdk.layer(layout, "TopVia1")).insert(
                    db.Box(x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via))

    # TOP PLATE WIRING
    width = strap_width()
    centre = {(unit.row, unit.column): unit.centre for unit in array.units}
    mims = {(unit.row, unit.column): unit.mim for unit in array.units}
    outside = {"top": extent.top, "bottom": extent.bottom}
    for label, (links, ends) in plan.items():
        net = nets[label]
        boxes = []
        for first, second in links:
            boxes.append(_wire(cell, centre[first], centre[second], width))
        side_name = sides[label]
        step = 1 if side_name == "top" else -1
        edge_mim = mims[ends[0]]
        # the strap runs along the ring row, with its edge on the ring units' inner MIM edge
        if ring:
            level = edge_mim.top + gap + width // 2 if side_name == "top" else edge_mim.bottom - gap - width // 2
        else:
            level = outside[side_name] - step * width
        straps = [_wire(cell, centre[end], db.Point(centre[end].x, level), width) for end in ends]
        if len(ends) > 1:
            straps.append(_wire(cell, db.Point(centre[ends[0]].x, level),
                                 db.Point(centre[ends[-1]].x, level), width))
        middle_x = (centre[ends[0]].x + centre[ends[-1]].x) // 2
        pin = _wire(cell, db.Point(middle_x, level), db.Point(middle_x, outside[side_name] - step * (width // 2)),
                     width)
        array.links[net] = boxes
        array.straps[net] = straps
        array.pins[net] = pin
        route.label(cell, "TopMetal2", pin, net)

    # SUBSTRATE TIE
    ring_box = guard.ring(cell, extent, "ptap", supply)
    array.ring = ring_box
    cell.shapes(metal5).insert(ring_box.outer)
    # stacks along the top and bottom sides only, clear of the corners
    pad, grid = route.via_pad("Metal1"), pdk.to_dbu(pdk.rule("grid"))
    outer = ring_box.outer
    span = outer.width() - 4 * pad
    steps = max(1, span // SUBSTRATE_VIA_PITCH)
    for y in (outer.bottom + ring_box.width // 2, outer.top - ring_box.width // 2):
        for index in range(steps + 1):
            x = outer.left + 2 * pad + span * index // steps
            route.via_stack(cell, x // grid * grid, y // grid * grid, "Metal1", "Metal5")
    route.label(cell, "Metal5", db.Box(outer.left, outer.bottom, outer.right, outer.bottom + ring_box.width), supply)
    return array


def _wire(cell, start, end, width):
    return route.wire(cell, "TopMetal2", [start, end], width)[0]
