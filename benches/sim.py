"""ngspice runs of the project's own benches outside signoff: the study and the tests.

Each run has a folder of its own and one thread. The models are the kit's, at the same corners
that signoff/adl.toml names, loaded as signoff loads them.
"""

import os
import re
import subprocess
from pathlib import Path

from adlgen import kit as kit_module
from adlgen.configs import CORNERS, Corner  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def header(corner, kit_name="ihp-sg13g2"):
    models = kit_module.load(kit_name).root / "libs.tech/ngspice/models"
    if not models.is_dir():
        raise SimulationError(f"{models}: the kit's ngspice models are missing")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


def spiceinit(folder, kit_name="ihp-sg13g2"):
    osdi = sorted((kit_module.load(kit_name).root / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled device models (osdi)")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# lines of an ngspice log that make a run worthless
_FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|undefined parameter|could not find a valid modelname")


def run(folder, title, body, corner, timeout_s=1800):
    """Write and run one deck in folder; returns the log. Any error in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(f"* {title} at {corner.name}\n{header(corner)}{body}\n.end\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran out of its {timeout_s} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or _FAILED.search(log):
        found = _FAILED.search(log)
        raise SimulationError(f"{deck}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see run.log")
    return log


def inline_includes(text, replace):
    """The deck with each .include whose path replace() knows swapped for the text it gives."""
    def swap(match):
        given = replace(match[1])
        return match[0] if given is None else given
    return re.sub(r"(?im)^\.include\s+['\"]?(\S+?)['\"]?\s*$", swap, text)


DECK = ROOT / "benches/adl_chain.sp"


def chain_deck(chain, deck=DECK):
    """The chain bench's deck, less its title and .end, with the stimulus of this chain in place of
    the generated include."""
    text = Path(deck).read_text().split("\n", 1)[1]
    text = inline_includes(text, lambda path: chain.stimulus() if path.endswith("_stimulus.inc") else None)
    return re.sub(r"(?im)^\.end\s*$", "", text)


def flat_probes(body):
    """A deck body whose wrdata line names each probed node as a flat extracted netlist does."""
    from .chain import flat_name
    wrdata = next(line for line in body.splitlines() if line.startswith("wrdata "))
    names = " ".join(f"v({flat_name(word[2:-1])})" if word.startswith("v(") else word for word in wrdata.split())
    return body.replace(wrdata, names)


def run_chain(folder, cells, chain, corner, extra="", deck=DECK, flat=False):
    """One run of the chain bench on the given subcircuits; returns (figures, log), with the stage's
    energy (benches/stageenergy.py) where the chain writes its sources' currents. With flat, the
    probes are written by the names that a flat extracted netlist gives them (chain.flat_name)."""
    from . import stageenergy
    from .chain import measure, read_columns
    body = flat_probes(chain_deck(chain, deck)) if flat else chain_deck(chain, deck)
    log = run(folder, "chain", cells + body + extra, corner)
    times, values = read_columns(Path(folder) / "chain.dat", chain)
    figures = measure(chain, {node: (times, values[f"v({node})"]) for node in chain.nodes()}, corner.vdd)
    if chain.currents:
        figures |= stageenergy.measure(chain, (times, values), corner.vdd)
    return figures, log
