import re
import sys
from pathlib import Path

import numpy as np

import clock_path
from clock_path import SOLVER, bus, instance
from defaults import DEFAULTS
from fixtures import driver
from sim import ROOT, BenchError, run
from measure import MeasureError
from measure import budget, prbs, wave
from measure.lock import wrapped_ui

# benches/model.py would shadow the model package, so the root goes first for this import
sys.path.insert(0, str(ROOT))
from model import crux_model  # noqa: E402

# RING RUNS
# Every ring run is the lane's clock-path deck with injection off and the data 3% slow, as in
# clock_path.free_running, so that the ring reads at a code what the lane's search reads there.
# A ring code step upsets the ring's bias node for tens of ns, so each ring code gets a run of
# its own, while fine and pdtrim, which the ring does not see, step within a run. The frequency
# holds from about 6 ns after the operating point (schematic, tt: code 320 read 737.09 MHz from
# 8 to 20 ns and 736.96 MHz from 22 to 34 ns). The data edges move a reading by up to 0.2% from
# one window to the next, so the reference code is read over the lane's own window, and the search
# codes, which only place it, over a shorter one. The slope is that of a parabola through every
# code read.
RING_WINDOW_FROM = 8e-9
SEARCH_STOP = 16e-9
SEARCH_CODES = (64, 160, 320)  # code 64 also shows that a low code runs; code 0 starts too slowly at ss_cold
RING_TOP_CODE = 511
REF_SWITCH = 24e-9            # fine 0 and pdtrim 0 before, fine 7 and pdtrim 15 after
REF_STOP = clock_path.FREE_STOP
SWITCH_SETTLE = 2e-9
DECISION_READ = 20e-12
BANK_CLOCK_LOAD = 60e-15      # each bank on clk_e and clk_o, as the lane's fine table loads them
BIT_EDGE = 50e-12

# SINGLE PULSES
KICKS = 8
KICK_SPACING_UI = 8.125       # each pulse lands an eighth of a UI later on the ring
KICK_FIRST_EDGE = 7e-9
KICK_SETTLE_UI = 2.0          # ring edges skipped after a pulse
KICK_LEVEL = 3                # isolated -3 to +3 transitions
RING_SETTLE_KICK = 11e-9      # first transition; the ring holds its frequency from about 6 ns

# FRONT END
SAMPLES_PER_UI = 64          # the model's step, and the pad wave's
FRONT_SETTLE = 12             # symbols before the counted pattern period
FRONT_STEP = 5e-12
AC_POINTS = 20                # a decade
FIT_BAND = (20e6, 2.5e9)

# THRESHOLDS
# Four slicers with their DACs behind the CTLE at rest: codes -80, 0 and +80 with range 0 and
# +40 with range 1. Each input ramps over +-RAMP_SPAN about RAMP_RATIO times its DAC's own output
# in RAMP_CLOCKS, which holds transfer ratios from 0.93 to 1.27 at 210 mV (1.6 mV a clock).
THRESHOLD_CODES = ((-80, 0), (0, 0), (80, 0), (40, 1))
RAMP_RATIO = 1.1
RAMP_SPAN = 0.035
ZERO_SPAN = 0.008
RAMP_CLOCKS = 45
RAMP_LEAD_CLOCKS = 4

# DECKS
def stepped_bits(prefix, width, steps, vdd):
    """PWL sources holding bus `prefix` at each (time, code) of `steps` from that time on."""
    lines = []
    for bit in range(width):
        points = []
        level = None
        for time, code in steps:
            value = vdd * ((int(code) >> bit) & 1)
            if level is None:
                points += [(0.0, value)]
            elif value != level:
                points += [(time, level), (time + BIT_EDGE, value)]
            level = value
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl({text})")
    return lines


