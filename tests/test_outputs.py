# ---------------------------------------------------------------------------
# test_outputs.py : output sets under full disk, limits and failed runs
# ---------------------------------------------------------------------------

import errno
import fcntl
import json
import multiprocessing
import os
import resource
import signal
import threading
import time
from pathlib import Path

import pytest

from ersa import flow, simulation, tables
from ersa.__main__ import main
from ersa.data import Cell, CellModel, ErsaError, Function, SideState, Table, TimingGroup, TimingTables

from filesystem import Interrupt, changed, fail_writes, snapshot

CORNER     = "tt_025C_1v80"
LIBRARY    = "ersa_test_tt_025C_1v80"
LOCK_NAME  = ".ersa.lock"
SLEWS      = [0.01, 0.05, 0.2]
LOADS      = [0.001, 0.004, 0.016]
REFERENCE  = (0.05, 0.004)
POLL_LIMIT = 1000       # tries of POLL_STEP while a thread is expected to block
POLL_STEP  = 0.01       # s


@pytest.fixture(autouse=True)
def no_tools(monkeypatch):
    """Fixed simulator and commit names, so that no ngspice or git is started."""
    monkeypatch.setattr(simulation, "ngspice_version", lambda: "ngspice-45 (test)")
    monkeypatch.setattr(flow, "commit", lambda: "0123456789ab")


# ---------------------------------------------------------------------------
# Made-up runs
# ---------------------------------------------------------------------------

def table(offset: float) -> Table:
    return Table(list(SLEWS), list(LOADS), [[offset + 0.1 * i + 0.01 * j for j in range(3)] for i in range(3)])


def own_cell(name: str) -> Cell:
    return Cell(name, f"{name}.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
                "VPWR", "VGND", "VPB", "VNB")


def model(name: str, offset: float) -> CellModel:
    timing = [TimingTables(TimingGroup(pin, "Y", "combinational", "negative_unate"),
                           table(offset), table(offset + 0.01), table(offset + 0.02), table(offset + 0.03))
              for pin in ("A", "B")]
    capacitance = {pin: {"rise": 0.002, "fall": 0.0021} for pin in ("A", "B")}
    return CellModel(own_cell(name), [Function("Y", "!(A&B)")], timing, capacitance, 3.75)


def task(conditions, name: str, failed: str = "") -> tables.Task:
    group = TimingGroup("A", "Y", "combinational", "negative_unate", [SideState({}, "negative_unate", "")])
    return tables.Task(own_cell(name), group, conditions, Path("block.spice"), Path(f"{name}.spice"),
                       list(SLEWS), list(LOADS), converged=not failed, failed=failed)


def outcome(conditions, names: list[str], offset: float = 0.1, left_out: list[str] = ()) -> flow.Outcome:
    reason = "output does not settle at the corners of the grid"
    return flow.Outcome(
        models=[model(name, offset) for name in names],
        misses=[{"cell": name, "corner": CORNER, "group": f"{name} A->Y negative_unate", "reason": reason}
                for name in left_out],
        tasks=[task(conditions, name) for name in names] + [task(conditions, name, reason) for name in left_out],
        seconds=1.0,
        references={name: REFERENCE for name in list(names) + list(left_out)})


def earlier_set(conditions, out: Path, names=("own_a", "own_b"), library: str = LIBRARY) -> dict[str, bytes]:
    flow.write_outputs(outcome(conditions, list(names)), CORNER, out, library, "ersa run (earlier)")
    found = snapshot(out)
    assert f"{library}.lib" in found and f"{library}.json" in found
    return found


# ---------------------------------------------------------------------------
# Full disk and interrupts
# ---------------------------------------------------------------------------

TARGETS = {"liberty": f"{LIBRARY}.lib", "verilog": "own_b.v", "summary": f"{LIBRARY}.json",
           "report": f"{LIBRARY}.report.txt"}


