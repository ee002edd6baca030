import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tayprim import pdk

# SETTINGS
GROUP_ATTRIBUTE = 1
GROUP_TAG = "tayprim_group"
TAP_TYPES = ("ptap", "ntap")
CONTACT_GAP_UM = 5.0
CONTACT_REACH_UM = CONTACT_GAP_UM / 2
SIDE_MIN_UM = 1.0
NEARBY_UM = 10.0
GDS_HEADER = b"\x00\x06\x00\x02"
BASE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "NWell")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class CheckError(Exception):
    pass


@dataclass
class Group:
    name: str
    tap: str = ""
    net: str = ""
    extent: db.Box = None
    error: str = ""
    label: str = ""


# LAYERS
def kit_layers(pdk_root=None):
    """Layer numbers by 'Name.purpose', read from the kit's KLayout layer properties."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not root:
        raise CheckError("kit layer table not found ($PDK_ROOT is not set)")
    try:
        table = pdk.read_layers(str(pdk.layer_file(Path(root) / pdk.KIT)))
    except pdk.PdkError as error:
        raise CheckError(f"kit layer table not readable ({error})") from error
    needed = [f"{name}.drawing" for name in BASE_LAYERS + METALS + VIAS]
    needed += [f"{name}.text" for name in METALS]
    missing = [name for name in needed if name not in table]
    if missing:
        raise CheckError(f"kit layer table lacks {', '.join(missing)}")
    return {name: table[name] for name in needed}


# GROUP RECORDS
def is_record(value):
    return isinstance(value, str) and value.startswith(GROUP_TAG)


def parse_record(value):
    fields = value.split()
    if len(fields) != 4 or fields[0] != GROUP_TAG or fields[2] not in TAP_TYPES:
        name = fields[1] if len(fields) > 1 else "-"
        return Group(name=name, error=f'bad group property "{value}"')
    return Group(name=fields[1], tap=fields[2], net=fields[3])


def find_groups(layout, top, layers):
    """Group records below top, with extents in top coordinates."""
    holders = set()
    for cell in layout.each_cell():
        if any(is_record(inst.property(GROUP_ATTRIBUTE)) for inst in cell.each_inst()):
            holders.add(cell.cell_index())
    descend = {
        cell.cell_index()
        for cell in layout.each_cell()
        if cell.cell_index() in holders or holders.intersection(cell.called_cells())
    }
    extent_layers = [layout.layer(*layers[name]) for name in ("Activ.drawing", "GatPoly.drawing")]
    groups = []

    def walk(cell, trans):
        for inst in cell.each_inst():
            child = inst.cell
            members = [trans * member for member in inst.cell_inst.each_cplx_trans()]
            value = inst.property(GROUP_ATTRIBUTE)
            if is_record(value):
                group = parse_record(value)
                if not group.error:
                    group.extent = db.Box()
                    for layer in extent_layers:
                        local = child.bbox(layer)
                        if not local.empty():
                            for member in members:
                                group.extent += local.transformed(member)
                    if group.extent.empty():
                        group.error = "group has no Activ or GatPoly"
                groups.append(group)
            if child.cell_index() in descend:
                for member in members:
                    walk(child, member)

    if top.cell_index() in descend:
        walk(top, db.ICplxTrans())
    return groups


def label_groups(groups, dbu):
    counts = {}
    for group in groups:
        counts[group.name] = counts.get(group.name, 0) + 1
    for group in groups:
        group.label = group.name
        if counts[group.name] > 1 and group.extent is not None and not group.extent.empty():
            corner = group.extent.p1
            group.label = f"{group.name}@{corner.x * dbu:.3f},{corner.y * dbu:.3f}"


# RING GEOMETRY
def rings_around(region, extent):
    """(polygon, hole) pairs of region whose hole holds extent, innermost first."""
    found = []
    target = db.Region(extent)
    for polygon in region.each():
        if polygon.holes() == 0 or not extent.inside(polygon.bbox()):
            continue
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (target - db.Region(hole)).is_empty():
                found.append((polygon, hole))
    found.sort(key=lambda pair: pair[1].area())
    return found


def inner_point(polygon):
    """A point inside polygon, its box centre when that lies inside."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def point_to_box(x, y, box):
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


