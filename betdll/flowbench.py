"""The controller's OpenROAD flow, printed as figures: python3 -m betdll.flowbench [--work DIR] [--no-run]."""
import argparse
import itertools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from betdll.corners import ROOT

SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow" / "work"
DESIGN = Path("ihp-sg13g2") / "betdll_ctrl" / "base"
CORNERS = ("slow", "fast")

# the slack report's minimum over corners and the stock metric, both at 4 digits
METRIC_TOLERANCE_NS = 0.001

SLACK_LINE = re.compile(r"corner (\S+) (max|min) slack (-?\d+(?:\.\d+)?) endpoint \S+")
NO_PATH_LINE = re.compile(r"corner (\S+) (max|min) none")
CROSSING_LINE = re.compile(
    r"crossing (\S+) (\S+) (\S+) endpoints (\d+) bounded (\d+) ordinary (\d+) hold_checks (\d+)")
DERATE_LINE = re.compile(r"set_timing_derate((?:\s+-[a-z_]+)*)\s+(\d+(?:\.\d+)?)(\s+\[.*\])?")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"missing report {path}: {error}") from error


def metrics(text, name):
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error})") from error
    if not isinstance(table, dict):
        raise ReportError(f"{name}: not a metrics table")
    return table


def metric(table, key, name):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{name}: no number under {key}")
    return value


def route_violations(text):
    """Violations left by the detailed router, from its stage's metrics."""
    table = metrics(text, "detailed route metrics")
    count = metric(table, "detailedroute__route__drc_errors", "detailed route metrics")
    if count != int(count) or count < 0:
        raise ReportError(f"detailed route metrics: violation count {count}")
    return int(count)


def design_figures(text):
    """Cell count, cell area and worst setup and hold slack over corners, from the final report's metrics."""
    table = metrics(text, "final report metrics")
    name = "final report metrics"
    return {
        "cell_count": int(metric(table, "finish__design__instance__count", name)),
        "area_um2": float(metric(table, "finish__design__instance__area", name)),
        "setup_ws": float(metric(table, "finish__timing__setup__ws", name)),
        "hold_ws": float(metric(table, "finish__timing__hold__ws", name)),
    }


def corner_slacks(text, corners=CORNERS):
    """Worst slack over path groups, for each corner and max (setup) or min (hold)."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = SLACK_LINE.fullmatch(line)
        if found:
            corner, delay, slack = found.group(1), found.group(2), float(found.group(3))
            key = (corner, delay)
            slacks[key] = min(slacks.get(key, slack), slack)
            continue
        if NO_PATH_LINE.fullmatch(line):
            raise ReportError(f"slack report line {number}: no constrained path ({line})")
        raise ReportError(f"slack report line {number}: unparsed ({line})")
    for corner, delay in itertools.product(corners, ("max", "min")):
        if (corner, delay) not in slacks:
            raise ReportError(f"slack report: no {delay} slack at corner {corner}")
    return slacks


def crossing_endpoints(text, corners=CORNERS):
    """Endpoints of paths between the two clocks, after checking that each one is bounded by an exception."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("ordinary "):
            raise ReportError(f"crossing report line {number}: timed as an ordinary path ({line.strip()})")
        if not line.startswith("crossing "):
            continue
        found = CROSSING_LINE.fullmatch(line.strip())
        if not found:
            raise ReportError(f"crossing report line {number}: unparsed ({line.strip()})")
        source, target, corner = found.group(1, 2, 3)
        endpoints, bounded, ordinary, holds = map(int, found.group(4, 5, 6, 7))
        if ordinary or bounded != endpoints:
            raise ReportError(f"crossing report line {number}: {ordinary} of {endpoints} endpoints unbounded")
        if holds:
            raise ReportError(f"crossing report line {number}: {holds} crossing endpoints keep a hold check")
        counts[(source, target, corner)] = endpoints
    totals = []
    for corner in corners:
        total = 0
        for source, target in (("clk_reg", "clk_upd"), ("clk_upd", "clk_reg")):
            if counts.get((source, target, corner), 0) == 0:
                raise ReportError(f"crossing report: no {source} to {target} endpoints at corner {corner}")
            total += counts[(source, target, corner)]
        totals.append(total)
    return min(totals)


