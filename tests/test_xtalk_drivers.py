"""Fitted cell drivers at the near end of the line solvers, and the victim figures read from them."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from ubiety_pi.drivers import chain as chains
from ubiety_pi.drivers.library import LeftOutError, read_cell
from ubiety_pi.drivers.lumped import Ramp
from ubiety_pi.lines import coupled, fdtd
from ubiety_pi.lines.buses import SCENARIOS, Arc, CornerSetting, read_bus
from ubiety_pi.drivers.table import CurrentTable
from ubiety_pi.lines.drivers import ChainDriver, DriverError, ModelBank, TableBank
from ubiety_pi.lines.parameters import CoupledLine
from ubiety_pi.lines.xtalk import FigureError

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "drivers"
CASES = ROOT / "tests" / "cases" / "xtalk"
PICO = 1e-12


def model_of(cell, corner, related, output, side, sense):
    found = read_cell(MODELS, corner, cell)
    arc = next(a for a in found["arcs"] if (a["related"], a["output"], a["side"]) == (related, output, side))
    return coupled.Model(found, arc, float(found["vdd"]))


def test_two_stage_driver_on_a_short_line_matches_the_chain_into_its_lumped_capacitance():
    # BUFx4 on a 4 um line of 4 Ohm and 4 fF into 6 fF, both lines rising together, so that the
    # coupling carries no current. The near node must follow the chain integrated by LSODA into
    # the 10 fF, but for R_fixed and the line's resistance (about 0.05 ps) and the step.
    model = model_of("BUFx4_ASAP7_75t_L", "tt", "A", "Y", {}, "positive_unate")
    built = coupled.shared_chains(model)["rise"]
    length, load, vdd = 4e-6, 6e-15, model.vdd
    line = CoupledLine.symmetric(length, 1e6, 2.5e-6, 0.5e-6, 1e-9, 1e-10)
    start, ramp, window = 10e-12, 50e-12, 200e-12
    driver = ChainDriver([[built], [built]], [[[0.0, vdd]], [[0.0, vdd]]], start, ramp, np.full(2, 1.0))
    response = fdtd.simulate(line, 4, driver, np.full(2, load), window)

    lumped = chains.respond(built, Ramp.linear(start, ramp, 0.0, vdd), load + 1e-9 * length, window)
    expected = lumped.waveform(built.nodes[-1]).at(response.time)
    assert np.max(np.abs(response.near[1, 0] - expected)) < 2e-3
    assert np.max(np.abs(response.near[0, 0] - response.near[1, 0])) < 1e-9

    def crossing(wave):
        return np.interp(vdd / 2, wave, response.time)

    assert crossing(response.near[1, 0]) == pytest.approx(crossing(expected), abs=0.1 * PICO)


def short_case(window):
    case = read_bus(CASES / "invx8_m2_20um.yaml")
    setting = case.at("tt")
    return dataclasses.replace(case, corners={**case.corners, "tt": dataclasses.replace(setting, window=window)})


def test_exchanging_aggressor_and_victim_keeps_the_victim_figures():
    case = short_case(60e-12)
    model = coupled.arc_model(case, "tt", MODELS)
    figures = []
    for victim in (1, 0):
        response = coupled.solve(case, "tt", "fdtd", model, victim=victim)
        figures.append(
            [coupled.victim_figures(case, s, model.vdd, response.time, response.far[victim, i]) for i, s in enumerate(SCENARIOS)]
        )
    for first, second in zip(*figures):
        assert first.keys() == second.keys()
        for key in first:
            assert first[key] == pytest.approx(second[key], rel=1e-9, abs=1e-18)


def test_cases_side_by_side_give_the_figures_of_each_alone():
    # cells of one and of two stages on the same bus, in one run and one by one
    cases = [short_case(60e-12), dataclasses.replace(short_case(100e-12), name="bufx4", cell="BUFx4_ASAP7_75t_L")]
    setting = dataclasses.replace(cases[1].at("tt"), arc=Arc("A", "Y", {}, "positive_unate"))
    cases[1] = dataclasses.replace(cases[1], corners={**cases[1].corners, "tt": setting})
    models = {case.name: coupled.arc_model(case, "tt", MODELS) for case in cases}
    together = coupled.solve_together(cases, "tt", "fdtd", models)

    for case in cases:
        alone = coupled.solve(case, "tt", "fdtd", models[case.name])
        both = together.responses[case.name]
        assert both.far.shape[:2] == alone.far.shape[:2] and both.time[-1] >= alone.time[-1]
        for index, scenario in enumerate(SCENARIOS):
            first = coupled.victim_figures(case, scenario, models[case.name].vdd, alone.time, alone.far[1, index])
            second = coupled.victim_figures(case, scenario, models[case.name].vdd, both.time, both.far[1, index])
            for key in first:
                assert second[key] == pytest.approx(first[key], rel=1e-6, abs=1e-16)


def test_cases_on_different_buses_cannot_run_side_by_side():
    cases = [short_case(60e-12), dataclasses.replace(short_case(60e-12), name="longer", length=40e-6)]
    models = {case.name: coupled.arc_model(cases[0], "tt", MODELS) for case in cases}
    with pytest.raises(FigureError, match="differ in their line"):
        coupled.solve_together(cases, "tt", "fdtd", models)


def test_scenarios_drive_the_inputs_by_the_arc_sense():
    case = read_bus(CASES / "invx8_m2_20um.yaml")
    model = coupled.arc_model(case, "tt", MODELS)
    driver = coupled.cell_driver([case], "tt", {case.name: model})
    vdd = model.vdd
    starts = driver.start_level.reshape(2, len(SCENARIOS))
    ends = driver.end_level.reshape(2, len(SCENARIOS))
    named = {s.name: i for i, s in enumerate(SCENARIOS)}

    # an inverter's output rises as its input falls, and a held low output needs a high input
    assert list(starts[:, named["in_phase_rise"]]) + list(ends[:, named["in_phase_rise"]]) == pytest.approx([vdd, vdd, 0, 0])
    assert starts[1, named["functional_rise"]] == ends[1, named["functional_rise"]] == vdd
    assert (starts[0, named["functional_rise"]], ends[0, named["functional_rise"]]) == (vdd, 0.0)
    assert list(starts[:, named["out_phase_fall"]]) + list(ends[:, named["out_phase_fall"]]) == pytest.approx([vdd, 0, 0, vdd])


def test_a_left_out_arc_leaves_the_case_out_with_its_miss():
    case = read_bus(CASES / "aoi22xp5_m2_20um.yaml")
    left_out = Arc("A1", "Y", {"A2": 1, "B1": 0, "B2": 0}, "negative_unate")
    setting = dataclasses.replace(case.at("tt"), arc=left_out)
    case = dataclasses.replace(case, corners={**case.corners, "tt": setting})

    with pytest.raises(LeftOutError, match="A1->Y/A2=1,B2=0,B1=0 is left out, its model misses by 1.22"):
        coupled.arc_model(case, "tt", MODELS)


def test_an_arc_of_the_wrong_sense_is_refused():
    case = read_bus(CASES / "invx8_m2_20um.yaml")
    setting = dataclasses.replace(case.at("tt"), arc=Arc("A", "Y", {}, "positive_unate"))
    case = dataclasses.replace(case, corners={**case.corners, "tt": setting})

    with pytest.raises(FigureError, match="positive_unate, the model file's negative_unate"):
        coupled.arc_model(case, "tt", MODELS)


def test_an_input_outside_the_tables_fails():
    model = model_of("INVx8_ASAP7_75t_SL", "tt", "A", "Y", {}, "negative_unate")
    built = coupled.shared_chains(model)["rise"]
    driver = ChainDriver([[built], [built]], [[[0.0, 1.5]], [[0.0, 0.7]]], 10e-12, 50e-12, np.full(2, 17.2))
    line = CoupledLine.symmetric(4e-6, 1e6, 2.5e-6, 0.5e-6, 1e-9, 1e-10)

    with pytest.raises(DriverError, match="outside|above"):
        fdtd.simulate(line, 4, driver, np.full(2, 6e-15), 100e-12)


def test_chains_of_another_arc_cannot_share_a_bus():
    first = coupled.shared_chains(model_of("INVx8_ASAP7_75t_SL", "tt", "A", "Y", {}, "negative_unate"))["rise"]
    second = coupled.shared_chains(model_of("BUFx4_ASAP7_75t_L", "tt", "A", "Y", {}, "positive_unate"))["rise"]

    with pytest.raises(DriverError, match="share"):
        ChainDriver([[first], [second]], [[[0.0, 0.7]], [[0.0, 0.7]]], 10e-12, 50e-12, np.full(2, 17.2))


def random_table(seed, gate, output):
    rng = np.random.default_rng(seed)
    return CurrentTable(np.array(gate), np.array(output), rng.normal(size=(len(gate), len(output))) * 1e-4)


def test_table_bank_reads_each_table_as_the_table_does():
    # two tables on different axes, corners all differing; points off the grid on both axes,
    # in each table's last interval and on its last lines
    first = random_table(1, [0.0, 0.2, 0.45, 0.7], [-0.3, 0.0, 0.3, 0.55, 0.8, 1.0])
    second = random_table(2, [0.0, 0.35, 0.5, 0.6, 0.77], [-0.3, 0.1, 0.4, 0.77, 1.07])
    models = [first, second, first, second, second, first]
    gate = np.array([0.1, 0.55, 0.7, 0.77, 0.01, 0.6])
    output = np.array([0.9, 1.07, 1.0, -0.3, 0.5, 0.95])
    current, by_gate, by_output = TableBank(models).evaluate(gate, output)
    for point, model in enumerate(models):
        slopes = model.slopes(np.array([gate[point]]), np.array([output[point]]))
        assert current[point] == pytest.approx(model.current(np.array([gate[point]]), np.array([output[point]]))[0], rel=1e-12, abs=1e-18)
        assert by_gate[point] == pytest.approx(slopes[0][0], rel=1e-12, abs=1e-18)
        assert by_output[point] == pytest.approx(slopes[1][0], rel=1e-12, abs=1e-18)

    other = ModelBank(models).evaluate(gate, output)
    for found, expected in zip(other, (current, by_gate, by_output)):
        assert found == pytest.approx(expected, rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("gate, output", [(0.71, 0.5), (0.3, 1.001), (-0.01, 0.2), (0.3, -0.31)])
def test_table_bank_refuses_a_point_past_its_own_table(gate, output):
    first = random_table(1, [0.0, 0.2, 0.45, 0.7], [-0.3, 0.0, 0.3, 0.55, 0.8, 1.0])
    second = random_table(2, [0.0, 0.35, 0.5, 0.6, 0.77], [-0.3, 0.1, 0.4, 0.77, 1.07])
    # points past the first table, the first two inside the second
    with pytest.raises(Exception, match="above|below"):
        TableBank([second, first]).evaluate(np.array([0.1, gate]), np.array([0.0, output]))


# victim figures


def figure_case():
    case = read_bus(CASES / "invx8_m2_20um.yaml")
    return dataclasses.replace(case, start=10e-12, ramp=50e-12)


@pytest.mark.parametrize("offset", [0.0, 0.3e-12, -0.4e-12])
def test_functional_peak_is_the_vertex_and_its_time_runs_from_the_input_crossing(offset):
    case = figure_case()
    time = np.arange(0, 200e-12, 1e-12)
    top = 80e-12 + offset
    bump = 0.05 - 1e18 * (time - top) ** 2
    rising = coupled.victim_figures(case, SCENARIOS[0], 0.7, time, bump)
    falling = coupled.victim_figures(case, SCENARIOS[1], 0.7, time, 0.7 - bump)

    assert rising["peak_v"] == pytest.approx(0.05, abs=1e-12)
    assert falling["peak_v"] == pytest.approx(0.65, abs=1e-12)
    assert rising["height_v"] == pytest.approx(0.05, abs=1e-12)
    assert falling["height_v"] == pytest.approx(0.05, abs=1e-12)
    assert rising["peak_time_s"] == pytest.approx(top - 35e-12, abs=1e-18)


def test_delay_runs_from_the_victim_input_crossing_to_its_far_end_crossing():
    case = figure_case()
    time = np.arange(0, 200e-12, 1e-12)
    ramp = np.clip((time - 60e-12) / 40e-12, 0, 1) * 0.7
    rising = coupled.victim_figures(case, SCENARIOS[2], 0.7, time, ramp)
    falling = coupled.victim_figures(case, SCENARIOS[3], 0.7, time, 0.7 - ramp)

    assert rising["delay_s"] == pytest.approx(80e-12 - 35e-12, abs=1e-18)
    assert falling["delay_s"] == pytest.approx(rising["delay_s"], abs=1e-18)


def test_a_rising_victim_waveform_has_no_falling_delay():
    case = figure_case()
    time = np.arange(0, 200e-12, 1e-12)
    ramp = np.clip((time - 60e-12) / 40e-12, 0, 1) * 0.7
    with pytest.raises(FigureError, match="no falling crossing"):
        coupled.victim_figures(case, SCENARIOS[3], 0.7, time, ramp)


@pytest.mark.parametrize("top", [0.0, 199e-12])
def test_a_peak_at_the_window_edge_fails(top):
    case = figure_case()
    time = np.arange(0, 200e-12, 1e-12)
    with pytest.raises(FigureError, match="window's edge"):
        coupled.victim_figures(case, SCENARIOS[0], 0.7, time, 0.05 - 1e18 * (time - top) ** 2)


def test_a_waveform_that_is_not_finite_fails():
    case = figure_case()
    time = np.arange(0, 200e-12, 1e-12)
    wave = np.zeros_like(time)
    wave[50] = np.nan
    with pytest.raises(FigureError, match="not finite"):
        coupled.victim_figures(case, SCENARIOS[0], 0.7, time, wave)


@pytest.mark.parametrize(
    "model, reference, share",
    [(10.1e-12, 8.6e-12, 0.75), (3.55e-9, 3.4e-9, 150 / 170), (10.7e-12, 8.6e-12, 1.05)],
)
def test_bound_share_takes_the_looser_of_five_percent_and_two_ps(model, reference, share):
    assert coupled.bound_share(model, reference) == pytest.approx(share, rel=1e-9)
    assert coupled.bound_share(2 * reference - model, reference) == pytest.approx(share, rel=1e-9)


def test_compare_refuses_figures_of_another_kind():
    with pytest.raises(FigureError, match="differ"):
        coupled.compare({"delay_s": 1e-12}, {"peak_v": 0.1, "height_v": 0.1, "peak_time_s": 1e-12})


def test_held_inputs_take_the_table_of_their_level():
    case = read_bus(CASES / "xor2xp5_m2_200um.yaml")
    model = coupled.arc_model(case, "tt", MODELS)
    built = coupled.shared_chains(model)
    driver = coupled.cell_driver([case], "tt", {case.name: model})
    named = {s.name: i for i, s in enumerate(SCENARIOS)}
    arc = case.at("tt").arc
    column = len(SCENARIOS) + named["functional_fall"]
    held = arc.input_levels((1, 1))
    chosen, other = (built["rise"], built["fall"]) if held[1] == 1 else (built["fall"], built["rise"])
    output_stage = driver.chains[column].stages[-1].model.samples

    # the output stage of this arc has a table of its own for each edge
    assert not np.array_equal(chosen.stages[-1].model.samples, other.stages[-1].model.samples)
    assert np.array_equal(output_stage, chosen.stages[-1].model.samples)


def test_corner_setting_is_required():
    case = read_bus(CASES / "invx8_m2_20um.yaml")
    with pytest.raises(ValueError, match="no settings for corner"):
        case.at("nokit")
    assert isinstance(case.at("ss"), CornerSetting)
