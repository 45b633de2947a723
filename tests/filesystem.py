# ---------------------------------------------------------------------------
# filesystem.py : faulty file writes and folder snapshots for tests
# ---------------------------------------------------------------------------

import builtins
import errno
import io
import os
from pathlib import Path


class FullDisk:
    """A file that takes half of its first write and then reports a full disk."""

    def __init__(self, handle):
        self.handle = handle

    def write(self, text):
        self.handle.write(text[:len(text) // 2])
        self.handle.flush()
        raise OSError(errno.ENOSPC, "No space left on device", self.handle.name)

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.handle.close()

    def __getattr__(self, name):
        return getattr(self.handle, name)


class Interrupt(FullDisk):
    """A file whose writer is interrupted by Ctrl-C halfway through."""

    def write(self, text):
        self.handle.write(text[:len(text) // 2])
        raise KeyboardInterrupt


def fail_writes(monkeypatch, marker: str, fault=FullDisk) -> None:
    """Make every file opened for writing whose name holds MARKER misbehave as FAULT.

    Both io.open, which pathlib calls, and the built-in open are replaced, so
    the fault reaches a writer whichever of the two it uses.
    """
    real_open = io.open

    def faulty_open(file, mode="r", *arguments, **keywords):
        handle = real_open(file, mode, *arguments, **keywords)
        if not isinstance(file, int) and "w" in mode and marker in os.fspath(file):
            return fault(handle)
        return handle

    monkeypatch.setattr(io, "open", faulty_open)
    monkeypatch.setattr(builtins, "open", faulty_open)


def snapshot(folder: Path) -> dict[str, bytes]:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def changed(folder: Path, before: dict[str, bytes], ignored=()) -> list[str]:
    """Files of FOLDER added, removed or altered since BEFORE, other than IGNORED."""
    now = snapshot(folder)
    return sorted(name for name in set(now) | set(before)
                  if name not in ignored and now.get(name) != before.get(name))
