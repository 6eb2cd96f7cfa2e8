"""Two of signoff's values.csv against each other, from runs of the same circuits at two time steps:
every error count must be equal, every level (mV or V) within 1 mV, every energy or capacitance
(fJ or fF) within 1% of the finer run's, and every other figure unchanged.

    python3 -m benches.stepcheck FINE.csv COARSE.csv --config signoff/adl.toml [--record FILE]
"""

import argparse
import csv
import io
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LEVEL_MV = 1.0
ENERGY_SHARE = 0.01
# millivolts in one of each level unit
LEVEL_UNITS = {"mV": 1.0, "V": 1e3}
ENERGY_UNITS = ("fJ", "fF")
RECORD_COLUMNS = ["row", "where", "unit", "figure", "fine", "coarse"]


class StepCheckError(ValueError):
    pass


@dataclass
class Pair:
    row: str
    where: str
    unit: str
    figure: str
    fine: float
    coarse: float

    def kind(self):
        if self.figure.rpartition(".")[2] == "errors":
            return "count"
        if self.unit in LEVEL_UNITS:
            return "level"
        if self.unit in ENERGY_UNITS:
            return "energy"
        return "unchanged"

    def difference(self):
        """The difference in the unit that the bound takes: mV, a share of the finer value, or
        the figure's own unit."""
        if self.kind() == "level":
            return (self.coarse - self.fine) * LEVEL_UNITS[self.unit]
        if self.kind() == "energy":
            if self.fine == 0:
                raise StepCheckError(f"{self.row} at {self.where}: an energy of 0 in the finer run has no share")
            return (self.coarse - self.fine) / abs(self.fine)
        return self.coarse - self.fine

    def agrees(self):
        bound = {"count": 0.0, "level": LEVEL_MV, "energy": ENERGY_SHARE, "unchanged": 0.0}[self.kind()]
        return abs(self.difference()) <= bound


def read_values(path):
    """{(row, where): (value, unit)} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise StepCheckError(f"{path}: no such file")
    found = {}
    reader = csv.DictReader(io.StringIO(path.read_text()))
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise StepCheckError(f"{path}: not a values.csv (its header is {reader.fieldnames})")
    for number, line in enumerate(reader, start=2):
        key = (line["row"], line["where"])
        if not all(key) or key in found:
            raise StepCheckError(f"{path}, line {number}: a row and place given twice or not at all")
        found[key] = (number_of(line["value"], path, number), line["unit"] or "")
    if not found:
        raise StepCheckError(f"{path}: holds no value")
    return found


def number_of(text, path, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StepCheckError(f"{path}, line {line}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise StepCheckError(f"{path}, line {line}: not finite: {text!r}")
    return value


def figures(config):
    """{row: figure} of every [[spec]] in a signoff configuration."""
    try:
        rows = tomllib.loads(Path(config).read_text())["spec"]
        return {row["name"]: row["figure"] for row in rows}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise StepCheckError(f"{config}: no [[spec]] rows with figures ({error})") from None


def pairs(fine, coarse, named):
    """Every value of the finer run beside the coarser run's; a value in one run only raises."""
    if set(fine) != set(coarse):
        missing = sorted(set(fine) ^ set(coarse))[:3]
        raise StepCheckError(f"the two runs hold different values, first {missing}")
    found = []
    for (row, where), (value, unit) in fine.items():
        other, other_unit = coarse[(row, where)]
        if other_unit != unit:
            raise StepCheckError(f"{row} at {where}: {unit!r} in one run and {other_unit!r} in the other")
        if row not in named:
            raise StepCheckError(f"{row}: no [[spec]] row of that name in the configuration")
        found.append(Pair(row, where, unit, named[row], value, other))
    return found


def write_record(path, found, about):
    lines = [f"# {line}" for line in about.splitlines()]
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(RECORD_COLUMNS)
    for pair in found:
        writer.writerow([pair.row, pair.where, pair.unit, pair.figure, f"{pair.fine:g}", f"{pair.coarse:g}"])
    Path(path).write_text("\n".join(lines) + "\n" + text.getvalue())


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise StepCheckError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != RECORD_COLUMNS:
        raise StepCheckError(f"{path}: the header is {reader.fieldnames}, not {RECORD_COLUMNS}")
    found = []
    for number, line in enumerate(reader, start=2):
        if None in line or any(value is None for value in line.values()):
            raise StepCheckError(f"{path}, record line {number}: {len(RECORD_COLUMNS)} columns expected")
        found.append(Pair(line["row"], line["where"], line["unit"], line["figure"],
                          number_of(line["fine"], path, number), number_of(line["coarse"], path, number)))
    if not found:
        raise StepCheckError(f"{path}: holds no value")
    return found


def table(found):
    units = {"count": "", "level": "mV", "energy": "share", "unchanged": ""}
    lines = [f"{'row':28} {'where':12} {'fine':>12} {'coarse':>12} {'difference':>14}  kind"]
    for pair in found:
        difference = pair.difference()
        shown = f"{difference:.2%}" if pair.kind() == "energy" else f"{difference:+.4g} {units[pair.kind()]}"
        lines.append(f"{pair.row:28} {pair.where:12} {pair.fine:12.6g} {pair.coarse:12.6g} {shown:>14}  "
                     f"{pair.kind()}{'' if pair.agrees() else '  MISS'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.stepcheck")
    parser.add_argument("fine", help="values.csv of the run at the finer step")
    parser.add_argument("coarse", help="values.csv of the run at the coarser step")
    parser.add_argument("--config", required=True, help="the signoff configuration of both runs")
    parser.add_argument("--record", help="write both runs' values to this file, for the tests")
    parser.add_argument("--about", default="", help="the record's comment lines: its generator and runs")
    arguments = parser.parse_args(argv)
    try:
        found = pairs(read_values(arguments.fine), read_values(arguments.coarse), figures(arguments.config))
        print(table(found))
        misses = [pair for pair in found if not pair.agrees()]
    except StepCheckError as error:
        print(f"stepcheck: {error}", file=sys.stderr)
        return 1
    if arguments.record:
        write_record(arguments.record, found, arguments.about)
    if misses:
        print(f"stepcheck: {len(misses)} of {len(found)} values miss: "
              f"{', '.join(f'{pair.row} at {pair.where}' for pair in misses[:5])}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
