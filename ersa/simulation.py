# ---------------------------------------------------------------------------
# simulation.py : ngspice job runner with a content cache
# ---------------------------------------------------------------------------
"""Every ngspice run of ERSA passes through `run_decks`.

A job is one rendered deck and the names of the `.measure` results it must
give.  Each job runs as one `ngspice -b` process in its own folder, whose
`.spiceinit` sets one thread; the folder is named to ngspice by
SPICE_USERINIT_DIR.  Results are cached under the SHA-256 of the deck text
with every include path replaced by the digest of that file's content
(followed recursively), and of the ngspice version.
"""

from __future__ import annotations

import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .data import ErsaError

MAX_COPIES   = 32         # cell copies in one deck
CRASH_RETRIES = 1         # a process crash is retried once, a failed measure never

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILED  = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!\s*$", re.I)
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\"\s]+)\"?"
                     r"|^\s*\.lib\s+\"?([^\"\s]+?)\"?\s+\w+\s*$", re.I | re.M)


class DeckError(ErsaError):
    """A deck that ran but failed its checks."""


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


def run_one(job: Job, build: str) -> dict:
    """Run one job, or return its cached result."""
    key = cache_key(job)
    cache = Path(build) / "cache" / key[:2] / f"{key}.json"
    if cache.is_file():
        stored = json.loads(cache.read_text())
        return {"values": stored["values"], "cached": True, "seconds": 0.0, "cpu": 0.0}

    folder = Path(build) / "runs" / key[:16]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))

    for attempt in range(CRASH_RETRIES + 1):
        start = time.monotonic()
        before = os.times()
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
            capture_output=True, text=True, errors="replace")
        after = os.times()
        seconds = time.monotonic() - start
        cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        (folder / "deck.log").write_text(process.stdout + process.stderr)
        if process.returncode >= 0:
            break

    log = process.stdout + process.stderr
    if process.returncode != 0:
        raise DeckError(f"{job.name}: ngspice exited {process.returncode}; see {folder / 'deck.log'}")
    if re.search(r"^\s*error", log, re.I | re.M) and "measure" not in log.lower():
        raise DeckError(f"{job.name}: ngspice reported an error; see {folder / 'deck.log'}")

    values, failed = parse_measures(log)
    wanted = [name.lower() for name in job.measures]
    missing = [name for name in wanted if name not in values]
    if missing:
        shown = ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else "")
        raise MissingError(f"{job.name}: {len(missing)} measurement(s) missing ({shown}); see {folder / 'deck.log'}")
    bad = [name for name in wanted if not math.isfinite(values[name])]
    if bad:
        raise DeckError(f"{job.name}: measurement not finite: {', '.join(bad)}")

    result = {name: values[name] for name in wanted}
    cache.parent.mkdir(parents=True, exist_ok=True)
    temporary = cache.with_suffix(f".{os.getpid()}")
    temporary.write_text(json.dumps({"name": job.name, "values": result}))
    temporary.replace(cache)
    shutil.rmtree(folder, ignore_errors=True)
    return {"values": result, "cached": False, "seconds": seconds, "cpu": cpu}


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

def run_indexed(index: int, job: Job, build: str, keep_going: bool) -> tuple[int, dict]:
    try:
        return index, run_one(job, build)
    except DeckError as error:
        if not keep_going:
            raise
        return index, {"error": error, "cached": False, "seconds": 0.0, "cpu": 0.0}


class Tally:
    """Deck count and CPU time of a run, for the report."""

    def __init__(self):
        self.decks = 0
        self.cached = 0
        self.cpu = 0.0
        self.by_kind: dict[str, list[float]] = {}
        self.by_cell: dict[str, float] = {}

    def add(self, job: Job, result: dict):
        self.decks += 1
        self.cached += result["cached"]
        self.cpu += result["cpu"]
        if not result["cached"]:
            self.by_kind.setdefault(job.meta.get("kind", "other"), []).append(result["cpu"])
            cell = job.meta.get("cell", "other")
            self.by_cell[cell] = self.by_cell.get(cell, 0.0) + result["cpu"]


TALLY = Tally()


def workers_default() -> int:
    """ERSA_WORKERS, else the cores this process may run on."""
    if os.environ.get("ERSA_WORKERS"):
        return int(os.environ["ERSA_WORKERS"])
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_decks(jobs: list[Job], build: str = "build", workers: int | None = None,
              label: str = "", keep_going: bool = False) -> list:
    """Run JOBS in a joblib pool and return their measurements in order.

    With KEEP_GOING a deck that fails gives its DeckError in place of its
    measurements, so that one cell's failure does not stop the others.
    """
    if not jobs:
        return []
    workers = workers or workers_default()
    from joblib import Parallel, delayed

    started = time.monotonic()
    results: list = [None] * len(jobs)
    runner = Parallel(n_jobs=min(workers, len(jobs)), backend="loky", return_as="generator_unordered")
    calls = (delayed(run_indexed)(index, job, build, keep_going) for index, job in enumerate(jobs))
    for done, (index, result) in enumerate(runner(calls), 1):
        job = jobs[index]
        if "error" in result:
            print(f"  [{done}/{len(jobs)}] {label}{job.name}: FAILED {result['error']}", file=sys.stderr, flush=True)
            results[index] = result["error"]
            continue
        TALLY.add(job, result)
        state = "cached" if result["cached"] else f"{result['cpu']:.1f} s CPU"
        print(f"  [{done}/{len(jobs)}] {label}{job.name}: {state}", file=sys.stderr, flush=True)
        results[index] = result["values"]
    elapsed = time.monotonic() - started
    print(f"  {label}{len(jobs)} deck(s) in {elapsed:.1f} s", file=sys.stderr, flush=True)
    return results
