"""Lock sweep of the z-domain model on the sampler's sign measured here, every other parameter from the corner's file.

The check runs the model bench's sign run and lock sweep alone, without its line and divider runs,
so that a sampler that reads the wrong way reaches the lock sweep in a few minutes of one core.
It exits non-zero when any frequency of the sweep does not lock.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

from betdll import measure, model, params, samplerbench, spice
from betdll.blocks import measured_sign
from betdll.corners import ROOT, corners
from betdll.modelbench import LOCK_LIMIT, SEED, SWEEP


class SweepError(RuntimeError):
    pass


def sweep_failures(found, frequencies=SWEEP, limit=LOCK_LIMIT, seed=SEED):
    """Frequencies in MHz of the sweep at which the model does not lock from reset within limit."""
    if not frequencies:
        raise SweepError("no frequency to sweep")
    failed = []
    for frequency in frequencies:
        if not frequency > 0:
            raise SweepError(f"frequency {frequency!r} MHz is not positive")
        time, _ = model.lock_time(found, 1 / (frequency * 1e6), limit, seed, tolerance=None)
        if time is None or time > limit:
            failed.append(frequency)
    return failed


def sweep_params(data, sign):
    """Model parameters from a parameter file with the detector's sign replaced by a measured one."""
    if sign not in (1, -1):
        raise SweepError(f"sign {sign!r} is neither +1 nor -1")
    try:
        divider = data["divider"]
        detector = dict(data["detector"], sign=sign)
        return model.params_for_corner(params.line_table(data), detector, divider["div_ratio"], data["settle_updates"],
                                       duty_error=divider["duty_error"], latency=divider["latency"])
    except (KeyError, TypeError) as error:
        raise SweepError(f"parameter file: no {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=params.CORNERS)
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    run_dir = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sweepcheck" / args.corner).resolve()
    vdd = corners()[args.corner]["vdd"]
    try:
        # the file is taken even where the tree's sampler differs from the one it was made from:
        # the model bench's drift rows hold the file to the tree
        data = params.load(args.corner, fresh=False)
        spice.prepare(run_dir)
        head, netlist = spice.corner_files(run_dir, args.corner, samplerbench.CELLS)
        sign = measured_sign(run_dir, head, netlist, vdd)
        failed = sweep_failures(sweep_params(data, sign))
    except (params.ParamsError, spice.SimulationError, samplerbench.DetectorError, measure.MeasureError,
            model.ModelError, SweepError) as error:
        print(f"lock sweep check could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(f"# {args.corner}: sampler sign measured here, every other parameter from {params.shown(params.path_for(args.corner))}")
    print(f"sampler_sign = {sign}")
    print(f"lock_failures = {len(failed)}")
    print(f"lock_sweep_points = {len(SWEEP)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + sum(os.times()[:2]):.1f}")
    if failed:
        print("lock sweep failed at " + ", ".join(f"{frequency} MHz" for frequency in failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
