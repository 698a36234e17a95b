import math

import numpy as np
import pytest

from betdll import measure
from betdll.measure import MeasureError
from betdll.plots import lock_transient

T = 2.5e-9
PS = 1e-12


def clock(count, period=T, offset=0.0):
    return offset + period * np.arange(count)


# crossings

def trapezoid():
    time = np.array([0, 1, 2, 4, 5, 6]) * 1e-9
    volts = np.array([0, 0, 1.2, 1.2, 0, 0])
    return time, volts


def test_crossings_trapezoid_rise_and_fall():
    time, volts = trapezoid()
    assert measure.crossings(time, volts, 0.3, "rise") == pytest.approx([1.25e-9], abs=1e-15)
    assert measure.crossings(time, volts, 0.3, "fall") == pytest.approx([4.75e-9], abs=1e-15)


def test_crossings_sine():
    time = np.linspace(0, 2.9e-6, 29001)
    volts = 0.6 + 0.6 * np.sin(2 * np.pi * 1e6 * time)
    rises = measure.crossings(time, volts, 0.6, "rise")
    falls = measure.crossings(time, volts, 0.6, "fall")
    assert rises == pytest.approx([1e-6, 2e-6], abs=1e-13)
    assert falls == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6], abs=1e-13)


@pytest.mark.parametrize("level", [1.2, 1.5, -0.1, math.nan])
def test_crossings_level_outside_range(level):
    time, volts = trapezoid()
    with pytest.raises(ValueError):
        measure.crossings(time, volts, level, "rise")


@pytest.mark.parametrize("change", ["nan_volts", "inf_time", "backwards", "repeat", "short", "mismatch", "empty"])
def test_crossings_garbled(change):
    time, volts = trapezoid()
    time = time.copy()
    volts = volts.astype(float)
    if change == "nan_volts":
        volts[3] = math.nan
    elif change == "inf_time":
        time[-1] = math.inf
    elif change == "backwards":
        time[2], time[3] = time[3], time[2]
    elif change == "repeat":
        time[3] = time[2]
    elif change == "short":
        time, volts = time[:1], volts[:1]
    elif change == "mismatch":
        volts = volts[:-1]
    elif change == "empty":
        time, volts = [], []
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.3, "rise")


@pytest.mark.parametrize("edge", ["rising", "Rise", None, ""])
def test_crossings_bad_edge(edge):
    time, volts = trapezoid()
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.3, edge)


def test_crossings_missing_edge():
    time = np.array([0, 1, 2]) * 1e-9
    volts = np.array([1.2, 0.6, 0])
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.3, "rise")


# phase errors

def test_phase_errors_late_line():
    tap0 = clock(10)
    # the first tap8 rise belongs to a launch before tap0 starts
    tap8 = np.concatenate(([7 * PS], clock(9, offset=T + 7 * PS)))
    errors = measure.phase_errors(tap0, tap8, T)
    assert errors.size == 9
    assert errors == pytest.approx(np.full(9, 7 * PS), abs=1e-16)


def test_phase_errors_early_line():
    tap0 = clock(10)
    tap8 = clock(10, offset=T - 7 * PS)
    errors = measure.phase_errors(tap0, tap8, T)
    assert errors.size == 10
    assert errors == pytest.approx(np.full(10, -7 * PS), abs=1e-16)


@pytest.mark.parametrize("delay", [0.6 * T, 1.4 * T])
def test_phase_errors_inside_capture_range(delay):
    tap0 = clock(5)
    tap8 = clock(6, offset=delay - T)
    errors = measure.phase_errors(tap0, tap8, T)
    assert errors == pytest.approx(np.full(5, delay - T), abs=1e-16)


@pytest.mark.parametrize("tap0, tap8, period", [
    ([], clock(4), T),
    (clock(4), [], T),
    (clock(4), clock(4, offset=T), 0.0),
    (clock(4), clock(4, offset=T), -T),
    (clock(4), clock(4, offset=T), math.nan),
    ([0.0, math.nan, 2 * T], clock(4, offset=T), T),
    (clock(4)[::-1], clock(4, offset=T), T),
    (clock(4, offset=10 * T), clock(4, offset=T), T),
])
def test_phase_errors_garbled(tap0, tap8, period):
    with pytest.raises(ValueError):
        measure.phase_errors(tap0, tap8, period)


