"""A fitted driver into a lumped capacitor, and the delay and slew read from its output.

With I_0 = C_L dV_o/dt at the near end, Eq. 14b becomes
(C_L + C_m + C_d) dV_o/dt = C_m dV_g/dt + I_p - I_n, which we integrate from one corner of the
piecewise-linear gate to the next so that no step straddles a change of slope.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy.integrate import OdeSolution, solve_ivp
from scipy.optimize import brentq

from .alpha_power import Driver

RELATIVE_TOLERANCE = 1e-8
ABSOLUTE_VOLTS = 1e-9

# brentq's default xtol of 2e-12 is absolute, which in seconds is wider than a whole transition
CROSSING_SECONDS = 1e-18

EDGES = ("rise", "fall")


class LumpedError(Exception):
    pass


@dataclass(frozen=True)
class Ramp:
    """A piecewise-linear gate voltage through corners in s and V, held flat outside them."""

    times: tuple[float, ...]
    voltages: tuple[float, ...]

    def __post_init__(self):
        object.__setattr__(self, "times", tuple(float(t) for t in self.times))
        object.__setattr__(self, "voltages", tuple(float(v) for v in self.voltages))
        if not self.times or len(self.times) != len(self.voltages):
            raise LumpedError(f"a ramp needs one voltage per corner, got {len(self.times)} and {len(self.voltages)}")
        if np.any(np.diff(self.times) <= 0):
            raise LumpedError(f"ramp corner times must rise, got {list(self.times)}")

    @classmethod
    def linear(cls, start_time: float, full_time: float, start_volts: float, end_volts: float) -> Ramp:
        return cls((start_time, start_time + full_time), (start_volts, end_volts))

    def voltage(self, time):
        return np.interp(time, self.times, self.voltages)

    def slope(self, time: float) -> float:
        """dV/dt of the piece that begins at or before time, so at a corner the next piece's slope."""
        index = int(np.searchsorted(self.times, time, side="right")) - 1
        if index < 0 or index >= len(self.times) - 1:
            return 0.0
        return (self.voltages[index + 1] - self.voltages[index]) / (self.times[index + 1] - self.times[index])


@dataclass(frozen=True)
class Waveform:
    """Output voltage at the solver's steps, and a dense interpolant between them."""

    time: np.ndarray
    voltage: np.ndarray
    dense: Callable

    def at(self, time):
        return self.dense(time)


def resting_voltage(driver: Driver, gate: float) -> float:
    """Output voltage where the driver's current is zero, or the rail it pushes to."""
    low, high = float(driver.current(gate, 0.0)), float(driver.current(gate, driver.vdd))
    if np.sign(low) == np.sign(high) != 0:
        return driver.vdd if low > 0 else 0.0
    return brentq(lambda volts: float(driver.current(gate, volts)), 0.0, driver.vdd, xtol=1e-15)


def respond(driver: Driver, gate: Ramp, load: float, stop: float, start: float | None = None) -> Waveform:
    """Output voltage from 0 to stop, starting at rest for the gate voltage at 0 unless start is given."""
    if load <= 0 or stop <= 0:
        raise LumpedError(f"load and stop must be positive, got {load:g} F and {stop:g} s")
    total = load + driver.miller + driver.drain
    bounds = [0.0, *(t for t in gate.times if 0.0 < t < stop), stop]
    volts = resting_voltage(driver, float(gate.voltage(0.0))) if start is None else float(start)

    pieces = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        rate = gate.slope(0.5 * (begin + end))

        def derivative(time, output, rate=rate):
            current = driver.current(gate.voltage(time), output[0])
            return np.atleast_1d((driver.miller * rate + current) / total)

        piece = solve_ivp(
            derivative, (begin, end), [volts], method="LSODA",
            rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_VOLTS, dense_output=True,
        )
        if not piece.success:
            raise LumpedError(f"the integration stopped at {piece.t[-1]:.4g} s: {piece.message}")
        pieces.append(piece)
        volts = piece.y[0, -1]

    time = np.concatenate([pieces[0].sol.ts, *(p.sol.ts[1:] for p in pieces[1:])])
    voltage = np.concatenate([pieces[0].y[0], *(p.y[0, 1:] for p in pieces[1:])])
    solution = OdeSolution(time, [step for p in pieces for step in p.sol.interpolants])
    return Waveform(time, voltage, lambda t: solution(t)[0])


def crossing(waveform: Waveform, level: float, edge: str) -> float:
    """First time the output passes level going in the direction of edge."""
    if edge not in EDGES:
        raise LumpedError(f"edge must be rise or fall, got {edge!r}")
    sign = 1.0 if edge == "rise" else -1.0
    offset = sign * (waveform.at(waveform.time) - level)
    hits = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    if not hits.size:
        raise LumpedError(f"the output never {edge}s through {level:.4g} V by {waveform.time[-1]:.4g} s")

    index = hits[0]
    return brentq(
        lambda time: sign * (waveform.at(time) - level),
        waveform.time[index], waveform.time[index + 1], xtol=CROSSING_SECONDS,
    )


def delay_and_slew(
    driver: Driver, gate: Ramp, load: float, stop: float, input_crossing: float,
    output_threshold: float, slew_low: float, slew_high: float, output_edge: str,
    start: float | None = None,
) -> tuple[float, float]:
    """Delay from input_crossing to the output threshold, and the time between the slew thresholds, in s.

    As in spice/templates/transition.sp, the slew is the raw time from the first threshold
    crossed to the last, with no derate. Voltages are in V.
    """
    if not slew_low < slew_high:
        raise LumpedError(f"slew_low must be below slew_high, got {slew_low:g} V and {slew_high:g} V")
    waveform = respond(driver, gate, load, stop, start)
    return measure(waveform, input_crossing, output_threshold, slew_low, slew_high, output_edge)


def measure(
    waveform: Waveform, input_crossing: float, output_threshold: float,
    slew_low: float, slew_high: float, output_edge: str,
) -> tuple[float, float]:
    """Delay and slew of an output waveform, read as delay_and_slew reads them."""
    first, last = (slew_low, slew_high) if output_edge == "rise" else (slew_high, slew_low)
    delay = crossing(waveform, output_threshold, output_edge) - input_crossing
    slew = crossing(waveform, last, output_edge) - crossing(waveform, first, output_edge)
    return delay, slew
