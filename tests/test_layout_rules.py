import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from layout_rule_cases import CASES, write

SCRIPT = os.path.join(ROOT, "layout", "layout_rules.py")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    result = run(write(name, tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for figure, expected in CASES[name][1].items():
        if expected is None:
            assert figure not in found
        else:
            assert found[figure] == pytest.approx(expected, abs=0.002), figure
    for figure, value in found.items():
        if figure.startswith("wide_metal") and figure.endswith("_violations") and figure not in CASES[name][1]:
            assert value == 0, figure


def test_missing_file(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 10)
    result = run(str(path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_two_top_cells(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = str(tmp_path / "two.gds")
    layout.write(path)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_netlist_of_the_cell(tmp_path):
    netlist = tmp_path / "clean.spice"
    netlist.write_text("* extracted\n.subckt clean a b\nr1 a b 1k\n.ends\n")
    result = run(write("clean", tmp_path), "--netlist", str(netlist))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_violations"] == 0


def test_netlist_of_another_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    result = run(write("clean", tmp_path), "--netlist", str(netlist))
    assert result.returncode != 0
    assert result.stdout == ""


def test_netlist_missing(tmp_path):
    result = run(write("clean", tmp_path), "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_layer_numbers_agree_with_the_kit_drc_deck():
    """The layer properties that the script reads against the kit's DRC layer definitions."""
    import re
    from layout_rules import LAYERS, kit_layers
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                        "layers_def.drc")
    defined = {name: (int(layer), int(datatype)) for name, layer, datatype in
               re.findall(r"^(\w+)_drw = get_polygons\((\d+), (\d+)\)", open(deck).read(), re.M)}
    numbers = kit_layers()
    for name in LAYERS:
        assert numbers[name] == defined[name.lower()], name


def test_kit_without_layer_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, write("clean", tmp_path)], capture_output=True, text=True,
                            env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert result.stdout == ""
