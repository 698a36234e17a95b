import numpy as np
import pytest

from betdll import dacbench, spice
from betdll.measure import MeasureError

NS = 1e-9
PS = 1e-12


def trace(after, before=100 * PS, step=2 * PS, count_before=10, count_hold=20):
    """Samples every 1 ns, update at 10 ns; after lists the first responses as fractions of the step."""
    time = np.arange(count_before + count_hold) * NS
    moved = np.concatenate((np.zeros(count_before), after, np.ones(count_hold - len(after))))
    return time, before + step * moved


# following an edge down the line

def test_edge_chain_adds_the_hops_of_each_edge():
    period = 2.5 * NS
    start = np.arange(5) * period
    # three hops of 1 ns each, so the chain is longer than a period
    rises = [start, start + 1 * NS, start + 2 * NS, start + 3 * NS]
    stamp, delay = dacbench.edge_chain(rises)
    assert delay == pytest.approx(np.full(5, 3 * NS))
    assert stamp == pytest.approx(start + 1.5 * NS)


def test_edge_chain_drops_edges_that_have_not_arrived():
    start = np.array([0.0, 1.0, 2.0]) * NS
    rises = [start, start[:2] + 0.4 * NS]
    stamp, delay = dacbench.edge_chain(rises)
    assert delay == pytest.approx([0.4 * NS, 0.4 * NS])


@pytest.mark.parametrize("rises", [
    [np.array([0.0, 1.0])],
    [np.array([0.0, 1.0]), np.array([0.5, np.nan])],
    [np.array([0.0, 1.0]), np.array([0.7, 0.5])],
    [np.array([1.0, 2.0]), np.array([0.1, 0.2])],
    [np.array([0.0, 1.0]), "late"],
])
def test_edge_chain_rejects_short_garbled_or_broken_chains(rises):
    with pytest.raises(MeasureError):
        dacbench.edge_chain(rises)


# one step

def test_step_response_known_overshoot_and_settling():
    time, values = trace([1.5, 1.2, 1.05])
    figures = dacbench.step_response(time, values, 10 * NS, 29.5 * NS, 5 * NS)
    assert figures["step"] == pytest.approx(2 * PS)
    assert figures["overshoot"] == pytest.approx(0.5)
    assert figures["wrong_way"] == 0
    # 0.5 at 10 ns to 0.2 at 11 ns crosses 0.25 at 10.833 ns
    assert figures["settle"] == pytest.approx(0.8333 * NS, rel=1e-3)


def test_step_response_wrong_way_first_on_a_falling_step():
    time, values = trace([-0.6, 0.5, 0.9], step=-2 * PS)
    figures = dacbench.step_response(time, values, 10 * NS, 29.5 * NS, 5 * NS)
    assert figures["step"] == pytest.approx(-2 * PS)
    assert figures["wrong_way"] == pytest.approx(0.6)
    assert figures["overshoot"] == 0
    # error 0.5 of the step at 11 ns, 0.1 at 12 ns: the band is entered at 11.625 ns
    assert figures["settle"] == pytest.approx(1.625 * NS)


def test_step_response_settle_grows_with_a_tighter_band():
    time, values = trace([0.0, 0.5, 0.9, 0.99])
    loose = dacbench.step_response(time, values, 10 * NS, 29.5 * NS, 5 * NS)["settle"]
    tight = dacbench.step_response(time, values, 10 * NS, 29.5 * NS, 5 * NS, 0.05)["settle"]
    assert loose == pytest.approx(1.625 * NS)
    assert tight == pytest.approx(2.5556 * NS, rel=1e-3)


def test_step_response_gives_the_hold_as_a_lower_bound_when_still_moving():
    # a ramp through the final window leaves the last sample outside the band
    time, values = trace([0.0] * 15 + [0.0, 0.3, 0.6, 0.9, 1.2])
    figures = dacbench.step_response(time, values, 10 * NS, 29.5 * NS, 5 * NS)
    assert not figures["settled"]
    assert figures["settle"] == pytest.approx(19.5 * NS)


