"""Skew search: CLK delays at which the latch's decision turns, and the trim code pick."""

from dataclasses import dataclass

import numpy as np

CODES = 16
MIDSCALE = 8


class SearchError(ValueError):
    pass


class ThresholdSearch:
    """Brackets the delay at which a monotonic decision turns.

    before is the decision for delays below the threshold (0 for a rising q,
    1 for a falling one). Each round offers a few probe delays inside the
    bracket. A bracket that turns out not to hold is widened outward. Decisions
    that contradict each other by no more than noise (the solver's own jitter
    near the threshold) collapse the bracket to its middle, and a larger
    contradiction is an error.
    """

    def __init__(self, before, low, high, resolution=1e-12, probes=3, noise=2e-12):
        if before not in (0, 1):
            raise SearchError("the decision before the threshold must be 0 or 1")
        if not high > low:
            raise SearchError("the search bracket is empty")
        if not resolution > 0 or probes < 1:
            raise SearchError("resolution must be positive and probes at least one")
        self.before = before
        self.low = low
        self.high = high
        self.low_known = False
        self.high_known = False
        self.span = high - low
        self.resolution = resolution
        self.probes = probes
        self.noise = noise

    @property
    def done(self):
        return self.low_known and self.high_known and self.high - self.low <= self.resolution

    @property
    def threshold(self):
        if not self.done:
            raise SearchError("the search has not converged")
        return 0.5 * (self.low + self.high)

    def next_delays(self):
        """Probes inside the bracket; an unconfirmed end is probed once the bracket is narrow."""
        if self.done:
            return []
        if self.high - self.low > self.resolution:
            step = (self.high - self.low) / (self.probes + 1)
            return [self.low + step * (k + 1) for k in range(self.probes)]
        ends = ((self.low, self.low_known), (self.high, self.high_known))
        return [delay for delay, known in ends if not known][:self.probes]

    def update(self, delays, decisions):
        if len(delays) != len(decisions):
            raise SearchError("one decision is needed for each delay")
        for decision in decisions:
            if decision not in (0, 1):
                raise SearchError(f"decision must be 0 or 1, got {decision!r}")
        for delay, decision in zip(delays, decisions):
            if decision == self.before:
                if not self.low_known or delay > self.low:
                    self.low, self.low_known = delay, True
            elif not self.high_known or delay < self.high:
                self.high, self.high_known = delay, True
        if self.low < self.high:
            return
        if self.low_known and self.high_known:
            if self.low - self.high > self.noise:
                raise SearchError(f"the decision turned back between {self.high * 1e12:.1f} ps "
                                  f"and {self.low * 1e12:.1f} ps: not monotonic")
            self.low = self.high = 0.5 * (self.low + self.high)
        elif self.high_known:
            # the threshold lies below the guessed bracket
            self.low = self.high - self.span
            self.span *= 2
        else:
            self.high = self.low + self.span
            self.span *= 2


def skew(tau_rise, tau_fall):
    """Extra high time seen by the latch: tau_f - tau_r."""
    return tau_fall - tau_rise


def direction(skews):
    skews = _checked(skews)
    if skews[-1] == skews[0]:
        raise SearchError("the end codes give equal skew, so the trim has no direction")
    return 1 if skews[-1] > skews[0] else -1


def pick_code(skews):
    """Binary search from midscale on the measured skews, then the neighbour.

    Four decisions find the largest code whose skew lies on code 0's side of
    zero (or at zero). The code above it is taken when its skew is smaller.
    """
    skews = _checked(skews)
    sign = direction(skews)
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if sign * skews[trial] <= 0:
            code = trial
    if code < CODES - 1 and abs(skews[code + 1]) < abs(skews[code]):
        code += 1
    return code


@dataclass
class TrimFigures:
    code: int
    residual: float
    untrimmed: float
    step: float
    range_margin: float


def trim_figures(skews):
    skews = _checked(skews)
    sign = direction(skews)
    code = pick_code(skews)
    steps = np.abs(np.diff(skews))
    margin = min(sign * skews[-1], -sign * skews[0])
    return TrimFigures(code, float(abs(skews[code])), float(skews[MIDSCALE]),
                       float(steps.max()), float(margin))


def _checked(skews):
    values = np.asarray(skews, dtype=float)
    if values.shape != (CODES,):
        raise SearchError(f"need a skew for each of the {CODES} codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SearchError("a skew is not a finite number")
    return values
