"""Settling run on behavioural line, divider and sampler, fitted to the transistor line at the corner."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from betdll import loopbench, measure, spice
from betdll.corners import ROOT, corners

MODEL = ROOT / "benches" / "behavioural" / "line_model.sv"


def write_table(path, band, fitted):
    """1024 delays in fs by {band, code}; only the band in use is filled from the fit, the rest repeat it."""
    rows = []
    for b in range(4):
        rows += [f"{int(round(d * 1e15)):08x}" for d in fitted]
    Path(path).write_text("\n".join(rows) + "\n")


def deck(vdd, period, cycles):
    high = period / 2 - 80e-12
    return f"""behavioural loop
vref_src ref_src 0 pulse(0 {vdd} 1n 80p 80p {high:.6g} {period:.6g})
rref ref_src ref_in 100
cref ref_in 0 5f
a_sense [ref_in] [ref_d] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
a_model [ref_d] [locked_d] model
.model model d_cosim simulation="ivlng" sim_args=["behavioural.vvp"] delay=1p
a_out [locked_d] [locked] out
.model out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rlocked locked 0 100k
.option method=trap
.control
set num_threads=1
tran {period / 1000:.4g} {cycles * period:.6g} 0 {period / 1000:.4g}
.endc
.end
"""


def run(corner, run_dir, cycles=loopbench.CYCLES):
    vdd = corners()[corner]["vdd"]
    period = 1 / loopbench.FREQUENCY
    run_dir = spice.prepare(run_dir)
    head, netlist = spice.corner_files(run_dir, corner, loopbench.CELLS)
    band, code, table, _ = loopbench.preset(run_dir, head, netlist, vdd, period)
    write_table(run_dir / "delay_table.mem", band, loopbench.fit_delay(table, np.arange(256)))
    command = ["iverilog", "-g2012", "-o", str(run_dir / "behavioural.vvp"), "-s", "betdll_behavioural",
               f"-Pbetdll_behavioural.PRESET_BAND={band}", f"-Pbetdll_behavioural.PRESET_CODE={code}",
               str(MODEL), *map(str, loopbench.RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stdout + result.stderr)
    spice.run(deck(vdd, period, cycles), run_dir, "behavioural")
    updates = loopbench.read_updates(run_dir / "updates.txt")
    edges = np.loadtxt(run_dir / "edges.txt")
    if edges.ndim != 2 or len(edges) < 2 * loopbench.WINDOW:
        raise spice.SimulationError("behavioural line wrote too few edges")
    tap0 = edges[edges[:, 0] == 0, 1] * 1e-12
    tap8 = edges[edges[:, 0] == 8, 1] * 1e-12
    errors = measure.phase_errors(tap0, tap8, period)
    gear = updates[:, 3]
    shifted = np.nonzero(gear == 5)[0]
    out = {
        "preset_band": band,
        "preset_code": code,
        "locked": int(len(shifted) > 0 and np.all(gear[shifted[0]:] == 5)),
        "lock_time_ns": updates[shifted[0], 0] * 1e9 if len(shifted) else float("nan"),
        "static_phase_error_ps": measure.static_phase_error(errors, loopbench.WINDOW) * 1e12,
        "settle_cycles": measure.settle_cycles(errors, 10e-12, loopbench.WINDOW),
    }
    return out, (tap0, errors, updates)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    args = parser.parse_args()
    run_dir = Path(args.dir or ROOT / "build" / "behavioural" / args.corner)
    try:
        out, _ = run(args.corner, run_dir)
    except (spice.SimulationError, ValueError, spice.LineOutOfRange) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
