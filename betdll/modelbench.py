"""Model bench: the corner's blocks against their committed parameters, then the z-domain model's lock and wander figures."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

from betdll import measure, model, params, spice
from betdll.corners import ROOT, corners

CELLS = ["refrx", "gate", "div4", "dline", "stage", "tapbuf", "dac", "sampler"]
LINE_PERIOD = 1 / 400e6
DIVIDER_PERIOD = 1 / 400e6
DIVIDER_CYCLES = 40
DIVIDER_SKIP = 12
DIVIDER_STEPS = 100
EDGE = 80e-12

LOCK_LIMIT = 25e-6
LOCK_TIME_RUN = 40e-6
LOCK_TIME_FREQUENCY = 300e6
SWEEP = tuple(range(300, 531, 10)) + (533,)
WANDER_FREQUENCIES = (300e6, 400e6, 533e6)
WANDER_CYCLES = 100_000
SEED = 1


class DividerError(ValueError):
    pass


def divider_deck(head, netlist, vdd, period=DIVIDER_PERIOD, cycles=DIVIDER_CYCLES):
    high = period / 2 - EDGE
    step = period / DIVIDER_STEPS
    reset = 2.3 * period
    pins = [f"code{bit}" for bit in range(7, -1, -1)]
    codes = "\n".join(f"v_{pin} {pin}_src 0 {vdd}\nr_{pin} {pin}_src {pin} 100" for pin in pins)
    return f"""receiver and divider: reference edges between updates
.include {head}
.include {netlist}

vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n

vref_src ref_src 0 pulse(0 {vdd} 0.2n {EDGE:.6g} {EDGE:.6g} {high:.6g} {period:.6g})
rref ref_src ref_in 100
vrst rst_src 0 pwl(0 0 {reset:.6g} 0 {reset + EDGE:.6g} {vdd})
rrst rst_src rst_n 100
{codes}

* the front of the top: div4 counts tap0's falling edges and en4 gates tapb0 into clks
xrx vdd 0 ref_in ref refrx
xgate_line vdd 0 ref vdd line_in gate
xtie_clk clk_in vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xline vdd 0 line_in clk_in {' '.join(f'tap{index}' for index in range(9))} clk_rep ibias 0 0 dline
xdac vdd 0 {' '.join(pins)} clk_upd ibias dac
xtb0 vdd 0 tap0 tapb0 tapbuf
xti0 vdd 0 tap0 tapi0 tapbuf
xtk0 vdd 0 tap0 tapk0 tapbuf
xdiv vdd 0 tapk0 rst_n en4 clk_upd div4
xgate_clk vdd 0 tapb0 en4 clks gate
xcs clks 0 cparasitic c=40f ; about the eight sampler clock pins and their wire

