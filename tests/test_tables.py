# ---------------------------------------------------------------------------
# test_tables.py : tests of interpolation, deck checks, settling and refinement
# ---------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import pytest

from ersa import tables
from ersa.data import Cell, ErsaError, SideState, TimingGroup
from ersa.decks import Arc, netlist_for_deck, table_jobs
from ersa.modelblock import render
from ersa.simulation import DeckError
from ersa.tables import Task, characterise, interpolate, interval, misses, point_results


INVERTER = Cell(name="inv", path="inv.spice", ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A"],
                outputs=["Y"], power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

# Corners (0.1, 0.01) = 1, (0.1, 0.05) = 4, (0.7, 0.01) = 7, (0.7, 0.05) = 20
SLEWS  = [0.1, 0.3, 0.7]
LOADS  = [0.01, 0.02, 0.05]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [7.0, 10.0, 20.0]]


@pytest.mark.parametrize("slew, load, expected", [
    (0.1,  0.01,  1.0),       # grid corners
    (0.7,  0.05,  20.0),
    (0.3,  0.02,  5.0),       # inner grid point
    (0.2,  0.015, 2.75),      # first cell centre: (1 + 2 + 3 + 5) / 4
    (0.3,  0.035, 7.0),       # off the grid in load only: (5 + 9) / 2
    (0.5,  0.02,  7.5),       # off the grid in slew only: (5 + 10) / 2
    (0.5,  0.035, 11.0),      # last cell centre: (5 + 9 + 10 + 20) / 4
    (0.4,  0.03,  97 / 12),   # last cell, u = 1/4, v = 1/3
    (0.9,  0.05,  25.5),      # above in slew: 9 + 1.5 * (20 - 9)
    (0.0,  0.0,   -0.5),      # below in both: u = -1/2, v = -1
    (0.9,  0.08,  38.5),      # above in both: 12.5 + 2 * (25.5 - 12.5)
])
def test_interpolate(slew, load, expected):
    assert interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("value, expected", [
    (-1.0, 0), (0.1, 0), (0.2, 0), (0.3, 1), (0.5, 1), (0.7, 1), (2.0, 1),
])
def test_interval(value, expected):
    assert interval(SLEWS, value) == expected


def test_interval_needs_two_points():
    with pytest.raises(ErsaError, match="at least two points"):
        interval([0.1], 0.1)


@pytest.mark.parametrize("simulated, interpolated, expected", [
    (1.0,    1.0249,   False),    # 2.5 % bound, interpolated above
    (1.0,    1.0251,   True),
    (1.0,    0.9751,   False),    # interpolated below
    (1.0,    0.9749,   True),
    (-0.4,   -0.4099,  False),    # negative delay, bound on its magnitude
    (-0.4,   -0.4101,  True),
    (0.01,   0.0109,   False),    # 1 ps bound near zero
    (0.01,   0.0111,   True),
    (0.01,   0.0091,   False),
    (0.01,   0.0089,   True),
    (0.0,    0.0009,   False),
    (0.0,    -0.0011,  True),
])
def test_misses(simulated, interpolated, expected):
    assert misses(simulated, interpolated) is expected


# ---------------------------------------------------------------------------
# Checks of one deck
# ---------------------------------------------------------------------------

POINT = (0.1, 0.001)


def one_job(conditions, sense: str, charge: bool = False):
    arc = Arc("A", "Y", sense, SideState({}, sense, ""))
    job, = table_jobs(INVERTER, arc, conditions, [POINT], Path("block.spice"), Path("inv.spice"),
                      charge_point=POINT if charge else None)
    return job


def good_values(first: str, **changes) -> dict:
    """Measurements of one clean point in seconds and volts, with t1 at 0.2 ns and t2 at 7.367 ns."""
    low_first = first == "fall"
    values = {"d1_0": 20e-12, "s1_0": 30e-12, "d2_0": 40e-12, "s2_0": 50e-12,
              "e1_0": 0.25e-9, "e2_0": 7.45e-9,
              "v1_0": 0.001 if low_first else 1.799, "v2_0": 1.799 if low_first else 0.001}
    values.update({f"{name}_0": value for name, value in changes.items()})
    return values


def test_negative_unate_first_edge_is_output_fall(tt_conditions):
    job = one_job(tt_conditions, "negative_unate")
    entry = point_results(job, good_values("fall"), tt_conditions)[POINT]
    assert entry == pytest.approx({"cell_fall": 0.02, "fall_transition": 0.03,
                                   "cell_rise": 0.04, "rise_transition": 0.05}, rel=1e-12)


def test_positive_unate_first_edge_is_output_rise(tt_conditions):
    job = one_job(tt_conditions, "positive_unate")
    entry = point_results(job, good_values("rise"), tt_conditions)[POINT]
    assert entry == pytest.approx({"cell_rise": 0.02, "rise_transition": 0.03,
                                   "cell_fall": 0.04, "fall_transition": 0.05}, rel=1e-12)


def test_transition_divided_by_derate(tt_conditions):
    derated = dataclasses.replace(tt_conditions, slew_derate=0.6)
    job = one_job(derated, "negative_unate")
    entry = point_results(job, good_values("fall"), derated)[POINT]
    assert entry["fall_transition"] == pytest.approx(0.05, rel=1e-12)
    assert entry["rise_transition"] == pytest.approx(0.05 / 0.6, rel=1e-12)


def test_negative_delay_kept(tt_conditions):
    job = one_job(tt_conditions, "negative_unate")
    entry = point_results(job, good_values("fall", d1=-50e-12, d2=-1e-12), tt_conditions)[POINT]
    assert entry["cell_fall"] == pytest.approx(-0.05, rel=1e-12)
    assert entry["cell_rise"] == pytest.approx(-0.001, rel=1e-12)


@pytest.mark.parametrize("changes, fails", [
    ({"e1": 0.19e-9}, True),      # before the first ramp at 0.2 ns
    ({"e1": 0.21e-9}, False),
    ({"e2": 7.35e-9}, True),      # before the second ramp at 7.367 ns
    ({"e2": 7.38e-9}, False),
])
def test_crossing_before_ramp_start(tt_conditions, changes, fails):
    job = one_job(tt_conditions, "negative_unate")
    values = good_values("fall", **changes)
    if fails:
        with pytest.raises(DeckError, match="output crosses before the input ramp starts"):
            point_results(job, values, tt_conditions)
    else:
        assert POINT in point_results(job, values, tt_conditions)


@pytest.mark.parametrize("sense, first, changes, fails", [
    ("negative_unate", "fall", {"v1": 0.181}, True),     # 10 % of 1.8 V is 0.18 V
    ("negative_unate", "fall", {"v1": 0.179}, False),
    ("negative_unate", "fall", {"v2": 1.619}, True),
    ("negative_unate", "fall", {"v2": 1.621}, False),
    ("positive_unate", "rise", {"v1": 1.619}, True),
    ("positive_unate", "rise", {"v1": 1.621}, False),
    ("positive_unate", "rise", {"v2": 0.181}, True),
    ("positive_unate", "rise", {"v2": 0.179}, False),
])
def test_unsettled_output(tt_conditions, sense, first, changes, fails):
    job = one_job(tt_conditions, sense)
    values = good_values(first, **changes)
    if fails:
        with pytest.raises(DeckError, match="not within 10 %"):
            point_results(job, values, tt_conditions)
    else:
        assert POINT in point_results(job, values, tt_conditions)


@pytest.mark.parametrize("changes", [{"s1": 0.0}, {"s2": -1e-12}])
def test_non_positive_slew_fails(tt_conditions, changes):
    job = one_job(tt_conditions, "negative_unate")
    with pytest.raises(DeckError, match="non-positive output slew"):
        point_results(job, good_values("fall", **changes), tt_conditions)


