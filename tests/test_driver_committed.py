"""The committed driver models: what a corner file keeps, the sample comparison and the pending rows."""

import copy
import json
from pathlib import Path

import pytest

from ubiety_pi.drivers import committed
from ubiety_pi.drivers.gate import LEFT_OUT, WRITTEN
from ubiety_pi.drivers.library import ModelError, read_corner
from ubiety_pi.drivers.review import REVIEW_POINTS, points_of, read_points

CELL = "XOR2xp5_ASAP7_75t_L"
LAW = {"saturation_gain": 1e-3, "linear_gain": 3e-3, "threshold": 0.2, "alpha": 1.2, "sigma": 0.5}


def worst(share, figure="transition"):
    return {
        "share": share, "figure": figure, "input_edge": "rise", "output_edge": "fall", "slew": 320.0, "load": 2.88,
        "model": 38.37, "reference": 36.24, "within": 17, "points": 18,
    }


def table(net, on_current):
    return {
        "net": net, "gate": "A", "held": {}, "fine": [71, 141], "coarse": [2, 3], "on_current": on_current,
        "separation": 0.01, "interpolation_error_pct": 0.02,
        "current": {"gate": [0.0, 0.7], "output": [-0.3, 0.35, 1.0], "current": [[1e-4, 0.0, -2e-4], [3e-4, 1e-4, -1e-4]]},
        "laws": {form: {device: {"model": dict(LAW), "errors": {}} for device in ("nmos", "pmos")} for form in ("printed", "smooth")},
    }


def arc(related, side, status, tables, share):
    found = {
        "related": related, "output": "Y", "side": side, "side_label": "", "sense": "negative_unate",
        "chain": [{"net": "Y", "gate": related, "held": [], "tables": {"rise": tables[0], "fall": tables[1]}}],
        "capacitance": {"nets": [related, "Y"], "matrix": [[0.4e-15, -1.2e-15], [-1.1e-15, 1.4e-15]], "ac": [], "ground": []},
        "lumped": {"table": [], "printed": [{"delay_share": 2.0, "transition_share": 0.1, "input_edge": "fall",
                                             "output_edge": "rise", "slew": 5.0, "load": 0.36, "delay": 12.0,
                                             "delay_reference": 8.0, "transition": 9.0, "transition_reference": 9.1}]},
        "status": status,
        "worst": worst(share),
    }
    if status == WRITTEN:
        found["gate"] = {"points": [], "worst": worst(0.48)}
        found["review"] = {"points": [], "worst": {**worst(0.61), "points": 1, "within": 1}}
    return found


def record(corner="ff"):
    return {
        "cell": CELL, "corner": corner, "vdd": 0.77, "temperature": 0, "units": {"time": "1ps", "capacitance": "1ff"},
        "forms": ["table", "printed"],
        "tables": [table("Y", 1e-3), table("N", 2e-3), table("Y", 3e-3)],
        "arcs": [arc("A", {"B": 0}, WRITTEN, (0, 2), 0.86), arc("B", {"A": 0}, LEFT_OUT, (1, 1), 1.06)],
    }


def corner_file(corner="ff"):
    return committed.corner_file(corner, [record(corner)], "ubiety-pi drivers", "abc1234")


def test_cell_model_keeps_only_the_written_arcs_tables():
    model = committed.cell_model(record())

    # table 1 serves only the left-out arc, so tables 0 and 2 become 0 and 1
    assert [entry["on_current"] for entry in model["tables"]] == [1e-3, 3e-3]
    written, left_out = model["arcs"]
    assert written["chain"][0]["tables"] == {"rise": 0, "fall": 1}
    assert written["gate"]["share"] == 0.48 and written["capacitance"]["matrix"][0][1] == -1.2e-15
    assert written["review"]["share"] == 0.61 and "review" not in left_out
    assert left_out["status"] == LEFT_OUT and "chain" not in left_out and left_out["worst"]["share"] == 1.06
    assert left_out["law"]["printed"]["share"] == 2.0
    assert set(model["tables"][0]["laws"]["smooth"]["nmos"]) == {"model"}


def test_rebuilt_sample_equal_to_the_committed_one_passes():
    assert committed.compare_corner(corner_file(), corner_file()) == []