.option method=trap
.save v(ref_in) v(ref) v(clks) v(clk_upd)
.control
set num_threads=1
tran {step:.4g} {cycles * period:.6g} 0 {step:.4g}
wrdata divider.txt v(ref_in) v(ref) v(clks) v(clk_upd)
.endc
.end
"""


def divider_figures(ref_rises, ref_falls, sampled, update_rises, update_falls, period):
    """Reference cycles per update, receiver duty error and loop latency from edge lists.

    sampled marks the receiver rises that pass while en4 is high. The latency counts updates from
    a sampled edge to the first sample whose tap8 edge, launched one period before it, starts after
    the DAC has retimed the new code on the falling edge of clk_upd.
    """
    ref = measure._times("ref_rises", ref_rises, 3)
    falls = measure._times("ref_falls", ref_falls, 3)
    updates = measure._times("update_rises", update_rises, 3)
    update_falls = measure._times("update_falls", update_falls, 2)
    period = measure._positive("period", period)
    sampled = np.asarray(sampled, dtype=bool)
    if sampled.shape != ref.shape:
        raise DividerError(f"sampled marks {sampled.shape}, rises {ref.shape}")

    counts = [int(np.count_nonzero((ref >= start) & (ref < stop))) for start, stop in zip(updates, updates[1:])]
    if len(set(counts)) != 1 or counts[0] < 1:
        raise DividerError(f"reference cycles per update vary or are missing: {counts}")
    ratio = counts[0]

    partner = np.searchsorted(falls, ref, side="right")
    paired = partner < falls.size
    duty_error = float(np.mean(falls[partner[paired]] - ref[paired])) - period / 2

    latencies = []
    for edge in ref[sampled]:
        register = updates[updates > edge]
        if register.size == 0:
            continue
        retime = update_falls[update_falls > register[0]]
        if retime.size == 0:
            continue
        later = 1
        while edge + (later * ratio - 1) * period < retime[0]:
            later += 1
        latencies.append(later)
    if not latencies or len(set(latencies)) != 1:
        raise DividerError(f"latency unclear: {latencies}")
    return {"div_ratio": ratio, "duty_error": duty_error, "latency": latencies[0]}


def divider(run_dir, head, netlist, vdd, period=DIVIDER_PERIOD):
    run_dir = spice.prepare(run_dir)
    spice.run(divider_deck(head, netlist, vdd, period), run_dir, "divider")
    t, values = spice.read_wrdata(run_dir / "divider.txt")
    if values.shape[1] != 4:
        raise DividerError(f"divider run: {values.shape[1]} probes, expected 4")
    skip = DIVIDER_SKIP * period
    keep = t >= skip
    t, values = t[keep], values[keep]
    ref = measure.crossings(t, values[:, 1], vdd / 2, "rise")
    ref_falls = measure.crossings(t, values[:, 1], vdd / 2, "fall")
    clocks = measure.crossings(t, values[:, 2], vdd / 2, "rise")
    # a sampled edge is a reference rise that a clks rise follows within the period
    after = np.searchsorted(clocks, ref, side="left")
    sampled = (after < clocks.size) & (clocks[np.minimum(after, clocks.size - 1)] - ref < period)
    update_rises = measure.crossings(t, values[:, 3], vdd / 2, "rise")
    update_falls = measure.crossings(t, values[:, 3], vdd / 2, "fall")
    return divider_figures(ref, ref_falls, sampled, update_rises, update_falls, period)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def measure_blocks(run_dir, head, netlist, vdd):
    """Line table, settling, detector and divider of the corner, one ngspice run after another."""
    from betdll import linebench, samplerbench

    detector = samplerbench.detector(run_dir / "sampler", head, netlist, vdd, samplerbench.RESOLUTION)
    line_table = {band: linebench.characterise(run_dir / "line", head, netlist, vdd, LINE_PERIOD, band)
                  for band in linebench.BANDS}
    settle = linebench.settle_updates(run_dir / "settle", head, netlist, vdd)
    timing = divider(run_dir / "divider", head, netlist, vdd)
    return line_table, settle, detector, timing


def corner_params(blocks):
    """Model parameters of one corner from its block simulations, and the measured figures."""
    line_table, settle, detector, timing = blocks
    found = model.params_for_corner(line_table, detector, timing["div_ratio"], settle,
                                    duty_error=timing["duty_error"], latency=timing["latency"])
    return found, parameter_figures(found, line_table, settle, detector, timing)


# drift from the committed parameter file

def drift_codes(line_table, reference):
    """Largest |D - D_file| over the measured bands and codes, in code steps of the file's own table.

    The step at a code is the slope of the file's interpolated delay there, so a drift reads the
    same in the steep low codes as in the flat high ones.
    """
    line = model.Line(reference)
    worst = None
    for band, row in line_table.items():
        if band not in range(model.BANDS):
            raise model.ModelError(f"band {band} is not one of 0 to {model.BANDS - 1}")
        codes = np.asarray(row["codes"])
        delay = np.asarray(row["delay"], dtype=float)
        if codes.ndim != 1 or codes.shape != delay.shape or codes.size == 0:
            raise model.ModelError(f"band {band}: codes {codes.shape} and delays {delay.shape} do not pair")
        file_delay = line.bands[band].delay
        slope = np.abs(np.gradient(file_delay))
        for code, value in zip(codes, delay):
            if code != int(code) or not 0 <= code <= model.CODE_MAX:
                raise model.ModelError(f"band {band}: code {code} is not a DAC code")
            if not np.isfinite(value) or slope[int(code)] <= 0:
                raise model.ModelError(f"band {band} code {code}: delay {value} or a flat file table")
            drift = abs(value - file_delay[int(code)]) / slope[int(code)]
            worst = drift if worst is None else max(worst, drift)
    if worst is None:
        raise model.ModelError("no measured band to compare")
    return float(worst)


def timing_parameters(line_table, detector, timing):
    """Every timing parameter of the model by name: detector, duty error, and each band's skew and tap errors."""
    try:
        values = {
            "detector offset": model._number("offset", detector["offset"]),
            "detector hysteresis": model._number("hysteresis", detector["hysteresis"]),
            "receiver duty error": model._number("duty_error", timing["duty_error"]),
        }
        for band in range(model.BANDS):
            row = line_table[band]
            values[f"band {band} clock skew"] = model._number("clock_skew", row["clock_skew"])
            errors = model.Band(band, row).tap_errors
            for code in np.asarray(row["codes"], dtype=int):
                for tap in range(model.TAPS - 1):
                    values[f"band {band} code {code} tap{tap + 1} error"] = errors[code, tap]
    except KeyError as error:
        raise model.ModelError(f"timing parameters: no {error}") from None
    return values


def drift_ps(blocks, reference):
    """Largest difference of a timing parameter from the file, and its name."""
    line_table, _, detector, timing = blocks
    measured = timing_parameters(line_table, detector, timing)
    committed = timing_parameters(reference["line"], reference["detector"], reference["divider"])
    worst, name = None, None
    for key, value in measured.items():
        if key not in committed:
            raise model.ModelError(f"{key} is not in the parameter file")
        difference = abs(value - committed[key])
        if worst is None or difference > worst:
            worst, name = difference, key
    return worst, name


