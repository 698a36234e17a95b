import json
import math

import numpy as np
import pytest

from betdll import linebench
from betdll.linebench import LineBenchError

T = 2.5e-9
PS = 1e-12


def chain(count, stages, period=T, start=1e-9):
    """Rise times of taps 0 to 8 for count edges through stages of the given delays."""
    tap0 = start + period * np.arange(count)
    offsets = np.concatenate(([0.0], np.cumsum(stages)))
    return [tap0 + offset for offset in offsets]


def row(codes, delay, stages=None):
    delay = np.asarray(delay, dtype=float)
    if stages is None:
        taps = np.outer(delay, np.arange(1, 9) / 8)
    else:
        taps = np.cumsum(stages, axis=1)
    return {"codes": np.asarray(codes), "delay": delay, "taps": taps}


# edge chains

def test_edge_chains_known_line():
    stages = [100 * PS] * 7 + [130 * PS]
    tap0, taps = linebench.edge_chains(chain(6, stages), T / 2)
    assert tap0.size == 6
    assert taps[:, -1] == pytest.approx([830 * PS] * 6, abs=1e-15)
    assert taps[2, 0] == pytest.approx(100 * PS, abs=1e-15)
    assert np.diff(taps[0])[-1] == pytest.approx(130 * PS, abs=1e-15)


def test_edge_chains_line_longer_than_period():
    stages = [400 * PS] * 8
    tap0, taps = linebench.edge_chains(chain(5, stages), T / 2)
    assert taps[:, -1] == pytest.approx([3.2e-9] * tap0.size, abs=1e-15)


def test_edge_chains_drops_edges_that_run_off_the_record():
    rises = chain(5, [300 * PS] * 8)
    rises[8] = rises[8][:-2]
    tap0, taps = linebench.edge_chains(rises, T / 2)
    assert tap0.size == 3


def test_edge_chains_slow_stage_raises():
    with pytest.raises(LineBenchError):
        linebench.edge_chains(chain(4, [100 * PS] * 7 + [1.4e-9]), T / 2)


@pytest.mark.parametrize("change", ["missing_tap", "nan", "backwards", "empty_tap8"])
def test_edge_chains_garbled(change):
    rises = chain(4, [100 * PS] * 8)
    if change == "missing_tap":
        rises = rises[:8]
    elif change == "nan":
        rises[3] = rises[3].copy()
        rises[3][1] = math.nan
    elif change == "backwards":
        rises[2] = rises[2][::-1]
    elif change == "empty_tap8":
        rises[8] = rises[0][:0]
    with pytest.raises(ValueError):
        linebench.edge_chains(rises, T / 2)


# windows, skew, settling

def test_window_mean_counts_edges():
    starts = np.arange(10) * T
    values = np.arange(10, dtype=float)[:, None]
    assert linebench.window_mean(starts, values, 2 * T, 5 * T, 3)[0] == pytest.approx(3.0)
    with pytest.raises(LineBenchError):
        linebench.window_mean(starts, values, 2 * T, 5 * T, 4)


def pin_rises(clock_path, data_path, count=8):
    tap0 = 1e-9 + T * np.arange(count)
    rises = [tap0 + index * T / 8 for index in range(linebench.TAPS)]
    return rises + [tap0 + clock_path, rises[-1] + data_path]


@pytest.mark.parametrize("clock_path, data_path, expected", [(112 * PS, 100 * PS, 12 * PS),
                                                             (100 * PS, 107 * PS, -7 * PS)])
def test_skew_is_clock_path_less_data_path(clock_path, data_path, expected):
    assert linebench.skew(pin_rises(clock_path, data_path)) == pytest.approx(expected, abs=1e-16)


def test_skew_pairs_the_nearest_pin_edge():
    rises = pin_rises(120 * PS, 100 * PS)
    rises[linebench.PROBES.index("clks")] = np.concatenate(([0.2e-9], rises[linebench.PROBES.index("clks")]))
    assert linebench.skew(rises) == pytest.approx(20 * PS, abs=1e-16)


def test_skew_fails_without_the_pin_probes():
    with pytest.raises(LineBenchError):
        linebench.skew(pin_rises(120 * PS, 100 * PS)[:-1])
    rises = pin_rises(120 * PS, 100 * PS)
    rises[-1] = np.array([])
    with pytest.raises(ValueError):
        linebench.skew(rises)


