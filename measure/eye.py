import numpy as np

from measure import MeasureError
from measure.wave import _check_record, crossings, sample

LEVELS = (-3, -1, 1, 3)


def _counted(symbols, window):
    symbols = np.asarray(symbols)
    try:
        first, last = window
    except (TypeError, ValueError):
        raise MeasureError(f"window {window!r} is not a pair of symbol indices") from None
    if symbols.ndim != 1 or not 0 <= first <= last < len(symbols):
        raise MeasureError(f"window {window} is outside the {symbols.size} symbols")
    counted = symbols[first:last + 1]
    if not np.all(np.isin(counted, LEVELS)):
        raise MeasureError("counted symbols hold a value that is not a PAM4 symbol")
    return symbols, counted


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} {value!r} is not finite")
    if positive and value <= 0:
        raise MeasureError(f"{name} {value!r} must be positive")
    return value


def eye_openings(t, v, ui, symbols, t_launch, window, delays):
    """Three vertical PAM4 openings at the common sampling delay that maximises the worst.

    symbols[k] is launched at t_launch + k * ui and symbols k_first to k_last (both included) are
    counted. Returns a dict: worst, low, middle, high (V, negative when closed), delay (s) and
    medians ({level: V} at that delay).
    """
    symbols, counted = _counted(symbols, window)
    first, last = window
    for level in LEVELS:
        if not np.any(counted == level):
            raise MeasureError(f"no symbol {level:+d} in the window {window}")
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0:
        raise MeasureError("no candidate delay")

    # sample every counted symbol at every delay
    launch = t_launch + np.arange(first, last + 1) * ui
    values = sample(t, v, launch[None, :] + delays[:, None])

    def lowest(level):
        return np.min(values[:, counted == level], axis=1)

    def highest(level):
        return np.max(values[:, counted == level], axis=1)

    low = lowest(-1) - highest(-3)
    middle = lowest(1) - highest(-1)
    high = lowest(3) - highest(1)
    worst = np.minimum(np.minimum(low, middle), high)
    best = int(np.argmax(worst))

    medians = {level: float(np.median(values[best, counted == level])) for level in LEVELS}
    return {"worst": float(worst[best]), "low": float(low[best]), "middle": float(middle[best]),
            "high": float(high[best]), "delay": float(delays[best]), "medians": medians}


