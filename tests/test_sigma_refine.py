# ---------------------------------------------------------------------------
# test_sigma_refine.py : sigma points refined between their checks
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ersa import montecarlo, pending, sensitivity, tables, variation, views
from ersa.data import Cell, ErsaError, Sensitivity, SideState, Table, TimingGroup, TimingTables
from ersa.simulation import DeckError, Job
from ersa.tables import Task

CELL  = Cell(name="nand", path="nand.spice", ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
             inputs=["A", "B"], outputs=["Y"], power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ---------------------------------------------------------------------------
# Share of the bound
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reading, model, passes", [
    (0.01199, 0.010, True),       # 19.9 % over
    (0.01201, 0.010, False),      # 20.1 % over
    (0.00801, 0.010, True),       # 19.9 % under
    (0.00799, 0.010, False),      # 20.1 % under
    (0.00149, 0.001, True),       # 0.49 ps over, under the 0.5 ps floor
    (0.00151, 0.001, False),      # 0.51 ps over
    (0.00051, 0.001, True),       # 0.49 ps under
    (0.00049, 0.001, False),      # 0.51 ps under
])
def test_check_share_just_inside_and_past_each_limit(reading, model, passes):
    assert (sensitivity.check_share(reading, model) <= 1.0) is passes


def test_check_share_takes_its_bound_on_the_model_sigma():
    assert sensitivity.check_share(0.0080, 0.0100) == pytest.approx(0.0020 / 0.0020)
    assert sensitivity.check_share(0.0100, 0.0080) == pytest.approx(0.0020 / 0.0016)


@pytest.mark.parametrize("reading, model", [(-0.001, 0.01), (0.01, -0.001), (math.nan, 0.01), (0.01, math.nan),
                                            (math.inf, 0.01)])
def test_check_share_of_a_negative_or_garbled_sigma_fails(reading, model):
    with pytest.raises(ErsaError, match="is not a finite number of 0 or more"):
        sensitivity.check_share(reading, model)


def test_check_result_text_names_part_kind_and_point():
    record = Sensitivity("cell_rise", 0.6, 0.04, "B", 0.1, mismatch={"XNA": 0.010})
    result = sensitivity.CheckResult("mismatch", record, 0.010, 0.0125)
    assert result.point == (0.6, 0.04)
    assert result.text() == ("mismatch sigma of cell_rise at 0.6 ns, 40 fF reads 12.500 ps between the sigma points "
                             "against 10.000 ps by the model, 1.25 of the bound")


# ---------------------------------------------------------------------------
# Check on a hand-built task
# ---------------------------------------------------------------------------

INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [0.01, 0.02, 0.05]
VALUES  = [[0.001, 0.002, 0.004], [0.003, 0.005, 0.008], [0.006, 0.009, 0.015]]
CENTRE  = (0.2, 0.015)          # centre of the first cell: (1 + 3 + 2 + 5) / 4 = 2.75 ps
LAST    = (0.6, 0.04)           # last interval of both axes, u 0.75 and v 2/3: 11.5 ps


class PolyCD:
    name, distribution, std, percent, nominal, sigma, source = \
        "sw_polycd", "gauss", 1.5e-9, False, 0.0, 1.5e-9, "parameters_fet_tt.spice"

    def value(self, sign: int) -> float:
        return sign * self.sigma


def one_state_task(conditions, slews, loads, related: str = "A") -> Task:
    conditions.slew_axis, conditions.load_axis = list(slews), list(loads)
    group = TimingGroup(related, "Y", "combinational", "negative_unate", [SideState({}, "negative_unate", "")])
    return Task(CELL, group, conditions, Path("block.spice"), Path("nand.spice"), list(slews), list(loads))


def nominal_entry(slew: float, load: float) -> dict:
    return {kind: 0.05 + 0.1 * number + slew + 2.0 * load for number, kind in enumerate(KINDS)}


def symmetric_runs(points, mismatch, global_) -> dict:
    """Runs of one side state whose two signs move each entry evenly about its nominal."""
    runs = {("nominal", ""): {0: {point: nominal_entry(*point) for point in points}}}
    for key, slope in ((("global", "sw_polycd"), global_), (("mismatch", "XNA"), mismatch)):
        runs[key] = {sign: {point: {kind: value + sign * slope(kind, *point)
                                    for kind, value in nominal_entry(*point).items()}
                            for point in points}
                     for sign in (1, -1)}
    return runs


def hand_task(conditions) -> Task:
    task = one_state_task(conditions, INDEX_1, INDEX_2)
    task.measured = {"": {point: nominal_entry(*point) for point in (CENTRE, LAST)}}
    task.sigma = {kind: Table(list(INDEX_1), list(INDEX_2), [list(row) for row in VALUES]) for kind in KINDS}
    task.global_sigma = {kind: Table(list(INDEX_1), list(INDEX_2), [[2.0 * value for value in row] for row in VALUES])
                         for kind in KINDS}
    return task


