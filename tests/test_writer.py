"""The Liberty writer on small case libraries."""

import pytest

from ubiety_pi.characterise import cell, logic
from ubiety_pi.liberty.writer import write_library

from test_arcs import CONVENTIONS, arcs_of, flat_tables


def xor_model(index_1=(5.0, 10.0)):
    arcs = arcs_of("A ^ B", ["A", "B"])
    timing = cell.timing_arcs(arcs, ["Y"], ["A", "B"], flat_tables(lambda arc, edge: 10.0 + len(edge)))
    return {
        "cell": "XOR2xp5_ASAP7_75t_L",
        "vdd": 0.7,
        "temperature": 25.0,
        "area": 0.1,
        "inputs": ["A", "B"],
        "outputs": ["Y"],
        "functions": {"Y": "(A * !B) + (!A * B)"},
        "index_1": list(index_1),
        "index_2": [1.0, 2.0],
        "capacitance": {"A": {"rise": 0.5, "fall": 0.5}, "B": {"rise": 0.5, "fall": 0.5}},
        "leakage": [{"when": "!A & !B", "value": 1.0}],
        "cell_leakage": 1.0,
        "timing": timing,
    }


def test_writer_gives_conditions_and_one_power_group_per_pin():
    text = write_library("case", [xor_model()], CONVENTIONS, "test")

    assert text.count("timing () {") == 6
    assert text.count("internal_power () {") == 2
    assert text.count('when : "!B";') == 1
    assert text.count("sdf_cond : \"B == 1'b1\";") == 1
    assert text.count("timing_sense : non_unate;") == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_max_transition_is_largest_characterised_slew(order):
    cells = [xor_model((5.0, 150.0)), {**xor_model((10.0, 260.0)), "cell": "XOR2xp5_copy"}]

    text = write_library("case", [cells[k] for k in order], CONVENTIONS, "test")

    assert "  default_max_transition : 260;" in text
    assert text.count("default_max_transition") == 1
