"""Which driver arcs are written, the gate's points and worst, and the count of unlisted arcs."""

import math

import pytest

from ubiety_pi.drivers import DriverError
from ubiety_pi.drivers.gate import (
    LEFT_OUT,
    WRITTEN,
    choose,
    gate_grid,
    pending_key,
    reviewed,
    unlisted,
    worst_arc,
    worst_point,
)

CELL = "XOR2xp5_ASAP7_75t_L"
EDGES = ("rise", "fall")


def point(input_edge="rise", slew=40.0, load=1.44, delay_share=0.5, transition_share=0.5):
    return {
        "input_edge": input_edge,
        "output_edge": "fall" if input_edge == "rise" else "rise",
        "slew": slew,
        "load": load,
        "delay": 20.0 + delay_share,
        "delay_reference": 20.0,
        "transition": 30.0 + transition_share,
        "transition_reference": 30.0,
        "delay_share": delay_share,
        "transition_share": transition_share,
    }


def eighteen(share=0.99):
    return [
        point(edge, slew, load, share, share) for edge in EDGES for slew in (5.0, 40.0, 320.0) for load in (0.36, 2.88, 23.04)
    ]


def test_arc_with_every_point_at_099_is_written():
    chosen = choose(eighteen(0.99))
    assert chosen["status"] == WRITTEN
    assert chosen["worst"]["share"] == 0.99 and chosen["worst"]["within"] == 18


@pytest.mark.parametrize("figure", ["delay", "transition"])
@pytest.mark.parametrize("edge", EDGES)
def test_arc_with_one_point_at_101_is_left_out(figure, edge):
    points = eighteen(0.99)
    index = next(k for k, entry in enumerate(points) if entry["input_edge"] == edge and entry["slew"] == 40.0)
    points[index][f"{figure}_share"] = 1.01

    chosen = choose(points)

    assert chosen["status"] == LEFT_OUT
    worst = chosen["worst"]
    assert (worst["share"], worst["figure"], worst["input_edge"], worst["slew"]) == (1.01, figure, edge, 40.0)
    assert worst["model"] == points[index][figure] and worst["reference"] == points[index][f"{figure}_reference"]
    assert (worst["within"], worst["points"]) == (17, 18)


@pytest.mark.parametrize("share, status", [(0.99, WRITTEN), (1.01, LEFT_OUT)])
def test_review_point_just_inside_and_just_past_the_bound(share, status):
    review = [point("fall", 68.0, 0.576, 0.2, share)]

    found = reviewed(eighteen(0.5), review)

    assert found["status"] == status
    assert found["worst"]["share"] == share and found["worst"]["slew"] == 68.0 and found["worst"]["points"] == 19
    assert found["review"]["worst"]["share"] == share and found["review"]["points"] == review


@pytest.mark.parametrize("order", [1, -1])
def test_review_worst_is_the_larger_of_two_points(order):
    review = [point("fall", 68.0, 0.576, 0.2, 0.7), point("rise", 56.0, 0.36, 0.9, 0.1)][::order]

    found = reviewed(eighteen(0.5), review)

    assert found["review"]["worst"]["share"] == 0.9 and found["review"]["worst"]["slew"] == 56.0
    assert found["worst"]["share"] == 0.9 and found["status"] == WRITTEN


def test_choice_point_worse_than_the_review_stays_the_worst():
    found = reviewed(eighteen(0.95), [point("fall", 68.0, 0.576, 0.2, 0.3)])

    assert found["worst"]["share"] == 0.95 and found["review"]["worst"]["share"] == 0.3


def test_worst_point_refuses_no_points_and_a_nan_share():
    with pytest.raises(DriverError, match="no lumped-load point"):
        worst_point([])
    with pytest.raises(DriverError, match="transition share of nan"):
        worst_point([point(transition_share=math.nan)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gate_worst_is_the_larger_of_two_arcs(order):
    arcs = [{"related": "A", "output": "Y", "side": {"B": 0}}, {"related": "B", "output": "Y", "side": {"A": 1}}]
    points = [[point(delay_share=0.42), point("fall", transition_share=0.31)], [point(slew=113.1, transition_share=0.87)]]
    results = [(arcs[k], points[k]) for k in order]

    arc, worst = worst_arc(results)

    assert arc is arcs[1] and worst["share"] == 0.87 and worst["figure"] == "transition" and worst["slew"] == 113.1


def test_gate_with_no_written_arc_gives_no_worst():
    with pytest.raises(DriverError, match="no written arc"):
        worst_arc([])


def test_gate_points_lie_between_the_choice_points():
    # the ASAP7 grid of 5 to 320 ps: sqrt(5 * 40) and sqrt(40 * 320); loads sqrt(0.72 * 5.76) and sqrt(5.76 * 46.08)
    slews, loads = gate_grid([5, 10, 20, 40, 80, 160, 320], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])
    assert slews == pytest.approx([14.1421356, 113.137085])
    assert loads == pytest.approx([2.0364675, 16.2917400])
    with pytest.raises(DriverError, match="no middle"):
        gate_grid([5, 320], [1.0, 2.0, 3.0])


def test_unlisted_counts_arcs_neither_written_nor_named():
    arcs = [
        {"related": "A", "output": "Y", "side": {"B": 0}},
        {"related": "A", "output": "Y", "side": {"B": 1}},
        {"related": "B", "output": "Y", "side": {"A": 0}},
    ]
    model = {
        "arcs": [
            {"related": "A", "output": "Y", "side": {"B": 0}, "status": WRITTEN},
            {"related": "A", "output": "Y", "side": {"B": 1}, "status": LEFT_OUT},
        ]
    }
    key = pending_key(CELL, "ff", arcs[1])
    assert key == f"drivers:{CELL}/ff/A->Y/B=1"

    # the left-out arc unnamed, and B->Y missing from the model file
    assert unlisted(CELL, "ff", arcs, model, set()) == arcs[1:]
    # named, it counts 0
    assert unlisted(CELL, "ff", arcs, model, {key}) == arcs[2:]
    # a row of another corner does not name it
    assert unlisted(CELL, "ff", arcs, model, {pending_key(CELL, "tt", arcs[1])}) == arcs[1:]
    # no model file at all: every arc counts
    assert unlisted(CELL, "ff", arcs, None, set()) == arcs
