# ---------------------------------------------------------------------------
# test_steps.py : tests of the step study and the Liberty comparison
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ersa import compare, steps, tables
from ersa.data import Cell, ErsaError, SideState, TimingGroup
from ersa.tables import Task


INVERTER = Cell("inv", "inv.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"],
                "VPWR", "VGND", "VPB", "VNB")


def group_task(conditions, slews, loads, fastest) -> Task:
    group = TimingGroup("A", "Y", "combinational", "negative_unate", [SideState({}, "negative_unate", "")])
    task = Task(INVERTER, group, conditions, Path("block.spice"), Path("inv.spice"), list(slews), list(loads))
    task.fastest = dict(fastest)
    task.transition = dict(fastest)
    return task


ENTRY = {"cell_rise": 0.1, "cell_fall": 0.08, "rise_transition": 0.2, "fall_transition": 0.04}


# ---------------------------------------------------------------------------
# Share of half the refinement bound
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, reference, share", [
    (0.1 + 0.00125,   0.1,    1.0),       # 1.25 % of 100 ps
    (0.1 - 0.00125,   0.1,    1.0),
    (0.0105,          0.01,   1.0),       # 0.5 ps floor under 40 ps
    (-0.0005,         0.0,    1.0),       # a delay at zero
    (0.2 + 0.0025,    0.2,    1.0),
])
def test_step_share_at_the_limit(value, reference, share):
    assert steps.step_share(value, reference) == pytest.approx(share, rel=1e-9)


@pytest.mark.parametrize("error_ps, passes", [(1.2499, True), (1.2501, False)])
def test_worst_just_inside_and_just_past(error_ps, passes):
    worst = steps.Worst()
    measured = {(0.1, 0.01): dict(ENTRY, cell_rise=0.1 + error_ps / 1000)}
    steps.compare(measured, {(0.1, 0.01): dict(ENTRY)}, worst)
    assert (worst.share < 1.0) == passes
    assert worst.kind == "cell_rise" and worst.point == (0.1, 0.01)
    assert worst.delay == pytest.approx(error_ps / 1000, rel=1e-6) and worst.slew == 0.0


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_worst_keeps_the_larger_share_in_both_orders(order):
    small = {(0.1, 0.01): dict(ENTRY, fall_transition=0.0402)}          # 0.2 ps, share 0.4
    large = {(0.7, 0.05): dict(ENTRY, rise_transition=0.2015)}          # 1.5 ps of 200 ps, share 0.6
    reference = {(0.1, 0.01): dict(ENTRY), (0.7, 0.05): dict(ENTRY)}
    worst = steps.Worst()
    for part in ((small, large) if order == "small_first" else (large, small)):
        steps.compare(part, reference, worst)
    assert worst.point == (0.7, 0.05) and worst.kind == "rise_transition"
    assert worst.share == pytest.approx(0.6, rel=1e-6)
    assert worst.slew == pytest.approx(0.0015, rel=1e-6)
    assert worst.entries == 8


def test_missing_reference_point_fails():
    with pytest.raises(ErsaError, match="has no reference measurement"):
        steps.compare({(0.1, 0.01): dict(ENTRY)}, {}, steps.Worst())


def test_missing_kind_fails():
    partial = dict(ENTRY)
    del partial["cell_fall"]
    with pytest.raises(ErsaError, match="cell_fall is missing"):
        steps.compare({(0.1, 0.01): partial}, {(0.1, 0.01): dict(ENTRY)}, steps.Worst())


def test_value_that_is_not_finite_fails():
    with pytest.raises(ErsaError, match="not finite"):
        steps.compare({(0.1, 0.01): dict(ENTRY, cell_rise=float("nan"))}, {(0.1, 0.01): dict(ENTRY)}, steps.Worst())


# ---------------------------------------------------------------------------
# Points of each class
# ---------------------------------------------------------------------------

def written(slews, loads, rise, fall) -> dict:
    return {"rise_transition": {"index_1": slews, "index_2": loads, "values": rise},
            "fall_transition": {"index_1": slews, "index_2": loads, "values": fall}}


