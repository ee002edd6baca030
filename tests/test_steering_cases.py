import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "cases" / "steering" / "run_cases.sh"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def netlists():
    wanted = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("trim_dac", "fvc_phases")]
    subprocess.run(["make", "-C", str(ROOT)] + [str(path.relative_to(ROOT)) for path in wanted], check=True,
                   capture_output=True)
    return wanted


def run_cases(folder, trim_dac, fvc_phases):
    result = subprocess.run([str(RUNNER), str(folder), str(trim_dac), str(fvc_phases)], capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


@pytest.fixture(scope="module")
def schematic_cases(tmp_path_factory):
    # Schematic netlists, so that the cases run before the layouts are built.
    return run_cases(tmp_path_factory.mktemp("steering"), *netlists())


def test_drawn_driver_holds_the_source_within_50_mv(schematic_cases):
    code, figures = schematic_cases
    assert code == 0
    assert figures["low_start_kick_mv"] < 50
    assert figures["low_end_kick_mv"] < 50


def test_gates_crossing_at_half_supply_kick_harder_as_a_ramp_starts(schematic_cases):
    _, figures = schematic_cases
    assert figures["mid_start_kick_mv"] > figures["low_start_kick_mv"]


def test_gates_crossing_at_half_supply_kick_harder_as_a_ramp_stops(schematic_cases):
    # With the extracted fvc_phases this case misses (miss:case:steering_mid_swing_end on signoff/pending).
    _, figures = schematic_cases
    assert figures["mid_end_kick_mv"] > figures["low_end_kick_mv"]


def test_cases_refuse_a_netlist_without_the_ramp_gate_drivers(tmp_path):
    trim_dac, fvc_phases = netlists()
    bare = tmp_path / "bare.spice"
    bare.write_text("".join(line for line in trim_dac.read_text().splitlines(keepends=True)
                            if " GATE_RAMP DRIVE_RAMP " not in line.upper()))
    code, figures = run_cases(tmp_path / "run", bare, fvc_phases)
    assert code != 0
    assert not figures


def test_cases_refuse_a_missing_netlist(tmp_path):
    code, figures = run_cases(tmp_path, tmp_path / "none.spice", tmp_path / "none.spice")
    assert code != 0
    assert not figures


def test_cases_fail_when_a_simulation_fails(tmp_path):
    # The drivers are there, so the script's own checks pass, and ngspice then finds no fvc_phases.
    trim_dac, _ = netlists()
    empty = tmp_path / "no_phases.spice"
    empty.write_text("* no fvc_phases in this file\n")
    code, figures = run_cases(tmp_path / "run", trim_dac, empty)
    assert code != 0
    assert not figures
