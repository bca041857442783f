# ============================================================================
# test_files.py  Atomic writes, seals and build locks
# ============================================================================
import errno
import os

import pytest

from sortarc import files
from sortarc.files import FileError, build_lock, seal, unseal, write_atomic


# ----------------------------------------------------------------------------
# Atomic writes
# ----------------------------------------------------------------------------
class HalfWriter:
    """A stream that takes half of what it is given, then reports a full disk."""

    def __init__(self, stream):
        self.stream = stream

    def write(self, text):
        self.stream.write(text[:len(text) // 2])
        self.stream.flush()
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.stream.close()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def test_failed_write_keeps_the_previous_file(tmp_path, monkeypatch):
    path = tmp_path / "cell.lib"
    write_atomic(path, "library (old) { }\n")
    real = os.fdopen
    monkeypatch.setattr(files.os, "fdopen", lambda *args: HalfWriter(real(*args)))
    with pytest.raises(FileError, match=f"cannot write {path}: No space left on device"):
        write_atomic(path, "library (new) { }\n" * 100)
    assert path.read_text() == "library (old) { }\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["cell.lib"]


def test_write_into_a_file_path_names_it(tmp_path):
    blocker = tmp_path / "lib"
    blocker.write_text("")
    with pytest.raises(FileError, match=f"cannot write {blocker / 'cell.lib'}"):
        write_atomic(blocker / "cell.lib", "text")


def test_temporary_names_are_unique(tmp_path, monkeypatch):
    seen = []
    real = files.tempfile.mkstemp

    def record(**options):
        handle, name = real(**options)
        seen.append(name)
        return handle, name

    monkeypatch.setattr(files.tempfile, "mkstemp", record)
    write_atomic(tmp_path / "a.json", "1")
    write_atomic(tmp_path / "a.json", "2")
    assert len(set(seen)) == 2 and (tmp_path / "a.json").read_text() == "2"


# ----------------------------------------------------------------------------
# Seals
# ----------------------------------------------------------------------------
def test_seal_round_trip_and_tamper():
    entry = seal({"kind": "arc", "delay": 0.1})
    assert unseal(entry, "here", "clear it") == {"kind": "arc", "delay": 0.1}
    entry["body"]["delay"] = 0.2
    with pytest.raises(FileError, match="here does not match its SHA-256.*clear it"):
        unseal(entry, "here", "clear it")
    with pytest.raises(FileError, match="not a sealed record"):
        unseal({"kind": "arc"}, "here", "clear it")
    with pytest.raises(FileError, match="not a sealed record"):
        unseal(None, "here", "clear it")

    # a record file read back with NaN in it names its place
    with pytest.raises(FileError, match="here holds a number that is not finite; clear it"):
        unseal({"sha256": "0" * 64, "body": {"delay": float("nan")}}, "here", "clear it")


# ----------------------------------------------------------------------------
# Build locks
# ----------------------------------------------------------------------------
def test_second_holder_stops_with_a_message(tmp_path):
    with build_lock(tmp_path, "characterise.tt_100C_1v80"):
        with pytest.raises(FileError, match=f"held by process {os.getpid()}.*--build"):
            with build_lock(tmp_path, "characterise.tt_100C_1v80"):
                pass

        # another corner is free
        with build_lock(tmp_path, "characterise.ss_125C_1v60"):
            pass

    with build_lock(tmp_path, "characterise.tt_100C_1v80"):
        pass


def test_written_file_takes_the_usual_mode(tmp_path):
    path = write_atomic(tmp_path / "cell.lib", "text")
    assert path.stat().st_mode & 0o777 == files.FILE_MODE


def test_lock_in_a_missing_build_folder_makes_nothing(tmp_path):
    with pytest.raises(FileError, match=f"build folder {tmp_path / 'none'} does not exist"):
        with build_lock(tmp_path / "none", "corner.tt_100C_1v80"):
            pass
    assert list(tmp_path.iterdir()) == []