def test_faster_edges_take_the_lesser_transition():
    found = written([0.1, 0.7], [0.01, 0.05], [[0.01, 0.09], [0.05, 0.3]], [[0.02, 0.08], [0.04, 0.31]])
    assert steps.faster_edges(found) == {(0.1, 0.01): 0.01, (0.1, 0.05): 0.08, (0.7, 0.01): 0.04, (0.7, 0.05): 0.3}


def test_faster_edges_on_different_grids_fail():
    found = written([0.1, 0.7], [0.01, 0.05], [[0.01, 0.09], [0.05, 0.3]], [[0.02, 0.08], [0.04, 0.31]])
    found["fall_transition"]["index_2"] = [0.01, 0.06]
    with pytest.raises(ErsaError, match="different grids"):
        steps.faster_edges(found)


def run_of(task, steps_by_point: dict, states=("",)):
    """The kept states of TASK and the steps a run used, the same for every state."""
    return list(states), {when: dict(steps_by_point) for when in states}


@pytest.mark.parametrize("order", ["slow_first", "fast_first"])
def test_choose_takes_the_group_with_the_fastest_edge_in_both_orders(tt_conditions, order):
    slow = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    fast = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    fast.group = TimingGroup("B", "Y", "combinational", "negative_unate", fast.group.states)
    points = [(0.1, 0.01), (0.1, 0.05), (0.7, 0.01), (0.7, 0.05)]
    edges = {id(slow): dict(zip(points, (0.03, 0.06, 0.035, 0.5))),
             id(fast): dict(zip(points, (0.02, 0.065, 0.039, 0.6)))}
    kept, used = {}, {}
    for task in (slow, fast):
        kept[id(task)], used[id(task)] = run_of(task, dict(zip(points, (2.0, 5.0, 2.0, 40.0))))
    tasks = [slow, fast] if order == "slow_first" else [fast, slow]
    chosen = {deck.step: deck for deck in steps.choose(tasks, edges, edges, kept, used)}
    assert sorted(chosen) == [2.0, 5.0, 40.0]
    assert chosen[2.0].task is fast and chosen[2.0].points == [(0.1, 0.01), (0.7, 0.01)]
    assert chosen[2.0].least == 0.02
    assert chosen[5.0].task is slow and chosen[5.0].points == [(0.1, 0.05)]
    assert chosen[40.0].task is slow and chosen[40.0].points == [(0.7, 0.05)]


def test_choose_puts_a_point_in_every_class_its_states_ran_at(tt_conditions):
    task = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    points = [(0.1, 0.01), (0.7, 0.05)]
    edges = {id(task): dict(zip(points, (0.03, 0.3)))}
    kept = {id(task): ["A", "!A"]}
    used = {id(task): {"A": dict(zip(points, (2.0, 20.0))), "!A": dict(zip(points, (2.0, 10.0)))}}
    chosen = {deck.step: deck.points for deck in steps.choose([task], edges, edges, kept, used)}
    assert chosen == {2.0: [(0.1, 0.01)], 10.0: [(0.7, 0.05)], 20.0: [(0.7, 0.05)]}


@pytest.mark.parametrize("order", ["edge_group_first", "delay_group_first"])
def test_choose_adds_the_group_with_delays_nearest_zero_in_both_orders(tt_conditions, order):
    by_edge = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    by_delay = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    by_delay.group = TimingGroup("B", "Y", "combinational", "negative_unate", by_delay.group.states)
    points = [(0.1, 0.01), (0.1, 0.05), (0.7, 0.01), (0.7, 0.05)]
    edges = {id(by_edge): dict(zip(points, (0.16, 0.2, 0.25, 0.29))),
             id(by_delay): dict(zip(points, (0.17, 0.2, 0.25, 0.29)))}
    delays = {id(by_edge): dict(zip(points, (0.05, 0.06, 0.07, 0.08))),
              id(by_delay): dict(zip(points, (0.09, 0.06, 0.001, 0.08)))}
    kept, used = {}, {}
    for task in (by_edge, by_delay):
        kept[id(task)], used[id(task)] = run_of(task, {point: 20.0 for point in points})
    tasks = [by_edge, by_delay] if order == "edge_group_first" else [by_delay, by_edge]
    chosen = steps.choose(tasks, edges, delays, kept, used)
    assert [(deck.step, deck.criterion) for deck in chosen] == [(20.0, "delay"), (20.0, "edge")]
    delay, edge = chosen
    assert edge.task is by_edge and edge.points == points
    assert delay.task is by_delay and delay.points == [(0.7, 0.01), (0.1, 0.05), (0.7, 0.05), (0.1, 0.01)]
    assert delay.least == 0.001


