import importlib.util
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from test_cfc_ota_layout import port_labels
from tayprim import devices, logic, pdk
from tayprim.checks import guard_ring

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["hv_inverter", "hv_nand2", "hv_transmission_gate", "hv_flip_flop", "hv_delay_gap", "hv_delay_transfer",
          "hv_delay_reset", "hv_delay_watchdog"]
CELLS = LEAVES + ["fvc_phases"]
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
UNIT = re.compile(r"^(nmos|pmos)_w(\d+)_l(\d+)_f1(?:_stack(\d+))?$")
INVERTER = [("pull_down", "nmos", 0.3, 0.45, 1, ("Y", "A", "VSS")),
            ("pull_up", "pmos", 0.6, 0.4, 1, ("Y", "A", "VDD"))]
INVERTER_PORTS = ("VDD", "VSS", "A", "Y")


def load_generator(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Every cell written by its own generator, as make gds writes it."""
    folder = tmp_path_factory.mktemp("logic")
    paths = {}
    for name in CELLS:
        paths[name] = folder / f"{name}.gds"
        assert load_generator(name).main([f"{name}.py", str(paths[name])]) == 0
    return paths


def read_top(path, name):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [name]
    return layout, tops[0]


# PORTS

@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_in_the_top_cell(written, name):
    assert sorted(port_labels(written[name], name)) == sorted(load_generator(name).PORTS)


def test_subcells_of_fvc_phases_carry_no_labels(written):
    # a transmission gate's C sits on VDD there, and its label would name the VDD net twice
    layout, top = read_top(written["fvc_phases"], "fvc_phases")
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for metal in METALS:
                assert cell.shapes(pdk.layer(layout, metal, "text")).is_empty(), cell.name


# UNITS

def units_in(path, name):
    """One-finger units in the GDS by (kind, finger width, length, stack)."""
    layout, top = read_top(path, name)
    counts = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        found = UNIT.match(iterator.inst_cell().name)
        if found:
            kind, width, length, stack = found.groups()
            key = (kind, int(width) / 1000, int(length) / 1000, int(stack or 1))
            counts[key] = counts.get(key, 0) + 1
        iterator.next()
    return counts


def table_units(table, counts=None, times=1):
    counts = {} if counts is None else counts
    for device in logic.read_table(table):
        counts[device.size] = counts.get(device.size, 0) + device.fingers * times
    return counts


@pytest.mark.parametrize("name", LEAVES)
def test_units_of_each_size_read_back(written, name):
    assert units_in(written[name], name) == table_units(load_generator(name).DEVICES)


def test_units_of_fvc_phases_read_back(written):
    generator = load_generator("fvc_phases")
    expected = table_units(generator.DEVICES)
    for cell, _ in generator.INSTANCES.values():
        table_units(generator.SUBCELLS[cell].DEVICES, expected)
    drawn = units_in(written["fvc_phases"], "fvc_phases")
    assert drawn == expected
    assert drawn[("pmos", 1.0, 20.0, 2)] == 2 + 2, "the bias diode's two stacks and one in each watchdog"


def group_records(path, name):
    layout, top = read_top(path, name)
    found = 0
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        value = iterator.current_inst_element().inst().property(1)
        found += isinstance(value, str) and value.startswith("tayprim_group ")
        iterator.next()
    return found


def test_cell_counts_its_units():
    drawn = logic.cell(pdk.new_layout(), "inverter", INVERTER, INVERTER_PORTS)
    assert drawn.unit_counts() == {("nmos", 0.3, 0.45, 1): 1, ("pmos", 0.6, 0.4, 1): 1}
    assert [row.kind for row in drawn.rows] == ["nmos", "pmos"]


# GUARD RINGS

def test_every_group_of_fvc_phases_passes_the_guard_ring_check(written, capsys):
    generator = load_generator("fvc_phases")
    groups = 1 + sum(group_records(written[cell], cell) for cell, _ in generator.INSTANCES.values())
    assert guard_ring.main([str(written["fvc_phases"])]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"guard ring check: {groups} groups, 0 failed"


def test_every_leaf_passes_the_guard_ring_check(written, capsys):
    assert guard_ring.main([str(written[name]) for name in LEAVES]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard ring check: 17 groups, 0 failed"


# INSTANCES

def metal_nets(cell, names=("Metal2", "Via2", "Metal3", "Via3", "Metal4")):
    """Connectivity of the named metals and vias alone, bottom first, in the cell flattened."""
    layout = cell.layout()
    cell.flatten(False)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = [extractor.make_layer(pdk.layer(layout, name), name) for name in names]
    for layer in layers:
        extractor.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    return extractor, layers[0]


def test_ports_on_one_net_are_strapped_in_a_wrapper():
    layout = pdk.new_layout()
    gate = load_generator("hv_transmission_gate").block(layout, labels=False)
    block = logic.instance(layout, "pass", gate, ("VDD", "VSS", "IN", "OUT", "VDD", "VSS"))
    assert block.cell.name == "pass" and sorted(block.terminals) == ["IN", "OUT", "VDD", "VSS"]
    extractor, metal2 = metal_nets(block.cell)

    def net(port):
        return extractor.probe_net(metal2, gate.terminals[port][-1].center()).cluster_id

    assert net("C") == net("VDD") and net("CB") == net("VSS")
    assert len({net("VDD"), net("VSS"), net("A"), net("B")}) == 4


def test_instance_without_ties_places_the_cell_itself():
    layout = pdk.new_layout()
    inverter = logic.cell(layout, "inverter", INVERTER, INVERTER_PORTS, labels=False)
    block = logic.instance(layout, "first", inverter, ("VDD", "VSS", "IN", "OUT"))
    assert block.cell is inverter.cell
    assert block.terminals["OUT"] == inverter.terminals["Y"]


def test_rails_join_along_each_row():
    layout = pdk.new_layout()
    inverter = logic.cell(layout, "inverter", INVERTER, INVERTER_PORTS, labels=False)
    gate = load_generator("hv_transmission_gate").block(layout, labels=False)
    rows = [[logic.instance(layout, "first", inverter, ("VDD", "VSS", "IN", "MIDDLE")),
             logic.instance(layout, "pass", gate, ("VDD", "VSS", "MIDDLE", "OUT", "VDD", "VSS"))],
            [logic.instance(layout, "last", inverter, ("VDD", "VSS", "OUT", "IN"))]]
    top = layout.create_cell("chain")
    routing = logic.place_and_route(top, rows)
    # one stub for each supply in each row, where the router would take one for each block
    assert sorted(block for block, net, _ in routing.stubs if net == "VSS") == ["first", "last"]
    assert sorted(block for block, net, _ in routing.stubs if net == "VDD") == ["first", "last"]
    rails = {(placed.name, net): logic._rail(block, net).transformed(placed.trans)
             for row, placed_row in zip(rows, routing.rows) for block, placed in zip(row, placed_row)
             for net in ("VDD", "VSS")}
    extractor, metal2 = metal_nets(top, ("Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"))
    nets = {key: extractor.probe_net(metal2, box.center()).cluster_id for key, box in rails.items()}
    assert len({nets[name, "VDD"] for name in ("first", "pass", "last")}) == 1
    assert len({nets[name, "VSS"] for name in ("first", "pass", "last")}) == 1
    assert nets["first", "VDD"] != nets["first", "VSS"]


def test_instance_refuses_a_wrong_number_of_nets():
    layout = pdk.new_layout()
    inverter = logic.cell(layout, "inverter", INVERTER, INVERTER_PORTS, labels=False)
    with pytest.raises(logic.LogicError, match="has ports"):
        logic.instance(layout, "first", inverter, ("VDD", "VSS", "IN"))


# REFUSALS

def kit_nmos(name):
    """An nmosHV limit of the kit in um, from strings such as "0.30u"."""
    return float(devices.kit_limit("nmos", name).rstrip("u"))


GRID = pdk.rule("grid")
NARROW = round(kit_nmos("minW") - 0.01, 6)
SHORT = round(kit_nmos("minL") - GRID, 6)
LONG = round(kit_nmos("maxL") + GRID, 6)


def row(name="pull_down", kind="nmos", width=0.3, length=0.45, fingers=1, nets=("Y", "A", "VSS"), *stack):
    return (name, kind, width, length, fingers, nets) + stack


@pytest.mark.parametrize("table, message", [
    ([], "one or more rows"),
    (None, "one or more rows"),
    ([row(kind="bjt")] + INVERTER[1:], "kind must be one of"),
    (INVERTER + [INVERTER[0]], "pull_down is in the table twice"),
    ([row(width="0.3u")] + INVERTER[1:], "W must be a positive number"),
    ([row(width=math.nan)] + INVERTER[1:], "W must be a positive number"),
    ([row(length=0)] + INVERTER[1:], "L must be a positive number"),
    ([row(fingers=0)] + INVERTER[1:], "ng must be a positive integer"),
    ([row(fingers=1.5)] + INVERTER[1:], "ng must be a positive integer"),
    ([row(nets=("Y", "A"))] + INVERTER[1:], r"nets must be \(drain, gate, source\)"),
    ([row(nets=("Y", "A B", "VSS"))] + INVERTER[1:], "without spaces"),
    ([row()[:5]] + INVERTER[1:], "a device row is"),
    ([row(width=NARROW)] + INVERTER[1:], f"finger width {NARROW:g} um is outside"),
    ([row(length=SHORT)] + INVERTER[1:], f"length {SHORT:g} um is outside"),
    ([row(length=LONG)] + INVERTER[1:], "draw it as a stack of 2"),
    ([row(length=2 * LONG, width=1.0)[:6] + (2,)] + INVERTER[1:], "over the kit's maxL"),
    ([row(width=0.65, fingers=2)] + INVERTER[1:], "not a multiple of 10 nm"),
    ([row()[:6] + (0,)] + INVERTER[1:], "stack must be a positive integer"),
])
def test_cell_refuses_a_bad_table(table, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.cell(pdk.new_layout(), "inverter", table, INVERTER_PORTS)


@pytest.mark.parametrize("ports, message", [
    (INVERTER_PORTS + ("Z",), r"ports \['Z'\] are on no device"),
    (("VDD", "VDD", "A", "Y"), "named twice"),
    (("VSS", "A", "Y"), r"the bodies need ports \['VDD'\]"),
    ((), "ports must be a list"),
    (("VDD", "VSS", "A", ""), "a port must be a name"),
])
def test_cell_refuses_bad_ports(ports, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.cell(pdk.new_layout(), "inverter", INVERTER, ports)


def test_cell_refuses_a_pin_on_the_other_supply():
    table = [("pull_down", "nmos", 0.3, 0.45, 1, ("VDD", "A", "VSS")), INVERTER[1]]
    with pytest.raises(logic.LogicError, match="nmos row is on VDD, the other row's supply"):
        logic.cell(pdk.new_layout(), "inverter", table, INVERTER_PORTS)


def test_cell_refuses_a_net_that_reaches_one_pin():
    table = [INVERTER[0], ("pull_up", "pmos", 0.6, 0.4, 1, ("Y_OPEN", "A", "VDD"))]
    with pytest.raises(logic.LogicError, match=r"nets \['Y_OPEN'\] reach one pin"):
        logic.cell(pdk.new_layout(), "inverter", table, INVERTER_PORTS)


@pytest.mark.parametrize("rows, message", [
    ({"pull_over": 1}, "which is no device"),
    ({"pull_up": 1}, r"the pmos rows \[1\] leave a row empty"),
    ({"pull_up": -1}, "a whole number from 0"),
    (["pull_up"], "rows must map device names"),
])
def test_cell_refuses_bad_rows(rows, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.cell(pdk.new_layout(), "inverter", INVERTER, INVERTER_PORTS, rows=rows)


def test_cell_refuses_a_name_the_layout_holds():
    layout = pdk.new_layout()
    logic.cell(layout, "inverter", INVERTER, INVERTER_PORTS)
    with pytest.raises(logic.LogicError, match="already holds a cell inverter"):
        logic.cell(layout, "inverter", INVERTER, INVERTER_PORTS)
