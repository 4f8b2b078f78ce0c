"""Lane bench: the whole transistor receiver at one corner, PRBS7 PAM4 through the channel."""

import argparse
import csv
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sim import ROOT, BenchError, corner, logger, rails, run  # noqa: E402
from measure import MeasureError
from measure import clock, errors, eye, prbs, wave
from fixtures import driver
from defaults import DEFAULTS
import clock_path
import logic
import plot_logic_trace
from clock_path import SOLVER, instance
from model_blocks import margin
from model_blocks.runs import SAMPLES_PER_UI, crux_model, measure_corner, write_corner_file

# The clock-path runs of the CI run of 2ad56db held the ring phase within 0.014 UI of its final
# mean from symbol 90 at every corner (ff_cold is the slowest), so lock is declared at 128.
SETTLE = 128          # symbols before lock is declared
FLUSH = 16            # symbols that fill the demux pipeline at the end
SETTLE_CROSSINGS = 16  # ring crossings, two symbols apart, in each window of the settling check
# The settling check compares the crossings after lock with the last ones. Counting this many
# symbols (143) puts the two windows one pattern period apart, so the pattern's own wander of a
# 16-crossing mean (up to 0.018 UI) drops out and the check sees the settling alone.
COUNTED = prbs.PERIOD + 2 * SETTLE_CROSSINGS - FLUSH
SEED = 0x7F
PHASE_SYMBOLS = 170   # clock-path run: the ring locks in about 110, the eye and clocks come after
PHASE_WINDOW = (110, 162)
FINE_STOP = 40e-9
FINE_FROM = 22e-9     # the ring's swing loop settles in about 20 ns from the operating point
RAMP_CYCLES = 250
TRANSFER_CODE = 80
STEP_DROP = 0.05      # supply step of --supply-step: 50 mV in 1 ns, in the counted window
STEP_AT = 40          # symbols after lock
EDGE_FROM_UI = 0.76   # data changes from here to one UI later are retimed on clk_fix rising
# The slice's operating point takes the sparse solver: with KLU it failed every stepping method at tt
# and ss_cold and fell back on a transient op that ran for over 30 CPU minutes. The final deck's
# transient takes KLU from that saved point, which held the ring's frequency and locked phase of the
# sparse run to 0.0001% and 0.0001 UI at tt for 32% less CPU.
SLICE_OPTIONS = "reltol=1e-3"
FINAL_SOLVER = "klu"


# DECKS
def transient(stop, saves, data):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save {' '.join(saves)}
tran {SOLVER['step']:.3e} {stop:.6e} 0 {SOLVER['max_step']:.3e}
wrdata {data} {' '.join(saves)}
.endc
.end
"""


def operating_point(path):
    """Control block of an op-only run that writes every node voltage to path as .ic lines."""
    return f""".control
set num_threads=1
op
wrnodev {path}
.endc
.end
"""


def nodeset(written, path):
    """The .ic lines that wrnodev wrote, as .nodeset lines in path.

    A .nodeset only starts the operating point's Newton iteration, where an .ic would hold a node
    inside a block through it.
    """
    lines = []
    for line in Path(written).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*([-+.\deE]+)", line.strip(), re.I)
        if not match or not np.isfinite(float(match.group(2))):
            raise BenchError(f"{written}: unreadable operating-point line {line!r}")
        lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise BenchError(f"{written}: no node voltage written")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


def supply(env, t_step=None):
    """vdd behind 0.1 ohm; with t_step, a 50 mV drop in 1 ns that stays."""
    vdd = env["vdd"]
    if t_step is None:
        return f"vdd vdd_src 0 {vdd}\nrvdd vdd_src vdd 0.1\n"
    return (f"vdd vdd_src 0 pwl(0 {vdd} {t_step:.6e} {vdd} {t_step + 1e-9:.6e} {vdd - STEP_DROP})\n"
            "rvdd vdd_src vdd 0.1\n")


def slice_deck(env, cells, codes, symbols, saves, name, t_step=None, start=None, op_to=None):
    """A deck with driver, channel and rx_slice at the corner, codes tied to the rails.

    With op_to the deck only solves its operating point, with the sparse solver, and writes it there.
    With start, a .nodeset file made from what such a run wrote (nodeset), the deck takes KLU, and its
    operating point starts at the saved solution.
    """
    ui = 1 / env["baud"]
    tx = env["dir"] / f"{name}_driver.sp"
    t_launch = driver.write_driver(tx, symbols, baud=env["baud"], seed=SEED).start
    stop = t_launch + symbols * ui
    solver = f".option klu\n.include {start}\n" if start else ""
    if op_to:
        control = operating_point(op_to)
    else:
        control = transient(stop, saves + ['i(vdd)'], env['dir'] / (name + '.dat'))
    deck = f"""crux-ring lane {name}
