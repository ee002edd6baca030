import klayout.db as db
import pytest

from tayprim import devices, guard, pdk, route


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(pdk.layer(cell.layout(), name))).merged()


# PROOF CELLS

def build_ring(folder, kind, net):
    """A one-finger device of the ring's type inside the ring, so that LVS has a device to match."""
    layout = pdk.new_layout()
    top = layout.create_cell(f"ring_{kind}")
    device = devices.mos(layout, "nmos" if kind == "ptap" else "pmos", 1.0, 1.0, 1)
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
    inside = device.cell.bbox()
    ring = guard.ring(top, inside, kind, net)
    route.label(top, "Metal1", ring.metal[1], net)
    for name, box in (("S", device.source_drain[0]), ("D", device.source_drain[1]), ("G", device.gates[0])):
        route.label(top, "Metal1", box, name)
    line = f"XM1 D G S {net} {device.model} w={device.width:g}u l={device.length:g}u ng=1 m=1"
    devices.write_views(top, folder, ["D", "G", "S", net], [line])
    return layout, top, ring, inside


@pytest.mark.parametrize("kind, net", [("ptap", "VSS"), ("ntap", "VDD")])
def test_ring_proof_cells(tmp_path, kind, net):
    layout, top, ring, inside = build_ring(tmp_path, kind, net)
    active = db.Region(top.shapes(pdk.layer(layout, "Activ"))).merged()
    assert active.count() == 1
    polygon = next(active.each())
    assert polygon.holes() == 1, "the ring is closed round one hole"
    assert (db.Region(polygon.bbox()) - active).bbox() == ring.inner
    assert ring.inner.contains(inside.p1) and ring.inner.contains(inside.p2)
    assert (db.Region(top.shapes(pdk.layer(layout, "Metal1"))).merged() ^ active).is_empty(), \
        "Metal1 covers the whole ring"
    contacts = db.Region(top.shapes(pdk.layer(layout, "Cont")))
    assert (contacts - active).is_empty()
    for side in ring.active:
        assert (contacts & db.Region(side)).count() >= 2, f"side {side} has contacts"
    implant = db.Region(top.shapes(pdk.layer(layout, "pSD")))
    if kind == "ptap":
        assert (active - implant).is_empty()
        assert region(top, "NWell").is_empty()
    else:
        well = region(top, "NWell")
        assert (db.Region(ring.outer) - well).is_empty(), "NWell covers ring and interior"
        assert (active & implant).is_empty()
    assert ring.extent.contains(top.bbox().p1) and ring.extent.contains(top.bbox().p2)


def test_ring_keeps_the_rule_space():
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    inside = db.Box(0, 0, 1000, 1000)
    ring = guard.ring(cell, inside, "ptap", "VSS")
    assert inside.left - ring.inner.left >= pdk.rule_dbu("TGO_b")
    assert ring.width >= pdk.rule_dbu("Cnt_a") + 2 * pdk.rule_dbu("Cnt_c")


def test_contacts_keep_their_spacing():
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    guard.ring(cell, db.Box(0, 0, 2345, 1235), "ntap", "VDD")
    contacts = db.Region(cell.shapes(pdk.layer(layout, "Cont")))
    assert contacts.space_check(pdk.rule_dbu("Cnt_b")).is_empty()
    assert contacts.width_check(pdk.rule_dbu("Cnt_a")).is_empty()
    grid = pdk.rule_dbu("grid")
    assert all(box.left % grid == 0 and box.bottom % grid == 0 for box in (s.bbox() for s in contacts.each()))


@pytest.mark.parametrize("arguments, message", [
    ((db.Box(0, 0, 1000, 1000), "ntap1", "VDD"), "kind"),
    ((db.Box(0, 0, 1000, 1000), "ptap", "V SS"), "net"),
    ((db.Box(0, 0, 1000, 1000), "ptap", ""), "net"),
    ((db.Box(), "ptap", "VSS"), "non-empty box"),
])
def test_ring_refuses_bad_arguments(arguments, message):
    cell = pdk.new_layout().create_cell("ring")
    with pytest.raises(guard.GuardError, match=message):
        guard.ring(cell, *arguments)


def test_ring_refuses_a_space_or_width_under_the_rules():
    cell = pdk.new_layout().create_cell("ring")
    with pytest.raises(guard.GuardError, match="space"):
        guard.ring(cell, db.Box(0, 0, 1000, 1000), "ptap", "VSS", space=guard.clearance() - 5)
    with pytest.raises(guard.GuardError, match="width"):
        guard.ring(cell, db.Box(0, 0, 1000, 1000), "ptap", "VSS", width=guard.ring_width() - 5)


# RAILS

@pytest.mark.parametrize("side", ["top", "bottom"])
def test_rail_lies_on_the_ring_side_it_names(side):
    # the layout is held here, since KLayout frees its cells with it
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    ring = guard.ring(cell, db.Box(0, 0, 20000, 3000), "ptap", "VSS")
    rail = devices.ring_rail(cell, ring, side)
    middle = ring.outer.top - ring.width // 2 if side == "top" else ring.outer.bottom + ring.width // 2
    assert rail.center().y == middle
    assert ring.inner.left <= rail.left and rail.right <= ring.inner.right
    # one cut for each via pitch along the rail, and one more
    cuts = db.Region(cell.shapes(pdk.layer(layout, "Via1"))).count()
    assert cuts == max(1, (rail.width() - route.wire_width("Metal2")) // devices.RAIL_VIA_PITCH) + 1


@pytest.mark.parametrize("side", ["left", "", None])
def test_rail_refuses_another_side(side):
    # the layout is held here, since KLayout frees its cells with it
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    ring = guard.ring(cell, db.Box(0, 0, 20000, 3000), "ptap", "VSS")
    with pytest.raises(devices.DeviceError, match="top or bottom"):
        devices.ring_rail(cell, ring, side)