def hand_grid(checks) -> sensitivity.SigmaGrid:
    return sensitivity.SigmaGrid([PolyCD()], {"XNA": 0.004}, [], sensitivity.NOMINAL_RUN, list(INDEX_1),
                                 list(INDEX_2), checks=list(checks))


def test_check_reads_the_tables_bilinearly_off_the_grid_and_in_the_last_interval(tt_conditions):
    task = hand_task(tt_conditions)
    model = {CENTRE: 0.0024, LAST: 0.0110}
    runs = symmetric_runs([CENTRE, LAST], lambda kind, slew, load: model[(slew, load)],
                          lambda kind, slew, load: -2.0 * model[(slew, load)])
    results = sensitivity.check(task, hand_grid([CENTRE, LAST]), {"": runs})

    assert len(results) == 2 * 2 * len(KINDS)
    found = {(result.part, result.record.kind, result.point): result for result in results}
    for kind in KINDS:
        assert found[("mismatch", kind, CENTRE)].reading == pytest.approx(0.00275, rel=1e-12)
        assert found[("mismatch", kind, LAST)].reading == pytest.approx(0.0115, rel=1e-12)
        assert found[("global", kind, CENTRE)].reading == pytest.approx(0.0055, rel=1e-12)
        assert found[("global", kind, LAST)].reading == pytest.approx(0.0230, rel=1e-12)
        assert found[("mismatch", kind, CENTRE)].model == pytest.approx(0.0024)
        assert found[("mismatch", kind, LAST)].model == pytest.approx(0.0110)
        assert found[("global", kind, LAST)].model == pytest.approx(0.0220)

    # 0.35 ps off on the 0.5 ps floor, 0.5 ps on 2.2 ps, 0.7 ps on 0.96 ps, 1 ps on 4.4 ps
    assert found[("mismatch", "cell_rise", CENTRE)].share == pytest.approx(0.35 / 0.5)
    assert found[("mismatch", "cell_rise", LAST)].share == pytest.approx(0.5 / 2.2)
    assert found[("global", "cell_rise", CENTRE)].share == pytest.approx(0.7 / 0.96)
    assert found[("global", "cell_rise", LAST)].share == pytest.approx(1.0 / 4.4)
    assert [(record.kind, record.slew, record.load) for record in task.sigma_checks] == \
        [(kind, *point) for kind in sorted(KINDS) for point in (CENTRE, LAST)]


def test_check_without_a_check_point_fails(tt_conditions):
    with pytest.raises(ErsaError, match="no check point between the sigma points"):
        sensitivity.check(hand_task(tt_conditions), hand_grid([]), {"": {}})


def test_check_without_the_perturbed_runs_of_a_check_point_fails(tt_conditions):
    runs = symmetric_runs([CENTRE], lambda *point: 0.001, lambda *point: 0.002)
    with pytest.raises(ErsaError, match=r"perturbed runs missing at \(0.6, 0.04\)|missing from a perturbed run"):
        sensitivity.check(hand_task(tt_conditions), hand_grid([CENTRE, LAST]), {"": runs})


# ---------------------------------------------------------------------------
# Refinement loop, every run stubbed
# ---------------------------------------------------------------------------

SLEWS    = [0.01, 0.05, 0.2, 0.8]
LOADS    = [0.001, 0.005, 0.02, 0.08]
NOTCH    = (0.125, 0.0125)      # centre of the cell [0.05, 0.2] x [0.005, 0.02]
CENTRES  = [(slew, load) for slew in (0.03, 0.125, 0.5) for load in (0.003, 0.0125, 0.05)]
QUARTERS = [(slew, load) for slew in (0.0875, 0.1625) for load in (0.00875, 0.01625)]


def bilinear(kind: str, slew: float, load: float) -> float:
    """A sigma in ns that the sigma points read exactly anywhere between them."""
    return (1.0 + 0.1 * KINDS.index(kind)) * (0.002 + 0.004 * slew + 0.02 * load + 0.1 * slew * load)


def tent(slew: float, load: float) -> float:
    """1 at NOTCH, 0 outside its cell, bilinear in each quarter of the cell."""
    def side(value, low, centre, high):
        if low <= value <= centre:
            return (value - low) / (centre - low)
        if centre < value <= high:
            return (high - value) / (high - centre)
        return 0.0
    return side(slew, 0.05, NOTCH[0], 0.2) * side(load, 0.005, NOTCH[1], 0.02)