def test_tap_loads_gate_every_sampler_buffer_into_eight_pins():
    loads = linebench.tap_loads().splitlines()
    gates = [line.split() for line in loads if line.endswith(" gate")]
    assert [fields[3:6] for fields in gates] == ([["tap0_s", "vdd", "clks"]]
                                                 + [[f"tap{index}_s", "vdd", f"tapg{index}"] for index in range(1, 9)])
    assert len([line for line in loads if line.endswith(" tapbuf")]) == 27
    assert not any("clk_rep" in line for line in loads)


def settling(tau, change=10e-9, count=200, period=T):
    starts = period * np.arange(count)
    delays = np.where(starts < change, 2.0e-9, 1.5e-9 + 0.3e-9 * np.exp(-(starts - change) / tau))
    return starts, delays


def test_settle_time_known_exponential():
    starts, delays = settling(tau=20e-9)
    elapsed = linebench.settle_time(starts, delays, 10e-9, 3 * PS, 8)
    # 0.3 ns exp(-t / 20 ns) falls below 3 ps at 20 ns * ln(100) = 92.1 ns, the next edge on the grid
    assert elapsed == pytest.approx(92.5e-9, abs=T)


def test_settle_time_already_settled():
    starts, delays = settling(tau=0.1e-9)
    assert linebench.settle_time(starts, delays, 10e-9, 3 * PS, 8) <= T


def test_settle_time_still_moving_raises():
    starts, delays = settling(tau=400e-9)
    with pytest.raises(LineBenchError):
        linebench.settle_time(starts, delays, 10e-9, 1 * PS, 8)


def test_settle_time_too_few_edges_raises():
    starts, delays = settling(tau=1e-9, count=6)
    with pytest.raises(LineBenchError):
        linebench.settle_time(starts, delays, 10e-9, 3 * PS, 8)


def test_update_mean_removes_an_alternating_ripple():
    starts = T * np.arange(12)
    delays = 2e-9 + np.where(np.arange(12) % 2, 4 * PS, -4 * PS)
    stamps, means = linebench.update_mean(starts, delays)
    assert stamps[0] == pytest.approx(3 * T)
    assert means == pytest.approx(np.full(9, 2e-9), abs=1e-16)


def test_update_mean_known_ramp_and_short_input():
    starts = T * np.arange(6)
    stamps, means = linebench.update_mean(starts, np.arange(6) * PS, width=4)
    assert means == pytest.approx([1.5 * PS, 2.5 * PS, 3.5 * PS])
    with pytest.raises(LineBenchError):
        linebench.update_mean(starts[:3], np.arange(3) * PS)


# figures

CODES = (0, 16, 48, 96, 160, 255)


def band(low, high):
    """A band whose delay falls as 1/current from high at code 0 to low at code 255."""
    current = 1 + np.asarray(CODES) / 255
    delay = high + (low - high) * (1 - 1 / current) / (1 - 1 / 2)
    return row(CODES, delay)


def tables(lows=(0.9, 1.25, 1.7, 2.3), highs=(1.35, 1.8, 2.4, 3.3)):
    return {index: band(low * 1e-9, high * 1e-9) for index, (low, high) in enumerate(zip(lows, highs))}


def test_band_overlap_known():
    result = linebench.band_overlap(tables())
    # bands 2 and 3 overlap least: (2.4 - 2.3) / (2.4 - 1.7)
    assert result == pytest.approx(0.10 / 0.70, rel=1e-9)


@pytest.mark.parametrize("worst", [0, 2])
def test_band_overlap_picks_the_least_in_either_place(worst):
    lows = [0.9, 1.25, 1.6, 2.1]
    lows[worst + 1] = [1.33, 1.25, 2.35][worst]
    result = linebench.band_overlap(tables(lows=lows))
    table = tables(lows=lows)
    expected = min((table[b]["delay"].max() - table[b + 1]["delay"].min())
                   / (table[b]["delay"].max() - table[b]["delay"].min()) for b in range(3))
    assert result == pytest.approx(expected)
    assert expected < 0.1


def test_band_overlap_negative_for_a_gap():
    assert linebench.band_overlap(tables(lows=(0.9, 1.5, 1.9, 2.6))) < 0


def test_code_step_known_line():
    flat = {0: row(CODES, 3.0e-9 - np.asarray(CODES) * 4 * PS)}
    assert linebench.code_step(flat) == pytest.approx(4 * PS)


