# ---------------------------------------------------------------------------
# test_second.py : tests of the second simulation of pin capacitance
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path
from string import Template

import pytest

from ersa import flow, second, views
from ersa.__main__ import main
from ersa.data import Cell, ErsaError
from ersa.second import Bias, Figure
from ersa.simulation import MAX_COPIES, DeckError, Job, MissingError, parse_measures, run_decks

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "liberty" / "ersa_tt_025C_1v80.lib"
CASES     = ROOT / "tests" / "cases" / "second"
EINVN     = ROOT / "tests" / "cases" / "ersa_einvn_1.spice"
INVERTER  = "sky130_fd_sc_hd__inv_1"
TRISTATE  = "ersa_einvn_1"

NAND = Cell("nand", "nand.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
            "VPWR", "VGND", "VPB", "VNB")


# ---------------------------------------------------------------------------
# Liberty copies
# ---------------------------------------------------------------------------

def base_text() -> str:
    """The committed sample library without its three-state cells, whose pins the tests add by hand."""
    text = COMMITTED.read_text()
    for name in ("sky130_fd_sc_hd__ebufn_1", TRISTATE):
        start = text.index(f'    cell ("{name}")')
        end = text.index("\n    }\n", start) + len("\n    }\n")
        text = text[:start] + text[end:]
    return text


def with_tristate(text: str) -> str:
    """TEXT with the hand-made ersa_einvn_1 group added as the library's last cell."""
    end = text.rstrip().rfind("}")
    return text[:end] + (CASES / "einvn_1_cell.lib").read_text() + text[end:]


def pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    start = text.index(f'cell ("{cell}")')
    start = text.index(f'pin ("{pin}")', start)
    return start, text.index("\n        }", start)


def edit_pin(text: str, cell: str, pin: str, **values) -> str:
    """TEXT with attributes of one pin set to VALUES, each a number or text, or removed by None."""
    start, end = pin_span(text, cell, pin)
    block = text[start:end]
    for name, value in values.items():
        line = re.compile(rf"\n\s*{name} : [^;]*;")
        assert line.search(block), f"{cell} {pin} has no {name}"
        if value is None:
            block = line.sub("", block)
        else:
            shown = f"{value:.10f}" if isinstance(value, float) else value
            block = line.sub(f"\n            {name} : {shown};", block)
    return text[:start] + block + text[end:]


def pin_values(text: str, cell: str, pin: str) -> dict[str, float]:
    start, end = pin_span(text, cell, pin)
    return {name: float(value) for name, value in
            re.findall(r"\b((?:rise_|fall_)?capacitance) : ([0-9.eE+-]+);", text[start:end])}


# ---------------------------------------------------------------------------
# Runs of the command
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def build(tmp_path_factory) -> Path:
    """One build folder for every run here, so that each AC deck runs once."""
    return tmp_path_factory.mktemp("second-build")


@pytest.fixture(scope="session")
def samples(tmp_path_factory) -> dict[str, Path]:
    folder = tmp_path_factory.mktemp("second-samples")
    inverter = folder / "inverter.txt"
    inverter.write_text(f"{INVERTER} kit\n")
    both = folder / "both.txt"
    both.write_text(f"{INVERTER} kit\n{TRISTATE} {EINVN}\n")
    return {"inverter": inverter, "both": both}


