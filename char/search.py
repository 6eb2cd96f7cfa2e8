import numpy as np

from .spice import CharError

# points simulated in each round: the first spans the whole bracket, the others its narrowed part
ROUNDS = (9, 4, 4, 4)


class Search:
    """The least x at which a disturbance falls to a limit, where it falls as x grows, found in a
    fixed number of rounds. The caller simulates asked() and hands the results to take(). A low end
    that passes already raises, unless floor says that low is the least x that the quantity can
    take at all: then that low end is the answer, and floored is True so that the caller reports
    it as such and not as a crossing found."""

    def __init__(self, low, high, limit, rounds=ROUNDS, floor=False):
        if not low < high:
            raise CharError(f"a search needs low under high, not {low:.4g} and {high:.4g}")
        self.limit, self.rounds = limit, list(rounds)
        self.points = list(np.linspace(low, high, self.rounds.pop(0)))
        self.bracket, self.floor, self.least = None, floor, None

    @property
    def floored(self):
        """Whether the answer is the low end, which passed already."""
        return self.least is not None

    def asked(self):
        return list(self.points)

    def take(self, errors):
        if len(errors) != len(self.points) or any(error is None or not np.isfinite(error) for error in errors):
            raise CharError(f"a search round needs {len(self.points)} finite results, not {errors}")
        known = sorted(zip(self.points, errors))
        if self.bracket is None:
            if known[0][1] <= self.limit and self.floor:
                self.least, self.points = known[0][0], []
                return
            if known[0][1] <= self.limit:
                raise CharError(f"the search's low end {known[0][0]:.4g} already passes ({known[0][1]:.3g}); it cannot bracket")
            if known[-1][1] > self.limit:
                raise CharError(f"the search's high end {known[-1][0]:.4g} still fails ({known[-1][1]:.3g}); it cannot bracket")
        else:
            known = sorted([*self.bracket, *known])
        last = max(at for at, (_, error) in enumerate(known) if error > self.limit)
        self.bracket = (known[last], known[last + 1])
        (low, _), (high, _) = self.bracket
        self.points = list(np.linspace(low, high, self.rounds.pop(0) + 2)[1:-1]) if self.rounds else []

    @property
    def done(self):
        return not self.points

    def result(self):
        """The crossing of the limit, interpolated between the last failing and the first passing
        point, or the low end when it passed already and floor allows that (floored)."""
        if self.least is not None:
            return self.least
        if not self.done or self.bracket is None:
            raise CharError("the search has not run all its rounds")
        (low, above), (high, below) = self.bracket
        return low + (high - low) * (above - self.limit) / (above - below)
