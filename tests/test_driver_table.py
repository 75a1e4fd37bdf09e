"""The current table's spline against polynomials it must reproduce, a smooth function it must follow,
and the coarse-grid search, all without ngspice."""

import json
import math

import numpy as np
import pytest

from ubiety_pi.drivers.table import CurrentTable, TableError, coarsest, ladder, spread

# Uneven axes in V, every interval a different width
GATE = np.array([0.0, 0.05, 0.13, 0.2, 0.32, 0.41, 0.5, 0.58, 0.7])
OUTPUT = np.array([-0.1, 0.0, 0.07, 0.2, 0.26, 0.4, 0.55, 0.6, 0.8])
SCALE = 1e-4

# Off the grid in the first, an inner and the last interval of each axis
GATE_POINTS = np.array([0.02, 0.26, 0.64])
OUTPUT_POINTS = np.array([-0.06, 0.33, 0.7])

# The spline reproduces a bicubic to rounding, which a millionth of a millionth covers.
EXACT = 1e-12


def cubic(gate, output):
    """Cubic in each voltage with cross terms, positive over the table."""
    gate_part = 1.0 + 0.8 * gate - 1.5 * gate**2 + 2.0 * gate**3
    output_part = 0.5 + output - 0.7 * output**2 + 0.9 * output**3
    return SCALE * (gate_part * output_part + 0.6 * gate**3 * output**3 - 0.4 * gate * output)


def cubic_slopes(gate, output):
    gate_part = 1.0 + 0.8 * gate - 1.5 * gate**2 + 2.0 * gate**3
    output_part = 0.5 + output - 0.7 * output**2 + 0.9 * output**3
    gate_rate = 0.8 - 3.0 * gate + 6.0 * gate**2
    output_rate = 1.0 - 1.4 * output + 2.7 * output**2
    return (
        SCALE * (gate_rate * output_part + 1.8 * gate**2 * output**3 - 0.4 * output),
        SCALE * (gate_part * output_rate + 1.8 * gate**3 * output**2 - 0.4 * gate),
    )


def cubic_table():
    return CurrentTable(GATE, OUTPUT, cubic(*np.meshgrid(GATE, OUTPUT, indexing="ij")))


def test_cubic_corners_all_differ():
    samples = cubic_table().samples
    corners = [samples[0, 0], samples[0, -1], samples[-1, 0], samples[-1, -1]]
    assert len(set(corners)) == 4


def test_cubic_is_reproduced_off_the_grid():
    table = cubic_table()
    gate, output = np.meshgrid(GATE_POINTS, OUTPUT_POINTS, indexing="ij")

    assert table.current(gate, output) == pytest.approx(cubic(gate, output), rel=EXACT, abs=0.0)
    assert table.current(GATE_POINTS[:, None], OUTPUT_POINTS).shape == (3, 3)
    assert table.current(0.64, 0.7) == pytest.approx(cubic(0.64, 0.7), rel=EXACT, abs=0.0)

    gate_slope, output_slope = table.slopes(gate, output)
    gate_rate, output_rate = cubic_slopes(gate, output)
    assert gate_slope == pytest.approx(gate_rate, rel=EXACT, abs=0.0)
    assert output_slope == pytest.approx(output_rate, rel=EXACT, abs=0.0)


def test_single_points_take_the_same_polynomials_as_arrays():
    # single points take a path of their own, which an integrator calls at every step
    table = cubic_table()
    for gate in (*GATE_POINTS, GATE[-1]):
        for output in (*OUTPUT_POINTS, OUTPUT[0]):
            arrays = (np.array([gate]), np.array([output]))
            assert table.current(float(gate), float(output)) == pytest.approx(table.current(*arrays)[0], rel=EXACT, abs=0.0)
            for single, array in zip(table.slopes(float(gate), float(output)), table.slopes(*arrays)):
                assert single == pytest.approx(array[0], rel=EXACT, abs=0.0)


def test_grid_points_give_the_samples():
    table = cubic_table()
    gate, output = np.meshgrid(GATE, OUTPUT, indexing="ij")
    read = table.current(gate, output)

    # a point on a lower cell edge reads the cell's constant term, the sample itself
    assert np.array_equal(read[:-1, :-1], table.samples[:-1, :-1])
    # the last line is read from the cell before it, so it carries rounding
    assert read == pytest.approx(table.samples, rel=EXACT, abs=0.0)


