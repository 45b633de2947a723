# ---------------------------------------------------------------------------
# test_playback.py : linear model prediction, bound and saved-model checks
# ---------------------------------------------------------------------------

import json
from types import SimpleNamespace

import pytest

from ersa import playback
from ersa.data import ErsaError
from ersa.simulation import DeckError, Job

ENTRY = {"kind": "cell_fall", "slew": 0.1, "load": 0.01, "state": "", "nominal": 0.100,
         "global_": {"sw_polycd": 0.002, "sw_activecd": -0.001}, "mismatch": {"XNA": 0.003}}


def test_prediction_by_hand():
    model = playback.predicted(ENTRY, {"sw_polycd": 1.5, "sw_activecd": -2.0}, {"XNA": -0.5})
    # 100 + 2 * 1.5 + (-1) * (-2) + 3 * (-0.5) = 103.5 ps
    assert model == pytest.approx(0.1035)


def test_prediction_without_a_draw_fails():
    with pytest.raises(ErsaError, match="no draw for XNA"):
        playback.predicted(ENTRY, {"sw_polycd": 0.0, "sw_activecd": 0.0}, {})


@pytest.mark.parametrize("simulated, model, expected", [
    (0.100, 0.1049, True),     # 4.9 % above
    (0.100, 0.1051, False),    # just past 5 %
    (0.100, 0.0951, True),     # below, within
    (0.100, 0.0949, False),    # below, just past
    (0.020, 0.0219, True),     # 2 ps floor
    (0.020, 0.0221, False),    # just past 2 ps
])
def test_bound_just_past_each_limit_on_both_sides(simulated, model, expected):
    assert playback.within(simulated, model) is expected


# ---------------------------------------------------------------------------
# Readback of the written sigma
# ---------------------------------------------------------------------------

def saved_group() -> dict:
    entries = [dict(ENTRY, slew=slew, load=load, mismatch={"XNA": 0.003 * slew / 0.1, "XPA": 0.004 * slew / 0.1},
                    global_={"sw_polycd": 0.006 * slew / 0.1, "sw_activecd": 0.008 * slew / 0.1})
               for slew in (0.1, 0.7) for load in (0.01, 0.05)]
    checks = [dict(entries[0], slew=0.4, load=0.03)]
    return {"cell": "nand", "related_pin": "A", "pin": "Y", "timing_type": "combinational",
            "timing_sense": "negative_unate", "written": True, "left_out": "", "variation": {},
            "base": {"slews": [0.1, 0.7], "loads": [0.01, 0.05]}, "entries": entries, "checks": checks}


def written(group: dict, scale: float = 1.0, sigma_type: str = "early_and_late") -> tuple[dict, dict]:
    """A library and CSV rows as the writer gives them: 5 and 10 ps at slew 0.1, 35 and 70 ps at 0.7."""
    values = [[playback.root_sum(entry["mismatch"]) * scale for entry in group["entries"][row * 2:row * 2 + 2]]
              for row in range(2)]
    table = {"index_1": [0.1, 0.7], "index_2": [0.01, 0.05], "values": values, "sigma_type": sigma_type}
    timing = {"related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
              "sigma": {"cell_fall": table}}
    library = {"cells": {"nand": {"pins": {"Y": {"timing": [timing]}, "A": {}}}}}
    rows = {("nand", "A", "Y", "combinational", "negative_unate", "cell_fall", entry["slew"], entry["load"]):
            playback.root_sum(entry["global_"]) for entry in group["entries"]}
    return library, rows


def test_readback_of_a_consistent_library_passes():
    group = saved_group()
    library, rows = written(group)
    lines, passed = playback.readback({"groups": [group]}, library, rows, 1.0)
    assert passed, lines
    assert "4 entries read back" in lines[0]


def test_readback_by_hand():
    group = saved_group()
    # 3 and 4 ps of mismatch give 5 ps at the first slew, ten times that at the last
    library, _ = written(group)
    assert library["cells"]["nand"]["pins"]["Y"]["timing"][0]["sigma"]["cell_fall"]["values"][0][0] == \
        pytest.approx(0.005)


