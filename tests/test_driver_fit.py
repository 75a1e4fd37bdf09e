"""Fit of the alpha-power law on sweeps made by the law itself, without ngspice."""

import json

import numpy as np
import pytest
from scipy.constants import zero_Celsius

from ubiety_pi.drivers.alpha_power import AlphaPower
from ubiety_pi.drivers.fit import RANGE_SLACK, FitError, fit_device, held_back, held_lines

VDD = 0.7
NMOS = AlphaPower(saturation_gain=5e-4, linear_gain=1.6e-3, threshold=0.2, alpha=1.3, sigma=0.3)
PMOS = AlphaPower(saturation_gain=3.5e-4, linear_gain=1.1e-3, threshold=0.25, alpha=1.6, sigma=0.15)

# Exact data leaves only rounding in the fit, so a millionth of a percent is already generous.
EXACT_PCT = 1e-6


def sweep(gate_top=VDD, drain_bottom=0.0, gate_points=15, drain_points=36):
    return np.meshgrid(
        np.linspace(0.0, gate_top, gate_points), np.linspace(drain_bottom, VDD, drain_points), indexing="ij"
    )


def assert_region_counts(fit, true, gate, drain, held):
    """The fit counts each region's points as the true law places them, held back and fitted apart."""
    cut_off = gate <= true.threshold
    linear = ~cut_off & (drain < true.saturation_voltage(gate))
    expected = {"linear": linear, "saturation": ~cut_off & ~linear, "cut_off": cut_off}
    for region, points in expected.items():
        assert fit.errors[region]["points"] == (points & held).sum() > 0, region
        assert fit.fitted_errors[region]["points"] == (points & ~held).sum(), region


def held_mask(shape):
    return np.fromfunction(held_back, shape, dtype=int)