@pytest.mark.parametrize("steep", [0, 1])
def test_code_step_picks_the_largest_in_either_band(steep):
    slopes = [3 * PS, 5 * PS]
    slopes[steep], slopes[1 - steep] = 5 * PS, 3 * PS
    table = {index: row(CODES, 3.2e-9 - np.asarray(CODES) * slope) for index, slope in enumerate(slopes)}
    assert linebench.code_step(table) == pytest.approx(5 * PS)


def test_code_step_ignores_codes_outside_the_periods():
    steep = row(CODES, 1.2e-9 - np.asarray(CODES) * 1 * PS)
    steep["delay"][0] = 1.1e-9 + 40 * PS * 16
    table = {0: steep, 1: row(CODES, 3.0e-9 - np.asarray(CODES) * 2 * PS)}
    assert linebench.code_step(table) == pytest.approx(2 * PS)


def test_code_step_without_a_delay_in_range_raises():
    with pytest.raises(LineBenchError):
        linebench.code_step({0: row(CODES, np.full(len(CODES), 1.0e-9))})


def test_stage_spread_known_and_both_bands():
    even = np.full((len(CODES), 8), 250 * PS)
    odd = even.copy()
    odd[:, 3] += 40 * PS
    for first, second in ((even, odd), (odd, even)):
        table = {1: row(CODES, even.sum(axis=1), first), 2: row(CODES, even.sum(axis=1), second)}
        assert linebench.stage_spread(table) == pytest.approx(35 * PS, abs=1e-15)


def test_stage_spread_garbled_raises():
    table = {1: row(CODES, np.ones(len(CODES)) * 2e-9), 2: row(CODES, np.ones(len(CODES)) * 2e-9)}
    table[2]["taps"] = table[2]["taps"][:, :5]
    with pytest.raises(LineBenchError):
        linebench.stage_spread(table)


def test_line_figures_known():
    figures = linebench.line_figures(tables(), 6.0)
    assert figures["f_high_mhz"] == pytest.approx(1e3 / 0.9)
    assert figures["f_low_mhz"] == pytest.approx(1e3 / 3.3)
    assert figures["f_capture_mhz"] == pytest.approx(1.5e3 / 1.35)
    assert figures["settle_updates"] == 6.0
    assert figures["band_spread_ps"] == pytest.approx(0.0, abs=1e-9)


def test_line_figures_missing_code_raises():
    table = tables()
    table[0] = row(CODES[:-1], table[0]["delay"][:-1])
    with pytest.raises(LineBenchError):
        linebench.line_figures(table, 6.0)


@pytest.mark.parametrize("delay, mhz", [(4.04e-9, 247.5247), (3.85e-9, 259.7403), (2e-9, 500.0)])
def test_floor_figure_is_one_over_band_3_at_code_0(delay, mhz):
    codes = np.array([0, 16, 48, 128, 255])
    floor = {3: row(codes, delay * np.array([1.0, 0.95, 0.9, 0.75, 0.6]))}
    assert linebench.floor_figure(floor) == pytest.approx(mhz, rel=1e-6)


def test_floor_figure_without_band_3_or_code_0_raises():
    codes = np.array([0, 16, 48, 128, 255])
    with pytest.raises(LineBenchError):
        linebench.floor_figure({2: row(codes, np.full(5, 4e-9))})
    with pytest.raises(LineBenchError):
        linebench.floor_figure({3: row(codes[1:], np.full(4, 4e-9))})


def test_floor_run_is_band_3_at_250_mhz(monkeypatch):
    seen = []
    monkeypatch.setattr(linebench, "band_run", lambda run_dir, head, netlist, vdd, band, period=linebench.PERIOD:
                        seen.append((band, period)) or {"band": band})
    assert linebench.floor_run("run", "h", "n", 1.26) == {3: {"band": 3}}
    assert seen == [(3, pytest.approx(4e-9))]


# taps run log

LOG = """search band 0 code 16 d 1.9e-09
search band 1 code 16 d 2.61e-09
bisect band 1 code 135 d 2.49e-09
final band 1 code 131 d 2.5e-09
taps 1.0e-08 1.03e-08 1.06e-08 1.09e-08 1.12e-08 1.15e-08 1.18e-08 1.21e-08 1.25e-08
"""


