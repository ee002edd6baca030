import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "caps_design" / "mismatch.sh"
CASES = ROOT / "tests" / "cases" / "benches"


def run(netlist, folder, samples):
    result = subprocess.run(["sh", str(SCRIPT), str(netlist), str(folder), str(samples)],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


# MISMATCH STUDY

def test_mismatch_of_kit_units(tmp_path):
    code, figures = run(CASES / "caps_kit_units.sp", tmp_path, 8)
    assert code == 0
    assert figures["samples"] == 8
    assert abs(figures["ratio_mean"] - 10 / 3) < 0.01
    # 1% / sqrt(60.76 um2) per unit gives about 0.08% on the ratio
    assert 0.01 < figures["ratio_sigma_pct"] < 0.3


def test_mismatch_without_mismatch_reads_no_spread(tmp_path):
    # Plain capacitors carry no mismatch, so every sample reads the same ratio.
    code, figures = run(CASES / "caps_1000_300.sp", tmp_path, 3)
    assert code == 0
    assert abs(figures["ratio_mean"] - 10 / 3) < 1e-6
    assert figures["ratio_sigma_pct"] < 1e-3


def test_mismatch_fails_without_the_cell(tmp_path):
    code, figures = run(CASES / "wrong_name.sp", tmp_path, 2)
    assert code != 0 and "ratio_mean" not in figures


def test_mismatch_fails_without_a_netlist(tmp_path):
    code, figures = run(tmp_path / "missing.sp", tmp_path / "run", 2)
    assert code != 0 and not figures
