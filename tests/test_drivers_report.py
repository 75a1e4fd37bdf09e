"""reports/drivers.md from a cut-down run: INVx8 at tt and ss, XOR2xp5 at tt with two arcs."""

import json
import re
import shutil
from pathlib import Path

import pytest

from ubiety_pi.cli import main as cli
from ubiety_pi.correlate.drivers_report import ReportError, load, main, render

CASE = Path(__file__).parent / "cases" / "drivers_report"
XOR = "tt/XOR2xp5_ASAP7_75t_L.json"


def copied(tmp_path: Path) -> Path:
    folder = tmp_path / "drivers"
    shutil.copytree(CASE, folder)
    return folder


def edited(tmp_path: Path, name: str, change) -> Path:
    folder = copied(tmp_path)
    path = folder / name
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return folder


def summary_row(text: str, cell: str, corner: str) -> list[str]:
    summary = text.split("## Summary")[1].split("\n## ")[0]
    (row,) = [line for line in summary.splitlines() if line.startswith(f"| {cell} | {corner} | ")]
    return [field.strip() for field in row.strip("|").split("|")]


def test_report_follows_run_and_records():
    text = render(*load(CASE))
    lines = text.splitlines()

    assert lines[0] == "# Fitted drivers"
    assert "ubiety-pi drivers --cells INVx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_L --corners tt ss" in text
    assert "at commit abc1234 in 1.6 minutes of wall time and 11.1 core minutes" in text

    # tt before ss, and run.json's order within a corner
    summary = text.split("## Summary")[1].split("\n## ")[0]
    rows = [line.split(" | ")[:2] for line in summary.splitlines() if line.startswith("| ") and "_ASAP7_" in line]
    assert rows == [["| INVx8_ASAP7_75t_SL", "tt"], ["| XOR2xp5_ASAP7_75t_L", "tt"], ["| INVx8_ASAP7_75t_SL", "ss"]]
    assert lines.index("## Arcs at tt") < lines.index("## Arcs at ss") < lines.index("## Rejected arcs")

    assert "| INVx8_ASAP7_75t_SL | A->Y | A (pin) | 5.5 | 6.2 | 3.1 | 4.4 | 2.000 | 5.000 | +0.29 | -0.71 | 0.90 | 0.60 |" in lines
    assert "| XOR2xp5_ASAP7_75t_L | A->Y B=0 | 5 | 5.0 | 6.0 | 12.0 | 6.5 | 1.500 | 2.500 | +0.75 | +0.00 | 0.80 | 0.70 |" in lines
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "2", "1", "12.0", "7.5", "+0.75", "-3.13", "1.20", "A->Y B=1, rise input, 320 ps, 2.88 fF",
    ]
    assert "| XOR2xp5_ASAP7_75t_L | tt | B->Y A=0 | gate net 5 swings 0.120 V of 0.7 V in the DC transfer |" in lines
    assert lines[-1] == "Left out of the run: XOR2xp5_ASAP7_75t_L at ss."


def test_corners_keep_their_order_whatever_run_json_lists(tmp_path):
    def ss_first(run):
        run["cells"] = dict(sorted(run["cells"].items(), key=lambda item: not item[0].endswith("/ss")))

    text = render(*load(edited(tmp_path, "run.json", ss_first)))
    assert text.index("| INVx8_ASAP7_75t_SL | tt |") < text.index("| INVx8_ASAP7_75t_SL | ss |")


@pytest.mark.parametrize("larger, named", [(0, "A->Y B=0, fall input, 5 ps, 0.36 fF"), (1, "A->Y B=1, fall input, 5 ps, 0.36 fF")])
def test_largest_lumped_share_names_its_arc(tmp_path, larger, named):
    def plant(record):
        # on the fall point of each arc, 1.40 of the bound in one and 1.30 in the other
        for index, arc in enumerate(record["arcs"]):
            arc["lumped"][1]["delay_share" if index else "transition_share"] = 1.40 if index == larger else 1.30

    row = summary_row(render(*load(edited(tmp_path, XOR, plant))), "XOR2xp5_ASAP7_75t_L", "tt")
    assert row[-2:] == ["1.40", named]