@pytest.mark.parametrize("true", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_fit_recovers_parameters(true):
    gate, drain = sweep()
    fit = fit_device(gate, drain, true.current(gate, drain), VDD)

    for name, value in true.as_dict().items():
        assert getattr(fit.model, name) == pytest.approx(value, rel=0.01), name
    for region in fit.errors.values():
        assert region["worst_pct"] < EXACT_PCT
    assert fit_device(gate, drain, true.current(gate, drain), VDD) == fit


def test_held_back_rule():
    held = held_mask((16, 36))

    assert held.any(axis=1).all() and (~held).any(axis=1).all()
    assert held.any(axis=0).all() and (~held).any(axis=0).all()
    assert held.sum() == 16 * 36 // 4


@pytest.mark.parametrize(
    "gate_top, current",
    [
        (VDD, lambda gate, drain: np.full(gate.shape, 1e-12)),
        (0.15, lambda gate, drain: NMOS.current(gate, drain) + 1e-12),
    ],
    ids=["leakage only", "gate below threshold"],
)
def test_sweep_in_cut_off_is_rejected(gate_top, current):
    gate, drain = sweep(gate_top=gate_top)
    with pytest.raises(FitError, match="cut-off"):
        fit_device(gate, drain, current(gate, drain), VDD)


def test_garbled_sweep_is_rejected():
    gate, drain = sweep()
    current = NMOS.current(gate, drain)
    broken = current.copy()
    broken[7, 20] = np.nan

    with pytest.raises(FitError, match="non-finite"):
        fit_device(gate, drain, broken, VDD)
    with pytest.raises(FitError, match="shape"):
        fit_device(gate, drain[:, :-1], current, VDD)
    with pytest.raises(FitError, match="too small"):
        fit_device(gate[:2], drain[:2], current[:2], VDD)


def test_region_counts_follow_the_true_model():
    # a threshold off the 50 mV gate grid, so that no gate row sits on it
    true = AlphaPower(saturation_gain=5e-4, linear_gain=1.6e-3, threshold=0.23, alpha=1.3, sigma=0.3)
    gate, drain = sweep()
    fit = fit_device(gate, drain, true.current(gate, drain), VDD)

    held = held_mask(gate.shape)
    assert_region_counts(fit, true, gate, drain, held)


def test_region_without_points_reports_none():
    gate, drain = sweep(gate_top=0.5, drain_bottom=0.45)
    fit = fit_device(gate, drain, NMOS.current(gate, drain), VDD)

    assert fit.errors["linear"] == {"points": 0, "rms_pct": None, "worst_pct": None}
    assert json.loads(json.dumps(fit.as_dict()))["errors"]["linear"]["rms_pct"] is None


@pytest.mark.parametrize("shares", [(0.02, 0.05), (0.05, 0.02)])
def test_worst_is_the_largest_error(shares):
    gate, drain = sweep()
    current = NMOS.current(gate, drain)
    on_current = current.max()

    # two held-back points in saturation on the top gate row, lowered so the on-current stays put
    for column, share in zip((29, 33), shares):
        assert held_back(14, column)
        current[14, column] -= share * on_current
    fit = fit_device(gate, drain, current, VDD)

    assert fit.errors["saturation"]["worst_pct"] == pytest.approx(5.0, abs=EXACT_PCT)
    assert fit.errors["linear"]["worst_pct"] < EXACT_PCT


ROOM = zero_Celsius + 25.0
SMOOTH_NMOS = AlphaPower(**NMOS.as_dict(), form="smooth", slope_factor=1.6, temperature=ROOM)
SMOOTH_PMOS = AlphaPower(**PMOS.as_dict(), form="smooth", slope_factor=1.4, temperature=ROOM)

# Drain from 0.3 V below ground to 0.3 V above VDD in 20 mV steps, so columns 15 to 50 span 0 to VDD
WIDE_DRAIN_POINTS = 66
INSIDE = slice(15, 51)


def wide_sweep():
    return np.meshgrid(np.linspace(0.0, VDD, 15), np.linspace(-0.3, VDD + 0.3, WIDE_DRAIN_POINTS), indexing="ij")


def smooth_fit(true, gate, drain):
    return fit_device(
        gate, drain, true.current(gate, drain), VDD,
        form="smooth", temperature=ROOM, held=held_lines(gate.shape), drain_range=(0.0, VDD),
    )


@pytest.mark.parametrize(
    "shape, rows, columns",
    [
        # 19 by 23: both last lines fall on k % 4 == 2 and are kept
        ((19, 23), [2, 6, 10, 14], [2, 6, 10, 14, 18]),
        ((17, 24), [2, 6, 10, 14], [2, 6, 10, 14, 18, 22]),
    ],
)
def test_held_lines(shape, rows, columns):
    expected = np.zeros(shape, dtype=bool)
    expected[rows, :] = True
    expected[:, columns] = True

    np.testing.assert_array_equal(held_lines(shape), expected)


@pytest.mark.parametrize("true", [SMOOTH_NMOS, SMOOTH_PMOS], ids=["nmos", "pmos"])
def test_smooth_fit_recovers_parameters_on_the_rails(true):
    gate, drain = wide_sweep()
    fit = smooth_fit(true, gate, drain)

    assert fit.model.form == "smooth" and fit.model.temperature == ROOM
    for name in ("saturation_gain", "linear_gain", "threshold", "alpha", "sigma", "slope_factor"):
        assert getattr(fit.model, name) == pytest.approx(getattr(true, name), rel=0.01), name
    for region in fit.errors.values():
        assert region["worst_pct"] < EXACT_PCT
    assert fit.on_current == true.current(gate[-1, INSIDE.stop - 1], drain[-1, INSIDE.stop - 1])

    # Within 0 to VDD, gate rows 2, 6 and 10 (row 14 is the last) and drain columns 18 to 50 in
    # steps of 4 are held: 3 x 36 + 12 x 9 = 216 of the 15 x 36 points.
    assert sum(region["points"] for region in fit.errors.values()) == 216
    assert sum(region["points"] for region in fit.fitted_errors.values()) == 15 * 36 - 216


def test_smooth_fit_region_counts_follow_the_true_model():
    # a threshold off the 50 mV gate grid, so that no gate row sits on it
    true = AlphaPower(5e-4, 1.6e-3, 0.23, 1.3, 0.3, form="smooth", slope_factor=1.6, temperature=ROOM)
    gate, drain = wide_sweep()
    fit = smooth_fit(true, gate, drain)

    gate, drain = gate[:, INSIDE], drain[:, INSIDE]
    held = held_lines((15, WIDE_DRAIN_POINTS))[:, INSIDE]
    assert_region_counts(fit, true, gate, drain, held)


def test_smooth_fit_record_round_trips():
    gate, drain = wide_sweep()
    record = json.loads(json.dumps(smooth_fit(SMOOTH_NMOS, gate, drain).as_dict()))

    assert AlphaPower.from_dict(record["model"]).form == "smooth"


@pytest.mark.parametrize(
    "drain_range, columns",
    [
        # the top column at VDD just inside the slack and just past it, then the same at the bottom
        ((0.0, VDD - 0.5 * RANGE_SLACK * VDD / 35), 36),
        ((0.0, VDD - 2.0 * RANGE_SLACK * VDD / 35), 35),
        ((0.5 * RANGE_SLACK * VDD / 35, VDD), 36),
        ((2.0 * RANGE_SLACK * VDD / 35, VDD), 35),
    ],
)
def test_drain_range_ends(drain_range, columns):
    gate, drain = sweep()
    fit = fit_device(gate, drain, NMOS.current(gate, drain), VDD, drain_range=drain_range)

    counted = sum(region["points"] for summary in (fit.errors, fit.fitted_errors) for region in summary.values())
    assert counted == 15 * columns


@pytest.mark.parametrize(
    "drain_range, refused",
    [((0.64, VDD), False), ((0.665, VDD), True)],
    ids=["three columns", "two columns"],
)
def test_narrow_drain_range(drain_range, refused):
    gate, drain = sweep()
    current = NMOS.current(gate, drain)
    if refused:
        with pytest.raises(FitError, match="holds 2 drain columns, too small"):
            fit_device(gate, drain, current, VDD, drain_range=drain_range)
    else:
        assert fit_device(gate, drain, current, VDD, drain_range=drain_range).errors


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"form": "bsim"}, "unknown law form 'bsim'"),
        ({"form": "smooth"}, "needs the device temperature"),
        ({"form": "smooth", "temperature": 0.0}, "needs the device temperature"),
        ({"temperature": ROOM}, "printed law takes no temperature"),
        ({"held": np.zeros((15, 35), dtype=bool)}, "boolean mask of shape"),
        ({"held": np.zeros((15, 36), dtype=int)}, "boolean mask of shape"),
        ({"drain_range": (VDD, 0.0)}, "drain range must rise"),
        ({"drain_range": VDD}, "drain range must be two voltages"),
    ],
)
def test_garbled_fit_arguments_are_refused(arguments, message):
    gate, drain = sweep()
    with pytest.raises(FitError, match=message):
        fit_device(gate, drain, NMOS.current(gate, drain), VDD, **arguments)


