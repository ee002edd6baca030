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


# PHASE TIMING BENCH

PHASE_FIGURES = ("ramp_error_ns", "ramp_b_error_ns", "gap_ramp_xfer_ns", "xfer_ns", "gap_xfer_rst_ns", "rst_ns",
                 "rst_spare_ns", "watchdog_us", "charge_pc", "idd_ua")
AT_12_MHZ = {**TYPICAL, "fcmp": 12e6, "duty": 0.2}
PERIOD_NS = 1e3 / 12


@pytest.mark.parametrize(
    "stand_in, expected",
    [
        # RAMP ends after RAMP_B, XFER_B starts before XFER and ends after it, RAMP leads the next ramp
        ("phases_order_a.sp", {"ramp_error_ns": 0.10, "ramp_b_error_ns": -0.05, "gap_ramp_xfer_ns": 2.40,
                               "xfer_ns": 10.0, "gap_xfer_rst_ns": 2.70, "rst_ns": 30.0,
                               "rst_spare_ns": PERIOD_NS - 46.0, "watchdog_us": 1.1}),
        # the other order of each of the four picks
        ("phases_order_b.sp", {"ramp_error_ns": -0.05, "ramp_b_error_ns": 0.20, "gap_ramp_xfer_ns": 2.40,
                               "xfer_ns": 11.0, "gap_xfer_rst_ns": 2.50, "rst_ns": 30.0,
                               "rst_spare_ns": PERIOD_NS - 46.1, "watchdog_us": 1.2}),
        # just past each limit of the rows
        ("phases_limits_a.sp", {"ramp_error_ns": 0.31, "ramp_b_error_ns": -0.31, "gap_ramp_xfer_ns": 0.99,
                                "xfer_ns": 14.01, "gap_xfer_rst_ns": 0.99, "rst_ns": 19.99, "watchdog_us": 1.51}),
        ("phases_limits_b.sp", {"ramp_error_ns": -0.31, "ramp_b_error_ns": 0.31, "xfer_ns": 5.99,
                                "rst_spare_ns": 4.99, "watchdog_us": 0.69}),
    ],
)
def test_phase_figures_of_known_edges(tmp_path, stand_in, expected):
    figures = run_bench("fvc_phases.sp", stand_in, AT_12_MHZ, tmp_path)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.002), name


