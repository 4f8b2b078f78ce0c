#!/usr/bin/env python3
"""Logic bench: rx_logic in Verilator, closed around the slice model through DPI-C."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
MODEL = ROOT / "model"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
DEFAULT_PARAMS = [ROOT / "model" / "params" / f"{corner}.txt" for corner in CORNERS]
MODEL_SOURCES = ("corner.cpp", "thresholds.cpp", "clock.cpp", "demux.cpp", "slice.cpp", "dpi.cpp")
JOBS = 2


# Every case runs on every corner file
CASES = ("bring_up", "slicer_offset_fast", "start_off", "drift", "no_signal", "ring_zero", "ring_zero_stall",
         "train_fail", "slicer_offset", "pause", "detector_offset", "reentry", "span_limit", "lock_no_injection",
         "reset", "ctrl_live", "edge_start", "check_fail", "signal_loss_40us", "signal_loss_300us",
         "signal_loss_1ms", "track_loss", "watchdog_range", "range_train", "lock_retry", "lock_retry_fail", "track_drift")


class BenchError(Exception):
    """The bench could not be built or a run did not finish."""


# BUILD

def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    package = ROOT / "rtl" / "crux_pkg.sv"
    return [package] + [path for path in sources if path != package]


def build(folder, log):
    verilator = shutil.which("verilator")
    if verilator is None:
        raise BenchError("verilator is not on PATH")
    objects = folder / "obj"
    # -O2 in place of Verilator's -Os runs the cases about 30% faster for the same build time
    command = [verilator, "--cc", "--exe", "--build", "-j", str(JOBS), "-Wno-fatal",
               "--top-module", "logic_top", "-Mdir", str(objects), "-o", "logic_bench",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2",
               "-CFLAGS", f"-std=c++17 -I{MODEL}",
               *map(str, rtl_sources()), str(BENCH / "logic_top.sv"), str(BENCH / "main.cpp"),
               *[str(MODEL / source) for source in MODEL_SOURCES]]
    with open(log, "a") as stream:
        stream.write("build: " + " ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    binary = objects / "logic_bench"
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"the Verilator build failed (exit {result.returncode}), see {log}")
    return binary


# RUNS

def case_command(binary, case, params, log, extra=()):
    return [str(binary), "--params", str(params), "--case", case, "--log", str(log), *extra]


def parse_result(output, case):
    """True or False from a case's output; None when it is garbled or missing.

    A case passes only with exactly one result line naming it, at least one check, and no failed
    check."""
    results = re.findall(r"^result (\S+) (\S+)$", output, flags=re.MULTILINE)
    checks = re.findall(rf"^check {re.escape(case)} (ok|FAIL): ", output, flags=re.MULTILINE)
    if len(results) != 1 or results[0][0] != case or results[0][1] not in ("pass", "fail"):
        return None
    if not checks:
        return None
    passed = results[0][1] == "pass"
    if passed != ("FAIL" not in checks):
        return None
    return passed


def run_case(binary, case, params, folder):
    name = f"{case}_{Path(params).stem}"
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    result = subprocess.run(case_command(binary, case, params, log), capture_output=True, text=True)
    verdict = parse_result(result.stdout, case) if result.returncode == 0 else None
    return name, verdict, result


def reset_test(folder):
    """The Icarus reset test: True when no output of rx_logic is unknown after reset."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("iverilog or vvp is not on PATH")
    binary = folder / "rx_logic_reset_tb.vvp"
    bench = ROOT / "tests" / "cases" / "rx_logic_reset_tb.sv"
    build_run = subprocess.run([iverilog, "-g2012", "-o", str(binary), *map(str, rtl_sources()), str(bench)],
                               capture_output=True, text=True)
    if build_run.returncode != 0:
        raise BenchError(f"the Icarus reset test did not build:\n{build_run.stderr}")
    result = subprocess.run([vvp, "-n", str(binary)], capture_output=True, text=True)
    passed = result.returncode == 0 and "PASS rx_logic_reset" in result.stdout and "FAIL" not in result.stdout
    verdict = passed if result.returncode == 0 and ("PASS" in result.stdout or "FAIL" in result.stdout) else None
    return "reset_outputs_icarus", verdict, result


def cases(params_files):
    return [(case, params) for case in CASES for params in params_files]


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run_bench(params_files, folder):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "logic.log"
    log.write_text("")
    for params in params_files:
        if not Path(params).is_file():
            raise BenchError(f"parameter file {params} is missing")
    binary = build(folder, log)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        outcomes = list(pool.map(lambda run: run_case(binary, run[0], run[1], folder), cases(params_files)))
    outcomes.append(reset_test(folder))

    failures, broken = 0, 0
    with open(log, "a") as stream:
        for name, verdict, result in outcomes:
            stream.write(f"\n== {name}: {'pass' if verdict else 'FAIL' if verdict is False else 'no result'}\n")
            stream.write(result.stdout + result.stderr)
            case_log = folder / f"{name}.log"
            if case_log.exists():
                stream.write(case_log.read_text())
            failures += verdict is not True
            broken += verdict is None
    return failures, len(outcomes), broken


# TRAINING MODE

def train(params, codes, folder, baud, trace=None):
    """(exit status, printed checks) of a bring-up on params that writes the codes held in RUN."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "logic.log"
    binary = build(folder, log)
    extra = ("--codes", str(codes), "--baud", repr(baud), *(("--trace", str(trace)) if trace else ()))
    result = subprocess.run(case_command(binary, "train", params, folder / "train.log", extra),
                            capture_output=True, text=True)
    with open(log, "a") as stream:
        stream.write(result.stdout + result.stderr)
    return result.returncode, result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", nargs="+", default=[str(path) for path in DEFAULT_PARAMS],
                        help="one parameter file a corner")
    parser.add_argument("--train", metavar="PARAMS_FILE", help="bring-up on this file only")
    parser.add_argument("--codes", metavar="OUT_FILE", help="where --train writes the codes")
    parser.add_argument("--baud", type=float, default=1.25e9, help="symbol rate of --train")
    parser.add_argument("--trace", metavar="CSV_FILE", help="where --train writes its trace")
    parser.add_argument("--folder", help="build and run folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()

    try:
        if args.train:
            if not args.codes:
                parser.error("--train needs --codes")
            trace = Path(args.trace).resolve() if args.trace else None
            return train(Path(args.train).resolve(), Path(args.codes).resolve(), folder, args.baud, trace)[0]
        failures, count, broken = run_bench([Path(path).resolve() for path in args.params], folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {count}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