def test_input_charge_gives_capacitance(tt_conditions):
    job = one_job(tt_conditions, "negative_unate", charge=True)
    entry = point_results(job, good_values("fall", q1=-1.8e-15, q2=2.7e-15), tt_conditions)[POINT]
    assert entry["capacitance"] == pytest.approx({"rise": 0.001, "fall": 0.0015}, rel=1e-12)


@pytest.mark.parametrize("changes", [
    {"q1": 1.8e-15, "q2": 2.7e-15},
    {"q1": -1.8e-15, "q2": -2.7e-15},
    {"q1": 0.0, "q2": 2.7e-15},
])
def test_input_charge_of_wrong_sign_fails(tt_conditions, changes):
    job = one_job(tt_conditions, "negative_unate", charge=True)
    with pytest.raises(DeckError, match="input charge has the wrong sign"):
        point_results(job, good_values("fall", **changes), tt_conditions)


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

HIGH = SideState({"B": 1}, "negative_unate", "B")
LOW  = SideState({"B": 0}, "negative_unate", "!B")


def two_state_task(conditions, states, high_value, low_value) -> Task:
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(states))
    task = Task(INVERTER, group, conditions, Path("block.spice"), Path("inv.spice"), [0.1, 0.3], [0.001, 0.01])
    task.measured = {"B": {POINT: {"cell_fall": high_value}}, "!B": {POINT: {"cell_fall": low_value}}}
    return task


@pytest.mark.parametrize("states", [(HIGH, LOW), (LOW, HIGH)], ids=["high_first", "low_first"])
@pytest.mark.parametrize("high_value, low_value, slowest", [
    (0.2, 0.3, 0.3),
    (0.3, 0.2, 0.3),
    (-0.2, -0.1, -0.1),
    (-0.1, -0.2, -0.1),
])
def test_value_takes_slowest_state(tt_conditions, states, high_value, low_value, slowest):
    task = two_state_task(tt_conditions, states, high_value, low_value)
    assert task.value(POINT, "cell_fall") == slowest


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

START_SLEWS = [0.01, 0.1, 0.5, 1.5]
START_LOADS = [0.001, 0.01, 0.1]


def synthetic(delay):
    """A stand-in for tables.measure that fills every table with delay(slew, load)."""
    def measure(pairs, build, label, settle_ns=None, every=False):
        for task, points in pairs:
            for state in task.group.states:
                done = task.measured.setdefault(state.when, {})
                for point in points:
                    value = delay(*point)
                    done[point] = {kind: value for kind in tables.KINDS}
    return measure


def refined(monkeypatch, tmp_path, conditions, delay, slews=START_SLEWS, loads=START_LOADS) -> Task:
    monkeypatch.setattr(tables, "measure", synthetic(delay))
    group = TimingGroup("A", "Y", "combinational", "negative_unate",
                        [SideState({}, "negative_unate", "")])
    task = Task(INVERTER, group, conditions, Path("block.spice"), Path("inv.spice"), list(slews), list(loads))
    characterise([task], build=str(tmp_path))
    return task


def curved_in_last_slew_interval(slew, load):
    """Linear in load, linear in slew up to 0.5 ns and quadratic beyond it."""
    bend = 0.1 * (slew - 0.5) ** 2 if slew > 0.5 else 0.0
    return 0.05 + 2.0 * load + 0.1 * slew + bend


def test_refinement_inserts_slews_in_curved_interval(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, curved_in_last_slew_interval)
    assert task.converged
    assert task.loads == START_LOADS
    inserted = sorted(set(task.slews) - set(START_SLEWS))
    assert inserted == [0.75, 1.0, 1.25]
    assert all(round["insert_loads"] == [] for round in task.rounds)
    assert len(task.rounds) == 3
    assert task.rounds[0]["missed"] == 2 and task.rounds[-1]["missed"] == 0
    assert task.worst["cell_fall"]["error_pct"] < tables.REFINE_PCT

    table = task.table("cell_fall")
    assert table.index_1 == task.slews
    assert table.values[task.slews.index(1.0)][0] == pytest.approx(curved_in_last_slew_interval(1.0, 0.001))


def test_every_confirmed_centre_and_unseen_point_is_recorded(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, curved_in_last_slew_interval)
    assert task.converged and not task.failed
    confirmed = sum(entry["probed"] - entry["missed"] for entry in task.rounds)
    refine = [entry for entry in task.errors if entry.stage == "refine"]
    unseen = [entry for entry in task.errors if entry.stage == "unseen"]
    assert len(refine) == confirmed * len(tables.KINDS) and confirmed == 11
    assert len(unseen) == task.unseen["points"] * len(tables.KINDS)
    assert len({entry.point for entry in unseen}) == task.unseen["points"] == 18
    assert not {entry.point for entry in refine} & {entry.point for entry in unseen}
    assert {entry.kind for entry in task.errors} == set(tables.KINDS)

    # the worst that the report prints is the largest magnitude of those recorded
    for kind in tables.KINDS:
        for stage, worst in (("refine", task.worst), ("unseen", task.unseen["worst"])):
            found = max(abs(entry.error) for entry in task.errors if (entry.stage, entry.kind) == (stage, kind))
            assert worst[kind]["error_ns"] == pytest.approx(found, rel=1e-12, abs=1e-15)
            surface = curved_in_last_slew_interval(*worst[kind]["point"])
            assert worst[kind]["simulated_ns"] == pytest.approx(surface)


@pytest.mark.parametrize("error, simulated, percent", [
    (0.001,  0.1,  1.0),
    (-0.001, 0.1,  -1.0),
    (0.001,  -0.1, 1.0),         # a negative delay: the share keeps the sign of the error
    (-0.001, -0.1, -1.0),
    (0.001,  0.0,  math.inf),
    (-0.001, 0.0,  -math.inf),
])
def test_point_error_in_percent_of_the_simulated_value(error, simulated, percent):
    entry = tables.PointError("refine", "cell_rise", (0.1, 0.01), error, simulated)
    assert entry.percent == pytest.approx(percent)


def near_zero(slew, load):
    """Crosses zero along slew; 0.5 ps off at the centre of [0.5, 1.5], over 30 % of the value."""
    return 0.002 * slew ** 2 - 0.0005 + 0.01 * load


def step_in_slew(slew, load):
    return 0.1 + 2.0 * load + (0.5 if slew > 0.3141 else 0.0)


def test_refinement_near_zero_uses_absolute_bound(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, near_zero, slews=[0.1, 0.5, 1.5])
    assert task.converged
    assert task.slews == [0.1, 0.5, 1.5] and task.loads == START_LOADS
    assert len(task.rounds) == 1
    assert task.worst["cell_rise"]["error_pct"] > 30
    assert task.worst["cell_rise"]["error_ns"] <= tables.REFINE_NS


def test_refinement_of_a_step_does_not_converge(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, step_in_slew)
    assert not task.converged
    assert len(task.rounds) == tables.REFINE_ROUNDS + 1
    assert all(round["missed"] > 0 for round in task.rounds)
    assert len(task.slews) == len(START_SLEWS) + tables.REFINE_ROUNDS
    assert task.loads == START_LOADS


def test_refinement_that_still_misses_fails_with_a_message(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, step_in_slew)
    assert task.failed.startswith(f"{task.rounds[-1]['missed']} cell centre(s) still miss after "
                                  f"{tables.REFINE_ROUNDS} rounds, worst ")
    assert task.rounds[-1]["missed"] > 0
    assert task.unseen == {}


# ---------------------------------------------------------------------------
# Corner transitions, settling time and step bound
# ---------------------------------------------------------------------------

ONE_STATE = [SideState({}, "negative_unate", "")]

# Corners (0.1, 0.01) = 10 ps, (0.1, 0.05) = 40 ps, (0.7, 0.01) = 70 ps, (0.7, 0.05) = 200 ps
CORNER_TRANSITIONS = {(0.1, 0.01): 0.01, (0.1, 0.05): 0.04, (0.7, 0.01): 0.07, (0.7, 0.05): 0.2}


