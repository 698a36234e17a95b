import numpy as np
import pytest

from betdll import behavioural, loopbench, measure, spice

T = 2.5e-9
PS = 1e-12


# update log

def update_line(time_ps=1000.0, code=100, band=1, k=2, locked=0, lol=0, carry=0, borrow=0, vote="0", state=3,
                word="00011110"):
    return f"{time_ps} {code} {band} {k} {locked} {lol} {carry} {borrow} {vote} {state} {word}"


def test_read_updates_converts_time_to_seconds(tmp_path):
    path = tmp_path / "updates.txt"
    path.write_text(update_line(5250.0) + "\n" + update_line(15250.0, code=101) + "\n")
    rows = loopbench.read_updates(path)
    assert rows[:, 0] == pytest.approx([5.25e-9, 15.25e-9])
    assert rows[:, 1].tolist() == [100, 101]
    assert rows[:, 9].tolist() == [3, 3]
    assert rows[:, 10].tolist() == [0b00011110] * 2


def test_read_updates_reads_the_word_with_q8_on_top(tmp_path):
    path = tmp_path / "updates.txt"
    path.write_text(update_line(word="10000001") + "\n")
    assert loopbench.read_updates(path)[0, 10] == 129


@pytest.mark.parametrize("text", ["", update_line(vote="x") + "\n", "1000 100 1 2 0\n", update_line(word="0001111") + "\n",
                                  update_line(word="0001111x") + "\n", update_line()[:-9] + "\n"])
def test_read_updates_rejects_empty_or_garbled(tmp_path, text):
    path = tmp_path / "updates.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        loopbench.read_updates(path)


def test_read_updates_rejects_missing_file(tmp_path):
    with pytest.raises(OSError):
        loopbench.read_updates(tmp_path / "absent.txt")


# one lock rule for both runs

def gear_log(count, shift_at, drop_at=None, lol_at=None):
    times = (np.arange(count) + 1) * 4 * T
    gears = np.where(np.arange(count) >= shift_at, 5, 2)
    if drop_at is not None:
        gears[drop_at:] = 2
    lols = np.zeros(count)
    if lol_at is not None:
        lols[lol_at:] = 1
    return times, gears, lols


def test_lock_held_accepts_an_early_lock_held_to_the_end():
    times, gears, lols = gear_log(200, 20)
    locked, lock_time = loopbench.lock_held(times, gears, lols, 256, T, times[-1])
    assert locked == 1
    assert lock_time == pytest.approx(21 * 4 * T)


def test_lock_held_fails_a_late_lock():
    # gear 2^5 reached in the last five updates is no lock
    times, gears, lols = gear_log(200, 195)
    assert loopbench.lock_held(times, gears, lols, 256, T, times[-1])[0] == 0


def test_lock_held_fails_a_dropped_lock():
    times, gears, lols = gear_log(300, 20, drop_at=150)
    assert loopbench.lock_held(times, gears, lols, 256, T, times[-1])[0] == 0


def test_lock_held_fails_on_loss_of_lock_flag():
    times, gears, lols = gear_log(300, 20, lol_at=250)
    assert loopbench.lock_held(times, gears, lols, 256, T, times[-1])[0] == 0


def test_lock_held_fails_when_gear_never_shifts():
    times, gears, lols = gear_log(300, 400)
    locked, lock_time = loopbench.lock_held(times, gears, lols, 256, T, times[-1])
    assert locked == 0 and np.isnan(lock_time)


def test_lock_held_hold_is_counted_in_reference_cycles():
    # 64 updates are 256 cycles: exactly enough for the transistor run, not for the settling run
    times, gears, lols = gear_log(164, 100)
    stop = times[100] + 256 * T
    assert loopbench.lock_held(times, gears, lols, 256, T, stop)[0] == 1
    assert loopbench.lock_held(times, gears, lols, 600, T, stop)[0] == 0


def test_lock_held_rejects_garbled_input():
    times, gears, lols = gear_log(10, 2)
    with pytest.raises(measure.MeasureError):
        loopbench.lock_held(times, gears[:-1], lols, 256, T, times[-1])
    with pytest.raises(measure.MeasureError):
        loopbench.lock_held(times, gears, lols, 0, T, times[-1])


