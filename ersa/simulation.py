# ---------------------------------------------------------------------------
# simulation.py : ngspice job runner with a content cache
# ---------------------------------------------------------------------------
"""Every ngspice run of ERSA passes through `run_decks`.

A job is one rendered deck and the names of the `.measure` results it must
give.  Each job runs as one `ngspice -b` process in a folder of its own
process, whose `.spiceinit` sets one thread; the folder is named to ngspice
by SPICE_USERINIT_DIR.  Results are cached under the SHA-256 of the deck
text with every include path replaced by the digest of that file's content
(followed recursively), and of the ngspice version.  Each entry holds its
key and a digest of key and values; an entry that does not match is moved
aside and simulated again.
"""

from __future__ import annotations

import ctypes
import functools
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from .data import ErsaError

MAX_COPIES          = 32      # cell copies in one deck
CRASH_RETRIES       = 1       # a process crash is retried once, a failed measure never
GUARD_FACTOR        = 20      # a deck may run this many times its slowest finished kin
GUARD_FLOOR_SECONDS = 300.0   # the first decks of a kind have no kin, and a loaded machine slows all
GUARD_MEASURE_SECONDS = 1.0   # and never less than this a measurement, for decks of many copies
PARENT_POLL_SECONDS = 0.5     # a pool worker looks this often whether ERSA still runs
PR_SET_PDEATHSIG    = 1       # prctl option of Linux

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILED  = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!\s*$", re.I)
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\"\s]+)\"?"
                     r"|^\s*\.lib\s+\"?([^\"\s]+?)\"?\s+\w+\s*$", re.I | re.M)


class DeckError(ErsaError):
    """A deck that ran but failed its checks."""
    retried: tuple[str, ...] = ()      # signals of the crashes that were run again


class MissingError(DeckError):
    """A deck that ran but did not give every measurement."""


@dataclass
class Job:
    name:     str                        # shown in progress and errors
    deck:     str                        # rendered text
    measures: list[str]                  # names that must all be present
    meta:     dict = field(default_factory=dict)


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise ErsaError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise ErsaError("ngspice -v printed no version")
    return lines[0].strip(" *")


def content_text(text: str, base: Path | None, stack: tuple[Path, ...] = ()) -> str:
    """TEXT with each include path replaced by the digest of that file's content.

    Files are followed recursively.  The key then depends on what is
    simulated and not on where the project lies, so a copy of the project
    in another folder, such as a fault copy, finds the same cache entries.
    """
    def replace(match: re.Match) -> str:
        written = match.group(1) or match.group(2)
        path = Path(written)
        if not path.is_absolute():
            if base is None:
                raise ErsaError(f"deck includes {path} by a relative path")
            path = base / path
        path = path.resolve()
        if path in stack:
            raise ErsaError(f"include loop through {path}")
        if not path.is_file():
            raise ErsaError(f"included file not found: {path}")
        return match.group(0).replace(written, content_digest(path, stack))

    return INCLUDE.sub(replace, text)


def content_digest(path: Path, stack: tuple[Path, ...] = ()) -> str:
    text = path.read_text(errors="replace")
    return hashlib.sha256(content_text(text, path.parent, stack + (path,)).encode()).hexdigest()


