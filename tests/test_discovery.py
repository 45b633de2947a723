# ---------------------------------------------------------------------------
# test_discovery.py : tests of kit discovery and arc completeness
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from ersa import arcs, discovery, netlist, recognition
from ersa.__main__ import main
from ersa.data import Cell, ErsaError, Function, SideState, TimingGroup
from ersa.discovery import Arc, LibertyCell, LibertyPin, Timing


ROOT     = Path(__file__).resolve().parents[1]
CASES    = Path(__file__).parent / "cases" / "discovery"
TINY     = CASES / "tiny.lib"
GARBLED  = CASES / "garbled.lib"
FAULT    = Path(__file__).parent / "faults" / "xor_positive_unate.patch"

XOR  = "sky130_fd_sc_hd__xor2_1"
NAND = "sky130_fd_sc_hd__nand3_1"


def made_cell(name: str, inputs: list[str], outputs: list[str]) -> Cell:
    return Cell(name=name, path=f"{name}.spice", ports=inputs + ["VGND", "VPWR"] + outputs,
                inputs=inputs, outputs=outputs, power="VPWR", ground="VGND")


def truth_of(inputs: list[str], rule) -> dict[str, str]:
    table = {}
    for number in range(2 ** len(inputs)):
        key = format(number, f"0{len(inputs)}b")
        table[key] = rule(dict(zip(inputs, map(int, key))))
    return table


@pytest.fixture
def xor_cell():
    cell = made_cell("xor2", ["A", "B"], ["X"])
    truth = truth_of(cell.inputs, lambda v: str(v["A"] ^ v["B"]))
    return cell, [Function("X", "(!A&B) | (A&!B)", None, truth)]


@pytest.fixture
def ebuf_cell():
    cell = made_cell("ebuf", ["A", "TE_B"], ["Z"])
    truth = truth_of(cell.inputs, lambda v: "Z" if v["TE_B"] else str(v["A"]))
    return cell, [Function("Z", "(A)", "(TE_B)", truth)]


def group(pin, related, sense, timing_type="combinational", when=None):
    return TimingGroup(related_pin=related, pin=pin, timing_type=timing_type,
                       timing_sense=sense, when=when)


def filled(cell, functions, groups):
    """GROUPS, each listing every sensitised state that its sense covers, as ERSA writes them."""
    required = discovery.required_arcs(cell, functions)
    for item in groups:
        if item.when:
            continue
        item.states = [SideState(dict(requirement.side), requirement.sense, "")
                       for requirement in required
                       if (requirement.pin, requirement.related_pin, requirement.timing_type)
                       == (item.pin, item.related_pin, item.timing_type)
                       and item.timing_sense in (requirement.sense, "non_unate")]
    return groups


# ---------------------------------------------------------------------------
# Liberty reader
# ---------------------------------------------------------------------------

def test_reader_takes_timing_when_and_not_power_when():
    cell = discovery.liberty_cell(str(TINY), "tiny_and2")
    assert sorted(cell.pins) == ["A", "B", "Y"]
    assert cell.pins["A"].direction == "input" and cell.pins["B"].direction == "input"
    assert cell.pins["Y"].function == "(A&B)"
    assert cell.pins["Y"].timing == [
        Timing("A", "combinational", "positive_unate", None),
        Timing("B", "combinational", "positive_unate", None),
        Timing("B", "combinational", "positive_unate", "A"),
    ]


def test_reader_three_state_cell():
    cell = discovery.liberty_cell(str(TINY), "tiny_ebuf")
    assert cell.pins["Z"].three_state == "!EN"
    assert discovery.liberty_timing(str(TINY), "tiny_ebuf") == {"Z": [
        Timing("A", "combinational", "positive_unate", None),
        Timing("EN", "three_state_enable", "positive_unate", None),
        Timing("EN", "three_state_disable", "negative_unate", None),
    ]}


