"""The ngspice runner: failure detection, the cache and the window rule."""

import math
from pathlib import Path

import jinja2
import pytest

from ubiety_pi.characterise import cell, logic
from ubiety_pi.kit import Kit
from ubiety_pi.spice import runner
from ubiety_pi.spice.runner import Job, SimulationError, parse_figures, run

DECKS = Path(__file__).parent / "cases" / "decks"
RC = {"resistance": "1k", "capacitance": "1p", "rise": "10p", "level": 1.0, "step": "1p", "stop": 4e-9}


@pytest.fixture(scope="module")
def osdi():
    return Kit().osdi


@pytest.fixture
def decks(monkeypatch):
    """Templates from tests/cases/decks ahead of the product ones."""
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(str(DECKS)), runner._environment.loader])
    monkeypatch.setattr(runner, "_environment", runner._environment.overlay(loader=loader))


def rc_job(windowed=True, figures=("t50",), **changes):
    params = {**RC, "crossings": {"t50": 0.5}, **changes}
    return Job("rc_stage.sp", params, figures, label="rc", windowed=windowed)


def folders(root: Path) -> list[str]:
    runs = root / "runs"
    return sorted(p.name for p in runs.iterdir()) if runs.exists() else []


@pytest.mark.spice
def test_rc_stage_delay(decks, tmp_path, osdi):
    figures = run(rc_job(), tmp_path, osdi)

    assert figures["t50"] == pytest.approx(5e-12 + 1e-9 * math.log(2), rel=0.01)


@pytest.mark.spice
def test_impossible_measure_in_control_block_fails(decks, tmp_path, osdi):
    # t50 is measured and ngspice exits 0; the out-of-interval error for t150 is on stderr only.
    job = rc_job(crossings={"t50": 0.5, "t150": 1.5})

    with pytest.raises(SimulationError, match="out of interval") as caught:
        run(job, tmp_path, osdi)

    names = folders(tmp_path)
    assert len(names) == 2 and names[1] == names[0] + "-x2"
    assert caught.value.deck == tmp_path / "runs" / names[1] / "deck.sp"
    assert not (tmp_path / "cache").exists()


@pytest.mark.spice
def test_missing_figure_fails(decks, tmp_path, osdi):
    with pytest.raises(SimulationError, match="missing figures t90"):
        run(rc_job(windowed=False, figures=("t50", "t90")), tmp_path, osdi)


@pytest.mark.spice
def test_syntax_error_fails(decks, tmp_path, osdi):
    with pytest.raises(SimulationError, match="exit status"):
        run(rc_job(windowed=False, resistance="{1k"), tmp_path, osdi)


@pytest.mark.spice
def test_second_run_comes_from_cache(decks, tmp_path, osdi, monkeypatch):
    first = run(rc_job(), tmp_path, osdi)
    (ran,) = folders(tmp_path)

    def no_ngspice(*arguments, **options):
        raise AssertionError("ngspice was started for a cached deck")

    monkeypatch.setattr(runner.subprocess, "run", no_ngspice)
    second = run(rc_job(), tmp_path, osdi)

    assert second == first
    assert folders(tmp_path) == [ran]
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1


@pytest.fixture(scope="module")
def slow_corner(tmp_path_factory):
    context = cell.open_cell("INVx8_ASAP7_75t_SL", "ss", tmp_path_factory.mktemp("build"), workers=1)
    table, _ = cell.static_states(context)
    return context, logic.arcs(table, context.inputs)


@pytest.mark.spice
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_window_covers_largest_slow_point(slow_corner, input_edge):
    context, arcs = slow_corner
    slews, loads = context.kit.grid(context.cell, "ss")
    assert (slews[-1], loads[-1]) == (320.0, 368.64)
    job = cell.TransitionStore(context, arcs).job(arcs[0], input_edge, slews[-1], [loads[-1]])

    figures = run(job, context.root, context.kit.osdi)

    (folder,) = [p for p in (context.root / "runs").iterdir() if p.name.startswith(job.label)]
    assert not folder.name.endswith("-x2")
    measured = parse_figures((folder / "ngspice.log").read_text())
    output_edge = job.params["output_edge"]
    tenth = measured["tfirst"] if output_edge == "rise" else measured["tlast"]
    assert job.params["ramp"][0][0] < tenth < figures["window_0"]



STEPPING_FAILED = [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Warning: True gmin stepping failed",
    "Note: Starting source stepping",
]


@pytest.mark.parametrize(
    "ending",
    [
        ["Note: Source stepping completed"],
        ["Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"],
    ],
)
def test_stepping_warnings_are_dropped_once_a_later_step_finishes(ending):
    lines = STEPPING_FAILED + ending + ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert runner.error_lines("\n".join(lines)) == []


SINGULAR = "Warning: singular matrix:  check nodes n.xdut.nm11#di and vdd_stage#branch"


def test_singular_matrix_is_dropped_once_gmin_stepping_finishes():
    lines = [SINGULAR, "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert runner.error_lines("\n".join(lines)) == []


@pytest.mark.parametrize(
    "lines",
    [
        ["Note: Dynamic gmin stepping completed", SINGULAR],
        [SINGULAR, "Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"],
        ["Error: singular matrix: check nodes a and b"],
    ],
    ids=["after the last recovery", "stepping failed too", "an error line"],
)
def test_singular_matrix_without_recovery_voids_the_run(lines):
    assert runner.error_lines("\n".join(lines))


def test_stepping_warnings_without_recovery_void_the_run():
    lines = ["Note: Source stepping completed"] + STEPPING_FAILED + ["Warning: source stepping failed"]
    assert runner.error_lines("\n".join(lines)) == [
        "Warning: Dynamic gmin stepping failed",
        "Warning: True gmin stepping failed",
        "Warning: source stepping failed",
    ]
