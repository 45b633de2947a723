# ---------------------------------------------------------------------------
# test_runner_faults.py : faults of the job runner and the command line
# ---------------------------------------------------------------------------
"""Damaged cache entries, hung, killed and silent ngspice, two runs on one
build folder, file-system errors and signals.

Tests that run decks use a stand-in ngspice, a shell script written into
the test's folder and put first on PATH.  Tests that need loky workers with
the stand-in, a file-size limit or a signal run ERSA in a child process, so
that the workers see the stand-in and the limit stays in the child.
"""

import errno
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ersa import __main__ as command_line
from ersa import flow, simulation, tables
from ersa.data import Cell, ErsaError, SideState, TimingGroup
from ersa.simulation import DeckError, Job, MissingError, cache_key, run_decks, run_one


REPOSITORY = Path(__file__).resolve().parent.parent

# Stand-in ngspice.  It answers -v, logs each run to FAKE_CALLS, and acts on
# the `* fake` line of its deck, then prints the deck's `* answer` lines.
FAKE_NGSPICE = r"""#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-fake : stand-in of the runner fault tests"; exit 0; fi
echo run >> "$FAKE_CALLS"
if [ -n "$FAKE_PIDS" ]; then echo $$ > "$FAKE_PIDS/$$"; fi
pause=$(sed -n 's/^\* pause //p' deck.sp)
if [ -n "$pause" ]; then sleep "$pause"; fi
case "$(sed -n 's/^\* fake //p' deck.sp)" in
    hang)         exec sleep 20 ;;
    kill-once)    if [ ! -e killed ]; then touch killed; kill -KILL $$; fi ;;
    kill-always)  kill -KILL $$ ;;
    silent)       exit 0 ;;
    banner)       echo "Circuit: runner fault test deck"; exit 0 ;;
    kill-worker)  kill -KILL $PPID; exec sleep 20 ;;
    many)         i=0; while [ $i -lt 30 ]; do printf 'm%02d=1e-09\n' $i; i=$((i + 1)); done ;;
esac
sed -n 's/^\* answer //p' deck.sp
"""

SLEEPING_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-fake : stand-in of the runner fault tests"; exit 0; fi
echo $$ > "$FAKE_PIDS/$$"
exec sleep 60
"""


@pytest.fixture(autouse=True)
def fresh_tally(monkeypatch):
    """A tally of this test only, and no ngspice version kept from another PATH."""
    monkeypatch.setattr(simulation, "TALLY", simulation.Tally())
    simulation.ngspice_version.cache_clear()
    yield
    simulation.ngspice_version.cache_clear()


def install_fake(tmp_path: Path, monkeypatch, script: str = FAKE_NGSPICE) -> Path:
    """Put SCRIPT first on PATH as ngspice; return the file that logs its runs."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text(script)
    program.chmod(0o755)
    calls = tmp_path / "calls"
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_CALLS", str(calls))
    monkeypatch.delenv("FAKE_PIDS", raising=False)
    simulation.ngspice_version.cache_clear()
    return calls


def runs(calls: Path) -> int:
    return len(calls.read_text().split()) if calls.exists() else 0


def fake_job(name: str = "shared", values: dict | None = None, fake: str = "", pause: float = 0.0,
             kind: str = "grid") -> Job:
    values = values if values is not None else {"vmid": "9.000000e-01"}
    lines = [f"* runner fault test deck {name}"]
    lines += [f"* fake {fake}"] if fake else []
    lines += [f"* pause {pause:g}"] if pause else []
    lines += [f"* answer {measure} = {value}" for measure, value in values.items()]
    return Job(name, "\n".join(lines + [".end", ""]), list(values), {"kind": kind})


def entry_of(build: Path, job: Job) -> Path:
    key = cache_key(job)
    return build / "cache" / key[:2] / f"{key}.json"


def files_under(folder: Path) -> list[Path]:
    return sorted(path for path in folder.rglob("*") if path.is_file())


