import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ["tb_kcounter", "tb_words", "tb_ctrl", "tb_seq", "tb_regs"]
TOP = "betdll_ctrl"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    source = ROOT / "tests" / "rtl" / f"{bench}.sv"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", bench, str(source), *map(str, RTL)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0 and image.exists(), build.stdout + build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    lines = run.stdout.splitlines()
    failures = [line for line in lines if "FAIL" in line]
    assert not failures, "\n".join(failures)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"PASS {bench}" in lines, run.stdout


def test_synthesis(tmp_path):
    files = " ".join(str(path) for path in RTL)
    script = (
        f"read_slang {files} --top {TOP}; "
        f"synth -top {TOP}; "
        "check -assert; "
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$sr t:$_SR_*; "
        "stat"
    )
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert "Latch inferred" not in result.stdout
    cells = re.findall(r"^\s*(\d+)\s+cells\s*$", result.stdout, re.MULTILINE)
    assert cells and int(cells[-1]) > 0


def test_drop_case_counts_passes_and_failures():
    from betdll.rtlcases import drop_case

    log = "PASS stored overflows cancel in the drop update\nFAIL no lock in the drop update (code 1)\nPASS carry lasts one update\n"
    assert drop_case(log) == (2, 1)
    assert drop_case("PASS carry lasts one update\n") == (0, 0)


def test_trial_case_counts_passes_and_failures():
    from betdll.rtlcases import case_checks

    log = ("PASS a clean trial after a failed trial declares lock\n"
           "FAIL and the next failed trial in a row raises harmonic (state 3)\n"
           "PASS no lock in the drop update\n")
    assert case_checks(log, "trial") == (2, 1)
    assert case_checks(log, "drop") == (1, 0)


def without_trial_count(folder):
    """A copy of the RTL in which failed trials never raise harmonic, as before the trial rule."""
    folder.mkdir()
    for path in RTL:
        text = path.read_text()
        if path.name == "betdll_seq.sv":
            rule = "failed_trials == TRIAL_FAILS - 1"
            assert text.count(rule) == 1
            text = text.replace(rule, "1'b0")
        (folder / path.name).write_text(text)
    return sorted(folder.glob("*.sv"))


def test_trial_checks_fail_without_the_trial_rule(tmp_path):
    from betdll.rtlcases import case_checks, run_bench

    log = run_bench(tmp_path, without_trial_count(tmp_path / "rtl"))
    checks, failures = case_checks(log, "trial")
    assert checks >= 4 and failures >= 4
    assert "FAIL a second failed trial in a row with one miss raises harmonic" in log
