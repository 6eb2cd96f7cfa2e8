import math
import re
import tomllib
from pathlib import Path

from . import template

GRID = 0.005

_LENGTH = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*([un])\s*$")
_COUNT = re.compile(r"^\s*([0-9]+)\s*$")
_CAPACITANCE = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*f\s*$")


class ParameterError(ValueError):
    pass


def _match(name, text, pattern, example, what):
    """The match of a parameter string against its pattern, or an error that names the parameter."""
    if not isinstance(text, str):
        raise ParameterError(f"{name}: expected a string such as '{example}', got {text!r}")
    match = pattern.match(text)
    if not match:
        raise ParameterError(f"{name}: '{text}' is not {what}")
    return match


def parse_length(name, text):
    """A length written as the kit's PCells take it ('0.6u', '600n'), in um."""
    match = _match(name, text, _LENGTH, "0.6u", "a number with a unit (u or n)")
    value = float(match.group(1)) * (1e-3 if match.group(2) == "n" else 1.0)
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name}: {text} is off the {GRID} um grid")
    return round(steps) * GRID


def parse_count(name, text):
    return int(_match(name, text, _COUNT, "2", "a whole number").group(1))


def parse_capacitance(name, text):
    """A capacitance written with its unit ('7.5f'), in fF."""
    return float(_match(name, text, _CAPACITANCE, "7.5f", "a number with the unit f (fF)").group(1))


def load_length(load_ff):
    """Gate length of the load capacitor that draws a load, in um, on the grid; 0 for none."""
    if load_ff == 0:
        return 0.0
    return round(round(load_ff / (template.LOAD_FF_PER_UM2 * template.LOAD_W) / GRID) * GRID, 4)


def least_load(kit):
    """The least load that one gate of the kit's least length draws, in fF."""
    return round(kit.rule("Gat_a") * template.LOAD_W * template.LOAD_FF_PER_UM2, 4)


def limits(kit):
    """Least and greatest value of each stage parameter, in um or as a count."""
    contacted = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    least_space = max(kit.rule("M1_b"), kit.rule("Mn_b"))
    room = template.ROOM
    ring_step, _ = STEPS["ring"]
    return {
        "ring": (math.ceil(contacted / ring_step - 1e-6) * ring_step, room["ring"]),
        "spacing": (least_space, room["spacing"]),
        "w": (contacted, room["w"]),
        "fingers": (1, room["fingers"]),
        "stack": (1, room["stack"]),
        "diode_w": (contacted, room["diode_w"]),
        "diode_l": (kit.rule("Gat_a"), room["diode_l"]),
        "load": (least_load(kit), room["load"]),
    }


COUNTS = ("fingers", "stack")
CAPACITANCES = ("load",)
# a load of 0f draws no load capacitor
NONE_ALLOWED = ("load",)


def format_value(name, value):
    """A number as the PCell string of its parameter."""
    if name in COUNTS:
        return str(int(value))
    if name in CAPACITANCES:
        return f"{value:g}f"
    return f"{value:.3f}u"

# a ring bar is centred on the cell edge, so half the ring width must lie on the grid
STEPS = {"ring": (2 * GRID, "its bars are centred on the cell edge")}


def variants(kit):
    """The least, the greatest and a two-finger variant, each as PCell strings."""
    bounds = limits(kit)

    def strings(end):
        return {name: format_value(name, pair[end]) for name, pair in bounds.items()}

    fingers = dict(template.DEFAULTS, fingers="2", stack="3")
    chosen = {"least": strings(0), "greatest": strings(1),
              "fingers2": fingers, "unloaded": dict(template.DEFAULTS, load="0f")}
    # the ring and the spacing alone at each end, the rest at the defaults: the slice's seams and
    # open ends (DR7); the default spacing is the widest
    for name, end, label in (("ring", 0, "least"), ("ring", 1, "widest"), ("spacing", 0, "least")):
        chosen[f"{name}_{label}"] = dict(template.DEFAULTS, **{name: format_value(name, bounds[name][end])})
    return chosen


def driver_variants(kit):
    """Each end of the driver's ring and width, together and crossed, as PCell strings."""
    bounds = driver_limits(kit)
    chosen = {}
    for ring_end, ring_label in ((0, "ring_least"), (1, "ring_widest")):
        for w_end, w_label in ((0, "w_least"), (1, "w_greatest")):
            chosen[f"{ring_label}_{w_label}"] = {"ring": format_value("ring", bounds["ring"][ring_end]),
                                                 "w": format_value("w", bounds["w"][w_end])}
    return chosen


def check_stage(kit, values):
    """Parse and range-check the string parameters of a stage; returns numbers."""
    return check(values, limits(kit))


def driver_limits(kit):
    """Least and greatest ring and Vdd/4 switch width of the driver, in um."""
    contacted = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    return {"ring": limits(kit)["ring"], "w": (contacted, template.DRIVER_ROOM["w"])}


def check_driver(kit, values):
    """Parse and range-check the string parameters of the driver; returns numbers."""
    return check(values, driver_limits(kit))