def running(pid: int) -> bool:
    """PID exists and is not a zombie."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def descendants(root: int) -> list[int]:
    """Every process below ROOT, from the parent links in /proc."""
    parents = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        parents[int(entry.name)] = int(stat.rsplit(")", 1)[1].split()[1])
    found, frontier = [], [root]
    while frontier:
        parent = frontier.pop()
        children = [pid for pid, its_parent in parents.items() if its_parent == parent]
        found += children
        frontier += children
    return found


def wait_for(condition, seconds: float, step: float = 0.05) -> bool:
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline:
        if condition():
            return True
        time.sleep(step)
    return condition()


def run_command(monkeypatch, build: Path, characterise) -> int:
    """`ersa cell` with CHARACTERISE in place of the flow."""
    monkeypatch.setattr(flow, "characterise", characterise)
    return command_line.main(["cell", "nokit.spice", "nokit_cell", "--build", str(build),
                              "--out", str(build / "out")])


# ---------------------------------------------------------------------------
# Cache entries
# ---------------------------------------------------------------------------

def test_changed_digit_in_a_cached_value_is_not_used(tmp_path, monkeypatch, capsys):
    calls = install_fake(tmp_path, monkeypatch)
    build = tmp_path / "build"
    job = fake_job(values={"d2_0": "1.234567e-10"})
    run_one(job, str(build))
    entry = entry_of(build, job)
    entry.write_text(entry.read_text().replace("1.234567e-10", "1.234568e-10"))

    again = run_one(job, str(build))
    assert again["cached"] is False
    assert again["values"] == {"d2_0": 1.234567e-10}
    assert runs(calls) == 2
    assert f"{entry} does not match its digest" in capsys.readouterr().err


def other_entry(text: str, build: Path) -> bytes:
    """The stored entry of another deck, copied over this one."""
    other = fake_job(name="other", values={"vmid": "1.350000e+00"})
    run_one(other, str(build))
    return entry_of(build, other).read_bytes()


def without(text: str, name: str) -> bytes:
    stored = json.loads(text)
    del stored[name]
    return json.dumps(stored).encode()


DAMAGES = {
    "truncated":      (lambda text, build: text.encode()[: len(text) // 2],        "does not parse as JSON"),
    "emptied":        (lambda text, build: b"",                                    "does not parse as JSON"),
    "garbage":        (lambda text, build: b"\x8b\x08\x00\xff\xfe\x00 binary",     "does not parse as JSON"),
    "not an object":  (lambda text, build: b"[0.9]",                               "is not a JSON object"),
    "no values":      (lambda text, build: without(text, "values"),                "has no values"),
    "earlier format": (lambda text, build: json.dumps({"name": "shared", "values": {"vmid": 0.5}}).encode(),
                       "has no digest, as an entry of an earlier ERSA"),
    "another deck":   (other_entry,                                                "holds the entry of another deck"),
}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_damaged_cache_entry_is_moved_aside_and_simulated_again(tmp_path, monkeypatch, capsys, damage):
    change, reason = DAMAGES[damage]
    calls = install_fake(tmp_path, monkeypatch)
    build = tmp_path / "build"
    job = fake_job()
    run_one(job, str(build))
    entry = entry_of(build, job)
    damaged = change(entry.read_text(), build)
    entry.write_bytes(damaged)
    before = runs(calls)
    capsys.readouterr()

    again = run_one(job, str(build))
    assert again["cached"] is False
    assert again["values"] == {"vmid": 0.9}
    assert runs(calls) == before + 1

    # one line names the entry, the reason and where it went
    lines = [line for line in capsys.readouterr().err.splitlines() if str(entry) in line]
    assert len(lines) == 1 and reason in lines[0]
    aside = build / "cache" / "damaged" / f"{entry.name}.{os.getpid()}"
    assert f"moved to {aside}" in lines[0]
    assert aside.read_bytes() == damaged

    # the new entry is used
    assert run_one(job, str(build))["cached"] is True


def test_failed_cache_write_leaves_no_entry(tmp_path, monkeypatch):
    install_fake(tmp_path, monkeypatch)
    build = tmp_path / "build"
    job = fake_job()
    entry = entry_of(build, job)
    write_text = Path.write_text

    # half the entry reaches the disk, then the disk is full
    def full_disk(path, text, *arguments, **options):
        if path.parent == entry.parent:
            write_text(path, text[: len(text) // 2])
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        return write_text(path, text, *arguments, **options)

    monkeypatch.setattr(Path, "write_text", full_disk)
    with pytest.raises(OSError) as caught:
        run_one(job, str(build))
    assert caught.value.errno == errno.ENOSPC
    assert caught.value.filename == f"{entry}.{os.getpid()}"
    assert files_under(build / "cache") == []


# ---------------------------------------------------------------------------
# Guard of a hung ngspice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("walls, expected", [
    ([2.0, 30.0],  600.0),     # slowest last
    ([30.0, 2.0],  600.0),     # slowest first
    ([15.0],       300.0),     # 20 x 15 s meets the floor
    ([15.1],       302.0),     # just past the floor
    ([],           300.0),     # no finished deck of the kind
])
def test_guard_bound_follows_the_slowest_deck_of_its_kind(walls, expected):
    tally = simulation.Tally()
    for wall in walls:
        tally.add(fake_job(kind="grid"), {"cached": False, "cpu": 1.0, "seconds": wall, "retried": []})
    tally.add(fake_job(kind="sizing"), {"cached": False, "cpu": 1.0, "seconds": 100.0, "retried": []})
    tally.add(fake_job(kind="grid"), {"cached": True, "cpu": 0.0, "seconds": 0.0, "retried": []})
    assert tally.guard_seconds("grid") == pytest.approx(expected, rel=1e-12)
    assert tally.guard_seconds("sizing") == pytest.approx(2000.0, rel=1e-12)


@pytest.mark.parametrize("measures, slowest, expected", [
    (256,   0.0,   300.0),     # a table deck of 32 copies keeps the floor
    (300,   0.0,   300.0),     # one second a measurement meets the floor
    (301,   0.0,   301.0),     # just past it
    (6400,  0.0,   6400.0),    # 800 copies, first of its kind
    (6400,  400.0, 8000.0),    # its kin sets a larger bound
])
def test_guard_floor_grows_with_the_measurements(measures, slowest, expected):
    tally = simulation.Tally()
    if slowest:
        tally.add(fake_job(kind="mismatch"), {"cached": False, "cpu": 1.0, "seconds": slowest, "retried": []})
    assert tally.guard_seconds("mismatch", measures) == pytest.approx(expected, rel=1e-12)


def test_hung_ngspice_is_ended_by_the_guard(tmp_path, monkeypatch):
    calls = install_fake(tmp_path, monkeypatch)
    monkeypatch.setattr(simulation, "GUARD_FLOOR_SECONDS", 1.0, raising=False)
    build = tmp_path / "build"
    monkeypatch.setenv("FAKE_PIDS", str(tmp_path))
    jobs = [fake_job(name="quick", pause=0.1), fake_job(name="hung", fake="hang")]

    started = time.monotonic()
    results = run_decks(jobs, str(build), workers=1, keep_going=True)
    elapsed = time.monotonic() - started

    # the quick deck's measurement is kept as it is
    assert results[0] == {"vmid": 0.9}

    # the hung deck fails, named, with its bound and run folder, and is not retried
    error = results[1]
    assert isinstance(error, DeckError) and not isinstance(error, MissingError)
    match = re.fullmatch(r"hung: ngspice ran past the guard of ([0-9.]+) s for grid decks and was ended; "
                         r"see (.*)", str(error))
    assert match, str(error)
    bound = float(match.group(1))
    assert 20 * 0.1 <= bound < 20.0
    assert Path(match.group(2)).parent == build / "runs"
    assert runs(calls) == 2
    assert elapsed < bound + 10.0

    # no stand-in is left running
    pids = [int(path.name) for path in tmp_path.iterdir() if path.name.isdigit()]
    assert pids and not any(running(pid) for pid in pids)


# ---------------------------------------------------------------------------
# Two runs on one build folder
# ---------------------------------------------------------------------------

SHARED_RUN = """\
import json, sys
from ersa.simulation import Job, run_decks
deck = "* runner fault test deck shared\\n* pause 2\\n* answer vmid = 9.000000e-01\\n.end\\n"
print(json.dumps(run_decks([Job("shared", deck, ["vmid"], {"kind": "grid"})], sys.argv[1], workers=1)))
"""


def test_two_runs_on_one_build_folder(tmp_path, monkeypatch):
    calls = install_fake(tmp_path, monkeypatch)
    driver = tmp_path / "shared_run.py"
    driver.write_text(SHARED_RUN)
    build = tmp_path / "build"

    def start() -> subprocess.Popen:
        return subprocess.Popen([sys.executable, str(driver), str(build)], cwd=REPOSITORY,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # the second run starts while the first one's ngspice runs
    first = start()
    assert wait_for(lambda: list(build.glob("runs/*/deck.sp")), 30.0)
    second = start()
    outputs = [process.communicate(timeout=60) for process in (first, second)]
    for process, (output, errors) in zip((first, second), outputs):
        assert process.returncode == 0, errors
        assert json.loads(output) == [{"vmid": 0.9}]

    # both simulated, neither found the other's entry
    assert runs(calls) == 2


# ---------------------------------------------------------------------------
# Killed and silent ngspice
# ---------------------------------------------------------------------------

def test_killed_ngspice_is_retried_logged_and_counted(tmp_path, monkeypatch, capsys):
    calls = install_fake(tmp_path, monkeypatch)
    job = fake_job(name="killed", fake="kill-once")
    assert run_decks([job], str(tmp_path / "build"), workers=1) == [{"vmid": 0.9}]
    assert runs(calls) == 2
    assert simulation.TALLY.retries == 1
    assert simulation.TALLY.retried == ["killed"]
    assert "killed: ngspice was killed by SIGKILL; ran it again" in capsys.readouterr().err


def test_ngspice_killed_twice_fails_after_one_retry(tmp_path, monkeypatch):
    calls = install_fake(tmp_path, monkeypatch)
    job = fake_job(name="killed", fake="kill-always")
    results = run_decks([job], str(tmp_path / "build"), workers=1, keep_going=True)
    assert isinstance(results[0], DeckError)
    assert str(results[0]).startswith("killed: ngspice was killed by SIGKILL after one retry; see ")
    assert runs(calls) == 2
    assert simulation.TALLY.retries == 1
    assert simulation.TALLY.retried == ["killed"]


@pytest.mark.parametrize("fake, said", [("silent", "printed nothing"), ("banner", "printed no measurement")])
def test_silent_ngspice_says_its_measurements_are_missing(tmp_path, monkeypatch, fake, said):
    install_fake(tmp_path, monkeypatch)
    build = tmp_path / "build"
    job = fake_job(fake=fake, values={"d1_0": "1e-10", "s1_0": "2e-10"})
    with pytest.raises(DeckError) as caught:
        run_one(job, str(build))
    assert not isinstance(caught.value, MissingError)
    assert re.fullmatch(rf"shared: ngspice {said}, so its 2 measurement\(s\) are missing; see {re.escape(str(build))}"
                        r"/runs/\w+-\d+/deck\.log", str(caught.value)), str(caught.value)


def test_silent_ngspice_is_not_taken_for_an_unsettled_output(tmp_path, monkeypatch, tt_conditions):
    # a table deck holds no `* answer` line, so the stand-in prints nothing
    calls = install_fake(tmp_path, monkeypatch)
    monkeypatch.setenv("ERSA_WORKERS", "1")
    block, netlist = tmp_path / "block.spice", tmp_path / "inv.spice"
    block.write_text("* model block of the runner fault tests\n")
    netlist.write_text(".subckt inv A VGND VNB VPB VPWR Y\n.ends\n")
    cell = Cell(name="inv", path=str(netlist), ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"], inputs=["A"],
                outputs=["Y"], power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")
    group = TimingGroup("A", "Y", "combinational", "negative_unate", [SideState({}, "negative_unate", "")])
    task = tables.Task(cell, group, tt_conditions, block, netlist, [0.1, 0.7], [0.01, 0.05])

    tables.settle([task], str(tmp_path / "build"))
    assert "ngspice printed nothing, so its" in task.failed
    assert not task.failed.startswith("output does not settle")
    assert runs(calls) == 1


# ---------------------------------------------------------------------------
# File-system errors
# ---------------------------------------------------------------------------

def test_file_system_error_in_a_worker_ends_in_one_error_line(tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    build.mkdir()
    (build / "runs").write_text("a file where the run folders go\n")
    jobs = [Job(f"divider{index}", f"* runner fault test deck {index}\n.end\n", ["vmid"]) for index in range(2)]

    status = run_command(monkeypatch, build, lambda entries, corner, folder, scope, *method: run_decks(jobs, folder, workers=2))
    lines = capsys.readouterr().err.splitlines()
    assert status == 2
    assert re.fullmatch(rf"ersa: error: {re.escape(str(build))}/runs/\w+(-\d+)?: Not a directory", lines[-1]), lines
    assert not any(line.startswith("Traceback") for line in lines)


def test_full_disk_ends_in_one_error_line(tmp_path, monkeypatch, capsys):
    install_fake(tmp_path, monkeypatch)
    build = tmp_path / "build"
    job = fake_job()
    entry = entry_of(build, job)
    write_text = Path.write_text

    def full_disk(path, text, *arguments, **options):
        if path.parent == entry.parent:
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        return write_text(path, text, *arguments, **options)

    monkeypatch.setattr(Path, "write_text", full_disk)
    status = run_command(monkeypatch, build, lambda entries, corner, folder, scope, *method: run_decks([job], folder, workers=1))
    lines = capsys.readouterr().err.splitlines()
    assert status == 2
    assert lines[-1] == f"ersa: error: {entry}.{os.getpid()}: No space left on device"
    assert not any(line.startswith("Traceback") for line in lines)


# The limit lets the deck, its log and ERSA's own reads through and stops
# the cache entry of thirty measurements.
FILE_SIZE_LIMIT = 400

LIMITED_RUN = """\
import resource, signal, sys
from ersa import __main__, flow, simulation
limit = int(sys.argv[2])
resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit))
signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
names = [f"m{index:02d}" for index in range(30)]
job = simulation.Job("large", "* runner fault test deck large\\n* fake many\\n.end\\n", names, {"kind": "grid"})
flow.characterise = lambda entries, corner, build, scope, *method: simulation.run_decks([job], build, workers=1)
sys.exit(__main__.main(["cell", "nokit.spice", "nokit_cell", "--build", sys.argv[1], "--out", sys.argv[1] + "/out"]))
"""


def test_file_size_limit_ends_in_one_error_line(tmp_path, monkeypatch):
    install_fake(tmp_path, monkeypatch)
    driver = tmp_path / "limited_run.py"
    driver.write_text(LIMITED_RUN)
    build = tmp_path / "build"
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, str(driver), str(build), str(FILE_SIZE_LIMIT)], cwd=REPOSITORY,
                            env=environment, capture_output=True, text=True, timeout=120)
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert re.fullmatch(rf"ersa: error: {re.escape(str(build))}/cache/\w\w/\w+\.json\.\d+: File too large",
                        lines[-1]), lines
    assert not any(line.startswith("Traceback") for line in lines)
    assert files_under(build / "cache") == []


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, to_group, status, cell, decks", [
    ("SIGTERM", False, 143, "sky130_fd_sc_hd__nand3_1", 3),    # kill PID
    ("SIGINT",  True,  130, "sky130_fd_sc_hd__nand3_1", 3),    # Ctrl-C, to the whole process group
    ("SIGKILL", False, -9,  "sky130_fd_sc_hd__nand3_1", 3),    # no handler runs
    ("SIGKILL", False, -9,  "sky130_fd_sc_hd__inv_1",   1),    # one deck runs in ERSA's own process
])
def test_signal_leaves_no_worker_or_ngspice(tmp_path, monkeypatch, kit_netlist, name, to_group, status, cell, decks):
    install_fake(tmp_path, monkeypatch, SLEEPING_NGSPICE)
    pids = tmp_path / "pids"
    pids.mkdir()
    monkeypatch.setenv("FAKE_PIDS", str(pids))
    monkeypatch.setenv("ERSA_WORKERS", "3")
    build = tmp_path / "build"
    errors = tmp_path / "stderr"

    # the settling decks of nand3_1 run in three workers, the one of inv_1 in ERSA's process
    with open(errors, "w") as stream:
        process = subprocess.Popen([sys.executable, "-m", "ersa", "cell", str(kit_netlist), cell,
                                    "--build", str(build), "--out", str(tmp_path / "out")],
                                   cwd=REPOSITORY, stdout=subprocess.DEVNULL, stderr=stream, start_new_session=True)
    tree = []
    try:
        assert wait_for(lambda: len(list(pids.iterdir())) == decks, 60.0), errors.read_text()
        time.sleep(0.2)
        tree = descendants(process.pid) + [int(path.name) for path in pids.iterdir()]
        number = getattr(signal, name)
        if to_group:
            os.killpg(process.pid, number)
        else:
            process.send_signal(number)
        assert process.wait(timeout=30) == status, errors.read_text()
        wait_for(lambda: not any(running(pid) for pid in tree), 5.0)
        assert [pid for pid in set(tree) if running(pid)] == []
        if name != "SIGKILL":
            assert errors.read_text().splitlines()[-1] == (
                f"ersa: interrupted by {name}; rerun the same command to resume from the cache in {build}/cache")
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        for pid in tree:
            if running(pid):
                os.kill(pid, signal.SIGKILL)


WORKER_DEATH_RUN = """\
import sys
from ersa import __main__, flow, simulation
jobs = [simulation.Job("dying", "* runner fault test deck dying\\n* fake kill-worker\\n.end\\n", ["vmid"]),
        simulation.Job("calm", "* runner fault test deck calm\\n* pause 1\\n* answer vmid = 1\\n.end\\n", ["vmid"])]
