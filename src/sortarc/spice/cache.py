# ============================================================================
# cache.py  Measurement records keyed by deck and model hash
# ============================================================================
from __future__ import annotations

import hashlib
import json
import os
import re
import sys
from pathlib import Path

from sortarc.files import FileError, seal, unseal, write_json

PACKAGE_DIR = Path(__file__).resolve().parent

DIRECTIVE = re.compile(r"^\s*\.(include|inc|lib|endl)\b(.*)$", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s(?:;|\$\s)")
WORD = re.compile(r"\"[^\"]*\"?|'[^']*'?|\S+")


class CacheError(Exception):
    pass


# ----------------------------------------------------------------------------
# Include scanning
# ----------------------------------------------------------------------------
def directive_words(text: str) -> list[str]:
    """Words of a directive's arguments, with inline comments cut and quotes removed."""
    text = INLINE_COMMENT.split(text)[0]
    words = []
    for word in WORD.findall(text):
        if word[0] in "\"'":
            if len(word) < 2 or word[-1] != word[0]:
                raise CacheError(f"unterminated quote in '{text.strip()}'")
            word = word[1:-1]
        words.append(word)
    return words


def directives(text: str) -> tuple[list[tuple[str | None, str, str, str | None]], set[str]]:
    """Every .include and .lib FILE SECTION line as (enclosing section, kind, target,
    section), with the names of the sections the text defines."""
    found = []
    sections = set()
    block = None
    for line in text.splitlines():
        match = DIRECTIVE.match(line)
        if not match:
            continue
        kind = match.group(1).lower()
        words = directive_words(match.group(2))
        if kind == "endl":
            block = None
        elif kind == "lib" and len(words) == 1:
            block = words[0].lower()
            sections.add(block)
        elif kind == "lib" and len(words) == 2:
            found.append((block, "lib", words[0], words[1].lower()))
        elif kind in ("include", "inc") and len(words) == 1:
            found.append((block, "include", words[0], None))
        else:
            raise CacheError(f"cannot read directive '{line.strip()}'")
    return found, sections


class FileHashes:
    """SHA-256 and directives of model files, kept while (path, mtime, size) hold."""

    def __init__(self):
        self.memo: dict[tuple[str, int, int], tuple[str, list, set]] = {}

    def get(self, path: Path) -> tuple[str, list, set]:
        try:
            status = path.stat()
        except OSError as exc:
            raise CacheError(f"included file missing: {path} ({exc.strerror})") from None
        memo_key = (str(path), status.st_mtime_ns, status.st_size)
        if memo_key not in self.memo:
            data = path.read_bytes()
            entries, sections = directives(data.decode(errors="replace"))
            self.memo[memo_key] = (hashlib.sha256(data).hexdigest(), entries, sections)
        return self.memo[memo_key]


FILE_HASHES = FileHashes()


def _resolve(target: str, folder: Path | None) -> Path:
    path = Path(os.path.expandvars(target)).expanduser()
    if not path.is_absolute():
        if folder is None:
            raise CacheError(f"deck includes '{target}' by a relative path")
        path = folder / path
    return path.resolve()


def included_files(deck_text: str, folder: Path | None = None,
                   hashes: FileHashes = FILE_HASHES) -> list[tuple[str, str]]:
    """(path, sha256) of every file the deck reads, in the order first reached."""
    files: dict[str, str] = {}
    visited: set[tuple[str, str | None]] = set()

    def follow(entries, base: Path | None, section: str | None) -> None:
        for block, kind, target, wanted in entries:
            if block != section:
                continue
            path = _resolve(target, base)
            digest, inner, sections = hashes.get(path)
            files.setdefault(str(path), digest)
            visit = (str(path), wanted)
            if visit in visited:
                continue
            visited.add(visit)
            if wanted is not None and wanted not in sections:
                raise CacheError(f"{path} has no section '{wanted}'")
            follow(inner, path.parent, wanted)

    follow(directives(deck_text)[0], folder, None)
    return sorted(files.items())


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------
def _file_digest(path: Path) -> str:
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as exc:
        raise CacheError(f"cannot read source {path}: {exc.strerror}") from None


def job_module(job) -> Path:
    module = sys.modules.get(type(job).__module__)
    source = getattr(module, "__file__", None)
    if not source:
        raise CacheError(f"job {type(job).__name__} has no module source to hash")
    return Path(source).resolve()


def source_hashes(module: Path | None = None, package: Path | None = None) -> dict[str, str]:
    """SHA-256 of every module of the simulation package, and of the job's own module."""
    package = Path(package or PACKAGE_DIR)
    sources = {path.relative_to(package).as_posix(): _file_digest(path)
               for path in sorted(package.rglob("*.py"))}
    if not sources:
        raise CacheError(f"no simulation sources found in {package}")
    if module is not None:
        sources[f"job:{Path(module).name}"] = _file_digest(Path(module))
    return sources


def deck_key(deck_text: str, program: dict, init_lines, version: str,
             folder: Path | None = None, module: Path | None = None,
             package: Path | None = None) -> str:
    if not version:
        raise CacheError("no ngspice version for the cache key")
    content = {
        "deck":    deck_text,
        "program": program,
        "files":   included_files(deck_text, folder),
        "init":    list(init_lines),
        "version": version,
        "sources": source_hashes(module, package),
    }
    try:
        text = json.dumps(content, sort_keys=True, separators=(",", ":"), allow_nan=False)
    except (TypeError, ValueError) as exc:
        raise CacheError(f"point program is not plain JSON: {exc}") from None
    return hashlib.sha256(text.encode()).hexdigest()


# ----------------------------------------------------------------------------
# Store
# ----------------------------------------------------------------------------
class Cache:
    def __init__(self, root: Path):
        self.root = Path(root)

    def path(self, key: str) -> Path:
        if not re.fullmatch(r"[0-9a-f]{64}", key):
            raise CacheError(f"malformed cache key '{key}'")
        return self.root / key[:2] / f"{key}.json"

    def load(self, key: str) -> dict | None:
        path = self.path(key)
        if not path.exists():
            return None
        clear = f"delete {path} and run again to simulate the deck anew"
        try:
            content = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
            raise CacheError(f"cache record {path} does not parse ({exc}); {clear}") from None
        if not isinstance(content, dict) or content.get("key") != key:
            raise CacheError(f"cache record {path} is not a record for key {key}; {clear}")
        try:
            record = unseal(content.get("record"), f"cache record {path}", clear)
        except FileError as exc:
            raise CacheError(str(exc)) from None
        if not isinstance(record, dict) or "kind" not in record:
            raise CacheError(f"cache record {path} is not a record for key {key}; {clear}")
        return record

    def store(self, key: str, record: dict) -> Path:
        path = self.path(key)
        try:
            return write_json(path, {"key": key, "record": seal(record)}, indent=1)
        except (TypeError, ValueError) as exc:
            raise CacheError(f"record for {path} is not plain JSON: {exc}") from None
