# ---------------------------------------------------------------------------
# test_moments.py : tests of Monte Carlo moments and tail points
# ---------------------------------------------------------------------------

import math
from statistics import NormalDist

import numpy
import pytest

from ersa.data import ErsaError
from ersa.moments import (HIGH_PROBABILITY, LOW_PROBABILITY, MIN_SAMPLES, Moments, cornish_fisher,
                          empirical_point, moments, shown)


SEED      = 1
Z_HIGH    = NormalDist().inv_cdf(HIGH_PROBABILITY)     # 2.99998
MEAN_NS   = 0.120
SIGMA_NS  = 0.004
LOG_MU    = math.log(0.1)
LOG_SIGMA = 0.25


def generator() -> numpy.random.Generator:
    return numpy.random.Generator(numpy.random.PCG64(SEED))


def reach(found: Moments) -> dict[str, float]:
    """Distance of each tail point from the mean, in sigmas."""
    return {"high": (found.high - found.mean) / found.sigma,
            "low": (found.mean - found.low) / found.sigma,
            "empirical high": (found.empirical_high - found.mean) / found.sigma,
            "empirical low": (found.mean - found.empirical_low) / found.sigma}


@pytest.fixture(scope="module")
def lognormal() -> Moments:
    return moments(generator().lognormal(LOG_MU, LOG_SIGMA, 100_000))


@pytest.fixture(scope="module")
def normal_reaches() -> dict[int, numpy.ndarray]:
    """Reach of each point over 1000 normal draws of 200 and of 50 samples."""
    draws = generator()
    return {count: numpy.array([list(reach(moments(draws.normal(MEAN_NS, SIGMA_NS, count))).values())
                                for _ in range(1000)])
            for count in (200, 50)}


# ---------------------------------------------------------------------------
# Moments
# ---------------------------------------------------------------------------

def test_sample_not_population_sigma_on_small_counts():
    found = moments([1, 2, 3, 4, 5])
    assert found.mean == 3.0
    assert found.sigma == pytest.approx(math.sqrt(2.5), rel=1e-15)
    assert found.skewness == 0.0
    assert found.three_sigma == pytest.approx(3.0 + 3 * math.sqrt(2.5), rel=1e-15)


def test_adjusted_skewness_on_a_small_skewed_sample():
    # deviations -3 -2 -1 0 6, so m2 = 10, m3 = 36, g1 = 36 / 10**1.5 = 1.138
    # and G1 = sqrt(5 * 4) / 3 * g1 = 1.2 * sqrt(2)
    found = moments([1, 2, 3, 4, 10])
    assert found.sigma == pytest.approx(math.sqrt(12.5), rel=1e-15)
    assert found.skewness == pytest.approx(1.2 * math.sqrt(2), rel=1e-14)


def test_sigma_is_a_standard_deviation_not_a_variance():
    values = generator().normal(MEAN_NS, SIGMA_NS, 10_000)
    found = moments(values)
    assert found.sigma == pytest.approx(numpy.std(values, ddof=1), rel=1e-12)
    assert found.sigma == pytest.approx(SIGMA_NS, rel=0.03)
    assert found.mean == pytest.approx(MEAN_NS, abs=SIGMA_NS / 10)


def test_equal_values_have_zero_sigma_and_skewness():
    # 0.1 three times would give a mean one bit off 0.1, and then a skewness of -2.45 from rounding alone
    found = moments([0.1, 0.1, 0.1])
    assert (found.mean, found.sigma, found.skewness) == (0.1, 0.0, 0.0)
    assert (found.low, found.high, found.empirical_low, found.empirical_high) == (0.1, 0.1, 0.1, 0.1)


def test_input_order_does_not_change_the_moments():
    values = list(generator().lognormal(LOG_MU, LOG_SIGMA, 200))
    shuffled = list(values)
    generator().shuffle(shuffled)
    found = moments(sorted(values))
    assert moments(sorted(values, reverse=True)) == found
    assert moments(shuffled) == found
    assert moments(values) == found


def test_greatest_and_least_found_at_either_end_of_the_input():
    for values in ([9.0, 1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0, 9.0]):
        found = moments(values)
        assert found.empirical_high == pytest.approx(4.0 + 0.9946 * 5.0, rel=1e-12)
        assert found.empirical_low == pytest.approx(1.0 + 0.0054, rel=1e-12)
        assert (found.low_between, found.high_between) == ((1, 2), (4, 5))


# ---------------------------------------------------------------------------
# Tail points on known distributions
# ---------------------------------------------------------------------------