def test_reader_on_kit_nand3():
    path = discovery.conditions.kit_liberty("tt_025C_1v80")
    cell = discovery.liberty_cell(path, NAND)
    assert discovery.recognition.same_function(cell.pins["Y"].function, "!(A&B&C)", ["A", "B", "C"])
    assert cell.pins["Y"].three_state is None
    assert discovery.liberty_timing(path, NAND) == {"Y": [
        Timing(name, "combinational", "negative_unate", None) for name in ("A", "B", "C")]}


@pytest.mark.parametrize("cell, message", [
    ("unread_line",    r"garbled\.lib:17: cannot read 'related_pin : \"A\"'"),
    ("no_related_pin", r"garbled\.lib:30: timing group of pin Y has no related_pin"),
    ("with_bus",       r"garbled\.lib:37: bus groups are not read"),
    ("twice_sensed",   r"garbled\.lib:57: timing_sense given twice"),
    ("nokit",          r"garbled\.lib: cell nokit not found"),
])
def test_reader_refuses_garbled_cells(cell, message):
    with pytest.raises(ErsaError, match=message):
        discovery.liberty_cell(str(GARBLED), cell)


def test_reader_missing_file(tmp_path):
    with pytest.raises(ErsaError, match="missing.lib: cannot read the Liberty file"):
        discovery.liberty_cell(str(tmp_path / "missing.lib"), NAND)


# ---------------------------------------------------------------------------
# Discovery against the kit
# ---------------------------------------------------------------------------

def test_discover_equals_kit_on_five_cells():
    report = discovery.discover()
    assert [cell.cell for cell in report.cells] == list(discovery.DEFAULT_CELLS)
    for cell in report.cells:
        assert cell.differences() == []
        assert cell.ersa == cell.kit and cell.ersa
    assert report.passed
    assert "discovery equals the kit on all 5 cells" in report.text()
    assert "discovery differs" not in report.text()


def test_discover_ebufn_three_state_arcs():
    [cell] = discovery.discover(["sky130_fd_sc_hd__ebufn_1"]).cells
    assert cell.ersa == cell.kit == Counter({
        Arc("Z", "A",    "combinational",       "positive_unate", None): 1,
        Arc("Z", "TE_B", "three_state_enable",  "negative_unate", None): 1,
        Arc("Z", "TE_B", "three_state_disable", "positive_unate", None): 1,
    })
    assert cell.pins == []


def test_discover_lists_tampered_kit_set(monkeypatch):
    read = discovery.liberty_cell

    def tampered(path, name):
        cell = read(path, name)
        output = cell.pins["X"]
        output.timing = [timing for timing in output.timing
                         if not (timing.related_pin == "A" and timing.timing_sense == "negative_unate")]
        output.timing.append(Timing("B", "combinational", "positive_unate", "A"))
        return cell

    monkeypatch.setattr(discovery, "liberty_cell", tampered)
    report = discovery.discover([XOR])
    assert not report.passed
    assert report.cells[0].extra == [Arc("X", "A", "combinational", "negative_unate", None)]
    assert report.cells[0].missing == [Arc("X", "B", "combinational", "positive_unate", "A")]
    text = report.text()
    assert f"{XOR}: extra in ERSA: X from A combinational negative_unate, no when" in text
    assert f"{XOR}: missing in ERSA: X from B combinational positive_unate when A" in text
    assert f"discovery differs on 1 of 1 cells: {XOR}" in text


def test_discover_lists_tampered_ersa_set(monkeypatch):
    grouped = arcs.timing_groups

    def tampered(cell, functions, **options):
        groups = [item for item in grouped(cell, functions, **options)
                  if not (item.related_pin == "B" and item.timing_sense == "positive_unate")]
        return groups + [group("X", "A", "non_unate")]

    monkeypatch.setattr(arcs, "timing_groups", tampered)
    report = discovery.discover([XOR])
    assert not report.passed
    assert report.cells[0].missing == [Arc("X", "B", "combinational", "positive_unate", None)]
    assert report.cells[0].extra == [Arc("X", "A", "combinational", "non_unate", None)]


