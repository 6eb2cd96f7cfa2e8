import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from benches import sim

TEMPLATES = Path(__file__).resolve().parent / "templates"

# chgtol sets the time step on femtofarad nodes; without it a 20 ps step moves a delay by 4%
TRANSIENT_OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 abstol=1e-12"
OPERATING_OPTIONS = "klu gmin=1e-15 abstol=1e-15 vntol=1e-7 itl1=500"

_FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|undefined parameter|could not find a valid modelname|no such vector")


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One transient: a PWL wave on each input, a load on the output, and where it stops."""

    sources: tuple
    load: float
    stop: float
    step: float


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no netlist")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise CharError(f"{path} has no .subckt {cell}")
    ports = tuple(word for word in found[1].split() if "=" not in word)
    return Netlist(path.resolve(), cell, ports)


def node(port):
    return port.lower()


# summed ramps keep no two points closer than this, which the PWL's printed times (.6e) resolve
# below 100 ns; ngspice warns of a source whose times do not increase
RESOLUTION = 1e-14


def ramp(level, edges, low, high):
    """PWL points of an input that starts at level and turns over at each (time of its 50% point,
    20-80% slew); the straight ramp lasts slew / 0.6. Edges whose ramps overlap are summed, which
    keeps each 50% point at its time only for edges of one slew at least half a ramp apart: a
    pulse of width w on ramps of length L peaks at w / L of the swing. Any other overlap raises."""
    edges = sorted(edges)
    _overlaps_allowed(edges)
    points, share = [(0.0, level)], level
    at = 0
    while at < len(edges):
        # a group of edges whose ramps overlap, each with the next
        end = at + 1
        while end < len(edges) and _start(edges[end]) < max(_end(edge) for edge in edges[at:end]):
            end += 1
        group = edges[at:end]
        if len(group) == 1:
            time, slew = group[0]
            half = slew / 0.6 / 2
            if time - half < points[-1][0]:
                raise CharError(f"an edge at {time:.4g} s overlaps the one before it")
            points += [(time - half, share)] * bool(time - half > points[-1][0]) + [(time + half, 1 - share)]
        else:
            if _start(group[0]) < points[-1][0]:
                raise CharError(f"an edge at {group[0][0]:.4g} s overlaps the one before it")
            first = len(points)
            for time in sorted({moment for edge in group for moment in (_start(edge), _end(edge))}):
                point = (time, _summed(share, group, time))
                if len(points) > first and time - points[-1][0] <= RESOLUTION:
                    # of two points that would print alike, the later stays
                    points[-1] = point
                elif time - points[-1][0] > RESOLUTION:
                    points.append(point)
        share = share if len(group) % 2 == 0 else 1 - share
        at = end
    return tuple((time, low + (high - low) * share) for time, share in points)


def _start(edge):
    time, slew = edge
    return time - slew / 0.6 / 2


def _end(edge):
    time, slew = edge
    return time + slew / 0.6 / 2


def _summed(level, group, time):
    """The sum of a group's ramps at a time, each turning the level over from where the last left it."""
    share, sense = level, 1 - 2 * level
    for edge in group:
        share += sense * min(1.0, max(0.0, (time - _start(edge)) / (_end(edge) - _start(edge))))
        sense = -sense
    return share


def _overlaps_allowed(edges):
    """Overlapping ramps must share their slew and lie at least half a ramp apart, or the sum would
    move a 50% point or never reach it."""
    for at, first in enumerate(edges):
        for second in edges[at + 1:]:
            if _start(second) >= _end(first):
                continue
            (one, slew), (two, other) = first, second
            if slew != other:
                raise CharError(f"the edges at {one:.4g} s and {two:.4g} s overlap with slews {slew:.4g} s and "
                                f"{other:.4g} s; only edges of one slew may overlap")
            # a part in 1e9 of the half ramp forgives the rounding of times summed in seconds
            if two - one < slew / 0.6 / 2 * (1 - 1e-9):
                raise CharError(f"the edges at {one:.4g} s and {two:.4g} s overlap closer than half their ramp "
                                f"({slew / 0.6 / 2:.4g} s): the pulse between them never reaches its 50% point")


def _pwl(points):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


class Waves:
    def __init__(self, time, volts, amperes):
        self.time, self.volts, self.amperes = time, volts, amperes

    def at(self, pin, time):
        return float(np.interp(time, self.time, self.volts[pin]))

    def crossings(self, pin, volts, rising):
        over = (self.volts[pin] - volts) * (1 if rising else -1)
        at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
        return self.time[at] + (self.time[at + 1] - self.time[at]) * over[at] / (over[at] - over[at + 1])

    def charge(self, source, start, end):
        """What a source delivered over a window, less the current it carries at the window's end."""
        inside = (self.time > start) & (self.time < end)
        times = np.concatenate([[start], self.time[inside], [end]])
        amperes = np.interp(times, self.time, self.amperes[source])
        amperes = amperes - amperes[-1]
        return float(np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(times)))


