# ---------------------------------------------------------------------------
# test_tables.py : tests of interpolation, deck checks and grid refinement
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from ersa import tables
from ersa.data import Cell, ErsaError, SideState, TimingGroup
from ersa.decks import Arc, table_jobs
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
    def measure(pairs, build, label):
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
