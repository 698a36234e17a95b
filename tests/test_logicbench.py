import json
from pathlib import Path

import numpy as np
import pytest

from betdll import logicbench, model, params
from test_rtl import without_trial_count

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def test_results_are_read_by_case():
    results = logicbench.case_results(CASES / "model-logic-results.xml")
    by_name = {name: (passed, message) for name, passed, message in results}
    assert by_name["spec_lock_tt_300"] == (True, "")
    assert by_name["spec_lock_tt_400"][0] is False
    assert "no lock" in by_name["spec_lock_tt_400"][1]
    assert by_name["review_drift_after_lock"] == (False, "skipped")


def test_tally_counts_missing_spec_cases_as_failures():
    results = logicbench.case_results(CASES / "model-logic-results.xml")
    figures, misses = logicbench.tally(results)
    assert figures == {"spec_cases": 2, "spec_case_failures": 11, "review_cases": 3, "review_misses": 2}
    assert misses == ["review_kdrop_cancel", "review_drift_after_lock"]


@pytest.mark.parametrize("order", [1, -1])
def test_tally_counts_every_failure_in_either_order(order):
    results = [(f"spec_case_{index}", index % 3 != 0, "") for index in range(12)][::order]
    figures, _ = logicbench.tally(results)
    assert figures["spec_case_failures"] == 4


def test_case_of_no_known_kind_raises():
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.tally([("lock_tt_300", True, "")])


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite/></testsuites>", "<testsuites><testcase/>",
                                  "<testsuites><testcase time='1'/></testsuites>"])