def sdc_commands(text):
    """SDC commands with their continuation lines joined."""
    return text.replace("\\\n", " ").splitlines()


def derate_pct(text):
    """Smallest on-chip-variation derate of cell and net delays, in percent, over every transition and path kind.

    A kind that no set_timing_derate reaches counts as 0%. Instance derates count where they are smaller.
    """
    derates = {}
    instance_derates = []
    found_any = False
    for line in sdc_commands(text):
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        found_any = True
        found = DERATE_LINE.fullmatch(line)
        if not found:
            raise ReportError(f"SDC: unparsed derate ({line})")
        flags = found.group(1).split()
        unknown = set(flags) - DERATE_FLAGS
        if unknown:
            raise ReportError(f"SDC: unknown derate option {' '.join(sorted(unknown))} ({line})")
        if "-cell_check" in flags:
            continue
        factor = float(found.group(2))
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in flags] or ["-cell_delay", "-net_delay"]
        paths = [path for path in ("-clock", "-data") if path in flags] or ["-clock", "-data"]
        edges = [edge for edge in ("-rise", "-fall") if edge in flags] or ["-rise", "-fall"]
        sides = [side for side in ("-early", "-late") if side in flags] or ["-early", "-late"]
        for combination in itertools.product(kinds, paths, edges, sides):
            pct = (1.0 - factor if combination[3] == "-early" else factor - 1.0) * 100.0
            if found.group(3):
                instance_derates.append(pct)
            else:
                derates[combination] = pct
    if not found_any:
        raise ReportError("SDC: no set_timing_derate")
    every = itertools.product(("-cell_delay", "-net_delay"), ("-clock", "-data"), ("-rise", "-fall"),
                              ("-early", "-late"))
    return round(min([derates.get(combination, 0.0) for combination in every] + instance_derates), 6)


def figures(work):
    work = Path(work)
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN

    design = design_figures(read(logs / "6_report.json"))
    slacks = corner_slacks(read(reports / "6_slacks.rpt"))

    # the slack report must agree with the stock metric of the same session
    for delay, key in (("max", "setup_ws"), ("min", "hold_ws")):
        worst = min(slacks[(corner, delay)] for corner in CORNERS)
        if abs(worst - design[key]) > METRIC_TOLERANCE_NS:
            raise ReportError(f"slack report gives {worst} ns for {delay}, the final metrics {design[key]} ns")

    return {
        "route_violations": route_violations(read(logs / "5_2_route.json")),
        "setup_slack_slow_ns": slacks[("slow", "max")],
        "hold_slack_slow_ns": slacks[("slow", "min")],
        "setup_slack_fast_ns": slacks[("fast", "max")],
        "hold_slack_fast_ns": slacks[("fast", "min")],
        # the SDC that OpenSTA wrote from its own constraints and the final report stage read back
        "derate_pct": derate_pct(read(results / "6_1_fill.sdc")),
        "crossing_endpoints": crossing_endpoints(read(reports / "6_crossings.rpt")),
        "cell_count": design["cell_count"],
        "area_um2": design["area_um2"],
    }


def run_flow(work, log):
    with open(log, "w") as handle:
        run = subprocess.run([str(SCRIPT), str(work)], stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if run.returncode != 0:
        raise ReportError(f"flow/run.sh exited with {run.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--no-run", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    try:
        if not args.no_run:
            log = Path(os.environ.get("SIGNOFF_DIR", work.parent)) / "flow.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            run_flow(work, log)
        values = figures(work)
    except (ReportError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sum(os.times()[:4]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
