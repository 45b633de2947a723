# ---------------------------------------------------------------------------
# test_figure.py : Monte Carlo 3-sigma delay against ss
# ---------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from ersa import figure, montecarlo
from ersa.data import ErsaError
from ersa.simulation import DeckError
from ersa.figure import Entry, Second
from ersa.moments import moments
from tests.test_montecarlo import LOADS as SIGMA_LOADS, SLEWS as SIGMA_SLEWS, nand3_task  # noqa: F401

SLEWS = [0.01, 0.02, 0.05, 0.1, 0.3, 0.7, 1.5]
LOADS = [0.0005, 0.001, 0.003, 0.008, 0.02, 0.06, 0.18]


def fake_task(name="nand A->Y", timing="combinational", failed="", converged=True, slews=SLEWS, loads=LOADS):
    conditions = SimpleNamespace(slew_axis=list(SLEWS), load_axis=list(LOADS))
    return SimpleNamespace(name=name, conditions=conditions, slews=list(slews), loads=list(loads),
                           group=SimpleNamespace(timing_type=timing), failed=failed, converged=converged,
                           grid=lambda: [(slew, load) for slew in slews for load in loads])


def entry(ss_ns, values_ns, point=(0.1, 0.008), kind="cell_rise", name="nand A->Y"):
    found = Entry(fake_task(name), kind, point, "", tt=sum(values_ns) / len(values_ns), ss=ss_ns)
    found.found = moments(values_ns)
    return found


# ---------------------------------------------------------------------------
# Scope
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["ss_100C_1v60", "ff_n40C_1v95"])
def test_a_corner_other_than_tt_is_refused(corner):
    with pytest.raises(ErsaError, match="runs at a tt corner"):
        figure.check_corner(corner)


