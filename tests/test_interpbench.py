import numpy as np
import pytest

from betdll import interpbench, measure, spice
from betdll.interpbench import InterpBenchError

VDD = 1.2
T = 2.5e-9
PS = 1e-12
UNIT = T / 64


# positions and the top's netlist

def test_gray_code_moves_one_bit_a_step_round_the_circle():
    codes = [interpbench.gray(position) for position in range(64)]
    assert codes[:4] == [0, 1, 3, 2]
    assert interpbench.gray(16) == 24
    for old, new in zip(codes, codes[1:] + codes[:1]):
        assert bin(old ^ new).count("1") == 1


def test_select_pairs_and_steps():
    assert interpbench.select_of(31) == (3, 7)
    assert interpbench.select_of(32) == (4, 0)
    assert interpbench.tap_pair(0) == (8, 1)
    assert interpbench.tap_pair(7) == (7, 8)
    assert interpbench.position_step(63, 0) == 1
    assert interpbench.position_step(0, 63) == -1
    assert interpbench.position_step(5, 5) == 0
    with pytest.raises(InterpBenchError):
        interpbench.position_step(24, 32)
    with pytest.raises(InterpBenchError):
        interpbench.select_of(64)


def test_read_top_finds_the_strobe_interpolators_nets():
    top = interpbench.read_top(interpbench.TOP.read_text(), interpbench.INTERP.read_text())
    assert top["ports"][:2] == ["vdd", "vss"]
    assert len(top["taps"]) == 8 and len(top["selects"]) == 6
    assert len(set(top["taps"]) & set(top["selects"])) == 0
    assert "sel0_b" in top["complements"]
    assert all(probe.startswith("v(xdut.xint_strobe.") for probe in interpbench.select_probes(top)[6:])


TOP_TEXT = """.subckt betdll vdd vss ref_in rst_n code7 code6 code5 code4 code3 code2 code1 code0 band1 band0
+ pos5 pos4 pos3 pos2 pos1 pos0 strobe clkout
xint_strobe vdd vss ta tb tc td te tf tg th s2 s1 s0 f2 f1 f0 pi interp ; strobe
.ends betdll
"""
INTERP_TEXT = """.subckt interp vdd vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sel2 sel1 sel0 fine2 fine1 fine0 out
xn sel0_b sel0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends interp
"""


def test_read_top_maps_ports_to_nets():
    top = interpbench.read_top(TOP_TEXT, INTERP_TEXT)
    assert top["taps"] == ["ta", "tb", "tc", "td", "te", "tf", "tg", "th"]
    assert top["selects"] == ["s2", "s1", "s0", "f2", "f1", "f0"]
    assert top["complements"] == ["sel0_b"]


@pytest.mark.parametrize("top_text, interp_text", [
    (TOP_TEXT.replace("pos0 ", ""), INTERP_TEXT),
    (TOP_TEXT.replace("xint_strobe", "xother"), INTERP_TEXT),
    (TOP_TEXT.replace(" pi interp", " interp"), INTERP_TEXT),
    (TOP_TEXT, INTERP_TEXT.replace("sel0_b", "nsel")),
    (TOP_TEXT.replace(".ends betdll", ""), INTERP_TEXT),
])
def test_read_top_rejects_a_changed_netlist(top_text, interp_text):
    with pytest.raises(InterpBenchError):
        interpbench.read_top(top_text, interp_text)


def test_pwl_holds_levels_and_gives_a_constant_as_a_value():
    assert interpbench.pwl([1, 1], [0.0, 5e-9], VDD) == "1.2"
    text = interpbench.pwl([0, 1, 1, 0], [0.0, 2e-9, 3e-9, 4e-9], VDD)
    assert text == "pwl(0 0 2e-09 0 2.05e-09 1.2 4e-09 1.2 4.05e-09 0)"


def test_deck_wires_every_port_of_the_top():
    top = interpbench.read_top(interpbench.TOP.read_text(), interpbench.INTERP.read_text())
    text = interpbench.deck("t", "h.spice", "n.spice", top, VDD, T, [], ["v(strobe_far)"], 10e-9, 200, "d.txt")
    line = next(row for row in text.splitlines() if row.startswith("xdut "))
    assert line.split()[1:-1] == [("0" if port == "vss" else port) for port in top["ports"]]
    assert "set num_threads=1" in text and "tran 1.25e-11 1e-08 0 1.25e-11" in text


# simulation log

GMIN_LOG = """Warning: singular matrix:  check node xdut.xline.dummy_clk

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdut.xline.xrl_mid

Note: Dynamic gmin stepping completed
"""
SOURCE_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdut.xti0.mid

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xdut.xsel.bin2_b

