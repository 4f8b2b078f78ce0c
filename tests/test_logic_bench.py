import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PARAMS = [ROOT / "tests" / "cases" / f"logic_corner_{corner}.txt" for corner in logic.CORNERS]

GOOD = """check drift ok: RUN throughout, no return to FREQ
check drift ok: errors over the drift 0
words 180000 simulated_us 2500.0
result drift pass
"""


def test_a_passing_case_passes():
    assert logic.parse_result(GOOD, "drift") is True


def test_a_failed_check_fails_the_case():
    output = GOOD.replace("errors over the drift 0", "errors over the drift 3").replace(
        "ok: errors", "FAIL: errors").replace("result drift pass", "result drift fail")
    assert logic.parse_result(output, "drift") is False


@pytest.mark.parametrize("output", [
    "",
    GOOD.replace("result drift pass\n", ""),
    GOOD.replace("result drift pass", "result drift pas"),
    GOOD.replace("result drift pass", "result drift  pass"),
    GOOD.replace("result drift pass", "result pause pass"),
    GOOD + "result drift pass\n",
    GOOD.replace("ok: errors", "FAIL: errors"),
    "result drift pass\n",
    GOOD[: len(GOOD) // 2],
])
def test_garbled_or_missing_output_is_no_result(output):
    assert logic.parse_result(output, "drift") is None


def test_every_case_runs_on_every_file():
    runs = logic.cases(PARAMS)
    for case in logic.CASES:
        assert sorted(params for name, params in runs if name == case) == sorted(PARAMS)
    assert len(runs) == len(PARAMS) * len(logic.CASES)


def executable(path, text):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_garbled_runs_count_as_failures_and_exit_non_zero(tmp_path, monkeypatch, capsys):
    fake = executable(tmp_path / "logic_bench", "#!/bin/sh\necho 'check bring_up ok: x'\necho garbage\n")
    monkeypatch.setattr(logic, "build", lambda folder, log: fake)
    status = logic.main(["--folder", str(tmp_path / "run"), "--params", *map(str, PARAMS)])
    printed = capsys.readouterr().out.splitlines()
    count = len(PARAMS) * len(logic.CASES)
    assert status != 0
    assert f"failures = {count}" in printed and f"cases = {count + 1}" in printed


def test_a_crashed_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    fake = executable(tmp_path / "logic_bench", "#!/bin/sh\necho 'check bring_up ok: x'\n"
                                                "echo 'result bring_up pass'\nexit 3\n")
    monkeypatch.setattr(logic, "build", lambda folder, log: fake)
    status = logic.main(["--folder", str(tmp_path / "run"), "--params", str(PARAMS[0])])
    assert status != 0
    assert f"failures = {len(logic.CASES)}" in capsys.readouterr().out


def test_a_failed_build_exits_non_zero(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    executable(tools / "verilator", "#!/bin/sh\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    status = logic.main(["--folder", str(tmp_path / "run"), "--params", str(PARAMS[0])])
    assert status != 0
    assert "failures =" not in capsys.readouterr().out


def test_a_missing_parameter_file_exits_non_zero(tmp_path):
    assert logic.main(["--folder", str(tmp_path), "--params", str(tmp_path / "tt.txt")]) != 0


def test_test_corner_files_say_they_hold_test_values():
    for path in PARAMS:
        first = path.read_text().splitlines()[0]
        assert first.startswith("#") and "test values" in first.lower()
