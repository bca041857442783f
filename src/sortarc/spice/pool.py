# ============================================================================
# pool.py  Worker processes running decks with a record cache
# ============================================================================
from __future__ import annotations

import fcntl
import multiprocessing
import os
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, Future, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from sortarc.spice.cache import Cache, deck_key
from sortarc.spice.ngspice import INIT_LINES, Session, library_path, version

# A libngspice instance that has run one deck runs the next one markedly
# slower, and the loss grows with every deck, so each deck gets a fresh worker.
DECKS_PER_WORKER = 1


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
    cache_hits: int = 0
    points: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    failures: list[str] = field(default_factory=list)

    def summary(self) -> str:
        per_point = self.cpu_seconds / self.points if self.points else 0.0
        return (f"{self.jobs} jobs: {self.decks} decks, {self.transients} transients, "
                f"{self.cache_hits} cache hits, {self.cpu_seconds:.1f} CPU-s "
                f"({per_point:.3f} per point), {self.wall_seconds:.1f} s wall, "
                f"{len(self.failures)} failed")


# ----------------------------------------------------------------------------
# Worker side
# ----------------------------------------------------------------------------
_run_lock = None


def _worker_start(build_dir: str) -> None:
    global _run_lock
    os.environ["OMP_NUM_THREADS"] = "1"

    # Replacement workers take the lowest free folder; the lock drops when a worker exits
    run_root = Path(build_dir) / "run"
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
        _run_lock = handle
        os.chdir(folder)
        return


def _run_job(item) -> tuple:
    index, job = item
    started = time.process_time()
    session = None
    record = error = None
    try:
        session = Session()
        session.load(job.deck_text().splitlines())
        record = job.run(session)
    except Exception as exc:
        error = f"{type(exc).__name__}: {exc}"
    finally:
        if session is not None:
            session.close()
    transients = session.transients if session is not None else 0
    usable = session is None or not session.lib.exited
    return index, record, error, transients, time.process_time() - started, usable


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


def default_workers() -> int:
    """Three quarters of the cores this process may use, rounded up."""
    cores = len(os.sched_getaffinity(0))
    return max(1, cores - cores // 4)


def _open_pool(build_dir: Path) -> ProcessPoolExecutor:
    return ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("spawn"),
                               initializer=_worker_start, initargs=(str(build_dir),))


class _Worker:
    """One worker process, retired after DECKS_PER_WORKER decks or a crash.

    Each worker is a single-process executor. max_tasks_per_child hangs the
    executor in Python 3.11 and multiprocessing.Pool hangs when a worker dies
    inside libngspice, so replacement is done here.
    """

    def __init__(self, build_dir: Path):
        self.build_dir = build_dir
        self.executor: ProcessPoolExecutor | None = None
        self.decks = 0

    def submit(self, function, argument) -> Future:
        if self.executor is None or self.decks >= DECKS_PER_WORKER:
            self.retire()
            self.executor = _open_pool(self.build_dir)
        self.decks += 1
        return self.executor.submit(function, argument)

    def retire(self) -> None:
        if self.executor is not None:
            self.executor.shutdown(wait=True, cancel_futures=True)
        self.executor = None
        self.decks = 0


def _simulate(jobs, missing: list[int], count: int, build_dir: Path):
    """Yield (index, record, error, transients, cpu) as the workers finish."""
    waiting = list(reversed(missing))
    idle = [_Worker(build_dir) for _ in range(count)]
    running: dict[Future, tuple[int, _Worker]] = {}
    try:
        while waiting or running:
            while waiting and idle:
                worker = idle.pop()
                index = waiting.pop()
                running[worker.submit(_run_job, (index, jobs[index]))] = (index, worker)

            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                index, worker = running.pop(future)
                try:
                    *result, usable = future.result()
                except Exception as exc:
                    result = [index, None, f"worker lost: {type(exc).__name__}: {exc}", 0, 0.0]
                    usable = False

                # A library that called its exit callback cannot load another deck
                if not usable:
                    worker.retire()
                idle.append(worker)
                yield tuple(result)
    finally:
        for worker in idle + [worker for _, worker in running.values()]:
            worker.retire()


def run_jobs(jobs, workers: int | None = None, build_dir: Path = Path("build"),
             stats: RunStats | None = None) -> list[dict]:
    """Records for `jobs` in job order, read from the cache or simulated.

    `stats`, when given, is filled in with the counts of this run.
    """
    clock = time.monotonic()
    stats = stats if stats is not None else RunStats()
    build_dir = Path(build_dir).resolve()
    cache = Cache(build_dir / "cache")
    jobs = list(jobs)
    stats.jobs = len(jobs)

    # cache lookup
    version = ngspice_version()
    keys = [deck_key(job.deck_text(), job.program(), INIT_LINES, version) for job in jobs]
    records: list[dict | None] = [cache.load(key) for key in keys]
    missing = [index for index, record in enumerate(records) if record is None]
    stats.cache_hits = len(jobs) - len(missing)

    # simulation
    errors: dict[int, str] = {}
    if missing:
        if workers is not None and workers < 1:
            raise SimulationError(f"worker count {workers} is not positive")
        count = min(workers or default_workers(), len(missing))
        for index, record, error, transients, cpu in _simulate(jobs, missing, count, build_dir):
            stats.decks += 1
            stats.transients += transients
            stats.cpu_seconds += cpu
            if error is not None:
                errors[index] = error
                continue
            cache.store(keys[index], record)
            records[index] = record
            stats.points += len(record.get("points", []))

    stats.wall_seconds = time.monotonic() - clock
    stats.failures = [f"{jobs[index].label()}: {errors[index]}" for index in sorted(errors)]
    if errors:
        raise SimulationError(f"{len(errors)} of {len(jobs)} jobs failed:\n"
                              + "\n".join(stats.failures))
    return records
