import numpy as np

from .spice import CharError

# the Liberty thresholds, as shares of the swing
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8


def crossing(waves, pin, share, rising, vdd, start, end):
    """The last time in the window at which the pin crosses a share of the supply in the given direction."""
    found = [time for time in waves.crossings(pin, share * vdd, rising) if start <= time <= end]
    if not found:
        raise CharError(f"{pin} never {'rises' if rising else 'falls'} through {share * vdd:.3g} V between "
                        f"{start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return found[-1]


def delay_and_slew(waves, output, rising, vdd, edge, end):
    """The output's delay from an input edge's 50% point, and its 20-80% slew, for the output edge
    that the input makes before end. The output must have settled by end."""
    settled = waves.at(output, end) / vdd
    if abs(settled - rising) > 0.02:
        raise CharError(f"{output} is at {settled:.3f} of the supply at {end * 1e9:.4g} ns, not settled")
    middle = crossing(waves, output, MIDDLE, rising, vdd, edge - (end - edge), end)
    low, high = (crossing(waves, output, share, rising, vdd, edge - (end - edge), end) for share in (LOWER, UPPER))
    return middle - edge, abs(high - low)


def energy(waves, vdd, start, end):
    """What VDD delivers over a window, less its standing current."""
    return vdd * waves.charge("vdd", start, end)


def capacitance(waves, pin, vdd, start, end):
    """An input's charge over its swing during one of its edges."""
    return abs(waves.charge(pin, start, end)) / vdd


def level_error(waves, output, vdd, time, reference):
    """How far the output lies from a reference level at a time, as a share of the supply."""
    return abs(waves.at(output, time) - reference) / vdd


def drifted(stored, found, vdd):
    """Whether a DC operating point has let a stored level go by more than a tenth of the supply."""
    return abs(found - stored) > 0.1 * vdd


def slowest(records):
    """The (delay, ...) record of the longest delay; a missing one fails."""
    worst([record[0] for record in records])
    return max(records, key=lambda record: record[0])


def worst(values):
    """The greatest of the values; a missing one fails."""
    values = list(values)
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise CharError(f"a value to compare is missing: {values}")
    return max(values)
