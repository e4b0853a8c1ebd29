"""Behavioural model of Virlo's detection, built from block simulations at one corner.

Amplitudes are tone peaks at the MEMS node and voltages at the comparators are differential
(AP - AN). Comparator 0 sees +v and comparator 1 sees -v, so a tone tries both once a cycle.
The noise comes from .noise, so every rate and probability that uses it is an estimate.
"""

import math
from dataclasses import dataclass

from .search import search_code

TONE_HZ = 1e3
WINDOW = 2e-3                  # onset of the tone to WUP
CAPTURE = 3 / 32768            # capture flop and two-flop synchroniser, at most three clock periods
TEST_PEAK = 300e-6             # production tester's tone
HALF = 0.5


def db(ratio):
    return 20 * math.log10(ratio)


# CHAIN GAIN
def high_pass(frequency, corner):
    return (frequency / corner) / math.sqrt(1 + (frequency / corner) ** 2)


def low_pass(frequency, corner):
    return 1 / math.sqrt(1 + (frequency / corner) ** 2)


@dataclass
class Chain:
    """Follower, OA and AMP2 gains at 1 kHz in V/V, and the corners of the path in Hz."""
    follower: float
    amplifier: float
    amp2: float
    corners: tuple            # high-pass corners: MEMS node, OA servo, AMP2 feedback
    upper: float              # the path's low-pass corner
    delay: float = 0.0        # group delay of the path at 1 kHz
    inverting: bool = False   # AP - AN in antiphase with MEMS at 1 kHz

    def gain(self, frequency=TONE_HZ):
        """G(f) = Gsf Goa Gamp2 at 1 kHz, moved along each first-order corner."""
        gain = self.follower * self.amplifier * self.amp2
        for corner in self.corners:
            gain *= high_pass(frequency, corner) / high_pass(TONE_HZ, corner)
        return gain * low_pass(frequency, self.upper) / low_pass(TONE_HZ, self.upper)


# COMPARATORS
@dataclass
class Comparator:
    """Differential trip (rising output) and release (falling output) points against code, in V."""
    trip: list
    release: list

    def __post_init__(self):
        if len(self.trip) != len(self.release) or not self.trip:
            raise ValueError("trip and release tables differ in length")
        if any(rel > trip for trip, rel in zip(self.trip, self.release)):
            raise ValueError("a release point lies above its trip point")

    def hysteresis(self, code):
        return self.trip[code] - self.release[code]

    def step_db(self, code):
        """Step from this code to the next one up."""
        return db(self.trip[code + 1] / self.trip[code])


# NOISE
def integrate(frequencies, values):
    total = 0.0
    for index in range(1, len(frequencies)):
        total += 0.5 * (values[index] + values[index - 1]) * (frequencies[index] - frequencies[index - 1])
    return total


@dataclass
class Noise:
    """Noise density at the comparators' input in V/rtHz, from .noise."""
    frequencies: list
    density: list

    def __post_init__(self):
        if len(self.frequencies) != len(self.density) or len(self.frequencies) < 2:
            raise ValueError("need matching grids of at least two points")
        if any(b <= a for a, b in zip(self.frequencies, self.frequencies[1:])):
            raise ValueError("frequencies must rise")
        if min(self.density) < 0:
            raise ValueError("a noise density is negative")

    def sigma(self):
        """sigma^2 = integral of S(f) df."""
        return math.sqrt(integrate(self.frequencies, [d * d for d in self.density]))

    def zero_rate(self):
        """Rice's rate of upward zero crossings, nu0 = sqrt(int f^2 S df / int S df)."""
        power = [d * d for d in self.density]
        second = integrate(self.frequencies, [f * f * s for f, s in zip(self.frequencies, power)])
        return math.sqrt(second / integrate(self.frequencies, power))


def log_tail(z):
    """ln Q(z), with Q the Gaussian upper tail, kept finite far out in the tail."""
    q = 0.5 * math.erfc(z / math.sqrt(2))
    if q > 1e-300:
        return math.log(q)
    return -z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log1p(-1 / (z * z))


