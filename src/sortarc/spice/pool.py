# ============================================================================
# pool.py  Worker processes running decks with a record cache
# ============================================================================
from __future__ import annotations

import fcntl
import multiprocessing
import multiprocessing.connection
import os
import signal
import subprocess
import sys
import time
from contextlib import closing
from dataclasses import dataclass, field
from pathlib import Path

from sortarc.spice import default_workers
from sortarc.files import FileError, write_atomic
from sortarc.spice.cache import Cache, CacheError, deck_key, job_module
from sortarc.spice.ngspice import INIT_LINES, Session, library_path, version

# A libngspice instance that has run one deck runs the next one markedly
# slower, and the loss grows with every deck, so each deck gets a process of
# its own.
PROGRESS_PERIOD = 5.0
STOP_GRACE      = 5.0


class SimulationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run statistics
# ----------------------------------------------------------------------------
@dataclass
class RunStats:
    jobs: int = 0
    decks: int = 0
    transients: int = 0
    iterations: int = 0
    time_points: int = 0
    counted_transients: int = 0
    cache_hits: int = 0
    points: int = 0
    cpu_seconds: float = 0.0
    parse_seconds: float = 0.0
    transient_seconds: float = 0.0
    wall_seconds: float = 0.0
    failures: list[str] = field(default_factory=list)

    def summary(self) -> str:
        # Bus records hold patterns, not grid points, so they give no rate
        per_point = f"{self.cpu_seconds / self.points:.3f} per point; " if self.points else ""
        # Counters come from the decks that finished, and are divided by their
        # own transients
        per_transient = ""
        if self.counted_transients:
            per_transient = (f" ({self.iterations / self.counted_transients:.0f} Newton "
                             f"iterations and {self.time_points / self.counted_transients:.0f} "
                             f"time points each)")
        return (f"{self.jobs} jobs: {self.decks} decks, {self.transients} transients"
                f"{per_transient}, {self.cache_hits} cache hits, {self.cpu_seconds:.1f} CPU-s "
                f"({per_point}parse {self.parse_seconds:.1f}, transients "
                f"{self.transient_seconds:.1f}), {self.wall_seconds:.1f} s wall, "
                f"{len(self.failures)} failed")


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------
class Progress:
    """Decks done of the total, failures and time left, printed at most once a period."""

    def __init__(self, label: str, total: int, clock=time.monotonic, write=print,
                 period: float = PROGRESS_PERIOD):
        self.label = label
        self.total = total
        self.clock = clock
        self.write = write
        self.period = period
        self.started = clock()
        self.last = self.started
        self.done = 0
        self.failed = 0

    def line(self) -> str:
        text = f"{self.label}: {self.done}/{self.total} decks, {self.failed} failed"
        elapsed = self.clock() - self.started
        if 0 < self.done < self.total:
            left = elapsed / self.done * (self.total - self.done)
            text += f", about {_duration(left)} left"
        return text

    def update(self, failed: bool) -> None:
        self.done += 1
        self.failed += int(failed)
        now = self.clock()
        if now - self.last >= self.period or self.done == self.total:
            self.last = now
            self.write(self.line())


def _duration(seconds: float) -> str:
    if seconds < 90:
        return f"{seconds:.0f} s"
    return f"{seconds / 60:.0f} min"