def read_waves(path, pins, sources, stop):
    """Waves from a wrdata file with a header line; any fault in the file raises."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: ngspice wrote no waveform")
    # the project's own cases open with comment lines; wrdata writes none
    lines = [line for line in path.read_text().split("\n") if not line.startswith("#")]
    wanted = ["time", *(f"v({node(pin)})" for pin in pins), *(f"i(v{node(source)})" for source in sources)]
    header = [word.lower() for word in lines[0].split()] if lines else []
    if not lines or header != wanted:
        raise CharError(f"{path}: the header is {' '.join(header[:6])}, not {' '.join(wanted[:6])}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(wanted) for row in rows):
        raise CharError(f"{path}: fewer than two rows, or a row of other than {len(wanted)} values")
    try:
        data = np.array(rows, dtype=float).T
    except ValueError:
        raise CharError(f"{path}: a value is not a number") from None
    if not np.isfinite(data).all():
        raise CharError(f"{path}: a value is not finite")
    if (np.diff(data[0]) < 0).any():
        raise CharError(f"{path}: time goes backwards")
    if data[0, -1] < stop * (1 - 1e-6):
        raise CharError(f"{path}: the run ends at {data[0, -1]:.4g} s, short of {stop:.4g} s")
    volts = dict(zip(pins, data[1:1 + len(pins)]))
    # ngspice gives a source's current flowing into its plus node; turn it to what the source delivers
    amperes = {source: -column for source, column in zip(sources, data[1 + len(pins):])}
    return Waves(data[0], volts, amperes)


def _spiceinit(folder):
    """The kit's start-up file, put in place whole, since sessions of one folder run side by side."""
    scratch = folder / f".init.{os.getpid()}.{threading.get_ident()}"
    scratch.mkdir(exist_ok=True)
    sim.spiceinit(scratch)
    os.replace(scratch / ".spiceinit", folder / ".spiceinit")
    scratch.rmdir()


def ngspice(folder, deck_text, stem):
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    deck = folder / f"{stem}.sp"
    deck.write_text(deck_text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    found = _FAILED.search(log)
    if done.returncode != 0 or found:
        raise CharError(f"{deck}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'})")
    return log


def transient(folder, stem, corner, netlist, inputs, output, runs, driven=False):
    """[Waves] of each run, from one ngspice session. A driven output is a source of its own, as
    the inputs are, in place of the load."""
    folder = Path(folder)
    pins = [*inputs, output]
    sources = [*inputs, *[output] * driven, "vdd"]
    probes = " ".join([*(f"v({node(pin)})" for pin in pins), *(f"i(v{node(source)})" for source in sources)])
    lines = []
    for at, run in enumerate(runs):
        given = dict(run.sources)
        if set(given) != set(sources[:-1]):
            raise CharError(f"run {at} drives {sorted(given)}, not {sorted(sources[:-1])}")
        lines += [f"alter @v{node(pin)}[pwl] = [ {_pwl(given[pin])} ]" for pin in sources[:-1]]
        lines += [f"alter cload = {run.load:.6e}"] * (not driven)
        lines += [f"tran {run.step / 10:.4e} {run.stop:.6e} 0 {run.step:.4e}", f"wrdata {stem}.{at}.txt {probes}", "destroy all"]
    first = dict(runs[0].sources)
    load = "" if driven else f"cload {node(output)} 0 {runs[0].load:.6e}"
    text = Template((TEMPLATES / "transient.sp").read_text()).substitute(
        title=f"{netlist.cell} {stem} at {corner.name}", header=sim.header(corner).rstrip(), netlist=netlist.path,
        cell=netlist.cell, ports=" ".join(map(node, netlist.ports)), vdd=f"{corner.vdd:g}", load=load,
        sources="\n".join(f"v{node(pin)} {node(pin)} 0 pwl({_pwl(first[pin])})" for pin in sources[:-1]),
        options=TRANSIENT_OPTIONS, probes=probes, runs="\n".join(lines))
    ngspice(folder, text, stem)
    waves = [read_waves(folder / f"{stem}.{at}.txt", pins, sources, run.stop) for at, run in enumerate(runs)]
    for at in range(len(runs)):
        (folder / f"{stem}.{at}.txt").unlink()
    return waves


def operating(folder, stem, corner, netlist, states, output, pinned):
    """[(watts, output volts)] of each state at its DC operating point: the power drawn from VDD and
    the inputs. states: [{pin: volts}], where an output level is a nodeset, or with pinned a
    source whose own power is left out."""
    folder = Path(folder)
    lines, prints = [], []
    for at, levels in enumerate(states):
        ports = " ".join(f"s{at}_{node(port)}" for port in netlist.ports)
        lines += [f"x{at} {ports} {netlist.cell}", f"vvdd{at} s{at}_vdd 0 {corner.vdd:g}", f"vvss{at} s{at}_vss 0 0"]
        for pin, volts in levels.items():
            if pin != output:
                lines.append(f"v{node(pin)}{at} s{at}_{node(pin)} 0 {volts:.6g}")
            elif pinned:
                lines.append(f"v{node(pin)}{at} s{at}_{node(pin)} 0 {volts:.6g}")
            else:
                lines.append(f".nodeset v(s{at}_{node(pin)})={volts:.6g}")
        drawn = " + ".join(f"{volts:.6g} * -i(v{node(pin)}{at})" for pin, volts in [("vdd", corner.vdd), *levels.items()] if pin != output)
        prints += [f"let state{at}_watts = {drawn}", f"print state{at}_watts", f"print v(s{at}_{node(output)})"]
    text = Template((TEMPLATES / "operating.sp").read_text()).substitute(
        title=f"{netlist.cell} {stem} at {corner.name}", header=sim.header(corner).rstrip(), netlist=netlist.path,
        states="\n".join(lines), options=OPERATING_OPTIONS, prints="\n".join(prints))
    log = ngspice(folder, text, stem)
    watts = dict(re.findall(r"(?im)^state(\d+)_watts\s*=\s*(\S+)", log))
    volts = dict(re.findall(rf"(?im)^v\(s(\d+)_{re.escape(node(output))}\)\s*=\s*(\S+)", log))
    try:
        return [(float(watts[str(at)]), float(volts[str(at)])) for at in range(len(states))]
    except (KeyError, ValueError):
        raise CharError(f"{folder / stem}.log: ngspice printed no power or output level for every state") from None