def dip(kind: str, slew: float, load: float) -> float:
    return bilinear(kind, slew, load) - 0.001 * tent(slew, load)


def notch(kind: str, slew: float, load: float) -> float:
    """3 ps off at NOTCH alone, so each cell that has NOTCH as a corner reads 0.75 ps off at its centre."""
    return bilinear(kind, slew, load) - (0.003 if (slew, load) == NOTCH else 0.0)


def understated(kind: str, slew: float, load: float) -> float:
    return bilinear(kind, slew, load) + (0.0 if slew in SLEWS and load in LOADS else 0.020)


def refine(monkeypatch, task: Task, mismatch, failing: str = "", failing_nominal: str = "", screen=None,
           linear=(), bent=()) -> dict:
    """characterise on TASK with no deck run: MISMATCH gives the device's sensitivity in ns, global is twice it.

    FAILING names a perturbed deck label whose first deck fails; FAILING_NOMINAL fails the nominal runs.
    LINEAR are more tasks of the same sensitivities, BENT more whose runs move the same way at both signs.
    SCREEN is called with the groups that characterise screens and the calls made so far.
    """
    calls = {"measure": [], "labels": [], "jobs": [], "decks": []}
    bent_ids = {id(owner) for owner in bent}
    monkeypatch.setattr(variation, "global_statistics", lambda process, models: [PolyCD()])
    monkeypatch.setattr(variation, "mismatch_sigmas", lambda cell, process: {"XNA": 0.004})
    monkeypatch.setattr(variation, "render_global", lambda process, models, folder, values: task.block)

    def measure(found, build, label):
        calls["measure"].append((label, [point for _, points in found for point in points]))
        for owner, points in found:
            if failing_nominal:
                owner.failed, owner.unsettled = failing_nominal, True
                continue
            owner.measured.setdefault("", {}).update({point: nominal_entry(*point) for point in points})

    def perturbed(owner, arc, points, variant, block, shift, label="sigma"):
        calls["labels"].append(label)
        calls["jobs"].append((owner.group.related_pin, label))
        return [Job(f"{label} {variant.label}", "", [], {"points": list(points), "variant": variant,
                                                         "owner": id(owner)})]

    def run(jobs, build, label="", keep_going=False):
        calls["decks"].append(len(jobs))
        results = []
        for job in jobs:
            variant = job.meta["variant"]
            if failing and job.name == failing:
                results.append(DeckError(f"{job.name}: made-up deck failure"))
                continue
            slope = {"nominal": lambda *point: 0.0, "global": lambda *point: 2.0 * mismatch(*point),
                     "mismatch": mismatch}[variant.kind]
            sign = 1 if job.meta["owner"] in bent_ids else variant.sign
            results.append({point: {kind: value + sign * slope(kind, *point)
                                    for kind, value in nominal_entry(*point).items()}
                            for point in job.meta["points"]})
        return results

    monkeypatch.setattr(tables, "measure", measure)
    monkeypatch.setattr(sensitivity, "perturbed_jobs", perturbed)
    monkeypatch.setattr(sensitivity, "run_decks", run)
    monkeypatch.setattr(sensitivity, "point_results", lambda job, values, conditions: values)
    sensitivity.characterise([task, *linear, *bent], "build", "tt",
                             None if screen is None else lambda ready: screen(ready, calls))
    return calls


def refine_task(conditions, related: str = "A") -> Task:
    task = one_state_task(conditions, SLEWS, LOADS, related)
    task.measured = {"": {(slew, load): nominal_entry(slew, load) for slew in SLEWS for load in LOADS}}
    return task


def round_of(number, slews, loads, checks, missed, insert_slews=(), insert_loads=()) -> dict:
    return {"round": number, "slews": slews, "loads": loads, "checks": checks, "missed": missed,
            "insert_slews": list(insert_slews), "insert_loads": list(insert_loads)}


def check_points(task: Task) -> set:
    return {(record.slew, record.load) for record in task.sigma_checks}


def test_the_limits_are_those_of_a5_and_the_refinement_plan():
    assert (sensitivity.CHECK_PCT, sensitivity.CHECK_NS) == (20.0, 0.0005)
    assert (sensitivity.SIGMA_ROUNDS, sensitivity.MAX_SIGMA_POINTS) == (4, 24)
    assert sensitivity.BETWEEN_MISS == "sigma between the sigma points misses the A5 bound"


