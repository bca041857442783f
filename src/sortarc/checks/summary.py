# ============================================================================
# summary.py  Shared options and tally for checks
# ============================================================================
from __future__ import annotations

from sortarc import kit


def read_options(arguments: list[str], names) -> tuple[dict, list[str]]:
    """Each option of `names` with its one value (None when not given), and the
    other words; an option given twice or without its value, or an unknown
    option, fails."""
    options = dict.fromkeys(names)
    words = []
    arguments = list(arguments)
    while arguments:
        word = arguments.pop(0)
        if word in options:
            if not arguments or options[word] is not None:
                raise kit.KitError(f"{word} needs exactly one value")
            options[word] = arguments.pop(0)
        elif word.startswith("-"):
            raise kit.KitError(f"unknown option {word}")
        else:
            words.append(word)
    return options, words


def run_checks(tool: str, items: list, check) -> int:
    """Print every mismatch line of `check(item)` and a summary; 1 on any failure."""
    mismatches = failures = 0
    for item in items:
        try:
            lines = check(item)
        except kit.KitError as error:
            print(f"{tool}: {item} cannot be checked: {error}")
            failures += 1
            continue
        for line in lines:
            print(line)
        mismatches += len(lines)

    summary = f"{tool}: {len(items)} cells, {mismatches} mismatches"
    if failures:
        summary += f", {failures} not checked"
    print(summary)
    return 1 if mismatches or failures else 0
