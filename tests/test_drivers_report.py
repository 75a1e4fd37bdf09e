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


def section_row(text: str, heading: str, start: str) -> list[str]:
    section = text.split(f"\n{heading}\n")[1].split("\n## ")[0]
    (row,) = [line for line in section.splitlines() if line.startswith(f"| {start} | ")]
    return [field.strip() for field in row.strip("|").split("|")]


def summary_row(text: str, cell: str, corner: str) -> list[str]:
    return section_row(text, "## Summary", f"{cell} | {corner}")


def test_report_follows_run_and_records():
    text = render(*load(CASE))
    lines = text.splitlines()

    assert lines[0] == "# Driver models"
    assert "ubiety-pi drivers --cells INVx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_L --corners tt ss" in text
    assert "at commit abc1234 in 1.6 minutes of wall time and 11.1 core minutes" in text

    # tt before ss, and run.json's order within a corner
    summary = text.split("## Summary")[1].split("\n## ")[0]
    rows = [line.split(" | ")[:2] for line in summary.splitlines() if line.startswith("| ") and "_ASAP7_" in line]
    assert rows == [["| INVx8_ASAP7_75t_SL", "tt"], ["| XOR2xp5_ASAP7_75t_L", "tt"], ["| INVx8_ASAP7_75t_SL", "ss"]]
    headings = [
        "## Summary", "## Stage tables", "## Arcs", "### At tt", "### At ss", "## Ties between nets", "## Rejected arcs", "## Left out",
    ]
    assert [line for line in lines if line.startswith("#") and line != lines[0]] == headings

    # First landing, larger of delay and slew share per point: 0.8, 2.63 on B=0 and 0.4, 1.2 on B=1.
    # Printed law: 0.6, 1.1 and 0.3, 1.4. Smooth law: 0.5, 0.95 and 0.2, 0.8. Table: 0.13, 0.42 and 0.1, 0.61.
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "2", "1", "2.63", "2/4", "1.40", "2/4", "0.95", "4/4", "0.61", "4/4",
        "A->Y B=1, fall input, 320 ps, 2.88 fF",
    ]

    # four tables with coarse grids 13 x 27, 18 x 20, 18 x 20 and 13 x 30; errors 0.092, 0.095, 0.086 and 0.098 %
    assert section_row(text, "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "4", "13 to 18", "20 to 30", "0.098", "10.1", "7.6", "10.1", "8.9",
    ]
    assert "| INVx8_ASAP7_75t_SL | tt | 1 | 13 | 22 | 0.087 | 5.5 | 4.5 | 6.2 | 5.0 |" in lines

    # AC against charge on A->Y B=0: (8.12 - 8.00) / 8.00 on net 5 beats 0.04 / 9.00 on A and 0.04 / 4.00 on Y
    assert "| XOR2xp5_ASAP7_75t_L | A->Y B=0 | A -> 5 -> Y (stage Y holds A) | 2.63 | 1.10 | 0.95 | 0.42 | 0.50 | 1.50 |" in lines
    # 0.20 / 6.00 on Y, and 0.04 / 1.60 on Y of INVx8, where the AC value is the smaller
    assert "| XOR2xp5_ASAP7_75t_L | A->Y B=1 | A -> Y | 1.20 | 1.40 | 0.80 | 0.61 | 1.05 | 3.33 |" in lines
    assert "| INVx8_ASAP7_75t_SL | A->Y | A -> Y | 3.64 | 4.43 | 2.48 | 0.30 | 0.41 | 2.50 |" in lines

    # symmetric ties put the fall point of A->Y B=1 at 1.05 of the bound
    assert "| XOR2xp5_ASAP7_75t_L | tt | 0.61 | 4/4 | 1.05 | 3/4 |" in lines
    assert "| XOR2xp5_ASAP7_75t_L | tt | B->Y A=0 | gate net 5 swings 0.120 V of 0.7 V in the DC transfer |" in lines
    assert lines[-1] == "Left out of the run: XOR2xp5_ASAP7_75t_L at ss."


def test_corners_keep_their_order_whatever_run_json_lists(tmp_path):
    def ss_first(run):
        run["cells"] = dict(sorted(run["cells"].items(), key=lambda item: not item[0].endswith("/ss")))

    text = render(*load(edited(tmp_path, "run.json", ss_first)))
    assert text.index("| INVx8_ASAP7_75t_SL | tt |") < text.index("| INVx8_ASAP7_75t_SL | ss |")
    assert text.index("### At tt") < text.index("### At ss")


