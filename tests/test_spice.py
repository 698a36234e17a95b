from pathlib import Path

import numpy as np
import pytest

from betdll import measure, spice


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_wrdata_keeps_the_later_of_a_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, [[0, 0.0], [1e-9, 0.2], [1e-9, 0.4], [2e-9, 1.2]])
    time, values = spice.read_wrdata(path)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert values[:, 0].tolist() == [0.0, 0.4, 1.2]


def test_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, [[0, 0.1, 0, 0.9], [1e-9, 0.2, 1e-9, 0.8]])
    time, values = spice.read_wrdata(path)
    assert values.shape == (2, 2)
    assert values[1].tolist() == [0.2, 0.8]


def test_wrdata_step_back_in_time_still_fails_downstream(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, [[0, 0.0], [2e-9, 1.2], [1e-9, 0.0], [3e-9, 1.2]])
    time, values = spice.read_wrdata(path)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, values[:, 0], 0.6, "rise")


@pytest.mark.parametrize("text", ["", "0 0.1\n"])
def test_wrdata_rejects_empty_or_one_row(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path)



def test_prepare_writes_the_spiceinit_elsewhere_and_renames_it(tmp_path, monkeypatch):
    source = tmp_path / "kit.spiceinit"
    source.write_text("osdi psp103.osdi\n")
    monkeypatch.setattr(spice, "KIT_INIT", str(source))
    written = []
    copy = spice.shutil.copy
    monkeypatch.setattr(spice.shutil, "copy", lambda src, dst: written.append(Path(dst)) or copy(src, dst))
    run_dir = spice.prepare(tmp_path / "run")
    assert written and all(path.name != ".spiceinit" for path in written)
    assert (run_dir / ".spiceinit").read_text() == source.read_text()
    assert [path.name for path in run_dir.iterdir()] == [".spiceinit"]


def test_drawn_block_reads_its_extracted_netlist(tmp_path, monkeypatch):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "build" / "extracted" / "dline.spice").write_text("* extracted dline\n")
    (tmp_path / "circuits" / "dline.sp").write_text("* schematic dline\n")
    (tmp_path / "circuits" / "gate.sp").write_text("* schematic gate\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert spice.cell_text("dline") == "* extracted dline\n"
    assert spice.cell_text("gate") == "* schematic gate\n"


def test_drawn_block_without_extraction_fails(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "stage.sp").write_text("* schematic stage\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError, match="make extract"):
        spice.cell_text("stage")
