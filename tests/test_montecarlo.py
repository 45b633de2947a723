# ---------------------------------------------------------------------------
# test_montecarlo.py : sample decks, draws and the A5 comparison
# ---------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from ersa import arcs, decks, montecarlo, netlist, pending, recognition
from ersa.data import ErsaError, Table
from ersa.decks import Arc
from ersa.montecarlo import Row, Run
from ersa.tables import Task

NAND3 = Path(__file__).parent / "cases" / "ersa_nand3_1.spice"
SLEWS = [0.01, 0.0531329, 0.282311, 1.5]
LOADS = [0.0005, 0.00356533, 0.0254232, 0.181284]
GROUP = ("ersa_nand3_1", "A", "Y", "combinational", "negative_unate")


# ---------------------------------------------------------------------------
# Scope and samples
# ---------------------------------------------------------------------------

def axes_task(slews, loads):
    conditions = SimpleNamespace(slew_axis=list(slews), load_axis=list(loads))
    return SimpleNamespace(conditions=conditions, slews=list(slews), loads=list(loads), name="nand A->Y")


def test_compared_points_span_both_axes_and_hold_no_mirror():
    points = montecarlo.compared_points(axes_task(SLEWS, LOADS))
    assert points == [(SLEWS[0], LOADS[2]), (SLEWS[1], LOADS[3]), (SLEWS[2], LOADS[1]), (SLEWS[3], LOADS[0])]
    assert len({slew for slew, _ in points}) == 4 and len({load for _, load in points}) == 4
    positions = set(montecarlo.COMPARED)
    assert not {(column, row) for row, column in positions} & positions


def test_compared_points_need_four_sigma_points_on_each_axis():
    with pytest.raises(ErsaError, match="3 x 4 sigma points"):
        montecarlo.compared_points(axes_task(SLEWS[:3], LOADS))


@pytest.mark.parametrize("samples", [49, 201, 0, True, 100.0])
def test_sample_counts_outside_50_to_200_fail(samples):
    with pytest.raises(ErsaError, match="50 to 200"):
        montecarlo.check_samples(samples)


@pytest.mark.parametrize("samples", [50, 200])
def test_sample_counts_at_the_limits_pass(samples):
    montecarlo.check_samples(samples)


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

STATISTICS = [SimpleNamespace(name=name) for name in ("sw_polycd", "sw_vth0_nfet", "sw_tox")]


def test_global_draws_repeat_for_one_seed_and_differ_between_samples():
    first = montecarlo.global_draws(STATISTICS, 11, 0)
    assert first == montecarlo.global_draws(STATISTICS, 11, 0)
    assert first != montecarlo.global_draws(STATISTICS, 11, 1)
    assert first != montecarlo.global_draws(STATISTICS, 12, 0)


def test_a_parameter_keeps_its_draw_when_the_scope_adds_another():
    fewer = montecarlo.global_draws(STATISTICS[:2], 11, 5)
    more = montecarlo.global_draws(STATISTICS, 11, 5)
    assert all(more[name] == value for name, value in fewer.items())


def test_global_draws_are_standard_normal_over_many_samples():
    values = [montecarlo.global_draws(STATISTICS[:1], 3, sample)["sw_polycd"] for sample in range(2000)]
    assert abs(numpy.mean(values)) < 0.1
    assert abs(numpy.std(values, ddof=1) - 1.0) < 0.05


# ---------------------------------------------------------------------------
# Sample decks
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand3_task(pdk_root):
    """The own NAND3's A to Y group, measured at the compared points as if by a run."""
    from ersa import conditions
    cell = netlist.read_cell(str(NAND3), "ersa_nand3_1")
    group = next(group for group in arcs.timing_groups(cell, recognition.functions(cell))
                 if (group.related_pin, group.timing_type) == ("A", "combinational"))
    found = conditions.conditions("tt_025C_1v80", cell.name)
    found.load_axis = list(LOADS)
    task = Task(cell, group, found, Path("block.spice"), NAND3, list(SLEWS), list(LOADS))
    entry = {"cell_rise": 0.1, "cell_fall": 0.08, "rise_transition": 0.2, "fall_transition": 0.1}
    task.measured = {state.when: {(slew, load): dict(entry) for slew in SLEWS for load in LOADS}
                     for state in group.states}
    task.transition = {corner: 0.05 + 2.0 * corner[1] for corner in task.corners()}
    return task


@pytest.fixture
def plan(nand3_task, tmp_path):
    return montecarlo.make_plan([nand3_task], montecarlo.compared_points, "tt", str(tmp_path))


def test_one_seed_gives_the_same_deck_bytes(plan):
    for run in ("global", "mismatch", "combined"):
        first = montecarlo.sample_job(plan, run, 11, 3)
        again = montecarlo.sample_job(plan, run, 11, 3)
        assert first.deck == again.deck
        assert first.deck != montecarlo.sample_job(plan, run, 11, 4).deck


def test_a_global_sample_renders_its_own_block_and_alters_nothing(plan):
    job = montecarlo.sample_job(plan, "global", 11, 0)
    assert ".control" not in job.deck
    assert str(plan.nominal) not in job.deck
    assert "shifts" not in job.meta


