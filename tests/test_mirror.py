import klayout.db as db
import pytest

from test_diff_pair import check_primitive, gates_on_active
from tayprim import devices, mirror, pattern, pdk

MIRROR_NETS = {"gate": "IREF", "drain_a": "IREF", "drain_b": "IOUT", "source": "VSS"}


# PROOF CELL

def build_mirror(folder):
    """An NMOS mirror of ratio 1:4, the reference diode-connected through its nets."""
    layout = pdk.new_layout()
    load = mirror.mirror(layout, "mirror_nmos", "nmos", 2.0, 2.0, [1, 4], "interdigitated", 1, MIRROR_NETS)
    devices.write_views(load.cell, folder, ["IREF", "IOUT", "VSS"], load.spice())
    return layout, load


def test_mirror_proof_cell(tmp_path):
    layout, load = build_mirror(tmp_path)
    rows = load.group.pattern
    assert len(rows) == 1 and rows[0][0] == rows[0][-1] == "D"
    assert (load.group.count("A"), load.group.count("B")) == (1, 4)
    assert pattern.centroid(rows, "A") == pattern.centroid(rows, "B")
    assert gates_on_active(load) == 7
    check_primitive(load, ["IREF", "IOUT", "VSS"])
    assert len(load.group.straps) == 1, "the diode joins the IREF gate bus to its drain bus"
    assert [(row["label"], row["w"], row["ng"]) for row in load.devices()] == [("A", 2.0, 1), ("B", 8.0, 4)]


def test_two_dimensional_mirror():
    layout = pdk.new_layout()
    load = mirror.mirror(layout, "mirror", "pmos", 1.0, 1.5, [2, 4], "2d", 1, {"gate": "G", "drain_a": "G"})
    assert len(load.group.pattern) == 2
    assert gates_on_active(load) == 10
    check_primitive(load, ["G", "DB", "VDD"])


def test_three_output_mirror():
    layout = pdk.new_layout()
    load = mirror.mirror(layout, "mirror", "pmos", 0.3, 0.4, [1, 2, 4], dummies=2)
    assert [row["ng"] for row in load.devices()] == [1, 2, 4]
    assert gates_on_active(load) == 11
    check_primitive(load, ["G", "DA", "DB", "DC", "VDD"])


# REFUSALS

@pytest.mark.parametrize("ratio, message", [
    ([1], "two or more"),
    ([0, 2], "ratio"),
    ([1.5, 2], "ratio"),
    ([], "ratio"),
    ([1, 1], "pattern"),
])
def test_mirror_refuses_bad_ratios(ratio, message):
    with pytest.raises(devices.DeviceError, match=message):
        mirror.mirror(pdk.new_layout(), "mirror", "nmos", 1.0, 1.0, ratio)


def test_mirror_refuses_bad_arguments():
    with pytest.raises(devices.DeviceError, match="pattern must be"):
        mirror.mirror(pdk.new_layout(), "mirror", "nmos", 1.0, 1.0, [1, 2], "random")
    with pytest.raises(devices.DeviceError, match="unknown net keys"):
        mirror.mirror(pdk.new_layout(), "mirror", "nmos", 1.0, 1.0, [1, 2], nets={"drain_c": "X"})
    with pytest.raises(devices.DeviceError, match="kind"):
        mirror.mirror(pdk.new_layout(), "mirror", "bjt", 1.0, 1.0, [1, 2])
    with pytest.raises(devices.DeviceError, match="outside"):
        mirror.mirror(pdk.new_layout(), "mirror", "nmos", 1.0, 0.4, [1, 2])


# STACKS

def metal_extractor(cell):
    """Connectivity of Metal1, Via1 and Metal2 alone, so that diffusion joins nothing."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metal1 = extractor.make_layer(pdk.layer(layout, "Metal1"), "metal1")
    via1 = extractor.make_layer(pdk.layer(layout, "Via1"), "via1")
    metal2 = extractor.make_layer(pdk.layer(layout, "Metal2"), "metal2")
    for layer in (metal1, via1, metal2):
        extractor.connect(layer)
    extractor.connect(metal1, via1)
    extractor.connect(via1, metal2)
    extractor.extract_netlist()
    return extractor


def test_stacked_mirror(tmp_path):
    layout = pdk.new_layout()
    load = mirror.mirror(layout, "mirror_long", "nmos", 1.0, 16.0, [1, 2], "interdigitated", 1, MIRROR_NETS,
                         stack=2)
    check_primitive(load, ["IREF", "IOUT", "VSS"])
    units = len([item for row in load.group.pattern for item in row])
    assert gates_on_active(load) == 2 * units
    assert load.group.gate_length == pytest.approx(8.0)
    assert [(row["label"], row["w"], row["l"], row["stack"]) for row in load.devices()] == [
        ("A", 1.0, 16.0, 2), ("B", 2.0, 16.0, 2)]
    assert load.spice() == [
        "Xmirror_long_A_1_1 mirror_long_A_1_1 IREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1",
        "Xmirror_long_A_1_2 IREF IREF mirror_long_A_1_1 VSS sg13_hv_nmos w=1u l=8u ng=1 m=1",
        "Xmirror_long_B_1_1 mirror_long_B_1_1 IREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1",
        "Xmirror_long_B_1_2 IOUT IREF mirror_long_B_1_1 VSS sg13_hv_nmos w=1u l=8u ng=1 m=1",
        "Xmirror_long_B_2_1 mirror_long_B_2_1 IREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1",
        "Xmirror_long_B_2_2 IOUT IREF mirror_long_B_2_1 VSS sg13_hv_nmos w=1u l=8u ng=1 m=1",
    ]


def test_stack_inner_diffusion_wired_only_in_dummies():
    layout = pdk.new_layout()
    load = mirror.mirror(layout, "mirror_long", "pmos", 1.0, 12.0, [2, 2], "2d", 1, {"gate": "G", "drain_a": "G"},
                         rows=2, stack=2)
    unit = devices.mos(layout, "pmos", 1.0, 12.0, 1, stack=2)
    rail = load.terminals["VDD"][-1].center()
    extractor = metal_extractor(load.cell)
    supply = extractor.probe_net(extractor.layer_by_name("metal1"), rail)
    checked = {"dummy": 0, "device": 0}
    for placed in load.group.units:
        inner = unit.inner[0].center() + db.Vector(placed.origin.x, placed.origin.y)
        net = extractor.probe_net(extractor.layer_by_name("metal1"), inner)
        if placed.label == devices.DUMMY:
            assert net is not None and net.cluster_id == supply.cluster_id
            checked["dummy"] += 1
        else:
            assert net is None or net.cluster_id != supply.cluster_id
            checked["device"] += 1
    assert checked["dummy"] >= 2 and checked["device"] == 4


def test_mirror_refuses_a_long_gate_without_a_stack():
    with pytest.raises(devices.DeviceError, match="draw it as a stack of 2"):
        mirror.mirror(pdk.new_layout(), "mirror", "nmos", 1.0, 16.0, [1, 2])
    with pytest.raises(devices.DeviceError, match="stack must be a positive integer"):
        mirror.mirror(pdk.new_layout(), "mirror", "nmos", 1.0, 16.0, [1, 2], stack=0)
