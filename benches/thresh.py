"""Threshold bench: three mismatched slicers and th_dacs, trained by thr_adapt, then measured."""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

from sim import ROOT, BenchError, corner, logger, run  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.errors import logic_bits  # noqa: E402
from measure.wave import crossings, read_wrdata, rising_ramp, sample  # noqa: E402

CELLS = ["rx_term", "ctle", "slicer", "th_dac", "bias"]
SLICERS = ("hi", "mid", "lo")
BITS = 8

# LEVELS
# The outer level at the slicers is the tt median of the package channel at the CTLE output (eye
# bench). Every DAC stays at range 0, which spans the walks to both neighbouring levels; range 1
# starts near 100 mV and cannot reach the inner level.
OUTER = 0.200
TARGETS = {"hi": 2 * OUTER / 3, "mid": 0.0, "lo": -2 * OUTER / 3}
LEVEL_ABOVE = {"hi": OUTER, "mid": OUTER / 3, "lo": -OUTER / 3}
LEVEL_BELOW = {"hi": OUTER / 3, "mid": -OUTER / 3, "lo": -OUTER}

# ADAPTATION
# Register defaults of the logic (regs.sv). The lane measures about six word clocks from a slicer
# decision to thr_adapt; the wrapper delays every word by that much.
SETTLE_WORDS = 12
OBSERVE_WORDS = 4
LATENCY_WORDS = 6
WALK_LIMIT = 512
CLOCKS_PER_WORD = 8            # bank symbols in a 16-symbol word
STEP_WORDS = SETTLE_WORDS + OBSERVE_WORDS + 3

# RAMPS
# Each slicer has a source of its own, so the three thresholds are ramped in one run. A ramp holds
# its first value for LEAD clocks, so the DAC outputs carry a run's kickback, then rises one step
# a clock. The coarse ramp finds the flip, the fine ramp reads it.
LEAD = 16
COARSE = (0.090, 5e-3)         # half width and step, V
FINE = (0.005, 0.25e-3)
TRAINED = (0.003, 0.25e-3)     # the walk's model puts the trained threshold within about 1 mV
SETTLING_CLOCKS = 20           # after the one-LSB step at the end of the fine run
SOURCE_OHM = 1e3               # about the CTLE's output resistance
WIRE = 30e-15
OTHER_LOADS = 60e-15           # the other bank's slicers and ct_comp on the CTLE output
PAD_COMMON_MODE = 0.9
GAIN_CODES = 4
# Gain from DAC output to threshold for the second point's guess only; the first seeds measured
# 1.06 to 1.19 with these input loads.
GUESS_GAIN = 1.1
SHIFTS = 2
MAX_STRAYS = 3                 # decisions off a ramp's step before the ramp counts as garbled
INPUT_LEAD = 60e-12
CLOCK_EDGE = 40e-12
CLOCK_OHM = 50
STEP = 5e-12
MAX_STEP = 20e-12


# MISMATCH
# The kit's own mismatch model (sw_mm_* in models_global.spice, sigma = A / sqrt(W L m)) is switched
# on for every device of the deck and drawn from the seed. Every die deck has the same instances in
# the same order, so each draws the same die.
def mismatch_lines(seed):
    if seed is None:
        return []
    return [".param MC_MM_SWITCH=1", f".option seed={seed + 1}"]


# DECKS