.include {env['header']}
{cells}
.include {ROOT / 'benches/fixtures/channel.sp'}
.include {tx}
.include {ROOT / 'blocks/rx_slice.sp'}
.option {SLICE_OPTIONS}
{solver}
* SUPPLY, REFERENCE AND DRIVER
{supply(env, t_step)}iref vdd iref 50u
xdrv tx_p tx_n 0 pam4_driver
xchan tx_p tx_n pad_p pad_n 0 channel

* SLICE AND BANKS
xslice pad_p pad_n iref
+ {rails(codes['ring'], 9)} {rails(codes['inj'], 4)} {rails(codes['pw'], 3)}
+ {rails(codes['sel'], 3)} {rails(codes['fine'], 3)} {rails(codes['pdtrim'], 4)}
+ cp cn cm_ref clk_e clk_o clk_fix clk2 clk_sym clk_word early
+ ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 rx_slice
xbank_e cp cn cm_ref clk_e clk_fix {rails(codes['edge_e'], 1)} clk2 clk_sym
+ {rails(codes['eh'], 8)} {rails(codes['em'], 8)} {rails(codes['el'], 8)} {rails(codes['range_eh'], 1)} {rails(codes['range_el'], 1)}
+ ib_th0 ib_th1 ib_th2 de7 de6 de5 de4 de3 de2 de1 de0 vdd 0 rx_bank
xbank_o cp cn cm_ref clk_o clk_fix {rails(codes['edge_o'], 1)} clk2 clk_sym
+ {rails(codes['oh'], 8)} {rails(codes['om'], 8)} {rails(codes['ol'], 8)} {rails(codes['range_oh'], 1)} {rails(codes['range_ol'], 1)}
+ ib_th3 ib_th4 ib_th5 do7 do6 do5 do4 do3 do2 do1 do0 vdd 0 rx_bank