def test_a_bilinear_sigma_converges_in_round_one_with_nine_checks(monkeypatch, tt_conditions):
    task = refine_task(tt_conditions)
    calls = refine(monkeypatch, task, bilinear)

    assert task.sigma_failed == "" and task.failed == ""
    between = task.variation["between"]
    assert between["rounds"] == [round_of(1, 4, 4, 9, 0)]
    assert between["checks"] == 9 and between["share"] < 1e-9
    assert all(table.index_1 == SLEWS and table.index_2 == LOADS for table in task.sigma.values())
    assert len(task.sigma_checks) == 9 * len(KINDS) and len(task.sensitivities) == 16 * len(KINDS)
    assert check_points(task) == set(CENTRES)

    # the first sigma points are on the measured grid, so only the centres get nominal runs
    assert calls["measure"] == [("sigma-points1", CENTRES)]
    assert calls["labels"][:5] == ["sigma"] * 5 and set(calls["labels"][5:]) == {"check1"}
    assert calls["decks"] == [5, 5]


def test_a_dip_in_one_cell_inserts_its_centre_and_converges_in_round_two(monkeypatch, tt_conditions):
    task = refine_task(tt_conditions)
    calls = refine(monkeypatch, task, dip)

    assert task.sigma_failed == ""
    assert task.variation["between"]["rounds"] == [round_of(1, 4, 4, 9, 1, [NOTCH[0]], [NOTCH[1]]),
                                                   round_of(2, 5, 5, 13, 0)]
    table = task.sigma["cell_rise"]
    assert table.index_1 == [0.01, 0.05, NOTCH[0], 0.2, 0.8]
    assert table.index_2 == [0.001, 0.005, NOTCH[1], 0.02, 0.08]
    assert table.values[2][2] == pytest.approx(dip("cell_rise", *NOTCH))
    assert [label for label, _ in calls["measure"]] == ["sigma-points1", "sigma-points2"]
    assert {"sigma2", "check2"} <= set(calls["labels"])

    # the eight cells whose centre held are confirmed, so their halves get no new centre
    assert check_points(task) == set(CENTRES) | set(QUARTERS)

    # NOTCH was run as a check point, so as a sigma point it is not run again
    new_points = [(slew, load) for slew in table.index_1 for load in table.index_2
                  if slew not in SLEWS or load not in LOADS]
    assert sorted(calls["measure"][1][1]) == sorted([point for point in new_points if point != NOTCH] + QUARTERS)


def test_a_confirmed_cell_holds_its_halves_after_a_neighbour_is_split():
    grid = sensitivity.SigmaGrid([], {}, [], sensitivity.NOMINAL_RUN, [0.0, 1.0, 2.0], [0.0, 1.0],
                                 checks=[(0.5, 0.5), (1.5, 0.5)], confirmed=[(0.0, 1.0, 0.0, 1.0)])
    grid.slews, grid.loads = [0.0, 1.0, 1.5, 2.0], [0.0, 0.5, 1.0]

    # the right cell is split at its check; the confirmed left cell is split in load only
    assert grid.open_cells() == [(1.0, 1.5, 0.0, 0.5), (1.0, 1.5, 0.5, 1.0), (1.5, 2.0, 0.0, 0.5),
                                 (1.5, 2.0, 0.5, 1.0)]
    grid.confirmed = []
    assert (0.0, 1.0, 0.0, 0.5) in grid.open_cells() and (0.0, 1.0, 0.5, 1.0) in grid.open_cells()


def test_a_cell_with_a_check_strictly_inside_gets_no_second_centre():
    grid = sensitivity.SigmaGrid([], {}, [], sensitivity.NOMINAL_RUN, [0.0, 1.0, 2.0], [0.0, 1.0],
                                 checks=[(0.25, 0.75), (1.0, 0.5), (2.0, 1.0)])
    assert grid.open_cells() == [(1.0, 2.0, 0.0, 1.0)]


def test_a_sigma_that_never_holds_fails_after_the_last_round(monkeypatch, tt_conditions):
    task = refine_task(tt_conditions)
    calls = refine(monkeypatch, task, notch)

    assert task.sigma_failed.startswith(f"{sensitivity.BETWEEN_MISS} after {sensitivity.SIGMA_ROUNDS} rounds at "
                                        f"4 check point(s), worst ")
    assert task.failed == ""
    rounds = task.variation["between"]["rounds"]

    # each round checks only the cells around NOTCH, the others stay confirmed
    assert [(found["slews"], found["loads"], found["checks"], found["missed"]) for found in rounds] == \
        [(4, 4, 9, 1), (5, 5, 13, 4), (7, 7, 29, 4), (9, 9, 45, 4), (11, 11, 61, 4)]
    assert rounds[1]["insert_slews"] == [0.0875, 0.1625] and rounds[1]["insert_loads"] == [0.00875, 0.01625]
    assert rounds[-1]["insert_slews"] == [] and rounds[-1]["insert_loads"] == []
    assert len(task.sigma["cell_rise"].index_1) == 11 and task.sensitivities
    assert len(calls["decks"]) == 1 + sensitivity.SIGMA_ROUNDS + 1


