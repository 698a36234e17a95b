import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from betdll import linebench, modelbench, params, samplerbench
from betdll.corners import ROOT

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def stand_in_blocks(scale=1.0, settle=10.0):
    data = json.loads((CASES / "model-line.json").read_text())
    codes = np.array(data["codes"])
    line = {}
    for band, delays in data["delay_ps"].items():
        delay = np.array(delays) * PS * scale
        line[int(band)] = {"codes": codes, "delay": delay, "taps": np.outer(delay, np.arange(1, 9)) / 8,
                           "clock_skew": np.float64(2 * PS), "drift": np.zeros(codes.size)}
    detector = {"offset": 3 * PS, "hysteresis": 1 * PS, "sign": 1, "after_one": 3.5 * PS, "after_zero": 2.5 * PS}
    return line, {}, settle, detector, {"div_ratio": 4, "duty_error": 5 * PS, "latency": 2}


def write(folder, corner, data):
    path = Path(folder) / f"{corner}.json"
    path.write_text(json.dumps(data))
    return path


def tree_copy(destination):
    for name in params.SOURCES:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return destination


# committed files

@pytest.mark.parametrize("corner", params.CORNERS)
def test_committed_file_matches_the_tree(corner):
    data = params.load(corner)
    assert data["command"] == f"python3 -m betdll.params --corner {corner}"
    assert data["generated"].startswith("by python3 -m betdll.params")
    assert data["corner"] == corner


def test_hash_covers_every_cell_of_the_model_bench():
    assert list(params.CELLS) == modelbench.CELLS
    assert "betdll/modelbench.py" in params.SOURCES and "layout/dline.py" in params.SOURCES


# source hash

def test_device_width_changes_the_hash(tmp_path):
    root = tree_copy(tmp_path)
    before = params.source_hash(root)
    assert before == params.source_hash(ROOT)
    path = root / "circuits" / "tapbuf.sp"
    text = path.read_text()
    assert "w=2u" in text
    path.write_text(text.replace("w=2u", "w=2.2u", 1))
    assert params.source_hash(root) != before


def test_comments_leave_the_hash(tmp_path):
    root = tree_copy(tmp_path)
    before = params.source_hash(root)
    path = root / "circuits" / "dac.sp"
    lines = path.read_text().splitlines()
    device = next(index for index, line in enumerate(lines) if line.startswith("x"))
    lines[device] = lines[device].split(";", 1)[0].rstrip() + " ; a new reason"
    lines.insert(device, "* a new remark on the mirror")
    lines.append("   ")
    path.write_text("\n".join(lines) + "\n")
    assert params.source_hash(root) == before


def test_python_edit_changes_the_hash(tmp_path):
    root = tree_copy(tmp_path)
    before = params.source_hash(root)
    path = root / "betdll" / "linebench.py"
    path.write_text(path.read_text() + "# a comment still counts in python\n")
    assert params.source_hash(root) != before


def test_missing_source_raises(tmp_path):
    root = tree_copy(tmp_path)
    (root / "circuits" / "div4.sp").unlink()
    with pytest.raises(params.ParamsError, match="div4"):
        params.source_hash(root)


def test_netlist_text_drops_comments_only():
    text = "* title\n.subckt a x y\nr1 x y 1k ; reason\n  * indented remark\n\n.ends a\n"
    assert params.netlist_text(text) == ".subckt a x y\nr1 x y 1k\n.ends a\n"


# files

def test_record_loads_back(tmp_path):
    blocks = stand_in_blocks()
    digest = params.source_hash()
    write(tmp_path, "slow", params.record("slow", blocks, digest))
    data = params.load("slow", tmp_path, digest)
    assert data["settle_updates"] == 10.0
    assert data["divider"]["duty_error"] == pytest.approx(5 * PS)
    assert data["line"]["2"]["delay"][0] == pytest.approx(4150 * PS)
    assert data["source_hash"] == digest
    assert data["vdd"] == 1.14


def test_missing_file_raises(tmp_path):
    with pytest.raises(params.ParamsError, match="missing: run make params"):
        params.load("tt", tmp_path)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"corner": "tt"}'])
