# ---------------------------------------------------------------------------
# test_flow.py : sample file, own load axis, specify entries and report
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ersa import flow, montecarlo, sensitivity, tables, variation, views
from ersa.data import Cell, CellModel, ErsaError, Function, SideState, Table, TimingGroup, TimingTables
from ersa.simulation import DeckError


# ---------------------------------------------------------------------------
# Sample file
# ---------------------------------------------------------------------------

def test_default_sample_names_the_first_cells():
    entries = flow.read_sample(flow.DEFAULT_SAMPLE)
    assert [entry.cell for entry in entries] == [
        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_1",
        "sky130_fd_sc_hd__a22oi_1", "sky130_fd_sc_hd__mux2_1", "ersa_nand3_1", "ersa_xor2_1", "ersa_buf_4",
        "sky130_fd_sc_hd__ebufn_1", "ersa_einvn_1"]


def test_first_release_sample_holds_every_cell():
    entries = flow.read_sample(flow.PACKAGE / "samples" / "first_release.txt")
    assert {entry.cell for entry in entries} == {
        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a22oi_1",
        "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__mux2_1", "ersa_nand3_1", "ersa_a22oi_1",
        "ersa_xor2_1", "ersa_mux2_1", "ersa_buf_4", "sky130_fd_sc_hd__ebufn_1", "ersa_einvn_1"}