def ridge(kind: str, slew: float, load: float) -> float:
    """8 ps times a slew tent over NOTCH's column and a load parabola that is 0 at NOTCH and 1 at its cell's edges.

    NOTCH's cell holds at its centre in round 1, while the cells above and
    below it in the column miss and split it at NOTCH's slew; read along
    that line, NOTCH then misses.
    """
    across = max(0.0, 1.0 - abs(slew - NOTCH[0]) / 0.075)
    return bilinear(kind, slew, load) + 0.008 * across * ((load - NOTCH[1]) / 0.0075) ** 2


def test_a_converged_grid_reads_every_cell_centre_within_the_bound(monkeypatch, tt_conditions):
    task = refine_task(tt_conditions)
    refine(monkeypatch, task, ridge)

    assert task.sigma_failed == ""
    misses = []
    for kind, table in task.sigma.items():
        for slew in zip(table.index_1, table.index_1[1:]):
            for load in zip(table.index_2, table.index_2[1:]):
                point = tables.centre((*slew, *load))
                reading = tables.interpolate(table.index_1, table.index_2, table.values, *point)
                if sensitivity.check_share(reading, ridge(kind, *point)) > 1.0:
                    misses.append((kind, point))
    assert misses == []


@pytest.mark.parametrize("limit, reason", [
    (11, f"{sensitivity.BETWEEN_MISS} after {sensitivity.SIGMA_ROUNDS} rounds"),
    (10, f"{sensitivity.BETWEEN_MISS}, and splitting its cells would grow a sigma axis past 10 points"),
])
def test_a_sigma_axis_may_reach_the_most_sigma_points_but_not_pass_it(monkeypatch, tt_conditions, limit, reason):
    monkeypatch.setattr(sensitivity, "MAX_SIGMA_POINTS", limit)
    task = refine_task(tt_conditions)
    refine(monkeypatch, task, notch)
    assert task.sigma_failed.startswith(reason)


@pytest.mark.parametrize("rounds, reached", [(4, 11), (3, 9)])
def test_the_number_of_inserting_rounds_bounds_the_grid(monkeypatch, tt_conditions, rounds, reached):
    monkeypatch.setattr(sensitivity, "SIGMA_ROUNDS", rounds)
    task = refine_task(tt_conditions)
    calls = refine(monkeypatch, task, notch)
    assert task.sigma_failed.startswith(f"{sensitivity.BETWEEN_MISS} after {rounds} rounds")
    assert len(task.variation["between"]["rounds"]) == rounds + 1
    assert len(task.sigma["cell_rise"].index_1) == reached and len(calls["decks"]) == rounds + 2


def test_a_sigma_that_misses_everywhere_stops_at_the_most_sigma_points(monkeypatch, tt_conditions):
    monkeypatch.setattr(sensitivity, "MAX_SIGMA_POINTS", 12)
    task = refine_task(tt_conditions)
    calls = refine(monkeypatch, task, understated)

    assert task.sigma_failed.startswith(f"{sensitivity.BETWEEN_MISS}, and splitting its cells would grow a sigma "
                                        f"axis past {sensitivity.MAX_SIGMA_POINTS} points; worst ")
    rounds = task.variation["between"]["rounds"]

    # each new centre reads 5 ps under the model; 7 of the 36 hold where the model is past 25 ps
    assert [(found["slews"], found["loads"], found["checks"], found["missed"]) for found in rounds] == \
        [(4, 4, 9, 9), (7, 7, 45, 29)]
    assert len(rounds[-1]["insert_slews"]) == 6
    assert len(task.sigma["cell_rise"].index_1) == 7 and len(calls["decks"]) == 3


def test_a_failed_check_deck_leaves_the_sigma_out_and_the_nominal_tables_in(monkeypatch, tt_conditions):
    task = refine_task(tt_conditions)
    calls = refine(monkeypatch, task, bilinear, failing="check1 XNA+")

    assert task.sigma_failed == "check1 XNA+: made-up deck failure"
    assert task.failed == "" and "between" not in task.variation and task.sigma_checks == []

    # the tables of the first sigma points stay on the task for the saved model
    assert task.sigma["cell_rise"].index_1 == SLEWS and len(task.sensitivities) == 16 * len(KINDS)
    assert len(calls["decks"]) == 2


