import pytest

from test_cfc_ota_layout import port_labels
from test_logic import load_generator
from tayprim import devices, pattern
from tayprim.checks import guard_ring


@pytest.fixture(scope="module")
def generator():
    return load_generator("trim_dac")


@pytest.fixture(scope="module")
def written(generator, tmp_path_factory):
    path = tmp_path_factory.mktemp("trim_dac") / "trim_dac.gds"
    assert generator.main(["trim_dac.py", str(path)]) == 0
    return path


# PATTERNS

def test_every_device_has_its_units_in_its_pattern(generator):
    for name, spec in generator.GROUPS.items():
        rows = devices.group_pattern(spec)
        for device, (letter, count, _) in spec["devices"].items():
            assert sum(row.count(letter) for row in rows) == count, f"{name} {device}"
    bits = devices.group_pattern(generator.GROUPS["trim_bits"])
    assert sum(len(row) - 2 for row in bits) == 63


def test_every_bit_is_centred_on_the_array(generator):
    rows = devices.group_pattern(generator.GROUPS["trim_bits"])
    centre = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    assert rows[3][5] == "A", "bit0 on the centre cell"
    for letter, _, _ in generator.GROUPS["trim_bits"]["devices"].values():
        assert pattern.centroid(rows, letter) == pytest.approx(centre), letter


# LAYOUT

def test_ports_and_probes_are_labelled_in_the_top_cell(generator, written):
    assert sorted(port_labels(written, "trim_dac")) == sorted(generator.PORTS + generator.PROBES)


def test_every_group_passes_the_guard_ring_check(generator, written, capsys):
    assert guard_ring.main([str(written)]) == 0
    passed = [line.split()[4].rstrip(":") for line in capsys.readouterr().out.splitlines()
              if line.startswith("guard ring ok trim_dac ")]
    assert set(generator.GROUPS) <= set(passed)
