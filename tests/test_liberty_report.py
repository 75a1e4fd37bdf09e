"""reports/liberty.md from a cut-down signoff report and its reference tables."""

import json
import shutil
from pathlib import Path

import pytest

from ubiety_pi.correlate.liberty_report import ArcError, ReportError, _worst, arc_errors, kit_medians, render, step_study

CASE = Path(__file__).parent / "cases" / "signoff_report"
INVERTER = "INVx8_ASAP7_75t_SL"
BUFFER = "BUFx4_ASAP7_75t_L"


def copied(tmp_path: Path) -> Path:
    folder = tmp_path / "ubiety"
    shutil.copytree(CASE, folder)
    return folder / "report.json"


def edited(tmp_path: Path, change) -> Path:
    path = copied(tmp_path)
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    return path


def arc_item(report: dict, name: str) -> dict:
    return next(item for item in report["checks"]["arcs"]["items"] if item["name"] == name)


def without_arc_items(cell: str, corner: str, between: bool):
    def change(report):
        items = report["checks"]["arcs"]["items"]
        items[:] = [
            item for item in items if not (item["name"].startswith(f"{cell}/{corner}/") and item["name"].endswith("/between") == between)
        ]

    return change


def test_kit_medians_per_corner_and_cell():
    medians = kit_medians(CASE, ["tt", "ss"])

    # tt: inverter 1, 4, 2 %, buffer 3, 6 %; ss: inverter 5, 8 %, buffer 2, 10, 1 %
    expected = {
        ("*", "tt"): (3.0, 5),
        (INVERTER, "tt"): (2.0, 3),
        (BUFFER, "tt"): (4.5, 2),
        ("*", "ss"): (5.0, 5),
        (INVERTER, "ss"): (6.5, 2),
        (BUFFER, "ss"): (2.0, 3),
    }
    assert set(medians) == set(expected)
    for key, value in expected.items():
        assert medians[key] == pytest.approx(value)


def test_render_shows_medians_and_worst_share_of_bound():
    lines = render(CASE / "report.json", "abc1234").splitlines()

    assert any("at commit abc1234, signoff 1.6c, verdict OPEN." in line for line in lines)
    assert "| tt | 3.00 % | 5 |" in lines
    assert "| ss | 5.00 % | 5 |" in lines

    # Inverter at tt on grid: 3 ps against 97 ps is 0.62 of 4.85 ps, more than the slew's
    # 1.2 ps (13.6 %, 0.60 of 2 ps) and the rise's 4 ps (0.41 of 9.8 ps).
    # Between points: 51.5 ps, the slower side state, is 1.5 ps off, 0.58 of 2.575 ps; the slew's 1 ps is
    # 0.50 of 2 ps. At ss the slower of 79.0 and 79.6 ps is the reference.
    assert lines[-4:] == [
        f"| {BUFFER} | tt | 4.50 % | -2.44 % (-1.00 ps) | +4.35 % (+0.50 ps) |",
        f"| {BUFFER} | ss | 2.00 % | +1.69 % (+1.00 ps) | -0.99 % (-0.25 ps) |",
        f"| {INVERTER} | tt | 2.00 % | +3.09 % (+3.00 ps) | -2.91 % (-1.50 ps) |",
        f"| {INVERTER} | ss | 6.50 % | +0.50 % (+0.40 ps) | -1.64 % (-0.50 ps) |",
    ]


@pytest.mark.parametrize(
    "table, ngspice, share, outside",
    [
        (100.0, 94.9, 5.1 / (0.05 * 94.9), True),
        (100.0, 95.3, 4.7 / (0.05 * 95.3), False),
        (100.0, 105.3, 5.3 / (0.05 * 105.3), True),
        (100.0, 105.2, 5.2 / (0.05 * 105.2), False),
        (10.0, 7.9, 2.1 / 2.0, True),
        (10.0, 8.1, 1.9 / 2.0, False),
    ],
)
def test_share_of_bound_each_side_of_limit(table, ngspice, share, outside):
    error = ArcError(f"{INVERTER}/tt/delay/A-Y/fall", table, ngspice)

    assert error.share_of_bound == pytest.approx(share)
    assert (error.share_of_bound > 1.0) is outside


@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst last"])
def test_worst_is_largest_share_of_bound(order):
    errors = [
        ArcError("delay/A-Y/fall", 100.0, 97.0),
        ArcError("slew/A-Y/fall", 10.0, 8.8),
        ArcError("delay/A-Y/rise", 200.0, 196.0),
    ][::order]

    assert _worst(errors) == "+3.09 % (+3.00 ps)"


@pytest.mark.parametrize(
    "simulated, slowest",
    [([50.5, 51.5], 51.5), ([51.5, 50.5], 51.5), ([48.0, 50.5], 50.5), ([50.5, 48.0], 50.5)],
)
def test_slowest_side_state_is_the_reference(simulated, slowest):
    item = {"name": f"{INVERTER}/tt/delay/A-Y/fall", "table_ps": 50.0, "ngspice_ps": simulated}

    (error,) = arc_errors({"checks": {"arcs": {"items": [item]}}})[(INVERTER, "tt", False)]

    assert error.ngspice_ps == slowest


