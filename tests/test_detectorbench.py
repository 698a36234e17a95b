import numpy as np
import pytest

from betdll import detectorbench
from betdll.detectorbench import DetectorBenchError

VDD = 1.2
PERIOD = detectorbench.PERIOD


def edges(launch=10e-9, interval=2.47e-9, tap0_delay=0.5e-9, line=2.45e-9, tap_buffer=0.13e-9,
          data_gate=0.05e-9, clock_tap0_delay=0.49e-9, clock_buffer=0.126e-9, clock_gate=0.058e-9):
    """Rise lists around one sampled edge, as named in PROBES."""
    ref = launch + interval
    tap0 = launch + tap0_delay
    tap8 = tap0 + line
    clock_tap0 = ref + clock_tap0_delay
    tapb8 = tap8 + np.array([-PERIOD, 0, PERIOD]) + tap_buffer
    return {
        "ref": np.array([launch - PERIOD, launch, ref, ref + PERIOD]),
        "tap0": np.array([tap0 - PERIOD, tap0, clock_tap0]),
        "tap8": np.array([tap8 - PERIOD, tap8, tap8 + PERIOD]),
        "tapb0": np.array([tap0 - PERIOD + tap_buffer, tap0 + tap_buffer, clock_tap0 + clock_buffer]),
        "tapb8": tapb8,
        "clks": np.array([clock_tap0 + clock_buffer + clock_gate]),
        "tapg8": tapb8 + data_gate,
    }


def test_event_splits_the_error_into_its_parts():
    rises = edges()
    found = detectorbench.event(rises, rises["clks"][0])
    assert found["delay"] == pytest.approx(2.45e-9, abs=1e-15)
    assert found["interval"] == pytest.approx(2.47e-9, abs=1e-15)
    assert found["error"] == pytest.approx(-20e-12, abs=1e-15)
    assert found["drift"] == pytest.approx(-10e-12, abs=1e-15)
    assert found["buffer_skew"] == pytest.approx(-4e-12, abs=1e-15)
    assert found["gate_skew"] == pytest.approx(8e-12, abs=1e-15)
    assert found["pins"] == pytest.approx(-14e-12, abs=1e-15)
    assert found["clks_skew"] == pytest.approx(174e-12, abs=1e-15)
    assert found["error"] == pytest.approx(
        found["pins"] + found["drift"] + found["buffer_skew"] + found["gate_skew"], abs=1e-15)


def test_event_sign_follows_a_late_line_and_a_slow_data_gate():
    early = detectorbench.event(edges(line=2.45e-9), edges(line=2.45e-9)["clks"][0])
    late = detectorbench.event(edges(line=2.50e-9), edges(line=2.50e-9)["clks"][0])
    assert late["error"] - early["error"] == pytest.approx(50e-12, abs=1e-15)
    assert late["pins"] - early["pins"] == pytest.approx(50e-12, abs=1e-15)
    slow = detectorbench.event(edges(data_gate=0.06e-9), edges(data_gate=0.06e-9)["clks"][0])
    assert slow["gate_skew"] - early["gate_skew"] == pytest.approx(-10e-12, abs=1e-15)
    assert slow["pins"] - early["pins"] == pytest.approx(10e-12, abs=1e-15)
    assert slow["error"] == pytest.approx(early["error"], abs=1e-15)


def test_event_rejects_a_tap_edge_far_from_the_clock():
    rises = edges(line=1.6e-9)
    with pytest.raises(DetectorBenchError, match="not the edge"):
        detectorbench.event(rises, rises["clks"][0])


def test_event_rejects_a_clock_without_its_tapb0_edge():
    rises = edges()
    rises["tapb0"] = np.array([rises["clks"][0] + 10e-12])
    with pytest.raises(DetectorBenchError, match="tapb0"):
        detectorbench.event(rises, rises["clks"][0])


