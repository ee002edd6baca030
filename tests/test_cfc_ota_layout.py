import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from tayprim import pdk
from tayprim.checks import guard_ring

GENERATOR = Path(__file__).resolve().parents[1] / "layout" / "cfc_ota.py"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "EN", "IBIAS"]
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def load_generator():
    spec = importlib.util.spec_from_file_location("cfc_ota_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    generator = load_generator()
    path = tmp_path_factory.mktemp("cfc_ota") / "cfc_ota.gds"
    assert generator.main(["cfc_ota.py", str(path)]) == 0
    return path


def port_labels(path, name="cfc_ota"):
    """Port names labelled in the top cell, each text on a pin shape that lies on drawn metal."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [name]
    top = tops[0]
    found = []
    for metal in METALS:
        pins = db.Region(top.shapes(pdk.layer(layout, metal, "pin")))
        drawn = db.Region(top.begin_shapes_rec(pdk.layer(layout, metal)))
        for shape in top.shapes(pdk.layer(layout, metal, "text")).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = pins.interacting(spot)
            if not under.is_empty() and (under - drawn).is_empty():
                found.append(shape.text.string)
    return found


def test_ports_are_labelled_in_the_top_cell(written):
    assert sorted(port_labels(written)) == sorted(PORTS)


def test_every_group_passes_the_guard_ring_check(written, capsys):
    assert guard_ring.main([str(written)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "guard ring check: 12 groups, 0 failed"


def test_port_check_misses_a_dropped_label(written, tmp_path):
    layout = db.Layout()
    layout.read(str(written))
    top = layout.top_cells()[0]
    texts = top.shapes(pdk.layer(layout, "Metal2", "text"))
    for shape in list(texts.each()):
        if shape.text.string == "INP":
            texts.erase(shape)
    path = tmp_path / "cfc_ota.gds"
    layout.write(str(path))
    assert "INP" not in port_labels(path)


def test_input_pair_keeps_a_widened_finger_visible_to_lvs():
    # the planted fault widens one input finger by 20%; signoff's LVS tolerates 1%
    pair = load_generator().INPUT_PAIR
    merged = pair["finger_width"] * pair["fingers_per_side"]
    widened = merged - pair["finger_width"] + 1.2 * pair["finger_width"]
    assert pair["fingers_per_side"] <= 10
    assert widened / merged - 1 >= 0.02
