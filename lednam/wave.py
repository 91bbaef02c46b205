"""Reader for ngspice wrdata files and helpers for non-uniform records."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """An input file or record that cannot be measured."""


def _parse(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")
    header = lines[0][1].split()
    if len(header) < 2:
        raise DataError(f"{path}: header has fewer than two names")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: unparsable number") from None
        if not all(np.isfinite(values)):
            raise DataError(f"{path}:{number}: value is not finite")
        rows.append(values)

    table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    return path, header, table


def _columns(path, header, table, names):
    # ngspice writes a complex vector as two columns under one name
    groups = {}
    for index, name in enumerate(header[1:], 1):
        groups.setdefault(name.lower(), []).append(index)

    missing = [name for name in names if name.lower() not in groups]
    if missing:
        raise DataError(f"{path}: missing column(s) {', '.join(missing)}")

    result = {}
    for name in names:
        indices = groups[name.lower()]
        if len(indices) == 1:
            result[name] = table[:, indices[0]].copy()
        elif len(indices) == 2:
            result[name] = table[:, indices[0]] + 1j * table[:, indices[1]]
        else:
            raise DataError(f"{path}: name {name} appears {len(indices)} times")
    return result


def read(path, names, scale=None, min_rows=8):
    """Read the named vectors of a wrdata file.

    Returns a dict with the scale under its header name (for example
    "time") and every requested name as the caller spelled it. A name
    written twice is returned as a complex vector.
    """
    path, header, table = _parse(path)
    if scale is not None and header[0].lower() != scale.lower():
        raise DataError(f"{path}: scale is {header[0]}, expected {scale}")
    if len(table) < min_rows:
        raise DataError(f"{path}: {len(table)} rows, at least {min_rows} needed")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(f"{path}: {header[0]} is not strictly increasing")

    result = {header[0]: table[:, 0].copy()}
    result.update(_columns(path, header, table, names))
    return result


def read_ac(path, names):
    """read of an AC record: every named vector must be complex."""
    data = read(path, names, scale="frequency")
    for name in names:
        if not np.iscomplexobj(data[name]):
            raise DataError(f"{Path(path).name}: {name} is not complex, not an AC record")
    return data


def read_op(path, names):
    """Read an operating point written by wrdata after op.

    The first column is whatever vector ngspice took as the scale of the
    op plot, so it is skipped. Returns a dict of floats.
    """
    path, header, table = _parse(path)
    if len(table) != 1:
        raise DataError(f"{path}: {len(table)} rows, an operating point has exactly 1")
    columns = _columns(path, header, table, names)
    for name, value in columns.items():
        if np.iscomplexobj(value):
            raise DataError(f"{path}: {name} is complex in an operating point")
    return {name: float(value[0]) for name, value in columns.items()}


def _check_window(t, start, stop):
    if not stop > start:
        raise DataError(f"empty window {start:g} to {stop:g} s")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise DataError(
            f"window {start:g} to {stop:g} s is outside the record {t[0]:g} to {t[-1]:g} s")


def resample(t, v, start, stop, count):
    """Values on count uniform points from start, spaced (stop - start) / count.

    The last point falls one step short of stop, as an FFT of a whole
    number of periods needs.
    """
    _check_window(t, start, stop)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, t, v)


def segment(t, v, start, stop):
    """Samples inside [start, stop] with the end points interpolated."""
    _check_window(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def mean(t, v, start, stop):
    """Time average of a non-uniformly sampled record over [start, stop]."""
    times, values = segment(t, v, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def settled_mean(t, v, window, tolerance):
    """Time average over the last window, which must agree with the window before it.

    A supply current that still drifts (slow well and reference nodes) would
    otherwise read as settled. tolerance is relative to the last average.
    """
    stop = float(t[-1])
    late = mean(t, v, stop - window, stop)
    early = mean(t, v, stop - 2 * window, stop - window)
    if abs(late - early) > tolerance * abs(late):
        raise DataError(f"not settled: the mean moves from {early:.6g} to {late:.6g} "
                        f"between the last two windows of {window:g} s")
    return late

