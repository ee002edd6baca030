import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from tayprim import pdk

ROOT = Path(__file__).resolve().parents[1]


def test_rule_reads_back_from_the_technology_file():
    with open(pdk.technology_file()) as handle:
        table = json.load(handle)["techParams"]
    assert pdk.rule("M1_a") == float(table["M1_a"])
    assert pdk.rule("V1_a") == float(table["V1_a"])
    assert pdk.rule_dbu("Cnt_a") == round(float(table["Cnt_a"]) * 1000)


def test_layer_reads_back_from_the_layer_file():
    sources = {entry.findtext("name"): entry.findtext("source")
               for entry in ElementTree.parse(pdk.layer_file()).getroot().iter("properties")}
    number, datatype = pdk.layer_numbers("Metal1")
    assert sources["Metal1.drawing"].startswith(f"{number}/{datatype}")
    assert pdk.layer_numbers("Metal2", "pin") == (pdk.layer_numbers("Metal2")[0], 2)
    assert pdk.layer_numbers("Metal2", "text") == (pdk.layer_numbers("Metal2")[0], pdk.TEXT_DATATYPE)
    layout = pdk.new_layout()
    info = layout.get_info(pdk.layer(layout, "Metal1", "pin"))
    assert (info.layer, info.datatype) == (number, 2)


def test_new_layout_is_sg13g2_in_nanometres():
    layout = pdk.new_layout()
    assert layout.technology_name == "sg13g2"
    assert layout.dbu == pytest.approx(0.001)


def test_unknown_rule_fails():
    with pytest.raises(pdk.PdkError, match="unknown design rule"):
        pdk.rule("M1_zz")


def test_unknown_layer_fails():
    with pytest.raises(pdk.PdkError, match="unknown layer"):
        pdk.layer_numbers("Metal9")
    with pytest.raises(pdk.PdkError, match="unknown layer"):
        pdk.layer_numbers("Metal1", "sideways")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pdk.PdkError, match="no kit"):
        pdk.rule("M1_a")


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT is not set"):
        pdk.new_layout()


def test_kit_without_technology_file_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="missing technology file"):
        pdk.rule("M1_a")


def garbled_kit(tmp_path, technology, layers):
    python = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    tech = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    python.mkdir(parents=True)
    tech.mkdir(parents=True)
    (python / "sg13g2_tech.json").write_text(technology)
    (tech / "sg13g2.lyp").write_text(layers)


def test_garbled_technology_file_fails(monkeypatch, tmp_path):
    garbled_kit(tmp_path, '{"techParams": {"M1_a": 0.16', "<layer-properties/>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="cannot read"):
        pdk.rule("M1_a")


def test_technology_file_without_rules_fails(monkeypatch, tmp_path):
    garbled_kit(tmp_path, '{"Layers": []}', "<layer-properties/>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="no techParams"):
        pdk.rule("M1_a")


def test_garbled_layer_file_fails(monkeypatch, tmp_path):
    garbled_kit(tmp_path, '{"techParams": {}}', "<layer-properties><properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="cannot read"):
        pdk.layer_numbers("Metal1")


def test_layer_file_without_layers_fails(monkeypatch, tmp_path):
    garbled_kit(tmp_path, '{"techParams": {}}', "<layer-properties></layer-properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="no layers"):
        pdk.layer_numbers("Metal1")


# PCELL LIBRARY

def test_library_load_leaves_the_shared_temp_folder_alone(tmp_path):
    # A concurrent build's preprocessed file sits in the shared temp folder while this one loads.
    shared = tmp_path / "shared"
    shared.mkdir()
    other = shared / "via_stack_code_pre.py"
    other.write_text("# another build's file\n")
    script = "from tayprim import pdk; pdk.load_library()"
    environment = {**os.environ, "TMPDIR": str(shared)}
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert other.read_text() == "# another build's file\n"
    assert not list(shared.glob("tayprim_pcells_*"))


# GENERATOR COMMAND LINE

def test_generator_writes_the_one_gds_named(tmp_path, capsys):
    def build():
        layout = pdk.new_layout()
        cell = layout.create_cell("sample")
        cell.shapes(pdk.layer(layout, "Metal1")).insert(db.Box(0, 0, 1000, 2000))
        return layout, cell

    path = tmp_path / "deep" / "sample.gds"
    assert pdk.generator_main(["sample.py", str(path)], build) == 0
    assert path.is_file()
    assert "sample: 1.00 x 2.00 um" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["sample.py"], ["sample.py", "a.gds", "b.gds"]])
def test_generator_refuses_other_arguments(tmp_path, argv):
    def build():
        raise AssertionError("build must not run")

    assert pdk.generator_main(argv, build) == 2