def cache_key(job: Job) -> str:
    digest = hashlib.sha256()
    digest.update(content_text(job.deck, None).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def parse_measures(log: str) -> tuple[dict[str, float], set[str]]:
    values, failed = {}, set()
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
            continue
        match = FAILED.match(line)
        if match:
            failed.add((match.group(1) or match.group(2)).lower())
    return values, failed


def write_file(path: Path, text: str) -> None:
    """Write TEXT to PATH.

    A write that fails on a full disk or a file-size limit raises an OSError
    without a file name, so the name is added here.
    """
    try:
        path.write_text(text)
    except OSError as error:
        if error.filename is not None:
            raise
        raise OSError(error.errno, error.strerror, str(path)) from error


def signal_name(number: int) -> str:
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def run_one(job: Job, build: str, bound: float | None = None) -> dict:
    """Run one job, or return its cached result.

    BOUND is the guard in wall seconds, by default that of this process's
    tally.  The run folder carries the process id, so that two runs on one
    build folder never share or remove each other's folders.  A failed
    run's folder is kept.
    """
    key = cache_key(job)
    cache = Path(build) / "cache" / key[:2] / f"{key}.json"
    stored = read_entry(cache, key)
    if stored is not None:
        return {"values": stored, "cached": True, "seconds": 0.0, "cpu": 0.0, "retried": []}

    folder = Path(build) / "runs" / f"{key[:16]}-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    write_file(folder / ".spiceinit", "set num_threads=1\n")
    write_file(folder / "deck.sp", job.deck)
    bound = bound or TALLY.guard_seconds(kind_of(job), len(job.measures))

    retried = []
    try:
        for attempt in range(CRASH_RETRIES + 1):
            returncode, log, seconds, cpu = run_ngspice(job, folder, bound)
            if returncode >= 0 or attempt == CRASH_RETRIES:
                break
            retried.append(signal_name(-returncode))
        result = checked(job, returncode, log, folder, retried)
    except DeckError as error:
        error.retried = tuple(retried)
        raise

    write_entry(cache, key, job.name, result)
    shutil.rmtree(folder, ignore_errors=True)
    return {"values": result, "cached": False, "seconds": seconds, "cpu": cpu, "retried": retried}


def run_ngspice(job: Job, folder: Path, bound: float) -> tuple[int, str, float, float]:
    """One `ngspice -b` in FOLDER: exit status, output, wall and CPU seconds.

    ngspice runs in a session of its own, so that a Ctrl-C reaches ERSA and
    not ngspice, and it is killed with its process group when the guard
    BOUND expires or this process is interrupted.
    """
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    start = time.monotonic()
    before = os.times()
    process = subprocess.Popen(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
        stderr=subprocess.PIPE, text=True, errors="replace", start_new_session=True,
        preexec_fn=functools.partial(die_with_parent, os.getpid()) if LIBC else None)
    try:
        stdout, stderr = process.communicate(timeout=bound)
    except subprocess.TimeoutExpired:
        end_group(process)
        stdout, stderr = process.communicate()
        write_file(folder / "deck.log", stdout + stderr)
        raise DeckError(f"{job.name}: ngspice ran past the guard of {bound:.0f} s for {kind_of(job)} decks "
                        f"and was ended; see {folder}")
    except BaseException:
        end_group(process)
        process.wait()
        raise
    after = os.times()
    seconds = time.monotonic() - start
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    write_file(folder / "deck.log", stdout + stderr)
    return process.returncode, stdout + stderr, seconds, cpu


def end_group(process: subprocess.Popen) -> None:
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


# ngspice's first complaint, for the message of a failed deck
COMPLAINT = re.compile(r"^\s*(?!error on line)(?=.*\b(?:error|could not|cannot|undefined|unknown)\b)(.{1,160})",
                       re.I | re.M)


def first_error(log: str) -> str:
    """`: ` and ngspice's first complaint in LOG, or nothing when none is found."""
    match = COMPLAINT.search(log)
    return f": {match.group(1).strip()}" if match else ""


def checked(job: Job, returncode: int, log: str, folder: Path, retried: list[str]) -> dict[str, float]:
    """The measurements of a finished run, after its checks."""
    where = folder / "deck.log"
    if returncode < 0:
        again = " after one retry" if retried else ""
        raise DeckError(f"{job.name}: ngspice was killed by {signal_name(-returncode)}{again}; see {where}")
    if returncode != 0:
        raise DeckError(f"{job.name}: ngspice exited {returncode}{first_error(log)}; see {where}")
    if re.search(r"^\s*error", log, re.I | re.M) and "measure" not in log.lower():
        raise DeckError(f"{job.name}: ngspice reported an error{first_error(log)}; see {where}")

    values, failed = parse_measures(log)
    wanted = [name.lower() for name in job.measures]

    # no measurement line at all is not an unsettled output
    if wanted and not values and not failed:
        said = "printed nothing" if not log.strip() else "printed no measurement"
        raise DeckError(f"{job.name}: ngspice {said}, so its {len(wanted)} measurement(s) are missing; "
                        f"see {where}")

    missing = [name for name in wanted if name not in values]
    if missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise MissingError(f"{job.name}: {len(missing)} measurement(s) missing ({shown}); see {where}")
    bad = [name for name in wanted if not math.isfinite(values[name])]
    if bad:
        raise DeckError(f"{job.name}: measurement not finite: {', '.join(bad)}")
    return {name: values[name] for name in wanted}


# ---------------------------------------------------------------------------
# Cache entries
# ---------------------------------------------------------------------------

def entry_digest(key: str, values: dict[str, float]) -> str:
    """SHA-256 of KEY and VALUES; JSON writes each float as its exact repr."""
    return hashlib.sha256(f"{key}\n{json.dumps(values, sort_keys=True)}".encode()).hexdigest()


def write_entry(cache: Path, key: str, name: str, values: dict[str, float]) -> None:
    """Write an entry under a temporary name and rename it into place.

    A failed write removes the temporary file, so that no part of an entry
    is left.
    """
    entry = {"name": name, "key": key, "values": values, "digest": entry_digest(key, values)}
    cache.parent.mkdir(parents=True, exist_ok=True)
    temporary = cache.with_name(f"{cache.name}.{os.getpid()}")
    try:
        write_file(temporary, json.dumps(entry))
        temporary.replace(cache)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def entry_values(data: bytes, key: str) -> tuple[dict[str, float] | None, str]:
    """The values of a stored entry, or None and what is wrong with it."""
    try:
        stored = json.loads(data.decode())
    except ValueError:
        return None, "does not parse as JSON"
    if not isinstance(stored, dict):
        return None, "is not a JSON object"
    if "digest" not in stored:
        return None, "has no digest, as an entry of an earlier ERSA"
    values = stored.get("values")
    if not isinstance(values, dict):
        return None, "has no values"
    if stored.get("key") != key:
        return None, "holds the entry of another deck"
    if stored["digest"] != entry_digest(key, values):
        return None, "does not match its digest"
    return values, ""


def read_entry(cache: Path, key: str) -> dict[str, float] | None:
    """The values cached under KEY, or None if the deck must be simulated.

    An entry that does not parse or does not match is moved aside to
    cache/damaged, named in the log, and never used.
    """
    try:
        data = cache.read_bytes()
    except FileNotFoundError:
        return None
    values, problem = entry_values(data, key)
    if values is not None:
        return values

    aside = cache.parent.parent / "damaged" / f"{cache.name}.{os.getpid()}"
    aside.parent.mkdir(parents=True, exist_ok=True)
    try:
        cache.replace(aside)
    except FileNotFoundError:
        pass            # another run on this build folder moved it first
    print(f"  cache entry {cache} {problem}; moved to {aside}, simulating again", file=sys.stderr, flush=True)
    return None


# ---------------------------------------------------------------------------
# Worker processes
# ---------------------------------------------------------------------------

def linux_c_library():
    if not sys.platform.startswith("linux"):
        return None
    return ctypes.CDLL(None, use_errno=True)


LIBC = linux_c_library()


def die_with_parent(parent: int) -> None:
    """Have this forked child killed when PARENT dies, before it runs ngspice.

    It runs between fork and exec, where the subprocess documentation warns
    that threads may hold locks; it makes two system calls and takes no lock.
    """
    LIBC.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)
    if os.getppid() != parent:
        os._exit(1)


