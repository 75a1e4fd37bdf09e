"""The largest and worst values that characterisation picks, each tried in both orders."""

import itertools
import re
from dataclasses import replace
from pathlib import Path

import jinja2
import numpy as np
import pytest

from ubiety_pi.characterise import cell, crosscheck, logic
from ubiety_pi.characterise.tables import stop_time
from ubiety_pi.kit import Conventions, Corner

VDD = 0.7
INDEX = ([10.0, 40.0], [1.0, 4.0])
CONVENTIONS = Conventions(
    time_unit="1ps",
    capacitance_unit="1ff",
    voltage_unit="1V",
    current_unit="1mA",
    leakage_power_unit="1pW",
    pulling_resistance_unit="1kohm",
    input_threshold_rise=50.0,
    input_threshold_fall=50.0,
    output_threshold_rise=50.0,
    output_threshold_fall=50.0,
    slew_lower_rise=10.0,
    slew_upper_rise=90.0,
    slew_lower_fall=10.0,
    slew_upper_fall=90.0,
    slew_derate=1.0,
)


class TableKit:
    def __init__(self, tables):
        self._tables = tables

    def tables(self, cell_name, corner):
        return self._tables


class ScriptedContext(cell.Context):
    """A context whose ngspice runs are answered by a function of the job."""

    answer = None

    def run(self, jobs, title):
        self.jobs = jobs
        return [self.answer(job) for job in jobs]


def xor_context(tmp_path, tables=None):
    kit = TableKit(tables or {("Y", "A", "cell_rise"): [(*INDEX, np.full((2, 2), 10.0))]})
    return ScriptedContext(
        cell="XOR2xp5_ASAP7_75t_L",
        kit=kit,
        corner=Corner("tt", VDD, 25.0, Path("7nm_TT.pm")),
        conventions=CONVENTIONS,
        root=tmp_path,
        workers=1,
        netlist="",
        ports=["VSS", "VDD", "A", "B", "Y"],
        inputs=["A", "B"],
        outputs=["Y"],
    )


def xor_arcs():
    expression = logic.Expression("A ^ B")
    vectors = logic.vectors(["A", "B"])
    return logic.arcs({"Y": [(v, expression(v)) for v in vectors]}, ["A", "B"])


def majority_table():
    expression = logic.Expression("A B + A C + B C")
    return {"Y": [(v, expression(v)) for v in logic.vectors(["A", "B", "C"])]}


def side_bit(job):
    (level,) = job.params["side"].values()
    return int(level > VDD / 2)


@pytest.mark.parametrize("swap", [False, True])
def test_pin_capacitance_takes_largest_side_state(tmp_path, swap):
    # larger rise and fall on different sides
    femtofarads = {(0, "rise"): 1.0, (1, "rise"): 1.5, (0, "fall"): 1.4, (1, "fall"): 1.2}
    if swap:
        femtofarads = {(1 - bit, edge): value for (bit, edge), value in femtofarads.items()}
    context = xor_context(tmp_path)

    def answer(job):
        edge = job.params["input_edge"]
        sign = 1.0 if edge == "rise" else -1.0
        return {"pin_charge": sign * femtofarads[(side_bit(job), edge)] * 1e-15 * VDD}

    context.answer = answer
    found = cell.pin_capacitance(context, xor_arcs(), 20.0, 2.0)

    assert found["A"] == pytest.approx({"rise": 1.5, "fall": 1.4})
    assert found["B"] == pytest.approx({"rise": 1.5, "fall": 1.4})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_charge_window_follows_longest_kit_table(tmp_path, order):
    entries = [(*INDEX, np.full((2, 2), 10.0)), (*INDEX, np.full((2, 2), 90.0))]
    context = xor_context(tmp_path, {("Y", "A", "cell_rise"): [entries[k] for k in order]})
    context.answer = lambda job: {"pin_charge": (1.0 if job.params["input_edge"] == "rise" else -1.0) * 1e-15}

    cell.pin_capacitance(context, xor_arcs(), 20.0, 2.0)

    expected = stop_time(context.full_ramp(20.0), 90.0, 90.0) * 1e-12
    assert [job.params["stop"] for job in context.jobs] == pytest.approx([expected] * len(context.jobs))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_transition_window_follows_slowest_kit_table(tmp_path, order):
    delays = [(*INDEX, np.array([[5.0, 30.0], [8.0, 40.0]])), (*INDEX, np.array([[9.0, 20.0], [6.0, 50.0]]))]
    slews = [(*INDEX, np.array([[4.0, 60.0], [7.0, 70.0]])), (*INDEX, np.array([[6.0, 50.0], [5.0, 90.0]]))]
    tables = {
        ("Y", "A", "cell_rise"): [delays[k] for k in order],
        ("Y", "A", "rise_transition"): [slews[k] for k in order],
    }
    context = xor_context(tmp_path, tables)
    arc = next(a for a in xor_arcs() if a.related == "A" and a.sense == "positive_unate")

    job = cell.TransitionStore(context, [arc]).job(arc, "rise", 10.0, [1.0, 4.0])

    full = context.full_ramp(10.0)
    expected = [stop_time(full, 9.0, 6.0) * 1e-12, stop_time(full, 30.0, 60.0) * 1e-12]
    assert [point["stop"] for point in job.params["points"]] == pytest.approx(expected)


