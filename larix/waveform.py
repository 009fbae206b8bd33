"""Reading ngspice wrdata files and checking waveforms."""

import math
from pathlib import Path

import numpy as np


def _layout(header):
    """Map the header of a wrdata file to (scale name, {vector: columns}, scale columns)."""
    scale = header[0]
    single = len(header) < 3 or header[2] != scale
    columns = {}
    scale_columns = [0]
    index = 1 if single else 0
    while index < len(header):
        if not single:
            if header[index] != scale:
                raise ValueError(f"expected the scale '{scale}' in column {index + 1}")
            if index:
                scale_columns.append(index)
            index += 1
            if index >= len(header):
                raise ValueError("header ends on a scale column")
        name = header[index]
        if name == scale:
            raise ValueError(f"scale '{scale}' repeats in column {index + 1}")
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in columns:
            raise ValueError(f"vector '{name}' appears twice in the header")
        columns[name] = list(range(index, index + width))
        index += width
    return scale, columns, scale_columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read vectors from an ngspice wrdata file into a dict (scale under its header name)."""
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not path.is_file():
        raise ValueError(f"no wrdata file at {path}")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise ValueError(f"{path} is empty")

    # Header written by set wr_vecnames
    first = lines[0][1]
    if all(_is_number(field) for field in first):
        count = len(first)
        if count == len(names) + 1:
            header = ["time"] + names
        elif count == 2 * len(names):
            header = [item for name in names for item in ("time", name)]
        else:
            raise ValueError(
                f"{path} has no header and {count} columns, which fit neither one time "
                f"column nor a time column a vector for {len(names)} vectors")
    else:
        header = [field.lower() for field in first]
        lines = lines[1:]
    scale, columns, scale_columns = _layout(header)

    if not lines:
        raise ValueError(f"{path} has a header but no data")
    if len(lines[0][1]) != len(header):
        raise ValueError(
            f"{path} header has {len(header)} fields and its data {len(lines[0][1])} columns "
            "(a vector name with spaces must be set with let first)")
    rows = []
    for number, fields in lines:
        if len(fields) != len(header):
            raise ValueError(
                f"{path} line {number} has {len(fields)} columns, the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number} holds NaN or an infinite value")
        rows.append(values)
    data = np.array(rows)

    axis = data[:, 0]
    for column in scale_columns[1:]:
        if not np.array_equal(data[:, column], axis):
            raise ValueError(f"{path} scale column {column + 1} differs from the first")
    if axis.size < 2:
        raise ValueError(f"{path} holds a single point")
    if np.any(np.diff(axis) <= 0):
        step = int(np.argmax(np.diff(axis) <= 0))
        raise ValueError(f"{path} {scale} does not rise after point {step + 1}")

    result = {scale: axis}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise ValueError(f"vector '{name}' is not in {path} (it holds {sorted(columns)})")
        picked = columns[key]
        if len(picked) == 2:
            result[name] = data[:, picked[0]] + 1j * data[:, picked[1]]
        else:
            result[name] = data[:, picked[0]]
    return result


def check_trace(time, value, name="waveform"):
    """Return time and value as float arrays after checking length, NaN and rising time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise ValueError(f"{name} is complex, a real waveform is needed")
    value = value.astype(float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError(f"{name} and its time must be 1-D")
    if time.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if time.size != value.size:
        raise ValueError(f"{name} has {value.size} points and its time {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{name} holds NaN or an infinite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"time of {name} does not rise")
    return time, value


def resample(time, value, step, start=None, stop=None):
    """Linear resampling of a waveform onto a uniform grid from start to stop."""
    time, value = check_trace(time, value)
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"resampling step must be positive, got {step}")
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(
            f"grid {start:g} to {stop:g} is not inside the waveform, {time[0]:g} to {time[-1]:g}")
    count = int(math.floor((stop - start) / step * (1 + 1e-12))) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)