def group_task(conditions, slews=SLEWS, loads=LOADS, cell=INVERTER, transition=None, fastest=None) -> Task:
    """A one-state group; the faster edge at the corners defaults to the larger transition."""
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(ONE_STATE))
    task = Task(cell, group, conditions, Path("block.spice"), Path("inv.spice"), list(slews), list(loads))
    task.transition = dict(transition or {})
    task.fastest = dict(transition or {}) if fastest is None else dict(fastest)
    return task


@pytest.mark.parametrize("point, expected", [
    ((0.1,  0.01),  0.01),            # corners
    ((0.1,  0.05),  0.04),
    ((0.7,  0.01),  0.07),
    ((0.7,  0.05),  0.2),
    ((0.4,  0.03),  0.08),            # middle: (10 + 40 + 70 + 200) / 4 ps
    ((0.3,  0.02),  11 / 240),        # inner grid point, u = 1/3, v = 1/4
    ((0.0,  0.0),   0.01),            # below both axes, held at the first corner
    ((1.0,  0.08),  0.2),             # above both axes
    ((1.0,  0.0),   0.07),            # above in slew, below in load
    ((0.0,  0.08),  0.04),            # below in slew, above in load
    ((0.4,  0.1),   0.12),            # above in load only: (40 + 200) / 2 ps
    ((0.05, 0.03),  0.025),           # below in slew only: (10 + 40) / 2 ps
])
def test_transition_estimate(tt_conditions, point, expected):
    task = group_task(tt_conditions, transition=CORNER_TRANSITIONS)
    assert task.transition_estimate(point) == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_transition_estimate_without_corners_fails(tt_conditions):
    partial = dict(CORNER_TRANSITIONS)
    del partial[(0.7, 0.05)]
    for transition in ({}, partial):
        with pytest.raises(ErsaError, match="inv A->Y negative_unate: transitions at the grid corners are not"):
            group_task(tt_conditions, transition=transition).transition_estimate((0.1, 0.01))


@pytest.mark.parametrize("light, heavy", [(0.02, 3.0), (3.0, 0.02)])
def test_transition_estimate_on_one_slew_takes_the_slower_corner(tt_conditions, light, heavy):
    task = group_task(tt_conditions, slews=[0.12], loads=[0.0005, 0.512],
                      transition={(0.12, 0.0005): light, (0.12, 0.512): heavy})
    for point in ((0.12, 0.0005), (0.12, 0.1), (0.12, 0.512)):
        assert task.transition_estimate(point) == 3.0


@pytest.mark.parametrize("transition, step", [
    (0.03999, 2.0),
    (0.04,    5.0),
    (0.04001, 5.0),
    (0.09999, 5.0),
    (0.1,     10.0),
    (0.19999, 10.0),
    (0.2,     20.0),
    (0.39999, 20.0),
    (0.4,     40.0),
    (1.5,     40.0),
])
def test_step_bound_classes(transition, step):
    assert tables.step_for(transition) == step


# Faster edge at the corners: (0.1, 0.01) = 10 ps, (0.1, 0.05) = 90 ps, (0.7, 0.01) = 50 ps, (0.7, 0.05) = 200 ps
CORNER_FASTEST = {(0.1, 0.01): 0.01, (0.1, 0.05): 0.09, (0.7, 0.01): 0.05, (0.7, 0.05): 0.2}


@pytest.mark.parametrize("point, expected", [
    ((0.1,  0.01),  0.01),            # corners of the fast slew edge
    ((0.1,  0.05),  0.09),
    ((0.7,  0.01),  0.01),            # the slow edge's corner is above the fast edge at that load
    ((0.7,  0.05),  0.09),
    ((0.4,  0.03),  0.05),            # both edges linear in load: 50 ps and 125 ps, the lesser
    ((0.4,  0.0),   0.01),            # below the load axis, held at its first load
    ((0.4,  0.08),  0.09),            # above it, held at its last load
])
def test_fastest_transition_before_the_grid(tt_conditions, point, expected):
    task = group_task(tt_conditions, transition=CORNER_TRANSITIONS, fastest=CORNER_FASTEST)
    assert task.fastest_transition(point) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("fast_edge, slow_edge", [((0.01, 0.09), (0.05, 0.2)), ((0.05, 0.2), (0.01, 0.09))])
def test_fastest_transition_takes_the_lesser_edge_in_both_orders(tt_conditions, fast_edge, slow_edge):
    fastest = {(0.1, 0.01): fast_edge[0], (0.1, 0.05): fast_edge[1],
               (0.7, 0.01): slow_edge[0], (0.7, 0.05): slow_edge[1]}
    task = group_task(tt_conditions, transition=CORNER_TRANSITIONS, fastest=fastest)
    assert task.fastest_transition((0.3, 0.03)) == pytest.approx(0.05, rel=1e-12)


def test_fastest_transition_on_one_slew(tt_conditions):
    task = group_task(tt_conditions, slews=[0.12], loads=[0.0005, 0.5005],
                      transition={(0.12, 0.0005): 0.03, (0.12, 0.5005): 3.0},
                      fastest={(0.12, 0.0005): 0.02, (0.12, 0.5005): 2.02})
    assert task.fastest_transition((0.12, 0.2505)) == pytest.approx(1.02, rel=1e-12)


def test_fastest_transition_without_corners_fails(tt_conditions):
    partial = dict(CORNER_FASTEST)
    del partial[(0.7, 0.05)]
    with pytest.raises(ErsaError, match="inv A->Y negative_unate: transitions at the grid corners are not"):
        group_task(tt_conditions, transition=CORNER_TRANSITIONS, fastest=partial).fastest_transition((0.1, 0.01))


def measured_grid(task: Task, edge) -> None:
    """Measured transitions on TASK's grid from EDGE(slew, load), the rise edge 1 ps slower."""
    task.measured = {"": {(slew, load): {"rise_transition": edge(slew, load) + 0.001,
                                         "fall_transition": edge(slew, load)}
                          for slew in task.slews for load in task.loads}}
    task.known = (list(task.slews), list(task.loads))


@pytest.mark.parametrize("point, expected", [
    ((0.3,  0.02),  0.3 * 0.02),      # a grid point: the least of its cell, itself
    ((0.35, 0.025), 0.3 * 0.02),      # inside a cell: its lowest corner
    ((0.7,  0.05),  0.4 * 0.03),      # the last grid point lies in the last cell
    ((0.65, 0.045), 0.4 * 0.03),      # off the grid in both axes, in the last interval
    ((2.0,  0.2),   0.4 * 0.03),      # past both axes, the last cell
])
def test_fastest_transition_from_the_measured_grid(tt_conditions, point, expected):
    task = group_task(tt_conditions, slews=[0.1, 0.3, 0.4, 0.7], loads=[0.01, 0.02, 0.03, 0.05],
                      transition=CORNER_TRANSITIONS)
    measured_grid(task, lambda slew, load: slew * load)
    assert task.fastest_transition(point) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", ["fast_state_first", "fast_state_last"])
def test_fastest_transition_takes_the_fastest_state_in_both_orders(tt_conditions, order):
    task = group_task(tt_conditions, transition=CORNER_TRANSITIONS)
    measured_grid(task, lambda slew, load: 0.1)
    slow = {point: {"rise_transition": 0.2, "fall_transition": 0.3} for point in task.grid()}
    fast = {point: {"rise_transition": 0.06, "fall_transition": 0.08} for point in task.grid()}
    task.measured = {"A": fast, "B": slow} if order == "fast_state_first" else {"A": slow, "B": fast}
    assert task.fastest_transition((0.4, 0.03)) == 0.06
    assert task.step_ps((0.4, 0.03)) == 5.0
    assert tables.step_for(0.2) == 20.0


