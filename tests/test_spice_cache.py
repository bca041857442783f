# ============================================================================
# test_spice_cache.py  Record cache keys, hits and failures
# ============================================================================
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from sortarc import kit
from sortarc.files import FileError
from sortarc.spice import cache, measure, pool
from sortarc.spice.cache import Cache, CacheError, deck_key
from sortarc.spice.decks import render, spice_number
from sortarc.spice.jobs.arc import ArcJob
from sortarc.spice.ngspice import INIT_LINES
from sortarc.spice.pool import RunStats, SimulationError, run_jobs
from sortarc.thresholds import Thresholds

CASES = Path(__file__).parent / "cases" / "spice"
MODEL_CASES = Path(__file__).parent / "cases" / "models"
NETLIST = Path(__file__).parent / "cases" / "netlists" / "models.spice"
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
LIBERTY = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
PROGRAM = {"kind": "test", "points": [1]}


# ----------------------------------------------------------------------------
# Light job on the RC case
# ----------------------------------------------------------------------------
@dataclass
class RcJob:
    capacitance: float
    broken: bool = False
    crash: bool = False
    kind: str = "rc"
    pause: float = 0.0
    pid_folder: str = ""

    def label(self) -> str:
        return f"rc {self.capacitance:g}{' broken' if self.broken else ''}"

    def deck_text(self) -> str:
        return render("ramp_rc", {
            "start_level": "0",
            "end_level":   "1.8",
            "input_delay": "50p",
            "ramp":        "100p",
            "resistance":  "10k",
            "capacitance": spice_number(self.capacitance),
        }, CASES)

    def program(self) -> dict:
        return {"kind": "rc", "broken": self.broken, "crash": self.crash}

    def run(self, session) -> dict:
        if self.pid_folder:
            Path(self.pid_folder, f"{os.getpid()}.pid").write_text("")
        time.sleep(self.pause)
        if self.crash:
            os._exit(3)

        # A zero TSTOP is refused by ngspice itself
        session.tran(2e-12, 0.0 if self.broken else 2e-9)
        axis = session.vector("time")
        delay = measure.delay(axis, session.vector("v(in)"), session.vector("v(out)"), 1.8,
                              "rise", "rise", LIBERTY)
        return {"kind": "rc", "delay": delay, "process": os.getpid()}


def records_in(folder: Path) -> list[Path]:
    return sorted((folder / "cache").glob("*/*.json"))


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------
def write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_changed_inner_include_changes_key(tmp_path):
    inner = write(tmp_path / "inner.sp", ".param width=1\n")
    write(tmp_path / "outer.sp", ".include inner.sp\n")
    deck = f"* deck\n.include \"{tmp_path / 'outer.sp'}\"\n.end\n"

    before = deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test")
    assert before == deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test")
    write(inner, ".param width=22\n")
    assert deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test") != before


def test_key_covers_program_init_lines_and_version(tmp_path):
    deck = "* deck\nr1 a 0 1k\n.end\n"
    base = deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test")
    assert deck_key(deck, {"kind": "test", "points": [2]}, INIT_LINES, "ngspice-test") != base
    assert deck_key(deck, PROGRAM, INIT_LINES[:-1], "ngspice-test") != base
    assert deck_key(deck, PROGRAM, INIT_LINES, "ngspice-other") != base
    assert deck_key(deck.replace("1k", "2k"), PROGRAM, INIT_LINES, "ngspice-test") != base


def test_lib_section_followed_with_cycle(tmp_path):
    write(tmp_path / "typical.sp", ".param speed=1\n")
    write(tmp_path / "slow.sp", ".param speed=2\n")
    write(tmp_path / "models.lib", "\n".join([
        ".lib tt",
        ".include typical.sp",
        ".lib models.lib shared",
        ".endl tt",
        ".lib ss",
        ".include slow.sp",
        ".endl ss",
        ".lib shared",
        ".lib models.lib tt",
        ".endl shared",
    ]) + "\n")
    deck = f"* deck\n.lib '{tmp_path / 'models.lib'}' tt\n.end\n"

    names = [Path(path).name for path, _ in cache.included_files(deck)]
    assert names == ["models.lib", "typical.sp"]
    before = deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test")
    write(tmp_path / "typical.sp", ".param speed=3\n")
    assert deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test") != before