def test_discover_one_difference_among_equal_cells(monkeypatch):
    read = discovery.liberty_cell

    def tampered(path, name):
        cell = read(path, name)
        if name == NAND:
            cell.pins["Y"].timing.pop()
        return cell

    monkeypatch.setattr(discovery, "liberty_cell", tampered)
    report = discovery.discover([XOR, NAND])
    assert [cell.equal for cell in report.cells] == [True, False]
    assert report.cells[1].extra == [Arc("Y", "C", "combinational", "negative_unate", None)]
    assert not report.passed


def test_compare_pins_function_and_three_state(ebuf_cell):
    cell, functions = ebuf_cell

    def kit(function, three_state):
        return LibertyCell("ebuf", "kit.lib", {
            "A":    LibertyPin("A", "input", None, None),
            "TE_B": LibertyPin("TE_B", "input", None, None),
            "Z":    LibertyPin("Z", "output", function, three_state),
        })

    assert discovery.compare_pins(cell, functions, kit("(A)", "(TE_B)")) == []

    # Functions that differ only where the output floats are equal
    assert discovery.compare_pins(cell, functions, kit("A|TE_B", "TE_B")) == []

    [difference] = discovery.compare_pins(cell, functions, kit("!A", "(TE_B)"))
    assert difference.startswith("function of Z: ERSA (A), kit !A, unequal at 2 of 2 driven vectors")
    [difference] = discovery.compare_pins(cell, functions, kit("(A)", "!TE_B"))
    assert difference == "three_state of Z: ERSA (TE_B), kit !TE_B"
    [difference] = discovery.compare_pins(cell, functions, kit("(A)", None))
    assert difference == "three_state of Z: ERSA (TE_B), kit (none)"
    [difference] = discovery.compare_pins(cell, functions, kit("(A)&C", "(TE_B)"))
    assert difference.startswith("kit function of Z cannot be compared")


def test_compare_pins_pin_sets(xor_cell):
    cell, functions = xor_cell
    kit = LibertyCell("xor2", "kit.lib", {
        "A": LibertyPin("A", "input", None, None),
        "C": LibertyPin("C", "input", None, None),
        "Y": LibertyPin("Y", "output", "A^C", None),
    })
    assert discovery.compare_pins(cell, functions, kit) == [
        "input C of the kit is not an input in ERSA",
        "input B in ERSA is not an input of the kit",
        "output Y of the kit is not an output in ERSA",
        "output X in ERSA is not an output of the kit",
    ]


def test_discover_unknown_cell():
    with pytest.raises(ErsaError, match="cell nokit not found"):
        discovery.discover(["nokit"])


def test_discover_missing_liberty(tmp_path):
    with pytest.raises(ErsaError, match="missing.lib: cannot read the Liberty file"):
        discovery.discover([XOR], liberty=str(tmp_path / "missing.lib"))


def test_discover_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ErsaError, match="kit Liberty of corner tt_025C_1v80 not found"):
        discovery.discover([XOR])
    with pytest.raises(ErsaError, match="kit netlist not found"):
        discovery.discover([XOR], liberty=str(TINY))


# ---------------------------------------------------------------------------
# Arc completeness
# ---------------------------------------------------------------------------

def test_required_arcs_of_xor(xor_cell):
    cell, functions = xor_cell
    found = {(item.related_pin, item.sense, item.state()) for item in discovery.required_arcs(cell, functions)}
    assert found == {("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                     ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")}


def test_required_arcs_of_three_state(ebuf_cell):
    cell, functions = ebuf_cell
    found = {(item.related_pin, item.timing_type, item.sense, item.state())
             for item in discovery.required_arcs(cell, functions)}
    assert found == {
        ("A",    "combinational",       "positive_unate", "!TE_B"),
        ("TE_B", "three_state_enable",  "negative_unate", "!A"),
        ("TE_B", "three_state_enable",  "negative_unate", "A"),
        ("TE_B", "three_state_disable", "positive_unate", "!A"),
        ("TE_B", "three_state_disable", "positive_unate", "A"),
    }