class AnalyticStore:
    """Delay and slew that bilinear interpolation meets exactly, except for chosen bumps in delay."""

    table = cell.TransitionStore.table

    def __init__(self, arcs, bumps):
        self.arcs = arcs
        self.bumps = bumps
        self.values = {}

    def fill(self, slews, loads, title):
        for arc, edge, slew, load in itertools.product(self.arcs, cell.EDGES, slews, loads):
            base = 100.0 + slew + 2.0 * load
            delay = base + self.bumps.get((edge, slew, load), 0.0)
            self.values[(arc, edge, slew, load)] = cell.Transition(delay=delay, slew=base, charge=0.0, window=0.0)


@pytest.mark.parametrize(
    "bumps, worst",
    [
        ({("rise", 15.0, 1.5): 1.0, ("fall", 30.0, 3.0): 2.0}, ("cell_fall", 30.0, 3.0)),
        ({("rise", 15.0, 1.5): 2.0, ("fall", 30.0, 3.0): 1.0}, ("cell_rise", 15.0, 1.5)),
    ],
)
def test_refine_reports_worst_midpoint(bumps, worst):
    store = AnalyticStore(xor_arcs()[:1], bumps)

    slews, loads, between = cell.refine(store, [10.0, 20.0, 40.0], [1.0, 2.0, 4.0])

    assert (slews, loads, between["rounds"]) == ([10.0, 20.0, 40.0], [1.0, 2.0, 4.0], 0)
    assert (between["table"], between["slew"], between["load"]) == worst
    assert between["group"] == "A->Y"


class CreasedStore(AnalyticStore):
    """Two side states whose planar delays cross, so that the slowest of them has a crease."""

    def fill(self, slews, loads, title):
        for arc, edge, slew, load in itertools.product(self.arcs, cell.EDGES, slews, loads):
            delay = 100.0 + slew if dict(arc.side)["B"] == 0 else 130.0
            self.values[(arc, edge, slew, load)] = cell.Transition(delay=delay, slew=10.0, charge=0.0, window=0.0)


def test_refine_judges_the_slowest_side_state_as_written():
    arcs = [arc for arc in logic.arcs(majority_table(), ["A", "B", "C"]) if arc.related == "A"]
    store = CreasedStore(arcs, {})

    slews, loads, between = cell.refine(store, [10.0, 20.0, 40.0], [1.0, 2.0])

    # max(120, 130) = 130 at 20 and 140 at 40 interpolate to 135 at 30, where both give 130
    assert slews == [10.0, 20.0, 30.0, 40.0]
    assert between["rounds"] == 1


@pytest.mark.parametrize("swap", [False, True])
def test_admittance_capacitance_takes_largest_side_state(tmp_path, swap):
    femtofarads = {0: 2.0, 1: 3.0}
    if swap:
        femtofarads = {0: 3.0, 1: 2.0}
    context = xor_context(tmp_path)

    def answer(job):
        value = femtofarads[side_bit(job)] * 1e-15
        return {f"capacitance_{k}": value for k in range(len(job.params["biases"]))}

    context.answer = answer
    found = crosscheck.admittance_capacitance(context, xor_arcs(), 2.0)

    assert found == pytest.approx({"A": 3.0, "B": 3.0})


def flat_kit_tables():
    flat = [(*INDEX, np.full((2, 2), 10.0))]
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    return {("Y", pin, kind): flat for pin in ("A", "B") for kind in kinds}


def measured_level(deck, name):
    match = re.search(rf"^meas tran {name} when v\((\w+)\)=(\S+) (rise|fall)=1$", deck, re.M)
    assert match, name
    return match.group(1), float(match.group(2)), match.group(3)


@pytest.mark.parametrize(
    "input_edge, output_edge, first, last",
    [("rise", "rise", 0.1, 0.9), ("fall", "fall", 0.9, 0.1)],
)
def test_transition_deck_measures_slew_between_its_thresholds(tmp_path, input_edge, output_edge, first, last):
    context = xor_context(tmp_path, flat_kit_tables())
    arc = next(a for a in xor_arcs() if a.related == "A" and a.sense == "positive_unate")

    deck = cell.TransitionStore(context, [arc]).job(arc, input_edge, 10.0, [1.0]).deck()

    assert measured_level(deck, "tin") == ("A", pytest.approx(0.5 * VDD), input_edge)
    assert measured_level(deck, "tout") == ("Y", pytest.approx(0.5 * VDD), output_edge)
    assert measured_level(deck, "tfirst") == ("Y", pytest.approx(first * VDD), output_edge)
    assert measured_level(deck, "tlast") == ("Y", pytest.approx(last * VDD), output_edge)


def test_renamed_figure_stops_the_deck_when_rendered(tmp_path):
    context = xor_context(tmp_path, flat_kit_tables())
    arc = xor_arcs()[0]
    job = cell.TransitionStore(context, [arc]).job(arc, "rise", 10.0, [1.0])
    names = {("delay_time" if name == "delay" else name): name for name in job.params["names"]}
    renamed = replace(job, params={**job.params, "names": names})

    with pytest.raises(jinja2.UndefinedError, match="delay"):
        renamed.deck()


