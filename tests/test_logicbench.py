import json
from pathlib import Path

import numpy as np
import pytest

from betdll import logicbench, model, spice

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


def test_corner_files_hold_the_corner_and_the_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    init = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("* kit init\n")

    # schematics stand in for the extracted line, which a clean clone has not built yet
    monkeypatch.setattr(spice, "DRAWN", ())
    head, netlist = logicbench.corner_files(tmp_path / "fast", "fast")
    assert "mos_ff" in head.read_text() and ".temp -40" in head.read_text()
    text = netlist.read_text()
    for cell in logicbench.CELLS:
        assert f".subckt {cell} " in text


def stand_in_models(path):
    data = json.loads((CASES / "model-line.json").read_text())
    models = {}
    for corner, scale in data["corner_scale"].items():
        line = {}
        for band, delays in data["delay_ps"].items():
            delay = np.array(delays) * PS * scale
            line[band] = {"codes": data["codes"], "delay": delay.tolist(),
                          "taps": (np.outer(delay, np.arange(1, 9)) / 8).tolist(), "clock_skew": 0.0}
        models[corner] = {"line": line, "settle_updates": data["settle_updates"], "detector": data["detector"]}
    path.write_text(json.dumps(models))
    return path


def test_cocotb_harness_locks_the_rtl_on_a_stand_in_line(tmp_path):
    models = stand_in_models(tmp_path / "models.json")
    results = logicbench.case_results(
        logicbench.run_cases(tmp_path, models, test_filter="spec_lock_tt_400|spec_band_err_fast_250"))
    assert sorted(results) == [("spec_band_err_fast_250", True, ""), ("spec_lock_tt_400", True, "")]


def test_cocotb_harness_fails_lock_with_an_inverted_detector(tmp_path):
    models = stand_in_models(tmp_path / "models.json")
    data = json.loads(models.read_text())
    data["tt"]["detector"]["sign"] = -1
    models.write_text(json.dumps(data))
    results = logicbench.case_results(logicbench.run_cases(tmp_path, models, test_filter="spec_lock_tt_400"))
    assert [(name, passed) for name, passed, _ in results] == [("spec_lock_tt_400", False)]


def test_python_controller_follows_the_rtl(tmp_path):
    models = stand_in_models(tmp_path / "models.json")
    out = tmp_path / "match.json"
    logicbench.run_cases(tmp_path, models, module="controller_match",
                         environment={"BETDLL_MATCH_OUT": str(out), "BETDLL_MATCH_UPDATES": "2500"})
    rows = json.loads(out.read_text())
    first_settle = next(index for index, row in enumerate(rows) if row["state"] == 1)
    controller = model.Controller()
    compared = 0
    for row in rows[first_settle - controller.rules.reset_updates + 1:]:
        controller.step(row["word"])
        python = (controller.band, controller.code, controller.k, int(controller.locked), controller.state)
        rtl = (row["band"], row["code"], row["k"], row["locked"], row["state"])
        assert python == rtl, f"update {compared}: python {python}, rtl {rtl}"
        compared += 1
    assert compared > 2000
    assert controller.state == model.LOCK


def test_measure_assembles_every_corner_from_its_own_runs(tmp_path, monkeypatch):
    from betdll import linebench, samplerbench

    def characterise(run_dir, head, netlist, vdd, period, band):
        return {"corner": Path(head).parent.name, "band": band, "vdd": vdd}

    def detector(run_dir, head, netlist, vdd, resolution):
        return {"corner": Path(head).parent.name, "sign": 1}

    monkeypatch.setattr(logicbench, "corner_files", lambda run_dir, corner: (run_dir / "header.spice", "cells"))
    monkeypatch.setattr(linebench, "characterise", characterise)
    monkeypatch.setattr(samplerbench, "detector", detector)
    found = logicbench.measure(tmp_path)
    assert sorted(found) == ["fast", "slow", "tt"]
    assert found["slow"]["line"][2] == {"corner": "slow", "band": 2, "vdd": 1.14}
    assert found["fast"]["detector"]["corner"] == "fast"


def test_measure_raises_when_a_run_fails(tmp_path, monkeypatch):
    from betdll import linebench, samplerbench, spice

    def broken(*args):
        raise spice.SimulationError("detector0: ngspice exit 1")

    monkeypatch.setattr(logicbench, "corner_files", lambda run_dir, corner: (run_dir / "header.spice", "cells"))
    monkeypatch.setattr(linebench, "characterise", lambda *args: {})
    monkeypatch.setattr(samplerbench, "detector", broken)
    with pytest.raises(spice.SimulationError):
        logicbench.measure(tmp_path)


def test_bench_prints_the_case_counts(tmp_path, monkeypatch, capsys):
    models = json.loads(stand_in_models(tmp_path / "stand_in.json").read_text())
    for entry in models.values():
        for table in entry["line"].values():
            for key in ("delay", "taps"):
                table[key] = np.array(table[key])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "measure", lambda run_dir: models)
    monkeypatch.setattr(logicbench, "run_cases", lambda run_dir, path: CASES / "model-logic-results.xml")
    assert logicbench.main() == 0
    out = capsys.readouterr().out
    assert "spec_case_failures = 11" in out and "review_misses = 2" in out
    assert "# review misses: review_kdrop_cancel, review_drift_after_lock" in out
    assert json.loads((tmp_path / "models.json").read_text())["fast"]["line"]["3"]["delay"][0] == pytest.approx(
        5000 * PS * 0.78)


def test_bench_exits_non_zero_when_the_cases_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "measure", lambda run_dir: {})
    monkeypatch.setattr(logicbench, "run_cases", lambda run_dir, path: tmp_path / "absent.xml")
    assert logicbench.main() == 1