@pytest.mark.parametrize("name", discovery.DEFAULT_CELLS)
def test_required_arcs_agree_with_side_states(name, kit_netlist):
    cell = discovery.netlist.read_cell(str(kit_netlist), name)
    functions = discovery.recognition.functions(cell)
    ours = {(item.pin, item.related_pin, item.timing_type, item.sense, item.state())
            for item in discovery.required_arcs(cell, functions)}
    theirs = set()
    for function in functions:
        for related_pin in cell.inputs:
            for timing_type, states in arcs.side_states(cell, function, related_pin).items():
                for state in states:
                    theirs.add((function.output, related_pin, timing_type, state.sense,
                                state.when or "no side inputs"))
    assert ours == theirs


def test_completeness_binate_cell_passes(xor_cell):
    cell, functions = xor_cell
    assert discovery.completeness(cell, functions, arcs.timing_groups(cell, functions)) == []
    groups = [group("X", pin, sense) for pin in ("A", "B")
              for sense in ("positive_unate", "negative_unate")]
    assert discovery.completeness(cell, functions, filled(cell, functions, groups)) == []


def test_completeness_names_uncovered_state(xor_cell):
    cell, functions = xor_cell
    groups = [group("X", "A", "positive_unate"),
              group("X", "B", "positive_unate"), group("X", "B", "negative_unate")]
    assert discovery.completeness(cell, functions, filled(cell, functions, groups)) == [
        "xor2: X from A combinational negative_unate at B is covered by no written group"]

    # The same with the other sense left out
    groups = [group("X", "A", "negative_unate"),
              group("X", "B", "positive_unate"), group("X", "B", "negative_unate")]
    assert discovery.completeness(cell, functions, filled(cell, functions, groups)) == [
        "xor2: X from A combinational positive_unate at !B is covered by no written group"]


def test_completeness_group_with_sense_no_state_has(xor_cell):
    cell, functions = xor_cell
    nand = made_cell("nand2", ["A", "B"], ["Y"])
    nand_functions = [Function("Y", "!(A&B)", None,
                               truth_of(nand.inputs, lambda v: str(1 - (v["A"] & v["B"]))))]
    groups = [group("Y", "A", "negative_unate"), group("Y", "B", "negative_unate"),
              group("Y", "B", "positive_unate")]
    assert discovery.completeness(nand, nand_functions, filled(nand, nand_functions, groups)) == [
        "nand2: group Y from B combinational positive_unate covers no sensitised side state"]


def test_completeness_non_unate_covers_both(xor_cell):
    cell, functions = xor_cell
    groups = [group("X", "A", "non_unate"), group("X", "B", "non_unate")]
    assert discovery.completeness(cell, functions, filled(cell, functions, groups)) == []
    assert discovery.completeness(cell, functions,
                                  arcs.timing_groups(cell, functions, binate="non_unate")) == []


def test_completeness_when_groups(xor_cell):
    cell, functions = xor_cell
    unconditional = [group("X", pin, sense) for pin in ("A", "B")
                     for sense in ("positive_unate", "negative_unate")]

    # Conditional groups alone cover exactly their own states
    conditional = [item for item in arcs.timing_groups(cell, functions, conditional=True) if item.when]
    assert len(conditional) == 4
    assert discovery.completeness(cell, functions, conditional) == []
    assert [item.when for item in conditional[:2]] == ["!B", "B"]
    assert discovery.completeness(cell, functions, conditional[1:]) == [
        "xor2: X from A combinational positive_unate at !B is covered by no written group"]
    assert discovery.completeness(cell, functions, conditional[:1] + conditional[2:]) == [
        "xor2: X from A combinational negative_unate at B is covered by no written group"]

    # A when that holds in no state of its sense
    wrong = group("X", "A", "negative_unate", when="!B")
    assert discovery.completeness(cell, functions, filled(cell, functions, unconditional + [wrong])) == [
        "xor2: group X from A combinational negative_unate when !B covers no sensitised side state"]
    unread = group("X", "A", "negative_unate", when="B&&")
    [problem] = discovery.completeness(cell, functions, filled(cell, functions, unconditional + [unread]))
    assert problem.startswith("xor2: when of group X from A combinational negative_unate when B&& "
                              "cannot be compared")


