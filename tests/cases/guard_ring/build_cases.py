import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
from tayprim.checks.guard_ring import kit_layers  # noqa: E402

# GEOMETRY IN UM
# Plain rectangles on the kit's layer numbers, no PCells. They carry ring shape and
# connectivity only and are not meant to pass DRC.
DBU = 0.001
TOP = "guard_top"
INNER = (-1.5, -1.8, 11.5, 4.8)
RING_WIDTH = 0.6
CONTACT = 0.16
PITCH = 1.0
IMPLANT_MARGIN = 0.2
WELL_MARGIN = 1.0
SLIT = 0.005
SIDES = ("bottom", "top", "left", "right")


def grow(box, margin):
    x1, y1, x2, y2 = box
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def shift(box, dx, dy=0.0):
    x1, y1, x2, y2 = box
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layers = kit_layers()
        self.top = self.layout.create_cell(TOP)
        self.group_cells = {}

    # DRAWING
    def layer(self, name, datatype=None):
        number, kind = self.layers[name if "." in name else f"{name}.drawing"]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def region(self, *boxes):
        region = db.Region()
        for box in boxes:
            region.insert(db.DBox(*box).to_itype(DBU))
        return region

    def draw(self, cell, name, shapes):
        cell.shapes(self.layer(name)).insert(shapes if isinstance(shapes, db.Region) else self.region(shapes))

    def frame(self, inner, width):
        return self.region(grow(inner, width)) - self.region(inner)

    # GROUPS
    def group_cell(self, kind):
        """A row of five fingers; 'pmos' adds pSD, 'metal' has no Activ or GatPoly at all."""
        if kind not in self.group_cells:
            cell = self.layout.create_cell(f"{kind}_group")
            if kind == "metal":
                self.draw(cell, "Metal1", (0, 0, 10, 3))
            else:
                self.draw(cell, "Activ", (0, 0, 10, 3))
                for finger in range(5):
                    x = 1.0 + 2.0 * finger
                    self.draw(cell, "GatPoly", (x, -0.4, x + 0.5, 3.4))
                if kind == "pmos":
                    self.draw(cell, "pSD", (-0.3, -0.7, 10.3, 3.7))
            self.group_cells[kind] = cell
        return self.group_cells[kind]

    def place(self, parent, child, record=None, trans=None, columns=1, pitch=20.0):
        trans = trans or db.DCplxTrans()
        itrans = trans.to_itrans(DBU)
        if columns == 1:
            array = db.CellInstArray(child.cell_index(), itrans)
        else:
            step = db.Vector(int(round(pitch / DBU)), 0)
            array = db.CellInstArray(child.cell_index(), itrans, step, db.Vector(0, 0), columns, 1)
        instance = parent.insert(array)
        if record is not None:
            instance.set_property(1, record)
        return instance

    # RINGS
    def default_contacts(self, inner):
        x1, y1, x2, y2 = inner
        along_x = [round(x1 + 0.5 + PITCH * step, 3) for step in range(int((x2 - x1 - 1.0) / PITCH) + 1)]
        along_y = [round(y1 + 0.5 + PITCH * step, 3) for step in range(int((y2 - y1 - 1.0) / PITCH) + 1)]
        return {"bottom": along_x, "top": along_x, "left": along_y, "right": along_y}

    def ring(self, cell, tap, inner=INNER, net="VSS", pin="Metal1", contacts=None, skip=(),
             activ_slit=None, psd_slit=None, metal_skip=None, metal_cuts=(), labels=()):
        x1, y1, x2, y2 = inner
        half = RING_WIDTH / 2
        activ = self.frame(inner, RING_WIDTH)
        if activ_slit is not None:
            activ -= self.region(activ_slit)
        self.draw(cell, "Activ", activ)
        if tap == "ptap":
            implant = self.region(grow(inner, RING_WIDTH + IMPLANT_MARGIN)) - self.region(grow(inner, -IMPLANT_MARGIN))
            if psd_slit is not None:
                implant -= self.region(psd_slit)
            self.draw(cell, "pSD", implant)
        else:
            self.draw(cell, "NWell", grow(inner, RING_WIDTH + WELL_MARGIN))

        # contacts on the centre line
        positions = self.default_contacts(inner)
        positions.update(contacts or {})
        centre = {"bottom": y1 - half, "top": y2 + half, "left": x1 - half, "right": x2 + half}
        size = CONTACT / 2
        for side in SIDES:
            if side in skip:
                continue
            for position in positions[side]:
                if side in ("bottom", "top"):
                    box = (position - size, centre[side] - size, position + size, centre[side] + size)
                else:
                    box = (centre[side] - size, position - size, centre[side] + size, position + size)
                self.draw(cell, "Cont", box)

        # metal over the ring
        metal = self.frame(inner, RING_WIDTH)
        if metal_skip == "top":
            metal -= self.region((x1 - RING_WIDTH, y2, x2 + RING_WIDTH, y2 + RING_WIDTH))
        for cut in metal_cuts:
            metal -= self.region(cut)
        self.draw(cell, "Metal1", metal)

        # pin on the left side
        if net is not None:
            self.label(cell, net, x1 - half, (y1 + y2) / 2, pin)
        for label_net, x, y in labels:
            self.label(cell, label_net, x, y)

    def label(self, cell, net, x, y, pin="Metal1"):
        """A pin at x, y through the via stack up to its metal."""
        stack = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
        vias = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
        for level in range(stack.index(pin)):
            self.draw(cell, vias[level], (x - 0.1, y - 0.1, x + 0.1, y + 0.1))
            self.draw(cell, stack[level + 1], (x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        self.draw(cell, f"{pin}.drawing", (x - 0.3, y - 0.3, x + 0.3, y + 0.3))
        cell.shapes(self.layer(pin, 2)).insert(db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
        cell.shapes(self.layer(f"{pin}.text")).insert(db.DText(net, db.DTrans(x, y)))

    def write(self, folder, name):
        path = os.path.join(folder, f"{name}.gds")
        self.layout.write(path)
        return path


# CASES
def gap_case(gap):
    """Bottom side contacts with one stretch of exactly gap um between neighbouring contacts."""
    def build(case):
        first = INNER[0] + 0.5
        second = round(first + CONTACT + gap, 3)
        bottom = [first] + [round(second + PITCH * step, 3) for step in range(int((INNER[2] - 0.5 - second) / PITCH) + 1)]
        case.place(case.top, case.group_cell("nmos"), "tayprim_group tail_mirror ptap VSS")
        case.ring(case.top, "ptap", contacts={"bottom": bottom})
    return build


def corner_gap_case(gap):
    """Contacts stop short of the bottom right corner, leaving gap um around it."""
    def build(case):
        x1, y1, x2, y2 = INNER
        last_bottom = 9.0
        first_right = round(y1 + CONTACT / 2 + gap - (x2 - last_bottom - CONTACT / 2), 3)
        bottom = [round(x1 + 0.5 + PITCH * step, 3) for step in range(int(last_bottom - x1 - 0.5) + 1)]
        right = [round(first_right + PITCH * step, 3) for step in range(int(y2 - 0.5 - first_right) + 1)]
        case.place(case.top, case.group_cell("nmos"), "tayprim_group tail_mirror ptap VSS")
        case.ring(case.top, "ptap", contacts={"bottom": bottom, "right": right})
    return build


def ringed(record="tayprim_group tail_mirror ptap VSS", kind="nmos", tap="ptap", **ring):
    def build(case):
        case.place(case.top, case.group_cell(kind), record)
        if tap is not None:
            case.ring(case.top, tap, **ring)
    return build


def two_groups(bad_first):
    def build(case):
        cell = case.group_cell("nmos")
        offset = 30.0
        order = [("pair_a", 0.0), ("pair_b", offset)]
        bad = "pair_a" if bad_first else "pair_b"
        for name, x in order:
            case.place(case.top, cell, f"tayprim_group {name} ptap VSS", db.DCplxTrans(x, 0))
            if name != bad:
                case.ring(case.top, "ptap", inner=shift(INNER, x))
    return build


def deep(ring_in_place):
    def build(case):
        block = case.layout.create_cell("ota_block")
        core = case.layout.create_cell("ota_core")
        core_trans = db.DCplxTrans(1.0, 0.0, True, 0.0, 30.0)
        case.place(core, case.group_cell("pmos"), "tayprim_group input_pair ntap VDD")
        case.place(block, core, trans=core_trans)
        case.place(case.top, block, trans=db.DCplxTrans(1.0, 90.0, False, 40.0, 10.0))
        if ring_in_place:
            moved = db.DBox(*INNER).transformed(core_trans)
            case.ring(block, "ntap", inner=(moved.left, moved.bottom, moved.right, moved.top), net="VDD")
        else:
            case.ring(case.top, "ntap", net="VDD")
    return build


def arrayed(ring_both):
    def build(case):
        case.place(case.top, case.group_cell("nmos"), "tayprim_group unit_row ptap VSS", columns=2, pitch=20.0)
        inner = (INNER[0], INNER[1], INNER[2] + 20.0, INNER[3]) if ring_both else INNER
        case.ring(case.top, "ptap", inner=inner)
    return build


def nested(inner_faults, outer_faults):
    def build(case):
        case.place(case.top, case.group_cell("nmos"), "tayprim_group tail_mirror ptap VSS")
        case.ring(case.top, "ptap", **inner_faults)
        case.ring(case.top, "ptap", inner=grow(INNER, 2.0), **outer_faults)
    return build


def repeated_name(case):
    cell = case.group_cell("nmos")
    case.place(case.top, cell, "tayprim_group tail_mirror ptap VSS")
    case.ring(case.top, "ptap")
    case.place(case.top, cell, "tayprim_group tail_mirror ptap VSS", db.DCplxTrans(30.0, 0.0))


def ungrouped(case):
    case.place(case.top, case.group_cell("nmos"))
    case.ring(case.top, "ptap")


BOTTOM_SLIT_X = 4.5
ACTIV_SLIT = (BOTTOM_SLIT_X, INNER[1] - RING_WIDTH - 1.0, BOTTOM_SLIT_X + SLIT, INNER[1] + 0.1)
PSD_SLIT = (BOTTOM_SLIT_X, INNER[1] - RING_WIDTH - 1.0, BOTTOM_SLIT_X + SLIT, INNER[1] + 1.0)

# Metal1 cuts between contacts. Bottom and top cuts split the ring into a left and a right
# piece, and the right cut splits the right piece again. The tap below stays whole.
CUT_X = 4.5
CUT_Y = 1.2
METAL_CUT = 0.2
BOTTOM_CUT = (CUT_X - METAL_CUT / 2, INNER[1] - RING_WIDTH, CUT_X + METAL_CUT / 2, INNER[1])
TOP_CUT = (CUT_X - METAL_CUT / 2, INNER[3], CUT_X + METAL_CUT / 2, INNER[3] + RING_WIDTH)
RIGHT_CUT = (INNER[2], CUT_Y - METAL_CUT / 2, INNER[2] + RING_WIDTH, CUT_Y + METAL_CUT / 2)
RIGHT_X = INNER[2] + RING_WIDTH / 2
RIGHT_LOW = (RIGHT_X, 0.2)
RIGHT_HIGH = (RIGHT_X, 3.2)


def split(left, right):
    """Left piece labelled left by the usual pin, right piece labelled right, None for no label."""
    labels = [] if right is None else [(right, *RIGHT_LOW)]
    return ringed(net=left, metal_cuts=(BOTTOM_CUT, TOP_CUT), labels=labels)


def split_three(low, high):
    """Left piece on VSS, the right piece cut again into a low and a high piece."""
    labels = [(net, *place) for net, place in ((low, RIGHT_LOW), (high, RIGHT_HIGH)) if net is not None]
    return ringed(metal_cuts=(BOTTOM_CUT, TOP_CUT, RIGHT_CUT), labels=labels)


def island(x):
    """Metal1 of the one bottom contact at x cut free of the ring."""
    cuts = [(edge - METAL_CUT / 2, INNER[1] - RING_WIDTH, edge + METAL_CUT / 2, INNER[1])
            for edge in (x - 0.5, x + 0.5)]
    return ringed(metal_cuts=cuts)


CASES = {
    "intact_ptap": ringed(),
    "intact_ntap": ringed("tayprim_group input_pair ntap VDD", kind="pmos", tap="ntap", net="VDD"),
    "pin_on_top_metal": ringed(pin="TopMetal1"),
    "activ_slit": ringed(activ_slit=ACTIV_SLIT),
    "psd_slit": ringed(psd_slit=PSD_SLIT),
    "no_ring": ringed(tap=None),
    "wrong_type": ringed("tayprim_group input_pair ntap VDD", kind="pmos", tap="ptap", net="VDD"),
    "wrong_net": ringed(net="VDD"),
    "unlabelled": ringed(net=None),
    "no_contacts": ringed(skip=SIDES),
    "top_without_contacts": ringed(skip=("top",)),
    "top_without_metal": ringed(metal_skip="top"),
    "split_vss_vdd": split("VSS", "VDD"),
    "split_vdd_vss": split("VDD", "VSS"),
    "split_vss_unlabelled": split("VSS", None),
    "split_unlabelled_vss": split(None, "VSS"),
    "split_vss_vss": split("VSS", "VSS"),
    "split_vdd_unlabelled": split("VDD", None),
    "split_three_vdd_unlabelled": split_three("VDD", None),
    "split_three_unlabelled_vdd": split_three(None, "VDD"),
    "split_island_left": island(2.0),
    "split_island_right": island(9.0),
    "gap_4.995": gap_case(4.995),
    "gap_5.000": gap_case(5.000),
    "gap_5.005": gap_case(5.005),
    "corner_gap_4.995": corner_gap_case(4.995),
    "corner_gap_5.005": corner_gap_case(5.005),
    "two_groups_good_first": two_groups(bad_first=False),
    "two_groups_bad_first": two_groups(bad_first=True),
    "deep_ring_in_place": deep(ring_in_place=True),
    "deep_ring_untransformed": deep(ring_in_place=False),
    "array_ring_both": arrayed(ring_both=True),
    "array_ring_first": arrayed(ring_both=False),
    "nested_inner_bad": nested({"skip": ("top",)}, {}),
    "nested_outer_bad": nested({}, {"skip": ("top",)}),
    "nested_both_bad": nested({"skip": ("top",)}, {"net": "VDD"}),
    "repeated_name": repeated_name,
    "no_group": ungrouped,
    "bad_tap_type": ringed("tayprim_group tail_mirror xtap VSS"),
    "bad_field_count": ringed("tayprim_group tail_mirror ptap"),
    "group_without_devices": ringed(kind="metal"),
}


def build(name, folder):
    case = Case()
    CASES[name](case)
    return case.write(folder, name)


def build_broken(folder):
    """Files that are not readable layouts: (name, path)."""
    sound = build("intact_ptap", folder)
    with open(sound, "rb") as stream:
        content = stream.read()
    broken = {
        "empty": b"",
        "junk": bytes(range(256)) * 4,
        "junk_after_header": content[:4] + bytes(range(7, 200)) * 3,
        "truncated": content[: len(content) // 2],
    }
    paths = []
    for name, data in broken.items():
        path = os.path.join(folder, f"{name}.gds")
        with open(path, "wb") as stream:
            stream.write(data)
        paths.append((name, path))
    return paths


if __name__ == "__main__":
    target = sys.argv[1]
    os.makedirs(target, exist_ok=True)
    for case_name in CASES:
        print(build(case_name, target))
    for _, broken_path in build_broken(target):
        print(broken_path)