def test_readback_fails_on_sigma_written_as_variance():
    group = saved_group()
    library, rows = written(group)
    table = library["cells"]["nand"]["pins"]["Y"]["timing"][0]["sigma"]["cell_fall"]
    table["values"] = [[value * value for value in row] for row in table["values"]]
    lines, passed = playback.readback({"groups": [group]}, library, rows, 1.0)
    assert not passed
    assert any("Liberty sigma" in line for line in lines)


def test_readback_fails_on_swapped_points():
    group = saved_group()
    library, rows = written(group)
    table = library["cells"]["nand"]["pins"]["Y"]["timing"][0]["sigma"]["cell_fall"]
    table["values"] = table["values"][::-1]
    assert not playback.readback({"groups": [group]}, library, rows, 1.0)[1]


def test_readback_fails_on_a_picosecond_library_read_as_nanoseconds():
    group = saved_group()
    library, rows = written(group, scale=1000.0)
    assert not playback.readback({"groups": [group]}, library, rows, 1.0)[1]
    assert playback.readback({"groups": [group]}, library, rows, 1.0e-3)[1]


def test_readback_fails_on_a_wrong_sigma_type():
    group = saved_group()
    library, rows = written(group, sigma_type="early")
    lines, passed = playback.readback({"groups": [group]}, library, rows, 1.0)
    assert not passed and any("sigma_type" in line for line in lines)


def test_readback_fails_on_a_global_sigma_off_the_saved_one():
    group = saved_group()
    library, rows = written(group)
    key = next(iter(rows))
    rows[key] *= 1.001
    lines, passed = playback.readback({"groups": [group]}, library, rows, 1.0)
    assert not passed and any("CSV global sigma" in line for line in lines)


def test_readback_fails_on_missing_and_orphan_sigma():
    group = saved_group()
    library, rows = written(group)
    timing = library["cells"]["nand"]["pins"]["Y"]["timing"][0]
    orphan = dict(timing, related_pin="B")
    library["cells"]["nand"]["pins"]["Y"]["timing"].append(orphan)
    lines, passed = playback.readback({"groups": [group]}, library, rows, 1.0)
    assert not passed and any("does not save" in line for line in lines)
    timing["sigma"] = {}
    lines, passed = playback.readback({"groups": [group]}, library, rows, 1.0)
    assert any("no ocv_sigma table of cell_fall" in line for line in lines)


def left_out(group: dict) -> dict:
    return dict(group, written=False, left_out="the linear model misses its playback: made up")


def test_readback_of_a_left_out_group_without_sigma_passes():
    group = saved_group()
    library, _ = written(group)
    library["cells"]["nand"]["pins"]["Y"]["timing"][0]["sigma"] = {}
    lines, passed = playback.readback({"groups": [left_out(group)]}, library, {}, 1.0)
    assert passed, lines
    assert "0 entries read back" in lines[0] and "1 left-out group(s)" in lines[0]


def test_readback_fails_on_a_left_out_group_in_the_liberty():
    group = saved_group()
    library, _ = written(group)
    lines, passed = playback.readback({"groups": [left_out(group)]}, library, {}, 1.0)
    assert not passed
    assert any("saved as left out, yet the Liberty holds ocv_sigma of cell_fall" in line for line in lines)


def test_readback_fails_on_a_left_out_group_in_the_csv():
    group = saved_group()
    library, rows = written(group)
    library["cells"]["nand"]["pins"]["Y"]["timing"][0]["sigma"] = {}
    lines, passed = playback.readback({"groups": [left_out(group)]}, library, dict([next(iter(rows.items()))]), 1.0)
    assert not passed
    assert any("saved as left out, yet the CSV holds its global sigma" in line for line in lines)


def test_csv_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ErsaError, match="not found"):
        playback.read_csv(tmp_path / "none.csv")
    path = tmp_path / "lib.sigma.csv"
    path.write_text("cell,related_pin,pin,timing_type,timing_sense,when,kind,slew_ns,load_pf,sigma_global_ns\n"
                    "nand,A,Y,combinational,negative_unate,,cell_fall,0.1,x,0.001\n")
    with pytest.raises(ErsaError, match=r"lib.sigma.csv:2: unparsed row"):
        playback.read_csv(path)