def test_completeness_listed_states(xor_cell):
    cell, functions = xor_cell
    written = arcs.timing_groups(cell, functions)
    positive, negative = written[0], written[1]
    assert (positive.related_pin, positive.timing_sense) == ("A", "positive_unate")
    assert (negative.related_pin, negative.timing_sense) == ("A", "negative_unate")

    # States swapped between the two groups of A, in both orders
    positive.states, negative.states = negative.states, positive.states
    assert discovery.completeness(cell, functions, written) == [
        "xor2: group X from A combinational positive_unate does not list "
        "X from A combinational positive_unate at !B, so its tables do not hold that state",
        "xor2: group X from A combinational negative_unate does not list "
        "X from A combinational negative_unate at B, so its tables do not hold that state",
        "xor2: group X from A combinational positive_unate lists side state B, "
        "which is not a sensitised state of that sense",
        "xor2: group X from A combinational negative_unate lists side state !B, "
        "which is not a sensitised state of that sense",
    ]

    # A state without its side input
    positive.states, negative.states = negative.states, positive.states
    positive.states[0].values.clear()
    assert discovery.completeness(cell, functions, written) == [
        "xor2: group X from A combinational positive_unate does not list "
        "X from A combinational positive_unate at !B, so its tables do not hold that state",
        "xor2: group X from A combinational positive_unate lists side state B=?, "
        "which is not a sensitised state of that sense"]


def test_completeness_three_state_senses(ebuf_cell):
    cell, functions = ebuf_cell
    written = arcs.timing_groups(cell, functions)
    assert discovery.completeness(cell, functions, written) == []

    swapped = [group("Z", "A", "positive_unate"),
               group("Z", "TE_B", "positive_unate", "three_state_enable"),
               group("Z", "TE_B", "negative_unate", "three_state_disable")]
    problems = discovery.completeness(cell, functions, filled(cell, functions, swapped))
    assert "ebuf: Z from TE_B three_state_enable negative_unate at !A is covered by no written group" in problems
    assert "ebuf: group Z from TE_B three_state_disable negative_unate covers no sensitised side state" in problems
    assert len(problems) == 6

    # An enable is no combinational arc
    combinational = [group("Z", "A", "positive_unate"), group("Z", "TE_B", "non_unate")]
    problems = discovery.completeness(cell, functions, filled(cell, functions, combinational))
    assert "ebuf: group Z from TE_B combinational non_unate covers no sensitised side state" in problems


def test_completeness_groups_on_unknown_pins(xor_cell):
    cell, functions = xor_cell
    written = arcs.timing_groups(cell, functions)
    extra = [group("Q", "A", "positive_unate"), group("X", "C", "positive_unate"),
             group("X", "A", "positive_unate", "setup_rising"), group("X", "A", "rising")]
    assert discovery.completeness(cell, functions, written + filled(cell, functions, extra)) == [
        "xor2: group Q from A combinational positive_unate: Q is not an output with a function",
        "xor2: group X from C combinational positive_unate: C is not an input",
        "xor2: group X from A setup_rising positive_unate: timing_type setup_rising is not checked",
        "xor2: group X from A combinational rising: timing_sense rising is not known",
    ]


def test_completeness_refuses_garbled_truth(xor_cell):
    cell, functions = xor_cell
    del functions[0].truth["11"]
    with pytest.raises(ErsaError, match="xor2.spice: xor2: the truth table of X has no entry 11"):
        discovery.completeness(cell, functions, [])
    functions[0].truth["11"] = "X"
    with pytest.raises(ErsaError, match="X is 'X' at inputs 11"):
        discovery.completeness(cell, functions, [])


def test_check_cell_on_kit_xor(kit_netlist):
    states, written, problems = discovery.check_cell(str(kit_netlist), XOR)
    assert (states, written, problems) == (4, 4, [])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_discover_passes(capsys):
    assert main(["discover", XOR, NAND]) == 0
    output = capsys.readouterr().out
    assert "discovery equals the kit on all 2 cells" in output
    rows = {line.split()[0]: line.split()[1:] for line in output.splitlines() if line.startswith(XOR)}
    assert rows == {XOR: ["4", "4", "0", "0", "0", "equal"]}


