import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from betdll import model, modelbench, spice

CASES = Path(__file__).parent / "cases"
T = 2.5e-9
PS = 1e-12


def edges(ratio=4, cycles=48, duty_error=0.0, update_delay=1.6, update_high=None):
    """Receiver rises and falls, en4 marks and clk_upd edges of an ideal divider of the given ratio."""
    rises = np.arange(cycles) * T + 1e-9
    falls = rises + T / 2 + duty_error
    sampled = (np.arange(cycles) % ratio) == 0
    update_rises = rises[sampled] + update_delay * T
    update_falls = update_rises + (update_high or ratio / 2) * T
    return rises, falls, sampled, update_rises, update_falls


def test_divide_by_four_with_its_duty_error_and_latency():
    found = modelbench.divider_figures(*edges(duty_error=6 * PS), T)
    assert found["div_ratio"] == 4
    assert found["duty_error"] == pytest.approx(6 * PS, abs=0.01 * PS)
    assert found["latency"] == 2


def test_divide_by_eight_is_reported_as_eight():
    found = modelbench.divider_figures(*edges(ratio=8), T)
    assert found["div_ratio"] == 8
    # the longer update brings the retimed code ahead of the next sample
    assert found["latency"] == 1


def test_late_retiming_edge_adds_an_update_of_latency():
    # the dac retimes 7.3 periods after the sampled edge, after the launch of the sample two updates on
    assert modelbench.divider_figures(*edges(update_delay=3.8, update_high=3.5), T)["latency"] == 3


def test_uneven_updates_raise():
    rises, falls, sampled, update_rises, update_falls = edges()
    update_rises = np.sort(np.append(update_rises, update_rises[3] + 2 * T))
    with pytest.raises(modelbench.DividerError):
        modelbench.divider_figures(rises, falls, sampled, update_rises, update_falls, T)


def test_missing_or_garbled_edges_raise():
    rises, falls, sampled, update_rises, update_falls = edges()
    with pytest.raises(modelbench.DividerError):
        modelbench.divider_figures(rises, falls, sampled[:-1], update_rises, update_falls, T)
    with pytest.raises(modelbench.DividerError):
        modelbench.divider_figures(rises, falls, np.zeros_like(sampled), update_rises, update_falls, T)
    with pytest.raises(ValueError):
        modelbench.divider_figures(rises, falls, sampled, update_rises[:2], update_falls, T)
    garbled = rises.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        modelbench.divider_figures(garbled, falls, sampled, update_rises, update_falls, T)


def test_divider_reads_its_wrdata(tmp_path, monkeypatch):
    time = np.arange(0, 40 * T, T / 100)
    ref = (np.mod(time - 1e-9, T) < T / 2).astype(float) * 1.2
    phase = np.floor((time - 1e-9) / T)
    en4 = (np.mod(phase, 4) == 0).astype(float) * 1.2
    upd = (np.mod(time - 1e-9 - 1.6 * T, 4 * T) < 2 * T).astype(float) * 1.2
    columns = [time]
    for values in (ref, ref, en4, upd):
        columns += [time, values]
    np.savetxt(tmp_path / "divider.txt", np.column_stack(columns[1:]))
    monkeypatch.setattr(spice, "run", lambda deck, run_dir, name: "")
    found = modelbench.divider(tmp_path, "head", "cells", 1.2, T)
    assert found["div_ratio"] == 4


def test_divider_deck_loads_the_corner_and_one_thread():
    deck = modelbench.divider_deck("/h/header.spice", "/h/cells.spice", 1.2)
    assert ".include /h/header.spice" in deck and ".include /h/cells.spice" in deck
    assert "set num_threads=1" in deck and "method=trap" in deck
    assert "rref ref_src ref_in 100" in deck


# figures from the model

def stand_in():
    data = json.loads((CASES / "model-line.json").read_text())
    codes = np.array(data["codes"])
    bands = {}
    for band, delays in data["delay_ps"].items():
        delay = np.array(delays) * PS
        bands[int(band)] = {"codes": codes, "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8,
                            "clock_skew": 0.0}
    return bands


def settled(error=0.0):
    return SimpleNamespace(error=np.full(400, error))


@pytest.mark.parametrize("late", [20e-6, 30e-6])
def test_a_late_lock_counts_as_a_failure(monkeypatch, late):
    def lock_time(params, period, limit, seed=1, **kwargs):
        frequency = round(1e-6 / period)
        return (late if frequency == 400 else 5e-6), settled()

    monkeypatch.setattr(model, "lock_time", lock_time)
    monkeypatch.setattr(model, "wander", lambda *args, **kwargs: 1 * PS)
    figures, notes = modelbench.model_figures(None)
    assert figures["lock_failures"] == (1 if late > 25e-6 else 0)
    assert figures["lock_sweep_points"] == 25


