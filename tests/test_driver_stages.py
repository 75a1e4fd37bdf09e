"""Chains of stages traced from the kit's netlists, their sweeps and capacitance matrix, and the chain models against the cell."""

import json
from dataclasses import replace
from pathlib import Path

import jinja2
import numpy as np
import pytest

from ubiety_pi.characterise import logic
from ubiety_pi.characterise.cell import delay_threshold, open_cell, ramp_points, slew_levels
from ubiety_pi.drivers import DriverError, baseline, decks, library, model, stage
from ubiety_pi.drivers.alpha_power import StageLaw
from ubiety_pi.drivers.chain import Chain, Stage, behaviour_figures, behaviour_job, respond
from ubiety_pi.drivers.chain import delay_and_slew as chain_delay_and_slew
from ubiety_pi.kit import Device, Kit
from ubiety_pi.spice import runner
from ubiety_pi.spice.runner import Job, SimulationError, Table, read_table, spelled

INVERTER = "INVx8_ASAP7_75t_SL"
BUFFER = "BUFx4_ASAP7_75t_L"
XOR = "XOR2xp5_ASAP7_75t_L"
MAJORITY = "MAJx2_ASAP7_75t_SL"
ADDER = "FAx1_ASAP7_75t_R"


def netlist_of(cell):
    return stage.read_netlist(Kit().prepare_netlist(cell), cell)


def majority(*bits):
    return int(sum(bits) >= 2)


# switch-level levels of every gate net, from each cell's function and its netlist's internal nets
LEVELS = {
    BUFFER: lambda v: {"A": v["A"], "4": 1 - v["A"]},
    XOR: lambda v: {"A": v["A"], "B": v["B"], "5": int(not (v["A"] or v["B"]))},
    MAJORITY: lambda v: {"A": v["A"], "B": v["B"], "C": v["C"], "6": 1 - majority(v["A"], v["B"], v["C"])},
    ADDER: lambda v: {"A": v["A"], "B": v["B"], "CI": v["CI"], "CON": 1 - majority(v["A"], v["B"], v["CI"])},
}


def trace(cell, output, related, side, output_edge, inputs):
    netlist = netlist_of(cell)
    before = LEVELS[cell]({**side, related: 0})
    after = LEVELS[cell]({**side, related: 1})
    return stage.trace_chain(netlist, output, related, before, after, output_edge, inputs)


def test_buffer_arc_runs_through_two_stages():
    chain = trace(BUFFER, "Y", "A", {}, "rise", ["A"])

    assert [(entry.net, entry.gate, entry.held) for entry in chain] == [("4", "A", ()), ("Y", "4", ())]
    assert sorted(device.name for device in chain[0].devices) == ["NM0", "NM5"]


@pytest.mark.parametrize("related, side", [("A", {"B": 0, "C": 1}), ("B", {"A": 1, "C": 0}), ("C", {"A": 0, "B": 1})])
def test_majority_arcs_run_through_the_inverted_majority_and_the_output_inverter(related, side):
    chain = trace(MAJORITY, "Y", related, side, "rise", ["A", "B", "C"])

    assert [(entry.net, entry.gate) for entry in chain] == [("6", related), ("Y", "6")]


@pytest.mark.parametrize("side, expected", [(1, [("Y", "A", ())]), (0, [("5", "A", ()), ("Y", "5", ("A",))])])
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_xor_a_to_y_takes_one_stage_with_b_high_and_two_with_b_low(side, expected, input_edge):
    netlist = netlist_of(XOR)
    low, high = LEVELS[XOR]({"A": 0, "B": side}), LEVELS[XOR]({"A": 1, "B": side})
    before, after = (low, high) if input_edge == "rise" else (high, low)
    rises = (side == 0) == (input_edge == "rise")

    chain = stage.trace_chain(netlist, "Y", "A", before, after, "rise" if rises else "fall", ["A", "B"])

    # with B low, A gates devices of the output stage too, and the model holds them
    assert [(entry.net, entry.gate, entry.held) for entry in chain] == expected


@pytest.mark.parametrize("related, side", [("CI", {"A": 0, "B": 1}), ("A", {"B": 1, "CI": 0}), ("B", {"A": 0, "CI": 1})])
def test_adder_sum_arcs_that_carry_gates_run_through_the_carry_stage(related, side):
    # with the other two inputs unequal, SN follows the moving input
    chain = trace(ADDER, "SN", related, side, "rise", ["A", "B", "CI"])

    assert [(entry.net, entry.gate, entry.held) for entry in chain] == [("CON", related, ()), ("SN", "CON", (related,))]