def test_command_discover_differs(capsys, monkeypatch):
    read = discovery.liberty_cell

    def tampered(path, name):
        cell = read(path, name)
        cell.pins["X"].timing.pop()
        return cell

    monkeypatch.setattr(discovery, "liberty_cell", tampered)
    assert main(["discover", XOR]) == 1
    output = capsys.readouterr().out
    assert f"{XOR}: extra in ERSA: X from B combinational negative_unate, no when" in output
    assert "discovery differs on 1 of 1 cells" in output


def test_command_discover_unknown_cell(capsys):
    assert main(["discover", "nokit"]) == 2
    assert "cell nokit not found" in capsys.readouterr().err


def test_command_complete_one_cell(capsys):
    assert main(["complete", "kit", XOR]) == 0
    output = capsys.readouterr().out
    assert "arc completeness holds on all 1 cells" in output
    assert "arc completeness fails" not in output


def test_command_complete_sample(capsys, tmp_path):
    sample = tmp_path / "sample.txt"
    sample.write_text(f"{XOR} kit\n{NAND} kit\n")
    assert main(["complete", "--sample", str(sample)]) == 0
    assert "arc completeness holds on all 2 cells" in capsys.readouterr().out


def test_command_complete_fails(capsys, monkeypatch):
    grouped = arcs.timing_groups

    def tampered(cell, functions, **options):
        return [item for item in grouped(cell, functions, **options) if item.timing_sense != "negative_unate"]

    monkeypatch.setattr(arcs, "timing_groups", tampered)
    assert main(["complete", "kit", XOR]) == 1
    output = capsys.readouterr().out
    assert f"[default] {XOR}: X from A combinational negative_unate at B is covered by no written group" in output
    assert "arc completeness fails on 1 of 1 cells" in output


@pytest.mark.parametrize("arguments, message", [
    (["complete", "kit", "nokit"],                     "subcircuit nokit not found"),
    (["complete", "nokit.spice", XOR],                 "nokit.spice: netlist file does not exist"),
    (["complete", "kit"],                              "the cell name is missing"),
    (["complete", "kit", XOR, "--sample"],             "not both"),
])
def test_command_complete_errors(capsys, arguments, message):
    assert main(arguments) == 2
    assert message in capsys.readouterr().err


def test_command_complete_sample_errors(capsys, tmp_path):
    sample = tmp_path / "sample.txt"
    sample.write_text("nokit kit\n")
    assert main(["complete", "--sample", str(sample)]) == 2
    assert "subcircuit nokit not found" in capsys.readouterr().err
    assert main(["complete", "--sample", str(tmp_path / "missing.txt")]) == 2
    assert "missing.txt: sample file not found" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Fault F2
# ---------------------------------------------------------------------------

@pytest.fixture
def copy(tmp_path) -> Path:
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "ersa", root / "ersa", ignore=shutil.ignore_patterns("__pycache__"))
    return root


def patch(root: Path, *options: str) -> subprocess.CompletedProcess:
    assert shutil.which("patch"), "the patch tool is needed to plant the fault"
    return subprocess.run(["patch", "-p1", "--batch", "--forward", *options, "-i", str(FAULT)],
                          cwd=root, capture_output=True, text=True)


def ersa(root: Path, *arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "ersa", *arguments], cwd=root,
                          capture_output=True, text=True)


def test_fault_patch_says_deliberate():
    assert "deliberate test bug" in "".join(FAULT.read_text().split("\n")[:10]).lower()


def test_fault_patch_applies(copy):
    done = patch(copy, "--dry-run")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAILED" not in done.stdout


def test_fault_caught_by_both_checks(copy):
    done = patch(copy)
    assert done.returncode == 0, done.stdout + done.stderr

    found = ersa(copy, "discover")
    assert found.returncode == 1, found.stdout + found.stderr
    assert f"{XOR}: missing in ERSA: X from A combinational negative_unate, no when" in found.stdout
    assert "discovery differs" in found.stdout and XOR in found.stdout.splitlines()[-1]

    complete = ersa(copy, "complete", "kit", XOR)
    assert complete.returncode == 1, complete.stdout + complete.stderr
    assert f"{XOR}: X from B combinational negative_unate at A is covered by no written group" in complete.stdout
    assert "arc completeness fails on 1 of 1 cells" in complete.stdout


