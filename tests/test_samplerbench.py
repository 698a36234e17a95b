import numpy as np
import pytest

from betdll import samplerbench
from betdll.samplerbench import DetectorError

VDD = 1.2
PERIOD = samplerbench.PERIOD
SPACING = samplerbench.EVENT_SPACING * PERIOD


def square(time, rises, width, edge=20e-12):
    """Trapezoid pulses rising through vdd/2 at the given times."""
    volts = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        volts += VDD * (up - down)
    return volts


def waves(skews, bits):
    time = np.arange(0, (len(skews) + 1) * SPACING, 1e-12)
    clocks = 2e-9 + SPACING * np.arange(len(skews))
    clock = square(time, clocks, PERIOD / 2)
    data = square(time, clocks + np.asarray(skews), PERIOD / 2)
    q = np.zeros_like(time)
    for clock_time, bit in zip(clocks, bits):
        q[time >= clock_time + 100e-12] = VDD * bit
    return time, clock, data, q


def test_decisions_read_skew_and_previous_bit():
    time, clock, data, q = waves([-300e-12, 40e-12, 300e-12, -25e-12], [1, 0, 0, 1])
    found = samplerbench.decisions(time, clock, data, q, VDD, ["prime", "test", "prime", "test"])
    assert [entry["decision"] for entry in found] == [0, 1]
    assert [entry["previous"] for entry in found] == [1, 0]
    assert found[0]["skew"] == pytest.approx(40e-12, abs=0.1e-12)
    assert found[1]["skew"] == pytest.approx(-25e-12, abs=0.1e-12)


def test_decisions_reject_unresolved_q():
    time, clock, data, q = waves([-300e-12, 40e-12], [1, 0])
    q[time > 3e-9] = VDD / 2
    with pytest.raises(DetectorError, match="unresolved"):
        samplerbench.decisions(time, clock, data, q, VDD, ["prime", "test"])


def test_decisions_reject_missing_clock_edge():
    time, clock, data, q = waves([-300e-12, 40e-12], [1, 0])
    with pytest.raises(DetectorError, match="clock edges"):
        samplerbench.decisions(time, clock, data, q, VDD, ["prime", "test", "test"])


def test_decisions_reject_test_without_prime():
    time, clock, data, q = waves([-300e-12, 40e-12], [1, 0])
    with pytest.raises(DetectorError, match="no decision before"):
        samplerbench.decisions(time, clock, data, q, VDD, ["test", "test"])


def test_flip_brackets_the_change():
    points = [(20e-12, 19e-12, 0), (-20e-12, -21e-12, 1), (0.0, -1e-12, 1), (10e-12, 9e-12, 0)]
    low, high = samplerbench.flip(points)
    assert low == (0.0, -1e-12, 1)
    assert high == (10e-12, 9e-12, 0)


def test_flip_rejects_several_changes():
    with pytest.raises(DetectorError, match="2 times"):
        samplerbench.flip([(0.0, 0.0, 1), (1.0, 1.0, 0), (2.0, 2.0, 1)])


def test_flip_rejects_no_change():
    with pytest.raises(DetectorError, match="0 times"):
        samplerbench.flip([(0.0, 0.0, 1), (1.0, 1.0, 1)])


def test_sign_both_ways():
    assert samplerbench.sign_of([(-1.0, -1.0, 1), (1.0, 1.0, 0)]) == 1
    assert samplerbench.sign_of([(1.0, 1.0, 1), (-1.0, -1.0, 0)]) == -1
    with pytest.raises(DetectorError):
        samplerbench.sign_of([(-1.0, -1.0, 0), (1.0, 1.0, 0)])


def test_summary_offset_and_hysteresis():
    figures = samplerbench.summary(after_one=30e-12, after_zero=40e-12, sign=1)
    assert figures["offset"] == pytest.approx(35e-12)
    assert figures["hysteresis"] == pytest.approx(10e-12)
    swapped = samplerbench.summary(after_one=40e-12, after_zero=30e-12, sign=-1)
    assert swapped["hysteresis"] == pytest.approx(-10e-12)
    assert swapped["sign"] == -1


def test_summary_rejects_bad_input():
    with pytest.raises(DetectorError):
        samplerbench.summary(float("nan"), 0.0, 1)
    with pytest.raises(DetectorError):
        samplerbench.summary(0.0, 0.0, 0)


def test_schedule_primes_every_test():
    events = samplerbench.schedule([("lead", 5e-12), ("lag", -5e-12)], -400e-12, 400e-12)
    assert events == [(-400e-12, "prime"), (5e-12, "test"), (400e-12, "prime"), (-5e-12, "test")]
    with pytest.raises(DetectorError):
        samplerbench.schedule([("early", 0.0)], -400e-12, 400e-12)


def test_data_wave_places_rising_edges():
    points = samplerbench.data_wave([0.0, 50e-12], VDD, 2)
    rises = [time for (time, value), (_, after) in zip(points, points[1:]) if value == 0 and after == VDD]
    assert rises == pytest.approx([samplerbench.START, samplerbench.START + PERIOD + 50e-12])