Note: Source stepping completed
"""


@pytest.mark.parametrize("log", [GMIN_LOG, SOURCE_LOG])
def test_stepping_warnings_alone_pass(log):
    assert interpbench.stepping_warnings_only("data\n" + log)


@pytest.mark.parametrize("log", [
    GMIN_LOG + "Warning: singular matrix:  check node x\n",
    GMIN_LOG.replace("Note: Dynamic gmin stepping completed\n", ""),
    SOURCE_LOG.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n"),
    GMIN_LOG + "Error: Transient op failed, timestep too small\n",
    "no warning at all\n",
])
def test_other_failures_are_not_passed(log):
    assert not interpbench.stepping_warnings_only(log)


# lock point

def test_table_delay_is_exact_at_measured_codes_and_straight_in_x_between():
    entry = {"codes": [0, 16, 48, 96, 160, 255], "delay": [model_delay(0, c) for c in (0, 16, 48, 96, 160, 255)]}
    assert interpbench.table_delay(entry, 16) == pytest.approx(model_delay(0, 16))
    # D = F + K x is straight in x, so the interpolation between 96 and 160 is exact at 128
    assert interpbench.table_delay(entry, 128) == pytest.approx(model_delay(0, 128), rel=1e-9)
    # a table listed backwards reads the same
    backwards = {"codes": entry["codes"][::-1], "delay": entry["delay"][::-1]}
    assert interpbench.table_delay(backwards, 128) == pytest.approx(model_delay(0, 128), rel=1e-9)


@pytest.mark.parametrize("entry", [{"codes": [0, 255], "delay": [3e-9]}, {"codes": [0, 255], "delay": [3e-9, float("nan")]},
                                   {"codes": [16, 255], "delay": [3e-9, 2e-9]}, {"codes": [0], "delay": [3e-9]}])
def test_table_delay_rejects_a_garbled_or_short_table(entry):
    with pytest.raises(InterpBenchError):
        interpbench.table_delay(entry, 0 if entry["codes"][0] == 16 else 128)


def test_committed_line_reads_the_corners_table():
    from betdll import params

    found = interpbench.committed_line("tt")
    table = params.line_table(params.load("tt"))
    assert sorted(found) == [0, 1, 2, 3]
    assert interpbench.table_delay(found[2], 16) == pytest.approx(table[2]["delay"][table[2]["codes"].index(16)])
    assert interpbench.table_delay(found[0], 16) > interpbench.table_delay(found[0], 128) > 0


def test_committed_line_fails_on_a_stale_or_missing_file(tmp_path):
    import json

    from betdll import params

    with pytest.raises(InterpBenchError, match="missing"):
        interpbench.committed_line("tt", tmp_path)
    data = json.loads(params.path_for("tt").read_text())
    data["source_hash"] = "0" * 64
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(InterpBenchError, match="stale"):
        interpbench.committed_line("tt", tmp_path)


def test_lock_band_is_the_first_band_longer_than_the_period():
    delay16 = {0: 2.45e-9, 1: 2.8e-9, 2: 3.2e-9, 3: 3.7e-9}
    assert interpbench.lock_band(delay16, T) == 1
    assert interpbench.lock_band(delay16, 1.876e-9) == 0
    assert interpbench.lock_band(delay16, 3.333e-9) == 3
    with pytest.raises(spice.LineOutOfRange):
        interpbench.lock_band(delay16, 4e-9)
    with pytest.raises(InterpBenchError):
        interpbench.lock_band({0: float("nan"), 1: 3e-9}, T)


FIXED = 0.45e-9
GAINS = {0: 620e-9, 1: 720e-9, 2: 850e-9, 3: 1000e-9}


def model_delay(band, code, gains=GAINS):
    return FIXED + gains[band] / (code + interpbench.CODE_OFFSET)


TABLE_CODES = [0, 16, 48, 96, 160, 255]


def line_with(gains=GAINS):
    return {band: {"codes": TABLE_CODES, "delay": [model_delay(band, code, gains) for code in TABLE_CODES]}
            for band in gains}


def test_lock_point_solves_the_model_in_the_chosen_band():
    found = line_with()
    for period in (1 / 300e6, T, 1 / 533e6):
        band, code, step = interpbench.lock_point(found, period)
        assert band == interpbench.lock_band({b: model_delay(b, 16) for b in GAINS}, period)
        assert abs(model_delay(band, code) - period) <= step / 2
        assert model_delay(band, code + 1) < period < model_delay(band, code - 1)
        assert step == pytest.approx(model_delay(band, code - 0.5) - model_delay(band, code + 0.5), rel=1e-3)

    # twice band 1's gain: far longer at code 16, so far higher a code for the same period
    gains = {**GAINS, 1: 2 * GAINS[1]}
    band, code, _ = interpbench.lock_point(line_with(gains), 1 / 300e6)
    assert band == 1 and code > 150


def test_lock_point_rejects_a_line_that_does_not_fall_or_reach():
    found = line_with()
    rising = {"codes": TABLE_CODES, "delay": [2.6e-9 + code * PS for code in TABLE_CODES]}
    with pytest.raises(InterpBenchError):
        interpbench.lock_point({**found, 0: rising}, T)
    with pytest.raises(spice.LineOutOfRange):
        interpbench.lock_point(found, 1.3e-9)
    with pytest.raises(spice.LineOutOfRange):
        interpbench.lock_point(found, 5e-9)


def test_corrected_code_moves_against_the_delay_error():
    assert interpbench.corrected(40, T + 30 * PS, T, 10 * PS) == 43
    assert interpbench.corrected(40, T - 30 * PS, T, 10 * PS) == 37
    assert interpbench.corrected(250, T + 300 * PS, T, 10 * PS) == 255


def test_secant_code_between_the_nearest_points():
    def delay(code):
        return 0.5e-9 + 600e-9 / (code + interpbench.CODE_OFFSET)

    target = delay(40)
    code, step = interpbench.secant_code([(16, delay(16)), (128, delay(128)), (44, delay(44))], target)
    assert code == 40
    assert step == pytest.approx(600e-9 / (40 + interpbench.CODE_OFFSET) ** 2)
    with pytest.raises(InterpBenchError):
        interpbench.secant_code([(16, 2.5e-9), (30, 2.6e-9)], T)
    with pytest.raises(InterpBenchError):
        interpbench.secant_code([(16, 2.5e-9), (16, 2.4e-9)], T)


def test_checked_delay_holds_d_within_the_code_steps():
    with pytest.raises(InterpBenchError):
        interpbench.checked_delay(T + 25 * PS, T, 10 * PS, 2, "run")
    with pytest.raises(InterpBenchError):
        interpbench.checked_delay(T - 25 * PS, T, 10 * PS, 2, "run")
    assert interpbench.checked_delay(T + 15 * PS, T, 10 * PS, 2, "run") == T + 15 * PS


def square(time, start, period, high):
    phase = np.mod(time - start, period)
    return VDD * ((phase < high) & (time >= start))


def test_line_delay_of_edges_after_a_time():
    time = np.arange(0, 60e-9, 5 * PS)
    tap0 = square(time, 1.2e-9, T, T / 2)
    tap8 = square(time, 1.2e-9 + 2.53e-9, T, T / 2)
    assert interpbench.line_delay(time, tap0, tap8, VDD, T, 10e-9) == pytest.approx(2.53e-9, abs=1 * PS)
    with pytest.raises(InterpBenchError):
        interpbench.line_delay(time, tap0, tap8, VDD, T, 55e-9)


# strobe runs

def test_change_times_walk_through_the_phases():
    changes, stop = interpbench.change_times(T, 64)
    hold = 4 * T + 5 * T / 64
    assert np.diff(changes) == pytest.approx(np.full(63, hold))
    assert stop == pytest.approx(changes[-1] + hold)
    phases = np.round(np.mod(changes - interpbench.START, T) / UNIT).astype(int) % 64
    assert len(set(phases)) == 64


def test_paired_skews_take_the_last_edge_and_the_clock_before_it():
    clock = 1e-9 + T * np.arange(6)
    strobe = clock + 700 * PS + 10 * PS * np.arange(6)
    skews = interpbench.paired_skews(strobe, clock, [(0.0, 3.9e-9), (3.9e-9, 9e-9)], T)
    assert skews == pytest.approx([700 * PS, 720 * PS])


def test_paired_skews_fail_without_edges():
    clock = 1e-9 + T * np.arange(3)
    with pytest.raises(InterpBenchError, match="no strobe edge"):
        interpbench.paired_skews(clock + 1e-10, clock, [(20e-9, 21e-9)], T)
    with pytest.raises(InterpBenchError, match="no clkout edge"):
        interpbench.paired_skews(np.array([0.5e-9]), clock, [(0.0, 1e-9)], T)


def test_straight_line_spanning_one_spacing():
    skews = 625 * PS + 39 * PS * np.arange(9)
    figures = interpbench.linearity(skews)
    assert figures["inl"] == pytest.approx(0, abs=1e-15)
    assert figures["fine_range"] == pytest.approx(8 * 39 * PS)
    assert figures["spacing"] == pytest.approx(8 * 39 * PS)
    assert figures["fine_range_error"] == pytest.approx(0, abs=1e-15)
    assert figures["monotonic"]


def test_inl_is_against_the_end_points():
    # a bow of 8 ps: the end-point line misses the middle by 8 ps, the best fit by about half that
    position = np.arange(9)
    skews = 39 * PS * position + 8 * PS * (1 - ((position - 4) / 4) ** 2)
    figures = interpbench.linearity(skews)
    assert figures["inl"] == pytest.approx(8 * PS)
    assert 3 * PS < figures["inl_fit"] < 6 * PS


def test_bump_sets_the_inl():
    skews = 39 * PS * np.arange(9)
    skews[4] += 9 * PS
    figures = interpbench.linearity(skews)
    assert figures["inl"] == pytest.approx(9 * PS)
    assert figures["dnl"] == pytest.approx(9 * PS)


def test_short_fine_range_shows_at_the_tap_step():
    skews = 625 * PS + 35 * PS * np.arange(9)
    skews[8] = skews[0] + 312 * PS
    figures = interpbench.linearity(skews)
    assert figures["fine_range"] == pytest.approx(280 * PS)
    assert figures["fine_range_error"] == pytest.approx(32 * PS)
    assert figures["inl"] == pytest.approx(32 * PS * 7 / 8)


def test_flat_step_is_not_monotonic():
    skews = 39 * PS * np.arange(9)
    skews[3] = skews[2]
    assert not interpbench.linearity(skews)["monotonic"]


def test_linearity_rejects_wrong_input():
    with pytest.raises(InterpBenchError):
        interpbench.linearity(np.arange(8) * PS)
    with pytest.raises(InterpBenchError):
        interpbench.linearity([np.nan] * 9)


def test_clock_offsets_and_shift():
    reference = 1e-9 + T * np.arange(20)
    clock = reference + 300 * PS
    clock[10:] += 4 * PS
    windows = [(0.0, 1e-9 + 9.5 * T), (1e-9 + 9.5 * T, 1.0)]
    offsets = interpbench.clock_offsets(clock, reference, windows, T)
    assert offsets == pytest.approx([300 * PS, 304 * PS])
    assert interpbench.clkout_shift(offsets) == pytest.approx(4 * PS)
    assert interpbench.clkout_shift(offsets[::-1]) == pytest.approx(4 * PS)
    assert interpbench.clkout_shift([301 * PS, 296 * PS, 299 * PS]) == pytest.approx(5 * PS)


def test_clock_offsets_fail_without_edges():
    reference = 1e-9 + T * np.arange(5)
    with pytest.raises(InterpBenchError):
        interpbench.clock_offsets(reference + 300 * PS, reference, [(30e-9, 40e-9)], T)
    with pytest.raises(InterpBenchError):
        interpbench.clock_offsets(np.array([0.5e-9]), reference, [(0.0, 1e-9)], T)
    with pytest.raises(measure.MeasureError):
        interpbench.clkout_shift([300 * PS])


def test_select_windows_pick_each_select_at_fine_0_at_its_last_hold():
    start, path = 16, interpbench.CLOCK_PATH + interpbench.INL_PATH
    changes, stop = interpbench.change_times(T, len(path))
    windows = interpbench.select_windows(changes, stop, T, start, path)
    assert len(windows) == 8
    assert windows[4] == pytest.approx((changes[1] + T, changes[2]))
    assert windows[1] == pytest.approx((changes[6] + T, changes[7]))
    assert windows[2] == pytest.approx((changes[7] + T, changes[8]))
    assert windows[3] == pytest.approx((changes[-1] + T, stop))
    with pytest.raises(InterpBenchError):
        interpbench.select_windows(changes[:5], changes[4] + 5 * T, T, start, path[:5])


def test_high_times_and_quarter_error():
    time = np.arange(0, 40e-9, 2 * PS)
    strobe = square(time, 1e-9 + T / 4 + 30 * PS, T, 0.46 * T)
    clock = square(time, 1e-9 + 10 * PS, T, T / 2)
    rise = measure.crossings(time, strobe, VDD / 2, "rise")
    fall = measure.crossings(time, strobe, VDD / 2, "fall")
    clock_rise = measure.crossings(time, clock, VDD / 2, "rise")
    clock_fall = measure.crossings(time, clock, VDD / 2, "fall")
    high = interpbench.high_times(rise, fall, 10e-9, 30e-9)
    assert np.mean(high) == pytest.approx(0.46 * T, abs=3 * PS)

    # the falling edge closes 0.04 T earlier than the clock's, rising edges keep 20 ps
    assert interpbench.quarter_error(rise, clock_rise, 10e-9, 30e-9, 16, T) == pytest.approx(20 * PS, abs=3 * PS)
    assert interpbench.quarter_error(fall, clock_fall, 10e-9, 30e-9, 16, T) == pytest.approx(
        20 * PS - 0.04 * T, abs=3 * PS)
    with pytest.raises(InterpBenchError):
        interpbench.quarter_error(rise, clock_rise, 50e-9, 60e-9, 16, T)
    with pytest.raises(InterpBenchError):
        interpbench.high_times(rise, fall[:-3], 10e-9, 40e-9)


# retiming

def tap_edges(count=12, start=1e-9, high=T / 2):
    """Rises and falls at the interpolator's inputs tap1 to tap8 of a line at D = T."""
    rises, falls = {}, {}
    for index in range(1, 9):
        rises[index] = start + index * T / 8 + T * np.arange(count)
        falls[index] = rises[index] + high
    return rises, falls