flow.characterise = lambda entries, corner, build, scope, *method: simulation.run_decks(jobs, build, workers=2)
sys.exit(__main__.main(["cell", "nokit.spice", "nokit_cell", "--build", sys.argv[1], "--out", sys.argv[1] + "/out"]))
"""


def test_killed_worker_ends_in_one_error_line(tmp_path, monkeypatch):
    install_fake(tmp_path, monkeypatch)
    pids = tmp_path / "pids"
    pids.mkdir()
    monkeypatch.setenv("FAKE_PIDS", str(pids))
    driver = tmp_path / "worker_death_run.py"
    driver.write_text(WORKER_DEATH_RUN)
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, str(driver), str(build)], cwd=REPOSITORY, capture_output=True,
                            text=True, timeout=120)
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert re.fullmatch(rf"ersa: error: a pool worker died( \(.*\))?; rerun the same command to resume from the cache "
                        rf"in {re.escape(str(build))}/cache", lines[-1]), lines
    assert not any(line.startswith("Traceback") for line in lines)

    # the dead worker's ngspice died with it
    stand_ins = [int(path.name) for path in pids.iterdir()]
    assert stand_ins and wait_for(lambda: not any(running(pid) for pid in stand_ins), 5.0)


# ---------------------------------------------------------------------------
# Worker count
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("given", ["abc", "0", "-2", "1.5"])
def test_garbled_worker_count_fails(monkeypatch, given):
    monkeypatch.setenv("ERSA_WORKERS", given)
    with pytest.raises(ErsaError, match=f"ERSA_WORKERS is '{re.escape(given)}'"):
        simulation.workers_default()


@pytest.mark.parametrize("given, workers", [("1", 1), (" 3 ", 3), ("", None)])
def test_worker_count(monkeypatch, given, workers):
    monkeypatch.setenv("ERSA_WORKERS", given)
    assert simulation.workers_default() == (workers or len(os.sched_getaffinity(0)))


def test_resource_tracker_filter_is_added_once_beside_the_user_s(monkeypatch):
    monkeypatch.setenv("PYTHONWARNINGS", "error::DeprecationWarning")
    simulation.quiet_resource_tracker()
    simulation.quiet_resource_tracker()
    assert os.environ["PYTHONWARNINGS"] == "error::DeprecationWarning,ignore:resource_tracker:UserWarning"