def test_a_mismatch_sample_shifts_every_copy_of_a_cell_alike(plan):
    job = montecarlo.sample_job(plan, "mismatch", 11, 0)
    assert str(plan.nominal) in job.deck
    shifts = job.meta["shifts"]
    assert len(shifts) == 8
    first = next(iter(shifts.values()))
    assert all(copy == first for copy in shifts.values())
    assert set(first) == {device.name for device in plan.cells["ersa_nand3_1"].devices}


def test_a_combined_sample_has_both_the_drawn_block_and_the_shifts(plan):
    job = montecarlo.sample_job(plan, "combined", 11, 0)
    assert str(plan.nominal) not in job.deck and ".control" in job.deck
    assert job.meta["shifts"] == montecarlo.sample_job(plan, "mismatch", 11, 0).meta["shifts"]


def test_at_another_process_global_draws_are_rendered_around_tt(nand3_task, tmp_path, plan):
    at_ss = montecarlo.make_plan([nand3_task], montecarlo.compared_points, "ss", str(tmp_path))
    assert at_ss.nominal.name.startswith("block_ss_") and plan.nominal.name.startswith("block_tt_")
    assert at_ss.statistics == plan.statistics
    assert montecarlo.sample_job(at_ss, "global", 11, 0).deck == montecarlo.sample_job(plan, "global", 11, 0).deck

    # combined: the same drawn block, and shifts of the corner's own mismatch sigma
    blocks = lambda job: [line for line in job.deck.splitlines() if "/block_" in line]
    combined, mismatch = (montecarlo.sample_job(at_ss, run, 11, 0) for run in ("combined", "mismatch"))
    assert blocks(combined) == blocks(montecarlo.sample_job(plan, "global", 11, 0))
    assert blocks(mismatch) == [f'.include "{at_ss.nominal}"']
    assert combined.meta["shifts"] == mismatch.meta["shifts"]


def test_an_unknown_run_fails(plan):
    with pytest.raises(ErsaError, match="unknown Monte Carlo run"):
        montecarlo.sample_job(plan, "corner", 11, 0)


def test_a_sample_deck_runs_every_part_at_the_finest_step_to_the_latest_stop(plan):
    job = montecarlo.sample_job(plan, "mismatch", 11, 0)
    stop = max(part.schedule.stop for part in plan.parts)
    assert f".tran 1p {stop + 0.1:.6g}n 0 {montecarlo.STEP_PS:g}p" in job.deck


def test_sample_entries_read_each_kind_at_each_point(plan):
    job = montecarlo.sample_job(plan, "global", 11, 0)
    assert len(plan.parts) == 8
    values = {}
    for part in plan.parts:
        (slew, load), = part.meta["points"]
        label, = decks.labels(part.meta["prefix"], 1)
        rising = part.meta["out_edge"] == "rise"
        values.update({f"d1_{label}": (0.06e-9 if rising else 0.05e-9) + slew * 1e-9, f"s1_{label}": 0.04e-9,
                       f"e1_{label}": (part.schedule.t1 + 0.01) * 1e-9, f"v0_{label}": 0.0 if rising else 1.8,
                       f"v1_{label}": 1.8 if rising else 0.0})
    found = montecarlo.sample_entries(plan, job, values)
    assert len(found) == 16
    key = (*GROUP, "cell_fall", SLEWS[3], LOADS[0], plan.members[0].when)
    assert found[key] == pytest.approx(0.05 + 1.5)
    key = (*GROUP, "cell_rise", SLEWS[3], LOADS[0], plan.members[0].when)
    assert found[key] == pytest.approx(0.06 + 1.5)


def test_a_sample_missing_a_measurement_fails(plan):
    job = montecarlo.sample_job(plan, "global", 11, 0)
    with pytest.raises(ErsaError, match="was not measured"):
        montecarlo.sample_entries(plan, job, {})


# ---------------------------------------------------------------------------
# Shared decks
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nand3_arc():
    cell = netlist.read_cell(str(NAND3), "ersa_nand3_1")
    group = next(group for group in arcs.timing_groups(cell, recognition.functions(cell))
                 if group.related_pin == "A")
    state = group.states[0]
    return cell, Arc("A", "Y", state.sense, state)


def test_shared_deck_needs_distinct_prefixes(nand3_arc, tt_conditions):
    cell, arc = nand3_arc
    first = decks.table_parts(cell, arc, tt_conditions, [(0.1, 0.001)], NAND3, settle_ns=1.0, prefix="ga")
    second = decks.table_parts(cell, arc, tt_conditions, [(0.2, 0.002)], NAND3, settle_ns=1.0, prefix="ga")
    with pytest.raises(ErsaError, match="distinct prefixes"):
        decks.shared_deck(first + second, Path("block.spice"), tt_conditions, "test")
    plain = decks.table_parts(cell, arc, tt_conditions, [(0.1, 0.001)], NAND3, settle_ns=1.0)
    with pytest.raises(ErsaError, match="distinct prefixes"):
        decks.shared_deck(plain, Path("block.spice"), tt_conditions, "test")