def prepare_worker() -> None:
    """Set up a pool worker: no Ctrl-C of its own, and an end with ERSA.

    A Ctrl-C reaches the whole process group; ERSA ends its workers, and a
    worker that took the signal itself would break the pool first.  A loky
    worker whose parent was killed idles until its 300 s timeout, or
    finishes its deck first, unless it watches the parent.
    """
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    parent = os.getppid()

    def watch():
        while os.getppid() == parent:
            time.sleep(PARENT_POLL_SECONDS)
        os._exit(1)

    threading.Thread(target=watch, name="parent watch", daemon=True).start()


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

def kind_of(job: Job) -> str:
    return job.meta.get("kind", "other")


def run_indexed(index: int, job: Job, build: str, keep_going: bool, bound: float) -> tuple[int, dict]:
    try:
        return index, run_one(job, build, bound)
    except DeckError as error:
        if not keep_going:
            raise
        return index, {"error": error, "cached": False, "seconds": 0.0, "cpu": 0.0,
                       "retried": list(error.retried)}


class Tally:
    """Deck count, CPU time and crash retries of a run, for the report.

    It also holds the slowest wall time of each kind of deck, which sets
    the guard of the later decks of that kind.
    """

    def __init__(self):
        self.decks = 0
        self.cached = 0
        self.cpu = 0.0
        self.retries = 0
        self.retried: list[str] = []
        self.by_kind: dict[str, list[float]] = {}
        self.by_cell: dict[str, float] = {}
        self.by_group: dict[tuple[str, str], float] = {}
        self.slowest: dict[str, float] = {}

    def add(self, job: Job, result: dict):
        self.decks += 1
        self.cached += result["cached"]
        self.cpu += result["cpu"]
        if not result["cached"]:
            kind = kind_of(job)
            self.by_kind.setdefault(kind, []).append(result["cpu"])
            self.slowest[kind] = max(self.slowest.get(kind, 0.0), result["seconds"])
            cell = job.meta.get("cell", "other")
            self.by_cell[cell] = self.by_cell.get(cell, 0.0) + result["cpu"]
            group = (kind, job.meta.get("group", ""))
            self.by_group[group] = self.by_group.get(group, 0.0) + result["cpu"]

    def count_retries(self, job: Job, signals: list[str]):
        self.retries += len(signals)
        if signals:
            self.retried.append(job.name)

    def guard_seconds(self, kind: str, measures: int = 0) -> float:
        """Wall time after which a deck of KIND with MEASURES measurements is taken as hung.

        The floor grows with the measurements, because the first deck of a
        kind may be far larger than a table deck: an 800-copy deck of 6400
        measurements took 720 s of wall time where 32 copies took 8 s.
        """
        floor = max(GUARD_FLOOR_SECONDS, GUARD_MEASURE_SECONDS * measures)
        return max(floor, GUARD_FACTOR * self.slowest.get(kind, 0.0))


