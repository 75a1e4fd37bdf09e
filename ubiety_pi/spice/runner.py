"""The ngspice runner: one job is one deck text, the figures it must print and the table it may write.

Every job runs in a folder of its own with a .spiceinit that loads the OSDI model, if the job
has transistors, and keeps ngspice on one thread. Both output streams are read on every run,
because ngspice 45 exits 0 when a .meas inside a .control block fails. Results are cached by
deck text. Jobs run on a local process pool, or with connect() on a dask.distributed cluster whose
workers see the kit at the same paths.
"""

from __future__ import annotations

import hashlib
import io
import json
import os
import re
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy as np

TEMPLATES = Path(__file__).parent / "templates"
RUN_LIMIT_SECONDS = 1800

# A scheduler on the network answers within a second, so a wrong or dead address stops the
# command after this long rather than after distributed's default of 30 s.
SCHEDULER_CONNECT_SECONDS = 3
_ADDRESS = re.compile(r"^(tcp://)?[^:/\s]+:\d+$")

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
_ERROR = re.compile(
    r"error|fatal|failed|aborted|iteration limit|out of interval|not available|timestep too small|singular matrix|no such",
    re.IGNORECASE,
)
_STEPPING = re.compile(r"^Warning: ((Dynamic gmin|True gmin|source) stepping failed|singular matrix: .*)$")
_RECOVERED = re.compile(r"^Note: (Transient op finished successfully|(Dynamic gmin|True gmin|Source) stepping completed)$")


@dataclass(frozen=True)
class Table:
    """A waveform table that a deck writes with wrdata after linearize.

    The deck sets wr_singlescale and wr_vecnames, so the file holds a header of the scale and
    the columns, then one row per step. A transient's scale is time, which must rise; a DC
    sweep's is ngspice's v-sweep, which restarts with each step of an outer sweep.
    """

    file: str
    columns: tuple[str, ...]
    rows: int
    scale: str = "time"


class SimulationError(Exception):
    def __init__(self, message: str, deck: Path | None = None):
        self.reason, self.deck = message, deck
        super().__init__(f"{message} (deck {deck})" if deck else message)


class SchedulerError(SimulationError):
    """The dask scheduler cannot be reached, or the cluster lost jobs."""


@dataclass(frozen=True)
class Job:
    """A deck template, its parameters and the figures it must print.

    A template that takes `window_scale` has a stop time, and a run that misses a figure
    is tried once more with twice the window before it fails.
    """

    template: str
    params: dict = field(hash=False)
    figures: tuple[str, ...]
    label: str = "job"
    windowed: bool = True
    table: Table | None = None

    def deck(self, window_scale: float = 1.0) -> str:
        values = dict(self.params)
        if self.windowed:
            values["window_scale"] = window_scale
        return _environment.get_template(self.template).render(**values)


def spelled(names) -> dict[str, str]:
    """Figure names for a template, which writes each as names.NAME.

    The Python side keeps the only spelling, and a name that the template asks for and the
    Python side lacks stops the deck when it is rendered, not after ngspice has run.
    """
    return {name: name for name in names}


def spiceinit(osdi: Path | None) -> str:
    model = f"osdi {osdi}\n" if osdi else ""
    return model + "set num_threads=1\n"