# divider on the transistor waveform

def divider_edges(ratio, cycles=64):
    ref = 1e-9 + np.arange(cycles) * T
    updates = ref[::ratio] + 0.4 * T
    # en4 high for one period centred on the sampled reference rise
    sampled = ref[2::ratio]
    return ref, updates, sampled - T / 2, sampled + T / 2


def test_update_check_passes_a_divide_by_4():
    ref, updates, rises, falls = divider_edges(4)
    bad_intervals, bad_windows, intervals, windows = loopbench.update_check(ref, updates, rises, falls, T)
    assert (bad_intervals, bad_windows) == (0, 0)
    assert intervals == 15 and windows >= 15


def test_update_check_fails_a_divide_by_8():
    ref, updates, rises, falls = divider_edges(8)
    bad_intervals, _, intervals, _ = loopbench.update_check(ref, updates, rises, falls, T)
    assert bad_intervals == intervals > 0


def test_update_check_fails_an_en4_that_holds_two_edges():
    ref, updates, rises, falls = divider_edges(4)
    _, bad_windows, _, windows = loopbench.update_check(ref, updates, rises, falls + T, T)
    assert bad_windows == windows


def test_update_check_fails_an_en4_that_misses_the_edge():
    ref, updates, rises, falls = divider_edges(4)
    _, bad_windows, _, windows = loopbench.update_check(ref, updates, rises + 0.6 * T, falls + 0.4 * T, T)
    assert bad_windows == windows


def test_update_check_rejects_missing_edges():
    ref, updates, rises, falls = divider_edges(4)
    with pytest.raises(measure.MeasureError):
        loopbench.update_check(ref, updates[:2], rises, falls, T)
    with pytest.raises(measure.MeasureError):
        loopbench.update_check(ref, updates, rises[5:], falls[:2], T)


# votes and steps against the line

def trajectory(error_ps, votes, codes, k=2):
    """tap0 rises every period; updates every four periods, 2.6 periods after their launching rise."""
    count = 4 * len(votes) + 8
    tap0 = np.arange(count) * T
    errors = np.zeros(count)
    rows = []
    for index, vote in enumerate(votes):
        launch = 4 * index + 1
        errors[launch] = error_ps[index] * PS
        rows.append([tap0[launch] + 2.6 * T, codes[index], 1, k, 0, 0, 0, 0, vote, 3])
    return tap0, errors, np.array(rows, dtype=float)


def test_vote_check_accepts_a_late_line_that_steps_up():
    tap0, errors, updates = trajectory([40] * 5, [0] * 5, [10, 10, 10, 10, 11])
    assert loopbench.vote_check(tap0, errors, updates, T, 20 * PS) == (0, 4, 1, 0, 1)


def test_vote_check_leaves_out_the_load_of_the_preset():
    # the log's first rows hold the reset code; the load of the preset is no correction
    tap0, errors, updates = trajectory([40] * 6, [0] * 6, [255, 16, 16, 16, 16, 17])
    updates[0, 9] = 0
    assert loopbench.vote_check(tap0, errors, updates, T, 20 * PS) == (0, 5, 1, 0, 1)
    updates[0, 9] = 3
    assert loopbench.vote_check(tap0, errors, updates, T, 20 * PS) == (0, 5, 2, 1, 2)


def test_vote_check_counts_an_early_vote_on_a_late_line():
    tap0, errors, updates = trajectory([40] * 5, [0, 0, 1, 0, 0], [10] * 5)
    assert loopbench.vote_check(tap0, errors, updates, T, 20 * PS)[0] == 1


def test_vote_check_fails_every_vote_of_an_inverted_sampler():
    # a sampler of the wrong sign votes early on a late line and walks the code down
    tap0, errors, updates = trajectory([40, 45, 50, 55, 60], [1] * 5, [10, 10, 10, 10, 9])
    sign_errors, judged, steps, wrong, judged_steps = loopbench.vote_check(tap0, errors, updates, T, 20 * PS)
    assert sign_errors == judged == 4
    assert wrong == judged_steps == 1


