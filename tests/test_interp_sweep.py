import importlib.util

import numpy as np
import pytest

from betdll.corners import ROOT

spec = importlib.util.spec_from_file_location("interp_sweep", ROOT / "benches" / "interp_sweep.py")
interp_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(interp_sweep)


def test_straight_line_has_no_error():
    figures = interp_sweep.linearity(600 + 39 * np.arange(8))
    assert figures["inl"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl"] == pytest.approx(0, abs=1e-9)
    assert figures["step"] == pytest.approx(39)
    assert figures["monotonic"]


def test_single_bump():
    delays = 39.0 * np.arange(8)
    delays[3] += 8
    figures = interp_sweep.linearity(delays)
    # the fit spreads the bump over the codes, so the residual at code 3 is below 8
    slope, intercept = np.polyfit(np.arange(8), delays, 1)
    assert figures["inl"] == pytest.approx(abs(delays[3] - slope * 3 - intercept))
    assert figures["dnl"] == pytest.approx(max(abs(39 + 8 - slope), abs(39 - 8 - slope)))


def test_flat_step_is_not_monotonic():
    delays = [0, 40, 80, 80, 120, 160, 200, 240]
    assert not interp_sweep.linearity(delays)["monotonic"]


def test_deck_parameters():
    text = interp_sweep.deck_with({"period": "3.333n", "edge": "400p"})
    assert ".param period=3.333n edge=400p" in text
    with pytest.raises(KeyError):
        interp_sweep.deck_with({"missing": "1"})