@pytest.mark.parametrize("larger, named", [(0, "A->Y B=0, fall input, 320 ps, 2.88 fF"), (1, "A->Y B=1, fall input, 320 ps, 2.88 fF")])
def test_worst_table_share_names_its_arc(tmp_path, larger, named):
    def plant(record):
        # on the fall point of each arc, 1.40 of the bound in one and 1.30 in the other
        for index, arc in enumerate(record["arcs"]):
            arc["lumped"]["table"][1]["delay_share" if index else "transition_share"] = 1.40 if index == larger else 1.30

    row = summary_row(render(*load(edited(tmp_path, XOR, plant))), "XOR2xp5_ASAP7_75t_L", "tt")
    assert row[10:] == ["1.40", "2/4", named]


@pytest.mark.parametrize(
    "rise, fall, named",
    [(1.40, 1.30, "A->Y B=0, rise input, 5 ps, 0.36 fF"), (1.30, 1.40, "A->Y B=0, fall input, 320 ps, 2.88 fF")],
    ids=["rise point larger", "fall point larger"],
)
def test_worst_table_share_names_its_point(tmp_path, rise, fall, named):
    def plant(record):
        points = record["arcs"][0]["lumped"]["table"]
        points[0]["delay_share"], points[1]["transition_share"] = rise, fall

    text = render(*load(edited(tmp_path, XOR, plant)))
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt")[10:] == ["1.40", "2/4", named]
    assert section_row(text, "### At tt", "XOR2xp5_ASAP7_75t_L | A->Y B=0")[6] == "1.40"


@pytest.mark.parametrize("share, count", [(1.0, "4/4"), (1.001, "3/4")], ids=["at the bound", "just past it"])
def test_a_point_at_the_bound_is_within(tmp_path, share, count):
    def plant(record):
        record["arcs"][1]["lumped"]["table"][1]["transition_share"] = share

    assert summary_row(render(*load(edited(tmp_path, XOR, plant))), "XOR2xp5_ASAP7_75t_L", "tt")[11] == count


@pytest.mark.parametrize("first, last", [(0.099, 0.097), (0.097, 0.099)], ids=["first table larger", "last table larger"])
def test_worst_interpolation_error_over_the_tables(tmp_path, first, last):
    def plant(record):
        record["tables"][0]["interpolation_error_pct"] = first
        record["tables"][3]["interpolation_error_pct"] = last

    assert section_row(render(*load(edited(tmp_path, XOR, plant))), "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt")[5] == "0.099"


@pytest.mark.parametrize("nmos, pmos", [(14.0, 13.0), (13.0, 14.0)], ids=["NMOS larger", "PMOS larger"])
def test_worst_law_error_over_both_devices_and_every_table(tmp_path, nmos, pmos):
    def plant(record):
        record["tables"][1]["laws"]["smooth"]["nmos"]["errors"]["saturation"]["worst_pct"] = nmos
        record["tables"][2]["laws"]["smooth"]["pmos"]["errors"]["saturation"]["worst_pct"] = pmos

    row = section_row(render(*load(edited(tmp_path, XOR, plant))), "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt")
    assert row[6:] == ["10.1", "7.6", "10.1", "14.0"]


@pytest.mark.parametrize(
    "tie, difference",
    [(-0.948e-16, "5.00"), (-0.6792e-16, "3.33")],
    ids=["tie from A larger", "Y's own larger"],
)
def test_worst_ac_difference_over_the_entries(tmp_path, tie, difference):
    def plant(record):
        # against 8.96 on A, 0.448 is 5.00 % and 0.1792 is 2.00 %, against 3.33 % on Y's own 6.00
        record["arcs"][1]["capacitance"]["ac"][0][1] = tie

    text = render(*load(edited(tmp_path, XOR, plant)))
    assert section_row(text, "### At tt", "XOR2xp5_ASAP7_75t_L | A->Y B=1")[-1] == difference


def test_region_without_held_back_point_prints_none():
    text = render(*load(CASE))
    assert "| INVx8_ASAP7_75t_SL | ss | 1 | 13 | 22 | 0.081 | 7.6 | 5.0 | 4.3 | none |" in text.splitlines()


def test_cell_with_every_arc_rejected_prints_none(tmp_path):
    def rejected(record):
        record["arcs"], record["tables"] = [], []

    text = render(*load(edited(tmp_path, XOR, rejected)))
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "0", "1", "none", "0/0", "none", "0/0", "none", "0/0", "none", "0/0", "",
    ]
    assert section_row(text, "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt")[2:] == ["0", *["none"] * 7]
    assert "| XOR2xp5_ASAP7_75t_L | tt | none | 0/0 | none | 0/0 |" in text.splitlines()


