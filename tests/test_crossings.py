import importlib.util
from pathlib import Path

import pytest

from wraref.deck import SimulationError

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

DECK = "* title\n.param code=16\n.param cload=2p\ncload vref 0 {cload}\n"


def test_override_sets_only_the_named_parameter():
    deck = crossings.override(DECK, {"cload": "20p"})
    assert ".param cload=20p" in deck and ".param cload=2p" not in deck
    assert ".param code=16" in deck and "cload vref 0 {cload}" in deck


def test_override_without_parameters_keeps_the_deck():
    assert crossings.override(DECK, {}) == DECK


def test_override_refuses_a_parameter_the_deck_does_not_set():
    with pytest.raises(SimulationError, match="iload 0 times"):
        crossings.override(DECK, {"iload": "1u"})


def test_override_refuses_a_parameter_set_twice():
    with pytest.raises(SimulationError, match="2 times"):
        crossings.override(DECK + ".param cload=3p\n", {"cload": "20p"})


def test_every_column_names_a_run():
    runs = {name for name, _, _ in crossings.RUNS}
    assert {run for _, run, _ in crossings.COLUMNS} <= runs