def test_phase_bench_charge_counts_every_supply_current(tmp_path):
    # The stand-in draws 1 uA of its own, and the bench's 0.5 uA of IBIAS through 1 Mohm from VDD.
    figures = run_bench("fvc_phases.sp", "phases_order_a.sp", AT_12_MHZ, tmp_path)
    assert figures["idd_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["charge_pc"] == pytest.approx(1.5e-6 * 2 / 12e6 * 1e12, rel=1e-3)


@pytest.mark.parametrize("fcmp, duty", [(6e6, 0.2), (6e6, 0.8), (12e6, 0.8)])
def test_watchdog_counts_from_the_last_edge_of_each_stop(tmp_path, fcmp, duty):
    figures = run_bench("fvc_phases.sp", "phases_order_b.sp", {**TYPICAL, "fcmp": fcmp, "duty": duty}, tmp_path)
    assert figures["watchdog_us"] == pytest.approx(1.2, abs=1e-5)
    assert figures["rst_spare_ns"] == pytest.approx(1e3 / (fcmp / 1e6) - 46.1, abs=0.002)


def test_phase_bench_gives_no_transfer_figures_without_a_transfer(tmp_path):
    figures = run_bench("fvc_phases.sp", "phases_no_transfer.sp", AT_12_MHZ, tmp_path)
    assert not {"gap_ramp_xfer_ns", "xfer_ns", "gap_xfer_rst_ns"} & figures.keys()


def test_phase_bench_gives_no_watchdog_time_when_it_never_fires(tmp_path):
    figures = run_bench("fvc_phases.sp", "phases_no_watchdog.sp", AT_12_MHZ, tmp_path)
    assert "watchdog_us" not in figures


def test_phase_bench_gives_no_figure_without_the_cell(tmp_path):
    figures = run_bench("fvc_phases.sp", "wrong_name.sp", AT_12_MHZ, tmp_path)
    assert not set(PHASE_FIGURES) & figures.keys()


# TRIM DAC BENCH

TRIM_STEPS = ("irp_code0_ua", "irp_code32_ua", "irp_code63_ua", "lsb_na", "dnl_least_lsb", "dnl_greatest_lsb",
              "carry_step_lsb", "code_8ua")
AT_LOW_BIAS = {**TYPICAL, "ibias_scale": 0.95}


def test_trim_figures_of_a_linear_source(tmp_path):
    figures = run_bench("trim_dac.sp", "trim_linear.sp", TYPICAL, tmp_path)
    expected = {"irp_code0_ua": 6.0, "irp_code32_ua": 8.0, "irp_code63_ua": 9.9375, "lsb_na": 62.5,
                "dnl_least_lsb": 1.0, "dnl_greatest_lsb": 1.0, "carry_step_lsb": 1.0, "code_8ua": 32,
                "copy_phases_ratio": 1.0, "copy_ota_ratio": 1.0, "output_change_pct": 0.0, "idd_off_ua": 0.0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


@pytest.mark.parametrize("stand_in", ["trim_steps_a.sp", "trim_steps_b.sp"])
def test_trim_steps_just_past_both_limits_in_either_order(tmp_path, stand_in):
    figures = run_bench("trim_dac.sp", stand_in, TYPICAL, tmp_path)
    assert figures["dnl_least_lsb"] == pytest.approx(0.49, abs=1e-3)
    assert figures["dnl_greatest_lsb"] == pytest.approx(1.51, abs=1e-3)


def test_trim_carry_step_is_the_step_into_code_32(tmp_path):
    figures = run_bench("trim_dac.sp", "trim_carry.sp", TYPICAL, tmp_path)
    assert figures["carry_step_lsb"] == pytest.approx(0.7, abs=1e-3)
    assert figures["dnl_greatest_lsb"] == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("stand_in, code", [("trim_nearest_above.sp", 32), ("trim_nearest_below.sp", 31)])
def test_trim_code_nearest_8_ua_on_either_side(tmp_path, stand_in, code):
    figures = run_bench("trim_dac.sp", stand_in, TYPICAL, tmp_path)
    assert figures["code_8ua"] == code


@pytest.mark.parametrize("stand_in", ["trim_output_a.sp", "trim_output_b.sp"])
def test_trim_output_change_takes_the_worse_end_in_either_order(tmp_path, stand_in):
    figures = run_bench("trim_dac.sp", stand_in, TYPICAL, tmp_path)
    assert figures["output_change_pct"] == pytest.approx(0.101, abs=1e-4)


def test_trim_copies_and_en_low_current_just_past_their_limits(tmp_path):
    # The copies follow the reference, so a scaled IBIAS leaves their ratios alone.
    figures = run_bench("trim_dac.sp", "trim_copies.sp", AT_LOW_BIAS, tmp_path)
    assert figures["copy_phases_ratio"] == pytest.approx(0.89, abs=1e-4)
    assert figures["copy_ota_ratio"] == pytest.approx(1.11, abs=1e-4)
    assert figures["idd_off_ua"] == pytest.approx(0.11, abs=1e-5)


@pytest.mark.parametrize("stand_in", ["trim_reversed_first.sp", "trim_reversed_later.sp"])
def test_trim_bench_gives_no_steps_for_a_reversed_current(tmp_path, stand_in):
    figures = run_bench("trim_dac.sp", stand_in, TYPICAL, tmp_path)
    assert not set(TRIM_STEPS) & figures.keys()


def test_trim_bench_gives_no_figure_without_the_cell(tmp_path):
    figures = run_bench("trim_dac.sp", "wrong_name.sp", TYPICAL, tmp_path)
    assert not figures


# STEERING BENCH

@pytest.mark.parametrize("stand_in", ["steering_a.sp", "steering_b.sp"])
def test_steering_kicks_take_the_worse_crossing_and_either_sense(tmp_path, stand_in):
    figures = run_bench("trim_steering.sp", stand_in, TYPICAL, tmp_path)
    assert figures["start_kick_mv"] == pytest.approx(51.0, abs=0.01)
    assert figures["end_kick_mv"] == pytest.approx(40.0, abs=0.01)


def test_steering_bench_gives_no_figure_without_the_cells(tmp_path):
    figures = run_bench("trim_steering.sp", "wrong_name.sp", TYPICAL, tmp_path)
    assert not figures


# WATCHDOG BENCH

@pytest.mark.parametrize("stand_in, high, low", [("watchdog_limits_a.sp", 2.01, 1.50),
                                                 ("watchdog_limits_b.sp", 1.50, 2.01)])
def test_watchdog_force_takes_the_later_stop_in_either_order(tmp_path, stand_in, high, low):
    figures = run_bench("fvc_watchdog.sp", stand_in, TYPICAL, tmp_path)
    assert figures["force_high_us"] == pytest.approx(high, abs=0.005)
    assert figures["force_low_us"] == pytest.approx(low, abs=0.005)
    assert figures["force_us"] == pytest.approx(2.01, abs=0.005)


@pytest.mark.parametrize(
    "stand_in, drops, currents",
    [
        # mid-transfer worse for VPK, mid-reset worse for current
        ("watchdog_limits_a.sp", (50.5, 20.0), (0.05, 0.101)),
        # the reverse
        ("watchdog_limits_b.sp", (20.0, 50.5), (0.101, 0.05)),
    ],
)
def test_watchdog_en_figures_take_the_worse_fall_in_either_order(tmp_path, stand_in, drops, currents):
    figures = run_bench("fvc_watchdog.sp", stand_in, TYPICAL, tmp_path)
    assert figures["vpk_drop_xfer_mv"] == pytest.approx(drops[0], abs=0.01)
    assert figures["vpk_drop_rst_mv"] == pytest.approx(drops[1], abs=0.01)
    assert figures["vpk_drop_mv"] == pytest.approx(50.5, abs=0.01)
    assert figures["idd_off_xfer_ua"] == pytest.approx(currents[0], abs=1e-4)
    assert figures["idd_off_rst_ua"] == pytest.approx(currents[1], abs=1e-4)
    assert figures["idd_off_ua"] == pytest.approx(0.101, abs=1e-4)


@pytest.mark.parametrize(
    "stand_in, forced",
    [
        ("watchdog_flag.sp", 1),
        # WATCHDOG held low throughout
        ("watchdog_limits_a.sp", 0),
    ],
)
def test_watchdog_flag_at_2_mhz(tmp_path, stand_in, forced):
    figures = run_bench("fvc_watchdog.sp", stand_in, TYPICAL, tmp_path)
    assert figures["forced_2mhz"] == forced


def test_watchdog_bench_gives_no_figure_without_the_cell(tmp_path):
    figures = run_bench("fvc_watchdog.sp", "wrong_name.sp", TYPICAL, tmp_path)
    assert not {"force_us", "vpk_drop_mv", "idd_off_ua", "forced_2mhz"} & figures.keys()


@pytest.mark.parametrize("stand_in", ["watchdog_never_forced.sp", "watchdog_forced_high_only.sp"])
def test_watchdog_bench_gives_no_force_time_when_vpk_is_not_forced(tmp_path, stand_in):
    figures = run_bench("fvc_watchdog.sp", stand_in, TYPICAL, tmp_path)
    assert "force_us" not in figures


def test_watchdog_bench_gives_no_en_figures_without_a_transfer(tmp_path):
    figures = run_bench("fvc_watchdog.sp", "watchdog_no_transfer.sp", TYPICAL, tmp_path)
    assert not {"vpk_drop_mv", "idd_off_ua"} & figures.keys()


# TRANSFER BENCH

TRANSFER_FIGURES = {"code", "code_margin", "vpk_9p5mhz_v", "vpk_error_pct", "vpk_error_signed_pct"}


def error_pct(estimate, code):
    # VPK at a code against the target, for a stand-in whose target sits at estimate: IRP = 6 uA + 62.5 nA x code.
    return ((6e-6 + 62.5e-9 * code) / (6e-6 + 62.5e-9 * estimate) - 1) * 100


@pytest.mark.parametrize("stand_in, estimate, code", [("transfer_below_code.sp", 39.9, 40),
                                                      ("transfer_above_code.sp", 40.1, 40),
                                                      ("transfer_past_half.sp", 40.6, 41)])
def test_transfer_code_is_the_nearer_of_the_pair(tmp_path, stand_in, estimate, code):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert figures["code_estimate"] == pytest.approx(estimate, abs=0.001)
    assert figures["code"] == code
    assert figures["error_9p5mhz_pct"] == pytest.approx(error_pct(estimate, code), abs=1e-4)
    assert figures["vpk_9p5mhz_v"] == pytest.approx(0.842105 * (1 + error_pct(estimate, code) / 100), abs=1e-6)


@pytest.mark.parametrize("stand_in, code", [("transfer_below_range.sp", 0), ("transfer_above_range.sp", 63)])
def test_transfer_code_at_either_end_has_no_margin(tmp_path, stand_in, code):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert figures["code"] == code
    assert figures["code_margin"] == 0


@pytest.mark.parametrize("stand_in, code, margin", [("transfer_margin_7_low.sp", 7, 7),
                                                    ("transfer_margin_8_low.sp", 8, 8),
                                                    ("transfer_margin_8_high.sp", 55, 8),
                                                    ("transfer_margin_7_high.sp", 56, 7)])
def test_transfer_margin_counts_from_the_nearer_end(tmp_path, stand_in, code, margin):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert figures["code"] == code
    assert figures["code_margin"] == margin


@pytest.mark.parametrize(
    "stand_in, errors, worst",
    [
        ("transfer_worst_12mhz.sp", (2.0, 0.0, -3.01), -3.01),
        ("transfer_worst_6mhz.sp", (3.01, 0.0, -2.0), 3.01),
        # code 32 for a target at 32.45, then 0.2% and 0.3% up at 6 and 12 MHz
        ("transfer_worst_9p5mhz.sp", (-0.1510, -0.3503, -0.0514), -0.3503),
    ],
)
def test_transfer_error_takes_the_worst_frequency_with_its_sign(tmp_path, stand_in, errors, worst):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert figures["code"] == 32
    assert figures["error_6mhz_pct"] == pytest.approx(errors[0], abs=1e-3)
    assert figures["error_9p5mhz_pct"] == pytest.approx(errors[1], abs=1e-3)
    assert figures["error_12mhz_pct"] == pytest.approx(errors[2], abs=1e-3)
    assert figures["vpk_error_signed_pct"] == pytest.approx(worst, abs=1e-3)
    assert figures["vpk_error_pct"] == pytest.approx(abs(worst), abs=1e-3)


@pytest.mark.parametrize("stand_in", ["transfer_unsettled_pair.sp", "transfer_unsettled_low.sp",
                                      "transfer_unsettled_high.sp"])
def test_transfer_gives_no_code_when_either_of_the_pair_has_not_settled(tmp_path, stand_in):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert figures["settle_code_pct"] == pytest.approx(0.051, abs=0.0005)
    assert not TRANSFER_FIGURES & figures.keys()


def test_transfer_gives_the_code_when_the_pair_has_settled(tmp_path):
    figures = run_bench("fvc_transfer.sp", "transfer_settled_pair.sp", TYPICAL, tmp_path)
    assert figures["settle_code_pct"] == pytest.approx(0.049, abs=0.0005)
    assert figures["code"] == 32
    assert figures["vpk_error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("stand_in, settles", [("transfer_unsettled_6mhz.sp", (0.051, 0.0)),
                                               ("transfer_unsettled_12mhz.sp", (0.0, 0.051))])
def test_transfer_gives_no_error_when_6_or_12_mhz_has_not_settled(tmp_path, stand_in, settles):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert figures["code"] == 32
    assert figures["settle_6mhz_pct"] == pytest.approx(settles[0], abs=0.0005)
    assert figures["settle_12mhz_pct"] == pytest.approx(settles[1], abs=0.0005)
    assert not {"vpk_error_pct", "vpk_error_signed_pct", "vpk_6mhz_v", "vpk_12mhz_v"} & figures.keys()


def test_transfer_search_finds_the_code_before_its_runs_settle(tmp_path):
    figures = run_bench("fvc_transfer.sp", "transfer_slow_search.sp", TYPICAL, tmp_path)
    assert figures["code_estimate"] == pytest.approx(44.3, abs=0.01)
    assert figures["code"] == 44


def test_transfer_pair_moves_to_the_target(tmp_path):
    figures = run_bench("fvc_transfer.sp", "transfer_bowed.sp", TYPICAL, tmp_path)
    assert figures["code_estimate"] == pytest.approx(22.99, abs=0.01)
    assert figures["code"] == 24


@pytest.mark.parametrize("stand_in", ["transfer_bowed_far.sp", "transfer_falling.sp"])
def test_transfer_gives_no_code_without_a_crossing_near_the_search(tmp_path, stand_in):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert not TRANSFER_FIGURES & figures.keys()


@pytest.mark.parametrize("stand_in", ["transfer_no_ramp.sp", "wrong_name.sp"])
def test_transfer_gives_no_figure_without_a_working_cell(tmp_path, stand_in):
    figures = run_bench("fvc_transfer.sp", stand_in, TYPICAL, tmp_path)
    assert not TRANSFER_FIGURES & figures.keys()
    assert "settle_code_pct" not in figures