def replace_instance(text, label, line):
    pattern = re.compile(rf"^{label} .*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"the clock-path deck has no single {label} line")
    return pattern.sub(lambda _: line, text)


def ring_deck(env, cells, name, ring_steps, fine_steps, trim_steps, stop, saves, banks=False):
    """Clock path with injection off and the ring, fine and pdtrim codes stepped over the run;
    with `banks`, clk_e and clk_o carry the banks' load."""
    codes = {"ring": 0, "inj": 0, "pw": DEFAULTS["pw"], "pdtrim": 0, "sel": 0, "fine": 0}
    baud = env["baud"] * (1 - clock_path.FREE_DETUNE)
    count = int(np.ceil((stop - clock_path.LAUNCH) * baud)) + 1
    path = env["dir"] / f"{name}.txt"
    text, launch = clock_path.deck(env, cells, codes, baud, count, saves, path)
    supply = {"vdd": "vdd", "vss": "0"}
    phases = {phase: phase for phase in clock_path.PHASES}
    text = replace_instance(text, "xring", instance(cells, "xring", "ring_osc", {
        **{f"ring{bit}": f"ring{bit}" for bit in range(9)}, "ibias": "ib_ring", "iring": "iring",
        "iring_pg": "iring_pg", "tail2": "tail2", **phases, **supply}))
    text = replace_instance(text, "xbuf", instance(cells, "xbuf", "clk_buf", {
        **phases, **bus("sel", 0, 3), **{f"fine{bit}": f"fine{bit}" for bit in range(3)},
        "ibias": "ib_buf", "clk_e": "clk_e", "clk_o": "clk_o", "clk_fix": "clk_fix", **supply}))
    text = replace_instance(text, "xpd", instance(cells, "xpd", "phase_det", {
        "tap_p": "tap_p", **{f"pdtrim{bit}": f"pdtrim{bit}" for bit in range(4)}, "ibias": "ib_pulse",
        **phases, "early": "early", **supply}))
    sources = ["* CODES AND LOADS"]
    sources += stepped_bits("ring", 9, ring_steps, env["vdd"])
    sources += stepped_bits("fine", 3, fine_steps, env["vdd"])
    sources += stepped_bits("pdtrim", 4, trim_steps, env["vdd"])
    if banks:
        sources += [f"cl_{clock} {clock} 0 {BANK_CLOCK_LOAD:.3e}" for clock in ("clk_e", "clk_o")]
    text = text.replace("\n.control\n", "\n" + "\n".join(sources) + "\n\n.control\n", 1)
    return text, launch, baud, path


def kick_driver(path, edges):
    """pam4_driver subckt that sits at -KICK_LEVEL and swaps sign at each time of `edges`."""
    shape = (1.0 - np.cos(np.pi * np.arange(driver.EDGE_POINTS + 1) / driver.EDGE_POINTS)) / 2.0
    offsets = (np.arange(driver.EDGE_POINTS + 1) / driver.EDGE_POINTS - 0.5) * driver.EDGE_FULL
    level = -KICK_LEVEL * driver.OPEN_OUTER / 3
    times, volts = [0.0], [level]
    for edge in edges:
        times.extend(edge + offsets)
        volts.extend(level - 2 * level * shape)
        level = -level
    times, volts = np.array(times), np.array(volts)
    lines = [".subckt pam4_driver out_p out_n ref"]
    for name, node, sign in (("vp", "src_p", 1), ("vn", "src_n", -1)):
        pairs = [f"{t:.10g} {driver.COMMON_MODE + sign * v / 2:.6g}" for t, v in zip(times, volts)]
        lines.append(f"{name} {node} ref pwl(")
        lines += ["+ " + "  ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        lines.append("+ )")
    lines += [f"rp src_p out_p {driver.SOURCE_RESISTANCE:g}", f"rn src_n out_n {driver.SOURCE_RESISTANCE:g}",
              f"cp out_p ref {driver.PAD_CAPACITANCE:g}", f"cn out_n ref {driver.PAD_CAPACITANCE:g}",
              ".ends pam4_driver"]
    Path(path).write_text("\n".join(lines) + "\n")


def kick_deck(env, cells, ring_code, name):
    """Clock path at the lane's injection codes, the data holding still between single transitions."""
    ui = 1 / env["baud"]
    first = RING_SETTLE_KICK
    edges = first + np.arange(KICKS) * KICK_SPACING_UI * ui
    stop = edges[-1] + KICK_SPACING_UI * ui
    codes = {"ring": ring_code, "inj": DEFAULTS["inj"], "pw": DEFAULTS["pw"], "pdtrim": DEFAULTS["pdtrim"],
             "sel": 0, "fine": 0}
    path = env["dir"] / f"{name}.txt"
    count = int(np.ceil((stop - clock_path.LAUNCH) * env["baud"]))
    text, _ = clock_path.deck(env, cells, codes, env["baud"], count, ["ph0p", "ph0n", "cp", "cn", "pulse_p"],
                              path)
    kick_driver(path.with_name(f"{path.stem}_driver.sp"), edges)
    return text, edges, path


def front_deck(env, cells, name):
    """Driver, package channel, rx_term and the CTLE with the lane's loads, PRBS7 for a period."""
    ui = 1 / env["baud"]
    count = FRONT_SETTLE + prbs.PERIOD + 3
    source = env["dir"] / f"{name}_driver.sp"
    launch = driver.write_driver(source, count, baud=env["baud"], seed=clock_path.SEED)
    stop = launch.start + count * ui
    slicer_input = slicer_load(env)
    saves = ["cp", "cn", "pad_p", "pad_n"]
    lines = [
        f"crux-ring model front end {name}",
        f".include {env['header']}",
        cells,
        f".include {ROOT / 'benches/fixtures/channel.sp'}",
        f".include {source}",
        f".option {SOLVER['options']}",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        clock_path.bias_instance(cells),
        "xdrv tx_p tx_n 0 pam4_driver",
        "xchan tx_p tx_n pad_p pad_n 0 channel",
        *front_end_lines(cells, slicer_input),
        transient_control(FRONT_STEP, stop, 10e-12, saves, env["dir"] / f"{name}.txt"),
    ]
    return "\n".join(lines), launch


def slicer_load(env):
    if env["name"] not in clock_path.SLICER_INPUT:
        raise BenchError(f"no slicer input capacitance measured at {env['name']}")
    return clock_path.SLICER_INPUT[env["name"]]


def front_end_lines(cells, slicer_input):
    supply = {"vdd": "vdd", "vss": "0"}
    return [
        instance(cells, "xterm", "rx_term", {"pad_p": "pad_p", "pad_n": "pad_n", "out_p": "in_p",
                                             "out_n": "in_n", **supply}),
        instance(cells, "xctle", "ctle", {"in_p": "in_p", "in_n": "in_n", "out_p": "cp", "out_n": "cn",
                                          "ibias": "ib_ctle", "cm_ref": "cm_ref", **supply}),
        f"cw_cp cp 0 {clock_path.CTLE_WIRE:.3e}",
        f"cw_cn cn 0 {clock_path.CTLE_WIRE:.3e}",
        f"cslicers_p cp 0 {6 * slicer_input:.3e}",
        f"cslicers_n cn 0 {6 * slicer_input:.3e}",
        instance(cells, "xcomp", "ct_comp", {"in_p": "cp", "in_n": "cn", "out_p": "comp_p", "out_n": "comp_n",
                                             "ibias": "ib_comp", **supply}),
        "ccomp_p comp_p 0 10f",
        "ccomp_n comp_n 0 10f",
    ]


def transient_control(step, stop, max_step, saves, path):
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"tran {step:.3e} {stop:.6e} 0 {max_step:.3e}",
        f"wrdata {path} {' '.join(saves)}",
        ".endc", ".end", ""])