def test_vote_check_ignores_votes_inside_the_resolution():
    tap0, errors, updates = trajectory([10] * 5, [1] * 5, [10] * 5)
    assert loopbench.vote_check(tap0, errors, updates, T, 20 * PS) == (0, 0, 0, 0, 0)


def test_vote_check_judges_beyond_the_given_resolution():
    tap0, errors, updates = trajectory([30] * 5, [1] * 5, [10] * 5)
    assert loopbench.vote_check(tap0, errors, updates, T, 25 * PS)[1] == 4
    assert loopbench.vote_check(tap0, errors, updates, T, 35 * PS)[1] == 0


def test_vote_check_rejects_a_zero_resolution():
    tap0, errors, updates = trajectory([30] * 5, [1] * 5, [10] * 5)
    with pytest.raises(measure.MeasureError):
        loopbench.vote_check(tap0, errors, updates, T, 0.0)


# errors at the sampler's inputs

def pin_edges(error_ps, buffer_ps=40.0, clock_ps=55.0, cycles=12):
    """tap0 every period, tap8 one period later plus the error; tapg8 and clks after their buffers and gates."""
    tap0 = 1e-9 + np.arange(cycles) * T
    tap8 = tap0 + T + np.asarray(error_ps) * PS
    tapg8 = tap8 + buffer_ps * PS
    clks = tap0 + T + clock_ps * PS
    return tap0, tap8, tapg8, clks


def test_pin_errors_known_answer():
    tap0, tap8, tapg8, clks = pin_edges([30.0] * 12)
    errors = loopbench.pin_errors(tap0, tap8, tapg8, clks, T)
    assert errors.size == 12
    assert errors * 1e12 == pytest.approx([15.0] * 12, abs=1e-6)


def test_pin_errors_keep_the_sign_of_an_early_line():
    tap0, tap8, tapg8, clks = pin_edges([-30.0] * 12)
    assert loopbench.pin_errors(tap0, tap8, tapg8, clks, T) * 1e12 == pytest.approx([-45.0] * 12, abs=1e-6)


def test_pin_errors_swapped_inputs_flip_the_sign():
    tap0, tap8, tapg8, clks = pin_edges([30.0] * 12)
    straight = loopbench.pin_errors(tap0, tap8, tapg8, clks, T)
    swapped = loopbench.pin_errors(tap0, tap8, clks - 1e-15, tapg8, T)
    assert swapped[0] < 0 < straight[0]


def test_pin_errors_leave_an_edge_without_a_buffered_partner_unjudged():
    tap0, tap8, tapg8, clks = pin_edges([30.0] * 12)
    errors = loopbench.pin_errors(tap0, tap8, np.delete(tapg8, 4), clks, T)
    assert np.isnan(errors[4]) and np.isfinite(errors[3])


def test_pin_errors_reject_missing_edges():
    tap0, tap8, tapg8, clks = pin_edges([30.0] * 12)
    with pytest.raises(measure.MeasureError):
        loopbench.pin_errors(tap0, tap8[:0], tapg8, clks, T)
    with pytest.raises(measure.MeasureError):
        loopbench.pin_errors(tap0, tap8, tapg8, [], T)


def good_figures(**changes):
    out = {"locked": 1, "update_interval_errors": 0, "en4_window_errors": 0, "judged_votes": 30,
           "vote_sign_errors": 0, "judged_corrections": 5, "wrong_corrections": 0}
    out.update(changes)
    return out


def test_transistor_checks_pass_a_clean_run_not_yet_in_lock():
    assert loopbench.transistor_checks(good_figures(locked=0)) == 1
    assert loopbench.transistor_verdict(good_figures(locked=0)) == 0
    assert loopbench.transistor_checks(good_figures(locked=0, wrong_corrections=1)) == 0
    assert loopbench.transistor_checks(good_figures(locked=0, judged_corrections=0)) == 0
    assert loopbench.transistor_checks(good_figures(locked=0, update_interval_errors=1)) == 0


def test_transistor_verdict_passes_a_clean_run():
    assert loopbench.transistor_verdict(good_figures()) == 1


