import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "charge_sum"
SPEC = importlib.util.spec_from_file_location("charge_sum", ROOT / "benches" / "phases_design" / "charge_sum.py")
charge_sum = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(charge_sum)

# input falls and rises once, output rises twice, inside 0 to 10 ns; the last step lies outside
TIMES = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 12e-9]
WAVES = {"v(in)": [3.3, 0, 0, 3.3, 3.3, 0, 0, 3.3], "v(out)": [0, 3.3, 3.3, 0, 0, 3.3, 3.3, 0]}


def write_raw(path, waves=WAVES):
    lines = ["Title: stand-in", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(waves) + 1}",
             f"No. Points: {len(TIMES)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(waves)]
    lines.append("Values:")
    for point, time in enumerate(TIMES):
        lines.append(f" {point}\t{time:.6e}")
        lines += [f"\t{values[point]:.6e}" for values in waves.values()]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, waves=WAVES, stop=10e-9, models=CASES / "models.lib", netlist=CASES / "inverter.spice"):
    raw = write_raw(tmp_path / "wave.raw", waves)
    return charge_sum.charge(netlist, CASES / "deck.sp", raw, models, 0.0, stop, 1e-6)


# KNOWN INVERTER
# Stand-in constants: 5 fF/um2 of oxide, overlaps of 0.1 um (NMOS) and 0.05 um (PMOS).
# Input: gates 6 fF (NMOS 5 + 2 x 0.5) and 11 fF (PMOS 10 + 2 x 0.5), and 1 fF to the output.
# Output: drains 0.62 and 0.98 fF, 3 fF of wiring, 1 fF to the input and the deck's 10 fF load.

def test_charge_of_a_known_inverter(tmp_path):
    total, parts = run(tmp_path)
    assert parts["out"] == pytest.approx(15.6e-15 * 6.6, rel=1e-3)
    assert parts["in"] == pytest.approx(18.0e-15 * 3.3, rel=1e-3)
    assert total == pytest.approx(15.6e-15 * 6.6 + 18.0e-15 * 3.3 + 1e-6 * 10e-9, rel=1e-3)


def test_a_driven_net_takes_no_charge_from_the_supply(tmp_path):
    raw = write_raw(tmp_path / "wave.raw")
    total, parts = charge_sum.charge(CASES / "inverter.spice", CASES / "deck.sp", raw, CASES / "models.lib",
                                     0.0, 10e-9, 0.0, {"in"})
    assert "in" not in parts
    assert total == pytest.approx(15.6e-15 * 6.6, rel=1e-3)


def test_steps_outside_the_window_do_not_count():
    assert charge_sum.rises([0, 1, 2, 3], [0, 1, 0, 2], 0, 2) == pytest.approx(1.0)
    assert charge_sum.rises([0, 1, 2, 3], [0, 1, 0, 2], 0, 3) == pytest.approx(3.0)


def test_command_line_prints_the_sum(tmp_path, capsys):
    raw = write_raw(tmp_path / "wave.raw")
    assert charge_sum.main(["charge_sum.py", str(CASES / "inverter.spice"), str(CASES / "deck.sp"), str(raw),
                            "--models", str(CASES / "models.lib"), "--start", "0", "--stop", "1e-8"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"cv_charge_pc = {(15.6 * 6.6 + 18.0 * 3.3) / 1000:.4f}"


# BAD INPUT

def test_a_model_file_without_oxide_fails(tmp_path):
    broken = tmp_path / "models.lib"
    broken.write_text((CASES / "models.lib").read_text().replace("toxo", "tox"))
    with pytest.raises(charge_sum.ChargeError, match="no toxo"):
        run(tmp_path, models=broken)


def test_a_waveform_that_misses_a_node_fails(tmp_path):
    with pytest.raises(charge_sum.ChargeError, match="no node in"):
        run(tmp_path, waves={"v(out)": WAVES["v(out)"]})


def test_a_window_to_the_last_point_counts_every_step(tmp_path):
    total, parts = run(tmp_path, stop=12e-9)
    assert parts["out"] == pytest.approx(15.6e-15 * 6.6, rel=1e-3)
    assert parts["in"] == pytest.approx(18.0e-15 * 6.6, rel=1e-3)


def test_a_window_just_past_the_waveform_fails(tmp_path):
    with pytest.raises(charge_sum.ChargeError, match="does not cover"):
        run(tmp_path, stop=12.001e-9)


def test_a_file_that_is_no_rawfile_fails(tmp_path):
    with pytest.raises(charge_sum.ChargeError, match="not an ASCII rawfile"):
        charge_sum.read_raw(CASES / "deck.sp")


def test_a_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt dut VDD VSS A Y\nC0 Y VSS 3f\n.ends\n")
    with pytest.raises(charge_sum.ChargeError, match="no HV device"):
        run(tmp_path, netlist=empty)


def test_a_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "inverter.spice").read_text().replace("C0 Y VSS 3f", "C0 Y VSS three"))
    with pytest.raises(charge_sum.ChargeError, match="not a number"):
        run(tmp_path, netlist=garbled)


def test_the_command_line_fails_on_bad_input(tmp_path, capsys):
    assert charge_sum.main(["charge_sum.py", str(CASES / "inverter.spice"), str(CASES / "deck.sp"),
                            str(tmp_path / "missing.raw"), "--models", str(CASES / "models.lib"),
                            "--start", "0", "--stop", "1e-8"]) == 1
    assert "charge_sum:" in capsys.readouterr().err
