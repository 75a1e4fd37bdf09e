"""reports/drivers.md from a cut-down run: INVx8 at tt and ss, XOR2xp5 at tt with three arcs.

The case keeps two of the lumped-load points and two of the gate points of each arc.
"""

import json
import re
from pathlib import Path

import pytest

from report_cases import CaseFolder
from ubiety_pi.cli import main as cli
from ubiety_pi.correlate.drivers_report import ReportError, load, main, render

CASE = Path(__file__).parent / "cases" / "drivers_report"
RECORDS = CaseFolder(CASE, "drivers")
XOR = "tt/XOR2xp5_ASAP7_75t_L.json"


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
        "## Summary", "## Written and left-out arcs", "## Review points", "## Stage tables", "## Arcs", "### At tt", "### At ss",
        "## Ties between nets", "## Rejected arcs", "## Left out",
    ]
    assert [line for line in lines if line.startswith("#") and line != lines[0]] == headings
    assert "not run" not in text

    # the review point of A->Y B=1 at 0.9, the arc's worst
    review = text.split("\n## Review points\n")[1].split("\n## ")[0]
    assert [line for line in review.splitlines() if line.startswith("| XOR2")] == [
        "| XOR2xp5_ASAP7_75t_L | tt | A->Y B=1 | fall | 56 | 0.5 | 0.90 | written |"
    ]

    # First landing, larger of delay and slew share per point: 0.8, 2.63 on A->Y B=0 and 0.4, 1.2 on A->Y B=1,
    # and none on B->Y A=0, which it rejected. Printed law: 0.6, 1.1 and 0.3, 1.4 and 0.7, 1.6. Smooth law:
    # 0.5, 0.95 and 0.2, 0.8 and 0.5, 1.3. Table: 0.13, 0.42 and 0.1, 0.61 and 1.15, 0.8, so B->Y A=0 is left
    # out. Gate points: 0.4, 0.55 on A->Y B=0 and 0.7, 0.4 on A->Y B=1, the 0.7 at a slew of sqrt(5 x 40) ps.
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "3", "1", "2/3", "2.63", "2/4", "1.60", "3/6", "1.30", "5/6", "1.15", "5/6",
        "B->Y A=0, rise input, 5 ps, 0.36 fF", "0.70", "A->Y B=1, rise input, 14.1421 ps, 0.72 fF",
    ]
    # gate points of INVx8: 0.2, 0.45 at tt, its larger at a slew of sqrt(40 x 320) ps
    assert summary_row(text, "INVx8_ASAP7_75t_SL", "tt")[4:] == [
        "1/1", "3.64", "1/2", "4.43", "1/2", "2.48", "1/2", "0.30", "2/2", "A->Y, fall input, 320 ps, 5.76 fF",
        "0.45", "A->Y, fall input, 113.137 ps, 2.88 fF",
    ]

    # rise point of B->Y A=0: slew 32.3 ps against 30.0 ps is 2.3 ps, of a 2 ps bound
    assert "| XOR2xp5_ASAP7_75t_L | tt | B->Y A=0 | 1.15 | slew 32.30 ps against 30.00 ps, rise input at 5 ps into 0.36 fF |" in lines

    # five tables with coarse grids 13 x 27, 18 x 20, 18 x 20, 13 x 30 and 13 x 27; errors 0.092, 0.095, 0.086,
    # 0.098 and 0.090 %; the fifth table's law errors are below the first's
    assert section_row(text, "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "5", "13 to 18", "20 to 30", "0.098", "10.1", "7.6", "10.1", "8.9",
    ]
    assert "| INVx8_ASAP7_75t_SL | tt | 1 | 13 | 22 | 0.087 | 5.5 | 4.5 | 6.2 | 5.0 |" in lines

    # AC against charge on A->Y B=0: (8.12 - 8.00) / 8.00 on net 5 beats 0.04 / 9.00 on A and 0.04 / 4.00 on Y
    assert (
        "| XOR2xp5_ASAP7_75t_L | A->Y B=0 | A -> 5 -> Y (stage Y holds A) | 2.63 | 1.10 | 0.95 | 0.42 | 0.50 | written "
        "| 0.55 | 1.50 |" in lines
    )
    # 0.20 / 6.00 on Y, and 0.04 / 1.60 on Y of INVx8, where the AC value is the smaller
    assert "| XOR2xp5_ASAP7_75t_L | A->Y B=1 | A -> Y | 1.20 | 1.40 | 0.80 | 0.61 | 1.05 | written | 0.70 | 3.33 |" in lines
    assert "| INVx8_ASAP7_75t_SL | A->Y | A -> Y | 3.64 | 4.43 | 2.48 | 0.30 | 0.41 | written | 0.45 | 2.50 |" in lines
    # (7.878 - 7.80) / 7.80 on net 5, the only entry where AC and charge differ
    assert (
        "| XOR2xp5_ASAP7_75t_L | B->Y A=0 | B -> 5 -> Y (stage Y holds B) | rejected | 1.60 | 1.30 | 1.15 | 1.20 "
        "| left out | left out | 1.00 |" in lines
    )

    # symmetric ties put the fall point of A->Y B=1 at 1.05 of the bound and the rise point of B->Y A=0 at 1.2
    assert "| XOR2xp5_ASAP7_75t_L | tt | 1.15 | 5/6 | 1.20 | 4/6 |" in lines
    assert "| XOR2xp5_ASAP7_75t_L | tt | B->Y A=0 | gate net 5 swings 0.120 V of 0.7 V in the DC transfer |" in lines
    assert lines[-1] == "Left out of the run: XOR2xp5_ASAP7_75t_L at ss."


