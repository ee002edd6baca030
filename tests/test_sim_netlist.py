import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tayprim.sim_netlist import NetlistError, simulation_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sim_netlist"


def merged(name="parallel.spice"):
    text, counts = simulation_netlist((CASES / name).read_text())
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            devices[words[0]] = words
    return text, counts, devices


def copies(words):
    found = [word for word in words if word.startswith("m=")]
    return int(found[0][2:]) if found else 1


# MERGING

def test_identical_copies_merge_into_one_device():
    _, _, devices = merged()
    assert "Xsame1" in devices
    assert "Xsame2" not in devices and "Xsame3" not in devices
    # three copies and the symmetric swapped one
    assert copies(devices["Xsame1"]) == 4


@pytest.mark.parametrize("name", ["Xdrain", "Xgate", "Xsource", "Xbulk", "Xwidth", "Xlength", "Xfingers", "Xarea",
                                  "Xlayout", "Xmodel"])
def test_a_copy_that_differs_in_one_thing_stays_apart(name):
    _, _, devices = merged()
    assert name in devices
    assert copies(devices[name]) == 1


def test_swapped_source_and_drain_merge_only_when_symmetric():
    _, _, devices = merged()
    assert "Xswapped" not in devices
    assert "Xuneven" in devices and "Xuneven_swapped" in devices
    assert copies(devices["Xuneven"]) == 1 and copies(devices["Xuneven_swapped"]) == 1
    assert "Xperimeter" in devices and "Xperimeter_swapped" in devices


def test_copies_that_carry_m_add_up():
    _, _, devices = merged()
    assert "Xcarried2" not in devices
    assert copies(devices["Xcarried1"]) == 5
    assert sum(word.startswith("m=") for word in devices["Xcarried1"]) == 1


def test_a_device_on_one_net_is_dropped_and_one_with_its_gate_apart_is_kept():
    _, counts, devices = merged()
    assert "Xdummy" not in devices
    assert "Xtied" in devices
    assert counts == (22, 17, 1)


def test_capacitors_and_other_lines_are_kept_as_they_are():
    source = (CASES / "parallel.spice").read_text().splitlines()
    text, _, _ = merged()
    kept = [line for line in source if not line.startswith("X") or "cap_cmim" in line]
    assert [line for line in text.splitlines() if line in kept] == kept
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert len(capacitors) == 3
    assert sum(float(words[3]) for words in capacitors) == pytest.approx(4.825e-15, rel=1e-12)
    assert sum("cap_cmim" in line for line in text.splitlines()) == 2


def test_continuation_lines_are_read_as_one_device():
    text = (".subckt split A Y VSS\nX1 Y A VSS VSS sg13_hv_nmos w=1u\n+ l=0.45u\n"
            "X2 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends split\n")
    result, counts = simulation_netlist(text)
    assert counts == (2, 1, 0)
    assert "X1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u m=2" in result


# BAD INPUT

@pytest.mark.parametrize("name", ["garbled_device.spice", "garbled_parameter.spice", "no_mos.spice"])
def test_a_garbled_or_empty_netlist_fails(name):
    with pytest.raises(NetlistError):
        simulation_netlist((CASES / name).read_text())


@pytest.mark.parametrize("count", ["1.5", "0", "2k"])
def test_a_copy_count_that_is_not_a_whole_number_fails(count):
    with pytest.raises(NetlistError):
        simulation_netlist(f"X1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u m={count}\n")


def run_command(arguments):
    return subprocess.run([sys.executable, "-m", "tayprim.sim_netlist", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_the_command_fails_on_a_missing_file_and_writes_nothing(tmp_path):
    result = run_command([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_the_command_fails_on_a_garbled_device_and_writes_nothing(tmp_path):
    result = run_command([str(CASES / "garbled_device.spice"), str(tmp_path / "out.spice")])
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert not (tmp_path / "out.spice").exists()


# SIMULATION

def test_the_merged_cell_draws_the_same_current(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    source = (CASES / "parallel.spice").read_text()
    # the lv model is left out of this deck
    source = "\n".join(line for line in source.splitlines() if "sg13_lv_nmos" not in line) + "\n"
    (tmp_path / "original.spice").write_text(source.replace(".subckt parallel", ".subckt original")
                                             .replace(".ends parallel", ".ends original"))
    text, _ = simulation_netlist(source)
    (tmp_path / "merged.spice").write_text(text.replace(".subckt parallel", ".subckt merged")
                                           .replace(".ends parallel", ".ends merged"))
    (tmp_path / "deck.cir").write_text(f"""* original cell against the merged one
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.include original.spice
.include merged.spice
vdd1 vdd1 0 3.3
vdd2 vdd2 0 3.3
va a 0 1.2
vother other 0 0.6
ry1 y1 vdd1 20k
ry2 y2 vdd2 20k
x1 vdd1 0 a y1 other original
x2 vdd2 0 a y2 other merged
.control
op
print v(y1) v(y2) i(vdd1) i(vdd2)
.endc
.end
""")
    shutil.copy(models.parent / ".spiceinit", tmp_path)
    result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    assert set(values) == {"v(y1)", "v(y2)", "i(vdd1)", "i(vdd2)"}, result.stdout + result.stderr
    assert 0.05 < values["v(y1)"] < 3.25
    assert values["v(y2)"] == pytest.approx(values["v(y1)"], rel=1e-6)
    assert values["i(vdd2)"] == pytest.approx(values["i(vdd1)"], rel=1e-6)