def run_second(tmp_path, capsys, build, sample: Path, text: str, *options) -> tuple[int, str, str]:
    liberty = tmp_path / "ersa_tt_025C_1v80.lib"
    liberty.write_text(text)
    status = main(["second", "--liberty", str(liberty), "--sample", str(sample), "--build", str(build),
                   "--only", "capacitance", *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def compared(out: str, cell: str, pin: str) -> dict[str, str]:
    """Verdict of each attribute of CELL PIN in the report."""
    found = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) > 3 and words[:2] == [cell, pin] and words[2] in second.ATTRIBUTES:
            found[words[2]] = words[-1]
    return found


# ---------------------------------------------------------------------------
# Bound, mean and largest
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("share, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_bound_just_inside_and_just_past_each_way(share, passes):
    measured = 0.002
    line, passed = second.compare_figure("cell A", "capacitance", measured * share, measured)
    assert passed == passes
    assert line.split()[-1] == ("pass" if passes else "MISS")
    assert f"{(share - 1) * 100:+7.2f} %" in line


def test_mean_over_swing_by_hand():
    assert second.mean_over_swing([0.0, 0.9, 1.8], [1.0, 2.0, 3.0]) == pytest.approx(2.0, rel=1e-12)
    # a peak in the middle: area 1 over a swing of 2
    assert second.mean_over_swing([0.0, 1.0, 2.0], [0.0, 1.0, 0.0]) == pytest.approx(0.5, rel=1e-12)
    # unequal intervals
    assert second.mean_over_swing([0.0, 0.5, 2.0], [2.0, 2.0, 4.0]) == pytest.approx(
        (0.5 * 2.0 + 1.5 * 3.0) / 2.0, rel=1e-12)


@pytest.mark.parametrize("voltages, values", [([0.0, 1.8], [1.0]), ([0.0], [1.0]), ([0.0, 1.0, 1.0], [1, 1, 1]),
                                              ([1.8, 0.0], [1.0, 1.0])])
def test_mean_over_swing_refuses_bad_levels(voltages, values):
    with pytest.raises(ErsaError):
        second.mean_over_swing(voltages, values)


def test_levels_span_the_swing():
    found = second.levels(1.8, 65)
    assert len(found) == 65 and found[0] == 0.0 and found[-1] == 1.8
    assert found[32] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_largest_in_both_orders(order):
    bias = Bias(NAND, "B", {"A": 1}, "A", "Y", 0.01)
    small, large = Figure(bias, 0.0019, 0.0019), Figure(bias, 0.0021, 0.0021)
    figures = [small, large] if order == "small_first" else [large, small]
    assert second.largest(figures) is large


def test_largest_of_nothing_fails():
    with pytest.raises(ErsaError):
        second.largest([])


@pytest.mark.parametrize("coarse, resolved", [(1.0249, True), (1.0251, False), (0.9751, True), (0.9749, False)])
def test_resolution_just_inside_and_just_past(coarse, resolved):
    figure = Figure(Bias(NAND, "A", {"B": 1}, "B", "Y", 0.01), 1.0, coarse)
    assert second.resolved(figure) == resolved


@pytest.mark.parametrize("unit, scale", [(["1", "pf"], 1.0), (["1", "ff"], 1e-3), (["1.0", "PF"], 1.0)])
def test_capacitance_unit(unit, scale):
    assert second.capacitance_scale({"complex": {"capacitive_load_unit": unit}}) == pytest.approx(scale)


@pytest.mark.parametrize("complex_attributes", [{}, {"capacitive_load_unit": ["1"]},
                                                {"capacitive_load_unit": ["one", "pf"]},
                                                {"capacitive_load_unit": ["1", "nokit"]},
                                                {"capacitive_load_unit": ["0", "pf"]}])
def test_capacitance_unit_missing_or_garbled_fails(complex_attributes):
    with pytest.raises(ErsaError, match="capacitive_load_unit"):
        second.capacitance_scale({"complex": complex_attributes})


# ---------------------------------------------------------------------------
# Decks and their results
# ---------------------------------------------------------------------------

def test_ac_decks_hold_every_level_once():
    bias = Bias(NAND, "B", {"A": 1}, "A", "Y", 0.00952062)
    jobs = second.ac_jobs(bias, 1.8, 25.0, Path("/models/block.spice"), Path("/cells/nand.spice"))
    assert all(len(job.measures) <= MAX_COPIES for job in jobs)
    assert [level for job in jobs for level in job.meta["levels"]] == second.levels(1.8, second.LEVELS)
    first, last = jobs[0].deck, jobs[-1].deck
    assert "$" not in first
    assert "vpin0 pin0 0 dc 0 ac 1" in first
    assert re.search(r"^vpin\d+ pin\d+ 0 dc 1\.8 ac 1$", last, re.M)
    assert "x0 vpwr pin0 0 0 vpwr vpwr out0 nand" in first
    assert "cload0 out0 0 9.52062f" in first
    assert ".ac lin 3 500 1500" in first
    assert ".measure ac im_0 find vi(probe0) at=1000" in first
    count = len(jobs[0].measures)
    assert ".save " + " ".join(f"v(probe{index})" for index in range(count)) in first


def test_driver_off_deck_has_no_load():
    cell = Cell(TRISTATE, str(EINVN), ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "TE_B"], ["Z"],
                "VPWR", "VGND", "VPB", "VNB")
    jobs = second.ac_jobs(Bias(cell, "Z", {"A": 1, "TE_B": 1}, "A&TE_B"), 1.8, 25.0, Path("/b"), Path("/n"))
    assert "x0 vpwr vpwr 0 0 vpwr vpwr pin0 ersa_einvn_1" in jobs[0].deck
    assert "cload" not in jobs[0].deck


def test_port_without_value_fails():
    with pytest.raises(ErsaError, match="port B has no value"):
        second.ac_nets(Bias(NAND, "A", {}, ""), 0)


def test_ngspice_ac_lines_parse():
    """Lines as ngspice 45 printed them for a deck of this module."""
    log = ("Warning: can't parse 'vi': ignored\n"
           "im_0                =  -1.204875e-08\n"
           "Error: measure  im_1  find(AT) : out of interval\n"
           " .measure ac im_1 find vi(probe1) at=1000 failed!\n")
    values, failed = parse_measures(log)
    assert values == {"im_0": -1.204875e-08}
    assert failed == {"im_1"}


def synthetic(jobs: list[Job], capacitance) -> list[dict]:
    """Results of JOBS as ngspice would give them for CAPACITANCE(V) in pF."""
    return [{f"im_{index}": -2 * math.pi * second.FREQUENCY_HZ * capacitance(level) * 1e-12
             for index, level in enumerate(job.meta["levels"])} for job in jobs]


def test_figure_from_results():
    bias = Bias(NAND, "A", {"B": 1}, "B", "Y", 0.01)
    jobs = second.ac_jobs(bias, 1.8, 25.0, Path("/b"), Path("/n"))
    figure = second.figure_of(bias, jobs, synthetic(jobs, lambda level: 0.001 + 0.001 * level / 1.8))
    assert figure.value == pytest.approx(0.0015, rel=1e-9)
    assert figure.coarse == pytest.approx(0.0015, rel=1e-9)


@pytest.mark.parametrize("problem", ["deck", "missing", "negative", "short"])
def test_figure_of_a_failed_or_short_run_fails(problem):
    bias = Bias(NAND, "A", {"B": 1}, "B", "Y", 0.01)
    jobs = second.ac_jobs(bias, 1.8, 25.0, Path("/b"), Path("/n"))
    results = synthetic(jobs, lambda level: 0.002)
    if problem == "deck":
        results[1] = DeckError(f"{jobs[1].name}: ngspice exited 1")
    elif problem == "missing":
        results[0] = MissingError(f"{jobs[0].name}: 1 measurement(s) missing (im_3)")
    elif problem == "negative":
        results = synthetic(jobs, lambda level: -0.002)
    else:
        jobs, results = jobs[:-1], results[:-1]
    with pytest.raises(ErsaError):
        second.figure_of(bias, jobs, results)


# ---------------------------------------------------------------------------
# The check with made-up results
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def prepared_both(build, kit_netlist):
    entries = [flow.Entry(INVERTER, str(kit_netlist)), flow.Entry(TRISTATE, str(EINVN))]
    return entries, flow.prepare(entries, "tt_025C_1v80", str(build))


def made_up_check(tmp_path, monkeypatch, prepared_both, text, answer):
    """The check on TEXT, with each deck's results given by ANSWER(job) in place of ngspice."""
    monkeypatch.setattr(second, "run_decks", lambda jobs, *arguments, **options: [answer(job) for job in jobs])
    entries, prepared = prepared_both
    library = tmp_path / "made_up.lib"
    library.write_text(text)
    return second.capacitance_check(views.read_liberty_tables(library), prepared, entries, str(tmp_path))


def constant(value_pf: float):
    return lambda job: synthetic([job], lambda level: value_pf)[0]


def test_made_up_results_pass_and_name_each_pin(tmp_path, monkeypatch, prepared_both):
    text = with_tristate(base_text())
    written = pin_values(text, INVERTER, "A")
    check = made_up_check(tmp_path, monkeypatch, prepared_both, text,
                          lambda job: synthetic([job], lambda level: written["capacitance"]
                                                if job.meta["cell"] == INVERTER else 0.0022284)[0])
    assert check.passed, "\n".join(check.lines)
    report = "\n".join(check.lines)
    assert compared(report, INVERTER, "A") == dict.fromkeys(second.ATTRIBUTES, "pass")
    assert compared(report, TRISTATE, "Z") == dict.fromkeys(second.ATTRIBUTES, "pass")


@pytest.mark.parametrize("error", [DeckError("inv/A/all/Y/ac-1: ngspice exited 1"),
                                   MissingError("inv/A/all/Y/ac-1: 1 measurement(s) missing (im_4)")])
def test_failed_deck_fails_the_check(tmp_path, monkeypatch, prepared_both, error):
    def answer(job):
        return error if job.name.endswith("ac-1") else constant(0.002)(job)
    check = made_up_check(tmp_path, monkeypatch, prepared_both, base_text(), answer)
    assert not check.passed
    assert any(line.strip().startswith("FAIL") and str(error) in line for line in check.lines)
    assert not compared("\n".join(check.lines), INVERTER, "A")


def test_unresolved_curve_fails_the_check(tmp_path, monkeypatch, prepared_both):
    """A peak between every other level, as a Miller peak would be with too few levels."""
    def answer(job):
        return {f"im_{index}": -2 * math.pi * second.FREQUENCY_HZ * 1e-12 * (0.002 if round(level / 1.8 * 64) % 2
                                                                            else 0.0018)
                for index, level in enumerate(job.meta["levels"])}
    check = made_up_check(tmp_path, monkeypatch, prepared_both, base_text(), answer)
    assert not check.passed
    assert any("NOT RESOLVED" in line for line in check.lines)


# ---------------------------------------------------------------------------
# The command with ngspice
# ---------------------------------------------------------------------------

def test_inverter_passes_against_the_committed_sample(tmp_path, capsys, build, samples):
    status, out, err = run_second(tmp_path, capsys, build, samples["inverter"], base_text())
    assert status == 0, out + err
    assert compared(out, INVERTER, "A") == dict.fromkeys(second.ATTRIBUTES, "pass")
    assert "no output pin of the Liberty has three_state" in out
    assert "Result: every check passed" in out


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_written_into_a_copy_fails(tmp_path, capsys, build, samples, factor):
    text = base_text()
    written = pin_values(text, INVERTER, "A")
    text = edit_pin(text, INVERTER, "A", **{name: value * factor for name, value in written.items()})
    status, out, _ = run_second(tmp_path, capsys, build, samples["inverter"], text)
    assert status == 1
    assert compared(out, INVERTER, "A") == dict.fromkeys(second.ATTRIBUTES, "MISS")


def test_three_state_pin_passes(tmp_path, capsys, build, samples):
    status, out, err = run_second(tmp_path, capsys, build, samples["both"], with_tristate(base_text()))
    assert status == 0, out + err
    assert compared(out, TRISTATE, "Z") == dict.fromkeys(second.ATTRIBUTES, "pass")
    assert "!A&TE_B, driver off" in out and "A&TE_B, driver off" in out


def test_input_value_on_the_three_state_pin_fails(tmp_path, capsys, build, samples):
    text = with_tristate(base_text())
    text = edit_pin(text, TRISTATE, "Z", **pin_values(text, INVERTER, "A"))
    status, out, _ = run_second(tmp_path, capsys, build, samples["both"], text)
    assert status == 1
    assert compared(out, TRISTATE, "Z") == dict.fromkeys(second.ATTRIBUTES, "MISS")
    assert compared(out, INVERTER, "A") == dict.fromkeys(second.ATTRIBUTES, "pass")


@pytest.mark.parametrize("cell, pin, attribute", [(INVERTER, "A", "rise_capacitance"),
                                                  (INVERTER, "A", "capacitance"),
                                                  (TRISTATE, "Z", "fall_capacitance")])
def test_missing_capacitance_fails(tmp_path, capsys, build, samples, cell, pin, attribute):
    text = edit_pin(with_tristate(base_text()), cell, pin, **{attribute: None})
    status, out, _ = run_second(tmp_path, capsys, build, samples["both"], text)
    assert status == 1
    assert f"FAIL {cell} {pin}: no {attribute} in the Liberty" in out


def test_garbled_value_fails(tmp_path, capsys, build, samples):
    text = edit_pin(base_text(), INVERTER, "A", fall_capacitance="two")
    status, out, _ = run_second(tmp_path, capsys, build, samples["inverter"], text)
    assert status == 1
    assert "fall_capacitance 'two' in the Liberty is not a positive number" in out


@pytest.mark.parametrize("garble", ["truncated", "brace", "unit"])
def test_garbled_liberty_fails(tmp_path, capsys, build, samples, garble):
    text = base_text()
    if garble == "truncated":
        text = text[:len(text) // 2]
    elif garble == "brace":
        text = text.replace('pin ("A") {', 'pin ("A") {{', 1)
    else:
        text = text.replace('capacitive_load_unit (1, "pf");', "")
    status, _, err = run_second(tmp_path, capsys, build, samples["inverter"], text)
    assert status == 2
    assert err.startswith("ersa: error:")


def test_missing_pin_fails(tmp_path, capsys, build, samples):
    text = base_text()
    start, _ = pin_span(text, INVERTER, "A")
    text = text[:start] + text[start:].replace('pin ("A")', 'pin ("NOKIT")', 1)
    status, out, _ = run_second(tmp_path, capsys, build, samples["inverter"], text)
    assert status == 1
    assert f"FAIL {INVERTER} A: the Liberty's cell has no pin A" in out


@pytest.mark.parametrize("three_state, message", [(None, "floats this output, but the Liberty's pin has no three_state"),
                                                  ('"(!TE_B)"', "does not hold in exactly the states")])
def test_three_state_that_the_cell_contradicts_fails(tmp_path, capsys, build, samples, three_state, message):
    text = edit_pin(with_tristate(base_text()), TRISTATE, "Z", three_state=three_state)
    status, out, _ = run_second(tmp_path, capsys, build, samples["both"], text)
    assert status == 1
    assert message in out


def test_library_of_another_corner_fails(tmp_path, capsys, build, samples):
    status, _, err = run_second(tmp_path, capsys, build, samples["inverter"], base_text(),
                                "--corner", "ss_100C_1v60")
    assert status == 2
    assert "not corner ss_100C_1v60" in err


def test_driver_off_deck_gives_the_hand_made_figures(build):
    """The Z figures of einvn_1_cell.lib come from driver_off_charge.sp."""
    prepared = flow.prepare([flow.Entry(TRISTATE, str(EINVN))], "tt_025C_1v80", str(build))
    deck = Template((CASES / "driver_off_charge.sp").read_text()).substitute(
        block=prepared.blocks[TRISTATE], netlist=prepared.netlists[TRISTATE])
    names = ["q1_0", "q2_0", "q1_1", "q2_1"]
    values = run_decks([Job("einvn_1 Z driver off", deck, names)], str(build))[0]
    rise = max(-values["q1_0"], -values["q1_1"]) / 1.8 * 1e12
    fall = max(values["q2_0"], values["q2_1"]) / 1.8 * 1e12
    written = pin_values(with_tristate(base_text()), TRISTATE, "Z")
    assert written["rise_capacitance"] == pytest.approx(rise, rel=1e-5)
    assert written["fall_capacitance"] == pytest.approx(fall, rel=1e-5)
    assert written["capacitance"] == pytest.approx((rise + fall) / 2, rel=1e-5)


# ---------------------------------------------------------------------------
# Disable check with made-up results
# ---------------------------------------------------------------------------

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.002, 0.05]


def disable_delay(driven: int, point: tuple) -> float:
    """Made-up delay in ns of the side state driven to DRIVEN at POINT."""
    slew, load = point
    return (0.150 if driven else 0.100) + 0.05 * slew + 0.1 * load


def disable_library(cell_rise=None, cell_fall=None, sense="positive_unate", with_group=True) -> dict:
    """A library holding ersa_einvn_1 with one disable group, the made-up delays by default."""
    def table(driven, scale):
        return {"index_1": SLEWS, "index_2": LOADS,
                "values": [[scale(disable_delay(driven, (slew, load))) for load in LOADS] for slew in SLEWS]}

    same = lambda value: value
    timing = [{"related_pin": "TE_B", "timing_sense": sense, "timing_type": "three_state_disable",
               "tables": {"cell_rise": table(0, cell_rise or same), "cell_fall": table(1, cell_fall or same)}}]
    pin = {"direction": "output", "three_state": "(TE_B)", "timing": timing if with_group else []}
    return {"attributes": {"time_unit": "1ns"}, "complex": {"capacitive_load_unit": ["1", "pf"]},
            "cells": {TRISTATE: {"pins": {"Z": pin}}}}


def made_up_disable(monkeypatch, prepared_both, library, error=None, build="build") -> second.Check:
    def answer(job):
        if error is not None:
            return error
        values = {}
        for index, point in enumerate(job.meta["points"]):
            values.update({f"a1_{index}": 0.3e-9, f"r0_{index}": 1.0, f"r1_{index}": 0.0,
                           f"z1_{index}": 0.3e-9 + disable_delay(job.meta["driven"], point) * 1e-9})
        return values

    monkeypatch.setattr(second, "run_decks", lambda jobs, *arguments, **options: [answer(job) for job in jobs])
    return second.disable_check(library, prepared_both[1], build)


def test_disable_check_passes_on_its_own_figures(monkeypatch, prepared_both):
    check = made_up_disable(monkeypatch, prepared_both, disable_library())
    assert check.passed, "\n".join(check.lines)
    rows = [line for line in check.lines if "TE_B->Z" in line]
    assert [row.split()[2] for row in rows] == ["cell_rise", "cell_fall"]
    assert all(row.split()[3] == str(len(SLEWS) * 2) for row in rows)


@pytest.mark.parametrize("changes", [
    {"cell_rise": lambda value: 2 * value},                 # a factor of 2
    {"cell_fall": lambda value: value / 2},
    {"cell_rise": lambda value: value + 0.050, "cell_fall": lambda value: value - 0.050},   # edges swapped
])
def test_disable_check_catches_a_factor_and_swapped_edges(monkeypatch, prepared_both, changes):
    check = made_up_disable(monkeypatch, prepared_both, disable_library(**changes))
    assert not check.passed
    assert any(line.endswith("MISS") for line in check.lines)


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_disable_check_just_inside_and_past_five_percent(monkeypatch, prepared_both, scale, passes):
    # every made-up delay is 100 ps or more, so 5 % lies above the 2 ps floor
    check = made_up_disable(monkeypatch, prepared_both, disable_library(cell_rise=lambda value: value * scale))
    assert check.passed is passes


@pytest.mark.parametrize("offset, passes", [(0.0019, True), (0.0021, False)])
def test_disable_check_just_inside_and_past_two_picoseconds(monkeypatch, prepared_both, offset, passes):
    small = lambda value: value - 0.095          # about 5 ps, where 2 ps is the larger bound
    library = disable_library(cell_rise=small)
    reference = disable_library(cell_rise=lambda value: value - 0.095 + offset)

    def answer_small(job):
        values = {}
        for index, point in enumerate(job.meta["points"]):
            delay = disable_delay(job.meta["driven"], point) - (0.095 if job.meta["driven"] == 0 else 0.0)
            values.update({f"a1_{index}": 0.3e-9, f"r0_{index}": 1.0, f"r1_{index}": 0.0,
                           f"z1_{index}": 0.3e-9 + delay * 1e-9})
        return values

    monkeypatch.setattr(second, "run_decks", lambda jobs, *arguments, **options: [answer_small(job) for job in jobs])
    assert second.disable_check(library, prepared_both[1], "build").passed
    assert second.disable_check(reference, prepared_both[1], "build").passed is passes


def test_disable_check_refuses_a_swapped_sense(monkeypatch, prepared_both):
    check = made_up_disable(monkeypatch, prepared_both, disable_library(sense="negative_unate"))
    assert not check.passed
    assert any("not driven" in line for line in check.lines)


def test_disable_check_needs_a_disable_group_on_a_three_state_pin(monkeypatch, prepared_both):
    check = made_up_disable(monkeypatch, prepared_both, disable_library(with_group=False))
    assert not check.passed
    assert any("no three_state_disable group" in line for line in check.lines)


def test_failed_disable_deck_fails_the_check(monkeypatch, prepared_both):
    check = made_up_disable(monkeypatch, prepared_both, disable_library(),
                            error=DeckError("einvn/TE_B-Z/disable-A/second-0: ngspice exited 1"))
    assert not check.passed
    assert any("ngspice exited 1" in line for line in check.lines)


def test_disable_check_refuses_an_unknown_time_unit(monkeypatch, prepared_both):
    library = disable_library()
    library["attributes"]["time_unit"] = "1us"
    with pytest.raises(ErsaError, match="time_unit"):
        made_up_disable(monkeypatch, prepared_both, library)


def test_unknown_check_is_refused(tmp_path, capsys, build, samples):
    liberty = tmp_path / "ersa_tt_025C_1v80.lib"
    liberty.write_text(base_text())
    status = main(["second", "--liberty", str(liberty), "--sample", str(samples["inverter"]),
                   "--build", str(build), "--only", "nokit_check"])
    assert status == 2
    assert "no such check" in capsys.readouterr().err


def test_disable_check_reads_edges_by_its_own_rule(monkeypatch, prepared_both):
    # a flow whose rule swapped 0 to Z and 1 to Z would write swapped tables; the check keeps its own rule
    swapped = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}
    original = second.tables.state_kinds
    monkeypatch.setattr(second.tables, "state_kinds",
                        lambda timing, driven: tuple(swapped.get(kind, kind) for kind in original(timing, driven)))
    assert made_up_disable(monkeypatch, prepared_both, disable_library()).passed
    written_swapped = disable_library(cell_rise=lambda value: value + 0.050, cell_fall=lambda value: value - 0.050)
    assert not made_up_disable(monkeypatch, prepared_both, written_swapped).passed


def test_disable_check_fails_when_the_three_state_cell_is_left_out(monkeypatch, prepared_both):
    library = disable_library()
    del library["cells"][TRISTATE]
    check = made_up_disable(monkeypatch, prepared_both, library)
    assert not check.passed
    assert any("does not hold it" in line for line in check.lines)


def test_disable_check_with_nothing_to_check_fails(monkeypatch, build, kit_netlist):
    prepared = flow.prepare([flow.Entry(INVERTER, str(kit_netlist))], "tt_025C_1v80", str(build))
    check = made_up_disable(monkeypatch, ([], prepared), disable_library())
    assert not check.passed
    assert any("no cell of the sample floats an output" in line for line in check.lines)


def test_capacitance_check_fails_when_the_three_state_cell_is_left_out(tmp_path, monkeypatch, prepared_both):
    text = base_text()
    written = pin_values(text, INVERTER, "A")
    check = made_up_check(tmp_path, monkeypatch, prepared_both, text,
                          lambda job: synthetic([job], lambda level: written["capacitance"])[0])
    assert not check.passed
    assert any("ersa_einvn_1: the cell floats Z, but the Liberty does not hold it" in line for line in check.lines)