def bits(code):
    value = int(code) & 0xFF
    return [(value >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def code_source(name, bit, code, vdd):
    """One code bit: a DC level, or a step at time t from the first code to the second."""
    if isinstance(code, tuple):
        first, second, t = code
        low, high = bits(first)[BITS - 1 - bit] * vdd, bits(second)[BITS - 1 - bit] * vdd
        return f"vb_{name}{bit} b_{name}{bit} 0 pwl(0 {low} {t:.6e} {low} {t + 50e-12:.6e} {high})"
    return f"vb_{name}{bit} b_{name}{bit} 0 {bits(code)[BITS - 1 - bit] * vdd}"


def ramp_source(name, common, points):
    """Differential input of one slicer from (time, volts) points, centred on common."""
    half_p = " ".join(f"{t:.6e} {common + v / 2:.6f}" for t, v in points)
    half_n = " ".join(f"{t:.6e} {common - v / 2:.6f}" for t, v in points)
    return [f"vin_{name}_p src_{name}_p 0 pwl({half_p})",
            f"vin_{name}_n src_{name}_n 0 pwl({half_n})",
            f"rin_{name}_p src_{name}_p in_{name}_p {SOURCE_OHM:g}",
            f"rin_{name}_n src_{name}_n in_{name}_n {SOURCE_OHM:g}",
            f"cw_in_{name}_p in_{name}_p 0 {WIRE:.3e}",
            f"cw_in_{name}_n in_{name}_n 0 {WIRE:.3e}",
            f"cl_in_{name}_p in_{name}_p 0 {OTHER_LOADS:.3e}",
            f"cl_in_{name}_n in_{name}_n 0 {OTHER_LOADS:.3e}"]


def die(env, seed, codes, inputs, common, period):
    """Bias, front end at rest for cm_ref, and three slicers with their DACs at range 0."""
    vdd = env["vdd"]
    lines = [
        f".include {env['header']}",
        *mismatch_lines(seed),
        f".include {env['netlist']}",
        "",
        "* SUPPLY AND BIAS",
        f"vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        "xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5"
        " vdd 0 bias",
        "",
        "* FRONT END AT REST",
        f"vpad pad_src 0 {PAD_COMMON_MODE}",
        "rpad_p pad_src pad_p 50",
        "rpad_n pad_src pad_n 50",
        "xterm pad_p pad_n ctle_in_p ctle_in_n vdd 0 rx_term",
        "xctle ctle_in_p ctle_in_n cp cn ib_ctle cm_ref vdd 0 ctle",
        f"cw_cp cp 0 {WIRE:.3e}",
        f"cw_cn cn 0 {WIRE:.3e}",
        "",
        "* CLOCK",
        f"vclk clk_src 0 pulse(0 {vdd} {period / 2:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
        f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
        f"rclk clk_src clk {CLOCK_OHM}",
    ]
    for index, name in enumerate(SLICERS):
        lines += ["", f"* SLICER {name.upper()}"]
        lines += [code_source(name, bit, codes[name], vdd) for bit in range(BITS - 1, -1, -1)]
        lines += ramp_source(name, common, inputs[name])
        code_nets = " ".join(f"b_{name}{bit}" for bit in range(BITS - 1, -1, -1))
        lines += [
            f"xdac_{name} {code_nets} 0 ib_th{index} cm_ref th_{name}_p th_{name}_n vdd 0 th_dac",
            f"xslicer_{name} in_{name}_p in_{name}_n th_{name}_p th_{name}_n clk q_{name} qb_{name} vdd 0 slicer",
            f"cq_{name} q_{name} 0 5f",
            f"cqb_{name} qb_{name} 0 5f",
        ]
    return lines


def op_control(env, codes):
    """DAC outputs with every bit low and with each bit set alone, for every slicer at once; the
    codes are restored for the transient."""
    vdd = env["vdd"]
    lines = [f"alter vb_{name}{bit} dc = 0" for name in SLICERS for bit in range(BITS)]
    lines += ["op", *[f"let base_{name} = v(th_{name}_p) - v(th_{name}_n)" for name in SLICERS],
              *[f"echo \"dac {name} base $&base_{name}\"" for name in SLICERS], "destroy"]
    for bit in range(BITS):
        lines += [f"alter vb_{name}{bit} dc = {vdd}" for name in SLICERS]
        lines += ["op"]
        lines += [f"let out_{name} = v(th_{name}_p) - v(th_{name}_n)" for name in SLICERS]
        lines += [f"echo \"dac {name} {bit} $&out_{name}\"" for name in SLICERS]
        lines += ["destroy"]
        lines += [f"alter vb_{name}{bit} dc = 0" for name in SLICERS]
    lines += [f"alter vb_{name}{bit} dc = {bits(codes[name])[BITS - 1 - bit] * vdd}"
              for name in SLICERS for bit in range(BITS)]
    return lines


def deck(title, body, control):
    return "\n".join([title, *body, "", ".option klu", ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=7", *control,
                      ".endc", ".end"]) + "\n"


def transient(stop, wave):
    saves = ["clk"] + [f"{kind}_{name}" for name in SLICERS for kind in ("q",)]
    saves += [f"v(in_{name}_p,in_{name}_n)" for name in SLICERS]
    saves += [f"v(th_{name}_p,th_{name}_n)" for name in SLICERS]
    return [f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", f"wrdata {wave} {' '.join(saves)}"]


def ramps(centres, window, period):
    """Rising ramps around each centre: (points of each source, first ramp clock, clocks)."""
    half, step = window
    clocks = int(round(2 * half / step))
    start = (LEAD + 0.5) * period
    stop = start + clocks * period
    points = {name: [(0.0, centre - half), (start, centre - half), (stop, centre + half)]
              for name, centre in centres.items()}
    return points, clocks


# MEASUREMENTS ON A RUN

def read_dac_ops(text):
    """{slicer: (output at code 0, output step of each bit, bit 0 first)} from the op echoes."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "dac" and fields[1] in SLICERS:
            found[(fields[1], fields[2])] = float(fields[3])
    result = {}
    for name in SLICERS:
        keys = [(name, "base")] + [(name, str(bit)) for bit in range(BITS)]
        missing = [key for key in keys if key not in found]
        if missing:
            raise BenchError(f"DAC operating points missing for {missing}")
        base = found[(name, "base")]
        result[name] = (base, [found[(name, str(bit))] - base for bit in range(BITS)])
    return result


def dac_output(transfer, code):
    base, weights = transfer
    value = int(code) & 0xFF
    return base + sum(weight for bit, weight in enumerate(weights) if (value >> bit) & 1)


def nearest_code(transfer, target):
    codes = np.arange(-128, 128)
    outputs = np.array([dac_output(transfer, code) for code in codes])
    return int(codes[np.argmin(np.abs(outputs - target))])


def nearest_code_model(transfer, anchor, target):
    codes = np.arange(-128, 128)
    model = np.array([model_threshold(transfer, anchor, code) for code in codes])
    return int(codes[np.argmin(np.abs(model - target))])


def step_fit(decisions):
    """Position of the 0-to-1 step that disagrees with the fewest decisions, and that count. A
    position of 0 means every decision should be 1, and the ramp's length that none should."""
    decisions = np.asarray(decisions)
    ones_before = np.concatenate([[0], np.cumsum(decisions)])
    zeros_after = np.concatenate([np.cumsum((1 - decisions)[::-1])[::-1], [0]])
    cost = ones_before + zeros_after
    best = np.flatnonzero(cost == cost.min())
    return int(best[len(best) // 2]), int(cost.min())


def flip_threshold(inputs, decisions):
    """Input of a rising ramp where the slicer flips: midway between the inputs on either side of
    the best-fitting step. Returns the threshold and the number of decisions off the step."""
    inputs, decisions = rising_ramp(inputs, decisions)
    position, strays = step_fit(decisions)
    if strays > MAX_STRAYS:
        raise MeasureError(f"{strays} decisions disagree with the best step, more than {MAX_STRAYS}")
    if position in (0, len(decisions)):
        raise MeasureError(f"the ramp does not cross the threshold (decisions {''.join(map(str, decisions))})")
    return float((inputs[position - 1] + inputs[position]) / 2), strays


def ramp_thresholds(wave, vdd, period, first, clocks):
    """Threshold of every slicer from a ramp run, "above" or "below" for a slicer whose ramp missed
    its flip on that side, and the count of earlier flips where there were any."""
    names = ["clk"] + [f"q_{name}" for name in SLICERS] + [f"v(in_{name}_p,in_{name}_n)" for name in SLICERS]
    record = read_wrdata(wave, names)
    t, clock = record["clk"]
    edges = crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges > first]
    if len(edges) < clocks + 1:
        raise MeasureError(f"{len(edges)} clock edges on the ramp, {clocks + 1} expected")
    edges = edges[:clocks + 1]
    found, strays = {}, {}
    for name in SLICERS:
        # the input is read just before the edge, clear of the kick of the decision
        inputs = sample(t, record[f"v(in_{name}_p,in_{name}_n)"][1], edges - INPUT_LEAD)
        # q settles well within the clock, so it is read just before the next edge
        decisions = logic_bits(sample(t, record[f"q_{name}"][1], edges + 0.9 * period), vdd)
        # a ramp whose best step lies at one end has missed the flip: "below" where it reads 1
        position, _ = step_fit(decisions)
        if position in (0, len(decisions)):
            found[name] = "below" if position == 0 else "above"
            continue
        found[name], earlier = flip_threshold(inputs, decisions)
        if earlier:
            strays[name] = earlier
    return found, strays


def settling_time(t, output, edges, t_step):
    """Time from a code step to the last clock where the DAC output is 10% of the step away."""
    values = sample(t, output, edges)
    before = values[edges < t_step]
    after_edges = edges[edges > t_step]
    after = values[edges > t_step]
    if len(before) < 1 or len(after) < 8:
        raise MeasureError("too few clocks around the code step")
    final = float(np.mean(after[-4:]))
    change = final - before[-1]
    if abs(change) < 0.5e-3:
        raise MeasureError(f"the code step moves the DAC output by {change * 1e3:.2f} mV only")
    away = np.flatnonzero(np.abs(after - final) > 0.1 * abs(change))
    if len(away) == 0:
        return float(after_edges[0] - t_step)
    last = away[-1]
    if last >= len(after) - 4:
        raise MeasureError("the DAC output does not settle within the run")
    return float(after_edges[last + 1] - t_step)


# RUNS

def nominal_transfer(env, period, log):
    """The block run, one deck without mismatch: the CTLE output common mode, where the slicer
    inputs then sit, and the DAC transfers, which give the codes at the nominal thresholds."""
    zero = {name: 0 for name in SLICERS}
    inputs = {name: [(0.0, 0.0)] for name in SLICERS}
    body = die(env, None, zero, inputs, PAD_COMMON_MODE, period)
    control = ["op", "let common = (v(cp) + v(cn)) / 2", "echo \"common $&common\"",
               "set common_text = \"$&common\"", "destroy"]
    control += [f"alter @vin_{name}_{side}[pwl] = [ 0 $common_text 1e-9 $common_text ]"
                for name in SLICERS for side in "pn"]
    text = run_text(deck("crux-ring thresh block run", body, control + op_control(env, zero)), "nominal", env, log)
    common = read_common(text, env["vdd"])
    transfer = read_dac_ops(text)
    presets = {name: nearest_code(transfer[name], TARGETS[name]) for name in SLICERS}
    log(f"CTLE output common mode {common:.4f} V")
    log("nominal DAC: " + ", ".join(
        f"{name} {transfer[name][0] * 1e3:.2f} mV at 0, {transfer[name][1][0] * 1e3:.3f} mV a code, "
        f"preset {presets[name]}" for name in SLICERS))
    return common, presets


def run_text(text, name, env, log):
    run(text, name, env, log)
    return (env["dir"] / f"{name}.log").read_text()


def read_common(text, vdd):
    """CTLE output common mode at rest from the block run's echo."""
    values = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "common":
            try:
                values.append(float(fields[1]))
            except (IndexError, ValueError):
                raise BenchError(f"garbled common-mode line {line!r}") from None
    if len(values) != 1 or not 0.5 < values[0] < vdd:
        raise BenchError(f"CTLE output common mode not read ({values})")
    return values[0]


def die_ramps(env, seed, codes, centres, window, period, common, name, log, with_ops=False,
              step_to=None):
    """One ramp run on the mismatched die; with_ops adds the DAC operating points first."""
    points, clocks = ramps(centres, window, period)
    first = LEAD * period
    stop = points[SLICERS[0]][-1][0] + 2 * period
    t_step = None
    if step_to is not None:
        t_step = stop + 0.25 * period
        codes = {key: (codes[key], step_to[key], t_step) for key in SLICERS}
        stop = t_step + SETTLING_CLOCKS * period
    body = die(env, seed, codes, points, common, period)
    wave = env["dir"] / f"{name}.dat"
    wave.unlink(missing_ok=True)
    control = (op_control(env, codes) if with_ops else []) + transient(stop, wave)
    text = run_text(deck(f"crux-ring thresh {name}", body, control), name, env, log)
    found, strays = ramp_thresholds(wave, env["vdd"], period, first, clocks)
    if strays:
        log(f"{name}: flips before the last one {strays}")
    extra = {}
    if with_ops:
        extra["transfer"] = read_dac_ops(text)
    if t_step is not None:
        record = read_wrdata(wave, ["clk"] + [f"v(th_{key}_p,th_{key}_n)" for key in SLICERS])
        t, clock = record["clk"]
        edges = crossings(t, clock, env["vdd"] / 2, "rise")
        edges = edges[edges > t_step - 4 * period]
        extra["settling"] = {key: settling_time(t, record[f"v(th_{key}_p,th_{key}_n)"][1], edges, t_step)
                             for key in SLICERS}
    return found, extra


def missed(found):
    return [key for key in SLICERS if isinstance(found[key], str)]


def threshold_on_die(env, seed, codes, guesses, period, common, name, log, window=FINE, **options):
    """Fine thresholds at the codes from a fine ramp around the guesses. A slicer whose ramp misses
    gets the next window on the side where it missed, and a coarse ramp after SHIFTS windows."""
    centres = dict(guesses)
    found, extra = die_ramps(env, seed, codes, centres, window, period, common, f"{name}_fine", log, **options)
    for shift in range(1, SHIFTS + 1):
        if not missed(found):
            return found, extra
        log(f"{name}: fine ramp missed {({key: found[key] for key in missed(found)})}, next window")
        for key in missed(found):
            centres[key] += (1 if found[key] == "above" else -1) * 1.8 * window[0]
        found, extra = die_ramps(env, seed, codes, centres, window, period, common, f"{name}_fine{shift + 1}",
                                 log, **options)
    if missed(found):
        log(f"{name}: fine ramps missed {missed(found)}, coarse ramp around the guesses")
        coarse, _ = die_ramps(env, seed, codes, guesses, COARSE, period, common, f"{name}_coarse", log)
        if missed(coarse):
            raise BenchError(f"{name}: coarse ramp of +-{COARSE[0] * 1e3:.0f} mV missed {missed(coarse)}")
        centres = {key: (coarse[key] if key in missed(found) else centres[key]) for key in SLICERS}
        found, extra = die_ramps(env, seed, codes, centres, window, period, common, f"{name}_fine_last", log,
                                 **options)
        if missed(found):
            raise BenchError(f"{name}: fine ramp missed {missed(found)} after the coarse ramp")
    return found, extra


# WALK

def model_threshold(transfer, anchor, code):
    """Threshold of a die's slicer at a code, from two measured (code, threshold) points and the
    DAC's own output between them. The second point is the finer one and the model is anchored on
    it. Points fewer than GAIN_CODES apart give no gain, and one is taken."""
    (first, t_first), (second, t_second) = anchor
    v_first, v_second = dac_output(transfer, first), dac_output(transfer, second)
    gain = (t_second - t_first) / (v_second - v_first) if abs(second - first) >= GAIN_CODES else 1.0
    return t_second + gain * (dac_output(transfer, code) - v_second)


def walk_bound(transfer, anchors, presets):
    """Word clocks that cover reset, the latency and every walk step with margin."""
    steps = 0
    for name in SLICERS:
        codes = np.arange(-128, 128)
        model = np.array([model_threshold(transfer[name], anchors[name], code) for code in codes])
        above = codes[np.argmin(np.abs(model - LEVEL_ABOVE[name]))]
        below = codes[np.argmin(np.abs(model - LEVEL_BELOW[name]))]
        steps += abs(above - presets[name]) + abs(above - below) + 12
    return 64 + steps * STEP_WORDS


def compile_wrapper(env, presets, log):
    """The wrapper, thr_adapt and the package for Icarus under d_cosim, the presets as parameters."""
    compiler = shutil.which("iverilog")
    if not compiler:
        raise BenchError("iverilog is not on PATH")
    image = env["dir"] / "thresh_top"
    parameters = [f"-Pthresh_top.Code{key.capitalize()}={presets[key] & 0xFF}" for key in SLICERS]
    parameters += [f"-Pthresh_top.SettleWords={SETTLE_WORDS}", f"-Pthresh_top.ObserveWords={OBSERVE_WORDS}",
                   f"-Pthresh_top.LatencyWords={LATENCY_WORDS}", f"-Pthresh_top.WalkLimit={WALK_LIMIT}"]
    sources = [ROOT / "rtl/crux_pkg.sv", ROOT / "rtl/thr_adapt.sv", BENCHES / "thresh/thresh_top.sv"]
    build = subprocess.run([compiler, "-g2012", "-s", "thresh_top", *parameters, "-o", str(image),
                            *map(str, sources)], capture_output=True, text=True)
    # Icarus notes its partial support of constant selects in always_comb; those are not failures
    messages = [line for line in (build.stdout + build.stderr).splitlines() if "sorry:" not in line]
    if build.returncode != 0 or not image.is_file():
        raise BenchError("iverilog failed: " + "; ".join(messages[:3]))
    log(f"wrapper compiled with presets {presets}")
    return image


def walk_deck(image, transfer, anchors, tau, period, stop):
    """thr_adapt in d_cosim against the die's slicers as comparators on their measured thresholds,
    each DAC settling with its own measured time constant."""
    outputs = ["fin", "fault"] + [f"c_{name}{bit}" for name in SLICERS for bit in range(BITS - 1, -1, -1)]
    compared = [(level, name) for name in SLICERS for level in (3, 2, 1, 0)]
    word = CLOCKS_PER_WORD * period
    lines = [
        "crux-ring thresh walk",
        ".model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
        ".model compare adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)",
        ".model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=1e-12",
        "",
        "* WORD CLOCK AND LOGIC",
        f"vclk clk 0 pulse(0 1 {word / 2:.6e} 10p 10p {word / 2 - 10e-12:.6e} {word:.6e})",
        "aclk [clk] [dclk] to_digital",
        "acompare [" + " ".join(f"%vd level{level} th_{name}" for level, name in compared) + "] ["
        + " ".join(f"above{level}_{name}" for level, name in compared) + "] compare",
        "alogic [dclk " + " ".join(f"above{level}_{name}" for level, name in compared)
        + f"] [{' '.join(outputs)}] logic",
        f"aout [{' '.join(outputs)}] [{' '.join('a_' + net for net in outputs)}] to_analog",
        "",
        "* LEVELS",
        *(f"vlevel{index} level{index} 0 {OUTER * value / 3:.6e}" for index, value in enumerate((-3, -1, 1, 3))),
        "",
        "* THRESHOLDS",
    ]
    for name in SLICERS:
        base, weights = transfer[name]
        offset = model_threshold(transfer[name], anchors[name], 0)
        gain = (model_threshold(transfer[name], anchors[name], 1) - offset) / weights[0]
        terms = " + ".join(f"{gain * weights[bit]:.6e} * v(a_c_{name}{bit})" for bit in range(BITS))
        lines += [f"btarget_{name} target_{name} 0 V = {offset:.6e} + {terms}",
                  f"rtau_{name} target_{name} th_{name} 1k",
                  f"ctau_{name} th_{name} 0 {tau[name] / 1e3:.6e}"]
    # the run stops once the wrapper reports the bank's walks done, and reads the last point
    control = ["stop when v(a_fin) > 0.9", f"tran {period / 8:.3e} {stop:.6e} 0 {word / 2:.3e}",
               "let last = length(time) - 1", "let end_time = time[last]",
               "echo \"walk time $&end_time\""]
    for net in outputs:
        control += [f"let value = v(a_{net})[last]", f"echo \"walk {net} $&value\""]
    return "\n".join(lines + ["", ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def read_walk(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "walk":
            values[fields[1]] = float(fields[2])
    needed = ["time", "fin", "fault"] + [f"c_{name}{bit}" for name in SLICERS for bit in range(BITS)]
    missing = [net for net in needed if net not in values]
    if missing:
        raise BenchError(f"walk left no value for {missing[:4]}")
    end_time = values.pop("time")
    if any(0.1 < value < 0.9 for value in values.values()):
        raise BenchError("walk outputs are not logic levels")
    level = {net: int(value > 0.5) for net, value in values.items()}
    codes = {}
    for name in SLICERS:
        unsigned = sum(level[f"c_{name}{bit}"] << bit for bit in range(BITS))
        codes[name] = unsigned - 256 if unsigned > 127 else unsigned
    return level["fin"], level["fault"], codes, end_time


# MAIN

def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="build the corner without signoff (runs by hand)")
    parser.add_argument("--seed", type=int, default=None, help="mismatch seed for runs by hand")
    args = parser.parse_args()
    if args.corner:
        sys.path.insert(0, str(BENCHES / "blocks"))
        from ring_corners import environment
        if args.seed is None:
            raise BenchError("--corner needs --seed")
        folder = ROOT / "build" / "thresh" / f"{args.corner}_seed{args.seed}"
        os.environ.update(environment(args.corner, folder, CELLS))
        os.environ["SIGNOFF_SEED"] = str(args.seed)
    env = corner()
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    if not seed_text.strip().isdigit():
        raise BenchError(f"SIGNOFF_SEED must be a non-negative integer, not {seed_text!r}")
    seed = int(seed_text)
    log = logger(env, "thresh")
    period = 2 / env["baud"]
    log(f"corner {env['name']}, seed {seed}, outer level {OUTER * 1e3:.0f} mV, settle {SETTLE_WORDS} "
        f"and observe {OBSERVE_WORDS} words, latency {LATENCY_WORDS} words")

    # BLOCK RUN
    common, presets = nominal_transfer(env, period, log)

    # DIE AT THE PRESETS
    guesses = {name: TARGETS[name] for name in SLICERS}
    coarse, extra = die_ramps(env, seed, presets, guesses, COARSE, period, common, "preset_coarse", log,
                              with_ops=True)
    transfer = extra["transfer"]
    if missed(coarse):
        raise BenchError(f"preset coarse ramp of +-{COARSE[0] * 1e3:.0f} mV missed {missed(coarse)}")

    # SECOND POINT
    # The code that the coarse point puts on the target, read by a fine ramp, gives each slicer's
    # gain from DAC output to threshold; the run ends with a one-LSB step for the DAC settling.
    anchors = {name: ((presets[name], coarse[name]),
                      (presets[name] + GAIN_CODES, coarse[name] + GUESS_GAIN * (
                          dac_output(transfer[name], presets[name] + GAIN_CODES)
                          - dac_output(transfer[name], presets[name]))))
               for name in SLICERS}
    second = {name: nearest_code_model(transfer[name], anchors[name], TARGETS[name]) for name in SLICERS}
    guesses = {name: model_threshold(transfer[name], anchors[name], second[name]) for name in SLICERS}
    step_to = {name: second[name] - 1 for name in SLICERS}
    measured, extra = threshold_on_die(env, seed, second, guesses, period, common, "second", log,
                                       step_to=step_to)
    anchors = {name: ((presets[name], coarse[name]), (second[name], measured[name])) for name in SLICERS}
    settling = extra["settling"]
    tau = {name: max(settling[name], 1e-9) / math.log(10) for name in SLICERS}
    log("die: " + ", ".join(
        f"{name} code {presets[name]} coarse {coarse[name] * 1e3:+.1f} mV, code {second[name]} "
        f"{measured[name] * 1e3:+.2f} mV (offset "
        f"{(measured[name] - dac_output(transfer[name], second[name])) * 1e3:+.2f} mV, gain "
        f"{(model_threshold(transfer[name], anchors[name], 1) - model_threshold(transfer[name], anchors[name], 0)) / transfer[name][1][0]:.4f}), "
        f"one LSB down settles to 10% in {settling[name] * 1e9:.1f} ns" for name in SLICERS))

    # WALK
    image = compile_wrapper(env, presets, log)
    words = walk_bound(transfer, anchors, presets)
    stop = words * CLOCKS_PER_WORD * period
    text = run_text(walk_deck(image, transfer, anchors, tau, period, stop), "walk", env, log)
    finished, fault, final, end_time = read_walk(text)
    log(f"walk: finished {finished} after {end_time / (CLOCKS_PER_WORD * period):.0f} of {words} word "
        f"clocks, fault {fault}, codes {final}")
    if not finished or fault:
        raise BenchError(f"thr_adapt did not finish the bank's walks (finished {finished}, fault {fault})")

    # DIE AT THE TRAINED CODES
    predicted = {name: model_threshold(transfer[name], anchors[name], final[name]) for name in SLICERS}
    trained, _ = threshold_on_die(env, seed, final, predicted, period, common, "trained", log,
                                  window=TRAINED)
    errors = {name: trained[name] - TARGETS[name] for name in SLICERS}
    for name in SLICERS:
        log(f"{name}: code {final[name]}, threshold {trained[name] * 1e3:+.2f} mV against "
            f"{TARGETS[name] * 1e3:+.2f} mV, error {errors[name] * 1e3:+.2f} mV "
            f"(walk model {predicted[name] * 1e3:+.2f} mV)")
    worst = max(abs(value) for value in errors.values())
    minutes = cpu_minutes()
    log(f"worst {worst * 1e3:.2f} mV, {minutes:.2f} CPU minutes")
    print(f"worst_mv = {worst * 1e3:.2f}")
    print(f"cpu_min = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"thresh: {error}", file=sys.stderr)
        sys.exit(1)