def test_garbled_file_raises(tmp_path, text):
    (tmp_path / "tt.json").write_text(text)
    with pytest.raises(params.ParamsError, match="garbled"):
        params.load("tt", tmp_path)


@pytest.mark.parametrize("damage", ["delay", "sign", "latency", "bands", "settle"])
def test_file_that_builds_no_model_raises(tmp_path, damage):
    digest = params.source_hash()
    data = params.record("tt", stand_in_blocks(), digest)
    if damage == "delay":
        data["line"]["1"]["delay"][2] = "fast"
    elif damage == "sign":
        data["detector"]["sign"] = 0
    elif damage == "latency":
        data["divider"]["latency"] = 1.5
    elif damage == "bands":
        del data["line"]["3"]
    else:
        data["settle_updates"] = None
    write(tmp_path, "tt", data)
    with pytest.raises(params.ParamsError, match="garbled"):
        params.load("tt", tmp_path, digest)


def test_stale_file_raises(tmp_path):
    write(tmp_path, "fast", params.record("fast", stand_in_blocks(), "0" * 64))
    with pytest.raises(params.ParamsError, match="stale"):
        params.load("fast", tmp_path)


def test_stale_file_loads_when_freshness_is_not_asked(tmp_path):
    write(tmp_path, "fast", params.record("fast", stand_in_blocks(), "0" * 64))
    data = params.load("fast", tmp_path, fresh=False)
    assert params.is_stale(data)
    assert not params.is_stale(dict(data, source_hash=params.source_hash()))


def test_file_of_another_corner_raises(tmp_path):
    digest = params.source_hash()
    write(tmp_path, "fast", params.record("slow", stand_in_blocks(), digest))
    with pytest.raises(params.ParamsError, match="slow"):
        params.load("fast", tmp_path, digest)


# generation

def test_generate_writes_a_loadable_file(tmp_path, monkeypatch):
    calls = []

    def measure_blocks(run_dir, head, netlist, vdd, corner):
        calls.append((Path(head).read_text(), Path(netlist).read_text(), vdd, corner))
        return stand_in_blocks()

    monkeypatch.setattr(params.spice, "prepare", lambda run_dir: Path(run_dir).mkdir(parents=True) or Path(run_dir))
    monkeypatch.setattr(params.spice, "cell_text", lambda name: f".subckt {name} a b\n.ends {name}\n")
    monkeypatch.setattr(params, "measure_blocks", measure_blocks)
    monkeypatch.setenv("SIGNOFF_HEADER", "/elsewhere/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/elsewhere/cells.spice")
    path = params.generate("fast", tmp_path / "params", tmp_path / "run")
    head, netlist, vdd, corner = calls[0]
    assert "mos_ff" in head and ".temp -40" in head and vdd == 1.26 and corner == "fast"
    for cell in params.CELLS:
        assert f".subckt {cell} " in netlist
    assert params.load("fast", path.parent)["detector"]["offset"] == pytest.approx(3 * PS)


def test_generate_fails_when_sources_change_during_the_run(tmp_path, monkeypatch):
    digests = iter(["a" * 64, "b" * 64])
    monkeypatch.setattr(params, "source_hash", lambda: next(digests))
    monkeypatch.setattr(params, "corner_files", lambda run_dir, corner: ("head", "cells"))
    monkeypatch.setattr(params, "measure_blocks", lambda *args: stand_in_blocks())
    with pytest.raises(params.ParamsError, match="changed during the run"):
        params.generate("tt", tmp_path, tmp_path / "run")
    assert not (tmp_path / "tt.json").exists()


def test_main_exits_non_zero_when_a_corner_fails(tmp_path, monkeypatch, capsys):
    def broken(corner, folder=None, run_dir=None):
        raise params.spice.SimulationError("band0: ngspice exit 1")

    monkeypatch.setattr(params, "generate", broken)
    assert params.main(["--corner", "slow"]) == 1
    assert "slow" in capsys.readouterr().err