# sign check of the swapped-inputs fault

def sign_runs(monkeypatch, early_reads):
    def run_tests(run_dir, head, netlist, vdd, tests, lead, lag, name):
        return [(skew, {"skew": skew, "decision": early_reads if skew < 0 else 1 - early_reads, "previous": 0})
                for _, skew in tests]
    monkeypatch.setattr(samplerbench, "run_tests", run_tests)


def test_sign_check_passes_a_sampler_that_reads_an_early_tap_as_risen(monkeypatch, capsys, tmp_path):
    sign_runs(monkeypatch, 1)
    assert samplerbench.sign_check(tmp_path, "h", "n", 1.2) == 0
    assert "sign = 1" in capsys.readouterr().out


def test_sign_check_fails_an_inverted_sampler(monkeypatch, capsys, tmp_path):
    sign_runs(monkeypatch, 0)
    assert samplerbench.sign_check(tmp_path, "h", "n", 1.2) == 1
    assert "sampler sign -1" in capsys.readouterr().out


def test_sign_check_fails_a_sampler_that_never_changes(monkeypatch, tmp_path):
    def run_tests(run_dir, head, netlist, vdd, tests, lead, lag, name):
        return [(skew, {"skew": skew, "decision": 0, "previous": 0}) for _, skew in tests]
    monkeypatch.setattr(samplerbench, "run_tests", run_tests)
    with pytest.raises(DetectorError):
        samplerbench.sign_check(tmp_path, "h", "n", 1.2)


# drift from the committed parameter file

def detector_file(folder, offset=3 * 1e-12, hysteresis=1e-12, sign=1):
    import json

    from betdll import params

    line = {band: {"codes": np.array([0, 255]), "delay": np.array([3.0e-9, 2.0e-9]) + band * 0.5e-9,
                   "taps": np.outer(np.array([3.0e-9, 2.0e-9]) + band * 0.5e-9, np.arange(1, 9)) / 8,
                   "clock_skew": 0.0}
            for band in range(4)}
    found = (line, {}, 10.0, {"offset": offset, "hysteresis": hysteresis, "sign": sign},
             {"div_ratio": 4, "duty_error": 5e-12, "latency": 2})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tt.json").write_text(json.dumps(params.record("tt", found, params.source_hash())))
    return folder


def sampler_run(monkeypatch, tmp_path, folder, after_one, after_zero, sign=1):
    from betdll import params, spice

    ran = []
    monkeypatch.setattr(params, "FOLDER", folder)
    monkeypatch.setattr("sys.argv", ["samplerbench", "--corner", "tt", "--dir", str(tmp_path)])
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("h", "n"))
    monkeypatch.setattr(samplerbench, "detector",
                        lambda *args: ran.append(1) or samplerbench.summary(after_one, after_zero, sign))
    return ran


def printed(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("after_one, after_zero, drift", [(3.5, 2.5, 0.0), (3.9, 2.9, 0.4), (2.7, 1.7, 0.8),
                                                          (4.3, 1.7, 1.6)])
def test_sampler_bench_prints_its_drift_from_the_file(monkeypatch, tmp_path, capsys, after_one, after_zero, drift):
    # the file holds offset 3 ps and hysteresis -1 ps (after_one 3.5 ps, after_zero 2.5 ps)
    sampler_run(monkeypatch, tmp_path, detector_file(tmp_path / "params", hysteresis=-1e-12), after_one * 1e-12,
                after_zero * 1e-12)
    assert samplerbench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["params_drift_ps"] == pytest.approx(drift, abs=1e-6)
    assert figures["cpu_s"] >= 0


def test_sampler_bench_notes_a_sign_that_differs_from_the_file(monkeypatch, tmp_path, capsys):
    sampler_run(monkeypatch, tmp_path, detector_file(tmp_path / "params", hysteresis=-1e-12), 3.5e-12, 2.5e-12, -1)
    assert samplerbench.main() == 0
    out = capsys.readouterr().out
    assert "detector sign -1 against 1 in the parameter file" in out and "sign = -1" in out


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_sampler_bench_fails_on_a_missing_or_garbled_file_before_it_simulates(monkeypatch, tmp_path, capsys, damage):
    folder = detector_file(tmp_path / "params")
    if damage == "missing":
        (folder / "tt.json").unlink()
    else:
        (folder / "tt.json").write_text("[")
    ran = sampler_run(monkeypatch, tmp_path, folder, 3.5e-12, 2.5e-12)
    assert samplerbench.main() == 1
    captured = capsys.readouterr()
    assert damage in captured.err and "= " not in captured.out
    assert ran == []


def test_sign_check_prints_its_cpu(monkeypatch, tmp_path, capsys):
    from betdll import spice

    sign_runs(monkeypatch, 1)
    monkeypatch.setattr("sys.argv", ["samplerbench", "--corner", "tt", "--dir", str(tmp_path), "--sign-check"])
    monkeypatch.setattr(spice, "corner_files", lambda *args: ("h", "n"))
    assert samplerbench.main() == 0
    out = capsys.readouterr().out
    assert "sign = 1" in out and "cpu_s = " in out
