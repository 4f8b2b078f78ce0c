import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock_path  # noqa: E402
from fixtures import driver  # noqa: E402
from sim import ROOT, BenchError, run  # noqa: E402
from measure import prbs, wave  # noqa: E402

# benches/model.py would shadow the model package, so the root goes first for this import
sys.path.insert(0, str(ROOT))
from model.crux_model import PATTERN_DENSITY  # noqa: E402

# PULSE TRAINS
# Train j sends symbols 16 j to 16 j + TRAIN_UI of the PRBS7 pattern, so its pulses come at the
# pattern's own spacing and crossing points. Between trains the data keeps moving between the inner
# and outer level on one side, which makes no middle crossing, so the edge path and the solver stay
# as busy as in a lock while the ring's phase is read. A train pulls the ring towards its lock
# point, so trains at a fixed grid offset would all meet the ring near one phase; the data runs
# DETUNE slow instead, and the ring slips about a third of a UI against it from train to train.
TRAINS = 8
DETUNE = 0.02
TRAIN_UI = 10
TRAIN_STRIDE = 16             # pattern symbols between the starts of two trains
GAP_UI = 6
FIRST_TRAIN = 11e-9
QUIET_FROM = 7e-9             # the ring holds its frequency from about 6 ns
SETTLE_UI = 2.0               # ring edges skipped after a train's last crossing


# DECK

def train_symbols(ui, first=FIRST_TRAIN):
    """(leading-edge time, level) of every symbol from the start of the run, and the span of each
    train as (first edge, last edge) times."""
    pattern = prbs.pattern(clock_path.SEED)
    stride = (TRAIN_UI + 1 + GAP_UI) * ui
    lead = int(np.floor((first - clock_path.LAUNCH) / ui))
    first_level = pattern[0]
    times = [first - (lead - k) * ui for k in range(lead)]
    levels = [np.sign(first_level) * (3 if (lead - k) % 2 else 1) for k in range(lead)]
    spans = []
    for train in range(TRAINS):
        start = first + train * stride
        symbols = pattern[TRAIN_STRIDE * train:TRAIN_STRIDE * train + TRAIN_UI + 1]
        times += [start + k * ui for k in range(len(symbols))]
        levels += list(symbols)
        spans.append((start, start + TRAIN_UI * ui))
        side = np.sign(symbols[-1])
        following = pattern[TRAIN_STRIDE * (train + 1)] if train + 1 < TRAINS else symbols[-1]
        gap = [side * (1 if abs(symbols[-1]) == 3 else 3) if k % 2 == 0 else symbols[-1] for k in range(GAP_UI)]
        if np.sign(following) == side:
            # the gap ends on the side where the next train starts, off its first level
            gap[-1] = side * (1 if abs(following) == 3 else 3)
        times += [start + (len(symbols) + k) * ui for k in range(GAP_UI)]
        levels += gap
    return np.array(times), np.array(levels, dtype=float), spans


def train_driver(path, times, levels):
    """pam4_driver subckt holding each level from its symbol's leading edge, raised-cosine edges."""
    shape = (1.0 - np.cos(np.pi * np.arange(driver.EDGE_POINTS + 1) / driver.EDGE_POINTS)) / 2.0
    offsets = (np.arange(driver.EDGE_POINTS + 1) / driver.EDGE_POINTS - 0.5) * driver.EDGE_FULL
    points_t, points_v, previous = [0.0], [0.0], 0.0
    for time, level in zip(times, levels * driver.OPEN_OUTER / 3):
        if level != previous:
            points_t.extend(time + offsets)
            points_v.extend(previous + (level - previous) * shape)
            previous = level
    points_t, points_v = np.array(points_t), np.array(points_v)
    if np.any(np.diff(points_t) <= 0):
        raise BenchError("pulse-train edges overlap")
    lines = [".subckt pam4_driver out_p out_n ref"]
    for name, node, sign in (("vp", "src_p", 1), ("vn", "src_n", -1)):
        pairs = [f"{t:.10g} {driver.COMMON_MODE + sign * v / 2:.6g}" for t, v in zip(points_t, points_v)]
        lines.append(f"{name} {node} ref pwl(")
        lines += ["+ " + "  ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        lines.append("+ )")
    lines += [f"rp src_p out_p {driver.SOURCE_RESISTANCE:g}", f"rn src_n out_n {driver.SOURCE_RESISTANCE:g}",
              f"cp out_p ref {driver.PAD_CAPACITANCE:g}", f"cn out_n ref {driver.PAD_CAPACITANCE:g}",
              ".ends pam4_driver"]
    Path(path).write_text("\n".join(lines) + "\n")


