import json

import pytest

from betdll import params, spice, sweepcheck

PS = 1e-12


def committed(corner="tt"):
    return params.load(corner, fresh=False)


def test_committed_detector_locks_at_both_ends_of_the_range():
    data = committed()
    assert sweepcheck.sweep_failures(sweepcheck.sweep_params(data, 1), frequencies=(300, 533)) == []


def test_detector_of_the_wrong_sign_fails_both_ends_of_the_range():
    data = committed()
    assert sweepcheck.sweep_failures(sweepcheck.sweep_params(data, -1), frequencies=(300, 533)) == [300, 533]


def test_a_late_lock_fails():
    # a limit shorter than band search and the first gears leaves no lock inside it
    data = committed()
    assert sweepcheck.sweep_failures(sweepcheck.sweep_params(data, 1), frequencies=(300,),
                                     limit=0.2e-6) == [300]


def test_garbled_or_empty_input_raises():
    data = committed()
    with pytest.raises(sweepcheck.SweepError):
        sweepcheck.sweep_failures(sweepcheck.sweep_params(data, 1), frequencies=())
    with pytest.raises(sweepcheck.SweepError):
        sweepcheck.sweep_failures(sweepcheck.sweep_params(data, 1), frequencies=(0,))
    with pytest.raises(sweepcheck.SweepError):
        sweepcheck.sweep_params(data, 0)
    garbled = dict(data, divider={"div_ratio": 4})
    with pytest.raises(sweepcheck.SweepError):
        sweepcheck.sweep_params(garbled, 1)


def test_sweep_params_keep_the_files_offset_and_take_the_measured_sign():
    data = committed()
    found = sweepcheck.sweep_params(data, -1)
    assert found.sign == -1
    assert found.offset == pytest.approx(data["detector"]["offset"])


def fake_blocks(monkeypatch, tmp_path, sign, folder=None):
    monkeypatch.setattr(spice, "corner_files", lambda run_dir, corner, cells: (tmp_path / "h", tmp_path / "n"))
    monkeypatch.setattr(sweepcheck, "measured_sign", lambda *args: sign)
    monkeypatch.setattr(sweepcheck, "SWEEP", (300, 533))
    monkeypatch.setattr(sweepcheck, "sweep_failures",
                        lambda found, frequencies=(300, 533): [f for f in frequencies
                                                               if found.sign != 1])
    if folder is not None:
        monkeypatch.setattr(params, "FOLDER", folder)


def test_main_passes_a_sampler_of_the_right_sign(monkeypatch, tmp_path, capsys):
    fake_blocks(monkeypatch, tmp_path, 1)
    assert sweepcheck.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "lock_failures = 0" in out and "lock sweep failed" not in out
    assert "cpu_s = " in out


def test_main_fails_a_swapped_sampler(monkeypatch, tmp_path, capsys):
    fake_blocks(monkeypatch, tmp_path, -1)
    assert sweepcheck.main(["--dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "sampler_sign = -1" in out and "lock sweep failed at 300 MHz, 533 MHz" in out


def test_main_cannot_run_without_a_parameter_file(monkeypatch, tmp_path, capsys):
    fake_blocks(monkeypatch, tmp_path, 1, folder=tmp_path / "none")
    assert sweepcheck.main(["--dir", str(tmp_path)]) == 2
    assert "could not run" in capsys.readouterr().err


def test_main_cannot_run_on_a_garbled_parameter_file(monkeypatch, tmp_path, capsys):
    folder = tmp_path / "params"
    folder.mkdir()
    (folder / "tt.json").write_text(json.dumps({"corner": "tt"}))
    fake_blocks(monkeypatch, tmp_path, 1, folder=folder)
    assert sweepcheck.main(["--dir", str(tmp_path)]) == 2
