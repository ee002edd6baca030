import klayout.db as db
import pytest

from tayprim import devices, guard, pdk, route


# PROOF CELL

def build_nmos_gate(folder):
    """A two-finger nmosHV with its gates joined and contacted, sources strapped, in a ptap ring."""
    layout = pdk.new_layout()
    top = layout.create_cell("nmos_gate")
    device = devices.mos(layout, "nmos", 1.0, 1.0, 2)
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
    metal1 = pdk.layer(layout, "Metal1")
    level = device.active.top + route.track_pitch("Metal2")
    for strip in device.source_drain[::2]:
        top.shapes(metal1).insert(db.Box(strip.left, strip.top, strip.right, level))
        route.via_stack(top, strip.center().x, level, "Metal1", "Metal2")
    source = route.wire(top, "Metal2", [(device.source_drain[0].center().x, level),
                                        (device.source_drain[2].center().x, level)])[0]
    ring = guard.ring(top, top.bbox(), "ptap", "VSS")
    route.label(top, "Metal1", device.source_drain[1], "D")
    route.label(top, "Metal1", device.gates[0], "G")
    route.label(top, "Metal2", source, "S")
    route.label(top, "Metal1", ring.metal[1], "VSS")
    lines = [f"XM1 D G S VSS {device.model} w={device.width:g}u l={device.length:g}u ng={device.fingers} m=1"]
    devices.write_views(top, folder, ["D", "G", "S", "VSS"], lines)
    return layout, top, device


def test_nmos_gate_proof_cell(tmp_path):
    layout, top, device = build_nmos_gate(tmp_path)
    assert len(device.source_drain) == 3 and len(device.gates) == 2
    poly = db.Region(device.cell.begin_shapes_rec(pdk.layer(layout, "GatPoly"))).merged()
    assert poly.count() == 1, "the strap joins both gate fingers"
    contacts = db.Region(device.cell.begin_shapes_rec(pdk.layer(layout, "Cont")))
    for pad in device.gates:
        assert (contacts & poly & db.Region(pad)).count() == 1
        assert pad.area() * pdk.DBU ** 2 >= pdk.rule("M1_d") - 1e-9
    texts = {shape.text.string for shape in top.shapes(pdk.layer(layout, "Metal1", "text")).each()}
    assert texts == {"D", "G", "VSS"}


# MOS

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_strips_and_gates_in_order(kind):
    layout = pdk.new_layout()
    device = devices.mos(layout, kind, 0.5, 0.5, 3)
    lefts = [box.left for box in device.source_drain]
    assert lefts == sorted(lefts) and len(lefts) == 4
    assert [box.left for box in device.gates] == sorted(box.left for box in device.gates)
    for pad, (left, right) in zip(device.gates, zip(device.source_drain, device.source_drain[1:])):
        assert left.right < pad.left and pad.right < right.left
        assert pad.top < device.active.bottom
    assert device.width == pytest.approx(1.5)


def test_mos_reuses_its_cell():
    layout = pdk.new_layout()
    first = devices.mos(layout, "pmos", 0.3, 0.4, 1)
    second = devices.mos(layout, "pmos", 0.3, 0.4, 1)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.gates == second.gates


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 1.0, 1.0, 1), "kind"),
    (("nmos", 0.295, 1.0, 1), "multiple of 10 nm"),
    (("nmos", 0.29, 1.0, 1), "outside"),
    (("nmos", 10.01, 1.0, 1), "outside"),
    (("nmos", 1.0, 0.44, 1), "outside"),
    (("pmos", 1.0, 10.005, 1), "over the kit's maxL"),
    (("pmos", 1.0, 0.402, 1), "grid"),
    (("nmos", 1.0, 1.0, 0), "fingers"),
    (("nmos", 1.0, 1.0, 1.5), "integer"),
    (("nmos", "1u", 1.0, 1), "number"),
])
def test_mos_refuses_bad_arguments(arguments, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.mos(pdk.new_layout(), *arguments)


def test_mos_accepts_the_limits():
    layout = pdk.new_layout()
    assert devices.mos(layout, "nmos", 0.3, 0.45, 1).active.height() == 300
    assert devices.mos(layout, "pmos", 0.31, 0.4, 2).active.height() == 310


# STACKS

def gates_read_back(cell, tmp_path):
    """Gate lengths (um) of a cell written to GDS and read again, left to right."""
    path = tmp_path / f"{cell.name}.gds"
    cell.write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell.name)
    poly = db.Region(top.begin_shapes_rec(pdk.layer(layout, "GatPoly")))
    active = db.Region(top.begin_shapes_rec(pdk.layer(layout, "Activ")))
    gates = sorted((poly & active).merged().each(), key=lambda polygon: polygon.bbox().left)
    return [round(polygon.bbox().width() * pdk.DBU, 4) for polygon in gates]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_past_max_is_refused_without_a_stack(kind):
    maximum = devices._kit_length(devices.kit_limit(kind, "maxL"))
    devices.mos(pdk.new_layout(), kind, 1.0, maximum, 1)
    with pytest.raises(devices.DeviceError, match="over the kit's maxL of 10.0 um; draw it as a stack of 2"):
        devices.mos(pdk.new_layout(), kind, 1.0, maximum + 0.005, 1)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_past_max_is_drawn_as_a_stack(kind, tmp_path):
    layout = pdk.new_layout()
    device = devices.mos(layout, kind, 1.0, 10.005, 1, stack=3)
    assert gates_read_back(device.cell, tmp_path) == [3.335] * 3
    assert device.gate_length == pytest.approx(3.335) and device.length == pytest.approx(10.005)
    assert len(device.source_drain) == 2 and len(device.inner) == 2 and len(device.gates) == 3