def test_commit_with_changes_is_named(tmp_path):
    folder = edited(tmp_path, "run.json", lambda run: run.update(commit="abc1234+changes"))
    assert "at commit abc1234 with uncommitted changes in" in render(*load(folder))


def no_run(folder):
    (folder / "run.json").unlink()


def no_cell(folder):
    (folder / XOR).unlink()


def garbled(folder):
    (folder / XOR).write_text('{"cell": "XOR2xp5_ASAP7_75t_L", "arcs": [')


def changed(change):
    def damage(folder):
        path = folder / XOR
        record = json.loads(path.read_text())
        change(record)
        path.write_text(json.dumps(record))

    return damage


def arcless(record):
    record["arcs"], record["rejected"] = [], []


def no_symmetric_ties(record):
    del record["arcs"][1]["lumped"]["table_symmetric"]


def no_interpolation_error(record):
    del record["tables"][2]["interpolation_error_pct"]


@pytest.mark.parametrize(
    "damage, message",
    [
        (no_run, "run.json is missing"),
        (no_cell, "XOR2xp5_ASAP7_75t_L.json is missing"),
        (garbled, "XOR2xp5_ASAP7_75t_L.json cannot be read"),
        (changed(arcless), "XOR2xp5_ASAP7_75t_L/tt: no arc was modelled or rejected"),
        (changed(no_symmetric_ties), "XOR2xp5_ASAP7_75t_L/tt: arcs[1].lumped.table_symmetric is missing"),
        (changed(no_interpolation_error), "XOR2xp5_ASAP7_75t_L/tt: tables[2].interpolation_error_pct is missing"),
    ],
    ids=["no run.json", "no cell file", "garbled cell file", "no arcs", "no symmetric-tie points", "no interpolation error"],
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


def test_render_refuses_a_cell_of_run_json_without_its_record():
    run, cells = load(CASE)
    with pytest.raises(ReportError, match=re.escape("run.json names XOR2xp5_ASAP7_75t_L/tt, and no record is given for it")):
        render(run, [cells[0], cells[2]])


def test_render_refuses_an_arc_without_lumped_points():
    run, cells = load(CASE)
    cells[1]["arcs"][0]["lumped"]["table"] = []
    with pytest.raises(ReportError, match=re.escape("arcs[0].lumped.table = [] is not a list of values")):
        render(run, cells)


def other_units(record):
    record["units"]["capacitance"] = "1pf"


def no_tables(record):
    record["tables"] = []


def three_sizes(record):
    record["tables"][1]["coarse"] = [18, 20, 4]


def ragged_matrix(record):
    record["arcs"][0]["capacitance"]["matrix"][2].pop()


def short_ac(record):
    record["arcs"][1]["capacitance"]["ac"].pop()


def empty_diagonal(record):
    record["arcs"][0]["capacitance"]["matrix"][1][1] = 0.0


def no_ac_entry(record):
    record["arcs"][1]["capacitance"]["ac"] = [[None, None], [None, None]]


@pytest.mark.parametrize(
    "damage, message",
    [
        (other_units, "units are {'time': '1ps', 'capacitance': '1pf'}, and the report prints ps and fF"),
        (no_tables, "arcs are modelled, and no stage table is given"),
        (three_sizes, "tables[1].coarse = [18, 20, 4] is not a gate and an output line count"),
        (ragged_matrix, "arcs[0].capacitance.matrix is not 3 by 3, one line per net"),
        (short_ac, "arcs[1].capacitance.ac is not 2 by 2, one line per net"),
        (empty_diagonal, "arcs[0].capacitance.matrix has a net whose own capacitance is not positive"),
        (no_ac_entry, "arcs[1].capacitance.ac gives no entry"),
    ],
    ids=["units", "no tables", "coarse sizes", "ragged matrix", "short AC matrix", "zero diagonal", "no AC entry"],
)
def test_render_refuses_garbled_shapes(damage, message):
    run, cells = load(CASE)
    damage(cells[1])
    with pytest.raises(ReportError, match=re.escape(f"XOR2xp5_ASAP7_75t_L/tt: {message}")):
        render(run, cells)


def test_command_writes_the_report(tmp_path):
    output = tmp_path / "reports" / "drivers.md"
    assert cli(["report-drivers", str(CASE), str(output)]) == 0
    assert output.read_text() == render(*load(CASE))