@pytest.mark.parametrize("nmos, pmos", [(14.0, 13.0), (13.0, 14.0)], ids=["NMOS larger", "PMOS larger"])
def test_largest_held_back_error_over_both_devices(tmp_path, nmos, pmos):
    def plant(record):
        record["arcs"][0]["nmos"]["errors"]["saturation"]["worst_pct"] = nmos
        record["arcs"][1]["pmos"]["errors"]["saturation"]["worst_pct"] = pmos

    text = render(*load(edited(tmp_path, XOR, plant)))
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt")[4:6] == ["12.0", "14.0"]
    assert f"| XOR2xp5_ASAP7_75t_L | A->Y B=0 | 5 | 5.0 | {nmos:.1f} | 12.0 |" in text


def test_region_without_held_back_point_prints_none():
    text = render(*load(CASE))
    assert "| INVx8_ASAP7_75t_SL | A->Y | A (pin) | 4.0 | 7.0 | 6.5 | none | 1.800 | 4.500 |" in text


def test_no_held_back_point_in_a_region_of_any_arc_is_none_in_the_summary(tmp_path):
    def empty(record):
        for arc in record["arcs"]:
            for device in ("nmos", "pmos"):
                arc[device]["errors"]["linear"] = {"points": 0, "rms_pct": None, "worst_pct": None}

    row = summary_row(render(*load(edited(tmp_path, XOR, empty))), "XOR2xp5_ASAP7_75t_L", "tt")
    assert row[4:6] == ["none", "7.5"]


def test_commit_with_changes_is_named(tmp_path):
    folder = edited(tmp_path, "run.json", lambda run: run.update(commit="abc1234+changes"))
    assert "at commit abc1234 with uncommitted changes in" in render(*load(folder))


def no_lumped(record):
    del record["arcs"][1]["lumped"]


def no_run(folder):
    (folder / "run.json").unlink()


def no_cell(folder):
    (folder / XOR).unlink()


def garbled(folder):
    (folder / XOR).write_text('{"cell": "XOR2xp5_ASAP7_75t_L", "arcs": [')


def arcless(folder):
    path = folder / XOR
    record = json.loads(path.read_text())
    record["arcs"], record["rejected"] = [], []
    path.write_text(json.dumps(record))


def lumped_missing(folder):
    path = folder / XOR
    record = json.loads(path.read_text())
    no_lumped(record)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize(
    "damage, message",
    [
        (no_run, "run.json is missing"),
        (no_cell, "XOR2xp5_ASAP7_75t_L.json is missing"),
        (garbled, "XOR2xp5_ASAP7_75t_L.json cannot be read"),
        (arcless, "XOR2xp5_ASAP7_75t_L/tt: no arc was fitted or rejected"),
        (lumped_missing, "XOR2xp5_ASAP7_75t_L/tt: arcs[1].lumped is missing"),
    ],
    ids=["no run.json", "no cell file", "garbled cell file", "no arcs", "arc without lumped"],
)
def test_refusals(tmp_path, capsys, damage, message):
    folder = copied(tmp_path)
    damage(folder)
    with pytest.raises(ReportError, match=re.escape(message)):
        render(*load(folder))

    output = tmp_path / "drivers.md"
    assert main(folder, output) == 1
    assert capsys.readouterr().err.startswith("drivers report: ")
    assert not output.exists()


def test_missing_folder_is_refused(tmp_path):
    with pytest.raises(ReportError, match="is not a folder"):
        load(tmp_path / "nowhere")


def test_render_refuses_an_arc_without_lumped_points():
    run, cells = load(CASE)
    cells[1]["arcs"][0]["lumped"] = []
    with pytest.raises(ReportError, match=r"arcs\[0\]\.lumped = \[\] is not a list of values"):
        render(run, cells)


def test_command_writes_the_report(tmp_path):
    output = tmp_path / "reports" / "drivers.md"
    assert cli(["report-drivers", str(CASE), str(output)]) == 0
    assert output.read_text() == render(*load(CASE))


def test_negative_miller_capacitance_is_reported_as_a_share_of_the_stage():
    run, cells = load(CASE)
    capacitance = cells[1]["arcs"][0]["capacitance"]
    capacitance.update(miller=-0.1e-15, miller_ac=-0.2e-15, drain=2.1e-15, drain_ac=2.1e-15)

    # -0.1 fF of AC difference against 2.0 fF of C_m + C_d
    assert "| XOR2xp5_ASAP7_75t_L | A->Y B=0 | 5 | 5.0 | 6.0 | 12.0 | 6.5 | -0.100 | 2.100 | -5.00 | +0.00 |" in render(run, cells)

    capacitance.update(drain=0.1e-15)
    with pytest.raises(ReportError, match="C_m \\+ C_d that is not positive"):
        render(run, cells)
