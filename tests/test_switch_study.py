import math

import pytest

from study import driver_switches as study


def exponential(tau_ps, step=0.3, end_ps=40000, points=20001):
    """A step that settles as step (1 - exp(-t / tau)) after the middle of the gate edge."""
    start = study.EDGE_PS * 0.5
    times = [index * end_ps / (points - 1) for index in range(points)]
    volts = [step * (1 - math.exp(-max(0.0, time - start) / tau_ps)) for time in times]
    return [time * 1e-12 for time in times], volts


def test_settling_time_of_an_exponential_by_hand():
    # 0.3 V settling with 200 ps to within 10 mV takes 200 ln(30) = 680.2 ps
    times, volts = exponential(200.0)
    assert study.settling_ps(times, volts, 0.010) == pytest.approx(200 * math.log(30), rel=1e-3)


@pytest.mark.parametrize("taus", [(200.0, 300.0), (300.0, 200.0)])
def test_the_slower_node_sets_the_time_in_either_order(taus):
    found = [study.settling_ps(*exponential(tau), 0.010) for tau in taus]
    assert max(found) == pytest.approx(300 * math.log(30), rel=1e-3)


def test_a_node_still_moving_at_the_end_fails():
    # with a 4 ns time constant the node is 0.3 exp(-9) = 37 uV short at 36 ns, and 0.3 exp(-10)
    # at 40 ns: a drift of 24 uV passes, one of a slower node past 0.3 mV fails
    times, volts = exponential(4000.0)
    study.settling_ps(times, volts, 0.010)
    times, volts = exponential(8000.0)
    with pytest.raises(study.MeasureError, match="still moving"):
        study.settling_ps(times, volts, 0.010)


def test_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(study.MeasureError, match="not written"):
        study.read_columns(tmp_path / "step.dat")
    (tmp_path / "step.dat").write_text("time v(a)\n")
    with pytest.raises(study.MeasureError, match="empty"):
        study.read_columns(tmp_path / "step.dat")
