from dataclasses import dataclass, field

PHASES = ("PH1", "PH2", "PH3", "PH4")
SLOTS = 8

# quarter-Vdd level of a phase, counted in slots from its own bottom slot
STAIRCASE = (0, 1, 2, 3, 4, 3, 2, 1)

# each stage's phase leads the previous stage's phase by two slots (DR1), so the
# peaks come in the order PH1, PH4, PH3, PH2
BOTTOM_SLOT = {"PH1": 0, "PH2": 6, "PH3": 4, "PH4": 2}

# the usual numbering, each phase two slots after the previous one; it loses the zero (DR1)
# and is kept only as a negative case of the chain bench
REVERSED_BOTTOM_SLOT = {"PH1": 0, "PH2": 2, "PH3": 4, "PH4": 6}

SHAPES = ("staircase", "trapezoid")

# slot lengths of the design: slots 0 and 4, where the N phases (PH1, PH3) sit at their tops and
# precharge, are twice as long as the others; chosen by the stage design study (ADL stage on the staircase, section The study)
DESIGN_SLOT_SHARES = (2, 1, 1, 1, 2, 1, 1, 1)

# a bit slice is N P N P on PH1 PH2 PH3 PH4
STAGE_KINDS = ("n", "p", "n", "p")

# the chain benches' pseudo-random data: the maximal-length sequence of x^5 + x^3 + 1 (period 31),
# a(n + 5) = a(n + 3) xor a(n), started from the state 11111 and cut after its run of four 0s and
# the 1 that follows it; the 19 bits hold the sequence's longest runs, five 1s and four 0s
PATTERN_DEGREE = 5
PATTERN_TAPS = (0, 3)
PATTERN_SEED = 0b11111
PATTERN_LENGTH = 19