@pytest.mark.parametrize("function", ["cell", "crosscheck"])
def test_pin_under_test_is_never_its_own_side_input(tmp_path, function):
    context = xor_context(tmp_path)
    sign = {"rise": 1.0, "fall": -1.0}
    context.answer = lambda job: {name: sign[job.params.get("input_edge", "rise")] * 1e-15 for name in job.figures}

    if function == "cell":
        cell.pin_capacitance(context, xor_arcs(), 20.0, 2.0)
    else:
        crosscheck.admittance_capacitance(context, xor_arcs(), 2.0)

    held = {(job.params["pin"], tuple(sorted(job.params["side"]))) for job in context.jobs}
    assert held == {("A", ("B",)), ("B", ("A",))}
    assert len(context.jobs) == len({id(job) for job in context.jobs}) == (8 if function == "cell" else 4)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_input_ramp_is_straight_pieces_with_the_table_slew(tmp_path, input_edge):
    flat = [(*INDEX, np.full((2, 2), 10.0))]
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    context = xor_context(tmp_path, {("Y", pin, kind): flat for pin in ("A", "B") for kind in kinds})
    arc = xor_arcs()[0]

    deck = cell.TransitionStore(context, [arc]).job(arc, input_edge, 20.0, [1.0]).deck()

    line = next(line for line in deck.splitlines() if line.startswith("vin "))
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(numbers[0::2]) * 1e12, np.array(numbers[1::2])
    assert len(times) == cell.RAMP_PIECES + 2
    assert levels[0] == levels[1] == (0.0 if input_edge == "rise" else VDD)
    assert np.allclose(np.diff(levels[1:]), (levels[-1] - levels[1]) / cell.RAMP_PIECES)
    assert np.allclose(np.diff(times[1:]), np.diff(times[1:])[0])
    # 10 to 90 % of a straight ramp is 0.8 of it
    assert times[-1] - times[1] == pytest.approx(20.0 / 0.8)


def test_transition_figures_are_read_through_their_spelled_names(tmp_path, monkeypatch):
    monkeypatch.setattr(cell, "TRANSITION_FIGURES", tuple(reversed(cell.TRANSITION_FIGURES)))
    monkeypatch.setattr(cell, "spelled", lambda names: {name: f"{name}_printed" for name in names})
    context = xor_context(tmp_path, flat_kit_tables())
    arc = next(a for a in xor_arcs() if a.related == "A" and a.sense == "positive_unate")
    printed = {"delay": 12e-12, "slew": 7e-12, "charge": 3e-15, "window": 90e-12}

    def answer(job):
        levels = {"start": 0.0, "end": VDD} if job.params["output_edge"] == "rise" else {"start": VDD, "end": 0.0}
        values = {**printed, **levels}
        spelling = job.params["names"]
        figures = {f"{spelling[name]}_{k}": values[name] for name in values for k in range(len(job.params["points"]))}
        assert set(job.figures) == set(figures)
        return figures

    context.answer = answer
    store = cell.TransitionStore(context, [arc])
    store.fill([10.0], [1.0, 4.0], "grid")

    for edge, load in itertools.product(cell.EDGES, [1.0, 4.0]):
        assert tuple(store.values[(arc, edge, 10.0, load)]) == pytest.approx((12.0, 7.0, 3e-15, 90e-12))


def test_fill_points_runs_only_the_points_asked_and_fill_keeps_its_decks(tmp_path):
    context = xor_context(tmp_path, flat_kit_tables())
    arc = next(a for a in xor_arcs() if a.related == "A" and a.sense == "positive_unate")

    def answer(job):
        levels = {"start": 0.0, "end": VDD} if job.params["output_edge"] == "rise" else {"start": VDD, "end": 0.0}
        values = {"delay": 12e-12, "slew": 7e-12, "charge": 3e-15, "window": 90e-12, **levels}
        return {f"{name}_{k}": value for name, value in values.items() for k in range(len(job.params["points"]))}

    context.answer = answer
    store = cell.TransitionStore(context, [arc])
    store.fill_points([("fall", 68.0, 0.576), ("fall", 68.0, 0.576), ("fall", 68.0, 1.0)], "review")

    (job,) = context.jobs
    assert job.params["input_edge"] == "fall" and [point["label"] for point in job.params["points"]] == ["0.576", "1"]
    assert sorted(store.values) == [(arc, "fall", 68.0, 0.576), (arc, "fall", 68.0, 1.0)]

    # a grid gives one deck per edge and slew, each with every load not run yet, in the grid's order
    store.fill([68.0, 10.0], [1.0, 4.0], "grid")
    assert [(job.params["input_edge"], job.params["slew_label"], [p["label"] for p in job.params["points"]]) for job in context.jobs] == [
        ("rise", "68", ["1", "4"]), ("rise", "10", ["1", "4"]), ("fall", "68", ["4"]), ("fall", "10", ["1", "4"]),
    ]
