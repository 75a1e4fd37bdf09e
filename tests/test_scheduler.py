"""Jobs on a dask.distributed cluster: the same library, the same cache and a quick refusal."""

import math
import subprocess
import sys
import time
from pathlib import Path

import jinja2
import pytest
from distributed import LocalCluster

from ubiety_pi.kit import Kit
from ubiety_pi.spice import runner
from ubiety_pi.spice.runner import Job, SchedulerError, SimulationError, run_all

ROOT = Path(__file__).parent.parent
DECKS = Path(__file__).parent / "cases" / "decks"
CELL = "INVx8_ASAP7_75t_SL"
COMMITTED = ROOT / "liberty" / "sample" / "ubiety_sample_tt.lib"
RC = {"resistance": "1k", "capacitance": "1p", "rise": "10p", "level": 1.0, "step": "1p", "stop": 4e-9}

# the connect timeout plus the command's imports on a loaded machine
REFUSAL_SECONDS = runner.SCHEDULER_CONNECT_SECONDS + 10
# nothing listens on the discard port
UNREACHABLE = "tcp://127.0.0.1:9"


@pytest.fixture(scope="module")
def cluster():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=":0") as local:
        yield local.scheduler_address


@pytest.fixture
def connected(cluster):
    runner.connect(cluster)
    yield
    runner.connect(None)


@pytest.fixture
def decks(monkeypatch):
    """Templates from tests/cases/decks ahead of the product ones; decks are rendered on the client."""
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(str(DECKS)), runner._environment.loader])
    monkeypatch.setattr(runner, "_environment", runner._environment.overlay(loader=loader))


def rc_job(**changes):
    params = {**RC, "crossings": {"t50": 0.5}, **changes}
    return Job("rc_stage.sp", params, tuple(params["crossings"]), label="rc")


def cell_group(text: str, cell: str) -> str:
    """The cell's group of a library as the writer lays it out, from its opening line to its closing brace."""
    lines = text.splitlines()
    start = lines.index(f"  cell ({cell}) {{")
    end = lines.index("  }", start)
    return "\n".join(lines[start : end + 1])


def command(*arguments):
    return [sys.executable, "-m", "ubiety_pi.cli", *arguments]


@pytest.mark.spice
def test_cluster_library_equals_the_local_pools(cluster, tmp_path):
    build = tmp_path / "build"
    arguments = ["--cells", CELL, "--corners", "tt", "--library", str(tmp_path / "ubiety_sample"), "--build", str(build)]

    done = subprocess.run(command("characterise", *arguments, "--scheduler", cluster), capture_output=True, text=True)

    assert done.returncode == 0, done.stderr
    written = (tmp_path / "ubiety_sample_tt.lib").read_text()
    assert cell_group(written, CELL) == cell_group(COMMITTED.read_text(), CELL)
    assert not (build / "runs").exists()
    assert list((build / "cache").glob("*.json"))


def test_cell_group_ends_at_its_own_brace():
    text = "library (x) {\n  cell (A) {\n    pin (Y) {\n    }\n  }\n  cell (B) {\n  }\n}\n"

    assert cell_group(text, "A") == "  cell (A) {\n    pin (Y) {\n    }\n  }"
    with pytest.raises(ValueError):
        cell_group(text, "C")


@pytest.mark.spice
def test_cluster_result_is_cached_and_read_back(decks, connected, tmp_path, monkeypatch):
    (figures,) = run_all([rc_job()], tmp_path, Kit().osdi)

    assert figures["t50"] == pytest.approx(5e-12 + 1e-9 * math.log(2), rel=0.01)
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1
    assert not (tmp_path / "runs").exists()

    def no_cluster(*arguments, **options):
        raise AssertionError("a cached deck was sent to the cluster")

    monkeypatch.setattr(runner._client, "submit", no_cluster)
    assert run_all([rc_job()], tmp_path, Kit().osdi) == [figures]


@pytest.mark.spice
def test_equal_decks_are_one_task(decks, connected, tmp_path, monkeypatch):
    submitted = []
    submit = runner._client.submit
    monkeypatch.setattr(runner._client, "submit", lambda *task, key: submitted.append(key) or submit(*task, key=key))

    first, second = run_all([rc_job(), rc_job()], tmp_path, None)

    assert first == second
    assert len(submitted) == 1
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1


@pytest.mark.spice
def test_failed_cluster_run_leaves_its_decks_here(decks, connected, tmp_path):
    # t50 is found and t150 is out of interval on stderr only, in both windows
    job = rc_job(crossings={"t50": 0.5, "t150": 1.5})

    with pytest.raises(SimulationError, match="out of interval") as caught:
        run_all([job], tmp_path, None)

    names = sorted(path.name for path in (tmp_path / "runs").iterdir())
    assert len(names) == 2 and names[1] == names[0] + "-x2"
    deck = tmp_path / "runs" / names[1] / "deck.sp"
    assert str(caught.value).endswith(f"(deck {deck})")
    assert "t150" in deck.read_text()
    assert "out of interval" in (tmp_path / "runs" / names[1] / "ngspice.log").read_text()
    assert not (tmp_path / "cache").exists()


def test_unreachable_scheduler_fails_at_once(tmp_path):
    arguments = ["--cells", CELL, "--corners", "tt", "--library", str(tmp_path / "x"), "--build", str(tmp_path / "build")]
    started = time.monotonic()

    done = subprocess.run(
        command("characterise", *arguments, "--scheduler", UNREACHABLE), capture_output=True, text=True, timeout=60
    )

    assert time.monotonic() - started < REFUSAL_SECONDS
    assert done.returncode == 1
    refusal = f"ubiety-pi: no dask scheduler answers at {UNREACHABLE} within {runner.SCHEDULER_CONNECT_SECONDS} s"
    assert done.stderr.splitlines() == [refusal]
    assert not (tmp_path / "build").exists()


def test_drivers_take_the_scheduler_too(tmp_path):
    arguments = ["--cells", CELL, "--corners", "tt", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "out")]

    done = subprocess.run(command("drivers", *arguments, "--scheduler", UNREACHABLE), capture_output=True, text=True, timeout=60)

    assert done.returncode == 1
    assert done.stderr.startswith("ubiety-pi: no dask scheduler answers")


@pytest.mark.parametrize("address", ["localhost", "localhost:", ":8786", "tcp://", "localhost:port"])
def test_address_without_host_and_port_is_refused(address):
    with pytest.raises(SchedulerError, match="is not HOST:PORT"):
        runner.connect(address)
    assert runner._client is None


def test_scheduler_without_workers_is_refused():
    with LocalCluster(n_workers=0, processes=False, protocol="tcp", dashboard_address=":0") as empty:
        with pytest.raises(SchedulerError, match="has no workers"):
            runner.connect(empty.scheduler_address)
    assert runner._client is None
