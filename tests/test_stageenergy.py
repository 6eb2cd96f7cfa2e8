import math

import pytest

from benches import sim
from benches.chain import Chain, ChainError, read_columns
from adlgen.schedule import PHASES, level_at
from benches.stageenergy import (activity, capacitor_by_hand, capacitor_deck, crossings, measure, ones_periods,
                                pattern_periods, ramp_loss, source_energy, window)


def synthetic(chain, phase_amps=(-1e-6, -2e-6, -3e-6, -4e-6), vdd_amps=-1e-6, volts=1.2, probes=None):
    """(times, {column: values}) on a 0.1 ns grid over the whole run: each phase held at volts with a
    constant current, VDD's current constant, and each output following its stage's phase unless
    probes gives it another wave (a function of the time)."""
    times = [step / 10 for step in range(int(round(chain.stop_ns() * 10)) + 1)]
    values = {"v(din)": [volts] * len(times)}
    for stage, probe in enumerate(chain.probes):
        wave = (probes or {}).get(stage) or phase_wave(chain, stage)
        values[f"v({probe})"] = [wave(time) for time in times]
    for phase, amps in zip(PHASES, phase_amps):
        values[f"v({phase.lower()})"] = [volts] * len(times)
        values[f"i(v{phase.lower()})"] = [amps] * len(times)
    values[chain.supply_column()] = [vdd_amps] * len(times)
    return times, values


def phase_wave(chain, stage):
    points = chain.schedule.pwl(chain.phase(stage), chain.items + 1)
    return lambda time: level_at(points, time)


