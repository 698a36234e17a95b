"""Logic bench: the controller RTL in Icarus under cocotb, closed around the model of each corner."""
import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from betdll import params
from betdll.corners import ROOT
from betdll.params import plain

CORNERS = params.CORNERS
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "logic"
CASE_MODULE = "ctrl_cases"
SPEC_CASES = 12


class LogicBenchError(RuntimeError):
    pass


def models(folder=None):
    """Line table (and floor run), settling and detector of every corner from the committed parameter files."""
    digest = params.source_hash()
    found = {}
    for corner in CORNERS:
        data = params.load(corner, folder, digest)
        found[corner] = {"line": data["line"], "floor_line": data["floor_line"], "settle_updates": data["settle_updates"],
                         "detector": data["detector"]}
    return found


def case_results(path):
    """(name, passed, message) for every test case in a cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicBenchError(f"results {path}: {error}") from None
    results = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"results {path}: a test case has no name")
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        skipped = case.find("skipped") is not None
        message = "" if failure is None else (failure.get("message") or failure.text or "failed")
        results.append((name, failure is None and not skipped, "skipped" if skipped else message))
    if not results:
        raise LogicBenchError(f"results {path}: no test case ran")
    return results


def tally(results, spec_expected=SPEC_CASES):
    """Spec and review counts; a spec case that never ran counts as a failure."""
    spec = [result for result in results if result[0].startswith("spec_")]
    review = [result for result in results if result[0].startswith("review_")]
    unknown = [result[0] for result in results if result not in spec and result not in review]
    if unknown:
        raise LogicBenchError(f"cases of no known kind: {unknown}")
    spec_failures = sum(not passed for _, passed, _ in spec) + max(0, spec_expected - len(spec))
    misses = [name for name, passed, _ in review if not passed]
    return {
        "spec_cases": len(spec),
        "spec_case_failures": spec_failures,
        "review_cases": len(review),
        "review_misses": len(misses),
    }, misses


def run_cases(run_dir, models_path, test_filter=None, module=CASE_MODULE, environment=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = run_dir / "sim_build"
    log = run_dir / "cocotb.log"
    runner.build(sources=RTL, hdl_toplevel="betdll_ctrl", build_dir=build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=run_dir / "build.log")
    environment = {**(environment or {}), "BETDLL_LOGIC_MODELS": str(models_path)}

    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = run_dir / "results.xml"
    results.unlink(missing_ok=True)

    # the runner exits when a case fails, and the results file still holds every case
    try:
        runner.test(test_module=module, hdl_toplevel="betdll_ctrl", build_dir=build, test_dir=run_dir,
                    extra_env=environment, seed=1, results_xml=str(results), log_file=log,
                    timescale=("1ps", "1ps"), test_filter=test_filter)
    except SystemExit:
        pass
    return results


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "logic").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        found = models()
        models_path = run_dir / "models.json"
        models_path.write_text(json.dumps(plain(found), indent=1))
        results = case_results(run_cases(run_dir, models_path))
        figures, misses = tally(results)
    except Exception as error:
        print(f"logic bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print(f"# cocotb on Icarus, the controller RTL closed around the model of each corner from its file in "
          f"{params.shown(params.FOLDER)}")
    for name, passed, message in results:
        print(f"# {'pass' if passed else 'FAIL' if name.startswith('spec_') else 'miss'} {name}"
              + (f": {message.splitlines()[0]}" if message and not passed else ""))
    for corner, entry in found.items():
        print(f"detector_offset_{corner}_ps = {entry['detector']['offset'] * 1e12:.6g}")
        print(f"settle_updates_{corner} = {entry['settle_updates']:g}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if misses:
        print("# review misses: " + ", ".join(misses))
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
