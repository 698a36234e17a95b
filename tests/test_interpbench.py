import numpy as np
import pytest

from betdll import interpbench
from betdll.interpbench import InterpBenchError

VDD = 1.2
PERIOD = interpbench.PERIOD


def test_straight_line_spanning_one_spacing():
    skews = 625e-12 + 39e-12 * np.arange(9)
    figures = interpbench.linearity(skews)
    assert figures["inl"] == pytest.approx(0, abs=1e-15)
    assert figures["fine_range"] == pytest.approx(8 * 39e-12)
    assert figures["spacing"] == pytest.approx(8 * 39e-12)
    assert figures["fine_range_error"] == pytest.approx(0, abs=1e-15)
    assert figures["monotonic"]


def test_short_fine_range_shows_at_the_tap_step():
    skews = 625e-12 + 35e-12 * np.arange(9)
    skews[8] = skews[0] + 312e-12
    figures = interpbench.linearity(skews)
    assert figures["fine_range"] == pytest.approx(280e-12)
    assert figures["fine_range_error"] == pytest.approx(32e-12)
    assert figures["inl"] > 10e-12


def test_bump_sets_the_inl():
    skews = 39e-12 * np.arange(9)
    skews[4] += 9e-12
    position = np.arange(9)
    slope, intercept = np.polyfit(position, skews, 1)
    figures = interpbench.linearity(skews)
    assert figures["inl"] == pytest.approx(abs(skews[4] - 4 * slope - intercept))
    assert 7e-12 < figures["inl"] < 9e-12


def test_flat_step_is_not_monotonic():
    skews = 39e-12 * np.arange(9)
    skews[3] = skews[2]
    assert not interpbench.linearity(skews)["monotonic"]


def test_linearity_rejects_wrong_input():
    with pytest.raises(InterpBenchError):
        interpbench.linearity(np.arange(8) * 1e-12)
    with pytest.raises(InterpBenchError):
        interpbench.linearity([np.nan] * 9)


def test_paired_skews_take_the_last_edge_and_the_clock_before_it():
    clock = 1e-9 + PERIOD * np.arange(6)
    strobe = clock + 700e-12 + 10e-12 * np.arange(6)
    skews = interpbench.paired_skews(strobe, clock, [(0.0, 3.9e-9), (3.9e-9, 9e-9)])
    assert skews == pytest.approx([700e-12, 720e-12])


def test_paired_skews_fail_without_edges():
    clock = 1e-9 + PERIOD * np.arange(3)
    with pytest.raises(InterpBenchError, match="no strobe edge"):
        interpbench.paired_skews(clock + 1e-10, clock, [(20e-9, 21e-9)])
    with pytest.raises(InterpBenchError, match="no clkout edge"):
        interpbench.paired_skews(np.array([0.5e-9]), clock, [(0.0, 1e-9)])


def test_next_current_solves_the_delay_model():
    def delay(current):
        return 1.3e-9 + 76e-15 / current

    points = [(60e-6, delay(60e-6)), (150e-6, delay(150e-6))]
    assert interpbench.next_current(points, 2.5e-9) == pytest.approx(76e-15 / 1.2e-9)
    assert interpbench.next_current(points[::-1], 2.5e-9) == pytest.approx(76e-15 / 1.2e-9)


def test_next_current_rejects_a_rising_delay():
    with pytest.raises(InterpBenchError):
        interpbench.next_current([(60e-6, 2e-9), (150e-6, 3e-9)], 2.5e-9)


def test_line_delay_pairs_launched_edges():
    time = np.arange(0, 100e-9, 5e-12)
    tap0 = VDD * ((np.mod(time - 0.3e-9, PERIOD) < PERIOD / 2) & (time > 0.3e-9))
    tap8 = VDD * ((np.mod(time - 2.7e-9, PERIOD) < PERIOD / 2) & (time > 2.7e-9))
    assert interpbench.line_delay(time, tap0, tap8, VDD) == pytest.approx(2.4e-9, abs=10e-12)


def test_low_window_finds_the_common_low_phase():
    time = np.arange(0, 20e-9, 5e-12)
    phase = np.mod(time - interpbench.START, PERIOD)
    first = VDD * (phase < 1.25e-9)
    second = VDD * ((phase > 0.3e-9) & (phase < 1.55e-9))
    middle = interpbench.low_window(time, np.column_stack([first, second]), VDD, 5e-9, 20e-9)
    assert middle == pytest.approx((1.55e-9 + 2.5e-9) / 2, abs=30e-12)


def test_low_window_fails_when_never_low_together():
    time = np.arange(0, 20e-9, 5e-12)
    phase = np.mod(time - interpbench.START, PERIOD)
    first = VDD * (phase < 1.25e-9)
    with pytest.raises(InterpBenchError):
        interpbench.low_window(time, np.column_stack([first, VDD - first]), VDD, 5e-9, 20e-9)


def test_line_delay_rejects_a_drifting_line():
    time = np.arange(0, 100e-9, 5e-12)
    tap0 = VDD * ((np.mod(time - 0.3e-9, PERIOD) < PERIOD / 2) & (time > 0.3e-9))
    stretch = 1 + 0.05 * time / time[-1]
    tap8 = VDD * ((np.mod(time * stretch - 2.7e-9, PERIOD) < PERIOD / 2) & (time * stretch > 2.7e-9))
    with pytest.raises(InterpBenchError, match="not settled"):
        interpbench.line_delay(time, tap0, tap8, VDD)