# ---------------------------------------------------------------------------
# Listed states and duplicates
# ---------------------------------------------------------------------------

def test_completeness_group_missing_one_listed_state(kit_netlist):
    """Fault F1's bug: a unate group keeps only its first side state."""
    cell = netlist.read_cell(str(kit_netlist), "sky130_fd_sc_hd__a22oi_1")
    functions = recognition.functions(cell)
    written = arcs.timing_groups(cell, functions)
    assert discovery.completeness(cell, functions, written) == []
    written[0].states = written[0].states[:1]
    problems = discovery.completeness(cell, functions, written)
    assert problems == [
        "sky130_fd_sc_hd__a22oi_1: group Y from A1 combinational negative_unate does not list "
        "Y from A1 combinational negative_unate at A2&!B1&B2, so its tables do not hold that state",
        "sky130_fd_sc_hd__a22oi_1: group Y from A1 combinational negative_unate does not list "
        "Y from A1 combinational negative_unate at A2&B1&!B2, so its tables do not hold that state"]


def test_completeness_group_written_twice(xor_cell):
    cell, functions = xor_cell
    written = arcs.timing_groups(cell, functions)
    assert discovery.completeness(cell, functions, written + written[:1]) == [
        "xor2: group X from A combinational positive_unate is written twice"]


def test_discover_counts_a_group_written_twice(monkeypatch):
    timing_groups = arcs.timing_groups
    monkeypatch.setattr(discovery.arcs, "timing_groups",
                        lambda cell, functions: timing_groups(cell, functions)[:1] * 2
                        + timing_groups(cell, functions)[1:])
    [cell] = discovery.discover(["sky130_fd_sc_hd__nand3_1"]).cells
    assert not cell.equal
    assert [arc.related_pin for arc in cell.extra] == ["A"]
    assert cell.missing == []


# ---------------------------------------------------------------------------
# Discovery over the whole kit
# ---------------------------------------------------------------------------

SWEEP_LIBERTY = CASES / "sweep.lib"
SWEEP_NETLIST = CASES / "sweep.spice"


def sweep_cases(**arguments):
    return discovery.discover_all(liberty=str(SWEEP_LIBERTY), netlist_path=str(SWEEP_NETLIST),
                                  command="ersa discover --all", commit="0000000", **arguments)


def test_sweep_sorts_each_cell_into_one_class():
    sweep = sweep_cases()
    assert sweep.equal == ["sweep_inv"]
    assert [cell.cell for cell in sweep.differs] == ["sweep_nand2"]
    assert [cell for cell, _ in sweep.refused] == ["sweep_resistor", "sweep_missing", "sweep_decap"]
    assert list(sweep.groups()) == ["model sky130_fd_pr__res_generic_po is not supported",
                                    "not in the kit netlist", "the kit's cell has no pin group"]


def test_sweep_text_lists_every_difference_and_reason():
    text = sweep_cases().text()
    assert "equal         1\ndiffers       1\nrefused       3\ntotal         5" in text
    assert "sweep_nand2: missing in ERSA: Y from B combinational positive_unate, no when" in text
    assert "sweep_nand2: extra in ERSA: Y from B combinational negative_unate, no when" in text
    assert "first: sweep_resistor: model sky130_fd_pr__res_generic_po is not supported" in text
    assert "command  ersa discover --all\ncommit   0000000" in text
    assert f"netlist  {SWEEP_NETLIST}" in text


def test_sweep_reads_liberty_and_netlist_once(monkeypatch):
    netlist.LIBRARIES.clear()
    discovery.conditions.read_cached.cache_clear()
    reads = Counter()
    physical = netlist._physical_to_logical

    def counted(path):
        reads[Path(path).name] += 1
        return physical(path)

    monkeypatch.setattr(netlist, "_physical_to_logical", counted)
    sweep_cases()
    assert reads == Counter({"sweep.spice": 1})
    assert discovery.conditions.read_cached.cache_info().misses == 1


