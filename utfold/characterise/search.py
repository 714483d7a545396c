# Failure-point search
import math
from dataclasses import dataclass

from ..netlist import UtfoldError


# samples a search may take, and where it stops: 1% of the value or 2 ps, whichever is larger
SEARCH_SAMPLES = 20
RESOLUTION = 2e-12
RESOLUTION_SHARE = 0.01


@dataclass(frozen=True)
class Sample:
    at: float
    passed: bool
    margin: float | None
    tail: bool = False


def interpolate(passing, failing, passing_margin=None, failing_margin=None):
    """The zero of the margin between a passing and a failing sample, or their midpoint."""
    high = passing.margin if passing_margin is None else passing_margin
    low = failing.margin if failing_margin is None else failing_margin
    if high is None or low is None or high <= low:
        return (passing.at + failing.at) / 2
    share = high / (high - low)
    return passing.at + share * (failing.at - passing.at)


def resolved(passing, failing, resolution=RESOLUTION, share=RESOLUTION_SHARE):
    """True once a pair is within a share of the larger end, or within resolution if that is more."""
    return abs(passing.at - failing.at) <= max(share * max(abs(passing.at), abs(failing.at)),
                                               resolution)


def boundary(sample, start, step, lower=-math.inf, upper=math.inf, limit=SEARCH_SAMPLES,
             resolution=RESOLUTION, share=RESOLUTION_SHARE, trace=None, first=None,
             straighten=None):
    """The failure point of a quantity that passes above it, and the samples taken.

    The search steps from start by a doubling step until one sample passes and one fails, then
    narrows that pair, by the Illinois form of false position where both samples have a margin
    and by halving where one has none, and interpolates the closest pair. straighten maps a
    margin to a value closer to linear in the offset, or to None where it can't, and false
    position works on that value. A first sample already taken at start counts towards the
    limit.
    """
    straighten = straighten or (lambda margin: margin)
    taken = [first] if first else []

    def take(at):
        if len(taken) == limit:
            raise UtfoldError(f"no pass and fail within {limit} samples from {start * 1e12:.1f} ps")
        result = sample(at)
        taken.append(result)
        if trace:
            trace(result)
        return result

    first = first or take(start)
    passing, failing = (first, None) if first.passed else (None, first)

    # widen until the pair brackets the failure point, within the limits of the quantity
    while passing is None or failing is None:
        at = passing.at - step if failing is None else failing.at + step
        at = min(max(at, lower), upper)
        if at in (first.at, taken[-1].at):
            edge = "passes" if failing is None else "fails"
            raise UtfoldError(f"{edge} at {at * 1e12:.1f} ps, the end of the range "
                              f"{lower * 1e12:.1f} to {upper * 1e12:.1f} ps")
        step *= 2
        result = take(at)
        if result.passed:
            passing = result
        else:
            failing = result

    # narrow; an end kept twice has its margin halved so that false position keeps moving
    scale = {True: 1.0, False: 1.0}
    last = None
    while not resolved(passing, failing, resolution, share) and len(taken) < limit:
        width = passing.at - failing.at
        high, low = (None if end.margin is None else straighten(end.margin)
                     for end in (passing, failing))
        high = None if high is None else high * scale[True]
        low = None if low is None else low * scale[False]

        # an estimate close to one end is stepped just past the stop from it, which closes the
        # pair if the estimate holds; a margin that jumps across the point says nothing about
        # where, so such pairs are halved
        near = max(share * max(abs(passing.at), abs(failing.at)), resolution) * 0.9
        if high is None or low is None:
            at = (passing.at + failing.at) / 2
        elif high <= 0:
            at = passing.at - near
        elif not 0.02 <= -low / high <= 50:
            at = (passing.at + failing.at) / 2
        else:
            at = interpolate(passing, failing, high, low)
            if at - failing.at < near:
                at = failing.at + near
            elif passing.at - at < near:
                at = passing.at - near
        at = min(max(at, failing.at + width / 10), passing.at - width / 10)
        result = take(at)
        if result.passed:
            passing = result
        else:
            failing = result
        scale[result.passed] = 1.0
        if last == result.passed:
            scale[not result.passed] /= 2
        last = result.passed
    if not resolved(passing, failing, resolution, share):
        raise UtfoldError(f"the failure point is still between {failing.at * 1e12:.1f} and "
                          f"{passing.at * 1e12:.1f} ps after {limit} samples")
    return interpolate(passing, failing), taken


def closest_pass(taken):
    return min((sample for sample in taken if sample.passed), key=lambda sample: sample.at)


def tail_search(sample, start, step, lower=-math.inf, upper=math.inf, limit=SEARCH_SAMPLES,
                trace=None, tailed=False, straighten=None):
    """The failure point from short samples, confirmed by one sample that runs the tail.

    sample(at, tail) judges a short transient, or with tail the whole phase after it. The tail
    runs at the closest passing sample. The tail can only turn a pass into a fail, so if it fails
    there the search goes on from that point with the tail on every sample. A search that is
    already tailed runs the tail on every sample from the start.
    """
    def tail(at):
        return sample(at, True)

    if tailed:
        point, taken = boundary(tail, start, step, lower, upper, limit, trace=trace,
                                straighten=straighten)
        return point, len(taken), True
    point, taken = boundary(lambda at: sample(at, False), start, step, lower, upper, limit,
                            trace=trace, straighten=straighten)
    check = tail(closest_pass(taken).at)
    if trace:
        trace(check)
    if check.passed:
        return point, len(taken) + 1, False
    point, more = boundary(tail, check.at, step, lower, upper, limit, trace=trace, first=check,
                           straighten=straighten)
    return point, len(taken) + len(more), True
