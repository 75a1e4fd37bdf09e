"""Fit of the modified alpha-power law to one device's DC sweep.

The sweep points not held back go to a bounded least-squares fit of the law's parameters, and the
held-back points give the reported error. Errors are split by the region the fitted model puts
each point in, with any point below V_t counted as cut-off in either form of the law, and are
given as percent of the on-current, the largest measured current within the fitted drain range.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Real

import lmfit
import numpy as np

from .alpha_power import FORMS, PARAMETERS, AlphaPower
from .table import held_back as held_back_lines

HELD_BACK_EVERY = 4

# A drain column within this share of the smallest drain step past an end of the drain range
# still counts as inside, since a sweep read back from ngspice lands a rounding error off its rails.
RANGE_SLACK = 1e-3

# A device whose on-current is under a hundred times its current at zero gate drive has not
# switched within the sweep, and a fit to it would describe leakage only.
ON_OFF_RATIO = 100.0

# Share of the on-current at full drain voltage that marks the threshold in the starting estimate
THRESHOLD_SHARE = 0.01

# Starting thresholds as shifts from the estimate, in units of vdd
THRESHOLD_STARTS = (-0.1, 0.0, 0.1)

MINIMUM_LEVELS = 3
LOWEST_THRESHOLD = -0.3
ALPHA_RANGE = (0.5, 2.5)
HIGHEST_SIGMA = 5.0
REGIONS = ("linear", "saturation", "cut_off")

# n is 1 for an ideal gate, and n = 3 is a 180 mV per decade subthreshold swing at room temperature.
SLOPE_FACTOR_RANGE = (1.0, 3.0)
SLOPE_FACTOR_START = 1.5


class FitError(Exception):
    """A sweep the law cannot be fitted to."""


@dataclass(frozen=True)
class DeviceFit:
    model: AlphaPower
    on_current: float
    errors: dict
    fitted_errors: dict

    def as_dict(self) -> dict:
        return {
            "model": self.model.as_dict(),
            "on_current": float(self.on_current),
            "errors": {region: dict(figures) for region, figures in self.errors.items()},
            "fitted_errors": {region: dict(figures) for region, figures in self.fitted_errors.items()},
        }


def held_back(gate_index, drain_index) -> bool:
    """Staggered, so that every gate row and every drain column keeps points of both kinds.

    Index arrays are taken as well as single indices.
    """
    return (gate_index + drain_index) % HELD_BACK_EVERY == HELD_BACK_EVERY - 1


def held_lines(shape) -> np.ndarray:
    """Mask of the points on the grid lines that the current table holds back.

    A point is held back when its row or its column is, so each law's error is taken on the
    same lines as the table's interpolation error.
    """
    rows, columns = (held_back_lines(size) for size in shape)
    return rows[:, np.newaxis] | columns[np.newaxis, :]


def fit_device(
    gate, drain, current, vdd, *, form="printed", temperature=None, held=None, drain_range=None
) -> DeviceFit:
    """Fit one device on a grid of magnitudes, gate rising down the rows and drain along the columns.

    The smooth form needs the device temperature in K. held is a boolean mask of the grid, by
    default the staggered held_back rule. drain_range, a pair of drain voltages in V, keeps the
    fit, the on-current and both error summaries to the drain columns within it; errors covers
    the held-back points there and fitted_errors the rest there. Points outside take no part.
    """
    if form not in FORMS:
        raise FitError(f"unknown law form {form!r}, expected printed or smooth")
    if form == "printed" and temperature is not None:
        raise FitError(f"the printed law takes no temperature, got {temperature!r}")
    if form == "smooth" and not (isinstance(temperature, Real) and 0.0 < temperature < math.inf):
        raise FitError(f"the smooth law needs the device temperature in K as a positive number, got {temperature!r}")
    gate, drain, current = _checked(gate, drain, current)
    held = _held_mask(held, current.shape)
    gate, drain, current, held = _within(gate, drain, current, held, drain_range)
    on_current = float(current.max())
    off_current = float(current[0].max())
    if on_current <= 0.0 or on_current < ON_OFF_RATIO * off_current:
        raise FitError(
            f"sweep never leaves cut-off: on-current {on_current:.3g} A against "
            f"{off_current:.3g} A at zero gate drive"
        )

    fitted = ~held
    parameter_count = len(PARAMETERS) + (form == "smooth")
    if not held.any() or fitted.sum() < parameter_count:
        raise FitError(
            f"the held-back mask leaves {held.sum()} points to check and {fitted.sum()} to fit within the "
            f"drain range, where at least 1 and {parameter_count} are needed"
        )

    def residual(parameters, form="printed"):
        model = AlphaPower(**parameters.valuesdict(), form=form)
        return (model.current(gate[fitted], drain[fitted]) - current[fitted]) / on_current

    best = None
    estimate = _threshold_estimate(gate[:, 0], current[:, -1], on_current)
    for shift in THRESHOLD_STARTS:
        threshold = float(np.clip(estimate + shift * vdd, LOWEST_THRESHOLD, gate[-2, 0]))
        result = lmfit.minimize(residual, _start(gate, drain, current, threshold, vdd), method="least_squares")
        if result.success and (best is None or result.chisqr < best.chisqr):
            best = result
    if best is None:
        raise FitError(f"least-squares fit failed from every start: {result.message}")

    # the smooth law starts from the printed law's fit
    if form == "smooth":
        parameters = best.params.copy()
        parameters.add("slope_factor", value=SLOPE_FACTOR_START, min=SLOPE_FACTOR_RANGE[0], max=SLOPE_FACTOR_RANGE[1])
        parameters.add("temperature", value=temperature, vary=False)
        best = lmfit.minimize(residual, parameters, method="least_squares", kws={"form": form})
        if not best.success:
            raise FitError(f"least-squares fit of the smooth law failed: {best.message}")

    model = AlphaPower(**best.params.valuesdict(), form=form)
    if model.threshold >= gate[-1, 0]:
        raise FitError(
            f"fitted threshold {model.threshold:.3f} V is at or above the top gate voltage {gate[-1, 0]:.3f} V"
        )

    error = 100.0 * (model.current(gate, drain) - current) / on_current
    region = _regions(model, gate, drain)
    return DeviceFit(
        model=model,
        on_current=on_current,
        errors=_summary(error, region, held),
        fitted_errors=_summary(error, region, fitted),
    )


def _checked(gate, drain, current):
    arrays = [np.asarray(values, dtype=float) for values in (gate, drain, current)]
    shapes = {values.shape for values in arrays}
    if len(shapes) != 1 or arrays[0].ndim != 2:
        shapes = ", ".join(str(values.shape) for values in arrays)
        raise FitError(f"gate, drain and current must share one 2-D shape, got {shapes}")
    if not all(np.isfinite(values).all() for values in arrays):
        raise FitError("sweep holds non-finite values")
    gate, drain, current = arrays
    if min(gate.shape) < MINIMUM_LEVELS:
        raise FitError(f"sweep of {gate.shape[0]} gate by {gate.shape[1]} drain points is too small")
    if (np.diff(gate, axis=0) <= 0).any() or (np.diff(drain, axis=1) <= 0).any():
        raise FitError("gate must rise down the rows and drain along the columns")
    return gate, drain, current


def _held_mask(held, shape):
    if held is None:
        return np.fromfunction(held_back, shape, dtype=int)
    held = np.asarray(held)
    if held.dtype != bool or held.shape != shape:
        raise FitError(f"held must be a boolean mask of shape {shape}, got {held.dtype} of shape {held.shape}")
    return held


def _within(gate, drain, current, held, drain_range):
    if drain_range is None:
        return gate, drain, current, held
    try:
        low, high = (float(volts) for volts in drain_range)
    except (TypeError, ValueError) as error:
        raise FitError(f"drain range must be two voltages, got {drain_range!r}") from error
    if not low < high:
        raise FitError(f"drain range must rise, got {low:g} to {high:g} V")
    slack = RANGE_SLACK * np.diff(drain, axis=1).min()
    inside = ((drain >= low - slack) & (drain <= high + slack)).all(axis=0)
    if inside.sum() < MINIMUM_LEVELS:
        raise FitError(f"drain range {low:g} to {high:g} V holds {inside.sum()} drain columns, too small")
    return gate[:, inside], drain[:, inside], current[:, inside], held[:, inside]


def _threshold_estimate(gate_levels, full_drain_current, on_current):
    above = np.flatnonzero(full_drain_current > THRESHOLD_SHARE * on_current)
    return float(gate_levels[max(above[0] - 1, 0)])


def _start(gate, drain, current, threshold, vdd):
    # alpha from the log-log slope of the current at full drain voltage
    overdrive = gate[:, 0] - threshold
    conducting = (overdrive > 0) & (current[:, -1] > THRESHOLD_SHARE * current.max())
    alpha = 1.3
    if conducting.sum() >= 2:
        alpha = np.polyfit(np.log(overdrive[conducting]), np.log(current[conducting, -1]), 1)[0]
    alpha = float(np.clip(alpha, ALPHA_RANGE[0] + 0.1, ALPHA_RANGE[1] - 0.1))

    # sigma from the top row's slope over the upper quarter of the drain sweep
    top = drain[-1] >= 0.75 * drain[-1, -1]
    slope, intercept = np.polyfit(drain[-1, top], current[-1, top], 1)
    sigma = float(np.clip(slope / intercept, 0.0, HIGHEST_SIGMA)) if intercept > 0 else 0.0

    # gains from the fully-on point and the first positive drain step of the top row
    saturation_gain = current[-1, -1] / (overdrive[-1] ** alpha * (1.0 + sigma * drain[-1, -1]))
    step = np.flatnonzero(drain[-1] > 0)[0]
    linear_gain = current[-1, step] / (overdrive[-1] ** (alpha / 2.0) * drain[-1, step])

    parameters = lmfit.Parameters()
    parameters.add("saturation_gain", value=max(saturation_gain, 1e-9), min=0.0)
    parameters.add("linear_gain", value=max(linear_gain, 1e-9), min=0.0)
    parameters.add("threshold", value=threshold, min=LOWEST_THRESHOLD, max=vdd)
    parameters.add("alpha", value=alpha, min=ALPHA_RANGE[0], max=ALPHA_RANGE[1])
    parameters.add("sigma", value=sigma, min=0.0, max=HIGHEST_SIGMA)
    return parameters


def _regions(model, gate, drain):
    region = np.where(drain < model.saturation_voltage(gate), "linear", "saturation")
    return np.where(gate <= model.threshold, "cut_off", region)


def _summary(error, region, selected):
    summary = {}
    for name in REGIONS:
        values = error[selected & (region == name)]
        if values.size == 0:
            summary[name] = {"points": 0, "rms_pct": None, "worst_pct": None}
            continue
        summary[name] = {
            "points": int(values.size),
            "rms_pct": float(np.sqrt(np.mean(values**2))),
            "worst_pct": float(np.abs(values).max()),
        }
    return summary
