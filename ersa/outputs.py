# ---------------------------------------------------------------------------
# outputs.py : output files written whole, renamed together
# ---------------------------------------------------------------------------
"""Output files of a run, written so that a folder always holds one set.

Every file is written under a temporary name beside its final one and
flushed to disk. Only when all of them are complete are they renamed into
place, under a lock on the folder, so that a full disk, a file-size limit,
an interrupt or a second run never leaves a truncated file or a mixed set.
The JSON summary of a set lists its files, and the Verilog files that the
earlier set listed and the new one does not hold are removed after the
rename.
"""

from __future__ import annotations

import contextlib
import fcntl
import itertools
import json
import os
import re
import sys
from pathlib import Path

from .data import ErsaError

LOCK_NAME  = ".ersa.lock"
NUMBERS    = itertools.count()      # temporary names unique within a process

# Only a cell's Verilog can drop out of a set, because the library's Liberty,
# summary and report are rewritten by every run. Nothing else is removed.
STALE_FILE = re.compile(r"^verilog/[A-Za-z_][A-Za-z0-9_]*\.v$")


# ---------------------------------------------------------------------------
# Single files
# ---------------------------------------------------------------------------

def temporary_name(path: Path, kind: str = "tmp") -> Path:
    return path.with_name(f".{path.name}.{kind}-{os.getpid()}-{next(NUMBERS)}")


def write_temporary(path: Path, text: str) -> Path:
    """TEXT written and flushed to disk beside PATH, under a temporary name."""
    temporary = temporary_name(path)
    try:
        with open(temporary, "w", encoding="utf-8") as handle:
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
    except BaseException:
        with contextlib.suppress(OSError):
            os.unlink(temporary)
        raise
    return temporary


def show_report(text: str, report: str | None) -> None:
    """Print a command's report, and write it to REPORT first when one is named."""
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        write_file(report, text)
    print(text, end="")
    sys.stdout.flush()


def read_document(path: Path, label: str, sections: tuple[str, ...]) -> dict:
    """The JSON object in PATH, which must hold SECTIONS; LABEL names the file in an error."""
    if not path.is_file():
        raise ErsaError(f"{label} {path} not found")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ErsaError(f"{path}: not JSON: {error}") from None
    if not isinstance(document, dict):
        raise ErsaError(f"{path}: not a JSON object")
    for key in sections:
        if key not in document:
            raise ErsaError(f"{path}: no '{key}' section")
    return document


def write_file(path, text: str) -> None:
    """Replace PATH by TEXT whole; on any error the earlier file stays as it was."""
    path = Path(path)
    try:
        temporary = write_temporary(path, text)
        try:
            os.replace(temporary, path)
        except BaseException:
            with contextlib.suppress(OSError):
                os.unlink(temporary)
            raise
    except OSError as error:
        raise ErsaError(f"cannot write {path} ({error.strerror})") from None


# ---------------------------------------------------------------------------
# Sets of files
# ---------------------------------------------------------------------------