def test_choose_keeps_one_deck_where_both_criteria_agree(tt_conditions):
    task = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    points = [(0.1, 0.01), (0.1, 0.05), (0.7, 0.01), (0.7, 0.05)]
    edges = {id(task): dict(zip(points, (0.01, 0.02, 0.03, 0.035)))}
    delays = {id(task): dict(zip(points, (0.01, 0.02, 0.03, 0.04)))}
    kept, used = {}, {}
    kept[id(task)], used[id(task)] = run_of(task, {point: 2.0 for point in points})
    deck, = steps.choose([task], edges, delays, kept, used)
    assert deck.criterion == "delay" and len(deck.points) == 4


def test_small_delays_take_the_magnitude():
    found = {"cell_rise": {"index_1": [0.1], "index_2": [0.01, 0.05], "values": [[-0.002, 0.09]]},
             "cell_fall": {"index_1": [0.1], "index_2": [0.01, 0.05], "values": [[0.003, -0.08]]}}
    assert steps.small_delays(found) == {(0.1, 0.01): 0.002, (0.1, 0.05): 0.08}
    found["cell_fall"]["index_1"] = [0.2]
    with pytest.raises(ErsaError, match="different grids"):
        steps.small_delays(found)


def test_choose_fills_one_deck_at_most(tt_conditions):
    slews = [0.1 + 0.01 * step for step in range(8)]
    loads = [0.01 + 0.001 * step for step in range(6)]
    task = group_task(tt_conditions, slews, loads, {})
    edges = {id(task): {(slew, load): 0.01 + slew * load for slew in slews for load in loads}}
    kept, used = {}, {}
    kept[id(task)], used[id(task)] = run_of(task, {point: 2.0 for point in edges[id(task)]})
    deck, = steps.choose([task], edges, edges, kept, used)
    assert len(deck.points) == steps.MAX_COPIES
    assert deck.points[0] == (slews[0], loads[0])
    assert max(edges[id(task)][point] for point in deck.points) <= min(
        value for point, value in edges[id(task)].items() if point not in deck.points)


# ---------------------------------------------------------------------------
# Steps of the run
# ---------------------------------------------------------------------------

def summary_entry(steps_ps: dict, kept=("",)) -> dict:
    return {"group": "inv A->Y negative_unate", "side_states": list(kept), "steps_ps": steps_ps}


def test_run_steps_read_from_the_summary(tt_conditions):
    task = group_task(tt_conditions, [0.1, 0.7], [0.01], {})
    entry = summary_entry({"": [[0.1, 0.01, 2.0], [0.7, 0.01, 20.0], [0.4, 0.01, 10.0]], "!B": [[0.1, 0.01, 5.0]]})
    kept, used = steps.run_steps(entry, task, [(0.1, 0.01), (0.7, 0.01)])
    assert kept == [""]
    assert used == {"": {(0.1, 0.01): 2.0, (0.7, 0.01): 20.0}}


@pytest.mark.parametrize("entry, message", [
    (summary_entry({"": [[0.1, 0.01, 2.0]]}),                 "no step for state 1 at \\(0.7, 0.01\\)"),
    (summary_entry({"B": [[0.1, 0.01, 2.0]]}),                "no step for state 1 at"),
    ({"group": "inv", "steps_ps": {}},                         "no side states or steps"),
    (summary_entry({"": [[0.1, 0.01]]}),                      "no side states or steps"),
])
def test_run_steps_of_a_garbled_summary_fail(tt_conditions, entry, message):
    task = group_task(tt_conditions, [0.1, 0.7], [0.01], {})
    with pytest.raises(ErsaError, match=message):
        steps.run_steps(entry, task, [(0.1, 0.01), (0.7, 0.01)])


