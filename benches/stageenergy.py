"""The stage's energy on the chain bench: what the four phase sources and VDD give the chain's
stages a period, over the stages, at all ones and on the chain's pattern (ADL stage on the
staircase, section The energy study).

The chain runs as its bench does, with the sources' currents written beside the voltages
(Chain(currents=True)). The periods over which the energy is read come from the chain itself:

    all ones    the settled periods before the single 0 enters: from period 2, the phases having
                started at 0 V, to the one in which the first stage evaluates the 0
    pattern     the periods in which every stage evaluates an item of the pattern and evaluated one
                the period before: from the one in which the last stage evaluates the item after
                the single 0 to the one in which the first stage evaluates the last item

Figures, each a mean over its periods:

    ones_fj_per_stage, pattern_fj_per_stage
                      all that the four phase sources and VDD give, over the stages
    ones_vdd_fj_per_stage, pattern_vdd_fj_per_stage
                      VDD's share of it: the P stages' output load and the wells
    ones_activity, pattern_activity
                      each stage's output crossings of vdd / 2 over two, per stage and period: 1 when
                      every stage evaluates every period
    ones_periods, pattern_periods
                      how many periods each figure is the mean of

The input source, which stands for the logic before the chain, is left out. Every figure is
checked against a hand calculation on a linear load (capacitor_by_hand, tests/test_stageenergy.py).
"""

import math

from . import waves
from .chain import ChainError
from adlgen.schedule import PHASES, SLOTS

# the first settled period: the phases start at 0 V, as in the register bench
SETTLED_FROM = 2


def ones_periods(chain):
    zero = chain.evaluation_slot(0, chain.zero_item) // SLOTS
    periods = list(range(SETTLED_FROM, zero))
    if not periods:
        raise ChainError(f"no settled all-ones period lies before the single 0 enters at period {zero}")
    return periods


def pattern_periods(chain):
    if not chain.pattern:
        raise ChainError("the chain has no pattern, so no pattern period")
    first = chain.evaluation_slot(chain.stages - 1, chain.zero_item + 1) // SLOTS
    last = chain.evaluation_slot(0, chain.last_data_item()) // SLOTS
    periods = list(range(first, last + 1))
    if not periods:
        raise ChainError("the pattern is too short for every stage to evaluate it in one period")
    return periods


def window(chain, periods):
    period = chain.schedule.period_ns
    start, end = periods[0] * period, (periods[-1] + 1) * period
    if end > chain.stop_ns() * (1 + 1e-9):
        raise ChainError(f"the periods end at {end:g} ns, after the run's end at {chain.stop_ns():g} ns")
    return start, end


def source_energy(chain, data, vdd, periods):
    """(phases, vdd) in fJ a stage a period over the given periods."""
    times, values = data
    start, end = window(chain, periods)
    scale = 1 / (chain.stages * len(periods))
    phases = sum(waves.delivered_fj(times, values[f"v({phase.lower()})"], values[f"i(v{phase.lower()})"], start, end,
                                    ChainError) for phase in PHASES)
    supply = waves.delivered_fj(times, vdd, values[chain.supply_column()], start, end, ChainError)
    return phases * scale, supply * scale


def crossings(times, volts, level, start_ns, end_ns):
    """(rising, falling): how often a wave crosses a level inside a window, each crossing placed at
    its time interpolated between the two points around it."""
    rising = falling = 0
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if t1 < start_ns or t0 >= end_ns or (v0 < level) == (v1 < level):
            continue
        when = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        if start_ns <= when < end_ns:
            rising += v1 >= level
            falling += v1 < level
    return rising, falling


def activity(chain, data, vdd, periods, error=ChainError):
    """(activity, transitions, missed): the outputs' crossings of vdd / 2 over two per stage and
    period, the crossings counted, and the (stage, period) pairs in which a stage did not cross
    both ways. A stage's window runs from its sampling time in the period before to its sampling
    time in the given one, where its output is settled, because an early stage evaluates across
    the period's start."""
    times, values = data
    period = chain.schedule.period_ns
    transitions, missed, pairs = 0, 0, 0
    for stage, probe in enumerate(chain.probes):
        offset = chain.sample_ns(stage, 0) % period
        for one in periods:
            start, end = (one - 1) * period + offset, one * period + offset
            if end > times[-1]:
                raise error(f"stage {stage + 1}'s window ends at {end:g} ns, after the waveforms")
            rising, falling = crossings(times, values[f"v({probe})"], vdd / 2, start, end)
            missed += 0 if rising and falling else 1
            transitions += rising + falling
            pairs += 1
    return transitions / (2 * pairs), transitions, missed


def measure(chain, data, vdd):
    """The energy figures of one chain run from its waveforms (times, {column: values})."""
    times, values = data
    missing = [column for column in chain.columns() if column not in values]
    if missing:
        raise ChainError(f"the waveforms have no {', '.join(missing[:3])}; the chain ran without its currents")
    figures = {}
    for name, periods in (("ones", ones_periods(chain)), ("pattern", pattern_periods(chain))):
        phases, supply = source_energy(chain, data, vdd, periods)
        whole = phases + supply
        if not math.isfinite(whole) or whole <= 0:
            raise ChainError(f"the sources give {whole:g} fJ a stage over the {name} periods, not a positive energy")
        share, _, _ = activity(chain, data, vdd, periods)
        figures |= {f"{name}_fj_per_stage": whole, f"{name}_vdd_fj_per_stage": supply,
                    f"{name}_activity": share, f"{name}_periods": len(periods)}
    return figures


# the hand calculation on a linear load

def ramp_loss(c_ff, step_v, tau_ns, edge_ns):
    """fJ lost in the resistor when a linear ramp of step_v over edge_ns drives a series R C of time
    constant tau_ns, the capacitor settling fully after it: C dV^2 (tau/T) (1 - (tau/T)(1 - e^(-T/tau)))."""
    ratio = tau_ns / edge_ns
    return c_ff * step_v ** 2 * ratio * (1 - ratio * (1 - math.exp(-1 / ratio)))


def capacitor_by_hand(schedule, c_ff, r_kohm, vdd):
    """fJ a period that one phase source gives a series resistor and linear capacitor: the loss of
    each of its eight quarter-vdd steps (kohm times fF is ps)."""
    return SLOTS * ramp_loss(c_ff, vdd / 4, r_kohm * c_ff * 1e-3, schedule.edge_ns)


def capacitor_deck(chain, c_ff, r_kohm):
    """The chain's stimulus with a series resistor and capacitor in place of each stage, from the
    stage's phase to its probe node, and the input's node loaded by nothing but a resistor."""
    lines = [chain.stimulus(), "vvdd vdd 0 {vdd}", "rdin din 0 1meg"]
    for stage, probe in enumerate(chain.probes):
        phase = chain.phase(stage).lower()
        lines += [f"r{stage + 1} {phase} {probe} {r_kohm:g}k", f"c{stage + 1} {probe} 0 {c_ff:g}f"]
    return "\n".join(lines) + "\n"
