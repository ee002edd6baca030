import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_dac_schematic_is_its_generator_output():
    drawn = subprocess.run([sys.executable, str(ROOT / "xschem" / "draw_trim_dac.py")], capture_output=True,
                           text=True, check=True).stdout
    assert drawn == (ROOT / "xschem" / "trim_dac.sch").read_text()


def test_fvc_schematic_is_its_generator_output():
    drawn = subprocess.run([sys.executable, str(ROOT / "xschem" / "draw_fvc.py")], capture_output=True,
                           text=True, check=True).stdout
    assert drawn == (ROOT / "xschem" / "fvc.sch").read_text()