def test_read_summary_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ErsaError, match="cannot read the run's summary"):
        steps.read_summary(str(tmp_path / "absent.json"))
    garbled = tmp_path / "garbled.json"
    for text in ("{", '{"groups": 3}', '{"commit": "x"}'):
        garbled.write_text(text)
        with pytest.raises(ErsaError, match="not a run summary"):
            steps.read_summary(str(garbled))
    good = tmp_path / "good.json"
    good.write_text('{"groups": [{"group": "inv A->Y negative_unate", "side_states": [""]}]}')
    assert list(steps.read_summary(str(good))) == ["inv A->Y negative_unate"]


def test_written_tables_of_a_missing_cell_or_group_fail(tt_conditions):
    task = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    with pytest.raises(ErsaError, match="holds no cell inv"):
        steps.written_tables({"cells": {}}, task)
    library = {"cells": {"inv": {"pins": {"Y": {"timing": [
        {"related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational", "tables": {}}]}}}}}
    with pytest.raises(ErsaError, match="holds no such timing group"):
        steps.written_tables(library, task)
    library["cells"]["inv"]["pins"]["Y"]["timing"][0]["timing_sense"] = "negative_unate"
    with pytest.raises(ErsaError, match="has no cell_rise, cell_fall, rise_transition, fall_transition"):
        steps.written_tables(library, task)


# ---------------------------------------------------------------------------
# Liberty comparison
# ---------------------------------------------------------------------------

LIBERTY = """library (sample) {{
  lu_table_template (grid) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  cell (inv) {{
    pin (A) {{ direction : input; }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid) {{
          index_1 ("{slews}");
          index_2 ("0.01, 0.05");
          values ({rows});
        }}
      }}
    }}
  }}
}}
"""


def liberty(tmp_path: Path, name: str, slews: str, rows: str) -> str:
    path = tmp_path / name
    path.write_text(LIBERTY.format(slews=slews, rows=rows))
    return str(path)


@pytest.mark.parametrize("after, passes", [("0.10124", True), ("0.10126", False), ("0.09876", True),
                                           ("0.09874", False)])
def test_compare_at_the_limit(tmp_path, after, passes):
    before = liberty(tmp_path, "before.lib", "0.1, 0.7", '"0.1, 0.2", "0.3, 0.4"')
    changed = liberty(tmp_path, "after.lib", "0.1, 0.7", f'"{after}, 0.2", "0.3, 0.4"')
    result = compare.compare_libraries(before, changed, 1.25, 0.0005)
    assert (result.share < 1.0) == passes
    assert result.compared == 4 and result.one_side == 0
    assert result.largest == pytest.approx(abs(float(after) - 0.1), rel=1e-9)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_compare_keeps_the_larger_share_in_both_orders(tmp_path, order):
    rows = {"small_first": '"0.1003, 0.2", "0.3, 0.4030"', "large_first": '"0.1010, 0.2", "0.3, 0.4004"'}[order]
    before = liberty(tmp_path, "before.lib", "0.1, 0.7", '"0.1, 0.2", "0.3, 0.4"')
    changed = liberty(tmp_path, "after.lib", "0.1, 0.7", rows)
    result = compare.compare_libraries(before, changed, 1.25, 0.0005)
    expected = 3.0 / 5.0 if order == "small_first" else 1.0 / 1.25
    assert result.share == pytest.approx(expected, rel=1e-6)
    assert ("0.7 ns, 0.05 pF" in result.where) == (order == "small_first")


def test_compare_counts_points_on_one_grid_only(tmp_path):
    before = liberty(tmp_path, "before.lib", "0.1, 0.7", '"0.1, 0.2", "0.3, 0.4"')
    changed = liberty(tmp_path, "after.lib", "0.1, 0.4, 0.7", '"0.1, 0.2", "0.2, 0.3", "0.3, 0.4"')
    result = compare.compare_libraries(before, changed, 1.25, 0.0005)
    assert result.compared == 4 and result.one_side == 2 and result.share == 0.0


