"""Review cases of the controller testbench, printed as figures: python3 -m betdll.rtlcases."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from betdll.corners import ROOT

BENCH = ROOT / "tests" / "rtl" / "tb_ctrl.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASE_WORD = "drop"


def run_bench(work):
    image = Path(work) / "tb_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_ctrl", str(BENCH), *map(str, RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("iverilog: " + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=300)
    return run.stdout


def drop_case(log):
    """Checks of the k-drop case (name holds 'drop') that ran, and those that failed."""
    lines = [line for line in log.splitlines() if line.startswith(("PASS ", "FAIL ")) and CASE_WORD in line]
    failed = [line for line in lines if line.startswith("FAIL ")]
    return len(lines), len(failed)


def main():
    with tempfile.TemporaryDirectory() as work:
        try:
            log = run_bench(work)
        except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
            print(f"controller testbench did not run: {error}", file=sys.stderr)
            return 1
    checks, failures = drop_case(log)
    if checks == 0:
        print("controller testbench printed no k-drop checks", file=sys.stderr)
        return 1
    print(f"kdrop_checks = {checks}")
    print(f"kdrop_failures = {failures}")
    print(f"cpu_s = {sum(os.times()[:4]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
