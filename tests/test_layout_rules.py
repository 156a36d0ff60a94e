import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wraref import layout_rules
from wraref.layout_rules import LAYERS, LayoutError, tie_violations, violations, wide_space_violations

ROOT = Path(__file__).resolve().parents[1]
COUNTS = ("lub_violations", "m1_wide_space_violations", "m2_m5_wide_space_violations",
          "wide10_space_violations", "tm2_wide_space_violations")

# a Metal1 square well away from every case, so the wide-line rules have their required layer
METAL1_MARK = ("Metal1", (-200, -200, -199, -199))


def draw(folder, shapes, cell_name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name, (left, bottom, right, top) in shapes:
        index = layout.layer(*LAYERS.get(name, name))
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    path = folder / f"{cell_name}.gds"
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.2, bottom - 0.2, right + 0.2, top + 0.2))]


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "wraref.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def kit_library():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


def counts(text):
    return {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# latch-up tie distance

@pytest.mark.parametrize("gap, expected", [(19.0, 0), (21.0, 1)])
def test_tie_beside_an_nplus_area(tmp_path, gap, expected):
    nplus = ("Activ", (1 + gap, 0, 1.5 + gap, 1))
    path = draw(tmp_path, tie(0, 0, 1, 1) + [nplus])
    assert len(tie_violations(path, "case")) == expected


@pytest.mark.parametrize("offset, expected", [(13.5, 0), (14.9, 1)])
def test_tie_distance_is_euclidean(tmp_path, offset, expected):
    # corner to corner 19.09 um and 21.07 um, both less than 20 um along each axis
    nplus = ("Activ", (1 + offset, 1 + offset, 1.5 + offset, 1.5 + offset))
    path = draw(tmp_path, tie(0, 0, 1, 1) + [nplus])
    assert len(tie_violations(path, "case")) == expected


def test_far_end_of_a_long_nplus_area(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("Activ", (11, 0, 41, 1))])
    found = tie_violations(path, "case")
    assert len(found) == 1
    left, bottom, right, top = found[0].box
    assert left == pytest.approx(21.0, abs=0.002)
    assert (bottom, right, top) == pytest.approx((0, 41, 1))


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    ntap = [("Activ", (40, 0, 41, 1)), ("NWell", (39, -1, 42, 2))]
    path = draw(tmp_path, tie(0, 0, 1, 1) + ntap)
    assert tie_violations(path, "case") == []


def test_pplus_in_nwell_is_not_a_tie(tmp_path):
    pmos = tie(30, 0, 31, 1) + [("NWell", (29, -1, 32, 2))]
    path = draw(tmp_path, tie(0, 0, 1, 1) + pmos + [("Activ", (33, 0, 34, 1))])
    assert len(tie_violations(path, "case")) == 1


def test_nplus_over_nbulay_still_counts(tmp_path):
    # the kit's deck does not take nBuLay (32/0) out of the substrate, and neither does the measurement
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("Activ", (30, 0, 31, 1)), ((32, 0), (29, -1, 32, 2))])
    assert len(tie_violations(path, "case")) == 1


@pytest.mark.parametrize("far_end, expected", [(19.0, 0), (21.0, 1)])
def test_kit_nmos_beside_a_kit_tie(tmp_path, far_end, expected):
    layout = db.Layout()
    layout.read(str(kit_library()))
    top = layout.create_cell("case")
    ptap = layout.cell("ptap1")
    nmos = layout.cell("nmosHV")
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans()))
    activ = layout.layer(*LAYERS["Activ"])
    offset = ptap.dbbox_per_layer(activ).right + far_end - nmos.dbbox_per_layer(activ).right
    top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans(db.DVector(offset, 0))))
    path = tmp_path / "case.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    assert len(tie_violations(path, "case")) == expected


# wide-line spacing

# layer, name of the count, width, run and space limits, width of the narrow neighbour
WIDE_CASES = [
    ("Metal1", "m1_wide_space_violations", 0.3, 1.0, 0.22, 0.2),
    ("Metal2", "m2_m5_wide_space_violations", 0.39, 1.0, 0.24, 0.2),
    ("Metal5", "m2_m5_wide_space_violations", 0.39, 1.0, 0.24, 0.2),
    ("Metal1", "wide10_space_violations", 10.0, 10.0, 0.6, 1.0),
    ("Metal3", "wide10_space_violations", 10.0, 10.0, 0.6, 1.0),
    ("TopMetal2", "tm2_wide_space_violations", 5.0, 50.0, 5.0, 2.0),
]
STEP = 0.01


def wide_case(layer, width, run, space, neighbour):
    # the wide line overhangs both ends of its neighbour, so the run is the neighbour's length
    line = (layer, (-2, 0, run + 2, width))
    beside = (layer, (0, width + space, run, width + space + neighbour))
    return [line, beside, METAL1_MARK]


@pytest.mark.parametrize("layer, name, width, run, space, neighbour", WIDE_CASES)
@pytest.mark.parametrize("change", ["width", "run", "space"])
@pytest.mark.parametrize("delta", [-STEP, 0.0, STEP])
def test_wide_line_limits(tmp_path, layer, name, width, run, space, neighbour, change, delta):
    # start from a case just past every limit, then move one quantity across its own limit
    values = {"width": width + STEP, "run": run + STEP, "space": space - STEP}
    values[change] = {"width": width, "run": run, "space": space}[change] + delta
    path = draw(tmp_path, wide_case(layer, values["width"], values["run"], values["space"], neighbour))
    expected = delta < 0 if change == "space" else delta > 0

    found = wide_space_violations(path, "case")
    wanted = dict.fromkeys(found, 0)
    wanted[name] = int(expected)
    assert {rule: len(items) for rule, items in found.items()} == wanted