def ac_deck(env, cells, name):
    """The CTLE behind rx_term with the lane's loads, driven at the pads from 50 ohm a side."""
    slicer_input = slicer_load(env)
    path = env["dir"] / f"{name}.txt"
    lines = [
        f"crux-ring model CTLE response {name}",
        f".include {env['header']}",
        cells,
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        clock_path.bias_instance(cells),
        f"vsrc_p src_p 0 dc {driver.COMMON_MODE} ac 0.5",
        f"vsrc_n src_n 0 dc {driver.COMMON_MODE} ac 0.5 180",
        f"rsrc_p src_p pad_p {driver.SOURCE_RESISTANCE:g}",
        f"rsrc_n src_n pad_n {driver.SOURCE_RESISTANCE:g}",
        *front_end_lines(cells, slicer_input),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"ac dec {AC_POINTS} 1meg 10g",
        "let h_re = real((v(cp) - v(cn)) / (v(pad_p) - v(pad_n)))",
        "let h_im = imag((v(cp) - v(cn)) / (v(pad_p) - v(pad_n)))",
        f"wrdata {path} h_re h_im",
        ".endc", ".end", ""]
    return "\n".join(lines), path


def threshold_deck(env, cells, name):
    """Slicers with their DACs at THRESHOLD_CODES behind the CTLE at rest, each input ramped
    through its own threshold; an operating point first reads the DAC outputs and the CTLE's
    output common mode, about which the ramps are centred."""
    ui = 1 / env["baud"]
    period = 2 * ui
    start = RAMP_LEAD_CLOCKS * period
    stop = start + RAMP_CLOCKS * period
    slicer_input = slicer_load(env)
    supply = {"vdd": "vdd", "vss": "0"}
    path = env["dir"] / f"{name}.txt"
    lines = [
        f"crux-ring model thresholds {name}",
        f".include {env['header']}",
        cells,
        ".option klu",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        clock_path.bias_instance(cells),
        f"vpad pad_src 0 {driver.COMMON_MODE}",
        f"rpad_p pad_src pad_p {driver.SOURCE_RESISTANCE:g}",
        f"rpad_n pad_src pad_n {driver.SOURCE_RESISTANCE:g}",
        *front_end_lines(cells, slicer_input),
        f"vclk clk_src 0 pulse(0 {env['vdd']} {period / 2:.6e} 40p 40p {ui - 40e-12:.6e} {period:.6e})",
        "rclk clk_src clk 50",
    ]
    control = []
    saves = ["clk"]
    for index, (code, wide) in enumerate(THRESHOLD_CODES):
        lines += [
            instance(cells, f"xdac{index}", "th_dac", {
                **bus("code", code, 8), "range": "vdd" if wide else "0", "ibias": f"ib_th{index}",
                "cm_ref": "cm_ref", "th_p": f"th{index}_p", "th_n": f"th{index}_n", **supply}),
            instance(cells, f"xs{index}", "slicer", {"in_p": f"r{index}_p", "in_n": f"r{index}_n",
                                                     "th_p": f"th{index}_p", "th_n": f"th{index}_n",
                                                     "clk": "clk", "q": f"q{index}", "qb": f"qb{index}",
                                                     **supply}),
            f"vr{index}_p r{index}_ps 0 pwl(0 0 1n 0)",
            f"vr{index}_n r{index}_ns 0 pwl(0 0 1n 0)",
            f"rr{index}_p r{index}_ps r{index}_p 1k",
            f"rr{index}_n r{index}_ns r{index}_n 1k",
            f"cr{index}_p r{index}_p 0 30f",
            f"cr{index}_n r{index}_n 0 30f",
        ]
        span = ZERO_SPAN if code == 0 else RAMP_SPAN
        control += [
            f"let dac{index} = v(th{index}_p) - v(th{index}_n)",
            f"echo \"dac_op {index} $&dac{index}\"",
            f"let lo{index}_p = common + ({RAMP_RATIO} * dac{index} - {span}) / 2",
            f"let lo{index}_n = common - ({RAMP_RATIO} * dac{index} - {span}) / 2",
            f"let hi{index}_p = common + ({RAMP_RATIO} * dac{index} + {span}) / 2",
            f"let hi{index}_n = common - ({RAMP_RATIO} * dac{index} + {span}) / 2",
            f"alter @vr{index}_p[pwl] = [ 0 $&lo{index}_p {start:.6e} $&lo{index}_p {stop:.6e} $&hi{index}_p ]",
            f"alter @vr{index}_n[pwl] = [ 0 $&lo{index}_n {start:.6e} $&lo{index}_n {stop:.6e} $&hi{index}_n ]",
        ]
        saves += [f"q{index}", f"r{index}_p", f"r{index}_n"]
    lines += [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "op",
        "let common = (v(cp) + v(cn)) / 2",
        "echo \"common_op $&common\"",
        *control,
        f"save {' '.join(saves)}",
        f"tran 5e-12 {stop + period:.6e} 0 2e-11",
        f"wrdata {path} {' '.join(saves)}",
        ".endc", ".end", ""]
    return "\n".join(lines), path, start, stop


