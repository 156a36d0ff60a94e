import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wraref.deck import SimulationError, check_alive

CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$", re.M)

# nf*vt*ln(24) at -40 C and 125 C
NOMINAL_COLD = 1.018 * 8.617333e-5 * 233.15 * math.log(24)
NOMINAL_HOT = 1.018 * 8.617333e-5 * 398.15 * math.log(24)

# healthy operating points: drop on r0, vref, and the resistance that gives the core current
SLOW_COLD = (65.0e-3, 1.2, 59.04e3)
FAST_HOT = (111.3e-3, 1.2, 24.77e3)


def test_nominal_drops():
    assert NOMINAL_COLD == pytest.approx(65.0e-3, abs=0.1e-3)
    assert NOMINAL_HOT == pytest.approx(111.0e-3, abs=0.1e-3)


def test_healthy_corners_pass():
    check_alive(SLOW_COLD[1], SLOW_COLD[0], NOMINAL_COLD)
    check_alive(FAST_HOT[1], FAST_HOT[0], NOMINAL_HOT)
    check_alive(1.02, NOMINAL_COLD, NOMINAL_COLD)


def test_drop_window_edges():
    for ratio in (0.55, 1.45):
        check_alive(1.2, ratio * NOMINAL_COLD, NOMINAL_COLD)
        check_alive(1.2, ratio * NOMINAL_HOT, NOMINAL_HOT)
    for ratio in (0.0, 0.45, 1.6, 2.0, -1.0):
        with pytest.raises(SimulationError, match="r0 drop"):
            check_alive(1.2, ratio * NOMINAL_COLD, NOMINAL_COLD)
        with pytest.raises(SimulationError, match="r0 drop"):
            check_alive(1.2, ratio * NOMINAL_HOT, NOMINAL_HOT)


def test_vref_window_edges():
    for vref in (1.05, 1.35):
        check_alive(vref, NOMINAL_HOT, NOMINAL_HOT)
    for vref in (0.95, 1.45, 0.0, -1.2):
        with pytest.raises(SimulationError, match="vref"):
            check_alive(vref, NOMINAL_HOT, NOMINAL_HOT)


def test_sweep_passes_and_names_the_worst_point_in_either_order():
    temps = np.arange(-40, 126, 5.0)
    nominal = 1.018 * 8.617333e-5 * (temps + 273.15) * math.log(24)
    vref = np.full_like(temps, 1.2)
    check_alive(vref, nominal, nominal)

    for order in (slice(None), slice(None, None, -1)):
        bad_vref = vref.copy()
        bad_vref[0], bad_vref[-1] = 0.9, 1.45
        with pytest.raises(SimulationError, match=r"vref is 0\.9 V"):
            check_alive(bad_vref[order], nominal[order], nominal[order])

        bad_drop = nominal.copy()
        bad_drop[0], bad_drop[-1] = 0.0, 1.6 * nominal[-1]
        with pytest.raises(SimulationError, match="r0 drop is 0 times"):
            check_alive(vref[order], bad_drop[order], nominal[order])

        one_bad = nominal.copy()
        one_bad[-1] = 1.6 * nominal[-1]
        with pytest.raises(SimulationError, match="r0 drop is 1.6 times"):
            check_alive(vref[order], one_bad[order], nominal[order])


@pytest.mark.parametrize("vref, drop, nominal", [
    (math.nan, NOMINAL_COLD, NOMINAL_COLD),
    (1.2, math.nan, NOMINAL_COLD),
    (1.2, NOMINAL_COLD, math.nan),
    (1.2, None, NOMINAL_COLD),
    (None, NOMINAL_COLD, NOMINAL_COLD),
    ([], [], []),
    ([1.2, 1.2], [NOMINAL_COLD], [NOMINAL_COLD]),
    ("1.2 V", NOMINAL_COLD, NOMINAL_COLD),
    (1.2, NOMINAL_COLD, 0.0),
    (1.2, -NOMINAL_COLD, -NOMINAL_COLD),
])
def test_garbled_input_fails(vref, drop, nominal):
    with pytest.raises(SimulationError):
        check_alive(vref, drop, nominal)


def run_deck(path, folder):
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    return dict(FIGURE.findall(log)), log


def run_stub(folder, temperature_deck, drop, level, rzero):
    deck = folder / "case.cir"
    deck.write_text(f"* guard case\n.param drop={drop} level={level} rzero={rzero}\n.include {CASES / temperature_deck}\n.end\n")
    return run_deck(deck, folder)


@pytest.mark.parametrize("deck, point, current_ua", [
    ("guard_cold.cir", SLOW_COLD, 1.101),
    ("guard_hot.cir", FAST_HOT, 4.494),
])
def test_ngspice_guard_passes_healthy_corners(tmp_path, deck, point, current_ua):
    drop, level, rzero = point
    figures, log = run_stub(tmp_path, deck, drop, level, rzero)
    assert figures.get("alive") == "1", log
    assert float(figures["core_ua"]) == pytest.approx(current_ua, abs=1e-3)
    assert float(figures["core_vref_v"]) == pytest.approx(level)


@pytest.mark.parametrize("deck, nominal", [("guard_cold.cir", NOMINAL_COLD), ("guard_hot.cir", NOMINAL_HOT)])
@pytest.mark.parametrize("ratio, level, alive", [
    (1.0, 1.2, "1"),
    (0.55, 1.2, "1"),
    (1.45, 1.2, "1"),
    (1.0, 1.05, "1"),
    (1.0, 1.35, "1"),
    (0.0, 1.2, "0"),
    (0.45, 1.2, "0"),
    (1.6, 1.2, "0"),
    (-1.0, 1.2, "0"),
    (1.0, 0.95, "0"),
    (1.0, 1.45, "0"),
])
def test_ngspice_guard_windows(tmp_path, deck, nominal, ratio, level, alive):
    figures, log = run_stub(tmp_path, deck, f"{ratio * nominal:.6g}", level, "41.1k")
    assert figures.get("alive") == alive, log


@pytest.mark.parametrize("deck", ["guard_missing.cir", "guard_no_op.cir"])
def test_ngspice_guard_refuses_garbled_decks(tmp_path, deck):
    figures, log = run_deck(CASES / deck, tmp_path)
    assert figures.get("alive") == "0", log
    assert re.search(r"^Error", log, re.M), log
