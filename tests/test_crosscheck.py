"""Pin capacitance, leakage and switching energy of INVx8 at tt against a second estimate."""

from dataclasses import replace

import pytest

from ubiety_pi.characterise import cell, crosscheck, logic

CELL = "INVx8_ASAP7_75t_SL"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    context = cell.open_cell(CELL, "tt", tmp_path_factory.mktemp("build"), workers=2)
    table, power = cell.static_states(context)
    return context, logic.arcs(table, context.inputs), power


def relative(ours: float, second: float) -> float:
    return ours / second - 1.0


@pytest.mark.spice
def test_pin_capacitance_matches_small_signal_average(inverter):
    context, arcs, _ = inverter
    slews, loads = context.kit.grid(CELL, "tt")

    # slowest table ramp, quasi-static
    ours = cell.pin_capacitance(context, arcs, slews[-1], loads[0])["A"]
    second = crosscheck.admittance_capacitance(context, arcs, loads[0])["A"]

    tolerance = crosscheck.PIN_CAPACITANCE_TOLERANCE
    assert abs(relative(ours["rise"], second)) < tolerance
    assert abs(relative(ours["fall"], second)) < tolerance
    assert abs(relative(ours["rise"], ours["fall"])) < tolerance


@pytest.mark.spice
@pytest.mark.parametrize("level, rail", [(1, "VDD"), (0, "VSS")])
def test_state_leakage_matches_off_devices(inverter, level, rail):
    context, _, power = inverter
    vdd = context.corner.vdd

    ours = power[(("A", level),)] / vdd
    other = power[(("A", 1 - level),)] / vdd
    count, single = crosscheck.parallel_off_current(context, rail)

    assert count == 8
    assert abs(relative(ours, count * single)) < crosscheck.LEAKAGE_TOLERANCE
    # other state told apart
    assert abs(relative(other, count * single)) > crosscheck.LEAKAGE_TOLERANCE


@pytest.fixture(scope="module")
def large_load_transitions(inverter):
    context, arcs, power = inverter
    slews, loads = context.kit.grid(CELL, "tt")
    (arc,) = arcs
    return {
        edge: crosscheck.transition_energy(context, arc, edge, slews[3], loads[-1], power) for edge in ("rise", "fall")
    }


@pytest.mark.spice
def test_rising_output_draws_c_vdd_squared(large_load_transitions):
    rising = large_load_transitions["fall"]

    assert rising.output_edge == "rise"
    assert rising.load < rising.supply < (1 + crosscheck.INTERNAL_SHARE) * rising.load
    assert crosscheck.plausible_internal_energy(rising)
    # only half C VDD^2 taken off
    assert not crosscheck.plausible_internal_energy(replace(rising, internal=rising.internal + 0.5 * rising.load))


@pytest.mark.spice
def test_falling_output_draws_little_from_supply(large_load_transitions):
    falling = large_load_transitions["rise"]

    assert falling.output_edge == "fall"
    assert abs(falling.supply) < crosscheck.INTERNAL_SHARE * falling.load
    assert crosscheck.plausible_internal_energy(falling)
    # C VDD^2 taken off this edge too
    assert not crosscheck.plausible_internal_energy(replace(falling, internal=falling.internal - falling.load))