def test_shared_deck_includes_each_netlist_once_and_takes_both_limits(nand3_arc, tt_conditions):
    cell, arc = nand3_arc
    slow = decks.table_parts(cell, arc, tt_conditions, [(1.5, 0.001)], NAND3, settle_ns=1.0,
                             step_ps=lambda point: 5.0, prefix="ga")
    fast = decks.table_parts(cell, arc, tt_conditions, [(0.01, 0.001)], NAND3, settle_ns=1.0,
                             step_ps=lambda point: 2.0, prefix="gb")
    for order in ([slow[0], fast[0]], [fast[0], slow[0]]):
        deck, names = decks.shared_deck(order, Path("block.spice"), tt_conditions, "test")
        assert deck.count(f'.include "{NAND3}"') == 1
        assert f".tran 1p {slow[0].schedule.stop + 0.1:.6g}n 0 2p" in deck
        assert "d1_ga0" in names and "d1_gb0" in names


def test_prefix_must_start_and_end_with_a_letter():
    assert decks.labels("g0s1a", 2) == ["g0s1a0", "g0s1a1"]
    for prefix in ("g1", "1g", "G"):
        with pytest.raises(ErsaError, match="lower-case letter"):
            decks.labels(prefix, 1)


def test_unprefixed_names_the_values_as_a_deck_of_its_own(nand3_arc, tt_conditions):
    cell, arc = nand3_arc
    part, = decks.table_parts(cell, arc, tt_conditions, [(0.1, 0.001)], NAND3, settle_ns=1.0, prefix="ga")
    values = {name: float(number) for number, name in enumerate(part.names)}
    renamed = decks.unprefixed(part, values)
    assert renamed["d1_0"] == values["d1_ga0"]
    del values["v2_ga0"]
    with pytest.raises(ErsaError, match="v2_ga0 was not measured"):
        decks.unprefixed(part, values)


# ---------------------------------------------------------------------------
# A5 bound and worst class
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sensitivity, montecarlo_sigma, passes", [
    (0.0119, 0.0100, True),       # 19 % over
    (0.0121, 0.0100, False),      # 21 % over
    (0.0081, 0.0100, True),       # 19 % under
    (0.0079, 0.0100, False),      # 21 % under
    (0.00149, 0.0010, True),      # 0.49 ps apart, under the floor
    (0.00151, 0.0010, False),     # 0.51 ps apart
])
def test_share_of_the_bound_just_inside_and_past_each_limit(sensitivity, montecarlo_sigma, passes):
    assert (montecarlo.share_of_bound(sensitivity, montecarlo_sigma) <= 1.0) is passes


@pytest.mark.parametrize("value", [math.nan, -0.001, math.inf])
def test_a_garbled_sigma_fails(value):
    with pytest.raises(ErsaError, match="finite number"):
        montecarlo.share_of_bound(value, 0.01)


def row(kind: str, share: float, cell: str = "ersa_nand3_1", part: str = "mismatch") -> Row:
    return Row((cell, "A", "Y", "combinational", "negative_unate", kind, 0.01, 0.0005, ""), part,
               0.01, 0.01, share, "Liberty")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_row_of_a_class_stands_in_both_orders(order):
    rows = [row("cell_rise", 0.3, "a"), row("cell_rise", 0.7, "b")]
    rows = [rows[index] for index in order]
    worst = montecarlo.class_worst(rows + [row("cell_fall", 0.1)])
    assert worst[("combinational", "cell_rise")].key[0] == "b"
    assert worst[("combinational", "cell_fall")].share == 0.1


def sigma_row(part: str, sensitivity: float, montecarlo_sigma: float, slew: float = 0.01) -> Row:
    key = ("ersa_nand3_1", "A", "Y", "combinational", "negative_unate", "cell_rise", slew, 0.0005, "B&C")
    return Row(key, part, sensitivity, montecarlo_sigma, montecarlo.share_of_bound(sensitivity, montecarlo_sigma),
               "Liberty")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sigma_histograms_hold_each_part_in_percent_of_monte_carlo(order):
    rows = [sigma_row("mismatch", 0.0110, 0.0100), sigma_row("mismatch", 0.0085, 0.0100, slew=0.1),
            sigma_row("global", 0.0200, 0.0250)]
    global_, mismatch = montecarlo.sigma_histograms([rows[index] for index in order] + rows[2:])
    assert global_.values == [pytest.approx(-20.0)]
    assert sorted(mismatch.values) == [pytest.approx(-15.0), pytest.approx(10.0)]
    value, place = mismatch.worst
    assert value == pytest.approx(-15.0)
    assert place == "ersa_nand3_1 A->Y combinational negative_unate cell_rise at 0.1 ns, 0.5 fF, side state B&C"


def test_a_monte_carlo_sigma_of_zero_has_no_share():
    with pytest.raises(ErsaError, match="value inf .* is not a finite number"):
        montecarlo.sigma_histograms([sigma_row("global", 0.0001, 0.0)])


def test_the_run_report_draws_both_sigma_histograms(tmp_path):
    outcome = montecarlo.Outcome({}, [sigma_row("mismatch", 0.011, 0.010), sigma_row("global", 0.02, 0.025)], [],
                                 1.0, 2.0, 0, "compared")
    lines = montecarlo.report_lines(outcome, montecarlo.SENSITIVITY, tmp_path, "own_montecarlo")
    assert any(line.startswith("  global sigma, sensitivity against Monte Carlo: count 1, median -20 %")
               for line in lines)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["own_montecarlo_1.png", "own_montecarlo_2.png"]


