import json

import numpy as np
import pytest

from betdll import blocks, params, samplerbench

PS = 1e-12


def linear_line(slope=4 * PS, codes=(0, 64, 128, 192, 255)):
    codes = np.array(codes)
    bands = {}
    for band in range(4):
        delay = (3000 + 800 * band) * PS - slope * codes
        bands[band] = {"codes": codes, "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8,
                       "clock_skew": 0.0}
    return bands


def reference(line=None, offset=3 * PS, hysteresis=1 * PS, duty_error=5 * PS, settle=10.0, sign=1, floor=None):
    """A parameter file as params.load returns it, JSON all the way through."""
    found = (line or linear_line(), floor or {}, settle, {"offset": offset, "hysteresis": hysteresis, "sign": sign},
             {"div_ratio": 4, "duty_error": duty_error, "latency": 2})
    return json.loads(json.dumps(params.record("tt", found, "0" * 64)))


def shifted(bands, band, code, shift):
    moved = {key: dict(row, delay=row["delay"].copy()) for key, row in bands.items()}
    index = list(moved[band]["codes"]).index(code)
    moved[band]["delay"][index] += shift
    moved[band]["taps"] = np.outer(moved[band]["delay"], np.arange(1, 9)) / 8
    return moved


# line delay in code steps

def test_drift_in_code_steps_is_the_delay_over_the_local_step():
    line = linear_line()
    assert blocks.drift_codes(line, reference())[0] == pytest.approx(0.0, abs=1e-9)
    assert blocks.drift_codes(shifted(line, 1, 128, 2 * PS), reference()) == (pytest.approx(0.5), "band 1 code 128")


@pytest.mark.parametrize("shift, codes", [(2 * PS, 0.5), (-2 * PS, 0.5), (4 * PS, 1.0), (-1 * PS, 0.25)])
def test_drift_in_code_steps_takes_either_sign_and_scales(shift, codes):
    assert blocks.drift_codes(shifted(linear_line(), 2, 64, shift), reference())[0] == pytest.approx(codes, rel=1e-6)


def test_drift_uses_the_files_slope_at_the_code():
    # steep below code 128, four times flatter above it
    line = linear_line()
    for row in line.values():
        row["delay"] = row["delay"] + 3 * PS * np.clip(row["codes"] - 128, 0, None)
        row["taps"] = np.outer(row["delay"], np.arange(1, 9)) / 8
    committed = reference(line)
    assert blocks.drift_codes(shifted(line, 0, 255, 1 * PS), committed)[0] == pytest.approx(1.0, rel=1e-6)
    assert blocks.drift_codes(shifted(line, 0, 0, 1 * PS), committed)[0] == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_in_code_steps_is_the_worst_band(order):
    measured = linear_line()
    for band, shift in [(1, 2 * PS), (2, -6 * PS)][::order]:
        measured = shifted(measured, band, 192, shift)
    assert blocks.drift_codes(measured, reference()) == (pytest.approx(1.5, rel=1e-6), "band 2 code 192")


def test_a_few_points_compare_with_their_rows_of_the_file():
    line = linear_line()
    points = {3: {key: (value[[1]] if key != "clock_skew" else value) for key, value in line[3].items()}}
    points[3]["delay"] = points[3]["delay"] + 6 * PS
    assert blocks.drift_codes(points, reference())[0] == pytest.approx(1.5, rel=1e-6)


def test_drift_in_code_steps_rejects_garbled_or_foreign_tables():
    line = linear_line()
    # a code that the file's table does not hold: the file was made by other runs
    with pytest.raises(blocks.DriftError, match="make params"):
        blocks.drift_codes({0: dict(line[0], codes=np.array([0, 64, 128, 160, 255]))}, reference())
    with pytest.raises(blocks.DriftError):
        blocks.drift_codes({0: dict(line[0], codes=np.array([0, 64, 128, 192, 300]))}, reference())
    with pytest.raises(blocks.DriftError):
        blocks.drift_codes({0: dict(line[0], delay=line[0]["delay"][:3])}, reference())
    with pytest.raises(blocks.DriftError):
        blocks.drift_codes({5: line[0]}, reference())
    with pytest.raises(blocks.DriftError):
        blocks.drift_codes({}, reference())
    broken = reference()
    broken["line"]["2"]["delay"] = "slow"
    with pytest.raises(blocks.DriftError):
        blocks.drift_codes(line, broken)
    del broken["line"]
    with pytest.raises(blocks.DriftError):
        blocks.drift_codes(line, broken)


# timing parameters in ps

def detector(offset=3 * PS, hysteresis=1 * PS, sign=1):
    return {"offset": offset, "hysteresis": hysteresis, "sign": sign}