@pytest.mark.parametrize("changes", [
    {"locked": 0}, {"update_interval_errors": 40}, {"en4_window_errors": 1}, {"judged_votes": 0},
    {"vote_sign_errors": 3}, {"judged_corrections": 0}, {"wrong_corrections": 1},
])
def test_transistor_verdict_fails_each_broken_condition(changes):
    assert loopbench.transistor_verdict(good_figures(**changes)) == 0


# preset from the line table

def band_entry(fast, slow):
    codes = np.array([0, 16, 64, 128, 192, 255])
    return {"codes": codes, "delay": slow + (fast - slow) * codes / 255, "clock_skew": 0.0}


def test_preset_point_picks_the_first_band_holding_t_and_the_step():
    table = {0: band_entry(1.6e-9, 2.4e-9), 1: band_entry(2.2e-9, 3.3e-9), 2: band_entry(2.9e-9, 4.4e-9)}
    band, code, delays = loopbench.preset_point(table, T)
    assert band == 1
    assert delays[code] == pytest.approx(T + 50 * PS, abs=3 * PS)


def test_preset_point_takes_a_band_in_either_order_of_keys():
    table = {2: band_entry(2.9e-9, 4.4e-9), 1: band_entry(2.2e-9, 3.3e-9)}
    assert loopbench.preset_point(table, T)[0] == 1


def test_preset_point_raises_when_no_band_reaches():
    table = {0: band_entry(2.6e-9, 3.0e-9), 1: band_entry(2.8e-9, 3.6e-9)}
    with pytest.raises(spice.LineOutOfRange):
        loopbench.preset_point(table, T)


def test_interpolated_follows_a_line_that_goes_as_one_over_the_current():
    # D = 1 us / (code + 300) measured at the line bench's codes: straight lines between them read
    # 2.2 ps long at code 8 and 35 ps long near code 218, the model's cubic 0.2 and 9.6 ps
    codes = np.array([255, 0, 16, 48, 128])
    truth = 1e-6 / (np.arange(256) + 300)
    delays = loopbench.interpolated({"codes": codes, "delay": 1e-6 / (codes + 300)})
    assert np.max(np.abs(delays - truth)) < 12 * PS
    assert delays[8] == pytest.approx(truth[8], abs=0.4 * PS)
    assert np.all(np.diff(delays) < 0)


def test_interpolated_holds_the_end_delays_beyond_the_measured_codes():
    delays = loopbench.interpolated({"codes": [16, 128], "delay": [3.0e-9, 2.0e-9]})
    assert delays[0] == pytest.approx(3.0e-9) and delays[255] == pytest.approx(2.0e-9)


def test_interpolated_rejects_a_garbled_table():
    with pytest.raises(spice.SimulationError):
        loopbench.interpolated({"codes": [0, 255], "delay": [2.5e-9]})
    with pytest.raises(spice.SimulationError):
        loopbench.interpolated({"codes": [0, 255], "delay": [2.5e-9, float("nan")]})
    with pytest.raises(spice.SimulationError):
        loopbench.interpolated({"codes": [0, 16, 16, 255], "delay": [3e-9, 2.9e-9, 2.8e-9, 2e-9]})


def test_detector_resolution_adds_magnitudes():
    bracket = 1 * PS
    assert loopbench.detector_resolution({"offset": -3 * PS, "hysteresis": 2 * PS, "resolution": bracket}) == \
        pytest.approx(5.5 * PS)
    assert loopbench.detector_resolution({"offset": 3 * PS, "hysteresis": -2 * PS, "resolution": bracket}) == \
        pytest.approx(5.5 * PS)
    # a bracket of 5 ps widens the band by 2.5 ps, not 5
    assert loopbench.detector_resolution({"offset": 3 * PS, "hysteresis": 0.0, "resolution": 5 * PS}) == \
        pytest.approx(5.5 * PS)


def test_detector_resolution_fails_without_a_figure():
    with pytest.raises(spice.SimulationError):
        loopbench.detector_resolution({"offset": 3 * PS})
    # a parameter file of a release before the bracket was recorded
    with pytest.raises(spice.SimulationError):
        loopbench.detector_resolution({"offset": 3 * PS, "hysteresis": 0.0})
    with pytest.raises(spice.SimulationError):
        loopbench.detector_resolution({"offset": 3 * PS, "hysteresis": 0.0, "resolution": 0.0})


