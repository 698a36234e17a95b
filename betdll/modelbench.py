"""Model bench: the z-domain model's lock and wander figures on the corner's committed parameters, held to a short measurement of its own."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

from betdll import blocks, linebench, measure, model, params, spice
from betdll.corners import ROOT, corners

CELLS = ["refrx", "gate", "div4", "dline", "stage", "tapbuf", "dac", "sampler"]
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

# band: holds of the line bench's band run replayed, codes 16 then 0
POINTS = {0: 2, 3: 1}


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


# short measurement of the model bench's own

def replay_schedule(band):
    """The line bench's band run of a band: its schedule, the update at which each hold ends, and the held codes."""
    if band not in linebench.BANDS:
        raise linebench.LineBenchError(f"band {band} is not one of {linebench.BANDS}")
    before = (0, model.CODE_MAX) if band == 0 else (band - 1, linebench.SEARCH_CODE)
    schedule = [(0, *before), (linebench.FIRST_UPDATES, band, linebench.SEARCH_CODE)]
    ends = [linebench.FIRST_UPDATES + linebench.LINE_HOLD_UPDATES]
    for code, updates in linebench.LINE_SEGMENTS:
        schedule.append((ends[-1], band, code))
        ends.append(ends[-1] + updates)
    codes = (linebench.SEARCH_CODE,) + tuple(code for code, _ in linebench.LINE_SEGMENTS)
    return schedule, ends, codes


def line_points(run_dir, head, netlist, vdd, band, holds):
    """Delay, taps and clock skew of one band at the codes of the first holds of its band run, replayed.

    The replay runs the band run's deck and stops two periods after the last hold, which every
    edge of its window has then left. Both the later code changes and an earlier stop would move
    the points by a picosecond or so: the sources' breakpoints set the time steps, and a chain
    that runs off the record drops its edge from the window.
    """
    schedule, ends, codes = replay_schedule(band)
    if not 1 <= holds <= len(codes):
        raise linebench.LineBenchError(f"{holds} holds: the band run has 1 to {len(codes)}")
    period = linebench.PERIOD
    update = linebench.UPDATE_PERIODS * period
    stop = 0.2e-9 + min(ends[holds - 1] * update + 2 * period, ends[-1] * update + period / 2)
    name = f"points_b{band}"
    deck = linebench.line_deck(head, netlist, vdd, period, schedule, stop, f"{name}.txt")
    t, values = linebench.simulate(deck, run_dir, name)
    return point_rows(t, values, vdd, ends[:holds], codes[:holds])


def point_rows(t, values, vdd, ends, codes):
    period = linebench.PERIOD
    update = linebench.UPDATE_PERIODS * period
    window = linebench.AVERAGE_CYCLES * period
    rises = linebench.rises_of(t, values, vdd)
    tap0, taps = linebench.edge_chains(rises[:linebench.TAPS], period / 2)
    rows = {}
    for code, end in zip(codes, ends):
        finish = 0.2e-9 + end * update
        rows[code] = linebench.window_mean(tap0, taps, finish - window, finish, linebench.AVERAGE_CYCLES - 1)
    order = sorted(rows)
    return {
        "codes": np.array(order),
        "delay": np.array([rows[code][-1] for code in order]),
        "taps": np.array([rows[code] for code in order]),
        "clock_skew": linebench.skew(rises),
    }


def measure_points(run_dir, head, netlist, vdd):
    """The sampler's sign, a few line points and the divider, one ngspice run after another."""
    sign = blocks.measured_sign(run_dir / "sampler", head, netlist, vdd)
    line = {band: line_points(run_dir / "line", head, netlist, vdd, band, holds) for band, holds in POINTS.items()}
    timing = divider(run_dir / "divider", head, netlist, vdd)
    return {"line": line, "divider": timing, "detector": {"sign": sign}}


def run_params(reference, measured):
    """The file's model parameters with this run's whole numbers: the detector's sign, the divider's ratio and latency.

    No drift row holds a whole number, so the model takes them from this run, and a sampler that
    reads the wrong way moves the lock sweep.
    """
    try:
        data = dict(reference, detector=dict(reference["detector"], sign=measured["detector"]["sign"]),
                    divider=dict(reference["divider"], div_ratio=measured["divider"]["div_ratio"],
                                 latency=measured["divider"]["latency"]))
    except (KeyError, TypeError) as error:
        raise params.ParamsError(f"model parameters: no {error}") from None
    return params.model_params(data)


def point_figures(measured):
    figures = {}
    for band, row in measured["line"].items():
        for code, delay in zip(row["codes"], row["delay"]):
            figures[f"d_b{band}_c{code}_ns"] = delay * 1e9
    figures["div_ratio"] = measured["divider"]["div_ratio"]
    figures["latency_updates"] = measured["divider"]["latency"]
    figures["duty_error_ps"] = measured["divider"]["duty_error"] * 1e12
    figures["detector_sign"] = measured["detector"]["sign"]
    return figures


def measured_text(measured):
    points = "; ".join(f"band {band} code{'s' if len(row['codes']) > 1 else ''} "
                       + " and ".join(str(code) for code in row["codes"])
                       for band, row in measured["line"].items())
    return (f"this run measured the line at {points} (the line bench's band runs replayed to those holds), "
            f"the receiver and divider, and the sampler's sign in four tests")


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


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[corner]["vdd"]))
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner).resolve()
    try:
        # a stale file is run all the same: the drift rows show what changed, and a patched copy
        # still reaches the rows that it must fail
        reference = params.load(corner, fresh=False)
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, corner, CELLS)
        measured = measure_points(run_dir, head, netlist, vdd)
        drift = blocks.drift_lines(corner, measured, reference)
        found = run_params(reference, measured)
        results, notes = model_figures(found)
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"# model at {corner} on {params.shown(params.path_for(corner))}, with the detector's sign and the "
          f"divider's ratio and latency of this run")
    if measured["detector"]["sign"] != reference["detector"]["sign"]:
        print(f"# the sampler reads the wrong way: the model runs on sign {measured['detector']['sign']}")
    print(f"# from the file: detector offset {found.offset * 1e12:.2f} ps, hysteresis {found.hysteresis * 1e12:.2f} ps, "
          f"receiver duty error {found.duty_error * 1e12:.2f} ps, settling tau {found.settle_tau * 1e9:.2f} ns; "
          f"sampler noise {found.sampler_noise * 1e12:g} ps rms and reference jitter "
          f"{found.reference_jitter * 1e12:g} ps rms are estimates")
    for note in notes:
        print(f"# {note}")
    for name, value in {**results, **point_figures(measured)}.items():
        print(f"{name} = {value:.6g}")
    print(f"# {measured_text(measured)}")
    print("\n".join(drift))
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