# ---------------------------------------------------------------------------
# A5 on a written library
# ---------------------------------------------------------------------------

KINDS = ("cell_rise", "cell_fall")
POINTS = [(SLEWS[row], LOADS[column]) for row, column in montecarlo.COMPARED]


def sigma_of(kind: str, slew: float, load: float, part: str) -> float:
    """A sigma in ns that differs at every point, edge and part."""
    base = 0.004 if kind == "cell_rise" else 0.007
    scale = 1.0 if part == "mismatch" else 1.6
    return scale * base * (1.0 + 2.0 * SLEWS.index(slew) + 5.0 * LOADS.index(load))


def drawn_runs(samples: int = 200) -> dict[str, Run]:
    """Runs whose sample sigma is sigma_of at each entry, drawn normal and rescaled exactly."""
    generator = numpy.random.Generator(numpy.random.PCG64(5))
    runs = {}
    for part in ("global", "mismatch"):
        run = Run(part, 11, samples)
        for kind in KINDS:
            for slew, load in POINTS:
                draws = generator.standard_normal(samples)
                draws = (draws - draws.mean()) / draws.std(ddof=1)
                values = 0.1 + sigma_of(kind, slew, load, part) * draws
                run.values[(*GROUP, kind, slew, load, "B&C")] = [float(value) for value in values]
        runs[part] = run
    return runs


def written_library(transform=None, unit: str = "1ns") -> dict:
    """A library as views.read_liberty_tables gives it, with LVF at every sigma point."""
    sigma = {}
    for kind in KINDS:
        values = [[sigma_of(kind, slew, load, "mismatch") for load in LOADS] for slew in SLEWS]
        sigma[kind] = {"index_1": list(SLEWS), "index_2": list(LOADS), "values": values,
                       "sigma_type": "early_and_late"}
    if transform:
        sigma = transform(sigma)
    timing = {"related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
              "sigma": sigma}
    return {"attributes": {"time_unit": unit},
            "cells": {"ersa_nand3_1": {"pins": {"Y": {"timing": [timing]}}}}}


def cell_centre_sigma(kind: str, row: int, column: int, part: str) -> float:
    """The mean of sigma_of at a cell's corners, its bilinear reading at the centre."""
    corners = [sigma_of(kind, SLEWS[row + step], LOADS[column + side], part) for step in (0, 1) for side in (0, 1)]
    return sum(corners) / 4.0


def check_entries() -> list[dict]:
    """A check entry at the centre of every cell of the sigma grid, as the tables read there."""
    return [{"kind": kind, "slew": (SLEWS[row] + SLEWS[row + 1]) / 2, "load": (LOADS[column] + LOADS[column + 1]) / 2,
             "state": "B&C", "nominal": 0.1, "global_": {"p": cell_centre_sigma(kind, row, column, "global")},
             "mismatch": {"m": cell_centre_sigma(kind, row, column, "mismatch")}}
            for kind in KINDS for row in range(len(SLEWS) - 1) for column in range(len(LOADS) - 1)]


def saved_model(written: bool = True) -> dict:
    entries = []
    for kind in KINDS:
        for slew in SLEWS:
            for load in LOADS:
                entries.append({"kind": kind, "slew": slew, "load": load, "state": "B&C", "nominal": 0.1,
                                "global_": {"p": sigma_of(kind, slew, load, "global")},
                                "mismatch": {"m": sigma_of(kind, slew, load, "mismatch")}})
    return {"corner": "tt_025C_1v80", "groups": [dict(zip(("cell", "related_pin", "pin", "timing_type",
                                                           "timing_sense"), GROUP),
                                                      written=written, left_out="" if written else "a miss",
                                                      variation={}, base={"slews": list(SLEWS), "loads": list(LOADS)},
                                                      entries=entries, checks=check_entries())]}


def global_rows() -> dict:
    return {(*GROUP, kind, slew, load): sigma_of(kind, slew, load, "global")
            for kind in KINDS for slew in SLEWS for load in LOADS}


def judged(library: dict, model: dict | None = None, pending_rows=None) -> tuple[list[str], bool, list[str]]:
    from ersa.second import time_scale
    sensitivity_of = montecarlo.written_sigma(model or saved_model(), library, global_rows(),
                                              time_scale(library))
    rows, failures = montecarlo.compare(drawn_runs(), sensitivity_of)
    lines, passed = montecarlo.verdicts(rows, pending_rows or [])
    return lines, passed and not failures, failures


def test_the_written_sigma_passes():
    lines, passed, failures = judged(written_library())
    assert passed, lines + failures


