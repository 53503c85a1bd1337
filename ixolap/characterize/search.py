# Bracketed search

STEPS = 6
COMB = 3


class BracketError(RuntimeError):
    pass


class Search:
    """Bisection between a failing and a passing offset, a fixed number of steps after a comb sets the bracket.

    The result is the passing end, so that the stated figure is one at which the cell was seen to work.
    """

    def __init__(self, name, failing, passing, steps=STEPS, comb=COMB):
        if failing == passing:
            raise BracketError(f"{name}: the bracket has no width")
        if comb < 2:
            raise BracketError(f"{name}: a comb needs both ends of the bracket")
        self.name, self.failing, self.passing = name, float(failing), float(passing)
        self.steps, self.comb_size, self.taken = steps, comb, 0
        self.combed = False

    def comb(self):
        span = self.passing - self.failing
        return [self.failing + span * k / (self.comb_size - 1) for k in range(self.comb_size)]

    def set_bracket(self, offsets, passed):
        """Take the comb's results: both ends must differ, and the bracket closes on the passing region's edge."""
        if len(offsets) != len(passed) or len(offsets) != self.comb_size:
            raise BracketError(f"{self.name}: the comb has {len(passed)} results for {self.comb_size} offsets")
        if not passed[-1]:
            raise BracketError(f"{self.name}: the passing end {self.passing * 1e12:.1f} ps fails; the cell does not work there, or the bracket is too narrow")
        if passed[0]:
            raise BracketError(f"{self.name}: the failing end {self.failing * 1e12:.1f} ps passes; the bracket is too narrow")

        # walk in from the passing end to the first failure
        edge = len(passed) - 1
        while passed[edge - 1]:
            edge -= 1
        self.failing, self.passing = offsets[edge - 1], offsets[edge]
        self.combed = True

    @property
    def done(self):
        return self.taken >= self.steps

    def probe(self):
        if not self.combed:
            raise BracketError(f"{self.name}: bisection asked for before the comb")
        if self.done:
            raise BracketError(f"{self.name}: all {self.steps} steps are taken")
        return (self.failing + self.passing) / 2

    def record(self, passed):
        middle = self.probe()
        if passed:
            self.passing = middle
        else:
            self.failing = middle
        self.taken += 1

    @property
    def result(self):
        if not self.done:
            raise BracketError(f"{self.name}: result asked for after {self.taken} of {self.steps} steps")
        return self.passing

    @property
    def resolution(self):
        return abs(self.passing - self.failing)


def run(searches, evaluate):
    """Run searches in lockstep: evaluate takes [(search, offset)] and returns a pass flag for each."""
    combs = [(search, offset) for search in searches for offset in search.comb()]
    flags = checked(evaluate(combs), combs)
    for search in searches:
        results = [flag for (owner, _), flag in zip(combs, flags) if owner is search]
        search.set_bracket(search.comb(), results)
    for _ in range(max((search.steps for search in searches), default=0)):
        pending = [search for search in searches if not search.done]
        if not pending:
            break
        probes = [(search, search.probe()) for search in pending]
        for search, flag in zip(pending, checked(evaluate(probes), probes)):
            search.record(flag)
    return [search.result for search in searches]


def checked(flags, asked):
    flags = list(flags)
    if len(flags) != len(asked):
        raise BracketError(f"{len(flags)} results came back for {len(asked)} offsets")
    return flags


def worst(values):
    """The largest of several figures for one entry; a constraint that serves each of them."""
    values = list(values)
    if not values:
        raise BracketError("no figure to choose from")
    return max(values)