{control}"""
    return deck, t_launch, stop


def small_deck_head(env, cells):
    """Models, cells, solver, supply and the bias block fed 50 uA, for the decks without the slice."""
    return [f".include {env['header']}", cells, f".option {SOLVER['options']}", supply(env),
            "iref vdd iref 50u", clock_path.bias_instance(cells)]


def ring_deck(env, cells, code, fine, name):
    """The ring running free with its real neighbours: idle edge path, phase detector, clocks."""
    supply_nets = {"vdd": "vdd", "vss": "0"}
    phases = {phase: phase for phase in clock_path.PHASES}
    lines = [
        f"crux-ring fine table {name}",
        *small_deck_head(env, cells),
        instance(cells, "xpulse", "pulse_gen", {
            "in_p": "vdd", "in_n": "0", **clock_path.bus("pw", DEFAULTS["pw"], 3), "iring_pg": "iring_pg",
            "pulse_p": "pulse_p", "pulse_n": "pulse_n", "tap_p": "tap_p", **supply_nets}),
        instance(cells, "xv2i", "v2i", {
            "pulse_p": "pulse_p", "pulse_n": "pulse_n", **clock_path.bus("inj", 0, 4), "iring": "iring",
            **phases, "tail2": "tail2", **supply_nets}),
        instance(cells, "xring", "ring_osc", {
            **clock_path.bus("ring", code, 9), "ibias": "ib_ring", "iring": "iring",
            "iring_pg": "iring_pg", "tail2": "tail2", **phases, **supply_nets}),
        *(f"cw_{phase} {phase} 0 {clock_path.PHASE_WIRE:.3e}" for phase in clock_path.PHASES),
        instance(cells, "xpd", "phase_det", {
            "tap_p": "tap_p", **clock_path.bus("pdtrim", DEFAULTS["pdtrim"], 4), "ibias": "ib_pulse",
            **phases, "early": "early", **supply_nets}),
        *clock_path.clock_instances(cells, 0, fine),
        "cl_clk_e clk_e 0 60f",
        "cl_clk_o clk_o 0 60f",
        transient(FINE_STOP, ["ph0p", "ph0n", "clk_e"], env["dir"] / f"{name}.dat"),
    ]
    return "\n".join(lines)


def transfer_deck(env, cells, code, span, name):
    """A slicer at the CTLE output with its th_dac at `code`, the CTLE input ramped slowly.

    The bench source drives rx_term from 50 ohm a side at the driver's common mode, so the CTLE,
    its cm_ref and the slicer sit at the lane's operating point. The ramp runs over +-span at the
    CTLE input in RAMP_CYCLES clock cycles.
    """
    period = 2 / env["baud"]
    start = 4 * period
    stop = start + RAMP_CYCLES * period
    supply_nets = {"vdd": "vdd", "vss": "0"}
    common = driver.COMMON_MODE
    low, high = span
    lines = [
        f"crux-ring threshold transfer {name}",
        *small_deck_head(env, cells),
        f"vinp src_p 0 pwl(0 {common + low / 2} {start} {common + low / 2} {stop} {common + high / 2})",
        f"vinn src_n 0 pwl(0 {common - low / 2} {start} {common - low / 2} {stop} {common - high / 2})",
        f"rinp src_p pad_p {driver.SOURCE_RESISTANCE:g}",
        f"rinn src_n pad_n {driver.SOURCE_RESISTANCE:g}",
        instance(cells, "xterm", "rx_term", {"pad_p": "pad_p", "pad_n": "pad_n", "out_p": "in_p",
                                             "out_n": "in_n", **supply_nets}),
        instance(cells, "xctle", "ctle", {"in_p": "in_p", "in_n": "in_n", "out_p": "cp", "out_n": "cn",
                                          "ibias": "ib_ctle", "cm_ref": "cm_ref", **supply_nets}),
        f"cw_cp cp 0 {clock_path.CTLE_WIRE:.3e}",
        f"cw_cn cn 0 {clock_path.CTLE_WIRE:.3e}",
        instance(cells, "xdac", "th_dac", {
            **clock_path.bus("code", code, 8), "range": "0", "ibias": "ib_th0", "cm_ref": "cm_ref",
            "th_p": "th_p", "th_n": "th_n", **supply_nets}),
        instance(cells, "xslicer", "slicer", {"in_p": "cp", "in_n": "cn", "th_p": "th_p", "th_n": "th_n",
                                              "clk": "clk", "q": "q", "qb": "qb", **supply_nets}),
        f"vclk clk_src 0 pulse(0 {env['vdd']} {period / 2} 40p 40p {period / 2 - 40e-12} {period})",
        "rclk clk_src clk 50",
        transient(stop + period, ["q", "clk", "cp", "cn"], env["dir"] / f"{name}.dat"),
    ]
    return "\n".join(lines), start, stop


# SEARCH
def rising(data, name, level):
    t, v = data[name]
    return wave.crossings(t, v, level, "rise")


def circular_mean_ui(values):
    """Mean of phases in UI, modulo 1."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values)))) / (2 * np.pi)
    return angle % 1.0


def fine_table(env, cells, ring_code, log):
    """Delay of clk_e after the ring's ph0 crossing for each fine code at phase_sel 0, in UI."""
    ui = 1 / env["baud"]
    delays = []
    for fine in range(8):
        name = f"fine_{fine}"
        run(ring_deck(env, cells, ring_code, fine, name), name, env, log)
        data = wave.read_wrdata(env["dir"] / f"{name}.dat", ["ph0p", "ph0n", "clk_e"])
        t, p = data["ph0p"]
        ring = wave.crossings(t, p - data["ph0n"][1], 0.0, "rise")
        clk = rising(data, "clk_e", env["vdd"] / 2)
        ring = ring[ring > FINE_FROM]
        if len(ring) < 4:
            raise BenchError(f"fine {fine}: the ring gives {len(ring)} crossings after "
                             f"{FINE_FROM * 1e9:.0f} ns")
        clk = clk[clk > ring[0]]
        period = np.median(np.diff(ring))
        lag = (clk[:, None] - ring[None, :]).ravel()
        delays.append(period * circular_mean_ui(lag / period) / ui)

    # the delay is taken modulo the ring period, so carry a wrap on to the longer codes
    delays = np.unwrap(np.array(delays), period=period / ui)
    log("fine table (UI after ph0 at sel 0): " + " ".join(f"{d:.3f}" for d in delays))
    if np.any(np.diff(delays) <= 0):
        raise BenchError(f"fine delay is not monotonic: {np.round(delays, 3)}")
    return list(delays - delays[0])