def write(tmp_path, document) -> str:
    path = tmp_path / "lib.sensitivity.json"
    path.write_text(json.dumps(document) if isinstance(document, dict) else document)
    return path


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ErsaError, match="not found"):
        playback.read_model(tmp_path / "none.sensitivity.json")


def test_garbled_model_file_fails(tmp_path):
    with pytest.raises(ErsaError, match="not JSON"):
        playback.read_model(write(tmp_path, "{ groups"))


@pytest.mark.parametrize("document, message", [
    ({"groups": []}, "no 'corner' section"),
    ({"corner": "tt_025C_1v80", "groups": []}, "no group saved"),
    ({"corner": "tt_025C_1v80", "groups": [{"cell": "nand"}]}, "has no 'related_pin'"),
])
def test_model_file_without_a_section_fails(tmp_path, document, message):
    with pytest.raises(ErsaError, match=message):
        playback.read_model(write(tmp_path, document))


@pytest.mark.parametrize("key", ["written", "left_out"])
def test_group_without_its_written_or_left_out_key_fails(tmp_path, key):
    group = saved_group()
    del group[key]
    with pytest.raises(ErsaError, match=f"group 0 has no '{key}'"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


@pytest.mark.parametrize("written, reason", [(True, "made up"), (False, ""), (1, ""), (False, None)])
def test_group_with_a_garbled_written_or_left_out_fails(tmp_path, written, reason):
    group = dict(saved_group(), written=written, left_out=reason)
    with pytest.raises(ErsaError, match="group 0 \\(nand\\) has written"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


def test_entry_without_its_sensitivities_fails(tmp_path):
    group = dict(saved_group(), entries=[{"kind": "cell_fall"}])
    with pytest.raises(ErsaError, match="has no 'slew'"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


@pytest.mark.parametrize("key", ["base", "checks"])
def test_group_without_its_first_sigma_points_or_checks_fails(tmp_path, key):
    group = saved_group()
    del group[key]
    with pytest.raises(ErsaError, match=f"group 0 has no '{key}'"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


@pytest.mark.parametrize("base", [
    {"slews": [], "loads": [0.01]},
    {"slews": [0.1], "loads": ["0.01"]},
    {"slews": [True], "loads": [0.01]},
    {"slews": [0.1]},
    [[0.1], [0.01]],
], ids=["empty", "text", "bool", "no loads", "list"])
def test_garbled_first_sigma_points_fail(tmp_path, base):
    group = dict(saved_group(), base=base)
    with pytest.raises(ErsaError, match="group 0 \\(nand\\) has no first sigma points as two lists of numbers"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


def test_check_entry_without_its_side_state_fails(tmp_path):
    group = saved_group()
    del group["checks"][0]["state"]
    with pytest.raises(ErsaError, match="an entry of group 0 \\(nand\\) has no 'state'"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


def test_saved_group_with_checks_reads_back(tmp_path):
    document = playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [saved_group()]}))
    assert document["groups"][0]["base"] == {"slews": [0.1, 0.7], "loads": [0.01, 0.05]}
    assert document["groups"][0]["checks"][0]["slew"] == 0.4


@pytest.mark.parametrize("section", ["entries", "checks"])
@pytest.mark.parametrize("key, value", [("slew", "0.1"), ("load", "0.01"), ("nominal", "0.1"), ("nominal", True),
                                        ("nominal", None)])
def test_an_entry_or_check_with_text_where_a_number_belongs_fails(tmp_path, section, key, value):
    group = saved_group()
    group[section][0][key] = value
    with pytest.raises(ErsaError, match="an entry of group 0 \\(nand\\) holds a value that is not a number"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


@pytest.mark.parametrize("section", ["entries", "checks"])
@pytest.mark.parametrize("key", ["global_", "mismatch"])
def test_an_entry_or_check_with_a_sensitivity_in_text_fails(tmp_path, section, key):
    group = saved_group()
    name = next(iter(group[section][0][key]))
    group[section][0][key] = dict(group[section][0][key], **{name: "0.002"})
    with pytest.raises(ErsaError, match="an entry of group 0 \\(nand\\) holds a value that is not a number"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


@pytest.mark.parametrize("section", ["entries", "checks"])
@pytest.mark.parametrize("key", ["global_", "mismatch"])
def test_sensitivities_saved_as_a_list_fail(tmp_path, section, key):
    group = saved_group()
    group[section][0][key] = list(group[section][0][key].values())
    with pytest.raises(ErsaError, match=f"an entry of group 0 \\(nand\\) has '{key}' that is not a table of "
                                        f"sensitivities"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))


# ---------------------------------------------------------------------------
# Groups played back
# ---------------------------------------------------------------------------

def test_play_takes_only_the_written_groups(monkeypatch):
    played = []
    monkeypatch.setattr(playback, "case_jobs", lambda case, *arguments: played.append(case.group["cell"]) or [])
    monkeypatch.setattr(playback, "run_decks", lambda jobs, *arguments, **keywords: [])
    drawn = {"global": {"sw_polycd": {}}, "mismatch_v": {"XNA": 0.01}}
    document = {"groups": [left_out(dict(saved_group(), cell="first", variation=drawn)),
                           dict(saved_group(), cell="second", variation=drawn)]}
    assert playback.play(document, None, "tt", "build", 2, 7) == ([], {})
    assert played == ["second", "second"]

    document["groups"].pop()
    with pytest.raises(ErsaError, match="no case to play back: no group of the sensitivity file is saved as written"):
        playback.play(document, None, "tt", "build", 2, 7)


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_play_refuses_a_corner_whose_draws_move_around_another_block(monkeypatch, process):
    monkeypatch.setattr(playback, "case_jobs", lambda *arguments: pytest.fail("a deck was built"))
    monkeypatch.setattr(playback, "run_decks", lambda *arguments, **keywords: pytest.fail("a deck was run"))
    drawn = {"global": {"sw_polycd": {}}, "mismatch_v": {"XNA": 0.01}}
    document = {"groups": [dict(saved_group(), variation=drawn)]}
    with pytest.raises(ErsaError, match=f"^process {process}: playback renders a draw's global values around tt, "
                                        f"and the saved model holds only the corner's own nominal"):
        playback.play(document, None, process, "build", 2, 7)


@pytest.mark.parametrize("process", ["xx", "nokit"])
def test_check_process_refuses_a_garbled_process(process):
    with pytest.raises(ErsaError, match=f"no section '.lib {process}'"):
        playback.check_process(process)


def test_check_process_passes_tt():
    playback.check_process("tt")


# ---------------------------------------------------------------------------
# A case over two decks
# ---------------------------------------------------------------------------

DRAWN = {"global": {"sw_polycd": {}, "sw_activecd": {}}, "mismatch_v": {"XNA": 0.01, "XPA": 0.01}}
WHERE = "nand A->Y combinational draw 0"


def two_deck_play(monkeypatch, decks: dict) -> tuple[list[str], dict]:
    """play on one written group and one draw, its four points in two decks, one a slew.

    DECKS gives each slew's deck result: an exception, or a function of the
    point and the model's prediction there that gives ngspice's cell_fall.
    """
    group = dict(saved_group(), variation=DRAWN)
    document = {"groups": [group]}
    case, = playback.cases(document, 1, 7)
    model = {(entry["slew"], entry["load"]): playback.predicted(entry, case.global_z, case.mismatch_z)
             for entry in group["entries"]}

    def jobs(case, *arguments):
        return [Job(f"deck at {slew} ns", "", [], {"shifts": {}, "slew": slew,
                                                   "points": [(slew, load) for load in (0.01, 0.05)]})
                for slew in (0.1, 0.7)]

    def run(found, *arguments, **keywords):
        results = []
        for job in found:
            given = decks[job.meta["slew"]]
            if isinstance(given, Exception):
                results.append(given)
            else:
                results.append({point: {"cell_fall": value} for point in job.meta["points"]
                                if (value := given(point, model[point])) is not None})
        return results

    monkeypatch.setattr(playback, "case_jobs", jobs)
    monkeypatch.setattr(playback, "run_decks", run)
    monkeypatch.setattr(playback, "point_results", lambda job, values, conditions: values)
    return playback.play(document, SimpleNamespace(conditions={"nand": None}), "tt", "build", 1, 7)


def as_modelled(point, model):
    return model


def test_a_case_whose_points_span_two_decks_is_judged_from_both(monkeypatch):
    lines, failures = two_deck_play(monkeypatch, {0.1: as_modelled, 0.7: as_modelled})
    assert failures == {}
    assert len(lines) == 1 and "nand A->Y combinational" in lines[0] and "4 entries" in lines[0]


@pytest.mark.parametrize("slew, place", [(0.1, "cell_fall at 0.1 ns, 50 fF"), (0.7, "cell_fall at 0.7 ns, 50 fF")],
                         ids=["first deck", "second deck"])
def test_a_miss_in_either_deck_of_a_case_fails_it(monkeypatch, slew, place):
    def off(point, model):
        return model * 1.2 if point == (slew, 0.05) else model

    decks = {0.1: as_modelled, 0.7: as_modelled}
    decks[slew] = off
    lines, failures = two_deck_play(monkeypatch, decks)
    assert list(failures) == [("nand", "A", "Y", "combinational", "negative_unate")]
    assert failures[("nand", "A", "Y", "combinational", "negative_unate")].startswith(f"{WHERE}: {place}: ")
    assert sum(line.startswith("  FAIL ") for line in lines) == 1


def test_a_point_that_neither_deck_measured_fails(monkeypatch):
    def without(point, model):
        return None if point == (0.7, 0.01) else model

    lines, failures = two_deck_play(monkeypatch, {0.1: as_modelled, 0.7: without})
    assert failures == {("nand", "A", "Y", "combinational", "negative_unate"):
                        f"{WHERE}: cell_fall at 0.7 ns, 10 fF not measured"}


@pytest.mark.parametrize("failing", [(0.1,), (0.7,), (0.1, 0.7)], ids=["first", "second", "both"])
def test_a_failed_deck_fails_its_case_once_and_the_other_deck_is_not_read(monkeypatch, failing):
    decks = {slew: DeckError(f"deck at {slew} ns: made-up failure") if slew in failing else as_modelled
             for slew in (0.1, 0.7)}
    lines, failures = two_deck_play(monkeypatch, decks)
    first = failing[0]
    assert lines == [f"  FAIL {WHERE}: deck at {first} ns: made-up failure"]
    assert failures == {("nand", "A", "Y", "combinational", "negative_unate"):
                        f"{WHERE}: deck at {first} ns: made-up failure"}


# ---------------------------------------------------------------------------
# Kit inverter in ngspice
# ---------------------------------------------------------------------------

@pytest.mark.xfail(reason="the check between the sigma points leaves this group out: after 4 rounds 5 check "
                          "points still miss, worst global rise_transition at 0.367 ns, 10.47 fF, 3.107 ps read "
                          "against 2.246 ps by the model, 1.72 of the A5 bound; no group is saved as written to play "
                          "back",
                   raises=AssertionError)
def test_playback_passes_the_fitted_model_and_fails_a_zeroed_one(tmp_path, kit_inverter, kit_spice, tt_conditions):
    from pathlib import Path

    from ersa import flow, sensitivity, tables
    from ersa.data import SideState, TimingGroup

    prepared = flow.prepare([flow.Entry(kit_inverter.name, kit_spice)], "tt_025C_1v80", str(tmp_path))
    conditions = tt_conditions
    conditions.slew_axis, conditions.load_axis = [0.05, 1.5], [0.005, 0.18]
    group = TimingGroup("A", "Y", "combinational", "negative_unate", [SideState({}, "negative_unate", "")])
    task = tables.Task(prepared.cells[kit_inverter.name], group, conditions, prepared.blocks[kit_inverter.name],
                       prepared.netlists[kit_inverter.name], [0.05, 1.5], [0.005, 0.18])
    tables.settle([task], str(tmp_path))
    tables.measure([(task, task.grid())], str(tmp_path), "grid")
    task.known = (list(task.slews), list(task.loads))
    sensitivity.characterise([task], str(tmp_path), "tt")
    assert not task.failed and not task.sigma_failed
    document = json.loads(flow.sensitivity_text([task], "all", "test", "0", "tt_025C_1v80"))

    lines, failures = playback.play(document, prepared, "tt", str(tmp_path), 2, 7)
    assert not failures, lines

    for saved in document["groups"]:
        for entry in saved["entries"]:
            entry["global_"] = {name: 0.0 for name in entry["global_"]}
            entry["mismatch"] = {name: 0.0 for name in entry["mismatch"]}
    lines, failures = playback.play(document, prepared, "tt", str(tmp_path), 2, 7)
    assert list(failures) == [(kit_inverter.name, "A", "Y", "combinational", "negative_unate")]
    assert sum(line.lstrip().startswith("FAIL") for line in lines) >= 3


# ---------------------------------------------------------------------------
# A cell with the kit's special FETs
# ---------------------------------------------------------------------------

MUX4 = "sky130_fd_sc_hd__mux4_2"
MUX4_LIBERTY = """library (own) {
    time_unit : "1ns";
    cell (sky130_fd_sc_hd__mux4_2) {
        pin (X) {
            direction : output;
        }
    }
}
"""


def mux4_model(tmp_path, sample_cell: str) -> list[str]:
    """The playback command line of a saved mux4_2 group, made up, and a sample of SAMPLE_CELL."""
    entry = {"kind": "cell_rise", "slew": 0.01, "load": 0.0005, "state": "!A1&!A2&!A3&!S0&!S1",
             "nominal": 0.2, "global_": {"sw_polycd": 0.001}, "mismatch": {"9": 0.002}}
    group = {"cell": MUX4, "related_pin": "A0", "pin": "X", "timing_type": "combinational",
             "timing_sense": "positive_unate", "written": True, "left_out": "",
             "variation": {"global": {"sw_polycd": {}}, "mismatch_v": {"9": 0.01}},
             "base": {"slews": [0.01], "loads": [0.0005]}, "entries": [entry], "checks": []}
    liberty = tmp_path / "own.lib"
    liberty.write_text(MUX4_LIBERTY)
    liberty.with_suffix(".sensitivity.json").write_text(json.dumps({"corner": "tt_025C_1v80", "groups": [group]}))
    liberty.with_suffix(".sigma.csv").write_text(
        "cell,related_pin,pin,timing_type,timing_sense,kind,slew_ns,load_pf,sigma_global_ns\n"
        f"{MUX4},A0,X,combinational,positive_unate,cell_rise,0.01,0.0005,0.001\n")
    sample = tmp_path / "sample.txt"
    sample.write_text(f"{sample_cell} kit\n")
    return ["playback", "--liberty", str(liberty), "--sample", str(sample), "--build", str(tmp_path / "build"),
            "--draws", "1"]


@pytest.mark.parametrize("sample_cell, message", [
    (MUX4, f"{MUX4} holds sky130_fd_pr__special_nfet_01v8, whose variation rule is not built"),
    ("sky130_fd_sc_hd__inv_1", f"cell {MUX4} of the sensitivity file is not in the sample"),
], ids=["special", "not_in_sample"])
def test_playback_of_a_special_cell_ends_in_one_error_line(tmp_path, capsys, monkeypatch, sample_cell, message):
    from ersa import playback as module
    from ersa.__main__ import main

    monkeypatch.setattr(module, "run_decks", lambda jobs, *arguments, **keywords: pytest.fail("a deck was run"))
    assert main(mux4_model(tmp_path, sample_cell)) == 2
    captured = capsys.readouterr()
    assert "Traceback" not in captured.err and not captured.out
    assert captured.err.splitlines()[-1] == f"ersa: error: {message}"


def test_playback_of_a_model_with_every_group_left_out_fails(tmp_path, capsys):
    from ersa.__main__ import main

    command = mux4_model(tmp_path, MUX4)
    model_path = tmp_path / "own.sensitivity.json"
    document = json.loads(model_path.read_text())
    document["groups"] = [left_out(saved) for saved in document["groups"]]
    model_path.write_text(json.dumps(document))
    (tmp_path / "own.sigma.csv").unlink()
    assert main(command) == 2
    assert capsys.readouterr().err.splitlines()[-1] == \
        "ersa: error: no case to play back: no group of the sensitivity file is saved as written"
