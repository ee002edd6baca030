import importlib.util
import os
import subprocess
import sys

import pytest

from tayprim.checks import guard_ring

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
GENERATOR = os.path.join(HERE, "cases", "guard_ring", "build_cases.py")

_spec = importlib.util.spec_from_file_location("guard_ring_cases", GENERATOR)
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

OK = "guard ring ok guard_top"
FAIL = "guard ring FAIL guard_top"
TOP_SIDE = "ring top side without contact (from -1.500,4.800 to 11.500,4.800 um)"
SPLIT = "ring Metal1 split"
LEFT_PIECE = "18 of 38 contacts on {} (first at -1.000,-2.100 um), expected VSS"
RIGHT_PIECE = "20 of 38 contacts on {} (first at 5.000,-2.100 um), expected VSS"
LOW_PIECE = "10 of 38 contacts on {} (first at 5.000,-2.100 um)"
HIGH_PIECE = "10 on {} (first at 11.800,1.700 um), expected VSS"
ISLAND = "1 of 38 contacts on an unlabelled net (first at {},-2.100 um), expected VSS"

# case: expected lines per group
EXPECTED = {
    "intact_ptap": [f"{OK} tail_mirror: ptap ring on VSS"],
    "intact_ntap": [f"{OK} input_pair: ntap ring on VDD"],
    "pin_on_top_metal": [f"{OK} tail_mirror: ptap ring on VSS"],
    "activ_slit": [f"{FAIL} tail_mirror: ptap ring around the group is open"],
    "psd_slit": [f"{FAIL} tail_mirror: Activ ring around the group is not all ptap"],
    "no_ring": [f"{FAIL} tail_mirror: no ptap ring around the group"],
    "wrong_type": [f"{FAIL} input_pair: ring is ptap, expected ntap"],
    "wrong_net": [f"{FAIL} tail_mirror: ring on net VDD, expected VSS"],
    "unlabelled": [f"{FAIL} tail_mirror: ring on an unlabelled net"],
    "no_contacts": [f"{FAIL} tail_mirror: ring has no contact"],
    "top_without_contacts": [f"{FAIL} tail_mirror: {TOP_SIDE}"],
    "top_without_metal": [f"{FAIL} tail_mirror: {TOP_SIDE}"],
    "split_vss_vdd": [f"{FAIL} tail_mirror: {SPLIT}, {RIGHT_PIECE.format('net VDD')}"],
    "split_vdd_vss": [f"{FAIL} tail_mirror: {SPLIT}, {LEFT_PIECE.format('net VDD')}"],
    "split_vss_unlabelled": [f"{FAIL} tail_mirror: {SPLIT}, {RIGHT_PIECE.format('an unlabelled net')}"],
    "split_unlabelled_vss": [f"{FAIL} tail_mirror: {SPLIT}, {LEFT_PIECE.format('an unlabelled net')}"],
    "split_vss_vss": [f"{OK} tail_mirror: ptap ring on VSS"],
    "split_vdd_unlabelled": [
        f"{FAIL} tail_mirror: {SPLIT}, 18 of 38 contacts on net VDD (first at -1.000,-2.100 um), "
        "20 on an unlabelled net (first at 5.000,-2.100 um), expected VSS",
    ],
    "split_three_vdd_unlabelled": [
        f"{FAIL} tail_mirror: {SPLIT}, {LOW_PIECE.format('net VDD')}, {HIGH_PIECE.format('an unlabelled net')}",
    ],
    "split_three_unlabelled_vdd": [
        f"{FAIL} tail_mirror: {SPLIT}, {LOW_PIECE.format('an unlabelled net')}, {HIGH_PIECE.format('net VDD')}",
    ],
    "split_island_left": [f"{FAIL} tail_mirror: {SPLIT}, {ISLAND.format('2.000')}"],
    "split_island_right": [f"{FAIL} tail_mirror: {SPLIT}, {ISLAND.format('9.000')}"],
    "gap_4.995": [f"{OK} tail_mirror: ptap ring on VSS"],
    "gap_5.000": [f"{OK} tail_mirror: ptap ring on VSS"],
    "gap_5.005": [f"{FAIL} tail_mirror: ring contact gap over 5 um (5.005 um near 1.583,-1.800 um)"],
    "corner_gap_4.995": [f"{OK} tail_mirror: ptap ring on VSS"],
    "corner_gap_5.005": [f"{FAIL} tail_mirror: ring contact gap over 5 um (5.005 um near 11.500,-1.718 um)"],
    "two_groups_good_first": [f"{OK} pair_a: ptap ring on VSS", f"{FAIL} pair_b: no ptap ring around the group"],
    "two_groups_bad_first": [f"{FAIL} pair_a: no ptap ring around the group", f"{OK} pair_b: ptap ring on VSS"],
    "deep_ring_in_place": [f"{OK} input_pair: ntap ring on VDD"],
    "deep_ring_untransformed": [f"{FAIL} input_pair: no ntap ring around the group"],
    "array_ring_both": [f"{OK} unit_row: ptap ring on VSS"],
    "array_ring_first": [f"{FAIL} unit_row: no ptap ring around the group"],
    "nested_inner_bad": [f"{OK} tail_mirror: ptap ring on VSS"],
    "nested_outer_bad": [f"{OK} tail_mirror: ptap ring on VSS"],
    "nested_both_bad": [f"{FAIL} tail_mirror: {TOP_SIDE}"],
    "repeated_name": [
        f"{OK} tail_mirror@0.000,-0.400: ptap ring on VSS",
        f"{FAIL} tail_mirror@30.000,-0.400: no ptap ring around the group",
    ],
    "bad_tap_type": [f'{FAIL} tail_mirror: bad group property "tayprim_group tail_mirror xtap VSS"'],
    "bad_field_count": [f'{FAIL} tail_mirror: bad group property "tayprim_group tail_mirror ptap"'],
    "group_without_devices": [f"{FAIL} tail_mirror: group has no Activ or GatPoly"],
}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("guard_ring"))