def test_corners_keep_their_order_whatever_run_json_lists(tmp_path):
    def ss_first(run):
        run["cells"] = dict(sorted(run["cells"].items(), key=lambda item: not item[0].endswith("/ss")))

    text = render(*load(RECORDS.edited(tmp_path, "run.json", ss_first)))
    assert text.index("| INVx8_ASAP7_75t_SL | tt |") < text.index("| INVx8_ASAP7_75t_SL | ss |")
    assert text.index("### At tt") < text.index("### At ss")


@pytest.mark.parametrize("larger, named", [(0, "A->Y B=0, fall input, 320 ps, 2.88 fF"), (1, "A->Y B=1, fall input, 320 ps, 2.88 fF")])
def test_worst_table_share_names_its_arc(tmp_path, larger, named):
    def plant(record):
        # on the fall point of each arc from A, 1.40 of the bound in one and 1.30 in the other
        for index, arc in enumerate(record["arcs"][:2]):
            arc["lumped"]["table"][1]["delay_share" if index else "transition_share"] = 1.40 if index == larger else 1.30

    # with B->Y A=0's rise point at 1.15, three of the six points are within
    row = summary_row(render(*load(RECORDS.edited(tmp_path, XOR, plant))), "XOR2xp5_ASAP7_75t_L", "tt")
    assert row[11:14] == ["1.40", "3/6", named]


@pytest.mark.parametrize(
    "rise, fall, named",
    [(1.40, 1.30, "A->Y B=0, rise input, 5 ps, 0.36 fF"), (1.30, 1.40, "A->Y B=0, fall input, 320 ps, 2.88 fF")],
    ids=["rise point larger", "fall point larger"],
)
def test_worst_table_share_names_its_point(tmp_path, rise, fall, named):
    def plant(record):
        points = record["arcs"][0]["lumped"]["table"]
        points[0]["delay_share"], points[1]["transition_share"] = rise, fall

    # both points of A->Y B=0 and the rise point of B->Y A=0 past the bound
    text = render(*load(RECORDS.edited(tmp_path, XOR, plant)))
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt")[11:14] == ["1.40", "3/6", named]
    assert section_row(text, "### At tt", "XOR2xp5_ASAP7_75t_L | A->Y B=0")[6] == "1.40"


# the rise point of B->Y A=0 at 1.15 is past the bound in either case
@pytest.mark.parametrize("share, count", [(1.0, "5/6"), (1.001, "4/6")], ids=["at the bound", "just past it"])
def test_a_point_at_the_bound_is_within(tmp_path, share, count):
    def plant(record):
        record["arcs"][1]["lumped"]["table"][1]["transition_share"] = share

    assert summary_row(render(*load(RECORDS.edited(tmp_path, XOR, plant))), "XOR2xp5_ASAP7_75t_L", "tt")[12] == count


