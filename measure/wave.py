import os
import warnings

import numpy as np

from measure import MeasureError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _vector_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")") and "," not in key:
        key = key[2:-1]
    return key


def read_wrdata(path, names):
    """{name: (t, v)} from an ngspice wrdata file written with wr_vecnames.

    Both layouts are read: one scale column (wr_singlescale) or a scale column before every vector.
    A name matches its header entry without regard to case, and `out` matches `v(out)`.
    """
    if isinstance(names, str):
        names = [names]
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise MeasureError(f"{path}: empty file or blank first line")

    # HEADER
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    width = len(header)
    paired = width % 2 == 0 and all(field == header[0] for field in header[0::2])
    columns = header[1::2] if paired else header[1:]
    if not columns:
        raise MeasureError(f"{path}: header holds no vector")

    # DATA
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: ragged or non-numeric data ({error})") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than 2 points")
    if data.shape[1] != width:
        raise MeasureError(f"{path}: {data.shape[1]} columns where the header has {width}")
    if not np.all(np.isfinite(data)):
        row = 1 + int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: data row {row} holds a value that is not finite")

    # VECTORS
    keys = [_vector_key(column) for column in columns]
    result = {}
    for name in names:
        found = [index for index, key in enumerate(keys) if key == _vector_key(name)]
        if not found:
            raise MeasureError(f"{path}: no vector {name!r} in {columns}")
        if len(found) > 1:
            raise MeasureError(f"{path}: vector {name!r} appears {len(found)} times")
        index = found[0]
        if paired:
            t, v = data[:, 2 * index], data[:, 2 * index + 1]
        else:
            t, v = data[:, 0], data[:, index + 1]
        # wrdata prints 9 digits, so two close time points can print as one
        step = np.diff(t)
        if np.any(step < 0):
            raise MeasureError(f"{path}: time of {name!r} goes back")
        keep = np.concatenate(([True], step > 0))
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"{path}: time of {name!r} does not increase")
        result[name] = (t[keep], v[keep])
    return result


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise MeasureError("fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, direction="both"):
    """Times where v crosses level, linearly interpolated; a sample equal to level counts as above."""
    t, v = _check_record(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be rise, fall or both, not {direction!r}")
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[direction]
    index = np.flatnonzero(chosen)
    if len(index) == 0:
        raise MeasureError(f"no {direction} crossing of {level:g}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """v at the given times by linear interpolation, inside the record only."""
    t, v = _check_record(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and not np.all(np.isfinite(times)):
        raise MeasureError("sample time is not finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"sample times {times.min():.4g} to {times.max():.4g} s fall outside "
                           f"the record {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(times, t, v)


def window_mean(t, v, first, last):
    """Time average of v from first to last, the record taken as linear between its points.

    A plain mean of the points would weight each by how densely the solver stepped there.
    """
    t, v = _check_record(t, v)
    try:
        first, last = float(first), float(last)
    except (TypeError, ValueError):
        raise MeasureError(f"window {first!r} to {last!r} is not a pair of times") from None
    if not (np.isfinite(first) and np.isfinite(last) and first < last):
        raise MeasureError(f"window {first!r} to {last!r} s is empty or not finite")
    if first < t[0] or last > t[-1]:
        raise MeasureError(f"window {first:.4g} to {last:.4g} s falls outside the record "
                           f"{t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > first) & (t < last)
    times = np.concatenate(([first], t[inside], [last]))
    values = np.concatenate(([np.interp(first, t, v)], v[inside], [np.interp(last, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (last - first))


def rising_ramp(inputs, decisions):
    """(inputs, decisions) of a slicer ramp as arrays, checked: equal lengths of two or more,
    finite inputs rising at every clock, decisions 0 or 1."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.size < 2 or decisions.shape != inputs.shape:
        raise MeasureError("inputs and decisions must be equal 1-D arrays of two or more")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("inputs must be finite and decisions 0 or 1")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the ramp must rise at every clock")
    return inputs, decisions