def test_the_check_report_ends_with_both_sigma_histograms(monkeypatch, tmp_path, capsys):
    from ersa import playback, views
    monkeypatch.setattr(montecarlo, "read_runs", lambda path: ({"corner": "tt_025C_1v80", "points": "compared"},
                                                               drawn_runs()))
    monkeypatch.setattr(playback, "read_model", lambda path: saved_model())
    monkeypatch.setattr(playback, "read_csv", lambda path: global_rows())
    monkeypatch.setattr(views, "read_liberty_tables", lambda path: written_library())
    monkeypatch.setattr(pending, "read", lambda path: [])
    report = tmp_path / "montecarlo_tt_025C_1v80.txt"
    assert montecarlo.check_command("own.lib", "tt_025C_1v80", "test", str(report)) == 0

    lines = report.read_text().splitlines()
    between = lines[lines.index("2. Between the sigma points"):lines.index("3. Compared entries")]
    assert "  ersa_nand3_1 A->Y combinational negative_unate: 36 readings, worst 0.00 of the bound  ok" in between
    section = lines[lines.index("4. Histograms"):]
    for part in ("global", "mismatch"):
        assert any(line.startswith(f"  {part} sigma, sensitivity against Monte Carlo: count 8,") for line in section)
    assert lines[-1] == "Result: A5 passed"
    assert sorted(path.name for path in (tmp_path / "histograms").iterdir()) == [
        "montecarlo_tt_025C_1v80_1.png", "montecarlo_tt_025C_1v80_2.png"]


def squared(sigma):
    return {kind: dict(table, values=[[value * value for value in row] for row in table["values"]])
            for kind, table in sigma.items()}


def exchanged(sigma):
    return {"cell_rise": sigma["cell_fall"], "cell_fall": sigma["cell_rise"]}


def transposed(sigma):
    return {kind: dict(table, values=[list(column) for column in zip(*table["values"])])
            for kind, table in sigma.items()}


def in_ps(sigma):
    return {kind: dict(table, values=[[value * 1000 for value in row] for row in table["values"]])
            for kind, table in sigma.items()}


@pytest.mark.parametrize("transform", [squared, exchanged, transposed, in_ps],
                         ids=["variance", "rise and fall exchanged", "axes transposed", "ps in an ns library"])
def test_a_garbled_lvf_table_fails_a5(transform):
    lines, passed, failures = judged(written_library(transform))
    assert not passed
    assert any("FAIL, written in the library" in line for line in lines)


def test_the_same_values_in_ps_pass_in_a_ps_library():
    lines, passed, failures = judged(written_library(in_ps, unit="1ps"))
    assert passed, lines + failures


def test_a_global_sigma_missing_from_the_csv_fails():
    from ersa.second import time_scale
    library = written_library()
    rows_by_key = global_rows()
    del rows_by_key[(*GROUP, "cell_rise", POINTS[0][0], POINTS[0][1])]
    rows, failures = montecarlo.compare(drawn_runs(), montecarlo.written_sigma(saved_model(), library,
                                                                                rows_by_key, time_scale(library)))
    assert any("global sigma CSV" in failure and "not a whole grid" in failure for failure in failures)


def test_a_group_without_its_lvf_table_fails():
    lines, passed, failures = judged(written_library(lambda sigma: {"cell_fall": sigma["cell_fall"]}))
    assert not passed
    assert any("no ocv_sigma table of cell_rise" in failure for failure in failures)


def test_a_left_out_group_is_judged_from_its_saved_sensitivities():
    library = written_library(lambda sigma: {})
    lines, passed, failures = judged(library, saved_model(written=False))
    assert passed, lines + failures
    assert "saved model, left out" in " ".join(lines)


def test_a_left_out_group_that_misses_passes_only_when_listed():
    model = saved_model(written=False)
    for entry in model["groups"][0]["entries"]:
        entry["mismatch"] = {"m": 2.0 * entry["mismatch"]["m"]}
    library = written_library(lambda sigma: {})
    lines, passed, _ = judged(library, model)
    assert not passed and any("not named in the pending list" in line for line in lines)
    row = pending.Row("spec:M7", "groups without LVF: ersa_nand3_1 A->Y combinational negative_unate (A5, 2.0 "
                                 "times)", 3)
    lines, passed, _ = judged(library, model, [row])
    assert passed and any("MISS, left out of the library and listed" in line for line in lines)


def test_a_failed_sample_fails_the_comparison():
    runs = drawn_runs()
    runs["mismatch"].failures.append("sample 17: output ends at 0.900 V")
    rows, failures = montecarlo.compare(runs, lambda key, part: (0.01, "Liberty"))
    assert not [row for row in rows if row.part == "mismatch"]
    assert failures == ["mismatch run, sample 17: output ends at 0.900 V"]


def test_a_run_of_fewer_than_200_samples_does_not_judge_a5():
    runs = drawn_runs(samples=199)
    rows, failures = montecarlo.compare(runs, lambda key, part: (0.01, "Liberty"))
    assert not rows and len(failures) == 2


def test_a_missing_run_fails():
    runs = drawn_runs()
    del runs["global"]
    rows, failures = montecarlo.compare(runs, lambda key, part: (0.01, "Liberty"))
    assert "no global run" in failures


# ---------------------------------------------------------------------------
# Saved runs
# ---------------------------------------------------------------------------

def test_saved_runs_read_back_as_written(tmp_path):
    import json
    runs = drawn_runs()
    path = tmp_path / "ersa.montecarlo.json"
    path.write_text(json.dumps(montecarlo.runs_document(runs, "compared", "tt_025C_1v80", "run", "abc")))
    document, found = montecarlo.read_runs(path)
    assert document["corner"] == "tt_025C_1v80"
    assert found["mismatch"].values == runs["mismatch"].values


