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


# the driver's width

def width_passes(runs, limits):
    """Whether one width meets every row at every corner. runs is {corner: {"register": figures,
    "crossing": figures, "nonoverlap": figures}}, limits the rows' bounds: crossing (max, mV),
    nonoverlap (min, ps), errors (max) and lift (max, mV). A run with no figures does not pass."""
    if not runs:
        return False
    for one in runs.values():
        if any(one.get(bench) is None or "failed" in one[bench] for bench in ("register", "crossing", "nonoverlap")):
            return False
        needed = [one["crossing"].get("crossing_error_mv"), one["nonoverlap"].get("nonoverlap_ps"),
                  one["register"].get("errors"), one["register"].get("false_lift_mv"),
                  one["register"].get("energy_fj_per_bit")]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in needed):
            return False
        if (one["crossing"]["crossing_error_mv"] > limits["crossing"]
                or one["nonoverlap"]["nonoverlap_ps"] < limits["nonoverlap"]
                or one["register"]["errors"] > limits["errors"]
                or one["register"]["false_lift_mv"] > limits["lift"]):
            return False
    return True


def passing_widths(widths, limits):
    """The widths that pass, least energy a bit first, the greater of each one's corners; widths is
    {w: runs as width_passes takes them}."""
    passing = [w for w, runs in widths.items() if width_passes(runs, limits)]
    return sorted(passing, key=lambda w: max(one["register"]["energy_fj_per_bit"] for one in widths[w].values()))


def choose_width(widths, limits):
    """The width with the least energy a bit among those that pass; None where none passes."""
    passing = passing_widths(widths, limits)
    return passing[0] if passing else None


def margin_width(widths, limits, margins):
    """(w, misses): the width with the least energy among those that pass at the design point
    (choose_width) whose register also holds the margin over its grid, margins being {w: runs as
    design_misses takes them}; where none does, the least-energy passing width with its misses, and
    (None, a miss) where no width passes at all."""
    passing = passing_widths(widths, limits)
    if not passing:
        return None, [Miss("register", "no width passes at the design point")]
    found = {w: design_misses(margins[w]) if margins.get(w) else [Miss("register", "no grid run")] for w in passing}
    held = [w for w in passing if not found[w]]
    if held:
        return held[0], []
    # report the least-energy width whose grid was run, rather than one with nothing to show
    run = [w for w in passing if not any(miss.why in ("not run", "no grid run") for miss in found[w])]
    shown = (run or passing)[0]
    return shown, found[shown]
