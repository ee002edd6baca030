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
