import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from betdll.corners import ROOT, header

KIT_INIT = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FAILURES = re.compile(
    r"(^Error|error:|Unable to open input file|mismatched XSPICE|"
    r"simulation\(s\) aborted|Timestep too small|doAnalyses: |measure .* failed|"
    r"no such vector|singular matrix)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


class LineOutOfRange(Exception):
    """No band of the line reaches the delay that a loop run needs at this corner."""


def prepare(run_dir):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # parallel runs share a folder: a plain copy truncates the file that a starting ngspice reads,
    # which then runs without the kit's OSDI models, so the copy is renamed into place
    partial = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    shutil.copy(os.path.expandvars(KIT_INIT), partial)
    os.replace(partial, run_dir / ".spiceinit")
    return run_dir


DRAWN = ("dline", "stage")


def cell_text(name):
    """A block's netlist outside signoff: the extracted one for a drawn block, else its schematic."""
    if name in DRAWN:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.exists():
            raise SimulationError(f"{path} is missing: run make extract")
        return path.read_text()
    return (ROOT / "circuits" / f"{name}.sp").read_text()


def corner_files(run_dir, corner, cells=None):
    """Header and netlist for a corner: signoff's own inside a bench, else built here."""
    run_dir = Path(run_dir).resolve()
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    head = run_dir / "header.spice"
    head.write_text(header(corner))
    netlist = run_dir / "cells.spice"
    netlist.write_text("\n".join(cell_text(name) for name in (cells or [])))
    return head, netlist


CELLS = ["refrx", "gate", "div4", "dline", "tapbuf", "dac", "sampler", "interp", "outbuf"]


def run(deck, run_dir, name="deck", timeout=3600):
    """Run one deck in batch mode in run_dir and return its log; any failure raises."""
    run_dir = prepare(run_dir)
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=run_dir, env=env, capture_output=True, text=True, timeout=timeout,
    )
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode}, see {run_dir / (name + '.log')}")
    bad = FAILURES.search(log)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0)}' in {run_dir / (name + '.log')}")
    return log


def measures(log, names):
    """Read 'name = value' lines of ngspice's meas and print; a missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"measure {name} missing")
        found[name] = float(match.group(1))
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file (time, value pairs) as one time column and values."""
    import numpy as np

    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimulationError(f"{path}: no data")

    # ngspice writes a breakpoint twice; the later row is kept, and a step back in time still fails
    repeated = np.nonzero(np.diff(data[:, 0]) == 0)[0]
    data = np.delete(data, repeated, axis=0)
    time = data[:, 0]
    values = data[:, 1::2]
    return time, values