# MEASUREMENTS ON THE RUNS
def ring_rising(path):
    record = wave.read_wrdata(path, ["ph0p", "ph0n"])
    t, positive = record["ph0p"]
    return wave.crossings(t, positive - np.interp(t, *record["ph0n"]), 0.0, "rise")


def frequency(edges, start, stop, what):
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise BenchError(f"{what}: {len(edges)} ring edges from {start * 1e9:.0f} to {stop * 1e9:.0f} ns, "
                         "the ring does not run")
    periods = np.diff(edges)
    if periods.max() > 1.2 * periods.min():
        raise BenchError(f"{what}: periods from {periods.min() * 1e12:.0f} to {periods.max() * 1e12:.0f} ps, "
                         "not a steady oscillation")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def free_frequency(env, cells, code, stop, log, window=(None, None)):
    """Free-running frequency at one ring code in the lane's free-running deck, from its own op."""
    name = f"ring_{code}"
    text, _, _, path = ring_deck(env, cells, name, [(0, code)], [(0, 0)], [(0, 0)], stop, ["ph0p", "ph0n"])
    run(text, name, env, log)
    start = window[0] or RING_WINDOW_FROM
    found = frequency(ring_rising(path), start, window[1] or stop, f"ring code {code}")
    log(f"ring code {code}: {found / 1e6:.3f} MHz free running")
    return found


def circular_lag(later, earlier, period):
    """Mean delay of `later` edges after `earlier` ones, modulo the period."""
    lag = (later[:, None] - earlier[None, :]).ravel() / period
    angle = np.angle(np.mean(np.exp(2j * np.pi * lag))) / (2 * np.pi)
    return (angle % 1.0) * period


def ring_phase(edges, times):
    """Ring phase in UI of the injection grid (2 a ring period, 0 at the first edge) at `times`."""
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0) or np.any(index >= len(edges) - 1):
        raise BenchError("a time falls outside the ring's edges")
    return 2 * (index + (times - edges[index]) / (edges[index + 1] - edges[index]))


def reference_run(env, cells, code, log):
    """Ring at the reference code: its frequency, clk_e after ph0 at fine 0 and 7, and for each
    pulse at pdtrim 0 and 15 its CTLE crossing, phase_det's sampling clock and its decision."""
    name = f"ring_ref_{code}"
    saves = ["ph0p", "ph0n", "clk_e", "early", "pulse_p", "cp", "cn", "xpd.clk", "clk_fix", "msb_probe"]
    text, launch, baud, path = ring_deck(env, cells, name, [(0, code)], [(0, 0), (REF_SWITCH, 7)],
                                         [(0, 0), (REF_SWITCH, 15)], REF_STOP, saves, banks=True)
    text = text.replace("\n.control\n", "\n" + data_probe(cells) + "\n.control\n", 1)
    run(text, name, env, log)
    record = wave.read_wrdata(path, saves)
    edges = ring_rising(path)
    f_ref = frequency(edges, clock_path.FREE_FROM, REF_STOP, f"ring code {code}")
    log(f"reference ring code {code}: {f_ref / 1e6:.3f} MHz free running")
    period = 1 / f_ref
    half = env["vdd"] / 2
    clk = wave.crossings(*record["clk_e"], half, "rise")
    t, cp = record["cp"]
    data = wave.crossings(t, cp - np.interp(t, *record["cn"]), 0.0, "both")
    pulses = wave.crossings(*record["pulse_p"], half, "rise")
    samples = wave.crossings(*record["xpd.clk"], half, "rise")
    windows = {0: (RING_WINDOW_FROM, REF_SWITCH), 1: (REF_SWITCH + SWITCH_SETTLE, REF_STOP)}
    delays, detections = {}, {}
    for which, (start, stop) in windows.items():
        ring = edges[(edges >= start) & (edges <= stop)]
        clocks = clk[(clk >= ring[0]) & (clk <= stop)]
        delays[which] = circular_lag(clocks, ring, period)
        inside = pulses[(pulses >= start) & (pulses <= stop - period)]
        if len(inside) < 3:
            raise BenchError(f"ring code {code}: {len(inside)} pulses from {start * 1e9:.0f} ns")
        crossing = np.array([data[data < pulse][-1] for pulse in inside[:-1]])
        sample = np.array([samples[samples > pulse][0] for pulse in inside[:-1]])
        # A decision takes 150 to 300 ps to reach early after its sampling clock, often after the
        # next pulse has started, so it is read just after the next sampling clock, where it has
        # settled and the next one has not arrived yet
        following = np.array([samples[samples > pulse][0] for pulse in inside[1:]])
        early = wave.sample(*record["early"], following + DECISION_READ) > half
        detections[which] = (crossing, sample, early)
    # even data against clk_fix at fine 0
    start, stop = windows[0]
    fixed = wave.crossings(*record["clk_fix"], half, "rise")
    fixed = fixed[(fixed >= start) & (fixed <= stop)]
    change = wave.crossings(*record["msb_probe"], half, "both")
    change = change[(change > fixed[0]) & (change <= stop)]
    if len(change) < 4:
        raise BenchError(f"ring code {code}: {len(change)} data changes at the probe from {start * 1e9:.0f} ns")
    before = fixed[np.searchsorted(fixed, change) - 1]
    handoff = circular_lag(change, before, period)
    return {"f_ref": f_ref, "edges": edges, "delays": delays, "detections": detections, "handoff": handoff}