def test_timing_drift_is_the_largest_parameter_difference():
    assert blocks.drift_ps({"detector": detector()}, reference()) == (0.0, "detector offset")
    worst, name = blocks.drift_ps({"detector": detector(offset=3.7 * PS)}, reference())
    assert worst == pytest.approx(0.7 * PS) and name == "detector offset"
    worst, name = blocks.drift_ps({"divider": {"duty_error": 5 * PS}}, reference(duty_error=6.2 * PS))
    assert worst == pytest.approx(1.2 * PS) and name == "receiver duty error"


@pytest.mark.parametrize("offset, drift", [(2.4 * PS, 0.6), (3.6 * PS, 0.6), (4.2 * PS, 1.2), (-3 * PS, 6.0)])
def test_timing_drift_takes_either_sign_and_catches_a_flipped_offset(offset, drift):
    figures, _ = blocks.drift_figures({"detector": detector(offset=offset)}, reference())
    assert figures == {"params_drift_ps": pytest.approx(drift)}


def test_timing_drift_catches_a_single_tap():
    line = linear_line()
    line[2]["taps"] = line[2]["taps"].copy()
    line[2]["taps"][1, 2] += 1.5 * PS
    worst, name = blocks.drift_ps({"line": line}, reference())
    assert worst == pytest.approx(1.5 * PS) and name == "band 2 code 64 tap3 error"


@pytest.mark.parametrize("order", [1, -1])
def test_timing_drift_picks_the_worst_in_either_order(order):
    hysteresis, skew = [(0.4 * PS, 0.9 * PS), (0.9 * PS, 0.4 * PS)][::order][0]
    line = linear_line()
    line[3] = dict(line[3], clock_skew=-skew)
    worst, name = blocks.drift_ps({"line": line, "detector": detector(hysteresis=1 * PS + hysteresis)}, reference())
    assert worst == pytest.approx(0.9 * PS)
    assert name == ("band 3 clock skew" if skew > hysteresis else "detector hysteresis")


def partial_band(line, band, codes, skew):
    row = line[band]
    keep = [list(row["codes"]).index(code) for code in codes]
    return {band: {"codes": row["codes"][keep], "delay": row["delay"][keep], "taps": row["taps"][keep],
                   "clock_skew": skew}}


def test_clock_skew_of_a_band_replayed_over_fewer_codes_is_not_compared():
    line = linear_line()
    worst, name = blocks.drift_ps({"line": partial_band(line, 3, [0, 64], 2 * PS),
                                   "divider": {"duty_error": 5.3 * PS}}, reference())
    assert worst == pytest.approx(0.3 * PS) and name == "receiver duty error"
    # over the file's codes the same skew counts
    worst, name = blocks.drift_ps({"line": partial_band(line, 3, [0, 64, 128, 192, 255], 2 * PS),
                                   "divider": {"duty_error": 5.3 * PS}}, reference())
    assert worst == pytest.approx(2 * PS) and name == "band 3 clock skew"


def test_a_detector_known_only_by_its_sign_has_no_timing():
    with pytest.raises(blocks.DriftError, match="no measured timing"):
        blocks.drift_ps({"detector": {"sign": 1}}, reference())
    worst, name = blocks.drift_ps({"detector": {"sign": 1}, "divider": {"duty_error": 5.5 * PS}}, reference())
    assert worst == pytest.approx(0.5 * PS) and name == "receiver duty error"


def test_timing_drift_rejects_a_garbled_file_or_measurement():
    broken = reference()
    del broken["detector"]["offset"]
    with pytest.raises(blocks.DriftError):
        blocks.drift_ps({"detector": detector()}, broken)
    broken = reference()
    broken["divider"]["duty_error"] = "late"
    with pytest.raises(blocks.DriftError):
        blocks.drift_ps({"divider": {"duty_error": 5 * PS}}, broken)
    with pytest.raises(blocks.DriftError):
        blocks.drift_ps({"detector": {"offset": float("nan"), "hysteresis": 0.0}}, reference())
    line = linear_line()
    del line[1]["clock_skew"]
    with pytest.raises(blocks.DriftError):
        blocks.drift_ps({"line": line}, reference())


# figures as the benches print them

def test_line_bench_form_gives_both_figures_and_notes_the_settling():
    figures, notes = blocks.drift_figures({"line": shifted(linear_line(), 0, 192, -1 * PS), "settle_updates": 12.0},
                                          reference())
    assert figures["params_drift_codes"] == pytest.approx(0.25)
    assert figures["params_drift_ps"] == pytest.approx(0.0, abs=1e-6)
    assert "largest line drift from the parameter file: band 0 code 192" in notes
    assert "settle_updates 12 against 10 in the parameter file" in notes


