import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    # ngspice writes an expression such as (v(a) - v(b)) with its spaces, so it splits into several fields
    expected = [scale, *names]
    for name in names:
        if len(name.split()) != 1:
            raise MeasureError(f"{path}: vector name '{name}' must be one word to match a wrdata header")
    header = lines[0][1]
    if [field.lower() for field in header] != [name.lower() for name in expected]:
        raise MeasureError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(expected)}'")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(expected):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: field is not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: field is not finite in '{' '.join(fields)}'")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # time order
    # ngspice prints time to 9 digits and can repeat a point at a breakpoint, so equal times pass
    backward = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if backward.size:
        number = lines[backward[0] + 2][0]
        raise MeasureError(f"{path}:{number}: {scale} goes backward")

    record = {scale: data[:, 0]}
    for column, name in enumerate(names, start=1):
        record[name] = data[:, column]
    return record


def _record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time has shape {time.shape} and signal {values.shape}")
    if time.size < 2:
        raise MeasureError(f"record has {time.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("record has a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backward")
    return time, values


def _interpolate(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    # side=right keeps the two samples apart when a time point is repeated
    index = int(np.searchsorted(time, when, side="right"))
    if index == time.size:
        return float(values[-1])
    fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
    return float(values[index - 1] + fraction * (values[index] - values[index - 1]))


def _window(time, values, start, stop):
    time, values = _record(time, values)
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or inverted")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(
        ([_interpolate(time, values, start)], values[inside], [_interpolate(time, values, stop)])
    )
    return window_time, window_values


def crossing(time, values, level, edge, after=None):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is '{edge}', expected 'rise' or 'fall'")
    time, values = _record(time, values)

    # start at after
    if after is not None:
        later = time > after
        values = np.concatenate(([_interpolate(time, values, after)], values[later]))
        time = np.concatenate(([after], time[later]))

    before, now = values[:-1], values[1:]
    if edge == "rise":
        hits = np.nonzero((before < level) & (now >= level))[0]
    else:
        hits = np.nonzero((before > level) & (now <= level))[0]
    if not hits.size:
        start = time[0] if after is None else after
        raise MeasureError(f"no {edge} through {level:g} after {start:g} s")

    index = hits[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def value_at(time, values, when):
    time, values = _record(time, values)
    return _interpolate(time, values, when)


def peak(time, values, start=None, stop=None):
    return float(np.max(_window(time, values, start, stop)[1]))


def trough(time, values, start=None, stop=None):
    return float(np.min(_window(time, values, start, stop)[1]))


def average(time, values, start, stop):
    window_time, window_values = _window(time, values, start, stop)
    area = np.sum((window_values[1:] + window_values[:-1]) / 2 * np.diff(window_time))
    return float(area / (window_time[-1] - window_time[0]))


def trip_level(time, pad, gate, vdd5):
    try:
        when = crossing(time, gate, vdd5 / 2, "fall")
    except MeasureError as error:
        raise MeasureError(f"pass gate never falls: {error}") from None
    return value_at(time, pad, when)


def release_time(time, gate, vdd5, after):
    try:
        return crossing(time, gate, vdd5 / 2, "rise", after)
    except MeasureError as error:
        raise MeasureError(f"pass gate never rises: {error}") from None


def _finite(values, what):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} are not all numbers") from None
    if values.ndim != 1:
        raise MeasureError(f"{what} are not a flat sequence")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} include a non-finite entry: {values.tolist()}")
    return values


def steps(levels):
    levels = _finite(levels, "trip levels")
    if levels.size < 2:
        raise MeasureError(f"{levels.size} trip levels, at least 2 needed")
    differences = np.diff(levels)
    return float(levels[-1] - levels[0]), float(differences.min()), float(differences.max())


def worst(values, key="max"):
    """Largest, smallest or farthest from zero (key "magnitude", sign kept)."""
    if key not in ("max", "min", "magnitude"):
        raise MeasureError(f"key is '{key}', expected 'max', 'min' or 'magnitude'")
    values = _finite(values, "values")
    if not values.size:
        raise MeasureError("no values to pick from")
    if key == "magnitude":
        return float(values[np.abs(values).argmax()])
    return float(values.max() if key == "max" else values.min())