def point_to_segment(x, y, start, end):
    ex, ey = end.x - start.x, end.y - start.y
    length_squared = ex * ex + ey * ey
    t = 0.0 if length_squared == 0 else ((x - start.x) * ex + (y - start.y) * ey) / length_squared
    t = min(max(t, 0.0), 1.0)
    return math.hypot(start.x + t * ex - x, start.y + t * ey - y)


def box_corners(box):
    return [(box.left, box.bottom), (box.left, box.top), (box.right, box.bottom), (box.right, box.top)]


def box_to_segment(box, start, end):
    if db.Edge(start, end).clipped(box) is not None:
        return 0.0
    distances = [point_to_box(point.x, point.y, box) for point in (start, end)]
    distances += [point_to_segment(x, y, start, end) for x, y in box_corners(box)]
    return min(distances)


def side_name(hole, start, end):
    if start.y == end.y:
        middle = (start.x + end.x) // 2
        return "top" if hole.inside(db.Point(middle, start.y - 1)) else "bottom"
    if start.x == end.x:
        middle = (start.y + end.y) // 2
        return "right" if hole.inside(db.Point(start.x - 1, middle)) else "left"
    return "slanted"


def contact_fault(hole, contacts, dbu):
    """Reason why the ring is not contacted all round, or None.

    We walk the ring's inner edge (the hole's boundary) in place of its centre line. A contact
    counts when it lies on the ring's tap, under Metal1 and within CONTACT_REACH_UM of the inner
    edge. It covers its projection onto the nearest edge, and one in a ring corner covers the
    corner point only. Each straight side of SIDE_MIN_UM or more needs a contact of its own, and
    no bare stretch between contacts may exceed CONTACT_GAP_UM, corners included. Around a
    corner the inner edge is shorter than the centre line by about the ring width.
    """
    points = list(hole.each_point_hull())
    edges = [(points[index], points[(index + 1) % len(points)]) for index in range(len(points))]
    lengths = [math.hypot(end.x - start.x, end.y - start.y) for start, end in edges]
    starts = list(itertools.accumulate([0.0] + lengths[:-1]))
    perimeter = sum(lengths)
    reach = CONTACT_REACH_UM / dbu
    covered = []
    sides_with_contact = set()
    for box in contacts:
        distance, index = min((box_to_segment(box, start, end), index) for index, (start, end) in enumerate(edges))
        if distance > reach:
            continue
        start, end = edges[index]
        length = lengths[index]
        ux, uy = (end.x - start.x) / length, (end.y - start.y) / length
        along = [(x - start.x) * ux + (y - start.y) * uy for x, y in box_corners(box)]
        low = min(max(min(along), 0.0), length)
        high = min(max(max(along), 0.0), length)
        if high > low:
            sides_with_contact.add(index)
        covered.append((starts[index] + low, starts[index] + high))
    if not covered:
        return "ring has no contact"

    # sides without contact
    for index, (start, end) in enumerate(edges):
        if lengths[index] * dbu >= SIDE_MIN_UM and index not in sides_with_contact:
            return (
                f"ring {side_name(hole, start, end)} side without contact "
                f"(from {start.x * dbu:.3f},{start.y * dbu:.3f} to {end.x * dbu:.3f},{end.y * dbu:.3f} um)"
            )

    # longest bare stretch
    covered.sort()
    merged = [list(covered[0])]
    for low, high in covered[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    gaps = [(merged[index + 1][0] - merged[index][1], merged[index][1]) for index in range(len(merged) - 1)]
    gaps.append((perimeter - merged[-1][1] + merged[0][0], merged[-1][1]))
    gap, gap_start = max(gaps)
    if gap * dbu > CONTACT_GAP_UM + 1e-9:
        position = (gap_start + gap / 2) % perimeter
        index = max(index for index, start in enumerate(starts) if start <= position)
        start, end = edges[index]
        t = (position - starts[index]) / lengths[index]
        x = (start.x + t * (end.x - start.x)) * dbu
        y = (start.y + t * (end.y - start.y)) * dbu
        return f"ring contact gap over {CONTACT_GAP_UM:g} um ({gap * dbu:.3f} um near {x:.3f},{y:.3f} um)"
    return None


# TOP CELL
class TopCheck:
    """Judges the groups of one top cell. Flattens that cell in place."""

    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.layers = layers
        self.dbu = layout.dbu
        top.flatten(False)

        def flat(name):
            return db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged(True, 0)

        activ = flat("Activ.drawing")
        psd = flat("pSD.drawing")
        nwell = flat("NWell.drawing")
        self.taps = {
            "ptap": ((activ & psd) - nwell).merged(True, 0),
            "ntap": ((activ & nwell) - psd).merged(True, 0),
        }
        self.activ = activ
        self.contacts = flat("Cont.drawing").inside(flat("Metal1.drawing"))
        self.netlist = None

    def judge(self, group):
        if group.error:
            return False, group.error
        extent = group.extent
        rings = rings_around(self.taps[group.tap], extent)
        if not rings:
            other = TAP_TYPES[1 - TAP_TYPES.index(group.tap)]
            if rings_around(self.taps[other], extent):
                return False, f"ring is {other}, expected {group.tap}"
            if rings_around(self.activ, extent):
                return False, f"Activ ring around the group is not all {group.tap}"
            if self.tap_on_all_sides(self.taps[group.tap], extent):
                return False, f"{group.tap} ring around the group is open"
            return False, f"no {group.tap} ring around the group"
        reasons = []
        for polygon, hole in rings:
            pieces = list(self.contacts.inside(db.Region(polygon)).each())
            contacts = [piece.bbox() for piece in pieces]
            reason = contact_fault(hole, contacts, self.dbu) or self.net_fault(group, pieces)
            if reason is None:
                return True, f"{group.tap} ring on {group.net}"
            reasons.append(reason)
        return False, reasons[0]

    def tap_on_all_sides(self, tap, extent):
        reach = int(round(NEARBY_UM / self.dbu))
        strips = [
            db.Box(extent.left - reach, extent.bottom, extent.left, extent.top),
            db.Box(extent.right, extent.bottom, extent.right + reach, extent.top),
            db.Box(extent.left, extent.bottom - reach, extent.right, extent.bottom),
            db.Box(extent.left, extent.top, extent.right, extent.top + reach),
        ]
        return all(not (tap & db.Region(strip)).is_empty() for strip in strips)

    def net_fault(self, group, contacts):
        """Reason why some contact's Metal1 on the ring is not on the group's net, or None."""
        if self.netlist is None:
            self.extract()

        # contacts by the labels of their metal
        by_names = {}
        for contact in sorted(contacts, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
            point = inner_point(contact)
            key = self.net_key(self.netlist.probe_net(self.cont, point))
            by_names.setdefault(self.pins.get(key, ()), []).append(point)
        wrong = [(names, points) for names, points in by_names.items() if names != (group.net,)]
        if not wrong:
            return None
        if len(by_names) == 1:
            names = wrong[0][0]
            if not names:
                return "ring on an unlabelled net"
            return f"ring on net {','.join(names)}, expected {group.net}"

        # ring metal in pieces on several nets
        parts = []
        for names, points in wrong:
            count = f"{len(points)} of {len(contacts)} contacts" if not parts else f"{len(points)}"
            net = f"net {','.join(names)}" if names else "an unlabelled net"
            first = f"{points[0].x * self.dbu:.3f},{points[0].y * self.dbu:.3f}"
            parts.append(f"{count} on {net} (first at {first} um)")
        return f"ring Metal1 split, {', '.join(parts)}, expected {group.net}"

    # CONNECTIVITY
    def extract(self):
        layout, top, layers = self.layout, self.top, self.layers
        netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def make(name):
            return netlist.make_layer(layout.layer(*layers[f"{name}.drawing"]), name)

        # Metal only. Tap diffusion would join a split ring's Metal1 pieces into one net.
        cont = make("Cont")
        metals = [make(name) for name in METALS]
        vias = [make(name) for name in VIAS]
        for layer in [cont] + metals + vias:
            netlist.connect(layer)
        netlist.connect(cont, metals[0])
        for index, via in enumerate(vias):
            netlist.connect(metals[index], via)
            netlist.connect(via, metals[index + 1])
        netlist.extract_netlist()

        # pin texts on the metals
        texts = {}
        for name, metal in zip(METALS, metals):
            for shape in top.shapes(layout.layer(*layers[f"{name}.text"])).each():
                if shape.is_text():
                    key = self.net_key(netlist.probe_net(metal, db.Point(shape.text.x, shape.text.y)))
                    if key is not None:
                        texts.setdefault(key, set()).add(shape.text.string)
        self.netlist = netlist
        self.cont = cont
        self.pins = {key: tuple(sorted(names)) for key, names in texts.items()}

    @staticmethod
    def net_key(net):
        if net is None:
            return None
        return (net.circuit().cell_index, net.cluster_id)


# FILES
def check_file(path, layers):
    """(top, group, passed, text) for each group of one GDS, and the number of groups."""
    if not os.path.isfile(path):
        return [(path, "-", False, "file not found")], 0
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        return [(path, "-", False, f"cannot read GDS ({error})")], 0
    if header != GDS_HEADER:
        return [(path, "-", False, "cannot read GDS (no GDS header)")], 0
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        return [(path, "-", False, f"cannot read GDS ({message})")], 0

    # groups of every top cell, before any is flattened
    tops = sorted(layout.top_cells(), key=lambda cell: cell.name)
    found = []
    for top in tops:
        groups = find_groups(layout, top, layers)
        label_groups(groups, layout.dbu)
        found.append((top, groups))
    count = sum(len(groups) for _, groups in found)
    if count == 0:
        return [(path, "-", False, "no matched group found")], 0

    results = []
    for top, groups in found:
        if not groups:
            continue
        try:
            check = TopCheck(layout, top, layers)
        except Exception as error:
            results += [(top.name, group.label, False, f"check crashed ({error})") for group in groups]
            continue
        for group in groups:
            try:
                passed, text = check.judge(group)
            except Exception as error:
                passed, text = False, f"check crashed ({type(error).__name__}: {error})"
            results.append((top.name, group.label, passed, text))
    return results, count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tayprim.checks.guard_ring",
        description="Fails unless every matched group lies inside a closed, contacted tap ring of its type and net.",
    )
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    arguments = parser.parse_args(argv)
    try:
        layers = kit_layers()
        layer_error = ""
    except CheckError as error:
        layers = None
        layer_error = str(error)

    groups = 0
    failed = 0
    for path in arguments.gds:
        if layers is None:
            results, count = [(path, "-", False, layer_error)], 0
        else:
            try:
                results, count = check_file(path, layers)
            except Exception as error:
                results, count = [(path, "-", False, f"check crashed ({type(error).__name__}: {error})")], 0
        groups += count
        for top, label, passed, text in results:
            if passed:
                print(f"guard ring ok {top} {label}: {text}", flush=True)
            else:
                failed += 1
                print(f"guard ring FAIL {top} {label}: {text}", flush=True)
    print(f"guard ring check: {groups} groups, {failed} failed", flush=True)
    return 0 if failed == 0 and groups > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
