import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH; the RTL checks need it"
    return path


def test_rtl_sources_present():
    names = {path.stem for path in RTL}
    for module in ("deser12", "prbs7_check", "regs", "fll", "thr_adapt", "phase_table", "seq", "rx_logic"):
        assert module in names


def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", *map(str, RTL),
                             "--top-module", "rx_logic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    report = result.stdout + result.stderr
    assert result.returncode == 0, report
    assert "%Warning" not in report and "%Error" not in report, report


def test_yosys_synthesises_rx_logic(tmp_path):
    sources = " ".join(str(path) for path in RTL)
    script = f"read_slang {sources} --top rx_logic; synth -top rx_logic; check -assert"
    result = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    report = result.stdout + result.stderr
    assert result.returncode == 0, report
    assert "ERROR" not in report and "Warning" not in report, report