def row_room(kit):
    """The row's lowest NMOS strip bottom and highest PMOS strip top, and the height that two gate
    bars with their contacts take between the strips, in um."""
    rule = kit.rule
    tie = template.ROW_TIE_WIDTH / 2
    rail = template.ROW_RAIL_WIDTH / 2
    _, height = template.row_site(kit.name)
    # an NMOS gate clears the substrate tie's pSD, a PMOS strip's pSD the well tie
    bottom = max(tie + rule("pSD_c1") + rule("pSD_j"), tie + rule("Act_b"), rail + rule("M1_b"))
    top = min(height - tie - rule("pSD_d1") - rule("pSD_i"), height - tie - rule("Act_b"), height - rail - rule("M1_b"))
    bar = rule("Gat_c") + rule("Cnt_a") + 2 * rule("Cnt_d")
    bars = 2 * bar + max(rule("Gat_b"), rule("M1_b"))
    return on_grid(bottom, up=True), on_grid(top), round(bars, 4)


def on_grid(value, up=False):
    steps = math.ceil(value / GRID - 1e-6) if up else math.floor(value / GRID + 1e-6)
    return round(steps * GRID, 4)


def row_limits(kit):
    """Least and greatest NMOS and PMOS width of a row cell, in um. Both gate bars lie between the
    strips, so the two widths share the height that they leave; it is split a third to the NMOS,
    as the defaults are, so that the greatest values hold all at once."""
    contacted = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    bottom, top, bars = row_room(kit)
    shared = top - bottom - bars
    nmos = min(template.ROW_NMOS_TOP - bottom, shared / 3)
    pmos = min(top - template.ROW_PMOS_BOTTOM, shared - on_grid(nmos))
    return {"wn": (contacted, on_grid(nmos)), "wp": (contacted, on_grid(pmos))}


def check_row(kit, values):
    """Parse and range-check the string parameters of a row cell; returns numbers."""
    return check(values, row_limits(kit))


def row_variants(kit):
    """Both widths at each end together, and each alone at each end with the other at its default,
    as PCell strings."""
    bounds = row_limits(kit)
    chosen = {"least": {name: format_value(name, pair[0]) for name, pair in bounds.items()},
              "greatest": {name: format_value(name, pair[1]) for name, pair in bounds.items()}}
    for name, (least, greatest) in bounds.items():
        for end, label in ((least, "least"), (greatest, "greatest")):
            chosen[f"{name}_{label}"] = dict(template.ROW_DEFAULTS, **{name: format_value(name, end)})
    return chosen


def check(values, bounds):
    missing = [name for name in bounds if name not in values]
    if missing:
        raise ParameterError(f"missing parameter: {', '.join(missing)}")
    unknown = [name for name in values if name not in bounds]
    if unknown:
        raise ParameterError(f"unknown parameter: {', '.join(unknown)}")

    parsed = {}
    for name, (least, greatest) in bounds.items():
        if name in COUNTS:
            value = parse_count(name, values[name])
        elif name in CAPACITANCES:
            value = parse_capacitance(name, values[name])
        else:
            value = parse_length(name, values[name])
        if name in NONE_ALLOWED and value == 0:
            parsed[name] = value
            continue
        if name in NONE_ALLOWED and value < least - 1e-9:
            raise ParameterError(f"{name}: {values[name]} is below the least value {least:g}, which one gate "
                                 f"of the least length draws; 0f draws none")
        if value < least - 1e-9:
            raise ParameterError(f"{name}: {values[name]} is below the least value {least:g}")
        if value > greatest + 1e-9:
            raise ParameterError(f"{name}: {values[name]} is above the template's room {greatest:g}")
        if name in STEPS:
            step, reason = STEPS[name]
            if abs(value / step - round(value / step)) > 1e-6:
                raise ParameterError(f"{name}: {values[name]} is off its {step:g} um step, because {reason}")
        parsed[name] = value
    return parsed


def check_bits(text):
    """The bits parameter of an array: a whole number of slices within the template's range."""
    bits = parse_count("bits", text)
    least, greatest = template.BITS
    if bits < least:
        raise ParameterError(f"bits: {text} is below the least value {least}")
    if bits > greatest:
        raise ParameterError(f"bits: {text} is above the greatest value {greatest}")
    return bits


def parameter_sets(path, defaults=None):
    """Named parameter sets from a TOML file, each with the message it must be refused with, if any;
    a set takes the defaults for what it leaves out."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter sets missing: {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("set")
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"parameter sets unreadable: {path}: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise ParameterError(f"parameter sets unreadable: {path}: no [[set]] entries")

    sets = []
    seen = set()
    for entry in entries:
        unknown = set(entry) - {"name", "values", "refused"}
        name = entry.get("name")
        if unknown or not isinstance(name, str) or not isinstance(entry.get("values"), dict):
            raise ParameterError(f"parameter sets unreadable: {path}: bad entry {entry!r}")
        if name in seen or not name.isidentifier():
            raise ParameterError(f"parameter sets unreadable: {path}: bad or repeated name {name!r}")
        seen.add(name)
        # a set gives the values that it changes; the others are the defaults
        sets.append((name, dict(defaults or template.DEFAULTS) | dict(entry["values"]), entry.get("refused")))
    return sets


def accepted_sets(kit, path, check_set=check_stage, defaults=None):
    """The sets of a file that must draw, each checked before any is drawn; a set marked refused
    must fail with its message. A set that fails otherwise is named with its file."""
    accepted = []
    for name, values, refused in parameter_sets(path, defaults):
        try:
            check_set(kit, values)
        except ParameterError as error:
            if refused is None:
                raise ParameterError(f"{path}: set {name}: {error}") from None
            if not str(error).startswith(refused):
                raise ParameterError(f"{path}: set {name}: refused with '{error}', expected '{refused}'") from None
            continue
        if refused is not None:
            raise ParameterError(f"{path}: set {name}: accepted, expected to be refused with '{refused}'")
        accepted.append((name, values))
    return accepted