@pytest.mark.parametrize("target", TARGETS)
def test_full_disk_leaves_the_earlier_set(tmp_path, monkeypatch, tt_conditions, target):
    out = tmp_path / "out"
    before = earlier_set(tt_conditions, out)
    fail_writes(monkeypatch, TARGETS[target])
    with pytest.raises((ErsaError, OSError)) as caught:
        flow.write_outputs(outcome(tt_conditions, ["own_a", "own_b"], 0.2), CORNER, out, LIBRARY, "ersa run")
    monkeypatch.undo()
    assert changed(out, before) == []
    assert isinstance(caught.value, ErsaError)
    message = str(caught.value)
    assert TARGETS[target] in message and "No space left on device" in message
    assert f"the outputs of the earlier run in {out} are left as they were" in message


def test_interrupt_while_writing_leaves_the_earlier_set(tmp_path, monkeypatch, tt_conditions):
    out = tmp_path / "out"
    before = earlier_set(tt_conditions, out)
    fail_writes(monkeypatch, TARGETS["summary"], Interrupt)
    with pytest.raises(KeyboardInterrupt):
        flow.write_outputs(outcome(tt_conditions, ["own_a"], 0.2), CORNER, out, LIBRARY, "ersa run")
    monkeypatch.undo()
    assert changed(out, before) == []


def test_rename_that_fails_midway_restores_the_earlier_set(tmp_path, monkeypatch, tt_conditions):
    out = tmp_path / "out"
    before = earlier_set(tt_conditions, out)
    real_replace, calls = os.replace, []

    def replace(source, target):
        calls.append(target)
        if len(calls) == 3:
            raise OSError(errno.ENOSPC, "No space left on device", os.fspath(target))
        real_replace(source, target)

    monkeypatch.setattr(os, "replace", replace)
    with pytest.raises(ErsaError, match="left as they were"):
        flow.write_outputs(outcome(tt_conditions, ["own_a", "own_c"], 0.2), CORNER, out, LIBRARY, "ersa run")
    monkeypatch.undo()
    assert len(calls) >= 3
    assert changed(out, before) == []


# ---------------------------------------------------------------------------
# File-size limit
# ---------------------------------------------------------------------------

def write_under_limit(limit: int, conditions, out: Path, queue) -> None:
    signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
    resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit))
    try:
        flow.write_outputs(outcome(conditions, ["own_a", "own_b", "own_c"], 0.2), CORNER, out, LIBRARY, "ersa run")
        queue.put(("written", ""))
    except BaseException as error:      # the parent judges whatever ended the write
        queue.put((type(error).__name__, str(error)))


def test_file_size_limit_leaves_the_earlier_set(tmp_path, tt_conditions):
    out = tmp_path / "out"
    before = earlier_set(tt_conditions, out)
    limit = 4096
    assert len(before[f"{LIBRARY}.lib"]) > limit

    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    child = context.Process(target=write_under_limit, args=(limit, tt_conditions, out, queue))
    child.start()
    kind, message = queue.get(timeout=60)
    child.join(timeout=60)
    assert changed(out, before) == []
    assert kind == "ErsaError", message
    assert f"{LIBRARY}.lib" in message and "File too large" in message


# ---------------------------------------------------------------------------
# Failed run
# ---------------------------------------------------------------------------

def test_failed_run_leaves_the_earlier_set_and_keeps_its_report(tmp_path, monkeypatch, tt_conditions, capsys):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    before = earlier_set(tt_conditions, out)
    paths = flow.write_outputs(outcome(tt_conditions, [], left_out=["own_a"]), CORNER, out, LIBRARY, "ersa run")
    assert changed(out, before) == []

    kept = tmp_path / "build" / "failed"
    report = (kept / f"{LIBRARY}.report.txt").read_text()
    assert "own_a own_a A->Y negative_unate: output does not settle" in report
    assert json.loads((kept / f"{LIBRARY}.json").read_text())["misses"][0]["cell"] == "own_a"
    assert set(paths.values()) == {str(Path("build", "failed", f"{LIBRARY}.report.txt")),
                                   str(Path("build", "failed", f"{LIBRARY}.json"))}
    error = capsys.readouterr().err
    assert f"the outputs of the earlier run in {out} are left as they were" in error