def test_directive_parsing():
    text = '.lib\t"/models dir/all.lib"\ttt $ corner\n.LIB tt\n.inc typical.sp ; note\n.endl tt\n'
    entries, sections = cache.directives(text)
    assert entries == [(None, "lib", "/models dir/all.lib", "tt"),
                       ("tt", "include", "typical.sp", None)]
    assert sections == {"tt"}
    with pytest.raises(CacheError, match="cannot read"):
        cache.directives(".include\n")
    with pytest.raises(CacheError, match="unterminated"):
        cache.directives('.include "typical.sp\n')


def test_missing_include_or_section_raises(tmp_path):
    with pytest.raises(CacheError, match="missing"):
        cache.included_files(f"* deck\n.include \"{tmp_path / 'none.sp'}\"\n")
    write(tmp_path / "models.lib", ".lib tt\n.endl tt\n")
    with pytest.raises(CacheError, match="no section 'ff'"):
        cache.included_files(f"* deck\n.lib \"{tmp_path / 'models.lib'}\" ff\n")
    with pytest.raises(CacheError, match="relative"):
        cache.included_files("* deck\n.include models.lib\n")


def test_kit_model_section_pulls_in_its_files():
    deck = f"* deck\n.lib \"{kit.model_library()}\" tt\n.end\n"
    names = {Path(path).relative_to(kit.pdk_root()).as_posix()
             for path, _ in cache.included_files(deck)}
    assert "libs.tech/combined/continuous/models_fet.spice" in names
    assert "libs.tech/combined/continuous/parameters_fet_tt.spice" in names
    assert "libs.tech/combined/continuous/parameters_fet_ss.spice" not in names


def included_paths(deck: str) -> set[str]:
    return {str(Path(line.split('"')[1]).resolve())
            for line in deck.splitlines() if line.startswith(".include")}


def nmos_arc(cell: str, netlist: Path) -> ArcJob:
    return ArcJob(cell, kit.corner("tt_100C_1v80"), netlist, INV_PORTS, "A", "Y", ["Y"], {},
                  [0.1], [0.01], LIBERTY)


def test_subset_deck_hashes_every_file_it_names():
    deck = nmos_arc(kit.full_name("inv_1"), kit.cell_spice()).deck_text()
    named = included_paths(deck)
    assert len(named) == 6
    assert {path for path, _ in cache.included_files(deck)} == named