def test_two_wide_lines_are_one_violation(tmp_path):
    path = draw(tmp_path, [("Metal1", (0, 0, 5, 0.4)), ("Metal1", (0, 0.6, 5, 1.0))])
    found = wide_space_violations(path, "case")["m1_wide_space_violations"]
    assert len(found) == 1
    assert found[0].rule == "M1.e"
    assert found[0].box == pytest.approx((0, 0.4, 5, 0.6))


@pytest.mark.parametrize("length, expected", [(0.99, 0), (1.01, 1)])
def test_run_counts_only_beside_the_wide_part(tmp_path, length, expected):
    line = [("Metal1", (0, 0, 3, 0.2)), ("Metal1", (0, -0.2, length, 0.2))]
    path = draw(tmp_path, line + [("Metal1", (0, 0.41, 3, 0.61))])
    assert len(wide_space_violations(path, "case")["m1_wide_space_violations"]) == expected


def test_inductor_is_not_a_wide_topmetal2_line(tmp_path):
    shapes = wide_case("TopMetal2", 6.0, 60.0, 4.0, 2.0) + [("Ind", (-3, -1, 63, 6.5))]
    path = draw(tmp_path, shapes)
    assert wide_space_violations(path, "case")["tm2_wide_space_violations"] == []


# missing input

def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        violations(tmp_path / "absent.gds", "case")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(LayoutError, match="cannot be read"):
        violations(path, "case")


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [METAL1_MARK])
    with pytest.raises(LayoutError, match="no cell"):
        violations(path, "wraref_core")


@pytest.mark.parametrize("shapes, message", [
    ([("Metal1", (0, 0, 1, 1))], "no Activ"),
    (tie(0, 0, 1, 1), "no Metal1"),
    ([("Activ", (0, 0, 1, 1)), METAL1_MARK], "no substrate tie"),
    (tie(0, 0, 1, 1) + [("NWell", (-1, -1, 2, 2)), METAL1_MARK], "no substrate tie"),
])
def test_missing_layer_fails(tmp_path, shapes, message):
    path = draw(tmp_path, shapes)
    with pytest.raises(LayoutError, match=message):
        violations(path, "case")


# command line

def test_command_line_prints_counts_and_places(tmp_path):
    shapes = tie(0, 0, 1, 1) + [("Activ", (11, 0, 41, 1)), ("Metal1", (0, 5, 5, 5.4)), ("Metal1", (0, 5.6, 5, 6.0))]
    result = run_command(draw(tmp_path, shapes), "case")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines[:5]] == list(COUNTS)
    assert counts(result.stdout) == {**dict.fromkeys(COUNTS, 0), "lub_violations": 1, "m1_wide_space_violations": 1}
    assert len(lines) == 7
    assert lines[5].startswith("LU.b on Activ at (21.000, 0.000) to (41.000, 1.000)")
    assert lines[6].startswith("M1.e on Metal1 at (0.000, 5.400) to (5.000, 5.600)")


@pytest.mark.parametrize("case", ["file", "cell", "layer"])
def test_command_line_fails_without_counts(tmp_path, case):
    path = draw(tmp_path, tie(0, 0, 1, 1) + ([] if case == "layer" else [METAL1_MARK]))
    arguments = {"file": (tmp_path / "absent.gds", "case"), "cell": (path, "wraref_core"), "layer": (path, "case")}
    result = run_command(*arguments[case])
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "layout_rules:" in result.stderr


def test_kit_npn_is_clean():
    result = run_command(kit_library(), "npn13G2")
    assert result.returncode == 0, result.stderr
    assert counts(result.stdout) == dict.fromkeys(COUNTS, 0)


def test_main_returns_one_on_failure(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds"), "case"]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("order", [("clean", "dirty"), ("dirty", "clean")])
def test_counts_add_up_over_cells(tmp_path, order):
    cases = {
        "clean": draw(tmp_path, tie(0, 0, 1, 1) + [METAL1_MARK], "clean"),
        "dirty": draw(tmp_path, tie(0, 0, 1, 1) + [("Activ", (22, 0, 23, 1)), ("Activ", (0, 30, 1, 31)), METAL1_MARK],
                      "dirty"),
    }
    result = run_command(*(item for name in order for item in (cases[name], name)))
    assert result.returncode == 0, result.stderr
    assert counts(result.stdout)["lub_violations"] == 2
    places = [line for line in result.stdout.splitlines() if " = " not in line]
    assert len(places) == 2 and all(line.startswith("dirty: LU.b") for line in places)


def test_one_unreadable_cell_fails_the_lot(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [METAL1_MARK])
    result = run_command(path, "case", tmp_path / "absent.gds", "case")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_a_layout_without_its_cell_name_fails(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [METAL1_MARK])
    result = run_command(path, "case", path)
    assert result.returncode != 0
    assert " = " not in result.stdout