def test_garbled_or_empty_results_raise(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.case_results(path)


def test_missing_results_raise(tmp_path):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.case_results(tmp_path / "absent.xml")


def test_plain_turns_numpy_into_json():
    value = logicbench.plain({0: {"codes": np.arange(3), "skew": np.float64(1e-12)}, "sign": np.int64(-1)})
    assert json.loads(json.dumps(value)) == {"0": {"codes": [0, 1, 2], "skew": 1e-12}, "sign": -1}


def stand_in_band(delays, scale):
    delay = np.array(delays) * PS * scale
    return {"codes": CODES, "delay": delay.tolist(), "taps": (np.outer(delay, np.arange(1, 9)) / 8).tolist(),
            "clock_skew": 0.0}


CODES = json.loads((CASES / "model-line.json").read_text())["codes"]


def stand_in_models(path, floor_scale=None):
    """Each corner's stand-in line; the fast corner's floor run is band 3 at floor_scale (its own scale by default)."""
    data = json.loads((CASES / "model-line.json").read_text())
    models = {}
    for corner, scale in data["corner_scale"].items():
        line = {band: stand_in_band(delays, scale) for band, delays in data["delay_ps"].items()}
        floor = {"3": stand_in_band(data["delay_ps"]["3"], floor_scale or scale)} if corner == "fast" else {}
        models[corner] = {"line": line, "floor_line": floor, "settle_updates": data["settle_updates"],
                          "detector": data["detector"]}
    path.write_text(json.dumps(models))
    return path


def test_cocotb_harness_locks_the_rtl_on_a_stand_in_line(tmp_path):
    models = stand_in_models(tmp_path / "models.json")
    results = logicbench.case_results(
        logicbench.run_cases(tmp_path, models, test_filter="spec_lock_tt_400|spec_band_err_fast_250"))
    assert sorted(results) == [("spec_band_err_fast_250", True, ""), ("spec_lock_tt_400", True, "")]


def test_band_err_case_reads_band_3_from_the_floor_run(tmp_path):
    # the floor run's band 3 reaches 4.5 ns at code 0 and 4.3 ns at code 16, so 250 MHz is accepted
    models = stand_in_models(tmp_path / "models.json", floor_scale=0.9)
    results = logicbench.case_results(logicbench.run_cases(tmp_path, models, test_filter="spec_band_err_fast_250"))
    assert [(name, passed) for name, passed, _ in results] == [("spec_band_err_fast_250", False)]


def test_band_err_case_fails_without_a_floor_run(tmp_path):
    models = stand_in_models(tmp_path / "models.json")
    data = json.loads(models.read_text())
    data["fast"]["floor_line"] = {}
    models.write_text(json.dumps(data))
    results = logicbench.case_results(logicbench.run_cases(tmp_path, models, test_filter="spec_band_err_fast_250"))
    assert [(name, passed) for name, passed, _ in results] == [("spec_band_err_fast_250", False)]


def test_cocotb_harness_fails_lock_with_an_inverted_detector(tmp_path):
    models = stand_in_models(tmp_path / "models.json")
    data = json.loads(models.read_text())
    data["tt"]["detector"]["sign"] = -1
    models.write_text(json.dumps(data))
    results = logicbench.case_results(logicbench.run_cases(tmp_path, models, test_filter="spec_lock_tt_400"))
    assert [(name, passed) for name, passed, _ in results] == [("spec_lock_tt_400", False)]


def test_marginal_q5_case_ends_in_band_err(tmp_path):
    models = stand_in_models(tmp_path / "models.json")
    results = logicbench.case_results(
        logicbench.run_cases(tmp_path, models, test_filter="review_marginal_q5_band_err"))
    assert results == [("review_marginal_q5_band_err", True, "")]


def test_marginal_q5_case_misses_without_the_trial_rule(tmp_path, monkeypatch):
    models = stand_in_models(tmp_path / "models.json")
    monkeypatch.setattr(logicbench, "RTL", without_trial_count(tmp_path / "rtl"))
    results = logicbench.case_results(
        logicbench.run_cases(tmp_path, models, test_filter="review_marginal_q5_band_err"))
    assert [(name, passed) for name, passed, _ in results] == [("review_marginal_q5_band_err", False)]
    assert "band_err at None" in results[0][2]


def replay(tmp_path, environment):
    """The RTL's recorded run stepped through the Python controller, with the trial outcomes it passed."""
    models = stand_in_models(tmp_path / "models.json")
    out = tmp_path / "match.json"
    logicbench.run_cases(tmp_path, models, module="controller_match",
                         environment={"BETDLL_MATCH_OUT": str(out), "BETDLL_MATCH_UPDATES": "2500", **environment})
    rows = json.loads(out.read_text())
    first_settle = next(index for index, row in enumerate(rows) if row["state"] == 1)
    controller = model.Controller()
    outcomes = {"failed": 0, "lock_after_failed": 0, "harmonic_after_failed": 0}
    compared = 0
    for row in rows[first_settle - controller.rules.reset_updates + 1:]:
        failed_before = controller.failed_trials
        controller.step(row["word"])
        python = (controller.band, controller.code, controller.k, int(controller.locked), controller.state)
        rtl = (row["band"], row["code"], row["k"], row["locked"], row["state"])
        assert python == rtl, f"update {compared}: python {python}, rtl {rtl}"
        outcomes["failed"] += controller.failed_trials > failed_before
        if failed_before and controller.failed_trials == 0:
            outcomes["lock_after_failed"] += controller.locked
            outcomes["harmonic_after_failed"] += controller.state in (model.HARMONIC, model.BAND_ERR)
        compared += 1
    assert compared > 2000
    return controller, outcomes


def test_python_controller_follows_the_rtl(tmp_path):
    controller, outcomes = replay(tmp_path, {})
    assert controller.state == model.LOCK
    assert outcomes == {"failed": 0, "lock_after_failed": 0, "harmonic_after_failed": 0}


def test_python_controller_follows_the_rtl_through_failed_trials(tmp_path):
    controller, outcomes = replay(tmp_path, {"BETDLL_MATCH_Q5_RATE": "0.04"})
    assert outcomes["lock_after_failed"] >= 1 and outcomes["harmonic_after_failed"] >= 1
    assert controller.restarts >= 1


def test_python_controller_follows_the_rtl_to_band_err_on_one_miss_a_block(tmp_path):
    controller, outcomes = replay(tmp_path, {"BETDLL_MATCH_Q5_EVERY": "16"})
    assert controller.state == model.BAND_ERR and controller.harmonic and controller.band_err
    assert controller.restarts == 2
    assert outcomes == {"failed": 3, "lock_after_failed": 0, "harmonic_after_failed": 3}


def stand_in_files(folder, settle=(10.0, 14.0, 8.0)):
    """Parameter files of the three corners from the stand-in line, with the tree's hash."""
    data = json.loads((CASES / "model-line.json").read_text())
    digest = params.source_hash()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for (corner, scale), updates in zip(data["corner_scale"].items(), settle):
        line = {}
        for band, delays in data["delay_ps"].items():
            delay = np.array(delays) * PS * scale
            line[int(band)] = {"codes": data["codes"], "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8,
                               "clock_skew": 0.0}
        detector = dict(data["detector"], offset=data["detector"]["offset"] * scale)
        floor = {3: dict(line[3], delay=line[3]["delay"] * 1.05, taps=line[3]["taps"] * 1.05)} if corner == "fast" else {}
        blocks = (line, floor, updates, detector, {"div_ratio": 4, "duty_error": 0.0, "latency": 2})
        (folder / f"{corner}.json").write_text(json.dumps(params.record(corner, blocks, digest)))
    return folder


def test_models_come_from_the_parameter_files(tmp_path):
    found = logicbench.models(stand_in_files(tmp_path))
    assert sorted(found) == ["fast", "slow", "tt"]
    assert [found[corner]["settle_updates"] for corner in ("tt", "slow", "fast")] == [10.0, 14.0, 8.0]
    assert found["slow"]["detector"]["offset"] == pytest.approx(3.6 * PS)
    assert found["fast"]["line"]["3"]["delay"][0] == pytest.approx(5000 * PS * 0.78)
    assert found["fast"]["floor_line"]["3"]["delay"][0] == pytest.approx(5000 * PS * 0.78 * 1.05)
    assert found["tt"]["floor_line"] == {}


def test_models_carry_the_settling_into_the_model(tmp_path):
    found = logicbench.models(stand_in_files(tmp_path))
    bands = {int(band): table for band, table in found["slow"]["line"].items()}
    settled = model.params_for_corner(bands, found["slow"]["detector"], 4, found["slow"]["settle_updates"])
    assert settled.settle_tau > 0


@pytest.mark.parametrize("damage", ["missing", "garbled", "stale"])
def test_bench_fails_on_a_missing_garbled_or_stale_file(tmp_path, monkeypatch, capsys, damage):
    folder = stand_in_files(tmp_path / "params_folder")
    path = folder / "slow.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:200])
    else:
        data = json.loads(path.read_text())
        data["source_hash"] = "f" * 64
        path.write_text(json.dumps(data))
    monkeypatch.setattr(params, "FOLDER", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logicbench, "run_cases", lambda run_dir, path: CASES / "model-logic-results.xml")
    assert logicbench.main() == 1
    captured = capsys.readouterr()
    assert damage in captured.err and "slow.json" in captured.err
    assert "spec_case_failures" not in captured.out


def test_bench_prints_the_case_counts(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(params, "FOLDER", stand_in_files(tmp_path / "params_folder"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "run_cases", lambda run_dir, path: CASES / "model-logic-results.xml")
    assert logicbench.main() == 0
    out = capsys.readouterr().out
    assert "spec_case_failures = 11" in out and "review_misses = 2" in out
    assert "# review misses: review_kdrop_cancel, review_drift_after_lock" in out
    assert "settle_updates_slow = 14" in out and "cpu_s = " in out
    assert json.loads((tmp_path / "models.json").read_text())["fast"]["line"]["3"]["delay"][0] == pytest.approx(
        5000 * PS * 0.78)


def test_bench_exits_non_zero_when_the_cases_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(params, "FOLDER", stand_in_files(tmp_path / "params_folder"))
    monkeypatch.setattr(logicbench, "run_cases", lambda run_dir, path: tmp_path / "absent.xml")
    assert logicbench.main() == 1