def test_missing_report(tmp_path):
    with pytest.raises(ReportError, match="is missing"):
        render(tmp_path / "report.json", "abc1234")


def test_report_not_json(tmp_path):
    path = copied(tmp_path)
    path.write_text("verdict: OPEN\n")

    with pytest.raises(ReportError, match="is not JSON"):
        render(path, "abc1234")


def test_missing_reference_csv(tmp_path):
    path = copied(tmp_path)
    (path.parent / "models" / "reference.ss.csv").unlink()

    with pytest.raises(ReportError, match=r"reference\.ss\.csv is missing"):
        render(path, "abc1234")


def edited_table(tmp_path: Path, corner: str, change) -> Path:
    path = copied(tmp_path)
    table = path.parent / "models" / f"reference.{corner}.csv"
    table.write_text(change(table.read_text()))
    return path


@pytest.mark.parametrize(
    "corner, change, message",
    [
        ("ss", lambda text: text.replace(",110,100", ",11O,100"), "unreadable row"),
        ("tt", lambda text: text.replace(",97,100", ",97,0"), "kit value 0"),
        ("tt", lambda text: text + "BUFx4_ASAP7_75t_L,A-Y\n", "unreadable row"),
    ],
    ids=["garbled number", "zero kit value", "short row"],
)
def test_bad_reference_row_stops(tmp_path, corner, change, message):
    path = edited_table(tmp_path, corner, change)

    with pytest.raises(ReportError, match=message):
        render(path, "abc1234")


def test_constraint_rows_stay_out_of_median(tmp_path):
    setup = "DFFHQNx1_ASAP7_75t_R,CLK-D,setup_rising,rise_constraint,0 0,190,100\n"
    path = edited_table(tmp_path, "tt", lambda text: text + setup)

    assert kit_medians(path.parent, ["tt"])[("*", "tt")] == (3.0, 5)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda report: report["checks"].pop("arcs"), "has no arcs items"),
        (lambda report: report["checks"].pop("reference"), "has no reference items"),
        (lambda report: arc_item(report, f"{BUFFER}/ss/delay/A-Y/fall").pop("table_ps"), "has no table_ps"),
        (lambda report: report["figures"].update(kit_median_error_ss_plain_pct=5.1), "signoff's kit_median_error_ss_plain_pct is 5.1"),
        (without_arc_items(BUFFER, "ss", between=True), f"{BUFFER} at ss lacks on-grid or between-point"),
        (without_arc_items(BUFFER, "ss", between=False), f"{BUFFER} at ss lacks on-grid or between-point"),
    ],
    ids=["no arcs", "no reference", "no table_ps", "median disagrees", "no between points", "no on-grid points"],
)
def test_incomplete_report_stops(tmp_path, change, message):
    path = edited(tmp_path, change)

    with pytest.raises(ReportError, match=message):
        render(path, "abc1234")


@pytest.mark.parametrize("shift, stops", [(0.0009, False), (0.0011, True)])
def test_median_agreement_either_side_of_rounding_allowance(tmp_path, shift, stops):
    path = copied(tmp_path)
    report = json.loads(path.read_text())
    report["figures"]["kit_median_error_tt_plain_pct"] += shift
    path.write_text(json.dumps(report))

    if stops:
        with pytest.raises(ReportError, match="kit_median_error_tt_plain_pct"):
            render(path, "abc1234")
    else:
        render(path, "abc1234")


def test_step_study_gives_cost_against_old_rule():
    lines = step_study(CASE / "step_study.json", "transition/20")

    assert "| transition/20 | 0.200 | 0.40 | 1.60 | 3 | INVx8_ASAP7_75t_SL/tt/A->Y/rise/320/5.76 slew | +0.0800 ps |" in lines
    assert "| stop/1000 | 0.500 | 1.00 | 0.25 | 0 | INVx8_ASAP7_75t_SL/tt/A->Y/fall/5/368.64 delay | -0.0335 ps |" in lines
    assert any("The transition decks use transition/20." in line for line in lines)


def test_step_study_must_hold_rule_in_use():
    with pytest.raises(ReportError, match="rule in use"):
        step_study(CASE / "step_study.json", "transition/40")


@pytest.mark.parametrize("change", [lambda r: r.pop("rules"), lambda r: r["rules"].pop(0), lambda r: r.update(points="x")])
def test_garbled_step_study_stops(tmp_path, change):
    record = json.loads((CASE / "step_study.json").read_text())
    change(record)
    path = tmp_path / "step_study.json"
    path.write_text(json.dumps(record))

    with pytest.raises(ReportError, match="not a step study record"):
        step_study(path, "transition/20")


def test_missing_step_study(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        step_study(tmp_path / "step_study.json", "transition/20")
