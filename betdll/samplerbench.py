"""Decision point of the sampler on tap-buffer edges: python3 -m betdll.samplerbench [--corner tt]."""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from betdll import blocks, measure, params, spice
from betdll.corners import ROOT, corners

CELLS = ["gate", "stage", "tapbuf", "sampler"]
PERIOD = 2.5e-9
START = 1e-9
EDGE = 80e-12
EVENT_SPACING = 2
FIRST_EVENT = 3
READ_BEFORE = 0.3e-9
BIAS_CURRENT = 150e-6
SPAN = 150e-12
POINTS = 7
RESOLUTION = 1e-12
MAX_RUNS = 8


class DetectorError(RuntimeError):
    pass


def pwl(points):
    return " ".join(f"{time * 1e12:.4f}p {value:.6g}" for time, value in points)


def data_wave(skews, vdd, cycles):
    """A 400 MHz tap whose rising edge in cycle n comes skews[n] after the clock's reference edge."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = START + cycle * PERIOD + skews[cycle]
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return points


def enable_wave(events, vdd, lag=0.7e-9):
    """en4 of the top: high for one period from a tap0 fall, a divider delay late.

    lag puts the window's centre behind the sampled reference edge by tapb0's lag (gate, replica
    stage and buffer, about 0.4 ns here) and div4's delay, so en4 moves only while tapb0 is low.
    """
    points = [(0.0, 0.0)]
    for cycle in events:
        centre = START + cycle * PERIOD + lag
        points += [(centre - PERIOD / 2, 0.0), (centre - PERIOD / 2 + EDGE, vdd),
                   (centre + PERIOD / 2, vdd), (centre + PERIOD / 2 + EDGE, 0.0)]
    return points


def schedule(tests, lead, lag):
    """Event list of (skew, role) pairs: each test skew follows one priming decision.

    tests holds (prime, skew) with prime "lead" or "lag"; lead and lag are the priming skews.
    """
    events = []
    for prime, skew in tests:
        if prime not in ("lead", "lag"):
            raise DetectorError(f"prime {prime!r} is neither 'lead' nor 'lag'")
        events.append((lead if prime == "lead" else lag, "prime"))
        events.append((skew, "test"))
    return events


def deck(head, netlist, vdd, events, run_dir):
    cycles = FIRST_EVENT + EVENT_SPACING * len(events) + 1
    event_cycles = [FIRST_EVENT + EVENT_SPACING * index for index in range(len(events))]
    skews = np.zeros(cycles)
    previous = 0.0
    for cycle, (skew, _) in zip(event_cycles, events):
        # the cycle between two events takes the mean skew, so no low phase gets shorter than T/4
        skews[cycle - 1] = 0.5 * (previous + skew)
        skews[cycle] = skew
        previous = skew
    skews[event_cycles[-1] + 1:] = previous
    stop = START + (event_cycles[-1] + EVENT_SPACING) * PERIOD
    high = PERIOD / 2 - EDGE
    return f"""sampler decision point
.include {head}
.include {netlist}

vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd 0.2n
xdecap1 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u
xdecap2 0 vdd 0 0 sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u

* line bias at a mid code, band 1
iline ibias 0 {BIAS_CURRENT}
xdp ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp nbias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdn nbias nbias 0 0 sg13_lv_nmos w=4u l=0.7u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vb0 b0 0 {vdd}
vb1 b1 0 0

* reference and en4 through the source impedance
vref_src ref_src 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {high:.6g} {PERIOD})
rref ref_src ref_c 100
ven en_src 0 pwl({pwl(enable_wave(event_cycles, vdd))})
ren en_src en_c 100
vtap tap_src 0 pwl({pwl(data_wave(skews, vdd, cycles))})
rtap tap_src ref_d 100
vhigh high_src 0 {vdd}
rhigh high_src en_d 100

* clock path: line gate, replica stage, tap0's sampler buffer, en4 gate
xgc vdd 0 ref_c en_d clk_in gate
xrc vdd 0 clk_in tap0 ibias nbias b0 b1 stage
{tap_load('tap0', 'c')}
xtbc vdd 0 tap0 tapb0 tapbuf
xsgc vdd 0 tapb0 en_c clks gate

* data path: the same stages, its sampler gate held on
xgd vdd 0 ref_d en_d tap_in gate
xrd vdd 0 tap_in tap ibias nbias b0 b1 stage
{tap_load('tap', 'd')}
xtbd vdd 0 tap tapb tapbuf
xsgd vdd 0 tapb en_d tapg gate
{clock_dummy('tapg')}

* sampler under test and the other seven on the clock gate
xdut vdd 0 tapg vref clks q qb sampler
{neighbours()}

