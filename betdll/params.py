"""Committed model parameters of each corner, from the line, sampler and divider measurements: python3 -m betdll.params."""
import argparse
import hashlib
import json
import resource
import sys
from pathlib import Path

import numpy as np

from betdll import model, spice
from betdll.corners import ROOT, corners, header

CORNERS = ("tt", "slow", "fast")
FOLDER = ROOT / "tests" / "cases" / "model-params"
CELLS = ("refrx", "gate", "div4", "dline", "stage", "tapbuf", "dac", "sampler")
NETLISTS = tuple(f"circuits/{cell}.sp" for cell in CELLS)
CODE = ("layout/dline.py", "betdll/modelbench.py", "betdll/linebench.py", "betdll/samplerbench.py",
        "betdll/spice.py", "betdll/measure.py", "betdll/corners.py", "betdll/params.py")
SOURCES = NETLISTS + CODE
KEYS = ("generated", "command", "source_hash", "corner", "line", "floor_line", "settle_updates", "detector", "divider")


class ParamsError(RuntimeError):
    pass


# source hash

def netlist_text(text):
    """Netlist without comment lines, ';' comments, trailing blanks or empty lines."""
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return "\n".join(lines) + "\n"


def source_hash(root=ROOT):
    """SHA-256 over the netlists and the measuring code that decide the parameter files."""
    digest = hashlib.sha256()
    for name in SOURCES:
        path = Path(root) / name
        try:
            data = path.read_bytes()
        except OSError as error:
            raise ParamsError(f"{name}: {error.strerror}") from None
        if name.endswith(".sp"):
            data = netlist_text(data.decode()).encode()
        digest.update(name.encode() + b"\0" + len(data).to_bytes(8, "big") + data)
    return digest.hexdigest()


# files

def plain(value):
    """numpy values as JSON ones."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def command(corner):
    return f"python3 -m betdll.params --corner {corner}"


def record(corner, blocks, digest):
    line_table, floor, settle, detector, timing = blocks
    return plain({
        "generated": "by python3 -m betdll.params from the line bench's band runs (and its floor run at 250 MHz "
                     "where the line bench makes one), the sampler bench's detector search and the model bench's "
                     "divider run; do not edit",
        "command": command(corner),
        "source_hash": digest,
        "corner": corner,
        "vdd": corners()[corner]["vdd"],
        "line": line_table,
        "floor_line": floor,
        "settle_updates": settle,
        "detector": detector,
        "divider": timing,
    })


def line_table(data, key="line"):
    """The file's line table (or its floor run's, by key) with whole band numbers."""
    try:
        return {int(band): row for band, row in data[key].items()}
    except (AttributeError, TypeError, ValueError):
        raise ParamsError(f"{key} table: bands are not numbered 0 to 3") from None


def floor_line(data):
    """The line table at the floor run's reference: the band runs with the floor run's bands in their place."""
    return {**line_table(data), **line_table(data, "floor_line")}


def model_params(data):
    divider = data["divider"]
    if not isinstance(divider, dict) or not isinstance(data["detector"], dict):
        raise ParamsError("divider or detector is not a table")
    latency = divider.get("latency")
    if isinstance(latency, bool) or not isinstance(latency, int) or latency < 0:
        raise ParamsError(f"latency {latency!r} is not a whole number of updates")
    try:
        return model.params_for_corner(line_table(data), data["detector"], divider["div_ratio"],
                                       data["settle_updates"], duty_error=divider["duty_error"],
                                       latency=divider["latency"])
    except KeyError as error:
        raise ParamsError(f"divider: no {error}") from None
    except model.ModelError as error:
        raise ParamsError(str(error)) from None


def is_stale(data, digest=None):
    return data["source_hash"] != (digest or source_hash())


def path_for(corner, folder=None):
    return Path(folder or FOLDER) / f"{corner}.json"


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def load(corner, folder=None, digest=None, fresh=True):
    """The parameter file of a corner; a missing or garbled file raises ParamsError, and so does a stale one if fresh."""
    path = path_for(corner, folder)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParamsError(f"{shown(path)} is missing: run make params") from None
    except OSError as error:
        raise ParamsError(f"{shown(path)}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{shown(path)} is garbled: {error}") from None
    if not isinstance(data, dict):
        raise ParamsError(f"{shown(path)} is garbled: not a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ParamsError(f"{shown(path)} is garbled: no {', '.join(missing)}")
    if data["corner"] != corner:
        raise ParamsError(f"{shown(path)} holds corner {data['corner']!r}, not {corner!r}")
    expected = digest or source_hash()
    if fresh and data["source_hash"] != expected:
        raise ParamsError(f"{shown(path)} is stale: made from sources {str(data['source_hash'])[:12]}, "
                          f"the tree is at {expected[:12]}; run make params")
    try:
        model_params(data)
        model.Line(floor_line(data))
    except ParamsError as error:
        raise ParamsError(f"{shown(path)} is garbled: {error}") from None
    except model.ModelError as error:
        raise ParamsError(f"{shown(path)} is garbled: floor_line: {error}") from None
    return data


# generation

def corner_files(run_dir, corner):
    """Header and cells of a corner built here, so that a signoff environment is never picked up."""
    run_dir = spice.prepare(run_dir)
    head = run_dir / "header.spice"
    head.write_text(header(corner))
    netlist = run_dir / "cells.spice"
    netlist.write_text("\n".join(spice.cell_text(name) for name in CELLS))
    return head, netlist


def measure_blocks(run_dir, head, netlist, vdd, corner):
    """Line table, floor run, settling, detector and divider of a corner, one ngspice run after another.

    Each block is measured by the function of the bench that prints its rows, so that the line and
    sampler benches hold the file to their own figures.
    """
    from betdll import linebench, modelbench, samplerbench

    line = {band: linebench.band_run(run_dir / "line", head, netlist, vdd, band) for band in linebench.BANDS}
    floor = linebench.floor_run(run_dir / "line", head, netlist, vdd) if corner in linebench.FLOOR_CORNERS else {}
    settle = max(row["settle_updates"] for row in line.values())
    detector = samplerbench.detector(run_dir / "sampler", head, netlist, vdd, samplerbench.RESOLUTION)
    timing = modelbench.divider(run_dir / "divider", head, netlist, vdd)
    return line, floor, settle, detector, timing


def generate(corner, folder=None, run_dir=None):
    """Measure the corner's blocks and write its file; sources edited during the run fail it."""
    digest = source_hash()
    run_dir = Path(run_dir or ROOT / "build" / "params" / corner).resolve()
    head, netlist = corner_files(run_dir, corner)
    blocks = measure_blocks(run_dir, head, netlist, corners()[corner]["vdd"], corner)
    if source_hash() != digest:
        raise ParamsError(f"{corner}: netlists or measuring code changed during the run")
    data = record(corner, blocks, digest)
    model_params(data)

    path = path_for(corner, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner to measure, repeatable; every corner by default")
    parser.add_argument("--folder", help="where the files go; tests/cases/model-params by default")
    parser.add_argument("--dir", help="run folder, one subfolder a corner; build/params by default")
    args = parser.parse_args(argv)
    for corner in args.corner or CORNERS:
        try:
            path = generate(corner, args.folder, args.dir and Path(args.dir) / corner)
        except Exception as error:
            print(f"model parameters of {corner} failed: {type(error).__name__}: {error}", file=sys.stderr)
            return 1
        print(f"{corner}: wrote {shown(path)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
