"""The modified alpha-power law of the MRTD paper (Section 3.2, Eqs. 12 and 13).

One law serves either device. Its gate and drain voltages are magnitudes from the device's
source rail, so an NMOS takes (Vg, Vd) and a PMOS (VDD - Vg, VDD - Vd). The paper gives the
saturation, linear and cut-off branches without saying where they meet; we take the current as
the smaller of the saturation and linear branches, which meet at the saturation voltage, so the
law is continuous in the drain voltage.
"""

from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np


@dataclass(frozen=True)
class AlphaPower:
    """K_s in A/V^alpha, K_l in A/V^(1 + alpha/2), V_t in V, sigma in 1/V."""

    saturation_gain: float
    linear_gain: float
    threshold: float
    alpha: float
    sigma: float

    def current(self, gate, drain):
        overdrive = np.maximum(np.asarray(gate, dtype=float) - self.threshold, 0.0)
        drain = np.asarray(drain, dtype=float)
        saturation = self.saturation_gain * overdrive**self.alpha * (1.0 + self.sigma * drain)
        linear = self.linear_gain * overdrive ** (self.alpha / 2.0) * drain
        return np.minimum(saturation, linear)

    def saturation_voltage(self, gate):
        """Drain voltage where the linear branch meets the saturation branch.

        Where sigma K_s (V_g - V_t)^(alpha/2) reaches K_l the linear branch stays below the
        saturation branch at every drain voltage, and the saturation voltage is infinite.
        """
        root = np.maximum(np.asarray(gate, dtype=float) - self.threshold, 0.0) ** (self.alpha / 2.0)
        headroom = self.linear_gain - self.saturation_gain * self.sigma * root
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(headroom > 0.0, self.saturation_gain * root / headroom, np.inf)

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass(frozen=True)
class Driver:
    """An output stage: pull-down NMOS, pull-up PMOS, C_m gate to drain and C_d at the drain, in F."""

    nmos: AlphaPower
    pmos: AlphaPower
    vdd: float
    miller: float
    drain: float

    def pull_up(self, gate, output):
        return self.pmos.current(self.vdd - np.asarray(gate), self.vdd - np.asarray(output))

    def pull_down(self, gate, output):
        return self.nmos.current(gate, output)

    def current(self, gate, output):
        """Current into the output node, I_p - I_n of Eq. 14b."""
        return self.pull_up(gate, output) - self.pull_down(gate, output)
