"""reports/lines.md from two small bench records, short and paper."""

from pathlib import Path

import pytest

from report_cases import CaseFolder
from ubiety_pi.cli import main as cli
from ubiety_pi.correlate.lines_report import ReportError, fixed, render

CASE = Path(__file__).parent / "cases" / "lines_report"
RECORDS = CaseFolder(CASE, "xtalk")


@pytest.mark.parametrize(
    "value, digits, signed, text",
    [
        (0.0012345 * 1e3, 3, False, "1.235"),
        (1.2345e-10 * 1e12, 2, False, "123.45"),
        ((0.0012001 - 0.0012345) * 1e3, 3, True, "-0.034"),
        ((0.0012352 - 0.0012345) * 1e3, 3, True, "+0.001"),
        ((0.0012341 - 0.0012345) * 1e3, 3, True, "+0.000"),
    ],
    ids=["mV half up", "ps", "negative difference", "positive difference", "rounded zero"],
)
def test_fixed(value, digits, signed, text):
    assert fixed(value, digits, signed) == text


def test_render_follows_list_and_records():
    lines = render(CASE, CASE / "cases.list").splitlines()

    assert lines[2].endswith("and `make report-lines` at commit abc1234.")
    assert lines.index("| short | functional | 10, 20, 40 | 0.200 | 4.00 | 0.067 | 0.067 |") < lines.index(
        "| paper | functional | 10, 20, 40 | 0.900 | 4.44 | 0.300 | 0.261 |"
    )
    assert "| paper | FDTD | 64 | 250.00 | 4000 | 0.84 | 3.100 | victim | out-phase | 42.00 |" in lines
    assert "| paper | MRTD | 32 | 125.00 | 8000 | 1.50 | 1.100 | aggressor | functional | 30.00 |" in lines

    # ladder 1.2345 mV, FDTD 1.2001 mV, MRTD 1.2352 mV; 123.45 ps in phase, FDTD 125 ps, MRTD 123.4 ps
    assert "| paper | functional peak (mV) | 1.235 | 1.200 | -0.034 | 1.235 | +0.001 |" in lines
    assert "| paper | in-phase delay (ps) | 123.45 | 125.00 | +1.55 | 123.40 | -0.05 |" in lines
    assert any("within 0.420 mV of the ladder" in line for line in lines)
    assert "| out-phase delay (ps) | 200.00 | 200.01 | +0.01 |" in lines


def test_uncommitted_changes_are_named(tmp_path):
    folder = RECORDS.copied(tmp_path)
    for case in ("short", "paper"):
        path = folder / f"{case}.json"
        path.write_text(path.read_text().replace('"abc1234"', '"abc1234+changes"'))

    assert "at commit abc1234 with uncommitted changes." in render(folder, folder / "cases.list")


def no_field(*keys):
    def change(record):
        for key in keys[:-1]:
            record = record[key]
        record.pop(keys[-1])

    return change


@pytest.mark.parametrize(
    "case, change, message",
    [
        ("paper", no_field("mrtd", "worst_at", "time_s"), r"paper\.json: mrtd\.worst_at\.time_s is missing"),
        ("short", no_field("ladder", "figures", "out_phase", "delay_s"), r"ladder\.figures\.out_phase\.delay_s is missing"),
        ("paper", no_field("modal"), r"paper\.json: modal is missing"),
        ("short", lambda record: record["fdtd"].update(waveform_error_v=None), r"fdtd\.waveform_error_v = None is not a number"),
        (
            "short",
            lambda record: record["ladder"]["modes"]["in_phase"].update(changes_v=[]),
            r"ladder\.modes\.in_phase\.changes_v = \[\] is not a list of values",
        ),
        ("short", lambda record: record.update(commit="def5678"), "different commits: short at def5678, paper at abc1234"),
        ("paper", lambda record: record.update(case="short"), "holds case short, not paper"),
    ],
    ids=["no worst time", "no ladder delay", "no modal block", "null error", "no ladder changes", "two commits", "wrong case"],
)
def test_incomplete_records_stop(tmp_path, case, change, message):
    folder = RECORDS.edited(tmp_path, f"{case}.json", change)

    with pytest.raises(ReportError, match=message):
        render(folder, folder / "cases.list")


def test_listed_case_without_record_stops(tmp_path):
    folder = RECORDS.copied(tmp_path)
    (folder / "short.json").unlink()

    with pytest.raises(ReportError, match=r"short\.json is missing, and case short is on"):
        render(folder, folder / "cases.list")


def test_command_writes_report_or_stops(tmp_path, capsys):
    output = tmp_path / "reports" / "lines.md"
    arguments = ["report-lines", str(CASE), str(output), "--cases", str(CASE / "cases.list")]

    assert cli(arguments) == 0
    assert output.read_text() == render(CASE, CASE / "cases.list")

    folder = RECORDS.copied(tmp_path)
    (folder / "paper.json").unlink()
    assert cli(["report-lines", str(folder), str(tmp_path / "again.md"), "--cases", str(folder / "cases.list")]) == 1
    assert "paper.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "again.md").exists()
