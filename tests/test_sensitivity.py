# ---------------------------------------------------------------------------
# test_sensitivity.py : sigma points, side states and equation (4)
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ersa import sensitivity
from ersa.data import Cell, ErsaError, SideState, TimingGroup
from ersa.decks import copy_names
from ersa.simulation import Job
from ersa.tables import Task

CELL = Cell(name="nand", path="nand.spice", ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
            inputs=["A", "B"], outputs=["Y"], power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")
STATES = [SideState({"B": 1}, "negative_unate", "B"), SideState({"B": 0}, "negative_unate", "!B")]


def make_task(conditions, slews=None, loads=None) -> Task:
    group = TimingGroup("A", "Y", "combinational", "negative_unate", list(STATES))
    return Task(CELL, group, conditions, Path("block.spice"), Path("nand.spice"),
                list(slews or conditions.slew_axis), list(loads or conditions.load_axis))


# ---------------------------------------------------------------------------
# Sigma points
# ---------------------------------------------------------------------------

def test_spread_takes_first_last_and_evenly_between():
    axis = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    assert sensitivity.spread(axis) == [1.0, 3.0, 5.0, 7.0]
    assert sensitivity.spread(axis, 2) == [1.0, 7.0]
    assert sensitivity.spread([1.0, 2.0]) == [1.0, 2.0]


def test_spread_of_an_empty_axis_fails():
    with pytest.raises(ErsaError, match="empty axis"):
        sensitivity.spread([])


def test_sigma_axes_come_from_the_base_axes_on_a_refined_grid(tt_conditions):
    slews = sorted(tt_conditions.slew_axis + [0.2])
    loads = sorted(tt_conditions.load_axis + [0.1])
    task = make_task(tt_conditions, slews, loads)
    got_slews, got_loads = sensitivity.sigma_axes(task)
    assert got_slews == [0.01, 0.0531329, 0.282311, 1.5]
    assert got_loads == [0.0005, 0.00356533, 0.0254232, 0.181284]


def test_sigma_axes_off_the_grid_fail(tt_conditions):
    task = make_task(tt_conditions, tt_conditions.slew_axis[:-1])
    with pytest.raises(ErsaError, match="not on the group's grid"):
        sensitivity.sigma_axes(task)


# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

def entry(rise: float, fall: float) -> dict:
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": 0.05, "fall_transition": 0.04}


@pytest.mark.parametrize("first, second, rise_state", [
    (entry(0.10, 0.20), entry(0.12, 0.18), "!B"),
    (entry(0.12, 0.18), entry(0.10, 0.20), "B"),
])
def test_slowest_state_per_kind_in_both_orders(tt_conditions, first, second, rise_state):
    task = make_task(tt_conditions)
    point = (0.01, 0.0005)
    task.measured = {"B": {point: first}, "!B": {point: second}}
    chosen = sensitivity.slowest_states(task, [point])
    assert "cell_rise" in chosen[rise_state][point]
    fall_state = "B" if rise_state == "!B" else "!B"
    assert "cell_fall" in chosen[fall_state][point]


def test_slowest_state_missing_measurement_fails(tt_conditions):
    task = make_task(tt_conditions)
    point = (0.01, 0.0005)
    task.measured = {"B": {point: entry(0.1, 0.2)}, "!B": {}}
    with pytest.raises(ErsaError, match="not measured in side state"):
        sensitivity.slowest_states(task, [point])


# ---------------------------------------------------------------------------
# Equation (4)
# ---------------------------------------------------------------------------

def test_half_difference_and_root_sum_by_hand():
    point = (0.1, 0.01)
    runs = {("mismatch", "XNA"): {1: {point: {"cell_fall": 0.106}}, -1: {point: {"cell_fall": 0.100}}},
            ("mismatch", "XNB"): {1: {point: {"cell_fall": 0.101}}, -1: {point: {"cell_fall": 0.109}}}}
    first = sensitivity.half_difference(runs, ("mismatch", "XNA"), point, "cell_fall")
    second = sensitivity.half_difference(runs, ("mismatch", "XNB"), point, "cell_fall")
    assert first == pytest.approx(0.003)
    assert second == pytest.approx(-0.004)
    # 3 and 4 ps give 5 ps: a sum of variances, never a sum of sigmas or a variance
    assert sensitivity.root_sum({"XNA": first, "XNB": second}) == pytest.approx(0.005)


def test_half_difference_without_one_sign_fails():
    point = (0.1, 0.01)
    runs = {("global", "sw_polycd"): {1: {point: {"cell_fall": 0.106}}}}
    with pytest.raises(ErsaError, match="perturbed runs missing"):
        sensitivity.half_difference(runs, ("global", "sw_polycd"), point, "cell_fall")


def test_combine_builds_both_tables_and_keeps_them_apart(tt_conditions):
    class Statistic:
        name, distribution, std, percent, nominal, sigma, source = \
            "sw_polycd", "gauss", 1.5e-9, False, 0.0, 1.5e-9, "parameters_fet_tt.spice"

    task = make_task(tt_conditions, [0.1, 0.7], [0.01, 0.05])
    task.conditions.slew_axis, task.conditions.load_axis = [0.1, 0.7], [0.01, 0.05]
    points = [(slew, load) for slew in (0.1, 0.7) for load in (0.01, 0.05)]
    task.measured = {"B": {point: entry(0.1, 0.2) for point in points}}
    task.active = ["B"]
    states = {"B": {point: list(task.kinds) for point in points}}
    runs = {("nominal", ""): {0: {point: entry(0.1, 0.2) for point in points}}}
    for point_number, point in enumerate(points):
        base = entry(0.1, 0.2)
        for key, step in ((("global", "sw_polycd"), 0.002 * (point_number + 1)), (("mismatch", "XNA"), 0.001)):
            plus = {kind: value + step for kind, value in base.items()}
            minus = {kind: value - step for kind, value in base.items()}
            runs.setdefault(key, {}).setdefault(1, {})[point] = plus
            runs[key].setdefault(-1, {})[point] = minus
    sensitivity.combine(task, [Statistic()], {"XNA": 0.004}, [0.1, 0.7], [0.01, 0.05], states, {"B": runs})
    flat = lambda table: [value for row in table.values for value in row]
    assert flat(task.sigma["cell_rise"]) == pytest.approx([0.001, 0.001, 0.001, 0.001])
    assert flat(task.global_sigma["cell_rise"]) == pytest.approx([0.002, 0.004, 0.006, 0.008])
    assert task.global_sigma["cell_rise"].index_1 == [0.1, 0.7]
    assert len(task.sensitivities) == 4 * len(task.kinds)
    assert task.variation["mismatch_v"] == {"XNA": 0.004}


def test_quadratic_term_by_hand():
    point = (0.1, 0.01)
    runs = {("mismatch", "XNA"): {1: {point: {"cell_fall": 0.0250}}, -1: {point: {"cell_fall": 0.0170}}}}
    # (25 + 17 - 2 * 20) / 2 = 1 ps
    assert sensitivity.quadratic_term(runs, ("mismatch", "XNA"), point, "cell_fall", 0.020) == pytest.approx(0.001)


@pytest.mark.parametrize("slopes, quadratics, share", [
    ({"XNA": 0.003}, {"XNA": 0.0}, 0.0),                        # straight: nothing left out
    ({"XNA": 0.010}, {"XNA": 0.00332}, 0.948),                  # 11.05 ps against 10 ps linear, bound 1.1 ps
    ({"XNA": 0.010}, {"XNA": 0.00353}, 1.053),                  # just past it
    ({"XNA": 0.0}, {"XNA": 0.000170}, 0.962),                   # all of it quadratic, 0.25 ps floor
    ({"XNA": 0.0}, {"XNA": 0.000184}, 1.041),                   # just past the floor
    ({"XNA": 0.0003, "XNB": 0.0}, {"XNA": 0.0, "XNB": 0.0015}, 7.370),   # both signs slower: a jump
])
def test_linearity_share_against_half_the_a5_bound(slopes, quadratics, share):
    assert sensitivity.linearity_share(slopes, quadratics) == pytest.approx(share, abs=0.001)


def test_linearity_share_is_the_same_in_either_order_of_parameters():
    slopes = {"XNA": 0.004, "XNB": 0.001}
    quadratics = {"XNA": 0.0005, "XNB": 0.002}
    forward = sensitivity.linearity_share(slopes, quadratics)
    backward = sensitivity.linearity_share(dict(reversed(slopes.items())), dict(reversed(quadratics.items())))
    assert forward == pytest.approx(backward)


def test_combine_fails_where_the_linear_model_does_not_hold(tt_conditions):
    task = make_task(tt_conditions, [0.1], [0.01])
    task.conditions.slew_axis, task.conditions.load_axis = [0.1], [0.01]
    point = (0.1, 0.01)
    task.measured = {"B": {point: entry(0.1, 0.2)}}
    task.active = ["B"]
    jumped = {kind: value + 0.003 for kind, value in entry(0.1, 0.2).items()}
    runs = {("nominal", ""): {0: {point: entry(0.1, 0.2)}},
            ("mismatch", "XNA"): {1: {point: jumped}, -1: {point: dict(jumped)}}}
    with pytest.raises(ErsaError, match=r"linear model does not hold: mismatch sigma of .* largest term XNA, \+3.00 ps"):
        sensitivity.combine(task, [], {"XNA": 0.02}, [0.1], [0.01], {"B": {point: list(task.kinds)}}, {"B": runs})

    # kept for the saved model, which holds the group as left out
    assert len(task.sensitivities) == len(task.kinds)
    assert task.sigma["cell_fall"].values == [[0.0]] and set(task.global_sigma) == set(task.kinds)
    assert task.variation["linearity"]["share"] > 1.0


def test_combine_without_the_unperturbed_run_fails(tt_conditions):
    task = make_task(tt_conditions, [0.1], [0.01])
    point = (0.1, 0.01)
    task.measured = {"B": {point: entry(0.1, 0.2)}}
    task.active = ["B"]
    runs = {("mismatch", "XNA"): {1: {point: entry(0.1, 0.2)}, -1: {point: entry(0.1, 0.2)}}}
    with pytest.raises(ErsaError, match="unperturbed run missing"):
        sensitivity.combine(task, [], {"XNA": 0.02}, [0.1], [0.01], {"B": {point: list(task.kinds)}}, {"B": runs})


def centred_runs(point, nominal: dict, centre: dict, global_step: float, mismatch_step: float,
                 mismatch_about: dict | None = None) -> dict:
    """Runs whose global parameter moves evenly about CENTRE and whose device moves evenly about NOMINAL."""
    runs = {("nominal", ""): {0: {point: nominal}}, ("global", ""): {0: {point: centre}}}
    for key, base, step in ((("global", "sw_polycd"), centre, global_step),
                            (("mismatch", "XNA"), mismatch_about or nominal, mismatch_step)):
        runs[key] = {sign: {point: {kind: value + sign * step for kind, value in base.items()}} for sign in (1, -1)}
    return runs


class PolyCD:
    name, distribution, std, percent, nominal, sigma, source = \
        "sw_polycd", "gauss", 1.5e-9, False, 0.0, 1.5e-9, "parameters_fet_tt.spice"


def one_point_task(conditions):
    task = make_task(conditions, [0.1], [0.01])
    task.conditions.slew_axis, task.conditions.load_axis = [0.1], [0.01]
    task.measured = {"B": {(0.1, 0.01): entry(0.1, 0.2)}}
    task.active = ["B"]
    return task


def test_combine_centres_the_global_part_on_its_own_run(tt_conditions):
    """At a corner other than tt the nominal run is 5 ps off the centre of the global decks."""
    point = (0.1, 0.01)
    nominal, centre = entry(0.1, 0.2), entry(0.095, 0.195)
    runs = centred_runs(point, nominal, centre, 0.002, 0.001)
    states = {"B": {point: list(make_task(tt_conditions).kinds)}}

    task = one_point_task(tt_conditions)
    sensitivity.combine(task, [PolyCD()], {"XNA": 0.004}, [0.1], [0.01], states, {"B": runs},
                        sensitivity.GLOBAL_CENTRE)
    assert task.variation["linearity"]["share"] == pytest.approx(0.0, abs=1e-9)
    assert task.global_sigma["cell_fall"].values == [[pytest.approx(0.002)]]
    assert task.sigma["cell_fall"].values == [[pytest.approx(0.001)]]
    assert task.sensitivities[0].nominal == 0.2

    # the global part against the nominal run, or the mismatch part against the centre, reads 5 ps as curvature
    with pytest.raises(ErsaError, match=r"linear model does not hold: global sigma .* largest term sw_polycd, -5.00 ps"):
        sensitivity.combine(one_point_task(tt_conditions), [PolyCD()], {"XNA": 0.004}, [0.1], [0.01], states,
                            {"B": runs})
    about_centre = centred_runs(point, nominal, centre, 0.002, 0.001, mismatch_about=centre)
    with pytest.raises(ErsaError, match=r"linear model does not hold: mismatch sigma .* largest term XNA, -5.00 ps"):
        sensitivity.combine(one_point_task(tt_conditions), [PolyCD()], {"XNA": 0.004}, [0.1], [0.01], states,
                            {"B": about_centre}, sensitivity.GLOBAL_CENTRE)


def test_combine_without_the_global_centre_run_fails(tt_conditions):
    point = (0.1, 0.01)
    runs = centred_runs(point, entry(0.1, 0.2), entry(0.095, 0.195), 0.002, 0.001)
    del runs[("global", "")]
    with pytest.raises(ErsaError, match=r"unperturbed global centre run missing at \(0.1, 0.01\)"):
        sensitivity.combine(one_point_task(tt_conditions), [PolyCD()], {"XNA": 0.004}, [0.1], [0.01],
                            {"B": {point: ["cell_fall"]}}, {"B": runs}, sensitivity.GLOBAL_CENTRE)


def test_variants_hold_a_global_centre_only_when_asked():
    plain = [variant.label for variant in sensitivity.variants([PolyCD()], {"XNA": 0.004})]
    centred = [variant.label for variant in sensitivity.variants([PolyCD()], {"XNA": 0.004}, True)]
    assert plain == ["nominal", "sw_polycd+", "sw_polycd-", "XNA+", "XNA-"]
    assert centred == ["nominal", "global centre", "sw_polycd+", "sw_polycd-", "XNA+", "XNA-"]


# ---------------------------------------------------------------------------
# Decks of each part at tt and at another corner
# ---------------------------------------------------------------------------

def included_blocks(deck: str) -> list[str]:
    return [Path(line.split(None, 1)[1].strip('"')).name for line in deck.splitlines()
            if line.startswith(".include") and "/block_" in line]


def captured_decks(monkeypatch, tmp_path, cell, conditions, process: str) -> tuple[dict[str, str], Path]:
    """The sensitivity decks of CELL's first group at PROCESS, built but not run, by variant label."""
    from ersa import arcs, recognition, tables
    from ersa.decks import netlist_for_deck
    from ersa.modelblock import render

    models = sorted({device.model for device in cell.devices})
    block = render(process, models, tmp_path / "models")
    group = arcs.timing_groups(cell, recognition.functions(cell))[0]
    slews, loads = conditions.slew_axis, conditions.load_axis
    task = Task(cell, group, conditions, block, netlist_for_deck(cell, tmp_path / "netlists"), list(slews),
                list(loads))
    task.measured = {state.when: {(slew, load): entry(0.1, 0.2) for slew in slews for load in loads}
                     for state in group.states}
    task.transition = {corner: 0.05 for corner in task.corners()}
    task.known = (list(slews), list(loads))
    jobs, nominal = [], []

    def measure(found, build, label):
        for owner, points in found:
            nominal.extend(points)
            for state in owner.group.states:
                owner.measured[state.when].update({point: entry(0.1, 0.2) for point in points})

    monkeypatch.setattr(tables, "measure", measure)
    monkeypatch.setattr(sensitivity, "run_decks",
                        lambda found, *arguments, **keywords: jobs.extend(found) or [ErsaError("not run")] * len(found))
    sensitivity.characterise([task], str(tmp_path), process)

    # the first sigma points are on the measured grid, and a failed deck there ends the sigma before any round
    assert nominal == []
    assert task.sigma_failed.endswith("not run")
    return {job.name.rsplit(" ", 1)[-1] if "centre" not in job.name else "global centre": job.deck
            for job in jobs if job.meta["points"][0] == (slews[0], loads[0])}, block


def test_sensitivity_decks_move_global_parameters_around_tt_at_another_corner(monkeypatch, tmp_path, kit_inverter,
                                                                              tt_conditions):
    import dataclasses
    from ersa import variation
    from ersa.modelblock import render

    ss = dataclasses.replace(tt_conditions, corner="ss_100C_1v60", process="ss", voltage=1.6, temperature=100.0)
    decks, nominal = captured_decks(monkeypatch, tmp_path, kit_inverter, ss, "ss")
    models = sorted({device.model for device in kit_inverter.devices})
    centre = render("tt", models, tmp_path / "models")
    assert nominal.name.startswith("block_ss_") and centre.name.startswith("block_tt_")

    statistics = variation.global_statistics("ss", models)
    assert set(decks) == {"nominal", "global centre"} | {f"{statistic.name}{sign}" for statistic in statistics
                                                          for sign in "+-"} | {"0+", "0-", "1+", "1-"}
    for label, deck in decks.items():
        (block,) = included_blocks(deck)
        if label in ("nominal", "0+", "0-", "1+", "1-"):
            assert block == nominal.name, label
        elif label == "global centre":
            assert block == centre.name
        else:
            assert block.startswith("block_tt_") and block != centre.name, label
        assert ".temp 100\n" in deck
    assert decks["global centre"].replace(centre.name, nominal.name) == decks["nominal"]


def test_sensitivity_decks_at_tt_hold_no_second_centre(monkeypatch, tmp_path, kit_inverter, tt_conditions):
    decks, nominal = captured_decks(monkeypatch, tmp_path, kit_inverter, tt_conditions, "tt")
    assert "global centre" not in decks
    assert all(included_blocks(decks[label]) == [nominal.name] for label in ("nominal", "0+", "1-"))


# ---------------------------------------------------------------------------
# Scope
# ---------------------------------------------------------------------------

def test_scope_file_garbled_line_fails(tmp_path):
    path = tmp_path / "scope.txt"
    path.write_text("nand A Y\n")
    with pytest.raises(ErsaError, match=r"scope.txt:1: expected"):
        sensitivity.read_scope(path)


def test_scope_file_missing_fails(tmp_path):
    with pytest.raises(ErsaError, match="not found"):
        sensitivity.read_scope(tmp_path / "none.txt")


def test_scope_entry_that_matches_no_group_fails(tmp_path, tt_conditions):
    path = tmp_path / "scope.txt"
    path.write_text("# groups\nnand B Y combinational\n")
    with pytest.raises(ErsaError, match=r"scope.txt:2: no group B->Y"):
        sensitivity.in_scope([make_task(tt_conditions)], path)


def test_scope_all_none_and_file(tmp_path, tt_conditions):
    task = make_task(tt_conditions)
    path = tmp_path / "scope.txt"
    path.write_text("nand A Y combinational\n")
    assert sensitivity.in_scope([task], "all") == [task]
    assert sensitivity.in_scope([task], "none") == []
    assert sensitivity.in_scope([task], path) == [task]


def test_committed_ci_scope_names_groups_of_the_ci_sample():
    from ersa import flow
    entries = sensitivity.read_scope(flow.DEFAULT_SCOPE)
    sample = {entry.cell for entry in flow.read_sample(flow.DEFAULT_SAMPLE)}
    assert {entry.cell for entry in entries} <= sample
    assert {entry.timing for entry in entries} == {"combinational", "three_state_enable", "three_state_disable"}


# ---------------------------------------------------------------------------
# Copies that a mismatch deck alters
# ---------------------------------------------------------------------------

def test_copy_names_include_the_driven_copy_of_a_disable_deck():
    plain = Job("deck", "", [], {"points": [(0.1, 0.01), (0.2, 0.01)]})
    disable = Job("deck", "", [], {"points": [(0.1, 0.01)], "timing": "three_state_disable"})
    assert copy_names(plain.meta) == ["x0", "x1"]
    assert copy_names(disable.meta) == ["x0", "x_driven"]


# ---------------------------------------------------------------------------
# Kit inverter in ngspice
# ---------------------------------------------------------------------------

def test_kit_inverter_sensitivities_have_the_devices_senses_and_size(tmp_path, kit_inverter, tt_conditions):
    """Senses and one-sided differences of a real run.

    A higher nfet threshold slows the output fall; a positive delvto on
    the pfet lowers its threshold's magnitude and speeds the rise.  The
    central difference must match the one-sided difference from nominal
    within 25 %, which a missing halving or a sigma taken twice would fail.
    """
    from ersa import tables
    from ersa.decks import netlist_for_deck
    from ersa.modelblock import render

    conditions = tt_conditions
    conditions.slew_axis, conditions.load_axis = [0.05, 0.3], [0.005, 0.05]
    block = render("tt", sorted({device.model for device in kit_inverter.devices}), tmp_path / "models")
    netlist = netlist_for_deck(kit_inverter, tmp_path / "netlists")
    group = TimingGroup("A", "Y", "combinational", "negative_unate", [SideState({}, "negative_unate", "")])
    task = Task(kit_inverter, group, conditions, block, netlist, [0.05, 0.3], [0.005, 0.05])
    tables.settle([task], str(tmp_path))
    tables.measure([(task, task.grid())], str(tmp_path), "grid")
    task.known = (list(task.slews), list(task.loads))
    assert not task.failed

    sensitivity.characterise([task], str(tmp_path), "tt")
    assert not task.failed
    kinds = {device.name: device.kind for device in kit_inverter.devices}
    nfet = next(name for name, kind in kinds.items() if kind == "n")
    pfet = next(name for name, kind in kinds.items() if kind == "p")
    entries = {(entry.kind, entry.slew, entry.load): entry for entry in task.sensitivities}
    fall_sigma = task.sigma["cell_fall"]
    assert len(entries) == 4 * len(fall_sigma.index_1) * len(fall_sigma.index_2)
    for (kind, slew, load), entry in entries.items():
        if kind == "cell_fall":
            assert entry.mismatch[nfet] > 0 and abs(entry.mismatch[nfet]) > abs(entry.mismatch[pfet])
        if kind == "cell_rise":
            assert entry.mismatch[pfet] < 0 and abs(entry.mismatch[pfet]) > abs(entry.mismatch[nfet])
        assert "sw_polycd" in entry.global_
    # refinement only adds sigma points between the first ones
    assert (fall_sigma.index_1[0], fall_sigma.index_1[-1]) == (0.05, 0.3)
    assert (fall_sigma.index_2[0], fall_sigma.index_2[-1]) == (0.005, 0.05)
    fall = entries[("cell_fall", 0.3, 0.05)]
    assert fall_sigma.values[-1][-1] == pytest.approx(math.hypot(*fall.mismatch.values()))

    # one-sided difference of the nfet at one point, by a second run
    from ersa.decks import with_control
    from ersa import variation
    from ersa.simulation import run_decks
    from ersa.tables import point_results
    sigma = variation.mismatch_sigmas(kit_inverter, "tt")[nfet]
    arc = task.arcs()[0]
    job = sensitivity.perturbed_jobs(task, arc, [(0.3, 0.05)], sensitivity.Variant("mismatch", nfet, 1),
                                     block, sigma)[0]
    nominal_job = sensitivity.perturbed_jobs(task, arc, [(0.3, 0.05)], sensitivity.Variant("global", "none", 1),
                                             block, None)[0]
    plus, nominal = run_decks([job, nominal_job], str(tmp_path))
    one_sided = point_results(job, plus, conditions)[(0.3, 0.05)]["cell_fall"] - \
        point_results(nominal_job, nominal, conditions)[(0.3, 0.05)]["cell_fall"]
    assert fall.mismatch[nfet] == pytest.approx(one_sided, rel=0.25)