def test_left_out_arc_is_listed_and_kept_out_of_the_gate(tmp_path):
    def leave_out(record):
        # the fall point of A->Y B=1 at a delay of 42.4 ps against 40.0 ps, 1.2 of the 2 ps bound
        arc = record["arcs"][1]
        arc["lumped"]["table"][1].update(delay=42.4, delay_share=1.2)
        arc["worst"].update(share=1.2, figure="delay", slew=320.0, load=2.88, model=42.4, reference=40.0, within=2)
        arc["status"] = "left out"
        del arc["gate"]

    text = render(*load(RECORDS.edited(tmp_path, XOR, leave_out)))
    section = text.split("\n## Written and left-out arcs\n")[1].split("\n## ")[0]
    assert [line for line in section.splitlines() if line.startswith("| XOR2xp5_ASAP7_75t_L |")] == [
        "| XOR2xp5_ASAP7_75t_L | tt | A->Y B=1 | 1.20 | delay 42.40 ps against 40.00 ps, fall input at 320 ps into 2.88 fF |",
        "| XOR2xp5_ASAP7_75t_L | tt | B->Y A=0 | 1.15 | slew 32.30 ps against 30.00 ps, rise input at 5 ps into 0.36 fF |",
    ]

    # the 0.7 of A->Y B=1's gate no longer counts, and A->Y B=0's 0.55 at its fall point is left
    row = summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt")
    assert [row[4], *row[14:]] == ["1/3", "0.55", "A->Y B=0, fall input, 113.137 ps, 1.44 fF"]
    assert section_row(text, "### At tt", "XOR2xp5_ASAP7_75t_L | A->Y B=1")[6:10] == ["1.20", "1.05", "left out", "left out"]


def test_cell_without_a_written_arc_has_no_gate(tmp_path):
    def leave_out(record):
        # INVx8 at ss past the bound on its fall point: 1.2 where 0.33 was
        arc = record["arcs"][0]
        arc["lumped"]["table"][1]["delay_share"] = 1.2
        arc["worst"]["share"], arc["status"] = 1.2, "left out"
        del arc["gate"]

    text = render(*load(RECORDS.edited(tmp_path, "ss/INVx8_ASAP7_75t_SL.json", leave_out)))
    row = summary_row(text, "INVx8_ASAP7_75t_SL", "ss")
    assert [row[4], *row[14:]] == ["0/1", "none", ""]


def test_every_arc_written_is_said(tmp_path):
    def written(record):
        record["arcs"].pop()

    text = render(*load(RECORDS.edited(tmp_path, XOR, written)))
    assert "## Written and left-out arcs\n\nEvery modelled arc was written.\n" in text


@pytest.mark.parametrize(
    "larger, named",
    [(0, "A->Y B=0, fall input, 113.137 ps, 1.44 fF"), (1, "A->Y B=1, rise input, 14.1421 ps, 0.72 fF")],
    ids=["first arc larger", "second arc larger"],
)
def test_gate_is_the_larger_of_the_written_arcs(tmp_path, larger, named):
    def plant(record):
        # 0.80 of the bound on the gate of one written arc and 0.75 on the other's
        for index, arc in enumerate(record["arcs"][:2]):
            arc["gate"]["worst"]["share"] = 0.80 if index == larger else 0.75

    text = render(*load(RECORDS.edited(tmp_path, XOR, plant)))
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt")[14:] == ["0.80", named]
    gates = [section_row(text, "### At tt", f"XOR2xp5_ASAP7_75t_L | A->Y B={side}")[9] for side in (0, 1)]
    assert gates == (["0.80", "0.75"] if larger == 0 else ["0.75", "0.80"])


def table_only(folder: Path) -> None:
    """The case as a run of the table form alone writes it, with no first landing and so no rejection."""
    run = json.loads((folder / "run.json").read_text())
    run["forms"] = ["table"]
    (folder / "run.json").write_text(json.dumps(run))
    for path in folder.glob("*/*.json"):
        record = json.loads(path.read_text())
        record["forms"], record["rejected"] = ["table"], []
        for arc in record["arcs"]:
            arc["lumped"] = {"table": arc["lumped"]["table"]}
            arc.pop("first_landing", None)
        path.write_text(json.dumps(record))


def test_run_of_the_table_form_alone(tmp_path):
    folder = RECORDS.copied(tmp_path)
    table_only(folder)
    text = render(*load(folder))
    lines = text.splitlines()

    sentence = "The first landing, printed law, smooth law and symmetric ties forms were not run, and their columns read not run."
    assert sentence in text
    # the table and gate figures as in the run of every form
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "3", "0", "2/3", *["not run"] * 6, "1.15", "5/6",
        "B->Y A=0, rise input, 5 ps, 0.36 fF", "0.70", "A->Y B=1, rise input, 14.1421 ps, 0.72 fF",
    ]
    assert (
        "| XOR2xp5_ASAP7_75t_L | A->Y B=0 | A -> 5 -> Y (stage Y holds A) | not run | not run | not run | 0.42 | not run "
        "| written | 0.55 | 1.50 |" in lines
    )
    assert "| XOR2xp5_ASAP7_75t_L | tt | 1.15 | 5/6 | not run | not run |" in lines
    assert "The first landing was not run, so no arc was rejected." in lines