def test_adder_sum_arc_with_a_quiet_carry_is_one_stage():
    chain = trace(ADDER, "SN", "CI", {"A": 0, "B": 0}, "fall", ["A", "B", "CI"])

    assert [(entry.net, entry.gate) for entry in chain] == [("SN", "CI")]


def inverter(name, output, gate, supply="VDD", ground="VSS"):
    return (
        Device(f"{name}N", output, gate, ground, "VSS", "nmos_slvt", "2e-08", "3"),
        Device(f"{name}P", output, gate, supply, "VDD", "pmos_slvt", "2e-08", "3"),
    )


def test_trace_that_loops_raises():
    # Y is driven from X, and X from Y: a latch, with no way back to the pin A
    devices = inverter("M0", "Y", "X") + inverter("M1", "X", "Y")
    netlist = stage.Netlist("LOOP", ("VSS", "VDD", "A", "Y"), devices, {})

    with pytest.raises(stage.StageError, match=r"loops back \(Y <- X <- Y\)"):
        stage.trace_chain(netlist, "Y", "A", {"A": 0, "X": 1, "Y": 0}, {"A": 1, "X": 0, "Y": 1}, "rise", ["A"])


def test_trace_that_never_reaches_the_pin_raises():
    # X toggles but nothing drives it, so the chain stops short of A
    netlist = stage.Netlist("OPEN", ("VSS", "VDD", "A", "Y"), inverter("M0", "Y", "X"), {})

    with pytest.raises(stage.StageError, match="never reaches A .*no device drives X"):
        stage.trace_chain(netlist, "Y", "A", {"A": 0, "X": 1}, {"A": 1, "X": 0}, "rise", ["A"])


def test_missing_table_sweep_fails(tmp_path):
    table = Table("stage.txt", decks.TABLE_FIGURES, 71 * 131, scale="v-sweep")

    with pytest.raises(SimulationError, match="not written"):
        read_table(tmp_path / "stage.txt", table)


def sweep_values(gate, output, pull_up, pull_down, into_output):
    grid = np.meshgrid(gate, output, indexing="ij")
    columns = [grid[1], *grid, pull_up, pull_down, into_output]
    return np.array([column.ravel() for column in columns])


def test_stage_sweep_refuses_current_that_leaves_through_another_device():
    gate, output = np.linspace(0.0, 0.7, 8), np.linspace(-0.3, 1.0, 14)
    grid_gate, grid_output = np.meshgrid(gate, output, indexing="ij")
    down = 1e-3 * np.clip(grid_gate - 0.2, 0, None) * grid_output
    up = 1e-3 * np.clip(0.5 - grid_gate, 0, None) * (0.7 - grid_output)
    just_inside = 0.9 * baseline.SEPARATION_SHARE * np.abs(down).max()

    found = decks.stage_sweep("cell", gate, output, sweep_values(gate, output, up, down, down - up + just_inside))
    assert found.current == pytest.approx(up - down)

    with pytest.raises(DriverError, match="outside the traced stage"):
        decks.stage_sweep("cell", gate, output, sweep_values(gate, output, up, down, down - up + 2 * just_inside))


def test_capacitance_matrix_takes_the_charge_of_each_ramp_less_the_stage_current():
    # two nets: A (the pin) and Y, with A to Y coupling 0.2 fF one way and 0.3 fF the other
    arc = logic.Arc("Y", "A", (), "negative_unate")
    chain = decks.ChainArc(arc, (stage.ChainStage("Y", "A", (), ()),), (0, 1), (1, 0), ())
    vdd, first, second = 0.7, *decks.CHARGE_RAMPS
    own = {"A": 0.5e-15, "Y": 1.5e-15}
    into = {("A", "Y"): 0.2e-15, ("Y", "A"): 0.3e-15}

    def runs(ramped):
        for state_current in (1e-4, 3e-4):
            for ramp in (first, second):
                # a held stage adds its DC current over twice the ramp time to the ramped net's charge
                yield {
                    f"charge_{index}": (
                        -own[net] * vdd - 2 * ramp * state_current if net == ramped else into[(net, ramped)] * vdd
                    )
                    for index, net in enumerate(("A", "Y"))
                }

    found = decks.capacitance_matrix(chain, [*runs("A"), *runs("Y")], vdd)

    assert np.array(found["matrix"]) == pytest.approx(np.array([[0.5e-15, -0.2e-15], [-0.3e-15, 1.5e-15]]), rel=1e-9)
    assert decks.ground_capacitance(found["matrix"]) == pytest.approx([0.2e-15, 1.3e-15], rel=1e-9)