# five points on the top rows, one per printed parameter
FITTED_POINTS = [(14, 35), (14, 2), (10, 30), (8, 5), (12, 20)]


@pytest.mark.parametrize("fitted_count", [5, 4])
def test_fewest_fitted_points(fitted_count):
    gate, drain = sweep()
    current = NMOS.current(gate, drain)
    held = np.ones(gate.shape, dtype=bool)
    for point in FITTED_POINTS[:fitted_count]:
        held[point] = False

    if fitted_count < 5:
        with pytest.raises(FitError, match="4 to fit"):
            fit_device(gate, drain, current, VDD, held=held)
    else:
        fit = fit_device(gate, drain, current, VDD, held=held)
        assert sum(region["points"] for region in fit.errors.values()) == 15 * 36 - 5


@pytest.mark.parametrize("held_count", [1, 0])
def test_fewest_held_points(held_count):
    gate, drain = sweep()
    held = np.zeros(gate.shape, dtype=bool)
    held[14, 35] = held_count == 1

    if held_count == 0:
        with pytest.raises(FitError, match="leaves 0 points to check"):
            fit_device(gate, drain, NMOS.current(gate, drain), VDD, held=held)
    else:
        fit = fit_device(gate, drain, NMOS.current(gate, drain), VDD, held=held)
        assert fit.errors["saturation"]["points"] == 1