def slicer_threshold(env, cells, code, log):
    """CTLE output (differential) at which a slicer with its th_dac at `code` flips."""
    guess = code * 2.7e-3
    # The termination halves the source's open-circuit swing and the CTLE's gain lies between 0.5
    # and 1.2 at every corner, so this source span holds the flip.
    low, high = guess - 0.06, guess + 0.06
    span = (2 * min(low / 0.5, low / 1.2), 2 * max(high / 0.5, high / 1.2))
    name = f"threshold_{code & 0xFF}"
    deck, start, stop = transfer_deck(env, cells, code, span, name)
    run(deck, name, env, log)
    data = wave.read_wrdata(env["dir"] / f"{name}.dat", ["q", "clk", "cp", "cn"])
    edges = rising(data, "clk", env["vdd"] / 2)
    edges = edges[(edges > start) & (edges < stop)]
    period = 2 / env["baud"]
    t, q = data["q"]
    # q is read just before the next clock edge, so a slow decision near the flip has settled
    decided = errors.logic_bits(wave.sample(t, q, edges + 0.9 * period), env["vdd"])
    flips = np.flatnonzero(np.diff(decided) != 0)
    if len(flips) != 1 or decided[0] != 0:
        raise BenchError(f"slicer at code {code} does not flip once over the ramp ({len(flips)} flips)")
    t, cp = data["cp"]
    differential = cp - data["cn"][1]
    return float(np.mean(wave.sample(t, differential, edges[flips[0]:flips[0] + 2])))


def threshold_transfer(env, cells, log):
    """(volts a code, volts at code 0) of the threshold at the slicer input, from two codes."""
    codes = [-TRANSFER_CODE, TRANSFER_CODE]
    found = [slicer_threshold(env, cells, code, log) for code in codes]
    slope, offset = np.polyfit(codes, found, 1)
    log("threshold transfer: " + ", ".join(f"code {c}: {v * 1e3:.1f} mV" for c, v in zip(codes, found))
        + f"; {slope * 1e3:.3f} mV a code")
    if not 1.0e-3 < slope < 4.0e-3:
        raise BenchError(f"threshold step {slope * 1e3:.2f} mV a code is outside 1 to 4 mV")
    return slope, offset


def threshold_codes(medians, transfer):
    """Codes for the three thresholds at the level midpoints, through the DAC's transfer."""
    slope, offset = transfer
    targets = {"hi": (medians[3] + medians[1]) / 2, "mid": (medians[1] + medians[-1]) / 2,
               "lo": (medians[-1] + medians[-3]) / 2}
    codes = {key: int(round((value - offset) / slope)) for key, value in targets.items()}
    outside = {key: code for key, code in codes.items() if not -128 <= code <= 127}
    if outside:
        raise BenchError(f"threshold codes {outside} are beyond the DAC's range")
    return codes