def test_smooth_function_between_grid_lines():
    # tanh in the gate voltage times an exponential in the output voltage
    on_current, width, decay, middle = 5e-4, 0.1, 0.5, 0.35
    gate, output = np.linspace(0.0, 0.7, 15), np.linspace(0.0, 0.7, 8)

    def current(gate, output):
        return on_current * np.tanh((gate - middle) / width) * np.exp(-output / decay)

    table = CurrentTable(gate, output, current(*np.meshgrid(gate, output, indexing="ij")))
    dense_gate, dense_output = np.meshgrid(
        np.linspace(0.0, 0.7, 701), np.linspace(0.0, 0.7, 351), indexing="ij"
    )
    miss = np.abs(table.current(dense_gate, dense_output) - current(dense_gate, dense_output)).max()

    # d4/du4 tanh u = 8 t (1 - t^2)(2 - 3 t^2) with t = tanh u, largest where t^2 = (15 - sqrt 105) / 30
    t_squared = (15.0 - math.sqrt(105.0)) / 30.0
    tanh_fourth = 8.0 * math.sqrt(t_squared) * (1.0 - t_squared) * (2.0 - 3.0 * t_squared)
    gate_fourth = on_current * tanh_fourth / width**4
    output_fourth = on_current * math.tanh(middle / width) / decay**4

    # Hall and Meyer's 5/384 h^4 max|f''''| for a cubic spline, summed over the two axes
    step_gate, step_output = 0.7 / 14, 0.7 / 7
    tolerance = 5.0 / 384.0 * (step_gate**4 * gate_fourth + step_output**4 * output_fourth)
    assert miss < tolerance


@pytest.mark.parametrize(
    "gate, output, message",
    [
        (-0.0025, 0.3, "gate -0.0025 V is 2.5 mV below the table's 0.0000 V"),
        (0.7025, 0.3, "gate 0.7025 V is 2.5 mV above the table's 0.7000 V"),
        (0.3, -0.1025, "output -0.1025 V is 2.5 mV below the table's -0.1000 V"),
        (0.3, 0.8025, "output 0.8025 V is 2.5 mV above the table's 0.8000 V"),
    ],
    ids=["gate low", "gate high", "output low", "output high"],
)
def test_outside_the_table_is_refused(gate, output, message):
    table = cubic_table()
    with pytest.raises(TableError) as caught:
        table.current(gate, output)
    assert str(caught.value) == message
    with pytest.raises(TableError, match="2.5 mV"):
        table.slopes(gate, output)


def test_edges_are_inside_and_a_microvolt_past_is_not():
    table = cubic_table()
    low_gate, high_gate, low_output, high_output = GATE[0], GATE[-1], OUTPUT[0], OUTPUT[-1]
    edges = [(low_gate, 0.3), (high_gate, 0.3), (0.3, low_output), (0.3, high_output)]
    inward = [(1e-6, 0.0), (-1e-6, 0.0), (0.0, 1e-6), (0.0, -1e-6)]

    for (gate, output), (gate_shift, output_shift) in zip(edges, inward):
        assert table.current(gate, output) == pytest.approx(cubic(gate, output), rel=EXACT, abs=0.0)
        table.current(gate + gate_shift, output + output_shift)
        with pytest.raises(TableError, match="0.001 mV"):
            table.current(gate - gate_shift, output - output_shift)


def test_the_example_excursion():
    table = CurrentTable(GATE, np.linspace(0.0, 0.7, 8), np.ones((GATE.size, 8)))
    with pytest.raises(TableError, match="^output 0.7312 V is 31.2 mV above the table's 0.7000 V$"):
        table.current(0.3, 0.7312)


