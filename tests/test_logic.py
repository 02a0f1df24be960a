import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "logic"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402


sys.path.insert(0, str(CASES))

from die_def import die_def  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_testbench_figures():
    assert figures.testbench_figures(case("testbench.log")) == {"failures": 0, "unknown_outputs": 0}


def test_worst_slacks():
    assert figures.worst_slacks(case("sta.log")) == {"setup": pytest.approx(76.7727), "hold": pytest.approx(1.0441)}


def test_route_violations_are_the_last_count():
    assert figures.route_violations(case("route.log")) == 0


def test_die_area():
    assert figures.die_area_um2(die_def((0, 0), (39435, 39435))) == pytest.approx(39.435 ** 2)


@pytest.mark.parametrize("reader, text, message", [
    (figures.testbench_figures, case("testbench_twice.log"), "not one"),
    (figures.testbench_figures, case("testbench_garbled.log"), "not a count"),
    (figures.testbench_figures, case("sta.log"), "not one"),
    (figures.worst_slacks, case("sta_unconstrained.log"), "no constrained path"),
    (figures.worst_slacks, case("sta_no_hold.log"), "not one"),
    (figures.worst_slacks, case("testbench.log"), "not one"),
    (figures.route_violations, case("route_cut.log"), "no 'Number of violations'"),
    (figures.die_area_um2, die_def((0, 0), (0, 40000), (40000, 40000), (40000, 0)), "no single UNITS"),
    (figures.die_area_um2, die_def((0, 0), (0, 0)), "empty"),
])
def test_unreadable_outputs_fail(reader, text, message):
    with pytest.raises(FigureError, match=message):
        reader(text)