class OutputSet:
    """The files of one run, committed to FOLDER together or not at all.

    MANIFEST is the name of the set's JSON summary, whose "files" list names
    every file of the set relative to FOLDER.
    """

    def __init__(self, folder, manifest: str):
        self.folder   = Path(folder)
        self.manifest = manifest
        self.texts: dict[str, str] = {}

    def add(self, name: str, text: str) -> Path:
        self.texts[name] = text
        return self.folder / name

    def names(self) -> list[str]:
        return sorted(self.texts)

    def refused(self, what: str, reason: str) -> ErsaError:
        return ErsaError(f"{what} ({reason}); the outputs of the earlier run in {self.folder} "
                         f"are left as they were")

    def commit(self) -> None:
        written: dict[Path, Path] = {}
        try:
            # Temporary files
            for name, text in self.texts.items():
                final = self.folder / name
                self.make_folder(final.parent)
                try:
                    written[final] = write_temporary(final, text)
                except OSError as error:
                    raise self.refused(f"cannot write {final}", error.strerror) from None

            # Renames under the lock
            with self.locked():
                earlier = self.listed(self.folder / self.manifest, note=True)
                self.replace_all(written)
                written = {}
                self.remove_stale(earlier)
        finally:
            for temporary in written.values():
                with contextlib.suppress(OSError):
                    os.unlink(temporary)

    def make_folder(self, folder: Path) -> None:
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            reason = "a file of that name is in the way" if isinstance(error, FileExistsError) else error.strerror
            raise self.refused(f"cannot create folder {folder}", reason) from None

    @contextlib.contextmanager
    def locked(self):
        """An exclusive lock on the folder, so that two commits never interleave."""
        path = self.folder / LOCK_NAME
        try:
            handle = open(path, "a")
        except OSError as error:
            raise self.refused(f"cannot open the lock file {path}", error.strerror) from None
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX)
            except OSError as error:
                raise self.refused(f"cannot lock {path}", error.strerror) from None
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def replace_all(self, written: dict[Path, Path]) -> None:
        """Rename every temporary file onto its final name, or put all back.

        Each final name that exists is first hard-linked to a backup, so that
        a rename failing midway (a full directory can refuse a new entry) can
        restore the files that were already replaced.
        """
        backups: dict[Path, Path] = {}
        done: list[Path] = []
        try:
            for final in written:
                if final.exists():
                    backup = temporary_name(final, "old")
                    try:
                        os.link(final, backup)
                    except OSError as error:
                        raise self.refused(f"cannot keep a backup of {final}", error.strerror) from None
                    backups[final] = backup
            for final, temporary in written.items():
                try:
                    os.replace(temporary, final)
                except OSError as error:
                    raise self.refused(f"cannot rename {temporary.name} onto {final}", error.strerror) from None
                done.append(final)
            self.flush_folders(written)
        except BaseException:
            self.restore(done, backups)
            raise
        for backup in backups.values():
            with contextlib.suppress(OSError):
                os.unlink(backup)

    def restore(self, done: list[Path], backups: dict[Path, Path]) -> None:
        """Put back the earlier file of each name in DONE, or remove a new name."""
        stranded = []
        for final in reversed(done):
            try:
                if final in backups:
                    os.replace(backups[final], final)
                    del backups[final]
                else:
                    os.unlink(final)
            except OSError:
                stranded.append(final)
        for final, backup in backups.items():
            if final not in stranded:
                with contextlib.suppress(OSError):
                    os.unlink(backup)
        if stranded:
            kept = ", ".join(f"{final} as {backups[final]}" for final in stranded if final in backups)
            raise ErsaError(f"a failed commit could not put back {', '.join(map(str, stranded))}"
                            + (f"; the earlier files are kept, {kept}" if kept else ""))

    def flush_folders(self, written: dict[Path, Path]) -> None:
        for folder in sorted({final.parent for final in written}):
            try:
                descriptor = os.open(folder, os.O_RDONLY)
                try:
                    os.fsync(descriptor)
                finally:
                    os.close(descriptor)
            except OSError as error:
                raise self.refused(f"cannot flush folder {folder}", error.strerror) from None

    # Stale files

    def listed(self, path: Path, note: bool = False) -> set[str]:
        """The files that the JSON summary at PATH lists, or none."""
        if not path.is_file():
            return set()
        try:
            files = json.loads(path.read_text(encoding="utf-8")).get("files")
        except (OSError, UnicodeDecodeError, ValueError, AttributeError):
            files = None
        if not isinstance(files, list) or not all(isinstance(name, str) for name in files):
            if note:
                print(f"ersa: {path} does not parse as a summary with a list of files, so no file of "
                      f"its set is removed", file=sys.stderr)
            return set()
        return set(files)

    def remove_stale(self, earlier: set[str]) -> None:
        """Remove the Verilog files of the earlier set that no set in the folder lists now.

        A name that is not a cell's Verilog, or that the summary of another
        library in the folder lists, is never removed.
        """
        kept = set(self.texts)
        for summary in self.folder.glob("*.json"):
            if summary.name != self.manifest:
                kept |= self.listed(summary)
        for name in sorted(earlier - kept):
            if not STALE_FILE.match(name):
                continue
            try:
                (self.folder / name).unlink(missing_ok=True)
            except OSError as error:
                raise ErsaError(f"cannot remove {self.folder / name}, which the earlier set held and the new "
                                f"one does not ({error.strerror}); the new set is in place") from None
