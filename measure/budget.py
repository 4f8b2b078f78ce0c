"""Voltage and timing budget of the PAM4 eye: peak distortion, bathtub and margin at a target rate.

Every rate here is an estimate from Gaussian tails on a sampled pattern, never a count.
"""

import numpy as np
from scipy.special import erfc, erfcinv

from measure import MeasureError

LEVELS = (-3, -1, 1, 3)
EYES = ((-3, -1), (-1, 1), (1, 3))


def q_function(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2.0))


def q_inverse(rate):
    rate = np.asarray(rate, dtype=float)
    if np.any((rate <= 0) | (rate >= 0.5)):
        raise MeasureError(f"rate {rate} must lie between 0 and 0.5")
    return np.sqrt(2.0) * erfcinv(2.0 * rate)


def _array(name, values, ndim=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if values.ndim != ndim or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty {ndim}-D array")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def _positive(name, value, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not np.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise MeasureError(f"{name} {value!r} must be positive")
    return value


# PEAK DISTORTION
def cursors(pulse, samples_per_ui, phase):
    """Cursors of a pulse response at one sampling phase: (main, others), others in UI order."""
    pulse = _array("pulse response", pulse)
    if not isinstance(samples_per_ui, (int, np.integer)) or samples_per_ui < 1:
        raise MeasureError(f"samples per UI {samples_per_ui!r} must be a positive integer")
    if not 0 <= phase < samples_per_ui:
        raise MeasureError(f"phase {phase} is outside one UI of samples")
    taps = pulse[phase::samples_per_ui]
    main = int(np.argmax(np.abs(taps)))
    return taps[main], np.delete(taps, main)


def peak_distortion(pulse, samples_per_ui):
    """Worst-case PAM4 vertical opening at every phase of one UI, in the pulse's unit.

    The pulse is the response to one symbol of unit level, so adjacent levels sit 2 main apart and
    the worst pattern puts +-3 on every other cursor: opening = 2 main - 6 sum |others|.
    Returns (openings, best phase index).
    """
    openings = []
    for phase in range(samples_per_ui):
        main, others = cursors(pulse, samples_per_ui, phase)
        openings.append(2 * abs(main) - 6 * np.sum(np.abs(others)))
    openings = np.array(openings)
    return openings, int(np.argmax(openings))


def peak_distortion_width_ui(pulse, samples_per_ui):
    """Share of a UI over which the worst-case opening stays positive, 0 when closed everywhere."""
    openings, _ = peak_distortion(pulse, samples_per_ui)
    return float(np.count_nonzero(openings > 0) / samples_per_ui)


# BATHTUB
def error_rate(values, levels, threshold, noise, upper):
    """Mean error rate of one slicer over samples of known PAM4 levels with Gaussian noise (rms).

    values has one row a timing offset and one column a sample. A level at or above `upper`
    should read above the threshold, the others below.
    """
    values = _array("sampled values", values, 2)
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size != values.shape[1] or not np.all(np.isin(levels, LEVELS)):
        raise MeasureError("levels must be PAM4 symbols, one a sampled column")
    noise = _positive("noise", noise)
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), (levels.size,))
    sign = np.where(levels >= upper, 1.0, -1.0)
    return np.mean(q_function(sign * (values - threshold) / noise), axis=1)


def with_random_jitter(offsets, rates, jitter):
    """Rates at each timing offset with a Gaussian sampling jitter of rms `jitter` (offsets' unit)."""
    offsets = _array("offsets", offsets)
    rates = _array("rates", rates)
    if offsets.size != rates.size or offsets.size < 3:
        raise MeasureError("offsets and rates must be equal arrays of three or more")
    step = np.diff(offsets)
    if np.any(step <= 0) or not np.allclose(step, step[0], rtol=1e-6):
        raise MeasureError("offsets must rise in even steps")
    jitter = _positive("jitter", jitter, zero=True)
    if jitter == 0:
        return rates.copy()
    if jitter < step[0]:
        raise MeasureError(f"jitter {jitter} is finer than the offset step {step[0]}")
    half = int(np.ceil(10 * jitter / step[0]))
    kernel = np.exp(-0.5 * (np.arange(-half, half + 1) * step[0] / jitter) ** 2)
    kernel /= kernel.sum()
    # beyond the swept range the rate is held at its end values
    padded = np.concatenate((np.full(half, rates[0]), rates, np.full(half, rates[-1])))
    return np.convolve(padded, kernel, mode="valid")