def test_move_margins_against_the_low_window():
    rises, falls = tap_edges()
    cycle = 1e-9 + 5 * T

    # (3, 7) to (4, 0): taps 3, 4 and 5 are low from tap5's fall to tap3's next rise
    window = (cycle + 5 * T / 8 + T / 2, cycle + 3 * T / 8 + T)
    crossings = [window[0] + 60 * PS, window[0] + 90 * PS, window[0] + 150 * PS]
    setup, hold = interpbench.move_margins(crossings, 31, 32, rises, falls)
    assert hold == pytest.approx(60 * PS)
    assert setup == pytest.approx(cycle + 4 * T / 8 + T - crossings[-1])

    # a fine move in pair 3: setup runs to tap3's rise, not to tap5's
    setup, hold = interpbench.move_margins(crossings, 27, 28, rises, falls)
    assert hold == pytest.approx(window[0] - (cycle + 4 * T / 8 + T / 2) + 60 * PS)
    assert setup == pytest.approx(window[1] - crossings[-1])


def test_move_margins_go_negative_when_a_tap_is_high():
    rises, falls = tap_edges()
    cycle = 1e-9 + 5 * T
    early = cycle + 5 * T / 8 + T / 2 - 40 * PS
    setup, hold = interpbench.move_margins([early], 31, 32, rises, falls)
    assert hold == pytest.approx(-40 * PS)

    # tap4 of the new pair rose 25 ps before the crossing, so the hold runs to its fall
    late = cycle + 4 * T / 8 + T + 25 * PS
    setup, hold = interpbench.move_margins([late], 31, 32, rises, falls)
    assert setup == pytest.approx(-25 * PS)
    assert hold == pytest.approx(25 * PS - T / 2)


