# ============================================================================
# ngspice.py  Shared-library ngspice sessions through ctypes
# ============================================================================
from __future__ import annotations

import ctypes
import ctypes.util
import os
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"

# ngspice takes its OpenMP thread count from its own num_threads variable,
# so OMP_NUM_THREADS alone still left two threads busy per session
INIT_LINES = (
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set noinit",
    "set num_threads=1",
)

ERROR_MARKERS = (
    "error",
    "fatal",
    "timestep too small",
    "singular matrix",
    "could not find",
    "no such vector",
    "unknown subckt",
    "unknown model",
    "can't find",
    "aborted",
)


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# C interface
# ----------------------------------------------------------------------------
class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name",     ctypes.c_char_p),
        ("v_type",     ctypes.c_int),
        ("v_flags",    ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length",   ctypes.c_int),
    ]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                  ctypes.c_int, ctypes.c_void_p)
SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                            ctypes.c_void_p)
SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path() -> str:
    override = os.environ.get("SORTARC_LIBNGSPICE")
    if override:
        if not Path(override).is_file():
            raise SpiceError(f"SORTARC_LIBNGSPICE names a missing file: {override}")
        return override
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    if Path(DEFAULT_LIBRARY).is_file():
        return DEFAULT_LIBRARY
    raise SpiceError("libngspice not found (set SORTARC_LIBNGSPICE)")


class _Library:
    """The one libngspice instance of this process."""

    def __init__(self, path: str):
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        try:
            self.dll = ctypes.CDLL(path)
        except OSError as exc:
            raise SpiceError(f"cannot load libngspice from {path}: {exc}") from None
        self.lines: list[str] = []
        self.exited: str | None = None
        self.lock = threading.Lock()

        dll = self.dll
        dll.ngSpice_Init.argtypes = [SendChar, SendStat, ControlledExit, SendData,
                                     SendInitData, BGThreadRunning, ctypes.c_void_p]
        dll.ngSpice_Init.restype = ctypes.c_int
        dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        dll.ngSpice_Command.restype = ctypes.c_int
        dll.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        dll.ngSpice_Circ.restype = ctypes.c_int
        dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        dll.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        dll.ngSpice_CurPlot.argtypes = []
        dll.ngSpice_CurPlot.restype = ctypes.c_char_p

        # Callbacks must outlive the library, so they are kept on the object
        self.callbacks = (
            SendChar(self._on_print),
            SendStat(self._on_status),
            ControlledExit(self._on_exit),
            SendData(self._on_data),
            SendInitData(self._on_init_data),
            BGThreadRunning(self._on_background),
        )

        # A .spiceinit in the working folder or HOME would change the
        # simulation behind the cache key. ngSpice_nospiceinit crashes in
        # ngspice 45, so the library is started from an empty folder instead.
        folder = os.getcwd()
        home = os.environ.get("HOME")
        with tempfile.TemporaryDirectory(prefix="sortarc-ngspice-") as empty:
            os.chdir(empty)
            os.environ["HOME"] = empty
            try:
                status = dll.ngSpice_Init(*self.callbacks, None)
            finally:
                os.chdir(folder)
                if home is None:
                    os.environ.pop("HOME", None)
                else:
                    os.environ["HOME"] = home
        if status != 0:
            raise SpiceError("ngSpice_Init failed:\n" + "\n".join(self.lines))
        self.lines.clear()

    # ----- callbacks
    def _on_print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace") if text else "")
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_requested, ident, user):
        self.exited = f"ngspice exited with status {status}"
        return 0

    def _on_data(self, values, count, ident, user):
        return 0

    def _on_init_data(self, info, ident, user):
        return 0

    def _on_background(self, running, ident, user):
        return 0


_library: _Library | None = None


def library() -> _Library:
    global _library
    if _library is None:
        _library = _Library(library_path())
    return _library