def phase_run(env, cells, codes, log):
    """Clock path locked at the lane's codes: the eye, where clk_e sits and where the even data
    changes.

    Returns the eye at its centre, the even clock's phase after the eye centre (UI, modulo 1), the
    even middle slicer's output change after a clk_fix rising edge (UI, modulo 2), both at these
    codes.
    """
    ui = 1 / env["baud"]
    saves = ["cp", "cn", "clk_e", "clk_fix", "msb_probe"]
    data_path = env["dir"] / "phase.dat"
    text, t_launch = clock_path.deck(env, cells, codes, env["baud"], PHASE_SYMBOLS, saves, data_path)

    # a middle slicer and its decoder on clk_e, to time the even data against clk_fix
    supply_nets = {"vdd": "vdd", "vss": "0"}
    probe = "\n".join([
        "* DATA TIMING PROBE",
        instance(cells, "xs_probe", "slicer", {"in_p": "cp", "in_n": "cn", "th_p": "cm_ref", "th_n": "cm_ref",
                                                "clk": "clk_e", "q": "q_probe", "qb": "qb_probe", **supply_nets}),
        instance(cells, "xdec_probe", "therm_dec", {"t_hi": "0", "t_mid": "q_probe", "t_lo": "vdd",
                                                    "msb": "msb_probe", "lsb": "lsb_probe", **supply_nets}),
        "cl_msb_probe msb_probe 0 10f",
        "",
    ])
    text = text.replace("\n.control\n", f"\n{probe}\n.control\n", 1)
    run(text, "phase", env, log)
    data = wave.read_wrdata(data_path, saves)
    t, cp = data["cp"]
    cn = data["cn"][1]
    symbols = prbs.pam4_symbols(PHASE_SYMBOLS, SEED)
    centre, width = eye.eye_centre(t, cp - cn, ui, symbols, t_launch, PHASE_WINDOW,
                                   np.arange(0, 4e-9, 5e-12))
    opening = eye.eye_openings(t, cp - cn, ui, symbols, t_launch, PHASE_WINDOW, [centre])
    log(f"phase-run eye: centre {centre * 1e12:.0f} ps after launch, {width / ui:.2f} UI wide at half "
        f"height, worst {opening['worst'] * 1e3:.1f} mV, medians {opening['medians']}")

    # even clock against the eye centre
    since = t_launch + PHASE_WINDOW[0] * ui
    centre = t_launch + opening["delay"]
    clk = rising(data, "clk_e", env["vdd"] / 2)
    phase = circular_mean_ui((clk[clk > since] - centre) / ui)
    log(f"clk_e sits {phase:.3f} UI after the eye centre")

    # even data change against clk_fix
    fixed = rising(data, "clk_fix", env["vdd"] / 2)
    fixed = fixed[fixed > since]
    t, q = data["msb_probe"]
    change = wave.crossings(t, q, env["vdd"] / 2, "both")
    change = change[change > fixed[0]]
    before = fixed[np.searchsorted(fixed, change) - 1]
    handoff = 2 * circular_mean_ui((change - before) / (2 * ui))
    log(f"even data changes {handoff:.3f} UI after a clk_fix rising edge")
    common = float(np.mean((cp + cn)[data["cp"][0] > since]) / 2)
    log(f"CTLE output common mode {common:.3f} V")
    return opening, phase, handoff


def choose_phase(phase, fine_delays):
    """(sel, fine, residue, added delay) that bring the even clock to the eye centre, modulo 1 UI."""
    best = None
    for sel in range(4):
        for fine in range(8):
            delay = 0.25 * sel + fine_delays[fine]
            error = (phase + delay + 0.5) % 1.0 - 0.5
            if best is None or abs(error) < abs(best[2]):
                best = (sel, fine, error, delay)
    return best


def choose_edges(handoff_ui):
    """Retiming edges of the even and odd demux, from where the even data changes after a clk_fix
    rising edge (UI, modulo 2).

    demux14's capture windows sit 0.19 to 0.33 UI after the chosen clk_fix edge at the corners, so
    the rising edge (edge 0) serves data changes from 0.76 to 1.76 UI and the falling edge the rest,
    which keeps at least 340 ps from a data change at every corner.
    """
    even = 0 if EDGE_FROM_UI <= handoff_ui % 2.0 < EDGE_FROM_UI + 1.0 else 1
    return even, 1 - even


# MEASUREMENTS ON A RUN
def plot_eye(env, data, t_launch, centre_delay, path):
    """The CTLE output over the counted window, folded on two UI around the eye centre."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    ui = 1 / env["baud"]
    t, cp = data["cp"]
    differential = (cp - data["cn"][1]) * 1e3
    start = t_launch + centre_delay + (SETTLE - 1) * ui
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=120)
    for k in range(COUNTED):
        window = (t >= start + k * ui) & (t <= start + (k + 2) * ui)
        axes.plot((t[window] - start - k * ui) / ui - 1, differential[window], color="tab:blue",
                  linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("CTLE output (mV, differential)")
    axes.set_title(f"lane, {env['name']}, {env['baud'] / 1e9:.3g} GBd, schematic, {COUNTED} symbols")
    axes.set_xlim(-1, 1)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def eye_centre_delay(data, ui, symbols, t_launch):
    """Delay from a symbol's launch to the centre of the CTLE output's eye over the counted window,
    by the rule that the model's eye centre follows."""
    t, cp = data["cp"]
    window = (SETTLE, SETTLE + COUNTED - 1)
    delays = np.arange(0, 5 * SAMPLES_PER_UI) * ui / SAMPLES_PER_UI
    centre, _ = eye.eye_centre(t, cp - data["cn"][1], ui, symbols, t_launch, window, delays)
    return centre