def drift_figures(blocks, reference):
    """params_drift_codes and params_drift_ps against the corner's file, and notes on whole-number parameters."""
    line_table, settle, detector, timing = blocks
    reference = dict(reference, line=params.line_table(reference))
    worst, name = drift_ps(blocks, reference)
    figures = {"params_drift_codes": drift_codes(line_table, reference["line"]), "params_drift_ps": worst * 1e12}
    notes = [f"largest timing drift from the parameter file: {name}" if worst > 0
             else "no timing parameter differs from the parameter file"]
    counts = {"settle_updates": (settle, reference["settle_updates"]),
              "div_ratio": (timing["div_ratio"], reference["divider"]["div_ratio"]),
              "latency": (timing["latency"], reference["divider"]["latency"]),
              "detector sign": (detector["sign"], reference["detector"]["sign"])}
    for key, (value, committed) in counts.items():
        if value != committed:
            notes.append(f"{key} {value:g} against {committed:g} in the parameter file")
    return figures, notes


def model_figures(params):
    """Lock time at 300 MHz, the lock sweep and the strobe wander, all from the model."""
    figures = {}
    notes = []

    first, _ = model.lock_time(params, 1 / LOCK_TIME_FREQUENCY, LOCK_TIME_RUN, SEED)
    if first is None:
        notes.append(f"no lock within 25 ps at k = 5 in a {LOCK_TIME_RUN * 1e6:g} us run at 300 MHz")
    else:
        figures["lock_time_us"] = first * 1e6

    # the sweep asks for the controller's lock alone, and its static error is printed beside it
    failed = []
    errors = []
    for frequency in SWEEP:
        time, trace = model.lock_time(params, 1 / (frequency * 1e6), LOCK_LIMIT, SEED, tolerance=None)
        if time is None or time > LOCK_LIMIT:
            failed.append(frequency)
        else:
            errors.append(abs(np.mean(trace.error[-model.HOLD_UPDATES:])))
    figures["lock_failures"] = len(failed)
    figures["lock_sweep_points"] = len(SWEEP)
    if errors:
        figures["sweep_static_error_ps"] = max(errors) * 1e12
    if failed:
        notes.append("no lock within 25 us at " + ", ".join(f"{frequency} MHz" for frequency in failed))

    wanders = {}
    for frequency in WANDER_FREQUENCIES:
        try:
            wanders[frequency] = model.wander(params, 1 / frequency, WANDER_CYCLES, SEED)
        except model.ModelError as error:
            notes.append(f"wander not measured: {error}")
    for frequency, value in wanders.items():
        figures[f"wander_{frequency / 1e6:.0f}_ps"] = value * 1e12
    if len(wanders) == len(WANDER_FREQUENCIES):
        figures["wander_ps"] = max(wanders.values()) * 1e12
    return figures, notes


def parameter_figures(params, line_table, settle, detector, timing):
    figures = {
        "detector_offset_ps": detector["offset"] * 1e12,
        "detector_hysteresis_ps": detector["hysteresis"] * 1e12,
        "detector_sign": detector["sign"],
        "div_ratio": timing["div_ratio"],
        "latency_updates": timing["latency"],
        "duty_error_ps": timing["duty_error"] * 1e12,
        "settle_updates": settle,
        "settle_tau_ns": params.settle_tau * 1e9,
        "clock_skew_ps": float(np.mean([row["clock_skew"] for row in line_table.values()])) * 1e12,
    }
    line = model.Line(line_table)
    for band in range(model.BANDS):
        for code in (0, 16, 255):
            figures[f"d_b{band}_c{code}_ns"] = line.delay(band, code) * 1e9
    return figures


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[corner]["vdd"]))
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner).resolve()
    try:
        # a stale file is compared all the same: the drift rows then show what changed, and a
        # patched copy still runs to the rows that it must fail
        reference = params.load(corner, fresh=False)
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, corner, CELLS)
        blocks = measure_blocks(run_dir, head, netlist, vdd)
        drift, drift_notes = drift_figures(blocks, reference)
        found, figures = corner_params(blocks)
        results, notes = model_figures(found)
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"# model at {corner}: parameters from this run's block simulations; sampler noise "
          f"{found.sampler_noise * 1e12:g} ps rms and reference jitter {found.reference_jitter * 1e12:g} ps rms "
          f"are estimates")
    print(f"# drift against {params.shown(params.path_for(corner))}")
    if params.is_stale(reference):
        print("# the parameter file was made from other sources than this tree's: run make params")
    for note in drift_notes + notes:
        print(f"# {note}")
    for name, value in {**figures, **results, **drift}.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