CHANGES = [
    ("current", lambda content, f: content["cells"][CELL]["tables"][1]["current"]["current"][0].__setitem__(0, 1e-4 + f * 3e-3)),
    ("capacitance", lambda content, f: content["cells"][CELL]["arcs"][0]["capacitance"]["matrix"][1].__setitem__(1, 1.4e-15 + f * 1.4e-15)),
    ("alpha", lambda content, f: content["cells"][CELL]["tables"][0]["laws"]["smooth"]["pmos"]["model"].__setitem__("alpha", 1.2 * (1 + f))),
    ("gate share", lambda content, f: content["cells"][CELL]["arcs"][0]["gate"].__setitem__("share", 0.48 + f)),
    ("review share", lambda content, f: content["cells"][CELL]["arcs"][0]["review"].__setitem__("share", 0.61 + f)),
]
SHARES = {
    "current": committed.CURRENT_SHARE,
    "capacitance": committed.CAPACITANCE_SHARE,
    "alpha": committed.LAW_SHARE,
    "gate share": committed.SHARE_DIFFERENCE,
    "review share": committed.SHARE_DIFFERENCE,
}


@pytest.mark.parametrize("name, change", CHANGES, ids=[name for name, _ in CHANGES])
def test_refit_just_past_the_tolerance_fails_and_just_inside_passes(name, change):
    tolerance = SHARES[name]
    # the table of on-current 3e-3 scales the current; the capacitance's scale is its largest entry, 1.4e-15
    inside, outside = corner_file(), corner_file()
    change(inside, 0.9 * tolerance)
    change(outside, 1.1 * tolerance)

    assert committed.compare_corner(inside, corner_file()) == []
    (difference,) = committed.compare_corner(outside, corner_file())
    assert name.split()[0] in difference


def test_left_out_arc_that_becomes_written_fails():
    rebuilt = corner_file()
    rebuilt["cells"][CELL]["arcs"][1]["status"] = WRITTEN
    (difference,) = committed.compare_corner(rebuilt, corner_file())
    assert "B->Y A=0 status" in difference


@pytest.mark.parametrize("side", ["rebuilt", "committed"])
def test_review_run_on_one_side_only_fails(side):
    files = {"rebuilt": corner_file(), "committed": corner_file()}
    del files[side]["cells"][CELL]["arcs"][0]["review"]

    (difference,) = committed.compare_corner(files["rebuilt"], files["committed"])
    assert "A->Y B=0 review run" in difference


def test_missing_cell_or_field_is_a_difference():
    rebuilt = corner_file()
    del rebuilt["cells"][CELL]["tables"][0]["laws"]
    assert "cannot be compared (KeyError" in committed.compare_corner(rebuilt, corner_file())[-1]
    rebuilt = {**corner_file(), "cells": {}}
    assert "ff cells" in committed.compare_corner(rebuilt, corner_file())[0]


def test_missing_or_garbled_model_file_fails(tmp_path, capsys):
    built, kept = tmp_path / "built", tmp_path / "kept"
    for folder in (built, kept):
        committed.write_corner(folder / "ff.json", corner_file())
    assert committed.main(built, kept, ["ff"]) == 0

    (kept / "ff.json").write_text('{"corner": "ff", "cells": ')
    assert committed.main(built, kept, ["ff"]) == 1
    assert "cannot be read" in capsys.readouterr().err
    (kept / "ff.json").unlink()
    assert committed.main(built, kept, ["ff"]) == 1
    assert "ff.json is missing" in capsys.readouterr().err


def test_pending_rows_name_each_left_out_arc_and_the_law():
    rows = dict(committed.pending_rows([corner_file()]))

    assert list(rows) == [f"drivers:{CELL}/ff/B->Y/A=0", f"drivers:law/{CELL}/ff"]
    assert rows[f"drivers:{CELL}/ff/B->Y/A=0"] == (
        "Left out: its table-current chain misses the lumped-load check by 1.06 of the bound (slew 38.37 ps against "
        "36.24 ps, rise input at 320 ps into 2.88 fF), 17 of 18 points within, at abc1234."
    )
    # printed law on both arcs: 2.0 of the bound on the delay, 12 ps against 8 ps, 0 of 1 point within on each
    assert rows[f"drivers:law/{CELL}/ff"].endswith(
        "printed 2.00, 0 of 2 points within (A->Y/B=0, delay 12.00 ps against 8.00 ps, fall input at 5 ps into 0.36 fF)."
    )


