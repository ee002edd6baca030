import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from tayprim import cap_array, pdk
from tayprim.pattern import PatternError

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = {"counts": {"A": 10, "B": 3}, "nets": {"A": "C1", "B": "C2"}, "rows": 3, "columns": 5, "side": 7.795}


def load_generator(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_back(path):
    """Units per top-plate net, read from a GDS: a MIM belongs to the net labelled on the TopMetal2 above its via."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name, purpose="drawing"):
        number, datatype = pdk.layer_numbers(name, purpose)
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))

    texts = []
    iterator = top.begin_shapes_rec(layout.layer(*pdk.layer_numbers("TopMetal2", "text")))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            texts.append((shape.text.string, iterator.trans() * db.Point(shape.text.trans.disp)))
        iterator.next()
    straps = list(region("TopMetal2").merged().each())
    vias = region("TopVia2")
    counts = {}
    for mim in region("MIM").merged().each():
        inside = vias & db.Region(mim)
        if inside.is_empty():
            counts["dummy"] = counts.get("dummy", 0) + 1
            continue
        via = next(iter(inside.each())).bbox().center()
        strap = next(polygon for polygon in straps if polygon.inside(via))
        names = {name for name, point in texts if strap.inside(point)}
        key = names.pop() if len(names) == 1 else f"unlabelled {sorted(names)}"
        counts[key] = counts.get(key, 0) + 1
    return counts


def build(tmp_path, **changes):
    arguments = {**CONVERTER, **changes}
    layout = pdk.new_layout()
    array = cap_array.cap_array(layout, "array", arguments.pop("counts"), arguments.pop("nets"),
                                arguments.pop("rows"), arguments.pop("columns"), arguments.pop("side"), **arguments)
    path = tmp_path / "array.gds"
    array.cell.write(str(path))
    return array, path


# UNITS READ BACK

def test_converter_array_units_per_net(tmp_path):
    array, path = build(tmp_path)
    assert read_back(path) == {"C1": 10, "C2": 3, "dummy": 22}
    assert array.count("A") == 10 and array.count("B") == 3


def test_units_per_net_follow_the_counts(tmp_path):
    # Unequal counts in both orders
    _, path = build(tmp_path, counts={"A": 3, "B": 10})
    assert read_back(path) == {"C1": 3, "C2": 10, "dummy": 22}


def test_fvc_caps_layout(tmp_path):
    generator = load_generator("fvc_caps")
    path = tmp_path / "fvc_caps.gds"
    assert generator.main(["fvc_caps.py", str(path)]) == 0
    assert read_back(path) == {"C1": 10, "C2": 3, "dummy": 22}


def test_cint_layout(tmp_path):
    generator = load_generator("cint")
    path = tmp_path / "cint.gds"
    assert generator.main(["cint.py", str(path)]) == 0
    assert read_back(path) == {"VCNTL": 4}


def schematic_units(name):
    """(instance name, w in um, l in um) of each kit capacitor in an xschem schematic."""
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    units = []
    for body in re.findall(r"^C \{sg13g2_pr/cap_cmim\.sym\}[^{]*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", body))
        units.append((fields["name"], round(float(fields["w"]) * 1e6, 4), round(float(fields["l"]) * 1e6, 4)))
    return sorted(units)


@pytest.mark.parametrize("name", ["fvc_caps", "cint"])
def test_schematic_holds_the_layout_units(name):
    # The layout script keeps its own copy of the sizes, which LVS also compares.
    _, _, array = load_generator(name).build()
    drawn = sorted((line.split()[0][1:], array.side, array.side) for line in array.spice())
    assert schematic_units(name) == drawn


# STUDY VARIANTS

def test_study_variants(tmp_path):
    spec = importlib.util.spec_from_file_location("variants", ROOT / "tests" / "cases" / "cap_array" / "variants.py")
    variants = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(variants)
    paths = {name: tmp_path / name / "fvc_caps.gds" for name in variants.VARIANTS}
    for name, path in paths.items():
        assert variants.main(["variants.py", name, str(path)]) == 0
    units = read_back(paths["units"])
    assert units.pop("dummy") == 22 and len(units) == 13 and set(units.values()) == {1}
    for name, space in (("coupled", variants.NEAR), ("apart", variants.FAR)):
        assert read_back(paths[name]) == {"C1": 10, "C2": 3, "dummy": 22}
        layout = db.Layout()
        layout.read(str(paths[name]))
        lines = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pdk.layer_numbers("TopMetal2"))))
        below = lines & db.Region(db.Box(-10**7, -10**7, 10**7, layout.top_cell().bbox().bottom + 20000))
        gaps = below.merged().space_check(pdk.to_dbu(space) + 10)
        assert any(pair.distance() == pdk.to_dbu(space) for pair in gaps.each())
    assert variants.main(["variants.py", "nothing", str(tmp_path / "x.gds")]) == 2


# SHIELD

def test_every_active_plate_sits_alike_in_the_mesh(tmp_path):
    array, path = build(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    mesh = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pdk.layer_numbers("TopMetal1"))))
    clearance = cap_array.hole_clearance(cap_array.plate_inset(pdk.new_layout(), CONVERTER["side"]))
    spaces = set()
    for unit in array.units:
        if unit.label == "D":
            continue
        hole = db.Region(unit.mim.enlarged(clearance, clearance))
        ring = db.Region(unit.mim.enlarged(clearance + 10, clearance + 10)) - hole
        assert (mesh & hole).area() == (db.Region(unit.mim) & mesh).area()
        spaces.add((mesh & ring).area() == ring.area())
    assert spaces == {True}


def test_straps_stay_apart(tmp_path):
    array, _ = build(tmp_path)
    c1 = db.Region(array.links["C1"] + array.straps["C1"] + [array.pins["C1"]])
    c2 = db.Region(array.links["C2"] + array.straps["C2"] + [array.pins["C2"]])
    assert (c1 & c2).is_empty()
    # the C1 and C2 column buses are a full pitch apart, over 10 um between edges
    gaps = c1.separation_check(c2, pdk.to_dbu(10.0))
    vertical = [pair for pair in gaps.each() if pair.first.dx() == 0 and pair.second.dx() == 0]
    assert vertical == []


# REFUSALS

@pytest.mark.parametrize("changes, error, message", [
    ({"rows": 4, "columns": 4}, PatternError, "cannot be centred"),
    ({"side": 7.793}, cap_array.CapArrayError, "off the 5 nm grid"),
    ({"side": 1.14}, cap_array.CapArrayError, "under the"),
    ({"side": 75.05}, cap_array.CapArrayError, "area limit"),
    ({"side": "7.795"}, cap_array.CapArrayError, "must be a number"),
    ({"nets": {"A": "C1"}}, cap_array.CapArrayError, "must name a net"),
    ({"nets": {"A": "C1", "B": "C1"}}, cap_array.CapArrayError, "a net of its own"),
    ({"nets": {"A": "C1", "B": "VSS"}}, cap_array.CapArrayError, "a net of its own"),
    ({"nets": {"A": "C 1", "B": "C2"}}, cap_array.CapArrayError, "without spaces"),
    ({"shield": False}, cap_array.CapArrayError, "need the shield mesh"),
    ({"sides": {"A": "top", "B": "top"}}, cap_array.CapArrayError, "would cross"),
    ({"sides": {"A": "bottom", "B": "left"}}, cap_array.CapArrayError, "sides must give"),
    ({"sides": {"A": "bottom"}}, cap_array.CapArrayError, "sides must give"),
])
def test_refused(tmp_path, changes, error, message):
    with pytest.raises(error, match=message):
        build(tmp_path, **changes)


def test_part_that_cannot_reach_its_strap_is_refused(tmp_path):
    # A takes the cells above and below the centre, so its lower unit cannot reach a top strap.
    with pytest.raises(cap_array.CapArrayError, match="does not reach the top row"):
        build(tmp_path, counts={"A": 2, "B": 7}, rows=3, columns=3, sides={"A": "top", "B": "bottom"})


def test_unit_side_limits(tmp_path):
    cap_array.check_side(75.0)
    cap_array.check_side(1.145)
    for side in (75.005, 1.14):
        with pytest.raises(cap_array.CapArrayError):
            cap_array.check_side(side)
