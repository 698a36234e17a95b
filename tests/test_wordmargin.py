import numpy as np
import pytest

from betdll import interpbench, measure, wordmargin
from betdll.wordmargin import WordMarginError

T = 2.5e-9
PS = 1e-12


def tap(index, high=T / 2, skew=0.0, cycles=6):
    """Rises and falls of tap index of an ideal line at D = T, its high time and an offset."""
    rises = index * T / 8 + skew + T * np.arange(cycles)
    return rises, rises + high


def word_taps(**changes):
    taps = {bit: tap(bit) for bit in wordmargin.WORD_BITS}
    taps.update({int(name[1:]): value for name, value in changes.items()})
    return taps


SAMPLES = [2 * T, 3 * T, 4 * T]
# taps 2 and 6 sit a quarter period from their edges, the others an eighth
IDEAL = {1: T / 8, 2: T / 4, 3: T / 8, 5: T / 8, 6: T / 4}


# known answers

def test_ideal_line_gives_an_eighth_or_a_quarter_of_a_period():
    margins = wordmargin.word_margins(SAMPLES, word_taps())
    assert sorted(margins) == [1, 2, 3, 5, 6]
    for bit, value in margins.items():
        assert value == pytest.approx(IDEAL[bit], abs=0.1 * PS)
    assert wordmargin.word_margin([margins]) == pytest.approx(312.5 * PS, abs=0.1 * PS)


def test_short_high_time_of_tap5_leaves_its_fall_closer():
    # tap5 falls at 5T/8 + 1.25 ns - 250 ps, 62.5 ps after the sampling edge
    margins = wordmargin.word_margins(SAMPLES, word_taps(q5=tap(5, high=T / 2 - 250 * PS)))
    assert margins[5] == pytest.approx(62.5 * PS, abs=0.1 * PS)
    assert wordmargin.word_margin([margins]) == pytest.approx(62.5 * PS, abs=0.1 * PS)


def test_tap5_fallen_before_the_sampling_edge_gives_a_negative_margin():
    margins = wordmargin.word_margins(SAMPLES, word_taps(q5=tap(5, high=T / 2 - 400 * PS)))
    assert margins[5] == pytest.approx(-87.5 * PS, abs=0.1 * PS)


def test_swapped_edges_flip_the_sign():
    rises, falls = tap(1)
    plain = wordmargin.word_margins(SAMPLES, word_taps())[1]
    swapped = wordmargin.word_margins(SAMPLES, word_taps(q1=(falls, rises)))[1]
    assert plain == pytest.approx(T / 8, abs=0.1 * PS)
    assert swapped == pytest.approx(-T / 8, abs=0.1 * PS)


def test_expected_level_sets_the_sign():
    times, levels = wordmargin.tap_edges(*tap(5))
    assert wordmargin.bit_margin(2 * T, times, levels, 1) == pytest.approx(T / 8, abs=0.1 * PS)
    assert wordmargin.bit_margin(2 * T, times, levels, 0) == pytest.approx(-T / 8, abs=0.1 * PS)


# worst of several

def test_worst_bit_and_worst_point_are_taken_in_either_order():
    first = wordmargin.word_margins(SAMPLES, word_taps(q1=tap(1, skew=-200 * PS), q5=tap(5, high=T / 2 - 100 * PS)))
    second = wordmargin.word_margins(SAMPLES, word_taps(q1=tap(1, skew=-100 * PS), q5=tap(5, high=T / 2 - 250 * PS)))
    assert first[1] == pytest.approx(112.5 * PS, abs=0.1 * PS)
    assert first[5] == pytest.approx(212.5 * PS, abs=0.1 * PS)
    assert second[1] == pytest.approx(212.5 * PS, abs=0.1 * PS)
    assert second[5] == pytest.approx(62.5 * PS, abs=0.1 * PS)
    assert wordmargin.word_margin([first]) == pytest.approx(112.5 * PS, abs=0.1 * PS)
    assert wordmargin.word_margin([first, second]) == pytest.approx(62.5 * PS, abs=0.1 * PS)
    assert wordmargin.word_margin([second, first]) == pytest.approx(62.5 * PS, abs=0.1 * PS)


