import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from betdll import model

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T = 2.5e-9
DETECTOR = {"offset": 0.0, "hysteresis": 0.0, "sign": 1}

# taps at D = T, and a word that band search accepts while the false-lock check misses it (q6 low)
LOCK_WORD = 0x70
FALSE_WORD = 0x10
EARLY = 0x80
Q5 = 0x10


def stand_in(scale=1.0):
    data = json.loads((CASES / "model-line.json").read_text())
    codes = np.array(data["codes"])
    bands = {}
    for band, delays in data["delay_ps"].items():
        delay = np.array(delays) * PS * scale
        bands[int(band)] = {"codes": codes, "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8,
                            "clock_skew": 0.0}
    return bands


def linear_band(start, gain):
    """D(c) = start - gain * c, evenly split taps."""
    codes = np.array([0, 64, 128, 192, 255])
    delay = start - gain * codes
    return {"codes": codes, "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8, "clock_skew": 0.0}


def quiet(bands, **detector):
    params = model.params_for_corner(bands, {**DETECTOR, **detector}, 4, 0)
    return replace(params, sampler_noise=0.0, reference_jitter=0.0)


# line table

def test_band_interpolates_a_linear_line_exactly():
    band = model.Band(0, linear_band(3.0e-9, 2 * PS))
    assert band.delay[100] == pytest.approx(3.0e-9 - 200 * PS, abs=0.01 * PS)
    assert np.allclose(band.tap_errors, 0.0, atol=1e-18)


def test_tap_errors_are_taken_against_an_even_split():
    entry = linear_band(3.0e-9, 2 * PS)
    entry["taps"] = entry["taps"].copy()
    entry["taps"][:, 1] += 4 * PS
    band = model.Band(0, entry)
    assert band.tap_errors[50, 1] == pytest.approx(4 * PS)
    assert band.tap_errors[50, 0] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("change", [
    lambda e: e.pop("delay"),
    lambda e: e.update(codes=np.array([0, 64, 128, 192, 250])),
    lambda e: e.update(codes=np.array([0, 128, 64, 192, 255])),
    lambda e: e.update(delay=np.array([3e-9, np.nan, 2e-9, 1.8e-9, 1.6e-9])),
    lambda e: e.update(delay=np.array([3e-9, 2.5e-9, 2e-9, 1.8e-9])),
    lambda e: e.update(taps=np.zeros((5, 7))),
    lambda e: e.update(taps=np.outer(e["delay"], np.arange(1, 9)) / 9),
    lambda e: e.update(delay=["a", "b", "c", "d", "e"]),
])
def test_garbled_band_raises(change):
    entry = linear_band(3.0e-9, 2 * PS)
    change(entry)
    with pytest.raises(model.ModelError):
        model.Band(0, entry)


def test_missing_band_raises():
    bands = stand_in()
    del bands[2]
    with pytest.raises(model.ModelError):
        model.Line(bands)


@pytest.mark.parametrize("detector", [
    {"offset": 0.0, "hysteresis": 0.0},
    {"offset": 0.0, "hysteresis": 0.0, "sign": 0},
    {"offset": "late", "hysteresis": 0.0, "sign": 1},
    {"offset": float("nan"), "hysteresis": 0.0, "sign": 1},
])
def test_garbled_detector_raises(detector):
    with pytest.raises(model.ModelError):
        model.params_for_corner(stand_in(), detector, 4, 10)


@pytest.mark.parametrize("ratio", [4.5, 0, "four", None])
def test_garbled_divider_ratio_raises(ratio):
    with pytest.raises(model.ModelError):
        model.params_for_corner(stand_in(), DETECTOR, ratio, 10)


def test_settle_tau_meets_one_code_step_in_the_measured_updates():
    line = model.Line(stand_in())
    tau = model.settle_tau(line, 12)
    band = line.bands[0]
    jump = band.delay[16] - band.delay[255]
    step = band.delay[16] - band.delay[17]
    assert jump * np.exp(-12 * 4 / 533e6 / tau) == pytest.approx(step, rel=1e-6)
    assert model.settle_tau(line, 0) == 0.0
    with pytest.raises(model.ModelError):
        model.settle_tau(line, -1)


# sampled words

def word_at(ratio):
    """Sampler word of a quiet, offset-free line of D = ratio * T."""
    bands = {band: linear_band(ratio * T, 1e-18) for band in range(4)}
    loop = model.Loop(quiet(bands), T)
    loop.delay = ratio * T
    return loop.sample(0, 0)


@pytest.mark.parametrize("ratio", [1.05, 1.2, 1.45])
def test_acceptance_word_inside_t_to_1_5t(ratio):
    assert model.Controller.accepted(word_at(ratio))


def test_acceptance_word_does_not_need_tap4():
    # a short tap4 pulse read low by the sample
    assert model.Controller.accepted(word_at(1.05) & ~0b1000)
    assert not model.Controller.accepted(word_at(1.05) & ~0b10000)


@pytest.mark.parametrize("ratio", [0.6, 0.95, 1.55, 2.2, 3.2, 4.3, 7.6])
def test_acceptance_word_outside(ratio):
    assert not model.Controller.accepted(word_at(ratio))


@pytest.mark.parametrize("ratio", [0.85, 1.0, 1.3])
def test_false_lock_check_passes_near_t(ratio):
    assert model.Controller.harmonic_free(word_at(ratio))


@pytest.mark.parametrize("ratio", [0.75, 1.4, 2.0, 3.0])
def test_false_lock_check_fails_elsewhere(ratio):
    assert not model.Controller.harmonic_free(word_at(ratio))


def test_last_tap_votes_early_below_t_and_late_above():
    assert word_at(0.99) & 0x80
    assert not word_at(1.01) & 0x80


def test_inverted_detector_inverts_every_tap():
    bands = {band: linear_band(1.2 * T, 1e-18) for band in range(4)}
    normal = model.Loop(quiet(bands), T)
    inverted = model.Loop(quiet(bands, sign=-1), T)
    normal.delay = inverted.delay = 1.2 * T
    assert inverted.sample(0, 0) == normal.sample(0, 0) ^ 0xFF


# closed loop

def test_known_gain_locks_at_the_expected_code():
    # D(c) = 2.9 ns - 2 ps * c gives D = T at code 200
    bands = {band: linear_band(2.9e-9, 2 * PS) for band in range(4)}
    trace = model.run(quiet(bands), T, 1500, preset=(1, 150))
    tail = slice(-256, None)
    assert trace.locked[tail].all()
    assert np.mean(trace.code[tail]) == pytest.approx(200, abs=1.0)
    assert abs(np.mean(trace.error[tail])) < 2 * PS


@pytest.mark.parametrize("offset", [20 * PS, -20 * PS])
def test_detector_offset_moves_the_lock_point_by_itself(offset):
    bands = {band: linear_band(2.9e-9, 2 * PS) for band in range(4)}
    trace = model.run(quiet(bands, offset=offset), T, 1500, preset=(1, 200))
    assert np.mean(trace.error[-256:]) == pytest.approx(offset, abs=2.5 * PS)


def test_band_search_accepts_the_first_band_inside_the_capture_word():
    params = quiet(stand_in())
    first, trace = model.lock_time(params, 1 / 400e6, 25e-6)
    assert first is not None and first < 25e-6
    # D(0, 16) = 2.204 ns < T, D(1, 16) = 2.970 ns lies between T and 1.5 T
    assert trace.band[-1] == 1
    assert abs(np.mean(trace.error[-256:])) < 10 * PS


def test_inverted_detector_runs_to_a_rail_and_never_locks():
    params = quiet(stand_in(), sign=-1)
    trace = model.run(params, 1 / 400e6, 3000, preset=(1, 100))
    assert trace.code.min() == 0 or trace.code.max() == 255
    assert model.lock_update(trace) is None
    first, _ = model.lock_time(params, 1 / 400e6, 25e-6)
    assert first is None


def test_no_band_in_reach_raises_band_err():
    first, trace = model.lock_time(quiet(stand_in(0.78)), 1 / 250e6, 25e-6)
    assert first is None
    assert trace.flags["band_err"]
    assert (trace.band[-1], trace.code[-1]) == (0, 255)


def test_harmonic_start_is_flagged_and_search_restarts():
    # D(3, 64) = 4.288 ns is twice the period at 466.4 MHz
    params = quiet(stand_in())
    trace = model.run(params, 4.288e-9 / 2, 2000, preset=(3, 64))
    assert trace.flags["harmonic"]
    search = int(np.argmax(trace.state == model.BAND_SETTLE))
    assert search > 0
    assert not trace.locked[:search].any()


def test_line_held_past_1_5t_ends_in_band_err():
    # tap8 sits on the falling reference edge, so the votes are mostly late with the odd early one
    period = 1 / 533e6
    loop = model.Loop(model.params_for_corner(stand_in(), DETECTOR, 4, 0), period, seed=7)
    loop.line.delay = lambda band, code: 1.5 * period - 2 * PS
    locked = 0
    for _ in range(3400):
        loop.step()
        locked += loop.controller.locked
    controller = loop.controller
    assert controller.state == model.BAND_ERR and controller.band_err and controller.harmonic
    assert controller.restarts == 2 and locked == 0


# controller

def alternate(controller, count, low=LOCK_WORD, start=0):
    """Alternating votes, late first, with low as q1 to q7; locked after each."""
    seen = []
    for n in range(start, start + count):
        controller.step(low | (EARLY if n % 2 else 0))
        seen.append(controller.locked)
    return seen


def drive(controller, low, done, limit=3000):
    """Words with low as q1 to q7 until done(), votes alternating in the loop and late elsewhere; updates locked."""
    locked = 0
    for n in range(limit):
        if done():
            break
        early = controller.state in (model.ACQUIRE, model.LOCK) and n % 2
        controller.step(low | (EARLY if early else 0))
        locked += controller.locked
    return locked


def test_lock_waits_for_a_clean_false_lock_block():
    controller = model.Controller()
    controller.preset(1, 128)
    seen = alternate(controller, 24)
    assert not any(seen[:23]) and seen[23]
    assert (controller.state, controller.k) == (model.LOCK, 5)


@pytest.mark.parametrize("misses", [1, 7, 8, 16])
def test_false_lock_block_in_acquisition(misses):
    controller = model.Controller()
    controller.preset(1, 128)
    alternate(controller, 8)
    for n in range(16):
        low = FALSE_WORD if n >= 16 - misses else LOCK_WORD
        controller.step(low | (EARLY if n % 2 else 0))
        assert not controller.locked and controller.k == 2
    if misses >= 8:
        assert controller.harmonic and controller.state == model.HARMONIC
        assert (controller.band, controller.code) == (0, 16)
        return
    assert controller.state == model.ACQUIRE and not controller.harmonic
    seen = alternate(controller, 17, start=24)
    assert not any(seen[:16]) and seen[16]


def trial_block(controller, misses, start=0, votes=None):
    """One false-lock block of 16 samples with q5 low in the given samples; locked after each."""
    seen = []
    for n in range(16):
        low = LOCK_WORD & ~Q5 if n in misses else LOCK_WORD
        early = (n + start) % 2 if votes is None else votes
        controller.step(low | (EARLY if early else 0))
        seen.append(controller.locked)
    return seen


def to_trial(controller, limit=64):
    """Alternating votes until the next sample is the first of a trial block; the updates it took."""
    for n in range(limit):
        if controller.trial:
            return n
        controller.step(LOCK_WORD | (EARLY if n % 2 else 0))
    raise AssertionError("no trial block started")


def test_two_failed_trials_in_a_row_raise_harmonic():
    controller = model.Controller()
    controller.preset(1, 128)
    assert to_trial(controller) == 8
    assert not any(trial_block(controller, {15}))
    assert controller.state == model.ACQUIRE and not controller.harmonic and controller.failed_trials == 1
    assert to_trial(controller) == 1
    assert not any(trial_block(controller, {0}))
    assert controller.harmonic and controller.state == model.HARMONIC
    assert (controller.band, controller.code, controller.restarts) == (0, 16, 1)


def test_a_clean_trial_clears_the_count_of_failed_trials():
    controller = model.Controller()
    controller.preset(1, 128)
    to_trial(controller)
    trial_block(controller, {8})
    to_trial(controller)
    assert trial_block(controller, set())[-1] and controller.failed_trials == 0
    for _ in range(256):
        controller.step(LOCK_WORD | EARLY)
    assert controller.lol and not controller.locked
    to_trial(controller)
    trial_block(controller, {8})
    assert controller.state == model.ACQUIRE and not controller.harmonic
    to_trial(controller)
    trial_block(controller, {8})
    assert controller.harmonic and controller.state == model.HARMONIC


def test_a_preset_clears_the_count_of_failed_trials():
    controller = model.Controller()
    controller.preset(1, 128)
    to_trial(controller)
    trial_block(controller, {8})
    controller.preset(1, 128)
    assert controller.failed_trials == 0
    to_trial(controller)
    trial_block(controller, {8})
    assert controller.state == model.ACQUIRE and not controller.harmonic


def test_failed_trials_with_updates_between_them_count_in_a_row():
    controller = model.Controller(model.Rules(k_acq=5))
    controller.preset(1, 128)
    for early in [1] + [0] * 32 + [1] * 31:
        controller.step(LOCK_WORD | (EARLY if early else 0))
    assert controller.trial
    trial_block(controller, {8}, votes=1)
    assert controller.failed_trials == 1
    gap = []
    for early in [0] * 20 + [1] * 16 + [0] * 12:
        controller.step(LOCK_WORD | (EARLY if early else 0))
        gap.append(controller.trial)
    assert not any(gap[:-1]) and gap[-1]
    trial_block(controller, {8})
    assert controller.harmonic and controller.state == model.HARMONIC


def test_one_miss_in_every_block_ends_in_band_err():
    controller = model.Controller()
    controller.preset(1, 128)
    locked = 0
    harmonics = 0
    for n in range(3000):
        if controller.state == model.BAND_ERR:
            break
        early = controller.state == model.ACQUIRE and n % 2
        low = LOCK_WORD & ~Q5 if n % 16 == 0 else LOCK_WORD
        before = controller.state
        controller.step(low | (EARLY if early else 0))
        harmonics += before == model.ACQUIRE and controller.state in (model.HARMONIC, model.BAND_ERR)
        locked += controller.locked
    assert controller.state == model.BAND_ERR and controller.band_err and controller.harmonic
    assert harmonics == 3 and controller.restarts == 2 and locked == 0


def test_a_preset_clears_the_block_in_progress():
    controller = model.Controller()
    controller.preset(1, 128)
    alternate(controller, 14)
    controller.preset(1, 128)
    seen = alternate(controller, 24)
    assert not any(seen[:23]) and seen[23]


def test_third_restart_without_a_lock_raises_band_err():
    controller = model.Controller()
    controller.preset(1, 128)
    locked = drive(controller, FALSE_WORD, lambda: controller.state == model.BAND_ERR)
    assert controller.band_err and controller.harmonic and locked == 0
    assert controller.restarts == 2
    assert (controller.band, controller.code, controller.k) == (0, 255, 2)
    drive(controller, FALSE_WORD, lambda: False, limit=100)
    assert controller.state == model.BAND_ERR and controller.code == 255


def test_rail_restarts_count_towards_band_err():
    controller = model.Controller()
    controller.preset(0, 0)
    for _ in range(64):
        controller.step(LOCK_WORD | EARLY)
    assert controller.lol and controller.state == model.BAND_SETTLE
    drive(controller, FALSE_WORD, lambda: controller.state == model.BAND_ERR)
    assert controller.band_err and controller.restarts == 2


def test_a_declared_lock_clears_the_restart_count():
    controller = model.Controller()
    controller.preset(1, 128)
    drive(controller, FALSE_WORD, lambda: controller.restarts == 2)
    drive(controller, LOCK_WORD, lambda: controller.locked)
    assert controller.locked and not controller.band_err
    drive(controller, FALSE_WORD, lambda: controller.state == model.BAND_ERR)
    assert controller.band_err and controller.restarts == 4


def test_divide_by_eight_doubles_the_lock_time():
    bands = stand_in()
    by4 = quiet(bands)
    by8 = replace(by4, div_ratio=8)
    time4, _ = model.lock_time(by4, 1 / 400e6, 60e-6)
    time8, _ = model.lock_time(by8, 1 / 400e6, 60e-6)
    assert time8 == pytest.approx(2 * time4, rel=0.2)


def test_carry_and_borrow_cancel_in_the_drop_update():
    controller = model.Controller()
    controller.preset(1, 100)
    controller.state, controller.k, controller.locked = model.LOCK, 5, True
    controller.up, controller.down = 9, 7
    controller._drop()
    controller.step(0x30)
    assert (controller.carry, controller.borrow, controller.code) == (True, True, 100)
    assert (controller.up, controller.down, controller.k) == (0, 0, 2)


def test_code_holds_at_the_rails():
    controller = model.Controller()
    controller.preset(0, 255)
    for _ in range(8):
        controller.step(0x00)
    assert controller.code == 255


# figures

def trace_of(locked, k, error):
    count = len(locked)
    zeros = np.zeros(count, dtype=int)
    return model.Trace(time=np.arange(1, count + 1) * 1e-8, code=zeros, band=zeros, state=zeros,
                       k=np.asarray(k), locked=np.asarray(locked), error=np.asarray(error, dtype=float),
                       strobe=np.zeros(count), word=zeros, update_period=1e-8, flags={})


def test_lock_update_finds_the_start_of_the_final_lock():
    locked = [0] * 100 + [1] * 300
    k = [2] * 100 + [5] * 300
    error = [100 * PS] * 100 + [30 * PS] * 20 + [5 * PS] * 280
    assert model.lock_update(trace_of(locked, k, error)) == 120


def test_lock_update_rejects_a_lock_that_drops_or_comes_late():
    locked = [0] * 100 + [1] * 200 + [0] * 10 + [1] * 90
    k = [2] * 100 + [5] * 200 + [2] * 10 + [5] * 90
    assert model.lock_update(trace_of(locked, k, [0.0] * 400)) is None
    late = trace_of([0] * 300 + [1] * 100, [2] * 300 + [5] * 100, [0.0] * 400)
    assert model.lock_update(late) is None


def test_lock_update_requires_the_lock_gear():
    assert model.lock_update(trace_of([1] * 400, [2] * 400, [0.0] * 400)) is None


def test_strobe_interpolates_between_the_selected_taps():
    bands = {band: linear_band(T, 1e-18) for band in range(4)}
    params = quiet(bands)
    for sel, fine, expected in ((2, 0, 2 * T / 8), (2, 4, 2.5 * T / 8), (7, 0, 7 * T / 8), (0, 0, 0.0)):
        loop = model.Loop(replace(params, rules=replace(params.rules, strobe_sel=sel, strobe_fine=fine)), T)
        loop.delay = T
        assert loop.strobe(0, 0) == pytest.approx(expected, abs=0.01 * PS)


def test_wander_of_a_quiet_loop_is_its_dither_at_tap2():
    bands = {band: linear_band(2.9e-9, 2 * PS) for band in range(4)}
    params = quiet(bands)
    value = model.wander(params, T, cycles=20_000)
    # the code dithers between two codes 2 ps apart, and tap2 moves a quarter of that
    assert value == pytest.approx(0.5 * PS, abs=0.05 * PS)


def test_phase_step_run_starts_at_the_preset_error_and_settles():
    bands = {band: linear_band(2.9e-9, 2 * PS) for band in range(4)}
    times, errors = model.phase_step_run(quiet(bands), T, 1, 175, 2000)
    assert len(times) == len(errors) == 2000
    assert times[1] - times[0] == pytest.approx(T)
    assert errors[0] == pytest.approx(50 * PS, abs=0.01 * PS)
    assert abs(np.mean(errors[-256:])) < 2 * PS


def test_seeded_runs_repeat():
    params = model.params_for_corner(stand_in(), DETECTOR, 4, 10)
    first = model.run(params, 1 / 400e6, 1500, seed=3)
    second = model.run(params, 1 / 400e6, 1500, seed=3)
    assert np.array_equal(first.code, second.code)
