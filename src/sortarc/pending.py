# ============================================================================
# pending.py  Open-item list reader and listed misses
# ============================================================================
from __future__ import annotations

from pathlib import Path

from sortarc import kit

PENDING = Path("signoff/pending")


class PendingError(kit.KitError):
    pass


def listed_misses(path, check: str, kind: str = "check") -> dict[str, str]:
    """Items of the `miss:KIND:CHECK:ITEM` rows of the open-item list, with their
    reasons; with no CHECK, the items of the `miss:KIND:ITEM` rows."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"open-item list missing: {path}")
    try:
        text = kit.read_text(path, "open-item list")
    except OSError as error:
        raise PendingError(f"open-item list {path} cannot be read: {error.strerror}") from None
    except kit.KitError as error:
        raise PendingError(str(error)) from None

    prefix = f"miss:{kind}:{check}:" if check else f"miss:{kind}:"
    items = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or line.startswith("#") or not words[0].startswith(prefix):
            continue
        item = words[0][len(prefix):]
        if not item or len(words) < 2 or not words[1].strip():
            raise PendingError(f"{path}:{number}: a miss row needs an item and a reason")
        if item in items:
            raise PendingError(f"{path}:{number}: {item} is listed twice")
        items[item] = words[1].strip()
    return items


def sort_misses(misses, listed) -> tuple[list, list, list]:
    """Misses that are listed, misses that are not, and listed items that do not miss.

    A listed miss does not fail a run; the other two do, because a row
    whose item no longer misses must go.
    """
    misses, listed = set(misses), set(listed)
    return sorted(misses & listed), sorted(misses - listed), sorted(listed - misses)