# preset voltages

def test_keep_dut_nodes_drops_ports_and_sources():
    text = "* header\n.ic v(vdd) = 1.2\n.ic v(xdut.tap0) = 0.3\n.ic v(code7) = 0\n.ic v(xdut.xline.mid) = 1.1\n"
    assert loopbench.keep_dut_nodes(text) == ".ic v(xdut.tap0) = 0.3\n.ic v(xdut.xline.mid) = 1.1"


def test_keep_dut_nodes_fails_on_an_empty_file():
    with pytest.raises(spice.SimulationError):
        loopbench.keep_dut_nodes("* nothing\n.ic v(vdd) = 1.2\n")


# behavioural line

def test_table_holds_delays_in_femtoseconds(tmp_path):
    path = tmp_path / "delay_table.mem"
    delays = np.linspace(3.3e-9, 2.2e-9, 256)
    behavioural.write_table(path, 1, delays)
    rows = path.read_text().split()
    assert len(rows) == 1024
    assert int(rows[256 + 7], 16) == round(delays[7] * 1e15)


def test_table_rejects_a_short_table(tmp_path):
    with pytest.raises(spice.SimulationError):
        behavioural.write_table(tmp_path / "t.mem", 1, np.ones(255) * 1e-9)


def test_behavioural_parameters_keep_the_detector_sign():
    blocks = {"table": {1: {"clock_skew": 4 * PS}}, "dac_settle": 1.2e-9,
              "detector": {"offset": 3 * PS, "hysteresis": 2 * PS, "sign": -1}}
    params = behavioural.parameters(1, 40, blocks)
    assert params["SIGN"] == -1
    assert float(params["POINT_AFTER_HIGH_PS"]) == pytest.approx(2.0)
    assert float(params["POINT_AFTER_LOW_PS"]) == pytest.approx(4.0)
    assert float(params["SKEW_PS"]) == pytest.approx(4.0)


def test_behavioural_parameters_reject_a_bad_sign():
    blocks = {"table": {1: {"clock_skew": 0.0}}, "dac_settle": 1e-9,
              "detector": {"offset": 0.0, "hysteresis": 0.0, "sign": 0}}
    with pytest.raises(spice.SimulationError):
        behavioural.parameters(1, 40, blocks)


# exits

def test_out_of_range_line_prints_no_lock(monkeypatch, capsys, tmp_path):
    def out_of_range(corner, run_dir, whole):
        raise spice.LineOutOfRange("no band reaches T + 50 ps")

    monkeypatch.setattr(loopbench, "run", out_of_range)
    monkeypatch.setattr("sys.argv", ["loopbench", "--two-run", "--corner", "slow", "--dir", str(tmp_path)])
    assert loopbench.main() == 0
    assert "locked = 0" in capsys.readouterr().out.splitlines()


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path):
    def broken(corner, run_dir, whole):
        raise spice.SimulationError("ngspice exit 1")

    monkeypatch.setattr(loopbench, "run", broken)
    monkeypatch.setattr("sys.argv", ["loopbench", "--two-run", "--corner", "tt", "--dir", str(tmp_path)])
    assert loopbench.main() == 1


def test_missing_block_bench_exits_non_zero(monkeypatch, tmp_path):
    def absent(corner, run_dir, whole):
        raise ImportError("no module named betdll.linebench")

    monkeypatch.setattr(loopbench, "run", absent)
    monkeypatch.setattr("sys.argv", ["loopbench", "--two-run", "--corner", "tt", "--dir", str(tmp_path)])
    assert loopbench.main() == 1


# preset correction

def test_corrected_code_moves_towards_the_target():
    delays = np.linspace(3.0e-9, 2.0e-9, 256)
    step = delays[0] - delays[1]
    # measured 10 steps short of the target, so the code falls by 10 to lengthen the line
    assert loopbench.corrected_code(100, 2.55e-9 - 10 * step, 2.55e-9, delays) == 90
    assert loopbench.corrected_code(100, 2.55e-9 + 10 * step, 2.55e-9, delays) == 110