# ----------------------------------------------------------------------------
# Error detection
# ----------------------------------------------------------------------------
def error_lines(lines: list[str]) -> list[str]:
    found = []
    for line in lines:
        lower = line.lower()
        if lower.startswith("stderr") and any(marker in lower for marker in ERROR_MARKERS):
            found.append(line)
    return found


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
class Session:
    """One deck loaded into libngspice, with every command's output checked.

    `parse_seconds` and `transient_seconds` are the process CPU spent in
    ngSpice_Circ and in `tran` commands.
    """

    def __init__(self):
        self.lib = library()
        self.loaded = False
        self.transients = 0
        self.parse_seconds = 0.0
        self.transient_seconds = 0.0
        self.log: list[str] = []

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, kind, value, traceback) -> None:
        self.close()

    # ----- commands
    def command(self, text: str, check: bool = True) -> list[str]:
        lib = self.lib
        if lib.exited:
            raise SpiceError(f"{lib.exited}; the library cannot run '{text}'")
        with lib.lock:
            start = len(lib.lines)
            status = lib.dll.ngSpice_Command(text.encode())
            output = lib.lines[start:]
            del lib.lines[start:]
        self.log.append(f"> {text}")
        self.log.extend(output)
        if check:
            problems = error_lines(output)
            if status != 0 or problems or lib.exited:
                reason = lib.exited or f"status {status}"
                raise SpiceError(f"ngspice command '{text}' failed ({reason}):\n"
                                 + "\n".join(output))
        return output

    def init(self) -> None:
        for line in INIT_LINES:
            self.command(line)

    def load(self, lines: list[str]) -> None:
        if self.loaded:
            raise SpiceError("session already holds a deck")
        if not lines or lines[-1].strip().lower() != ".end":
            raise SpiceError("deck must end with .end")
        self.init()

        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        lib = self.lib
        with lib.lock:
            start = len(lib.lines)
            started = time.process_time()
            status = lib.dll.ngSpice_Circ(array)
            self.parse_seconds += time.process_time() - started
            output = lib.lines[start:]
            del lib.lines[start:]
        self.log.extend(output)
        self.loaded = True

        problems = error_lines(output)
        if status != 0 or problems or lib.exited:
            self.close()
            reason = lib.exited or f"status {status}"
            raise SpiceError(f"deck '{lines[0]}' did not load ({reason}):\n" + "\n".join(output))

    def close(self) -> None:
        if self.loaded and not self.lib.exited:
            self.command("destroy all", check=False)
            self.command("remcirc", check=False)
        self.loaded = False

    # ----- analyses
    def tran(self, step: float, stop: float, max_step: float | None = None) -> bool:
        """Run `tran` from the operating point; False when a breakpoint paused it."""
        text = f"tran {step:.6g} {stop:.6g}"
        if max_step is not None:
            text += f" 0 {max_step:.6g}"
        self.command("destroy all", check=False)
        finished = self._analysis(text)
        self.transients += 1
        if "tran" not in (self.current_plot() or ""):
            raise SpiceError(f"'{text}' produced no transient plot:\n" + "\n".join(self.log[-20:]))
        return finished

    def resume(self) -> bool:
        """Continue a paused transient; False when a breakpoint paused it again."""
        return self._analysis("resume")

    def _analysis(self, text: str) -> bool:
        started = time.process_time()
        try:
            output = self.command(text)
        finally:
            self.transient_seconds += time.process_time() - started
        return not any(line.startswith("stderr") and "simulation interrupted" in line
                       for line in output)

    def stop_when(self, condition: str) -> None:
        """A breakpoint that pauses the transient once `condition` holds."""
        self.command(f"stop when {condition}")

    def clear_stops(self) -> None:
        self.command("delete all")

    def counters(self) -> dict[str, int]:
        """Newton iterations and time points of every analysis run on this deck."""
        found = {}
        for name, key in (("iterations", "totiter"), ("time_points", "tranpoints"),
                          ("rejected_points", "rejected")):
            lines = self.command(f"rusage {key}")
            values = [line.rsplit("=", 1)[-1].strip() for line in lines if "=" in line]
            if len(values) != 1 or not values[0].isdigit():
                raise SpiceError(f"'rusage {key}' printed no count:\n" + "\n".join(lines))
            found[name] = int(values[0])
        return found

    def alter(self, target: str, value: str) -> None:
        self.command(f"alter {target} = {value}")

    # ----- results
    def current_plot(self) -> str:
        name = self.lib.dll.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector(self, name: str) -> np.ndarray:
        info = self.lib.dll.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector '{name}' in plot {self.current_plot()}")
        data = info.contents
        if not data.v_realdata:
            raise SpiceError(f"vector '{name}' has no real data")
        if data.v_length < 2:
            raise SpiceError(f"vector '{name}' has {data.v_length} samples")
        return np.ctypeslib.as_array(data.v_realdata, shape=(data.v_length,)).copy()


# ----------------------------------------------------------------------------
# Version
# ----------------------------------------------------------------------------
def version() -> str:
    session = Session()
    found = []
    for line in session.command("version"):
        text = line.split(None, 1)[-1] if line.startswith(("stdout", "stderr")) else line
        text = text.strip("* ").strip()
        if text.startswith("ngspice-") or text.startswith("Creation Date"):
            found.append(text)
    if not found or not found[0].startswith("ngspice-"):
        raise SpiceError("ngspice 'version' printed no version line:\n" + "\n".join(session.log))
    return ", ".join(found)
