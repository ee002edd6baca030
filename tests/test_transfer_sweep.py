import shutil
import subprocess
from pathlib import Path

import pytest

from tayprim import transfer_sweep

ROOT = Path(__file__).resolve().parents[1]
STAND_INS = ROOT / "tests" / "cases" / "benches"


def sweep_lines(errors, settles=None):
    settles = settles or {}
    lines = []
    for mhz in transfer_sweep.FREQUENCIES_MHZ:
        vpk = 8e-6 / (1e-12 * mhz * 1e6) * (1 + errors.get(mhz, 0.0) / 100)
        lines.append(f"sweep {mhz * 1e6:g} Hz: VPK {vpk:g} V error {errors.get(mhz, 0.0):g} % last two periods"
                     f" {settles.get(mhz, 0.01):g} % apart")
    return lines


def write_log(folder, corner, lines):
    log = folder / corner / "spec" / "fvc_transfer" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(["Circuit: * run", *lines, "code_estimate = 4.520000e+01"]) + "\n")


def run(folder, corners):
    table = folder / "sweep.md"
    plot = folder / "sweep.svg"
    code = transfer_sweep.main([str(folder), *corners, "--table", str(table), "--plot", str(plot)])
    return code, table, plot


def test_worst_error_in_either_order(tmp_path):
    write_log(tmp_path, "tt", sweep_lines({6.0: 1.2, 12.0: -0.8}) + ["code = 4.500000e+01"])
    write_log(tmp_path, "ss_hot", sweep_lines({6.0: 0.8, 12.0: -1.2}) + ["code = 6.300000e+01"])
    code, table, plot = run(tmp_path, ["tt", "ss_hot"])
    assert code == 0
    text = table.read_text()
    assert "| worst | +1.200 at 6 | -1.200 at 12 |" in text
    assert "| code | 45 | 63 |" in text
    assert "| 6 | +1.200 | +0.800 |" in text
    assert plot.read_text().count("<polyline") == 2


def test_a_corner_without_a_code_shows_its_estimate(tmp_path):
    write_log(tmp_path, "tt", sweep_lines({}))
    code, table, _ = run(tmp_path, ["tt"])
    assert code == 0
    assert "| code | none, estimate 45.20 |" in table.read_text()


def test_star_marks_a_run_just_past_the_settle_limit(tmp_path):
    write_log(tmp_path, "tt", sweep_lines({7.0: 0.5, 8.0: 0.6}, {7.0: 0.051, 8.0: 0.05}))
    code, table, _ = run(tmp_path, ["tt"])
    assert code == 0
    text = table.read_text()
    assert "| 7 | +0.500* |" in text
    assert "| 8 | +0.600 |" in text


@pytest.mark.parametrize(
    "change",
    [
        lambda lines: lines[:-1],
        lambda lines: lines + [lines[0]],
        lambda lines: [lines[0].replace(" error", " err")] + lines[1:],
        lambda lines: [lines[0].replace("VPK 1.33333", "VPK one")] + lines[1:],
    ],
    ids=["a frequency missing", "a frequency twice", "a garbled line", "a word for a number"],
)
def test_a_broken_log_fails_and_writes_nothing(tmp_path, change):
    write_log(tmp_path, "tt", change(sweep_lines({})))
    code, table, plot = run(tmp_path, ["tt"])
    assert code == 1
    assert not table.exists() and not plot.exists()


def test_a_missing_corner_fails(tmp_path):
    write_log(tmp_path, "tt", sweep_lines({}))
    code, table, _ = run(tmp_path, ["tt", "ff_cold"])
    assert code == 1
    assert not table.exists()


def test_the_bench_in_sweep_mode_feeds_the_table(tmp_path):
    # The sweep's copy of the deck, as make transfer_sweep writes it, on a stand-in whose target sits at
    # code 39.9: code 40 is 0.0736% high at every frequency.
    deck = (ROOT / "benches" / "fvc_transfer.sp").read_text()
    assert " periods=4 sweep=0 " in deck
    deck = deck.replace(" periods=4 sweep=0 ", " periods=24 sweep=1 ").splitlines()[1:]
    run_folder = tmp_path / "tt" / "spec" / "fvc_transfer" / "tt"
    run_folder.mkdir(parents=True)
    header = ["* sweep on a stand-in", ".param vdd=3.3 ibias_scale=1.0",
              f".include {STAND_INS / 'transfer_below_code.sp'}"]
    (run_folder / "run.sp").write_text("\n".join(header + deck) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "run.log").write_text(result.stdout)
    code, table, _ = run(tmp_path, ["tt"])
    assert code == 0
    text = table.read_text()
    assert "| code | 40 |" in text
    for mhz in transfer_sweep.FREQUENCIES_MHZ:
        assert f"| {mhz:g} | +0.074 |" in text