def test_event_rejects_a_data_pin_without_its_gate_edge():
    rises = edges()
    rises["tapg8"] = rises["tapb8"] + 0.6 * PERIOD
    with pytest.raises(DetectorBenchError, match="tapg8"):
        detectorbench.event(rises, rises["clks"][0])


def trapezoids(time, rises, width=PERIOD / 2, edge=20e-12):
    volts = np.zeros_like(time)
    for rise in rises:
        volts += VDD * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1))
    return volts


def record(bits, errors):
    """A PROBES record with one sampled edge every four periods and q8 set after each."""
    time = np.arange(0, (4 * len(bits) + 6) * PERIOD, 2e-12)
    columns = {name: [] for name in detectorbench.PROBES[:-1]}
    clocks = []
    for number, error in enumerate(errors):
        rises = edges(launch=4e-9 + 4 * number * PERIOD, interval=2.45e-9 - error)
        for name in columns:
            columns[name] += list(rises[name][1:2] if name in ("ref", "tap0", "tap8", "tapb0", "tapb8", "tapg8")
                                  else rises[name])
        columns["ref"].append(rises["ref"][2])
        columns["tap0"].append(rises["tap0"][2])
        columns["tapb0"].append(rises["tapb0"][2])
        clocks.append(rises["clks"][0])
    values = [trapezoids(time, columns[name]) for name in detectorbench.PROBES[:-1]]
    q = np.full_like(time, 0.0)
    for clock, bit in zip(clocks, bits):
        q[time >= clock + 0.1e-9] = VDD * bit
    return time, np.column_stack(values + [q])


def test_events_read_decisions_and_the_one_before():
    time, values = record([1, 0, 0], [-8e-12, 3e-12, 12e-12])
    found = detectorbench.events(time, values, VDD)
    assert [entry["decision"] for entry in found] == [1, 0, 0]
    assert [entry["previous"] for entry in found] == [None, 1, 0]
    assert [entry["error"] for entry in found] == pytest.approx([-8e-12, 3e-12, 12e-12], abs=0.1e-12)


def test_events_reject_a_spurious_clock_pulse():
    # en4 moving while tapb0 is high adds a clks pulse one period after a sampled edge
    time, values = record([1, 0, 0], [-8e-12, 3e-12, 12e-12])
    clks = detectorbench.PROBES.index("clks")
    first = detectorbench.events(time, values, VDD)[0]["clock"]
    values[:, clks] += trapezoids(time, [first + PERIOD], width=0.2e-9)
    with pytest.raises(DetectorBenchError, match="clks rose"):
        detectorbench.events(time, values, VDD)


def test_events_reject_an_unresolved_output():
    time, values = record([1, 0], [-8e-12, 3e-12])
    values[time > 15e-9, -1] = VDD / 2
    with pytest.raises(DetectorBenchError, match="unresolved"):
        detectorbench.events(time, values, VDD)


def test_events_reject_a_missing_probe():
    time, values = record([1, 0], [-8e-12, 3e-12])
    with pytest.raises(DetectorBenchError, match="probes"):
        detectorbench.events(time, values[:, :-1], VDD)


def test_events_reject_a_flat_tap():
    time, values = record([1, 0], [-8e-12, 3e-12])
    values[:, detectorbench.PROBES.index("tap8")] = 0.0
    with pytest.raises(DetectorBenchError, match="tap8"):
        detectorbench.events(time, values, VDD)


def checked(pairs, drift=-3e-12, buffer=1e-12, gate=2e-12):
    return [{"error": error, "decision": bit, "previous": 1, "pins": error - drift - buffer - gate,
             "drift": drift, "buffer_skew": buffer, "gate_skew": gate, "clks_skew": 120e-12, "delay": 2.45e-9,
             "interval": 2.45e-9 - error} for error, bit in pairs]