def test_read_taps_known():
    band, code, delay, rises = linebench.read_taps(LOG)
    assert (band, code) == (1, 131)
    assert delay == pytest.approx(2.5e-9)
    assert rises.size == 9
    assert rises[-1] - rises[0] == pytest.approx(2.5e-9)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("final band 1 code 131 d 2.5e-09\n", ""),
    LOG.replace("taps 1.0e-08", "taps 1.0e-08 1.0e-08"),
    LOG.replace("code 131 d", "code 13x d"),
    LOG + "final band 1 code 131 d 2.5e-09\n",
    "search failed\n",
])
def test_read_taps_garbled_raises(log):
    with pytest.raises(LineBenchError):
        linebench.read_taps(log)


def test_pwl_holds_levels_between_changes():
    text = linebench.pwl([0, 1, 1, 0], [0.0, 1e-9, 2e-9, 3e-9], 1.2, edge=50e-12)
    assert text == "pwl(0 0 1e-09 0 1.05e-09 1.2 3e-09 1.2 3.05e-09 0)"


# spread check of the band-bit fault

def spread_tables(monkeypatch, odd_stage_ps):
    stage = np.full(8, 300e-12)
    stage[3] += odd_stage_ps * 1e-12
    taps = np.cumsum(stage)[None, :].repeat(3, axis=0)
    monkeypatch.setattr(linebench, "environment", lambda: ("tt", 1.2, None, "h", "n"))
    monkeypatch.setattr(linebench, "band_run", lambda run_dir, head, netlist, vdd, band: {"taps": taps})


def test_spread_check_passes_an_even_line(monkeypatch, capsys):
    spread_tables(monkeypatch, 4)
    assert linebench.spread_check() == 0
    assert "band_spread_ps = 3.500" in capsys.readouterr().out


def test_spread_check_fails_one_stage_on_other_capacitors(monkeypatch, capsys):
    spread_tables(monkeypatch, 60)
    assert linebench.spread_check() == 1
    assert "band spread" in capsys.readouterr().out


# duty

def pulses(highs, period=T, count=6, start=0.3e-9, step=2e-12, vdd=1.2):
    """Time axis and one column a probe of square pulses with the given high times, 1 ps edges."""
    t = np.arange(0, start + count * period, step)
    columns = []
    for index, high in enumerate(highs):
        rise = start + 0.1e-9 * index
        phase = (t - rise) % period
        on = (t >= rise) & (phase < high)
        columns.append(np.where(on, vdd, 0.0))
    return t, np.column_stack(columns)


def test_high_times_known():
    t, values = pulses([1.25e-9, 0.9e-9])
    highs = linebench.high_times(t, values, 1.2, 1e-9, 12e-9)
    assert highs == pytest.approx([1.25e-9, 0.9e-9], abs=3 * PS)


def test_high_times_window_without_a_whole_pulse_raises():
    t, values = pulses([1.25e-9, 0.9e-9], count=2)
    with pytest.raises(LineBenchError):
        linebench.high_times(t, values, 1.2, 4.5e-9, 5e-9)
    with pytest.raises(LineBenchError):
        linebench.high_times(t, values, 1.2, 3e-9, 1e-9)


def test_duty_loss_sign_and_size():
    highs = [1.25e-9] + [1.25e-9 - 40 * PS * k for k in range(1, 9)] + [1.25e-9]
    t, values = pulses(highs)
    assert linebench.duty_loss(t, values, 1.2, 1e-9, 12e-9) == pytest.approx(320 * PS, abs=4 * PS)
    t, values = pulses(highs[8::-1] + [1.25e-9])
    assert linebench.duty_loss(t, values, 1.2, 1e-9, 12e-9) == pytest.approx(-320 * PS, abs=4 * PS)


def test_duty_loss_flat_probe_raises():
    t, values = pulses([1.25e-9] * 10)
    values[:, 8] = 0.0
    with pytest.raises(Exception):
        linebench.duty_loss(t, values, 1.2, 1e-9, 12e-9)


def test_capture_codes_known():
    codes = [0, 16, 48, 128, 255]
    delays = np.array([3.9, 3.6, 3.2, 2.6, 2.2]) * 1e-9
    assert linebench.capture_codes(codes, delays, 2.5e-9) == [16, 48, 128]
    assert linebench.capture_codes(codes, delays, 1 / 533e6) == [128, 255]
    assert linebench.in_range(codes, delays) == [48, 128, 255]
    with pytest.raises(Exception):
        linebench.capture_codes(codes, delays[:-1], 2.5e-9)


@pytest.mark.parametrize("values, worst", [([10.0, -30.0, 20.0], -30.0), ([-30.0, 10.0, 40.0], 40.0),
                                           ([40.0, -30.0], 40.0)])
