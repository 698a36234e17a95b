import numpy as np
import pytest

from betdll import behavioural, loopbench, spice

T = 2.5e-9
PS = 1e-12


# three-point fit of the line delay

def hyperbola(codes, a=1.9e-9, b=2.4e-7, c0=300.0):
    return a + b / (np.asarray(codes, dtype=float) + c0)


def test_fit_delay_recovers_a_known_line():
    codes = np.arange(256)
    table = {code: hyperbola(code) for code in (0, 128, 255)}
    fitted = loopbench.fit_delay(table, codes)
    assert fitted[64] == pytest.approx(hyperbola(64), abs=0.05 * PS)
    assert fitted[200] == pytest.approx(hyperbola(200), abs=0.05 * PS)


def test_fit_delay_falls_with_code():
    fitted = loopbench.fit_delay({code: hyperbola(code) for code in (0, 128, 255)}, np.arange(256))
    assert fitted[0] > fitted[128] > fitted[255]


# update log

def update_line(time_ps=1000.0, code=100, band=1, k=2, locked=0, lol=0, carry=0, borrow=0, vote="0", up=0, down=0):
    return f"{time_ps} {code} {band} {k} {locked} {lol} {carry} {borrow} {vote} {up} {down}"


def test_read_updates_converts_time_to_seconds(tmp_path):
    path = tmp_path / "updates.txt"
    path.write_text(update_line(5250.0) + "\n" + update_line(15250.0, code=101) + "\n")
    rows = loopbench.read_updates(path)
    assert rows[:, 0] == pytest.approx([5.25e-9, 15.25e-9])
    assert rows[:, 1].tolist() == [100, 101]


@pytest.mark.parametrize("text", ["", update_line(vote="x") + "\n", "1000 100 1 2 0\n"])
def test_read_updates_rejects_empty_or_garbled(tmp_path, text):
    path = tmp_path / "updates.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        loopbench.read_updates(path)


def test_read_updates_rejects_missing_file(tmp_path):
    with pytest.raises(OSError):
        loopbench.read_updates(tmp_path / "absent.txt")


# votes and steps against the line

def trajectory(error_ps, votes, codes, ups, downs, k=2):
    """tap0 rises every period; updates every four periods, 2.6 periods after their launching rise."""
    count = 4 * len(votes) + 8
    tap0 = np.arange(count) * T
    errors = np.full(count, np.nan)
    rows = []
    for index, vote in enumerate(votes):
        launch = 4 * index + 1
        errors[launch] = error_ps[index] * PS
        rows.append([tap0[launch] + 2.6 * T, codes[index], 1, k, 0, 0, 0, 0, vote, ups[index], downs[index]])
    errors = np.where(np.isnan(errors), 0.0, errors)
    return tap0, errors, np.array(rows, dtype=float)


def test_vote_check_accepts_a_late_line_that_steps_up():
    votes = [0, 0, 0, 0, 0]
    tap0, errors, updates = trajectory([40] * 5, votes, [10, 10, 10, 10, 11], [0, 1, 2, 3, 0], [0] * 5)
    assert loopbench.vote_check(tap0, errors, updates, T) == (0, 0, 1, 0)


def test_vote_check_counts_an_early_vote_on_a_late_line():
    votes = [0, 0, 1, 0, 0]
    tap0, errors, updates = trajectory([40] * 5, votes, [10] * 5, [0, 1, 1, 2, 3], [0, 0, 1, 1, 1])
    sign_errors, count_errors, steps, wrong = loopbench.vote_check(tap0, errors, updates, T)
    assert (sign_errors, count_errors, steps) == (1, 0, 0)


def test_vote_check_counts_a_step_the_wrong_way():
    votes = [1, 1, 1, 1, 1]
    tap0, errors, updates = trajectory([-40] * 5, votes, [10, 10, 10, 10, 11], [0] * 5, [0, 1, 2, 3, 0])
    assert loopbench.vote_check(tap0, errors, updates, T) == (0, 0, 1, 1)


def test_vote_check_ignores_votes_inside_the_resolution():
    votes = [1, 0, 1, 0]
    tap0, errors, updates = trajectory([5, -5, 5, -5], votes, [10] * 4, [0, 1, 1, 2], [0, 0, 1, 1])
    assert loopbench.vote_check(tap0, errors, updates, T)[0] == 0


def test_vote_check_sees_counters_that_do_not_follow_votes():
    votes = [0, 0, 0, 0]
    tap0, errors, updates = trajectory([40] * 4, votes, [10] * 4, [0, 1, 1, 1], [0, 0, 1, 2])
    assert loopbench.vote_check(tap0, errors, updates, T)[1] == 2


# delay table for the behavioural line

def test_table_holds_delays_in_femtoseconds(tmp_path):
    path = tmp_path / "delay_table.mem"
    fitted = hyperbola(np.arange(256))
    behavioural.write_table(path, 1, fitted)
    rows = path.read_text().split()
    assert len(rows) == 1024
    assert int(rows[256 + 7], 16) == round(fitted[7] * 1e15)


# a line that cannot reach the reference

def test_out_of_range_line_prints_no_lock(monkeypatch, capsys, tmp_path):
    def out_of_range(corner, run_dir):
        raise spice.LineOutOfRange("no band reaches T + 50 ps")

    monkeypatch.setattr(loopbench, "run_two", out_of_range)
    monkeypatch.setattr("sys.argv", ["loopbench", "--two-run", "--corner", "slow", "--dir", str(tmp_path)])
    assert loopbench.main() == 0
    assert "locked = 0" in capsys.readouterr().out.splitlines()


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path):
    def broken(corner, run_dir):
        raise spice.SimulationError("ngspice exit 1")

    monkeypatch.setattr(loopbench, "run_two", broken)
    monkeypatch.setattr("sys.argv", ["loopbench", "--two-run", "--corner", "tt", "--dir", str(tmp_path)])
    assert loopbench.main() == 1


def test_out_of_range_is_caught_when_run_as_a_module(monkeypatch, capsys, tmp_path):
    import runpy

    from betdll import behavioural

    def out_of_range(corner, run_dir):
        raise spice.LineOutOfRange("no band reaches T + 50 ps")

    monkeypatch.setattr(behavioural, "run", out_of_range)
    monkeypatch.setattr("sys.argv", ["loopbench", "--two-run", "--corner", "slow", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        runpy.run_module("betdll.loopbench", run_name="__main__")
    assert stop.value.code == 0
    assert "locked = 0" in capsys.readouterr().out.splitlines()
