"""The committed list of review points, and its refusals."""

from pathlib import Path

import pytest

from ubiety_pi.drivers.review import REVIEW_POINTS, ReviewError, ReviewPoint, points_of, read_points

ROOT = Path(__file__).parents[1]
ENTRY = "  - {cell: XOR2xp5_ASAP7_75t_L, corner: ss, input_edge: fall, slew: 68, load: 0.576, found_on: B->Y/A=1}\n"


def written(tmp_path, text):
    path = tmp_path / "review_points.yaml"
    path.write_text(text)
    return path


def test_committed_list_reads():
    points = read_points(ROOT / REVIEW_POINTS)

    assert ReviewPoint("XOR2xp5_ASAP7_75t_L", "ss", "fall", 68.0, 0.576, "B->Y/A=1") in points


def test_points_of_one_cell_and_corner_in_the_list_order(tmp_path):
    text = "points:\n" + ENTRY + ENTRY.replace("68", "56").replace("0.576", "0.36") + ENTRY.replace("ss", "tt")

    points = read_points(written(tmp_path, text))

    assert points_of(points, "XOR2xp5_ASAP7_75t_L", "ss") == [("fall", 68.0, 0.576), ("fall", 56.0, 0.36)]
    assert points_of(points, "XOR2xp5_ASAP7_75t_L", "ff") == []
    assert points_of(points, "INVx8_ASAP7_75t_SL", "ss") == []


def test_missing_list_is_refused(tmp_path):
    with pytest.raises(ReviewError, match="cannot be read"):
        read_points(tmp_path / "none.yaml")


@pytest.mark.parametrize(
    "text, message",
    [
        ("points: [\n", "cannot be read"),
        ("{}\n", "no list of review points"),
        ("points: 3\n", "no list of review points"),
        ("points:\n" + ENTRY.replace(", found_on: B->Y/A=1", ""), "exactly the keys"),
        ("points:\n" + ENTRY.replace("}", ", delay: 3}"), "exactly the keys"),
        ("points:\n" + ENTRY.replace("slew: 68", "slew: 0"), "slew = 0 is not a positive number"),
        ("points:\n" + ENTRY.replace("load: 0.576", "load: '0.576'"), "load = '0.576' is not a positive number"),
        ("points:\n" + ENTRY.replace("load: 0.576", "load: .nan"), "is not a positive number"),
        ("points:\n" + ENTRY.replace("input_edge: fall", "input_edge: falling"), "neither rise nor fall"),
        ("points:\n" + ENTRY.replace("corner: ss", "corner: ''"), "is not a name"),
        ("points:\n" + ENTRY + ENTRY, "twice"),
        ("points:\n  - fall\n", "exactly the keys"),
    ],
)
def test_garbled_list_is_refused(tmp_path, text, message):
    with pytest.raises(ReviewError, match=message):
        read_points(written(tmp_path, text))
