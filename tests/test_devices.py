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
    (("pmos", 1.0, 20.005, 1), "outside"),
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


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_draws_gates_longer_than_the_kit_form_allows(kind):
    layout = pdk.new_layout()
    assert devices._kit_length(devices.kit_limit(kind, "maxL")) < devices.LONGEST_GATE
    device = devices.mos(layout, kind, 1.0, devices.LONGEST_GATE, 1)
    poly = db.Region(device.cell.begin_shapes_rec(pdk.layer(layout, "GatPoly")))
    gate = poly & db.Region(device.active)
    assert gate.count() == 1 and gate.bbox().width() == pdk.to_dbu(devices.LONGEST_GATE)
