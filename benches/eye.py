import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.errors import logic_bits  # noqa: E402
from measure.eye import eye_openings, full_swing_times, open_eye_width  # noqa: E402
from measure.wave import crossings, read_wrdata, rising_ramp, sample, window_mean  # noqa: E402
from benches.fixtures import channel  # noqa: E402
from benches.fixtures.driver import write_driver  # noqa: E402
from benches.sim import rails  # noqa: E402

SETTLING = 8
COUNTED = 127
SYMBOLS = SETTLING + COUNTED + 3
SEED = 0x7F
START = 1e-9
STEP = 5e-12
MAX_STEP = 20e-12
CLOCK_EDGE = 40e-12
CLOCK_PHASE_UI = 0.4
CLOCK_SOURCE_OHM = 50
PAD_COMMON_MODE = 0.9

# CHANNELS
# Figure suffix and ladder of each channel. The first keeps the locked row names.
CHANNELS = (("", channel.PACKAGE), ("2", channel.TRACE))

# THRESHOLDS
# The eye bench sets its DAC codes at the nominal level midpoints, +-2/3 of the outer level and 0,
# through the step that the span run measures at the same corner. The outer levels are the tt
# medians of each channel at the CTLE output.
NOMINAL_OUTER = {"channel": 0.200, "trace": 0.236}
RANGE_OFFSET = 40                   # LSB that range = 1 adds in the code's direction (39 to 41 measured)
FULL_CODE = 127
SPAN_GUARD = 0.050                  # the outer level must sit this far inside the span

# SPAN RAMP
# The input ramps from 0.6 to 1.5 times the DAC's own output over 240 clocks, 1.5 mV a clock at tt.
RAMP_FROM = 0.6
RAMP_TO = 1.5
RAMP_CLOCKS = 240
RAMP_LEAD_CLOCKS = 4
RAMP_SOURCE_OHM = 1e3


# DECKS

def clock_source(delay, ui):
    return (f"pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{ui - CLOCK_EDGE:.6e} {2 * ui:.6e})")


def bias_lines():
    return [
        "* SUPPLY AND BIAS",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        "xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5"
        " vdd 0 bias",
    ]


def whole_delay(trace, ui):
    """The channel's delay in whole UI, rounded down."""
    return int(np.floor(channel.delay(trace) / ui))