def characterised(monkeypatch, result: flow.Outcome) -> None:
    monkeypatch.setattr(flow, "characterise", lambda entries, corner, build, scope, *method: result)


def test_failed_run_on_the_command_line_exits_1_and_says_so(tmp_path, monkeypatch, tt_conditions, capsys):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    before = earlier_set(tt_conditions, out, library=f"own_a_{CORNER}")
    characterised(monkeypatch, outcome(tt_conditions, [], left_out=["own_a"]))
    assert main(["cell", "own_a.spice", "own_a", "--out", str(out)]) == 1
    assert changed(out, before) == []
    error = capsys.readouterr().err
    assert "no cell passed" in error and "left as they were" in error


def test_failed_run_report_goes_under_the_build_folder_of_the_command(tmp_path, monkeypatch, tt_conditions):
    monkeypatch.chdir(tmp_path)
    characterised(monkeypatch, outcome(tt_conditions, [], left_out=["own_a"]))
    assert main(["cell", "own_a.spice", "own_a", "--out", "out", "--build", "elsewhere"]) == 1
    assert (tmp_path / "elsewhere" / "failed" / f"own_a_{CORNER}.report.txt").is_file()


def test_run_with_some_cells_left_out_writes_a_whole_set(tmp_path, tt_conditions):
    out = tmp_path / "out"
    earlier_set(tt_conditions, out)
    flow.write_outputs(outcome(tt_conditions, ["own_a"], left_out=["own_b"]), CORNER, out, LIBRARY, "ersa run")
    report = (out / f"{LIBRARY}.report.txt").read_text()
    assert "4. Left out of the library" in report and "  own_b own_b A->Y" in report
    assert "own_a" in (out / f"{LIBRARY}.lib").read_text()
    assert "own_b" not in (out / f"{LIBRARY}.lib").read_text()


# ---------------------------------------------------------------------------
# Files of a set
# ---------------------------------------------------------------------------

def test_set_with_fewer_cells_removes_the_stale_verilog(tmp_path, tt_conditions):
    out = tmp_path / "out"
    earlier_set(tt_conditions, out)
    (out / "verilog" / "notes.v").write_text("// not written by ERSA\n")
    flow.write_outputs(outcome(tt_conditions, ["own_a"], 0.2), CORNER, out, LIBRARY, "ersa run")
    assert sorted(path.name for path in (out / "verilog").iterdir()) == ["notes.v", "own_a.v"]
    files = json.loads((out / f"{LIBRARY}.json").read_text())["files"]
    assert files == sorted([f"{LIBRARY}.lib", f"{LIBRARY}.json", f"{LIBRARY}.report.txt", "verilog/own_a.v"])


def test_stale_verilog_that_another_library_lists_is_kept(tmp_path, tt_conditions):
    out = tmp_path / "out"
    earlier_set(tt_conditions, out)
    flow.write_outputs(outcome(tt_conditions, ["own_b"]), CORNER, out, "ersa_other", "ersa cell")
    flow.write_outputs(outcome(tt_conditions, ["own_a"], 0.2), CORNER, out, LIBRARY, "ersa run")
    assert sorted(path.name for path in (out / "verilog").iterdir()) == ["own_a.v", "own_b.v"]


def test_manifest_naming_a_file_outside_the_set_removes_nothing_else(tmp_path, tt_conditions):
    out = tmp_path / "out"
    earlier_set(tt_conditions, out)
    summary = json.loads((out / f"{LIBRARY}.json").read_text())
    bystander = tmp_path / "bystander.v"
    bystander.write_text("// not written by ERSA\n")
    summary["files"] += ["../bystander.v", "verilog/../../bystander.v", "ersa_other.lib"]
    (out / "ersa_other.lib").write_text("library (ersa_other) { }\n")
    (out / f"{LIBRARY}.json").write_text(json.dumps(summary))
    flow.write_outputs(outcome(tt_conditions, ["own_a"], 0.2), CORNER, out, LIBRARY, "ersa run")
    assert bystander.is_file() and (out / "ersa_other.lib").is_file()
    assert not (out / "verilog" / "own_b.v").exists()


