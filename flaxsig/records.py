# ============================================================================
# records.py   ngspice wrdata records, sampling and bit decisions
# ============================================================================

from pathlib import Path
from typing import NamedTuple

import numpy as np


class Wrdata(NamedTuple):
    """Contents of one wrdata file.

    time has shape (n,). values has shape (n, m), one column per written
    vector. names holds the m vector names when the file has a header line
    (``set wr_vecnames``), otherwise it is empty.
    """

    time: np.ndarray
    values: np.ndarray
    names: tuple


# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------

def check_waveform(t, v, min_samples=2):
    """Return t and v as float arrays after checking them.

    Raises ValueError when the arrays are not one-dimensional, differ in
    length, hold fewer than min_samples points, contain NaN or infinity, or
    when t does not strictly increase.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if t.size < min_samples:
        raise ValueError(f"{t.size} samples, at least {min_samples} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time does not strictly increase")
    return t, v


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _parse_row(line):
    try:
        return [float(token) for token in line.split()]
    except ValueError:
        return None


def read_wrdata(path, single_scale=False, min_samples=2):
    """Read an ngspice wrdata text file.

    By default the columns are time and value pairs, one pair per vector, and
    every time column must equal the first. With single_scale=True the file
    holds one time column followed by the values (``set wr_singlescale``).
    An optional header line of vector names is accepted as the first line.

    Returns a Wrdata tuple (time, values, names). Raises ValueError for a
    missing or empty file, a non-numeric line after the header, rows of
    unequal width, a header that does not match the columns, a column count
    that does not fit the layout, NaN values, time that decreases, or fewer
    than min_samples rows or distinct times. Of rows with equal times only
    the last is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # Header line
    header = ()
    if _parse_row(lines[0]) is None:
        header = tuple(lines[0].split())
        lines = lines[1:]

    # Numeric rows
    rows = []
    for number, line in enumerate(lines, start=2 if header else 1):
        row = _parse_row(line)
        if row is None:
            raise ValueError(f"{path}:{number}: non-numeric line")
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(row)} columns, "
                             f"expected {len(rows[0])}")
        rows.append(row)
    if len(rows) < min_samples:
        raise ValueError(f"{path}: {len(rows)} rows, at least {min_samples} needed")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in the data")

    # Column layout
    columns = data.shape[1]
    if header and len(header) != columns:
        raise ValueError(f"{path}: header names {len(header)} columns, data has {columns}")
    if single_scale:
        if columns < 2:
            raise ValueError(f"{path}: {columns} column, a time and a value needed")
        time, values = data[:, 0], data[:, 1:]
        value_names = header[1:]
    else:
        if columns < 2 or columns % 2:
            raise ValueError(f"{path}: {columns} columns do not form time and value pairs")
        time, values = data[:, 0], data[:, 1::2]
        if any(not np.array_equal(data[:, column], time)
               for column in range(2, columns, 2)):
            raise ValueError(f"{path}: time columns differ")
        value_names = header[1::2]
    # After a breakpoint ngspice can take steps far under the printed
    # resolution of the time, so a run of equal times keeps its last row
    steps = np.diff(time)
    if np.any(steps < 0.0):
        raise ValueError(f"{path}: time decreases")
    keep = np.append(steps > 0.0, True)
    time, values = time[keep], values[keep]
    if time.size < min_samples:
        raise ValueError(f"{path}: {time.size} distinct times, at least {min_samples} needed")

    return Wrdata(time.copy(), values.copy(), tuple(value_names))


def read_ac_wrdata(path, count):
    """Read an ngspice wrdata file of count complex vectors from an AC sweep.

    Each vector takes three columns (frequency, real, imaginary). Returns
    the frequencies and a (count, n) complex array. Raises ValueError as
    read_wrdata does, and where the columns are not count triplets or the
    frequency columns differ.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        row = _parse_row(line)
        if row is None:
            raise ValueError(f"{path}:{number}: non-numeric line")
        if len(row) != 3 * count:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {3 * count}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: file is empty")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    freq = data[:, 0]
    if any(not np.array_equal(data[:, 3 * k], freq) for k in range(1, count)):
        raise ValueError(f"{path}: frequency columns differ")
    values = np.array([data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)])
    return freq.copy(), values


def read_raw(path):
    """Read a plot that ngspice wrote as an ASCII raw file (set filetype=ascii).

    Returns the variable names, in the file's order, and an array with one
    row per point and one column per variable. Names may hold spaces and
    may repeat. Raises ValueError for a missing file, a plot that is not
    real, a header whose counts do not fit the values, or NaN values.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            start = number + 1
            break
        header[key] = value.strip()
    else:
        raise ValueError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: flags '{header.get('Flags')}', a real plot needed")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3 or fields[1] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    if len(names) != count or lines[start + count:start + count + 1] != ["Values:"]:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} announced")

    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points} points "
                         f"of {count} variables")
    try:
        data = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point numbers out of order")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    return tuple(names), data[:, 1:].copy()


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------

def sample(t, v, instants):
    """Return v linearly interpolated at the given instants.

    Raises ValueError for an invalid waveform (see check_waveform), for
    instants that are not finite, or for instants outside the record.
    """
    t, v = check_waveform(t, v)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no sampling instants")
    if not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants contain NaN or infinity")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("sampling instant outside the record "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return np.interp(instants, t, v)


def bits_from_q(t, q, instants, vdd):
    """Return the comparator decisions as an int8 array of 0 and 1.

    q is sampled at the strobe instants and compared with vdd/2, so 1 means
    q was high. Raises ValueError as sample() does, or for a vdd that is not
    positive.
    """
    if not vdd > 0.0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    levels = sample(t, q, instants)
    return (levels > 0.5 * vdd).astype(np.int8)


def crossings(t, v, level, rising=True):
    """Return the instants at which v crosses level, found by interpolation.

    rising selects upward crossings, otherwise downward ones. Raises
    ValueError for an invalid waveform (see check_waveform).
    """
    t, v = check_waveform(t, v)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])