def test_run_without_one_form_names_it(tmp_path):
    def without_symmetric_ties(record):
        record["forms"].remove("table_symmetric")

    folder = RECORDS.edited(tmp_path, "run.json", without_symmetric_ties)
    for name in (XOR, "tt/INVx8_ASAP7_75t_SL.json", "ss/INVx8_ASAP7_75t_SL.json"):
        changed(without_symmetric_ties)(folder, name)
    assert "The symmetric ties form was not run, and its columns read not run." in render(*load(folder))


@pytest.mark.parametrize(
    "status, share, refused",
    [("written", 1.0, False), ("written", 1.001, True), ("left out", 1.001, False), ("left out", 1.0, True)],
    ids=["written at the bound", "written past it", "left out past the bound", "left out at it"],
)
def test_status_follows_the_worst_share(status, share, refused):
    run, cells = load(CASE)
    arc = cells[1]["arcs"][1]
    arc["status"], arc["worst"]["share"] = status, share
    if status == "left out":
        del arc["gate"]
    if refused:
        with pytest.raises(ReportError, match=re.escape(f"XOR2xp5_ASAP7_75t_L/tt: arcs[1] is {status} with a worst share of {share:g}")):
            render(run, cells)
    else:
        assert section_row(render(run, cells), "### At tt", "XOR2xp5_ASAP7_75t_L | A->Y B=1")[8] == status


@pytest.mark.parametrize("first, last", [(0.099, 0.097), (0.097, 0.099)], ids=["first table larger", "last table larger"])
def test_worst_interpolation_error_over_the_tables(tmp_path, first, last):
    def plant(record):
        record["tables"][0]["interpolation_error_pct"] = first
        record["tables"][3]["interpolation_error_pct"] = last

    text = render(*load(RECORDS.edited(tmp_path, XOR, plant)))
    assert section_row(text, "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt")[5] == "0.099"


@pytest.mark.parametrize("nmos, pmos", [(14.0, 13.0), (13.0, 14.0)], ids=["NMOS larger", "PMOS larger"])
def test_worst_law_error_over_both_devices_and_every_table(tmp_path, nmos, pmos):
    def plant(record):
        record["tables"][1]["laws"]["smooth"]["nmos"]["errors"]["saturation"]["worst_pct"] = nmos
        record["tables"][2]["laws"]["smooth"]["pmos"]["errors"]["saturation"]["worst_pct"] = pmos

    row = section_row(render(*load(RECORDS.edited(tmp_path, XOR, plant))), "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt")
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

    text = render(*load(RECORDS.edited(tmp_path, XOR, plant)))
    assert section_row(text, "### At tt", "XOR2xp5_ASAP7_75t_L | A->Y B=1")[-1] == difference


def test_region_without_held_back_point_prints_none():
    text = render(*load(CASE))
    assert "| INVx8_ASAP7_75t_SL | ss | 1 | 13 | 22 | 0.081 | 7.6 | 5.0 | 4.3 | none |" in text.splitlines()


def test_cell_with_every_arc_rejected_prints_none(tmp_path):
    def rejected(record):
        record["arcs"], record["tables"] = [], []

    text = render(*load(RECORDS.edited(tmp_path, XOR, rejected)))
    assert summary_row(text, "XOR2xp5_ASAP7_75t_L", "tt") == [
        "XOR2xp5_ASAP7_75t_L", "tt", "0", "1", "0/0", "none", "0/0", "none", "0/0", "none", "0/0", "none", "0/0", "",
        "none", "",
    ]
    assert section_row(text, "## Stage tables", "XOR2xp5_ASAP7_75t_L | tt")[2:] == ["0", *["none"] * 7]
    assert "| XOR2xp5_ASAP7_75t_L | tt | none | 0/0 | none | 0/0 |" in text.splitlines()


def test_commit_with_changes_is_named(tmp_path):
    folder = RECORDS.edited(tmp_path, "run.json", lambda run: run.update(commit="abc1234+changes"))
    assert "at commit abc1234 with uncommitted changes in" in render(*load(folder))


def no_run(folder):
    (folder / "run.json").unlink()


def no_cell(folder):
    (folder / XOR).unlink()


def garbled(folder):
    (folder / XOR).write_text('{"cell": "XOR2xp5_ASAP7_75t_L", "arcs": [')


def changed(change):
    def damage(folder, name=XOR):
        path = folder / name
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


def run_changed(change):
    def damage(folder):
        path = folder / "run.json"
        run = json.loads(path.read_text())
        change(run)
        path.write_text(json.dumps(run))

    return damage


