"""Two-line solvers: stability and size limits, the C-matrix check, symmetry and a hand-worked delay."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ubiety_pi.lines import fdtd, mrtd, xtalk
from ubiety_pi.lines.cases import MODES, BusCase, CaseError, read_case, read_list
from ubiety_pi.lines.coefficients import d4
from ubiety_pi.lines.parameters import CoupledLine, ParameterError, check_capacitance

CASES = Path(__file__).parent / "cases"

# a short bus shaped like 50 um of M2
BUS = BusCase(
    name="short",
    about="test bus",
    length=50e-6,
    resistance=4.6e7,
    self_inductance=4.4e-7,
    mutual_inductance=2.3e-7,
    ground=1.0e-10,
    coupling=8.0e-11,
    driver_resistance=550.0,
    vdd=0.7,
    transition=20e-12,
    start=10e-12,
    load=5e-15,
    window=150e-12,
    mrtd_cells=16,
    fdtd_cells=16,
    ladder_segments=10,
)


def run(solver, case, victim=1, step=None, cells=None):
    simulate = {"mrtd": mrtd.simulate, "fdtd": fdtd.simulate}[solver]
    cells = cells or case.mrtd_cells
    return simulate(case.line, cells, xtalk.driver(case, victim), np.full(2, case.load), case.window, step)


@pytest.mark.parametrize("solver,q", [("mrtd", d4().q), ("fdtd", 1.0)])
def test_step_past_courant_bound_is_refused(solver, q):
    bound = mrtd.courant_bound(BUS.line, BUS.mrtd_cells, q)
    short = replace(BUS, window=2e-12)

    with pytest.raises(mrtd.SolverError, match="Courant"):
        run(solver, short, step=bound * 1.001)
    response = run(solver, short, step=bound * 0.999)

    assert response.step == pytest.approx(bound * 0.999)
    assert np.all(np.isfinite(response.far))


def test_courant_bound_uses_the_fastest_mode():
    line = BUS.line
    even = 1 / math.sqrt((BUS.self_inductance + BUS.mutual_inductance) * BUS.ground)
    odd = 1 / math.sqrt((BUS.self_inductance - BUS.mutual_inductance) * (BUS.ground + 2 * BUS.coupling))

    assert mrtd.courant_bound(line, 10, 0.5) == pytest.approx(0.5 * BUS.length / 10 / max(even, odd))


def test_too_few_cells_for_the_boundary_bands_is_refused():
    least = mrtd.least_cells(d4().values)
    short = replace(BUS, window=2e-12)

    assert least == 13
    with pytest.raises(mrtd.SolverError, match="boundary bands"):
        run("mrtd", short, cells=least - 1)
    assert np.all(np.isfinite(run("mrtd", short, cells=least).far))


@pytest.mark.parametrize("cells", [13, 14, 40])
def test_every_update_row_differentiates_a_straight_profile(cells):
    # Eq. 9 makes the interior rows exact on a straight profile, and the truncated rows are
    # scaled back to it; only Eq. 26 at the first current keeps the unscaled weights.
    b = np.array(d4().values)
    ramp = np.arange(cells + 1, dtype=float)

    voltage_rows = mrtd.voltage_operator(b, cells) @ ramp
    current_rows = mrtd.current_operator(b, cells) @ ramp

    assert voltage_rows == pytest.approx(np.ones(cells - 1), abs=1e-6)
    assert current_rows[1:] == pytest.approx(np.ones(cells - 1), abs=1e-6)
    assert current_rows[0] == pytest.approx(np.sum(np.arange(1, len(b) + 1) * b))


def test_flipped_coupling_capacitance_is_refused():
    good = BUS.line.capacitance

    with pytest.raises(ParameterError, match="not negative"):
        check_capacitance(good * np.array([[1, -1], [-1, 1]]))
    with pytest.raises(ParameterError, match="not symmetric"):
        check_capacitance(good + np.array([[0, 1e-12], [0, 0]]))
    with pytest.raises(ParameterError, match="not negative"):
        CoupledLine(BUS.length, np.diag([1.0, 1.0]), BUS.line.inductance, np.abs(good))
    check_capacitance(good)


@pytest.mark.parametrize("solver", ["mrtd", "fdtd"])
def test_exchanging_aggressor_and_victim_keeps_the_victim_figures(solver):
    first = run(solver, BUS, victim=1)
    second = run(solver, BUS, victim=0)

    figures_first = xtalk.victim_figures(BUS, first.time, first.far, victim=1)
    figures_second = xtalk.victim_figures(BUS, second.time, second.far, victim=0)

    assert figures_first["functional"]["peak_v"] > 0.01
    for mode in MODES:
        for name, value in figures_first[mode].items():
            assert figures_second[mode][name] == pytest.approx(value, rel=1e-9, abs=1e-15)
    assert second.far[0] == pytest.approx(first.far[1], abs=1e-12)


@pytest.mark.parametrize("solver", ["mrtd", "fdtd"])
def test_lossless_source_matched_line_delays_by_length_over_velocity(solver):
    # One line on its own (coupling a millionth of ground), no loss, a source resistance equal to
    # the characteristic impedance and an open far end: the far end steps to the full swing one
    # time of flight after the source, and the 50 % crossings are that far apart.
    inductance, capacitance, length = 4e-7, 1e-10, 1e-3
    impedance = math.sqrt(inductance / capacitance)
    flight = length * math.sqrt(inductance * capacitance)
    line = replace(
        BUS,
        length=length,
        resistance=1e-9,
        self_inductance=inductance,
        mutual_inductance=inductance * 1e-6,
        ground=capacitance,
        coupling=capacitance * 1e-6,
        driver_resistance=impedance,
        load=1e-21,
        transition=2e-12,
        window=BUS.start + 3 * flight,
    )

    response = run(solver, line, cells=400)
    arrival = xtalk.crossing(response.time, response.far[0, 0], line.vdd / 2, rising=True)

    assert arrival - (line.start + line.transition / 2) == pytest.approx(flight, rel=0.01)
    assert response.far[0, 0, -1] == pytest.approx(line.vdd, abs=0.02 * line.vdd)


def test_crossing_is_interpolated_and_a_missing_one_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.2, 0.6, 1.0])

    assert xtalk.crossing(time, wave, 0.5, rising=True) == pytest.approx(1.75)
    assert xtalk.crossing(time, wave[::-1], 0.5, rising=False) == pytest.approx(1.25)
    with pytest.raises(xtalk.FigureError, match="no falling crossing"):
        xtalk.crossing(time, wave, 0.5, rising=False)
    with pytest.raises(xtalk.FigureError, match="no rising crossing"):
        xtalk.crossing(time, wave, 0.5, rising=True, after=2.5)


@pytest.mark.parametrize("order", [(0.004, 0.003), (0.003, 0.004)])
def test_waveform_error_takes_the_larger_miss_in_either_order(order):
    time = np.linspace(0, 1, 11)
    reference = np.zeros((2, 3, 11))
    solved = reference.copy()
    solved[0, 1, 4] = order[0]
    solved[1, 2, 7] = -order[1]

    worst = xtalk.waveform_error(time, reference, time, solved)

    assert worst.volts == pytest.approx(0.004)
    assert (worst.line, worst.mode) == ((0, "in_phase") if order[0] > order[1] else (1, "out_phase"))


@pytest.mark.parametrize("sign", [1, -1])
def test_victim_peak_keeps_its_sign(sign):
    time = np.linspace(0, 100e-12, 101)
    far = np.zeros((2, 3, 101))
    far[1, 0] = sign * 0.05 * np.exp(-(((time - 50e-12) / 10e-12) ** 2)) - sign * 0.03 * np.exp(-(((time - 80e-12) / 5e-12) ** 2))
    far[1, 1] = np.linspace(0, 0.7, 101)
    far[1, 2] = np.linspace(0.7, 0, 101)

    figures = xtalk.victim_figures(replace(BUS, start=0.0, transition=2e-12), time, far)

    assert figures["functional"]["peak_v"] == pytest.approx(sign * 0.05, rel=1e-3)
    assert figures["functional"]["peak_time_s"] == pytest.approx(49e-12)
    assert figures["in_phase"]["delay_s"] == pytest.approx(49e-12)


def crossing_modes(time, quiet):
    far = np.zeros((2, 3, len(time)))
    far[1, 0] = quiet
    far[1, 1] = np.linspace(0, 0.7, len(time))
    far[1, 2] = np.linspace(0.7, 0, len(time))
    return far


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.3, -0.3], ids=["larger neighbour right", "larger neighbour left"])
def test_victim_peak_is_the_vertex_between_samples(offset, sign):
    time = np.linspace(0, 100e-12, 101)
    top = (50 + offset) * 1e-12
    quiet = sign * (0.05 - 0.05 * ((time - top) / 51e-12) ** 2)

    figures = xtalk.victim_figures(replace(BUS, start=0.0, transition=2e-12), time, crossing_modes(time, quiet))

    step = time[1] - time[0]
    assert abs(figures["functional"]["peak_time_s"] - (top - 1e-12)) < 1e-12 * step
    assert figures["functional"]["peak_v"] == pytest.approx(sign * 0.05, rel=1e-12)


@pytest.mark.parametrize("times", [(0.0, 0.7, 2.0), (0.0, 1.3, 2.0)], ids=["short then long", "long then short"])
@pytest.mark.parametrize("top", [0.9, 1.1])
def test_vertex_of_unequally_spaced_samples(times, top):
    values = [0.2 - 0.4 * (t - top) ** 2 for t in times]

    found = xtalk.vertex(times, values)

    assert found == pytest.approx((top, 0.2), abs=1e-12)


@pytest.mark.parametrize("values", [(0.1, 0.2, 0.3), (0.3, 0.2, 0.1), (0.2, 0.2, 0.2)], ids=["rising", "falling", "flat"])
def test_vertex_without_a_middle_extremum_fails(values):
    with pytest.raises(xtalk.FigureError, match="not their extremum"):
        xtalk.vertex((0.0, 1.0, 2.0), values)


@pytest.mark.parametrize("edge", [0, -1], ids=["first sample", "last sample"])
def test_victim_peak_at_the_window_edge_fails(edge):
    time = np.linspace(0, 100e-12, 101)
    quiet = 0.05 * np.exp(-time / 30e-12)
    if edge:
        quiet = quiet[::-1]

    with pytest.raises(xtalk.FigureError, match="window's edge"):
        xtalk.victim_figures(replace(BUS, start=0.0, transition=2e-12), time, crossing_modes(time, quiet))


def test_waveform_error_refuses_a_reference_past_the_solver():
    time = np.linspace(0, 1, 11)
    with pytest.raises(xtalk.FigureError, match="did not reach"):
        xtalk.waveform_error(np.linspace(0, 2, 11), np.zeros((2, 3, 11)), time, np.zeros((2, 3, 11)))


@pytest.mark.parametrize(
    "name,message",
    [
        ("garbled.yaml", "not valid YAML"),
        ("no_line.yaml", "section line is missing"),
        ("text_resistance.yaml", "is not a number"),
        ("flipped_coupling.yaml", "is not positive"),
        ("zero_cells.yaml", "not a positive whole number"),
        ("missing.yaml", "cannot be read"),
    ],
)
def test_bad_case_file_fails_with_its_reason(name, message):
    with pytest.raises(CaseError, match=message):
        read_case(CASES / "lines" / name)


def test_case_list_with_a_missing_case_fails(tmp_path):
    listed = tmp_path / "cases.list"
    listed.write_text("# bus cases\nnot_there.yaml\n")

    with pytest.raises(CaseError, match="not_there.yaml: cannot be read"):
        read_list(listed)
    listed.write_text("# nothing\n")
    with pytest.raises(CaseError, match="lists no case"):
        read_list(listed)


def test_committed_cases_read():
    cases = read_list(CASES / "buses" / "cases.list")

    assert [case.name for case in cases] == ["paper", "m2_1mm", "m2_200um", "m2_20um"]
    assert cases[-1].mrtd_cells == mrtd.least_cells(d4().values)