def test_corrected_code_stays_inside_the_range():
    delays = np.linspace(3.0e-9, 2.0e-9, 256)
    assert loopbench.corrected_code(5, 2.0e-9, 2.9e-9, delays) == 0


def test_corrected_code_rejects_a_rising_table():
    with pytest.raises(spice.SimulationError):
        loopbench.corrected_code(100, 2.5e-9, 2.55e-9, np.linspace(2.0e-9, 3.0e-9, 256))


# row names only for a run in lock over the last 256 cycles

def run_figures(locked):
    return {"locked": locked, "static_phase_error_ps": 3.0, "strobe_dj_ps": 2.0, "quarter_error_ps": 9.0,
            "analog_power_mw": 2.5, "judged_votes": 30}


def test_row_names_kept_for_a_locked_run_over_256_cycles():
    assert loopbench.row_names(run_figures(1), 256) == run_figures(1)


def test_row_names_moved_for_a_run_not_in_lock():
    renamed = loopbench.row_names(run_figures(0), 256)
    assert "static_phase_error_ps" not in renamed and "analog_power_mw" not in renamed
    assert renamed["run_static_phase_error_ps_last256"] == 3.0
    assert renamed["judged_votes"] == 30


def test_row_names_moved_for_a_short_window_even_in_lock():
    renamed = loopbench.row_names(run_figures(1), 64)
    assert "strobe_dj_ps" not in renamed
    assert renamed["run_strobe_dj_ps_last64"] == 2.0


# co-simulation delay against the time step

def test_loop_deck_delay_exceeds_its_step():
    deck = loopbench.loop_deck("head.spice", "cells.spice", 1.2, T, 10)
    delay, step = loopbench.check_cosim_delay(deck)
    assert step == pytest.approx(T / loopbench.STEPS_PER_CYCLE)
    assert delay == pytest.approx(2 * step)
    assert ".option method=trap xtrtol=7" in deck


def test_behavioural_deck_delay_exceeds_its_step():
    delay, step = loopbench.check_cosim_delay(behavioural.deck(1.2, T, 10))
    assert delay > step


@pytest.mark.parametrize("delay", ["1p", "12.5p", "1.25e-11"])
def test_cosim_delay_check_fails_a_delay_within_the_step(delay):
    deck = f'.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay={delay}\ntran 12.5p 1u 0 12.5p\n'
    with pytest.raises(spice.SimulationError):
        loopbench.check_cosim_delay(deck)


@pytest.mark.parametrize("deck", [
    "tran 12.5p 1u 0 12.5p\n",
    '.model ctrl d_cosim simulation="ivlng" delay=25p\n',
    '.model ctrl d_cosim simulation="ivlng" delay=25x5\ntran 12.5p 1u 0 12.5p\n',
])
def test_cosim_delay_check_fails_a_missing_or_garbled_deck(deck):
    with pytest.raises(spice.SimulationError):
        loopbench.check_cosim_delay(deck)


def test_spice_number_reads_suffixes():
    assert loopbench.spice_number("25p") == pytest.approx(25e-12)
    assert loopbench.spice_number("1.25e-11") == pytest.approx(12.5e-12)
    assert loopbench.spice_number("3meg") == pytest.approx(3e6)
    assert loopbench.spice_number("2m") == pytest.approx(2e-3)


# block parameters of the loop bench

def test_committed_blocks_read_every_band_of_the_corner():
    blocks = loopbench.committed_blocks("tt")
    assert sorted(blocks["table"]) == [0, 1, 2, 3]
    assert blocks["timing"]["div_ratio"] == 4
    assert blocks["detector"]["sign"] == 1
    assert blocks["settle_updates"] > 0


def test_model_settling_starts_from_the_step_of_its_own_code():
    blocks = loopbench.committed_blocks("tt")
    period = 1 / loopbench.FREQUENCY
    band, code, delays = loopbench.preset_point(blocks["table"], period)
    cycles, start = loopbench.model_settling(blocks, blocks["settle_updates"], period, band, code, 600)
    # the model's first error is its own table's D - T at the code: 50 ps, not 25 or 100, and late
    assert start == pytest.approx(delays[code] - period, abs=2 * PS)
    assert 35 * PS < start < 65 * PS
    # a larger step (a lower code is a longer line) takes longer to settle
    larger, larger_start = loopbench.model_settling(blocks, blocks["settle_updates"], period, band, code - 8, 600)
    assert larger_start > start and larger > cycles > 0