def test_symmetric_ties_take_the_later_net_ramped_both_ways():
    matrix = [[0.4, -0.15, 0.0], [-0.19, 1.97, -0.62], [0.0, -0.84, 0.72]]

    kept, coupling = library.capacitances(matrix)
    tried, tried_coupling = library.capacitances(matrix, symmetric=True)

    assert kept.tolist() == [[1.97, -0.62], [-0.84, 0.72]] and coupling.tolist() == [0.19, 0.0]
    assert tried.tolist() == [[1.97, -0.62], [-0.62, 0.72]] and tried_coupling.tolist() == [0.15, 0.0]


WORST = {
    "share": 1.37, "figure": "transition", "input_edge": "fall", "output_edge": "rise", "slew": 320.0, "load": 0.72,
    "model": 40.1, "reference": 37.2, "within": 15, "points": 18,
}


def write_model(folder, corner="tt", cell=INVERTER):
    gate, output = np.linspace(0.0, 0.7, 5), np.linspace(-0.3, 1.0, 6)
    current = 1e-4 * (0.35 - gate[:, None]) - 1e-4 * (output[None, :] - 0.35)
    law = {"saturation_gain": 1e-3, "linear_gain": 3e-3, "threshold": 0.2, "alpha": 1.2, "sigma": 0.5}
    table = {
        "net": "Y",
        "gate": "A",
        "current": {"gate": gate.tolist(), "output": output.tolist(), "current": current.tolist()},
        "laws": {"printed": {"nmos": {"model": law}, "pmos": {"model": law}}},
    }
    arc = {
        "related": "A",
        "output": "Y",
        "side": {},
        "status": "written",
        "worst": {**WORST, "share": 0.4},
        "chain": [{"net": "Y", "gate": "A", "held": [], "tables": {"rise": 0, "fall": 0}}],
        "capacitance": {"matrix": [[0.4e-15, -1.2e-15], [-1.1e-15, 1.4e-15]]},
    }
    left_out = {"related": "B", "output": "Y", "side": {"A": 1}, "status": "left out", "worst": WORST}
    record = {"cell": cell, "corner": corner, "vdd": 0.7, "temperature": 25, "tables": [table], "arcs": [arc, left_out]}
    content = {"corner": corner, "cells": {cell: record}}
    (folder / f"{corner}.json").write_text(json.dumps(content))


def test_chain_is_read_back(tmp_path):
    write_model(tmp_path)
    found = library.read_cell(tmp_path, "tt", INVERTER)
    arc = library.find_arc(found, "A", "Y", {})

    chain = library.chain(found, arc, "fall")
    assert chain.nodes == ("Y",) and chain.box == (-0.3, 1.0)
    assert chain.capacitance.tolist() == [[1.4e-15]] and chain.input_coupling.tolist() == [1.1e-15]
    assert chain.stages[0].model.current(0.35, 0.35) == pytest.approx(0.0, abs=1e-18)
    assert library.chain(found, arc, "rise", "printed").stages[0].model.current(0.0, 0.7) == pytest.approx(0.0)


def test_left_out_arc_raises_with_its_miss(tmp_path):
    write_model(tmp_path)
    found = library.read_cell(tmp_path, "tt", INVERTER)

    with pytest.raises(library.LeftOutError, match=r"B->Y/A=1 is left out, its model misses by 1\.37 .*slew 40\.10 ps against 37\.20") as raised:
        library.find_arc(found, "B", "Y", {"A": 1})
    assert raised.value.arc["worst"]["share"] == 1.37
    listed = library.listed_arc(found, "B", "Y", {"A": 1})
    with pytest.raises(library.LeftOutError):
        library.chain(found, listed, "rise")


def test_unlisted_arc_raises(tmp_path):
    write_model(tmp_path)
    found = library.read_cell(tmp_path, "tt", INVERTER)

    with pytest.raises(library.ModelError, match="does not list the arc B->Y with A=0, so its trace or its fit failed") as raised:
        library.find_arc(found, "B", "Y", {"A": 0})
    assert not isinstance(raised.value, library.LeftOutError)


@pytest.mark.parametrize(
    "corner, cell, message",
    [("ss", INVERTER, "corner ss"), ("tt", BUFFER, f"{BUFFER} at tt"), ("tt", "nokit_cell", "nokit_cell")],
)
def test_missing_corner_or_cell_model_fails(tmp_path, corner, cell, message):
    write_model(tmp_path)
    with pytest.raises(library.ModelError, match=message):
        library.read_cell(tmp_path, corner, cell)