def test_compare_with_no_shared_group_fails(tmp_path):
    before = liberty(tmp_path, "before.lib", "0.1, 0.7", '"0.1, 0.2", "0.3, 0.4"')
    other = Path(before).read_text().replace('"A"', '"B"', 1).replace("timing () {", "timing () {", 1)
    changed = tmp_path / "after.lib"
    changed.write_text(other)
    with pytest.raises(ErsaError, match="share no table"):
        compare.compare_libraries(before, str(changed), 1.25, 0.0005)


def test_compare_lists_a_group_that_one_file_lacks(tmp_path):
    before = liberty(tmp_path, "before.lib", "0.1, 0.7", '"0.1, 0.2", "0.3, 0.4"')
    text = Path(before).read_text()
    timing = text[text.index("      timing () {"):text.index("    }\n  }\n}")]
    changed = tmp_path / "after.lib"
    changed.write_text(text.replace(timing, timing + timing.replace('"A"', '"B"', 1)))
    result = compare.compare_libraries(before, str(changed), 1.25, 0.0005)
    assert result.compared == 4
    assert result.missing == [f"inv B->Y negative_unate is only in {changed}"]
    assert compare.compare_command(before, str(changed), 1.25, 0.0005) == 1
    assert compare.compare_command(before, before, 1.25, 0.0005) == 0


def test_compare_of_a_garbled_file_fails(tmp_path):
    before = liberty(tmp_path, "before.lib", "0.1, 0.7", '"0.1, 0.2", "0.3, 0.4"')
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(Path(before).read_text()[:-40])
    with pytest.raises(ErsaError):
        compare.compare_libraries(before, str(garbled), 1.25, 0.0005)
    with pytest.raises(ErsaError, match="cannot read"):
        compare.compare_libraries(before, str(tmp_path / "absent.lib"), 1.25, 0.0005)


# ---------------------------------------------------------------------------
# Runs of a deck and the group's value
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["slow_state_first", "slow_state_last"])
def test_group_values_take_the_slowest_state_in_both_orders(order):
    slow = {(0.1, 0.01): dict(ENTRY, cell_rise=0.3, fall_transition=0.01)}
    fast = {(0.1, 0.01): dict(ENTRY, cell_rise=0.2, fall_transition=0.05)}
    merged = steps.group_values([slow, fast] if order == "slow_state_first" else [fast, slow])
    assert merged == {(0.1, 0.01): dict(ENTRY, cell_rise=0.3, fall_transition=0.05)}


@pytest.mark.parametrize("order", [0, 1])
def test_group_values_of_an_enable_group_take_each_edge_from_its_states(order):
    rising = {(0.1, 0.01): {"cell_rise": 0.3, "rise_transition": 0.2}}
    falling = {(0.1, 0.01): {"cell_fall": 0.4, "fall_transition": 0.1}}
    merged = steps.group_values([rising, falling] if order == 0 else [falling, rising])
    assert merged == {(0.1, 0.01): {"cell_rise": 0.3, "rise_transition": 0.2,
                                    "cell_fall": 0.4, "fall_transition": 0.1}}


def test_group_values_of_points_run_alone_keep_every_point():
    merged = steps.group_values([{(0.1, 0.01): dict(ENTRY)}, {(0.7, 0.05): dict(ENTRY, cell_fall=0.5)}])
    assert sorted(merged) == [(0.1, 0.01), (0.7, 0.05)] and merged[(0.7, 0.05)]["cell_fall"] == 0.5


def test_runs_of_a_deck(tt_conditions):
    task = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    deck = steps.Deck(10.0, task, "edge", [""], {}, [(0.1, 0.01), (0.7, 0.05)])
    assert steps.runs_of(deck) == [
        ("together", "run", deck.points), ("together", "doubled", deck.points),
        ("together", "reference", deck.points),
        ("alone", "run", [(0.1, 0.01)]), ("alone", "reference", [(0.1, 0.01)]),
        ("alone", "run", [(0.7, 0.05)]), ("alone", "reference", [(0.7, 0.05)])]


