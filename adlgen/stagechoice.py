"""The held margin and the choice of the stage on energy (ADL stage on the staircase, section The
energy study).

A run holds the margin where it has figures, no errors, a false lift within LIFT_MARGIN_MV (a fifth
of the 100 mV bound kept), and each held level at least LEVEL_MARGIN of vdd inside vdd / 2, the
level at which a stage's value is read: the lowest held high at or above (1/2 + LEVEL_MARGIN) vdd
and the highest held low at or below (1/2 - LEVEL_MARGIN) vdd. A design holds it only where every
one of its runs does, and a run with no figures is a run that does not hold.

The chosen design is the one with the least energy whose runs all hold the margin. It is adopted
as the default only if its energy lies at least ADOPT_SHARE below today's at every corner.
"""

import math
from dataclasses import dataclass

LIFT_MARGIN_MV = 80.0
LEVEL_MARGIN = 0.05
ADOPT_SHARE = 0.20
FIGURES = ("errors", "false_lift_mv", "held_high_v", "held_low_v")


class ChoiceError(ValueError):
    pass


@dataclass
class Miss:
    key: str
    why: str


def misses(key, figures, vdd):
    """The ways in which one run misses the margin, in words; none where it holds."""
    if figures is None:
        return [Miss(key, "not run")]
    if "failed" in figures:
        return [Miss(key, f"no figures: {figures['failed'][:80]}")]
    absent = [name for name in FIGURES if not isinstance(figures.get(name), (int, float))
              or not math.isfinite(figures[name])]
    if absent:
        return [Miss(key, f"no {', '.join(absent)}")]
    found = []
    if figures["errors"] != 0:
        found.append(Miss(key, f"{figures['errors']} errors"))
    if figures["false_lift_mv"] > LIFT_MARGIN_MV:
        found.append(Miss(key, f"false lift {figures['false_lift_mv']:.1f} mV over {LIFT_MARGIN_MV:g} mV"))
    if figures["held_high_v"] < (0.5 + LEVEL_MARGIN) * vdd:
        found.append(Miss(key, f"held high {figures['held_high_v']:.3f} V under {(0.5 + LEVEL_MARGIN) * vdd:.3f} V"))
    if figures["held_low_v"] > (0.5 - LEVEL_MARGIN) * vdd:
        found.append(Miss(key, f"held low {figures['held_low_v']:.3f} V over {(0.5 - LEVEL_MARGIN) * vdd:.3f} V"))
    return found


def design_misses(runs):
    """Every miss of a design over its runs, given as {key: (figures or None, vdd)}; none for a
    design with no runs is refused, because nothing was judged."""
    if not runs:
        raise ChoiceError("a design with no runs can't hold a margin")
    return [miss for key, (figures, vdd) in sorted(runs.items()) for miss in misses(key, figures, vdd)]


def thinnest(runs):
    """(the greatest false lift, its key), (the least distance of a held level from vdd / 2 as a
    share of vdd, its key), over the runs that have every figure."""
    lifts, levels = [], []
    for key, (figures, vdd) in runs.items():
        if any(miss.why.startswith(("not run", "no ")) for miss in misses(key, figures, vdd)):
            continue
        lifts.append((figures["false_lift_mv"], key))
        distance = min(figures["held_high_v"] - vdd / 2, vdd / 2 - figures["held_low_v"]) / vdd
        levels.append((distance, key))
    if not lifts:
        raise ChoiceError("no run has figures")
    return max(lifts), min(levels)


def choose(energies, held):
    """The name with the least energy among those that hold the margin. energies is {name: fJ},
    held {name: True or False}; a name whose energy is missing or not a positive number is refused."""
    for name, energy in energies.items():
        if not isinstance(energy, (int, float)) or not math.isfinite(energy) or energy <= 0:
            raise ChoiceError(f"{name}: energy {energy!r} is not a positive number")
    passing = [name for name in energies if held.get(name) is True]
    if not passing:
        return None
    return min(passing, key=lambda name: energies[name])


def adopt(today, candidate):
    """Whether a candidate's energy lies at least ADOPT_SHARE below today's at every corner, each
    given as {corner: fJ} over the same corners."""
    if sorted(today) != sorted(candidate) or not today:
        raise ChoiceError(f"corners differ: {sorted(today)} against {sorted(candidate)}")
    return all(candidate[corner] <= (1 - ADOPT_SHARE) * today[corner] for corner in today)
