# ============================================================================
# files.py  Atomic writes, body digests and build locks
# ============================================================================
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


# mkstemp makes its files private, so a written file takes the usual mode instead
_UMASK = os.umask(0)
os.umask(_UMASK)
FILE_MODE = 0o666 & ~_UMASK


class FileError(Exception):
    pass


# ----------------------------------------------------------------------------
# Atomic writes
# ----------------------------------------------------------------------------
def write_atomic(path, text: str) -> Path:
    """Write `text` to a unique temporary file beside `path`, then rename it over `path`.

    A failed write leaves the previous file as it was and names the path.
    """
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.",
                                             suffix=".tmp")
    except OSError as exc:
        raise FileError(f"cannot write {path}: {exc.strerror or exc}") from None
    try:
        os.fchmod(handle, FILE_MODE)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except OSError as exc:
        Path(temporary).unlink(missing_ok=True)
        raise FileError(f"cannot write {path}: {exc.strerror or exc}") from None
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write_json(path, content, **options) -> Path:
    return write_atomic(path, json.dumps(content, allow_nan=False, **options) + "\n")


# ----------------------------------------------------------------------------
# Body digests
# ----------------------------------------------------------------------------
def body_digest(body) -> str:
    """SHA-256 of the canonical JSON text of `body`."""
    text = json.dumps(body, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


def seal(body) -> dict:
    return {"sha256": body_digest(body), "body": body}


def unseal(entry, where: str, clear: str):
    """Body of a sealed entry; `where` names it and `clear` says how to remove it."""
    if not isinstance(entry, dict) or set(entry) != {"sha256", "body"}:
        raise FileError(f"{where} is not a sealed record; {clear}")
    try:
        digest = body_digest(entry["body"])
    except ValueError:
        raise FileError(f"{where} holds a number that is not finite; {clear}") from None
    if digest != entry["sha256"]:
        raise FileError(f"{where} does not match its SHA-256, so it was changed after it "
                        f"was written; {clear}")
    return entry["body"]


# ----------------------------------------------------------------------------
# Build locks
# ----------------------------------------------------------------------------
@contextmanager
def build_lock(build, name: str):
    """Hold build/locks/NAME.lock for the block, or stop at once if another run holds it.

    The build folder must exist already, so that a mistyped --build fails
    without leaving a folder behind.
    """
    build = Path(build)
    if not build.is_dir():
        raise FileError(f"build folder {build} does not exist")
    path = build / "locks" / f"{name}.lock"
    try:
        path.parent.mkdir(exist_ok=True)
    except OSError as error:
        raise FileError(f"cannot make {path.parent}: {error.strerror}") from None
    with open(path, "a+") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another process"
            raise FileError(f"{path} is held by {holder}; wait for that run to end or "
                            f"give another --build folder") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"process {os.getpid()}")
        handle.flush()
        try:
            yield path
        finally:
            handle.seek(0)
            handle.truncate()
            fcntl.flock(handle, fcntl.LOCK_UN)