def test_select_margins_need_a_crossing_in_every_move():
    rises, falls = tap_edges()
    cycle = 1e-9 + 5 * T
    crossings = [np.array([cycle + 1.2 * T]), np.array([cycle + 1.25 * T])]
    spans = [(cycle + 0.5 * T, cycle + 2 * T), (cycle + 2 * T, cycle + 3 * T)]
    with pytest.raises(InterpBenchError, match="no select net moved"):
        interpbench.select_margins(crossings, spans, [(31, 32), (32, 31)], rises, falls)
    setup, hold = interpbench.select_margins(crossings, spans[:1], [(31, 32)], rises, falls)
    assert setup.size == 1 and hold[0] == pytest.approx(cycle + 1.2 * T - (cycle + 5 * T / 8 + T / 2))
    with pytest.raises(InterpBenchError):
        interpbench.select_margins(crossings, spans, [(31, 32)], rises, falls)


def test_move_margins_need_the_taps():
    rises, falls = tap_edges()
    del rises[5]
    with pytest.raises(InterpBenchError):
        interpbench.move_margins([1e-9 + 5.9 * T], 31, 32, rises, falls)
    with pytest.raises(measure.MeasureError):
        interpbench.move_margins([np.nan], 30, 31, *tap_edges())


def test_worst_margin_over_parts_and_frequencies():
    margins = {300e6: {"setup": np.array([400 * PS, 380 * PS]), "hold": np.array([90 * PS])},
               533e6: {"setup": np.array([210 * PS]), "hold": np.array([70 * PS, 95 * PS])}}
    assert interpbench.worst_margin(margins) == pytest.approx(70 * PS)
    margins[300e6]["setup"][1] = 30 * PS
    assert interpbench.worst_margin(margins) == pytest.approx(30 * PS)
    swapped = {533e6: margins[533e6], 300e6: margins[300e6]}
    assert interpbench.worst_margin(swapped) == pytest.approx(30 * PS)
    margins[533e6]["hold"] = np.array([])
    with pytest.raises(measure.MeasureError):
        interpbench.worst_margin(margins)


