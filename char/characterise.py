import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, measure, spice
from .cells import CONSTRAINT_SLEWS, QUICK_SLEW, SLEWS
from .search import ROUNDS

NS, PF = 1e-9, 1e-12


def cores():
    return len(os.sched_getaffinity(0))


class Job:
    """The sessions of one cell at one corner that share a folder."""

    def __init__(self, cell, corner, netlist, folder):
        self.cell, self.corner, self.netlist = cell, corner, netlist
        self.folder = Path(folder) / corner.name / cell.name
        # (kind, rising, grid key) of the constraints whose answer is their search's low end
        self.floored = []

    def simulate(self, stem, runs, driven=False):
        return spice.transient(self.folder, stem, self.corner, self.netlist, list(self.cell.inputs), self.cell.output, runs, driven)

    def delays(self, arc, slew_at):
        points = [bench.delay_point(self.cell, self.corner, arc, SLEWS[slew_at] * NS, load * PF) for load in self.cell.loads]
        waves = iter(self.simulate(f"{arc}{slew_at}", [run for point in points for run in point.runs]))
        return {(slew_at, load_at): point.read([next(waves) for _ in point.runs]) for load_at, point in enumerate(points)}

    def pins(self, slew):
        point = bench.pin_point(self.cell, self.corner, slew)
        return point.read(self.simulate(f"pins{slew * 1e12:.0f}", point.runs))

    def constraints(self, kind, rising):
        """{(constrained slew, related slew) or (slew,): seconds}, every grid point searched side by side."""
        if kind == "pulse":
            points = {(at,): bench.constraint_point(self.cell, self.corner, kind, rising, slew * NS, slew * NS)
                      for at, slew in enumerate(CONSTRAINT_SLEWS)}
        else:
            points = {(data, clock): bench.constraint_point(self.cell, self.corner, kind, rising, CONSTRAINT_SLEWS[clock] * NS,
                                                            CONSTRAINT_SLEWS[data] * NS)
                      for data in range(len(CONSTRAINT_SLEWS)) for clock in range(len(CONSTRAINT_SLEWS))}
        for turn in range(len(ROUNDS)):
            asked = {key: point.runs() for key, point in points.items() if not point.done}
            if not asked:
                break
            waves = iter(self.simulate(f"{kind}{int(rising)}_{turn}", [run for runs in asked.values() for run in runs]))
            for key, runs in asked.items():
                points[key].take([next(waves) for _ in runs])
        self.floored += [(kind, rising, key) for key, point in points.items() if point.floored]
        return {key: point.result() for key, point in points.items()}

    def output_capacitance(self):
        point = bench.output_capacitance(self.cell, self.corner)
        return point.read(self.simulate("output", point.runs, driven=True))

    def leakage(self):
        """A closed latch's stored level is kept where the DC operating point keeps it. Where leakage
        takes it away, a source holds it, and what the cell then draws from VDD and its inputs counts."""
        states = bench.leakage_states(self.cell, self.corner)
        levels = [volts for _, volts in states]
        found = spice.operating(self.folder, "leakage", self.corner, self.netlist, levels, self.cell.output, pinned=False)
        watts = [power for power, _ in found]
        lost = [at for at, (_, volts) in enumerate(found) if measure.drifted(levels[at][self.cell.output], volts, self.corner.vdd)]
        if lost:
            held = spice.operating(self.folder, "leakage_held", self.corner, self.netlist, [levels[at] for at in lost],
                                   self.cell.output, pinned=True)
            for at, (power, _) in zip(lost, held):
                watts[at] = power
        return [(when, power) for (when, _), power in zip(states, watts)]


def tasks(job):
    """(result key, function) for every session group of a job, the longest first."""
    cell = job.cell
    found = []
    if cell.latch:
        found += [((kind, rising), lambda kind=kind, rising=rising: job.constraints(kind, rising))
                  for kind in ("setup", "hold") for rising in (True, False)]
        found += [(("pulse", written), lambda written=written: job.constraints("pulse", written)) for written in (True, False)]
    arcs = ("data", "clock") if cell.latch else ("data",)
    found += [(("delay", arc, at), lambda arc=arc, at=at: job.delays(arc, at)) for arc in arcs for at in reversed(range(len(SLEWS)))]
    found += [(("pins", slew), lambda slew=slew: job.pins(slew)) for slew in (QUICK_SLEW, *(slew * NS for slew in SLEWS))]
    found += [(("leakage",), job.leakage)]
    if cell.latch:
        found += [(("output_capacitance",), job.output_capacitance)]
    return found


def run(jobs, workers):
    """{(cell, corner): {key: result}}; the first failure stops the whole."""
    work = [((job.cell.name, job.corner.name), key, function) for job in jobs for key, function in tasks(job)]
    results = {(job.cell.name, job.corner.name): {} for job in jobs}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(owner, key, pool.submit(function)) for owner, key, function in work]
        try:
            for owner, key, future in futures:
                results[owner][key] = future.result()
        except BaseException:
            for _, _, future in futures:
                future.cancel()
            raise
    return results