@dataclass
class Schedule:
    vdd: float = 1.2
    period_ns: float = 20.0
    slot_shares: tuple = DESIGN_SLOT_SHARES
    edge_ns: float = 0.2
    bottom_slot: dict = field(default_factory=lambda: dict(BOTTOM_SLOT))
    # the trapezoid, flat for a quarter period at each rail, is a reference clock only (DR2)
    shape: str = "staircase"

    def __post_init__(self):
        if sorted(self.bottom_slot) != sorted(PHASES) or sorted(self.bottom_slot.values()) != [0, 2, 4, 6]:
            raise ValueError(f"bottom_slot: each of {', '.join(PHASES)} needs its own even slot, got {self.bottom_slot}")
        if self.shape not in SHAPES:
            raise ValueError(f"shape: one of {', '.join(SHAPES)}, got {self.shape!r}")
        if len(self.slot_shares) != SLOTS:
            raise ValueError(f"slot_shares: {SLOTS} slot lengths expected, got {len(self.slot_shares)}")
        if any(share <= 0 for share in self.slot_shares):
            raise ValueError("slot_shares: every slot must be longer than zero")
        if self.period_ns <= 0:
            raise ValueError("period_ns: must be above zero")
        shortest = min(self.slot_lengths_ns())
        if not 0 < self.edge_ns < shortest:
            raise ValueError(f"edge_ns: {self.edge_ns} must lie between 0 and the shortest slot, {shortest:g} ns")

    def slot_lengths_ns(self):
        total = sum(self.slot_shares)
        return [self.period_ns * share / total for share in self.slot_shares]

    def slot_starts_ns(self, periods=1):
        starts = []
        time = 0.0
        lengths = self.slot_lengths_ns()
        for _ in range(periods):
            for length in lengths:
                starts.append(time)
                time += length
        return starts

    def quarter(self, phase, slot):
        """Level of a phase in slot number slot, in quarters of vdd."""
        return STAIRCASE[(slot - self.bottom_slot[phase]) % SLOTS]

    def level(self, phase, slot):
        return self.vdd * self.quarter(phase, slot) / 4

    def pwl(self, phase, periods):
        """Piecewise-linear points (ns, V) of a phase; each step starts at its slot boundary."""
        if self.shape == "trapezoid":
            return self._trapezoid(phase, periods)
        starts = self.slot_starts_ns(periods)
        points = [(0.0, self.level(phase, 0))]
        for slot in range(1, len(starts)):
            before = self.level(phase, slot - 1)
            after = self.level(phase, slot)
            points.append((starts[slot], before))
            points.append((starts[slot] + self.edge_ns, after))
        return points

    def _trapezoid(self, phase, periods):
        """Flat at 0 and at vdd for two slots each, centred on the staircase's bottom and top slots,
        with linear ramps of two slots between them."""
        bottom = self.bottom_slot[phase]
        # corners in slots, relative to the bottom slot's start, with their level in quarters
        corners = [(-0.5, 0), (1.5, 0), (3.5, 4), (5.5, 4), (7.5, 0)]
        points = []
        for period in range(-1, periods + 1):
            for offset, quarter in corners:
                points.append((self.time_at_slot(period * SLOTS + bottom + offset), self.vdd * quarter / 4))
        end = self.period_ns * periods
        kept = []
        for time, level in points:
            if 0 <= time <= end and not (kept and abs(kept[-1][0] - time) < 1e-9):
                kept.append((time, level))
        inside = [level_at(points, 0.0)] if kept[0][0] > 0 else []
        return [(0.0, inside[0])] * bool(inside) + kept

    def time_at_slot(self, slot):
        """Time of a point given in slots (fractions allowed), on this schedule's slot lengths."""
        whole = int(slot // 1)
        lengths = self.slot_lengths_ns()
        period, index = divmod(whole, SLOTS)
        time = period * self.period_ns + sum(lengths[:index])
        return time + (slot - whole) * lengths[index]

    def stage_phase(self, stage):
        return stage_phase(stage)

    def evaluate_slot(self, kind, phase):
        """Slot in which a stage sits at its evaluating rail: the bottom for N, the top for P."""
        target = 0 if kind == "n" else 4
        for slot in range(SLOTS):
            if self.quarter(phase, slot) == target:
                return slot
        raise ValueError(f"no slot of {phase} reaches quarter {target}")

    def sample_ns(self, kind, phase, period):
        """Sampling time of a stage: the end of its evaluating slot in the given period."""
        slot = self.evaluate_slot(kind, phase)
        starts = self.slot_starts_ns(period + 1)
        lengths = self.slot_lengths_ns()
        return starts[period * SLOTS + slot] + lengths[slot]


def from_saved(values):
    """A Schedule from its saved form, in which JSON gives the slot shares as a list."""
    return Schedule(**{**values, "slot_shares": tuple(values["slot_shares"])})


def stage_phase(stage):
    """Phase of stage number stage (0 first) in a chain of slices: the slice's stages take PH1 to
    PH4 in turn, and the bottom slots above make each lead the one before by two slots."""
    return PHASES[stage % len(PHASES)]


def level_at(points, time):
    """The level of piecewise-linear points at a time; after the last point it holds, as a PWL source does."""
    if time < points[0][0]:
        raise ValueError(f"{time} ns lies before the first point")
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def pattern(length=PATTERN_LENGTH, seed=PATTERN_SEED, degree=PATTERN_DEGREE, taps=PATTERN_TAPS):
    """The first length bits of a linear recurring sequence: bit n + degree is the exclusive or of
    the bits n + tap, and the seed's bits, least significant first, are bits 0 to degree - 1. With
    the taps of a primitive polynomial the sequence is of maximal length, 2^degree - 1."""
    if not 0 < seed < 1 << degree:
        raise ValueError(f"seed: a state of {degree} bits other than 0 is needed, got {seed}")
    if not taps or any(not 0 <= tap < degree for tap in taps) or 0 not in taps:
        raise ValueError(f"taps: each between 0 and {degree - 1}, with 0 among them, got {taps}")
    if length < 0:
        raise ValueError(f"length: at least 0, got {length}")
    bits = [(seed >> index) & 1 for index in range(degree)]
    while len(bits) < length:
        start = len(bits) - degree
        bits.append(sum(bits[start + tap] for tap in taps) % 2)
    return bits[:length]


def runs(bits):
    """The runs of a bit sequence, in order, as (value, length)."""
    found = []
    for bit in bits:
        if found and found[-1][0] == bit:
            found[-1] = (bit, found[-1][1] + 1)
        else:
            found.append((bit, 1))
    return found


def lone_stage_vectors(kind, data=(0, 1, 1, 0)):
    """Vectors for signoff's logic check of one stage: precharge with A set, then evaluate."""
    precharge, evaluate = ("1", "0") if kind == "n" else ("0", "1")
    vectors = []
    for value in data:
        vectors.append(f"PH={precharge} A={value}")
        vectors.append(f"PH={evaluate}")
    return vectors


def digital_phases(schedule=None):
    """Each phase as a logic value at the even slots of a period, where every phase sits at a rail
    or half way: 1 at its top, 0 at its bottom, and half way the value of the rail that it left.

    Read this way, a stage is precharging or evaluating from the slot in which its phase reaches a
    rail until the slot in which it reaches the other one, which is how signoff's logic check, whose
    vectors step every phase from rail to rail, sees the staircase.
    """
    schedule = schedule or Schedule()
    values = {}
    for phase in PHASES:
        row = []
        for slot in range(0, SLOTS, 2):
            back = slot
            while schedule.quarter(phase, back % SLOTS) not in (0, 4):
                back -= 1
            row.append(1 if schedule.quarter(phase, back % SLOTS) == 4 else 0)
        values[phase] = row
    return values


def register_vectors(data, judged_from, schedule=None):
    """Vectors for signoff's logic check of a chain of slices (a slice or an array): four a period,
    one at each even slot, with D carrying one data item a period while the phase before stage 1's
    sits at its top, as an evaluated P output would, and 0 otherwise. They are the same for any
    number of slices. Vectors before the period judged_from are marked '?' (not judged), while the
    chain fills."""
    phases = digital_phases(schedule)
    before = PHASES[(PHASES.index(stage_phase(0)) - 1) % len(PHASES)]
    vectors = []
    for period, value in enumerate(data):
        for index in range(SLOTS // 2):
            # the input's P stage evaluates at its top, two slots before stage 1's bottom; the item
            # that it carries at the end of a period belongs to the next period
            carried = data[period + 1] if index == SLOTS // 2 - 1 and period + 1 < len(data) else value
            d = carried if phases[before][index] else 0
            words = [f"{phase}={phases[phase][index]}" for phase in PHASES] + [f"D={d}"]
            mark = "? " if period < judged_from else ""
            vectors.append(mark + " ".join(words))
    return vectors


def slice_logic_vectors(bits):
    """The configured logic vectors of a slice or an array of bits slices: ones while the chain
    fills, then 0 1 1 0 0 1, then ones until the last of those has reached Q."""
    data = [1] * (bits + 1) + [0, 1, 1, 0, 0, 1] + [1] * bits
    return register_vectors(data, judged_from=bits + 1)


def meetings(schedule=None):
    """The steps at the boundary into each slot of a period: {slot: {quarter: phases}}, the level
    in quarters of vdd that each phase reaches there, with the phases that reach it. Two phases
    that reach the same level from opposite sides meet there through one switch; a phase that
    reaches a rail does so alone."""
    schedule = schedule or Schedule()
    steps = {}
    for slot in range(SLOTS):
        reached = {}
        for phase in PHASES:
            before = schedule.quarter(phase, (slot - 1) % SLOTS)
            after = schedule.quarter(phase, slot)
            if abs(after - before) != 1:
                raise ValueError(f"{phase} steps from {before} to {after} quarters into slot {slot}")
            reached.setdefault(after, []).append(phase)
        for quarter, phases in reached.items():
            alone = quarter in (0, 4)
            if len(phases) != (1 if alone else 2):
                raise ValueError(f"slot {slot}: {', '.join(phases)} reach {quarter} quarters together")
        steps[slot] = {quarter: tuple(phases) for quarter, phases in sorted(reached.items())}
    return steps