def test_subset_deck_key_follows_the_kept_model_files(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(MODEL_CASES, folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    job = nmos_arc("sky130_fd_sc_hd__case_nmos", NETLIST)
    deck = job.deck_text()
    assert {Path(path).name for path in included_paths(deck)} == {
        "parameters_fet_tt.spice", "models_fet.spice", "models.spice"}

    def key() -> str:
        assert job.deck_text() == deck
        return deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test")

    # kept files change the key, a file left out does not
    before = key()
    write(folder / "continuous" / "parameters_fet_tt.spice", ".param case_nfet_vth0=0.5\n")
    changed = key()
    assert changed != before
    models_fet = folder / "continuous" / "models_fet.spice"
    write(models_fet, models_fet.read_text().replace("level=1", "level=1 kp=2e-4"))
    assert key() not in (before, changed)
    after = key()
    diodes = folder / "continuous" / "models_diodes.spice"
    write(diodes, diodes.read_text() + "* edited\n")
    assert key() == after


# ----------------------------------------------------------------------------
# Store
# ----------------------------------------------------------------------------
def test_garbled_record_is_an_error(tmp_path):
    store = Cache(tmp_path)
    key = "ab" * 32
    assert store.load(key) is None
    store.store(key, {"kind": "rc", "delay": 1.0})
    assert store.load(key) == {"kind": "rc", "delay": 1.0}

    store.path(key).write_text('{"key": "ab')
    with pytest.raises(CacheError, match="does not parse"):
        store.load(key)
    store.path(key).write_text(json.dumps({"key": "cd" * 32, "record": {"kind": "rc"}}))
    with pytest.raises(CacheError, match="not a record"):
        store.load(key)


# ----------------------------------------------------------------------------
# run_jobs with the cache
# ----------------------------------------------------------------------------
def test_unchanged_deck_hits_and_starts_no_session(tmp_path, monkeypatch):
    jobs = [RcJob(10e-15)]
    first = RunStats()
    records = run_jobs(jobs, workers=1, build_dir=tmp_path, stats=first)
    assert (first.decks, first.cache_hits, first.transients) == (1, 0, 1)
    assert records[0]["delay"] > 0

    # parse and transient CPU kept apart, in the record and the run's totals
    run = records[0]["run"]
    assert run["transients"] == 1 and run["parse_cpu_s"] > 0 and run["transient_cpu_s"] > 0
    assert run["parse_cpu_s"] + run["transient_cpu_s"] <= run["cpu_s"]
    assert first.parse_seconds == run["parse_cpu_s"]
    assert first.transient_seconds == run["transient_cpu_s"]

    # Newton iterations and time points of the deck, in the record and the totals
    assert run["iterations"] > run["time_points"] > run["rejected_points"] >= 0
    assert (first.iterations, first.time_points) == (run["iterations"], run["time_points"])
    assert first.counted_transients == 1
    assert f"({run['iterations']} Newton iterations and {run['time_points']} time points " \
           f"each)" in first.summary()
    assert len(records_in(tmp_path)) == 1
    assert (tmp_path / "run" / "worker-1").is_dir()

    def no_pool(*args):
        raise AssertionError("a cache hit started a worker")

    monkeypatch.setattr(pool, "_start", no_pool)
    second = RunStats()
    assert run_jobs(jobs, workers=1, build_dir=tmp_path, stats=second) == records
    assert (second.decks, second.cache_hits, second.transients) == (0, 1, 0)


def test_failed_job_stores_no_record(tmp_path):
    jobs = [RcJob(10e-15), RcJob(20e-15, broken=True)]
    stats = RunStats()
    expected = r"(?s)rc 2e-14 broken: SpiceError.*TSTOP is invalid"
    with pytest.raises(SimulationError, match=expected) as failure:
        run_jobs(jobs, workers=2, build_dir=tmp_path, stats=stats)
    assert "rc 1e-14:" not in str(failure.value)
    assert stats.decks == 2 and len(stats.failures) == 1
    assert len(records_in(tmp_path)) == 1

    # only the good deck's counters are read
    assert stats.counted_transients == 1

    # only the good job is read back
    again = RunStats()
    with pytest.raises(SimulationError):
        run_jobs(jobs, workers=1, build_dir=tmp_path, stats=again)
    assert (again.cache_hits, again.decks) == (1, 1)


def test_dead_worker_fails_only_its_job(tmp_path):
    jobs = [RcJob(10e-15), RcJob(20e-15, crash=True), RcJob(30e-15)]
    stats = RunStats()
    with pytest.raises(SimulationError, match="rc 2e-14: worker lost") as failure:
        run_jobs(jobs, workers=1, build_dir=tmp_path, stats=stats)
    assert "1 of 3 jobs failed" in str(failure.value)
    assert len(records_in(tmp_path)) == 2

    # the lost deck stays in its run folder and is named
    deck = next((tmp_path / "run" / "worker-1").glob("deck-*.sp"))
    assert f"worker lost (exit code 3) (deck {deck})" in str(failure.value)


def test_every_deck_gets_a_process_of_its_own(tmp_path):
    records = run_jobs([RcJob(value * 1e-15) for value in range(1, 6)], workers=1,
                       build_dir=tmp_path)
    processes = [record["process"] for record in records]
    assert len(set(processes)) == 5 and os.getpid() not in processes
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["worker-1"]


def test_garbled_record_fails_the_run(tmp_path):
    jobs = [RcJob(10e-15)]
    run_jobs(jobs, workers=1, build_dir=tmp_path)
    records_in(tmp_path)[0].write_text("not json")
    with pytest.raises(CacheError):
        run_jobs(jobs, workers=1, build_dir=tmp_path)


def test_worker_count_must_be_positive(tmp_path):
    with pytest.raises(ValueError, match="worker count 0 is not positive"):
        run_jobs([RcJob(10e-15)], workers=0, build_dir=tmp_path)

    # refused also when every deck is a cache hit
    run_jobs([RcJob(10e-15)], workers=1, build_dir=tmp_path)
    with pytest.raises(ValueError, match="worker count 0 is not positive"):
        run_jobs([RcJob(10e-15)], workers=0, build_dir=tmp_path)


FULL_DISK_RUN = """
import resource
import signal
import sys
sys.path.insert(0, {tests!r})
from sortarc.spice.pool import run_jobs
from test_spice_cache import RcJob

# a file size limit stands in for a full disk
signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
resource.setrlimit(resource.RLIMIT_FSIZE, ({limit}, {limit}))
run_jobs([RcJob(10e-15), RcJob(20e-15)], workers=2, build_dir={build!r})
"""


# The deck takes 343 bytes and the record 423
@pytest.mark.parametrize("limit, failing", [(100, "run"), (400, "cache")])
def test_a_failing_write_gives_one_line_with_its_path(tmp_path, limit, failing):
    script = FULL_DISK_RUN.format(tests=str(Path(__file__).parent), build=str(tmp_path),
                                  limit=limit)
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 1
    message = run.stderr.split("SimulationError: ")[-1].strip().splitlines()
    assert message[0] == "2 of 2 jobs failed:"
    assert len(message) == 3
    for line in message[1:]:
        assert f"cannot write {tmp_path / failing}/" in line and "File too large" in line
        assert "worker lost" not in line
    assert run.stderr.count("Traceback") == 1

    # nothing that looks complete is left behind
    assert records_in(tmp_path) == []
    assert not [path for path in tmp_path.rglob("*")
                if path.is_file() and path.name != ".lock" and path.stat().st_size == 0]
    decks = list((tmp_path / "run").rglob("deck-*.sp"))
    assert all(path.read_text().endswith(".end\n") for path in decks)
    assert len(decks) == (0 if failing == "run" else 2)


def test_a_full_disk_is_named_with_its_path():
    full = OSError(28, "No space left on device", "/build/cache/ab/abcd.json")
    assert pool._cause(full) == "/build/cache/ab/abcd.json: No space left on device"
    missing = FileNotFoundError(2, "No such file or directory", "/kit/cell.spice")
    assert pool._cause(missing) == "/kit/cell.spice: No such file or directory"
    assert pool._cause(FileError("cannot write /build/x: No space left on device")) == \
        "cannot write /build/x: No space left on device"
    assert pool._cause(RuntimeError("first:\n  second\n")) == "RuntimeError: first: second"


def test_failed_deck_keeps_its_deck_and_log(tmp_path):
    with pytest.raises(SimulationError) as failure:
        run_jobs([RcJob(20e-15, broken=True)], workers=1, build_dir=tmp_path)
    deck = next((tmp_path / "run" / "worker-1").glob("deck-*.sp"))
    log = deck.with_suffix(".log")
    assert f"deck {deck}, log {log}" in str(failure.value)
    assert deck.read_text().startswith("* sortarc")
    assert "TSTOP is invalid" in log.read_text()


def test_finished_deck_leaves_no_deck_behind(tmp_path):
    run_jobs([RcJob(10e-15)], workers=1, build_dir=tmp_path)
    assert not list((tmp_path / "run").glob("*/deck-*"))


# ----------------------------------------------------------------------------
# Record integrity and source keys
# ----------------------------------------------------------------------------
def test_edited_record_is_refused(tmp_path):
    store = Cache(tmp_path)
    key = "ef" * 32
    path = store.store(key, {"kind": "pin_cap", "rise_capacitance": 0.00714})
    path.write_text(path.read_text().replace("0.00714", "0.714"))
    with pytest.raises(CacheError, match=f"{path} does not match its SHA-256.*delete {path}"):
        store.load(key)

    # an unsealed record of the earlier layout is refused too
    path.write_text(json.dumps({"key": key, "record": {"kind": "pin_cap"}}))
    with pytest.raises(CacheError, match="not a sealed record"):
        store.load(key)


def test_changed_session_module_misses_the_cache(tmp_path):
    package = tmp_path / "spice"
    package.mkdir()
    for source in cache.PACKAGE_DIR.glob("*.py"):
        (package / source.name).write_bytes(source.read_bytes())
    deck = "* deck\nr1 a 0 1k\n.end\n"
    module = Path(__file__)

    before = deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test", module=module, package=package)
    assert before == deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test", module=module,
                              package=package)
    session = package / "ngspice.py"
    session.write_text(session.read_text() + "\n# alter\n")
    assert deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test", module=module,
                    package=package) != before

    # the job's own module counts as well
    other = tmp_path / "job.py"
    other.write_text("# a job\n")
    changed = deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test", module=other, package=package)
    other.write_text("# a job, changed\n")
    assert deck_key(deck, PROGRAM, INIT_LINES, "ngspice-test", module=other,
                    package=package) != changed