def test_a_failed_deck_at_the_first_sigma_points_stops_before_any_round(monkeypatch, tt_conditions):
    task = refine_task(tt_conditions)
    screened = []
    calls = refine(monkeypatch, task, bilinear, failing="sigma XNA+",
                   screen=lambda ready, made: screened.append(ready))

    assert task.sigma_failed == "sigma XNA+: made-up deck failure"
    assert task.failed == "" and task.sigma == {} and task.sensitivities == []
    assert screened == [[]] and calls["measure"] == [] and calls["decks"] == [5]


def test_a_failed_nominal_run_at_a_check_point_leaves_the_sigma_out_and_the_nominal_tables_in(monkeypatch,
                                                                                              tt_conditions):
    task = refine_task(tt_conditions)
    calls = refine(monkeypatch, task, bilinear, failing_nominal="deck sigma-points1-0: made-up failure")

    assert task.sigma_failed == ("nominal run at a sigma or check point failed: deck sigma-points1-0: made-up "
                                 "failure")
    assert (task.failed, task.unsettled) == ("", False)
    assert set(calls["labels"]) == {"sigma"} and calls["decks"] == [5, 0]
    assert "between" not in task.variation


# ---------------------------------------------------------------------------
# Screen between the first sigma points and refinement
# ---------------------------------------------------------------------------

def test_the_screen_gets_the_groups_whose_linear_model_holds_once_before_any_check_deck(monkeypatch,
                                                                                       tt_conditions):
    first, second, bent = (refine_task(tt_conditions, related) for related in ("A", "B", "C"))
    screened = []

    def screen(ready, made):
        screened.append(([task.group.related_pin for task in ready], list(made["labels"]), list(made["measure"]),
                         all(task.sigma and task.sensitivities for task in ready)))

    calls = refine(monkeypatch, first, bilinear, screen=screen, linear=[second], bent=[bent])

    assert len(screened) == 1
    pins, labels, measured, filled = screened[0]
    assert pins == ["A", "B"] and filled
    assert labels == ["sigma"] * 15 and measured == []
    assert bent.sigma_failed.startswith("the linear model does not hold: ")
    assert "between" not in bent.variation and [label for pin, label in calls["jobs"] if pin == "C"] == ["sigma"] * 5
    assert first.sigma_failed == second.sigma_failed == ""
    assert first.variation["between"]["rounds"] == second.variation["between"]["rounds"] == [round_of(1, 4, 4, 9, 0)]


def test_a_group_that_the_screen_leaves_out_is_not_refined(monkeypatch, tt_conditions):
    first, second = refine_task(tt_conditions, "A"), refine_task(tt_conditions, "B")

    def screen(ready, made):
        second.sigma_failed = "the linear model misses its playback: made up"

    calls = refine(monkeypatch, first, dip, screen=screen, linear=[second])

    assert second.sigma_failed == "the linear model misses its playback: made up"
    assert "between" not in second.variation and second.sigma_checks == []
    assert [label for pin, label in calls["jobs"] if pin == "B"] == ["sigma"] * 5
    assert second.sigma["cell_rise"].index_1 == SLEWS
    assert len(second.measured[""]) == len(SLEWS) * len(LOADS)

    # the other group refines as it would alone
    assert first.sigma_failed == ""
    assert [found["slews"] for found in first.variation["between"]["rounds"]] == [4, 5]
    assert [len(points) for _, points in calls["measure"]] == [9, 12]


# ---------------------------------------------------------------------------
# Sigma axes in the views
# ---------------------------------------------------------------------------

NOMINAL_1 = [0.01, 0.1, 1.0]
NOMINAL_2 = [0.001, 0.01, 0.1]


def nominal_tables() -> TimingTables:
    values = [[0.1 + 0.01 * row + 0.001 * column for column in range(3)] for row in range(3)]
    return TimingTables(TimingGroup("A", "Y", "combinational", "negative_unate"),
                        cell_rise=Table(list(NOMINAL_1), list(NOMINAL_2), values))


def sigma_on(index_1, index_2) -> dict:
    return {"cell_rise": Table(list(index_1), list(index_2), [[0.001, 0.002], [0.003, 0.004]])}


@pytest.mark.parametrize("index_1, index_2", [([0.05, 0.5], [0.005, 0.05]), ([0.01, 1.0], [0.001, 0.1])],
                         ids=["between", "on the outer points"])
def test_sigma_axes_between_or_on_the_outer_nominal_points_are_accepted(index_1, index_2):
    views.check_sigma(nominal_tables(), sigma_on(index_1, index_2), "group", "ocv_sigma")