def data_probe(cells):
    """A middle slicer on clk_e with its decoder, to time the even data against clk_fix."""
    supply = {"vdd": "vdd", "vss": "0"}
    return "\n".join([
        "* DATA TIMING PROBE",
        instance(cells, "xs_probe", "slicer", {"in_p": "cp", "in_n": "cn", "th_p": "cm_ref", "th_n": "cm_ref",
                                                "clk": "clk_e", "q": "q_probe", "qb": "qb_probe", **supply}),
        instance(cells, "xdec_probe", "therm_dec", {"t_hi": "0", "t_mid": "q_probe", "t_lo": "vdd",
                                                    "msb": "msb_probe", "lsb": "lsb_probe", **supply}),
        "cl_msb_probe msb_probe 0 10f",
        ""])


def kick_response(env, edges, crossings, log):
    """(phase shift, ring phase at the CTLE crossing) of each single pulse, in UI."""
    ui = 1 / env["baud"]
    bounds = [KICK_FIRST_EDGE] + list(crossings) + [edges[-1] + 1e-12]
    period = np.median(np.diff(edges[edges > KICK_FIRST_EDGE]))
    intercepts = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        skip = start if start == KICK_FIRST_EDGE else start + KICK_SETTLE_UI * ui
        inside = np.flatnonzero((edges >= skip) & (edges < stop))
        if len(inside) < 2:
            raise BenchError(f"{len(inside)} ring edges between pulses at {start * 1e9:.2f} ns")
        intercepts.append(np.mean(edges[inside] - inside * period))
    intercepts = np.array(intercepts)
    shifts = 2 * (intercepts[:-1] - intercepts[1:]) / period
    phases = np.array([(2 * (c - intercepts[k]) / period) % 1.0 for k, c in enumerate(crossings)])
    log("single pulses: " + ", ".join(f"{p:.3f} UI: {s:+.4f} UI" for p, s in zip(phases, shifts)))
    return shifts, phases, period


def fit_injection(shifts, phases):
    """(strength s, pull p, delay in UI) of shift = p - s sin(2 pi (phase + delay))."""
    if len(shifts) < 4:
        raise BenchError(f"{len(shifts)} single pulses are too few for the injection fit")
    design = np.column_stack([np.ones_like(phases), np.sin(2 * np.pi * phases), np.cos(2 * np.pi * phases)])
    (pull, a, b), *_ = np.linalg.lstsq(design, shifts, rcond=None)
    strength = float(np.hypot(a, b))
    delay = (np.arctan2(-b, -a) / (2 * np.pi)) % 1.0
    return strength, float(pull), float(delay)


def fit_ctle(path):
    """(gain dB, zero, pole1, pole2 in Hz) of the model's H(s) fitted to the .ac response."""
    from scipy.optimize import least_squares

    record = wave.read_wrdata(path, ["h_re", "h_im"])
    f, real = record["h_re"]
    h = real + 1j * np.interp(f, *record["h_im"])
    band = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    f, h = f[band], h[band]

    def model(x):
        gain, zero, pole1, pole2 = 10 ** x[0] / 1.0, 10 ** x[1], 10 ** x[2], 10 ** x[3]
        s = 1j * f
        return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))

    def residual(x):
        return np.log(np.abs(model(x))) - np.log(np.abs(h))

    start = [np.log10(abs(h[0])), 8.5, 9.0, 9.5]
    fit = least_squares(residual, start, bounds=([-2, 6, 6, 6], [2, 11, 11, 12]))
    gain, zero, pole1, pole2 = 10 ** fit.x[0], 10 ** fit.x[1], 10 ** fit.x[2], 10 ** fit.x[3]
    pole1, pole2 = sorted((pole1, pole2))
    error = np.max(np.abs(residual(fit.x))) * 20 / np.log(10)
    return 20 * np.log10(gain), zero, pole1, pole2, error


