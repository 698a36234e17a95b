import shutil
from pathlib import Path

import pytest

from betdll import resetbench

ROOT = Path(__file__).resolve().parents[1]


def rtl_copy(tmp_path, file_name=None, reset_line=None):
    target = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", target)
    if file_name is not None:
        path = target / file_name
        text = path.read_text()
        assert text.count(reset_line) == 1
        path.write_text(text.replace(reset_line, ""))
    return target


def test_clean_rtl_has_no_unknown_output(tmp_path):
    unknown, checked = resetbench.run(rtl_copy(tmp_path), tmp_path / "run")
    assert unknown == 0
    assert checked == 16 * 32 + sum(resetbench.PORTS.values())


@pytest.mark.parametrize("file_name, reset_line, bits", [
    ("betdll_ctrl.sv", "      position   <= '0;\n", 6),
    ("betdll_regs.sv", "      lor_limit    <= 8'd32;\n", 8),
])
def test_unreset_register_is_caught(tmp_path, file_name, reset_line, bits):
    unknown, checked = resetbench.run(rtl_copy(tmp_path, file_name, reset_line), tmp_path / "run")
    assert unknown >= bits
    assert checked >= 16


def test_parse_sums_bits():
    names = list(resetbench.PORTS) + [f"reg_rdata@{n}" for n in range(16)]
    log = "\n".join(f"OUTPUT {name} 4 {1 if name == 'code' else 0}" for name in names)
    assert resetbench.parse(log) == (1, 4 * len(names))


def test_parse_rejects_short_or_garbled_log():
    with pytest.raises(ValueError):
        resetbench.parse("OUTPUT code 8 0\n")
    with pytest.raises(ValueError):
        resetbench.parse("garbled\n")


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        resetbench.run(tmp_path / "none", tmp_path / "run")


def test_broken_rtl_raises(tmp_path):
    target = rtl_copy(tmp_path)
    (target / "betdll_ctrl.sv").write_text("module betdll_ctrl (\n")
    with pytest.raises(RuntimeError):
        resetbench.run(target, tmp_path / "run")


def test_main_prints_figures_or_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert resetbench.main() == 0
    out = capsys.readouterr().out
    assert "unknown_outputs = 0" in out and "outputs_checked = 538" in out
    monkeypatch.setattr(resetbench, "RTL", tmp_path / "none")
    assert resetbench.main() == 1