@pytest.mark.parametrize("garble, message", [
    (lambda document: document.pop("runs"), "no 'runs' section"),
    (lambda document: document["runs"]["global"].pop("seed"), "has no 'seed'"),
    (lambda document: document["runs"]["global"]["entries"][0].pop("kind"), "has no kind"),
    (lambda document: document["runs"]["global"]["entries"][0]["values"].pop(), "holds 199 values"),
])
def test_garbled_saved_runs_fail(tmp_path, garble, message):
    import json
    document = montecarlo.runs_document(drawn_runs(), "compared", "tt_025C_1v80", "run", "abc")
    garble(document)
    path = tmp_path / "ersa.montecarlo.json"
    path.write_text(json.dumps(document))
    with pytest.raises(ErsaError, match=message):
        montecarlo.read_runs(path)


def test_missing_saved_runs_fail(tmp_path):
    with pytest.raises(ErsaError, match="not found"):
        montecarlo.read_runs(tmp_path / "none.montecarlo.json")
    (tmp_path / "bad.montecarlo.json").write_text("{")
    with pytest.raises(ErsaError, match="not JSON"):
        montecarlo.read_runs(tmp_path / "bad.montecarlo.json")


# ---------------------------------------------------------------------------
# A5 in the run
# ---------------------------------------------------------------------------

def sigma_task(cell: str, factor: float, failed: str = ""):
    """A group with sigma tables FACTOR times those that drawn_runs gives, as a run holds them."""
    tables = {part: {kind: Table(list(SLEWS), list(LOADS),
                                 [[factor * sigma_of(kind, slew, load, part) for load in LOADS] for slew in SLEWS])
                     for kind in KINDS}
              for part in ("global", "mismatch")}
    group = SimpleNamespace(related_pin="A", pin="Y", timing_type="combinational", timing_sense="negative_unate")
    return SimpleNamespace(cell=SimpleNamespace(name=cell), group=group, name=f"{cell} A->Y",
                           sensitivities=["saved"], sigma=tables["mismatch"], global_sigma=tables["global"],
                           sigma_failed=failed)


def judge(monkeypatch, tasks, runs):
    monkeypatch.setattr(montecarlo, "make_plan", lambda *arguments: None)
    monkeypatch.setattr(montecarlo, "run_samples", lambda *arguments: runs)
    return montecarlo.judge_run(tasks, "tt", "build")


def test_the_run_keeps_sigma_that_agrees_with_monte_carlo(monkeypatch):
    task = sigma_task("ersa_nand3_1", 1.0)
    outcome = judge(monkeypatch, [task], drawn_runs())
    assert not task.sigma_failed and not outcome.failures
    assert max(row.share for row in outcome.rows) < 0.01


@pytest.mark.parametrize("factor", [1.25, 0.75])
def test_the_run_leaves_out_every_group_of_a_class_that_misses(monkeypatch, factor):
    runs = drawn_runs()
    for run in runs.values():
        run.values.update({("other", *key[1:]): values for key, values in run.values.items()})
    missing, agreeing = sigma_task("ersa_nand3_1", factor), sigma_task("other", 1.0)
    judge(monkeypatch, [agreeing, missing], runs)
    for task in (missing, agreeing):
        assert task.sigma_failed.startswith("sensitivity sigma misses Monte Carlo (A5), class combinational")


def test_a_group_already_left_out_keeps_its_reason(monkeypatch):
    task = sigma_task("ersa_nand3_1", 2.0, failed="the linear model misses its playback: made-up miss")
    judge(monkeypatch, [task], drawn_runs())
    assert task.sigma_failed == "the linear model misses its playback: made-up miss"


def test_a_failed_sample_leaves_out_every_group(monkeypatch):
    runs = drawn_runs()
    runs["global"].failures.append("sample 3: output ends at 0.900 V")
    task = sigma_task("ersa_nand3_1", 1.0)
    outcome = judge(monkeypatch, [task], runs)
    assert task.sigma_failed == "the Monte Carlo check could not run: global run, sample 3: output ends at 0.900 V"
    assert outcome.failures


def test_a_run_without_sensitivities_makes_no_monte_carlo_run():
    task = sigma_task("ersa_nand3_1", 1.0)
    task.sensitivities = []
    assert montecarlo.judge_run([task], "tt", "build") is None


def test_each_point_of_a_table_group_gets_its_own_schedule_and_one_part_an_edge(plan):
    stops = {part.meta["points"][0]: part.schedule.stop for part in plan.parts}
    assert stops[(SLEWS[3], LOADS[0])] > stops[(SLEWS[0], LOADS[2])]
    assert len({part.meta["prefix"] for part in plan.parts}) == 8
    edges = sorted((part.meta["in_edge"], part.meta["out_edge"]) for part in plan.parts)
    assert edges == [("fall", "rise")] * 4 + [("rise", "fall")] * 4


