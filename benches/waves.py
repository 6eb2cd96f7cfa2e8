import math
from pathlib import Path


def control(analysis, data_file, columns):
    """The .control block of a deck whose waveforms read() takes: one analysis, then wrdata of the
    columns with one scale column and a header line of vector names."""
    return [".control", "set wr_singlescale", "set wr_vecnames", analysis,
            f"wrdata {data_file} " + " ".join(columns), ".endc"]


def read(path, columns, error, others=None):
    """(times in ns, the values of each column) from a wrdata file with one time column and a
    header line. others, if given, holds a second name that each column may have; any fault in
    the file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no waveform file; the simulation did not write one")
    lines = path.read_text().split("\n")
    # wrdata writes no comments; the project's own waveform cases open with one that names their generator
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    lines = lines[comments:]
    if not "".join(lines).strip():
        raise error(f"{path}: empty")

    header = lines[0].split()
    names = [name.lower() for name in header[1:]]
    others = others or columns
    if header[:1] != ["time"] or len(names) != len(columns) or not all(
            name in (mine, theirs) for name, mine, theirs in zip(names, columns, others)):
        raise error(f"{path}: the header is {' '.join(header[:4])}..., not time and {' '.join(columns[:3])}...")

    times, values = [], [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=comments + 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise error(f"{path}, line {number}: {len(words)} columns, not {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}, line {number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise error(f"{path}, line {number}: a value is not finite")
        if times and row[0] * 1e9 < times[-1]:
            raise error(f"{path}, line {number}: time goes backwards")
        times.append(row[0] * 1e9)
        for column, value in zip(values, row[1:]):
            column.append(value)
    if len(times) < 2:
        raise error(f"{path}: fewer than two time points")
    return times, values


def value_at(times, values, time_ns, error=ValueError):
    """The value at a time, interpolated between the points around it; a time outside the run
    raises error."""
    if not times[0] <= time_ns <= times[-1]:
        raise error(f"{time_ns:g} ns lies outside the run, which ends at {times[-1]:g} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time_ns:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    return values[low] + (values[high] - values[low]) * (time_ns - times[low]) / (times[high] - times[low])


def integral(times, values, start_ns, end_ns, error=ValueError):
    """The trapezoidal integral over a window, its ends interpolated (value times ns)."""
    inside = [(time, value) for time, value in zip(times, values) if start_ns < time < end_ns]
    points = [(start_ns, value_at(times, values, start_ns, error)), *inside,
              (end_ns, value_at(times, values, end_ns, error))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def delivered_fj(times, volts, amps, start_ns, end_ns, error=ValueError):
    """The energy in fJ that a source delivers over a window, -v i, with volts a series or a
    constant: a voltage source's current flows from its + node through it, and an ammeter's +i is
    given as -amps."""
    series = volts if isinstance(volts, list) else [volts] * len(amps)
    # a ns of a watt is 1e6 fJ
    return 1e6 * integral(times, [-level * current for level, current in zip(series, amps)], start_ns, end_ns, error)
