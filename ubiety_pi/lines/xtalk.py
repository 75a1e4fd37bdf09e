"""Victim far-end figures of a bus case: crosstalk peak and its time, and the 50 % delays."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import fdtd, mrtd
from .cases import MODES, BusCase
from .terminals import LinearDriver

SOLVERS = {"fdtd": (fdtd.simulate, "fdtd_cells"), "mrtd": (mrtd.simulate, "mrtd_cells")}


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class WaveformError:
    """The largest far-end difference from a reference, and where it is."""

    volts: float
    line: int
    mode: str
    time: float


def levels(case: BusCase, victim: int = 1) -> np.ndarray:
    """Source levels, [line][mode][start, end], for every mode of MODES."""
    return np.stack([case.levels(mode, victim) for mode in MODES], axis=1)


def driver(case: BusCase, victim: int = 1) -> LinearDriver:
    chosen = levels(case, victim)

    def source(time):
        share = min(max((time - case.start) / case.transition, 0.0), 1.0)
        return chosen[:, :, 0] + (chosen[:, :, 1] - chosen[:, :, 0]) * share

    return LinearDriver(np.full(2, case.driver_resistance), source)


def solve(case: BusCase, solver: str, victim: int = 1, cells: int | None = None) -> mrtd.Response:
    """Far- and near-end waveforms of both lines for every mode, shaped (line, mode, step)."""
    if solver not in SOLVERS:
        raise FigureError(f"solver {solver!r} is not one of {', '.join(SOLVERS)}")
    simulate, cells_field = SOLVERS[solver]
    cells = cells or getattr(case, cells_field)
    return simulate(case.line, cells, driver(case, victim), np.full(2, case.load), case.window)


def crossing(time, wave, level: float, rising: bool, after: float = -np.inf) -> float:
    """First crossing of a level in the given direction after a time, linearly interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    shifted = wave - level
    if rising:
        found = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0) & (time[1:] > after))
    else:
        found = np.flatnonzero((shifted[:-1] > 0) & (shifted[1:] <= 0) & (time[1:] > after))
    if not len(found):
        direction = "rising" if rising else "falling"
        raise FigureError(f"no {direction} crossing of {level:.4g} V after {after:.4g} s in the window")
    i = found[0]
    return float(time[i] - shifted[i] * (time[i + 1] - time[i]) / (shifted[i + 1] - shifted[i]))


def vertex(times, values) -> tuple[float, float]:
    """Time and value at the vertex of the parabola through three samples, spaced evenly or not."""
    (t0, t1, t2), (v0, v1, v2) = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    before, after = t0 - t1, t2 - t1
    rise_before, rise_after = v0 - v1, v2 - v1
    curvature = (rise_before * after - rise_after * before) / (before * after * (before - after))
    if rise_before * rise_after < 0 or not curvature or not np.isfinite(curvature):
        raise FigureError(f"the middle of the samples at {t0:.4g}, {t1:.4g} and {t2:.4g} s is not their extremum")
    slope = rise_before / before - curvature * before
    return float(t1 - slope / (2 * curvature)), float(v1 - slope**2 / (4 * curvature))


def victim_figures(case: BusCase, time, far, victim: int = 1) -> dict:
    """Figures of the victim's far end per mode; far is shaped (line, mode, step) over MODES."""
    far = np.asarray(far, dtype=float)
    if far.shape[:2] != (2, len(MODES)) or far.shape[2] != len(time):
        raise FigureError(f"far-end waveforms shaped {far.shape} do not match 2 lines, {len(MODES)} modes, {len(time)} steps")
    middle = case.start + case.transition / 2
    half = case.vdd / 2
    figures = {}

    # functional: aggressor rises, victim held low
    quiet = far[victim, MODES.index("functional")]
    peak = int(np.argmax(np.abs(quiet)))
    if peak in (0, len(quiet) - 1):
        raise FigureError(f"the victim's functional peak is at the window's edge, {time[peak]:.4g} s")
    peak_time, peak_v = vertex(time[peak - 1 : peak + 2], quiet[peak - 1 : peak + 2])
    figures["functional"] = {"peak_v": peak_v, "peak_time_s": peak_time - middle}

    # in-phase and out-phase: victim's source 50 % to its far end 50 %
    for mode, rising in (("in_phase", True), ("out_phase", False)):
        wave = far[victim, MODES.index(mode)]
        figures[mode] = {"delay_s": crossing(time, wave, half, rising, after=case.start) - middle}
    return figures


def waveform_error(reference_time, reference_far, time, far) -> WaveformError:
    """Largest |far - reference| over both lines and every mode, at the reference's times."""
    reference_time = np.asarray(reference_time, dtype=float)
    if reference_time[-1] > time[-1] * (1 + 1e-9) or reference_time[0] < time[0]:
        raise FigureError("the reference spans times the solver did not reach")
    worst = WaveformError(-1.0, 0, MODES[0], 0.0)
    for line in range(2):
        for index, mode in enumerate(MODES):
            difference = np.abs(np.interp(reference_time, time, far[line, index]) - reference_far[line, index])
            at = int(np.argmax(difference))
            if not np.isfinite(difference[at]):
                raise FigureError(f"line {line} {mode}: the waveform is not finite")
            if difference[at] > worst.volts:
                worst = WaveformError(float(difference[at]), line, mode, float(reference_time[at]))
    return worst
