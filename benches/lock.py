import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.sim import BenchError, corner, logger, rails, run  # noqa: E402
from benches.defaults import DEFAULTS  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.lock import held, lock_range_pct, locked_phase_ui  # noqa: E402
from measure.prbs import PERIOD, pam4_symbols  # noqa: E402
from measure.wave import crossings, read_wrdata  # noqa: E402

OFFSET_PCT = 1.05         # data rate offset from 2 f0 on each side
FALLBACK_PCT = 0.5
SETTLE_UI = 150
HOLD_PERIODS = 3
BISECT_PERIODS = 6        # long trials of the make target
BISECT_BRACKET = (0.5, 2.5)
BISECT_STEPS = 5
BISECT_CELLS = ["ct_comp", "pulse_gen", "v2i", "ring_osc", "phase_det", "bias"]
SPREAD_UI = 0.3           # peak-to-peak phase over the hold window; a slip is 0.5 or more
SETTLED_UI = 0.03         # largest spread of the mean phases of the pattern periods
SEED = 0x7F

LEAD = 5e-9               # data starts once the ring has left its operating point
STEP = 10e-12
SEARCH_STOP = 32e-9
SEARCH_FROM = 20e-9
FREE_STOP = 50e-9
FREE_FROM = 25e-9         # the load bias loop takes about 20 ns to settle after the start
FREE_DETUNE = 0.03
AMPLITUDE = 0.2           # outer PAM4 level at the comparator input, differential
COMMON_MODE = 1.2
SOURCE_OHM = 1000
INPUT_LOAD = 40e-15       # wire and six slicer inputs on each CTLE output
EDGE_10_90_UI = 0.3
EDGE_POINTS = 8
CLK_BUF_LOAD = 15e-15
FLOP_LOAD = 5e-15
PHASES = ["ph0p", "ph0n", "ph45p", "ph45n", "ph90p", "ph90n", "ph135p", "ph135n"]


# DECKS

def source_pwl(symbols, ui, start):
    """Differential PAM4 levels with raised-cosine edges of EDGE_10_90_UI, centred on the UI bounds."""
    # a raised cosine rises 10 to 90 % in 0.59 of its length
    length = EDGE_10_90_UI / 0.59 * ui
    shape = 0.5 - 0.5 * np.cos(np.pi * np.linspace(0.0, 1.0, EDGE_POINTS + 1))
    levels = np.asarray(symbols, dtype=float) * AMPLITUDE / 3
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        begin = start + index * ui - length / 2
        for fraction, weight in zip(np.linspace(0.0, 1.0, EDGE_POINTS + 1), shape):
            points.append((begin + fraction * length,
                           levels[index - 1] + weight * (levels[index] - levels[index - 1])))
    positive = " ".join(f"{t:.6e} {COMMON_MODE + v / 2:.5f}" for t, v in points)
    negative = " ".join(f"{t:.6e} {COMMON_MODE - v / 2:.5f}" for t, v in points)
    return f"pwl({positive})", f"pwl({negative})"


def deck(name, env, cells, ring_code, inj, data, stop, wave):
    """One run of the edge path and the ring, with data = (symbols, ui)."""
    source_p, source_n = source_pwl(data[0], data[1], LEAD)
    loads = "\n".join(f"cbuf_{phase} {phase} 0 {CLK_BUF_LOAD:.3e}" for phase in PHASES)
    return f"""* crux-ring lock bench {name}
.include {env['header']}
{cells}
.option reltol=1e-3 klu

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
iref vdd iref 50u
xbias iref ib_ctle ib_comp ib_pulse ib_ring ib_buf ib_th0 ib_th1 ib_th2 ib_th3 ib_th4 ib_th5 vdd 0 bias

* PAM4 SOURCE AT THE CTLE OUTPUT
vsrc_p src_p 0 {source_p}
vsrc_n src_n 0 {source_n}
rsrc_p src_p cp {SOURCE_OHM}
rsrc_n src_n cn {SOURCE_OHM}
cload_p cp 0 {INPUT_LOAD:.3e}
cload_n cn 0 {INPUT_LOAD:.3e}

* EDGE PATH, INJECTOR AND RING
xcomp cp cn comp_p comp_n ib_comp vdd 0 ct_comp
xpulse comp_p comp_n {rails(DEFAULTS['pw'], 3)} ib_pulse pulse_p pulse_n vdd 0 pulse_gen
xv2i pulse_p pulse_n {rails(inj, 4)} iring ph135p ph135n ph0p ph0n tail2 vdd 0 v2i
xring {rails(ring_code, 9)} ib_ring iring tail2 {' '.join(PHASES)} vdd 0 ring_osc
xpd pulse_p pulse_n {' '.join(PHASES)} early vdd 0 phase_det

* LOADS
{loads}
cflop early 0 {FLOP_LOAD:.3e}

* The ring's operating point is balanced; a short current pulse starts it.
ikick 0 ph0p pwl(0 0 10p 20u 300p 20u 310p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:.3e} {stop:.6e}
wrdata {wave} v(ph0p) v(ph0n) v(early)
.endc
.end
"""