def test_worst_signed_either_order(values, worst):
    assert linebench.worst_signed(values) == worst


def test_duty_schedule_holds_each_point():
    schedule, ends = linebench.duty_schedule([(0, 0), (0, 48), (1, 16)])
    hold = linebench.DUTY_HOLD_UPDATES
    assert schedule == [(0, 0, 0), (hold, 0, 48), (2 * hold, 1, 16)]
    assert ends == [hold, 2 * hold, 3 * hold]
    with pytest.raises(LineBenchError):
        linebench.duty_schedule([])


def test_duty_at_period_and_figures():
    table = {0: dict(row([0, 16, 255], [2.7e-9, 2.6e-9, 1.5e-9]), duty_loss=np.array([90, 100, 20]) * PS),
             3: dict(row([0, 16, 255], [4.1e-9, 3.9e-9, 2.6e-9]), duty_loss=np.array([-300, -200, -60]) * PS)}
    at_400 = linebench.duty_at_period(table)
    assert at_400 == [(0, 0, pytest.approx(90 * PS)), (0, 16, pytest.approx(100 * PS)),
                      (3, 255, pytest.approx(-60 * PS))]
    figures = linebench.duty_figures(at_400, [(0, 0, 70 * PS), (0, 16, -120 * PS)])
    assert figures["duty_loss_400_ps"] == pytest.approx(100)
    assert figures["duty_loss_533_ps"] == pytest.approx(-120)
    assert figures["duty_loss_ps"] == pytest.approx(-120)
    with pytest.raises(LineBenchError):
        linebench.duty_figures(at_400, [])


# drift from the committed parameter file

def band_tables(shift=0.0):
    """Band-run tables of a plausible line: band b from 2.7 + 0.45 b ns at code 0 to 0.57 of it at code 255."""
    codes = np.array([0, 16, 48, 128, 255])
    tables = {}
    for band in range(4):
        delay = (2.7e-9 + 0.45e-9 * band) * (0.57 + 0.43 * 300 / (codes + 300))
        tables[band] = dict(row(codes, delay), clock_skew=-0.05 * PS, drift=np.zeros(5),
                            duty_loss=np.full(5, 10 * PS), settle_updates=10.0)
    tables[1]["delay"] = tables[1]["delay"] + shift * np.array([0, 0, 1, 0, 0])
    tables[1]["taps"] = np.outer(tables[1]["delay"], np.arange(1, 9) / 8)
    return tables


def committed_file(folder, tables, corner="tt", floor=None):
    from betdll import params

    folder.mkdir(parents=True, exist_ok=True)
    found = (tables, floor or {}, 10.0, {"offset": 3 * PS, "hysteresis": 0.0, "sign": 1}, {"div_ratio": 4, "duty_error": 5 * PS,
                                                                            "latency": 2})
    (folder / f"{corner}.json").write_text(json.dumps(params.record(corner, found, params.source_hash())))
    return folder


def line_run(monkeypatch, tmp_path, tables, folder, corner="tt", floor=None):
    from betdll import params

    ran = []
    monkeypatch.setattr(params, "FOLDER", folder)
    monkeypatch.setattr(linebench, "environment", lambda: (corner, 1.2, tmp_path, "h", "n"))

    def band_run(run_dir, head, netlist, vdd, band, period=linebench.PERIOD):
        ran.append(band if period == linebench.PERIOD else (band, period))
        return tables[band] if period == linebench.PERIOD else floor[band]

    monkeypatch.setattr(linebench, "band_run", band_run)
    monkeypatch.setattr(linebench, "duty_run", lambda *args: [(0, 0, 20 * PS)])
    return ran


def figures_of(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)
            if name not in ("spacings_ps",)}


@pytest.mark.parametrize("shift", [0.0, 1 * PS, -1 * PS, 2 * PS])
def test_line_bench_prints_its_drift_from_the_file(monkeypatch, tmp_path, capsys, shift):
    from betdll import model

    folder = committed_file(tmp_path / "params", band_tables())
    line_run(monkeypatch, tmp_path, band_tables(shift), folder)
    assert linebench.main([]) == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    # band 1 falls by about 3.4 ps a code near code 48
    step = abs(np.gradient(model.Line(band_tables()).bands[1].delay)[48])
    assert step == pytest.approx(3.4 * PS, abs=0.3 * PS)
    assert figures["params_drift_codes"] == pytest.approx(abs(shift) / step, abs=1e-5)
    # the taps follow the delay evenly, so no tap error moves
    assert figures["params_drift_ps"] == pytest.approx(0.0, abs=1e-6)
    assert "# drift against" in out and figures["cpu_s"] >= 0


