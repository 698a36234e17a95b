import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from betdll import model, modelbench, params, spice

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
    clks = ((np.mod(phase, 4) == 0) & (np.mod(time - 1e-9, T) > 0.3e-9) & (np.mod(time - 1e-9, T) < T / 2)) * 1.2
    upd = (np.mod(time - 1e-9 - 1.6 * T, 4 * T) < 2 * T).astype(float) * 1.2
    columns = [time]
    for values in (ref, ref, clks, upd):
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
    assert "xdiv vdd 0 tapk0 rst_n en4 clk_upd div4" in deck
    assert "xgate_clk vdd 0 tapb0 en4 clks gate" in deck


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

    monkeypatch.setattr(params, "FOLDER", parameter_file(tmp_path / "params", blocks()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("head", "cells"))
    monkeypatch.setattr(modelbench, "measure_blocks", broken)
    assert modelbench.main() == 1
    assert "= " not in capsys.readouterr().out


def test_bench_prints_parameters_and_figures(monkeypatch, tmp_path, capsys):
    measured = blocks()
    committed = blocks(offset=3.4 * PS)
    committed[0][2]["delay"][1] += 3 * PS
    committed[0][2]["taps"][1] = committed[0][2]["delay"][1] * np.arange(1, 9) / 8
    monkeypatch.setattr(params, "FOLDER", parameter_file(tmp_path / "params", committed))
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
    assert float(lines["params_drift_ps"]) == pytest.approx(0.4, abs=1e-4)
    # band 2 falls by about 10 ps a code near code 16
    assert 0.25 < float(lines["params_drift_codes"]) < 0.35
    assert float(lines["cpu_s"]) > 0


def test_bench_compares_with_a_stale_file_and_says_so(monkeypatch, tmp_path, capsys):
    folder = parameter_file(tmp_path / "params", blocks(offset=-3 * PS))
    path = folder / "tt.json"
    path.write_text(path.read_text().replace(params.source_hash(), "0" * 64))
    monkeypatch.setattr(params, "FOLDER", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("head", "cells"))
    monkeypatch.setattr(modelbench, "measure_blocks", lambda *args: blocks())
    monkeypatch.setattr(modelbench, "SWEEP", (300,))
    monkeypatch.setattr(modelbench, "WANDER_CYCLES", 4000)
    assert modelbench.main() == 0
    out = capsys.readouterr().out
    lines = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert "other sources" in out
    assert float(lines["params_drift_ps"]) == pytest.approx(6.0, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bench_fails_without_a_parameter_file(monkeypatch, tmp_path, capsys, damage):
    folder = parameter_file(tmp_path / "params", blocks())
    path = folder / "tt.json"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text("{\"corner\": \"tt\", \"line\": ")
    ran = []
    monkeypatch.setattr(params, "FOLDER", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("head", "cells"))
    monkeypatch.setattr(modelbench, "measure_blocks", lambda *args: ran.append(1) or blocks())
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert damage in captured.err and "= " not in captured.out
    assert not ran


# drift from the parameter file

def blocks(offset=3 * PS, hysteresis=1 * PS, duty_error=5 * PS, settle=10.0):
    return (stand_in(), settle, {"offset": offset, "hysteresis": hysteresis, "sign": 1},
            {"div_ratio": 4, "duty_error": duty_error, "latency": 2})


def parameter_file(folder, found, corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{corner}.json").write_text(json.dumps(params.record(corner, found, params.source_hash())))
    return folder


def linear_line(slope=4 * PS, codes=(0, 64, 128, 192, 255)):
    codes = np.array(codes)
    bands = {}
    for band in range(model.BANDS):
        delay = (3000 + 800 * band) * PS - slope * codes
        bands[band] = {"codes": codes, "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8,
                       "clock_skew": 0.0}
    return bands


def shifted(bands, band, code, shift):
    moved = {key: dict(row, delay=row["delay"].copy()) for key, row in bands.items()}
    index = list(moved[band]["codes"]).index(code)
    moved[band]["delay"][index] += shift
    return moved


def test_drift_in_code_steps_is_the_delay_over_the_local_step():
    reference = linear_line()
    assert modelbench.drift_codes(reference, reference) == pytest.approx(0.0, abs=1e-9)
    assert modelbench.drift_codes(shifted(reference, 1, 128, 2 * PS), reference) == pytest.approx(0.5, rel=1e-6)
    assert modelbench.drift_codes(shifted(reference, 2, 64, -2 * PS), reference) == pytest.approx(0.5, rel=1e-6)


def test_drift_uses_the_slope_at_the_code():
    # steep below code 128, four times flatter above it
    reference = linear_line()
    for row in reference.values():
        codes = row["codes"]
        row["delay"] = row["delay"] + 3 * PS * np.clip(codes - 128, 0, None)
        row["taps"] = np.outer(row["delay"], np.arange(1, 9)) / 8
    assert modelbench.drift_codes(shifted(reference, 0, 255, 1 * PS), reference) == pytest.approx(1.0, rel=1e-6)
    assert modelbench.drift_codes(shifted(reference, 0, 0, 1 * PS), reference) == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_in_code_steps_is_the_worst_band(order):
    reference = linear_line()
    shifts = [(1, 2 * PS), (2, -6 * PS)][::order]
    measured = reference
    for band, shift in shifts:
        measured = shifted(measured, band, 192, shift)
    assert modelbench.drift_codes(measured, reference) == pytest.approx(1.5, rel=1e-6)


def test_drift_in_code_steps_rejects_garbled_tables():
    reference = linear_line()
    wrong_code = {0: dict(reference[0], codes=np.array([0, 64, 128, 192, 300]))}
    with pytest.raises(model.ModelError):
        modelbench.drift_codes(wrong_code, reference)
    with pytest.raises(model.ModelError):
        modelbench.drift_codes(reference, {band: reference[band] for band in (0, 1, 2)})
    with pytest.raises(model.ModelError):
        modelbench.drift_codes({}, reference)


def reference_of(found):
    line, settle, detector, timing = found
    return {"line": line, "settle_updates": settle, "detector": detector, "divider": timing}


def test_timing_drift_is_the_largest_parameter_difference():
    assert modelbench.drift_ps(blocks(), reference_of(blocks())) == (0.0, "detector offset")
    worst, name = modelbench.drift_ps(blocks(offset=3.7 * PS), reference_of(blocks()))
    assert worst == pytest.approx(0.7 * PS) and name == "detector offset"
    worst, name = modelbench.drift_ps(blocks(), reference_of(blocks(duty_error=6.2 * PS)))
    assert worst == pytest.approx(1.2 * PS) and name == "receiver duty error"


def test_timing_drift_catches_a_single_tap():
    measured = blocks()
    measured[0][2]["taps"][1, 2] += 1.5 * PS
    worst, name = modelbench.drift_ps(measured, reference_of(blocks()))
    assert worst == pytest.approx(1.5 * PS) and name == "band 2 code 16 tap3 error"


@pytest.mark.parametrize("order", [1, -1])
def test_timing_drift_picks_the_worst_in_either_order(order):
    hysteresis, skew = [(0.4 * PS, 0.9 * PS), (0.9 * PS, 0.4 * PS)][::order][0]
    measured = blocks(hysteresis=1 * PS + hysteresis)
    measured[0][3]["clock_skew"] = -skew
    worst, name = modelbench.drift_ps(measured, reference_of(blocks()))
    assert worst == pytest.approx(0.9 * PS)
    assert name == ("band 3 clock skew" if skew > hysteresis else "detector hysteresis")


def test_timing_drift_rejects_a_garbled_reference():
    reference = reference_of(blocks())
    del reference["detector"]["offset"]
    with pytest.raises(model.ModelError):
        modelbench.drift_ps(blocks(), reference)
    reference = reference_of(blocks())
    reference["divider"]["duty_error"] = "late"
    with pytest.raises(model.ModelError):
        modelbench.drift_ps(blocks(), reference)


def test_drift_figures_read_the_file_and_note_whole_number_changes():
    committed = json.loads(json.dumps(params.record("tt", blocks(settle=12.0), "0" * 64)))
    figures, notes = modelbench.drift_figures(blocks(offset=2.5 * PS), committed)
    assert figures["params_drift_ps"] == pytest.approx(0.5)
    assert figures["params_drift_codes"] == pytest.approx(0.0, abs=1e-9)
    assert "settle_updates 10 against 12 in the parameter file" in notes
