import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from betdll import linebench, model, modelbench, params, spice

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


# short measurement of the bench's own

def file_blocks(offset=3 * PS, hysteresis=1 * PS, duty_error=5 * PS, settle=10.0, sign=1):
    return (stand_in(), {}, settle, {"offset": offset, "hysteresis": hysteresis, "sign": sign},
            {"div_ratio": 4, "duty_error": duty_error, "latency": 2})


def parameter_file(folder, found, corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{corner}.json").write_text(json.dumps(params.record(corner, found, params.source_hash())))
    return folder


def points(line=None, sign=1, duty_error=5 * PS, div_ratio=4, shift=0.0):
    """The bench's measurement of band 0 at codes 0 and 16 and band 3 at code 16, from the stand-in line."""
    line = line or stand_in()
    rows = {}
    for band, codes in ((0, [0, 16]), (3, [16])):
        index = [list(line[band]["codes"]).index(code) for code in codes]
        delay = line[band]["delay"][index] + shift
        rows[band] = {"codes": np.array(codes), "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8,
                      "clock_skew": 0.0}
    return {"line": rows, "divider": {"div_ratio": div_ratio, "duty_error": duty_error, "latency": 2},
            "detector": {"sign": sign}}


def band_run_schedule(monkeypatch, band):
    """The schedule that the line bench's band run hands to its deck."""
    seen = {}

    def line_deck(head, netlist, vdd, period, schedule, stop, data="line.txt"):
        seen["schedule"], seen["stop"] = schedule, stop
        raise RuntimeError("deck seen")

    monkeypatch.setattr(linebench, "line_deck", line_deck)
    with pytest.raises(RuntimeError, match="deck seen"):
        linebench.band_run("run", "h", "n", 1.2, band)
    return seen["schedule"]


@pytest.mark.parametrize("band", [0, 1, 3])
def test_replay_follows_the_line_benchs_band_run(monkeypatch, band):
    schedule, ends, codes = modelbench.replay_schedule(band)
    assert schedule == band_run_schedule(monkeypatch, band)
    assert ends == [12, 16, 19, 22, 28]
    assert codes == (16, 0, 48, 128, 255)


def test_replay_of_band_0_holds_code_16_then_code_0():
    schedule, _, _ = modelbench.replay_schedule(0)
    assert schedule[:3] == [(0, 0, 255), (4, 0, 16), (12, 0, 0)]
    assert modelbench.replay_schedule(3)[0][:2] == [(0, 2, 16), (4, 3, 16)]


def replay_stop(monkeypatch, tmp_path, band, holds):
    seen = {}

    def line_deck(head, netlist, vdd, period, schedule, stop, data="line.txt"):
        seen["stop"], seen["schedule"] = stop, schedule
        raise RuntimeError("deck seen")

    monkeypatch.setattr(linebench, "line_deck", line_deck)
    with pytest.raises(RuntimeError, match="deck seen"):
        modelbench.line_points(tmp_path, "h", "n", 1.2, band, holds)
    return seen


@pytest.mark.parametrize("holds, stop", [(1, 12 * 4 * T + 2 * T), (2, 16 * 4 * T + 2 * T), (5, 28 * 4 * T + T / 2)])
def test_replay_stops_two_periods_after_its_last_hold(monkeypatch, tmp_path, holds, stop):
    seen = replay_stop(monkeypatch, tmp_path, 3, holds)
    assert seen["stop"] == pytest.approx(0.2e-9 + stop)
    # the later code changes stay in the deck
    assert len(seen["schedule"]) == 6


@pytest.mark.parametrize("band, holds", [(4, 1), (0, 0), (0, 6)])
def test_replay_rejects_a_band_or_hold_that_the_band_run_lacks(band, holds):
    with pytest.raises(linebench.LineBenchError):
        modelbench.line_points("run", "h", "n", 1.2, band, holds)


def test_point_rows_read_each_hold_at_its_end(monkeypatch):
    # tap0 every period, the line 2.6 ns until the end of update 12, then 2.7 ns; the clock path
    # 1 ps slower than the data path
    update = 4 * T
    tap0 = 0.2e-9 + 0.15e-9 + np.arange(66) * T
    delay = np.where(tap0 < 0.2e-9 + 12 * update, 2.6e-9, 2.7e-9)
    rises = [tap0 + delay * tap / 8 for tap in range(9)]
    rises += [tap0 + 151 * PS, rises[8] + 150 * PS]
    rises[3] = rises[3] + 2 * PS
    monkeypatch.setattr(linebench, "rises_of", lambda t, values, vdd: rises)
    row = modelbench.point_rows(None, None, 1.2, [12, 16], (16, 0))
    assert list(row["codes"]) == [0, 16]
    assert row["delay"] == pytest.approx([2.7e-9, 2.6e-9], abs=1e-15)
    assert row["taps"][1, 2] == pytest.approx(2.6e-9 * 3 / 8 + 2 * PS, abs=1e-15)
    assert row["clock_skew"] == pytest.approx(1 * PS, abs=1e-16)


def test_point_rows_fail_on_a_record_too_short_for_a_hold(monkeypatch):
    tap0 = 0.35e-9 + np.arange(40) * T
    monkeypatch.setattr(linebench, "rises_of", lambda t, values, vdd: [tap0 + 2.6e-9 * tap / 8 for tap in range(9)]
                        + [tap0 + 150 * PS, tap0 + 2.6e-9 + 150 * PS])
    with pytest.raises(linebench.LineBenchError):
        modelbench.point_rows(None, None, 1.2, [12, 16], (16, 0))


def test_run_params_take_the_sign_and_divider_of_the_run():
    reference = json.loads(json.dumps(params.record("tt", file_blocks(), "0" * 64)))
    found = modelbench.run_params(reference, points(sign=-1, div_ratio=8, duty_error=9 * PS))
    assert found.sign == -1 and found.div_ratio == 8 and found.latency == 2
    # the duty error is a timing parameter, held by the drift row and taken from the file
    assert found.duty_error == pytest.approx(5 * PS)
    assert found.offset == pytest.approx(3 * PS)
    with pytest.raises(params.ParamsError):
        modelbench.run_params(reference, {"line": {}, "detector": {"sign": 1}})
    with pytest.raises(params.ParamsError):
        modelbench.run_params(reference, points(sign=0))


def bench(monkeypatch, tmp_path, measured, folder):
    monkeypatch.setattr(params, "FOLDER", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("head", "cells"))
    monkeypatch.setattr(modelbench, "measure_points", measured)
    monkeypatch.setattr(modelbench, "SWEEP", (300, 400))
    monkeypatch.setattr(modelbench, "WANDER_CYCLES", 4000)


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_bench_exits_non_zero_when_a_block_fails(monkeypatch, tmp_path, capsys):
    def broken(*args):
        raise spice.SimulationError("points_b0: ngspice exit 1")

    bench(monkeypatch, tmp_path, broken, parameter_file(tmp_path / "params", file_blocks()))
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert "= " not in captured.out and "points_b0" in captured.err


def test_bench_runs_the_model_on_the_file_and_prints_its_drift(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, lambda *args: points(shift=3 * PS, duty_error=5.4 * PS),
          parameter_file(tmp_path / "params", file_blocks()))
    assert modelbench.main() == 0
    out = capsys.readouterr().out
    lines = printed(out)
    assert float(lines["lock_failures"]) == 0
    assert 0 < float(lines["lock_time_us"]) < 25
    assert 0 < float(lines["wander_ps"]) < 8
    assert float(lines["d_b3_c16_ns"]) == pytest.approx(4.793)
    assert float(lines["detector_sign"]) == 1
    assert float(lines["params_drift_ps"]) == pytest.approx(0.4, abs=1e-4)
    # band 0 of the stand-in line falls by about 5.7 ps a code near code 16
    assert 0.45 < float(lines["params_drift_codes"]) < 0.6
    assert "band 0 codes 0 and 16; band 3 code 16" in out
    assert float(lines["cpu_s"]) > 0


def test_a_drift_twice_as_large_reads_twice_as_large(monkeypatch, tmp_path, capsys):
    folder = parameter_file(tmp_path / "params", file_blocks())
    figures = []
    for shift in (3 * PS, 6 * PS, -6 * PS):
        bench(monkeypatch, tmp_path, lambda *args: points(shift=shift), folder)
        assert modelbench.main() == 0
        figures.append(float(printed(capsys.readouterr().out)["params_drift_codes"]))
    assert figures[1] == pytest.approx(2 * figures[0], rel=1e-4)
    assert figures[2] == pytest.approx(figures[1], rel=1e-4)


def test_a_sampler_that_reads_the_wrong_way_fails_the_lock_sweep(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, lambda *args: points(sign=-1), parameter_file(tmp_path / "params", file_blocks()))
    assert modelbench.main() == 0
    out = capsys.readouterr().out
    lines = printed(out)
    assert float(lines["lock_failures"]) == 2
    assert float(lines["detector_sign"]) == -1
    assert "the model runs on sign -1" in out
    assert "detector sign -1 against 1 in the parameter file" in out


def test_bench_runs_on_a_stale_file_and_says_so(monkeypatch, tmp_path, capsys):
    folder = parameter_file(tmp_path / "params", file_blocks(duty_error=-1 * PS))
    path = folder / "tt.json"
    path.write_text(path.read_text().replace(params.source_hash(), "0" * 64))
    bench(monkeypatch, tmp_path, lambda *args: points(), folder)
    assert modelbench.main() == 0
    out = capsys.readouterr().out
    assert "other sources" in out
    assert float(printed(out)["params_drift_ps"]) == pytest.approx(6.0, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bench_fails_without_a_parameter_file(monkeypatch, tmp_path, capsys, damage):
    folder = parameter_file(tmp_path / "params", file_blocks())
    path = folder / "tt.json"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text("{\"corner\": \"tt\", \"line\": ")
    ran = []
    bench(monkeypatch, tmp_path, lambda *args: ran.append(1) or points(), folder)
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert damage in captured.err and "= " not in captured.out
    assert not ran


def test_bench_fails_on_a_file_from_other_runs(monkeypatch, tmp_path, capsys):
    # a file whose table lacks code 16 was not made by the line bench's band runs
    line = stand_in()
    for row in line.values():
        keep = [index for index, code in enumerate(row["codes"]) if code != 16]
        for key in ("codes", "delay", "taps"):
            row[key] = row[key][keep]
    found = file_blocks()
    bench(monkeypatch, tmp_path, lambda *args: points(), parameter_file(tmp_path / "params", (line, *found[1:])))
    assert modelbench.main() == 1
    assert "make params" in capsys.readouterr().err