def transistor_eye(data, ui, symbols, t_launch, centre):
    """The CTLE output at the slicers' clock edges (clk_e and clk_o rising) over the counted symbols."""
    vdd_half = np.max(data["clk_e"][1]) / 2
    first = t_launch + centre + (SETTLE - 0.5) * ui
    last = t_launch + centre + (SETTLE + COUNTED - 0.5) * ui
    edges = np.concatenate([rising(data, name, vdd_half) for name in ("clk_e", "clk_o")])
    edges = np.sort(edges[(edges >= first) & (edges < last)])
    t, cp = data["cp"]
    return eye.clocked_eyes(t, cp - data["cn"][1], edges, ui, symbols, t_launch, centre)


def pad_period(data, ui, symbols, t_launch):
    """One pattern period of the pad wave from symbol SETTLE on, on the model's time step."""
    t, pad_p = data["pad_p"]
    pad = pad_p - data["pad_n"][1]
    grid = t_launch + SETTLE * ui + np.arange(prbs.PERIOD * SAMPLES_PER_UI) * ui / SAMPLES_PER_UI
    return {"pad_period": np.interp(grid, t, pad), "symbols": np.asarray(symbols[SETTLE:SETTLE + prbs.PERIOD])}


def model_eye(corner_file, front, ui, codes):
    """The model's eye at its own clock's instants, driven by the lane's pad wave at the lane's codes."""
    parameters = crux_model.Corner(corner_file)
    t, out, symbols = margin.model_wave(parameters, front, ui)
    centre = margin.model_centre(t, out, symbols, ui)
    instants, _, _, _ = margin.sampled(parameters, t, out, symbols, ui, codes["sel"], codes["fine"],
                                       codes["pdtrim"], centre)
    return eye.clocked_eyes(t, out, instants, ui, symbols, 0.0, centre)


def model_error_pct(model, transistor):
    """Distance of the model's worst eye from the transistor's, in percent of the transistor's."""
    if transistor["worst"] <= 0:
        raise BenchError(f"the transistor eye is closed ({transistor['worst'] * 1e3:.1f} mV)")
    return abs(model["worst"] - transistor["worst"]) / transistor["worst"] * 100


def lane(env, cells, codes, log, t_step_symbols=None, solver=None):
    """Final deck at the codes, and its measurements. codes['odd_first'] set gives the banks' pair
    order; None searches it."""
    solver = solver or FINAL_SOLVER
    ui = 1 / env["baud"]
    total = SETTLE + COUNTED + FLUSH
    bits = [f"{bank}{bit}" for bank in ("de", "do") for bit in range(7, -1, -1)]
    saves = bits + ["clk_sym", "clk_e", "clk_o", "xslice.ph0p", "xslice.ph0n", "cp", "cn", "pad_p", "pad_n"]
    t_step = None if t_step_symbols is None else driver.START + t_step_symbols * ui
    seconds = 0.0
    start = None
    if solver == "klu":
        written = env["dir"] / "lane_op.ic"
        deck, _, _ = slice_deck(env, cells, codes, total, saves, "lane_op", t_step, op_to=written)
        seconds += run(deck, "lane_op", env, log)
        start = env["dir"] / "lane_op.nodeset"
        log(f"operating point: {nodeset(written, start)} node voltages, sparse solver")
    deck, t_launch, stop = slice_deck(env, cells, codes, total, saves, "lane", t_step, start=start)
    seconds += run(deck, "lane", env, log)
    log(f"final deck ({solver}): {seconds / (2 * total):.2f} CPU s a simulated bit over {2 * total} bits")
    data = wave.read_wrdata(env["dir"] / "lane.dat", saves + ["i(vdd)"])
    symbols = prbs.pam4_symbols(total, SEED)

    centre = eye_centre_delay(data, ui, symbols, t_launch)
    plot_eye(env, data, t_launch, centre, env["dir"] / "lane_eye.png")
    first = t_launch + (SETTLE + FLUSH) * ui
    last = t_launch + (SETTLE + COUNTED + FLUSH) * ui
    even = errors.words_at_rising(data["clk_sym"], [data[f"de{bit}"] for bit in range(7, -1, -1)],
                                  env["vdd"], first, last)
    odd = errors.words_at_rising(data["clk_sym"], [data[f"do{bit}"] for bit in range(7, -1, -1)],
                                 env["vdd"], first, last)
    searched = errors.bank_errors(even, odd, prbs.pattern(SEED))
    if codes.get("odd_first") is None:
        result = searched
    else:
        result = errors.bank_errors(even, odd, prbs.pattern(SEED), first="odd" if codes["odd_first"] else "even")
        log(f"best arrangement of the banks, for comparison: {searched}")
    log(f"alignment: {result}")

    t_lock = t_launch + SETTLE * ui
    t, p = data["xslice.ph0p"]
    ring = wave.crossings(t, p - data["xslice.ph0n"][1], 0.0, "rise")
    settled, deviation = clock.settle_check(ring - t_launch, ui, t_lock - t_launch, stop - t_launch,
                                            count=SETTLE_CROSSINGS)
    log(f"ring phase over the 16 crossings after symbol {SETTLE}: {deviation:+.4f} UI from the last 16")

    clk_e = rising(data, "clk_e", env["vdd"] / 2)
    clk_o = rising(data, "clk_o", env["vdd"] / 2)
    ddj = clock.ddj_banks_ui(clk_e[(clk_e >= t_lock) & (clk_e <= stop)],
                             clk_o[(clk_o >= t_lock) & (clk_o <= stop)], ui)

    t, current = data["i(vdd)"]
    window = (t >= t_lock) & (t <= stop)
    supply_current = -np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
    energy = supply_current * env["vdd"] / (2 * env["baud"]) * 1e12

    slicers = transistor_eye(data, ui, symbols, t_launch, centre)
    log(f"transistor eye at the slicers' clock edges: worst {slicers['worst'] * 1e3:.1f} mV (low "
        f"{slicers['low'] * 1e3:.1f}, middle {slicers['middle'] * 1e3:.1f}, high {slicers['high'] * 1e3:.1f}), "
        f"{slicers['samples']} samples, {slicers['offset_ui']:+.3f} UI from the eye centre")
    return {"errors": result, "settled": settled, "deviation": deviation, "ddj": ddj, "energy": energy,
            "bits": 2 * total, "per_bit": seconds / (2 * total), "eye": slicers,
            "front": pad_period(data, ui, symbols, t_launch)}


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# CODES
CODE_KEYS = ("ring", "inj", "pw", "pdtrim", "sel", "fine", "edge_e", "edge_o", "odd_first", "eh", "em", "el",
             "oh", "om", "ol", "range_eh", "range_el", "range_oh", "range_ol")