def test_main_writes_where_it_is_told(tmp_path, monkeypatch, capsys):
    seen = []
    monkeypatch.setattr(params, "generate", lambda corner, folder=None, run_dir=None:
                        seen.append((corner, folder, run_dir)) or Path(folder) / f"{corner}.json")
    assert params.main(["--corner", "tt", "--folder", str(tmp_path / "out"), "--dir", str(tmp_path / "run")]) == 0
    assert seen == [("tt", str(tmp_path / "out"), tmp_path / "run" / "tt")]
    assert "cpu_s = " in capsys.readouterr().out


# the benches' own measuring functions

@pytest.mark.parametrize("corner, floor", [("tt", False), ("slow", False), ("fast", True)])
def test_blocks_come_from_the_line_and_sampler_benches_and_the_divider(tmp_path, monkeypatch, corner, floor):
    line, _, _, detector, timing = stand_in_blocks()
    rows = {band: dict(row, settle_updates=float(8 + 3 * (band == 2))) for band, row in line.items()}
    slow_band = dict(rows[3], settle_updates=30.0)
    calls = []

    def band_run(run_dir, head, netlist, vdd, band, period=linebench.PERIOD):
        calls.append(("band", band, period, Path(run_dir).name))
        return rows[band] if period == linebench.PERIOD else slow_band

    monkeypatch.setattr(linebench, "band_run", band_run)
    monkeypatch.setattr(samplerbench, "detector", lambda run_dir, head, netlist, vdd, resolution:
                        calls.append(("detector", resolution, Path(run_dir).name)) or detector)
    monkeypatch.setattr(modelbench, "divider", lambda run_dir, head, netlist, vdd:
                        calls.append(("divider", Path(run_dir).name)) or timing)
    found = params.measure_blocks(tmp_path, "h", "n", 1.2, corner)
    assert found[0] == rows and found[3] is detector and found[4] is timing
    # band 3 at 250 MHz on the fast corner alone
    assert found[1] == ({3: slow_band} if floor else {})
    # the worst band's settling at 400 MHz, as line.settle_updates prints it; the floor run's is not counted
    assert found[2] == 11.0
    floor_calls = [("band", 3, 4e-9, "line")] if floor else []
    assert calls == ([("band", band, 2.5e-9, "line") for band in range(4)] + floor_calls
                     + [("detector", 1e-12, "sampler"), ("divider", "divider")])


def test_floor_line_puts_the_floor_runs_bands_in_place():
    line, _, settle, detector, timing = stand_in_blocks()
    slow_band = dict(line[3], delay=line[3]["delay"] * 1.1, taps=line[3]["taps"] * 1.1)
    data = json.loads(json.dumps(params.record("fast", (line, {3: slow_band}, settle, detector, timing), "0" * 64)))
    table = params.floor_line(data)
    assert sorted(table) == [0, 1, 2, 3]
    assert table[3]["delay"] == pytest.approx(list(slow_band["delay"]))
    assert table[2]["delay"] == pytest.approx(list(line[2]["delay"]))
    assert params.floor_line(json.loads(json.dumps(params.record("tt", stand_in_blocks(), "0" * 64))))[3]["delay"] \
        == pytest.approx(list(line[3]["delay"]))


def test_file_with_a_garbled_floor_run_raises(tmp_path):
    line, _, settle, detector, timing = stand_in_blocks()
    digest = params.source_hash()
    write(tmp_path, "fast", params.record("fast", (line, {3: dict(line[3], delay=line[3]["delay"][:2])}, settle,
                                                       detector, timing), digest))
    with pytest.raises(params.ParamsError, match="floor_line"):
        params.load("fast", tmp_path, digest)
    data = params.record("fast", stand_in_blocks(), digest)
    del data["floor_line"]
    write(tmp_path, "fast", data)
    with pytest.raises(params.ParamsError, match="floor_line"):
        params.load("fast", tmp_path, digest)


def test_a_failed_block_run_writes_no_file(tmp_path, monkeypatch):
    def broken(*args):
        raise params.spice.SimulationError("band2: ngspice exit 1")

    monkeypatch.setattr(params, "corner_files", lambda run_dir, corner: ("head", "cells"))
    monkeypatch.setattr(linebench, "band_run", broken)
    with pytest.raises(params.spice.SimulationError):
        params.generate("tt", tmp_path, tmp_path / "run")
    assert not (tmp_path / "tt.json").exists()
