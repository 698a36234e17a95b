import numpy as np
import pytest

from betdll import linebench, spreadcheck

T = 2.5e-9
PS = 1e-12
VDD = 1.2


def record(stages, cycles=20, step=5e-12, edge=50e-12):
    """Square waves at the nine taps (and clk_rep as tap0) whose rises trail tap0 by the stages' sums."""
    t = np.arange(0, cycles * T, step)
    offsets = np.concatenate(([0.0], np.cumsum(stages)))
    columns = []
    for offset in list(offsets) + [0.0]:
        phase = np.mod(t - 0.2e-9 - offset, T)
        rising = np.clip(phase / edge, 0, 1)
        falling = np.clip((phase - T / 2) / edge, 0, 1)
        columns.append(VDD * (rising - falling) * (t >= 0.2e-9 + offset))
    return t, np.column_stack(columns)


def test_equal_stages_have_no_spread():
    t, values = record([300 * PS] * 8)
    taps = spreadcheck.settled_taps(t, values, VDD, T, t[-1])
    assert taps[-1] == pytest.approx(2400 * PS, abs=1 * PS)
    assert spreadcheck.spread(taps) == pytest.approx(0, abs=1 * PS)


def test_one_slow_stage_is_its_excess_over_the_mean():
    stages = [300 * PS] * 8
    stages[3] = 360 * PS
    t, values = record(stages)
    # mean 307.5 ps, so stage 4 lies 52.5 ps above it
    assert spreadcheck.spread(spreadcheck.settled_taps(t, values, VDD, T, t[-1])) == pytest.approx(52.5 * PS, abs=1 * PS)


def test_a_fast_stage_counts_as_much_as_a_slow_one():
    fast = [300 * PS] * 8
    fast[5] = 240 * PS
    slow = [300 * PS] * 8
    slow[5] = 360 * PS
    assert spreadcheck.spread(np.cumsum(fast)) == pytest.approx(52.5 * PS)
    assert spreadcheck.spread(np.cumsum(slow)) == pytest.approx(52.5 * PS)


def test_garbled_taps_raise():
    with pytest.raises(linebench.LineBenchError):
        spreadcheck.spread([300 * PS] * 7)
    with pytest.raises(linebench.LineBenchError):
        spreadcheck.spread(np.cumsum([300 * PS] * 7 + [-900 * PS]))


def test_a_record_too_short_for_the_window_raises():
    t, values = record([300 * PS] * 8, cycles=3)
    with pytest.raises(linebench.LineBenchError):
        spreadcheck.settled_taps(t, values, VDD, T, t[-1], cycles=8)
