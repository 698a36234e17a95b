import shutil
from pathlib import Path

import pytest

from betdll import flowbench
from betdll.flowbench import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reversed_lines(text):
    return "\n".join(reversed(text.splitlines())) + "\n"


def work_tree(tmp_path, slacks="slacks.rpt", final="final.json"):
    logs = tmp_path / "logs" / flowbench.DESIGN
    reports = tmp_path / "reports" / flowbench.DESIGN
    results = tmp_path / "results" / flowbench.DESIGN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / final, logs / "6_report.json")
    shutil.copy(CASES / slacks, reports / "6_slacks.rpt")
    shutil.copy(CASES / "crossings.rpt", reports / "6_crossings.rpt")
    shutil.copy(CASES / "derate.sdc", results / "6_1_fill.sdc")
    return tmp_path


# slack report

def test_slacks_known_answer():
    slacks = flowbench.corner_slacks(case("slacks.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(1.6256)
    assert slacks[("slow", "min")] == pytest.approx(0.3302)
    assert slacks[("fast", "max")] == pytest.approx(4.2082)
    assert slacks[("fast", "min")] == pytest.approx(0.1061)


def test_negative_slack_stays_negative():
    slacks = flowbench.corner_slacks(case("slacks-negative.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(-0.2150)
    assert slacks[("fast", "min")] == pytest.approx(-0.0123)


@pytest.mark.parametrize("turn", [lambda text: text, reversed_lines])
def test_worst_slack_in_either_order(turn):
    slacks = flowbench.corner_slacks(turn(case("slacks-negative.rpt")))
    assert slacks[("slow", "max")] == pytest.approx(-0.2150)
    assert slacks[("fast", "min")] == pytest.approx(-0.0123)


@pytest.mark.parametrize("name", ["slacks-garbled.rpt", "slacks-missing.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(ReportError):
        flowbench.corner_slacks(case(name))


def test_unconstrained_corner_fails():
    text = case("slacks.rpt").replace("corner fast min slack 0.1061 endpoint heartbeat[0]$_DFF_PN0_/D",
                                      "corner fast min none")
    with pytest.raises(ReportError):
        flowbench.corner_slacks(text)


# router and final metrics

def test_route_violations_known_answer():
    assert flowbench.route_violations(case("route.json")) == 3


def test_route_metric_missing_fails():
    with pytest.raises(ReportError):
        flowbench.route_violations(case("route-missing.json"))
    with pytest.raises(ReportError):
        flowbench.route_violations(case("route.json")[:40])


def test_design_figures_known_answer():
    design = flowbench.design_figures(case("final.json"))
    assert design["cell_count"] == 2757
    assert design["area_um2"] == pytest.approx(52920.6)
    assert design["hold_ws"] == pytest.approx(0.106108)


# derate from the SDC

def test_derate_known_answer():
    assert flowbench.derate_pct(case("derate.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("turn", [lambda text: text, reversed_lines])
def test_derate_takes_smaller_side_in_either_order(turn):
    assert flowbench.derate_pct(turn(case("derate-uneven.sdc"))) == pytest.approx(3.0)


def test_derate_missing_on_nets_is_zero():
    assert flowbench.derate_pct(case("derate-cells-only.sdc")) == 0.0


@pytest.mark.parametrize("name", ["derate-none.sdc", "derate-garbled.sdc"])
def test_bad_derate_fails(name):
    with pytest.raises(ReportError):
        flowbench.derate_pct(case(name))


# crossings

def test_crossings_counted():
    assert flowbench.crossing_endpoints(case("crossings.rpt")) == 102


def test_ordinary_crossing_fails():
    with pytest.raises(ReportError):
        flowbench.crossing_endpoints(case("crossings-ordinary.rpt"))


def test_missing_crossing_direction_fails():
    text = "\n".join(line for line in case("crossings.rpt").splitlines() if "clk_upd clk_reg fast" not in line)
    with pytest.raises(ReportError):
        flowbench.crossing_endpoints(text)


# the whole reading of a run folder

def test_figures_of_a_run(tmp_path):
    values = flowbench.figures(work_tree(tmp_path))
    assert values["route_violations"] == 3
    assert values["setup_slack_slow_ns"] == pytest.approx(1.6256)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1061)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["cell_count"] == 2757


def test_slacks_disagreeing_with_metrics_fail(tmp_path):
    with pytest.raises(ReportError):
        flowbench.figures(work_tree(tmp_path, slacks="slacks-negative.rpt"))


def test_missing_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "reports" / flowbench.DESIGN / "6_crossings.rpt").unlink()
    with pytest.raises(ReportError):
        flowbench.figures(work)