def test_one_late_sampling_edge_sets_the_bit():
    for samples in ([2 * T, 3 * T + 40 * PS], [2 * T + 40 * PS, 3 * T]):
        margins = wordmargin.word_margins(samples, word_taps())
        assert margins[1] == pytest.approx(T / 8 - 40 * PS, abs=0.1 * PS)
        assert margins[5] == pytest.approx(T / 8 - 40 * PS, abs=0.1 * PS)
        assert margins[3] == pytest.approx(T / 8, abs=0.1 * PS)


# inputs that must fail

def test_missing_tap_fails():
    taps = word_taps()
    del taps[3]
    with pytest.raises(WordMarginError):
        wordmargin.word_margins(SAMPLES, taps)


@pytest.mark.parametrize("samples", [[], [float("nan")], [3 * T, 2 * T], "edges"])
def test_garbled_sampling_edges_fail(samples):
    with pytest.raises(measure.MeasureError):
        wordmargin.word_margins(samples, word_taps())


def test_rises_and_falls_that_do_not_alternate_fail():
    rises, falls = tap(5)
    with pytest.raises(WordMarginError):
        wordmargin.word_margins(SAMPLES, word_taps(q5=(rises, np.delete(falls, 2))))
    with pytest.raises(measure.MeasureError):
        wordmargin.word_margins(SAMPLES, word_taps(q5=(rises, [])))


def test_sampling_edge_outside_the_taps_edges_fails():
    with pytest.raises(WordMarginError):
        wordmargin.word_margins([2 * T, 9 * T], word_taps())
    with pytest.raises(WordMarginError):
        wordmargin.word_margins([0.01 * T], word_taps())


def test_no_point_fails():
    with pytest.raises(WordMarginError):
        wordmargin.word_margin([])
    with pytest.raises(WordMarginError):
        wordmargin.word_margin([{}])


# the top

def test_word_bits_read_their_own_gated_tap_against_the_gated_tap0():
    nets, clock = wordmargin.sampler_pins(interpbench.TOP.read_text())
    assert nets == {1: "tapg1", 2: "tapg2", 3: "tapg3", 5: "tapg5", 6: "tapg6"}
    assert clock == "clks"


def test_window_holds_the_sampling_edges():
    begin, stop = wordmargin.stop_time(T)
    assert begin >= interpbench.START + wordmargin.SETTLE_TIME
    assert stop - begin == pytest.approx((wordmargin.SAMPLES * interpbench.UPDATE_PERIODS + 1) * T)


def test_a_point_that_fails_fails_the_bench(monkeypatch, tmp_path, capsys):
    def failed(*args):
        raise WordMarginError("no edges")

    monkeypatch.setattr(wordmargin.spice, "corner_files", lambda *args: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(wordmargin, "point_run", failed)
    assert wordmargin.main(["--corner", "tt", "--frequency", "400e6", "--band", "0", "--code", "14",
                            "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "word_margin_ps" not in out and "cpu_s = " in out
    assert "no edges" in err


def test_one_point_is_not_printed_as_the_row(monkeypatch, tmp_path, capsys):
    def held(*args):
        return {"delay": T, "margins": {1: 300e-12, 2: 600e-12, 3: 400e-12, 5: 100e-12, 6: 400e-12}, "samples": 4}

    monkeypatch.setattr(wordmargin.spice, "corner_files", lambda *args: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(wordmargin, "point_run", held)
    assert wordmargin.main(["--corner", "tt", "--frequency", "400e6", "--band", "0", "--code", "14",
                            "--dir", str(tmp_path)]) == 0
    out, _ = capsys.readouterr()
    assert "word_margin_partial_ps = 100.0" in out
    assert "word_margin_ps" not in out
