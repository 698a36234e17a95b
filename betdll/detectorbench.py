"""Static zero of the phase detector in the top's wiring, one mismatch sample a run: python3 -m betdll.detectorbench."""
import argparse
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from betdll import measure, oplog, params, spice
from betdll.corners import ROOT, corners

CELLS = ["refrx", "gate", "div4", "dline", "tapbuf", "dac", "sampler"]
TOP = ROOT / "circuits" / "betdll.sp"
# the strobe and clkout outputs hang on the tapi and tapk buffers only, and nothing that the
# detector compares passes through them
LEFT_OUT = ("interp", "selret", "outbuf")
NEEDED = ("xrx", "xgate_line", "xgate_clk", "xgate8", "xdiv", "xtie_clk", "xline", "xdac", "xtb0", "xtb8",
          "xti0", "xti8", "xtk0", "xtk8", "xs8", "xrref_top", "xrref_bot")
PROBES = ["ref", "tap0", "tap8", "tapb0", "tapb8", "clks", "tapg8", "q8"]
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
# both compared edges pass the line gate and the replica stage xrl, so neither adds to the zero
GROUPS = {
    "tapbuf": ("xtb0", "xtb8"),
    "gate": ("xgate_clk", "xgate8"),
    "sampler": ("xs8",),
}

FREQUENCY = 400e6
PERIOD = 1 / FREQUENCY
SEARCH_CODE = 16
START = 0.5e-9
EDGE = 80e-12
RESET = 2.3 * PERIOD
DIVIDE = 4
# at tt the zero from steps of 12.5, 25 and 40 ps agreed within the 12.5 ps run's bracket of 0.65 ps
MAX_STEP = 25e-12
SETTLE_EVENTS = 2
# q8 is read 2 ns after clks, once the clock's high phase has ended and the latch holds what the
# controller will see: near the flip q8 moved as late as 1.2 ns after clks at tt, later at slow.
# the reference is retimed at the stop after the next edge, in its low phase, so the tested
# interval and the two before it come at the new period
STOP_AFTER = 0.56 * PERIOD
READ_AFTER = 2e-9
PERIOD_BOUND = 0.2 * PERIOD
# decision point at the sampler's pins found at tt without mismatch; it only sets where the search starts
PINS_GUESS = 3.4e-12
DRIFT_FOLLOW = 0.6
SEARCH_STEP = 1.5e-12
RESOLUTION = 1.5e-12
# a sample at slow needed 11 tests for a zero of 57 ps
MAX_TESTS = 16
TIMEOUT = 1800
MARKER = "detector-bench-mark"


class DetectorBenchError(RuntimeError):
    pass


# the top's own netlist