def test_garbled_or_incomplete_model_fails(tmp_path):
    write_model(tmp_path)
    path = tmp_path / "tt.json"
    content = json.loads(path.read_text())
    found = content["cells"][INVERTER]
    arc = found["arcs"][0]

    with pytest.raises(library.ModelError, match="no chain of form 'nokit'"):
        library.chain(found, arc, "rise", "nokit")
    with pytest.raises(library.ModelError, match="incomplete .*KeyError.*smooth"):
        library.chain(found, arc, "rise", "smooth")
    found["tables"][0]["current"]["current"][2][3] = float("nan")
    with pytest.raises(library.ModelError, match="incomplete .*non-finite"):
        library.chain(found, arc, "rise")
    del arc["capacitance"]
    with pytest.raises(library.ModelError, match="incomplete"):
        library.chain(found, arc, "rise")
    path.write_text("{ not json")
    with pytest.raises(library.ModelError, match="cannot be read"):
        library.read_cell(tmp_path, "tt", INVERTER)
    path.write_text(json.dumps({"corner": "tt", "cells": {INVERTER: {"cell": INVERTER, "corner": "tt", "arcs": []}}}))
    with pytest.raises(library.ModelError, match="does not hold the driver models of"):
        library.read_cell(tmp_path, "tt", INVERTER)
    path.write_text(json.dumps({"corner": "ss", "cells": {}}))
    with pytest.raises(library.ModelError, match="does not hold the driver models of corner tt"):
        library.read_cell(tmp_path, "tt", INVERTER)


DECKS = Path(__file__).parent / "cases" / "decks"
LOAD_FF = 5.76


@pytest.fixture
def test_decks(monkeypatch):
    """Templates from tests/cases/decks ahead of the product ones."""
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(str(DECKS)), runner._environment.loader])
    monkeypatch.setattr(runner, "_environment", runner._environment.overlay(loader=loader))


def modelled(root, cell):
    context = open_cell(cell, "tt", root)
    netlist = stage.read_netlist(context.netlist, cell)
    chains = model.chain_arcs(context, netlist)
    tables, records = model.chain_records(context, netlist, chains)
    found = {"cell": cell, "corner": "tt", "vdd": context.corner.vdd, "tables": tables}
    return context, found, [records[chain] for chain in chains]


@pytest.fixture(scope="module")
def inverter_model(tmp_path_factory):
    return modelled(tmp_path_factory.mktemp("inverter"), INVERTER)


def cell_waveform(context, input_edge, slew, load, stop, step):
    vdd = context.corner.vdd
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    rows = int(round(stop / step)) + 1
    table = Table("output.txt", ("output",), rows)
    params = {
        **context.base_params(),
        "related": "A",
        "output": "Y",
        "input_edge": input_edge,
        "side": {},
        "ramp": ramp_points(context, context.full_ramp(slew), start, end),
        "load": load,
        "step": step,
        "stop": stop,
        "table": table.file,
        "names": spelled(("output",)),
    }
    (_, values) = context.run([Job("cell_waveform.sp", params, (), windowed=False, table=table)], "cell waveform")[0]
    return values


@pytest.mark.spice
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_table_model_follows_the_cell_past_each_rail_and_back(test_decks, inverter_model, input_edge):
    context, found, (arc,) = inverter_model
    vdd = context.corner.vdd
    load, stop, step = LOAD_FF * context.capacitance, 60e-12, 0.05e-12
    time, cell = cell_waveform(context, input_edge, 5.0, load, stop, step)

    chain = library.chain(found, arc, input_edge)
    response = respond(chain, baseline.input_ramp(context, input_edge, 5.0), load, stop)
    ours = response.waveform("Y").at(time)

    # The input's kick drives the output past the rail it starts from, where a table that stopped
    # at the rail would give no current. The model's kick is larger than the cell's, since its
    # input coupling is one transcapacitance measured with the output held, and in the cell much
    # of that charge arrives only as the device turns on.
    start_rail, end_rail = (vdd, 0.0) if input_edge == "rise" else (0.0, vdd)
    beyond = 1.0 if start_rail == vdd else -1.0
    kick, our_kick = (float((beyond * (values - start_rail)).max()) for values in (cell, ours))
    assert 0.02 < kick < 0.04
    assert kick < our_kick < 2 * kick
    assert np.abs(ours - cell).max() < 0.05 * vdd
    assert ours[-1] == pytest.approx(end_rail, abs=1e-3) and cell[-1] == pytest.approx(end_rail, abs=1e-3)