def write_dat(path, chain, data):
    times, values = data
    columns = chain.columns()
    rows = ["time " + " ".join(columns)]
    rows += [f"{time * 1e-9:.6e} " + " ".join(f"{values[column][index]:.6e}" for column in columns)
             for index, time in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")
    return rows


# the energy integral against a hand figure, by simulation

def test_a_capacitor_load_takes_the_hand_figure(tmp_path):
    # at 0.1 ns the integral comes out 2.8% over the hand figure (1.3% at 0.05 ns, 0.3% at 0.02 ns,
    # 0.09% at 0.01 ns), the error of two points an edge, so the check runs at the chain's 0.02 ns
    chain = Chain(step_ns=0.02, currents=True)
    sim.run(tmp_path, "cap", capacitor_deck(chain, 10, 20), sim.CORNERS["tt"])
    data = read_columns(tmp_path / "chain.dat", chain)
    hand = capacitor_by_hand(chain.schedule, 10, 20, 1.2)
    for periods in (ones_periods(chain), pattern_periods(chain)):
        phases, supply = source_energy(chain, data, 1.2, periods)
        assert phases == pytest.approx(hand, rel=0.01)
        assert supply == pytest.approx(0, abs=1e-6)
    figures = measure(chain, data, 1.2)
    assert figures["ones_activity"] == 1 and figures["pattern_activity"] == 1
    assert figures["ones_fj_per_stage"] == pytest.approx(hand, rel=0.01)


# the hand calculation

def test_a_fast_load_loses_c_dv2_tau_over_t():
    assert ramp_loss(10, 0.3, 0.001, 1.0) == pytest.approx(10 * 0.09 * 0.001, rel=0.02)


def test_a_slow_load_loses_half_c_dv2():
    assert ramp_loss(10, 0.3, 1000.0, 1.0) == pytest.approx(10 * 0.09 / 2, rel=0.02)


def test_tau_equal_to_the_edge_loses_c_dv2_over_e():
    assert ramp_loss(10, 0.3, 0.2, 0.2) == pytest.approx(10 * 0.09 * math.exp(-1), rel=1e-3)
    assert ramp_loss(10, 0.3, 0.2, 0.2) == pytest.approx(0.3311, rel=1e-3)


def test_the_hand_figure_is_eight_quarter_steps():
    chain = Chain()
    assert capacitor_by_hand(chain.schedule, 10, 20, 1.2) == pytest.approx(8 * ramp_loss(10, 0.3, 0.2, 0.2))


# synthetic waveforms

@pytest.mark.parametrize("stages", [2, 8])
def test_constant_currents_give_their_energy_a_stage_a_period(stages):
    chain = Chain(stages=stages, step_ns=0.1, currents=True)
    # 1.2 V times 1 to 4 uA over 20 ns is 24 to 96 fJ a period, 240 fJ in all; VDD's 1 uA gives 24 fJ
    figures = measure(chain, synthetic(chain), 1.2)
    for name in ("ones", "pattern"):
        assert figures[f"{name}_fj_per_stage"] == pytest.approx((240 + 24) / stages)
        assert figures[f"{name}_vdd_fj_per_stage"] == pytest.approx(24 / stages)
    assert figures["ones_periods"] == 2 and figures["pattern_periods"] > 2


def test_a_current_in_one_period_is_shared_over_the_periods():
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    times, values = synthetic(chain, phase_amps=(0, 0, 0, 0), vdd_amps=0)
    # PH1 gives 1 uA from 40 to 60 ns, period 2, and falls to 0 over the next 0.1 ns: 20.05 ns in all
    values["i(vph1)"] = [-1e-6 if 40 <= time <= 60 else 0.0 for time in times]
    phases, supply = source_energy(chain, (times, values), 1.2, ones_periods(chain))
    # 1.2 uW over 20.05 ns is 24.06 fJ, over two stages and the two periods 2 and 3
    assert phases == pytest.approx(1.2 * 20.05 / (2 * 2))
    assert supply == 0


def test_a_source_taking_energy_gives_a_negative_whole():
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    data = synthetic(chain, phase_amps=(1e-6,) * 4, vdd_amps=1e-6)
    phases, supply = source_energy(chain, data, 1.2, ones_periods(chain))
    assert phases == pytest.approx(-4 * 24 / 2) and supply == pytest.approx(-24 / 2)
    with pytest.raises(ChainError, match="not a positive energy"):
        measure(chain, data, 1.2)


# activity

def test_every_stage_swinging_every_period_is_activity_one():
    chain = Chain(step_ns=0.1, currents=True)
    periods = pattern_periods(chain)
    assert activity(chain, synthetic(chain), 1.2, periods) == (1.0, 2 * 8 * len(periods), 0)


@pytest.mark.parametrize("start, end, level, transitions", [
    # no swing: held at the top over the whole window
    (48.0, 68.0, 1.2, 6),
    # half a swing: it falls, then stays low past the window's end and rises in the next one
    (57.0, 69.0, 0.0, 7),
])
def test_one_stage_missing_one_swing_is_one_miss(start, end, level, transitions):
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    # stage 2 (PH2) samples at 8 ns of a period, at its top, so its window in period 3 runs from
    # 48 to 68 ns; PH2 sits at the bottom from 56 to 58 ns
    assert chain.sample_ns(1, 0) % 20 == 8.0
    wave = phase_wave(chain, 1)
    held = {1: lambda time: level if start <= time <= end else wave(time)}
    share, counted, missed = activity(chain, synthetic(chain, probes=held), 1.2, ones_periods(chain))
    assert missed == 1 and counted == transitions and share == pytest.approx(transitions / 8)


@pytest.mark.parametrize("volts, found", [
    ([0.0, 1.2, 0.0, 1.2, 1.2], (2, 1)),
    ([1.2, 0.0, 1.2, 0.0, 0.0], (1, 2)),
])
def test_unequal_crossings_are_counted(volts, found):
    assert crossings([0.0, 1.0, 2.0, 3.0, 4.0], volts, 0.6, 0.0, 4.0) == found


def test_a_window_after_the_waveforms_fails():
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    times, values = synthetic(chain)
    cut = len(times) // 2
    with pytest.raises(ChainError, match="after the waveforms"):
        activity(chain, (times[:cut], {name: column[:cut] for name, column in values.items()}), 1.2,
                 pattern_periods(chain))


# periods

def test_a_zero_before_any_settled_period_fails():
    with pytest.raises(ChainError, match="no settled"):
        ones_periods(Chain(zero_item=2, warm_items=1))


def test_a_chain_without_a_pattern_has_no_pattern_period():
    with pytest.raises(ChainError, match="no pattern"):
        pattern_periods(Chain(pattern=[]))


def test_periods_past_the_run_fail():
    chain = Chain(stages=2)
    assert window(chain, [chain.items]) == (chain.items * 20, chain.stop_ns())
    with pytest.raises(ChainError, match="after the run's end"):
        window(chain, [chain.items + 1])


# missing or garbled input

def test_waveforms_without_currents_fail(tmp_path):
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    write_dat(tmp_path / "chain.dat", Chain(stages=2, step_ns=0.1), synthetic(chain))
    with pytest.raises(ChainError, match="header"):
        read_columns(tmp_path / "chain.dat", chain)


def test_a_truncated_file_fails(tmp_path):
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    path = tmp_path / "chain.dat"
    rows = write_dat(path, chain, synthetic(chain))
    path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    with pytest.raises(ChainError, match="outside the run"):
        measure(chain, read_columns(path, chain), 1.2)
    path.write_text("\n".join(rows[:100] + [rows[100][:20]]) + "\n")
    with pytest.raises(ChainError, match="columns"):
        read_columns(path, chain)


def test_a_file_with_a_non_number_fails(tmp_path):
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    path = tmp_path / "chain.dat"
    rows = write_dat(path, chain, synthetic(chain))
    words = rows[10].split()
    words[-1] = "x"
    path.write_text("\n".join(rows[:10] + [" ".join(words)] + rows[11:]) + "\n")
    with pytest.raises(ChainError, match="not a number"):
        read_columns(path, chain)


def test_a_written_file_reads_back(tmp_path):
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    assert chain.columns()[-5:] == ["i(vph1)", "i(vph2)", "i(vph3)", "i(vph4)", "i(vvdd)"]
    write_dat(tmp_path / "chain.dat", chain, synthetic(chain))
    figures = measure(chain, read_columns(tmp_path / "chain.dat", chain), 1.2)
    assert figures["pattern_fj_per_stage"] == pytest.approx((240 + 24) / 2, rel=1e-5)


def test_values_lacking_a_column_fail():
    chain = Chain(stages=2, step_ns=0.1, currents=True)
    times, values = synthetic(chain)
    del values["i(vvdd)"]
    with pytest.raises(ChainError, match="without its currents"):
        measure(chain, (times, values), 1.2)