def run(paths, capsys):
    code = guard_ring.main([str(path) for path in paths])
    return code, capsys.readouterr().out.splitlines()


def verdict(groups, failed):
    return f"guard ring check: {groups} groups, {failed} failed"


def run_cli(*arguments, env=None):
    result = subprocess.run(
        [sys.executable, "-m", "tayprim.checks.guard_ring", *arguments],
        cwd=ROOT, capture_output=True, text=True, env=env, timeout=300,
    )
    return result.returncode, result.stdout.splitlines()


# LAYERS
def test_layer_numbers_follow_kit():
    layers = guard_ring.kit_layers()
    assert layers["Activ.drawing"] == (1, 0)
    assert layers["GatPoly.drawing"] == (5, 0)
    assert layers["Cont.drawing"] == (6, 0)
    assert layers["pSD.drawing"] == (14, 0)
    assert layers["NWell.drawing"] == (31, 0)
    assert layers["Metal1.text"] == (8, 25)
    assert layers["Via1.drawing"] == (19, 0)
    assert layers["TopMetal1.drawing"] == (126, 0)


def test_every_case_has_an_expectation():
    assert set(EXPECTED) | {"no_group"} == set(cases.CASES)


# GROUP CASES
@pytest.mark.parametrize("name", list(EXPECTED))
def test_case(name, folder, capsys):
    path = cases.build(name, folder)
    code, lines = run([path], capsys)
    expected = EXPECTED[name]
    failed = sum(line.startswith("guard ring FAIL") for line in expected)
    assert lines == expected + [verdict(len(expected), failed)]
    assert code == (1 if failed else 0)


def test_no_group_fails(folder, capsys):
    path = cases.build("no_group", folder)
    code, lines = run([path], capsys)
    assert lines == [f"guard ring FAIL {path} -: no matched group found", verdict(0, 1)]
    assert code == 1


# UNREADABLE INPUT
def test_missing_file_fails(folder, capsys):
    path = os.path.join(folder, "absent.gds")
    code, lines = run([path], capsys)
    assert lines == [f"guard ring FAIL {path} -: file not found", verdict(0, 1)]
    assert code == 1


def test_broken_files_fail(folder, capsys):
    for name, path in cases.build_broken(folder):
        code, lines = run([path], capsys)
        assert code == 1, name
        assert len(lines) == 2, name
        assert lines[0].startswith(f"guard ring FAIL {path} -: cannot read GDS ("), name
        assert lines[1] == verdict(0, 1), name


def test_missing_kit_table_fails(folder, capsys, monkeypatch):
    path = cases.build("intact_ptap", folder)
    monkeypatch.setenv("PDK_ROOT", folder)
    code, lines = run([path], capsys)
    assert code == 1
    assert lines[0].startswith(f"guard ring FAIL {path} -: kit layer table not readable (")
    monkeypatch.delenv("PDK_ROOT")
    code, lines = run([path], capsys)
    assert lines == [f"guard ring FAIL {path} -: kit layer table not found ($PDK_ROOT is not set)", verdict(0, 1)]
    assert code == 1


# COMMAND LINE
def test_cli_passes_intact_ring(folder):
    code, lines = run_cli(cases.build("intact_ptap", folder))
    assert (code, lines) == (0, [f"{OK} tail_mirror: ptap ring on VSS", verdict(1, 0)])


def test_cli_several_files(folder):
    paths = [cases.build(name, folder) for name in ("intact_ptap", "two_groups_bad_first", "intact_ntap")]
    code, lines = run_cli(*paths, os.path.join(folder, "absent.gds"))
    assert code == 1
    assert lines == [
        f"{OK} tail_mirror: ptap ring on VSS",
        f"{FAIL} pair_a: no ptap ring around the group",
        f"{OK} pair_b: ptap ring on VSS",
        f"{OK} input_pair: ntap ring on VDD",
        f"guard ring FAIL {os.path.join(folder, 'absent.gds')} -: file not found",
        verdict(4, 2),
    ]


def test_cli_without_files_fails():
    code, _ = run_cli()
    assert code != 0