TRAINED_RUN = "check train ok: bring-up reaches RUN"
TRAINED_FAIL = "check train FAIL: bring-up reaches RUN"


def read_codes(path):
    """The codes that the logic's training run wrote, every key of CODE_KEYS once as an integer."""
    codes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if not match or match.group(1) not in CODE_KEYS or match.group(1) in codes:
            raise BenchError(f"{path}, line {number}: unreadable code line {line!r}")
        codes[match.group(1)] = int(match.group(2))
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return codes


def trained_codes(env, corner_file, log):
    """The logic's codes in RUN after bring-up on the model at corner_file, or None where it does not
    reach RUN. The trace of the bring-up is drawn in the bench folder."""
    folder = env["dir"] / "logic"
    codes_file = env["dir"] / "codes.txt"
    trace = env["dir"] / "training_trace.csv"
    status, printed = logic.train(corner_file, codes_file, folder, env["baud"], trace)
    log("training on the model: " + " | ".join(printed.strip().splitlines()))
    if trace.is_file():
        with open(trace) as stream:
            rows = list(csv.DictReader(stream))
        if rows:
            plot_logic_trace.plot(rows, f"Training on the model (logic on the model), lane bench's block runs, "
                                        f"{env['name']}", env["dir"] / "training_trace.png")
    if status == 0 and TRAINED_RUN in printed:
        return read_codes(codes_file)
    if status == 1 and TRAINED_FAIL in printed:
        return None
    raise BenchError(f"the training run ended with exit {status} and no bring-up verdict, see {folder / 'logic.log'}")