def test_net_crossings_of_a_quiet_net_and_a_broken_one():
    time = np.arange(0, 9.5e-9, 10 * PS)
    wave = square(time, 2e-9, 4e-9, 2e-9)
    assert interpbench.net_crossings(time, wave, VDD) == pytest.approx([2e-9, 4e-9, 6e-9, 8e-9], abs=10 * PS)
    assert interpbench.net_crossings(time, np.zeros_like(time), VDD).size == 0
    with pytest.raises(measure.MeasureError):
        interpbench.net_crossings(time, np.full_like(time, np.nan), VDD)


# glitches

def walk_edges(steps, extra=None, start=1e-9, cycles_per_step=4, settle=3):
    """Strobe rises of a walk whose position rises by one at each change, and the change times."""
    rises, changes = [], []
    position, time = 0, start
    for step in range(steps + 1):
        if step:
            changes.append(time - T / 3)
            position += 1
        for _ in range(cycles_per_step if step else settle):
            rises.append(time + position * UNIT)
            time += T
    rises = np.array(rises)
    if extra is not None:
        rises = extra(rises)
    return rises, np.array(changes), time + T / 2


def test_clean_walk_has_no_glitch():
    rises, changes, stop = walk_edges(64)
    bad, checked = interpbench.glitch_count(rises, changes, [1] * 64, stop, T)
    assert bad == 0
    assert checked == 64 * 4