def eye_centre(t, v, ui, symbols, t_launch, window, delays, fraction=0.5):
    """Centre of the widest run of delays whose worst opening is at least fraction of the best.

    The arguments are those of eye_openings, and delays must be evenly spaced and increasing.
    Returns (centre delay, width of the run) in seconds. A closed eye raises.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or np.any(np.diff(delays) <= 0):
        raise MeasureError("eye_centre needs at least 3 increasing delays")
    worst = np.array([eye_openings(t, v, ui, symbols, t_launch, window, [delay])["worst"]
                      for delay in delays])
    if worst.max() <= 0:
        raise MeasureError(f"the eye is closed at every delay (best {worst.max() * 1e3:.1f} mV)")

    # widest run above the fraction
    above = np.concatenate(([False], worst >= fraction * worst.max(), [False])).astype(int)
    starts = np.flatnonzero(np.diff(above) == 1)
    ends = np.flatnonzero(np.diff(above) == -1) - 1
    widest = int(np.argmax(ends - starts))
    first, last = starts[widest], ends[widest]
    step = delays[1] - delays[0]
    return (delays[first] + delays[last]) / 2, (last - first + 1) * step


def edge_times_10_90(t, v, v_low, v_high):
    """(rise, fall) arrays of 10-90% transition times of full swings between v_low and v_high.

    Only for two-level waveforms. On PAM4 a climb through an inner level (-3, +1, +3) crosses 10%
    and 90% just as one slow edge does, and only the symbols tell the two apart, so PAM4 edges are
    timed with full_swing_times.
    """
    t, v = _check_record(t, v)
    if not v_high > v_low:
        raise MeasureError(f"v_high {v_high!r} must exceed v_low {v_low!r}")
    ten = v_low + 0.1 * (v_high - v_low)
    ninety = v_low + 0.9 * (v_high - v_low)

    # pair each 90% crossing with the 10% crossing that began the same swing
    events = []
    for level, name in ((ten, "ten"), (ninety, "ninety")):
        for direction in ("rise", "fall"):
            try:
                found = crossings(t, v, level, direction)
            except MeasureError:
                found = []
            events += [(time, name, direction) for time in found]
    events.sort()

    rise, fall = [], []
    start_rise = start_fall = None
    for time, name, direction in events:
        if (name, direction) == ("ten", "rise"):
            start_rise = time
        elif (name, direction) == ("ten", "fall"):
            start_rise = None
            if start_fall is not None:
                fall.append(time - start_fall)
                start_fall = None
        elif (name, direction) == ("ninety", "fall"):
            start_fall = time
        else:
            start_fall = None
            if start_rise is not None:
                rise.append(time - start_rise)
                start_rise = None
    if not rise or not fall:
        raise MeasureError(f"{len(rise)} full rising and {len(fall)} full falling swings found")
    return np.array(rise), np.array(fall)


def full_swing_times(t, v, ui, symbols, t_launch, window, delay, v_low, v_high):
    """10-90% times, in UI, of the one-symbol swings between -3 and +3 in the window.

    The first six arguments are those of eye_openings, delay is the sampling delay, and v_low and
    v_high are the -3 and +3 levels. The swing into symbol k is looked for from the sampling
    instant of symbol k - 1 for 1.5 UI, and one that does not reach 90% there raises. Climbs over
    more than one symbol (-3, +1, +3) are not swings. Returns the times in symbol order.
    """
    t, v = _check_record(t, v)
    ui = _number("unit interval", ui, positive=True)
    t_launch = _number("launch time", t_launch)
    delay = _number("delay", delay)
    v_low = _number("v_low", v_low)
    v_high = _number("v_high", v_high)
    symbols, _ = _counted(symbols, window)
    if not v_high > v_low:
        raise MeasureError(f"v_high {v_high!r} must exceed v_low {v_low!r}")
    ten = v_low + 0.1 * (v_high - v_low)
    ninety = v_low + 0.9 * (v_high - v_low)

    times = []
    for index in range(window[0] + 1, window[1] + 1):
        pair = (int(symbols[index - 1]), int(symbols[index]))
        if pair not in ((-3, 3), (3, -3)):
            continue
        start = t_launch + (index - 1) * ui + delay
        if start < t[0]:
            raise MeasureError(f"the swing into symbol {index} starts before the record")
        inside = (t >= start) & (t <= start + 1.5 * ui)
        try:
            if pair == (-3, 3):
                begin = crossings(t[inside], v[inside], ten, "rise")[0]
                end = crossings(t[inside], v[inside], ninety, "rise")
            else:
                begin = crossings(t[inside], v[inside], ninety, "fall")[0]
                end = crossings(t[inside], v[inside], ten, "fall")
        except MeasureError as error:
            raise MeasureError(f"the swing into symbol {index} is incomplete: {error}") from None
        end = end[end > begin]
        if len(end) == 0:
            raise MeasureError(f"the swing into symbol {index} does not complete")
        times.append((end[0] - begin) / ui)
    if not times:
        raise MeasureError("no one-symbol swing between -3 and +3 in the window")
    return np.array(times)


def open_eye_width(t, v, ui, symbols, t_launch, window, delays, best_delay):
    """Width, in UI, of the run of delays around best_delay at which all three eyes are open.

    The arguments are those of eye_openings, and best_delay is normally the delay it chose. The
    width runs from the first to the last open delay of the run that holds the delay nearest
    best_delay. A closed eye there, or a run that reaches either end of the sweep, raises.
    """
    ui = _number("unit interval", ui, positive=True)
    best_delay = _number("best delay", best_delay)
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)) \
            or np.any(np.diff(delays) <= 0):
        raise MeasureError("open_eye_width needs at least 3 increasing delays")
    if not delays[0] <= best_delay <= delays[-1]:
        raise MeasureError(f"best delay {best_delay!r} is outside the sweep "
                           f"{delays[0]:.4g} to {delays[-1]:.4g} s")
    worst = np.array([eye_openings(t, v, ui, symbols, t_launch, window, [delay])["worst"]
                      for delay in delays])

    # grow the open run both ways from the best delay
    centre = int(np.argmin(np.abs(delays - best_delay)))
    if worst[centre] <= 0:
        raise MeasureError(f"the eye is closed at {delays[centre] / ui:.3f} UI "
                           f"(worst {worst[centre] * 1e3:.1f} mV)")
    low = high = centre
    while low > 0 and worst[low - 1] > 0:
        low -= 1
    while high < len(delays) - 1 and worst[high + 1] > 0:
        high += 1
    if low == 0 or high == len(delays) - 1:
        raise MeasureError("the eye stays open to the end of the delay sweep")
    return (delays[high] - delays[low]) / ui


def clocked_eyes(t, v, instants, ui, symbols, t_launch, centre_delay):
    """Three vertical PAM4 openings of v sampled at a recovered clock's own instants.

    symbols[k] is launched at t_launch + k * ui and its eye centre lies centre_delay later. Each
    instant takes the symbol whose eye centre is nearest, so a clock that sits off the centre reads
    the eye that its slicers see. Returns a dict: worst, low, middle, high (V, negative when closed),
    samples, and offset_ui (mean distance of the instants from their centres, late positive).
    """
    t, v = _check_record(t, v)
    ui = _number("unit interval", ui, positive=True)
    t_launch = _number("launch time", t_launch)
    centre_delay = _number("centre delay", centre_delay)
    symbols = np.asarray(symbols)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("the sampling instants must be a non-empty 1-D sequence of finite times")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasureError("a sampling instant lies outside the record")

    # symbol of each instant
    position = (instants - t_launch - centre_delay) / ui
    index = np.round(position).astype(int)
    if index.min() < 0 or index.max() >= symbols.size:
        raise MeasureError(f"the instants reach symbols {index.min()} to {index.max()} of {symbols.size}")
    levels = symbols[index]
    if not np.all(np.isin(levels, LEVELS)):
        raise MeasureError("a sampled symbol is not a PAM4 symbol")
    for level in LEVELS:
        if not np.any(levels == level):
            raise MeasureError(f"no sample of symbol {level:+d}")

    values = sample(t, v, instants)
    low = values[levels == -1].min() - values[levels == -3].max()
    middle = values[levels == 1].min() - values[levels == -1].max()
    high = values[levels == 3].min() - values[levels == 1].max()
    return {"worst": float(min(low, middle, high)), "low": float(low), "middle": float(middle),
            "high": float(high), "samples": int(instants.size), "offset_ui": float(np.mean(position - index))}