@pytest.mark.parametrize(
    "gate, message",
    [
        ([0.703, 0.701], "gate 0.7030 V is 3 mV above the table's 0.7000 V"),
        ([0.701, 0.703], "gate 0.7030 V is 3 mV above the table's 0.7000 V"),
        ([-0.003, 0.701], "gate -0.0030 V is 3 mV below the table's 0.0000 V"),
        ([0.701, -0.003], "gate -0.0030 V is 3 mV below the table's 0.0000 V"),
    ],
)
def test_farthest_point_out_is_named(gate, message):
    with pytest.raises(TableError) as caught:
        cubic_table().current(gate, 0.3)
    assert str(caught.value) == message


def test_non_finite_point_is_refused():
    with pytest.raises(TableError, match="^output voltage holds 1 non-finite values$"):
        cubic_table().current([0.3, 0.4], [0.2, np.nan])


@pytest.mark.parametrize("bad", [np.nan, np.inf], ids=["nan", "inf"])
def test_non_finite_sample_is_refused(bad):
    samples = cubic_table().samples.copy()
    samples[3, 5] = bad
    samples[6, 2] = -bad
    message = "^current holds non-finite entries, 2 in all, the first at row 3, column 5$"
    with pytest.raises(TableError, match=message):
        CurrentTable(GATE, OUTPUT, samples)

    gate = GATE.copy()
    gate[4] = bad
    with pytest.raises(TableError, match="^gate holds non-finite entries, 1 in all, the first at index 4$"):
        CurrentTable(gate, OUTPUT, cubic_table().samples)


def test_axes_and_shapes_are_checked():
    samples = cubic_table().samples
    falling = GATE.copy()
    falling[[3, 4]] = falling[[4, 3]]
    flat = OUTPUT.copy()
    flat[5] = flat[4]

    with pytest.raises(TableError, match="gate axis must rise, but goes from 0.3200 V to 0.2000 V at index 3"):
        CurrentTable(falling, OUTPUT, samples)
    with pytest.raises(TableError, match="output axis must rise"):
        CurrentTable(GATE, flat, samples)
    with pytest.raises(TableError, match="at least 4 points per axis, gate has 3"):
        CurrentTable(GATE[:3], OUTPUT, samples[:3])
    CurrentTable(GATE[:4], OUTPUT, samples[:4])
    with pytest.raises(TableError, match="at least 4 points per axis, output has 3"):
        CurrentTable(GATE, OUTPUT[:3], samples[:, :3])
    with pytest.raises(TableError, match="9 gate by 9 output points, got shape"):
        CurrentTable(GATE, OUTPUT, samples[:, :-1])
    with pytest.raises(TableError, match="1-D"):
        CurrentTable(GATE[:, None], OUTPUT, samples)


def test_round_trip_through_json():
    table = cubic_table()
    again = CurrentTable.from_dict(json.loads(json.dumps(table.as_dict())))
    gate, output = np.meshgrid(GATE_POINTS, OUTPUT_POINTS, indexing="ij")

    assert np.array_equal(again.current(gate, output), table.current(gate, output))
    for first, second in zip(again.slopes(gate, output), table.slopes(gate, output)):
        assert np.array_equal(first, second)


def test_the_table_keeps_its_own_copy():
    samples = cubic_table().samples.copy()
    table = CurrentTable(GATE, OUTPUT, samples)
    before = table.current(0.26, 0.33)
    samples[3:5, 4:6] = 0.0

    assert table.current(0.26, 0.33) == before
    assert not table.samples.flags.writeable


@pytest.mark.parametrize(
    "change",
    [
        lambda record: record.pop("current"),
        lambda record: record.update(units="A"),
        lambda record: record.update(current=[[1.0, 2.0], [3.0]]),
        lambda record: record.update(gate="0 to 0.7 V"),
        lambda record: record.update(output=None),
        lambda record: record.update(current={"rows": 9}),
    ],
    ids=["missing key", "extra key", "ragged", "text", "none", "nested dict"],
)
def test_garbled_record_is_refused(change):
    record = cubic_table().as_dict()
    change(record)
    with pytest.raises(TableError):
        CurrentTable.from_dict(record)


def test_record_that_is_not_a_dict_is_refused():
    with pytest.raises(TableError, match="got list"):
        CurrentTable.from_dict([GATE.tolist(), OUTPUT.tolist()])