def test_law_within_the_bound_gets_no_row():
    content = corner_file()
    for entry in content["cells"][CELL]["arcs"]:
        entry["law"]["printed"]["share"] = 0.9
    assert [key for key, _ in committed.pending_rows([content])] == [f"drivers:{CELL}/ff/B->Y/A=0"]


def test_pending_block_is_replaced_in_place():
    text = "# head\nplan:a  one\n\n" + committed.rewrite_pending("", [("drivers:x", "old")]).lstrip() + "plan:b  two\n"

    rewritten = committed.rewrite_pending(text, [("drivers:y", "new")])

    lines = rewritten.splitlines()
    assert lines[:2] == ["# head", "plan:a  one"] and lines[-1] == "plan:b  two"
    assert any(line.startswith("drivers:y") and line.endswith("new") for line in lines)
    assert not any(line.startswith("drivers:x") for line in lines)
    with pytest.raises(ModelError, match="no '# End of the driver rows'"):
        committed.rewrite_pending(committed.BLOCK_START + "\n", [])


def test_corner_file_refuses_a_record_of_another_corner():
    with pytest.raises(ModelError, match="of corner tt, not ff"):
        committed.corner_file("ff", [record("tt")], "ubiety-pi drivers", None)


def test_written_file_reads_back(tmp_path):
    committed.write_corner(tmp_path / "ff.json", corner_file())
    assert json.loads((tmp_path / "ff.json").read_text()) == copy.deepcopy(corner_file())


ROOT = Path(__file__).parents[1]
CORNERS = ("tt", "ss", "ff")
SAMPLE = ("INVx8_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_L")


def test_committed_pending_rows_follow_the_committed_models():
    files = [read_corner((ROOT / "drivers") / f"{corner}.json", corner) for corner in CORNERS]
    text = (ROOT / "signoff" / "pending").read_text()

    assert committed.rewrite_pending(text, committed.pending_rows(files)) == text


def test_committed_sample_is_the_sample_of_the_committed_models():
    for corner in CORNERS:
        whole = read_corner((ROOT / "drivers") / f"{corner}.json", corner)
        sample = read_corner((ROOT / "drivers") / "sample" / f"{corner}.json", corner)
        assert sorted(sample["cells"]) == sorted(SAMPLE)
        assert all(sample["cells"][cell] == whole["cells"][cell] for cell in SAMPLE)


def test_law_form_that_differs_fails():
    rebuilt = corner_file()
    rebuilt["cells"][CELL]["tables"][0]["laws"]["smooth"]["nmos"]["model"]["form"] = "printed"
    committed_file = corner_file()
    committed_file["cells"][CELL]["tables"][0]["laws"]["smooth"]["nmos"]["model"]["form"] = "smooth"

    (difference,) = committed.compare_corner(rebuilt, committed_file)
    assert "smooth nmos form" in difference


def test_every_committed_written_arc_holds_its_gate_and_review_points():
    # make run gates every cell; CI resimulates only the sample, so the committed figures are held here
    review = read_points(ROOT / REVIEW_POINTS)
    for corner in CORNERS:
        for cell, entry in read_corner(ROOT / "drivers" / f"{corner}.json", corner)["cells"].items():
            expected = len(points_of(review, cell, corner))
            for arc in entry["arcs"]:
                name = f"{cell} {corner} {arc['related']}->{arc['output']} {arc['side']}"
                if arc["status"] == WRITTEN:
                    assert arc["worst"]["share"] <= 1.0 and arc["gate"]["share"] <= 1.0, name
                    if expected:
                        assert arc["review"]["points"] == expected and arc["review"]["share"] <= 1.0, name
                    else:
                        assert "review" not in arc, name
                else:
                    assert arc["status"] == LEFT_OUT and arc["worst"]["share"] > 1.0, name


def test_every_review_point_names_a_cell_and_corner_of_the_models():
    for point in read_points(ROOT / REVIEW_POINTS):
        cells = read_corner(ROOT / "drivers" / f"{point.corner}.json", point.corner)["cells"]
        assert point.cell in cells, point