# static phase error

def test_static_phase_error_uses_last_window():
    errors = np.concatenate((np.full(100, 300 * PS), np.full(256, -4 * PS)))
    assert measure.static_phase_error(errors) == pytest.approx(4 * PS, rel=1e-9)
    assert measure.static_phase_error(errors, window=4) == pytest.approx(4 * PS, rel=1e-9)


def test_static_phase_error_is_magnitude_of_mean():
    errors = np.tile([3 * PS, -1 * PS], 128)
    assert measure.static_phase_error(errors) == pytest.approx(1 * PS, rel=1e-9)


@pytest.mark.parametrize("errors, window", [
    (np.zeros(255), 256),
    ([], 1),
    (np.concatenate((np.zeros(255), [math.inf])), 256),
    (np.zeros(10), 0),
    (np.zeros(10), 2.5),
])
def test_static_phase_error_garbled(errors, window):
    with pytest.raises(ValueError):
        measure.static_phase_error(errors, window)


# time interval error

def test_tie_constant_offset_is_zero():
    assert measure.tie_pkpk(clock(300, offset=123 * PS), T) == pytest.approx(0, abs=1e-18)


def test_tie_alternating_jitter():
    rises = clock(300) + np.tile([3 * PS, -3 * PS], 150)
    assert measure.tie_pkpk(rises, T) == pytest.approx(6 * PS, rel=1e-6)


def test_tie_period_mismatch_is_a_ramp():
    rises = clock(256, period=T + 1e-15)
    assert measure.tie_pkpk(rises, T) == pytest.approx(255e-15, rel=1e-6)


def test_tie_uses_last_window():
    rises = clock(300)
    rises[:44] += 40 * PS * np.arange(44) - 2000 * PS
    assert measure.tie_pkpk(rises, T) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("rises, period, window", [
    (clock(255), T, 256),
    (clock(10), T, 1),
    (clock(300)[::-1], T, 256),
    (np.where(np.arange(300) == 5, math.nan, clock(300)), T, 256),
    (clock(300), 0.0, 256),
])
def test_tie_garbled(rises, period, window):
    with pytest.raises(ValueError):
        measure.tie_pkpk(rises, period, window)


# quarter error

def test_quarter_error_late_strobe():
    clkout = clock(300, offset=T)
    # strobe rises also sit a cycle before each clkout rise
    strobe = clock(302, offset=T / 4 + 5 * PS)
    assert measure.quarter_error(strobe, clkout, T) == pytest.approx(5 * PS, abs=1e-16)


def test_quarter_error_early_strobe():
    clkout = clock(300)
    strobe = clock(300, offset=T / 4 - 5 * PS)
    assert measure.quarter_error(strobe, clkout, T) == pytest.approx(-5 * PS, abs=1e-16)


@pytest.mark.parametrize("strobe, clkout, period, window", [
    (clock(256, offset=T / 4), clock(255), T, 256),
    (clock(255, offset=T / 4), clock(256), T, 256),
    ([], clock(256), T, 256),
    (clock(256, offset=T / 4), clock(256)[::-1], T, 256),
    (clock(256, offset=T / 4), clock(256), math.inf, 256),
])
def test_quarter_error_garbled(strobe, clkout, period, window):
    with pytest.raises(ValueError):
        measure.quarter_error(strobe, clkout, period, window)


# duty

def test_duty_of_a_pulse_train():
    rises = clock(300)
    assert measure.duty_pct(rises, rises + 0.4 * T, T) == pytest.approx(40.0)


def test_duty_does_not_swap_high_and_low():
    rises = clock(300)
    # falls 0.3 T after each rise: the high time is 0.3 T, not the 0.7 T from a fall to the next rise
    assert measure.duty_pct(rises, rises + 0.3 * T, T) == pytest.approx(30.0)
    assert measure.duty_pct(rises + 0.3 * T, rises + T, T) == pytest.approx(70.0)


def test_duty_halves_with_a_doubled_period():
    rises = clock(300, period=2 * T)
    assert measure.duty_pct(rises, rises + 0.5 * T, 2 * T) == pytest.approx(25.0)


