import pytest

from adlgen.schedule import PHASES, SLOTS, STAGE_KINDS, Schedule, lone_stage_vectors, pattern, runs


def peak_slot(schedule, phase):
    return next(slot for slot in range(SLOTS) if schedule.quarter(phase, slot) == 4)


def test_peaks_come_in_the_order_ph1_ph4_ph3_ph2():
    schedule = Schedule()
    first = peak_slot(schedule, "PH1")
    order = sorted(PHASES, key=lambda phase: (peak_slot(schedule, phase) - first) % SLOTS)
    assert order == ["PH1", "PH4", "PH3", "PH2"]


def test_each_stage_phase_leads_the_previous_by_two_slots():
    schedule = Schedule()
    for stage in range(1, 8):
        previous = peak_slot(schedule, schedule.stage_phase(stage - 1))
        current = peak_slot(schedule, schedule.stage_phase(stage))
        assert (previous - current) % SLOTS == 2


def test_reversed_order_is_not_the_schedule():
    # DR1: the usual numbering, each phase two slots after the previous one, loses the zero
    schedule = Schedule()
    for stage in range(1, 4):
        previous = peak_slot(schedule, schedule.stage_phase(stage - 1))
        current = peak_slot(schedule, schedule.stage_phase(stage))
        assert (current - previous) % SLOTS != 2


def test_every_phase_steps_one_quarter_at_every_boundary_and_sits_at_each_rail_one_slot():
    schedule = Schedule()
    for phase in PHASES:
        levels = [schedule.quarter(phase, slot) for slot in range(SLOTS + 1)]
        assert all(abs(after - before) == 1 for before, after in zip(levels, levels[1:]))
        assert levels[:SLOTS].count(0) == 1 and levels[:SLOTS].count(4) == 1


def test_meeting_levels_are_the_driver_steps():
    # at each boundary opposing phases meet at Vdd/2 or both adjacent pairs meet at Vdd/4 and 3Vdd/4
    schedule = Schedule()
    for slot in range(SLOTS):
        now = {phase: schedule.quarter(phase, slot) for phase in PHASES}
        after = {phase: schedule.quarter(phase, slot + 1) for phase in PHASES}
        assert sorted(after.values()) in ([0, 2, 2, 4], [1, 1, 3, 3]), (slot, now, after)


def test_slice_kinds_alternate():
    assert STAGE_KINDS == ("n", "p", "n", "p")


def test_pwl_has_steps_at_slot_boundaries():
    schedule = Schedule(vdd=1.2, period_ns=8.0, edge_ns=0.1, slot_shares=(1,) * SLOTS)
    points = schedule.pwl("PH1", 1)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (1.0, 0.0)
    assert points[2] == (pytest.approx(1.1), pytest.approx(0.3))
    assert max(value for _, value in points) == pytest.approx(1.2)


def test_unequal_slots_are_kept():
    schedule = Schedule(period_ns=10.0, slot_shares=(2, 1, 1, 1, 2, 1, 1, 1))
    assert schedule.slot_lengths_ns() == pytest.approx([2, 1, 1, 1, 2, 1, 1, 1])
    assert schedule.slot_starts_ns()[5] == pytest.approx(7.0)


def test_sampling_time_is_the_end_of_the_evaluating_slot():
    schedule = Schedule(period_ns=8.0, slot_shares=(1,) * SLOTS)
    # PH1 is at 0 in slot 0 and at vdd in slot 4
    assert schedule.sample_ns("n", "PH1", 0) == pytest.approx(1.0)
    assert schedule.sample_ns("p", "PH1", 0) == pytest.approx(5.0)
    assert schedule.sample_ns("n", "PH1", 2) == pytest.approx(17.0)


@pytest.mark.parametrize("arguments, message", [
    ({"slot_shares": (1,) * 7}, "slot_shares: 8 slot lengths"),
    ({"slot_shares": (1, 1, 1, 0, 1, 1, 1, 1)}, "slot_shares: every slot"),
    ({"period_ns": 0.0}, "period_ns"),
    ({"period_ns": 8.0, "edge_ns": 1.0}, "edge_ns"),
    ({"edge_ns": 0.0}, "edge_ns"),
])
def test_bad_schedule_fails(arguments, message):
    with pytest.raises(ValueError, match=message):
        Schedule(**arguments)


def test_lone_stage_vectors_precharge_then_evaluate():
    assert lone_stage_vectors("n", (1, 0)) == ["PH=1 A=1", "PH=0", "PH=1 A=0", "PH=0"]
    assert lone_stage_vectors("p", (1,)) == ["PH=0 A=1", "PH=1"]


def test_level_between_points_and_after_the_last():
    from adlgen.schedule import level_at
    points = [(0.0, 0.0), (1.0, 0.3), (2.0, 0.3)]
    assert level_at(points, 0.5) == pytest.approx(0.15)
    assert level_at(points, 5.0) == pytest.approx(0.3)
    with pytest.raises(ValueError, match="before the first point"):
        level_at(points, -0.1)


def test_time_at_slot_follows_unequal_slots():
    schedule = Schedule(period_ns=10.0, slot_shares=(2, 1, 1, 1, 2, 1, 1, 1))
    assert schedule.time_at_slot(5) == pytest.approx(7.0)
    assert schedule.time_at_slot(8 + 4.5) == pytest.approx(10.0 + 5.0 + 1.0)
    assert schedule.time_at_slot(-3) == pytest.approx(-3.0)


# the chain benches' pseudo-random data

def test_the_pattern_sequence_has_period_31_and_the_runs_of_a_maximal_length_sequence():
    bits = pattern(93, seed=1)
    assert bits[:31] == bits[31:62] == bits[62:]
    assert all(bits[:period] != bits[period:2 * period] for period in range(1, 31))
    # one period, turned so that it starts at a change of value, counted by hand: sixteen 1s and
    # fifteen 0s, one run of five 1s, one of four 0s, one run of three of each, two runs of two of
    # each and four single bits of each
    start = next(index for index in range(1, 32) if bits[index] != bits[index - 1])
    counted = runs(bits[start:start + 31])
    assert sum(bits[:31]) == 16
    for value, lengths in ((1, {5: 1, 3: 1, 2: 2, 1: 4}), (0, {4: 1, 3: 1, 2: 2, 1: 4})):
        found = [length for bit, length in counted if bit == value]
        assert {length: found.count(length) for length in set(found)} == lengths


def test_the_benches_pattern_by_hand():
    # from the state 11111: a(n + 5) = a(n + 3) xor a(n) gives 0 0 1 1 0 1 0 0 1 0 0 0 0 1 after it
    assert "".join(map(str, pattern())) == "1111100110100100001"
    assert runs(pattern()) == [(1, 5), (0, 2), (1, 2), (0, 1), (1, 1), (0, 2), (1, 1), (0, 4), (1, 1)]


@pytest.mark.parametrize("arguments, message", [
    ({"seed": 0}, "seed"),
    ({"seed": 32}, "seed"),
    ({"seed": -1}, "seed"),
    ({"taps": (1, 3)}, "taps"),
    ({"taps": (0, 5)}, "taps"),
    ({"length": -1}, "length"),
])
def test_a_bad_pattern_is_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        pattern(**arguments)