def test_search_starts_at_the_guess_and_doubles_away_from_one_side():
    assert detectorbench.next_error([], 4e-12, step=2e-12) == 4e-12
    ones = checked([(4e-12, 1)])
    assert detectorbench.next_error(ones, 4e-12, step=2e-12) == pytest.approx(6e-12)
    ones = checked([(4e-12, 1), (6e-12, 1)])
    assert detectorbench.next_error(ones, 4e-12, step=2e-12) == pytest.approx(10e-12)
    zeros = checked([(4e-12, 0)])
    assert detectorbench.next_error(zeros, 4e-12, step=2e-12) == pytest.approx(2e-12)


def test_search_bisects_then_stops_at_the_resolution():
    tests = checked([(4e-12, 1), (6e-12, 0)])
    assert detectorbench.next_error(tests, 4e-12, resolution=1e-12) == pytest.approx(5e-12)
    tests = checked([(4e-12, 1), (6e-12, 0), (5e-12, 0)])
    assert detectorbench.next_error(tests, 4e-12, resolution=1e-12) is None


def test_summary_gives_the_zero_and_parts_that_add_up():
    tests = checked([(4e-12, 1), (6e-12, 0), (5e-12, 0), (-2e-12, 1)])
    zero = detectorbench.summary(tests)
    assert zero["zero"] == pytest.approx(4.5e-12)
    assert zero["width"] == pytest.approx(1e-12)
    assert zero["drift"] == pytest.approx(-3e-12)
    assert zero["gate_skew"] == pytest.approx(2e-12)
    assert zero["offset"] == pytest.approx(4.5e-12)
    assert zero["offset"] + zero["drift"] + zero["buffer_skew"] + zero["gate_skew"] == pytest.approx(zero["zero"])


def test_summary_rejects_decisions_that_change_twice():
    tests = checked([(4e-12, 0), (6e-12, 1)])
    with pytest.raises(DetectorBenchError, match="change once"):
        detectorbench.summary(tests)


def test_summary_rejects_a_one_sided_search():
    with pytest.raises(DetectorBenchError, match="no decision change"):
        detectorbench.summary(checked([(4e-12, 1), (6e-12, 1)]))


def test_reference_edges_follow_each_retime():
    reference = detectorbench.Reference(first=1e-9, period=2.5e-9)
    assert reference.edge(3) == pytest.approx(8.5e-9)
    reference.retime(3, 2.4e-9)
    assert reference.edge(3) == pytest.approx(8.5e-9)
    assert reference.edge(5) == pytest.approx(13.3e-9)
    reference.retime(5, 2.6e-9)
    assert reference.edge(4) == pytest.approx(10.9e-9)
    assert reference.edge(7) == pytest.approx(18.5e-9)
    assert reference.index_before(13.4e-9) == 5
    with pytest.raises(DetectorBenchError):
        reference.index_before(0.5e-9)


def test_code_for_picks_the_code_nearest_the_period():
    table = {0: {"codes": [0, 16, 48], "delay": [2.7e-9, 2.6e-9, 2.4e-9]}}
    code, delay = detectorbench.code_for(table, period=2.5e-9)
    assert code == 32
    assert delay == pytest.approx(2.5e-9)


def slow_like_table():
    # band 0 tops out under 2.5 ns, as at the slow corner, band 1 reaches past it
    return {0: {"codes": [0, 16, 255], "delay": [2.49e-9, 2.36e-9, 1.68e-9]},
            1: {"codes": [0, 16, 255], "delay": [2.86e-9, 2.70e-9, 1.86e-9]},
            2: {"codes": [0, 16, 255], "delay": [3.32e-9, 3.14e-9, 2.10e-9]}}


def test_lock_band_is_the_first_band_longer_than_the_period_at_code_16():
    band, code, delay = detectorbench.lock_band(slow_like_table(), period=2.5e-9)
    assert band == 1 and delay == pytest.approx(2.5e-9, abs=5e-12)
    assert 16 < code < 255
    # a band 0 that is longer than T at code 16 is taken, as at tt
    table = slow_like_table()
    table[0] = {"codes": [0, 16, 255], "delay": [2.70e-9, 2.54e-9, 1.50e-9]}
    assert detectorbench.lock_band(table, period=2.5e-9)[0] == 0