def rejected_without_first_landing(folder):
    table_only(folder)
    changed(lambda record: record["rejected"].append({"arc": "B->Y A=0", "reason": "gate net 5 swings 0.120 V"}))(folder)


@pytest.mark.parametrize(
    "damage, message",
    [
        (no_run, "run.json is missing"),
        (no_cell, "XOR2xp5_ASAP7_75t_L.json is missing"),
        (garbled, "XOR2xp5_ASAP7_75t_L.json cannot be read"),
        (changed(arcless), "XOR2xp5_ASAP7_75t_L/tt: no arc was modelled or rejected"),
        (changed(no_symmetric_ties), "XOR2xp5_ASAP7_75t_L/tt: arcs[1].lumped.table_symmetric is missing, and forms names it"),
        (changed(no_interpolation_error), "XOR2xp5_ASAP7_75t_L/tt: tables[2].interpolation_error_pct is missing"),
        (run_changed(lambda run: run.pop("forms")), "run.json: forms is missing"),
        (run_changed(lambda run: run.update(forms=["printed", "smooth"])), "run.json: forms ['printed', 'smooth'] are not"),
        (run_changed(lambda run: run.update(forms=["table", "table"])), "run.json: forms ['table', 'table'] are not"),
        (run_changed(lambda run: run.update(forms=["table", "spline"])), "run.json: forms ['table', 'spline'] are not"),
        (
            changed(lambda record: record.update(forms=["table"])),
            "XOR2xp5_ASAP7_75t_L/tt: forms ['table'] are not the forms ['first_landing', 'table', 'printed', 'smooth', "
            "'table_symmetric'] of run.json",
        ),
        (rejected_without_first_landing, "XOR2xp5_ASAP7_75t_L/tt: arcs are rejected, and the first landing was not run"),
    ],
    ids=[
        "no run.json", "no cell file", "garbled cell file", "no arcs", "no symmetric-tie points", "no interpolation error",
        "no forms", "forms without the table", "a form twice", "unknown form", "forms unlike run.json's",
        "rejection without a first landing",
    ],
)
def test_refusals(tmp_path, capsys, damage, message):
    folder = RECORDS.copied(tmp_path)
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


def unknown_status(record):
    record["arcs"][1]["status"] = "pending"


def written_without_gate(record):
    del record["arcs"][0]["gate"]


def left_out_with_gate(record):
    record["arcs"][2]["gate"] = record["arcs"][0]["gate"]


def no_worst(record):
    del record["arcs"][1]["worst"]


def no_gate_points(record):
    record["arcs"][1]["gate"]["points"] = []


def no_review_worst(record):
    del record["arcs"][1]["review"]["worst"]


def other_figure(record):
    record["arcs"][0]["gate"]["worst"]["figure"] = "power"


def no_table_points(record):
    del record["arcs"][2]["lumped"]["table"]


def first_landing_of_a_kept_arc(record):
    # B->Y A=0 has none, as the first landing rejected it; A->Y B=0 was not rejected
    del record["arcs"][0]["lumped"]["first_landing"]


@pytest.mark.parametrize(
    "damage, message",
    [
        (unknown_status, "arcs[1].status = 'pending' is neither written nor left out"),
        (written_without_gate, "arcs[0] is written and has no gate"),
        (left_out_with_gate, "arcs[2] is left out and has a gate"),
        (no_worst, "arcs[1].worst is missing"),
        (no_gate_points, "arcs[1].gate.points = [] is not a list of values"),
        (no_review_worst, "arcs[1].review.worst is missing"),
        (other_figure, "arcs[0].gate.worst.figure = 'power' is not delay or transition"),
        (no_table_points, "arcs[2].lumped.table is missing, and forms names it"),
        (first_landing_of_a_kept_arc, "arcs[0].lumped.first_landing is missing, and forms names it"),
    ],
    ids=[
        "unknown status", "written without gate", "left out with gate", "no worst point", "no gate points", "no review worst",
        "unknown figure",
        "no table points", "first landing of a kept arc",
    ],
)
def test_render_refuses_garbled_arcs(damage, message):
    run, cells = load(CASE)
    damage(cells[1])
    with pytest.raises(ReportError, match=re.escape(f"XOR2xp5_ASAP7_75t_L/tt: {message}")):
        render(run, cells)


def test_command_writes_the_report(tmp_path):
    output = tmp_path / "reports" / "drivers.md"
    assert cli(["report-drivers", str(CASE), str(output)]) == 0
    assert output.read_text() == render(*load(CASE))
