import klayout.db as db
import pytest

from tayprim import devices, diff_pair, mirror, pdk, route

PAIR_NETS = {"gate_a": "INP", "gate_b": "INN", "drain_a": "OUTN", "drain_b": "OUTP", "source": "TAIL"}


# CHECKS SHARED WITH test_mirror

def group_instances(cell):
    found = []
    for instance in cell.each_inst():
        value = instance.property(devices.GROUP_PROPERTY)
        if isinstance(value, str) and value.startswith("tayprim_group "):
            found.append((instance, value.split()))
    return found


def check_primitive(primitive, ports):
    """Ring closed round the group instance, group recorded, every port labelled on Metal2."""
    cell = primitive.cell
    layout = cell.layout()
    records = group_instances(cell)
    assert len(records) == 1
    instance, words = records[0]
    ring_kind = "ptap" if primitive.group.kind == "nmos" else "ntap"
    assert words == ["tayprim_group", primitive.name, ring_kind, primitive.supply]
    active = db.Region(cell.shapes(pdk.layer(layout, "Activ"))).merged()
    assert active.count() == 1 and next(active.each()).holes() == 1
    hole = db.Region(active.bbox()) - active
    assert (db.Region(instance.bbox()) - hole).is_empty(), "the group lies inside the ring's hole"
    assert db.Region(primitive.group.cell.shapes(pdk.layer(layout, "Activ"))).is_empty()
    pins = db.Region(cell.shapes(pdk.layer(layout, "Metal2", "pin")))
    metal = db.Region(cell.begin_shapes_rec(pdk.layer(layout, "Metal2")))
    texts = {}
    for shape in cell.shapes(pdk.layer(layout, "Metal2", "text")).each():
        point = shape.text.trans.disp
        assert pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count()
        texts[shape.text.string] = point
    assert sorted(texts) == sorted(ports)
    assert (pins - metal).is_empty(), "pins lie on drawn Metal2"


def gates_on_active(primitive):
    layout = primitive.cell.layout()
    poly = db.Region(primitive.group.cell.begin_shapes_rec(pdk.layer(layout, "GatPoly")))
    active = db.Region(primitive.group.cell.begin_shapes_rec(pdk.layer(layout, "Activ")))
    return (poly & active).merged().count()


def read_back(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


# PROOF CELLS

def build_pair(folder):
    layout = pdk.new_layout()
    pair = diff_pair.diff_pair(layout, "pair_pmos", "pmos", 2.0, 1.0, 4, "ABBA", 1, PAIR_NETS)
    gds, _ = devices.write_views(pair.cell, folder, ["INP", "INN", "OUTN", "OUTP", "TAIL", "VDD"], pair.spice())
    return layout, pair, gds


def build_pair_load(folder):
    """A PMOS pair above its NMOS mirror load, joined by the channel router."""
    layout = pdk.new_layout()
    pair = diff_pair.diff_pair(layout, "pair", "pmos", 2.0, 1.0, 2, "ABBA", 1, PAIR_NETS)
    load = mirror.mirror(layout, "load", "nmos", 2.0, 2.0, [2, 2], "interdigitated", 1,
                         {"gate": "OUTN", "drain_a": "OUTN", "drain_b": "OUTP", "source": "VSS"})
    top = layout.create_cell("pair_load")
    routing = route.place_and_route(top, [[load], [pair]])
    ports = ["INP", "INN", "TAIL", "OUTP", "VDD", "VSS"]
    for net in ports:
        route.label(top, "Metal2", routing.terminal(net), net)
    gds, _ = devices.write_views(top, folder, ports, pair.spice() + load.spice())
    return layout, top, routing, gds


def test_pair_proof_cell(tmp_path):
    layout, pair, gds = build_pair(tmp_path)
    assert pair.group.pattern == [["D", "A", "B", "B", "A", "A", "B", "B", "A", "D"]]
    assert pair.group.count("A") == pair.group.count("B") == 4
    assert gates_on_active(pair) == 10
    check_primitive(pair, ["INP", "INN", "OUTN", "OUTP", "TAIL", "VDD"])
    assert [row["w"] for row in pair.devices()] == [8.0, 8.0]
    written = read_back(gds)
    top = written.cell("pair_pmos")
    values = [instance.property(devices.GROUP_PROPERTY) for instance in top.each_inst()]
    assert values == ["tayprim_group pair_pmos ntap VDD"]


def test_pair_load_proof_cell(tmp_path):
    layout, top, routing, _ = build_pair_load(tmp_path)
    assert sorted(routing.tracks) == ["OUTN", "OUTP"]
    assert sorted(routing.trunks) == ["OUTN", "OUTP"]
    assert len(routing.stubs) == 4
    for net in ("OUTN", "OUTP"):
        stubs = [box for metal, (owner, box) in ((m, s) for m, items in routing.shapes.items() for s in items)
                 if metal == "Metal3" and owner == net]
        tracks = [box for owner, box in routing.shapes["Metal4"] if owner == net]
        trunk = [box for owner, box in routing.shapes["Metal5"] if owner == net]
        assert len(stubs) == 2 and len(tracks) == 2 and len(trunk) == 1
        for stub in stubs:
            assert any(stub.overlaps(track) for track in tracks)
        assert all(trunk[0].overlaps(track) for track in tracks)
    assert len(group_instances(top)) == 0
    assert sum(len(group_instances(routing.block(name).cell)) for name in ("pair", "load")) == 2


# REFUSALS

def test_pair_refuses_more_than_ten_fingers_per_side():
    with pytest.raises(devices.DeviceError, match="over 10"):
        diff_pair.diff_pair(pdk.new_layout(), "pair", "pmos", 2.0, 1.0, 11)


def test_widened_finger_moves_the_merged_width_by_two_percent():
    # the planted fault widens one finger by 20%; signoff's LVS tolerates 1%
    finger = 2.0
    for fingers in range(1, diff_pair.MAX_FINGERS_PER_SIDE + 1):
        merged = finger * fingers
        assert (finger * 0.2) / merged >= 0.02 - 1e-12
    merged = finger * (diff_pair.MAX_FINGERS_PER_SIDE + 1)
    assert (finger * 0.2) / merged < 0.02


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 2.0, 1.0, 4), "kind"),
    (("pmos", 2.0, 1.0, 0), "positive integer"),
    (("pmos", 2.0, 1.0, True), "positive integer"),
    (("pmos", 2.005, 1.0, 4), "multiple of 10 nm"),
])
def test_pair_refuses_bad_arguments(arguments, message):
    with pytest.raises(devices.DeviceError, match=message):
        diff_pair.diff_pair(pdk.new_layout(), "pair", *arguments)