def threshold_results(env, path, start, stop, log_text):
    """Threshold at the slicer input and DAC output (V) of each of THRESHOLD_CODES."""
    from eye import span_threshold

    dac = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"dac_op (\d+) ([-+0-9.eE]+)", log_text)}
    if sorted(dac) != list(range(len(THRESHOLD_CODES))):
        raise BenchError("the threshold run did not report every DAC output")
    names = ["clk"] + sum(([f"q{k}", f"r{k}_p", f"r{k}_n"] for k in range(len(THRESHOLD_CODES))), [])
    record = wave.read_wrdata(path, names)
    period = 2 / env["baud"]
    t, clock = record["clk"]
    edges = wave.crossings(t, clock, env["vdd"] / 2, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    found = {}
    for index in range(len(THRESHOLD_CODES)):
        inputs = wave.sample(t, record[f"r{index}_p"][1] - record[f"r{index}_n"][1], edges)
        decided = wave.sample(t, record[f"q{index}"][1], edges + period / 4) > env["vdd"] / 2
        try:
            found[index] = span_threshold(inputs, decided.astype(int))
        except MeasureError as error:
            raise BenchError(f"slicer at code {THRESHOLD_CODES[index]}: {error}") from None
    return found, dac


def front_results(env, path, launch):
    """Eye keys at the slicer inputs, the crossing edge, and one pattern period of the pad wave."""
    ui = 1 / env["baud"]
    record = wave.read_wrdata(path, ["cp", "cn", "pad_p", "pad_n"])
    t, cp = record["cp"]
    v = cp - np.interp(t, *record["cn"])
    pad = np.interp(t, *record["pad_p"]) - np.interp(t, *record["pad_n"])
    symbols = launch.symbols
    first, last = FRONT_SETTLE, FRONT_SETTLE + prbs.PERIOD - 1
    delays = np.arange(0.0, 4.0, 0.01) * ui
    from measure.eye import eye_openings
    best = eye_openings(t, v, ui, symbols, launch.start, (first, last), delays)
    counted = symbols[first:last + 1]
    launches = launch.start + np.arange(first, last + 1) * ui

    def values_at(delay):
        return wave.sample(t, v, launches + delay)

    at_best = values_at(best["delay"])
    means = {level: float(np.mean(at_best[counted == level])) for level in budget.LEVELS}
    spread = max(float(np.ptp(at_best[counted == level])) / 2 for level in budget.LEVELS)
    widths = []
    offsets = np.arange(-0.6, 0.6 + 1e-9, 0.005) * ui
    for lower, upper in budget.EYES:
        threshold = (means[lower] + means[upper]) / 2
        open_ = []
        for offset in offsets:
            values = values_at(best["delay"] + offset)
            open_.append(values[counted == upper].min() > threshold > values[counted == lower].max())
        open_ = np.array(open_)
        left = right = len(offsets) // 2
        if not open_[left]:
            widths.append(0.0)
            continue
        while right + 1 < len(open_) and open_[right + 1]:
            right += 1
        while left > 0 and open_[left - 1]:
            left -= 1
        widths.append((right - left) * 0.005)

    # crossing edge: middle crossings against a/(a-b), fitted with a common delay
    data = wave.crossings(t, v, 0.0, "both")
    rows, times = [], []
    for k in range(first, last):
        a, b = symbols[k], symbols[k + 1]
        if (a > 0) == (b > 0):
            continue
        expected = launch.start + (k + 1) * ui + best["delay"] - ui / 2
        near = data[np.abs(data - expected) < ui / 2]
        if len(near) == 1:
            rows.append(a / (a - b) - 0.5)
            times.append(near[0] - launch.start - (k + 1) * ui)
    slope, _ = np.polyfit(rows, times, 1)

    start = launch.start + first * ui
    grid = start + np.arange(prbs.PERIOD * SAMPLES_PER_UI) * ui / SAMPLES_PER_UI
    return {
        "eye_outer_mv": (means[3] - means[-3]) / 2 * 1e3,
        "eye_inner_mv": (means[1] - means[-1]) / 2 * 1e3,
        "eye_isi_mv": spread * 1e3,
        "eye_width_ui": min(widths),
        "crossing_edge_ui": max(slope / ui, 0.0),
        "worst_mv": best["worst"] * 1e3,
        "pad_period": np.interp(grid, t, pad),
        "symbols": counted,
    }


# CORNER FILE
KEYS = [
    ("CTLE", ["ctle_dc_gain_db", "ctle_zero_hz", "ctle_pole1_hz", "ctle_pole2_hz"]),
    ("THRESHOLDS", [f"slicer_offset_{bank}_{slicer}_mv" for bank in ("even", "odd")
                    for slicer in ("upper", "middle", "lower")]
     + ["dac_step_mv", "dac_range_offset_lsb", "dac_ratio", "dac_ratio_range"]),
    ("CLOCK", ["ring_offset_pct", "lock_range_above_pct", "lock_range_below_pct", "crossing_edge_ui",
               "pulse_delay_ps", "clock_delay_ps", "pd_offset_ps", "pd_trim_step_ps", "fine_step_ps",
               "handoff_ps"]),
    ("RING AGAINST ITS CODE", ["ring_ref_code", "ring_ref_mhz", "ring_slope_pct_per_code", "ring_stop_code"]),
    ("EYE AT THE SLICERS", ["eye_outer_mv", "eye_inner_mv", "eye_isi_mv", "eye_width_ui"]),
]


def write_corner_file(path, parameters, title):
    """The corner's key = value file, every key of model/corner.h once, under a comment title."""
    lines = [f"# {line}" for line in title]
    for section, keys in KEYS:
        lines += ["", f"# {section}"]
        for key in keys:
            value = parameters[key]
            lines.append(f"{key} = {'inf' if np.isinf(value) else f'{value:.6g}'}")
    Path(path).write_text("\n".join(lines) + "\n")


def measure_corner(env, cells, log, pool):
    """Every key of the corner's parameter file from short block runs at env's corner, and the
    front-end run's pattern period (pad wave and symbols) that the model is driven with.

    env is sim.corner()'s dict, cells the netlist's include line, pool an executor of at most two
    workers for the ngspice runs.
    """
    ui = 1 / env["baud"]
    target = env["baud"] / 2

    # FIRST ROUND
    search = {code: pool.submit(free_frequency, env, cells, code, SEARCH_STOP, log) for code in SEARCH_CODES}
    ac_text, ac_path = ac_deck(env, cells, "ctle_ac")
    ac_job = pool.submit(run, ac_text, "ctle_ac", env, log)
    front_text, launch = front_deck(env, cells, "front")
    front_job = pool.submit(run, front_text, "front", env, log)
    th_text, th_path, th_start, th_stop = threshold_deck(env, cells, "thresholds")
    th_job = pool.submit(run, th_text, "thresholds", env, log)
    found = {code: job.result() for code, job in search.items()}
    if found[max(found)] < target:
        # a faster symbol rate (the 1.6 GBd stretch lane) needs the top of the code range
        found[RING_TOP_CODE] = free_frequency(env, cells, RING_TOP_CODE, SEARCH_STOP, log)
    ordered = sorted(found)
    pairs = [(a, b) for a, b in zip(ordered, ordered[1:]) if found[a] <= target <= found[b]]
    if not pairs:
        raise BenchError(f"ring codes {ordered} give {[round(found[c] / 1e6, 1) for c in ordered]} MHz "
                         f"and miss {target / 1e6:.1f} MHz")
    low, high = pairs[0]
    guess = clock_path.interpolated_code(found, target, low, high)
    reference = int(np.clip(round(guess), 0, 511))
    log("search: " + ", ".join(f"code {c} {found[c] / 1e6:.2f} MHz" for c in ordered)
        + f"; reference code {reference}")

    # SECOND ROUND
    kick_text, kick_edges, kick_path = kick_deck(env, cells, reference, f"kick_{reference}")
    kick_job = pool.submit(run, kick_text, kick_path.stem, env, log)
    ref_job = pool.submit(reference_run, env, cells, reference, log)
    ac_job.result()
    front_job.result()
    th_job.result()
    kick_job.result()
    ref = ref_job.result()

    parameters = {}
    f_ref = ref["f_ref"]
    codes = np.array(ordered + [reference], dtype=float)
    curve = np.polyfit(codes, [found[c] for c in ordered] + [f_ref], 2)
    slope = np.polyval(np.polyder(curve), reference) / f_ref * 100
    if slope <= 0:
        raise BenchError(f"the ring's frequency falls with its code at code {reference}")
    lane_code = int(np.clip(round(reference + (target / f_ref - 1) * 100 / slope), 0, 511))
    offset = (f_ref * (1 + slope * (lane_code - reference) / 100) / target - 1) * 100
    x_ref = (f_ref / target - 1) * 100
    parameters.update(ring_ref_code=reference, ring_ref_mhz=f_ref / 1e6, ring_slope_pct_per_code=slope,
                      ring_stop_code=min(SEARCH_CODES), ring_offset_pct=offset)
    log(f"ring: {slope:.4f} % a code, the lane's code about {lane_code}, offset there {offset:+.3f} %")

    # injection from single pulses
    record = wave.read_wrdata(kick_path, ["ph0p", "ph0n", "cp", "cn"])
    t, cp = record["cp"]
    crossings = wave.crossings(t, cp - np.interp(t, *record["cn"]), 0.0, "both")
    crossings = crossings[crossings > kick_edges[0]]
    if len(crossings) != KICKS:
        raise BenchError(f"the single-pulse run gives {len(crossings)} CTLE crossings for {KICKS} transitions")
    shifts, phases, kick_period = kick_response(env, ring_rising(kick_path), crossings, log)
    strength, pull, delay = fit_injection(shifts, phases)
    residual = shifts - (pull - strength * np.sin(2 * np.pi * (phases + delay)))
    rho = crux_model.PATTERN_DENSITY
    parameters.update(lock_range_above_pct=100 * rho * (strength + pull),
                      lock_range_below_pct=100 * rho * (strength - pull),
                      pulse_delay_ps=delay * ui / (1 + x_ref / 100) * 1e12)
    log(f"injection: s {strength:.4f} UI, p {pull:+.4f} UI, delay {delay:.3f} UI, fit residual "
        f"{np.max(np.abs(residual)):.4f} UI")
    if strength <= abs(pull):
        raise BenchError(f"single pulses give s {strength:.4f} and p {pull:+.4f}: no lock on one side")

    # clock path and phase_det
    period = 1 / f_ref
    delays = ref["delays"]
    parameters["clock_delay_ps"] = delays[0] * 1e12
    parameters["handoff_ps"] = ref["handoff"] * 1e12
    log(f"even data changes {ref['handoff'] * 1e12:.0f} ps after a clk_fix rising edge at sel 0 and fine 0")
    parameters["fine_step_ps"] = ((delays[1] - delays[0]) % period) / 7 * 1e12
    scale = ui / (1 + x_ref / 100)
    # The samplers take stage 3, which crosses 0.75 UI after stage 0, and read early before its
    # crossing; the model's instant is the same rule moved to stage 0's crossing, 0.25 UI earlier
    # modulo a UI.
    instants = {}
    arrival = parameters["pulse_delay_ps"] * 1e-12
    for which, (crossing, sample, early) in ref["detections"].items():
        instants[which] = float(np.median(sample - crossing - arrival)) - 0.25 * scale
        rule = wrapped_ui(ring_phase(ref["edges"], crossing + arrival) + instants[which] / scale) > 0
        log(f"phase_det at pdtrim {(0, 15)[which]}: samples {(instants[which] / scale + 0.25):.3f} UI after the "
            f"pulse reaches the ring, spread {np.ptp(sample - crossing) / scale:.3f} UI; the model's rule "
            f"agrees with {np.mean(rule == early):.2f} of {len(early)} decisions")
    parameters["pd_offset_ps"] = instants[0] * 1e12
    parameters["pd_trim_step_ps"] = (instants[1] - instants[0]) / 15 * 1e12

    # CTLE
    gain, zero, pole1, pole2, error = fit_ctle(ac_path)
    parameters.update(ctle_dc_gain_db=gain, ctle_zero_hz=zero, ctle_pole1_hz=pole1, ctle_pole2_hz=pole2)
    log(f"CTLE fit: {gain:+.2f} dB, zero {zero / 1e6:.0f} MHz, poles {pole1 / 1e6:.0f} and "
        f"{pole2 / 1e6:.0f} MHz, worst error {error:.2f} dB over {FIT_BAND[0] / 1e6:.0f} MHz to "
        f"{FIT_BAND[1] / 1e9:.1f} GHz")

    # thresholds
    found_th, dac = threshold_results(env, th_path, th_start, th_stop,
                                      (env["dir"] / "thresholds.log").read_text())
    index = {pair: k for k, pair in enumerate(THRESHOLD_CODES)}
    minus, zero_, plus, wide = (index[(-80, 0)], index[(0, 0)], index[(80, 0)], index[(40, 1)])
    step = (dac[plus] - dac[minus]) / 160
    offset_v = found_th[zero_]
    for bank in ("even", "odd"):
        for slicer in ("upper", "middle", "lower"):
            parameters[f"slicer_offset_{bank}_{slicer}_mv"] = offset_v * 1e3
    parameters.update(
        dac_step_mv=step * 1e3,
        dac_ratio=(found_th[plus] - found_th[minus]) / (dac[plus] - dac[minus]),
        dac_range_offset_lsb=(dac[wide] - dac[zero_]) / step - 40,
        dac_ratio_range=(found_th[wide] - found_th[zero_]) / (dac[wide] - dac[zero_]))
    log("thresholds: " + ", ".join(f"code {c} range {r}: DAC {dac[k] * 1e3:.2f} mV, slicer "
                                   f"{found_th[k] * 1e3:.2f} mV" for k, (c, r) in enumerate(THRESHOLD_CODES)))

    # eye
    front = front_results(env, env["dir"] / "front.txt", launch)
    for key in ("eye_outer_mv", "eye_inner_mv", "eye_isi_mv", "eye_width_ui", "crossing_edge_ui"):
        parameters[key] = front[key]
    log(f"front end: worst eye {front['worst_mv']:.1f} mV, outer {front['eye_outer_mv']:.1f} mV, inner "
        f"{front['eye_inner_mv']:.1f} mV, ISI {front['eye_isi_mv']:.1f} mV, width {front['eye_width_ui']:.3f} UI, "
        f"crossing edge {front['crossing_edge_ui']:.3f} UI")
    return parameters, front


# CORNERS WITHOUT SIGNOFF
def corner_environment(name, folder):
    """signoff's environment for a corner, built on the schematics (make targets)."""
    from blocks.ring_corners import environment
    cells = [path.stem for path in (ROOT / "blocks").glob("*.sp") if path.stem != "rx_slice"]
    return environment(name, folder, cells)


def front_at(name, log):
    """The front-end run alone at a corner, built without signoff: (front results, UI)."""
    folder = ROOT / "build" / "model" / f"{name}_front"
    variables = corner_environment(name, folder)
    env = {"name": name, "vdd": float(variables["SIGNOFF_VDD"]), "dir": folder,
           "header": Path(variables["SIGNOFF_HEADER"]), "netlist": Path(variables["SIGNOFF_NETLIST"]),
           "baud": float(variables["SIGNOFF_BAUD"])}
    text, launch = front_deck(env, f".include {env['netlist']}", "front")
    run(text, "front", env, log)
    return front_results(env, folder / "front.txt", launch), 1 / env["baud"]
