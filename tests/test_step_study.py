"""The step study's worst error, its rules and its cells."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

from ubiety_pi.characterise import cell, step_study

REFERENCE = {"a": {"delay": 100.0, "slew": 40.0}, "b": {"delay": 10.0, "slew": 8.0}}
ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_largest_share_in_either_order(order):
    # 0.12 ps on 100 ps is 1.2 of 0.1 %; 0.05 ps on 8 ps is 1.0 of 0.05 ps
    errors = {"a": {"delay": 100.12, "slew": 40.0}, "b": {"delay": 10.0, "slew": 8.05}}
    figures = {key: errors[key] for key in order}
    reference = {key: REFERENCE[key] for key in order}

    worst = step_study.compare(figures, reference)

    assert (worst["point"], worst["quantity"]) == ("a", "delay")
    assert worst["share"] == pytest.approx(1.2)
    assert worst["error_ps"] == pytest.approx(0.12)


@pytest.mark.parametrize("error, share", [(0.049, 0.98), (0.051, 1.02)])
def test_picosecond_allowance_either_side(error, share):
    figures = {"b": {"delay": 10.0 + error, "slew": 8.0}}

    assert step_study.compare(figures, {"b": REFERENCE["b"]})["share"] == pytest.approx(share)


def test_missing_point_stops():
    with pytest.raises(KeyError):
        step_study.compare({"a": REFERENCE["a"]}, REFERENCE)


@pytest.mark.parametrize(
    "rule, step",
    [
        (step_study.window_rule(1000), 0.5),
        (step_study.transition_rule(40), 2.0),
        (step_study.floored_rule(20), 0.5),
        (step_study.mixed_rule(40), 0.4),
    ],
)
def test_rules_on_one_point(rule, step):
    # stop 500 ps, transition 80 ps at the point and 4 ps at the smallest load
    assert rule(500.0, 80.0, 4.0, 1e-12) == pytest.approx(step * 1e-12)


def test_rule_in_use_is_the_study_baseline():
    rule = step_study.window_rule(cell.STEPS_PER_WINDOW)

    assert rule.__name__ == f"stop/{cell.STEPS_PER_WINDOW}"
    for stop in (63.7, 237.1, 5141.267):
        assert cell.window_step(stop, 9.0, 3.0, 1e-12) == rule(stop, 9.0, 3.0, 1e-12)


def test_unknown_rule_is_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown rule"):
        step_study.study(["nosuch/10"], ["INVx8_ASAP7_75t_SL"], ["tt"], tmp_path)


def test_figures_over_their_allowance_are_counted():
    figures = {"a": {"delay": 100.12, "slew": 40.06}, "b": {"delay": 10.04, "slew": 8.0}}

    assert step_study.compare(figures, REFERENCE)["over"] == 2


def test_script_studies_the_cells_that_make_expands():
    spec = importlib.util.spec_from_file_location("step_study_script", ROOT / "scripts" / "step_study.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    command = ["make", "-s", "--no-print-directory", "--eval=print-cells: ; @echo $(CELLS)", "print-cells"]
    expanded = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True, timeout=60).stdout.split()

    assert len(expanded) > 1
    assert script.parse([]).cells == expanded


@pytest.mark.parametrize(
    "text",
    [
        "CORNERS := tt ss ff\n",
        "CELLS :=\n",
        "CELLS := INVx8_ASAP7_75t_SL \\\n\tBUFx4_ASAP7_75t_L\n",
        "CELLS := INVx8_ASAP7_75t_SL $(MORE)\n",
        "CELLS := INVx8_ASAP7_75t_SL\nCELLS := BUFx4_ASAP7_75t_L\n",
    ],
)
def test_garbled_cells_line_is_refused(tmp_path, text):
    makefile = tmp_path / "Makefile"
    makefile.write_text(text)

    with pytest.raises(ValueError, match="CELLS"):
        step_study.make_cells(makefile)


def test_cells_line_is_read_whole(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("SAMPLE := INVx8_ASAP7_75t_SL\nCELLS := INVx8_ASAP7_75t_SL  BUFx4_ASAP7_75t_L\n")

    assert step_study.make_cells(makefile) == ["INVx8_ASAP7_75t_SL", "BUFx4_ASAP7_75t_L"]