def measure_levels(context, input_edge):
    output_edge = logic.other(input_edge)
    low, high = sorted(slew_levels(context, output_edge))
    return output_edge, delay_threshold(context, output_edge, "output"), low, high


def within(found, expected):
    return abs(found - expected) <= max(0.005 * abs(expected), 0.2e-12)


@pytest.mark.spice
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_table_chain_matches_its_behavioural_netlist(inverter_model, tmp_path, input_edge):
    context, found, (arc,) = inverter_model
    chain = library.chain(found, arc, input_edge)
    ramp = baseline.input_ramp(context, input_edge, 40.0)
    load, stop = LOAD_FF * context.capacitance, 120e-12
    output_edge, threshold, low, high = measure_levels(context, input_edge)
    crossing = baseline.input_crossing(context, input_edge, 40.0)

    ours = chain_delay_and_slew(chain, ramp, load, stop, crossing, threshold, low, high, output_edge)
    job = behaviour_job(
        chain, ramp, load, stop, 0.05e-12, delay_threshold(context, input_edge, "input"), threshold, low, high, output_edge
    )
    deck = behaviour_figures(chain, ramp, runner.run(job, tmp_path, None))

    assert within(ours[0], deck[0]) and within(ours[1], deck[1])


@pytest.mark.spice
@pytest.mark.parametrize("form", ["printed", "smooth"])
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_law_matches_its_own_behavioural_netlist(test_decks, inverter_model, tmp_path, form, input_edge):
    context, found, (arc,) = inverter_model
    vdd = context.corner.vdd
    chain = library.chain(found, arc, input_edge, form)
    law = chain.stages[0].model
    ramp = baseline.input_ramp(context, input_edge, 40.0)
    load, stop = LOAD_FF * context.capacitance, 120e-12
    output_edge, threshold, low, high = measure_levels(context, input_edge)
    crossing = baseline.input_crossing(context, input_edge, 40.0)

    def written(device):
        record = device.as_dict()
        return {**record, "form": form, "thermal_voltage": device.thermal_voltage if form == "smooth" else None}

    params = {
        "vdd": vdd,
        "laws": {"nmos": written(law.nmos), "pmos": written(law.pmos)},
        "ramp": list(zip(ramp.times, ramp.voltages)),
        "load": load,
        "coupling": float(chain.input_coupling[0]),
        "ground": float(chain.capacitance[0, 0] - chain.input_coupling[0] + load),
        "step": 0.05e-12,
        "stop": stop,
        "input_threshold": delay_threshold(context, input_edge, "input"),
        "input_edge": input_edge,
        "output_threshold": threshold,
        "output_edge": output_edge,
        "first_level": low if output_edge == "rise" else high,
        "last_level": high if output_edge == "rise" else low,
        "names": spelled(("delay", "slew")),
    }
    deck = runner.run(Job("law_stage.sp", params, ("delay", "slew"), windowed=False), tmp_path, None)
    ours = chain_delay_and_slew(chain, ramp, load, stop, crossing, threshold, low, high, output_edge)

    assert within(ours[0], deck["delay"]) and within(ours[1], deck["slew"])

    # a doubled K_s of the pull-down would be caught
    doubled = replace(law.nmos, saturation_gain=2 * law.nmos.saturation_gain)
    other = Chain((Stage(StageLaw(doubled, law.pmos, vdd), -1),), chain.nodes, chain.capacitance, chain.input_coupling, chain.box)
    wrong = chain_delay_and_slew(other, ramp, load, stop, crossing, threshold, low, high, output_edge)
    assert not (within(wrong[0], deck["delay"]) and within(wrong[1], deck["slew"]))


@pytest.mark.spice
def test_buffer_internal_net_takes_the_output_stage_input_capacitance(tmp_path):
    context, found, (arc,) = modelled(tmp_path, BUFFER)
    capacitance = arc["capacitance"]
    assert capacitance["nets"] == ["A", "4", "Y"]
    charge, ac = np.array(capacitance["matrix"]), np.array(capacitance["ac"], dtype=float)

    # Net 4's own capacitance holds the output stage's gate to the rails as well as its tie to Y.
    # Without the rail part it falls by about a quarter, and with C_m counted twice it rises by a
    # third, so 10 % against the AC run catches either.
    assert charge[1, 1] == pytest.approx(ac[1, 1], rel=0.1)
    assert decks.ground_capacitance(charge)[1] == pytest.approx(decks.ground_capacitance(np.nan_to_num(ac))[1], rel=0.1)
    assert -charge[1, 2] > 0.3 * charge[1, 1] and decks.ground_capacitance(charge)[1] > 0.3 * charge[1, 1]
