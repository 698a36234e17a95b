"""Review cases of the controller testbench, printed as figures: python3 -m betdll.rtlcases."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from betdll.corners import ROOT

BENCH = ROOT / "tests" / "rtl" / "tb_ctrl.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

# figure prefix and the word that names the case's checks
CASES = {"kdrop": "drop", "trial": "trial"}


def run_bench(work, rtl=RTL):
    image = Path(work) / "tb_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_ctrl", str(BENCH), *map(str, rtl)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("iverilog: " + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=300)
    return run.stdout


def case_checks(log, word):
    """Checks whose name holds word that ran, and those that failed."""
    lines = [line for line in log.splitlines() if line.startswith(("PASS ", "FAIL ")) and word in line]
    failed = [line for line in lines if line.startswith("FAIL ")]
    return len(lines), len(failed)


def drop_case(log):
    return case_checks(log, CASES["kdrop"])


def main():
    with tempfile.TemporaryDirectory() as work:
        try:
            log = run_bench(work)
        except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
            print(f"controller testbench did not run: {error}", file=sys.stderr)
            return 1
    figures = {}
    for name, word in CASES.items():
        checks, failures = case_checks(log, word)
        if checks == 0:
            print(f"controller testbench printed no {name} checks", file=sys.stderr)
            return 1
        figures[f"{name}_checks"] = checks
        figures[f"{name}_failures"] = failures
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {sum(os.times()[:4]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