def test_missing_sample_fails(tmp_path):
    with pytest.raises(ErsaError, match="sample file .* not found"):
        flow.read_sample(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("",                                   "no cell listed"),
    ("ersa_nand3_1\n",                     "expected 'CELL NETLIST'"),
    ("nokit_cell tests/cases/absent.spice", "not found"),
    ("ersa_nand3_1 tests/cases/ersa_nand3_1.spice\nersa_nand3_1 tests/cases/ersa_nand3_1.spice\n",
     "listed twice"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    path = tmp_path / "sample.txt"
    path.write_text(text)
    with pytest.raises(ErsaError, match=message):
        flow.read_sample(path)


# ---------------------------------------------------------------------------
# Own load axis
# ---------------------------------------------------------------------------

def test_crossing_load_is_log_log():
    loads = [0.01, 0.1, 1.0]
    slews = [0.1, 1.0, 10.0]
    assert flow.crossing_load(loads, slews, 1.5) == pytest.approx(0.15, rel=1e-9)
    assert flow.crossing_load(loads, slews, 1.0) == pytest.approx(0.1, rel=1e-9)


def test_crossing_load_out_of_reach_fails():
    with pytest.raises(ErsaError, match="never reaches 1.5 ns"):
        flow.crossing_load([0.01, 0.1], [0.1, 1.4999], 1.5)


def test_doubling():
    assert flow.doubling(0.0005, 0.512) == pytest.approx(flow.SIZING_LOADS, rel=1e-12)
    assert len(flow.doubling(0.0005, 0.512 * flow.SIZING_GROWTH)) == 15
    assert flow.doubling(1.0, 8.0) == [1.0, 2.0, 4.0, 8.0]
    assert flow.doubling(1.0, 7.99) == [1.0, 2.0, 4.0]
    assert flow.doubling(1.0, 1.0) == [1.0]
    assert flow.doubling(1.0, 0.5) == [1.0]


def own_task(conditions, cell: str, related: str = "A") -> tables.Task:
    """A group of an own cell as the flow makes it, with no load axis yet."""
    own = Cell(cell, f"{cell}.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
               "VPWR", "VGND", "VPB", "VNB")
    group = TimingGroup(related, "Y", "combinational", "negative_unate", [SideState({}, "negative_unate", "")])
    return tables.Task(own, group, conditions, Path("block.spice"), Path(f"{cell}.spice"),
                       list(conditions.slew_axis), [])


def sizing(slopes: dict, failing=(), unsettled=()):
    """A stand-in for tables.measure: output transitions of SLOPES[(cell, related pin)] = (rise, fall) ns a pF.

    Decks of a cell in FAILING fail in the sweep; those of a cell in
    UNSETTLED fail at every settling try.
    """
    labels, swept = [], []

    def measure(pairs, build, label, settle_ns=None, every=False):
        labels.append(label)
        if label == "sizing":
            swept.append([point for _, points in pairs for point in points])
        for task, points in pairs:
            if task.failed:
                continue
            name = task.cell.name
            if name in failing and label == "sizing":
                task.failed = f"{name}/{task.group.related_pin}-Y/all/{label}-0: 8 measurement(s) missing"
                continue
            if name in unsettled and label.startswith("settle"):
                task.failed = (f"{name}/{task.group.related_pin}-Y/all/{label}-0: point {points[0]}: "
                               f"output ends at 0.900 V, not within 10 % of 0 V")
                task.unsettled = True
                continue
            rise, fall = slopes[(name, task.group.related_pin)]
            done = task.measured.setdefault("", {})
            for slew, load in points:
                done[(slew, load)] = {"cell_rise": 0.1, "cell_fall": 0.1,
                                      "rise_transition": rise * load, "fall_transition": fall * load}
    return measure, labels, swept


@pytest.mark.parametrize("slope, expected, sweeps", [
    (15.0,                          0.1,              1),     # crosses inside the first sweep
    (1.5 / 0.512 * 1.001,           0.512 / 1.001,    1),     # just inside 512 fF
    (1.5 / 0.512 * 0.999,           0.512 / 0.999,    2),     # just past it, one extension
    (0.75,                          2.0,              2),
    (1.5 / 131.072 * 1.001,         131.072 / 1.001,  3),     # just inside the last extension
])
def test_own_load_limit_sweeps_and_extends(monkeypatch, tmp_path, tt_conditions, slope, expected, sweeps):
    measure, labels, swept = sizing({("own", "A"): (slope, slope)})
    monkeypatch.setattr(tables, "measure", measure)
    task = own_task(tt_conditions, "own")
    limits = flow.own_load_limits({"own": [task]}, str(tmp_path))
    assert limits == {"own": pytest.approx(expected, rel=1e-9)}
    assert labels.count("sizing") == sweeps
    assert labels.count("settle1") == sweeps
    middle = tt_conditions.slew_axis[3]
    for number, points in enumerate(swept):
        first = 0.0005 if number == 0 else 0.512 * flow.SIZING_GROWTH ** (number - 1)
        last = 0.512 * flow.SIZING_GROWTH ** number
        assert points == [(middle, load) for load in flow.doubling(first, last)]
    assert task.loads == [] and task.measured == {} and task.transition == {} and task.failed == ""


def test_own_load_limit_never_reached_gives_a_reason(monkeypatch, tmp_path, tt_conditions):
    measure, labels, _ = sizing({("weak", "A"): (1.5 / 131.072 * 0.999, 0.001), ("own", "A"): (15.0, 15.0)})
    monkeypatch.setattr(tables, "measure", measure)
    limits = flow.own_load_limits({"weak": [own_task(tt_conditions, "weak")], "own": [own_task(tt_conditions, "own")]},
                                  str(tmp_path))
    assert flow.SIZING_EXTENSIONS == 2 and flow.SIZING_GROWTH == 16.0
    assert limits["weak"] == "sizing of weak A->Y negative_unate: output slew stays under 1.5 ns up to 131072 fF"
    assert limits["own"] == pytest.approx(0.1, rel=1e-9)
    assert labels.count("sizing") == 3


def test_own_load_limit_of_a_failing_deck_gives_a_reason(monkeypatch, tmp_path, tt_conditions):
    slopes = {(name, "A"): (15.0, 15.0) for name in ("broken", "stuck", "own")}
    measure, _, _ = sizing(slopes, failing={"broken"}, unsettled={"stuck"})
    monkeypatch.setattr(tables, "measure", measure)
    limits = flow.own_load_limits({name: [own_task(tt_conditions, name)] for name in ("broken", "stuck", "own")},
                                  str(tmp_path))
    assert limits["broken"] == ("sizing of broken A->Y negative_unate: "
                                "broken/A-Y/all/sizing-0: 8 measurement(s) missing")
    assert limits["stuck"] == ("sizing of stuck A->Y negative_unate: output does not settle at the corners of "
                               "the grid: stuck/A-Y/all/settle3-0: point (0.122474, 0.0005): "
                               "output ends at 0.900 V, not within 10 % of 0 V")
    assert limits["own"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("slopes, expected", [
    ({"A": (15.0, 10.0), "B": (7.5, 30.0)}, 0.05),      # B's fall
    ({"A": (7.5, 30.0), "B": (15.0, 10.0)}, 0.05),      # A's fall
    ({"A": (30.0, 10.0), "B": (7.5, 15.0)}, 0.05),      # A's rise
    ({"A": (7.5, 15.0), "B": (30.0, 10.0)}, 0.05),      # B's rise
    ({"A": (15.0, 0.75), "B": (1.5, 7.5)},  0.1),       # A's rise, although A's fall needs an extension
    ({"A": (1.5, 7.5), "B": (0.75, 15.0)},  0.1),       # B's fall, although B's rise needs an extension
])
@pytest.mark.parametrize("order", ["A_first", "B_first"])
def test_own_load_limit_is_the_least_over_groups_and_edges(monkeypatch, tmp_path, tt_conditions, slopes,
                                                           expected, order):
    measure, _, _ = sizing({("own", pin): slope for pin, slope in slopes.items()})
    monkeypatch.setattr(tables, "measure", measure)
    pins = ["A", "B"] if order == "A_first" else ["B", "A"]
    limits = flow.own_load_limits({"own": [own_task(tt_conditions, "own", pin) for pin in pins]}, str(tmp_path))
    assert limits == {"own": pytest.approx(expected, rel=1e-9)}


def test_own_load_limit_past_the_limit_at_the_lightest_load_gives_a_reason(monkeypatch, tmp_path, tt_conditions):
    measure, _, _ = sizing({("slow", "A"): (4000.0, 4000.0), ("own", "A"): (15.0, 15.0)})
    monkeypatch.setattr(tables, "measure", measure)
    limits = flow.own_load_limits({"slow": [own_task(tt_conditions, "slow")], "own": [own_task(tt_conditions, "own")]},
                                  str(tmp_path))
    assert limits["slow"] == ("sizing of slow A->Y negative_unate: output slew is already 2 ns at 0.0005 pF, "
                              "past 1.5 ns")
    assert limits["own"] == pytest.approx(0.1, rel=1e-9)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def reported_task(conditions, cell: str, related: str, **state) -> tables.Task:
    task = own_task(conditions, cell, related)
    task.slews, task.loads = [0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]
    for name, value in state.items():
        setattr(task, name, value)
    return task


def test_report_shows_a_failed_group_as_miss_with_its_reason(tt_conditions):
    good = reported_task(tt_conditions, "own", "A", converged=True,
                         rounds=[{"probed": 4, "missed": 1}, {"probed": 2, "missed": 0}],
                         worst={"cell_rise": {"error_ns": 0.001, "simulated_ns": 0.1}},
                         unseen={"worst": {"cell_rise": {"error_ns": 0.001, "simulated_ns": 0.1}}})
    reason = "unseen points miss 5 % or 2 ps: cell_rise at (0.04, 0.007): 3.00 ps against 20.00 ps"
    missed = reported_task(tt_conditions, "own", "B", converged=True, failed=reason,
                           rounds=[{"probed": 4, "missed": 0}],
                           worst={"cell_fall": {"error_ns": 0.0005, "simulated_ns": 0.02}},
                           unseen={"worst": {"cell_rise": {"error_ns": 0.003, "simulated_ns": 0.02}}})
    unsettled = reported_task(tt_conditions, "other", "A", failed="output does not settle at the corners of the grid")
    outcome = flow.Outcome(models=[], tasks=[good, missed, unsettled], seconds=12.0, misses=[
        {"cell": "own", "corner": "tt_025C_1v80", "group": missed.name, "reason": reason},
        {"cell": "other", "corner": "tt_025C_1v80", "group": unsettled.name, "reason": unsettled.failed}])
    summary = {"corner": "tt_025C_1v80", "command": "ersa run", "commit": "0123456789ab", "decks": 3, "cached": 1,
               "cpu_seconds": 4.0, "seconds": 12.0, "cpu_by_cell": {}, "cpu_by_kind": {},
               "retries": 1, "retried": ["own/A-Y/all/grid-0"]}
    lines = flow.report_text(summary, outcome).splitlines()
    assert "Retries   1 after an ngspice crash (own/A-Y/all/grid-0)" in lines

    def row(task):
        found, = [line for line in lines if line.startswith(f"  {task.name} ")]
        return found.split()

    assert row(good)[3:] == ["ok", "1/1", "3", "x", "3", "4/1", "2/0", "0.40", "0.20"]
    assert row(missed)[3:] == ["MISS", "1/1", "3", "x", "3", "4/0", "0.50", "1.50"]
    assert row(unsettled)[3:] == ["MISS", "1/1", "3", "x", "3", "-", "-"]
    section = lines[lines.index("4. Left out of the library"):lines.index("5. Histograms")]
    assert f"  own {missed.name}: {reason}" in section
    assert f"  other {unsettled.name}: output does not settle at the corners of the grid" in section
    assert lines[-1] == "  no histogram: interpolation error at confirmed centres: no value to draw"


REPORT_SUMMARY = {"corner": "tt_025C_1v80", "command": "ersa run", "commit": "0123456789ab", "decks": 3, "cached": 0,
                  "cpu_seconds": 4.0, "seconds": 12.0, "cpu_by_cell": {}, "cpu_by_kind": {}, "retries": 0,
                  "retried": []}


def test_report_draws_every_recorded_error(tmp_path, tt_conditions):
    first = reported_task(tt_conditions, "own", "A", converged=True, errors=[
        tables.PointError("refine", "cell_rise", (0.1, 0.01), 0.0002, 0.1),
        tables.PointError("refine", "cell_fall", (0.1, 0.01), -0.0005, 0.1),
        tables.PointError("unseen", "cell_rise", (0.04, 0.007), 0.003, 0.02)])
    second = reported_task(tt_conditions, "own", "B", converged=True, failed="unseen points miss", errors=[
        tables.PointError("refine", "cell_rise", (0.1, 0.01), 0.001, 0.1),
        tables.PointError("unseen", "fall_transition", (0.3, 0.001), -0.004, 0.02)])
    outcome = flow.Outcome(models=[], tasks=[first, second], seconds=12.0, misses=[])
    lines = flow.report_text(REPORT_SUMMARY, outcome, tmp_path, "own_tt").splitlines()

    section = lines[lines.index("4. Histograms"):]
    assert ("  interpolation error at confirmed centres: count 3, median 0.2 %, worst 1 % at "
            "own B->Y negative_unate cell_rise at 0.1 ns, 10 fF (100.00 ps simulated)") in section
    assert ("  interpolation error at unseen points: count 2, median -2.5 %, worst -20 % at "
            "own B->Y negative_unate fall_transition at 0.3 ns, 1 fF (20.00 ps simulated)") in section
    assert sorted(path.name for path in tmp_path.iterdir()) == ["own_tt_interpolation_1.png",
                                                                "own_tt_interpolation_2.png"]


def test_earlier_pngs_of_the_library_alone_are_cleared(tmp_path):
    names = ["own_tt_interpolation_1.png", "own_tt_montecarlo_2.png", "own_tt_x_interpolation_1.png",
             "other_interpolation_1.png", "own_tt_interpolation_1.txt"]
    for name in names:
        (tmp_path / name).write_text("")
    flow.clear_histograms(tmp_path, "own_tt")
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(names[2:])
    flow.clear_histograms(tmp_path / "absent", "own_tt")


# ---------------------------------------------------------------------------
# Sigma stage on a cell with the kit's special FETs
# ---------------------------------------------------------------------------

MUX4 = "sky130_fd_sc_hd__mux4_2"


def made_up_tables(tasks, build):
    """A stand-in for tables.characterise: every side state measured at every grid point, made up."""
    for task in tasks:
        for state in task.states():
            task.measured[state.when] = {
                (slew, load): {"cell_rise": 0.1 + slew + load, "cell_fall": 0.2 + slew + load,
                               "rise_transition": 0.05 + 2 * load, "fall_transition": 0.04 + 2 * load,
                               "capacitance": {"rise": 0.002, "fall": 0.0021}}
                for slew, load in task.grid()}
        task.transition = {(slew, load): 0.05 + 2 * load for slew, load in task.corners()}
        task.known = (list(task.slews), list(task.loads))
        task.converged = True


@pytest.mark.parametrize("corner, scope, method, refused", [
    ("ss_100C_1v60", "all",  montecarlo.SENSITIVITY, True),
    ("ff_n40C_1v95", "all",  montecarlo.SENSITIVITY, True),
    ("ss_100C_1v60", "none", montecarlo.SENSITIVITY, False),
    ("ss_100C_1v60", "all",  montecarlo.MONTECARLO,  False),
    ("tt_025C_1v80", "all",  montecarlo.SENSITIVITY, False),
])
def test_sensitivity_sigma_at_another_process_is_refused_before_any_deck(monkeypatch, tmp_path, kit_spice, corner,
                                                                          scope, method, refused):
    def prepared(*arguments):
        raise ErsaError("reached the first stage")

    monkeypatch.setattr(flow, "prepare", prepared)
    message = "playback renders a draw's global values around tt" if refused else "reached the first stage"
    with pytest.raises(ErsaError, match=message):
        flow.characterise([flow.Entry("sky130_fd_sc_hd__inv_1", kit_spice)], corner, str(tmp_path), scope, method)


def test_special_cell_gets_nominal_tables_and_no_sigma_decks(monkeypatch, tmp_path, kit_spice):
    monkeypatch.setattr(tables, "characterise", made_up_tables)
    monkeypatch.setattr(tables, "pin_capacitance", lambda *arguments: ({}, {}))
    ran = []

    def failing_decks(jobs, build, label="", keep_going=False):
        ran.extend(jobs)
        return [DeckError(f"{job.name}: made-up failure") for job in jobs]

    monkeypatch.setattr(sensitivity, "run_decks", failing_decks)
    entries = [flow.Entry(MUX4, kit_spice), flow.Entry("sky130_fd_sc_hd__inv_1", kit_spice)]
    outcome = flow.characterise(entries, "tt_025C_1v80", str(tmp_path), "all")

    special = [task for task in outcome.sigma if task.cell.name == MUX4]
    assert len(special) == 8
    assert {job.meta["cell"] for job in ran} == {"sky130_fd_sc_hd__inv_1"}
    reason = "no LVF sigma written: the cell holds sky130_fd_pr__special_nfet_01v8, whose variation rule is not built"
    misses = [miss for miss in outcome.misses if miss["cell"] == MUX4]
    assert [miss["group"] for miss in misses] == [
        f"{task.group.related_pin}->X combinational {task.group.timing_sense} sigma" for task in special]
    assert "S0->X combinational negative_unate sigma" in [miss["group"] for miss in misses]
    assert all(miss["reason"] == reason for miss in misses)
    inverter, = [miss for miss in outcome.misses if miss["cell"] == "sky130_fd_sc_hd__inv_1"]
    assert "made-up failure" in inverter["reason"]

    model, = [model for model in outcome.models if model.cell.name == MUX4]
    assert len(model.timing) == 8
    assert all(timing.cell_rise is not None and not timing.sigma and not timing.global_sigma
               for timing in model.timing)
    assert all(task.sigma_failed and not task.sigma for task in special)
    text = views.liberty_text("own", special[0].conditions, [model], ["test"])
    assert "cell_rise" in text and "ocv_sigma" not in text


def no_decks(jobs, build, label="", keep_going=False):
    assert not jobs, [job.name for job in jobs]
    return []


def test_special_cell_in_a_scope_file_gets_the_same_miss(monkeypatch, tmp_path, kit_spice):
    monkeypatch.setattr(tables, "characterise", made_up_tables)
    monkeypatch.setattr(tables, "pin_capacitance", lambda *arguments: ({}, {}))
    monkeypatch.setattr(sensitivity, "run_decks", no_decks)
    scope = tmp_path / "scope.txt"
    scope.write_text(f"{MUX4} S1 X combinational\n")
    outcome = flow.characterise([flow.Entry(MUX4, kit_spice)], "tt_025C_1v80", str(tmp_path), str(scope))
    reason = "no LVF sigma written: the cell holds sky130_fd_pr__special_nfet_01v8, whose variation rule is not built"
    assert [(miss["group"], miss["reason"]) for miss in outcome.misses] == [
        ("S1->X combinational positive_unate sigma", reason), ("S1->X combinational negative_unate sigma", reason)]
    assert [model.cell.name for model in outcome.models] == [MUX4]


# ---------------------------------------------------------------------------
# Sigma left out of the library
# ---------------------------------------------------------------------------

NAND3 = "sky130_fd_sc_hd__nand3_1"


def perturbed_decks(jobs, build, label="", keep_going=False):
    """A stand-in for the sigma decks: each delvto shift printed as asked."""
    return [{variation.shift_name(copy, name): shift for copy, shifts in job.meta.get("shifts", {}).items()
             for name, shift in shifts.items()} for job in jobs]


def perturbed_entries(job, values, conditions):
    """Made-up entries of a sigma deck: 1 ps a sigma, and for related pin B 3 ps slower at both signs."""
    label = job.name.rsplit(" ", 1)[1]
    step = 0.0 if label == "nominal" else 0.001 if label.endswith("+") else -0.001
    if step and " B->Y " in job.meta["group"]:
        step = 0.003
    return {point: {kind: 0.1 + step for kind in tables.KINDS} for point in job.meta["points"]}


def left_out_run(monkeypatch, tmp_path, kit_spice):
    """NAND3 with sigma: A written, B left out by the linearity check and C by a made-up playback miss."""
    from ersa import playback, simulation

    played = []

    def playback_miss(document, *arguments):
        played.append([saved["related_pin"] for saved in document["groups"]])
        return [], {(NAND3, "C", "Y", "combinational", "negative_unate"): "made-up miss"}

    monkeypatch.setattr(tables, "characterise", made_up_tables)
    monkeypatch.setattr(tables, "pin_capacitance", lambda *arguments: ({}, {}))
    monkeypatch.setattr(sensitivity, "run_decks", perturbed_decks)
    monkeypatch.setattr(sensitivity, "point_results", perturbed_entries)
    monkeypatch.setattr(playback, "play", playback_miss)
    monkeypatch.setattr(montecarlo, "judge_run", lambda *arguments: None)
    monkeypatch.setattr(simulation, "ngspice_version", lambda: "ngspice-45 (test)")
    monkeypatch.setattr(flow, "commit", lambda: "0123456789ab")
    outcome = flow.characterise([flow.Entry(NAND3, kit_spice)], "tt_025C_1v80", str(tmp_path / "build"), "all")

    # the screen after the first sigma points, then the refined model of the groups still written
    assert played == [["A", "C"], ["A"]]
    paths = flow.write_outputs(outcome, "tt_025C_1v80", tmp_path / "out", "ersa_test", "ersa run")
    return {task.group.related_pin: task for task in outcome.sigma}, paths


def test_groups_left_out_keep_their_sensitivities_and_are_saved_as_left_out(monkeypatch, tmp_path, kit_spice):
    from ersa import playback

    by_pin, paths = left_out_run(monkeypatch, tmp_path, kit_spice)
    assert by_pin["B"].sigma_failed.startswith("the linear model does not hold: ")
    assert by_pin["C"].sigma_failed == "the linear model misses its playback: made-up miss"
    assert all(task.sensitivities and task.sigma and task.global_sigma and task.variation
               for task in by_pin.values())

    # only the group that passed the screen is refined between its sigma points
    assert by_pin["A"].variation["between"]["rounds"][0]["missed"] == 0
    assert "between" not in by_pin["B"].variation and "between" not in by_pin["C"].variation

    document = playback.read_model(paths["sensitivity"])
    assert [(saved["related_pin"], saved["written"], saved["left_out"]) for saved in document["groups"]] == [
        ("A", True, ""), ("B", False, by_pin["B"].sigma_failed), ("C", False, by_pin["C"].sigma_failed)]
    assert all(saved["entries"] for saved in document["groups"])
    report = Path(paths["report"]).read_text()
    assert "    left out of the library: the linear model misses its playback: made-up miss" in report


def test_written_liberty_and_csv_carry_nothing_of_a_left_out_group(monkeypatch, tmp_path, kit_spice):
    from ersa import playback

    _, paths = left_out_run(monkeypatch, tmp_path, kit_spice)
    library = views.read_liberty_tables(paths["liberty"])
    timing = {found["related_pin"]: found for found in library["cells"][NAND3]["pins"]["Y"]["timing"]}
    assert timing["A"]["sigma"] and not timing["B"]["sigma"] and not timing["C"]["sigma"]
    assert "of the 1 group(s) of sigma scope all" in Path(paths["liberty"]).read_text()
    rows = playback.read_csv(Path(paths["sigma"]))
    assert {key[1] for key in rows} == {"A"}
    lines, passed = playback.readback(playback.read_model(paths["sensitivity"]), library, rows, 1.0)
    assert passed, lines


def test_a_monte_carlo_sigma_run_writes_its_tables_and_no_sensitivities(monkeypatch, tmp_path, kit_spice):
    """`--sigma montecarlo`: the LVF and CSV hold the sample sigmas, and no sensitivity file is written."""
    from ersa import simulation

    def made_up_runs(tasks, process, build, samples, seed):
        for task in tasks:
            slews, loads = sensitivity.sigma_axes(task)
            task.sigma = {kind: Table(slews, loads, [[0.003 + slew for _ in loads] for slew in slews])
                          for kind in task.kinds}
            task.global_sigma = {kind: Table(slews, loads, [[0.005 + load for load in loads] for _ in slews])
                                 for kind in task.kinds}
        runs = {part: montecarlo.Run(part, seed, samples) for part in ("global", "mismatch")}
        return montecarlo.Outcome(runs, [], [], 1.0, 2.0, 100, "all")

    def no_sensitivity(*arguments):
        raise AssertionError("a Monte Carlo sigma run computed sensitivities")

    monkeypatch.setattr(tables, "characterise", made_up_tables)
    monkeypatch.setattr(tables, "pin_capacitance", lambda *arguments: ({}, {}))
    monkeypatch.setattr(sensitivity, "characterise", no_sensitivity)
    monkeypatch.setattr(montecarlo, "sigma_run", made_up_runs)
    monkeypatch.setattr(simulation, "ngspice_version", lambda: "ngspice-45 (test)")
    outcome = flow.characterise([flow.Entry(NAND3, kit_spice)], "tt_025C_1v80", str(tmp_path / "build"), "all",
                                "montecarlo", 50, 11)
    paths = flow.write_outputs(outcome, "tt_025C_1v80", tmp_path / "out", "ersa_test", "ersa run")
    assert "sensitivity" not in paths and "montecarlo" in paths
    text = Path(paths["liberty"]).read_text()
    assert "hold mismatch sigma by Monte Carlo" in text
    assert "global and mismatch runs of 50 samples each, seed 11, at every sigma point" in text
    assert text.count("ocv_sigma_cell_rise") == 3
    report = Path(paths["report"]).read_text()
    assert "4. Sigma tables by Monte Carlo" in report and "5. Sigma by Monte Carlo" in report


# ---------------------------------------------------------------------------
# Specify entries
# ---------------------------------------------------------------------------

def distinct_table(offset: float) -> Table:
    slews, loads = [0.01, 0.05, 0.2], [0.001, 0.004, 0.016]
    return Table(slews, loads, [[offset + 0.1 * i + 0.01 * j for j in range(3)] for i in range(3)])


def nand_model() -> CellModel:
    cell = Cell("own_nand2", "own_nand2.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
                ["A", "B"], ["Y"], "VPWR", "VGND", "VPB", "VNB")
    timing = [TimingTables(TimingGroup("A", "Y", "combinational", "negative_unate"),
                           distinct_table(1.0), distinct_table(2.0), distinct_table(3.0), distinct_table(4.0))]
    return CellModel(cell, [Function("Y", "!(A&B)")], timing, {}, 1.0)


def test_specify_takes_the_rise_and_fall_entries_at_the_reference_point():
    delays, reference = flow.specify_delays(nand_model(), (0.05, 0.016))
    assert len(delays) == 1
    assert delays[0].rise == pytest.approx(1.0 + 0.1 + 0.02)
    assert delays[0].fall == pytest.approx(2.0 + 0.1 + 0.02)
    assert "0.05 ns" in reference and "0.016 pF" in reference


def test_specify_point_off_the_grid_fails():
    with pytest.raises(ErsaError, match="not on the grid"):
        flow.specify_delays(nand_model(), (0.06, 0.016))