def test_lock_band_skips_a_band_that_reaches_the_period_only_below_code_16():
    table = slow_like_table()
    table[0] = {"codes": [0, 16, 255], "delay": [2.55e-9, 2.45e-9, 1.68e-9]}
    assert detectorbench.lock_band(table, period=2.5e-9)[0] == 1


def test_lock_band_without_a_long_enough_band_or_with_a_garbled_one_raises():
    with pytest.raises(DetectorBenchError, match="no band"):
        detectorbench.lock_band(slow_like_table(), period=4e-9)
    with pytest.raises(DetectorBenchError):
        detectorbench.lock_band({})
    table = slow_like_table()
    table[0] = {"codes": [0, 16], "delay": [2.7e-9]}
    with pytest.raises(DetectorBenchError, match="do not pair"):
        detectorbench.lock_band(table, period=2.5e-9)


def test_code_for_rejects_a_missing_band_or_an_unreachable_period():
    with pytest.raises(DetectorBenchError, match="no band"):
        detectorbench.code_for({1: {"codes": [0, 16], "delay": [2.7e-9, 2.6e-9]}})
    with pytest.raises(DetectorBenchError, match="does not reach"):
        detectorbench.code_for({0: {"codes": [0, 16], "delay": [2.7e-9, 2.6e-9]}}, period=2.5e-9)
    with pytest.raises(DetectorBenchError, match="do not pair"):
        detectorbench.code_for({0: {"codes": [0, 16], "delay": [2.7e-9]}})


def test_top_instances_keep_the_detector_and_drop_the_outputs():
    kept = detectorbench.top_instances(detectorbench.TOP.read_text())
    names = [line.split()[0] for line in kept]
    assert {"xs8", "xline", "xtb0", "xgate_clk", "xgate8", "xtie_clk"} <= set(names)
    assert not {"xtbc", "xtic", "xtkc"} & set(names)
    assert not {"xint_strobe", "xint_clk", "xsel", "xob_clk"} & set(names)
    assert all(" vss " not in f" {line} " for line in kept)
    sampler = next(line for line in kept if line.startswith("xs8 "))
    assert sampler.split()[1:8] == ["vdd", "0", "tapg8", "vref", "clks", "q8", "qb8"]
    gate = next(line for line in kept if line.startswith("xgate_clk "))
    assert gate.split()[1:6] == ["vdd", "0", "tapb0", "en4", "clks"]


def test_top_instances_fail_without_the_sampler():
    text = detectorbench.TOP.read_text()
    with pytest.raises(DetectorBenchError, match="xs8"):
        detectorbench.top_instances(text.replace("\nxs8 ", "\n* xs8 "))
    with pytest.raises(DetectorBenchError, match="no whole betdll"):
        detectorbench.top_instances(text.replace(".ends betdll", ""))
    with pytest.raises(DetectorBenchError, match="xgate8"):
        detectorbench.top_instances(text.replace("\nxgate8 ", "\n* xgate8 "))


NETLIST = """.subckt dline vdd vss line_in clk_in tap0 clk_rep
X0 xrl_mid line_in xrl_vp vdd sg13_lv_pmos w=2.5u l=0.13u
X1 xs1_mid tap0 xs1_vp vdd sg13_lv_pmos w=2.5u l=0.13u
X2 xrc_vn nbias vss vss sg13_lv_nmos w=4u l=0.5u
X3 tap0 0 cap_cmim w=1u l=1u
.ends dline
.subckt sampler vdd vss d vref clk q qb
xtd sx di tail vss sg13_lv_nmos w=1u l=0.13u
xinner a b c inner
.ends sampler
.subckt inner a b c
xn a b c c sg13_lv_nmos w=1u l=0.13u
.ends inner
"""
TOP_TEXT = """.subckt betdll vdd vss
xline vdd vss line_in clk_in tap0 clk_rep dline
xs8 vdd vss tapb8 vref clks q8 qb8 sampler
.ends betdll
"""