def test_fastest_transition_with_nothing_measured_around_fails(tt_conditions):
    task = group_task(tt_conditions, transition=CORNER_TRANSITIONS)
    task.known = (list(task.slews), list(task.loads))
    with pytest.raises(ErsaError, match="no transition measured on the grid around"):
        task.fastest_transition((0.4, 0.03))


def test_step_bound_follows_the_point(tt_conditions):
    task = group_task(tt_conditions, transition=CORNER_TRANSITIONS, fastest=CORNER_FASTEST)
    assert task.step_ps((0.1, 0.01)) == 2.0     # 10 ps
    assert task.step_ps((0.1, 0.025)) == 5.0    # 40 ps on the fast edge
    assert task.step_ps((0.4, 0.03)) == 5.0     # 50 ps, the lesser edge
    assert task.step_ps((0.1, 0.05)) == 5.0     # 90 ps
    assert task.step_ps((0.7, 0.05)) == 5.0     # 90 ps, the lesser edge


@pytest.mark.parametrize("points, expected", [
    ([(0.1, 0.01)],               0.5),     # 3 x 10 ps is under the floor
    ([(0.7, 0.01), (0.1, 0.05)],  0.5),     # 3 x 70 ps
    ([(0.7, 0.05)],               0.6),     # 3 x 200 ps
    ([(0.1, 0.01), (0.7, 0.05)],  0.6),     # the slowest point of the deck, in both orders
    ([(0.7, 0.05), (0.1, 0.01)],  0.6),
    ([(0.4, 0.1), (0.1, 0.01)],   0.5),     # 3 x 120 ps, held at the load corner
    ([(0.7, 0.04), (0.1, 0.05)],  0.5025),  # 3 x 167.5 ps between the slow corners
])
def test_settle_ns_follows_the_slowest_point(tt_conditions, points, expected):
    task = group_task(tt_conditions, transition=CORNER_TRANSITIONS)
    assert task.settle_ns(points) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("transition, expected", [
    (0.16,  0.5),       # 3 x 160 ps is just under the floor
    (0.17,  0.51),      # 3 x 170 ps just past it
    (1.0,   3.0),
])
def test_settle_ns_floor(tt_conditions, transition, expected):
    task = group_task(tt_conditions, transition={corner: transition for corner in CORNER_TRANSITIONS})
    assert task.settle_ns([(0.3, 0.02)]) == pytest.approx(expected, rel=1e-12)


# ---------------------------------------------------------------------------
# Settling at the corners
# ---------------------------------------------------------------------------

def corner_rise(slew, load):
    return 0.01 + 4.0 * load


def corner_fall(slew, load):
    return 0.01 + 0.2 * slew


# rise is the slower edge at three corners, fall at (0.7, 0.01)
SETTLED = {(0.1, 0.01): 0.05, (0.1, 0.05): 0.21, (0.7, 0.01): 0.15, (0.7, 0.05): 0.21}


def settling(failures: dict[str, int]):
    """A stand-in for tables.measure whose decks of cell NAME do not settle on the first FAILURES[NAME] tries."""
    calls, tries = [], {}

    def measure(pairs, build, label, settle_ns=None, every=False):
        calls.append((label, settle_ns, sorted(task.cell.name for task, _ in pairs)))
        for task, points in pairs:
            name = task.cell.name
            tries[name] = tries.get(name, 0) + 1
            if tries[name] <= failures.get(name, 0):
                task.failed = (f"{name}/A-Y/all/{label}-0: point {points[0]}: "
                               f"output ends at 0.900 V, not within 10 % of 0 V")
                task.unsettled = True
                continue
            for state in task.group.states:
                done = task.measured.setdefault(state.when, {})
                for point in points:
                    done[point] = {"cell_rise": 0.1, "cell_fall": 0.1,
                                   "rise_transition": corner_rise(*point), "fall_transition": corner_fall(*point)}
    return measure, calls


def named_task(conditions, name: str, **changes) -> Task:
    return group_task(dataclasses.replace(conditions, **changes), cell=dataclasses.replace(INVERTER, name=name))


def test_settle_retries_with_doubled_settling(monkeypatch, tmp_path, tt_conditions):
    quick, once, late, stuck = (named_task(tt_conditions, name) for name in ("quick", "once", "late", "stuck"))
    measure, calls = settling({"once": 1, "late": tables.SETTLE_ATTEMPTS - 1, "stuck": tables.SETTLE_ATTEMPTS})
    monkeypatch.setattr(tables, "measure", measure)
    assert tables.SETTLE_ATTEMPTS == 3
    tables.settle([quick, once, late, stuck], str(tmp_path))

    assert [(label, names) for label, _, names in calls] == [
        ("settle1", ["late", "once", "quick", "stuck"]),
        ("settle2", ["late", "once", "stuck"]),
        ("settle3", ["late", "stuck"])]
    assert [settle_ns for _, settle_ns, _ in calls] == pytest.approx([15.0, 30.0, 60.0], rel=1e-12)

    for task in (quick, once, late):
        assert task.failed == ""
        assert task.measured == {}
        assert task.transition == pytest.approx(SETTLED, rel=1e-12)
    assert stuck.transition == {}
    assert stuck.failed == ("output does not settle at the corners of the grid: stuck/A-Y/all/settle3-0: "
                            "point (0.1, 0.01): output ends at 0.900 V, not within 10 % of 0 V")


def test_settle_probes_the_four_corners_only(monkeypatch, tmp_path, tt_conditions):
    probed = []
    fill, _ = settling({})

    def measure(pairs, build, label, settle_ns=None, every=False):
        probed.extend(point for _, points in pairs for point in points)
        fill(pairs, build, label, settle_ns)

    monkeypatch.setattr(tables, "measure", measure)
    task = named_task(tt_conditions, "quick")
    tables.settle([task], str(tmp_path))
    assert sorted(probed) == sorted(CORNER_TRANSITIONS)


def test_settle_time_follows_each_default_max_transition(monkeypatch, tmp_path, tt_conditions):
    measure, calls = settling({})
    monkeypatch.setattr(tables, "measure", measure)
    tables.settle([named_task(tt_conditions, "slow"), named_task(tt_conditions, "fast", default_max_transition=0.75)],
                  str(tmp_path))
    assert sorted((names, settle_ns) for _, settle_ns, names in calls) == [(["fast"], 7.5), (["slow"], 15.0)]


# ---------------------------------------------------------------------------
# One failing deck
# ---------------------------------------------------------------------------

def clean_values(job, unsettled: bool = False) -> dict:
    """Measurements of every point of JOB in seconds and volts, delay 20 ps plus 2 ns a pF."""
    schedule = job.meta["schedule"]
    low_first = job.meta["first"] == "fall"
    values = {}
    for index, (slew, load) in enumerate(job.meta["points"]):
        first_end = 0.9 if unsettled else 0.001 if low_first else 1.799
        values.update({f"d1_{index}": (0.02 + 2.0 * load) * 1e-9, f"s1_{index}": (0.03 + 3.0 * load) * 1e-9,
                       f"d2_{index}": (0.04 + 2.0 * load) * 1e-9, f"s2_{index}": (0.05 + 3.0 * load) * 1e-9,
                       f"e1_{index}": (schedule.t1 + 0.01) * 1e-9, f"e2_{index}": (schedule.t2 + 0.01) * 1e-9,
                       f"v1_{index}": first_end, f"v2_{index}": 1.799 if low_first else 0.001})
        if f"q1_{index}" in job.measures:
            values.update({f"q1_{index}": -1.8e-15, f"q2_{index}": 1.8e-15})
    return values


def answering(failing=(), unsettled=()):
    """A stand-in for tables.run_decks: a DeckError for each deck of a cell in FAILING, clean values otherwise."""
    seen = []

    def run_decks(jobs, build="build", workers=None, label="", keep_going=False):
        assert keep_going
        seen.extend(jobs)
        return [DeckError(f"{job.name}: ngspice exited 1") if job.meta["cell"] in failing
                else clean_values(job, job.meta["cell"] in unsettled) for job in jobs]
    return run_decks, seen