TALLY = Tally()


def workers_default() -> int:
    """ERSA_WORKERS, else the cores this process may run on."""
    given = os.environ.get("ERSA_WORKERS", "").strip()
    if given:
        if not given.isdigit() or int(given) < 1:
            raise ErsaError(f"ERSA_WORKERS is {given!r}, not a whole number of workers of 1 or more")
        return int(given)
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


TRACKER_WARNINGS = "ignore:resource_tracker:UserWarning"


def quiet_resource_tracker() -> None:
    """Keep loky's resource tracker from warning after ERSA's last line.

    When a worker is killed, the tracker later unlinks the semaphores that
    the worker had registered, finds them gone already and warns on the
    shared stderr after ERSA has printed its error.  The tracker is a child
    process that takes its warning filters from the environment, so the
    filter goes there before the first pool starts it.
    """
    filters = [entry for entry in os.environ.get("PYTHONWARNINGS", "").split(",") if entry]
    if TRACKER_WARNINGS not in filters:
        os.environ["PYTHONWARNINGS"] = ",".join(filters + [TRACKER_WARNINGS])


def run_decks(jobs: list[Job], build: str = "build", workers: int | None = None,
              label: str = "", keep_going: bool = False) -> list:
    """Run JOBS in a joblib pool and return their measurements in order.

    With KEEP_GOING a deck that fails gives its DeckError in place of its
    measurements, so that one cell's failure does not stop the others.
    joblib draws the calls as workers free up, so each deck's guard is
    taken from the decks finished by then.  Decks are handed out largest
    first by their `work` estimate, so that a long deck does not start
    last while the other workers idle.
    """
    if not jobs:
        return []
    workers = workers or workers_default()
    from joblib import Parallel, delayed
    quiet_resource_tracker()

    started = time.monotonic()
    results: list = [None] * len(jobs)
    runner = Parallel(n_jobs=min(workers, len(jobs)), backend="loky", return_as="generator_unordered",
                      initializer=prepare_worker)
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index].meta.get("work", 0.0))
    calls = (delayed(run_indexed)(index, jobs[index], build, keep_going,
                                  TALLY.guard_seconds(kind_of(jobs[index]), len(jobs[index].measures)))
             for index in order)
    try:
        for done, (index, result) in enumerate(runner(calls), 1):
            job = jobs[index]

            # crash retries
            for name in result["retried"]:
                print(f"  {label}{job.name}: ngspice was killed by {name}; ran it again",
                      file=sys.stderr, flush=True)
            TALLY.count_retries(job, result["retried"])

            if "error" in result:
                print(f"  [{done}/{len(jobs)}] {label}{job.name}: FAILED {result['error']}",
                      file=sys.stderr, flush=True)
                results[index] = result["error"]
                continue
            TALLY.add(job, result)
            state = "cached" if result["cached"] else f"{result['cpu']:.1f} s CPU"
            print(f"  [{done}/{len(jobs)}] {label}{job.name}: {state}", file=sys.stderr, flush=True)
            results[index] = result["values"]
    except BrokenProcessPool as error:
        codes = [line.strip() for line in str(error).splitlines() if "exit codes" in line]
        reason = f" ({codes[0]})" if codes else ""
        raise ErsaError(f"a pool worker died{reason}; rerun the same command to resume from the cache "
                        f"in {Path(build) / 'cache'}") from error
    elapsed = time.monotonic() - started
    print(f"  {label}{len(jobs)} deck(s) in {elapsed:.1f} s", file=sys.stderr, flush=True)
    return results