def tran_bound(job) -> str:
    line, = [line for line in job.deck.splitlines() if line.startswith(".tran ")]
    return line.split()[-1]


def test_deck_jobs_run_every_kept_state_at_its_own_steps(tt_conditions, tmp_path):
    cell = Cell("nand", "nand.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
                "VPWR", "VGND", "VPB", "VNB")
    states = [SideState({"B": 1}, "negative_unate", "B"), SideState({"B": 0}, "negative_unate", "!B")]
    task = Task(cell, TimingGroup("A", "Y", "combinational", "negative_unate", states), tt_conditions,
                tmp_path / "block.spice", tmp_path / "nand.spice", [0.1, 0.7], [0.01, 0.05])
    task.transition = {(slew, load): 0.1 for slew in (0.1, 0.7) for load in (0.01, 0.05)}
    points = [(0.1, 0.01), (0.7, 0.05)]
    used = {"B": {(0.1, 0.01): 2.0, (0.7, 0.05): 20.0}, "!B": {(0.1, 0.01): 5.0, (0.7, 0.05): 5.0}}
    deck = steps.Deck(20.0, task, "edge", ["B", "!B"], used, points)

    run = steps.deck_jobs(deck, "run")
    assert [(job.name.split("/")[2], tran_bound(job), job.meta["points"]) for job in run] == [
        ("B", "20p", [(0.7, 0.05)]), ("B", "2p", [(0.1, 0.01)]), ("!B", "5p", points)]
    assert all(job.meta["kind"] == "steps-run" and "minbreak" not in job.deck for job in run)

    doubled = steps.deck_jobs(deck, "doubled")
    assert sorted(tran_bound(job) for job in doubled) == ["10p", "40p", "4p"]

    reference = steps.deck_jobs(deck, "reference", [(0.7, 0.05)], "alone")
    assert [(job.name.split("/")[2], tran_bound(job), job.meta["points"]) for job in reference] == [
        ("B", "0.5p", [(0.7, 0.05)]), ("!B", "0.5p", [(0.7, 0.05)])]
    assert all(job.meta["kind"] == "steps-alone-reference" and "minbreak=1e-14" in job.deck for job in reference)


def test_deck_jobs_of_a_state_the_group_lacks_fail(tt_conditions):
    task = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    deck = steps.Deck(2.0, task, "edge", ["B"], {"B": {(0.1, 0.01): 2.0}}, [(0.1, 0.01)])
    with pytest.raises(ErsaError, match="kept a side state 'B' that the group does not have"):
        steps.deck_jobs(deck, "run")


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

def study_decks(tt_conditions, shares: dict) -> list:
    """A deck for each class with the given share together and alone, 0.2 where none is given."""
    task = group_task(tt_conditions, [0.1, 0.7], [0.01, 0.05], {})
    decks = []
    for step in steps.classes():
        deck = steps.Deck(step, task, "edge", [""], {}, [(0.1, 0.01)], 0.05)
        for variant, setting in (("together", "run"), ("together", "doubled"), ("alone", "run")):
            share = 3.0 if setting == "doubled" else shares.get((step, variant), 0.2)
            deck.results[(variant, setting)] = steps.Worst(share, 0.001, 0.1, "cell_rise", (0.1, 0.01))
        decks.append(deck)
    return decks


@pytest.mark.parametrize("shares, passes", [
    ({},                          True),
    ({(5.0, "together"): 0.999},  True),
    ({(5.0, "together"): 1.0},    False),
    ({(40.0, "alone"): 1.001},    False),
    ({(2.0, "alone"): 0.999},     True),
])
def test_verdict_at_the_limit_together_and_alone(tt_conditions, shares, passes):
    text, passed = steps.report_text(study_decks(tt_conditions, shares), {}, ["Command   test"])
    assert passed == passes
    assert ("MISS" in text) == (not passes)


def test_verdict_fails_when_a_class_has_no_deck(tt_conditions):
    decks = [deck for deck in study_decks(tt_conditions, {}) if deck.step != 20.0]
    text, passed = steps.report_text(decks, {}, ["Command   test"])
    assert not passed
    assert "20 ps: no point of the sample ran at this class, so it is not checked" in text