@pytest.mark.parametrize("message, reason", [
    ("a.spice: cell: sequential cells are not supported yet (gate loop through n1, n2)",
     "holds state (a latch, flip-flop or clock gate), sequential cells follow the first release"),
    ("model sky130_fd_pr__diode_pw2nd_05v5 is not supported and no subcircuit", "model sky130_fd_pr__diode_pw2nd_05v5 is not supported"),
    ("pfet X9 has its body on LOWLVPWR, not on the supply or n-well",
     "a body on LOWLVPWR, which is no supply port by name"),
    ("port VPWR reaches no device",                                  "port VPWR reaches no device"),
    ("a_1_2# settle to no stable level at inputs A=0",               "a loop settles to no stable level"),
    ("something no class names",                                     "something no class names"),
])
def test_refusal_classes(message, reason):
    assert discovery.refusal_class(message) == reason


def test_short_message_drops_file_line_and_cell():
    assert discovery.short_message("/kit/x.spice, line 12: cell_a: model m is not supported", "cell_a") == \
        "model m is not supported"
    assert discovery.short_message("/kit/x.spice: cell_a: port VPWR reaches no device", "cell_a") == \
        "port VPWR reaches no device"
    assert discovery.short_message("/kit/x.lib:40: cannot read 'x'", "cell_a") == "cannot read 'x'"


def test_sweep_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(ErsaError, match="cannot read the Liberty file"):
        discovery.discover_all(liberty=str(tmp_path / "none.lib"), netlist_path=str(SWEEP_NETLIST))
    with pytest.raises(ErsaError, match="netlist file does not exist"):
        discovery.discover_all(liberty=str(SWEEP_LIBERTY), netlist_path=str(tmp_path / "none.spice"))
    empty = tmp_path / "empty.lib"
    empty.write_text('library ("empty") {\n    time_unit : "1ns";\n}\n')
    with pytest.raises(ErsaError, match="no cell group found"):
        discovery.discover_all(liberty=str(empty), netlist_path=str(SWEEP_NETLIST))


def test_sweep_of_the_kit():
    sweep = discovery.discover_all()
    assert not sweep.differs
    for name in ("sky130_fd_sc_hd__mux4_2", "sky130_fd_sc_hd__mux4_4", "sky130_fd_sc_hd__mux2_1"):
        assert name in sweep.equal
    refused = dict(sweep.refused)
    assert "sequential cells are not supported yet" in refused["sky130_fd_sc_hd__dfxtp_1"]
    assert len(sweep.equal) + len(sweep.refused) == len(discovery.conditions.read_kit_liberty(
        discovery.conditions.kit_liberty("tt_025C_1v80")).cells())


def test_command_discover_all_writes_the_report(capsys, tmp_path, monkeypatch):
    made = sweep_cases()
    monkeypatch.setattr(discovery, "discover_all", lambda corner, command, commit: made)
    report = tmp_path / "reports" / "discover.txt"
    assert main(["discover", "--all", "--report", str(report)]) == 0
    assert capsys.readouterr().out == report.read_text()
    assert main(["discover", "--all", XOR]) == 2
    assert "cell names or --all, not both" in capsys.readouterr().err
    assert main(["discover", XOR, "--report", str(report)]) == 2
    assert "--report goes with --all" in capsys.readouterr().err


@pytest.mark.parametrize("refused, order", [
    ([("a", "port VPWR reaches no device"), ("b", "model m is not supported"), ("c", "port VPWR reaches no device")],
     ["port VPWR reaches no device", "model m is not supported"]),
    ([("a", "model m is not supported"), ("b", "port VPWR reaches no device"), ("c", "model m is not supported")],
     ["model m is not supported", "port VPWR reaches no device"]),
], ids=["larger_second_alphabetically", "larger_first_alphabetically"])
def test_sweep_groups_largest_first(refused, order):
    sweep = discovery.Sweep("tt_025C_1v80", "kit.lib", "kit.spice", "", "", refused=refused)
    assert list(sweep.groups()) == order
    assert [cell for cell, _ in sweep.groups()[order[0]]] == ["a", "c"]