def parse_figures(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def error_lines(text: str) -> list[str]:
    """Lines that void a run.

    When Newton's method meets a singular matrix or gmin stepping fails, ngspice tries gmin and
    source stepping and then a transient operating point. Such warnings are dropped where a later
    stepping or the transient operating point then finished, and kept otherwise. A DC sweep may
    go through this at any of its points.
    """
    found, stepping = [], []
    for line in (line.strip() for line in text.splitlines()):
        if _STEPPING.match(line):
            stepping.append(line)
        elif _RECOVERED.search(line):
            stepping = []
        elif _ERROR.search(line):
            found.append(line)
    return found + stepping


def read_table(path: Path, table: Table) -> np.ndarray:
    """The table as [scale and columns, rows]; a missing, short or garbled file is a failed run."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"table {table.file} was not written ({error.strerror or error})") from error
    names = (table.scale, *table.columns)
    if not lines or tuple(lines[0].split()) != names:
        raise SimulationError(f"table {table.file} does not start with the header {' '.join(names)}")
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"table {table.file} holds a value that is not a number ({error})") from error
    if values.shape != (table.rows, len(names)):
        raise SimulationError(f"table {table.file} has shape {values.shape}, not {(table.rows, len(names))}")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"table {table.file} holds values that are not finite")
    if table.scale == "time" and not np.all(np.diff(values[:, 0]) > 0):
        raise SimulationError(f"table {table.file} holds times that do not rise")
    return values.T


def _execute(deck: str, folder: Path, osdi: Path | None, job: Job) -> tuple[dict[str, float], np.ndarray | None]:
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=RUN_LIMIT_SECONDS,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH", deck_path) from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {RUN_LIMIT_SECONDS} s", deck_path) from error
    (folder / "ngspice.log").write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    problems = error_lines(done.stdout) + error_lines(done.stderr)
    if done.returncode != 0:
        problems.insert(0, f"exit status {done.returncode}")
    found = parse_figures(done.stdout)
    missing = [name for name in job.figures if name.lower() not in found]
    if missing:
        problems.append("missing figures " + ", ".join(missing))
    table = None
    if job.table and not problems:
        try:
            table = read_table(folder / job.table.file, job.table)
        except SimulationError as error:
            problems.append(str(error))
    if problems:
        raise SimulationError("; ".join(problems[:6]), deck_path)
    return {name: found[name.lower()] for name in job.figures}, table


def _from_cache(cached: Path, job: Job):
    if not cached.exists():
        return None
    stored = json.loads(cached.read_text())
    if not all(name in stored for name in job.figures):
        return None
    figures = {name: stored[name] for name in job.figures}
    if not job.table:
        return figures
    waveform = cached.with_suffix(".npz")
    if not waveform.exists():
        return None
    with np.load(waveform) as data:
        if tuple(data["columns"]) != job.table.columns:
            return None
        return figures, data["table"]


def _store(path: Path, data: bytes) -> None:
    partial = path.with_name(f"{path.name}.{os.getpid()}")
    partial.write_bytes(data)
    os.replace(partial, path)


def _key(deck: str, osdi: Path | None) -> str:
    return hashlib.sha256((deck + spiceinit(osdi)).encode()).hexdigest()[:24]


def _wider(job: Job) -> str | None:
    return job.deck(window_scale=2.0) if job.windowed else None


def _simulate(job: Job, deck: str, wider: str | None, folder: Path, osdi: Path | None):
    try:
        return _execute(deck, folder, osdi, job)
    except SimulationError:
        if wider is None:
            raise
        return _execute(wider, folder.with_name(folder.name + "-x2"), osdi, job)


def _keep(cached: Path, job: Job, figures: dict[str, float], table: np.ndarray | None):
    cached.parent.mkdir(parents=True, exist_ok=True)
    if job.table:
        packed = io.BytesIO()
        np.savez(packed, table=table, columns=np.array(job.table.columns))
        _store(cached.with_suffix(".npz"), packed.getvalue())
    _store(cached, json.dumps(figures).encode())
    return (figures, table) if job.table else figures


def run(job: Job, root: Path, osdi: Path | None):
    """Run one job under root (build/), from the cache when its deck was run before.

    Returns the figures, or for a job with a table the figures and the table as
    [time and columns, rows].
    """
    root = Path(root)
    deck = job.deck()
    key = _key(deck, osdi)
    cached = root / "cache" / f"{key}.json"
    found = _from_cache(cached, job)
    if found is not None:
        return found
    figures, table = _simulate(job, deck, _wider(job), root / "runs" / f"{job.label}-{key[:12]}", osdi)
    return _keep(cached, job, figures, table)


def _run_packed(arguments):
    job, root, osdi = arguments
    try:
        return run(job, root, osdi)
    except SimulationError as error:
        return error


@dataclass(frozen=True)
class _Failed:
    """A run that failed on a worker: the reason, the last deck, and each attempt's deck and log."""

    reason: str
    deck: str
    files: dict[str, str]

    def error(self, runs: Path) -> SimulationError:
        for name, text in self.files.items():
            (runs / name).parent.mkdir(parents=True, exist_ok=True)
            (runs / name).write_text(text)
        return SimulationError(self.reason, runs / self.deck)


def _run_on_worker(job: Job, deck: str, wider: str | None, folder: str, osdi: Path | None):
    """One job on a dask worker, in a scratch folder that is removed after the run.

    A failed run's decks and logs go back with the reason, so that the client writes them under
    its own build/runs/ as a local run would have left them.
    """
    with tempfile.TemporaryDirectory(prefix="ubiety-pi-") as scratch:
        try:
            return _simulate(job, deck, wider, Path(scratch) / folder, osdi)
        except SimulationError as error:
            kept = [path for path in Path(scratch).glob("*/*") if path.name in ("deck.sp", "ngspice.log")]
            files = {str(path.relative_to(scratch)): path.read_text() for path in kept}
            return _Failed(error.reason, str(error.deck.relative_to(scratch)), files)


_client = None


def connect(address: str | None) -> None:
    """Send the jobs of every later run_all to the dask scheduler at HOST:PORT, or with None to the local pool."""
    global _client
    if _client is not None:
        _client.close()
        _client = None
    if address is None:
        return
    if not _ADDRESS.match(address):
        raise SchedulerError(f"scheduler address {address!r} is not HOST:PORT")
    from distributed import Client

    try:
        _client = Client(address, timeout=SCHEDULER_CONNECT_SECONDS, set_as_default=False)
    except OSError as error:
        raise SchedulerError(f"no dask scheduler answers at {address} within {SCHEDULER_CONNECT_SECONDS} s") from error
    try:
        _client.wait_for_workers(1, timeout=SCHEDULER_CONNECT_SECONDS)
    except TimeoutError as error:
        connect(None)
        raise SchedulerError(f"the dask scheduler at {address} has no workers") from error


def _run_on_cluster(jobs: list[Job], root: Path, osdi: Path | None, title: str) -> list:
    """Jobs whose decks are not cached, as one task per deck hash; results are cached here as by run."""
    from distributed import CancelledError, KilledWorker, as_completed
    from tqdm import tqdm

    results: list = [None] * len(jobs)
    waiting: dict[str, list[int]] = {}
    futures = []
    for index, job in enumerate(jobs):
        deck = job.deck()
        key = _key(deck, osdi)
        found = _from_cache(root / "cache" / f"{key}.json", job)
        if found is not None:
            results[index] = found
            continue
        if key not in waiting:
            # the deck is rendered here, so the parameters stay behind
            task = (_run_on_worker, replace(job, params={}), deck, _wider(job), f"{job.label}-{key[:12]}", osdi)
            futures.append(_client.submit(*task, key=f"ngspice-{key}"))
        waiting.setdefault(key, []).append(index)

    ran = sum(len(indices) for indices in waiting.values())
    with tqdm(total=len(jobs), initial=len(jobs) - ran, desc=title, leave=False, disable=None) as bar:
        try:
            for future, outcome in as_completed(futures, loop=_client.loop, with_results=True):
                if isinstance(outcome, CancelledError):
                    raise outcome
                key = future.key.removeprefix("ngspice-")
                job = jobs[waiting[key][0]]
                if isinstance(outcome, _Failed):
                    outcome = outcome.error(root / "runs")
                else:
                    outcome = _keep(root / "cache" / f"{key}.json", job, *outcome)
                for index in waiting[key]:
                    results[index] = outcome
                bar.update(len(waiting[key]))
        except (OSError, CancelledError, KilledWorker) as error:
            raise SchedulerError(f"the dask cluster lost jobs of {title}: {' '.join(str(error).split())}") from error
        finally:
            for future in futures:
                future.release()
    return results


def run_all(jobs: list[Job], root: Path, osdi: Path | None, workers: int | None = None, title: str = "ngspice"):
    """Run jobs on the cluster if connected, else on a process pool with one worker per core.

    Raises after all jobs have ended if any failed.
    """
    from tqdm import tqdm

    workers = workers or len(os.sched_getaffinity(0))
    packed = [(job, Path(root), Path(osdi) if osdi else None) for job in jobs]

    # bars only on a terminal, so that CI logs keep one line per cell
    if _client is not None:
        results = _run_on_cluster(jobs, Path(root), Path(osdi) if osdi else None, title)
    elif workers == 1 or len(jobs) == 1:
        results = [_run_packed(item) for item in tqdm(packed, desc=title, leave=False, disable=None)]
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(tqdm(pool.map(_run_packed, packed), total=len(packed), desc=title, leave=False, disable=None))
    failures = [result for result in results if isinstance(result, SimulationError)]
    if failures:
        more = f" and {len(failures) - 1} more" if len(failures) > 1 else ""
        raise SimulationError(f"{failures[0]}{more}")
    return results