# Fine sweep on 10 mV steps: 71 gate lines from 0 to 0.7 V and 131 output lines from -0.3 to 1.0 V.
# Lines 2, 6, 10 and so on are held back. Both sweeps end on an index of that kind, 70 and 130,
# which is kept, so 17 gate and 32 output lines are held back.
FINE_GATE = np.linspace(0.0, 0.7, 71)
FINE_OUTPUT = np.linspace(-0.3, 1.0, 131)
HELD_GATE = np.arange(2, 70, 4)
HELD_OUTPUT = np.arange(2, 130, 4)
KEPT_GATE = np.setdiff1d(np.arange(71), HELD_GATE)
KEPT_OUTPUT = np.setdiff1d(np.arange(131), HELD_OUTPUT)
ON_CURRENT = 5e-4


def steep_in(axis):
    """A sharp tanh step along one axis and a slow exponential along the other."""
    gate, output = np.meshgrid(FINE_GATE, FINE_OUTPUT, indexing="ij")
    steep, slow = (gate, output) if axis == "gate" else (output, gate)
    return ON_CURRENT * np.tanh((steep - 0.35) / 0.06) * np.exp(-slow / 0.4)


def held_error(table, current):
    """Largest miss on the held-back lines as a share of the on-current, read through the table."""
    rows = table.current(FINE_GATE[HELD_GATE, None], FINE_OUTPUT) - current[HELD_GATE]
    columns = table.current(FINE_GATE[:, None], FINE_OUTPUT[HELD_OUTPUT]) - current[:, HELD_OUTPUT]
    return max(np.abs(rows).max(), np.abs(columns).max()) / ON_CURRENT


def grid(current, gate_count, output_count):
    rows, columns = spread(KEPT_GATE, gate_count), spread(KEPT_OUTPUT, output_count)
    return CurrentTable(FINE_GATE[rows], FINE_OUTPUT[columns], current[np.ix_(rows, columns)])


def previous(rungs, count):
    return rungs[rungs.index(count) - 1] if count > rungs[0] else None


def test_ladder_and_spread():
    rungs = ladder(KEPT_GATE.size)
    assert rungs[0] == 4 and rungs[-1] == KEPT_GATE.size == 54
    assert all(later > earlier for earlier, later in zip(rungs, rungs[1:]))

    for count in rungs:
        lines = spread(KEPT_GATE, count)
        assert lines.size == count and lines[0] == 0 and lines[-1] == 70
        assert np.all(np.diff(lines) > 0)
        assert not np.isin(lines, HELD_GATE).any()


@pytest.mark.parametrize("axis", ["gate", "output"])
def test_coarsest_is_the_smallest_grid_within_the_limit(axis):
    current = steep_in(axis)
    result = coarsest(FINE_GATE, FINE_OUTPUT, current, ON_CURRENT)
    table = result.table
    gate_count, output_count = table.gate.size, table.output.size

    assert result.held_lines == (17, 32)
    assert result.error_share < 1e-3
    assert held_error(table, current) == pytest.approx(result.error_share, rel=1e-9)

    # the steep axis needs the more lines
    assert (gate_count > output_count) == (axis == "gate")

    gate_lines = np.flatnonzero(np.isin(FINE_GATE, table.gate))
    output_lines = np.flatnonzero(np.isin(FINE_OUTPUT, table.output))
    assert gate_lines.size == gate_count and output_lines.size == output_count
    assert gate_lines[0] == 0 and gate_lines[-1] == 70
    assert output_lines[0] == 0 and output_lines[-1] == 130
    assert not np.isin(gate_lines, HELD_GATE).any()
    assert not np.isin(output_lines, HELD_OUTPUT).any()

    fewer_gate = previous(ladder(KEPT_GATE.size), gate_count)
    fewer_output = previous(ladder(KEPT_OUTPUT.size), output_count)
    assert fewer_gate is not None and fewer_output is not None
    assert held_error(grid(current, fewer_gate, output_count), current) >= 1e-3
    assert held_error(grid(current, gate_count, fewer_output), current) >= 1e-3

    # no candidate of fewer points passed, and none of as many passed with less error
    points = gate_count * output_count
    for gates, outputs, share in result.tried:
        if gates * outputs < points:
            assert share >= 1e-3
        elif gates * outputs == points and share < 1e-3:
            assert share >= result.error_share


