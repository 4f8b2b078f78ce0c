import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock_path  # noqa: E402
import injection  # noqa: E402
from sim import ROOT, BenchError, corner, logger, run  # noqa: E402
from defaults import DEFAULTS  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.lock import held, referred_phase_ui, sampled_fraction, side_ranges_pct, wrapped_ui  # noqa: E402
from measure.prbs import PERIOD  # noqa: E402
from measure.wave import crossings, read_wrdata  # noqa: E402

OFFSET_PCT = 1.05         # data rate offset from 2 f0 on each side
FALLBACK_PCT = 1.0        # the lock range row's limit, tried where a side is lost at OFFSET_PCT
BOUND_PCT = 1.3           # top of the band that inj is set for (1.1 to 1.3% at every corner)
SETTLE_UI = 150
HOLD_PERIODS = 2          # a third period moved the smaller side at tt by 0.001 % (clock-lock-bench-cpu.md)
ZERO_PERIODS = 1          # the zero-offset trial gives the reference phase and pd_balance only
SPREAD_UI = 0.3           # peak-to-peak phase over the hold window; a slip is 0.5 or more
SETTLED_UI = 0.03         # largest spread of the mean phases of the pattern periods
WORKERS = 3
CELLS = ["bias", "rx_term", "ctle", "ct_comp", "pulse_gen", "v2i", "ring_osc", "phase_det", "clk_buf",
         "clk_div"]

# Centre of the search round at each corner, near the lane's 625 MHz code, and the codes between
# its runs. A target outside the round costs a second round, which the log reports.
CODE_CENTRE = {"tt": 179, "ss_hot": 229, "ss_cold": 302, "ff_cold": 138}
ROUND_SPAN = 30

BISECT_PERIODS = 6        # long trials of the make target
BISECT_BRACKET = (0.5, 2.5)
BISECT_STEPS = 5


# RING CODE

def fitted_curve(found):
    """Polynomial of frequency against code through every measured code (a parabola from three)."""
    codes = sorted(found)
    if len(codes) < 2:
        raise BenchError(f"{len(codes)} ring codes measured, need at least 2")
    return np.poly1d(np.polyfit(codes, [found[code] for code in codes], min(2, len(codes) - 1)))