def cells_text(env, standin_file):
    """The corner's cells, with any cell defined in standin_file taken from there instead."""
    if standin_file is None:
        return f".include {env['netlist']}"
    text = env["netlist"].read_text()
    standins = Path(standin_file).read_text()
    for name in re.findall(r"^\.subckt\s+(\S+)", standins, re.M | re.I):
        text = re.sub(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", "", text, flags=re.S | re.M | re.I)
    path = env["dir"] / "cells_lock.spice"
    path.write_text(text + "\n" + standins)
    return f".include {path}"


# RUNS

def ring_crossings(wave):
    record = read_wrdata(wave, ["ph0p", "ph0n", "early"])
    t, positive = record["ph0p"]
    negative = np.interp(t, *record["ph0n"])
    return t, crossings(t, positive - negative, 0.0, "rise"), record["early"]


def free_running(env, cells, code, stop, start, log):
    """Free-running frequency with injection off: inj = 0, PRBS7 edges at FREE_DETUNE of the baud.

    The edge path runs as it does in the lock trials. With a still input the solver takes longer
    steps, and the ring read 1.1 % faster at tt than with edges running (10 ps steps; the two agree
    within 0.14 % at 2 ps). The 3 % detuning keeps the edge path's small kicks from pulling the ring.
    """
    name = f"free_{code}_{stop * 1e9:.0f}ns"
    wave = env["dir"] / f"{name}.txt"
    ui = 1 / (env["baud"] * (1 - FREE_DETUNE))
    symbols = pam4_symbols(int(stop / ui) + 2, SEED)
    run(deck(name, env, cells, code, 0, (symbols, ui), stop, wave), name, env, log)
    _, times, _ = ring_crossings(wave)
    times = times[times >= start]
    if len(times) < 4:
        raise BenchError(f"ring code {code} gives {len(times)} rising crossings after "
                         f"{start * 1e9:.0f} ns: it does not oscillate")
    periods = np.diff(times)
    if periods.max() > 1.2 * periods.min():
        raise BenchError(f"ring code {code}: periods from {periods.min() * 1e12:.0f} to "
                         f"{periods.max() * 1e12:.0f} ps, not a steady oscillation")
    frequency = (len(times) - 1) / (times[-1] - times[0])
    log(f"ring code {code}: {frequency / 1e6:.3f} MHz free running")
    return frequency


def search_code(env, cells, target, log, pool):
    """Ring code nearest the target frequency: interpolation on the ends, then secant steps."""
    found = {}

    def measure(codes):
        codes = [code for code in codes if code not in found]
        for code, frequency in zip(codes, pool.map(
                lambda c: free_running(env, cells, c, SEARCH_STOP, SEARCH_FROM, log), codes)):
            found[code] = frequency

    measure([0, 511])
    if not found[0] <= target <= found[511]:
        raise BenchError(f"ring spans {found[0] / 1e6:.1f} to {found[511] / 1e6:.1f} MHz and misses "
                         f"{target / 1e6:.1f} MHz")
    low, high = 0, 511
    for _ in range(6):
        guess = low + (target - found[low]) / (found[high] - found[low]) * (high - low)
        code = int(np.clip(round(guess), low + 1, high - 1)) if high - low > 1 else low
        if code in found or high - low <= 1:
            break
        measure([code])
        if found[code] < target:
            low = code
        else:
            high = code
    best = min(found, key=lambda c: abs(found[c] - target))
    log(f"search: {len(found)} runs, code {best} nearest {target / 1e6:.2f} MHz")
    return best


def lock_trial(env, cells, code, inj, f0, offset_pct, log, periods=HOLD_PERIODS):
    """Ring under PRBS7 PAM4 edges at 2 f0 (1 + offset): (held, locked phase in UI, early mean).

    Held means no slip, a bounded spread over the hold window of `periods` pattern periods after
    SETTLE_UI, and mean phases of those periods that lie within SETTLED_UI of each other.
    """
    baud = 2 * f0 * (1 + offset_pct / 100)
    ui = 1 / baud
    hold = periods * PERIOD
    count = SETTLE_UI + hold + 4
    symbols = pam4_symbols(count, SEED)
    name = f"lock_{inj}_{offset_pct:+.3f}_{periods}".replace(".", "p")
    wave = env["dir"] / f"{name}.txt"
    stop = LEAD + count * ui
    run(deck(name, env, cells, code, inj, (symbols, ui), stop, wave), name, env, log)
    t, times, (t_early, early) = ring_crossings(wave)
    t_from, t_to = LEAD + SETTLE_UI * ui, LEAD + (SETTLE_UI + hold) * ui
    ok, slip_count, spread = held(times, ui, LEAD, t_from, t_to, SPREAD_UI)
    window = (t_early >= t_from) & (t_early <= t_to)
    early_mean = float(np.trapezoid(early[window], t_early[window]) / (t_to - t_from) / env["vdd"])
    try:
        means = [locked_phase_ui(times, ui, LEAD, t_from + k * PERIOD * ui, t_from + (k + 1) * PERIOD * ui)
                 for k in range(periods)]
        phase = locked_phase_ui(times, ui, LEAD, t_from, t_to)
    except MeasureError as error:
        log(f"{name}: {error}")
        means, phase = None, None
    offsets = None if means is None else [(m - means[0] + 0.5) % 1.0 - 0.5 for m in means]
    drift = None if offsets is None else max(offsets) - min(offsets)
    settled = drift is not None and drift <= SETTLED_UI
    result = ok and settled
    log(f"{name}: {'held' if result else 'lost'}, {slip_count} slips, spread {spread:.3f} UI, "
        f"period means {means}, drift {drift}, phase {phase}, early {early_mean:.3f}")
    return result, phase, early_mean


# MAIN

def ci_check(env, cells, code, f0, inj, log, pool):
    """The two CI trials at +-OFFSET_PCT: (held, range_pct, early means)."""
    trial = lambda offset: lock_trial(env, cells, code, inj, f0, offset, log)  # noqa: E731
    results = dict(zip((OFFSET_PCT, -OFFSET_PCT), pool.map(trial, (OFFSET_PCT, -OFFSET_PCT))))
    early = (results[OFFSET_PCT][2], results[-OFFSET_PCT][2])

    # When a side is lost, held = 0 and range_pct is the largest offset, of 1.05 and FALLBACK_PCT,
    # at which both sides held (0 if none did): a measured figure below the 1.05 % that CI asks
    # for, never a guess.
    if all(result[0] for result in results.values()):
        return True, lock_range_pct(results[OFFSET_PCT][1], results[-OFFSET_PCT][1], OFFSET_PCT), early
    lost = [sign for sign in (1, -1) if not results[sign * OFFSET_PCT][0]]
    fallback = dict(zip(lost, pool.map(lambda sign: trial(sign * FALLBACK_PCT)[0], lost)))
    largest = [OFFSET_PCT if sign not in lost else (FALLBACK_PCT if fallback[sign] else 0.0)
               for sign in (1, -1)]
    return False, min(largest), early


def bisect(env, cells, code, f0, inj, log, pool):
    """Edge of the lock range on each side from long trials: {sign: (held, lost)} in %."""
    brackets = {1: list(BISECT_BRACKET), -1: list(BISECT_BRACKET)}
    ends = [(sign, value) for sign in (1, -1) for value in BISECT_BRACKET]
    outcome = dict(zip(ends, pool.map(
        lambda end: lock_trial(env, cells, code, inj, f0, end[0] * end[1], log, BISECT_PERIODS)[0], ends)))
    for sign in (1, -1):
        if not outcome[(sign, BISECT_BRACKET[0])] or outcome[(sign, BISECT_BRACKET[1])]:
            raise BenchError(f"side {sign:+d}: the lock edge is not between {BISECT_BRACKET[0]} and "
                             f"{BISECT_BRACKET[1]} %")
    for _ in range(BISECT_STEPS):
        middles = {sign: sum(brackets[sign]) / 2 for sign in (1, -1)}
        held_now = dict(zip(middles, pool.map(
            lambda sign: lock_trial(env, cells, code, inj, f0, sign * middles[sign], log, BISECT_PERIODS)[0],
            middles)))
        for sign in (1, -1):
            brackets[sign][0 if held_now[sign] else 1] = middles[sign]
    return {sign: tuple(brackets[sign]) for sign in (1, -1)}


def record_bisection(path, env, inj, code, f0, edges, ci, cpu):
    """Append one run's results to the lock range record."""
    lower = min(edges[1][0], edges[-1][0])
    lines = [
        "",
        f"### {env['name']}, inj {inj}",
        "",
        f"Schematic, `make lock-bisect LOCK_CORNER={env['name']} LOCK_INJ={inj}`; ring code {code}, "
        f"f0 {f0 / 1e6:.3f} MHz; trials of {SETTLE_UI} + {BISECT_PERIODS} x {PERIOD} UI; "
        f"ngspice CPU {cpu / 60:.0f} min.",
        "",
        "| side | held at (%) | lost at (%) |",
        "|---|---|---|",
        f"| above f0 | {edges[1][0]:.3f} | {edges[1][1]:.3f} |",
        f"| below f0 | {edges[-1][0]:.3f} | {edges[-1][1]:.3f} |",
        "",
        f"Lock range from the long bisection (smaller side, held value): {lower:.2f} %. "
        f"The CI trials at +-{OFFSET_PCT} % on the same run gave held = {int(ci[0])} and "
        f"range_pct = {ci[1]:.3f}.",
    ]
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inj", type=int, default=DEFAULTS["inj"], help="injection code for the lock trials")
    parser.add_argument("--standins", default=None, help="spice file whose cells replace the netlist's")
    parser.add_argument("--bisect", action="store_true", help="long bisection of both lock edges")
    parser.add_argument("--corner", default=None, help="with --bisect: build the corner without signoff")
    parser.add_argument("--record", default=None, help="with --bisect: file that the results go to")
    args = parser.parse_args()
    if not 0 < args.inj < 16:
        raise BenchError(f"inj must be 1 to 15, not {args.inj}")
    if args.corner:
        if not args.bisect:
            raise BenchError("--corner is for the make target's --bisect runs")
        from benches.blocks.ring_corners import environment
        import os
        os.environ.update(environment(args.corner, ROOT / "build" / "lock_bisect" / f"{args.corner}_inj{args.inj}",
                                      BISECT_CELLS))

    env = corner()
    log = logger(env, "lock_log")
    log(f"corner {env['name']}, inj {args.inj}, pw {DEFAULTS['pw']}, standins {args.standins}, bisect {args.bisect}")
    cells = cells_text(env, args.standins)
    target = env["baud"] / 2

    with ThreadPoolExecutor(max_workers=2) as pool:
        code = search_code(env, cells, target, log, pool)
        f0 = free_running(env, cells, code, FREE_STOP, FREE_FROM, log)
        holding, range_pct, early = ci_check(env, cells, code, f0, args.inj, log, pool)
        if args.bisect:
            edges = bisect(env, cells, code, f0, args.inj, log, pool)

    log(f"early mean: {early[0]:.3f} at +{OFFSET_PCT} %, {early[1]:.3f} at -{OFFSET_PCT} %")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    log(f"ngspice CPU {cpu:.0f} s")
    print(f"ring_code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.3f}")
    print(f"held = {int(holding)}")
    print(f"range_pct = {range_pct:.3f}")
    if args.bisect:
        for sign, name in ((1, "above"), (-1, "below")):
            print(f"edge_{name}_pct = {edges[sign][0]:.3f}")
        if args.record:
            record_bisection(args.record, env, args.inj, code, f0, edges, (holding, range_pct), cpu)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
