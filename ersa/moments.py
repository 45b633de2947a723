# ---------------------------------------------------------------------------
# moments.py : sample moments and tail points of Monte Carlo
# ---------------------------------------------------------------------------
"""Statistics of one table entry over a Monte Carlo run (architecture section 10).

A run of 50 to 200 samples keeps, for each entry, the sample mean,
standard deviation and skewness, and the 0.135 % and 99.865 % points.
With 200 samples only 0.27 of a sample is expected beyond the 99.865 %
point, so the empirical point reads about 2.65 sigma on normal data and
2.2 sigma at 50 samples (ERSA design review, R17).  The two points are
therefore estimated from mean, sigma and skewness by the Cornish-Fisher
expansion, and the empirical points are kept beside them with the sample
count and the order statistics that they lie between.  The 3-sigma delay
of the report is the mean plus three standard deviations.

Sums are taken with math.fsum, so the moments of a sample do not depend on
the order of its values.
"""

from __future__ import annotations

import math
import numbers
from collections.abc import Iterable
from dataclasses import dataclass
from statistics import NormalDist

from .data import ErsaError

LOW_PROBABILITY  = 0.00135
HIGH_PROBABILITY = 0.99865
MIN_SAMPLES      = 3      # skewness needs three values


# ---------------------------------------------------------------------------
# Moments of one entry
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Moments:
    """Moments and tail points of the samples of one table entry."""
    count:          int
    mean:           float
    sigma:          float               # sample standard deviation, N - 1 in the denominator
    skewness:       float               # adjusted Fisher-Pearson G1, 0.0 when sigma is 0
    low:            float               # 0.135 % point by Cornish-Fisher
    high:           float               # 99.865 % point by Cornish-Fisher
    empirical_low:  float               # 0.135 % point of the sorted sample
    empirical_high: float               # 99.865 % point of the sorted sample
    low_between:    tuple[int, int]     # 1-based order statistics around empirical_low
    high_between:   tuple[int, int]     # 1-based order statistics around empirical_high

    @property
    def three_sigma(self) -> float:
        return self.mean + 3 * self.sigma


def moments(values: Iterable[float]) -> Moments:
    """Moments and tail points of VALUES, the samples of one entry in any order."""
    ordered = sorted(checked_values(values))
    count = len(ordered)
    if count < MIN_SAMPLES:
        raise ErsaError(f"Monte Carlo statistics need at least {MIN_SAMPLES} samples, got {count}")

    # mean, sigma and skewness
    if ordered[0] == ordered[-1]:
        mean, sigma, skewness = ordered[0], 0.0, 0.0
    else:
        mean = math.fsum(ordered) / count
        deviations = [value - mean for value in ordered]
        second = math.fsum(deviation ** 2 for deviation in deviations)
        third = math.fsum(deviation ** 3 for deviation in deviations)
        sigma = math.sqrt(second / (count - 1))
        biased = (third / count) / (second / count) ** 1.5
        skewness = math.sqrt(count * (count - 1)) / (count - 2) * biased

    # tail points
    empirical_low, low_between = empirical_point(ordered, LOW_PROBABILITY)
    empirical_high, high_between = empirical_point(ordered, HIGH_PROBABILITY)
    return Moments(count=count, mean=mean, sigma=sigma, skewness=skewness,
                   low=cornish_fisher(mean, sigma, skewness, LOW_PROBABILITY),
                   high=cornish_fisher(mean, sigma, skewness, HIGH_PROBABILITY),
                   empirical_low=empirical_low, empirical_high=empirical_high,
                   low_between=low_between, high_between=high_between)


# ---------------------------------------------------------------------------
# Tail points
# ---------------------------------------------------------------------------

def cornish_fisher(mean: float, sigma: float, skewness: float, probability: float) -> float:
    """Point of PROBABILITY from MEAN, SIGMA and SKEWNESS, with the skewness term only."""
    for name, value in (("mean", mean), ("sigma", sigma), ("skewness", skewness)):
        if not finite(value):
            raise ErsaError(f"Cornish-Fisher {name} {value!r} is not a finite number")
    if sigma < 0:
        raise ErsaError(f"Cornish-Fisher sigma {sigma!r} is negative")
    check_probability(probability)

    z = NormalDist().inv_cdf(probability)
    return mean + sigma * (z + (z * z - 1) * skewness / 6)


def empirical_point(ordered: list[float], probability: float) -> tuple[float, tuple[int, int]]:
    """Point of PROBABILITY in the sorted ORDERED, and the 1-based order statistics it lies between.

    The position is PROBABILITY * (N - 1) on the 0-based values, read
    linearly between its neighbours (Hyndman and Fan type 7, numpy's
    'linear').
    """
    values = checked_values(ordered)
    check_probability(probability)
    count = len(values)
    if not count:
        raise ErsaError("an empirical point needs at least one sample, got none")
    for index in range(1, count):
        if values[index] < values[index - 1]:
            raise ErsaError(f"samples are not sorted: value {index + 1} ({values[index]!r}) is less than "
                            f"value {index} ({values[index - 1]!r})")

    position = probability * (count - 1)
    lower = math.floor(position)
    upper = min(lower + 1, count - 1)
    value = values[lower] + (position - lower) * (values[upper] - values[lower])
    return value, (lower + 1, upper + 1)


# ---------------------------------------------------------------------------
# Report line
# ---------------------------------------------------------------------------

def shown(found: Moments, scale: float = 1000.0) -> str:
    """One report line of FOUND, every figure but the skewness times SCALE (1000 gives ps on ns)."""
    if not finite(scale) or scale <= 0:
        raise ErsaError(f"report scale {scale!r} is not a positive finite number")

    def tail(label: str, fitted: float, sampled: float, between: tuple[int, int]) -> str:
        return (f"{label} {fitted * scale:.3f} CF, {sampled * scale:.3f} sample "
                f"(order {between[0]}-{between[1]} of {found.count})")

    return " | ".join([
        f"mean {found.mean * scale:.3f} sigma {found.sigma * scale:.3f} skew {found.skewness:+.2f}",
        tail("0.135 %", found.low, found.empirical_low, found.low_between),
        tail("99.865 %", found.high, found.empirical_high, found.high_between),
    ])


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def finite(value: object) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def checked_values(values: Iterable[float]) -> list[float]:
    """VALUES as a list of floats, failing on anything that is not a finite number."""
    if isinstance(values, (str, bytes)) or not isinstance(values, Iterable):
        raise ErsaError(f"Monte Carlo samples must be a sequence of numbers, got {type(values).__name__}")
    listed = list(values)
    for index, value in enumerate(listed, start=1):
        if not finite(value):
            raise ErsaError(f"Monte Carlo sample {index} of {len(listed)} is {value!r}, not a finite number")
    return [float(value) for value in listed]


def check_probability(probability: float) -> None:
    if not finite(probability) or not 0 < probability < 1:
        raise ErsaError(f"probability {probability!r} is not a number between 0 and 1, both excluded")