def test_sampler_bench_form_gives_the_timing_figure_alone():
    figures, notes = blocks.drift_figures({"detector": detector(hysteresis=-1 * PS, sign=-1)}, reference())
    assert figures == {"params_drift_ps": pytest.approx(2.0)}
    assert "detector sign -1 against 1 in the parameter file" in notes


def test_model_bench_form_compares_its_few_points_divider_and_sign():
    line = linear_line()
    points = {0: {"codes": line[0]["codes"][:2], "delay": line[0]["delay"][:2] + np.array([0, 3 * PS]),
                  "taps": line[0]["taps"][:2], "clock_skew": 0.2 * PS}}
    measured = {"line": points, "divider": {"div_ratio": 8, "duty_error": 5.1 * PS, "latency": 2},
                "detector": {"sign": 1}}
    figures, notes = blocks.drift_figures(measured, reference())
    assert figures["params_drift_codes"] == pytest.approx(0.75)
    # tap8 follows the measured delay, so its even share moves the other taps' errors
    assert figures["params_drift_ps"] == pytest.approx(3 * 7 / 8 * 1e12 * PS, rel=1e-6)
    assert notes[-1] == "div_ratio 8 against 4 in the parameter file"


def floor_band(line, scale=1.05):
    delay = line[3]["delay"] * scale
    return {3: dict(line[3], delay=delay, taps=np.outer(delay, np.arange(1, 9)) / 8)}


@pytest.mark.parametrize("floor_shift, line_shift, where", [(6 * PS, 2 * PS, "floor run band 3 code 64"),
                                                        (2 * PS, 6 * PS, "band 1 code 64")])
def test_floor_run_drift_counts_beside_the_band_runs(floor_shift, line_shift, where):
    line = linear_line()
    committed = reference(line, floor=floor_band(line))
    measured = {"line": shifted(line, 1, 64, line_shift), "floor_line": shifted(floor_band(line), 3, 64, floor_shift)}
    figures, notes = blocks.drift_figures(measured, committed)
    # the floor band falls 5% faster a code than the linear line's 4 ps
    step = 4 * PS * (1.05 if where.startswith("floor") else 1.0)
    assert figures["params_drift_codes"] == pytest.approx(6 * PS / step, rel=1e-6)
    assert f"largest line drift from the parameter file: {where}" in notes


def test_floor_run_is_held_to_the_files_floor_table_not_its_band_runs():
    line = linear_line()
    figures, _ = blocks.drift_figures({"line": line, "floor_line": floor_band(line)},
                                      reference(line, floor=floor_band(line)))
    assert figures["params_drift_codes"] == pytest.approx(0.0, abs=1e-9)


def test_floor_run_taps_drift_under_their_own_name():
    line = linear_line()
    committed = reference(line, floor=floor_band(line))
    moved = floor_band(line)
    moved[3]["taps"] = moved[3]["taps"].copy()
    moved[3]["taps"][2, 4] += 0.7 * PS
    figures, notes = blocks.drift_figures({"line": line, "floor_line": moved}, committed)
    assert figures["params_drift_ps"] == pytest.approx(0.7)
    assert "largest timing drift from the parameter file: floor run band 3 code 128 tap5 error" in notes


def test_floor_run_without_a_floor_table_in_the_file_raises():
    line = linear_line()
    with pytest.raises(blocks.DriftError, match="floor_line"):
        blocks.drift_figures({"line": line, "floor_line": floor_band(line)}, reference(line))


def test_drift_figures_reject_a_file_that_is_no_table():
    with pytest.raises(blocks.DriftError):
        blocks.drift_figures({"detector": detector()}, [1, 2])


# the sampler's short sign run

def fake_tests(monkeypatch, early, late):
    def run_tests(run_dir, head, netlist, vdd, tests, lead, lag, name):
        return [(skew, {"skew": skew, "decision": early if skew < 0 else late}) for _, skew in tests]
    monkeypatch.setattr(samplerbench, "run_tests", run_tests)


@pytest.mark.parametrize("early, late, sign", [(1, 0, 1), (0, 1, -1)])
def test_measured_sign_reads_the_early_tap(monkeypatch, tmp_path, early, late, sign):
    fake_tests(monkeypatch, early, late)
    assert blocks.measured_sign(tmp_path, None, None, 1.2) == sign


def test_measured_sign_fails_a_sampler_stuck_at_one_value(monkeypatch, tmp_path):
    fake_tests(monkeypatch, 1, 1)
    with pytest.raises(samplerbench.DetectorError):
        blocks.measured_sign(tmp_path, None, None, 1.2)