def test_cornish_fisher_reaches_2_9_sigma_on_200_normal_draws():
    """Design review R17 on one draw at the fixed seed."""
    found = reach(moments(generator().normal(MEAN_NS, SIGMA_NS, 200)))
    assert found["high"] >= 2.9 and found["low"] >= 2.9                 # 2.907 and 3.093
    assert found["empirical low"] < 2.9                                  # 2.846

    # This draw's two largest values lie far out, so its empirical high point
    # reads above the Cornish-Fisher one.  Over many draws it reads 2.68.
    assert 3.0 < found["empirical high"] < 3.1                          # 3.084


def test_empirical_points_read_low_over_1000_normal_draws(normal_reaches):
    """Mean reach over draws: Cornish-Fisher near 3 sigma, the empirical points short of it."""
    for count, empirical in ((200, 2.75), (50, 2.35)):                  # 2.68 and 2.25 at the seed
        high, low, empirical_high, empirical_low = normal_reaches[count].mean(axis=0)
        assert high == pytest.approx(3.0, abs=0.05) and low == pytest.approx(3.0, abs=0.05)
        assert empirical_high < empirical and empirical_low < empirical


@pytest.mark.xfail(strict=True, reason="the skewness of 200 normal samples has a spread of about 0.17, which "
                   "moves each Cornish-Fisher point by 4/3 of that, 0.23 sigma, so both points reach 2.9 sigma "
                   "on only 343 of 1000 draws at the fixed seed")
def test_cornish_fisher_reaches_2_9_sigma_on_every_normal_draw(normal_reaches):
    assert (normal_reaches[200][:, :2] >= 2.9).all()


def test_lognormal_skewness_and_high_point(lognormal):
    # G1 of 100000 draws spreads by about 1.8 % over seeds, and this one reads 3.2 % high.
    # The skewness-only expansion reads the high point about 1.3 % low at any seed.
    exact = (math.exp(LOG_SIGMA ** 2) + 2) * math.sqrt(math.exp(LOG_SIGMA ** 2) - 1)
    assert exact == pytest.approx(0.778, abs=5e-4)
    assert lognormal.skewness == pytest.approx(exact, rel=0.05)
    assert lognormal.high == pytest.approx(math.exp(LOG_MU + LOG_SIGMA * Z_HIGH), rel=0.02)


def test_lognormal_tails_taken_from_the_right_side(lognormal):
    """The low and high points of a skewed sample are not mirror images."""
    low, high = math.exp(LOG_MU - LOG_SIGMA * Z_HIGH), math.exp(LOG_MU + LOG_SIGMA * Z_HIGH)
    assert lognormal.low < lognormal.mean < lognormal.high
    assert lognormal.high - lognormal.mean > 1.8 * (lognormal.mean - lognormal.low)

    # The Cornish-Fisher low point reads 11 % (0.21 sigma) high on this draw.
    assert abs(lognormal.low - low) < 0.25 * lognormal.sigma
    assert abs(lognormal.high - high) < 0.1 * lognormal.sigma
    assert abs(lognormal.empirical_low - low) < 0.02 * lognormal.sigma
    assert abs(lognormal.empirical_high - high) < 0.2 * lognormal.sigma


def test_cornish_fisher_by_hand():
    assert cornish_fisher(1.0, 0.5, 0.0, HIGH_PROBABILITY) == pytest.approx(1.0 + 0.5 * Z_HIGH, rel=1e-15)
    assert cornish_fisher(1.0, 0.5, 0.6, HIGH_PROBABILITY) == pytest.approx(
        1.0 + 0.5 * (Z_HIGH + (Z_HIGH ** 2 - 1) * 0.1), rel=1e-15)
    assert cornish_fisher(1.0, 0.5, 0.6, LOW_PROBABILITY) == pytest.approx(
        1.0 + 0.5 * (-Z_HIGH + (Z_HIGH ** 2 - 1) * 0.1), rel=1e-15)
    assert cornish_fisher(1.0, 0.0, 0.6, LOW_PROBABILITY) == 1.0


# ---------------------------------------------------------------------------
# Empirical points
# ---------------------------------------------------------------------------

def test_empirical_point_by_hand_on_five_values():
    ordered = [1.0, 2.0, 4.0, 8.0, 16.0]
    assert empirical_point(ordered, 0.25) == (2.0, (2, 3))
    assert empirical_point(ordered, 0.5) == (4.0, (3, 4))
    assert empirical_point(ordered, 0.875) == (12.0, (4, 5))
    assert empirical_point([7.0], 0.5) == (7.0, (1, 1))