@pytest.mark.parametrize("index_1, index_2, message", [
    ([0.05, 1.0 * (1 + 1e-6)], [0.005, 0.05], "index_1 value 1.000001 lies outside the nominal cell_rise index_1"),
    ([0.01 * (1 - 1e-6), 0.5], [0.005, 0.05], "index_1 value 0.00999999 lies outside the nominal cell_rise index_1"),
    ([0.05, 0.5], [0.001 * (1 - 1e-6), 0.05], "index_2 value 0.000999999 lies outside the nominal cell_rise index_2"),
    ([0.05, 0.5], [0.005, 0.1 * (1 + 1e-6)], "index_2 value 0.1000001 lies outside the nominal cell_rise index_2"),
], ids=["past the last slew", "before the first slew", "before the first load", "past the last load"])
def test_a_sigma_axis_just_outside_the_nominal_range_fails(index_1, index_2, message):
    with pytest.raises(ErsaError, match=f"^group ocv_sigma cell_rise: {message}"):
        views.check_sigma(nominal_tables(), sigma_on(index_1, index_2), "group", "ocv_sigma")


# ---------------------------------------------------------------------------
# Between the sigma points in `ersa montecarlo`
# ---------------------------------------------------------------------------

GROUP = ("ersa_nand3_1", "A", "Y", "combinational", "negative_unate")


def check_entry(point, mismatch: float, global_: float, kind: str = "cell_rise") -> dict:
    return {"kind": kind, "slew": point[0], "load": point[1], "state": "B&C", "nominal": 0.1,
            "global_": {"p": global_}, "mismatch": {"m": mismatch}}


def between_model(checks, written: bool = True, left_out: str = "") -> dict:
    group = dict(zip(("cell", "related_pin", "pin", "timing_type", "timing_sense"), GROUP),
                 written=written, left_out=left_out, variation={},
                 base={"slews": list(INDEX_1), "loads": list(INDEX_2)}, entries=[], checks=list(checks))
    return {"corner": "tt_025C_1v80", "groups": [group]}


def between_library(values=VALUES) -> dict:
    sigma = {"cell_rise": {"index_1": list(INDEX_1), "index_2": list(INDEX_2), "values": [list(row) for row in values],
                           "sigma_type": "early_and_late"}}
    timing = {"related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate", "sigma": sigma}
    return {"attributes": {"time_unit": "1ns"}, "cells": {"ersa_nand3_1": {"pins": {"Y": {"timing": [timing]}}}}}


def between_csv() -> dict:
    return {(*GROUP, "cell_rise", slew, load): 2.0 * VALUES[row][column]
            for row, slew in enumerate(INDEX_1) for column, load in enumerate(INDEX_2)}


def between(model, library=None, rows=None, pending_rows=()) -> tuple[list[str], bool]:
    return montecarlo.between_lines(model, library or between_library(), between_csv() if rows is None else rows,
                                    1.0, list(pending_rows))


WHERE = "ersa_nand3_1 A->Y combinational negative_unate"


def test_a_written_group_whose_checks_read_within_the_bound_passes():
    lines, passed = between(between_model([check_entry(CENTRE, 0.00275, 0.0055), check_entry(LAST, 0.0115, 0.023)]))
    assert passed, lines
    assert lines[0] == f"  {WHERE}: 4 readings, worst 0.00 of the bound  ok"


EARLY = (0.15, 0.0125)          # u and v 0.25 in the first cell: 1.8125 ps


# The table reads 1.8125 ps at EARLY, 2.75 ps at CENTRE and 11.5 ps at LAST, global twice that
@pytest.mark.parametrize("point, model, global_, passes", [
    (CENTRE, 0.00226, 0.0055, True),     # reads 0.49 ps over the model, on the 0.5 ps floor
    (CENTRE, 0.00224, 0.0055, False),    # 0.51 ps over
    (EARLY, 0.00230, 0.003625, True),    # reads 0.4875 ps under the model, on the floor
    (EARLY, 0.00232, 0.003625, False),   # 0.5075 ps under
    (LAST, 0.00959, 0.023, True),        # reads 19.9 % of the model over it
    (LAST, 0.00958, 0.023, False),       # 20.04 % over
    (LAST, 0.01437, 0.023, True),        # 19.97 % under
    (LAST, 0.01438, 0.023, False),       # 20.03 % under
], ids=["floor over inside", "floor over past", "floor under inside", "floor under past", "20 % over inside",
        "20 % over past", "20 % under inside", "20 % under past"])
def test_a_check_just_inside_or_past_the_bound_passes_or_fails(point, model, global_, passes):
    lines, passed = between(between_model([check_entry(point, model, global_)]))
    assert passed is passes
    assert lines[0].endswith("  ok" if passes else "  FAIL")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_two_unequal_checks_is_reported_in_both_orders(order):
    # 0.35 ps off on the 0.5 ps floor at the centre, 0.5 ps off on 2.2 ps in the last interval
    checks = [check_entry(CENTRE, 0.0024, 0.0055), check_entry(LAST, 0.0110, 0.023)]
    lines, passed = between(between_model([checks[index] for index in order]))
    assert passed
    assert lines == [f"  {WHERE}: 4 readings, worst 0.70 of the bound  ok",
                     "      mismatch cell_rise at 0.2 ns, 15 fF reads 2.750 ps from the Liberty against 2.400 ps by "
                     "the saved model"]