def test_no_lock_counts_as_a_failure_and_prints_no_lock_time(monkeypatch):
    monkeypatch.setattr(model, "lock_time", lambda *args, **kwargs: (None, None))
    monkeypatch.setattr(model, "wander", lambda *args, **kwargs: 1 * PS)
    figures, notes = modelbench.model_figures(None)
    assert figures["lock_failures"] == 25
    assert "lock_time_us" not in figures
    assert any("300 MHz" in note for note in notes)


@pytest.mark.parametrize("values", [(2, 5, 3), (5, 3, 2)])
def test_wander_is_the_worst_frequency(monkeypatch, values):
    by_period = dict(zip((round(1 / f, 15) for f in modelbench.WANDER_FREQUENCIES), values))
    monkeypatch.setattr(model, "lock_time", lambda *args, **kwargs: (5e-6, settled()))
    monkeypatch.setattr(model, "wander", lambda params, period, *args: by_period[round(period, 15)] * PS)
    figures, _ = modelbench.model_figures(None)
    assert figures["wander_ps"] == pytest.approx(5.0)


def test_wander_without_lock_is_left_out(monkeypatch):
    def no_wander(*args, **kwargs):
        raise model.ModelError("no lock")

    monkeypatch.setattr(model, "lock_time", lambda *args, **kwargs: (5e-6, settled()))
    monkeypatch.setattr(model, "wander", no_wander)
    figures, notes = modelbench.model_figures(None)
    assert "wander_ps" not in figures


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_prints_its_worst_static_error(monkeypatch, order):
    errors = dict(zip(modelbench.SWEEP, (np.arange(len(modelbench.SWEEP)) - 12)[::order] * PS))

    def lock_time(params, period, limit, seed=1, **kwargs):
        return 5e-6, settled(errors.get(round(1e-6 / period), 0.0))

    monkeypatch.setattr(model, "lock_time", lock_time)
    monkeypatch.setattr(model, "wander", lambda *args, **kwargs: 1 * PS)
    figures, _ = modelbench.model_figures(None)
    assert figures["sweep_static_error_ps"] == pytest.approx(12.0)


def test_a_large_offset_locks_the_sweep_but_not_within_25_ps():
    params = model.params_for_corner(stand_in(), {"offset": 40 * PS, "hysteresis": 0.0, "sign": 1}, 4, 10)
    swept, trace = model.lock_time(params, 1 / 400e6, modelbench.LOCK_LIMIT, tolerance=None)
    assert swept is not None
    assert np.mean(trace.error[-256:]) == pytest.approx(40 * PS, abs=5 * PS)
    assert model.lock_time(params, 1 / 400e6, modelbench.LOCK_LIMIT)[0] is None


def test_inverted_detector_fails_the_sweep():
    params = model.params_for_corner(stand_in(), {"offset": 0.0, "hysteresis": 0.0, "sign": -1}, 4, 10)
    failed = 0
    for frequency in (300, 420, 533):
        time, _ = model.lock_time(params, 1e-6 / frequency, modelbench.LOCK_LIMIT, tolerance=None)
        failed += time is None
    assert failed == 3


def test_bench_exits_non_zero_when_a_block_fails(monkeypatch, tmp_path, capsys):
    def broken(*args):
        raise spice.SimulationError("line_b0: ngspice exit 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("head", "cells"))
    monkeypatch.setattr(modelbench, "measure_blocks", broken)
    assert modelbench.main() == 1
    assert "= " not in capsys.readouterr().out


def test_bench_prints_parameters_and_figures(monkeypatch, tmp_path, capsys):
    measured = (stand_in(), 10.0, {"offset": 3 * PS, "hysteresis": 1 * PS, "sign": 1},
                {"div_ratio": 4, "duty_error": 5 * PS, "latency": 2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("head", "cells"))
    monkeypatch.setattr(modelbench, "measure_blocks", lambda *args: measured)
    monkeypatch.setattr(modelbench, "SWEEP", (300, 400))
    monkeypatch.setattr(modelbench, "WANDER_CYCLES", 4000)
    assert modelbench.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["detector_offset_ps"]) == pytest.approx(3.0)
    assert float(lines["div_ratio"]) == 4
    assert float(lines["lock_failures"]) == 0
    assert 0 < float(lines["lock_time_us"]) < 25
    assert 0 < float(lines["wander_ps"]) < 8