def two_cells(conditions, order: str) -> tuple[Task, Task]:
    first = group_task(conditions, transition=CORNER_TRANSITIONS)
    second = group_task(conditions, cell=dataclasses.replace(INVERTER, name="inv_b"), transition=CORNER_TRANSITIONS)
    return (first, second) if order == "good_first" else (second, first)


@pytest.mark.parametrize("order", ["good_first", "good_last"])
def test_failing_deck_marks_only_its_task(monkeypatch, tmp_path, tt_conditions, order):
    run_decks, seen = answering(failing={"inv_b"})
    monkeypatch.setattr(tables, "run_decks", run_decks)
    tasks = two_cells(tt_conditions, order)
    good, bad = (tasks if order == "good_first" else tasks[::-1])
    tables.measure([(task, task.grid()) for task in tasks], str(tmp_path), "grid")

    failed_decks = [job.name for job in seen if job.meta["cell"] == "inv_b"]
    assert bad.failed == f"{failed_decks[0]}: ngspice exited 1"
    assert good.failed == ""
    assert sorted(good.measured[""]) == sorted(good.grid())
    assert good.value((0.7, 0.05), "cell_fall") == pytest.approx(0.12, rel=1e-9)
    assert good.value((0.7, 0.05), "rise_transition") == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("order", ["good_first", "good_last"])
def test_failed_deck_check_marks_only_its_task(monkeypatch, tmp_path, tt_conditions, order):
    run_decks, _ = answering(unsettled={"inv_b"})
    monkeypatch.setattr(tables, "run_decks", run_decks)
    tasks = two_cells(tt_conditions, order)
    good, bad = (tasks if order == "good_first" else tasks[::-1])
    tables.measure([(task, task.grid()) for task in tasks], str(tmp_path), "grid")
    assert "output ends at 0.900 V, not within 10 % of 0 V" in bad.failed
    assert good.failed == ""
    assert sorted(good.measured[""]) == sorted(good.grid())


