"""The ubiety-pi command: its entry points, its one-line refusals and what it prints."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import ubiety_pi.characterise.cell
import ubiety_pi.liberty.writer
from ubiety_pi import cli
from ubiety_pi.characterise.logic import LogicError
from ubiety_pi.drivers.review import REVIEW_POINTS
from ubiety_pi.kit import KitError
from ubiety_pi.spice.runner import SimulationError

CELL = "INVx1_ASAP7_75t_R"
UNKNOWN_CELL = "NOSUCH_ASAP7_75t_R"
ENTRY_POINT = Path(sys.executable).parent / "ubiety-pi"

# well past a kit refusal, well short of a characterisation
REFUSAL_SECONDS = 120


class FakeKit:
    def conventions(self, cell, corner):
        return "units"


def fake_model(cell, corner, build, jobs, kit):
    return {"cell": cell, "index_1": [1.0], "index_2": [1.0], "between_points": {"ratio": 0.1, "rounds": 0}, "left_out": []}


def run_command(arguments, cwd, env=None):
    command = [sys.executable, "-m", "ubiety_pi.cli", *arguments]
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=REFUSAL_SECONDS)


def characterise_arguments(folder, cell=CELL):
    library = str(folder / "x")
    build = str(folder / "build")
    return ["characterise", "--cells", cell, "--corners", "tt", "--library", library, "--build", build]


@pytest.fixture
def light_characterise(monkeypatch):
    monkeypatch.setattr(cli, "Kit", FakeKit)
    monkeypatch.setattr(ubiety_pi.characterise.cell, "characterise", fake_model)
    monkeypatch.setattr(ubiety_pi.liberty.writer, "write_library", lambda name, models, conventions, command: "")


def test_core_time_is_the_difference(tmp_path, monkeypatch, capsys, light_characterise):
    monkeypatch.setattr(cli, "core_seconds", iter([100.0, 130.0]).__next__)

    assert cli.main(characterise_arguments(tmp_path)) == 0
    assert "characterisation core-time: 30 s" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("error", [KitError, LogicError, SimulationError])
def test_refusal_is_one_line(tmp_path, monkeypatch, capsys, light_characterise, error):
    def refuse(*arguments):
        raise error("refused for the test")

    monkeypatch.setattr(ubiety_pi.characterise.cell, "characterise", refuse)

    assert cli.main(characterise_arguments(tmp_path)) == 1
    assert capsys.readouterr().err == "ubiety-pi: refused for the test\n"


def test_unknown_cell_is_refused_before_simulation(tmp_path):
    done = run_command(characterise_arguments(tmp_path, UNKNOWN_CELL), tmp_path)

    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1
    assert UNKNOWN_CELL in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "build").exists()


def test_unset_pdk_root_is_one_line(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = run_command(characterise_arguments(tmp_path), tmp_path, env)

    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1
    assert "PDK_ROOT" in done.stderr
    assert "Traceback" not in done.stderr


def test_module_runs_main(tmp_path):
    done = run_command(["--help"], tmp_path)

    assert done.returncode == 0
    assert "usage" in done.stdout


def test_entry_point_runs(tmp_path):
    assert ENTRY_POINT.is_file(), f"{ENTRY_POINT} is not installed"
    done = subprocess.run([str(ENTRY_POINT), "--help"], cwd=tmp_path, capture_output=True, text=True, timeout=60)

    assert done.returncode == 0
    assert "usage" in done.stdout


def drivers_arguments(folder, cell=CELL, *more):
    review = str(Path(__file__).parents[1] / REVIEW_POINTS)
    return [
        "drivers", "--cells", cell, "--corners", "tt", "--build", str(folder / "build"), "--out", str(folder / "drivers"),
        "--review-points", review, *more,
    ]


def test_drivers_refuse_a_missing_review_list_in_one_line(tmp_path):
    done = run_command([*drivers_arguments(tmp_path), "--review-points", str(tmp_path / "none.yaml")], tmp_path)

    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1 and "none.yaml cannot be read" in done.stderr
    assert not (tmp_path / "drivers").exists()


def test_drivers_refuse_an_unknown_cell_in_one_line(tmp_path):
    done = run_command(drivers_arguments(tmp_path, UNKNOWN_CELL), tmp_path)

    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1
    assert UNKNOWN_CELL in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "drivers").exists()


def test_drivers_refuse_a_leave_out_that_names_nothing_fitted(tmp_path):
    done = run_command(drivers_arguments(tmp_path, CELL, "--leave-out", f"{CELL}/ss"), tmp_path)

    assert done.returncode != 0
    assert f"{CELL}/ss" in done.stderr


def test_drivers_refuse_forms_without_the_written_one(tmp_path):
    done = run_command(drivers_arguments(tmp_path, CELL, "--forms", "printed"), tmp_path)

    assert done.returncode == 1
    assert "needs table" in done.stderr and "Traceback" not in done.stderr


def test_drivers_refuse_a_sample_cell_not_fitted(tmp_path):
    done = run_command(drivers_arguments(tmp_path, CELL, "--sample", UNKNOWN_CELL), tmp_path)

    assert done.returncode != 0
    assert UNKNOWN_CELL in done.stderr


def test_command_line_forms_are_the_checked_forms():
    from ubiety_pi.cli import CHECKED_FORMS
    from ubiety_pi.drivers.model import CHECKED_FORMS as MODEL_FORMS

    assert CHECKED_FORMS == MODEL_FORMS


def test_map_refuses_a_missing_design_list_in_one_line(tmp_path):
    designs = tmp_path / "designs.list"
    done = run_command(["map", "--designs", str(designs), "--liberty", "x.lib", "--build", str(tmp_path / "mapping")], tmp_path)

    assert done.returncode == 1
    assert done.stderr == f"ubiety-pi: design list {designs} does not exist\n"
    assert done.stdout == ""