@pytest.mark.parametrize("rises, falls, period", [
    ([], clock(300), T),
    (clock(300), [], T),
    (clock(300), clock(300)[::-1], T),
    (clock(300)[::2], clock(300)[1::2] + 0.4 * T, T),
    (clock(300), clock(300) + 0.4 * T, 0.0),
])
def test_duty_garbled(rises, falls, period):
    with pytest.raises(ValueError):
        measure.duty_pct(rises, falls, period)


# average power

def power_record():
    time = np.linspace(0, 1e-6, 11)
    volts = np.full(11, 1.2)
    amps = np.linspace(0, 10e-3, 11)
    return time, volts, amps


def test_average_power_ramp_current():
    time, volts, amps = power_record()
    assert measure.average_power(time, volts, amps, 0, 1e-6) == pytest.approx(6e-3, rel=1e-9)
    assert measure.average_power(time, volts, amps, 0.05e-6, 0.45e-6) == pytest.approx(3e-3, rel=1e-9)


def test_average_power_varying_supply():
    time = np.array([0, 1, 1.001, 2]) * 1e-6
    volts = np.array([1.0, 1.0, 1.5, 1.5])
    amps = np.array([2e-3, 2e-3, 4e-3, 4e-3])
    assert measure.average_power(time, volts, amps, 0, 2e-6) == pytest.approx(4e-3, rel=1e-3)


def test_average_power_sign():
    time, volts, amps = power_record()
    assert measure.average_power(time, volts, amps, 0, 1e-6) > 0
    # an ngspice i(vdd) passed without negation reads as negative power
    assert measure.average_power(time, volts, -amps, 0, 1e-6) == pytest.approx(-6e-3, rel=1e-9)


@pytest.mark.parametrize("change", ["nan_amps", "mismatch", "reversed_interval", "empty_interval",
                                    "before_record", "after_record", "backwards", "empty"])
def test_average_power_garbled(change):
    time, volts, amps = power_record()
    start, stop = 0, 1e-6
    if change == "nan_amps":
        amps[4] = math.nan
    elif change == "mismatch":
        volts = volts[:-1]
    elif change == "reversed_interval":
        start, stop = stop, start
    elif change == "empty_interval":
        start = stop = 0.5e-6
    elif change == "before_record":
        start = -1e-9
    elif change == "after_record":
        stop = 1.1e-6
    elif change == "backwards":
        time = time[::-1]
    elif change == "empty":
        time = volts = amps = []
    with pytest.raises(ValueError):
        measure.average_power(time, volts, amps, start, stop)


# settling

def test_settle_exponential():
    n = np.arange(1000)
    errors = 5 * PS + 200 * PS * np.exp(-n / 20)
    # 200 exp(-n/20) drops under 10 first at n = 60
    assert measure.settle_cycles(errors) == 60
    assert measure.settle_cycles(-errors) == 60


def test_settle_ringing_takes_final_entry():
    n = np.arange(1000)
    errors = 200 * PS * np.exp(-n / 20) * np.cos(np.pi * n / 2)
    assert measure.settle_cycles(errors) == 59


def test_settle_already_settled():
    assert measure.settle_cycles(np.full(300, 3 * PS)) == 0


@pytest.mark.parametrize("errors, tolerance, window", [
    (np.zeros(255), 10e-12, 256),
    (np.concatenate((np.zeros(299), [20e-12])), 10e-12, 256),
    (np.concatenate(([math.nan], np.zeros(299))), 10e-12, 256),
    (np.zeros(300), 0.0, 256),
    ([], 10e-12, 1),
])
def test_settle_garbled(errors, tolerance, window):
    with pytest.raises(ValueError):
        measure.settle_cycles(errors, tolerance, window)


def test_settle_error_pct():
    assert measure.settle_error_pct(110, 100) == pytest.approx(10.0)
    assert measure.settle_error_pct(90, 100) == pytest.approx(10.0)
    assert measure.settle_error_pct(100, 80) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistor", [(50, 0), (50, -10), (50, math.nan), (-1, 50), (None, 50)])
def test_settle_error_pct_garbled(model, transistor):
    with pytest.raises(ValueError):
        measure.settle_error_pct(model, transistor)


# tap spacing

def taps_from_spacings(spacings, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(spacings)))


def test_spacing_worst_first_and_last():
    nominal = np.full(8, T / 8)
    first = nominal.copy()
    first[0] += 9 * PS
    first[7] -= 4 * PS
    last = first[::-1].copy()
    assert measure.worst_spacing_error(taps_from_spacings(first), T) == pytest.approx(9 * PS, rel=1e-6)
    assert measure.worst_spacing_error(taps_from_spacings(last), T) == pytest.approx(9 * PS, rel=1e-6)