@pytest.mark.parametrize("count, low_pair, high_pair", [
    (200, (1, 2), (199, 200)),      # positions 0.269 and 198.731
    (50,  (1, 2), (49, 50)),        # positions 0.066 and 48.934
])
def test_empirical_pairs_and_values_against_numpy(count, low_pair, high_pair):
    ordered = sorted(generator().normal(MEAN_NS, SIGMA_NS, count))
    for probability, pair in ((LOW_PROBABILITY, low_pair), (HIGH_PROBABILITY, high_pair)):
        value, between = empirical_point(ordered, probability)
        assert between == pair
        assert value == pytest.approx(numpy.quantile(ordered, probability, method="linear"), rel=1e-14)
        assert ordered[pair[0] - 1] <= value <= ordered[pair[1] - 1]


# ---------------------------------------------------------------------------
# Limits and refused input
# ---------------------------------------------------------------------------

def test_three_samples_pass_and_two_fail():
    assert moments([1.0, 2.0, 4.0]).count == MIN_SAMPLES
    with pytest.raises(ErsaError, match="at least 3 samples, got 2"):
        moments([1.0, 2.0])


@pytest.mark.parametrize("values, message", [
    ([1.0, math.nan, 2.0],      "sample 2 of 3 is nan"),
    ([1.0, 2.0, math.inf],      "sample 3 of 3 is inf"),
    ([-math.inf, 1.0, 2.0],     "sample 1 of 3 is -inf"),
    ([1.0, "2.0", 3.0],         "sample 2 of 3 is '2.0'"),
    ([1.0, None, 3.0],          "sample 2 of 3 is None"),
    ([],                        "got 0"),
    (None,                      "got NoneType"),
    ("1.0",                     "got str"),
])
def test_garbled_samples_fail(values, message):
    with pytest.raises(ErsaError, match=message):
        moments(values)


@pytest.mark.parametrize("probability", [0.0, 1.0, -0.1, 1.5, math.nan, "0.5"])
def test_probability_outside_zero_to_one_fails(probability):
    with pytest.raises(ErsaError, match="not a number between 0 and 1"):
        empirical_point([1.0, 2.0, 3.0], probability)
    with pytest.raises(ErsaError, match="not a number between 0 and 1"):
        cornish_fisher(1.0, 0.1, 0.0, probability)


def test_probability_just_inside_zero_to_one_passes():
    smallest, largest = math.nextafter(0.0, 1.0), math.nextafter(1.0, 0.0)
    assert empirical_point([1.0, 2.0, 3.0], smallest) == (1.0, (1, 2))
    assert empirical_point([1.0, 2.0, 3.0], largest) == (pytest.approx(3.0), (2, 3))
    assert cornish_fisher(0.0, 1.0, 0.0, smallest) < -38 < 8 < cornish_fisher(0.0, 1.0, 0.0, largest)


@pytest.mark.parametrize("ordered", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [2.0, 1.0, 1.0]])
def test_unsorted_samples_fail(ordered):
    with pytest.raises(ErsaError, match="not sorted"):
        empirical_point(ordered, HIGH_PROBABILITY)


def test_garbled_empirical_input_fails():
    with pytest.raises(ErsaError, match="got none"):
        empirical_point([], HIGH_PROBABILITY)
    with pytest.raises(ErsaError, match="sample 2 of 3 is nan"):
        empirical_point([1.0, math.nan, 3.0], HIGH_PROBABILITY)


@pytest.mark.parametrize("mean, sigma, skewness, message", [
    (1.0, -1e-9,    0.0,      "sigma -1e-09 is negative"),
    (math.nan, 0.1, 0.0,      "mean nan is not a finite number"),
    (1.0, math.inf, 0.0,      "sigma inf is not a finite number"),
    (1.0, 0.1,      math.nan, "skewness nan is not a finite number"),
])
def test_garbled_cornish_fisher_input_fails(mean, sigma, skewness, message):
    with pytest.raises(ErsaError, match=message):
        cornish_fisher(mean, sigma, skewness, HIGH_PROBABILITY)


# ---------------------------------------------------------------------------
# Report line
# ---------------------------------------------------------------------------

def test_report_line_in_ps_from_ns():
    found = moments([0.101, 0.102, 0.103, 0.104, 0.110])
    assert shown(found) == ("mean 104.000 sigma 3.536 skew +1.70 | "
                            "0.135 % 101.393 CF, 101.005 sample (order 1-2 of 5) | "
                            "99.865 % 122.606 CF, 109.968 sample (order 4-5 of 5)")
    assert shown(found, scale=1.0).startswith("mean 0.104 sigma 0.004 skew +1.70 | 0.135 % 0.101 CF")


@pytest.mark.parametrize("scale", [0.0, -1000.0, math.nan])
def test_report_scale_must_be_positive(scale):
    with pytest.raises(ErsaError, match="report scale"):
        shown(moments([1.0, 2.0, 3.0]), scale)