@pytest.mark.parametrize(
    "gate_width, output_width, limit, better_first",
    [(0.15, 0.25, 4.6e-3, True), (0.15, 0.15, 2.35e-3, False)],
    ids=["better first", "better second"],
)
def test_equal_points_go_to_the_smaller_error(gate_width, output_width, limit, better_first):
    # At these limits two grids of the smallest passing size both pass. Candidates are searched
    # by points and then gate lines, and the better grid comes first in one case, second in the other.
    gate, output = np.meshgrid(FINE_GATE, FINE_OUTPUT, indexing="ij")
    current = ON_CURRENT * np.tanh((gate - 0.35) / gate_width) * np.tanh((output - 0.35) / output_width)
    result = coarsest(FINE_GATE, FINE_OUTPUT, current, ON_CURRENT, limit)
    points = result.table.gate.size * result.table.output.size

    same_size = [
        (gate_count, output_count)
        for gate_count in ladder(KEPT_GATE.size)
        for output_count in ladder(KEPT_OUTPUT.size)
        if gate_count * output_count == points
    ]
    errors = {sizes: held_error(grid(current, *sizes), current) for sizes in same_size}
    passing = sorted(sizes for sizes, error in errors.items() if error < limit)
    best = min(passing, key=errors.get)

    assert len(passing) >= 2
    assert (best == passing[0]) == better_first
    assert (result.table.gate.size, result.table.output.size) == best
    assert result.error_share == pytest.approx(errors[best], rel=1e-9)


def test_limit_at_the_error_found_asks_for_more_points():
    current = steep_in("gate")
    first = coarsest(FINE_GATE, FINE_OUTPUT, current, ON_CURRENT)
    points = first.table.gate.size * first.table.output.size

    inside = coarsest(FINE_GATE, FINE_OUTPUT, current, ON_CURRENT, np.nextafter(first.error_share, 1.0))
    assert (inside.table.gate.size, inside.table.output.size) == (first.table.gate.size, first.table.output.size)

    past = coarsest(FINE_GATE, FINE_OUTPUT, current, ON_CURRENT, first.error_share)
    assert past.table.gate.size * past.table.output.size > points


def test_limit_no_grid_meets_is_refused():
    # Every candidate reproduces the cubic, so each misses by the bump on the held-back point alone.
    bump = 2e-7
    current = cubic(*np.meshgrid(FINE_GATE, FINE_OUTPUT, indexing="ij"))
    current[HELD_GATE[5], 40] += bump
    reached = bump / ON_CURRENT

    with pytest.raises(TableError, match="all kept lines, 54 gate by 99 output, miss the held-back lines by 0.04 %"):
        coarsest(FINE_GATE, FINE_OUTPUT, current, ON_CURRENT, reached * (1.0 - 1e-6))
    result = coarsest(FINE_GATE, FINE_OUTPUT, current, ON_CURRENT, reached * (1.0 + 1e-6))
    assert (result.table.gate.size, result.table.output.size) == (4, 4)
    assert result.error_share == pytest.approx(reached, rel=1e-6)


def test_cubic_sweep_needs_the_smallest_grid():
    # five lines keep four, the least a cubic spline takes
    gate, output = np.linspace(0.0, 0.7, 5), np.linspace(-0.1, 0.8, 9)
    current = cubic(*np.meshgrid(gate, output, indexing="ij"))
    result = coarsest(gate, output, current, ON_CURRENT)

    assert (result.table.gate.size, result.table.output.size) == (4, 4)
    assert result.held_lines == (1, 2)
    assert result.error_share < EXACT

    with pytest.raises(TableError, match="gate sweep keeps 3 lines"):
        coarsest(gate[:4], output, current[:4], ON_CURRENT)


@pytest.mark.parametrize("on_current, limit", [(0.0, 1e-3), (np.nan, 1e-3), (ON_CURRENT, 0.0), (ON_CURRENT, -1e-3)])
def test_coarsest_refuses_bad_figures(on_current, limit):
    with pytest.raises(TableError, match="must be positive"):
        coarsest(FINE_GATE, FINE_OUTPUT, steep_in("gate"), on_current, limit)
