from pathlib import Path

import pytest

from ubiety_pi.correlate.pending import check, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pending"
CONFIGURATION = CASES / "ubiety.toml"


@pytest.mark.parametrize(
    "case",
    ["arcs_delay", "reference", "spec_row", "wildcard", "name_wildcard", "kit_median_goal", "tool_arcs"],
)
def test_accuracy_row_is_refused(case):
    problems = check(CASES / f"{case}.pending", CONFIGURATION)
    assert len(problems) == 1
    assert "OPEN" in problems[0]


def test_accuracy_row_is_refused_without_configuration():
    assert check(CASES / "arcs_delay.pending", None)


def test_cell_left_out_passes():
    assert check(CASES / "liberty_present.pending", CONFIGURATION) == []


def test_project_keys_pass():
    assert check(CASES / "project_keys.pending", CONFIGURATION) == []


def test_missing_file_fails(tmp_path):
    problems = check(tmp_path / "pending", CONFIGURATION)
    assert problems and "cannot be read" in problems[0]


def test_missing_configuration_fails(tmp_path):
    assert check(CASES / "project_keys.pending", tmp_path / "ubiety.toml")


@pytest.mark.parametrize(
    "case, words",
    [("no_reason", "no reason"), ("not_a_key", "neither"), ("variant_key", "no check lines/solvers")],
)
def test_garbled_row_fails(case, words):
    problems = check(CASES / f"{case}.pending", CONFIGURATION)
    assert len(problems) == 1
    assert words in problems[0]


def test_committed_list_passes(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["signoff/pending", "signoff/ubiety.toml"]) == 0
    output = capsys.readouterr().out
    assert "ubiety:liberty:FAx1_ASAP7_75t_R/ff/present" in output
    assert output.rstrip().endswith("rows, no accuracy figure")


def test_refusal_exits_one(capsys):
    assert main([str(CASES / "spec_row.pending"), str(CONFIGURATION)]) == 1
    assert "spec row" in capsys.readouterr().err


def test_driver_key_needs_a_part(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("drivers:   Left out with no arc named\n")
    (problem,) = check(listed, CONFIGURATION)
    assert "names no part after its prefix" in problem