def test_one_failing_state_fails_the_group(monkeypatch, tmp_path, tt_conditions):
    states = [SideState({"B": 1}, "negative_unate", "B"), SideState({"B": 0}, "negative_unate", "!B")]
    cell = dataclasses.replace(INVERTER, ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A", "B"])
    task = Task(cell, TimingGroup("A", "Y", "combinational", "negative_unate", states), tt_conditions,
                Path("block.spice"), Path("inv.spice"), list(SLEWS), list(LOADS), transition=dict(CORNER_TRANSITIONS),
                fastest=dict(CORNER_TRANSITIONS))

    def run_decks(jobs, build="build", workers=None, label="", keep_going=False):
        return [DeckError(f"{job.name}: 8 measurement(s) missing") if "/!B/" in job.name else clean_values(job)
                for job in jobs]

    monkeypatch.setattr(tables, "run_decks", run_decks)
    tables.measure([(task, task.grid())], str(tmp_path), "grid")
    assert task.failed.startswith("inv/A-Y/!B/grid") and task.failed.endswith("8 measurement(s) missing")


def test_failed_task_gets_no_decks(monkeypatch, tmp_path, tt_conditions):
    run_decks, seen = answering()
    monkeypatch.setattr(tables, "run_decks", run_decks)
    good, bad = two_cells(tt_conditions, "good_first")
    bad.failed = "earlier deck failed"
    tables.measure([(task, task.grid()) for task in (good, bad)], str(tmp_path), "grid")
    assert {job.meta["cell"] for job in seen} == {"inv"}
    assert bad.failed == "earlier deck failed"
    assert bad.measured == {}


def tran_step(job) -> str:
    line, = [line for line in job.deck.splitlines() if line.startswith(".tran ")]
    return line.split()[-1]


def test_decks_take_each_point_step_bound_and_settling(monkeypatch, tmp_path, tt_conditions):
    run_decks, seen = answering()
    monkeypatch.setattr(tables, "run_decks", run_decks)
    fastest = dict(CORNER_FASTEST)
    fastest[(0.1, 0.05)] = 0.15
    task = group_task(tt_conditions, slews=[0.1, 0.4, 0.7], loads=[0.01, 0.02, 0.03, 0.05],
                      transition=CORNER_TRANSITIONS, fastest=fastest)
    tables.measure([(task, task.grid())], str(tmp_path), "grid")

    assert not task.failed
    assert sorted(point for job in seen for point in job.meta["points"]) == sorted(task.grid())
    assert sorted({tran_step(job) for job in seen}) == ["10p", "2p", "5p"]
    assert {point: f"{step:g}p" for point, step in task.steps[""].items()} == \
        {point: f"{task.step_ps(point):g}p" for point in task.grid()}
    for job in seen:
        points = job.meta["points"]
        assert {f"{task.step_ps(point):g}p" for point in points} == {tran_step(job)}
        schedule = job.meta["schedule"]
        ramp = max(slew for slew, _ in points) / 0.6
        assert schedule.t2 - schedule.t1 == pytest.approx(ramp + 1.0 + task.settle_ns(points), rel=1e-9)


def test_given_settling_uses_the_default_step(monkeypatch, tmp_path, tt_conditions):
    run_decks, seen = answering()
    monkeypatch.setattr(tables, "run_decks", run_decks)
    task = group_task(tt_conditions)
    tables.measure([(task, task.corners())], str(tmp_path), "settle1", settle_ns=15.0)
    job, = seen
    assert tran_step(job) == "5p"
    assert job.meta["schedule"].t2 - job.meta["schedule"].t1 == pytest.approx(0.7 / 0.6 + 1.0 + 15.0, rel=1e-9)


# ---------------------------------------------------------------------------
# Confirmed cells and the limits of refinement
# ---------------------------------------------------------------------------

def curved_in_last_cell(slew, load):
    """Linear, with a bend that is zero outside the cell from 0.5 to 1.5 ns and 0.01 to 0.1 pF."""
    bend = 0.2 * max(slew - 0.5, 0.0) ** 2 * max(load - 0.01, 0.0) / 0.09
    return 0.05 + 2.0 * load + 0.1 * slew + bend


def test_children_of_confirmed_cells_are_not_probed_again(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, curved_in_last_cell)
    assert task.converged and not task.failed
    assert task.loads == START_LOADS
    assert task.slews == [0.01, 0.1, 0.5, 0.75, 1.0, 1.5]
    assert [(entry["probed"], entry["missed"]) for entry in task.rounds] == [(6, 1), (2, 1), (2, 0)]
    assert task.rounds[1]["slews"] == 5 and task.rounds[2]["slews"] == 6


def recording(delay):
    """The synthetic stand-in, also keeping each call's label and points."""
    calls = []
    fill = synthetic(delay)

    def measure(pairs, build, label, settle_ns=None, every=False):
        calls.append((label, [point for _, points in pairs for point in points]))
        fill(pairs, build, label, settle_ns)
    return measure, calls


def test_last_round_probes_no_edges(monkeypatch, tmp_path, tt_conditions):
    measure, calls = recording(step_in_slew)
    monkeypatch.setattr(tables, "measure", measure)
    task = Task(INVERTER, TimingGroup("A", "Y", "combinational", "negative_unate", list(ONE_STATE)), tt_conditions,
                Path("block.spice"), Path("inv.spice"), list(START_SLEWS), list(START_LOADS))
    characterise([task], build=str(tmp_path))
    assert [label for label, _ in calls] == ["settle1", "grid",
                                             "centre1", "edge1", "refine1",
                                             "centre2", "edge2", "refine2",
                                             "centre3", "edge3", "refine3",
                                             "centre4", "unseen"]
    assert calls[-1] == ("unseen", [])
    assert "still miss" in task.failed


def steps_along(axis: str, count: int):
    """A function that jumps by 0.5 ns inside three intervals of a uniform axis of COUNT points from 0.1."""
    points = [round(0.1 * (index + 1), 6) for index in range(count)]

    def delay(slew, load):
        position = slew if axis == "slew" else load * 10
        jumps = sum(position > edge for edge in (0.3141, 1.0141, 1.7141))
        return 0.1 + 0.1 * slew + 2.0 * load + 0.5 * jumps
    if axis == "slew":
        return delay, points, START_LOADS
    return delay, [0.01, 0.1, 0.5], [point / 10 for point in points]


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_axis_past_its_limit_fails_the_group(monkeypatch, tmp_path, tt_conditions, axis):
    # three inserted points take 22 to 25, one past MAX_AXIS_POINTS
    assert tables.MAX_AXIS_POINTS == 24
    delay, slews, loads = steps_along(axis, 22)
    task = refined(monkeypatch, tmp_path, tt_conditions, delay, slews=slews, loads=loads)
    assert task.failed == "refinement would grow an axis past 24 points"
    assert not task.converged
    assert len(task.rounds) == 1
    assert len(task.rounds[0][f"insert_{axis}s"]) == 3
    assert (task.slews, task.loads) == (slews, loads)


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_axis_at_its_limit_is_kept(monkeypatch, tmp_path, tt_conditions, axis):
    # three inserted points take 21 to 24; the next round would pass the limit
    delay, slews, loads = steps_along(axis, 21)
    task = refined(monkeypatch, tmp_path, tt_conditions, delay, slews=slews, loads=loads)
    assert len(task.rounds) == 2
    assert len(task.slews if axis == "slew" else task.loads) == 24
    assert task.failed == "refinement would grow an axis past 24 points"


# ---------------------------------------------------------------------------
# A saddle that cell centres cannot see
# ---------------------------------------------------------------------------

SADDLE_SLEWS = [0.1, 0.5, 0.9, 1.3]
SADDLE_LOADS = [0.01, 0.05, 0.09]


def bump(position: float) -> float:
    """Zero at both ends of a cell, 1/8 at its middle, 4/27 at a third and 2/27 at two thirds."""
    return position * (1.0 - position) ** 2


def skewed_saddle(slew, load):
    """Linear, plus in every cell the bump along slew less the bump along load.

    Both bumps are 1/8 at the middle of a cell, so every grid point and
    every centre lies on the linear part.  A third along slew and two
    thirds along load the function is 2/27 x 0.5 ns = 37 ps above it.
    """
    along_slew = ((slew - 0.1) / 0.4) % 1.0
    along_load = ((load - 0.01) / 0.04) % 1.0
    return 0.1 + 0.1 * slew + 2.0 * load + 0.5 * (bump(along_slew) - bump(along_load))


def test_saddle_converges_but_unseen_points_fail_it(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, skewed_saddle, slews=SADDLE_SLEWS, loads=SADDLE_LOADS)
    assert task.converged
    assert [(entry["probed"], entry["missed"]) for entry in task.rounds] == [(6, 0)]
    assert (task.slews, task.loads) == (SADDLE_SLEWS, SADDLE_LOADS)
    assert task.worst["cell_rise"]["error_ns"] < 1e-12

    # six cells, three places each, every one past the bound in every table
    assert task.unseen["points"] == 18
    assert len(task.unseen["misses"]) == 18 * len(tables.KINDS)
    assert task.failed == ("unseen points miss 5 % or 2 ps: cell_rise at (0.3, 0.01): "
                           "62.50 ps against 212.50 ps and 71 more")
    assert task.unseen["worst"]["cell_fall"]["error_ns"] == pytest.approx(0.5 / 8, rel=1e-9)


def quadratic_saddle(slew, load):
    """Curved + along slew and - along load, 40 ps each way at a cell's edge midpoints.

    The bilinear error in a cell is 0.16 x (u(1-u) - v(1-v)) ns, zero at the
    centre and, since u(1-u) = v(1-v) there as well, zero a third along slew
    and two thirds along load.
    """
    return 0.3 + 0.2 * slew + 5.0 * load + (slew - 0.7) ** 2 - 100.0 * (load - 0.05) ** 2


def test_quadratic_saddle_table_misses_a3_between_probes(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, quadratic_saddle, slews=SADDLE_SLEWS, loads=SADDLE_LOADS)
    assert task.converged
    table = task.table("cell_rise")
    for point in ((0.3, 0.01), (0.7, 0.09), (0.5, 0.03)):
        error = abs(interpolate(table.index_1, table.index_2, table.values, *point) - quadratic_saddle(*point))
        assert error == pytest.approx(0.04, rel=1e-6)
        assert tables.unseen_miss(error, quadratic_saddle(*point))


def test_quadratic_saddle_is_failed_by_unseen_points(monkeypatch, tmp_path, tt_conditions):
    task = refined(monkeypatch, tmp_path, tt_conditions, quadratic_saddle, slews=SADDLE_SLEWS, loads=SADDLE_LOADS)
    assert task.failed.startswith("unseen points miss 5 % or 2 ps")


@pytest.mark.parametrize("ratio", [0.8, 1.0, 1.2])
def test_saddles_that_pass_the_centres_fail_at_the_edge_midpoints(monkeypatch, tmp_path, tt_conditions, ratio):
    """Curvature RATIO times as strong along slew as along load, of the other sign."""
    def surface(slew, load):
        return 0.3 + 0.2 * slew + 5.0 * load + ratio * (slew - 0.7) ** 2 - 100.0 * (load - 0.05) ** 2
    task = refined(monkeypatch, tmp_path, tt_conditions, surface, slews=SADDLE_SLEWS, loads=SADDLE_LOADS)
    assert [(entry["probed"], entry["missed"]) for entry in task.rounds] == [(6, 0)]
    assert task.failed.startswith("unseen points miss 5 % or 2 ps")


# ---------------------------------------------------------------------------
# Unseen points
# ---------------------------------------------------------------------------

WIDE_SLEWS = [0.01, 0.0230506, 0.0531329, 0.08, 0.122474, 0.2, 0.282311, 0.650743, 1.0, 1.5]
WIDE_LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]


def probe_points(task: Task) -> set:
    """Every centre and edge midpoint of the current grid."""
    found = set()
    for box in tables.cells(task):
        found.add(tables.centre(box))
        for side in tables.edges(box).values():
            found.update(side)
    return found


def test_unseen_points_sit_at_three_places_of_spread_cells(tt_conditions):
    task = group_task(tt_conditions, slews=WIDE_SLEWS, loads=WIDE_LOADS)
    points = tables.unseen_points(task)
    assert len(points) == 48

    # slew cells 0, 3, 5, 8 of 9 and load cells 0, 2, 3, 5 of 6, three places each
    chosen = {}
    for index in range(0, len(points), 3):
        slew, load = points[index + 2]
        i = next(i for i in range(len(WIDE_SLEWS) - 1) if WIDE_SLEWS[i] < slew < WIDE_SLEWS[i + 1])
        j = next(j for j in range(len(WIDE_LOADS) - 1) if WIDE_LOADS[j] < load < WIDE_LOADS[j + 1])
        s0, s1, c0, c1 = WIDE_SLEWS[i], WIDE_SLEWS[i + 1], WIDE_LOADS[j], WIDE_LOADS[j + 1]
        chosen[(i, j)] = [(round((slew - s0) / (s1 - s0), 4), round((load - c0) / (c1 - c0), 4))
                          for slew, load in points[index:index + 3]]
    assert set(chosen) == {(i, j) for i in (0, 3, 5, 8) for j in (0, 2, 3, 5)}
    assert all(places == [(0.5, 0.0), (0.0, 0.5), (0.3333, 0.6667)] for places in chosen.values())
    assert not set(points) & {tables.centre(box) for box in tables.cells(task)}

    again = group_task(tt_conditions, slews=list(WIDE_SLEWS), loads=list(WIDE_LOADS))
    assert tables.unseen_points(again) == points == tables.unseen_points(task)


