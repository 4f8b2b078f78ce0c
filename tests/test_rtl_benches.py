import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH; the RTL benches need it"
    return path


def simulate(bench, sources, folder):
    binary = folder / bench
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary),
                            *[str(ROOT / "rtl" / source) for source in sources], str(CASES / f"{bench}.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


# the package first, because Icarus reads the files in order
EVERY_MODULE = ["crux_pkg.sv"] + sorted(path.name for path in (ROOT / "rtl").glob("*.sv")
                                        if path.name != "crux_pkg.sv")


@pytest.mark.parametrize("bench, sources", [
    ("prbs7_check_tb", ["prbs7_check.sv"]),
    ("deser12_tb", ["deser12.sv"]),
    ("phase_search_tb", ["phase_search.sv"]),
    ("rx_logic_tb", EVERY_MODULE),
])
def test_rtl_bench_passes(bench, sources, tmp_path):
    output = simulate(bench, sources, tmp_path)
    module = bench.removesuffix("_tb")
    assert "FAIL" not in output, output
    assert f"PASS {module}" in output, output