def test_job_module_must_have_a_source():
    class Floating:
        pass

    Floating.__module__ = "no_such_module"
    with pytest.raises(CacheError, match="no module source"):
        cache.job_module(Floating())


# ----------------------------------------------------------------------------
# Interrupted runs
# ----------------------------------------------------------------------------
INTERRUPTED_RUN = """
import pathlib
import sys
sys.path.insert(0, {tests!r})
from sortarc import characterise, cli, header, switch
from test_spice_cache import RcJob

quick = [RcJob(value * 1e-15) for value in (1, 2)]
slow = [RcJob(value * 1e-15, pause=120, pid_folder={pids!r}) for value in (3, 4, 5, 6)]
characterise.cell_jobs = lambda *args: quick + slow
switch.read_analysis = lambda path: {{}}
analysis = pathlib.Path({build!r}, "analysis", "sky130_fd_sc_hd__inv_1.json")
analysis.parent.mkdir(parents=True)
analysis.write_text("{{}}")
sys.exit(cli.main(["--build", {build!r}, "characterise", "-j", "2", "inv_1"]))
"""


@pytest.mark.parametrize("number, group", [(signal.SIGTERM, False), (signal.SIGINT, False),
                                           (signal.SIGHUP, False), (signal.SIGINT, True)])
def test_killed_run_ends_its_workers_and_resumes(tmp_path, number, group):
    build, pids = tmp_path / "build", tmp_path / "pids"
    pids.mkdir()
    script = INTERRUPTED_RUN.format(tests=str(Path(__file__).parent), pids=str(pids),
                                    build=str(build))
    run = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, start_new_session=group)

    # both slow decks running, the quick ones stored
    deadline = time.monotonic() + 120
    while len(list(pids.iterdir())) < 2 or len(records_in(build)) < 2:
        assert run.poll() is None and time.monotonic() < deadline
        time.sleep(0.2)
    if group:
        os.killpg(run.pid, number)
    else:
        run.send_signal(number)
    stdout, stderr = run.communicate(timeout=30)

    name = signal.Signals(number).name
    assert run.returncode == 128 + number
    assert "Traceback" not in stderr
    assert stderr.strip().splitlines() == [
        f"sortarc characterise: stopped by {name}; finished decks "
        f"stay in the cache and a rerun resumes from them"]
    summary = stdout.strip().splitlines()[-1]
    assert summary.endswith(f": stopped by {name} after 2 decks run and 0 found in the "
                            f"cache, of 6 jobs"), stdout
    for pid in (int(path.stem) for path in pids.iterdir()):
        assert not Path(f"/proc/{pid}").exists(), f"worker {pid} outlived its run"

    # the rerun finds the finished decks
    stats = RunStats()
    jobs = [RcJob(value * 1e-15) for value in range(1, 7)]
    run_jobs(jobs, workers=2, build_dir=build, stats=stats)
    assert (stats.cache_hits, stats.decks) == (2, 4)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------
def test_progress_prints_at_most_once_a_period():
    now = [0.0]
    lines = []
    meter = pool.Progress("run", 4, clock=lambda: now[0], write=lines.append, period=5.0)
    now[0] = 4.9
    meter.update(failed=False)
    assert lines == []
    now[0] = 5.0
    meter.update(failed=True)
    assert lines == ["run: 2/4 decks, 1 failed, about 5 s left"]
    now[0] = 6.0
    meter.update(failed=False)
    assert len(lines) == 1
    now[0] = 600.0
    meter.update(failed=False)
    assert lines[-1] == "run: 4/4 decks, 1 failed"


# ----------------------------------------------------------------------------
# Run statistics
# ----------------------------------------------------------------------------
def test_summary_divides_counters_by_the_transients_that_were_counted():
    stats = RunStats(jobs=2, decks=2, transients=10, iterations=800, time_points=240,
                     counted_transients=8)
    assert "(100 Newton iterations and 30 time points each)" in stats.summary()
    assert "Newton" not in RunStats(jobs=1, decks=1, transients=3).summary()
