import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "logic"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_testbench_figures():
    assert figures.testbench_figures(case("testbench.log")) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("name, message", [
    ("testbench_twice.log", "not one"),
    ("testbench_garbled.log", "not a count"),
    ("sta.log", "not one"),
])
def test_testbench_lines_that_fail(name, message):
    with pytest.raises(FigureError, match=message):
        figures.testbench_figures(case(name))


def test_worst_slacks():
    assert figures.worst_slacks(case("sta.log")) == {"setup": pytest.approx(76.7727), "hold": pytest.approx(1.0441)}


@pytest.mark.parametrize("name, message", [
    ("sta_unconstrained.log", "no constrained path"),
    ("sta_no_hold.log", "not one"),
    ("testbench.log", "not one"),
])
def test_slack_lines_that_fail(name, message):
    with pytest.raises(FigureError, match=message):
        figures.worst_slacks(case(name))


def test_route_violations_are_the_last_count():
    assert figures.route_violations(case("route.log")) == 0


def test_route_log_without_a_count_fails():
    with pytest.raises(FigureError):
        figures.route_violations(case("route_cut.log"))


def test_die_area():
    assert figures.die_area_um2(case("die.def")) == pytest.approx(39.435 ** 2)


def test_polygon_die_fails():
    with pytest.raises(FigureError):
        figures.die_area_um2(case("die_polygon.def"))
