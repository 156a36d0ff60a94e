import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("register_flow", ROOT / "bench" / "register_flow.py")
register_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(register_flow)
BenchError = register_flow.BenchError


def case(name):
    return (CASES / name).read_text()


def test_route_clean_is_zero():
    assert register_flow.parse_route_violations(
        case("register_flow_route_clean.json"), case("register_flow_drc_clean.rpt")) == 0


def test_route_counts_the_final_iteration():
    assert register_flow.parse_route_violations(
        case("register_flow_route_three.json"), case("register_flow_drc_three.rpt")) == 3


@pytest.mark.parametrize("metrics, report", [
    (None, "register_flow_drc_clean.rpt"),                       # no metrics
    ("register_flow_route_clean.json", None),                    # no DRC report
    ("register_flow_route_garbled.json", "register_flow_drc_clean.rpt"),
    ("register_flow_route_nocount.json", "register_flow_drc_clean.rpt"),
    ("register_flow_route_clean.json", "register_flow_drc_three.rpt"),   # they disagree
    ("register_flow_route_three.json", "register_flow_drc_clean.rpt"),
])
def test_route_missing_or_garbled_fails(metrics, report):
    with pytest.raises(BenchError):
        register_flow.parse_route_violations(
            case(metrics) if metrics else None, case(report) if report else None)


def test_slacks_known_answer():
    assert register_flow.parse_slacks(case("register_flow_sta_slow.log")) == {"setup": 11.0893, "hold": 0.4188}
    assert register_flow.parse_slacks(case("register_flow_sta_fast.log")) == {"setup": 11.5029, "hold": 0.1457}


@pytest.mark.parametrize("name", [
    "register_flow_sta_unconstrained.log",
    "register_flow_sta_crashed.log",
    "register_flow_sta_garbled.log",
])
def test_slacks_bad_log_fails(name):
    with pytest.raises(BenchError):
        register_flow.parse_slacks(case(name))


def test_slacks_empty_log_fails():
    with pytest.raises(BenchError):
        register_flow.parse_slacks("")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_either_order(order):
    slacks = {"slow": register_flow.parse_slacks(case("register_flow_sta_slow.log")),
              "fast": register_flow.parse_slacks(case("register_flow_sta_fast.log"))}
    setup = {corner: slacks[corner]["setup"] for corner in order}
    hold = {corner: slacks[corner]["hold"] for corner in order}
    assert register_flow.worst_of(setup) == (11.0893, "slow")
    assert register_flow.worst_of(hold) == (0.1457, "fast")


@pytest.mark.parametrize("values", [{"slow": -0.2, "fast": 0.3}, {"fast": 0.3, "slow": -0.2}])
def test_worst_of_negative(values):
    assert register_flow.worst_of(values) == (-0.2, "slow")


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        register_flow.worst_of({})


def test_design_stats():
    assert register_flow.parse_design_stats(case("register_flow_report.json")) == (62, 1110.41)
