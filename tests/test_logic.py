"""Truth tables from ngspice, the Liberty function parser, arcs and timing sense."""

import pytest

from ubiety_pi.characterise import cell, logic
from ubiety_pi.characterise.logic import Expression, LogicError


@pytest.fixture(scope="module")
def truth_tables(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    tables = {}
    for name in ("INVx8_ASAP7_75t_SL", "BUFx4_ASAP7_75t_L"):
        table, _ = cell.static_states(cell.open_cell(name, "tt", root, workers=1))
        tables[name] = table["Y"]
    return tables


@pytest.mark.spice
@pytest.mark.parametrize(
    "name, function, levels",
    [("INVx8_ASAP7_75t_SL", "!A", [1, 0]), ("BUFx4_ASAP7_75t_L", "A", [0, 1])],
)
def test_simulated_truth_table_matches_function(truth_tables, name, function, levels):
    table = sorted(truth_tables[name], key=lambda row: row[0]["A"])

    assert [level for _, level in table] == levels
    logic.check_function(table, function, "Y")


@pytest.mark.spice
def test_wrong_function_stops_the_cell(truth_tables):
    with pytest.raises(LogicError, match="differs from 'A'"):
        logic.check_function(truth_tables["INVx8_ASAP7_75t_SL"], "A", "Y")


@pytest.mark.parametrize(
    "text, reference",
    [
        ("(A1 * A2) + (B1 * B2)", lambda v: (v["A1"] & v["A2"]) | (v["B1"] & v["B2"])),
        ("!(A ^ B)", lambda v: 1 - (v["A"] ^ v["B"])),
        ("A'", lambda v: 1 - v["A"]),
        ("A B", lambda v: v["A"] & v["B"]),
        ("A B + C", lambda v: (v["A"] & v["B"]) | v["C"]),
        ("A ^ B C", lambda v: (v["A"] ^ v["B"]) & v["C"]),
    ],
)
def test_expression(text, reference):
    expression = Expression(text)

    for vector in logic.vectors(expression.variables):
        assert expression(vector) == reference(vector), vector


@pytest.mark.parametrize("text", ["(A +", "A + )", ""])
def test_garbled_expression(text):
    with pytest.raises(LogicError):
        Expression(text)


def table_of(function, names=("A", "B")):
    expression = Expression(function)
    return {"Y": [(vector, expression(vector)) for vector in logic.vectors(list(names))]}


def test_xor_arcs_have_both_senses():
    arcs = logic.arcs(table_of("A ^ B"), ["A", "B"])
    from_a = {arc.side: arc.sense for arc in arcs if arc.related == "A"}

    assert from_a == {(("B", 0),): "positive_unate", (("B", 1),): "negative_unate"}
    assert logic.timing_sense(list(from_a.values())) == "non_unate"


def test_nand_arcs_are_negative_unate():
    arcs = logic.arcs(table_of("!(A * B)"), ["A", "B"])

    assert {(arc.related, arc.side) for arc in arcs} == {("A", (("B", 1),)), ("B", (("A", 1),))}
    assert logic.timing_sense([arc.sense for arc in arcs if arc.related == "A"]) == "negative_unate"
