import subprocess
from pathlib import Path

import pytest

from design_decks import run_template

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "benches" / "fvc_design"
CASES = ROOT / "tests" / "cases" / "fvc_design"
TYPICAL = {"MOSCORNER": "mos_tt", "CAPCORNER": "cap_typ", "TEMPVAL": "27", "SCALEVAL": "1.0", "SEP": "_"}


def run_deck(template, netlist, folder):
    _, figures = run_template(DESIGN / f"{template}_template.cir", {**TYPICAL, "NETLIST": str(netlist)}, folder)
    return figures


# STALL DECK

def test_stall_deck_finds_the_ramp_that_changed(tmp_path):
    figures = run_deck("stall", CASES / "stall_slope.spice", tmp_path)
    # The deck's reltol of 1e-4 leaves each slope about 0.005% uncertain.
    assert figures["slope_before_v_per_us"] == pytest.approx(7.5, rel=1e-4)
    for ramp in (1, 2, 3):
        assert figures[f"slope_error_{ramp}_pct"] == pytest.approx(0.0, abs=0.008)
        assert figures[f"ibias_shift_{ramp}_mv"] == pytest.approx(0.0, abs=1e-3)
    # just past the plan's 0.05% four VD50 periods after a disturbance
    assert figures["slope_error_4_pct"] == pytest.approx(0.06, abs=0.008)
    assert figures["slope_error_4_pct"] > 0.05
    assert figures["ibias_shift_4_mv"] == pytest.approx(-20.0, abs=1e-3)


def test_stall_deck_gives_no_slope_without_c1(tmp_path):
    figures = run_deck("stall", CASES / "stall_no_c1.spice", tmp_path)
    assert not any(name.startswith("slope_") for name in figures)


# EN-RISING DECK

def test_enrise_deck_reads_the_copy_against_its_late_value(tmp_path):
    figures = run_deck("enrise", CASES / "enrise_copy.spice", tmp_path)
    assert figures["ota_final_ua"] == pytest.approx(1.0, rel=1e-5)
    assert figures["ota_error_50n_pct"] == pytest.approx(67.528, rel=1e-3)
    # just past bias_copy_ota's 10%
    assert figures["ota_error_1u_pct"] == pytest.approx(10.1, rel=1e-3)
    assert figures["ota_error_2u_pct"] == pytest.approx(1.3669, rel=1e-3)
    assert figures["ota_error_5u_pct"] == pytest.approx(0.0033882, rel=1e-2)
    assert figures["ibias_dip_mv"] == pytest.approx(200.0, abs=0.5)


def test_enrise_deck_gives_no_figure_without_the_cell(tmp_path):
    figures = run_deck("enrise", ROOT / "tests" / "cases" / "benches" / "wrong_name.sp", tmp_path)
    assert not any(name.startswith(("ota_", "ibias_")) for name in figures)


# DECK SCRIPT

def test_deck_script_refuses_a_netlist_without_fvc(tmp_path):
    result = subprocess.run(["sh", str(DESIGN / "make_decks.sh"), str(tmp_path / "run"),
                             str(ROOT / "tests" / "cases" / "benches" / "wrong_name.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "has no fvc" in result.stderr
    assert not (tmp_path / "run").exists()
