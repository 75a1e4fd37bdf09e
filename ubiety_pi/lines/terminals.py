"""Near-end drivers of the line solvers."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, Protocol

import numpy as np


class NearEnd(Protocol):
    """What the near-end node of the MRTD paper (Section 3.3) needs from a driver.

    `resistance` is R_fixed of Eq. 14a, between the driver's node V_0 and the line's first node,
    per line. `start` gives V_0 of both lines for every switching mode at t = 0, shaped
    (2, modes), where the line rests at the same voltage. `advance` gives V_0 at the next step,
    knowing from Eq. 19 that the line's first node will then be offset + gain @ V_0.
    """

    resistance: np.ndarray

    def start(self) -> np.ndarray: ...

    def advance(self, time: float, step: float, offset: np.ndarray, gain: np.ndarray) -> np.ndarray: ...


@dataclass(frozen=True)
class LinearDriver:
    """An ideal source behind a fixed resistance on each line."""

    resistance: np.ndarray
    source: Callable[[float], np.ndarray]

    def start(self):
        return self.source(0.0)

    def advance(self, time, step, offset, gain):
        return self.source(time)