def code_on_curve(curve, target, low, high):
    """Code nearest target on the curve, looked for within [low, high], as (code, curve value)."""
    roots = [root.real for root in (curve - target).roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if not roots:
        return None
    code = int(np.clip(round(min(roots, key=lambda root: abs(root - (low + high) / 2))), 0, 511))
    return code, float(curve(code))


def ring_code(env, cells, load, codes, centre, lane_frequency, target, log, pool, width):
    """(ring code, f0, ratio) of the loaded lock deck, the code being the lane's.

    One round runs `width` codes about the centre at once. The load run gave the lane's deck (clk_buf
    and clk_div on the phases) at the centre code, and the loaded deck's curve through the round,
    scaled by `ratio` to that frequency at the centre, stands for the lane's curve. The code is where
    that curve meets the target, and f0 is the loaded deck's own frequency there. Where the target
    lies beyond the round, a second round steps the codes on by the round's width.
    """
    found = {}

    def measure(ring_codes):
        ring_codes = [code for code in dict.fromkeys(int(code) for code in ring_codes)
                      if code not in found and 0 <= code <= 511]
        runs = pool.map(lambda code: clock_path.free_running(env, cells, {**codes, "ring": code}, log,
                                                             stop=clock_path.LOAD_STOP, ring_load=load),
                        ring_codes)
        found.update(zip(ring_codes, runs))

    def lane_span():
        ratio = lane_frequency / fitted_curve(found)(centre)
        return ratio, min(found.values()) * ratio, max(found.values()) * ratio

    measure(np.linspace(centre - ROUND_SPAN, centre + ROUND_SPAN, max(width, 2)).round())
    _, lowest, highest = lane_span()
    if not lowest <= target <= highest:
        rising = found[max(found)] > found[min(found)]
        upward = (target > highest) == rising
        step = (max(found) - min(found)) + ROUND_SPAN
        log(f"search: {target / 1e6:.3f} MHz lies beyond codes {min(found)} to {max(found)}, second round")
        measure(np.array(sorted(found)) + (step if upward else -step))
    ratio, _, _ = lane_span()
    curve = fitted_curve(found)
    chosen = code_on_curve(curve * ratio, target, min(found), max(found))
    if chosen is None:
        raise BenchError(f"ring codes {min(found)} to {max(found)} span {min(found.values()) / 1e6:.1f} to "
                         f"{max(found.values()) / 1e6:.1f} MHz loaded and miss {target / 1e6:.1f} MHz")
    code = chosen[0]
    alone = code_on_curve(curve, target, min(found) - ROUND_SPAN, max(found) + ROUND_SPAN)
    log(f"search: {len(found)} runs {dict(sorted((key, round(float(value) / 1e6, 3)) for key, value in found.items()))}; "
        f"the lane's deck runs {(ratio - 1) * 100:+.3f} % from the loaded one at code {centre}, so code {code} "
        f"for {target / 1e6:.3f} MHz, where the loaded deck runs {curve(code) / 1e6:.3f} MHz; the loaded "
        f"deck alone would take code {alone[0] if alone else None}")
    return code, float(curve(code)), ratio


# TRIALS

def lock_trial(env, cells, load, codes, f0, offset_pct, log, periods=HOLD_PERIODS):
    """Ring under the corner's CTLE edges at 2 f0 (1 + offset), loaded by clk_buf's measured input
    load (clock_path.buffer_load): {held, phase, early}."""
    baud = 2 * f0 * (1 + offset_pct / 100)
    count = SETTLE_UI + periods * PERIOD + 4
    name = f"lock_{codes['inj']}_{offset_pct:+.3f}_{periods}".replace(".", "p")
    wave = env["dir"] / f"{name}.txt"
    text, launch = clock_path.deck(env, cells, codes, baud, count, ["ph0p", "ph0n", "pulse_p", "early"], wave,
                                  ring_load=load)
    run(text, name, env, log)
    return trial_result(env, wave, launch, baud, periods, log)


def trial_result(env, wave, launch, baud, periods, log):
    """{held, phase, early} of one trial's wave.

    Held means no slip, a bounded spread over the `periods` pattern periods after SETTLE_UI, and
    mean phases of those periods within SETTLED_UI of each other. phase is the ring's locked phase
    after the pulse grid (UI, None when the trial is lost) and early the fraction of pulses after
    which phase_det reads early.
    """
    ui = 1 / baud
    record = read_wrdata(wave, ["ph0p", "ph0n", "pulse_p", "early"])
    ring = clock_path.ring_rising(wave)
    pulses = crossings(*record["pulse_p"], env["vdd"] / 2, "rise")
    t_from = launch + SETTLE_UI * ui
    t_to = t_from + periods * PERIOD * ui
    ok, slip_count, spread = held(ring, ui, launch, t_from, t_to, SPREAD_UI)

    # each decision is read at the next pulse's start, before phase_det samples again
    reads = pulses[(pulses >= t_from) & (pulses <= t_to)][1:]
    early = sampled_fraction(*record["early"], reads, env["vdd"] / 2)
    falls = crossings(*record["pulse_p"], env["vdd"] / 2, "fall")
    after = np.searchsorted(falls, reads)
    widths = falls[after[after < len(falls)]] - reads[after < len(falls)]

    name = Path(wave).stem
    try:
        means = [referred_phase_ui(ring, pulses, ui, t_from + k * PERIOD * ui, t_from + (k + 1) * PERIOD * ui)
                 for k in range(periods)]
        phase = referred_phase_ui(ring, pulses, ui, t_from, t_to)
    except MeasureError as error:
        log(f"{name}: {error}")
        means, phase = None, None
    drift = None
    if means is not None:
        offsets = [float(wrapped_ui(mean - means[0])) for mean in means]
        drift = max(offsets) - min(offsets)
    result = ok and drift is not None and drift <= SETTLED_UI
    log(f"{name}: {'held' if result else 'lost'}, {slip_count} slips, spread {spread:.3f} UI, "
        f"period means {np.round(means, 4).tolist() if means else None}, drift {drift}, "
        f"phase after pulses {phase}, early {early:.3f} of {len(reads)} pulses, "
        f"pulse_p median width {np.median(widths) * 1e12:.0f} ps")
    return {"held": result, "phase": phase if result else None, "early": early}


def lock_range(env, cells, load, codes, f0, log, pool, queued=None):
    """{held, above, below, balance, fitted, queued} from the zero-offset and the +-OFFSET_PCT trials.

    fitted is true where both sides come from the Adler fit of the three phases, not from a bound.
    queued, a call without arguments, takes the pool's next free worker once the trials have started,
    and its future is returned.
    """
    offsets = (0.0, OFFSET_PCT, -OFFSET_PCT)
    periods = {0.0: ZERO_PERIODS, OFFSET_PCT: HOLD_PERIODS, -OFFSET_PCT: HOLD_PERIODS}
    runs = pool.map(lambda offset: lock_trial(env, cells, load, codes, f0, offset, log, periods[offset]), offsets)
    result = {"queued": pool.submit(queued) if queued else None, "fitted": False}
    trials = dict(zip(offsets, runs))
    result["balance"] = trials[0.0]["early"]
    if all(trials[offset]["held"] for offset in offsets):
        # Near a lock edge the three phases can fit no Adler curve; both sides still held at
        # OFFSET_PCT, which is then the measured bound that the bench prints.
        try:
            above, below = side_ranges_pct(trials[0.0]["phase"], trials[OFFSET_PCT]["phase"],
                                           trials[-OFFSET_PCT]["phase"], OFFSET_PCT)
            result["fitted"] = True
        except MeasureError as error:
            log(f"no Adler fit ({error})")
            above = below = bounded_side(env, cells, load, codes, f0, trials, log)
        return {**result, "held": True, "above": above, "below": below}

    # A lost side prints the largest offset, of OFFSET_PCT and FALLBACK_PCT, at which it held (0 if
    # neither did); a side that held prints OFFSET_PCT. Both are measured bounds, never a fit.
    if not trials[0.0]["held"]:
        log("zero-offset trial lost: the ring does not lock at its own frequency")
    lost = [sign for sign in (1, -1) if not trials[sign * OFFSET_PCT]["held"]]
    fallback = dict(zip(lost, pool.map(
        lambda sign: lock_trial(env, cells, load, codes, f0, sign * FALLBACK_PCT, log)["held"], lost)))
    sides = [OFFSET_PCT if sign not in lost else (FALLBACK_PCT if fallback[sign] else 0.0) for sign in (1, -1)]
    return {**result, "held": False, "above": sides[0], "below": sides[1]}


def model_error_pct(model_sides, measured_sides):
    """Model's smaller side against the measured smaller side, in % of the measured (signed)."""
    measured = min(measured_sides)
    if not measured > 0:
        raise BenchError(f"measured smaller side {measured} %: no model agreement to take")
    return (min(model_sides) - measured) / measured * 100


def bounded_side(env, cells, load, codes, f0, trials, log):
    """Held bound (%) of the smaller side where both sides held at OFFSET_PCT but no fit was found.

    Each side is tried at BOUND_PCT, the side whose phase moved further first. A side lost there
    lies between OFFSET_PCT and BOUND_PCT, and OFFSET_PCT is printed; a lock that holds at BOUND_PCT
    on both sides has no figure.
    """
    zero = trials[0.0]["phase"]
    shift = {sign: abs(float(wrapped_ui(trials[sign * OFFSET_PCT]["phase"] - zero))) for sign in (1, -1)}
    for sign in sorted(shift, key=lambda side: -shift[side]):
        if not lock_trial(env, cells, load, codes, f0, sign * BOUND_PCT, log)["held"]:
            log(f"lost at {sign * BOUND_PCT:+.2f} %: that side lies between {OFFSET_PCT} and {BOUND_PCT} %")
            return OFFSET_PCT
    raise BenchError(f"both sides held at {OFFSET_PCT} and {BOUND_PCT} % and the phases fit no Adler curve")


def bisect(env, cells, load, codes, f0, log, pool):
    """Edge of the lock range on each side from long trials: {sign: (held, lost)} in %."""
    def holds(offset):
        return lock_trial(env, cells, load, codes, f0, offset, log, BISECT_PERIODS)["held"]

    brackets = {1: list(BISECT_BRACKET), -1: list(BISECT_BRACKET)}
    ends = [(sign, value) for sign in (1, -1) for value in BISECT_BRACKET]
    outcome = dict(zip(ends, pool.map(lambda end: holds(end[0] * end[1]), ends)))
    for sign in (1, -1):
        if not outcome[(sign, BISECT_BRACKET[0])] or outcome[(sign, BISECT_BRACKET[1])]:
            raise BenchError(f"side {sign:+d}: the lock edge is not between {BISECT_BRACKET[0]} and "
                             f"{BISECT_BRACKET[1]} %")
    for _ in range(BISECT_STEPS):
        middles = {sign: sum(brackets[sign]) / 2 for sign in (1, -1)}
        now = dict(zip(middles, pool.map(lambda sign: holds(sign * middles[sign]), middles)))
        for sign in (1, -1):
            brackets[sign][0 if now[sign] else 1] = middles[sign]
    return {sign: tuple(brackets[sign]) for sign in (1, -1)}


def record_bisection(path, env, codes, f0, edges, check, cpu):
    """Append one bisection to the lock range record."""
    lower = min(edges[1][0], edges[-1][0])
    lines = [
        "",
        f"### {env['name']}, inj {codes['inj']}",
        "",
        f"Schematic, `make lock-bisect LOCK_CORNER={env['name']} LOCK_INJ={codes['inj']}`; ring code "
        f"{codes['ring']}, f0 {f0 / 1e6:.3f} MHz; trials of {SETTLE_UI} + {BISECT_PERIODS} x {PERIOD} UI; "
        f"ngspice CPU {cpu / 60:.0f} min.",
        "",
        "| side | held at (%) | lost at (%) |",
        "|---|---|---|",
        f"| above f0 | {edges[1][0]:.3f} | {edges[1][1]:.3f} |",
        f"| below f0 | {edges[-1][0]:.3f} | {edges[-1][1]:.3f} |",
        "",
        f"Lock range from the long bisection (smaller side, held value): {lower:.2f} %. The trials at "
        f"0 and +-{OFFSET_PCT} % of the same run gave held = {int(check[0])}, {check[1]:.3f} % above "
        f"and {check[2]:.3f} % below.",
    ]
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inj", type=int, default=DEFAULTS["inj"], help="injection code of the trials")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--ring", type=int, default=None, help="ring code, skipping the search (development)")
    parser.add_argument("--bisect", action="store_true", help="long bisection of both lock edges")
    parser.add_argument("--corner", default=None, help="build the corner without signoff (make targets)")
    parser.add_argument("--cells", default=",".join(CELLS), help="with --corner: blocks of the netlist")
    parser.add_argument("--out", default=None, help="with --corner: run folder")
    parser.add_argument("--record", default=None, help="with --bisect: file that the results go to")
    args = parser.parse_args()
    if not 0 < args.inj < 16:
        raise BenchError(f"inj must be 1 to 15, not {args.inj}")
    if args.corner:
        from benches.blocks.ring_corners import environment
        folder = Path(args.out).resolve() if args.out else ROOT / "build" / "lock" / f"{args.corner}_inj{args.inj}"
        os.environ.update(environment(args.corner, folder, args.cells.split(",")))

    env = corner()
    log = logger(env, "lock_log")
    codes = {"ring": 0, "inj": args.inj, "pw": DEFAULTS["pw"], "pdtrim": DEFAULTS["pdtrim"], "sel": 0, "fine": 0}
    log(f"corner {env['name']}, codes {codes}, bisect {args.bisect}")
    cells = f".include {env['netlist']}"

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        centre = args.ring if args.ring is not None else CODE_CENTRE.get(env["name"])
        if centre is None:
            raise BenchError(f"no ring code centre for corner {env['name']}")
        load, lane_frequency = clock_path.buffer_load(env, cells, {**codes, "ring": centre}, log)
        if args.ring is None:
            codes["ring"], f0, ratio = ring_code(env, cells, load, codes, centre, lane_frequency, env["baud"] / 2,
                                                 log, pool, args.workers)
        else:
            codes["ring"] = args.ring
            f0 = clock_path.free_running(env, cells, codes, log, stop=clock_path.LOAD_STOP, ring_load=load)
            ratio = lane_frequency / f0
        window = lock_range(env, cells, load, codes, f0, log, pool,
                            queued=lambda: injection.calibration(
                                env, *injection.run_trains(env, cells, codes, log, ring_load=load), 1 / f0, log))
        holding, above, below, balance = window["held"], window["above"], window["below"], window["balance"]
        calibration = window["queued"].result()
        if args.bisect:
            edges = bisect(env, cells, load, codes, f0, log, pool)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    log(f"ngspice CPU {cpu:.0f} s")
    print(f"ring_code = {codes['ring']}")
    print(f"f0_mhz = {f0 / 1e6:.3f}")
    print(f"lane_deck_gap_pct = {(1 / ratio - 1) * 100:.3f}")
    print(f"held = {int(holding)}")
    print(f"range_pct = {min(above, below):.3f}")
    print(f"range_above_pct = {above:.3f}")
    print(f"range_below_pct = {below:.3f}")
    print(f"pd_balance = {balance:.3f}")
    print(f"model_range_pct = {min(calibration['above_pct'], calibration['below_pct']):.3f}")
    if window["fitted"]:
        error = model_error_pct((calibration["above_pct"], calibration["below_pct"]), (above, below))
        log(f"model's smaller side {min(calibration['above_pct'], calibration['below_pct']):.3f} % against "
            f"{min(above, below):.3f} % measured: {error:+.1f} %")
        print(f"model_err_pct = {abs(error):.1f}")
    else:
        log("the measured sides are bounds, not a fit of the three phases, so model_err_pct is not printed")
    print(f"cpu_min = {cpu / 60:.1f}")
    if args.bisect:
        for sign, name in ((1, "above"), (-1, "below")):
            print(f"edge_{name}_pct = {edges[sign][0]:.3f}")
        if args.record:
            record_bisection(args.record, env, codes, f0, edges, (holding, above, below), cpu)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
