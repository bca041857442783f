# ============================================================================
# batch_ngspice.py  Point decks run by batch ngspice in the tests
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

from sortarc.spice import ngspice

MEAS_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def batch_measure(text: str, folder: Path, names=("delay", "transition")) -> dict[str, float]:
    """Run a deck in batch ngspice with the session's init lines; its .meas results."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(ngspice.INIT_LINES) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = MEAS_LINE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    assert set(found) == set(names), run.stdout
    return found