def test_the_global_part_is_read_from_the_csv_between_its_rows():
    lines, passed = between(between_model([check_entry(LAST, 0.0115, 0.0185)]))
    assert not passed
    assert lines == [f"  {WHERE}: 2 readings, worst 1.22 of the bound  FAIL",
                     "      global cell_rise at 0.6 ns, 40 fF reads 23.000 ps from the CSV against 18.500 ps by "
                     "the saved model"]


def test_a_written_group_without_checks_fails():
    lines, passed = between(between_model([]))
    assert not passed
    assert lines == [f"  FAIL {WHERE}: no check point between the sigma points is saved"]


LEFT_OUT = f"{sensitivity.BETWEEN_MISS} after 3 rounds at 4 check(s), worst made up"


@pytest.mark.parametrize("rows, passes", [
    ([], False),
    ([pending.Row("spec:M7", f"groups without LVF: {WHERE} (A5 between the sigma points)", 3)], True),
    ([pending.Row("spec:M7", f"groups without LVF: {WHERE} (between the sigma points)", 3)], False),
    ([pending.Row("todo:A5", f"groups without LVF: {WHERE} (A5 between the sigma points)", 3)], False),
    ([pending.Row("spec:M7", "groups without LVF: ersa_nand3_1 B->Y combinational negative_unate (A5)", 3)], False),
], ids=["no row", "named with A5", "named without A5", "todo row", "another arc"])
def test_a_group_left_out_for_a_missed_check_passes_only_when_listed(rows, passes):
    lines, passed = between(between_model([], written=False, left_out=LEFT_OUT), pending_rows=rows)
    assert passed is passes
    if not passes:
        assert lines == [f"  FAIL {WHERE}: left out for a check between its sigma points, but not named in the "
                         f"pending list"]


def test_a_group_left_out_for_another_reason_is_not_read_here():
    lines, passed = between(between_model([], written=False, left_out="the linear model does not hold: made up"))
    assert passed and lines == []


@pytest.mark.parametrize("model, library, message", [
    (between_model([check_entry(CENTRE, math.nan, 0.0055)]), None, "is not a finite number of 0 or more"),
    (between_model([check_entry(CENTRE, 0.00275, 0.0055)]),
     between_library([[-0.012, 0.002, 0.004], [0.003, 0.005, 0.008], [0.006, 0.009, 0.015]]),
     "sigma -0.0005 is not a finite number of 0 or more"),
    (between_model([check_entry((0.8, 0.015), 0.00275, 0.0055)]), None, "lies outside the sigma table"),
], ids=["check entry not a number", "negative reading", "check off the table"])
def test_a_garbled_check_or_table_fails(model, library, message):
    lines, passed = between(model, library)
    assert not passed
    assert any(line.startswith(f"  FAIL {WHERE}: mismatch cell_rise at") and message in line for line in lines), lines
    assert not any(line.endswith("  ok") for line in lines), lines


CSV_GRID_MISS = "the global sigma CSV's cell_rise points are not those of the ocv_sigma table"


def csv_without(keep) -> dict:
    return {key: value for key, value in between_csv().items() if keep(key[6], key[7])}


@pytest.mark.parametrize("rows", [
    csv_without(lambda slew, load: slew != INDEX_1[1]),
    csv_without(lambda slew, load: load != INDEX_2[-1]),
    {(*key[:7], 0.03 if key[7] == 0.02 else key[7]): value for key, value in between_csv().items()},
    {**between_csv(), **{(*GROUP, "cell_rise", slew, 0.08): 0.001 for slew in INDEX_1}},
], ids=["a row of slews missing", "the last load missing", "a load moved", "a load added"])
def test_a_global_csv_whose_grid_is_not_the_tables_fails(rows):
    lines, passed = between(between_model([check_entry(CENTRE, 0.00275, 0.0055)]), rows=rows)
    assert not passed

    # the mismatch reading stands, and the group's line says FAIL for the failed global one
    assert lines == [f"  FAIL {WHERE}: global cell_rise at 0.2 ns, 15 fF: {CSV_GRID_MISS}",
                     f"  {WHERE}: 1 readings, worst 0.00 of the bound  FAIL",
                     "      mismatch cell_rise at 0.2 ns, 15 fF reads 2.750 ps from the Liberty against 2.750 ps by "
                     "the saved model"]