def eye_deck(header, netlist, driver, trace, codes, count, ui, wave):
    stop = START + (count + whole_delay(trace, ui)) * ui
    first_edge = START + CLOCK_PHASE_UI * ui - CLOCK_EDGE / 2
    lines = [
        f"* crux-ring eye bench, {trace.title}",
        f".include {header}",
        f".include {netlist}",
        f".include {trace.netlist}",
        f".include {driver}",
        "",
        *bias_lines(),
        "",
        "* DRIVER AND CHANNEL",
        "xdriver tx_p tx_n 0 pam4_driver",
        f"xchannel tx_p tx_n pad_p pad_n 0 {trace.cell}",
        "",
        "* FRONT END",
        "xterm pad_p pad_n in_p in_n vdd 0 rx_term",
        "xctle in_p in_n cp cn ib_ctle cm_ref vdd 0 ctle",
        "cw_cp cp 0 30f",
        "cw_cn cn 0 30f",
        "",
        "* LOADS",
        "xcomp cp cn comp_p comp_n ib_comp vdd 0 ct_comp",
        "ccomp_p comp_p 0 10f",
        "ccomp_n comp_n 0 10f",
        f"vclk_e clk_e_src 0 {clock_source(first_edge, ui)}",
        f"vclk_o clk_o_src 0 {clock_source(first_edge + ui, ui)}",
        f"rclk_e clk_e_src clk_e {CLOCK_SOURCE_OHM}",
        f"rclk_o clk_o_src clk_o {CLOCK_SOURCE_OHM}",
        "",
        "* SLICERS AND THRESHOLD DACS",
    ]
    bias = iter(f"ib_th{index}" for index in range(6))
    for bank, clock_net in (("e", "clk_e"), ("o", "clk_o")):
        for slicer in ("hi", "mid", "lo"):
            name = f"{bank}{slicer}"
            code, wide = codes[slicer]
            lines += [
                f"xdac_{name} {rails(code, 8)} {'vdd' if wide else '0'} {next(bias)} cm_ref "
                f"th_{name}_p th_{name}_n vdd 0 th_dac",
                f"xslicer_{name} cp cn th_{name}_p th_{name}_n {clock_net} q_{name} qb_{name} vdd 0 slicer",
            ]
    lines += [
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {wave} v(cp) v(cn) v(pad_p) v(pad_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def span_deck(header, netlist, ui, wave):
    """One outer slicer with its DAC at full code and range 1, the input ramped through it.

    The front end sits at rest so that the CTLE gives cm_ref and the common mode. An operating
    point first reads both, and the ramp is then centred on the CTLE output common mode and scaled
    to the DAC's own output.
    """
    period = 2 * ui
    start = RAMP_LEAD_CLOCKS * period
    stop = start + RAMP_CLOCKS * period
    lines = [
        "* crux-ring threshold span",
        f".include {header}",
        f".include {netlist}",
        "",
        *bias_lines(),
        "",
        "* FRONT END AT REST",
        f"vpad pad_src 0 {PAD_COMMON_MODE}",
        "rpad_p pad_src pad_p 50",
        "rpad_n pad_src pad_n 50",
        "xterm pad_p pad_n in_p in_n vdd 0 rx_term",
        "xctle in_p in_n cp cn ib_ctle cm_ref vdd 0 ctle",
        "xcomp cp cn comp_p comp_n ib_comp vdd 0 ct_comp",
        "cw_cp cp 0 30f",
        "cw_cn cn 0 30f",
        "",
        "* OUTER SLICER AT FULL CODE",
        f"xdac {rails(FULL_CODE, 8)} vdd ib_th0 cm_ref th_p th_n vdd 0 th_dac",
        "xslicer ramp_p ramp_n th_p th_n clk q qb vdd 0 slicer",
        "cq q 0 5f",
        "cqb qb 0 5f",
        f"vclk clk_src 0 {clock_source(period / 2, ui)}",
        f"rclk clk_src clk {CLOCK_SOURCE_OHM}",
        "",
        "* RAMP",
        "vramp_p ramp_p_src 0 pwl(0 0 1n 0)",
        "vramp_n ramp_n_src 0 pwl(0 0 1n 0)",
        f"rramp_p ramp_p_src ramp_p {RAMP_SOURCE_OHM:g}",
        f"rramp_n ramp_n_src ramp_n {RAMP_SOURCE_OHM:g}",
        "cw_ramp_p ramp_p 0 30f",
        "cw_ramp_n ramp_n 0 30f",
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
        "let common = (v(cp) + v(cn)) / 2",
        "let full = v(th_p) - v(th_n)",
        f"let from_p = common + {RAMP_FROM / 2} * full",
        f"let from_n = common - {RAMP_FROM / 2} * full",
        f"let to_p = common + {RAMP_TO / 2} * full",
        f"let to_n = common - {RAMP_TO / 2} * full",
        "echo \"span_op common $&common full $&full\"",
        f"alter @vramp_p[pwl] = [ 0 $&from_p {start:.6e} $&from_p {stop:.6e} $&to_p ]",
        f"alter @vramp_n[pwl] = [ 0 $&from_n {start:.6e} $&from_n {stop:.6e} $&to_n ]",
        f"tran {STEP:.3e} {stop + period:.6e} 0 2e-11",
        f"wrdata {wave} v(clk) v(q) v(ramp_p) v(ramp_n) v(cp) v(cn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def simulate(deck_text, name, folder, log):
    """Run one deck; any ngspice failure raises. Returns the ngspice log."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    output = folder / f"{name}_ngspice.log"
    begun = time.monotonic()
    with open(output, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = output.read_text()
    if code != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted|"
                              r"timestep too small", text):
        raise RuntimeError(f"ngspice failed on {name} (exit {code}), see {name}_ngspice.log")
    log.write(f"{name}: ngspice done, {usage.ru_utime + usage.ru_stime:.1f} CPU s, "
              f"{time.monotonic() - begun:.1f} s wall\n")
    log.flush()
    return text


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# THRESHOLDS AND SPAN

def span_threshold(inputs, decisions):
    """Threshold from a rising ramp: inputs at each clock and the slicer's 0/1 decisions there.

    The decisions must go from 0 to 1 exactly once, with at least one of each, and the threshold
    is the middle of the last 0 and the first 1.
    """
    inputs, decisions = rising_ramp(inputs, decisions)
    flips = np.flatnonzero(np.diff(decisions) != 0)
    if len(flips) != 1 or decisions[0] != 0:
        raise MeasureError(f"the slicer flips {len(flips)} times, starting at {decisions[0]}, "
                           "not once from 0 to 1")
    return float((inputs[flips[0]] + inputs[flips[0] + 1]) / 2)


def span_margin(span, outers, guard=SPAN_GUARD):
    """Span left over once the largest outer level and its guard are placed inside it."""
    outers = np.asarray(outers, dtype=float)
    if outers.ndim != 1 or outers.size == 0 or not np.all(np.isfinite(outers)):
        raise MeasureError("outer levels must be a non-empty list of finite numbers")
    if not np.isfinite(span) or span <= 0 or np.any(outers <= 0):
        raise MeasureError(f"span {span!r} and outer levels {outers} must be positive")
    return float(span - (np.max(outers) + guard))


def threshold_codes(outer, step):
    """(code, range) of the hi, mid and lo DACs at the nominal level midpoints.

    step is the threshold a code at the slicer input. The outer DACs use range 1, which adds
    RANGE_OFFSET codes in the direction of the code's sign.
    """
    if not (np.isfinite(outer) and outer > 0 and np.isfinite(step) and step > 0):
        raise MeasureError(f"outer level {outer!r} and step {step!r} must be positive")
    wide = int(round(2 * outer / 3 / step)) - RANGE_OFFSET
    if not 1 <= wide <= FULL_CODE:
        raise MeasureError(f"outer code {wide} with range 1 is outside 1 to {FULL_CODE}")
    return {"hi": (wide, True), "mid": (0, False), "lo": (-wide, True)}


def measure_span(wave, ui, vdd):
    record = read_wrdata(wave, ["clk", "q", "ramp_p", "ramp_n", "cp", "cn"])
    t, clock = record["clk"]
    period = 2 * ui
    start = RAMP_LEAD_CLOCKS * period
    stop = start + RAMP_CLOCKS * period
    edges = crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    # The input is read where the clock starts to rise, before the slicer's kickback: at ss_hot the
    # kick at the flip pulled the reading at the clock's midpoint 0.8 mV below the one before it
    inputs = sample(t, record["ramp_p"][1] - record["ramp_n"][1], edges - CLOCK_EDGE)
    decisions = logic_bits(sample(t, record["q"][1], edges + period / 4), vdd)
    common = float(np.mean(sample(t, (record["cp"][1] + record["cn"][1]) / 2, edges)))
    return span_threshold(inputs, decisions), common


# EYE

def measure_eye(wave, launch, ui, trace):
    record = read_wrdata(wave, ["cp", "cn", "pad_p", "pad_n"])
    t, cp = record["cp"]
    cn = record["cn"][1]
    v = cp - cn
    pad = record["pad_p"][1] - record["pad_n"][1]
    symbols, start = launch.symbols, launch.start
    window = (SETTLING, SETTLING + COUNTED - 1)

    # the sweep starts at the whole UI below the channel's delay, and the run is as much longer
    delays = (whole_delay(trace, ui) + np.arange(0.0, 4.0, 0.01)) * ui

    eye = eye_openings(t, v, ui, symbols, start, window, delays)
    low, high = eye["medians"][-3], eye["medians"][3]
    edges = full_swing_times(t, v, ui, symbols, start, window, eye["delay"], low, high)
    width = open_eye_width(t, v, ui, symbols, start, window, delays, eye["delay"])
    first = start + SETTLING * ui + eye["delay"]
    common = window_mean(t, (cp + cn) / 2, first, first + COUNTED * ui)

    # the pad eye goes to the log only
    pad_eye = eye_openings(t, pad, ui, symbols, start, window, delays)
    pad_edges = full_swing_times(t, pad, ui, symbols, start, window, pad_eye["delay"],
                                 pad_eye["medians"][-3], pad_eye["medians"][3])
    return {"eye": eye, "edges": edges, "width": width, "common": common,
            "outer": (high - low) / 2, "pad_eye": pad_eye, "pad_edges": pad_edges}


def log_eye(log, trace, ui, result):
    eye = result["eye"]
    pad_eye, pad_edges, edges = result["pad_eye"], result["pad_edges"], result["edges"]
    log.write(f"{trace.cell} ({trace.title}, {trace.length * 1e3:g} mm)\n")
    log.write(f"  openings low {eye['low']:.4f} middle {eye['middle']:.4f} "
              f"high {eye['high']:.4f} V at {eye['delay'] / ui:.3f} UI\n")
    log.write("  medians " + " ".join(f"{k:+d}: {eye['medians'][k]:.4f}" for k in (-3, -1, 1, 3))
              + " V\n")
    log.write(f"  {len(edges)} full swings, 10-90% mean {np.mean(edges):.3f} UI, "
              f"slowest {np.max(edges):.3f} UI, open width {result['width']:.3f} UI, "
              f"common mode {result['common']:.4f} V\n")
    log.write(f"  pad: worst {pad_eye['worst']:.4f} V, outer {pad_eye['medians'][3]:.4f} V, "
              f"full swings mean {np.mean(pad_edges):.3f} UI, "
              f"slowest {np.max(pad_edges):.3f} UI\n")


# MAIN

def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    ui = 1.0 / float(os.environ["SIGNOFF_BAUD"])

    with open(folder / "eye.log", "w") as log:
        log.write(f"symbols {SYMBOLS}, settling {SETTLING}, counted {COUNTED}, UI {ui:.4e} s, "
                  f"maximum step {MAX_STEP:.1e} s\n")
        driver = folder / "driver.sp"
        # The same points as B sources, which set no breakpoints. The step cut at each of the
        # 13 points of every edge took 47% of the time steps.
        launch = write_driver(driver, SYMBOLS, 1.0 / ui, SEED, START, breakpoints=False)
        try:
            # SPAN
            span_wave = folder / "span_wave.txt"
            span_wave.unlink(missing_ok=True)
            text = simulate(span_deck(header, netlist, ui, span_wave), "span", folder, log)
            log.write("".join(line + "\n" for line in text.splitlines() if line.startswith("span_op")))
            span, span_common = measure_span(span_wave, ui, vdd)
            step = span / (FULL_CODE + RANGE_OFFSET)
            log.write(f"span {span * 1e3:.2f} mV at common mode {span_common:.4f} V, "
                      f"{step * 1e3:.3f} mV a code\n")

            # EYES
            jobs = {}
            for suffix, trace in CHANNELS:
                codes = threshold_codes(NOMINAL_OUTER[trace.cell], step)
                log.write(f"{trace.cell} codes " + ", ".join(
                    f"{key} {code}{' range 1' if wide else ''}" for key, (code, wide) in codes.items())
                    + "\n")
                wave = folder / f"eye_wave{suffix}.txt"
                wave.unlink(missing_ok=True)
                jobs[suffix] = (trace, wave, eye_deck(header, netlist, driver, trace, codes, SYMBOLS,
                                                      ui, wave))
            with ThreadPoolExecutor(max_workers=2) as pool:
                running = [pool.submit(simulate, deck, f"eye{suffix}", folder, log)
                           for suffix, (_, _, deck) in jobs.items()]
                for job in running:
                    job.result()
            results = {suffix: measure_eye(wave, launch, ui, trace)
                       for suffix, (trace, wave, _) in jobs.items()}
        except (RuntimeError, MeasureError) as error:
            log.write(f"eye bench failed: {error}\n")
            return 1

        for suffix, (trace, _, _) in jobs.items():
            log_eye(log, trace, ui, results[suffix])
        outers = [result["outer"] for result in results.values()]
        margin = span_margin(span, outers)
        minutes = cpu_seconds() / 60
        log.write(f"CPU {minutes:.2f} min\n")

    first, second = results[""], results["2"]
    print(f"worst_mv = {first['eye']['worst'] * 1e3:.2f}")
    print(f"outer_mv = {first['outer'] * 1e3:.2f}")
    print(f"edge_ui = {np.max(first['edges']):.4f}")
    print(f"width_ui = {first['width']:.3f}")
    print(f"out_cm_v = {first['common']:.4f}")
    print(f"worst2_mv = {second['eye']['worst'] * 1e3:.2f}")
    print(f"outer2_mv = {second['outer'] * 1e3:.2f}")
    print(f"span_mv = {span * 1e3:.2f}")
    print(f"span_margin_mv = {margin * 1e3:.2f}")
    print(f"cpu_min = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