def test_unseen_points_skip_what_was_measured(tt_conditions):
    task = group_task(tt_conditions, slews=START_SLEWS, loads=START_LOADS)
    first = tables.unseen_points(task)
    task.measured = {"": {first[0]: {}, first[4]: {}}}
    assert tables.unseen_points(task) == [point for index, point in enumerate(first) if index not in (0, 4)]


def test_unseen_points_of_a_small_grid_take_every_cell(tt_conditions):
    task = group_task(tt_conditions, slews=START_SLEWS, loads=START_LOADS)
    points = tables.unseen_points(task)
    assert points == [(0.055, 0.001), (0.01, 0.0055), (0.04, 0.007),
                      (0.055, 0.01), (0.01, 0.055), (0.04, 0.07),
                      (0.3, 0.001), (0.1, 0.0055), (0.2333333, 0.007),
                      (0.3, 0.01), (0.1, 0.055), (0.2333333, 0.07),
                      (1.0, 0.001), (0.5, 0.0055), (0.8333333, 0.007),
                      (1.0, 0.01), (0.5, 0.055), (0.8333333, 0.07)]


def test_unseen_points_were_never_probed(monkeypatch, tmp_path, tt_conditions):
    measure, calls = recording(curved_in_last_cell)
    monkeypatch.setattr(tables, "measure", measure)
    task = Task(INVERTER, TimingGroup("A", "Y", "combinational", "negative_unate", list(ONE_STATE)), tt_conditions,
                Path("block.spice"), Path("inv.spice"), list(START_SLEWS), list(START_LOADS))
    characterise([task], build=str(tmp_path))

    assert task.converged and not task.failed
    assert calls[-1][0] == "unseen"
    before = {point for label, points in calls[:-1] for point in points}
    as_before = dataclasses.replace(task, measured={"": {point: {} for point in before}})
    assert calls[-1][1] == tables.unseen_points(as_before)
    assert not set(calls[-1][1]) & before

    # eight cells, three places each, less three edge midpoints probed in earlier rounds
    assert task.unseen["points"] == len(calls[-1][1]) == 21 and task.unseen["misses"] == []


@pytest.mark.parametrize("error, simulated, expected", [
    (0.0499,   1.0,    False),     # 5 % of the simulated value
    (0.0501,   1.0,    True),
    (0.0499,   -1.0,   False),     # negative delay, bound on its magnitude
    (0.0501,   -1.0,   True),
    (0.00199,  0.01,   False),     # 2 ps near zero
    (0.00201,  0.01,   True),
    (0.00199,  -0.01,  False),
    (0.00201,  -0.01,  True),
    (0.00199,  0.0,    False),
    (0.002,    0.04,   False),     # both bounds 2 ps
    (0.00201,  0.04,   True),
])
def test_unseen_miss(error, simulated, expected):
    assert tables.unseen_miss(error, simulated) is expected


@pytest.mark.parametrize("table_value, simulated, fails", [
    (1.0499,   1.0,   False),      # table above ngspice
    (1.0501,   1.0,   True),
    (0.9501,   1.0,   False),      # table below ngspice
    (0.9499,   1.0,   True),
    (0.01199,  0.01,  False),
    (0.01201,  0.01,  True),
    (0.00801,  0.01,  False),
    (0.00799,  0.01,  True),
])
def test_unseen_compares_table_with_ngspice(monkeypatch, tmp_path, tt_conditions, table_value, simulated, fails):
    task = group_task(tt_conditions)
    chosen = set(tables.unseen_points(task))
    monkeypatch.setattr(tables, "measure", synthetic(lambda slew, load: simulated if (slew, load) in chosen
                                                     else table_value))
    tables.measure([(task, task.grid())], str(tmp_path), "grid")
    task.converged = True
    tables.unseen([task], str(tmp_path))

    assert task.unseen["points"] == 12
    assert task.unseen["worst"]["cell_rise"]["error_ns"] == pytest.approx(abs(table_value - simulated), rel=1e-9)
    assert len(task.errors) == 12 * len(tables.KINDS)
    for entry in task.errors:
        assert entry.stage == "unseen" and entry.simulated == simulated
        assert entry.error == pytest.approx(table_value - simulated, rel=1e-9)
        assert entry.percent == pytest.approx(100 * (table_value - simulated) / simulated, rel=1e-9)
    assert tuple(task.unseen["worst"]["cell_rise"]["point"]) in chosen
    assert bool(task.failed) is fails
    assert len(task.unseen["misses"]) == (48 if fails else 0)
    if fails:
        error_ps = abs(table_value - simulated) * 1000
        assert task.failed == (f"unseen points miss 5 % or 2 ps: cell_rise at (0.2, 0.01): "
                               f"{error_ps:.2f} ps against {simulated * 1000:.2f} ps and 47 more")


def test_unseen_skips_a_failed_group(monkeypatch, tmp_path, tt_conditions):
    probed = []
    monkeypatch.setattr(tables, "measure", lambda pairs, build, label, settle_ns=None, every=False: probed.extend(
        point for task, points in pairs if not task.failed for point in points))
    task = group_task(tt_conditions)
    task.failed = "grid deck failed"
    tables.unseen([task], str(tmp_path))
    assert probed == []
    assert task.failed == "grid deck failed"
    assert task.unseen == {}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bound_share_takes_the_worst(order):
    relative = {"error_ns": 0.001,  "simulated_ns": 0.1}      # 1 ps against 2.5 ps
    absolute = {"error_ns": 0.0015, "simulated_ns": -0.01}    # 1.5 ps against the 1 ps floor
    entries = dict([(("cell_rise", relative), ("cell_fall", absolute))[index] for index in order])
    assert tables.bound_share(entries, tables.REFINE_PCT, tables.REFINE_NS) == pytest.approx(1.5, rel=1e-12)
    assert tables.bound_share({"cell_rise": relative}, tables.REFINE_PCT, tables.REFINE_NS) == pytest.approx(0.4)
    assert tables.bound_share({"cell_rise": relative}, tables.UNSEEN_PCT, tables.UNSEEN_NS) == pytest.approx(0.2)
    assert tables.bound_share({}, tables.UNSEEN_PCT, tables.UNSEEN_NS) is None


# ---------------------------------------------------------------------------
# Kit inverter in ngspice
# ---------------------------------------------------------------------------

def test_kit_inverter_settles_and_a_stuck_copy_fails_alone(tmp_path, kit_inverter, tt_conditions):
    block = render("tt", sorted({device.model for device in kit_inverter.devices}), tmp_path / "models")
    netlist = netlist_for_deck(kit_inverter, tmp_path / "netlists")
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(f".subckt {kit_inverter.name} A VGND VNB VPB VPWR Y\nr0 Y VGND 1k\n.ends\n")
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(ONE_STATE))
    slews, loads = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.181284]
    good = Task(kit_inverter, group, tt_conditions, block, netlist, slews, loads)
    bad = Task(kit_inverter, group, tt_conditions, block, stuck, slews, loads)

    # corners
    tables.settle([bad, good], str(tmp_path))
    assert good.failed == "" and good.measured == {}
    assert sorted(good.transition) == sorted(good.corners())
    light, heavy = good.transition[(0.01, 0.0005)], good.transition[(0.01, 0.181284)]
    assert 0.005 < light < 0.015 < 1.0 < heavy < 3.0
    assert good.transition[(1.5, 0.0005)] > light
    assert good.steps == {}
    assert sorted(good.fastest) == sorted(good.corners())
    assert all(good.fastest[corner] < good.transition[corner] for corner in good.corners())
    assert good.step_ps((0.01, 0.0005)) == 2.0
    assert good.step_ps((1.5, 0.181284)) == 40.0
    # a missing measurement may be an edge cut off by the window, so it is tried again
    assert bad.failed.startswith("output does not settle at the corners of the grid: ")
    assert f"{kit_inverter.name}/A-Y/all/settle3-0: " in bad.failed and "measurement(s) missing" in bad.failed
    assert bad.transition == {}

    # grid with each point's own step bound
    tables.measure([(task, task.grid()) for task in (bad, good)], str(tmp_path), "grid")
    assert good.failed == ""
    assert sorted(good.measured[""]) == sorted(good.grid())
    assert good.value((0.01, 0.181284), "rise_transition") == pytest.approx(heavy, rel=0.01)
    assert 0 < good.value((0.01, 0.0005), "fall_transition") < good.value((0.01, 0.01), "fall_transition")


