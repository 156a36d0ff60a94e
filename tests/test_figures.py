import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wraref import run_files

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def write(path, text):
    path.write_text(text)
    return path


# bench logs

def test_log_reads_every_figure_and_skips_prose():
    assert run_files.read_log(CASES / "figures_command.log") == {
        "core_ua": 2.05884,
        "trim_code": 12,
        "vref_untrimmed_v": 1.21571,
        "tc_ppm": 1.91357,
    }


def test_logged_picks_one_figure():
    assert run_files.logged(CASES / "figures_command.log", "trim_code") == 12


def test_log_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        run_files.read_log(tmp_path / "command.log")


@pytest.mark.parametrize("line", ["trim_code = 1x2", "trim_code =", "trim_code = 12 LSB"])
def test_log_garbled_value_raises(tmp_path, line):
    with pytest.raises(figures.RunError, match="trim_code"):
        run_files.read_log(write(tmp_path / "command.log", f"core_ua = 2.0\n{line}\n"))


def test_log_repeated_name_raises(tmp_path):
    with pytest.raises(figures.RunError, match="twice"):
        run_files.read_log(write(tmp_path / "command.log", "trim_code = 12\ntrim_code = 13\n"))


def test_logged_absent_name_raises():
    with pytest.raises(figures.RunError, match="agree_mv"):
        run_files.logged(CASES / "figures_command.log", "agree_mv")


# model dice

def test_dice_by_corner():
    dice = figures.read_dice(CASES / "figures_dice.csv")
    assert sorted(dice) == ["slow_cold", "typical"]
    typical = dice["typical"]
    assert typical["untrimmed_v"] == pytest.approx([1.2078, 1.1931, 1.3050])
    assert typical["code"].tolist() == [13, 18, 0]
    assert typical["in_range"].tolist() == [1, 1, 0]
    assert typical["tc_ppm"][2] == pytest.approx(41.5)
    assert dice["slow_cold"]["die"].tolist() == [0]


def test_dice_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        figures.read_dice(tmp_path / "dice.csv")


@pytest.mark.parametrize("row", [
    "typical,1,1.1931,18.30,18,1",
    "typical,1,1.19x1,18.30,18,1,2.29",
    "typical,1,1.1931,18.30,18,yes,2.29",
    "typical,1,1.1931,18.30,18,1,nan",
    "typical,0,1.1931,18.30,18,1,2.29",
])
def test_dice_garbled_row_raises(tmp_path, row):
    text = (CASES / "figures_dice.csv").read_text() + row + "\n"
    with pytest.raises(figures.RunError):
        figures.read_dice(write(tmp_path / "dice.csv", text))


def test_dice_other_header_raises(tmp_path):
    with pytest.raises(figures.RunError, match="header"):
        figures.read_dice(write(tmp_path / "dice.csv", "corner,die,vref\ntypical,0,1.2\n"))


def test_dice_header_alone_raises(tmp_path):
    with pytest.raises(figures.RunError, match="no rows"):
        figures.read_dice(write(tmp_path / "dice.csv", ",".join(figures.DICE_COLUMNS) + "\n"))


# model against transistors

def test_agreement_columns():
    temps, transistors, model = figures.read_agreement(CASES / "figures_agreement.csv")
    assert temps.tolist() == [-40, 27, 125]
    assert transistors[1] == pytest.approx(1.19918)
    assert np.abs(model - transistors).max() == pytest.approx(0.07e-3)


def test_agreement_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        figures.read_agreement(tmp_path / "agreement.csv")


@pytest.mark.parametrize("row", ["130,1.19900", "130,1.199,1.19q", "100,1.199,1.199"])
def test_agreement_garbled_row_raises(tmp_path, row):
    text = (CASES / "figures_agreement.csv").read_text() + row + "\n"
    with pytest.raises(figures.RunError):
        figures.read_agreement(write(tmp_path / "agreement.csv", text))


# whole generator

def test_missing_run_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert figures.main(["--run", str(tmp_path / "run"), "--yield", str(CASES / "missing"), "--out", str(out)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not out.exists()
