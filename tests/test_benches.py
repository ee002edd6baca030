import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(deck, stand_in, parameters, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    # Built as signoff builds a run: parameters and cells first, then the deck without its title.
    body = (ROOT / "benches" / deck).read_text().splitlines()[1:]
    header = [f"* {deck} on {stand_in}", f".include {CASES / stand_in}"]
    if parameters:
        header.insert(1, ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    run = folder / "run.sp"
    run.write_text("\n".join(header + body) + "\n")
    result = subprocess.run([ngspice, "-b", str(run)], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


TYPICAL = {"vdd": 3.3, "ibias_scale": 1.0}


# OFFSET BENCH

@pytest.mark.parametrize("stand_in, offset", [("offset_plus.sp", 2.0), ("offset_minus.sp", -2.0)])
def test_offset_keeps_its_sign_and_scale(tmp_path, stand_in, offset):
    figures = run_bench("ota_dc.sp", stand_in, TYPICAL, tmp_path)
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.001)


def test_offset_bench_sinks_ibias_out_of_the_pin(tmp_path):
    # The stand-in ties IBIAS to VDD through 1 Mohm, so 1 uA sunk out of the pin is drawn from VDD.
    figures = run_bench("ota_dc.sp", "offset_plus.sp", TYPICAL, tmp_path)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)


def test_offset_bench_gives_no_figure_without_the_cell(tmp_path):
    figures = run_bench("ota_dc.sp", "wrong_name.sp", TYPICAL, tmp_path)
    assert "offset_mv" not in figures


# GAIN BENCH

@pytest.mark.parametrize("stand_in, gain", [("stage_80db.sp", 80.0), ("stage_140db.sp", 140.0)])
def test_gain_and_gm_of_a_known_stage(tmp_path, stand_in, gain):
    figures = run_bench("ota_ac.sp", stand_in, {**TYPICAL, "vcm": 0.64, "vout": 2.3}, tmp_path)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.05)
    assert figures["gm_us"] == pytest.approx(10.0, rel=1e-3)
    assert figures["out_v"] == pytest.approx(2.3, abs=1e-3)


def test_gain_bench_reads_an_inverting_stage_as_negative_gm(tmp_path):
    figures = run_bench("ota_ac.sp", "stage_inverting.sp", {**TYPICAL, "vcm": 0.842, "vout": 1.65}, tmp_path)
    assert figures["gm_us"] == pytest.approx(-10.0, rel=1e-3)


def test_gain_bench_gives_no_figure_without_its_operating_point(tmp_path):
    figures = run_bench("ota_ac.sp", "stage_80db.sp", TYPICAL, tmp_path)
    assert "gain_db" not in figures


def test_gain_bench_gives_no_figure_without_the_cell(tmp_path):
    figures = run_bench("ota_ac.sp", "wrong_name.sp", {**TYPICAL, "vcm": 0.842, "vout": 1.65}, tmp_path)
    assert "gain_db" not in figures


# CAPACITOR BENCHES

@pytest.mark.parametrize(
    "stand_in, c1, c2, ratio",
    [
        ("caps_1000_300.sp", 1000.0, 300.0, 10 / 3),
        ("caps_300_1000.sp", 300.0, 1000.0, 0.3),
        ("caps_unit_dropped.sp", 900.0, 300.0, 3.0),
    ],
)
def test_plate_capacitances_and_their_ratio(tmp_path, stand_in, c1, c2, ratio):
    figures = run_bench("caps_ac.sp", stand_in, TYPICAL, tmp_path)
    assert figures["c1_ff"] == pytest.approx(c1, rel=1e-4)
    assert figures["c2_ff"] == pytest.approx(c2, rel=1e-4)
    assert figures["c1_c2_ratio"] == pytest.approx(ratio, rel=1e-4)


@pytest.mark.parametrize("stand_in", ["caps_1000_300.sp", "caps_300_1000.sp"])
def test_coupling_between_the_plates(tmp_path, stand_in):
    figures = run_bench("caps_ac.sp", stand_in, TYPICAL, tmp_path)
    assert figures["c12_ff"] == pytest.approx(5.0, rel=1e-4)


def test_caps_bench_gives_no_figure_without_the_cell(tmp_path):
    figures = run_bench("caps_ac.sp", "wrong_name.sp", TYPICAL, tmp_path)
    assert not {"c1_ff", "c2_ff", "c1_c2_ratio", "c12_ff"} & figures.keys()


@pytest.mark.parametrize("stand_in, capacitance", [("cint_10p.sp", 10.0), ("cint_9p.sp", 9.0)])
def test_integrating_capacitance(tmp_path, stand_in, capacitance):
    figures = run_bench("cint_ac.sp", stand_in, TYPICAL, tmp_path)
    assert figures["cint_pf"] == pytest.approx(capacitance, rel=1e-4)


def test_cint_bench_gives_no_figure_without_the_cell(tmp_path):
    figures = run_bench("cint_ac.sp", "wrong_name.sp", TYPICAL, tmp_path)
    assert "cint_pf" not in figures