def test_spacing_short_spacing_counts():
    spacings = np.full(8, T / 8)
    spacings[3] -= 11 * PS
    spacings[5] += 6 * PS
    assert measure.worst_spacing_error(list(taps_from_spacings(spacings)), T) == pytest.approx(11 * PS, rel=1e-6)


def test_spacing_several_cycles():
    nominal = np.full(8, T / 8)
    small, large = nominal.copy(), nominal.copy()
    small[2] += 2 * PS
    large[6] += 8 * PS
    for cycles in ([small, large], [large, small]):
        taps = np.column_stack([taps_from_spacings(s, k * T) for k, s in enumerate(cycles)])
        assert measure.worst_spacing_error(list(taps), T) == pytest.approx(8 * PS, rel=1e-6)


@pytest.mark.parametrize("change", ["eight_taps", "ragged", "nan", "out_of_order", "empty", "period"])
def test_spacing_garbled(change):
    taps = list(taps_from_spacings(np.full(8, T / 8)))
    period = T
    if change == "eight_taps":
        taps = taps[:8]
    elif change == "ragged":
        taps = [np.array([t, t + T]) for t in taps]
        taps[4] = taps[4][:1]
    elif change == "nan":
        taps[5] = math.nan
    elif change == "out_of_order":
        taps[2], taps[3] = taps[3], taps[2]
    elif change == "empty":
        taps = []
    elif change == "period":
        period = 0.0
    with pytest.raises(ValueError):
        measure.worst_spacing_error(taps, period)


# lock transient plot

def test_lock_transient_png(tmp_path):
    updates = np.arange(200) * 40e-9
    code = np.minimum(np.arange(200), 120)
    gear_k = np.where(np.arange(200) < 60, 3, 1)
    error_times = np.arange(2000) * 4e-9
    errors = 150 * PS * np.exp(-np.arange(2000) / 300)
    path = lock_transient(tmp_path / "lock.png", updates, code, gear_k, error_times, errors)
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert len(data) > 1000


def test_lock_transient_mismatch(tmp_path):
    with pytest.raises(ValueError):
        lock_transient(tmp_path / "lock.png", np.arange(5), np.arange(4), np.arange(5), np.arange(3), np.zeros(3))


# chain delay

def chain(delay, taps=5, count=12, period=T, start=0.3e-9):
    launches = start + period * np.arange(count)
    return [launches + delay * index / (taps - 1) for index in range(taps)]


def test_chain_delay_of_a_line_longer_than_the_period():
    rises = chain(4.4e-9)
    assert measure.chain_delay(rises, 4) == pytest.approx(4.4e-9, abs=0.01 * PS)


def test_chain_delay_of_a_short_line():
    assert measure.chain_delay(chain(1.1e-9), 4) == pytest.approx(1.1e-9, abs=0.01 * PS)


def test_chain_delay_is_not_the_direct_pairing():
    rises = chain(3.9e-9)
    direct = measure.phase_errors(rises[0], rises[-1], T) + T
    assert direct[-1] == pytest.approx(1.4e-9, abs=PS)
    assert measure.chain_delay(rises, 4) == pytest.approx(3.9e-9, abs=0.01 * PS)


def test_chain_delay_averages_the_last_window():
    rises = chain(2.0e-9)
    rises[-1] = rises[-1] + np.where(np.arange(12) >= 8, 8 * PS, 0.0)
    assert measure.chain_delay(rises, 4) == pytest.approx(2.008e-9, abs=0.01 * PS)
    assert measure.chain_delay(rises, 8) == pytest.approx(2.004e-9, abs=0.01 * PS)


@pytest.mark.parametrize("rises", [[np.arange(5) * T], [np.arange(5) * T, np.array([])],
                                   [np.arange(5) * T, np.array([np.nan, 1.0, 2.0])]])
def test_chain_delay_rejects_missing_taps(rises):
    with pytest.raises(MeasureError):
        measure.chain_delay(rises, 2)


def test_chain_delay_rejects_a_window_longer_than_the_record():
    with pytest.raises(MeasureError):
        measure.chain_delay(chain(2.0e-9, count=4), 8)