def below(z):
    """Phi(z), the Gaussian lower tail."""
    return 0.5 * math.erfc(-z / math.sqrt(2))


def log_crossing_rate(level, sigma, zero_rate):
    """ln of Rice's upcrossing rate of a level, nu(u) = nu0 exp(-u^2 / 2 sigma^2)."""
    return math.log(zero_rate) - level * level / (2 * sigma * sigma)


def log_trip_rate(trip, release, sigma, zero_rate):
    """ln of the rate at which noise alone trips one comparator.

    The comparator is armed below its release point and trips at its trip point, so a trip
    cycle waits about (1 - Q(trip)) / nu(trip) to rise through the trip point and then
    Q(release) / nu(release), the mean excursion above the release point, to re-arm.
    Without hysteresis this is Rice's rate nu(trip).
    """
    waiting = math.log1p(-math.exp(log_tail(trip / sigma))) - log_crossing_rate(trip, sigma, zero_rate)
    rearming = log_tail(release / sigma) - log_crossing_rate(release, sigma, zero_rate)
    high, low = max(waiting, rearming), min(waiting, rearming)
    return -(high + math.log1p(math.exp(low - high)))


# THE MODEL
@dataclass
class Model:
    chain: Chain
    comparators: list
    noise: Noise
    offset: float = 0.0       # AP - AN held once the settle switches have opened

    def levels(self, code):
        """(trip, release) that tone and noise must reach at each comparator. Comparator 0 sees
        AP - AN and comparator 1 AN - AP, so the held offset helps one and hinders the other."""
        return [(c.trip[code] - sign * self.offset, c.release[code] - sign * self.offset)
                for sign, c in zip((1, -1), self.comparators)]

    def peaks(self, comparator, frequency=TONE_HZ):
        """Tone peaks that comparator k sees early enough to raise WUP within the window.

        A tone from phase zero peaks at (n + 1/4) / f on the comparator that sees it in phase
        and at (n + 3/4) / f on the other, each after the path's delay.
        """
        late = comparator != int(self.chain.inverting)
        first = (0.25 + 0.5 * late) / frequency + self.chain.delay
        count = 0
        while first + count / frequency + CAPTURE <= WINDOW:
            count += 1
        return count

    def detection(self, peak, code, frequency=TONE_HZ):
        """P(WUP within the window) = 1 - prod over peaks of Phi((V_k - A G) / sigma), V_k the level of levels()."""
        swing = peak * self.chain.gain(frequency)
        sigma = self.noise.sigma()
        missed = 1.0
        for index, (trip, _) in enumerate(self.levels(code)):
            missed *= below((trip - swing) / sigma) ** self.peaks(index, frequency)
        return 1 - missed

    def threshold(self, code, probability=HALF):
        """Tone peak at which the detection probability reaches one half, by bisection in dB."""
        low = min(trip for trip, _ in self.levels(code)) / self.chain.gain() / 10
        high = low * 100
        if not self.detection(low, code) < probability < self.detection(high, code):
            raise ValueError("the detection probability does not cross its level inside 40 dB")
        while db(high / low) > 1e-4:
            middle = math.sqrt(low * high)
            if self.detection(middle, code) < probability:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def trip_threshold(self, code):
        """Tone peak that just reaches the nearer comparator's level, A = min V_k / G, with the
        noise left out as in the transistor benches."""
        return min(trip for trip, _ in self.levels(code)) / self.chain.gain()

    def trim_code(self, peak=TEST_PEAK):
        """The tester's four-trial search, each trial waking when the tone reaches a level."""
        code, _ = search_code(lambda code: self.trip_threshold(code) <= peak)
        return code

    def log10_false_wakes_per_hour(self, code):
        """Estimate from .noise: noise alone crossing either comparator's trip point, with hysteresis."""
        sigma, zero_rate = self.noise.sigma(), self.noise.zero_rate()
        rates = [log_trip_rate(trip, release, sigma, zero_rate) for trip, release in self.levels(code)]
        high = max(rates)
        total = high + math.log(sum(math.exp(rate - high) for rate in rates))
        return (total + math.log(3600)) / math.log(10)
