"""Settling run on behavioural line, divider and sampler, fitted to the block benches at the corner."""
import subprocess
from pathlib import Path

import numpy as np

from betdll import measure, spice
from betdll.corners import ROOT

MODEL = ROOT / "benches" / "behavioural" / "line_model.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WINDOW = 256


def write_table(path, band, delays):
    """1024 delays in fs by {band, code}; only the band in use is filled, the rest repeat it."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (256,) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise spice.SimulationError("behavioural line: the delay table needs 256 positive delays")
    rows = []
    for _ in range(4):
        rows += [f"{int(round(d * 1e15)):08x}" for d in delays]
    Path(path).write_text("\n".join(rows) + "\n")


def deck(vdd, period, cycles):
    from betdll.loopbench import COSIM_DELAY_STEPS, check_cosim_delay

    high = period / 2 - 80e-12
    step = period / 1000
    text = f"""behavioural loop
vref_src ref_src 0 pulse(0 {vdd} 1n 80p 80p {high:.6g} {period:.6g})
rref ref_src ref_in 100
cref ref_in 0 5f
a_sense [ref_in] [ref_d] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
a_model [ref_d] [locked_d] model
.model model d_cosim simulation="ivlng" sim_args=["behavioural.vvp"] delay={COSIM_DELAY_STEPS * step:.4g}
a_out [locked_d] [locked] out
.model out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rlocked locked 0 100k
.option method=trap
.control
set num_threads=1
tran {step:.4g} {cycles * period:.6g} 0 {step:.4g}
.endc
.end
"""
    check_cosim_delay(text)
    return text


def parameters(band, code, blocks):
    """Compile-time parameters of the behavioural line from the block benches of the corner."""
    entry = blocks["table"][band]
    detector = blocks["detector"]
    after_high = detector.get("after_one", detector["offset"] - detector["hysteresis"] / 2)
    after_low = detector.get("after_zero", detector["offset"] + detector["hysteresis"] / 2)
    sign = int(detector["sign"])
    if sign not in (1, -1):
        raise spice.SimulationError(f"sampler bench gave sign {detector['sign']!r}")
    return {
        "PRESET_BAND": band,
        "PRESET_CODE": code,
        "SKEW_PS": f"{entry['clock_skew'] * 1e12:.3f}",
        "POINT_AFTER_HIGH_PS": f"{after_high * 1e12:.3f}",
        "POINT_AFTER_LOW_PS": f"{after_low * 1e12:.3f}",
        "SIGN": sign,
        "DAC_SETTLE_PS": f"{blocks['dac_settle'] * 1e12:.1f}",
    }


def run(run_dir, vdd, period, band, code, delays, blocks, cycles):
    """Behavioural line with the real controller from (band, code); returns the run's record."""
    run_dir = spice.prepare(run_dir)
    write_table(run_dir / "delay_table.mem", band, delays)
    command = ["iverilog", "-g2012", "-o", str(run_dir / "behavioural.vvp"), "-s", "betdll_behavioural"]
    command += [f"-Pbetdll_behavioural.{name}={value}" for name, value in parameters(band, code, blocks).items()]
    command += [str(MODEL), *map(str, RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stdout + result.stderr)
    spice.run(deck(vdd, period, cycles), run_dir, "behavioural")

    from betdll.loopbench import read_updates
    updates = read_updates(run_dir / "updates.txt")
    edges = np.loadtxt(run_dir / "edges.txt")
    if edges.ndim != 2 or len(edges) < 2 * WINDOW:
        raise spice.SimulationError("behavioural line wrote too few edges")
    tap0 = edges[edges[:, 0] == 0, 1] * 1e-12
    tap8 = edges[edges[:, 0] == 8, 1] * 1e-12
    errors = measure.phase_errors(tap0, tap8, period)
    try:
        settle = measure.settle_cycles(errors, 10e-12, WINDOW)
    except measure.MeasureError:
        settle = float("nan")
    out = {
        "update_times": updates[:, 0],
        "gears": updates[:, 3],
        "lols": updates[:, 5],
        "stop": cycles * period,
        "static_phase_error_ps": measure.static_phase_error(errors, WINDOW) * 1e12,
        "settle_cycles": settle,
    }
    return out, (tap0, errors, updates)