def test_committed_blocks_fail_on_a_stale_file(tmp_path):
    import json

    from betdll import params

    data = json.loads(params.path_for("tt").read_text())
    data["source_hash"] = "0" * 64
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(spice.SimulationError, match="stale"):
        loopbench.committed_blocks("tt", tmp_path)


@pytest.mark.parametrize("text", [None, "{", "[]"])
def test_committed_blocks_fail_on_a_missing_or_garbled_file(tmp_path, text):
    if text is not None:
        (tmp_path / "tt.json").write_text(text)
    with pytest.raises(spice.SimulationError):
        loopbench.committed_blocks("tt", tmp_path)


def test_committed_blocks_fail_on_another_corners_file(tmp_path):
    from betdll import params

    (tmp_path / "slow.json").write_text(params.path_for("tt").read_text())
    with pytest.raises(spice.SimulationError, match="corner"):
        loopbench.committed_blocks("slow", tmp_path)


# the Verilog around the controller

@pytest.mark.parametrize("source, top", [(loopbench.COSIM, "betdll_cosim"), (behavioural.MODEL, "betdll_behavioural")])
def test_loop_verilog_compiles_against_the_controller(tmp_path, source, top):
    import subprocess

    command = ["iverilog", "-g2012", "-o", str(tmp_path / "top.vvp"), "-s", top, str(source), *map(str, loopbench.RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# solver

def test_solve_puts_klu_on_the_option_line(monkeypatch, tmp_path):
    from betdll import interpbench
    seen = []
    monkeypatch.setattr(interpbench, "klu_run", lambda text, run_dir, name: seen.append(text))
    loopbench.solve("t\n.option method=trap xtrtol=7\n.end\n", tmp_path, "loop")
    assert seen == ["t\n.option method=trap klu xtrtol=7\n.end\n"]


def test_solve_retries_a_stopped_transient_on_the_default_solver(monkeypatch, tmp_path):
    from betdll import interpbench

    def stopped(text, run_dir, name):
        (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
        raise spice.SimulationError("stopped")
    plain = []
    monkeypatch.setattr(interpbench, "klu_run", stopped)
    monkeypatch.setattr(spice, "run", lambda text, run_dir, name, timeout: plain.append(text))
    loopbench.solve("t\n.option method=trap\n.end\n", tmp_path, "loop")
    assert plain == ["t\n.option method=trap\n.end\n"]


def test_solve_lets_any_other_failure_stand(monkeypatch, tmp_path):
    from betdll import interpbench

    def failed(text, run_dir, name):
        (tmp_path / f"{name}.log").write_text("Error: no such vector v(xdut.tap0)\n")
        raise spice.SimulationError("failed")
    monkeypatch.setattr(interpbench, "klu_run", failed)
    with pytest.raises(spice.SimulationError):
        loopbench.solve("t\n.option method=trap\n.end\n", tmp_path, "loop")
    with pytest.raises(spice.SimulationError):
        loopbench.solve("t\n.end\n", tmp_path, "loop")



def test_window_duty_ignores_a_long_pulse_before_the_window():
    period = 2.5e-9
    rises = 10e-9 + np.arange(300) * period
    falls = rises + 0.55 * period
    # a start-up pulse three periods long, then ten pulses missing their rise
    rises = np.concatenate(([1e-9], rises[12:]))
    falls = np.concatenate(([1e-9 + 3 * period], falls[12:]))
    start = rises[-1] - 256 * period
    assert loopbench.window_duty_pct(rises, falls, period, 256, start) == pytest.approx(55.0)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(rises, falls, period, 256)


def test_window_duty_still_fails_a_missing_edge_in_the_window():
    period = 2.5e-9
    rises = 10e-9 + np.arange(300) * period
    falls = rises + 0.45 * period
    falls = np.delete(falls, 280)
    start = rises[-1] - 256 * period
    with pytest.raises(measure.MeasureError):
        loopbench.window_duty_pct(rises, falls, period, 256, start)

