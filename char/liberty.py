import re
from pathlib import Path

import numpy as np

from . import measure
from .cells import CONSTRAINT_SLEWS, SLEWS
from .spice import CharError

NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12

HEADER = """library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : {max_slew};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  voltage_map (VDD, {vdd});
  voltage_map (VSS, 0);
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_template) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template (energy_template) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template (passive_energy_template) {{
    variable_1 : input_transition_time;
    index_1 ("{slews}");
  }}
  lu_table_template (constraint_template) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{constraint_slews}");
    index_2 ("{constraint_slews}");
  }}
  lu_table_template (pulse_template) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{constraint_slews}");
  }}
"""


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


class Writer:
    def __init__(self):
        self.lines = []

    def add(self, depth, text):
        self.lines += ["  " * depth + line for line in text.split("\n")]

    def table(self, depth, kind, template, values, indices):
        self.add(depth, f"{kind} ({template}) {{")
        for at, index in enumerate(indices, 1):
            self.add(depth + 1, f'index_{at} ("{numbers(index)}");')
        rows = np.atleast_2d(values)
        self.add(depth + 1, "values ( \\")
        for at, row in enumerate(rows):
            self.add(depth + 2, f'"{numbers(row)}"' + (", \\" if at < len(rows) - 1 else " \\"))
        self.add(depth + 1, ");")
        self.add(depth, "}")


def grid(found, count_one, count_two, pick):
    """A table from {(i, j): record}, each entry picked from its record."""
    try:
        return np.array([[pick(found[one, two]) for two in range(count_two)] for one in range(count_one)])
    except KeyError as missing:
        raise CharError(f"no result at grid point {missing}") from None


def mean(values, what):
    values = list(values)
    if not values:
        raise CharError(f"no measurement of {what}")
    return float(np.mean(values))


def area(lef):
    """The cell's area in um2, from its LEF SIZE."""
    path = Path(lef)
    if not path.is_file():
        raise CharError(f"{path}: no LEF, so no area")
    found = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text())
    if not found:
        raise CharError(f"{path} has no SIZE")
    return float(found[1]) * float(found[2])


def arc_tables(out, cell, results, arc, related, sense, kind):
    delays = {point: value for key, table in results.items() if key[:2] == ("delay", arc) for point, value in table.items()}
    loads = list(cell.loads)
    count = (len(SLEWS), len(loads))
    out.add(3, "timing () {")
    out.add(4, f'related_pin : "{related}";\ntiming_sense : {sense};\ntiming_type : {kind};')
    for rising, edge in ((True, "rise"), (False, "fall")):
        out.table(4, f"cell_{edge}", "delay_template", grid(delays, *count, lambda record: record[rising][0] / NS), [SLEWS, loads])
        out.table(4, f"{edge}_transition", "delay_template", grid(delays, *count, lambda record: record[rising][1] / NS), [SLEWS, loads])
    out.add(3, "}")
    out.add(3, "internal_power () {")
    out.add(4, f'related_pin : "{related}";')
    for rising, edge in ((True, "rise"), (False, "fall")):
        out.table(4, f"{edge}_power", "energy_template", grid(delays, *count, lambda record: record[rising][2] / PJ), [SLEWS, loads])
    out.add(3, "}")


def pin_records(results, pin):
    """{(slew key, rising, output moves): [(farads, joules)]} of one pin."""
    return {(key[1], rising, moved): records for key, found in results.items() if key[0] == "pins"
            for (owner, rising, moved), records in found.items() if owner == pin}