def test_pair_refuses_bad_order_and_nets():
    with pytest.raises(devices.DeviceError, match="order"):
        diff_pair.diff_pair(pdk.new_layout(), "pair", "nmos", 1.0, 1.0, 2, order="AABB")
    with pytest.raises(devices.DeviceError, match="unknown net keys"):
        diff_pair.diff_pair(pdk.new_layout(), "pair", "nmos", 1.0, 1.0, 2, nets={"gate": "X"})
    with pytest.raises(devices.DeviceError, match="net name"):
        diff_pair.diff_pair(pdk.new_layout(), "pair", "nmos", 1.0, 1.0, 2, nets={"gate_a": "IN P"})
    with pytest.raises(devices.DeviceError, match="pattern"):
        diff_pair.diff_pair(pdk.new_layout(), "pair", "nmos", 1.0, 1.0, 3, order="2d", rows=2)


def test_pair_refuses_a_repeated_name():
    layout = pdk.new_layout()
    diff_pair.diff_pair(layout, "pair", "nmos", 1.0, 1.0, 2)
    with pytest.raises(devices.DeviceError, match="already holds"):
        diff_pair.diff_pair(layout, "pair", "nmos", 1.0, 1.0, 2)


def test_two_dimensional_pair_joins_its_rows():
    layout = pdk.new_layout()
    pair = diff_pair.diff_pair(layout, "pair", "nmos", 1.0, 0.5, 4, "2d", 1, rows=2)
    assert len(pair.group.pattern) == 2
    assert gates_on_active(pair) == 12
    assert len(pair.group.straps) == 5, "INA, INB, DA, DB and TAIL each join two rows"
    check_primitive(pair, ["INA", "INB", "DA", "DB", "TAIL", "VSS"])


# ROUTER

class Block:
    def __init__(self, layout, name, terminals, blocked=()):
        self.name, self.terminals = name, terminals
        self.cell = layout.create_cell(name)
        for box in list(blocked) + [box for boxes in terminals.values() for box in boxes]:
            self.cell.shapes(pdk.layer(layout, "Metal2")).insert(box)
        for box in blocked:
            self.cell.shapes(pdk.layer(layout, "Metal3")).insert(box)


def test_router_refuses_a_blocked_terminal_and_draws_nothing():
    layout = pdk.new_layout()
    bus = db.Box(0, 0, 3000, 290)
    free = Block(layout, "free", {"N": [bus]})
    blocked = Block(layout, "blocked", {"N": [bus]}, blocked=[db.Box(-100, -500, 3100, 5000)])
    top = layout.create_cell("top")
    with pytest.raises(route.RouteError, match="no free place"):
        route.place_and_route(top, [[free, blocked]])
    assert top.is_empty() and top.child_cells() == 0