def opening(offsets, rates, target):
    """(left, right) offsets where the rate crosses `target` on each side of its lowest point.

    Interpolated on the logarithm of the rate. An eye whose lowest rate is above the target
    raises; a side that stays below the target to the end of the sweep raises too.
    """
    offsets = _array("offsets", offsets)
    rates = _array("rates", rates)
    if offsets.size != rates.size:
        raise MeasureError("offsets and rates must be equal arrays")
    target = _positive("target rate", target)
    logs = np.log10(np.maximum(rates, 1e-300))
    best = int(np.argmin(logs))
    if logs[best] >= np.log10(target):
        raise MeasureError(f"the eye never reaches a rate of {target:g} (lowest {rates[best]:.2e})")
    level = np.log10(target)

    def edge(indices):
        for inside, outside in zip(indices, indices[1:]):
            if logs[outside] >= level:
                share = (level - logs[inside]) / (logs[outside] - logs[inside])
                return offsets[inside] + share * (offsets[outside] - offsets[inside])
        raise MeasureError(f"the rate stays below {target:g} to the end of the sweep")

    return edge(list(range(best, -1, -1))), edge(list(range(best, offsets.size)))


def margin(offsets, rates, target):
    """Twice the distance from offset 0 to the nearer `target` edge, negative when 0 lies outside."""
    left, right = opening(offsets, rates, target)
    return 2.0 * min(-left, right), (left + right) / 2.0


def bathtub(wave_t, wave_v, instants, levels, thresholds, ui, noise, jitter_ui, offsets_ui):
    """Rate against a common shift of the sampling instants, for each PAM4 eye.

    instants are the times at which the symbols `levels` are sampled, thresholds a (3,) or (3, n)
    array of the lower, middle and upper slicers' thresholds (per sample where 2-D), noise the
    rms voltage noise and jitter_ui the rms random jitter. Returns {eye index: rates}.
    """
    wave_t = _array("wave times", wave_t)
    wave_v = _array("wave values", wave_v)
    if wave_t.size != wave_v.size or np.any(np.diff(wave_t) <= 0):
        raise MeasureError("the wave's times must rise, one a value")
    instants = _array("instants", instants)
    offsets_ui = _array("offsets", offsets_ui)
    ui = _positive("UI", ui)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape[0] != 3:
        raise MeasureError("three thresholds are needed, lower, middle and upper")
    if thresholds.ndim == 1:
        thresholds = np.repeat(thresholds[:, None], instants.size, axis=1)
    if thresholds.shape != (3, instants.size) or not np.all(np.isfinite(thresholds)):
        raise MeasureError("thresholds must be finite, three or three a sample")
    times = instants[None, :] + offsets_ui[:, None] * ui
    if times.min() < wave_t[0] or times.max() > wave_t[-1]:
        raise MeasureError("the shifted instants run outside the wave")
    values = np.interp(times, wave_t, wave_v)
    result = {}
    for index, (_, upper) in enumerate(EYES):
        rates = error_rate(values, levels, thresholds[index], noise, upper)
        result[index] = with_random_jitter(offsets_ui, rates, jitter_ui)
    return result


def ideal_width_ui(jitter_ui, target, density=1.0):
    """Width at `target` of an eye with vertical edges a UI apart, a share `density` of symbols
    changing at each edge and Gaussian jitter: 1 - 2 jitter Q^-1(target / density)."""
    return 1.0 - 2.0 * jitter_ui * float(q_inverse(target / density))