# ----------------------------------------------------------------------------
# Worker side
# ----------------------------------------------------------------------------
def _claim_run_folder(build_dir: Path):
    """Lowest free run folder under build/run, held by a lock for the process's life."""
    run_root = build_dir / "run"
    run_root.mkdir(parents=True, exist_ok=True)
    number = 1
    while True:
        folder = run_root / f"worker-{number}"
        folder.mkdir(exist_ok=True)
        handle = open(folder / ".lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            number += 1
            continue
        return folder, handle


def _deck_main(connection, build_dir: str, key: str, job) -> None:
    """Run one deck, store its record in the cache and report to the parent."""
    # The parent ends its workers itself, so a Ctrl-C or a hang-up of the
    # terminal is left to it
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGHUP, signal.SIG_IGN)
    os.environ["OMP_NUM_THREADS"] = "1"
    build_dir = Path(build_dir)
    started = time.process_time()
    message = {}
    session = None
    lock = None
    try:
        folder, lock = _claim_run_folder(build_dir)
        os.chdir(folder)
        deck = folder / f"deck-{key[:16]}.sp"
        log = folder / f"deck-{key[:16]}.log"
        log.unlink(missing_ok=True)
        text = job.deck_text()
        write_atomic(deck, text)
        message["deck"] = str(deck)
        connection.send(dict(message))

        session = Session()
        session.load(text.splitlines())
        record = job.run(session)
        counters = session.counters()
        message.update(counters)
        record["run"] = {"cpu_s": time.process_time() - started,
                         "parse_cpu_s": session.parse_seconds,
                         "transient_cpu_s": session.transient_seconds,
                         "transients": session.transients, **counters}
        Cache(build_dir / "cache").store(key, record)
        deck.unlink()
        message["error"] = None
    except Exception as exc:
        message["error"] = _cause(exc)
        if session is not None:
            try:
                write_atomic(log, "\n".join(session.log) + "\n")
                message["log"] = str(log)
            except FileError as failure:
                message["error"] += f"; the log was not kept ({failure})"
    finally:
        if session is not None:
            session.close()
    for name in ("transients", "parse_seconds", "transient_seconds"):
        message[name] = getattr(session, name) if session is not None else 0
    message["cpu"] = time.process_time() - started
    connection.send(message)
    connection.close()
    if lock is not None:
        lock.close()


def _cause(exc: Exception) -> str:
    """One line for a failed deck; a file error names its path and cause alone."""
    if isinstance(exc, (FileError, CacheError)):
        return str(exc)
    if isinstance(exc, OSError) and exc.filename:
        return f"{exc.filename}: {exc.strerror}"
    lines = [line.strip() for line in f"{type(exc).__name__}: {exc}".splitlines()]
    return " ".join(line for line in lines if line)


def _print_version() -> None:
    print(version())


# ----------------------------------------------------------------------------
# Parent side
# ----------------------------------------------------------------------------
_versions: dict[str, str] = {}


def ngspice_version() -> str:
    """Version string of libngspice, read in a child process once per parent process."""
    memo_key = library_path()
    if memo_key not in _versions:
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        command = "from sortarc.spice.pool import _print_version; _print_version()"
        result = subprocess.run([sys.executable, "-c", command], capture_output=True, text=True,
                                env=environment, timeout=120)
        lines = result.stdout.strip().splitlines()
        if result.returncode != 0 or not lines:
            raise SimulationError(f"cannot read the ngspice version:\n{result.stderr}")
        _versions[memo_key] = lines[-1]
    return _versions[memo_key]


@dataclass
class _Running:
    index: int
    process: multiprocessing.Process
    reader: multiprocessing.connection.Connection


def _start(context, build_dir: Path, key: str, job, index: int) -> _Running:
    reader, writer = context.Pipe(duplex=False)
    process = context.Process(target=_deck_main, args=(writer, str(build_dir), key, job),
                              name=f"sortarc-deck-{index}")
    process.start()
    writer.close()
    return _Running(index, process, reader)


def _finish(running: _Running) -> dict:
    """The deck's report: where its deck lies, then its result, unless the process died."""
    message = {}
    try:
        while running.reader.poll():
            message.update(running.reader.recv())
    except (EOFError, OSError):
        pass
    running.process.join()
    running.reader.close()
    if "error" not in message:
        code = running.process.exitcode
        how = f"signal {-code}" if code is not None and code < 0 else f"exit code {code}"
        message.update({"error": f"worker lost ({how})", "transients": 0, "cpu": 0.0,
                        "parse_seconds": 0.0, "transient_seconds": 0.0})
    return message


