"""Crossings, slews, energy and charge read from ngspice's wrdata files."""

from pathlib import Path

from .settings import CharacteriseError


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise CharacteriseError(f"{path.name} holds no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise CharacteriseError(f"{path.name} names a vector twice")
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise CharacteriseError(f"{path.name} line {number}: {len(words)} values for {len(names)} vectors")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise CharacteriseError(f"{path.name} line {number}: {line.strip()[:40]!r} is not a number") from None
    return columns


def crossing(time, values, level, rising, start, end):
    """First time in [start, end] where values pass level upwards (rising) or downwards."""
    for k in range(1, len(time)):
        if time[k] < start:
            continue
        if time[k - 1] > end:
            break
        before, after = values[k - 1], values[k]
        passes = before < level <= after if rising else before > level >= after
        if passes:
            moment = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before)
            if start <= moment <= end:
                return moment
    return None


def value_at(time, values, moment):
    if not time or moment < time[0] or moment > time[-1]:
        raise CharacteriseError(f"no sample at {moment:.4g} s")
    for k in range(1, len(time)):
        if time[k] >= moment:
            span = time[k] - time[k - 1]
            share = (moment - time[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def integral(time, values, start, end):
    """Trapezoidal integral of values over [start, end], with the ends interpolated."""
    if start < time[0] or end > time[-1] or end <= start:
        raise CharacteriseError(f"cannot integrate over {start:.4g} s to {end:.4g} s")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, value_at(time, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def edge(time, values, vdd, rising, start, end):
    """Time of the 50% crossing and the 20% to 80% slew of one output edge, or None."""
    middle = crossing(time, values, 0.5 * vdd, rising, start, end)
    if middle is None:
        return None
    low = crossing(time, values, 0.2 * vdd, rising, start, end)
    high = crossing(time, values, 0.8 * vdd, rising, start, end)
    if low is None or high is None:
        return None
    return middle, abs(high - low)
