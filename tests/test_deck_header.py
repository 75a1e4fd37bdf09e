"""The deck header's rshunt, per cell and corner."""

from pathlib import Path

import pytest

from ubiety_pi.characterise import logic
from ubiety_pi.characterise.cell import TransitionStore, open_cell
from ubiety_pi.spice.runner import _environment

HEADER = Path(__file__).parents[1] / "ubiety_pi" / "spice" / "templates" / "header.sp"


def transition_deck(cell, corner, tmp_path):
    context = open_cell(cell, corner, tmp_path, 1)
    arc = logic.Arc(context.outputs[0], context.inputs[0], tuple((pin, 0) for pin in context.inputs[1:]), "negative_unate")
    return TransitionStore(context, [arc]).job(arc, "rise", 5.0, [0.72]).deck()


@pytest.mark.parametrize(
    "cell, corner, shunt",
    [("FAx1_ASAP7_75t_R", "ff", "5e14"), ("FAx1_ASAP7_75t_R", "tt", "1e15"), ("INVx8_ASAP7_75t_SL", "ff", "1e15")],
)
def test_only_fax1_at_ff_takes_the_lower_shunt(cell, corner, shunt, tmp_path):
    lines = [line for line in transition_deck(cell, corner, tmp_path).splitlines() if line.startswith(".option rshunt")]
    assert lines == [f".option rshunt={shunt}"]


def test_default_header_keeps_the_text_it_had():
    # the header as it was before the setting, with the value written in; any other change in
    # its text would void every cached run
    before = HEADER.read_text().replace(".option rshunt={{ shunt }}", ".option rshunt=1e15")
    params = {"models": "m.pm", "temperature": 25.0, "netlist": "", "vdd": 0.7}
    rendered = _environment.get_template("header.sp").render(**params, shunt="1e15")
    assert rendered == _environment.from_string(before).render(**params)
