"""Fit of the alpha-power law on sweeps made by the law itself, without ngspice."""

import json

import numpy as np
import pytest

from ubiety_pi.drivers.alpha_power import AlphaPower
from ubiety_pi.drivers.fit import FitError, fit_device, held_back

VDD = 0.7
NMOS = AlphaPower(saturation_gain=5e-4, linear_gain=1.6e-3, threshold=0.2, alpha=1.3, sigma=0.3)
PMOS = AlphaPower(saturation_gain=3.5e-4, linear_gain=1.1e-3, threshold=0.25, alpha=1.6, sigma=0.15)

# Exact data leaves only rounding in the fit, so a millionth of a percent is already generous.
EXACT_PCT = 1e-6


def sweep(gate_top=VDD, drain_bottom=0.0, gate_points=15, drain_points=36):
    return np.meshgrid(
        np.linspace(0.0, gate_top, gate_points), np.linspace(drain_bottom, VDD, drain_points), indexing="ij"
    )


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
    cut_off = gate <= true.threshold
    linear = ~cut_off & (drain < true.saturation_voltage(gate))
    expected = {"linear": linear, "saturation": ~cut_off & ~linear, "cut_off": cut_off}
    for region, points in expected.items():
        assert fit.errors[region]["points"] == (points & held).sum() > 0, region
        assert fit.fitted_errors[region]["points"] == (points & ~held).sum(), region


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