def _kept(message: dict) -> str:
    """The deck and log files that a failed deck left, as a note for its error."""
    files = [f"{kind} {message[kind]}" for kind in ("deck", "log")
             if kind in message and Path(message[kind]).is_file()]
    return f" ({', '.join(files)})" if files else ""


def _stop(running: list[_Running]) -> None:
    # A process started just before a signal may not be listed yet, so every
    # live child is ended
    for item in running:
        item.reader.close()
    children = multiprocessing.active_children()
    for process in children:
        process.terminate()
    deadline = time.monotonic() + STOP_GRACE
    for process in children:
        process.join(max(0.0, deadline - time.monotonic()))
        if process.is_alive():
            process.kill()
            process.join()


def _simulate(jobs, keys, missing: list[int], count: int, build_dir: Path):
    """Yield (index, message) as the deck processes end."""
    context = multiprocessing.get_context("spawn")
    waiting = list(reversed(missing))
    running: dict[int, _Running] = {}
    try:
        while waiting or running:
            while waiting and len(running) < count:
                index = waiting.pop()
                item = _start(context, build_dir, keys[index], jobs[index], index)
                running[item.process.sentinel] = item

            ready = multiprocessing.connection.wait(list(running))
            for sentinel in ready:
                item = running.pop(sentinel)
                yield item.index, _finish(item)
    finally:
        _stop(list(running.values()))


def run_jobs(jobs, workers: int | None = None, build_dir: Path = Path("build"),
             stats: RunStats | None = None, progress: str | None = None) -> list[dict]:
    """Records for `jobs` in job order, read from the cache or simulated.

    `stats`, when given, is filled in with the counts of this run, also when
    the run is interrupted. With `progress`, a line under that label reports
    the decks done while they run.
    """
    if workers is not None and workers < 1:
        raise ValueError(f"worker count {workers} is not positive")
    clock = time.monotonic()
    stats = stats if stats is not None else RunStats()
    build_dir = Path(build_dir).resolve()
    cache = Cache(build_dir / "cache")
    jobs = list(jobs)
    stats.jobs = len(jobs)
    errors: dict[int, str] = {}
    try:
        # cache lookup
        version = ngspice_version()
        keys = [deck_key(job.deck_text(), job.program(), INIT_LINES, version,
                         module=job_module(job)) for job in jobs]
        records: list[dict | None] = [cache.load(key) for key in keys]
        missing = [index for index, record in enumerate(records) if record is None]
        stats.cache_hits = len(jobs) - len(missing)
        if not missing:
            return records

        # simulation
        count = min(workers or default_workers(), len(missing))
        meter = Progress(progress, len(missing)) if progress else None
        with closing(_simulate(jobs, keys, missing, count, build_dir)) as finished:
            for index, message in finished:
                stats.decks += 1
                stats.transients += message["transients"]
                if "iterations" in message:
                    stats.iterations += message["iterations"]
                    stats.time_points += message["time_points"]
                    stats.counted_transients += message["transients"]
                stats.cpu_seconds += message["cpu"]
                stats.parse_seconds += message["parse_seconds"]
                stats.transient_seconds += message["transient_seconds"]
                error = message["error"]
                if error is None:
                    record = cache.load(keys[index])
                    if record is None:
                        error = f"the worker stored no record under {cache.path(keys[index])}"
                if error is not None:
                    errors[index] = error + _kept(message)
                else:
                    records[index] = record
                    # a session record holds its members' records
                    stats.points += sum(len(entry.get("points", []))
                                        for entry in record.get("records", [record]))
                if meter:
                    meter.update(error is not None)
    finally:
        stats.wall_seconds = time.monotonic() - clock
        stats.failures = [f"{jobs[index].label()}: {errors[index]}" for index in sorted(errors)]

    if errors:
        raise SimulationError(f"{len(errors)} of {len(jobs)} jobs failed:\n"
                              + "\n".join(stats.failures))
    return records