def input_pin(out, cell, results, pin, quick):
    records = pin_records(results, pin)
    farads = {rising: mean((value for (slew, edge, _), found in records.items() if slew == quick and edge == rising
                            for value, _ in found), f"the capacitance of {pin}") for rising in (True, False)}
    out.add(2, f"pin ({pin}) {{")
    out.add(3, "direction : input;")
    if pin == "CLK" and cell.latch:
        out.add(3, "clock : true;")
    out.add(3, f"related_power_pin : VDD;\nrelated_ground_pin : VSS;\nmax_transition : {SLEWS[-1]:g};")
    out.add(3, f"capacitance : {np.mean(list(farads.values())) / PF:.6g};")
    out.add(3, f"rise_capacitance : {farads[True] / PF:.6g};\nfall_capacitance : {farads[False] / PF:.6g};")
    if pin == "D" and cell.latch:
        closing = "falling" if cell.open_level else "rising"
        for kind in ("setup", "hold"):
            out.add(3, "timing () {")
            out.add(4, f'related_pin : "CLK";\ntiming_type : {kind}_{closing};')
            for rising, edge in ((True, "rise"), (False, "fall")):
                found = results[kind, rising]
                table = grid(found, len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS), lambda seconds: seconds / NS)
                out.table(4, f"{edge}_constraint", "constraint_template", table, [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS])
            out.add(3, "}")
    if pin == "CLK" and cell.latch:
        edge = "rise" if cell.open_level else "fall"
        widths = [measure.worst(results["pulse", written][(at,)] for written in (True, False)) / NS for at in range(len(CONSTRAINT_SLEWS))]
        out.add(3, "timing () {")
        out.add(4, 'related_pin : "CLK";\ntiming_type : min_pulse_width;')
        out.table(4, f"{edge}_constraint", "pulse_template", [widths], [CONSTRAINT_SLEWS])
        out.add(3, "}")
    quiet = {(slew, rising): [joules for _, joules in found] for (slew, rising, moved), found in records.items() if not moved and slew != quick}
    if quiet:
        out.add(3, "internal_power () {")
        for rising, edge in ((True, "rise"), (False, "fall")):
            values = [mean(quiet.get((slew * NS, rising), []), f"the energy of {pin} at {slew} ns") / PJ for slew in SLEWS]
            out.table(4, f"{edge}_power", "passive_energy_template", [values], [SLEWS])
        out.add(3, "}")
    out.add(2, "}")


def cell_group(out, cell, results, area_um2, quick):
    leakage = results["leakage",]
    out.add(1, f"cell ({cell.name}) {{")
    out.add(2, f"area : {area_um2:.6g};")
    out.add(2, f"cell_leakage_power : {mean((watts for _, watts in leakage), 'leakage') / PW:.6g};")
    for when, watts in leakage:
        out.add(2, f'leakage_power () {{\n  when : "{when}";\n  value : {watts / PW:.6g};\n}}')
    out.add(2, "pg_pin (VDD) {\n  pg_type : primary_power;\n  voltage_name : VDD;\n}")
    out.add(2, "pg_pin (VSS) {\n  pg_type : primary_ground;\n  voltage_name : VSS;\n}")
    if cell.latch:
        out.add(2, f'latch (IQ, IQN) {{\n  enable : "{"" if cell.open_level else "!"}CLK";\n  data_in : "D";\n}}')
    for pin in cell.inputs:
        input_pin(out, cell, results, pin, quick)
    out.add(2, f"pin ({cell.output}) {{")
    out.add(3, "direction : output;\nrelated_power_pin : VDD;\nrelated_ground_pin : VSS;")
    out.add(3, f'function : "{"IQN" if cell.latch else "!" + cell.data}";')
    if cell.latch:
        # the element closed, Q_N floats and loads its net as a three-state output would
        out.add(3, f"capacitance : {results['output_capacitance',] / PF:.6g};")
    out.add(3, f"max_capacitance : {cell.loads[-1]:g};")
    arc_tables(out, cell, results, "data", cell.data, "negative_unate", "combinational")
    if cell.latch:
        arc_tables(out, cell, results, "clock", "CLK", "non_unate", "rising_edge" if cell.open_level else "falling_edge")
    out.add(2, "}")
    out.add(1, "}")


def write(path, name, corner, cells, results, areas, quick, command):
    out = Writer()
    out.add(0, f"/* generated by {command}; do not edit */")
    loads = cells[0].loads
    out.add(0, HEADER.format(name=name, vdd=f"{corner.vdd:g}", temp=f"{corner.temp:g}", max_slew=f"{SLEWS[-1]:g}",
                             slews=numbers(SLEWS), loads=numbers(loads), constraint_slews=numbers(CONSTRAINT_SLEWS)).rstrip())
    for cell in cells:
        cell_group(out, cell, results[cell.name, corner.name], areas[cell.name], quick)
    out.add(0, "}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out.lines) + "\n")
