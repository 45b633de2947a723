# ---------------------------------------------------------------------------
# test_shares.py : tests of the disable study's figures and choice
# ---------------------------------------------------------------------------

import pytest

from ersa import shares
from ersa.data import ErsaError
from ersa.decks import DISABLE_SHARE
from ersa.shares import Share, add, choose, report_text, study_points


POINT = (0.1, 0.001)


def settings(reference=0.100, first=None, doubled=None, flow=None, low_hold=None, high_hold=None) -> dict:
    first = reference if first is None else first
    flow = reference if flow is None else flow
    return {"reference": {POINT: (reference, first)},
            "doubled":   {POINT: (reference if doubled is None else doubled, 0.0)},
            "flow":      {POINT: (flow, 0.0)},
            "low hold":  {POINT: (flow if low_hold is None else low_hold, 0.0)},
            "high hold": {POINT: (flow if high_hold is None else high_hold, 0.0)}}


def figures_of(**changes) -> Share:
    figures = Share(0.25)
    add(figures, "cell when A", settings(**changes))
    return figures


# ---------------------------------------------------------------------------
# Figures, just past each limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes, qualifies", [
    ({},                                  True),
    ({"first": 0.100 + 0.9e-5},           True),
    ({"first": 0.100 + 1.1e-5},           False),     # the current fell twice
    ({"doubled": 0.100 + 0.00499},        True),      # 5 % of 100 ps
    ({"doubled": 0.100 + 0.00501},        False),
    ({"doubled": 0.100 - 0.00501},        False),
    ({"flow": 0.100 + 0.00124},           True),      # 1.25 % of 100 ps
    ({"flow": 0.100 + 0.00126},           False),
    ({"reference": 0.010, "doubled": 0.0119},  True), # 2 ps floor near zero
    ({"reference": 0.010, "doubled": 0.0121},  False),
    ({"reference": 0.010, "flow": 0.0104},     True), # 0.5 ps floor
    ({"reference": 0.010, "flow": 0.0106},     False),
])
def test_figures_just_past_each_limit(changes, qualifies):
    assert figures_of(**changes).qualifies is qualifies


@pytest.mark.parametrize("changes, hold", [
    ({"low_hold": 0.110},                       2.0),      # 10 ps against a 5 ps bound
    ({"high_hold": 0.090},                      2.0),
    ({"low_hold": 0.110, "high_hold": 0.085},   3.0),      # the larger of the two
    ({"high_hold": 0.110, "low_hold": 0.085},   3.0),
])
def test_hold_level_is_reported_and_decides_nothing(changes, hold):
    figures = figures_of(**changes)
    assert figures.hold == pytest.approx(hold, rel=1e-9)
    assert figures.qualifies
    assert "cell when A" in figures.hold_at


def test_failed_deck_disqualifies():
    figures = figures_of()
    figures.failures.append("deck failed")
    assert not figures.qualifies


def test_delay_that_is_not_finite_fails():
    with pytest.raises(ErsaError, match="not finite"):
        figures_of(doubled=float("nan"))


# ---------------------------------------------------------------------------
# Choice of the share
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_least_qualifying_share_is_chosen(order):
    found = [Share(0.10, twice=["cell at point"]), Share(0.25), Share(0.50)]
    chosen = choose(found if order == 0 else found[::-1])
    assert chosen.share == 0.25


def test_no_share_qualifies():
    assert choose([Share(0.10, resistance=1.2), Share(0.25, step=1.01)]) is None


@pytest.mark.parametrize("qualifying, verdict", [((DISABLE_SHARE,), "PASS"), ((0.5,), "FAIL"), ((), "FAIL")])
def test_study_passes_only_when_the_flow_uses_the_chosen_share(qualifying, verdict):
    found = [Share(share) if share in qualifying else Share(share, resistance=2.0) for share in shares.SHARES]
    text, passed = report_text(found, ["Command   test"], ["cell when A"])
    assert text.rstrip().endswith(verdict)
    assert passed is (verdict == "PASS")


def test_study_points_hold_midpoints_and_the_extreme_loads():
    table = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.004]}
    assert study_points(table) == [(0.01, 0.001), (0.01, 0.004), (0.015, 0.001), (0.015, 0.004),
                                   (0.02, 0.001), (0.02, 0.004), (0.035, 0.001), (0.035, 0.004),
                                   (0.05, 0.001), (0.05, 0.004)]