def test_an_enable_part_can_end_at_its_timed_edge(nand3_arc, tt_conditions):
    cell, arc = nand3_arc
    enable = Arc(arc.related, arc.pin, arc.sense, arc.state, "three_state_enable", 1)
    whole, = decks.enable_parts(cell, enable, tt_conditions, [(0.1, 0.001)], NAND3, settle_ns=1.0)
    short, = decks.enable_parts(cell, enable, tt_conditions, [(0.1, 0.001)], NAND3, settle_ns=1.0,
                                timed_edge_only=True)
    assert short.schedule.stop == whole.schedule.t2 < whole.schedule.stop
    assert short.copies == whole.copies and short.names == whole.names
    with pytest.raises(ErsaError, match="measures no input charge"):
        decks.enable_parts(cell, enable, tt_conditions, [(0.1, 0.001)], NAND3, charge_point=(0.1, 0.001),
                           settle_ns=1.0, timed_edge_only=True)


# ---------------------------------------------------------------------------
# Pending rows, coverage and settings
# ---------------------------------------------------------------------------

KEY = ("sky130_fd_sc_hd__ebufn_1", "TE_B", "Z", "three_state_disable", "positive_unate")


@pytest.mark.parametrize("key, reason, found", [
    (KEY, "ebufn_1 TE_B->Z three_state_disable positive_unate (A5, 1.75 times)", True),
    (KEY, "sky130_fd_sc_hd__ebufn_1 TE_B->Z three_state_disable positive_unate, A5 1.75 times", True),
    (KEY, "ebufn_1 TE_B->Z three_state_disable positive_unate (playback misses)", False),
    (KEY, "ebufn_1 TE_B->Z three_state_disable negative_unate (A5, 1.75 times)", False),
    (KEY, "ebufn_1 TE_B->Z three_state_enable positive_unate (A5, 1.75 times)", False),
    (("sky130_fd_sc_hd__ebufn_1", "B", "Z", "three_state_disable", "positive_unate"),
     "ebufn_1 TE_B->Z three_state_disable positive_unate (A5)", False),
    (("sky130_fd_sc_hd__nand3_1", "A", "Y", "combinational", "negative_unate"),
     "ersa_nand3_1 A->Y combinational negative_unate (A5)", False),
])
def test_a_pending_row_lists_a_group_only_by_its_whole_name_and_a5(key, reason, found):
    assert montecarlo.listed([pending.Row("spec:M7", reason, 1)], key) is found


def test_a_todo_row_lists_no_miss():
    row = pending.Row("todo:A5", "ebufn_1 TE_B->Z three_state_disable positive_unate (A5)", 1)
    assert not montecarlo.listed([row], KEY)


def test_coverage_needs_every_kind_and_compared_point_of_both_runs():
    runs = drawn_runs()
    assert montecarlo.coverage(saved_model(), written_library(), runs) == []
    del runs["mismatch"].values[(*GROUP, "cell_rise", POINTS[2][0], POINTS[2][1], "B&C")]
    failures = montecarlo.coverage(saved_model(), written_library(), runs)
    assert len(failures) == 1 and "the mismatch run holds no cell_rise at 0.282311 ns" in failures[0]


def test_coverage_fails_on_lvf_that_the_sensitivity_file_does_not_save():
    model = saved_model()
    model["groups"] = []
    failures = montecarlo.coverage(model, written_library(), drawn_runs())
    assert failures == ["ersa_nand3_1 A->Y combinational negative_unate: the Liberty holds LVF that the "
                        "sensitivity file does not save"]


def test_a_sensitivity_run_takes_200_samples_and_a_whole_seed():
    montecarlo.check_run("sensitivity", 200, 0)
    montecarlo.check_run("montecarlo", 50, 11)
    with pytest.raises(ErsaError, match="another count needs --sigma montecarlo"):
        montecarlo.check_run("sensitivity", 199, 11)
    with pytest.raises(ErsaError, match="seed -3"):
        montecarlo.check_run("sensitivity", 200, -3)
    with pytest.raises(ErsaError, match="unknown sigma method"):
        montecarlo.check_run("corner", 200, 11)


def test_a_plan_of_too_many_copies_fails(nand3_task, tmp_path, monkeypatch):
    monkeypatch.setattr(montecarlo, "MAX_COPIES", 3)
    with pytest.raises(ErsaError, match="would hold 8 cell copies, more than 3"):
        montecarlo.make_plan([nand3_task], montecarlo.compared_points, "tt", str(tmp_path))


@pytest.mark.parametrize("garble, message", [
    (lambda run: run["entries"][0]["values"].__setitem__(3, "0.1"), "not a number"),
    (lambda run: run.__setitem__("samples", "200"), "not a whole number"),
    (lambda run: run["entries"][0].__setitem__("slew", None), "not a number"),
])
def test_saved_runs_of_the_wrong_type_fail(tmp_path, garble, message):
    import json
    document = montecarlo.runs_document(drawn_runs(), "compared", "tt_025C_1v80", "run", "abc")
    garble(document["runs"]["mismatch"])
    path = tmp_path / "ersa.montecarlo.json"
    path.write_text(json.dumps(document))
    with pytest.raises(ErsaError, match=message):
        montecarlo.read_runs(path)