* reference divider of the top
xrref_top vdd vref 0 rppd w=0.5u l=20u
xrref_bot vref 0 0 rppd w=0.5u l=20u
xcref1 vref 0 cap_cmim w=25u l=25u
xcref2 vref 0 cap_cmim w=25u l=25u

.option method=trap
.control
set num_threads=1
tran 1p {stop:.6g} 0 5p
wrdata {run_dir / 'pins.txt'} v(clks) v(tapg) v(q) v(qb)
.endc
.end
""", event_cycles


def tap_load(node, suffix):
    """A replica output carries what a tap carries in the line."""
    return "\n".join([
        f"xlp{suffix} {node}_dummy {node} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        f"xln{suffix} {node}_dummy {node} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        f"xlc{suffix} {node} 0 cap_cmim w=1.95u l=1.95u",
        f"xlw{suffix} {node} 0 cparasitic c=10f",
        f"xlk{suffix} vdd 0 {node} {node}_clkout tapbuf",
    ])


def neighbours():
    """Seven more samplers on the clock and vref, their taps held at the two levels."""
    return "\n".join(f"xnb{index} vdd 0 {'vdd' if index % 2 else '0'} vref clks qn{index} qbn{index} sampler"
                     for index in range(7))


def clock_dummy(node):
    """Stand-in for seven samplers' clock inputs behind a data gate, as in the top.

    The first inverters are real and the gates they drive are lumped, so they lack the Miller
    charge of switching second stages; 1.5 fF on the pin stands for it, as in the top.
    """
    return "\n".join([
        f"xdummy_{node}_p1 {node}_dummy {node} vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u",
        f"xdummy_{node}_n1 {node}_dummy {node} 0 0 sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u",
        f"xdummy_{node}_p2 vdd {node}_dummy vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u",
        f"xdummy_{node}_n2 0 {node}_dummy 0 0 sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u",
        f"xdummy_{node}_w {node}_dummy 0 cparasitic c=35f",
        f"xdummy_{node}_c {node} 0 cparasitic c=1.5f",
    ])


def decisions(time, clock, data, q, vdd, roles):
    """Pin skew, decision and the decision before it for every test event."""
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    if clock_rises.size != len(roles):
        raise DetectorError(f"{clock_rises.size} clock edges at the sampler for {len(roles)} events")
    data_rises = measure.crossings(time, data, vdd / 2, "rise")
    results = []
    previous = None
    for clock_time, role in zip(clock_rises, roles):
        nearest = data_rises[np.argmin(np.abs(data_rises - clock_time))]
        if abs(nearest - clock_time) > PERIOD / 2:
            raise DetectorError(f"no data edge near the clock edge at {clock_time:.4g} s")
        # q is read just before the next event, well after the latch has reset
        read = clock_time + EVENT_SPACING * PERIOD - READ_BEFORE
        level = float(np.interp(read, time, q))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise DetectorError(f"q at {level:.3f} V is unresolved at {read:.4g} s")
        bit = int(level > vdd / 2)
        if role == "test":
            if previous is None:
                raise DetectorError("a test event has no decision before it")
            results.append({"skew": nearest - clock_time, "decision": bit, "previous": previous})
        previous = bit
    return results


def flip(points):
    """Bracket of the single decision change in (source skew, pin skew, decision) points."""
    points = sorted(points)
    bits = [point[2] for point in points]
    changes = [index for index in range(len(bits) - 1) if bits[index] != bits[index + 1]]
    if len(changes) != 1:
        raise DetectorError(f"decision changes {len(changes)} times over skew: {bits}")
    return points[changes[0]], points[changes[0] + 1]


def sign_of(points):
    """+1 when the earliest data reads 1 and the latest 0, -1 for the reverse."""
    points = sorted(points)
    first, last = points[0][2], points[-1][2]
    if first == last:
        raise DetectorError(f"decision {first} at both ends of the skew range")
    return 1 if first == 1 else -1


def run_tests(run_dir, head, netlist, vdd, tests, lead, lag, name):
    events = schedule(tests, lead, lag)
    text, _ = deck(head, netlist, vdd, events, Path(run_dir))
    spice.run(text, run_dir, name)
    time, values = spice.read_wrdata(Path(run_dir) / "pins.txt")
    roles = [role for _, role in events]
    found = decisions(time, values[:, 0], values[:, 1], values[:, 2], vdd, roles)
    with open(Path(run_dir) / "decisions.txt", "a") as handle:
        for (prime, skew), result in zip(tests, found):
            handle.write(f"{name} {prime} {skew * 1e12:.4f} {result['skew'] * 1e12:.4f} "
                         f"{result['previous']} {result['decision']}\n")
    return [(skew, result) for (prime, skew), result in zip(tests, found)]


def detector(run_dir, head, netlist, vdd, resolution=RESOLUTION):
    """Decision point of the sampler after a 1 and after a 0, as data minus clock edge at the pins.

    A positive offset means that a tap crossing vdd/2 that long after the clock still reads as risen.
    """
    run_dir = spice.prepare(run_dir)
    (run_dir / "decisions.txt").unlink(missing_ok=True)
    grid = list(np.linspace(-SPAN, SPAN, POINTS + 2))
    tests = [(prime, skew) for prime in ("lead", "lag") for skew in grid]
    found = run_tests(run_dir, head, netlist, vdd, tests, -SPAN, SPAN, "detector0")

    ends = [(skew, result["skew"], result["decision"]) for skew, result in found]
    sign = sign_of(ends)
    points = {0: [], 1: []}
    for skew, result in found:
        points[result["previous"]].append((skew, result["skew"], result["decision"]))
    for previous in (0, 1):
        if not points[previous]:
            raise DetectorError(f"no test followed a decision of {previous}")

    # the priming edge that leaves q at each previous decision
    prime_for = {1: "lead" if sign == 1 else "lag", 0: "lag" if sign == 1 else "lead"}
    for count in range(1, MAX_RUNS + 1):
        brackets = {previous: flip(points[previous]) for previous in (0, 1)}
        if all(abs(high[1] - low[1]) <= resolution for low, high in brackets.values()):
            break
        tests = []
        for previous, (low, high) in brackets.items():
            for skew in np.linspace(low[0], high[0], POINTS + 2)[1:-1]:
                tests.append((prime_for[previous], skew))
        for skew, result in run_tests(run_dir, head, netlist, vdd, tests, -SPAN, SPAN, f"detector{count}"):
            points[result["previous"]].append((skew, result["skew"], result["decision"]))
    else:
        raise DetectorError(f"decision point not within {resolution * 1e12:.1f} ps after {MAX_RUNS} runs")

    after = {previous: 0.5 * (low[1] + high[1]) for previous, (low, high) in brackets.items()}
    figures = summary(after[1], after[0], sign)
    # each decision point is the middle of a bracket no wider than this
    figures["resolution"] = resolution
    return figures


def summary(after_one, after_zero, sign):
    for name, value in (("after_one", after_one), ("after_zero", after_zero)):
        if not np.isfinite(value):
            raise DetectorError(f"{name} is {value}")
    if sign not in (1, -1):
        raise DetectorError(f"sign {sign!r} is neither +1 nor -1")
    return {
        "offset": 0.5 * (after_one + after_zero),
        "hysteresis": after_zero - after_one,
        "sign": sign,
        "after_one": after_one,
        "after_zero": after_zero,
    }


def sign_check(run_dir, head, netlist, vdd):
    """Sign from one short run with the tap well before and well after the clock; non-zero when it is not +1."""
    tests = [(prime, skew) for prime in ("lead", "lag") for skew in (-SPAN, SPAN)]
    found = run_tests(run_dir, head, netlist, vdd, tests, -SPAN, SPAN, "sign")
    sign = sign_of([(skew, result["skew"], result["decision"]) for skew, result in found])
    print(f"sign = {sign}")
    if sign != 1:
        print("sampler sign -1: a tap that rose before the clock reads low")
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--sign-check", action="store_true")
    args = parser.parse_args()
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sampler" / args.corner).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    try:
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, args.corner, CELLS)
        if args.sign_check:
            (run_dir / "decisions.txt").unlink(missing_ok=True)
            status = sign_check(run_dir, head, netlist, vdd)
            print(f"cpu_s = {cpu_seconds():.1f}")
            return status
        reference = params.load(args.corner, fresh=False)
        figures = detector(run_dir, head, netlist, vdd)
        drift = blocks.drift_lines(args.corner, {"detector": figures}, reference)
    except (spice.SimulationError, DetectorError, measure.MeasureError, params.ParamsError, blocks.DriftError) as error:
        print(f"sampler bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"offset_ps = {abs(figures['offset']) * 1e12:.2f}")
    print(f"hysteresis_ps = {abs(figures['hysteresis']) * 1e12:.2f}")
    print(f"sign = {figures['sign']}")
    print(f"offset_signed_ps = {figures['offset'] * 1e12:.2f}")
    print(f"after_one_ps = {figures['after_one'] * 1e12:.2f}")
    print(f"after_zero_ps = {figures['after_zero'] * 1e12:.2f}")
    print("\n".join(drift))
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + sum(os.times()[:2])


if __name__ == "__main__":
    sys.exit(main())