def test_double_edge_in_a_cycle_is_counted():
    rises, changes, stop = walk_edges(10, lambda edges: np.sort(np.append(edges, edges[20] + 0.4 * T)))
    bad, _ = interpbench.glitch_count(rises, changes, [1] * 10, stop, T)
    assert bad == 2


def test_seven_eighths_jump_at_the_wrap_is_counted():
    # (7, 7) to (0, 0) passes through (0, 7): one edge 7/8 of a tap late, then back
    def split(edges):
        edges = edges.copy()
        edges[3 + 4 * 63 + 1] += 7 * UNIT
        return edges

    rises, changes, stop = walk_edges(64, split)
    bad, _ = interpbench.glitch_count(rises, changes, [1] * 64, stop, T)
    assert bad == 2


def test_missing_or_wrong_steps_are_counted_or_refused():
    rises, changes, stop = walk_edges(8)
    # commanded down while the strobe moves up
    bad, _ = interpbench.glitch_count(rises, changes, [1] * 7 + [-1], stop, T)
    assert bad == 1
    with pytest.raises(InterpBenchError):
        interpbench.glitch_count(rises, changes, [1] * 7, stop, T)
    with pytest.raises(InterpBenchError):
        interpbench.glitch_count(rises, changes, [1] * 7 + [2], stop, T)
    with pytest.raises(InterpBenchError):
        interpbench.glitch_count(rises[:10], changes, [1] * 8, stop, T)


def test_walk_shift_is_one_period_for_64_steps():
    rises, changes, stop = walk_edges(64)
    clock = 1e-9 - 200 * PS + T * np.arange(int((stop - 1e-9) / T) + 3)
    assert interpbench.walk_shift(rises, clock, changes[0], stop, T) == pytest.approx(T)
    rises, changes, stop = walk_edges(32)
    assert interpbench.walk_shift(rises, clock, changes[0], stop, T) == pytest.approx(T / 2)
    # a lost step leaves the walk one step short
    rises, changes, stop = walk_edges(64)
    rises[3 + 4 * 30:] -= UNIT
    assert interpbench.walk_shift(rises, clock, changes[0], stop, T) == pytest.approx(T - UNIT)
    with pytest.raises(InterpBenchError):
        interpbench.walk_shift(rises, clock, 0.5e-9, stop, T)


def fake_line(delay):
    calls = []

    def run(band, code):
        calls.append(code)
        return {"delay": delay(code)}

    return run, calls


def test_at_lock_follows_a_line_that_the_model_misses():
    # the run reads band 0 shorter by 0.3 ps a code than the table's model, so the first code is 40 ps off
    found = line_with()
    run, calls = fake_line(lambda code: model_delay(0, code) - (code - 16) * 0.3 * PS)
    result = interpbench.at_lock(run, found, 1 / 533e6, 1, "test")
    assert len(calls) >= 2 and calls[0] != calls[-1]
    assert abs(result["delay"] - 1 / 533e6) <= result["code_step"]
    assert result["band"] == 0 and result["code"] == calls[-1]


def test_at_lock_with_a_check_runs_the_measurement_once():
    found = line_with()
    run, calls = fake_line(lambda code: model_delay(0, code) + 20 * PS)
    checks = []

    def check(band, code):
        checks.append(code)
        return run(band, code)["delay"]

    result = interpbench.at_lock(run, found, T, 1, "test", check)
    assert len(checks) == 2 and calls[-1] == checks[-1] and len(calls) == 3
    assert abs(result["delay"] - T) <= result["code_step"]


def test_at_lock_moves_a_check_without_operating_point_one_code_on():
    found = line_with()
    run, calls = fake_line(lambda code: model_delay(0, code) + 20 * PS)
    checks = []

    def check(band, code):
        checks.append(code)
        if len(checks) == 1:
            raise interpbench.OperatingPointError("check: no operating point on either solver")
        return run(band, code)["delay"]

    result = interpbench.at_lock(run, found, T, 1, "test", check)
    assert checks[1] == checks[0] + 1 and len(checks) == 3
    assert calls[-1] == checks[-1] and result["code"] == checks[-1]
    assert abs(result["delay"] - T) <= result["code_step"]


