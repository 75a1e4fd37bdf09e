"""Timing groups of multi-input cells: the slowest side state, and per-sense groups of non-unate pins."""

import numpy as np
import pytest

from ubiety_pi.characterise import cell, logic
from ubiety_pi.characterise.logic import Expression, LogicError

from ubiety_pi.kit import Conventions, Kit


CONVENTIONS = Conventions("1ps", "1ff", "1V", "1mA", "1pW", "1kohm", 50.0, 50.0, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0, 1.0)


def arcs_of(function, inputs, output="Y"):
    expression = Expression(function)
    table = {output: [(vector, expression(vector)) for vector in logic.vectors(inputs)]}
    return logic.arcs(table, inputs)


def flat_tables(value):
    def tables(arc, input_edge):
        edge = arc.output_edge(input_edge)
        grid = np.full((2, 2), value(arc, input_edge))
        return {f"cell_{edge}": grid, f"{edge}_transition": grid / 2, f"{edge}_power": grid / 10}

    return tables


@pytest.mark.parametrize("swap", [False, True])
def test_unconditional_group_takes_slower_side_state_at_each_point(swap):
    arcs = [arc for arc in arcs_of("A B + A C + B C", ["A", "B", "C"]) if arc.related == "A"]
    assert {arc.side for arc in arcs} == {(("B", 0), ("C", 1)), (("B", 1), ("C", 0))}
    first = np.array([[10.0, 30.0], [25.0, 40.0]])
    second = np.array([[12.0, 28.0], [20.0, 44.0]])
    if swap:
        first, second = second, first

    def tables(arc, input_edge):
        grid = first if arc.side == (("B", 0), ("C", 1)) else second
        edge = arc.output_edge(input_edge)
        return {f"cell_{edge}": grid, f"{edge}_transition": grid + 1, f"{edge}_power": grid + 2}

    (group,) = cell.timing_arcs(arcs, ["Y"], ["A", "B", "C"], tables)

    expected = [[12.0, 30.0], [25.0, 44.0]]
    assert group["sense"] == "positive_unate"
    assert "when" not in group
    assert group["tables"]["cell_rise"] == expected
    assert group["tables"]["cell_fall"] == expected
    assert group["tables"]["rise_transition"] == (np.array(expected) + 1).tolist()


@pytest.mark.parametrize("swap", [False, True])
def test_non_unate_unconditional_group_takes_slower_sense(swap):
    delays = {0: 15.0, 1: 11.0}
    if swap:
        delays = {0: 11.0, 1: 15.0}
    arcs = [arc for arc in arcs_of("A ^ B", ["A", "B"]) if arc.related == "A"]

    groups = cell.timing_arcs(arcs, ["Y"], ["A", "B"], flat_tables(lambda arc, edge: delays[dict(arc.side)["B"]]))

    unconditional = [g for g in groups if "when" not in g]
    assert [g["sense"] for g in unconditional] == ["non_unate"]
    assert unconditional[0]["tables"]["cell_rise"] == [[15.0, 15.0], [15.0, 15.0]]
    by_when = {g["when"]: g["tables"]["cell_rise"][0][0] for g in groups if "when" in g}
    assert by_when == {"!B": delays[0], "B": delays[1]}


def all_states(pins):
    return {tuple(vector.items()) for vector in logic.vectors(pins)}


def side_states_allowed(when, pins):
    expression = Expression(when)
    return {tuple(vector.items()) for vector in logic.vectors(pins) if expression(vector)}


@pytest.mark.parametrize(
    "name, output",
    [("XOR2xp5_ASAP7_75t_L", "Y"), ("FAx1_ASAP7_75t_R", "SN")],
)
def test_when_conditions_are_exactly_the_sensitising_side_states(name, output):
    function = Kit().function(name, "tt")[output]
    inputs = Expression(function).variables
    expression = Expression(function)
    arcs = arcs_of(function, inputs, output)

    groups = cell.timing_arcs(arcs, [output], inputs, flat_tables(lambda arc, edge: 10.0))

    for related in inputs:
        conditional = [g for g in groups if g["related"] == related and "when" in g]
        others = [pin for pin in inputs if pin != related]
        allowed = [side_states_allowed(g["when"], others) for g in conditional]
        sensitising = {
            tuple(side.items())
            for side in logic.vectors(others)
            if expression({**side, related: 0}) != expression({**side, related: 1})
        }
        assert all(len(states) == 1 for states in allowed)
        assert set().union(*allowed) == sensitising == all_states(others)
        for group, (state,) in zip(conditional, allowed):
            rises = expression({**dict(state), related: 1}) == 1
            assert group["sense"] == ("positive_unate" if rises else "negative_unate")
            assert group["sdf_cond"] == " && ".join(f"{pin} == 1'b{level}" for pin, level in state)


def test_unate_pin_gets_no_conditional_group():
    arcs = arcs_of("!(A1 A2 + B1 B2)", ["A1", "A2", "B1", "B2"])

    groups = cell.timing_arcs(arcs, ["Y"], ["A1", "A2", "B1", "B2"], flat_tables(lambda arc, edge: 10.0))

    assert [g["related"] for g in groups] == ["A1", "A2", "B1", "B2"]
    assert {g["sense"] for g in groups} == {"negative_unate"}
    assert [len(g["side_states"]) for g in groups] == [3, 3, 3, 3]


@pytest.mark.spice
def test_cell_whose_truth_table_differs_from_platform_is_refused(tmp_path):
    class WrongKit(Kit):
        def function(self, cell_name, corner):
            return {"Y": "(A * B)"}

    with pytest.raises(LogicError, match="differs from"):
        cell.characterise("XOR2xp5_ASAP7_75t_L", "tt", tmp_path, workers=1, kit=WrongKit())


GRID = ([10.0, 20.0, 40.0], [1.0, 2.0, 4.0])
MIDDLE = ([15.0, 30.0], [1.5, 3.0])


def plane(slews, loads):
    return np.array([[100.0 + s + 2.0 * c for c in loads] for s in slews])


@pytest.mark.parametrize("ratio", [0.98, 1.02])
def test_between_point_either_side_of_bound(ratio):
    # a simulated midpoint that the plane through the grid misses by this share of its 5 %
    middle = plane(*MIDDLE)
    middle[1, 1] = middle[1, 1] / (1 - ratio * 0.05)

    worst = cell.worst_miss(cell.midpoint_misses({"cell_rise": plane(*GRID)}, {"cell_rise": middle}, *GRID, *MIDDLE))

    assert worst["ratio"] == pytest.approx(ratio)
    assert (worst["slew"], worst["load"]) == (30.0, 3.0)


@pytest.mark.parametrize("order", [("cell_rise", "fall_transition"), ("fall_transition", "cell_rise")])
def test_between_point_worst_over_tables_in_either_order(order):
    first, second = plane(*MIDDLE), plane(*MIDDLE)
    first[0, 0] += 3.0
    second[1, 0] += 6.0
    middle = dict(zip(order, (first, second)))
    grid = {kind: plane(*GRID) for kind in order}

    worst = cell.worst_miss(cell.midpoint_misses(grid, middle, *GRID, *MIDDLE))

    assert (worst["table"], worst["slew"], worst["load"]) == (order[1], 30.0, 1.5)