def train_deck(env, cells, codes, name, ring_load=None):
    """Clock path at the given codes under the pulse trains: (deck text, train spans, wave)."""
    baud = env["baud"] * (1 - DETUNE)
    times, levels, spans = train_symbols(1 / baud)
    stop = times[-1] + 1 / baud
    path = env["dir"] / f"{name}.txt"
    count = int(np.ceil((stop - clock_path.LAUNCH) * baud))
    text, _ = clock_path.deck(env, cells, codes, baud, count, ["ph0p", "ph0n", "cp", "cn"], path, ring_load)
    train_driver(path.with_name(f"{path.stem}_driver.sp"), times, levels)
    return text, spans, path


# RESPONSE

def assign_trains(crossings, spans, ui):
    """Train of each CTLE middle crossing; a crossing outside every train fails."""
    crossings = np.asarray(crossings, dtype=float)
    trains = np.full(len(crossings), -1)
    for train, (start, stop) in enumerate(spans):
        trains[(crossings >= start - 0.5 * ui) & (crossings <= stop + 1.5 * ui)] = train
    if np.any(trains < 0):
        stray = crossings[trains < 0]
        raise BenchError(f"{len(stray)} middle crossings outside the trains, first at {stray[0] * 1e9:.3f} ns")
    if len(set(trains)) != len(spans):
        raise BenchError(f"middle crossings in {len(set(trains))} of {len(spans)} trains")
    return trains


def train_response(ring, crossings, trains, ui, period, quiet_from):
    """(shift of each train in UI, free-running ring phase at each crossing in UI).

    The ring's rising edges in each quiet gap give an intercept on the free-running period, so a
    train's shift is the move of the intercept across it (positive when the ring moves early), and a
    crossing's phase is that of the ring before its train, on the injection grid of two a period.
    """
    ring, crossings, trains = (np.asarray(values, dtype=float) for values in (ring, crossings, trains))
    if len(crossings) != len(trains) or len(crossings) == 0:
        raise BenchError(f"{len(crossings)} crossings for {len(trains)} train labels")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(trains) < 0):
        raise BenchError("crossing times or their trains do not increase")
    if not (np.isfinite(period) and period > 0):
        raise BenchError(f"ring period must be positive, not {period!r}")
    count = int(trains.max()) + 1
    firsts = np.array([crossings[trains == k][0] for k in range(count)])
    lasts = np.array([crossings[trains == k][-1] for k in range(count)])
    gaps = [(quiet_from, firsts[0])]
    gaps += [(lasts[k] + SETTLE_UI * ui, firsts[k + 1] if k + 1 < count else ring[-1] + period / 2)
             for k in range(count)]

    intercepts = []
    for start, stop in gaps:
        index = np.flatnonzero((ring >= start) & (ring < stop))
        if len(index) < 1:
            raise BenchError(f"no ring edge in the quiet gap from {start * 1e9:.2f} ns")
        intercepts.append(np.mean(ring[index] - index * period))
    intercepts = np.array(intercepts)
    shifts = 2 * (intercepts[:-1] - intercepts[1:]) / period
    phases = np.mod(2 * (crossings - intercepts[trains.astype(int)]) / period, 1.0)
    return shifts, phases


# FIT