def test_sigma_points_span_the_grid_with_its_corners():
    points = figure.grid_points(fake_task(), "sigma")
    assert len(points) == 16
    assert {(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (SLEWS[-1], LOADS[0]), (SLEWS[-1], LOADS[-1])} <= set(points)


def test_whole_grid_is_the_base_grid_on_a_refined_grid():
    refined = fake_task(slews=sorted(SLEWS + [0.2]), loads=sorted(LOADS + [0.1]))
    assert figure.grid_points(refined, "grid") == [(slew, load) for slew in SLEWS for load in LOADS]


def test_base_point_missing_from_the_grid_fails():
    with pytest.raises(ErsaError, match="not on the group's grid"):
        figure.grid_points(fake_task(slews=SLEWS[1:]), "grid")


def test_unknown_grid_fails():
    with pytest.raises(ErsaError, match="unknown Figure 1 grid"):
        figure.grid_points(fake_task(), "kit")


@pytest.mark.parametrize("changes, message", [
    ({"timing": "three_state_enable"}, "compares combinational delays"),
    ({"failed": "deck failed"}, "tt tables failed"),
    ({"converged": False}, "did not converge"),
])
def test_groups_without_combinational_tables_are_refused(monkeypatch, changes, message):
    monkeypatch.setattr(figure, "in_scope", lambda tasks, scope: tasks)
    with pytest.raises(ErsaError, match=message):
        figure.figure_tasks([fake_task(), fake_task(**changes)], "all")


def test_delay_states_keep_delays_only(monkeypatch):
    found = {"B&C": {(0.1, 0.008): ["cell_rise", "rise_transition"], (0.3, 0.02): ["fall_transition"]},
             "B": {(0.1, 0.008): ["cell_fall"]}}
    monkeypatch.setattr(figure, "slowest_states", lambda task, points: found)
    assert figure.delay_states(fake_task(), []) == {"B&C": {(0.1, 0.008): ["cell_rise"]},
                                                    "B": {(0.1, 0.008): ["cell_fall"]}}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_difference_by_hand():
    # mean 0.100 ns, sample sigma 0.010 ns, so the 3-sigma delay is 0.130 ns
    found = entry(0.1235, [0.09, 0.10, 0.11])
    assert found.found.three_sigma == pytest.approx(0.130)
    assert found.margin == pytest.approx(-0.0065)
    assert found.difference == pytest.approx(-5.0)


def test_sigmas_by_hand():
    # ss 0.1235 ns against mean 0.100 ns and sigma 0.010 ns is 2.35 sigmas, under the 3 of the 3-sigma delay
    assert entry(0.1235, [0.09, 0.10, 0.11]).sigmas == pytest.approx(2.35)


def test_zero_denominators_fail_with_the_place():
    found = entry(0.01, [0.09, 0.10, 0.11])
    found.found = SimpleNamespace(mean=-0.03, sigma=0.0, three_sigma=0.0)
    with pytest.raises(ErsaError, match="3-sigma delay is 0"):
        found.difference
    with pytest.raises(ErsaError, match="sigma is 0"):
        found.sigmas
    with pytest.raises(ErsaError, match="gives a cell_rise of 0"):
        Second("nand", {"cell_rise": 0.1, "cell_fall": 0.05}, {"cell_rise": 0.0, "cell_fall": 0.05}).passed


def test_a_cell_that_the_nominal_stage_missed_fails_the_report(monkeypatch):
    missed = SimpleNamespace(misses=[{"cell": "ersa_nand3_1", "group": "load axis", "reason": "no crossing"}],
                             tasks=[])
    monkeypatch.setattr(figure.flow, "read_sample", lambda path: [])
    monkeypatch.setattr(figure.flow, "nominal", lambda entries, corner, build: missed)
    with pytest.raises(ErsaError, match="ersa_nand3_1 load axis: no crossing"):
        figure.figure_command("sample.txt", "all", "sigma", "tt_025C_1v80", "build", "out", "test")


def test_ss_above_the_3_sigma_delay_is_pessimistic():
    assert entry(0.1365, [0.09, 0.10, 0.11]).difference == pytest.approx(5.0)


def test_difference_of_a_negative_3_sigma_delay_keeps_the_sense():
    # mean -0.050 ns, sigma 0.005 ns, 3-sigma delay -0.035 ns; ss later than it is pessimistic
    found = entry(-0.030, [-0.055, -0.050, -0.045])
    assert found.margin > 0 and found.difference > 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_extremes_pick_the_worst_in_either_order(order):
    low, high = entry(0.120, [0.09, 0.10, 0.11], (0.1, 0.001)), entry(0.140, [0.09, 0.10, 0.11], (0.3, 0.02))
    pair = [low, high]
    lines = figure.extreme_lines([pair[order[0]], pair[order[1]]], "percent", lambda item: item.difference, "%")
    assert "Worst optimism" in lines[0] and "0.1 ns, 1 fF" in lines[0]
    assert "Worst pessimism" in lines[1] and "0.3 ns, 20 fF" in lines[1]


def test_extremes_say_when_ss_is_never_optimistic():
    lines = figure.extreme_lines([entry(0.140, [0.09, 0.10, 0.11]), entry(0.150, [0.09, 0.10, 0.11])],
                                 "percent", lambda item: item.difference, "%")
    assert lines[0].startswith("  No optimism")


@pytest.mark.parametrize("plain, passed", [(0.100, True), (0.1000995, True), (0.1001005, False), (0.0998995, False)])
def test_second_simulation_bound_is_0_1_percent(plain, passed):
    second = Second("nand", {"cell_rise": 0.1, "cell_fall": 0.05}, {"cell_rise": plain, "cell_fall": 0.05})
    assert second.passed is passed


def test_plain_deck_replaces_the_block_include(monkeypatch, tmp_path):
    monkeypatch.setattr(figure.modelblock, "combined_root", lambda: tmp_path)
    block = Path("/models/block_ss.spice")
    deck = f'* deck\n.include "{block}"\n.include "cell.spice"\n'
    assert figure.plain_deck(deck, block, "ss") == f'* deck\n.lib "{tmp_path}/sky130.lib.spice" ss\n.include "cell.spice"\n'


@pytest.mark.parametrize("deck", ['* deck\n.include "cell.spice"\n',
                                  '.include "/models/block_ss.spice"\n.include "/models/block_ss.spice"\n'])
def test_plain_deck_needs_one_block_include(monkeypatch, tmp_path, deck):
    monkeypatch.setattr(figure.modelblock, "combined_root", lambda: tmp_path)
    with pytest.raises(ErsaError, match="not once"):
        figure.plain_deck(deck, Path("/models/block_ss.spice"), "ss")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

SCOPE_LINE = "Monte Carlo combined run (global and mismatch) at tt, 200 samples, seed 11, at 1.8 V and 25 C."


def report(entries=None):
    entries = entries or [entry(0.120, [0.09, 0.10, 0.11], (0.1, 0.001)),
                          entry(0.140, [0.09, 0.10, 0.11], (0.3, 0.02))]
    second = Second("nand at 0.1 ns", {"cell_rise": 0.1, "cell_fall": 0.05}, {"cell_rise": 0.1, "cell_fall": 0.05})
    return figure.report_text(["Command   test"], [SCOPE_LINE], second, entries, None)


def test_report_holds_every_section():
    text = report()
    figure.check_sections(text)
    assert "optimistic at 1 of 2 points" in text
    assert "count 2" in text


def test_report_without_a_section_fails():
    text = report().replace("4. Where ss is optimistic and where pessimistic\n", "")
    with pytest.raises(ErsaError, match="missing"):
        figure.check_sections(text)


def test_report_with_an_empty_section_fails():
    text = report()
    start, end = text.index("1. Scope and runs"), text.index("2. Second simulation")
    with pytest.raises(ErsaError, match="is empty"):
        figure.check_sections(text[:start] + "1. Scope and runs\n\n" + text[end:])


@pytest.mark.parametrize("section", range(5))
def test_a_section_of_prose_alone_fails(section):
    text = report()
    titles = list(figure.SECTIONS)
    start = text.index(titles[section])
    end = text.index(titles[section + 1]) if section < 4 else len(text)
    with pytest.raises(ErsaError, match="holds none of its figures"):
        figure.check_sections(text[:start] + titles[section] + "\n\nSome words.\n\n" + text[end:])


def test_optimistic_points_are_listed_by_slew():
    found = [entry(0.120, [0.09, 0.10, 0.11], point) for point in ((0.3, 0.02), (0.1, 0.001), (0.1, 0.008))]
    assert figure.optimistic_points(found) == "0.1 ns at 1, 8 fF; 0.3 ns at 20 fF"


def test_report_of_no_entry_fails():
    second = Second("nand at 0.1 ns", {"cell_rise": 0.1, "cell_fall": 0.05}, {"cell_rise": 0.1, "cell_fall": 0.05})
    with pytest.raises(ErsaError, match="no delay"):
        figure.report_text(["Command   test"], [SCOPE_LINE], second, [], None)


# ---------------------------------------------------------------------------
# Monte Carlo plans
# ---------------------------------------------------------------------------

def test_plans_of_one_run_need_distinct_labels():
    plan = SimpleNamespace(label="g0-step2", parts=[])
    with pytest.raises(ErsaError, match="distinct labels"):
        montecarlo.run_plans([plan, plan], ["combined"], 50, 11, "build")


def test_plans_of_one_sample_share_its_global_block_and_mismatch_draws(nand3_task, tmp_path, monkeypatch):
    fine = montecarlo.make_plan([nand3_task], lambda task: [(SIGMA_SLEWS[0], SIGMA_LOADS[0])], "tt", str(tmp_path),
                                step_ps=2.0, label="fine")
    coarse = montecarlo.make_plan([nand3_task], lambda task: [(SIGMA_SLEWS[3], SIGMA_LOADS[3])], "tt",
                                  str(tmp_path), step_ps=20.0, label="coarse")
    made = []

    def fail_every_deck(jobs, *arguments, **options):
        made.extend(jobs)
        return [DeckError("not run")] * len(jobs)

    monkeypatch.setattr(montecarlo, "run_decks", fail_every_deck)
    runs = montecarlo.run_plans([fine, coarse], ["combined"], 50, 11, str(tmp_path))
    jobs = {(job.name.split("/")[1], job.meta["sample"]): job for job in made}
    block = lambda job: next(line for line in job.deck.splitlines() if "block_tt" in line)
    for sample in (0, 7):
        assert block(jobs[("fine", sample)]) == block(jobs[("coarse", sample)])
        shifts = [next(iter(jobs[(label, sample)].meta["shifts"].values())) for label in ("fine", "coarse")]
        assert shifts[0] == shifts[1]
    assert block(jobs[("fine", 0)]) != block(jobs[("fine", 7)])
    assert len(runs["combined"].failures) == 100


def test_figure_plans_take_one_two_edge_copy_a_point_at_its_table_step(nand3_task, tmp_path):
    points = [(SIGMA_SLEWS[0], SIGMA_LOADS[0]), (SIGMA_SLEWS[3], SIGMA_LOADS[3])]
    nand3_task.step_ps = lambda point: 2.0 if point == points[0] else 20.0
    try:
        found = figure.plans([nand3_task], {id(nand3_task): points}, str(tmp_path))
    finally:
        del nand3_task.step_ps
    assert [(plan.label, [part.bound for part in plan.parts]) for plan in found] == [
        ("g0-step20", [20.0]), ("g0-step2", [2.0])]
    for plan, point in zip(found, reversed(points)):
        (part,) = plan.parts
        assert part.meta["points"] == [point] and len(part.copies) == 1 and "first" in part.meta
