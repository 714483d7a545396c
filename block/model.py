# Galois LFSR model

from dataclasses import dataclass

MAX_DEGREE = 32


class LfsrError(ValueError):
    pass


def _multiply(left, right, modulus, degree):
    """left * right mod the polynomial, every polynomial held as an int with bit k for x^k."""
    product = 0
    while right:
        if right & 1:
            product ^= left
        right >>= 1
        left <<= 1
        if left >> degree & 1:
            left ^= modulus
    return product


def _power_of_x(exponent, modulus, degree):
    result, square = 1, (2 ^ modulus if degree == 1 else 2)
    while exponent:
        if exponent & 1:
            result = _multiply(result, square, modulus, degree)
        square = _multiply(square, square, modulus, degree)
        exponent >>= 1
    return result


def _prime_factors(number):
    factors, divisor = [], 2
    while divisor * divisor <= number:
        if number % divisor == 0:
            factors.append(divisor)
            while number % divisor == 0:
                number //= divisor
        divisor += 1
    if number > 1:
        factors.append(number)
    return factors


@dataclass(frozen=True)
class Galois:
    """P(x) = 1 + sum of x^tap + x^degree. Bit k of the state is flop k, and the output is the top bit."""

    degree: int
    taps: tuple
    seed: int

    def __post_init__(self):
        degree = self.degree
        if not isinstance(degree, int) or degree < 1:
            raise LfsrError(f"degree {degree}: a polynomial needs degree 1 or more")
        if degree > MAX_DEGREE:
            raise LfsrError(f"degree {degree} is over {MAX_DEGREE}, the largest whose "
                            f"primitivity is checked here")
        for tap in self.taps:
            if not 0 < tap < degree:
                raise LfsrError(f"tap x^{tap} is not between x^0 and x^{degree}: every tap "
                                f"must lie strictly inside the degree")
        if len(set(self.taps)) != len(self.taps):
            raise LfsrError(f"taps {list(self.taps)} name a tap twice")
        object.__setattr__(self, "taps", tuple(sorted(self.taps)))
        if not 0 < self.seed < 1 << degree:
            raise LfsrError(f"seed {self.seed:#x} must be a nonzero {degree}-bit value, "
                            f"because the all-zero state locks")
        if not self.primitive():
            raise LfsrError(f"P(x) = {self.polynomial()} is not primitive, so the register "
                            f"would not step through all {(1 << degree) - 1} nonzero states")

    @property
    def mask(self):
        return sum(1 << tap for tap in self.taps)

    @property
    def period(self):
        return (1 << self.degree) - 1

    def polynomial(self):
        terms = ["1"] + [f"x^{power}" if power > 1 else "x" for power in (*self.taps, self.degree)]
        return " + ".join(terms)

    def primitive(self):
        # x has order 2^n - 1 modulo P exactly when P is primitive
        modulus = self.mask | 1 | 1 << self.degree
        order = self.period
        if _power_of_x(order, modulus, self.degree) != 1:
            return False
        return all(_power_of_x(order // factor, modulus, self.degree) != 1
                   for factor in _prime_factors(order))

    def step(self, state):
        out = state >> (self.degree - 1) & 1
        state = (state << 1) & self.period
        return state ^ (self.mask | 1) if out else state

    def output(self, state):
        return state >> (self.degree - 1) & 1

    def sequence(self, count, state=None):
        """The first count output bits from state (the seed by default)."""
        state = self.seed if state is None else state
        bits = []
        for _ in range(count):
            bits.append(self.output(state))
            state = self.step(state)
        return bits

    def measured_period(self, limit):
        """Steps until the state first returns to the seed, or None within limit steps."""
        state = self.step(self.seed)
        for count in range(1, limit + 1):
            if state == self.seed:
                return count
            state = self.step(state)
        return None
