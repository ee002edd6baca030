import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from design_decks import run_template

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "benches" / "transfer_design"
CASES = ROOT / "tests" / "cases" / "transfer_design"
TYPICAL = {"MOSCORNER": "mos_tt", "CAPCORNER": "cap_typ", "TEMPVAL": "27", "SCALEVAL": "1.0", "SEP": "_",
           "FREQVAL": "12e6", "CODEVAL": "46"}
PERIOD_NS = 1e3 / 12

spec = importlib.util.spec_from_file_location("transfer_budget", DESIGN / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def run_deck(template, netlist, folder):
    if template == "junction":
        text = netlist.read_text()
        netlist = folder / "fvc_c1.spice"
        netlist.write_text(re.sub(r"^(\.subckt fvc .*)$", r"\1 C1", text, flags=re.M | re.I))
    return run_template(DESIGN / f"{template}_template.cir", {**TYPICAL, "NETLIST": str(netlist)}, folder)


# PERIOD DECK

def stand_in_c1_mv(ns):
    """converter.spice's C1 at ns after a ramp's VCMP edge, up to its peak."""
    return -10.1 + 8.6 * min(max(ns - 5.5, 0), PERIOD_NS - 3.5) - 20 * min(max((ns - 5.5) / 34.5, 0), 1)


def test_period_deck_reads_the_last_period(tmp_path):
    _, figures = run_deck("period", CASES / "converter.spice", tmp_path)
    swing_mv = 8.6 * (PERIOD_NS - 3.5) - 20
    # RAMP is half way up 3 ns after the edge and 0.5 ns short of T long
    width_ns = PERIOD_NS - 0.5
    quarter, three_quarters = 3 + width_ns / 4, 3 + 3 * width_ns / 4
    middle_slope = (stand_in_c1_mv(three_quarters) - stand_in_c1_mv(quarter)) / (three_quarters - quarter)
    assert figures["trim_code"] == 46
    assert figures["frequency_mhz"] == 12
    assert figures["c1_start_mv"] == pytest.approx(-10.1, abs=1e-3)
    assert figures["c1_swing_mv"] == pytest.approx(swing_mv, abs=1e-3)
    assert figures["slope_v_per_us"] == pytest.approx(middle_slope, rel=1e-5)
    assert figures["late_slope_v_per_us"] == pytest.approx(8.6, rel=1e-5)
    # meas keeps seven digits of each edge time, 1 ps at 4 us
    assert figures["ramp_width_ns"] == pytest.approx(width_ns, abs=2e-3)
    assert figures["ramp_skew_ns"] == pytest.approx(-0.5, abs=2e-3)
    assert figures["ramp_length_ns"] == pytest.approx(swing_mv / middle_slope, abs=2e-3)
    assert figures["crossing_loss_mv"] == pytest.approx(middle_slope * PERIOD_NS - swing_mv, abs=0.01)
    assert figures["late_loss_mv"] == pytest.approx(8.6 * 3.5 + 20, abs=0.01)
    assert figures["c1_peak_v"] == pytest.approx((swing_mv - 10.1) / 1000, abs=1e-6)
    assert figures["transfer_loss_mv"] == pytest.approx(-26.2, abs=1e-3)
    assert figures["mean_offset_mv"] == pytest.approx(-4.8, abs=0.01)
    assert figures["vpk_mean_v"] == pytest.approx((swing_mv - 10.1 - 26.2 - 4.8) / 1000, abs=1e-5)
    assert figures["ibias_mean_v"] == pytest.approx(2.4536, abs=1e-5)
    # just past the plan's 0.05% between the last two periods
    assert figures["settle_pct"] == pytest.approx(0.06, abs=1e-4)
    assert figures["settle_pct"] > 0.05
    assert figures["peak_settle_pct"] == pytest.approx(0.0, abs=1e-4)


def test_period_deck_gives_no_reading_without_c1(tmp_path):
    _, figures = run_deck("period", CASES / "no_c1.spice", tmp_path)
    assert figures
    assert not any(name.startswith(("c1_", "crossing", "late", "ramp_length", "transfer")) for name in figures)


# JUNCTION DECK

def test_junction_deck_averages_c1_over_each_ramp(tmp_path):
    code, figures = run_deck("junction", CASES / "junction.spice", tmp_path)
    assert code == 0
    for name, volts in (("0v", 0), ("0v333", 1 / 3), ("0v667", 2 / 3), ("0v842", 8 / 9.5), ("1v000", 1),
                        ("1v333", 4 / 3)):
        assert figures[f"c1_{name}_ff"] == pytest.approx(1000 + 6 * volts, abs=1e-3)
    assert figures["ramp_12mhz_ff"] == pytest.approx(1002.0, abs=1e-3)
    assert figures["ramp_9p5mhz_ff"] == pytest.approx(1002.52632, abs=1e-3)
    assert figures["ramp_6mhz_ff"] == pytest.approx(1004.0, abs=1e-3)
    assert figures["junction_6mhz_pct"] == pytest.approx(-0.146781, abs=1e-5)
    assert figures["junction_12mhz_pct"] == pytest.approx(0.052527, abs=1e-5)


def test_junction_deck_refuses_a_garbled_netlist(tmp_path):
    code, figures = run_deck("junction", CASES / "garbled.spice", tmp_path)
    assert code != 0
    assert not figures


# BUDGET

# a run whose fixed parts are 2 mV at the reset, 4 mV at the crossings less 0.1 ns of skew and 6 mV at the
# transfer
RUN = {"trim_code": 46, "c1_start_mv": -2.0, "slope_v_per_us": 8.0, "ramp_skew_ns": -0.1, "crossing_loss_mv": 4.8,
       "c1_peak_v": 0.8, "transfer_loss_mv": -5.0, "mean_offset_mv": -1.0, "ibias_mean_v": 2.45,
       "settle_pct": 0.01, "peak_settle_pct": 0.01}
TABLE = """| Row | Limit | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| trim_output_change, % | at most 0.1 | 0.0021 | 0.0023 | 0.0021 | 0.0024 | 0.0020 |
"""


def write_run(folder, corner, mhz, junction=(0.0, 0.0), **changes):
    values = {**RUN, "frequency_mhz": mhz, **changes}
    # VPK is C1's start, its swing, the transfer's loss and the mean's offset
    values["vpk_mean_v"] = (values["c1_start_mv"] - values["crossing_loss_mv"] + values["transfer_loss_mv"]
                            + values["mean_offset_mv"]) / 1000 + values["slope_v_per_us"] / mhz
    name = f"period_{corner}_{budget.tag(mhz)}.log"
    (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    (folder / f"junction_{corner}.log").write_text(f"junction_6mhz_pct = {junction[0]}\n"
                                                   f"junction_12mhz_pct = {junction[1]}\n")
    return values["vpk_mean_v"]


def read(folder):
    (folder / "trim_dac.md").write_text(TABLE)
    lines, notes = budget.budget(folder, folder / "trim_dac.md")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}, notes


def test_budget_converts_each_fixed_part(tmp_path):
    vpk = {mhz: write_run(tmp_path, "tt", mhz, junction=(-0.2, 0.1)) for mhz in (6, 9.5)}
    # 1% more slope and 0.4 mV less loss at the transfer at 12 MHz
    vpk[12] = write_run(tmp_path, "tt", 12, junction=(-0.2, 0.1), slope_v_per_us=8.08, transfer_loss_mv=-4.6)
    figures, notes = read(tmp_path)
    for name, value in (("reset", 2.0), ("skew", 0.8), ("steering", 4.0), ("transfer", 6.0), ("total", 12.8)):
        assert figures[f"tt_6mhz_{name}_mv"] == pytest.approx(value)
    assert figures["tt_12mhz_skew_mv"] == pytest.approx(0.808)
    assert figures["tt_12mhz_steering_mv"] == pytest.approx(4.8 - 0.808)
    assert figures["tt_12mhz_transfer_mv"] == pytest.approx(5.6)
    # 0.4375 b per volt at 6 MHz and -0.3125 b per volt at 12 MHz, in %
    assert figures["tt_6mhz_reset_pct"] == pytest.approx(43.75 * 0.002)
    assert figures["tt_6mhz_skew_pct"] == pytest.approx(43.75 * 0.0008)
    assert figures["tt_6mhz_steering_pct"] == pytest.approx(43.75 * 0.004)
    assert figures["tt_12mhz_transfer_pct"] == pytest.approx(-31.25 * 0.0056)
    assert figures["tt_6mhz_junction_pct"] == -0.2
    assert figures["tt_12mhz_junction_pct"] == 0.1
    assert figures["tt_6mhz_output_resistance_pct"] == pytest.approx(0.0021 / 1.5 * (4 / 3 - 8 / 9.5) / 2)
    assert figures["tt_12mhz_output_resistance_pct"] == pytest.approx(0.0021 / 1.5 * (8 / 9.5 - 2 / 3) / 2)
    assert figures["tt_6mhz_trim_step_pct"] == pytest.approx(0.5 * 0.0625 / 8.875 * 100)
    parts = ("reset", "skew", "steering", "transfer", "junction")
    assert figures["tt_6mhz_signed_pct"] == pytest.approx(sum(figures[f"tt_6mhz_{part}_pct"] for part in parts))
    assert figures["tt_6mhz_total_pct"] == pytest.approx(
        sum(abs(figures[f"tt_6mhz_{part}_pct"]) for part in (*parts, "output_resistance", "trim_step")))
    # against the 9.5 MHz run each part's change counts, and at 12 MHz the slope's too
    assert figures["tt_6mhz_measured_pct"] == pytest.approx((vpk[6] * 6 / (vpk[9.5] * 9.5) - 1) * 100)
    assert figures["tt_12mhz_measured_pct"] == pytest.approx((vpk[12] * 12 / (vpk[9.5] * 9.5) - 1) * 100)
    assert figures["tt_6mhz_reset_exact_pct"] == pytest.approx(0.2 * (1 - 6 / 9.5) / vpk[9.5])
    assert figures["tt_12mhz_transfer_exact_pct"] == pytest.approx(0.1 * (6 - 5.6 * 12 / 9.5) / vpk[9.5])
    assert figures["tt_6mhz_slope_pct"] == 0
    assert figures["tt_12mhz_slope_pct"] == pytest.approx(8 / (9.5 * vpk[9.5]))
    for mhz in ("6mhz", "12mhz"):
        split = sum(figures[f"tt_{mhz}_{part}_exact_pct"] for part in ("reset", "skew", "steering", "transfer"))
        assert split + figures[f"tt_{mhz}_slope_pct"] == pytest.approx(figures[f"tt_{mhz}_measured_pct"],
                                                                        abs=1e-5)
    assert figures["tt_9p5mhz_settle_pct"] == 0.01
    assert not any(note.startswith(("over budget", "not settled")) for note in notes)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_budget_picks_the_worst_in_either_order(tmp_path, order):
    worse, better = order
    for mhz in (6, 12):
        write_run(tmp_path, worse, mhz, c1_start_mv=-1.9)
        write_run(tmp_path, better, mhz, c1_start_mv=-1.8)
    figures, notes = read(tmp_path)
    assert figures["worst_reset_pct"] == pytest.approx(43.75 * 0.0019)
    assert f"worst reset: {worse} 6 MHz" in notes


def test_budget_marks_parts_just_past_their_lines(tmp_path):
    write_run(tmp_path, "tt", 6, junction=(0.601, 0.0), c1_start_mv=-2.01)
    write_run(tmp_path, "ss_hot", 6, junction=(0.599, 0.0), c1_start_mv=-2.0)
    _, notes = read(tmp_path)
    over = [note for note in notes if note.startswith("over budget")]
    assert over == ["over budget: tt 6 MHz fixed reset 2.01 mV against 2 mV",
                    "over budget: tt 6 MHz junction +0.601 % against 0.6 %"]


def test_budget_marks_a_run_just_past_the_settle_limit(tmp_path):
    write_run(tmp_path, "tt", 6, settle_pct=0.051)
    write_run(tmp_path, "tt", 12, settle_pct=0.05, peak_settle_pct=0.0501)
    _, notes = read(tmp_path)
    assert [note for note in notes if note.startswith("not settled")] == [
        "not settled: tt 6 MHz settle_pct 0.051 over 0.05", "not settled: tt 12 MHz peak_settle_pct 0.0501 over 0.05"]


@pytest.mark.parametrize("spoil", ["missing junction", "garbled", "not a number", "missing figure", "no row"])
def test_budget_fails_on_what_it_cannot_read(tmp_path, spoil):
    write_run(tmp_path, "tt", 6)
    log = tmp_path / "period_tt_6mhz.log"
    if spoil == "missing junction":
        (tmp_path / "junction_tt.log").unlink()
    if spoil == "garbled":
        log.write_text(log.read_text().replace("c1_start_mv = -2.0", "c1_start_mv = -2.0.1"))
    if spoil == "not a number":
        log.write_text(log.read_text().replace("c1_start_mv = -2.0", "c1_start_mv = nan"))
    if spoil == "missing figure":
        log.write_text(log.read_text().replace("c1_start_mv = -2.0\n", ""))
    (tmp_path / "trim_dac.md").write_text(TABLE.replace("trim_output_change", "trim_other") if spoil == "no row"
                                          else TABLE)
    assert budget.main(["budget.py", str(tmp_path), str(tmp_path / "trim_dac.md")]) == 1


def test_budget_reads_trim_dac_sign_off_table():
    change = budget.output_change(budget.TRIM_DOC)
    assert set(change) == set(budget.CORNERS)
    assert all(0 < value < 0.1 for value in change.values())


# DECK SCRIPT

def test_deck_script_refuses_a_missing_netlist(tmp_path):
    result = subprocess.run(["sh", str(DESIGN / "make_decks.sh"), str(tmp_path / "run"),
                             str(tmp_path / "absent.spice"), "tt=46"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "run").exists()


def test_deck_script_fails_on_a_garbled_netlist(tmp_path):
    environment = dict(os.environ, FREQUENCIES="12")
    result = subprocess.run(["sh", str(DESIGN / "make_decks.sh"), str(tmp_path / "run"),
                             str(CASES / "garbled.spice"), "tt=46"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "period_tt_12mhz: ngspice exit" in result.stderr
    assert not (tmp_path / "run" / "budget.log").exists()


@pytest.mark.parametrize("pair", ["typical=46", "tt=64", "tt="])
def test_deck_script_refuses_a_bad_corner_or_code(tmp_path, pair):
    result = subprocess.run(["sh", str(DESIGN / "make_decks.sh"), str(tmp_path / "run"),
                             str(CASES / "converter.spice"), pair], capture_output=True, text=True)
    assert result.returncode == 2
    assert not (tmp_path / "run").exists()