def floor_tables(shift=0.0):
    """Band 3 with a 250 MHz reference: 4.04 ns at code 0, shift added at code 16."""
    tables = band_tables()
    delay = tables[3]["delay"] * 4.04e-9 / tables[3]["delay"][0] + shift * np.array([0, 1, 0, 0, 0])
    return {3: dict(tables[3], delay=delay, taps=np.outer(delay, np.arange(1, 9) / 8))}


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_line_bench_runs_no_floor_at_tt_or_slow(monkeypatch, tmp_path, capsys, corner):
    folder = committed_file(tmp_path / "params", band_tables(), corner)
    ran = line_run(monkeypatch, tmp_path, band_tables(), folder, corner)
    assert linebench.main([]) == 0
    assert ran == [0, 1, 2, 3]
    assert "f_floor_mhz" not in figures_of(capsys.readouterr().out)


@pytest.mark.parametrize("shift", [0.0, 3 * PS])
def test_line_bench_prints_the_floor_at_fast_and_holds_it_to_the_file(monkeypatch, tmp_path, capsys, shift):
    folder = committed_file(tmp_path / "params", band_tables(), "fast", floor_tables())
    ran = line_run(monkeypatch, tmp_path, band_tables(), folder, "fast", floor_tables(shift))
    assert linebench.main([]) == 0
    out = capsys.readouterr().out
    figures = figures_of(out)
    assert ran == [0, 1, 2, 3, (3, 4e-9)]
    assert figures["f_floor_mhz"] == pytest.approx(247.5247, rel=1e-5)
    assert figures["d_floor_b3_c0_ns"] == pytest.approx(4.04)
    # only the floor run moves, at code 16
    if shift:
        assert figures["params_drift_codes"] > 0.3
        assert "largest line drift from the parameter file: floor run band 3 code 16" in out
    else:
        assert figures["params_drift_codes"] == pytest.approx(0.0, abs=1e-9)


def test_line_bench_at_fast_fails_on_a_file_without_its_floor_run(monkeypatch, tmp_path, capsys):
    folder = committed_file(tmp_path / "params", band_tables(), "fast")
    line_run(monkeypatch, tmp_path, band_tables(), folder, "fast", floor_tables())
    assert linebench.main([]) == 1
    assert "floor_line" in capsys.readouterr().err


def test_line_bench_drift_is_the_taps_in_ps():
    # kept apart from the bench run: tap3 of band 2 at code 128 moves by 0.8 ps
    from betdll import blocks, params

    tables = band_tables()
    moved = band_tables()
    moved[2]["taps"] = moved[2]["taps"].copy()
    moved[2]["taps"][3, 2] += 0.8 * PS
    reference = json.loads(json.dumps(params.record("tt", (tables, {}, 10.0, {"offset": 0.0, "hysteresis": 0.0, "sign": 1},
                                                                 {"div_ratio": 4, "duty_error": 0.0, "latency": 2}),
                                                    "0" * 64)))
    figures, notes = blocks.drift_figures({"line": moved, "settle_updates": 10.0}, reference)
    assert figures["params_drift_ps"] == pytest.approx(0.8)
    assert figures["params_drift_codes"] == pytest.approx(0.0, abs=1e-9)
    assert "largest timing drift from the parameter file: band 2 code 128 tap3 error" in notes


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_line_bench_fails_on_a_missing_or_garbled_file_before_it_simulates(monkeypatch, tmp_path, capsys, damage):
    folder = committed_file(tmp_path / "params", band_tables())
    if damage == "missing":
        (folder / "tt.json").unlink()
    else:
        (folder / "tt.json").write_text("{\"corner\": \"tt\"")
    ran = line_run(monkeypatch, tmp_path, band_tables(), folder)
    assert linebench.main([]) == 1
    captured = capsys.readouterr()
    assert damage in captured.err and "= " not in captured.out
    assert ran == []


def test_line_bench_fails_on_a_file_from_other_codes(monkeypatch, tmp_path, capsys):
    tables = band_tables()
    other = {band: dict(row, codes=np.array([0, 16, 48, 160, 255])) for band, row in tables.items()}
    line_run(monkeypatch, tmp_path, tables, committed_file(tmp_path / "params", other))
    assert linebench.main([]) == 1
    assert "make params" in capsys.readouterr().err
