"""reports/xtalk.md from bench records: its worst figures and its refusals."""

import json
import shutil
from pathlib import Path

import pytest

from ubiety_pi.correlate import xtalk_report
from ubiety_pi.lines.buses import CORNERS, SCENARIOS

CASES = Path(__file__).parent / "cases" / "xtalk"
NAMES = ("invx8_m2_20um", "bufx4_m2_20um")


def solver(peak_error=0.0, share=0.0):
    figures, errors = {}, {}
    for scenario in SCENARIOS:
        if scenario.mode == "functional":
            figures[scenario.name] = {"peak_v": 0.05, "height_v": 0.05, "peak_time_s": 10e-12}
            errors[scenario.name] = {"peak_error_v": peak_error, "peak_time_error_s": 0.0}
        else:
            figures[scenario.name] = {"delay_s": 20e-12}
            errors[scenario.name] = {"delay_error_s": share * 2e-12, "delay_share": share}
    return {"cells": 13, "step_s": 1e-14, "steps": 100, "seconds": 1.0, "together": list(NAMES), "figures": figures, "errors": errors}


def record(name, corner, peak_error=0.0, share=0.0, commit="abc1234"):
    reference = solver()["figures"]
    return {
        "case": name, "cell": "INVx8_ASAP7_75t_SL", "corner": corner, "commit": commit,
        "arc": {"related": "A", "output": "Y", "side": {}, "sense": "negative_unate"},
        "reference": reference, "mrtd": solver(peak_error, share), "fdtd": solver(),
    }


def folder_with(tmp_path, records, commit="abc1234"):
    cases = tmp_path / "cases"
    cases.mkdir()
    for name in NAMES:
        shutil.copy(CASES / f"{name}.yaml", cases)
    (cases / "cases.list").write_text("".join(f"{name}.yaml\n" for name in NAMES))
    for corner in CORNERS:
        folder = tmp_path / "records" / corner
        folder.mkdir(parents=True)
        for name in NAMES:
            found = records.get((name, corner), record(name, corner))
            if found is not None:
                (folder / f"{name}.json").write_text(json.dumps(found))
        cost = {"reference_core_s": 10.0, "solver_core_s": 5.0, "commit": commit,
                "solver_runs": [{"solver": "mrtd", "form": "table", "cases": list(NAMES), "steps": 100, "seconds": 2.0}]}
        (folder / "cost.json").write_text(json.dumps(cost))
    return tmp_path / "records", cases / "cases.list"


@pytest.mark.parametrize("first, second", [(0.002, 0.004), (0.004, 0.002)])
def test_worst_peak_and_share_are_the_larger_in_either_order(tmp_path, first, second):
    records = {
        ("invx8_m2_20um", "tt"): record("invx8_m2_20um", "tt", -first, first * 100),
        ("bufx4_m2_20um", "tt"): record("bufx4_m2_20um", "tt", second, second * 100),
    }
    folder, listed = folder_with(tmp_path, records)
    text = xtalk_report.render(folder, listed, "ubiety-pi xtalk")

    worst = "bufx4_m2_20um" if second > first else "invx8_m2_20um"
    row = next(line for line in text.splitlines() if line.startswith("| tt | MRTD |"))
    assert row.startswith(f"| tt | MRTD | 4.000 | {worst} functional, aggressor rising | 0.400 | {worst} in-phase rising |")
    assert "at commit abc1234" in text


def test_a_missing_record_stops_the_report(tmp_path):
    folder, listed = folder_with(tmp_path, {("bufx4_m2_20um", "ss"): None})
    with pytest.raises(xtalk_report.ReportError, match="ss/bufx4_m2_20um.json is missing"):
        xtalk_report.render(folder, listed, "ubiety-pi xtalk")


def test_records_of_different_commits_stop_the_report(tmp_path):
    folder, listed = folder_with(tmp_path, {("bufx4_m2_20um", "ff"): record("bufx4_m2_20um", "ff", commit="def5678")})
    with pytest.raises(xtalk_report.ReportError, match="different commits"):
        xtalk_report.render(folder, listed, "ubiety-pi xtalk")


def test_a_record_without_a_field_stops_the_report(tmp_path):
    broken = record("invx8_m2_20um", "tt")
    del broken["fdtd"]["errors"]["in_phase_rise"]["delay_share"]
    folder, listed = folder_with(tmp_path, {("invx8_m2_20um", "tt"): broken})
    with pytest.raises(xtalk_report.ReportError, match="delay_share is missing"):
        xtalk_report.render(folder, listed, "ubiety-pi xtalk")


def test_laws_held_by_some_records_only_stop_the_report(tmp_path):
    with_law = record("invx8_m2_20um", "tt")
    with_law["laws"] = {"smooth": solver()}
    folder, listed = folder_with(tmp_path, {("invx8_m2_20um", "tt"): with_law})
    with pytest.raises(xtalk_report.ReportError, match="different forms of the law"):
        xtalk_report.render(folder, listed, "ubiety-pi xtalk")
