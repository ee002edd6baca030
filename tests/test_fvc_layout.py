import klayout.db as db
import pytest

from test_cfc_ota_layout import port_labels
from test_logic import load_generator
from tayprim import pdk
from tayprim.checks import guard_ring

# um between the C1 and VPK lines outside the array, the plan's spacing without a VSS line between them
LINE_SPACE = 10.0


@pytest.fixture(scope="module")
def generator():
    return load_generator("fvc")


@pytest.fixture(scope="module")
def built(generator):
    return generator.build()


@pytest.fixture(scope="module")
def written(generator, tmp_path_factory):
    path = tmp_path_factory.mktemp("fvc") / "fvc.gds"
    assert generator.main(["fvc.py", str(path)]) == 0
    return path


def top_metal2(layout, top):
    return db.Region(top.shapes(pdk.layer(layout, "TopMetal2"))).merged()


def array_box(routing, generator):
    return routing.block(generator.CAPS).extent


# NETS

def test_part_nets_meet_the_converter_nets_or_keep_a_prefix(generator):
    assert generator.phases_net("IBIAS") == "IBIAS_PHASES"
    assert generator.phases_net("XFER") == "XFER"
    assert generator.phases_net("QN") == "PHASES_QN"
    assert generator.dac_net("IRP") == "C1"
    assert generator.dac_net("IBIAS") == "IBIAS"
    assert generator.dac_net("EN_B") == "DAC_EN_B"
    assert generator.phases_net("EN_B") != generator.dac_net("EN_B")


# LAYOUT

def test_ports_and_probes_are_labelled_in_the_top_cell(generator, written):
    assert sorted(port_labels(written, "fvc")) == sorted(generator.PORTS + generator.PROBES)


def test_every_group_passes_the_guard_ring_check(written, capsys):
    assert guard_ring.main([str(written)]) == 0
    passed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("guard ring ok fvc ")]
    for group in ("trim_bits", "trim_reference", "copies", "fvc_switches", "fvc_precharge"):
        assert any(f" {group}" in line for line in passed), group


def test_capacitor_lines_keep_apart_outside_the_array(generator, built):
    layout, top, routing = built
    lines = top_metal2(layout, top) - db.Region(array_box(routing, generator))
    assert lines.count() == 2, "one VPK line and one C1 line"
    first, second = (db.Region(polygon) for polygon in lines.each())
    gap = first.separation_check(second, pdk.to_dbu(LINE_SPACE))
    assert gap.is_empty(), f"the lines come within {LINE_SPACE} um at {[str(pair) for pair in gap.each()]}"


def test_top_metal2_of_the_top_cell_stops_at_the_pins(generator, built):
    layout, top, routing = built
    array = array_box(routing, generator)
    # the pins lie over the ring of dummy units, one unit pitch and the tap ring in from the array's edge
    band = pdk.to_dbu(14.0)
    inside = top_metal2(layout, top) & db.Region(array)
    assert not inside.is_empty()
    assert (inside & db.Region(array.enlarged(0, -band))).is_empty()