def test_at_lock_keeps_its_attempts_after_a_check_without_operating_point():
    # the line is 30 ps short of the table one code on, so the search needs all its attempts
    found = line_with()
    run, _ = fake_line(lambda code: model_delay(0, code) - (code - 10) * 1.5 * PS)
    checks = []

    def check(band, code):
        checks.append(code)
        if len(checks) == 1:
            raise interpbench.OperatingPointError("check: no operating point on either solver")
        return run(band, code)["delay"]

    result = interpbench.at_lock(run, found, 1 / 533e6, 1, "test", check)
    assert len(checks) <= interpbench.MAX_RUNS + 1
    assert abs(result["delay"] - 1 / 533e6) <= result["code_step"]


def test_at_lock_fails_on_a_second_check_without_operating_point():
    found = line_with()
    run, _ = fake_line(lambda code: model_delay(0, code) + 20 * PS)

    def check(band, code):
        raise interpbench.OperatingPointError("check: no operating point on either solver")

    with pytest.raises(interpbench.OperatingPointError):
        interpbench.at_lock(run, found, T, 1, "test", check)


@pytest.mark.parametrize("failing", ["run", "last check"])
def test_at_lock_fails_without_operating_point_in_the_run_or_the_last_check(failing):
    found = line_with()
    run, _ = fake_line(lambda code: model_delay(0, code) + 20 * PS)

    def broken(band, code):
        raise interpbench.OperatingPointError("no operating point on either solver")

    with pytest.raises(interpbench.OperatingPointError):
        if failing == "run":
            interpbench.at_lock(broken, found, T, 1, "test")
        else:
            interpbench.at_lock(run, found, T, 1, "test", broken)


def test_at_lock_fails_when_the_line_does_not_follow():
    found = line_with()
    run, calls = fake_line(lambda code: T + 40 * PS + (code % 2) * 5 * PS)
    with pytest.raises(InterpBenchError):
        interpbench.at_lock(run, found, T, 1, "test")
    assert len(calls) <= interpbench.MAX_RUNS


# one 400 MHz run, end to end on synthetic waves

def wave_from(rises, falls, time, ramp=20 * PS):
    points = sorted([(t, 0.0) for t in rises] + [(t + ramp, VDD) for t in rises]
                    + [(t, VDD) for t in falls] + [(t + ramp, 0.0) for t in falls])
    times, levels = zip(*points)
    return np.interp(time, times, levels, left=0.0)


def test_strobe_figures_of_an_ideal_interpolator():
    start, path = interpbench.INL_START, interpbench.CLOCK_PATH + interpbench.INL_PATH
    changes, stop = interpbench.change_times(T, len(path), interpbench.STROBE_SETTLE_TIME)
    time = np.arange(0, stop + T, 2 * PS)
    cycles = np.arange(int(stop / T) + 2)
    tap0 = interpbench.START + 0.2e-9 + cycles * T
    clock = tap0 + 1.1e-9

    # the position in effect at an edge is the one commanded more than a period before it
    positions = np.array([start] + list(path))
    in_effect = positions[np.searchsorted(changes, clock - T, side="right")]
    strobe = clock + in_effect * T / 64 + 5 * PS
    waves = {
        "v(xdut.tap0)": wave_from(tap0, tap0 + T / 2, time),
        "v(xdut.tap8)": wave_from(tap0 + T + 3 * PS, tap0 + 1.5 * T + 3 * PS, time),
        "v(clkout_far)": wave_from(clock, clock + T / 2, time),
        "v(strobe_far)": wave_from(strobe, strobe + 0.48 * T, time),
    }
    top = {"taps": [], "selects": [], "complements": []}
    out = interpbench.strobe_figures(time, waves, VDD, T, changes, stop, start, path, top)
    assert out["rise"]["inl"] == pytest.approx(0, abs=0.5 * PS)
    assert out["rise"]["spacing"] == pytest.approx(T / 8, abs=0.5 * PS)
    assert out["fall"]["spacing"] == pytest.approx(T / 8, abs=0.5 * PS)
    assert out["clkout_shift"] == pytest.approx(0, abs=0.5 * PS)
    assert out["duty"] == pytest.approx(48, abs=0.1)
    assert out["rise_quarter"] == pytest.approx(5 * PS, abs=0.5 * PS)
    assert out["fall_quarter"] == pytest.approx(5 * PS - 0.02 * T, abs=0.5 * PS)
    assert out["delay"] == pytest.approx(T + 3 * PS, abs=0.5 * PS)

    # a strobe that never leaves 16 has no INL sequence
    with pytest.raises(InterpBenchError):
        interpbench.strobe_figures(time, waves, VDD, T, changes, stop, start, path[:10], top)


# runs, with ngspice replaced

def fake_solvers(tmp_path, monkeypatch, klu_stops, plain_stops, gear_stops=True):
    """ngspice replaced: each solver stops the run with 'Timestep too small' or runs through."""
    decks = []

    def fake_run(text, run_dir, name, timeout=0):
        decks.append(text)
        stops = klu_stops if "klu" in text else gear_stops if "gear" in text else plain_stops
        if stops:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            raise spice.SimulationError(f"{name}: 'Timestep too small' in log")
        (tmp_path / f"{name}.log").write_text("")
        return ""

    monkeypatch.setattr(interpbench.spice, "run", fake_run)
    return decks