def test_devices_walk_the_hierarchy():
    line = detectorbench.devices(NETLIST, TOP_TEXT, "xline")
    assert line == ["@n.xline.x0.nsg13_lv_pmos", "@n.xline.x1.nsg13_lv_pmos", "@n.xline.x2.nsg13_lv_nmos"]
    assert detectorbench.devices(NETLIST, TOP_TEXT, "xs8") == ["@n.xs8.xtd.nsg13_lv_nmos", "@n.xs8.xinner.xn.nsg13_lv_nmos"]
    with pytest.raises(DetectorBenchError, match="no instance"):
        detectorbench.devices(NETLIST, TOP_TEXT, "xs7")


def test_mismatch_check_fails_a_sample_whose_devices_do_not_move():
    shifts = {"gate": np.array([1e-3, -2e-3]), "sampler": np.zeros(3)}
    figures, notes, failures = detectorbench.mismatch_check(shifts, np.array([1e-3, 0.0]), statistical=True)
    assert failures == ["mismatch does not reach the sampler devices"]
    assert figures["vt_gate_rms_mv"] == pytest.approx(np.sqrt(2.5))
    assert figures["vt_gate_mean_mv"] == pytest.approx(-0.5)
    assert figures["line_devices_mismatched"] == 1
    assert any("only 1 of the line's 2" in note for note in notes)


def test_mismatch_check_says_when_the_line_gets_none():
    shifts = {"gate": np.array([1e-3])}
    _, notes, failures = detectorbench.mismatch_check(shifts, np.zeros(4), statistical=True)
    assert not failures
    assert any("receive no mismatch" in note for note in notes)


def test_ledger_fails_two_seeds_with_the_same_devices(tmp_path):
    assert detectorbench.ledger_check(tmp_path, "1", np.array([1e-3, 2e-3])) is None
    assert detectorbench.ledger_check(tmp_path, "2", np.array([3e-3, 2e-3])) is None
    assert detectorbench.ledger_check(tmp_path, "1", np.array([1e-3, 2e-3])) is None
    assert detectorbench.ledger_check(tmp_path, "3", np.array([1e-3, 2e-3])) == "seed 3 drew the same devices as seed1"


# ngspice session output

FIRST_STOP = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdac.ont13

Note: Dynamic gmin stepping completed
 Reference value :  1.83000e-09
9 : condition met: stop  when time = 1.9e-09
doAnalyses: Too many iterations without convergence

tran simulation interrupted
"""


def check(text, stops=True):
    return detectorbench.checked_output(text, stops, "detector", "detector.log", "tran")


def test_a_singular_pivot_inside_a_completed_gmin_stepping_passes():
    assert "condition met" in check(FIRST_STOP)


def test_a_singular_matrix_after_the_stepping_fails():
    with pytest.raises(detectorbench.spice.SimulationError, match="singular matrix"):
        check(FIRST_STOP.replace(" Reference value", "Warning: singular matrix:  check node x\n Reference value"))


def test_a_singular_pivot_in_a_stepping_that_did_not_complete_fails():
    with pytest.raises(detectorbench.spice.SimulationError, match="singular matrix"):
        check(FIRST_STOP.replace("Note: Dynamic gmin stepping completed\n", ""))


def test_a_run_that_missed_its_stop_fails():
    with pytest.raises(detectorbench.spice.SimulationError, match="did not end at its stop"):
        check(FIRST_STOP.replace("9 : condition met: stop  when time = 1.9e-09\n", ""))


def test_a_timestep_failure_outside_a_stop_fails():
    with pytest.raises(detectorbench.spice.SimulationError, match="doAnalyses"):
        check("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", stops=False)
