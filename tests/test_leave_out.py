"""Cells characterised but left out of a corner's library."""

import pytest

import ubiety_pi.characterise.cell
import ubiety_pi.liberty.writer
from ubiety_pi import cli

CELLS = ["INVx8_ASAP7_75t_SL", "FAx1_ASAP7_75t_R"]


class FakeKit:
    def conventions(self, cell, corner):
        return "units"


@pytest.fixture
def written(monkeypatch):
    libraries = {}
    monkeypatch.setattr(cli, "Kit", FakeKit)

    def characterise(cell, corner, build, jobs, kit):
        missed = cell == "FAx1_ASAP7_75t_R" and corner == "ss"
        miss = {"group": "CI->SN", "table": "fall_transition", "ratio": 1.2, "slew": 6.875, "load": 0.99}
        return {
            "cell": cell,
            "index_1": [1.0, 2.0],
            "index_2": [1.0, 2.0],
            "between_points": {"ratio": 0.1, "rounds": 0},
            "left_out": [{**miss, "interpolated": 26.4, "simulated": 24.0}] if missed else [],
        }

    monkeypatch.setattr(ubiety_pi.characterise.cell, "characterise", characterise)

    def write_library(name, models, conventions, command):
        libraries[name] = [model["cell"] for model in models]
        return ""

    monkeypatch.setattr(ubiety_pi.liberty.writer, "write_library", write_library)
    return libraries


def arguments(tmp_path, *extra):
    library, build = str(tmp_path / "lib"), str(tmp_path / "build")
    return ["characterise", "--cells", *CELLS, "--corners", "tt", "ss", "--library", library, "--build", build, *extra]


def test_cell_missing_a_midpoint_is_left_out_of_that_corner(tmp_path, written, capsys):
    assert cli.main(arguments(tmp_path)) == 0

    assert written == {"lib_tt": CELLS, "lib_ss": ["INVx8_ASAP7_75t_SL"]}
    assert "FAx1_ASAP7_75t_R ss: left out of the library, CI->SN fall_transition" in capsys.readouterr().out


def test_named_cell_is_not_characterised_at_that_corner(tmp_path, written, capsys):
    assert cli.main(arguments(tmp_path, "--leave-out", "FAx1_ASAP7_75t_R/tt")) == 0

    assert written == {"lib_tt": ["INVx8_ASAP7_75t_SL"], "lib_ss": ["INVx8_ASAP7_75t_SL"]}
    assert "FAx1_ASAP7_75t_R tt: left out by --leave-out, not characterised" in capsys.readouterr().out


@pytest.mark.parametrize("entry", ["FAx1_ASAP7_75t_R/ff", "NOSUCH_ASAP7_75t_R/tt", "FAx1_ASAP7_75t_R"])
def test_leave_out_must_name_a_characterised_cell_and_corner(tmp_path, written, entry):
    with pytest.raises(SystemExit, match="names no cell and corner"):
        cli.main(arguments(tmp_path, "--leave-out", entry))


def test_sample_cell_cannot_be_left_out(tmp_path, written):
    extra = ["--sample", "INVx8_ASAP7_75t_SL", "--leave-out", "INVx8_ASAP7_75t_SL/ss"]

    with pytest.raises(SystemExit, match="sample cell"):
        cli.main(arguments(tmp_path, *extra))