def test_step_response_removes_a_disturbance_repeating_every_update():
    # a dip of 0.6 of the step on every fourth sample, before and after an immediate step
    time, values = trace([1.0], count_before=12, count_hold=24)
    values[::4] -= 0.6 * 2 * PS
    plain = dacbench.step_response(time, values, 12 * NS, 35.5 * NS, 8 * NS)
    phased = dacbench.step_response(time, values, 12 * NS, 35.5 * NS, 8 * NS, period=1 * NS, phases=4)
    assert plain["settle"] > 20 * NS
    assert phased["settled"]
    assert phased["settle"] < 1 * NS
    assert phased["step"] == pytest.approx(2 * PS)
    assert phased["ripple"] == pytest.approx(0.6 * 2 * PS)
    assert phased["overshoot"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case", ["zero", "nan", "length", "window", "short"])
def test_step_response_rejects_bad_input(case):
    time, values = trace([1.0])
    t_update, t_end, window = 10 * NS, 29.5 * NS, 5 * NS
    if case == "zero":
        values = np.full(time.size, 100 * PS)
    elif case == "nan":
        values[15] = np.nan
    elif case == "length":
        values = values[:-1]
    elif case == "window":
        window = 20 * NS
    elif case == "short":
        t_end = 60 * NS
    with pytest.raises(MeasureError):
        dacbench.step_response(time, values, t_update, t_end, window)


def test_excursion_counts_only_the_part_outside_start_and_final():
    time, values = trace([-0.5, 0.3, 1.25])
    assert dacbench.excursion(time, values, 10 * NS, 29.5 * NS, 5 * NS) == pytest.approx(1 * PS)
    time, values = trace([0.3, 0.8])
    assert dacbench.excursion(time, values, 10 * NS, 29.5 * NS, 5 * NS) == 0


def test_error_at_reads_the_distance_after_a_delay():
    time, values = trace([0.5, 0.8, 0.9])
    assert dacbench.error_at(time, values, 10 * NS, 29.5 * NS, 5 * NS, 1 * NS) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        dacbench.error_at(time, values, 10 * NS, 29.5 * NS, 5 * NS, 30 * NS)


def test_cycle_means_remove_a_ripple_of_the_period():
    time = np.linspace(0, 10 * NS, 4001)
    values = 100e-6 + 20e-6 * np.sin(2 * np.pi * time / (2.5 * NS)) + 1e-6 * (time > 5 * NS)
    centres, means = dacbench.cycle_means(time, values, 0.0, 2.5 * NS, 4)
    assert centres == pytest.approx(np.array([1.25, 3.75, 6.25, 8.75]) * NS)
    assert means == pytest.approx([100e-6, 100e-6, 101e-6, 101e-6], rel=1e-5)
    with pytest.raises(MeasureError):
        dacbench.cycle_means(time, values, 0.0, 2.5 * NS, 5)
    with pytest.raises(MeasureError):
        dacbench.cycle_means(time, values[:-1], 0.0, 2.5 * NS, 4)


def test_wrong_way_count_counts_each_step_once():
    items = [
        {"name": "31_32", "edge": "rise", "wrong_way": 0.3},
        {"name": "31_32", "edge": "fall", "wrong_way": 0.6},
        {"name": "32_31", "edge": "rise", "wrong_way": 0.25},
        {"name": "127_128", "edge": "fall", "wrong_way": 0.26},
    ]
    assert dacbench.wrong_way_count(items) == 2
    assert dacbench.wrong_way_count(items[2:3]) == 0
    with pytest.raises(MeasureError):
        dacbench.wrong_way_count([])


def test_worst_picks_the_largest_in_either_order():
    small, large = {"settle": 1.0}, {"settle": 3.0}
    assert dacbench.worst([small, large], "settle") is large
    assert dacbench.worst([large, small], "settle") is large
    with pytest.raises(MeasureError):
        dacbench.worst([], "settle")


# line ports and schedule

def test_line_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "dline.sp"
    path.write_text(".subckt dline vdd vss line_in clk_in tap0 tap1 tap2 tap3 tap4\n"
                    "+ tap5 tap6 tap7 tap8 clk_rep ibias b0 b1 b2\nxa 1 2 r\n.ends dline\n")
    ports = dacbench.line_ports(path)
    assert ports[-4:] == ["ibias", "b0", "b1", "b2"]
    text, bits = dacbench.line_instance(ports, 5)
    assert bits == [0, 1, 2]
    assert "ibias_line band0 band1 band2 dline" in text


def test_line_instance_rejects_unknown_or_missing_ports():
    ports = dacbench.line_ports()
    with pytest.raises(spice.SimulationError):
        dacbench.line_instance(ports + ["trim"], 1)
    with pytest.raises(spice.SimulationError):
        dacbench.line_instance([port for port in ports if port != "tap8"], 1)


def test_line_ports_rejects_a_file_without_the_line(tmp_path):
    path = tmp_path / "dline.sp"
    path.write_text(".subckt stage vdd vss in out\n.ends stage\n")
    with pytest.raises(spice.SimulationError):
        dacbench.line_ports(path)


def test_schedule_passes_each_code_half_an_update_after_the_clock_rises():
    schedule = dacbench.RUNS["one_low"]
    rows = dacbench.schedule_times(schedule)
    update = dacbench.UPDATE_CYCLES / dacbench.FREQUENCY
    for code, kind, change, passed, end in rows:
        assert passed - change == pytest.approx(update / 2 - dacbench.CODE_DELAY)
    holds = [held for _, held, _ in schedule]
    assert rows[-1][4] == pytest.approx(rows[0][3] + sum(holds) * update)
    assert [row[0] for row in rows if row[1] == "one"] == [32, 31]


def test_runs_cover_the_carries_and_full_scale_both_ways():
    steps = []
    for schedule in dacbench.RUNS.values():
        codes = [code for code, _, _ in schedule]
        steps += [(a, b, kind) for a, (b, _, kind) in zip(codes, schedule[1:]) if kind]
    assert {(15, 16), (16, 15), (31, 32), (32, 31), (127, 128), (128, 127)} == {
        (a, b) for a, b, kind in steps if kind == "one"}
    assert {(0, 255), (255, 0)} == {(a, b) for a, b, kind in steps if kind == "full"}


def test_line_comes_from_the_netlist_that_holds_the_drawn_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dline vdd vss line_in\n.ends dline\n")
    assert dacbench.line_file(tmp_path, netlist, dacbench.LINE) == netlist
    assert dacbench.includes("head.spice", netlist, netlist).count(".include") == 2


def test_line_is_copied_when_the_netlist_lacks_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dac vdd vss\n.ends dac\n")
    line = dacbench.line_file(tmp_path, netlist, dacbench.LINE)
    assert line == tmp_path / "dline.sp"
    assert line.read_text() == dacbench.LINE.read_text()
    assert dacbench.includes("head.spice", netlist, line).count(".include") == 3


def test_one_code_runs_include_the_lock_codes_with_a_carry():
    lock = [code for code, _, kind in dacbench.RUNS["one_lock"]]
    assert all(12 <= code <= 20 for code in lock)
    # 15 to 16 moves all four binary cells and one thermometer cell
    assert {15, 16} <= set(lock)
    assert all(name.startswith("one") for name in dacbench.RUNS if name != "full")


def test_one_code_settle_takes_the_worst_of_every_one_code_run(monkeypatch, tmp_path):
    taken = {}

    def fake_step_runs(run_dir, head, netlist, line, vdd, band, band_bits, runs):
        taken.update(runs)
        items = [
            {"name": "15_16", "edge": "rise", "settle": 3.0e-9},
            {"name": "15_16", "edge": "current", "settle": 9.0e-9},
            {"name": "127_128", "edge": "fall", "settle": 2.0e-9},
        ]
        return items, [], 0.0

    monkeypatch.setattr(dacbench.spice, "corner_files", lambda run_dir, corner, cells: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(dacbench, "line_file", lambda run_dir, netlist, source: dacbench.LINE)
    monkeypatch.setattr(dacbench, "step_runs", fake_step_runs)
    assert dacbench.one_code_settle("tt", tmp_path, 1) == pytest.approx(3.0e-9)
    assert set(taken) == {"one_lock", "one_low", "one_carry"}


@pytest.mark.parametrize("code, name", [(21, "one_lock"), (0, "one_lock"), (40, "one_low"), (31, "one_low"),
                                        (100, "one_carry"), (255, "one_carry")])
def test_nearest_one_code_run(code, name):
    assert dacbench.nearest_one_code_run(code) == name


@pytest.mark.parametrize("code", [-1, 256, 2.5])
def test_nearest_one_code_run_rejects_a_code_outside_the_dac(code):
    with pytest.raises(ValueError):
        dacbench.nearest_one_code_run(code)


def test_one_code_settle_takes_only_the_named_runs(monkeypatch, tmp_path):
    taken = {}

    def fake_step_runs(run_dir, head, netlist, line, vdd, band, band_bits, runs):
        taken.update(runs)
        return [{"name": "31_32", "edge": "rise", "settle": 4.0e-9}], [], 0.0

    monkeypatch.setattr(dacbench.spice, "corner_files", lambda run_dir, corner, cells: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(dacbench, "line_file", lambda run_dir, netlist, source: dacbench.LINE)
    monkeypatch.setattr(dacbench, "step_runs", fake_step_runs)
    assert dacbench.one_code_settle("tt", tmp_path, 1, names=["one_low"]) == pytest.approx(4.0e-9)
    assert set(taken) == {"one_low"}
    with pytest.raises(ValueError):
        dacbench.one_code_settle("tt", tmp_path, 1, names=["full"])
    with pytest.raises(ValueError):
        dacbench.one_code_settle("tt", tmp_path, 1, names=[])
