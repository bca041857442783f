# ============================================================================
# models.py  Model section files a cell's devices need
# ============================================================================
from __future__ import annotations

import re
from pathlib import Path

from sortarc import kit, netlist
from sortarc.spice.cache import CacheError, directive_words, directives

# Device-model files that may be loaded without the rest of their section.
# Only the FET models are held equal to the whole section by the tests, so a
# model that another file of the section defines is refused.
LOADABLE = ("continuous/models_fet.spice",)


CARD = re.compile(r"^\s*\.(\w+)\b(.*)$")
DEFINITION = re.compile(rb"^[ \t]*\.(?:subckt|model)[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


class ModelError(kit.KitError):
    pass


# ----------------------------------------------------------------------------
# Section cards
# ----------------------------------------------------------------------------
def _target(text: str) -> str:
    """The one file named by a directive's arguments, or an empty string."""
    try:
        words = directive_words(text)
    except CacheError:
        return ""
    return words[0] if len(words) == 1 else ""


def section_cards(library: Path, section: str) -> list[tuple[str, str]]:
    """The section's cards in order, as ("param", line) or ("include", path)."""
    cards = None
    for number, raw in enumerate(library.read_text().splitlines(), start=1):
        line = raw.strip()
        match = CARD.match(line)
        keyword = match.group(1).lower() if match else ""
        rest = match.group(2) if match else ""

        if cards is None:
            if keyword == "lib" and rest.split() == [section]:
                cards = []
            continue

        if not line or line.startswith("*"):
            continue
        if keyword == "endl":
            if rest.split() not in ([], [section]):
                raise ModelError(f"{library}:{number}: '{line}' does not close section {section}")
            return cards
        if keyword == "param":
            cards.append(("param", line))
            continue
        if keyword in ("include", "inc") and _target(rest):
            path = Path(_target(rest))
            cards.append(("include", path if path.is_absolute() else library.parent / path))
            continue
        raise ModelError(f"{library}:{number}: cannot read '{line}' in section {section}")

    if cards is None:
        raise ModelError(f"model library {library} has no section {section}")
    raise ModelError(f"section {section} of {library} has no .endl")


# ----------------------------------------------------------------------------
# Definitions per file
# ----------------------------------------------------------------------------
_scans: dict[tuple[str, int, int], tuple[frozenset[str], tuple[Path, ...]]] = {}


def _scan(path: Path) -> tuple[frozenset[str], tuple[Path, ...]]:
    """Subcircuit and model names one file defines, and the files it includes."""
    try:
        status = path.stat()
    except OSError as exc:
        raise ModelError(f"model file missing: {path} ({exc.strerror})") from None
    memo_key = (str(path), status.st_mtime_ns, status.st_size)
    if memo_key not in _scans:
        data = path.read_bytes()
        names = frozenset(name.decode(errors="replace").lower()
                          for name in DEFINITION.findall(data))
        try:
            entries, sections = directives(data.decode(errors="replace"))
        except CacheError as exc:
            raise ModelError(f"{path}: {exc}") from None
        if sections:
            raise ModelError(f"{path}: cannot follow its sections {', '.join(sorted(sections))}")
        for _, kind, target, wanted in entries:
            if kind == "lib":
                raise ModelError(f"{path}: cannot follow '.lib {target} {wanted}'")
        included = tuple((path.parent / target).resolve() for _, _, target, _ in entries)
        _scans[memo_key] = (names, included)
    return _scans[memo_key]


def defined_names(path: Path) -> frozenset[str]:
    """Every name the file defines, through its includes."""
    names: set[str] = set()
    waiting = [Path(path).resolve()]
    seen: set[Path] = set()
    while waiting:
        current = waiting.pop()
        if current in seen:
            continue
        seen.add(current)
        found, included = _scan(current)
        names |= found
        waiting.extend(included)
    return frozenset(names)


# ----------------------------------------------------------------------------
# Subset
# ----------------------------------------------------------------------------
def model_lines(section: str, models) -> list[str]:
    """The section's `.param` lines and the `.include` lines of the files that
    define `models`, with every parameter file of the section kept."""
    sections = sorted({corner.section for corner in kit.corners().values()})
    if section not in sections:
        raise ModelError(f"unknown model section '{section}' (known: {', '.join(sections)})")
    library = kit.model_library()
    cards = section_cards(library, section)

    # definitions
    folder = library.parent.resolve()
    loadable = {(folder / name).resolve() for name in LOADABLE}
    includes = [Path(value).resolve() for kind, value in cards if kind == "include"]
    defines = {path: defined_names(path) for path in includes}

    # chosen files
    chosen = {path for path in includes if not defines[path]}
    for model in sorted({name.lower() for name in models}):
        owners = [path for path in includes if model in defines[path]]
        if not owners:
            raise ModelError(f"model {model} is defined by no file of section {section} "
                             f"in {library}")
        if len(owners) > 1:
            raise ModelError(f"model {model} is defined by more than one file of section "
                             f"{section}: {', '.join(str(path) for path in owners)}")
        if owners[0] not in loadable:
            raise ModelError(f"model {model} of section {section} is defined in {owners[0]}, "
                             f"outside the loadable subset ({', '.join(LOADABLE)})")
        chosen.add(owners[0])

    lines = []
    for kind, value in cards:
        if kind == "param":
            lines.append(value)
        elif Path(value).resolve() in chosen:
            lines.append(f'.include "{Path(value).resolve()}"')
    return lines


def cell_model_lines(section: str, cell: str, netlist_path: Path) -> list[str]:
    subcircuit = netlist.read_subcircuit(cell, netlist_path, merge=False)
    return model_lines(section, {device.model for device in subcircuit.devices})
