# ==============================================================================
# waves.py                ngspice wrdata reader, crossings and sampling
# ==============================================================================
import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """Missing, garbled or unusable waveform data."""


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read a transient written by ngspice `wrdata` into a dict of arrays.

    The run must set `wr_singlescale` and `wr_vecnames`, so the file holds one
    header line (the scale, then the vectors) and one row of numbers per time
    point. `names` lists the vectors as written to the wrdata command, in the
    same order. SPICE names are case-insensitive and the header keeps the
    spelling of the wrdata command, so names are matched without regard to
    case and returned as given. The scale is returned as 'time'. A vector
    written as an expression must hold no spaces, because the header is
    split on whitespace.
    """
    names = list(names)
    if not names:
        raise WaveError("no vector names asked for")
    wanted = [str(name).lower() for name in names]
    if len(set(wanted)) != len(wanted) or "time" in wanted:
        raise WaveError(f"vector names must be distinct and not 'time': {names}")

    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")

    # header
    header_number, header = rows[0]
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path}:{header_number}: header must start with the scale 'time' "
                        f"(run with wr_singlescale and wr_vecnames), got {' '.join(header)!r}")
    found = [name.lower() for name in header[1:]]
    if found != wanted:
        raise WaveError(f"{path}:{header_number}: header names {header[1:]} differ from {names}")

    # numbers
    columns = len(header)
    table = []
    for number, fields in rows[1:]:
        if len(fields) != columns:
            raise WaveError(f"{path}:{number}: {len(fields)} columns, header has {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric value in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        table.append(values)
    if len(table) < 2:
        raise WaveError(f"{path}: {len(table)} data rows, a transient needs at least 2")

    data = np.array(table)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 2
        raise WaveError(f"{path}: time is not strictly increasing at data row {bad}")

    waves = {"time": data[:, 0]}
    for index, name in enumerate(names, start=1):
        waves[name] = data[:, index]
    return waves


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
# Shared with the lane measurements, which pass their own error class.

def checked_record(time, value, name="value", error=WaveError):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise error(f"time and {name} must be 1-D of one length, got {time.shape} and {value.shape}")
    if time.size < 2:
        raise error(f"a waveform needs at least 2 points, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise error(f"time or {name} holds a non-finite number")
    if np.any(np.diff(time) <= 0):
        raise error("time is not strictly increasing")
    return time, value


def checked_number(name, number, error=WaveError):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise error(f"{name} must be a number, got {number!r}") from None
    if not math.isfinite(number):
        raise error(f"{name} must be finite, got {number}")
    return number


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction=0):
    """Times at which `value` crosses `level`, linearly interpolated.

    direction is +1 for rising, -1 for falling and 0 for both. A sample equal
    to the level counts as above it. A record that never crosses gives an
    empty array.
    """
    time, value = checked_record(time, value)
    level = checked_number("level", level)
    if direction not in (-1, 0, 1):
        raise WaveError(f"direction must be -1, 0 or +1, got {direction!r}")

    above = value >= level
    before = above[:-1]
    after = above[1:]
    if direction > 0:
        edges = ~before & after
    elif direction < 0:
        edges = before & ~after
    else:
        edges = before != after

    index = np.nonzero(edges)[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Logic sampling
# ------------------------------------------------------------------------------

def sample(time, value, at_times, low, high):
    """Logic level of `value` at each of `at_times`: 1, 0 or -1 (unknown).

    The value is interpolated linearly. It reads 1 above `high`, 0 below
    `low` and -1 from `low` to `high` inclusive. Every sampling time must lie
    within the record.
    """
    time, value = checked_record(time, value)
    low = checked_number("low", low)
    high = checked_number("high", high)
    if low > high:
        raise WaveError(f"low ({low}) is above high ({high})")
    at_times = np.atleast_1d(np.asarray(at_times, dtype=float))
    if at_times.ndim != 1 or at_times.size == 0:
        raise WaveError("no sampling times given")
    if not np.all(np.isfinite(at_times)):
        raise WaveError("a sampling time is not finite")
    if at_times.min() < time[0] or at_times.max() > time[-1]:
        raise WaveError(f"sampling times {at_times.min():.4g} to {at_times.max():.4g} s "
                        f"leave the record {time[0]:.4g} to {time[-1]:.4g} s")

    level = np.interp(at_times, time, value)
    bits = np.full(at_times.shape, -1, dtype=int)
    bits[level > high] = 1
    bits[level < low] = 0
    return bits
