# ============================================================================
# histogram.py  Table error against the kit, as histograms
# ============================================================================
from __future__ import annotations

import csv
import statistics
from pathlib import Path

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# Signed error bins in percent; the outer two are open
BIN_EDGES = (-50, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 50)
BAR = 50


class HistogramError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_entries(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"reference table missing: {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise HistogramError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
        entries = []
        for number, row in enumerate(reader, start=2):
            try:
                own = float(row["own_ps"])
                kit = float(row["kit_ps"])
            except (TypeError, ValueError):
                raise HistogramError(f"{path}:{number}: unreadable row {row}") from None
            if kit <= 0:
                raise HistogramError(f"{path}:{number}: kit value {kit} ps is not positive")
            entries.append({"cell": row["cell"], "arc": row["arc"], "table": row["table"],
                            "timing_type": row["timing_type"],
                            "conditional": "@" in row["arc"],
                            "error_pct": 100.0 * (own - kit) / kit})
    if not entries:
        raise HistogramError(f"{path}: no entry")
    return entries


# ----------------------------------------------------------------------------
# Binning
# ----------------------------------------------------------------------------
def bin_counts(errors: list[float]) -> list[int]:
    """Counts below the first edge, in each interval [low, high), and from the last edge up."""
    counts = [0] * (len(BIN_EDGES) + 1)
    for error in errors:
        slot = 0
        while slot < len(BIN_EDGES) and error >= BIN_EDGES[slot]:
            slot += 1
        counts[slot] += 1
    return counts


def bin_labels() -> list[str]:
    labels = [f"below {BIN_EDGES[0]}%"]
    labels += [f"{low} to {high}%" for low, high in zip(BIN_EDGES, BIN_EDGES[1:])]
    labels.append(f"{BIN_EDGES[-1]}% and above")
    return labels


def median_abs(errors: list[float]) -> float:
    if not errors:
        raise HistogramError("no entry to take a median of")
    return statistics.median(abs(error) for error in errors)


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------
def _table(sets: dict[str, list[float]]) -> list[str]:
    names = list(sets)
    counts = {name: bin_counts(errors) for name, errors in sets.items()}
    lines = ["| Error | " + " | ".join(names) + " | Share of all |",
             "|---|" + "---|" * len(names) + "---|"]
    total = len(sets[names[0]])
    for slot, label in enumerate(bin_labels()):
        share = counts[names[0]][slot] / total
        bar = "#" * round(share * BAR)
        lines.append(f"| {label} | " + " | ".join(str(counts[name][slot]) for name in names)
                     + f" | {bar} |")
    return lines


def report(path: Path, corner: str, run: str) -> str:
    entries = read_entries(path)
    plain = [entry["error_pct"] for entry in entries]
    default = [entry["error_pct"] for entry in entries if not entry["conditional"]]
    if not default:
        raise HistogramError(f"{path}: no default arc")

    lines = [f"# Table error against the kit at {corner}", "",
             f"Made by `sortarc histogram` from the reference table of `{run}`. The error of "
             "each delay and slew entry is (sortarc - kit) / kit. The `when` tables are scored "
             "against the kit's unconditioned tables, so faster states add error there.", "",
             "The medians of the absolute error are listed below.", "",
             "| Tables | Entries | Median (%) |", "|---|---|---|",
             f"| all | {len(plain)} | {median_abs(plain):.2f} |",
             f"| default arcs only | {len(default)} | {median_abs(default):.2f} |", "",
             "The histogram below counts entries per bin of signed error.", ""]
    lines += _table({"all": plain, "default arcs only": default})
    lines.append("")

    # per cell
    lines += ["The medians per cell are listed below.", "",
              "| Cell | Entries | Median all (%) | Median default (%) |", "|---|---|---|---|"]
    for cell in sorted({entry["cell"] for entry in entries}):
        mine = [entry for entry in entries if entry["cell"] == cell]
        mine_default = [entry["error_pct"] for entry in mine if not entry["conditional"]]
        lines.append(f"| {cell} | {len(mine)} | "
                     f"{median_abs([entry['error_pct'] for entry in mine]):.2f} | "
                     f"{median_abs(mine_default):.2f} |")
    lines.append("")

    # per timing type
    lines += ["The medians per timing type are listed below.", "",
              "| Timing type | Entries | Median all (%) |", "|---|---|---|"]
    for timing_type in sorted({entry["timing_type"] for entry in entries}):
        mine = [entry["error_pct"] for entry in entries if entry["timing_type"] == timing_type]
        lines.append(f"| {timing_type} | {len(mine)} | {median_abs(mine):.2f} |")
    return "\n".join(lines) + "\n"