# ---------------------------------------------------------------------------
# Side-state pruning
# ---------------------------------------------------------------------------

THREE_STATES = [SideState({"B": 0}, "negative_unate", "!B"),
                SideState({"B": 1}, "negative_unate", "B"),
                SideState({"C": 1}, "negative_unate", "C")]


def three_state_task(conditions, offsets: dict[str, float], states=THREE_STATES) -> Task:
    """A grid measured at three states, each a constant OFFSET above a common surface."""
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(states))
    task = Task(INVERTER, group, conditions, Path("block.spice"), Path("inv.spice"), list(SLEWS), list(LOADS))
    for state in states:
        task.measured[state.when] = {
            point: {kind: 0.1 + point[0] + 2 * point[1] + offsets[state.when].get(kind, 0.0) for kind in tables.KINDS}
            for point in task.grid()}
    return task


def test_a_state_slower_everywhere_is_the_only_one_kept(tt_conditions):
    task = three_state_task(tt_conditions, {"!B": {}, "B": {kind: 0.01 for kind in tables.KINDS}, "C": {}})
    tables.prune(task)
    assert task.active == ["B"]
    assert [arc.state.when for arc in task.arcs()] == ["B"]
    assert [arc.state.when for arc in task.arcs(every=True)] == ["!B", "B", "C"]


@pytest.mark.parametrize("order", [0, 1])
def test_states_slowest_in_different_tables_are_both_kept(tt_conditions, order):
    states = THREE_STATES if order == 0 else THREE_STATES[::-1]
    offsets = {"!B": {"cell_rise": 0.01}, "B": {"cell_fall": 0.01}, "C": {}}
    task = three_state_task(tt_conditions, offsets, states)
    tables.prune(task)
    assert sorted(task.active) == ["!B", "B"]


@pytest.mark.parametrize("offset, kept", [
    (0.00019, ["!B"]),     # within 0.2 ps of the slowest near a small value: the first state covers
    (0.00021, ["B"]),      # just past it
])
def test_pruning_tolerance_near_its_floor(tt_conditions, offset, kept):
    task = three_state_task(tt_conditions, {"!B": {}, "B": {kind: offset for kind in tables.KINDS}, "C": {}})
    for point in task.grid():
        for when in ("!B", "B", "C"):
            for kind in tables.KINDS:
                task.measured[when][point][kind] -= 0.1 + point[0] + 2 * point[1] - 0.01
    tables.prune(task)
    assert task.active == kept


@pytest.mark.parametrize("share, kept", [
    (0.0049, ["!B"]),      # within 0.5 % of the slowest
    (0.0051, ["B"]),
])
def test_pruning_tolerance_in_percent(tt_conditions, share, kept):
    task = three_state_task(tt_conditions, {"!B": {}, "B": {}, "C": {}})
    for point in task.grid():
        for kind in tables.KINDS:
            task.measured["B"][point][kind] *= 1 + share
    tables.prune(task)
    assert task.active == kept


def dropped_state_stand_in(bump_at):
    """A stand-in measure: state B is 1 ps slower everywhere, state C has a 50 ps bump where BUMP_AT says."""
    def delay(when, slew, load):
        base = 0.1 + 0.2 * slew + 2.0 * load
        bump = 0.05 if (when == "C" and bump_at(slew, load)) else 0.0
        return base + (0.001 if when == "B" else 0.0) + bump

    def measure(pairs, build, label, settle_ns=None, every=False):
        for task, points in pairs:
            for state in task.states(every):
                done = task.measured.setdefault(state.when, {})
                for point in points:
                    done[point] = {kind: delay(state.when, *point) for kind in tables.KINDS}
    return measure


def on_grid(slew, load):
    return any(abs(slew - grid) < 1e-12 for grid in SLEWS) or any(abs(load - grid) < 1e-12 for grid in LOADS)


def test_a_dropped_state_slowest_at_the_centres_is_kept_again(monkeypatch, tmp_path, tt_conditions):
    monkeypatch.setattr(tables, "measure", dropped_state_stand_in(lambda slew, load: not on_grid(slew, load)))
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(THREE_STATES))
    task = Task(INVERTER, group, tt_conditions, Path("block.spice"), Path("inv.spice"), list(SLEWS), list(LOADS))
    characterise([task], build=str(tmp_path))
    assert task.active == ["B", "C"]


@pytest.mark.xfail(strict=True, reason="a dropped side state that is slowest only in a small region of a cell, "
                                       "away from its centre and from the unseen points, escapes both the "
                                       "first round's check of every state and the A3 check")
def test_a_dropped_state_slowest_off_every_probe_is_caught(monkeypatch, tmp_path, tt_conditions):
    def near_a_corner(slew, load):
        return 0.1 < slew < 0.14 and 0.01 < load < 0.012
    monkeypatch.setattr(tables, "measure", dropped_state_stand_in(near_a_corner))
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(THREE_STATES))
    task = Task(INVERTER, group, tt_conditions, Path("block.spice"), Path("inv.spice"), list(SLEWS), list(LOADS))
    characterise([task], build=str(tmp_path))
    assert task.failed or "C" in task.active


def test_settle_does_not_retry_a_deck_that_fails_its_other_checks(monkeypatch, tmp_path, tt_conditions):
    calls = []

    def measure(pairs, build, label, settle_ns=None, every=False):
        calls.append(label)
        for task, points in pairs:
            task.failed = f"{task.cell.name}/A-Y/all/{label}-0: point {points[0]}: output crosses before the input ramp starts"

    monkeypatch.setattr(tables, "measure", measure)
    task = named_task(tt_conditions, "early")
    tables.settle([task], str(tmp_path))
    assert calls == ["settle1"]
    assert task.failed == "early/A-Y/all/settle1-0: point (0.1, 0.01): output crosses before the input ramp starts"
    assert task.transition == {}


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_is_the_largest_over_side_states(tt_conditions, order):
    states = THREE_STATES[:2] if order == 0 else THREE_STATES[1::-1]
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(states))
    point = (SLEWS[1], LOADS[1])
    task = Task(INVERTER, group, tt_conditions, Path("block.spice"), Path("inv.spice"), list(SLEWS), list(LOADS),
                charge=point)
    task.measured = {"!B": {point: {"capacitance": {"rise": 0.0021, "fall": 0.0030}}},
                     "B":  {point: {"capacitance": {"rise": 0.0050, "fall": 0.0019}}}}
    assert task.capacitance() == {"rise": 0.0050, "fall": 0.0030}


def test_capacitance_missing_at_one_state_fails(tt_conditions):
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(THREE_STATES[:2]))
    point = (SLEWS[1], LOADS[1])
    task = Task(INVERTER, group, tt_conditions, Path("block.spice"), Path("inv.spice"), list(SLEWS), list(LOADS),
                charge=point)
    task.measured = {"!B": {point: {"capacitance": {"rise": 0.0021, "fall": 0.0030}}}, "B": {point: {}}}
    with pytest.raises(ErsaError, match="input charge not measured at every side state"):
        task.capacitance()
