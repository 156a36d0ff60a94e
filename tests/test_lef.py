import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/lef.py"
MACRO_GDS = ROOT / "build/gds/wraref_top.gds"
MACRO_LEF = ROOT / "build/lef/wraref_top.lef"
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}


def read_lef(text):
    """Size, pins (layer and rectangles) and obstruction layers of one macro."""
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1$", text, re.M | re.S):
        layer = re.search(r"LAYER (\S+) ;", body).group(1)
        rects = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)]
        pins[name] = (layer, rects)
    obstruction = re.search(r"^\s*OBS\n(.*?)^\s*END$", text, re.M | re.S)
    layers = re.findall(r"LAYER (\S+) ;", obstruction.group(1)) if obstruction else []
    return (float(size.group(1)), float(size.group(2))), pins, layers


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=120)


def macro(folder, labels, boundary=(10, 20, 110, 70), name="wraref_top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(189, 4)).insert(db.DBox(*boundary))
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(40, 40, 60, 50))
    for text, layer, box, pin in labels:
        cell.shapes(layout.layer(LAYERS[layer], 0)).insert(db.DBox(*box))
        if pin:
            cell.shapes(layout.layer(LAYERS[layer], 2)).insert(db.DBox(*box))
        centre = db.DBox(*box).center()
        cell.shapes(layout.layer(LAYERS[layer], 25)).insert(db.DText(text, db.DTrans(db.DVector(centre.x, centre.y))))
    path = folder / "macro.gds"
    layout.write(str(path))
    return path


PINS = [("VREF", "Metal4", (109, 30, 110, 30.5), True), ("CLK", "Metal2", (50, 20, 50.2, 21), True)]


def test_size_and_pins_relative_to_the_outline(tmp_path):
    result = run(macro(tmp_path, PINS), "wraref_top", tmp_path / "out.lef")
    assert result.returncode == 0, result.stderr
    size, pins, layers = read_lef((tmp_path / "out.lef").read_text())
    assert size == (100.0, 50.0)
    assert pins["VREF"] == ("Metal4", [(99.0, 10.0, 100.0, 10.5)])
    assert pins["CLK"] == ("Metal2", [(40.0, 0.0, 40.2, 1.0)])
    assert set(layers) == {"Metal1", "Metal2", "Metal4"}
    assert "DIRECTION OUTPUT" in re.search(r"PIN VREF\n(.*?)END VREF", (tmp_path / "out.lef").read_text(), re.S).group(1)


def test_obstruction_leaves_each_pin_open(tmp_path):
    run(macro(tmp_path, PINS), "wraref_top", tmp_path / "out.lef")
    text = (tmp_path / "out.lef").read_text()
    metal4 = re.search(r"LAYER Metal4 ;\n((?:\s*RECT.*\n)+)", text.split("  OBS")[1]).group(1)
    rects = [tuple(map(float, rect)) for rect in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", metal4)]
    area = sum((right - left) * (top - bottom) for left, bottom, right, top in rects)
    assert area == pytest.approx(100 * 50 - 1 * 0.5)
    assert not any(left < 99.5 < right and bottom < 10.25 < top for left, bottom, right, top in rects)


@pytest.mark.parametrize("case", ["no boundary", "no pin shape", "twice", "not a port", "no cell"])
def test_bad_macro_fails(tmp_path, case):
    labels = {
        "no boundary": PINS,
        "no pin shape": [("VREF", "Metal4", (109, 30, 110, 30.5), False)],
        "twice": PINS + [("VREF", "Metal3", (100, 20, 100.5, 21), True)],
        "not a port": PINS + [("H4", "Metal3", (100, 20, 100.5, 21), True)],
        "no cell": PINS,
    }[case]
    path = macro(tmp_path, labels, boundary=None if case == "no boundary" else (10, 20, 110, 70))
    result = run(path, "other" if case == "no cell" else "wraref_top", tmp_path / "out.lef")
    assert result.returncode != 0
    assert "lef:" in result.stderr
    assert not (tmp_path / "out.lef").exists()


def macro_ports():
    text = re.sub(r"\n\+", " ", (ROOT / "netlist/wraref_top.spice").read_text())
    return re.search(r"^\.subckt wraref_top (.*)$", text, re.M).group(1).split()


def test_drawn_macro_abstract_matches_its_layout():
    layout = db.Layout()
    layout.read(str(MACRO_GDS))
    cell = layout.cell("wraref_top")
    boundary = next(cell.shapes(layout.find_layer(189, 4)).each()).dbbox()
    size, pins, layers = read_lef(MACRO_LEF.read_text())
    assert size == pytest.approx((boundary.width(), boundary.height()), abs=0.001)
    assert sorted(pins) == sorted(macro_ports())
    assert {"Metal1", "Metal2", "Metal3", "Metal4"} <= set(layers)

    # every pin on the layer and at the place of its label's pin shape in the layout
    for number_name, number in LAYERS.items():
        labels = layout.find_layer(number, 25)
        if labels is None:
            continue
        for text in cell.shapes(labels).each():
            name = text.text.string
            layer, rects = pins[name]
            assert layer == number_name, name
            x, y = text.text.x * layout.dbu - boundary.left, text.text.y * layout.dbu - boundary.bottom
            assert any(left <= x <= right and bottom <= y <= top for left, bottom, right, top in rects), name