def train_shifts(strength, pull, delay, phases, trains):
    """Shift of each train from the per-pulse law of the model (shift p - s sin(2 pi (phase + d)),
    each pulse seeing the phase that the earlier pulses of its train left)."""
    count = int(np.max(trains)) + 1
    result = np.zeros(count)
    for phase, train in zip(phases, trains):
        train = int(train)
        result[train] += pull - strength * np.sin(2 * np.pi * (phase + result[train] + delay))
    return result


def fit_trains(shifts, phases, trains):
    """(strength s, pull p, delay in UI, worst residual in UI) of the per-pulse law to the trains."""
    shifts, phases, trains = (np.asarray(values, dtype=float) for values in (shifts, phases, trains))
    count = int(trains.max()) + 1 if len(trains) else 0
    if count < 4 or len(shifts) != count:
        raise BenchError(f"{count} pulse trains for {len(shifts)} shifts: too few for the injection fit")

    # start from each train's mean shift a pulse at its mean phase
    pulses = np.bincount(trains.astype(int), minlength=count)
    mean = np.angle([np.mean(np.exp(2j * np.pi * phases[trains == k])) for k in range(count)]) / (2 * np.pi)
    design = np.column_stack([np.ones(count), np.sin(2 * np.pi * mean), np.cos(2 * np.pi * mean)])
    (pull, a, b), *_ = np.linalg.lstsq(design, shifts / pulses, rcond=None)
    start = [np.hypot(a, b), pull, np.arctan2(-b, -a) / (2 * np.pi)]

    fit = least_squares(lambda x: train_shifts(*x, phases, trains) - shifts, start, x_scale=[0.01, 0.01, 0.1])
    strength, pull, delay = fit.x
    if strength < 0:
        strength, delay = -strength, delay + 0.5
    residual = float(np.max(np.abs(fit.fun)))
    return float(strength), float(pull), float(delay % 1.0), residual


def sides_pct(strength, pull):
    """(above, below) sides of the lock range in % from the model's law: rho (s + p) and rho (s - p),
    rho being the pattern's middle crossings a UI."""
    return 100 * PATTERN_DENSITY * (strength + pull), 100 * PATTERN_DENSITY * (strength - pull)


# CALIBRATION

def run_trains(env, cells, codes, log, ring_load=None):
    """Run the ring under the pulse trains at codes: (wave, train spans)."""
    name = f"train_{codes['ring']}_{codes['inj']}"
    text, spans, path = train_deck(env, cells, codes, name, ring_load)
    run(text, name, env, log)
    return path, spans


def calibration(env, path, spans, period, log):
    """Injection strength, pull and delay from a pulse-train run, with the model's lock-range sides
    that follow: a dict. period is the ring's free-running period at the run's code with data
    moving, as the model's free-running offset is measured."""
    ui = 1 / (env["baud"] * (1 - DETUNE))
    record = wave.read_wrdata(path, ["cp", "cn"])
    t, cp = record["cp"]
    crossings = wave.crossings(t, cp - np.interp(t, *record["cn"]), 0.0, "both")
    crossings = crossings[crossings > spans[0][0] - ui]
    trains = assign_trains(crossings, spans, ui)
    ring = clock_path.ring_rising(path)
    shifts, phases = train_response(ring, crossings, trains, ui, period, QUIET_FROM)
    strength, pull, delay, residual = fit_trains(shifts, phases, trains)
    above, below = sides_pct(strength, pull)
    log(f"pulse trains ({Path(path).stem}): {len(crossings)} crossings, shifts "
        + ", ".join(f"{shift:+.4f}" for shift in shifts)
        + f" UI; s {strength:.4f} UI, p {pull:+.4f} UI, delay {delay:.3f} UI, worst residual {residual:.4f} UI; "
          f"model sides {above:.3f} % above and {below:.3f} % below")
    if strength <= abs(pull):
        raise BenchError(f"pulse trains give s {strength:.4f} and p {pull:+.4f}: no lock on one side")
    return {"strength": strength, "pull": pull, "delay": delay, "residual": residual,
            "above_pct": above, "below_pct": below}