def test_router_refuses_a_net_with_one_terminal():
    layout = pdk.new_layout()
    one = Block(layout, "one", {"N": [db.Box(0, 0, 3000, 290)]})
    two = Block(layout, "two", {"M": [db.Box(0, 0, 3000, 290)]})
    with pytest.raises(route.RouteError, match="routing needs two"):
        route.place_and_route(layout.create_cell("top"), [[one, two]], nets=["N"])


def test_router_keeps_stubs_apart_on_a_shared_bus():
    layout = pdk.new_layout()
    left = Block(layout, "left", {"N": [db.Box(0, 0, 3000, 290)], "M": [db.Box(0, 500, 3000, 790)]})
    right = Block(layout, "right", {"N": [db.Box(0, 0, 3000, 290)], "M": [db.Box(0, 500, 3000, 790)]})
    top = layout.create_cell("top")
    routing = route.place_and_route(top, [[left, right]])
    stubs = db.Region([box for _, box in routing.shapes["Metal3"]])
    assert stubs.merged().count() == 4
    assert stubs.space_check(pdk.rule_dbu("Mn_b")).is_empty()
    assert routing.trunks == {}


def test_wire_and_via_refuse_bad_geometry():
    layout = pdk.new_layout()
    cell = layout.create_cell("top")
    with pytest.raises(route.RouteError, match="Manhattan"):
        route.wire(cell, "Metal2", [(0, 0), (100, 100)])
    with pytest.raises(route.RouteError, match="upwards"):
        route.via_stack(cell, 0, 0, "Metal3", "Metal2")
    with pytest.raises(route.RouteError, match="metal must be"):
        route.wire(cell, "Metal7", [(0, 0), (100, 0)])
    pads = route.via_stack(cell, 0, 0, "Metal1", "Metal4")
    for metal in ("Metal2", "Metal3"):
        assert pads[metal].area() * pdk.DBU ** 2 >= pdk.rule("Mn_d") - 1e-9


def test_router_keeps_clear_of_metal_already_in_the_top_cell():
    layout = pdk.new_layout()
    left = Block(layout, "left", {"N": [db.Box(0, 0, 3000, 290)]})
    right = Block(layout, "right", {"N": [db.Box(0, 0, 3000, 290)]})
    top = layout.create_cell("top")
    blocker = db.Box(1000, -1000, 2000, 5000)
    top.shapes(pdk.layer(layout, "Metal3")).insert(blocker)
    routing = route.place_and_route(top, [[left, right]])
    stubs = db.Region([box for _, box in routing.shapes["Metal3"]])
    assert stubs.separation_check(db.Region(blocker), pdk.rule_dbu("Mn_b")).is_empty()
    assert not stubs.interacting(db.Region(blocker)).count()


def test_gate_buses_keep_their_space():
    primitive = diff_pair.diff_pair(pdk.new_layout(), "pair", "pmos", 2.0, 1.0, 4, nets=PAIR_NETS)
    first, second = (primitive.group.buses[net][0] for net in ("INP", "INN"))
    gap = max(first.bottom, second.bottom) - min(first.top, second.top)
    assert gap >= pdk.to_dbu(diff_pair.GATE_BUS_SPACE)
    assert gap < pdk.to_dbu(diff_pair.GATE_BUS_SPACE) + pdk.rule_dbu("Mn_a")


# STACKS

def test_stacked_pair():
    layout = pdk.new_layout()
    pair = diff_pair.diff_pair(layout, "pair_long", "pmos", 1.0, 12.0, 2, "ABBA", 1, PAIR_NETS, stack=2)
    check_primitive(pair, ["INP", "INN", "OUTN", "OUTP", "TAIL", "VDD"])
    assert gates_on_active(pair) == 2 * 6
    lines = pair.spice()
    assert len(lines) == 8 and all("l=6u ng=1" in line for line in lines)
    assert lines[0] == "Xpair_long_A_1_1 pair_long_A_1_1 INP TAIL VDD sg13_hv_pmos w=1u l=6u ng=1 m=1"


def test_pair_refuses_a_long_gate_without_a_stack():
    with pytest.raises(devices.DeviceError, match="over the kit's maxL"):
        diff_pair.diff_pair(pdk.new_layout(), "pair", "pmos", 1.0, 12.0, 2)
    with pytest.raises(devices.DeviceError, match="stack must be a positive integer"):
        diff_pair.diff_pair(pdk.new_layout(), "pair", "pmos", 1.0, 12.0, 2, stack="two")