def test_damaged_earlier_manifest_removes_nothing(tmp_path, tt_conditions, capsys):
    out = tmp_path / "out"
    earlier_set(tt_conditions, out)
    (out / f"{LIBRARY}.json").write_text('{"files": ["verilog/own_b.v"')
    flow.write_outputs(outcome(tt_conditions, ["own_a"], 0.2), CORNER, out, LIBRARY, "ersa run")
    assert (out / "verilog" / "own_b.v").is_file()
    assert f"{out / f'{LIBRARY}.json'} does not parse" in capsys.readouterr().err


def test_no_temporary_file_is_left_after_a_commit(tmp_path, tt_conditions):
    out = tmp_path / "out"
    earlier_set(tt_conditions, out)
    flow.write_outputs(outcome(tt_conditions, ["own_a"], 0.2), CORNER, out, LIBRARY, "ersa run")
    assert sorted(snapshot(out)) == sorted([LOCK_NAME, f"{LIBRARY}.lib", f"{LIBRARY}.json",
                                            f"{LIBRARY}.report.txt", "verilog/own_a.v"])


# ---------------------------------------------------------------------------
# Two commits at once
# ---------------------------------------------------------------------------

def test_commit_waits_for_the_lock_of_another(tmp_path, tt_conditions):
    out = tmp_path / "out"
    before = earlier_set(tt_conditions, out)
    errors = []

    def commit_new():
        try:
            flow.write_outputs(outcome(tt_conditions, ["own_a", "own_b"], 0.2), CORNER, out, LIBRARY, "ersa run")
        except BaseException as error:      # reported to the test thread
            errors.append(error)

    with open(out / LOCK_NAME, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        writer = threading.Thread(target=commit_new)
        writer.start()
        for _ in range(POLL_LIMIT):
            pending = [path for path in out.rglob(".*.tmp-*")]
            if not writer.is_alive() or len(pending) >= 5:
                break
            time.sleep(POLL_STEP)
        assert changed(out, before, [LOCK_NAME] + [str(path.relative_to(out)) for path in pending]) == []
        assert writer.is_alive(), "the commit finished while another held the lock"
        fcntl.flock(lock, fcntl.LOCK_UN)
    writer.join(timeout=60)
    assert not writer.is_alive() and not errors
    assert snapshot(out)[f"{LIBRARY}.lib"] != before[f"{LIBRARY}.lib"]
    assert not list(out.rglob(".*.tmp-*"))


# ---------------------------------------------------------------------------
# File-system errors on the command line
# ---------------------------------------------------------------------------

def plain_file(path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("a file where a folder should be\n")
    return path


@pytest.mark.parametrize("case", ["out is a file", "verilog is a file", "full disk"])
def test_file_system_error_ends_in_one_error_line_with_exit_2(tmp_path, monkeypatch, tt_conditions, capsys, case):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    if case == "out is a file":
        named = plain_file(out)
    elif case == "verilog is a file":
        named = plain_file(out / "verilog")
    else:
        named = out / f"own_a_{CORNER}.lib"
        fail_writes(monkeypatch, named.name)
    characterised(monkeypatch, outcome(tt_conditions, ["own_a"]))
    assert main(["cell", "own_a.spice", "own_a", "--out", str(out)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("ersa: error: ")
    assert str(named) in error[0]


# ---------------------------------------------------------------------------
# Steps in the summary
# ---------------------------------------------------------------------------

def test_summary_lists_the_step_of_every_state_and_point(tmp_path, tt_conditions):
    result = outcome(tt_conditions, ["own_a"])
    result.tasks[0].steps = {"": {(0.1, 0.01): 2.0, (0.7, 0.05): 40.0}, "B": {(0.1, 0.01): 5.0}}
    out = tmp_path / "out"
    flow.write_outputs(result, CORNER, out, LIBRARY, "ersa run")
    group, = json.loads((out / f"{LIBRARY}.json").read_text())["groups"]
    assert group["steps_ps"] == {"": [[0.1, 0.01, 2.0], [0.7, 0.05, 40.0]], "B": [[0.1, 0.01, 5.0]]}
