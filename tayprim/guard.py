from dataclasses import dataclass, field

import klayout.db as db

from tayprim import pdk

KINDS = ("ptap", "ntap")


class GuardError(ValueError):
    pass


@dataclass
class Ring:
    kind: str
    net: str
    outer: db.Box
    inner: db.Box
    metal: list = field(default_factory=list)
    active: list = field(default_factory=list)
    contacts: int = 0
    extent: db.Box = None

    @property
    def width(self):
        return self.inner.left - self.outer.left


# GEOMETRY

def ring_width():
    """Narrowest tap that holds one contact row, in dbu."""
    return max(pdk.rule_dbu("Act_a"), pdk.rule_dbu("Cnt_a") + 2 * pdk.rule_dbu("Cnt_c"),
               pdk.rule_dbu("M1_a"))


def clearance():
    """Space from the enclosed box to the ring's active area, in dbu."""
    return max(pdk.rule_dbu("TGO_b"), pdk.rule_dbu("M1_b"), pdk.rule_dbu("Act_b"))


def well_margin():
    """NWell beyond an ntap ring's outer edge, in dbu."""
    return pdk.rule_dbu("NW_e")


def _frame(outer, width):
    inner = outer.enlarged(-width, -width)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def _row(start, stop, size, pitch, grid):
    """Contact lower edges from start to stop (the last contact ends by stop), centred on the grid."""
    span = stop - start
    if span < size:
        return []
    count = (span - size) // pitch + 1
    slack = span - ((count - 1) * pitch + size)
    first = start + (slack // 2) // grid * grid
    return [first + index * pitch for index in range(count)]


def _contacts(outer, width):
    size, space, enclosure = pdk.rule_dbu("Cnt_a"), pdk.rule_dbu("Cnt_b"), pdk.rule_dbu("Cnt_c")
    grid = pdk.to_dbu(pdk.rule("grid"))
    pitch = size + space
    offset = (width - size) // 2 // grid * grid
    boxes = []
    for x in _row(outer.left + enclosure, outer.right - enclosure, size, pitch, grid):
        for y in (outer.bottom + offset, outer.top - offset - size):
            boxes.append(db.Box(x, y, x + size, y + size))
    low = outer.bottom + offset + size + space
    high = outer.top - offset - size - space
    for y in _row(low, high, size, pitch, grid):
        for x in (outer.left + offset, outer.right - offset - size):
            boxes.append(db.Box(x, y, x + size, y + size))
    return boxes


# RING

def ring(cell, box, kind, net, space=None, width=None):
    """Closed tap ring around box (dbu), which must hold every layer inside, thick oxide and wells too."""
    if kind not in KINDS:
        raise GuardError(f"ring kind must be one of {KINDS}, not {kind!r}")
    if not isinstance(net, str) or not net.strip() or any(ch.isspace() for ch in net):
        raise GuardError(f"ring net must be a name without spaces, not {net!r}")
    if not isinstance(box, db.Box) or box.empty() or box.width() <= 0 or box.height() <= 0:
        raise GuardError(f"ring needs a non-empty box, not {box!r}")
    space = clearance() if space is None else space
    width = ring_width() if width is None else width
    if space < clearance():
        raise GuardError(f"ring space {space} dbu is under the {clearance()} dbu the rules need")
    if width < ring_width():
        raise GuardError(f"ring width {width} dbu is under the {ring_width()} dbu the rules need")
    grid = pdk.to_dbu(pdk.rule("grid"))
    inner = db.Box(box.left - space, box.bottom - space, box.right + space, box.top + space)
    inner = db.Box(inner.left // grid * grid, inner.bottom // grid * grid,
                   -(-inner.right // grid) * grid, -(-inner.top // grid) * grid)
    outer = inner.enlarged(width, width)

    layout = cell.layout()
    active = _frame(outer, width)
    for piece in active:
        cell.shapes(pdk.layer(layout, "Activ")).insert(piece)
        cell.shapes(pdk.layer(layout, "Metal1")).insert(piece)
    contacts = _contacts(outer, width)
    for contact in contacts:
        cell.shapes(pdk.layer(layout, "Cont")).insert(contact)
    if kind == "ptap":
        implant = max(pdk.rule_dbu("pSD_c1"), -(-(pdk.rule_dbu("pSD_a") - width) // 2))
        implant = -(-implant // grid) * grid
        extent = outer.enlarged(implant, implant)
        for piece in _frame(extent, width + 2 * implant):
            cell.shapes(pdk.layer(layout, "pSD")).insert(piece)
    else:
        # no nBuLay is drawn, so the 1 um width (NBL.a) that the kit's ntap1 needs does not apply
        extent = outer.enlarged(well_margin(), well_margin())
        cell.shapes(pdk.layer(layout, "NWell")).insert(extent)
    return Ring(kind, net, outer, inner, list(active), list(active), len(contacts), extent)
