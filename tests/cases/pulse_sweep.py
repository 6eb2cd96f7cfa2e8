"""Runs c2mos_pulse_sweep.sp, a plain ngspice deck apart from char's search, on a c2mos_latp
netlist, and prints for each spacing w of the CLK pulse's 50% points (its width from half a ramp
up; ns) the pulse's peak, Q_N's last level written high and low and whether both are written, then
the bracket that the list gives the least width that writes, which holds char's min_pulse_width
at 2.5074 ns, and the least spacing that writes, whose pulse may not reach 50%.

    python3 tests/cases/pulse_sweep.py build/extracted/c2mos_latp.spice
"""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from benches import sim  # noqa: E402
from char.cells import CORNERS  # noqa: E402

SLEW = 2.5074
RAMP = SLEW / 0.6
# spacings of the 50% points in ns: under RAMP / 2 the pulse has no 50% width, from there up it does
WIDTHS = (1.0, 1.2, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.05, 2.08, 2.0905, 2.1, 2.2, 2.5, 3.0, 3.5, 4.18)


def sweep(netlist, folder, corner="tt", widths=WIDTHS):
    """{width ns: {written high: Q_N's last volts}}."""
    given = CORNERS[corner][0]
    body = (HERE / "c2mos_pulse_sweep.sp").read_text().replace("NETLIST", str(Path(netlist).resolve()))
    body = body.replace("WIDTHS", " ".join(f"{width:g}n" for width in widths))
    log = sim.run(folder, "c2mos_latp pulse sweep", body, given)
    found = {}
    for width, level, volts in re.findall(r"(?m)^pulse\s+(\S+)n\s+([01])\s+(\S+)", log):
        found.setdefault(float(width), {})[level == "1"] = float(volts)
    if sorted(found) != sorted(widths) or any(len(levels) != 2 for levels in found.values()):
        raise sim.SimulationError(f"{folder}: the sweep printed {found}, not both levels at {list(widths)}")
    return found


def writes(levels, vdd):
    """Whether Q_N ends within 10% of vdd of the written rail, high and low."""
    return all(abs(volts - vdd * high) <= 0.1 * vdd for high, volts in levels.items())


def bracket(found, vdd):
    """(low, high) in ns of the least pulse width that writes both levels, as far as the list tells:
    high is the least listed width from which every listed width writes, low the greatest listed
    width under it that has a 50% width and fails, or half the ramp, under which no pulse has one."""
    defined = [width for width in found if width >= RAMP / 2]
    failing = [width for width in defined if not writes(found[width], vdd)]
    high = min((width for width in defined if all(other < width for other in failing)), default=None)
    return None if high is None else (max(failing, default=RAMP / 2), high)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/pulse_sweep")
    arguments = parser.parse_args()
    vdd = CORNERS[arguments.corner][0].vdd
    found = sweep(arguments.netlist, arguments.out, arguments.corner)
    print("w_ns peak_share q_n_high_v q_n_low_v writes")
    for width, levels in sorted(found.items()):
        print(f"{width:6g} {min(width, RAMP) / RAMP:10.3f} {levels[True]:10.4f} {levels[False]:9.4f} {writes(levels, vdd)}")
    found_bracket = bracket(found, vdd)
    if found_bracket is None:
        print("the greatest listed width fails")
    else:
        print(f"least width that writes both levels: {found_bracket[0]:.4f} to {found_bracket[1]:.4f} ns "
              f"(no pulse under {RAMP / 2:.4f} ns has a 50% width)")
    failing = [width for width, levels in found.items() if not writes(levels, vdd)]
    print(f"least spacing of the ramps' 50% points that writes: {max(failing):g} to "
          f"{min(width for width in found if width > max(failing)):g} ns" if failing else "every listed spacing writes")


if __name__ == "__main__":
    main()
