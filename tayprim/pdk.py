import functools
import json
import os
import re
import shutil
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001
TEXT_DATATYPE = 25


class PdkError(Exception):
    pass


# KIT FILES

def kit_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise PdkError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(value) / KIT
    if not root.is_dir():
        raise PdkError(f"no kit at {root} (PDK_ROOT={value})")
    return root


def _python_folder(root):
    return root / "libs.tech" / "klayout" / "python"


def technology_file(root=None):
    path = _python_folder(root or kit_root()) / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise PdkError(f"missing technology file {path}")
    return path


def layer_file(root=None):
    path = (root or kit_root()) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PdkError(f"missing layer properties file {path}")
    return path


# PCELL LIBRARY

@functools.lru_cache(maxsize=None)
def _load_library(python_folder):
    for entry in (python_folder, python_folder + "/pycell4klayout-api/source/python"):
        if entry not in sys.path:
            sys.path.append(entry)
    # The kit writes a preprocessed via_stack_code to a fixed name in the temp folder and deletes it,
    # so two builds that load it at once delete each other's file. Each load gets a folder of its own.
    private = tempfile.mkdtemp(prefix="tayprim_pcells_")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name(LIBRARY) is None:
        raise PdkError(f"sg13g2_pycell_lib did not register the {LIBRARY} library")
    return LIBRARY


def load_library():
    return _load_library(str(_python_folder(kit_root())))


def new_layout():
    load_library()
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = DBU
    return layout


def generator_main(argv, build):
    """Command line of a layout generator: build() returns (layout, top cell), written to the one GDS named."""
    if len(argv) != 2:
        print(f"usage: {Path(argv[0]).name} OUTPUT.gds", file=sys.stderr)
        return 2
    start = time.perf_counter()
    # the layout is held here, since KLayout frees its cells with it
    layout, cell = build()
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(output))
    box, dbu = cell.bbox(), layout.dbu
    print(f"{cell.name}: {box.width() * dbu:.2f} x {box.height() * dbu:.2f} um, "
          f"{time.perf_counter() - start:.2f} s, {output}")
    return 0


# RULES

@functools.lru_cache(maxsize=None)
def _parameters(path):
    try:
        with open(path) as handle:
            content = json.load(handle)
    except (OSError, ValueError) as error:
        raise PdkError(f"cannot read {path}: {error}") from error
    if not isinstance(content, dict) or not isinstance(content.get("techParams"), dict):
        raise PdkError(f"{path} has no techParams table")
    return content["techParams"]


def technology_parameters():
    return _parameters(str(technology_file()))


@functools.lru_cache(maxsize=None)
def _rules(path):
    rules = {}
    for name, value in _parameters(path).items():
        try:
            rules[name] = float(value)
        except (TypeError, ValueError):
            continue
    return rules


def rules():
    return _rules(str(technology_file()))


def rule(name):
    table = rules()
    if name not in table:
        raise PdkError(f"unknown design rule {name!r} in {technology_file().name}")
    return table[name]


def to_dbu(value):
    return int(round(value / DBU))


def rule_dbu(name):
    return to_dbu(rule(name))


def snap_up(value, grid=None):
    """Round a length in dbu up to the manufacturing grid."""
    step = to_dbu(grid if grid is not None else rule("grid"))
    return -(-value // step) * step


# LAYERS

@functools.lru_cache(maxsize=None)
def read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise PdkError(f"cannot read {path}: {error}") from error
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match and "." in name:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise PdkError(f"no layers read from {path}")
    return table


def layers():
    return read_layers(str(layer_file()))


def layer_numbers(name, purpose="drawing"):
    table = layers()
    key = f"{name}.{purpose}"
    if key in table:
        return table[key]
    if purpose == "text" and f"{name}.drawing" in table:
        return table[f"{name}.drawing"][0], TEXT_DATATYPE
    raise PdkError(f"unknown layer {key!r} in {layer_file().name}")


def layer(layout, name, purpose="drawing"):
    number, datatype = layer_numbers(name, purpose)
    return layout.layer(number, datatype)