def test_a_class_judged_by_one_group_leaves_out_the_others_of_its_class(monkeypatch):
    judged, other = sigma_task("ersa_nand3_1", 1.5), sigma_task("other", 1.0)
    monkeypatch.setattr(montecarlo, "make_plan", lambda *arguments: None)
    monkeypatch.setattr(montecarlo, "run_samples", lambda *arguments: drawn_runs())
    montecarlo.judge_run([judged, other], "tt", "build", judged=[judged])
    assert other.sigma_failed.startswith("sensitivity sigma misses Monte Carlo (A5)")


def test_a_group_of_a_class_that_no_judged_group_carries_is_left_out(monkeypatch):
    judged, other = sigma_task("ersa_nand3_1", 1.0), sigma_task("other", 1.0)
    other.sigma["rise_transition"] = other.sigma["cell_rise"]
    monkeypatch.setattr(montecarlo, "make_plan", lambda *arguments: None)
    monkeypatch.setattr(montecarlo, "run_samples", lambda *arguments: drawn_runs())
    montecarlo.judge_run([judged, other], "tt", "build", judged=[judged])
    assert not judged.sigma_failed
    assert other.sigma_failed == ("class combinational rise_transition is not judged against Monte Carlo (A5): "
                                  "no group of the Monte Carlo scope carries it")


def test_a_monte_carlo_scope_without_sensitivities_leaves_out_every_group():
    task, judged = sigma_task("ersa_nand3_1", 1.0), sigma_task("other", 1.0)
    judged.sensitivities = []
    outcome = montecarlo.judge_run([task], "tt", "build", judged=[judged])
    assert task.sigma_failed.startswith("no class is judged against Monte Carlo (A5)")
    assert outcome.failures == ["no group of the Monte Carlo scope has sensitivities"]


def test_coverage_fails_on_a_kind_that_a_group_of_the_runs_lacks():
    runs = drawn_runs()
    for run in runs.values():
        run.values = {key: values for key, values in run.values.items() if key[5] != "cell_fall"}
    failures = montecarlo.coverage(saved_model(), written_library(), runs)
    assert len(failures) == 2 and all("run holds no cell_fall at" in failure for failure in failures)


def test_coverage_fails_when_the_runs_hold_no_group_at_all():
    runs = drawn_runs()
    for run in runs.values():
        run.values = {}
    failures = montecarlo.coverage(saved_model(), written_library(), runs)
    assert failures == ["class combinational cell_fall: no group of the Monte Carlo runs carries it",
                        "class combinational cell_rise: no group of the Monte Carlo runs carries it"]


@pytest.mark.parametrize("sense, first, second", [("negative_unate", "fall", "rise"),
                                                  ("positive_unate", "rise", "fall")])
def test_an_edge_part_times_one_output_edge_from_its_operating_point(nand3_arc, tt_conditions, sense, first,
                                                                     second):
    cell, arc = nand3_arc
    arc = Arc(arc.related, arc.pin, sense, arc.state)
    whole, = decks.table_parts(cell, arc, tt_conditions, [(0.1, 0.001)], NAND3, settle_ns=1.0)
    for edge, out_edge, in_edge in (("first", first, "rise"), ("second", second, "fall")):
        part, = decks.edge_parts(cell, arc, tt_conditions, [(0.1, 0.001)], NAND3, edge, settle_ns=1.0,
                                 prefix="ga")
        assert (part.meta["in_edge"], part.meta["out_edge"]) == (in_edge, out_edge)
        assert part.meta["driven"] == (out_edge == "rise")
        assert part.schedule.stop == whole.schedule.t2
        assert f"val=0.9 {out_edge}=1" in part.measures[0]
    with pytest.raises(ErsaError, match="neither first nor second"):
        decks.edge_parts(cell, arc, tt_conditions, [(0.1, 0.001)], NAND3, "both")


def test_an_edge_part_that_starts_away_from_its_rail_fails(nand3_arc, tt_conditions):
    from ersa.simulation import DeckError
    from ersa.tables import point_results
    cell, arc = nand3_arc
    part, = decks.edge_parts(cell, arc, tt_conditions, [(0.1, 0.001)], NAND3, "first", settle_ns=1.0)
    values = {"d1_0": 5e-11, "s1_0": 4e-11, "e1_0": (part.schedule.t1 + 0.05) * 1e-9, "v0_0": 1.8, "v1_0": 0.0}
    job = decks.part_job(part, "edge", "", "montecarlo")
    assert point_results(job, values, tt_conditions)[(0.1, 0.001)]["cell_fall"] == pytest.approx(0.05)
    with pytest.raises(DeckError, match="not held within 10 %"):
        point_results(job, dict(values, v0_0=0.9), tt_conditions)


def test_a_single_edge_settles_for_one_and_a_half_output_transitions(plan, nand3_task):
    from ersa.decks import SETTLE_NS, START_NS, ramp_ns
    point = (SLEWS[1], LOADS[3])
    transition = nand3_task.transition_estimate(point)
    assert 1.5 * transition > 0.5
    for part in plan.parts:
        if part.meta["points"] == [point]:
            expected = START_NS + ramp_ns(point[0], nand3_task.conditions) + SETTLE_NS + 1.5 * transition
            assert part.schedule.stop == pytest.approx(expected)