def searched_codes(env, cells, log):
    """Codes from the lane's own search: ring code, fine table, phase run and threshold ramps."""
    codes = {"inj": DEFAULTS["inj"], "pw": DEFAULTS["pw"], "pdtrim": DEFAULTS["pdtrim"], "sel": 0,
             "fine": 0, "edge_e": 0, "edge_o": 1, "range_eh": 0, "range_el": 0, "range_oh": 0, "range_ol": 0,
             "odd_first": None}
    with ThreadPoolExecutor(2) as pool:
        ring_code, free_running = clock_path.search_code(env, cells, {**codes, "ring": 0},
                                                         env["baud"] / 2, log, pool)
        codes["ring"] = ring_code
        log(f"ring code {ring_code}: {free_running / 1e6:.3f} MHz free running; "
            f"{cpu_minutes():.1f} CPU minutes so far")

        # the fine table and the threshold transfer need no lock, so they run beside the phase run
        fine_job = pool.submit(fine_table, env, cells, ring_code, log)
        transfer_job = pool.submit(threshold_transfer, env, cells, log)
        opening, phase, handoff = phase_run(env, cells, codes, log)
        fines = fine_job.result()
        transfer = transfer_job.result()
    log(f"codes found in {cpu_minutes():.1f} CPU minutes")

    sel, fine, residue, delay = choose_phase(phase, fines)
    edge_e, edge_o = choose_edges(handoff + delay)
    thresholds = threshold_codes(opening["medians"], transfer)
    codes.update(sel=sel, fine=fine, edge_e=edge_e, edge_o=edge_o,
                 eh=thresholds["hi"], em=thresholds["mid"], el=thresholds["lo"],
                 oh=thresholds["hi"], om=thresholds["mid"], ol=thresholds["lo"])
    log(f"phase residue {residue:+.3f} UI")
    return codes


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply-step", action="store_true",
                        help=f"drop vdd by {STEP_DROP * 1e3:.0f} mV in 1 ns, {STEP_AT} symbols after lock")
    parser.add_argument("--corner", default=None, help="build the corner without signoff (make targets)")
    args = parser.parse_args()
    if args.corner:
        import os
        from blocks.ring_corners import environment
        cells = [path.stem for path in (ROOT / "blocks").glob("*.sp") if path.stem != "rx_slice"]
        folder = ROOT / "build" / "lane" / (args.corner + ("_step" if args.supply_step else ""))
        os.environ.update(environment(args.corner, folder, cells))
    env = corner()
    log = logger(env, "lane")
    log(f"corner {env['name']}, baud {env['baud']:.4g}, supply step {args.supply_step}")
    cells = f".include {env['netlist']}"

    # block runs and training on the model
    with ThreadPoolExecutor(2) as pool:
        parameters, _ = measure_corner(env, cells, log, pool)
    corner_file = env["dir"] / "corner.txt"
    write_corner_file(corner_file, parameters, [f"Corner {env['name']} from the lane bench's block runs."])
    log(f"block runs: {cpu_minutes():.1f} CPU minutes")
    codes = trained_codes(env, corner_file, log)
    from_logic = codes is not None
    if from_logic:
        log(f"codes from the logic trained on the model: {codes}")
    else:
        log("the logic does not reach RUN on the model here, so the lane finds its own codes")
        codes = searched_codes(env, cells, log)
        log(f"codes from the lane's own search: {codes}")
    log(f"codes ready after {cpu_minutes():.1f} CPU minutes")

    step = SETTLE + STEP_AT if args.supply_step else None
    figures = lane(env, cells, codes, log, step)
    model = model_eye(corner_file, figures["front"], 1 / env["baud"], codes)
    log(f"model eye at its own clock's instants: worst {model['worst'] * 1e3:.1f} mV (low {model['low'] * 1e3:.1f}, "
        f"middle {model['middle'] * 1e3:.1f}, high {model['high'] * 1e3:.1f}), {model['offset_ui']:+.3f} UI "
        f"from its eye centre")
    error_pct = model_error_pct(model, figures["eye"])
    cpu = cpu_minutes()
    log(f"lane done, {cpu:.1f} CPU minutes")
    result = figures["errors"]
    print(f"errors = {result['errors']}")
    print(f"symbols = {result['symbols']}")
    print(f"bits = {figures['bits']}")
    print(f"ddj_ui = {figures['ddj']:.4f}")
    print(f"energy_pj_bit = {figures['energy']:.3f}")
    print(f"settle_ui = {abs(figures['deviation']):.4f}")
    print(f"model_err_pct = {error_pct:.2f}")
    print(f"codes_from_logic = {int(from_logic)}")
    print(f"cpu_min = {cpu:.1f}")
    print(f"cpu_s_bit = {figures['per_bit']:.2f}")
    if not figures["settled"]:
        log(f"ring phase after symbol {SETTLE} is {figures['deviation']:+.4f} UI from its last mean: not settled")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, crux_model.ModelError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
