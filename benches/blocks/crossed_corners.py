"""Run every block testbench at the crossed corners and write the results as a markdown table a block."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ring_corners import CORNERS, CROSSED, ROOT

HERE = Path(__file__).resolve().parent
JOBS = 2
UI_PS = 800.0

# figure: (lowest, highest, budget as written in the table)
BUDGETS = {
    "rx_term_pad_cap_ff": (None, 200, "<= 200 fF"),
    "rx_term_rl_worst_db": (12, None, ">= 12 dB"),
    "ctle_power_mw": (None, 2.5, "<= 2.5 mW"),
    "comp_power_mw": (None, 1.5, "<= 1.5 mW"),
    "comp_delay_small_ps": (None, 320, "<= 320 ps"),
    "comp_delay_large_ps": (None, 320, "<= 320 ps"),
    "pg_power_mw": (None, 0.6, "<= 0.6 mW"),
    "pg_width_pw3_rise_ps": (0.25 * UI_PS, 0.6 * UI_PS, "0.25 to 0.6 UI"),
    "pg_width_pw3_fall_ps": (0.25 * UI_PS, 0.6 * UI_PS, "0.25 to 0.6 UI"),
    "v2i_power_uw": (None, 400, "<= 400 uW"),
    "charge_error_pct": (None, 15, "<= 15 %"),
    "ring_power_mw": (None, 1.5, "<= 1.5 mW"),
    "ring_vdd_sens": (-0.25, 0.25, "within 0.25 % per %"),
    "ring_step_dev_pct": (-0.5, 0.5, "within 0.5 %"),
    "pd_power_uw": (None, 100, "<= 100 uW"),
    "pd_trim_step_max_ps": (None, 10, "<= 10 ps"),
    "pd_trim_range_ps": (120, None, ">= 120 ps"),
    "pd_wrong_decisions": (None, 0, "0"),
    "clk_buf_power_fine0_uw": (None, 1300, "<= 1.3 mW"),
    "clk_buf_power_fine7_uw": (None, 1300, "<= 1.3 mW"),
    "clk_buf_spacing_worst_ui": (0.98, 1.02, "1 +- 0.02 UI"),
    "clk_buf_fine_range_ui": (0.25, None, ">= 0.25 UI"),
    "slicer_tres_2mv_ps": (None, 0.3 * UI_PS, "<= 0.3 UI"),
    "slicer_kickback_2mv_in_mv": (None, 7, "<= 7 mV"),
    "slicer_kickback_100mv_in_mv": (None, 7, "<= 7 mV"),
    "slicer_hysteresis_mv": (-2, 2, "within 2 mV"),
    "slicer_power_uw": (None, 100, "<= 100 uW (0.6 mW for six)"),
    "th_dac_step_max_mv": (None, 3, "<= 3 mV"),
    "th_dac_slicer_gain": (0.9, 1.1, "0.9 to 1.1"),
    "th_dac_power_max_uw": (None, 100, "<= 100 uW (0.6 mW for six)"),
    "better_edge_margin_min_ps": (150, None, ">= 150 ps"),
    "bias_power_uw": (None, 310, "<= 310 uW"),
    "therm_dec_wrong_codes": (None, 0, "0"),
}
DEMUX_POWER_UW = 900      # demux14 with the dividers
WIDTH_SPREAD_PCT = 10     # pulse_gen width over the corners

FIGURE = re.compile(r"^([A-Za-z]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
PROBLEM = re.compile(r"\berror\b|singular matrix|timestep too small|aborted", re.I)
# netlist faults that ngspice reports before its own error line, and which name the cause
DETAIL = re.compile(r"too (few|many) parameters|unknown subckt|could not find|no such|unknown model", re.I)
LOCK = threading.Lock()


# RUNS

def run(testbench, corner, build):
    """One testbench at one corner through run_tb.py: its figures, its error line if it failed, its CPU seconds."""
    folder = build / f"{testbench.stem}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(HERE / "run_tb.py"), str(testbench), "--corner", corner, "--out", str(folder)]
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(command, cwd=HERE, stdout=out, stderr=err)
        # wait4 on the runner also counts the ngspice child that it waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log_path = folder / f"{testbench.stem}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) not in figures:
            figures[match.group(1)] = float(match.group(2))
    problems = [line.strip() for line in log.splitlines() if PROBLEM.search(line)]
    details = [line.strip() for line in log.splitlines() if DETAIL.search(line)]
    runner_error = (folder / "stderr.txt").read_text(errors="replace").strip().splitlines()
    error = None
    if process.returncode != 0 or problems or not figures:
        reason = details[:1] or problems[:1] or runner_error[-1:] or [f"exit {process.returncode}"]
        if not figures and not problems and process.returncode == 0:
            reason = ["no figures printed"]
        error = reason[0][:160]
    state = "failed" if error else "done"
    print(f"{testbench.stem} at {corner}: {state}, {cpu:.1f} CPU s", file=sys.stderr, flush=True)
    return {"figures": figures, "error": error, "cpu": cpu, "folder": folder}


def misses(figures):
    """Names of the printed figures that lie outside their budget."""
    found = []
    for name, value in figures.items():
        if name not in BUDGETS:
            continue
        low, high, _ = BUDGETS[name]
        if (low is not None and value < low) or (high is not None and value > high):
            found.append(name)
    return found


# REPORT

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000 or abs(value) < 0.01:
        return f"{value:.3g}"
    return f"{value:.4g}"


def verdict(result):
    if result is None:
        return "not run"
    if result["error"]:
        return f"failed: `{result['error'].replace('|', '/')}`"
    missed = misses(result["figures"])
    if missed:
        return "no, outside budget: " + ", ".join(missed)
    return "yes"


def block_table(name, results, corners):
    lines = [f"## {name}", ""]
    lines += ["| corner | worked | CPU (s) |", "|---|---|---|"]
    for corner in corners:
        result = results.get(corner)
        cpu = f"{result['cpu']:.1f}" if result else ""
        lines.append(f"| {corner} | {verdict(result)} | {cpu} |")
    lines.append("")
    names = []
    for corner in corners:
        for figure in (results.get(corner) or {"figures": {}})["figures"]:
            if figure not in names:
                names.append(figure)
    if not names:
        lines += ["No figures were printed at any corner.", ""]
        return lines
    lines.append("| figure | budget | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    for figure in names:
        budget = BUDGETS.get(figure, (None, None, ""))[2]
        cells = []
        for corner in corners:
            result = results.get(corner)
            if not result or figure not in result["figures"]:
                cells.append("")
                continue
            text = number(result["figures"][figure])
            cells.append(f"**{text}** (miss)" if figure in misses(result["figures"]) else text)
        lines.append(f"| {figure} | {budget} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def joint_checks(results, corners):
    """Budgets that take figures from two testbenches or from several corners."""
    lines = ["## Checks across testbenches and corners", ""]
    lines += ["| check | budget | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    cells = []
    for corner in corners:
        demux = (results.get("demux14_tb", {}).get(corner) or {"figures": {}})["figures"]
        divider = (results.get("clk_div_tb", {}).get(corner) or {"figures": {}})["figures"]
        edges = [demux[key] for key in ("demux_power_edge0_uw", "demux_power_edge1_uw") if key in demux]
        if edges and "clk_div_power_uw" in divider:
            total = max(edges) + divider["clk_div_power_uw"]
            text = number(total)
            cells.append(f"**{text}** (miss)" if total > DEMUX_POWER_UW else text)
        else:
            cells.append("not measured")
    lines.append(f"| demux14 and clk_div power (uW) | <= {DEMUX_POWER_UW} uW | " + " | ".join(cells) + " |")
    lines.append("")
    pulse = results.get("pulse_gen_tb", {})
    widths = [(pulse.get(corner) or {"figures": {}})["figures"].get("pg_width_pw3_rise_ps") for corner in corners]
    widths = [width for width in widths if width is not None]
    if len(widths) >= 2:
        spread = 100 * (max(widths) - min(widths)) / (sum(widths) / len(widths))
        state = "within" if spread <= WIDTH_SPREAD_PCT else "outside"
        lines.append(f"The pulse_gen width at pw 3 (rising data edges) spreads by {spread:.1f} % of its mean "
                     f"over the {len(widths)} corners above, {state} the {WIDTH_SPREAD_PCT} % budget.")
    else:
        lines.append("The pulse_gen width spread over the corners was not measured (fewer than two results).")
    lines.append("")
    return lines


def report(path, results, corners, started, command, wall, pending):
    conditions = {**CROSSED, **CORNERS}
    lines = ["# Block testbenches at the crossed corners", ""]
    lines.append(f"Generated by `{command}` (the recipe of `make crossed-corners`), started "
                 f"{started:%Y-%m-%d %H:%M} UTC, from the schematics in blocks/. Do not edit by hand; rerun "
                 "the target. Each testbench in benches/blocks runs through run_tb.py at every corner below, "
                 f"{JOBS} runs at a time.")
    lines.append("")
    if pending:
        lines.append(f"This copy was written after {wall / 60:.1f} minutes with {pending} runs still pending, "
                     "so their cells read \"not run\".")
    else:
        lines.append(f"Every run finished, in {wall / 60:.1f} minutes of wall time.")
    lines.append("")
    lines.append("A block worked at a corner when its run finished without an ngspice error and every figure "
                 "that has a budget in the architecture lay within it. Budgets are applied only where the "
                 "testbench prints a comparable figure, and a figure outside its budget is marked. CPU seconds "
                 "are those of ngspice and the runner together.")
    lines.append("")
    lines += ["| corner | process | vdd (V) | temp (C) | res, cap |", "|---|---|---|---|---|"]
    for corner in corners:
        process, vdd, temp, rescap = conditions[corner]
        lines.append(f"| {corner} | {process} | {vdd:.2f} | {temp} | {rescap} |")
    lines.append("")
    lines += ["## Summary", "", "| testbench | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in sorted(results):
        cells = []
        for corner in corners:
            result = results[name].get(corner)
            state = verdict(result)
            if state in ("yes", "not run"):
                cells.append(state)
            else:
                cells.append("failed" if state.startswith("failed") else "no")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    total = sum(result["cpu"] for runs in results.values() for result in runs.values())
    lines += ["", f"The runs took {total / 60:.1f} CPU minutes in all.", ""]
    lines += joint_checks(results, corners)
    for name in sorted(results):
        lines += block_table(name, results[name], corners)
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossed_corners.md")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "crossed_corners", help="run folder")
    parser.add_argument("--locked", action="store_true", help="also run the four corners of the check")
    parser.add_argument("--only", nargs="*", default=None, help="testbench names, e.g. v2i_tb")
    parser.add_argument("--first", nargs="*", default=None, help="testbench names to run before the rest")
    args = parser.parse_args()

    testbenches = sorted(HERE.glob("*_tb.sp"))
    if args.only:
        testbenches = [bench for bench in testbenches if bench.stem in args.only]
    if not testbenches:
        raise SystemExit("no testbench found")
    corners = list(CROSSED) + (list(CORNERS) if args.locked else [])
    build = args.build.resolve()
    build.mkdir(parents=True, exist_ok=True)

    # named testbenches first, so that a long sweep reports the short ones early
    first = args.first or []
    testbenches.sort(key=lambda bench: (first.index(bench.stem) if bench.stem in first else len(first), bench.stem))
    jobs = [(bench, corner) for bench in testbenches for corner in corners]
    results = {bench.stem: {} for bench in testbenches}
    command = " ".join(["python3", os.path.relpath(__file__, ROOT)] + sys.argv[1:])
    started = datetime.datetime.now(datetime.timezone.utc)

    def job(bench, corner):
        result = run(bench, corner, build)
        with LOCK:
            results[bench.stem][corner] = result
            wall = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
            pending = len(jobs) - sum(len(runs) for runs in results.values())
            report(args.out, results, corners, started, command, wall, pending)
        return result

    # the report is rewritten after every run, so an interrupted sweep still leaves its results
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = list(pool.map(lambda pair: job(*pair), jobs))
    failed = sum(1 for result in done if result["error"])
    print(f"{len(done)} runs, {failed} failed, written to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