def test_run_deck_falls_back_to_the_default_solver(tmp_path, monkeypatch):
    decks = fake_solvers(tmp_path, monkeypatch, klu_stops=True, plain_stops=False)
    interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "d")
    assert len(decks) == 2 and interpbench.KLU_OPTION in decks[0]
    assert interpbench.PLAIN_OPTION + "\n" in decks[1] and "klu" not in decks[1]


def test_run_deck_tries_klu_on_every_deck(tmp_path, monkeypatch):
    # a deck after one that KLU stopped is tried on KLU again, and one that KLU runs is not rerun
    decks = fake_solvers(tmp_path, monkeypatch, klu_stops=True, plain_stops=False)
    interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "d")
    decks = fake_solvers(tmp_path, monkeypatch, klu_stops=False, plain_stops=True)
    interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "e")
    assert len(decks) == 1 and interpbench.KLU_OPTION in decks[0]


def test_run_deck_takes_gear_when_both_solvers_stop_in_the_transient(tmp_path, monkeypatch):
    decks = fake_solvers(tmp_path, monkeypatch, klu_stops=True, plain_stops=True, gear_stops=False)
    interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "d")
    assert len(decks) == 3 and interpbench.PLAIN_OPTION + "\n" in decks[1]
    assert interpbench.GEAR_OPTION + "\n" in decks[2] and "klu" not in decks[2] and "trap" not in decks[2]


def test_run_deck_fails_when_all_three_stop(tmp_path, monkeypatch):
    decks = fake_solvers(tmp_path, monkeypatch, klu_stops=True, plain_stops=True)
    with pytest.raises(spice.SimulationError):
        interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "d")
    assert len(decks) == 3


def test_run_deck_names_an_operating_point_that_neither_solver_finds(tmp_path, monkeypatch):
    def fake_run(text, run_dir, name, timeout=0):
        message = "Error: The operating point could not be simulated successfully.\n" if "klu" not in text else ""
        (tmp_path / f"{name}.log").write_text(message + "doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
        raise spice.SimulationError(f"{name}: 'Timestep too small' in log")

    monkeypatch.setattr(interpbench.spice, "run", fake_run)
    with pytest.raises(interpbench.OperatingPointError):
        interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "d")


def test_run_deck_stopped_in_the_transient_is_no_operating_point_failure(tmp_path, monkeypatch):
    fake_solvers(tmp_path, monkeypatch, klu_stops=True, plain_stops=True)
    with pytest.raises(spice.SimulationError) as caught:
        interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "d")
    assert not isinstance(caught.value, interpbench.OperatingPointError)


def test_run_deck_keeps_other_failures(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, run_dir, name, timeout=0):
        decks.append(text)
        (tmp_path / f"{name}.log").write_text("Error: incomplete or empty netlist\n")
        raise spice.SimulationError(f"{name}: 'Error' in log")

    monkeypatch.setattr(interpbench.spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        interpbench.run_deck(f"deck\n{interpbench.KLU_OPTION}\n.end\n", tmp_path, "d")
    assert len(decks) == 1


def test_delay_run_reads_the_line_at_the_end(tmp_path, monkeypatch):
    top = interpbench.read_top(interpbench.TOP.read_text(), interpbench.INTERP.read_text())
    seen = {}

    def fake_simulate(text, run_dir, name, probes):
        seen["text"] = text
        time = np.arange(0, interpbench.START + interpbench.CHECK_CYCLES * T, 1 * PS)
        return time, {probes[0]: square(time, 1.2e-9, T, T / 2), probes[1]: square(time, 1.2e-9 + T - 7 * PS, T, T / 2)}

    monkeypatch.setattr(interpbench, "simulate", fake_simulate)
    delay = interpbench.delay_run(tmp_path, "check", "h", "n", top, VDD, T, 1, 40, 0)
    assert delay == pytest.approx(T - 7 * PS, abs=1 * PS)
    assert "v_band0 band0_src 0 1.2" in seen["text"] and "v_code3 code3_src 0 1.2" in seen["text"]


def test_settled_window_keeps_clear_of_the_select_load():
    spans = [(0.0, 10e-9), (10e-9, 20e-9), (20e-9, 30e-9), (30e-9, 40e-9)]
    assert interpbench.settled_window([16, 17, 16, 15], spans, 16, T) == (0.0, 10e-9)
    assert interpbench.settled_window([15, 16, 17, 16], spans, 16, T) == pytest.approx((40e-9 - 1.5 * T, 40e-9))
    with pytest.raises(InterpBenchError):
        interpbench.settled_window([15, 14, 13, 12], spans, 16, T)