def cards(text):
    """Cards of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DetectorBenchError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: [(instance, cell, nodes)]} for every subcircuit of a netlist."""
    found, current = {}, None
    for line in cards(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            found[current].append((keyword, cell, [word.lower() for word in words[1:] if "=" not in word][:-1]))
    return found


def top_instances(text):
    """Instance cards of the betdll subcircuit, vss tied to ground, without the cells of LEFT_OUT."""
    body, inside, found = [], False, False
    for line in cards(text):
        words = line.lower().split()
        if words[:2] == [".subckt", "betdll"]:
            inside, found = True, True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not found or inside:
        raise DetectorBenchError("no whole betdll subcircuit in the top's netlist")
    kept, names = [], set()
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise DetectorBenchError(f"unexpected card in the top: {line!r}")
        cell = [word for word in words[1:] if "=" not in word][-1]
        if cell in LEFT_OUT:
            continue
        names.add(words[0].lower())
        kept.append(" ".join("0" if word == "vss" else word for word in words))
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise DetectorBenchError(f"the top lacks {', '.join(missing)}")
    return kept


def devices(netlist_text, top_text, instance):
    """ngspice paths of the transistors under one instance of the top, e.g. @n.xs8.xtd.nsg13_lv_nmos."""
    cells = subcircuits(netlist_text)
    top = {name: cell for name, cell, _ in subcircuits(top_text).get("betdll", [])}
    if instance not in top:
        raise DetectorBenchError(f"the top has no instance {instance}")
    paths = []

    def walk(path, cell):
        if cell in TRANSISTORS:
            paths.append((path, cell))
            return
        if cell not in cells:
            return
        for name, inner, _ in cells[cell]:
            walk(f"{path}.{name}", inner)

    walk(instance, top[instance])
    return [f"@n.{path}.n{cell}" for path, cell in paths]


# stimulus

def band_delays(table, band):
    """A band's delay at every code 0 to 255 from its table."""
    try:
        entry = table[band]
        codes = np.asarray(entry["codes"], dtype=float)
        delays = np.asarray(entry["delay"], dtype=float)
    except (KeyError, TypeError):
        raise DetectorBenchError(f"line table has no band {band}") from None
    if codes.ndim != 1 or codes.size < 2 or codes.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise DetectorBenchError(f"band {band}: codes and delays do not pair")
    order = np.argsort(codes)
    return np.interp(np.arange(256), codes[order], delays[order])


def code_for(table, period=PERIOD, band=0):
    """The code whose delay in the band's table is closest to the period, and that delay."""
    every = band_delays(table, band)
    if not every.min() <= period <= every.max():
        raise DetectorBenchError(f"band {band} does not reach {period * 1e9:.3f} ns")
    code = int(np.argmin(np.abs(every - period)))
    return code, float(every[code])


def lock_band(table, period=PERIOD):
    """Band, code and delay where the loop locks: the first band whose delay at code 16 exceeds the period, as band search picks it."""
    if not isinstance(table, dict) or not table:
        raise DetectorBenchError("line table has no band")
    for band in sorted(table):
        if band_delays(table, band)[SEARCH_CODE] > period:
            return (band, *code_for(table, period, band))
    raise DetectorBenchError(f"no band is longer than {period * 1e9:.3f} ns at code {SEARCH_CODE}")


def static_inputs(vdd, code, band):
    lines = []
    for bit in range(7, -1, -1):
        lines.append(f"v_code{bit} code{bit}_src 0 {vdd * ((code >> bit) & 1)}")
        lines.append(f"r_code{bit} code{bit}_src code{bit} 100")
    for bit in (1, 0):
        lines.append(f"v_band{bit} band{bit}_src 0 {vdd * ((band >> bit) & 1)}")
        lines.append(f"r_band{bit} band{bit}_src band{bit} 100")
    return "\n".join(lines)


def picoseconds(value):
    return f"{value * 1e12:.4f}p"


def pulse(vdd, first, period):
    return f"0 {vdd} {picoseconds(first)} {picoseconds(EDGE)} {picoseconds(EDGE)} {picoseconds(PERIOD / 2 - EDGE)} {picoseconds(period)}"


def deck(head, netlist, top, vdd, code, band):
    return f"""detector zero in the top's wiring
.include {head}
.include {netlist}

vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n

* bench inputs through the source impedance
vref_src ref_src 0 pulse({pulse(vdd, START, PERIOD)})
rref ref_src ref_in 100
vrst rst_src 0 pwl(0 0 {picoseconds(RESET)} 0 {picoseconds(RESET + EDGE)} {vdd})
rrst rst_src rst_n 100
{static_inputs(vdd, code, band)}

* the top without its strobe and clkout outputs
{chr(10).join(top)}

.option method=trap
.save {' '.join(f'v({node})' for node in PROBES)}
.control
set num_threads=1
.endc
.end
"""


# ngspice session

# a stop prints the last error left by the operating point's gmin stepping, so a line of
# doAnalyses passes only beside the stop's own report, and the time reached is checked
PAUSE = re.compile(r"^(doAnalyses: .*|(tran )?simulation interrupted)\s*$", re.MULTILINE)


def checked_output(joined, stops, name, log_name, text):
    """A command's output, which must show its stop when it runs to one, with no failure left after the
    singular-pivot warnings of a completed operating-point stepping are taken out; else it raises."""
    if stops:
        if "condition met: stop" not in joined or not re.search(r"simulation interrupted", joined):
            raise spice.SimulationError(f"{name}: {text!r} did not end at its stop, see {log_name}")
        joined = PAUSE.sub("", joined)
    bad = spice.FAILURES.search(oplog.stepping_cleared(joined))
    if bad:
        raise spice.SimulationError(f"{name}: '{bad.group(0)}' in {log_name}")
    return joined


class Session:
    """One ngspice in pipe mode: the transient stops after every sampled edge and resumes with the next period.

    A mismatch sample is drawn once, when the deck is read, so every event of the search sees the same devices.
    """

    def __init__(self, run_dir, name, text, timeout=TIMEOUT):
        self.run_dir = spice.prepare(run_dir)
        (self.run_dir / f"{name}.sp").write_text(text)
        self.log = open(self.run_dir / f"{name}.log", "w")
        self.name = name
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.run_dir, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        self.deadline = time.monotonic() + timeout
        self.count = 0
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text, stops=False):
        """Run one command and return its output; an ngspice error, an exit or the time-out raises."""
        self.count += 1
        marker = f"{MARKER}-{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SimulationError(f"{self.name}: ngspice ended before {text!r}") from None
        output = []
        while True:
            remaining = self.deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(remaining, 0.01))
            except queue.Empty:
                raise spice.SimulationError(f"{self.name}: time-out after {TIMEOUT} s in {text!r}") from None
            if line is None:
                raise spice.SimulationError(f"{self.name}: ngspice ended in {text!r}, see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        return checked_output("".join(output), stops, self.name, self.log.name, text)

    def run_to(self, moment, first=False, end=None):
        """Start or resume the transient and check that it halted at moment."""
        self.command(f"stop when time = {picoseconds(moment)}")
        self.command(f"tran 1p {picoseconds(end)} 0 {picoseconds(MAX_STEP)}" if first else "resume", stops=True)
        text = self.command("print time[length(time)-1]")
        match = re.search(r"=\s*(\S+)", text)
        if not match or abs(float(match.group(1)) - moment) > 1e-16:
            raise spice.SimulationError(f"{self.name}: the transient halted at {match.group(1) if match else 'no time'}, "
                                        f"not at {picoseconds(moment)}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()


# events

def _last_before(times, moment, limit, what):
    earlier = times[times < moment]
    if earlier.size == 0 or moment - earlier[-1] > limit:
        raise DetectorBenchError(f"no {what} rise within {limit * 1e12:.0f} ps before {moment * 1e9:.4f} ns")
    return float(earlier[-1])


def _first_after(times, moment, limit, what):
    later = times[times > moment]
    if later.size == 0 or later[0] - moment > limit:
        raise DetectorBenchError(f"no {what} rise within {limit * 1e12:.0f} ps after {moment * 1e9:.4f} ns")
    return float(later[0])


def event(rises, clock, period=PERIOD):
    """Edges and figures of the decision that the sampler takes on one clks rise.

    The clock edge comes from reference edge j through tap0, tapb0 and the en4 gate, and the tap
    edge that it meets from reference edge j - 1 through tap0, tap8, tapb8 and the always-on gate.
    e = D - I, with D from tap0 to tap8 of edge j - 1 and I the interval from edge j - 1 to edge j,
    is the error that the loop would see at period I. The zero is the sampler's offset at its pins
    plus the buffer and gate skews and the drift of tap0's lag between the two edges.
    """
    tapb0 = _last_before(rises["tapb0"], clock, period / 2, "tapb0")
    tap0 = _last_before(rises["tap0"], tapb0, period / 2, "tap0")
    ref = _last_before(rises["ref"], tap0, period / 2, "ref")
    launch = _last_before(rises["ref"], ref, 1.5 * period, "earlier ref")
    first = _first_after(rises["tap0"], launch, period / 2, "tap0")
    if first >= tap0:
        raise DetectorBenchError(f"tap0 of the launching edge at {first * 1e9:.4f} ns is the clock's own")
    tap8 = _first_after(rises["tap8"], first + period / 2, period, "tap8")
    tapb8 = _first_after(rises["tapb8"], tap8, period / 2, "tapb8")
    tapg8 = _first_after(rises["tapg8"], tapb8, period / 2, "tapg8")
    pins = tapg8 - clock
    if abs(pins) > period / 4:
        raise DetectorBenchError(f"tapg8 {pins * 1e12:.1f} ps from clks: not the edge that the loop compares")
    delay, interval = tap8 - first, ref - launch
    return {
        "clock": clock, "ref": ref,
        "delay": delay, "interval": interval, "error": delay - interval,
        "pins": pins,
        "drift": (tap0 - ref) - (first - launch),
        "buffer_skew": (tapb0 - tap0) - (tapb8 - tap8),
        "gate_skew": (clock - tapb0) - (tapg8 - tapb8),
        "clks_skew": (clock - ref) - (first - launch),
    }


def decision(time_axis, q, clock, vdd):
    """The sampler's output READ_AFTER its clock edge, 1 when the tap was read as risen."""
    read = clock + READ_AFTER
    if read > time_axis[-1]:
        raise DetectorBenchError(f"q8 not yet readable at {read * 1e9:.4f} ns")
    level = float(np.interp(read, time_axis, q))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise DetectorBenchError(f"q8 at {level:.3f} V is unresolved at {read * 1e9:.4f} ns")
    return int(level > vdd / 2)


def events(time_axis, values, vdd, period=PERIOD):
    """Every decision in a record of PROBES, oldest first, with the decision before it (None for the first)."""
    if values.ndim != 2 or values.shape[1] != len(PROBES):
        raise DetectorBenchError(f"record has {values.shape[1] if values.ndim == 2 else 0} probes, expected {len(PROBES)}")
    rises = {}
    for index, name in enumerate(PROBES[:-1]):
        # a node that has not yet crossed mid-rail has no rises; an event that needs one fails in event()
        if values[:, index].max() > vdd / 2 > values[:, index].min():
            rises[name] = measure.crossings(time_axis, values[:, index], vdd / 2, "rise")
        else:
            rises[name] = np.array([])
    found, previous = [], None
    for clock in rises["clks"]:
        if clock + READ_AFTER > time_axis[-1]:
            break
        # a clks pulse that en4 cut or added shows as a rise less than DIVIDE - 1 periods after the last
        if found and clock - found[-1]["clock"] < (DIVIDE - 1) * period:
            raise DetectorBenchError(f"clks rose at {clock * 1e9:.4f} ns, "
                                     f"{(clock - found[-1]['clock']) * 1e12:.0f} ps after the sampled edge before it")
        entry = event(rises, clock, period)
        entry["decision"] = decision(time_axis, values[:, -1], clock, vdd)
        entry["previous"] = previous
        previous = entry["decision"]
        found.append(entry)
    return found


# search

def bracket(tests):
    """Largest error read as early (1) and smallest read as late (0); the decisions must change once."""
    ones = [test["error"] for test in tests if test["decision"] == 1]
    zeros = [test["error"] for test in tests if test["decision"] == 0]
    low = max(ones) if ones else None
    high = min(zeros) if zeros else None
    if low is not None and high is not None and low >= high:
        raise DetectorBenchError(f"decisions do not change once over the error: 1 at {low * 1e12:.2f} ps, "
                                 f"0 at {high * 1e12:.2f} ps")
    return low, high


def next_error(tests, guess, step=None, resolution=None):
    """Error to try next, or None once a 1 and a 0 lie within the resolution."""
    step = SEARCH_STEP if step is None else step
    resolution = RESOLUTION if resolution is None else resolution
    low, high = bracket(tests)
    if low is None and high is None:
        return guess
    if low is not None and high is not None:
        return None if high - low <= resolution else 0.5 * (low + high)
    # one side only: step away from it, doubling while the decision stays
    same = sum(1 for test in tests if (test["decision"] == 1) == (high is None))
    reach = step * 2 ** (same - 1)
    return low + reach if high is None else high - reach


def summary(tests):
    """The zero and its parts from the two tests that bracket the decision change."""
    low, high = bracket(tests)
    if low is None or high is None:
        raise DetectorBenchError("no decision change among the tests")
    below = next(test for test in tests if test["decision"] == 1 and test["error"] == low)
    above = next(test for test in tests if test["decision"] == 0 and test["error"] == high)

    def mean(name):
        return 0.5 * (below[name] + above[name])

    return {
        "zero": 0.5 * (low + high),
        "width": high - low,
        "offset": mean("pins"),
        "drift": mean("drift"),
        "buffer_skew": mean("buffer_skew"),
        "gate_skew": mean("gate_skew"),
        "clks_skew": mean("clks_skew"),
        "delay": mean("delay"),
        "interval": mean("interval"),
    }


# run

class Reference:
    """Rising edges of the reference source, a pulse whose first edge and period are altered between events."""

    def __init__(self, first=START, period=PERIOD):
        self.segments = [(0, first, period)]

    def edge(self, index):
        first_index, first, period = [segment for segment in self.segments if segment[0] <= index][-1]
        return first + (index - first_index) * period

    def index_before(self, moment):
        if self.edge(0) > moment:
            raise DetectorBenchError(f"no reference edge before {moment * 1e9:.4f} ns")
        index = 0
        while self.edge(index + 1) <= moment:
            index += 1
        return index

    def retime(self, index, period):
        """Edges after edge index come period apart."""
        start = self.edge(index)
        self.segments = [segment for segment in self.segments if segment[0] <= index]
        self.segments.append((index + 1, start + period, period))


def predicted_delay(found):
    """Line delay expected at the next sampled edge while the bias still settles after the start."""
    if len(found) < 2:
        return found[-1]["delay"]
    drift = found[-1]["delay"] - found[-2]["delay"]
    return found[-1]["delay"] + DRIFT_FOLLOW * float(np.clip(drift, -20e-12, 20e-12))


def search(session, data, vdd):
    """Settling events, then tests of the error until a 1 and a 0 lie within RESOLUTION; every event in one transient."""
    reference = Reference()
    end = START + PERIOD * (16 + DIVIDE * (SETTLE_EVENTS + MAX_TESTS + 2)) * 1.1
    found = []
    index = 0
    session.run_to(reference.edge(index) + STOP_AFTER, first=True, end=end)
    while True:
        session.command(f"wrdata {data.name} {' '.join(f'v({node})' for node in PROBES)}")
        time_axis, values = spice.read_wrdata(data)
        found_now = events(time_axis, values, vdd)
        if len(found_now) > len(found) + 1:
            raise DetectorBenchError(f"{len(found_now) - len(found)} sampled edges between two stops")
        if any(old["clock"] != new["clock"] for old, new in zip(found, found_now)):
            raise DetectorBenchError("an earlier sampled edge moved between stops")
        if len(found_now) == len(found):
            if found:
                raise DetectorBenchError(f"the divider passed no edge {DIVIDE} after edge {index - DIVIDE - 1}")
            if index >= 12:
                raise DetectorBenchError("no sampled edge in the first 12 reference periods")
            index += 1
            session.run_to(reference.edge(index) + STOP_AFTER)
            continue
        found = found_now
        latest = found[-1]
        passed = reference.index_before(latest["ref"])
        if passed != index - 1:
            raise DetectorBenchError(f"sampled edge {passed} read at the stop after edge {index}")

        guess = PINS_GUESS + latest["drift"] + latest["buffer_skew"] + latest["gate_skew"]
        tests = found[SETTLE_EVENTS:]
        if len(tests) > MAX_TESTS:
            raise DetectorBenchError(f"no bracket of {RESOLUTION * 1e12:.1f} ps after {MAX_TESTS} tests")
        target = next_error(tests, guess)
        if target is None:
            return found, tests

        # the receiver adds a fraction of a ps to the source's period, and the last event shows how much
        source = reference.edge(passed) - reference.edge(passed - 1)
        period = predicted_delay(found) - target - (latest["interval"] - source)
        if abs(period - PERIOD) > PERIOD_BOUND:
            raise DetectorBenchError(f"a period of {period * 1e12:.1f} ps would be needed: the code is far from lock")
        reference.retime(index, period)
        session.command(f"alter @vref_src[pulse] = [ {pulse(vdd, reference.edge(index + 1), period)} ]")
        index += DIVIDE
        session.run_to(reference.edge(index) + STOP_AFTER)


def draws(session, paths):
    """delvto of each device path, in volts."""
    values = []
    for path in paths:
        text = session.command(f"print {path}[delvto]")
        match = re.search(rf"^\s*{re.escape(path)}\[delvto\]\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise DetectorBenchError(f"no delvto for {path}")
        values.append(float(match.group(1)))
    return np.array(values)


def device_groups(netlist_text, top_text):
    line = devices(netlist_text, top_text, "xline")
    groups = {name: [path for instance in GROUPS[name] for path in devices(netlist_text, top_text, instance)]
              for name in GROUPS}
    for name, paths in groups.items():
        if not paths:
            raise DetectorBenchError(f"no transistors found for the {name} group")
    return groups, line


def mismatch_check(shifts, line_shifts, statistical):
    """Per-group figures, notes, and the failures of a sample whose devices do not differ."""
    figures, notes, failures = {}, [], []
    for name, values in shifts.items():
        figures[f"vt_{name}_mean_mv"] = float(np.mean(values)) * 1e3
        figures[f"vt_{name}_rms_mv"] = float(np.sqrt(np.mean(values ** 2))) * 1e3
        if statistical and not np.any(values != 0):
            failures.append(f"mismatch does not reach the {name} devices")
        if not statistical and np.any(values != 0):
            failures.append(f"the {name} devices are shifted in a run without mismatch")
    moved = int(np.count_nonzero(line_shifts))
    figures["line_devices"] = line_shifts.size
    figures["line_devices_mismatched"] = moved
    if not statistical:
        notes.append("nominal models: no device carries mismatch in this run")
    elif moved == 0:
        notes.append("the line's devices receive no mismatch: only the gates, tap buffers, sampler and the other blocks vary")
    elif moved < line_shifts.size:
        notes.append(f"only {moved} of the line's {line_shifts.size} transistors receive mismatch")
    else:
        notes.append(f"every one of the line's {line_shifts.size} transistors receives its own mismatch")
    return figures, notes, failures


def ledger_check(folder, seed, signature):
    """Fails when another seed drew the same devices; each seed keeps its own file, so parallel samples do not collide."""
    folder.mkdir(parents=True, exist_ok=True)
    text = " ".join(f"{value:.9e}" for value in signature)
    (folder / f"seed{seed}.txt").write_text(text + "\n")
    for path in sorted(folder.glob("seed*.txt")):
        if path.name != f"seed{seed}.txt" and path.read_text().strip() == text:
            return f"seed {seed} drew the same devices as {path.stem}"
    return None


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    args = parser.parse_args()
    corner = args.corner
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "detector" / corner).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[corner]["vdd"]))
    seed = os.environ.get("SIGNOFF_SEED", "")
    session = None
    try:
        data = params.load(corner)
        band, code, table_delay = lock_band(params.line_table(data))
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, corner, CELLS)
        statistical = "_mismatch" in Path(head).read_text()
        top_text = TOP.read_text()
        netlist_text = Path(netlist).read_text()
        groups, line = device_groups(netlist_text, top_text)

        session = Session(run_dir, "detector", deck(head, netlist, top_instances(top_text), vdd, code, band))
        session.command("set numdgt=12")
        found, tests = search(session, run_dir / "pins.txt", vdd)
        shifts = {name: draws(session, paths) for name, paths in groups.items()}
        line_shifts = draws(session, line)
        session.close()
        session = None
    except (spice.SimulationError, DetectorBenchError, measure.MeasureError, params.ParamsError) as error:
        print(error, file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()

    zero = summary(tests)
    figures, notes, failures = mismatch_check(shifts, line_shifts, statistical)
    if statistical and seed:
        signature = np.concatenate([shifts[name] for name in sorted(shifts)])
        repeated = ledger_check(ROOT / "build" / "detector" / "seeds" / corner, seed, signature)
        if repeated:
            failures.append(repeated)

    for note in notes:
        print(f"note: {note}")
    print(f"note: band {band}, code {code} (table delay {table_delay * 1e12:.1f} ps), {len(found)} sampled edges, "
          f"{len(tests)} of them tests")
    print(f"detector_zero_ps = {zero['zero'] * 1e12:.3f}")
    print(f"sampler_offset_ps = {zero['offset'] * 1e12:.3f}")
    print(f"buffer_skew_ps = {zero['buffer_skew'] * 1e12:.3f}")
    print(f"gate_skew_ps = {zero['gate_skew'] * 1e12:.3f}")
    print(f"tap0_drift_ps = {zero['drift'] * 1e12:.3f}")
    print(f"clks_skew_ps = {zero['clks_skew'] * 1e12:.3f}")
    print(f"bracket_ps = {zero['width'] * 1e12:.3f}")
    print(f"line_delay_ps = {zero['delay'] * 1e12:.2f}")
    print(f"lock_period_ps = {zero['interval'] * 1e12:.2f}")
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