def test_stack_units_read_back_from_gds(tmp_path):
    layout = pdk.new_layout()
    device = devices.mos(layout, "nmos", 1.0, 16.0, 2, stack=2)
    assert gates_read_back(device.cell, tmp_path) == [8.0] * 4
    lefts = [box.left for box in device.source_drain]
    assert len(lefts) == 3 and lefts == sorted(lefts)
    # outer strips are the first, third and fifth of the PCell's five
    for inner, (left, right) in zip(device.inner, zip(device.source_drain, device.source_drain[1:])):
        assert left.right < inner.left and inner.right < right.left
    poly = db.Region(device.cell.begin_shapes_rec(pdk.layer(layout, "GatPoly"))).merged()
    assert poly.count() == 1, "one strap joins all four gates"


def test_stack_at_both_ends_of_the_range():
    layout = pdk.new_layout()
    assert devices.mos(layout, "pmos", 1.0, 20.0, 1, stack=2).gate_length == pytest.approx(10.0)
    assert devices.mos(layout, "nmos", 1.0, 0.9, 1, stack=2).gate_length == pytest.approx(0.45)


@pytest.mark.parametrize("arguments, stack, message", [
    (("pmos", 1.0, 20.01, 1), 2, "gates of 10.005 um, over the kit's maxL"),
    (("nmos", 1.0, 0.89, 1), 2, "gates of 0.445 um, under the kit's minL"),
    (("nmos", 1.0, 10.0, 1), 3, "off the 5 nm grid"),
    (("nmos", 1.0, 16.0, 51), 2, "need 102 gates, over the kit's 100"),
    (("nmos", 1.0, 16.0, 1), 0, "stack must be a positive integer"),
    (("nmos", 1.0, 16.0, 1), -2, "stack must be a positive integer"),
    (("nmos", 1.0, 16.0, 1), 1.5, "stack must be a positive integer"),
    (("nmos", 1.0, 16.0, 1), "2", "stack must be a positive integer"),
    (("nmos", 1.0, 16.0, 1), True, "stack must be a positive integer"),
    (("nmos", 1.0, 16.0, 1), None, "stack must be a positive integer"),
])
def test_mos_refuses_bad_stacks(arguments, stack, message):
    with pytest.raises(devices.DeviceError, match=message):
        devices.mos(pdk.new_layout(), *arguments, stack=stack)


def test_fingers_times_stack_at_the_gate_limit():
    device = devices.mos(pdk.new_layout(), "nmos", 0.3, 1.0, 50, stack=2)
    assert len(device.gates) == 100


def test_narrow_stack_inner_strips_meet_metal1_area():
    layout = pdk.new_layout()
    device = devices.mos(layout, "nmos", 0.3, 2.0, 1, stack=4)
    metal = db.Region(device.cell.begin_shapes_rec(pdk.layer(layout, "Metal1"))).merged()
    for strip in device.inner:
        piece = metal.interacting(db.Region(strip))
        assert piece.count() == 1
        assert piece.area() * pdk.DBU ** 2 >= pdk.rule("M1_d") - 1e-9
        assert piece.bbox().bottom == strip.bottom, "grown upwards, away from the gate pads"


# GROUP TABLES

SWITCHES = {"kind": "nmos", "finger_width": 0.5, "length": 0.5, "pattern": [["D", "A", "A", "B", "D"]],
            "devices": {"switch_a": ("A", 2, ("X", "EN", "VSS")), "switch_b": ("B", 1, ("Y", "EN", "VSS"))}}


def test_group_table_gives_a_centroid_without_a_pattern():
    table = {key: value for key, value in SWITCHES.items() if key != "pattern"}
    table["devices"] = {"switch_a": ("A", 4, ("X", "EN", "VSS")), "switch_b": ("B", 2, ("Y", "EN", "VSS"))}
    table["rows"] = 2
    rows = devices.group_pattern(table)
    assert [row[0] + row[-1] for row in rows] == ["DD", "DD"]
    block = devices.group_block(pdk.new_layout(), "switches", table)
    assert (block.group.count("A"), block.group.count("B")) == (4, 2)


def test_group_table_refuses_a_pattern_with_other_counts():
    table = dict(SWITCHES, devices=dict(SWITCHES["devices"], switch_b=("B", 2, ("Y", "EN", "VSS"))))
    with pytest.raises(devices.DeviceError, match="switch_b has 1 units in the pattern, not 2"):
        devices.group_block(pdk.new_layout(), "switches", table)
